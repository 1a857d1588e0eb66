* =============================================================================
* prescaler.sp   Test-mode divide-by-16 from two TSPC Johnson stages
* =============================================================================

* =============================================================================
* TSPC flip-flop
* =============================================================================

* Positive edge, three inverting stages, so qb is the complement of d at the
* rising edge of clk. The logic runs from the gated rail vgated with its
* n-wells on the always-on vdd. While clear is high the rail is down and the
* three nodes that drive gates are held at vss, so every device has VGS = 0
* and the operating point has no floating gate.
.subckt prescaler_dff d clk qb clear vgated vdd vss

* precharged p latch
Xp1  x1  d    vgated vdd sky130_fd_pr__pfet_01v8     w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58         $ 1.26 um before layout, a charges within a clock low phase at ss with the drawn wiring
Xp2  a   clk  x1     vdd sky130_fd_pr__pfet_01v8     w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58         $ 1.26 um before the clock inverter, a charges late in the loop through the stage 1 inverter at ss
Xn1  a   d    vss    vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ lvt for 2.4 GHz at ss, 1.62 V, -40 C

* precharged n stage
Xp3  b   clk  vgated vdd sky130_fd_pr__pfet_01v8     w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xn2  b   a    x2     vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xn3  x2  clk  vss    vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* n latch
Xp4  qb  b    vgated vdd sky130_fd_pr__pfet_01v8     w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58         $ 1.26 um before layout, qb rises within the short clock high phase at ss
Xn4  qb  clk  x3     vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xn5  x3  b    vss    vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* clear
Xca  a   clear vss   vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ lvt to sit in the lvt row beside its drain; the leak is negligible against the node's charge
Xcb  b   clear vss   vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcq  qb  clear vss   vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends prescaler_dff

* =============================================================================
* Prescaler
* =============================================================================

.subckt prescaler psin tm pclk vdd vss

* Rail header and clamp
Xhdn  tmb    tm    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhdp  tmb    tm    vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xhd   vgated tmb   vdd  vdd  sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32         $ 8 um before the clock inverter, whose load left the rail some 130 mV low at 2.3 GHz, ss
Xhdc  vgated tmb   vss  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26      $ 0.42 um before the wider header; rail under 10% 0.9 ns after TM falls at tt, 1.4 ns at ss

* Stage 1 clock inverter. psin from the buffer's tap rose too slowly at ss
* into the eight clock gates and their wiring, so it now drives only this
* inverter. Stage 1 counts on the falling edge of psin, and the ratio stays
* 16. Its clear holds clk1 low while the rail is down.
Xckp   clk1 psin  vgated vdd sky130_fd_pr__pfet_01v8     w=8.1 l=0.15 nf=3 ad=2.349 as=2.349 pd=17.94 ps=17.94   $ 4 um with a 2 um nmos still missed 2.3 GHz at ss on the drawn clock wiring
Xckn   clk1 psin  vss    vss sky130_fd_pr__nfet_01v8_lvt w=3.9 l=0.15 nf=3 ad=1.131 as=1.131 pd=9.54 ps=9.54   $ fingers of 1.3 um fit the lower nmos row
Xckc   clk1 tmb   vss    vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* The two flip-flops of each stage form a 2-bit Johnson ring. Its four states
* are all on the counting cycle, so the ring starts from any power-up state.
* Stage 1 divides clk1 by 4.
Xff1a  q2   clk1  q1  tmb  vgated vdd vss prescaler_dff
Xff1b  q1b  clk1  q2  tmb  vgated vdd vss prescaler_dff
Xi1n   q1b  q1    vss    vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ 0.42 um before layout, q1b falls early enough for ff1b at ss
Xi1p   q1b  q1    vgated vdd sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   $ 0.84 um before layout, q1b rose some 200 ps after q1 fell at ss
Xi1c   q1b  tmb   vss    vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Stage 2 clock buffer. q2 is a dynamic node and, loaded with the eight
* stage 2 clock gates and their route, did not rise within a clock high phase
* at ss; the buffer leaves it only one gate. Its clear holds clk2 low while
* the rail is down.
Xb2n   clk2 q2    vss    vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xb2p   clk2 q2    vgated vdd sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xb2c   clk2 tmb   vss    vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Stage 2 divides clk2 by 4
Xff2a  r2   clk2  r1  tmb  vgated vdd vss prescaler_dff
Xff2b  r1b  clk2  r2  tmb  vgated vdd vss prescaler_dff
Xi2n   r1b  r1    vss    vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ as Xi1n, one drawing for both stages
Xi2p   r1b  r1    vgated vdd sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xi2c   r1b  tmb   vss    vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Output gate on the always-on rail, so pclk stays low while TM is low
Xgna  gate   r2    gx   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xgnb  gx     tm    vss  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xgpa  gate   r2    vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xgpb  gate   tm    vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xon   pclk   gate  vss  vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ counter clock pin and route, about 25 fF
Xop   pclk   gate  vdd  vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends prescaler
