* =============================================================================
* vco_varbias.sp   Varactor gate bias reference and driver
* =============================================================================
*
* Junction areas follow W/nf fingers with 0.29 um of diffusion at each end.
* Resistor lengths are those that the drawn snakes extract as, within 0.1 um
* of the round design values.

.subckt vco_varbias en vvar vdd vss


* -----------------------------------------------------------------------------
* Bandgap core
* -----------------------------------------------------------------------------

* vref = R3 (VBE/R1 + VT ln(8)/R0), 0.62 V and flat over temperature. The
* ratio R1/R0 sets the temperature coefficient and R3/R1 the level.
Xbg1    va vbg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=2
+       ad=2.32 as=4.64 pd=16.58 ps=33.16
Xbg2    vb vbg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=2
+       ad=2.32 as=4.64 pd=16.58 ps=33.16
Xbg3    vref vbg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=2
+       ad=2.32 as=4.64 pd=16.58 ps=33.16
* a quarter branch for the bias diodes
Xbg4    vcas vbg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1
+       ad=1.16 as=1.16 pd=8.58 ps=8.58

* emitters 1:8
Xq1     vss vss va sky130_fd_pr__pnp_05v5_W3p40L3p40
Xq2a    vss vss vq2 sky130_fd_pr__pnp_05v5_W3p40L3p40
Xq2b    vss vss vq2 sky130_fd_pr__pnp_05v5_W3p40L3p40
Xq2c    vss vss vq2 sky130_fd_pr__pnp_05v5_W3p40L3p40
Xq2d    vss vss vq2 sky130_fd_pr__pnp_05v5_W3p40L3p40
Xq2e    vss vss vq2 sky130_fd_pr__pnp_05v5_W3p40L3p40
Xq2f    vss vss vq2 sky130_fd_pr__pnp_05v5_W3p40L3p40
Xq2g    vss vss vq2 sky130_fd_pr__pnp_05v5_W3p40L3p40
Xq2h    vss vss vq2 sky130_fd_pr__pnp_05v5_W3p40L3p40

* R1b is 4% under R1a, so that the state with both emitters off, where
* the resistors alone would balance the amplifier, cannot hold.
Xr1a    va vss vss sky130_fd_pr__res_high_po w=0.35 l=365.01
Xr1b    vb vss vss sky130_fd_pr__res_high_po w=0.35 l=350.31
Xr0     vb vq2 vss sky130_fd_pr__res_high_po w=0.35 l=31.51
Xr3     vref vss vss sky130_fd_pr__res_high_po w=0.35 l=167.61
* 10 pF with R3, a pole near 100 kHz ahead of the servo
Xcrefa  vss vref vss vss sky130_fd_pr__pfet_01v8 w=100 l=4 nf=20
+       ad=14.5 as=15.95 pd=105.8 ps=116.38
Xcrefb  vss vref vss vss sky130_fd_pr__pfet_01v8 w=100 l=4 nf=20
+       ad=14.5 as=15.95 pd=105.8 ps=116.38
Xcrefc  vss vref vss vss sky130_fd_pr__pfet_01v8 w=100 l=4 nf=20
+       ad=14.5 as=15.95 pd=105.8 ps=116.38

* amplifier; its output rides on VDD like the mirror gates
Xa1a    da vb tail1 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4 nf=2
+       ad=2.32 as=4.64 pd=16.58 ps=33.16
Xa1b    bgout va tail1 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4 nf=2
+       ad=2.32 as=4.64 pd=16.58 ps=33.16
Xl1a    da da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1
+       ad=1.16 as=1.16 pd=8.58 ps=8.58
Xl1b    bgout da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1
+       ad=1.16 as=1.16 pd=8.58 ps=8.58
Xt1     tail1 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=4
+       ad=0.58 as=0.87 pd=5.16 ps=7.74
* compensation, to VDD
Xcbg    vdd vbg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=10 nf=4
+       ad=5.8 as=8.7 pd=41.16 ps=61.74
* Carries the loop for the stability bench, which drives a current across
* it; 2.9 kOhm is far under the amplifier's output resistance.
Xrbg    bgout vbg vss sky130_fd_pr__res_high_po w=0.35 l=2

* bias diodes: vbn for the tails and the replica sink, vcas above it
Xbiasc  vcas vcas vbn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbiasn  vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2
+       ad=0.29 as=0.58 pd=2.58 ps=5.16

* start-up: pulls the mirror gates down while va is under an lvt threshold
Xkckn   kick va vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1
+       ad=1.16 as=1.16 pd=8.58 ps=8.58
Xkckp   kick vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xstart  vbg kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* -----------------------------------------------------------------------------
* Replica servo
* -----------------------------------------------------------------------------

* The replica is a scaled copy of the output followers with the same drain
* voltages, so the output sits where the replica does. The servo holds the
* replica at vref (1 + Ra/Rb), which is the level's second ratio.
Xa2a    d2c vref tail2 vss sky130_fd_pr__nfet_01v8_lvt w=64 l=4 nf=8
+       ad=9.28 as=11.6 pd=66.32 ps=82.9
Xa2b    nbiasc sensegate tail2 vss sky130_fd_pr__nfet_01v8_lvt w=64 l=4 nf=8
+       ad=9.28 as=11.6 pd=66.32 ps=82.9
* cascodes, so that neither input sees VDD
Xcasa   d2 vcas d2c vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1
+       ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcasb   nbias vcas nbiasc vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1
+       ad=1.16 as=1.16 pd=8.58 ps=8.58
* weak inversion, so the output reaches 0.18 V under VDD
Xl2a    d2 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 nf=1
+       ad=9.28 as=9.28 pd=64.58 ps=64.58
Xl2b    nbias d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 nf=1
+       ad=9.28 as=9.28 pd=64.58 ps=64.58
* While hold is high the servo also drives the filter capacitors, and
* its tail current then sets how much of EN's kick is left at release.
Xt2     tail2 vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=10
+       ad=1.45 as=1.74 pd=12.9 ps=15.48
* dominant pole of the servo
Xcaa    vss nbias vss vss sky130_fd_pr__pfet_01v8 w=10 l=10 nf=2
+       ad=1.45 as=2.9 pd=10.58 ps=21.16
Xcab    vss nbias vss vss sky130_fd_pr__pfet_01v8 w=10 l=10 nf=2
+       ad=1.45 as=2.9 pd=10.58 ps=21.16
Xcac    vss nbias vss vss sky130_fd_pr__pfet_01v8 w=10 l=10 nf=2
+       ad=1.45 as=2.9 pd=10.58 ps=21.16

* replica followers, 1:26 native and 1:47 pfet against the output
Xrepn   vdd nbias replica vss sky130_fd_pr__nfet_03v3_nvt w=30.5 l=0.6 nf=5
+       ad=5.307 as=5.307 pd=38.34 ps=38.34
* 68 um before layout; the generator draws 5.67 um fingers
Xrepp   pdrain pbias replica replica sky130_fd_pr__pfet_01v8_lvt w=68.04 l=0.5 nf=12
+       ad=9.8658 as=11.5101 pd=71.52 ps=83.44
* The pfet is a diode through a 0.3 V shift (1 uA in 300 kOhm), so that
* it stays saturated where the lvt pfet needs under 0.1 V of gate drive
* (ff, 125 C). The shift also keeps the replica's drain within 0.65 V of
* the output pfets', whose 0.5 um channels carry more current at more
* drain voltage. A 0.2 V shift let the followers draw 133 uA at tt.
Xshift  pbias vbg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1
+       ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrsh    pbias pdrain vss sky130_fd_pr__res_high_po w=0.35 l=300.03
Xreps   pdrain vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 nf=6
+       ad=0.87 as=1.16 pd=7.74 ps=10.32

* divider Ra/Rb; the MIM across Ra keeps the divider's own noise out of
* the servo at 1 MHz
Xrdiva  replica sensed vss sky130_fd_pr__res_high_po w=0.35 l=462.05
Xrdivb  sensed vss vss sky130_fd_pr__res_high_po w=0.35 l=462.05
Xcdiv   replica sensed sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* loop break for the stability bench, as Xrbg
Xrbrk   sensed sensegate vss sky130_fd_pr__res_high_po w=0.35 l=2

* -----------------------------------------------------------------------------
* Filters
* -----------------------------------------------------------------------------

* 1.5 MOhm and 27 pF a side, 3.9 kHz; each resistor adds 0.3 nV/rtHz at
* vvar at 1 MHz
Xrfn    nbias nquiet vss sky130_fd_pr__res_high_po w=0.35 l=1539.91
Xrfp    pbias pquiet vss sky130_fd_pr__res_high_po w=0.35 l=1539.91
* pfets in accumulation, their wells on vss
Xcna    vss nquiet vss vss sky130_fd_pr__pfet_01v8 w=100 l=4 nf=20
+       ad=14.5 as=15.95 pd=105.8 ps=116.38
Xcnb    vss nquiet vss vss sky130_fd_pr__pfet_01v8 w=100 l=4 nf=20
+       ad=14.5 as=15.95 pd=105.8 ps=116.38
Xcnc    vss nquiet vss vss sky130_fd_pr__pfet_01v8 w=100 l=4 nf=20
+       ad=14.5 as=15.95 pd=105.8 ps=116.38
Xcnd    vss nquiet vss vss sky130_fd_pr__pfet_01v8 w=100 l=4 nf=20
+       ad=14.5 as=15.95 pd=105.8 ps=116.38
Xcne    vss nquiet vss vss sky130_fd_pr__pfet_01v8 w=100 l=4 nf=20
+       ad=14.5 as=15.95 pd=105.8 ps=116.38
Xcnf    vss nquiet vss vss sky130_fd_pr__pfet_01v8 w=100 l=4 nf=20
+       ad=14.5 as=15.95 pd=105.8 ps=116.38
Xcng    vss nquiet vss vss sky130_fd_pr__pfet_01v8 w=100 l=4 nf=20
+       ad=14.5 as=15.95 pd=105.8 ps=116.38
Xcnh    vss nquiet vss vss sky130_fd_pr__pfet_01v8 w=100 l=4 nf=20
+       ad=14.5 as=15.95 pd=105.8 ps=116.38
Xcpa    vss pquiet vss vss sky130_fd_pr__pfet_01v8 w=100 l=4 nf=20
+       ad=14.5 as=15.95 pd=105.8 ps=116.38
Xcpb    vss pquiet vss vss sky130_fd_pr__pfet_01v8 w=100 l=4 nf=20
+       ad=14.5 as=15.95 pd=105.8 ps=116.38
Xcpc    vss pquiet vss vss sky130_fd_pr__pfet_01v8 w=100 l=4 nf=20
+       ad=14.5 as=15.95 pd=105.8 ps=116.38
Xcpd    vss pquiet vss vss sky130_fd_pr__pfet_01v8 w=100 l=4 nf=20
+       ad=14.5 as=15.95 pd=105.8 ps=116.38
Xcpe    vss pquiet vss vss sky130_fd_pr__pfet_01v8 w=100 l=4 nf=20
+       ad=14.5 as=15.95 pd=105.8 ps=116.38
Xcpf    vss pquiet vss vss sky130_fd_pr__pfet_01v8 w=100 l=4 nf=20
+       ad=14.5 as=15.95 pd=105.8 ps=116.38
Xcpg    vss pquiet vss vss sky130_fd_pr__pfet_01v8 w=100 l=4 nf=20
+       ad=14.5 as=15.95 pd=105.8 ps=116.38
Xcph    vss pquiet vss vss sky130_fd_pr__pfet_01v8 w=100 l=4 nf=20
+       ad=14.5 as=15.95 pd=105.8 ps=116.38

* Bypass while hold is high. The nfets are 1 um wide because at 0.42 um
* their narrow-channel threshold left pquiet (0.72 V at ss, -40 C) on a
* 400 kOhm bypass, still millivolts from pbias at release. The pfets keep
* the minimum size, and the charge of all four at release moves the
* filter nodes by microvolts.
Xbypnn  nbias hold nquiet vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbypnp  nbias release nquiet vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbyppn  pbias hold pquiet vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbyppp  pbias release pquiet vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* -----------------------------------------------------------------------------
* Output followers
* -----------------------------------------------------------------------------

* A native nfet follower over an lvt pfet follower, in series, so that both
* transconductances set the output impedance and the noise for one current
* (123 uA at tt). Both run in weak inversion. The top one is native because
* an nfet_01v8 gate would need more than 1.62 V for a 1.25 V output.
Xoutna  vdd nquiet nsource vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.6 nf=20
+       ad=14.5 as=15.95 pd=105.8 ps=116.38
Xoutnb  vdd nquiet nsource vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.6 nf=20
+       ad=14.5 as=15.95 pd=105.8 ps=116.38
Xoutnc  vdd nquiet nsource vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.6 nf=20
+       ad=14.5 as=15.95 pd=105.8 ps=116.38
Xoutnd  vdd nquiet nsource vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.6 nf=20
+       ad=14.5 as=15.95 pd=105.8 ps=116.38
Xoutne  vdd nquiet nsource vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.6 nf=20
+       ad=14.5 as=15.95 pd=105.8 ps=116.38
Xoutnf  vdd nquiet nsource vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.6 nf=20
+       ad=14.5 as=15.95 pd=105.8 ps=116.38
Xoutng  vdd nquiet nsource vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.6 nf=20
+       ad=14.5 as=15.95 pd=105.8 ps=116.38
Xoutnh  vdd nquiet nsource vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.6 nf=20
+       ad=14.5 as=15.95 pd=105.8 ps=116.38
* wells on vvar, out of the body effect
Xoutpa  vss pquiet psource vvar sky130_fd_pr__pfet_01v8_lvt w=400 l=0.5 nf=80
+       ad=58 as=59.45 pd=423.2 ps=433.78
Xoutpb  vss pquiet psource vvar sky130_fd_pr__pfet_01v8_lvt w=400 l=0.5 nf=80
+       ad=58 as=59.45 pd=423.2 ps=433.78
Xoutpc  vss pquiet psource vvar sky130_fd_pr__pfet_01v8_lvt w=400 l=0.5 nf=80
+       ad=58 as=59.45 pd=423.2 ps=433.78
Xoutpd  vss pquiet psource vvar sky130_fd_pr__pfet_01v8_lvt w=400 l=0.5 nf=80
+       ad=58 as=59.45 pd=423.2 ps=433.78
Xoutpe  vss pquiet psource vvar sky130_fd_pr__pfet_01v8_lvt w=400 l=0.5 nf=80
+       ad=58 as=59.45 pd=423.2 ps=433.78
Xoutpf  vss pquiet psource vvar sky130_fd_pr__pfet_01v8_lvt w=400 l=0.5 nf=80
+       ad=58 as=59.45 pd=423.2 ps=433.78
Xoutpg  vss pquiet psource vvar sky130_fd_pr__pfet_01v8_lvt w=400 l=0.5 nf=80
+       ad=58 as=59.45 pd=423.2 ps=433.78
Xoutph  vss pquiet psource vvar sky130_fd_pr__pfet_01v8_lvt w=400 l=0.5 nf=80
+       ad=58 as=59.45 pd=423.2 ps=433.78

* While EN is low the source switches open, and the two resistors hold the
* followers at a few uA with vvar within 5 mV of its level, so that the
* filtered gates take only a small kick when EN returns.
Xswn    vvar enb nsource vvar sky130_fd_pr__pfet_01v8_lvt w=600 l=0.35 nf=120
+       ad=87 as=88.45 pd=634.8 ps=645.38
Xswp    vvar enb psource vvar sky130_fd_pr__pfet_01v8_lvt w=600 l=0.35 nf=120
+       ad=87 as=88.45 pd=634.8 ps=645.38
Xdegn   nsource vvar vss sky130_fd_pr__res_high_po w=0.35 l=19.99
Xdegp   psource vvar vss sky130_fd_pr__res_high_po w=0.35 l=25.99

* -----------------------------------------------------------------------------
* Enable and filter release
* -----------------------------------------------------------------------------

Xenbp   enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
Xenbn   enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* timer current, 50 nA from the bandgap
* The timers hang on their own mirror, not on vbg, because their gates
* change charge as the ramps reach VDD, which moved vref by 0.2 mV.
Xtima   vtimn vbg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtimb   vtimn vtimn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtimc   vtimp vtimn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtimd   vtimp vtimp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58

* EN timer, 6 to 9 us; reset while EN is low
Xrampp  ramp vtimp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrampn  ramp enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrampc  vss ramp vss vss sky130_fd_pr__nfet_01v8 w=14 l=10 nf=2
+       ad=2.03 as=4.06 pd=14.58 ps=29.16

* Power-on timer, 50 to 75 us, never reset. After power-on the servo has
* to slew the filter capacitors from zero, which takes some 25 us.
Xpona   ponb vtimp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
Xponb   ponc vtimp ponb vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
Xponc   pond vtimp ponc vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpond   poweron vtimp pond vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
Xponcap vss poweron vss vss sky130_fd_pr__nfet_01v8 w=28 l=10 nf=4
+       ad=4.06 as=6.09 pd=29.16 ps=43.74

* hold until both timers have run; long gates for the slow ramps
Xholdpa hold ramp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xholdpb hold poweron vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xholdna hold ramp holdmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xholdnb holdmid poweron vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrelp   release hold vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
Xreln   release hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+       ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends vco_varbias
