* =============================================================================
* sweep.sp   Settled tank frequency of every band in 0.1 V steps
* =============================================================================
*
* The datasheet's tuning curves and Kvco table, run outside the sign-off by
* make plots; the rows read the same curve band by band in the tuning bench.

.include $ROOT/benches/macro_fixture.sp

Ven     enx   0     {vdd}

.control
set bands = ( 0 1 2 3 )
set tunes = ( 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 )
set name = sweep
.endc

.include $ROOT/benches/settled_tank.sp

.end
