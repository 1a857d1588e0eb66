* =============================================================================
* peak_detector.sp   Tank amplitude rectifier for the analog test pin
* =============================================================================

* The followers are AC-coupled and biased from a replica diode, so neither
* the tank common mode nor the follower threshold reaches ATEST. The tank
* amplitude follows from the pin as
*   differential peak amplitude = 3.721 x V(ATEST) - 0.0295 V
* fitted by least squares at tt, 27 C and 1.8 V on the drawn detector alone,
* driven at 2 GHz through the tank's impedance with 0.5, 0.7 and 0.9 V peak.
* The replica is four follower units wide, a ratio at which the temperature
* terms of the follower and replica drives nearly cancel.
.subckt peak_detector tankp tankn en atest vdd vss

* Enable
Xinvn  enb    en     vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinvp  enb    en     vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Replica bias
Xsw    top    enb    vdd   vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRb    top    bias   vss sky130_fd_pr__res_high_po w=0.35 l=120                                                  $ about 10 uA
Xrep   bias   bias   vss   vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74     $ four follower units
Xoff   bias   enb    vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Followers
XCcp   tankp  gp     sky130_fd_pr__cap_mim_m3_1 w=7 l=7                                                          $ 100 fF, top plate on the tank so that the bottom plate's substrate C loads the gate
XRgp   bias   gp     vss sky130_fd_pr__res_high_po w=0.35 l=50
Xfp    vdd    gp     hold  vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58           $ L 0.5 um for low DIBL
XCcn   tankn  gn     sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XRgn   bias   gn     vss sky130_fd_pr__res_high_po w=0.35 l=50
Xfn    vdd    gn     hold  vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Hold and filter
XRd    hold   vss    vss sky130_fd_pr__res_high_po w=0.35 l=40                                                   $ 8 ns with Ch, 8 mV ripple
XCh    hold   vss    sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xclr   hold   enb    vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRf    hold   atest  vss sky130_fd_pr__res_high_po w=0.35 l=10
XCf    atest  vss    sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.ends peak_detector
