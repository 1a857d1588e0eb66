Varactor bias settling after enable
* =============================================================================
* varbias_settle.sp   Varactor bias settling after enable
* =============================================================================

.include $ROOT/benches/varbias_fixture.sp
.include $ROOT/benches/varbias_gates.sp

* EN low until 5 us, so the transient starts from the disabled operating
* point: the reference running, the followers parked, the filters bypassed
.param ten = 5u
Vtune   vtx   0     0.8
Venable enx   0     dc {vdd} pulse(0 {vdd} {ten} 100p 100p 1 2)

.control
set num_threads=1
let ten = 5u

* final value and current from the enabled operating point
op
let final = v(vvar)
set final = $&final
let enabled = -1000*i(vblock)
echo "vvar_v = $final"
echo "current_enabled_ma = $&enabled"
destroy all

save vvar xdut.hold i(vblock)
tran 5n 60u 0 20n
meas tran idisabled avg i(vblock) from=3u to=4.9u
let disabled = -1000*idisabled
echo "current_disabled_ma = $&disabled"

* last time vvar leaves a 0.15 mV band about the final value
let error = 1000*abs(v(vvar) - $final)
meas tran worst max error from=5.1u to=60u
if worst gt 0.15
  meas tran settled when error=0.15 cross=last
  let settle = (settled - ten)*1e6
else
  let settle = 0
end
echo "settle_us = $&settle"
meas tran error10 find error at=15u
echo "error_10us_mv = $&error10"

meas tran release when v(xdut.hold)=0.9 fall=1
let bypass = (release - ten)*1e6
echo "release_us = $&bypass"
wrdata varbias_settle.txt v(vvar) v(xdut.hold)
.endc

.end
