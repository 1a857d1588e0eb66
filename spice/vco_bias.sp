* =============================================================================
* vco_bias.sp   IREF steering and tail gate parking
* =============================================================================

.subckt vco_bias iref en vbp vdd vss

* -----------------------------------------------------------------------------
* Tail gate parking
* -----------------------------------------------------------------------------

* A 1 uA bleed keeps the core's mirror diode, and so the tail gate, just
* under threshold while EN is low. The tail then carries about 30 uA, far
* too little to oscillate, and vbp moves only its overdrive when IREF
* returns, so the tail conducts within a few ns of EN.
Xbleed vbp vss vss sky130_fd_pr__res_high_po w=0.35 l=1000

* -----------------------------------------------------------------------------
* IREF steering
* -----------------------------------------------------------------------------

Xenbp  enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
Xenbn  enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+      ad=0.122 as=0.122 pd=1.42 ps=1.42

* wide enough for 40 mV at 200 uA with the pin near VDD - 1 V at ff, 1.98 V
Xson   vbp en iref vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2
+      ad=1.45 as=2.9 pd=10.58 ps=21.16
Xsoff  dummy enb iref vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2
+      ad=1.45 as=2.9 pd=10.58 ps=21.16

* While EN is low IREF flows here, so the pin stays at its working voltage.
Xdummy dummy dummy vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=10
+      ad=7.25 as=8.7 pd=52.9 ps=63.48

.ends vco_bias
