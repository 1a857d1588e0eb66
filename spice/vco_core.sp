* =============================================================================
* vco_core.sp   Complementary LC VCO core with band bank
* =============================================================================
*
* Junction areas follow W/nf fingers with 0.29 um of diffusion at each end.

.subckt vco_core tankp tankn vtune b0 b1 vbp vvar vdd vss

* -----------------------------------------------------------------------------
* Tail, scaled with the band against its mirror diode (50/0.5, nf 10)
* -----------------------------------------------------------------------------

* 32 units (6.4 mA) always on, 2 more with B0 and 4 more with B1, so band 3
* gets 7.6 mA where its Rp is lowest and band 0 keeps its swing, its oxide
* stress and the varactor's swing-dependent C down. L 0.5 for output
* resistance against pushing; 5 um fingers as the diode.
Xtaila  tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=800 l=0.5 nf=160
+       ad=116 as=117.45 pd=846.4 ps=856.98
Xtailb  tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=800 l=0.5 nf=160
+       ad=116 as=117.45 pd=846.4 ps=856.98
Xtail0  tail gate0 vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=20
+       ad=14.5 as=15.95 pd=105.8 ps=116.38
Xtail1  tail gate1 vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.5 nf=40
+       ad=29 as=30.45 pd=211.6 ps=222.18

* Mirror diode, drawn as the centre pair of tail slots on the tail's own
* source bus, so that it sees the tail's supply drop and centroid
Xdiode  vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=10
+       ad=7.25 as=8.7 pd=52.9 ps=63.48

* segment gates follow vbp through a transmission gate, else sit at VDD
Xtg0n   gate0 b0 vbp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+       ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtg0p   gate0 b0n vbp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+       ad=0.58 as=0.58 pd=4.58 ps=4.58
Xoff0   gate0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtg1n   gate1 b1 vbp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+       ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtg1p   gate1 b1n vbp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+       ad=0.58 as=0.58 pd=4.58 ps=4.58
Xoff1   gate1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58

* -----------------------------------------------------------------------------
* Cross-coupled pairs
* -----------------------------------------------------------------------------

* lvt, wide for gm/I near 10 at 125 C; VGS sets the tank common mode near 0.55 V
Xmnp    tankp tankn vss vss sky130_fd_pr__nfet_01v8_lvt w=240 l=0.15 nf=48
+       ad=34.8 as=36.25 pd=253.92 ps=264.5
Xmnn    tankn tankp vss vss sky130_fd_pr__nfet_01v8_lvt w=240 l=0.15 nf=48
+       ad=34.8 as=36.25 pd=253.92 ps=264.5

* wide so that VSG stays near 1.2 V at ss, -40 C and the tail keeps 0.4 V
Xmpp    tankp gatep tail vdd sky130_fd_pr__pfet_01v8 w=300 l=0.15 nf=60
+       ad=43.5 as=44.95 pd=317.4 ps=327.98
Xmpn    tankn gaten tail vdd sky130_fd_pr__pfet_01v8 w=300 l=0.15 nf=60
+       ad=43.5 as=44.95 pd=317.4 ps=327.98

* The pfet gates are AC-coupled from the opposite side and held at VSS, so
* their VSG leaves the DC stack. 1.57 pF against about 0.45 pF of Cgs passes
* 0.78 of the swing.
Xccp    tankn gatep sky130_fd_pr__cap_mim_m3_1 w=28 l=28
Xccn    tankp gaten sky130_fd_pr__cap_mim_m3_1 w=28 l=28
* 3.8 kOhm with 2 pF at the gate is under 8 ns
Xrgp    gatep vss vss sky130_fd_pr__res_high_po w=0.69 l=8
Xrgn    gaten vss vss sky130_fd_pr__res_high_po w=0.69 l=8

* -----------------------------------------------------------------------------
* Varactors
* -----------------------------------------------------------------------------

* Well on VTUNE, source and drain on VSS, so the channel never inverts and C
* falls monotonically as VTUNE rises. The model's accumulation loss grows
* with the square of L, so most of the gate area has L 0.25, which pays for
* the deeper accumulation at VTUNE 0.3 V under the 1.23 V gate bias.
* 3 um fingers, three instances a side for the kit's width bins.
Xvarpa  vss vgp vss vtune sky130_fd_pr__pfet_01v8 w=471 l=0.25 nf=157
+       ad=68.73 as=68.73 pd=519.82 ps=519.82
Xvarpb  vss vgp vss vtune sky130_fd_pr__pfet_01v8 w=471 l=0.25 nf=157
+       ad=68.73 as=68.73 pd=519.82 ps=519.82
Xvarpc  vss vgp vss vtune sky130_fd_pr__pfet_01v8 w=468 l=0.25 nf=156
+       ad=67.86 as=68.73 pd=513.24 ps=519.82
Xvarna  vss vgn vss vtune sky130_fd_pr__pfet_01v8 w=471 l=0.25 nf=157
+       ad=68.73 as=68.73 pd=519.82 ps=519.82
Xvarnb  vss vgn vss vtune sky130_fd_pr__pfet_01v8 w=471 l=0.25 nf=157
+       ad=68.73 as=68.73 pd=519.82 ps=519.82
Xvarnc  vss vgn vss vtune sky130_fd_pr__pfet_01v8 w=468 l=0.25 nf=156
+       ad=67.86 as=68.73 pd=513.24 ps=519.82
* one L 0.45 section a side
Xvarpd  vss vgp vss vtune sky130_fd_pr__pfet_01v8 w=190 l=0.45 nf=63
+       ad=27.99 as=27.99 pd=211.6 ps=211.6
Xvarnd  vss vgn vss vtune sky130_fd_pr__pfet_01v8 w=190 l=0.45 nf=63
+       ad=27.99 as=27.99 pd=211.6 ps=211.6

* thirteen 30 um units and one 23.24 um unit a side, about 25 pF
Xblkpa  tankp vgp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xblkpb  tankp vgp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xblkpc  tankp vgp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xblkpd  tankp vgp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xblkpe  tankp vgp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xblkpf  tankp vgp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xblkpg  tankp vgp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xblkph  tankp vgp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xblkpi  tankp vgp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xblkpj  tankp vgp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xblkpk  tankp vgp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xblkpl  tankp vgp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xblkpm  tankp vgp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xblkpn  tankp vgp sky130_fd_pr__cap_mim_m3_1 w=23.24 l=23.24
Xblkna  tankn vgn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xblknb  tankn vgn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xblknc  tankn vgn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xblknd  tankn vgn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xblkne  tankn vgn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xblknf  tankn vgn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xblkng  tankn vgn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xblknh  tankn vgn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xblkni  tankn vgn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xblknj  tankn vgn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xblknk  tankn vgn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xblknl  tankn vgn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xblknm  tankn vgn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xblknn  tankn vgn sky130_fd_pr__cap_mim_m3_1 w=23.24 l=23.24
* 700 Ohm a side, where their noise and the tank loss they add balance
Xrvp    vgp vvar vss sky130_fd_pr__res_high_po w=2.85 l=4.9
Xrvn    vgn vvar vss sky130_fd_pr__res_high_po w=2.85 l=4.9

* -----------------------------------------------------------------------------
* Fixed capacitance
* -----------------------------------------------------------------------------

* trims the bands onto the specification's range
Xcfp    tankp vss sky130_fd_pr__cap_mim_m3_1 w=17.7 l=17.7
Xcfn    tankn vss sky130_fd_pr__cap_mim_m3_1 w=17.7 l=17.7

* -----------------------------------------------------------------------------
* Band bank
* -----------------------------------------------------------------------------

* 19.17 x 19.17 um units, about 0.74 pF each; LSB one unit a side, MSB two
Xc0p    tankp bank0p sky130_fd_pr__cap_mim_m3_1 w=19.17 l=19.17
Xc0n    tankn bank0n sky130_fd_pr__cap_mim_m3_1 w=19.17 l=19.17
Xc1pa   tankp bank1p sky130_fd_pr__cap_mim_m3_1 w=19.17 l=19.17
Xc1pb   tankp bank1p sky130_fd_pr__cap_mim_m3_1 w=19.17 l=19.17
Xc1na   tankn bank1n sky130_fd_pr__cap_mim_m3_1 w=19.17 l=19.17
Xc1nb   tankn bank1n sky130_fd_pr__cap_mim_m3_1 w=19.17 l=19.17

* series switches, Q above 40 at 1.62 V and 125 C
Xsw0    bank0p b0 bank0n vss sky130_fd_pr__nfet_01v8 w=262.5 l=0.15 nf=35
+       ad=39.15 as=39.15 pd=280.44 ps=280.44
Xsw1    bank1p b1 bank1n vss sky130_fd_pr__nfet_01v8 w=525 l=0.15 nf=70
+       ad=76.125 as=78.3 pd=545.3 ps=560.88

* pull-downs hold both plates at VSS when on
Xpd0p   bank0p b0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1
+       ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpd0n   bank0n b0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1
+       ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpd1p   bank1p b1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1
+       ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpd1n   bank1n b1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1
+       ad=1.16 as=1.16 pd=8.58 ps=8.58

* Off plates sit near VDD/2 through 56 kOhm, so the swing coupled through the
* unit neither turns the switch on nor overstresses its gate oxide.
Xinv0p  b0n b0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
Xinv0n  b0n b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+       ad=0.12 as=0.12 pd=1.42 ps=1.42
Xinv1p  b1n b1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58
Xinv1n  b1n b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+       ad=0.12 as=0.12 pd=1.42 ps=1.42
Xdv0a   b0n mid0 vss sky130_fd_pr__res_high_po w=0.35 l=50
Xdv0b   mid0 vss vss sky130_fd_pr__res_high_po w=0.35 l=50
Xdv1a   b1n mid1 vss sky130_fd_pr__res_high_po w=0.35 l=50
Xdv1b   mid1 vss vss sky130_fd_pr__res_high_po w=0.35 l=50
Xrb0p   bank0p mid0 vss sky130_fd_pr__res_high_po w=0.35 l=60
Xrb0n   bank0n mid0 vss sky130_fd_pr__res_high_po w=0.35 l=60
Xrb1p   bank1p mid1 vss sky130_fd_pr__res_high_po w=0.35 l=60
Xrb1n   bank1n mid1 vss sky130_fd_pr__res_high_po w=0.35 l=60

.ends vco_core
