* =============================================================================
* amplitude.sp   Tank amplitude in bands 0 and 3 at both VTUNE ends
* =============================================================================

.include $ROOT/benches/macro_fixture.sp

Ven     enx   0     {vdd}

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
