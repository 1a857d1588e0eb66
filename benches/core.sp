* =============================================================================
* core.sp   Extracted core with the spiral and bias, bands 0 and 3
* =============================================================================

Xind    tankp tankn 0 ind_spiral
Xcore   tankp tankn vtune b0 b1 vbp vdd 0 vco_core
Xbias   iref en vbp vdd 0 vco_bias

Vdd     vdd   0     {vdd}

* IREF is drawn out of the pin by the bias generator
Iref    iref  0     200u
Rref    iref  0     1meg

* pins through 1 kOhm; the band is set with alter
Ven     enx   0     {vdd}
Ren     enx   en    1k
Vb0     b0x   0     0
Rb0     b0x   b0    1k
Vb1     b1x   0     0
Rb1     b1x   b1    1k
Vtune   vtx   0     0.3
Rtune   vtx   vtune 1k

* The feed to the spiral stays outside the drawn core: 150 of the 250 um
* that the 40 fF tank wire estimate of the whole macro covers.
Cfeedp  tankp 0     24f
Cfeedn  tankn 0     24f

* Settled start. The spiral is a short at DC, so the 0.1 V held across it
* sets a current of some 30 mA, a kick near the final swing.
.ic v(tankp)=0.6 v(tankn)=0.5

.control
set num_threads=1
save tankp tankn vdd
op
let vsupply = v(vdd)
set supply = $&vsupply
destroy all
foreach band 0 3
  if $band = 0
    alter vb0 dc = 0
    alter vb1 dc = 0
  else
    alter vb0 dc = $supply
    alter vb1 dc = $supply
  end
  foreach vt 0.3 1.3
    alter vtune dc = $vt
    tran 2p 16n 6n 2p
    wrdata amplitude_b{$band}_vt{$vt}.txt v(tankp) v(tankn)
    destroy all
  end
end
.endc

.end
