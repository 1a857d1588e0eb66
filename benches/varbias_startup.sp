Varactor bias start-up from power-on
* =============================================================================
* varbias_startup.sp   Varactor bias start-up from power-on
* =============================================================================

* VDD rises in 10 us with EN already high, so that the self-biased
* bandgap has to start by itself from zero current.
.param tramp = 10u
Vdd     vdd   0     dc {vdd} pwl(0 0 {tramp} {vdd})
Vblock  vddb  0     dc {vdd} pwl(0 0 {tramp} {vdd})
Xdut    en vvar vddb 0 vco_varbias

* EN through 1 kOhm
Ren     enx   en    1k
.include $ROOT/benches/varbias_gates.sp

Vtune   vtx   0     dc 0.8 pwl(0 0 {tramp} 0.8)
Venable enx   0     dc {vdd} pwl(0 0 {tramp} {vdd})

.control
set num_threads=1
let tramp = 10u

* final values from the enabled operating point
op
let final = v(vvar)
set final = $&final
let vrfinal = v(xdut.vref)
set vrfinal = $&vrfinal
echo "vvar_v = $final"
destroy all

save vvar xdut.vref xdut.vbg xdut.hold xdut.nbias xdut.pbias xdut.poweron xdut.ramp i(vblock)
tran 10n 400u 0 50n uic
let error = 1000*abs(v(vvar) - $final)
let vrerror = 100*abs(v(xdut.vref) - $vrfinal)/$vrfinal
meas tran refready when vrerror=1 fall=last
let ref_us = (refready - tramp)*1e6
echo "reference_1pct_us = $&ref_us"
meas tran settled when error=0.15 cross=last
let settle = (settled - tramp)*1e6
echo "settle_us = $&settle"
meas tran release when v(xdut.hold)=0.9 fall=last
let release_us = (release - tramp)*1e6
echo "release_us = $&release_us"
meas tran error_end find error at=400u
echo "error_400us_mv = $&error_end"
wrdata varbias_startup.txt v(vvar) v(xdut.vref) v(xdut.vbg) v(xdut.hold) v(xdut.nbias) v(xdut.pbias) v(xdut.poweron) v(xdut.ramp)
.endc

.end
