* =============================================================================
* testmode.sp   Whole macro counting its own frequency in test mode
* =============================================================================

.include $ROOT/benches/macro_fixture.sp

* -----------------------------------------------------------------------------
* Tester
* -----------------------------------------------------------------------------

* VCO on in band 1 at mid-tune. TM rises at t = 0 as the tester raises it,
* so the operating point has the prescaler held clear on its empty rail. The
* rail charges in nanoseconds, far inside the 1 us that the tester waits.
Ven     enx       0  {vdd}
Vrefclk refclk_x  0  pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
Rrefclk refclk_x  refclk 1k
Vrst_n  rst_n_x   0  pwl(0 0 20n 0 20.1n {vdd})
Rrst_n  rst_n_x   rst_n  1k
Vstart  start_x   0  pwl(0 0 60n 0 60.1n {vdd})
Rstart  start_x   start  1k
Rwsel0  0 wsel0 1k
Rwsel1  0 wsel1 1k
Rwsel2  0 wsel2 1k
Crefclk refclk 0 10f
Crst_n  rst_n  0 10f
Cstart  start  0 10f
Cwsel0  wsel0  0 10f
Cwsel1  wsel1  0 10f
Cwsel2  wsel2  0 10f

* -----------------------------------------------------------------------------
* Counter, co-simulated in Icarus
* -----------------------------------------------------------------------------

* Inputs switch at VDD/2 with 1 ps bridge delays, since each pin's own RC
* already sets its edge.
Apin_in  [refclk pclk rst_n tm start wsel2 wsel1 wsel0]
+        [refclk_d pclk_d rst_n_d tm_d start_d wsel2_d wsel1_d wsel0_d] pin_in
.model pin_in adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

* vector ports enter and leave most significant bit first
Acounter [refclk_d pclk_d rst_n_d tm_d start_d wsel2_d wsel1_d wsel0_d]
+        [count15_d count14_d count13_d count12_d count11_d count10_d count9_d count8_d
+         count7_d count6_d count5_d count4_d count3_d count2_d count1_d count0_d done_d]
+        freq_counter_rtl
.model freq_counter_rtl d_cosim (simulation="ivlng" sim_args=["$ROOT/build/rtl/freq_counter.vvp"]
+                                delay=100p)

Apin_out [count15_d count14_d count13_d count12_d count11_d count10_d count9_d count8_d
+         count7_d count6_d count5_d count4_d count3_d count2_d count1_d count0_d done_d]
+        [count15 count14 count13 count12 count11 count10 count9 count8
+         count7 count6 count5 count4 count3 count2 count1 count0 done] pin_out
.model pin_out dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+                          t_rise=100p t_fall=100p)

* settled start
.ic v(xdut.tankp)=0.6 v(xdut.tankn)=0.5

.control
set num_threads=1
save xdut.tankp xdut.tankn vdd done count0 count1 count2 count3 count4 count5 count6
+    count7 count8 count9 count10 count11 count12 count13 count14 count15
let vsupply = @vdd[dc]
set vsup = $&vsupply
alter @vtm[pulse] = [ 0 $vsup 0 100p 100p 1 2 ]
alter vb0 dc = $vsup
alter vb1 dc = 0
alter vtune dc = 0.8
tran 5p 560n 0 5p

* COUNT at the end, bit by bit; a bit near mid-rail is unknown
let last = length(time) - 1
let level = $vsup / 2
let value = 0
let unknown = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bitv = v(count$bit)[last]
  let value = value + weight * (bitv gt level)
  let unknown = unknown + (abs(bitv - level) lt level / 2)
  let weight = 2 * weight
end
let donev = v(done)[last] gt level
echo "count_bits $&value unknown $&unknown done $&donev" > testmode_count.txt

* tank over the window, START at 60 ns plus the synchroniser
linearize xdut.tankp xdut.tankn
wrdata testmode_tank.txt v(xdut.tankp) v(xdut.tankn)
.endc

.end
