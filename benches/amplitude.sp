* =============================================================================
* amplitude.sp   Tank amplitude in bands 0 and 3 at both VTUNE ends
* =============================================================================

.include $ROOT/benches/macro_fixture.sp

Ven     enx   0     {vdd}

* Settled start. The spiral is a short at DC, so the 0.1 V held across it
* sets a current of some 30 mA, a kick near the final swing. The slow bias
* nodes start from the presets of settled_tank.sp.
.ic v(xdut.tankp)=0.6 v(xdut.tankn)=0.5
+   v(xdut.xcore.vgp)={pvgp} v(xdut.xcore.vgn)={pvgn}
+   v(xdut.xcore.gatep)={pgatep} v(xdut.xcore.gaten)={pgaten}
+   v(xdut.xcore.vvar)={pvvar} v(vtune)={pvtune}
+   v(xdut.xcore.bank0p)={pbank0p} v(xdut.xcore.bank0n)={pbank0n}
+   v(xdut.xcore.bank1p)={pbank1p} v(xdut.xcore.bank1n)={pbank1n}

.control
set core = xdut.xcore
set tankp = xdut.tankp
set tankn = xdut.tankn
set bands = ( 0 3 )
set tunes = ( 0.3 1.3 )
set name = amplitude
.endc

.include $ROOT/benches/settled_tank.sp

.end
