* =============================================================================
* pushing.sp   Frequency against supply, band 1, VTUNE 0.8 V
* =============================================================================

.include $ROOT/benches/macro_fixture.sp

* EN and the band pins follow the supply under test
Ven     enx   0     {vdd}

.control
set supplies = ( 1.62 1.71 1.80 1.89 1.98 )
set bands = ( 1 )
set tunes = ( 0.8 )
set name = pushing
.endc

.include $ROOT/benches/settled_tank.sp

.end
