* =============================================================================
* tuning.sp   Settled tuning curve and bias noise of one band
* =============================================================================

.include $ROOT/benches/macro_fixture.sp

Ven     enx   0     {vdd}

* band under test, read back by the control block
Vband   bandsel 0   {band}
Rband   bandsel 0   1meg

* common mode of the varactor gates: each gate moves its own side's half of
* the tank, so the frequency follows their mean with the whole VTUNE gain
Bgates  gates 0     v = (v(xdut.xcore.vgp) + v(xdut.xcore.vgn)) / 2
Rgates  gates 0     1meg

.control
set num_threads=1
op
let selected = v(bandsel)
let vsupply = v(vdd)
set band = $&selected
set supply = $&vsupply
destroy all

* gate noise at 1 MHz in the middle of every 0.1 V step, in the two bands
* of highest gain
if $band lt 2
  alter vb0 dc = 0
  alter vb1 dc = 0
  if $band = 1
    alter vb0 dc = $supply
  end
  alter vtune ac = 1
  foreach vt 0.35 0.45 0.55 0.65 0.75 0.85 0.95 1.05 1.15 1.25
    alter vtune dc = $vt
    noise v(gates) vtune lin 1 1meg 1meg
    setplot noise1
    wrdata tuning_noise_vt{$vt}.txt onoise_spectrum
    destroy all
  end
  alter vtune ac = 0
end

* the gains are differences of neighbouring points, so the coarser step
* serves and halves the run
set bands = ( $band )
set tunes = ( 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 )
set step = 10p
set name = tuning
.endc

.include $ROOT/benches/settled_tank.sp

.end
