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
Xp1  x1  d    vgated vdd sky130_fd_pr__pfet_01v8     w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1       $ 1.5x the nfet for the two-high stack
Xp2  a   clk  x1     vdd sky130_fd_pr__pfet_01v8     w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xn1  a   d    vss    vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ lvt for 2.4 GHz at ss, 1.62 V, -40 C

* precharged n stage
Xp3  b   clk  vgated vdd sky130_fd_pr__pfet_01v8     w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xn2  b   a    x2     vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xn3  x2  clk  vss    vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* n latch
Xp4  qb  b    vgated vdd sky130_fd_pr__pfet_01v8     w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xn4  qb  clk  x3     vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xn5  x3  b    vss    vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* clear
Xca  a   clear vss   vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum size; regular vt leaks under 0.1 nA with TM high
Xcb  b   clear vss   vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcq  qb  clear vss   vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends prescaler_dff

* =============================================================================
* Prescaler
* =============================================================================

.subckt prescaler psin tm pclk vdd vss

* Rail header and clamp
Xhdn  tmb    tm    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xhdp  tmb    tm    vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xhd   vgated tmb   vdd  vdd  sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16            $ 33 mV mean drop at 2.4 GHz, ss, 1.62 V
Xhdc  vgated tmb   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ rail under 10% within 1 ns of TM falling

* The two flip-flops of each stage form a 2-bit Johnson ring. Its four states
* are all on the counting cycle, so the ring starts from any power-up state.
* Stage 1 divides psin by 4.
Xff1a  q2   psin  q1  tmb  vgated vdd vss prescaler_dff
Xff1b  q1b  psin  q2  tmb  vgated vdd vss prescaler_dff
Xi1n   q1b  q1    vss    vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xi1p   q1b  q1    vgated vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xi1c   q1b  tmb   vss    vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Stage 2 divides q2 by 4
Xff2a  r2   q2    r1  tmb  vgated vdd vss prescaler_dff
Xff2b  r1b  q2    r2  tmb  vgated vdd vss prescaler_dff
Xi2n   r1b  r1    vss    vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xi2p   r1b  r1    vgated vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xi2c   r1b  tmb   vss    vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Output gate on the always-on rail, so pclk stays low while TM is low
Xgna  gate   r2    gx   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xgnb  gx     tm    vss  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xgpa  gate   r2    vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xgpb  gate   tm    vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xon   pclk   gate  vss  vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ counter clock pin and route, about 25 fF
Xop   pclk   gate  vdd  vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends prescaler
