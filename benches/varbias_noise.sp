Varactor bias noise at 1 MHz
* =============================================================================
* varbias_noise.sp   Varactor bias noise at 1 MHz
* =============================================================================

.include $ROOT/benches/varbias_fixture.sp
.include $ROOT/benches/varbias_gates.sp

Vtune   vtx   0     0.8
Venable enx   0     dc {vdd} ac 1

* A poly resistor alone against an ideal one of the same value, to show
* that the kit's resistors make thermal noise in .noise
Xpoly   polynode 0 0 sky130_fd_pr__res_high_po w=0.35 l=100
Ipoly   0     polynode dc 1u
Rideal  idealnode 0 100k
Iideal  0     idealnode dc 1u

.control
set num_threads=1
op
let current = -1000*i(vblock)
echo "current_ma = $&current"
let rpoly = v(polynode)/1u
set rpoly = $&rpoly
destroy all

* block noise, every contribution into noise_1meg.txt for the breakdown
noise v(vvar) venable lin 1 1meg 1meg 1
setplot noise1
let nv = onoise_spectrum*1e9
echo "noise_nv = $&nv"
print all > noise_1meg.txt
destroy all

* the poly resistor against an ideal one of its measured value
alter rideal resistance = $rpoly
noise v(polynode) venable lin 1 1meg 1meg
setplot noise1
set polynoise = $&onoise_spectrum
destroy all
noise v(idealnode) venable lin 1 1meg 1meg
setplot noise1
let ratio = $polynoise/onoise_spectrum
echo "poly_noise_ratio = $&ratio"
destroy all
.endc

.end
