Varactor bias level and supply sensitivity
* =============================================================================
* varbias_level.sp   Varactor bias level and supply sensitivity
* =============================================================================

.include $ROOT/benches/varbias_fixture.sp
.include $ROOT/benches/varbias_gates.sp

Vtune   vtx   0     0.8
Venable enx   0     {vdd}

.control
set num_threads=1
op
let level = v(vvar)
echo "vvar_v = $&level"
let reference = v(xdut.vref)
echo "vref_v = $&reference"

* the two supply ends; EN follows the supply
alter vdd dc = 1.62
alter vblock dc = 1.62
alter venable dc = 1.62
op
let low = v(vvar)
set low = $&low
alter vdd dc = 1.98
alter vblock dc = 1.98
alter venable dc = 1.98
op
let shift = 1000*abs(v(vvar) - $low)
echo "supply_mv = $&shift"
.endc

.end
