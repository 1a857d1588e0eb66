Tail gate settling after enable
* =============================================================================
* bias.sp   Tail gate settling after enable
* =============================================================================

Vdd     vdd   0     {vdd}
Xbias   iref en vbp vdd 0 vco_bias
Xcore   tankp tankn vtune b0 b1 vbp vvar vdd 0 vco_core
Xind    tankp tankn 0 ind_spiral

* IREF is drawn out of the pin by the bias generator
Iref    iref  0     200u
Rref    iref  0     1meg

* EN rises at 10 ns; band 3, the most tail gate capacitance
Venable enx   0     PULSE(0 {vdd} 10n 100p 100p 1 2)
Ren     enx   en    1k
Vb0     b0x   0     {vdd}
Rb0     b0x   b0    1k
Vb1     b1x   0     {vdd}
Rb1     b1x   b1    1k
Vtune   vtx   0     0.8
Rtune   vtx   vtune 1k

* 1 mV seed, so the tank starts as the tail turns on
.ic v(tankp)=0.551 v(tankn)=0.55

.control
set num_threads=1
save vbp
tran 10p 300n 0 50p

let unset   = 1e30
let early   = unset
let settled = unset
meas tran early avg v(vbp) from=29.5n to=30.5n
meas tran settled avg v(vbp) from=250n to=300n
if early lt unset & settled lt unset
  let settle_pct = 100*abs(early - settled)/settled
  echo "vbp_v = $&settled"
  echo "settle_pct = $&settle_pct"
else
  echo "error: vbp not measured"
end
.endc

.end
