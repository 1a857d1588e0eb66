* =============================================================================
* vco_varbias.sp   Varactor gate bias
* =============================================================================

.subckt vco_varbias en vbp vvar vdd vss

* provisional: the core's former replica and divider
Xrep    vrep vbp vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=10
+       ad=7.25 as=8.7 pd=52.9 ps=63.48
Xrepd   vrep vrep vss vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=2
+       ad=1.015 as=2.03 pd=8.58 ps=17.16
Xdiva   vrep vvar vss sky130_fd_pr__res_high_po w=1.41 l=8.6
Xdivb   vvar vss vss sky130_fd_pr__res_high_po w=1.41 l=10.5
Xcvb    vvar vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

.ends vco_varbias
