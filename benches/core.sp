* =============================================================================
* core.sp   Extracted core with the spiral and bias, bands 0 and 3
* =============================================================================

* The core as the macro places it, so that the settled start finds the same
* node names. The feed to the spiral stays outside the drawn core: 150 of
* the 250 um that the 40 fF tank wire estimate of the whole macro covers.
.subckt core_fixture vdd vss iref en vtune b0 b1
Xind    tankp tankn vss ind_spiral
Xcore   tankp tankn vtune b0 b1 vbp vvar vdd vss vco_core
Xbias   iref en vbp vdd vss vco_bias
Xvarb   en vvar vdd vss vco_varbias
Cfeedp  tankp vss   24f
Cfeedn  tankn vss   24f
.ends core_fixture

Vdd     vdd   0     {vdd}
Xdut    vdd 0 iref en vtune b0 b1 core_fixture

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

* Settled start from the presets of settled_tank.sp. The spiral is a short at
* DC, so the 0.1 V held across it sets a current of some 30 mA, a kick near
* the final swing.
.control
set bands = ( 0 3 )
set tunes = ( 0.3 1.3 )
set name = amplitude
.endc

.include $ROOT/benches/settled_tank.sp

.end
