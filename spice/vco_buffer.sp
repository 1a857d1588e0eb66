* =============================================================================
* vco_buffer.sp   AC-coupled inverter buffer with test-mode tap
* =============================================================================

.subckt vco_buffer tankp tankn en tm outp outn psin vdd vss

* =============================================================================
* P side
* =============================================================================

* Input stage
XCcp   ap    tankp  sky130_fd_pr__cap_mim_m3_1 w=8 l=8                                                           $ 130 fF, 96% of the tank swing on ap
XRfp   bp    ap     vss sky130_fd_pr__res_high_po w=0.35 l=30                                                    $ 30 kOhm, high-pass corner near 0.3 GHz
Xn1p   bp    ap     sp    vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ lvt, gain at ss, 1.62 V, -40 C
Xp1p   bp    ap     vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* The enable footer has L 0.18 because at L 0.15 Newton's method cycles on
* its small VDS below about -36 C, and the operating point needs gmin stepping.
Xe1p   sp    en     vss   vss sky130_fd_pr__nfet_01v8_lvt w=3.6 l=0.18 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78   $ 2x the nfet, little loss of gain
Xe2p   bp    en     vdd   vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Drivers
Xn2p   cp    bp     vss   vss sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18   $ 1.3 um with p2 puts the trip point between the duty errors of ss hot and cold
Xp2p   cp    bp     vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=3.4 l=0.35 nf=1 ad=0.986 as=0.986 pd=7.38 ps=7.38   $ 3.4 um, the 4 um of the first layout only loaded bp and cp
Xn3p   dp    cp     vss   vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xp3p   dp    cp     vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xn4p   outp  dp     vss   vss sky130_fd_pr__nfet_01v8 w=4.6 l=0.15 nf=2 ad=0.667 as=1.334 pd=5.18 ps=10.36         $ 4.6 um so that the low level reaches the rail at ss, 125 C, 2.2 GHz, 65 fF
Xp4p   outp  dp     vdd   vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* Test-mode tap
Xt1p   tp    cp     xp    vss sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38     $ t3/t1 of 2.2 centres clk1's duty between ss at -40 and 125 C
Xt2p   xp    tm     vss   vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58           $ 3 um, so the stack pulls down nearly as t1 alone and cp carries no more gate
Xt3p   tp    cp     vdd   vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58             $ with t1, divides to 2.5 GHz at ss, 0.5 V, at -40 and 125 C
Xt4p   tp    tm     vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xt5p   psin  tp     vss   vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ the prescaler's clock inverter and psin's wiring at ss, 2.3 GHz
Xt6p   psin  tp     vdd   vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* =============================================================================
* N side
* =============================================================================

* Input stage
XCcn   an    tankn  sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XRfn   bn    an     vss sky130_fd_pr__res_high_po w=0.35 l=30
Xn1n   bn    an     sn    vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xp1n   bn    an     vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xe1n   sn    en     vss   vss sky130_fd_pr__nfet_01v8_lvt w=3.6 l=0.18 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
Xe2n   bn    en     vdd   vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Drivers
Xn2n   cn    bn     vss   vss sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
Xp2n   cn    bn     vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=3.4 l=0.35 nf=1 ad=0.986 as=0.986 pd=7.38 ps=7.38
Xn3n   dn    cn     vss   vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xp3n   dn    cn     vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xn4n   outn  dn     vss   vss sky130_fd_pr__nfet_01v8 w=4.6 l=0.15 nf=2 ad=0.667 as=1.334 pd=5.18 ps=10.36
Xp4n   outn  dn     vdd   vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* Dummy tap, so cn carries the same load as cp
Xt1n   tn    cn     xn    vss sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38
Xt2n   xn    tm     vss   vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xt3n   tn    cn     vdd   vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xt4n   tn    tm     vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xt5n   dummy tn     vss   vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xt6n   dummy tn     vdd   vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends vco_buffer
