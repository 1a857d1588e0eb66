* =============================================================================
* tuneport.sp   VTUNE step and pin capacitance
* =============================================================================

.include $ROOT/benches/macro_fixture.sp

Ven     enx   0     {vdd}

* A 100 uA step into the 1 kOhm of the fixture raises VTUNE by 0.1 V with the
* same source impedance and a 100 ps edge. The step waits 250 ns, because the
* varactor bias drifts by some 10 mV over the first 200 ns of oscillation.
.param tstep = 250n
Istep   0     vtune pwl(0 0 {tstep} 0 {tstep + 100p} 100u)

.ic v(xdut.tankp)=0.6 v(xdut.tankn)=0.5

.control
set num_threads=1
let vsupply = @vdd[dc]
set supply = $&vsupply
alter vb0 dc = $supply
alter vb1 dc = 0

* -----------------------------------------------------------------------------
* Pin capacitance at VTUNE 0.8 V
* -----------------------------------------------------------------------------

alter vtune dc = 0.8
alter vtune ac = 1
ac lin 1 100k 100k
let admittance = (v(vtx) - v(vtune)) / 1k / v(vtune)
let cin = imag(admittance) / (2 * pi * 100k) * 1e12
echo "cin_pf = $&cin"
destroy all

* -----------------------------------------------------------------------------
* Frequency before, 200 ns after and 500 ns after the step
* -----------------------------------------------------------------------------

save xdut.tankp xdut.tankn
tran 5p 750n 230n 5p
wrdata tuneport_step.txt v(xdut.tankp) v(xdut.tankn)
destroy all
.endc

.end
