Prescaler division ratio behind the buffer
* =============================================================================
* prescaler.sp   Division ratio of the prescaler behind the buffer
* =============================================================================

.param fin=2.0e9

* The drive is 0.5 V peak differential, the weakest tank swing.
.param amp=0.5
.include $ROOT/benches/tank_drive.sp

* =============================================================================
* Supplies and controls
* =============================================================================

Vsup    vdd    0      {vdd}
Vbuf    vdd    vddbuf 0

Venable enable 0      PULSE(0 {vdd} 0 100p 100p 1 2)
Ren     enable en     1k
Vtest   test   0      PULSE(0 {vdd} 0 100p 100p 1 2)
Rtm     test   tm     1k

* =============================================================================
* Device under test and loads
* =============================================================================

Xbuffer   tankp tankn en tm outp outn psin vddbuf 0 vco_buffer
Xdivider  psin tm pclk vdd 0 prescaler

* Synthesizer divider inputs
Coutp   outp   0      50f
Coutn   outn   0      50f

* psin route from the buffer's tap to the prescaler, Cwpsin of irivco_analog
Cwpsin  psin   0      10f

* The counter clock pin is taken as 10 fF (one clock buffer of sky130_fd_sc_hd
* at the root of the counter clock tree) plus 15 fF for about 150 um of route.
Cpclk   pclk   0      25f

* =============================================================================
* Measurement
* =============================================================================

.csparam frequency={fin}
.csparam supply={vdd}

.control
set num_threads=1
save v(pclk) v(outp) v(outn) i(vbuf)

* EN and TM rise at t = 0. The buffer bias and the gated rail settle within
* 10 ns, and the window is long enough for a ratio of up to 32.
let settle = 10n
let t8nom  = 8*16/frequency
let tstop  = settle + 2.4*t8nom + 3n
let half   = supply/2
tran 2p $&tstop 0 5p

let unset     = 1e30
let period8   = unset
let outp_high = unset
let outp_low  = unset
let outn_high = unset
let outn_low  = unset
let ibuf      = unset

meas tran period8 trig v(pclk) val=$&half td=$&settle rise=1 targ v(pclk) val=$&half td=$&settle rise=9

let window = tstop - 3n
meas tran outp_high max v(outp) from=$&window to=$&tstop
meas tran outp_low min v(outp) from=$&window to=$&tstop
meas tran outn_high max v(outn) from=$&window to=$&tstop
meas tran outn_low min v(outn) from=$&window to=$&tstop

let average_from = tstop - 40/frequency
meas tran ibuf avg i(vbuf) from=$&average_from to=$&tstop

if period8 lt unset
  let ratio = frequency*period8/8
  echo "ratio = $&ratio"
else
  echo "error: pclk made fewer than nine edges after settling"
end

if outp_high lt unset & outp_low lt unset & outn_high lt unset & outn_low lt unset
  let swing_p = outp_high - outp_low
  let swing_n = outn_high - outn_low
  let out_swing_min_v = min(swing_p, swing_n)
  let out_swing_frac = out_swing_min_v/supply
  echo "out_swing_min_v = $&out_swing_min_v"
  echo "out_swing_frac = $&out_swing_frac"
else
  echo "error: output swing not measured"
end

if ibuf lt unset
  let buffer_ma = 1000*ibuf
  echo "buffer_ma = $&buffer_ma"
else
  echo "error: buffer current not measured"
end
.endc

.end
