* =============================================================================
* biasnoise.sp   Varactor bias noise where the tuning is steepest
* =============================================================================

.include $ROOT/benches/macro_fixture.sp

Ven     enx   0     {vdd}

.ic v(xdut.tankp)=0.6 v(xdut.tankn)=0.5
+   v(xdut.xcore.vgp)={pvgp} v(xdut.xcore.vgn)={pvgn}
+   v(xdut.xcore.gatep)={pgatep} v(xdut.xcore.gaten)={pgaten}
+   v(xdut.xcore.vvar)={pvvar} v(vtune)={pvtune}
+   v(xdut.xcore.bank0p)={pbank0p} v(xdut.xcore.bank0n)={pbank0n}
+   v(xdut.xcore.bank1p)={pbank1p} v(xdut.xcore.bank1n)={pbank1n}

* The varactor's steep region sits at the low end of the VTUNE window at
* every corner, so the gate noise is taken at 0.35 V and the gain between
* 0.3 and 0.4 V, in the two bands of highest gain.
.control
set num_threads=1
op
let vsupply = v(vdd)
set supply = $&vsupply
destroy all
alter vtune dc = 0.35
alter vtune ac = 1
foreach band 0 1
  alter vb0 dc = 0
  if $band = 1
    alter vb0 dc = $supply
  end
  alter vb1 dc = 0
  noise v(xdut.xcore.vgp) vtune dec 10 100k 10meg
  setplot noise1
  wrdata biasnoise_noise_p_b{$band}.txt onoise_spectrum
  destroy all
  noise v(xdut.xcore.vgn) vtune dec 10 100k 10meg
  setplot noise1
  wrdata biasnoise_noise_n_b{$band}.txt onoise_spectrum
  destroy all
  noise v(xdut.xcore.vgp, xdut.xcore.vgn) vtune dec 10 100k 10meg
  setplot noise1
  wrdata biasnoise_noise_d_b{$band}.txt onoise_spectrum
  destroy all
end
alter vtune ac = 0

set core = xdut.xcore
set tankp = xdut.tankp
set tankn = xdut.tankn
set bands = ( 0 1 )
set tunes = ( 0.3 0.4 )
set name = biasnoise
.endc

.include $ROOT/benches/settled_tank.sp

.end
