Varactor gate nodes after a VTUNE step
* =============================================================================
* varbias_kick.sp   Varactor gate nodes after a VTUNE step
* =============================================================================

.include $ROOT/benches/varbias_fixture.sp
.include $ROOT/benches/varbias_gates.sp

Venable enx   0     {vdd}

* 0.1 V on VTUNE with a 100 ps edge at 1 us, behind the loop filter's
* 1 kOhm, kicks some 2 pC into the two gate nodes
.param tstep = 1u
Vtune   vtx   0     pwl(0 0.8 {tstep} 0.8 {tstep + 100p} 0.9)

.control
set num_threads=1
save vvar gatep gaten i(vblock)
tran 0.2n 3u 0 0.2n
let tstep = 1u
let common = (v(gatep) + v(gaten))/2
meas tran before avg common from=0.5u to=0.99u
meas tran vbefore avg v(vvar) from=0.5u to=0.99u
meas tran ibefore avg i(vblock) from=0.5u to=0.99u
let kick = common - before
let vkick = 1000*(v(vvar) - vbefore)
let ikick = 1e6*abs(i(vblock) - ibefore)
meas tran peak max kick from=1u to=3u

* time constant of the decay, between 80 and 29 % of the peak
let high = 0.8*peak
let low = high/exp(1)
meas tran thigh when kick=high fall=1
meas tran tlow when kick=low fall=1
let tau = (tlow - thigh)*1e9
echo "gate_tau_ns = $&tau"
meas tran vvar_peak_mv max vkick from=1u to=3u
meas tran current_peak_ua max ikick from=1u to=3u
let verror = abs(vkick)
meas tran recovered when verror=0.15 fall=last
let recover = (recovered - tstep)*1e9
echo "vvar_recover_ns = $&recover"
let peak_mv = 1000*peak
echo "gate_kick_mv = $&peak_mv"
.endc

.end
