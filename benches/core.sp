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
* sets a current of some 30 mA, a kick near the final swing. The slow bias
* nodes start from the presets of settled_tank.sp.
.ic v(tankp)=0.6 v(tankn)=0.5
+   v(xcore.vgp)={pvgp} v(xcore.vgn)={pvgn}
+   v(xcore.gatep)={pgatep} v(xcore.gaten)={pgaten}
+   v(xcore.vvar)={pvvar} v(vtune)={pvtune}
+   v(xcore.bank0p)={pbank0p} v(xcore.bank0n)={pbank0n}
+   v(xcore.bank1p)={pbank1p} v(xcore.bank1n)={pbank1n}

.control
set core = xcore
set tankp = tankp
set tankn = tankn
set bands = ( 0 3 )
set tunes = ( 0.3 1.3 )
set name = amplitude
.endc

.include $ROOT/benches/settled_tank.sp

.end
