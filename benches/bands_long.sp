* =============================================================================
* bands_long.sp   Band edges read 390 to 400 ns after the kick
* =============================================================================

.include $ROOT/benches/macro_fixture.sp

Ven     enx   0     {vdd}

* The bottom band edge with the settled start of the bands bench, read once
* every bias node has long settled, to check the bands bench against it
.control
set bands = ( 3 )
set tunes = ( 0.3 )
set outputs = ( )
set read_from = 390n
set read_to = 400n
set name = bands_long
.endc

.include $ROOT/benches/settled_tank.sp

.end
