* =============================================================================
* bands.sp   Tuning range and overlap of the four bands
* =============================================================================

.include $ROOT/benches/macro_fixture.sp

Ven     enx   0     {vdd}

* Settled start from the presets of settled_tank.sp, as in the amplitude
* bench, so that the band edges are read once the varactor bias has settled
.control
set bands = ( 0 1 2 3 )
set tunes = ( 0.3 0.8 1.3 )
set outputs = ( outp outn )
set name = bands
.endc

.include $ROOT/benches/settled_tank.sp

.end
