* fingers of three devices in mixed order: a pfet pair sharing its source,
* one of them also at a longer length, and a dummy
.subckt pair p n g1 g2 tail vdd
X0 p g1 tail vdd sky130_fd_pr__pfet_01v8 ad=1.5k as=0 pd=3.1 ps=0 w=5 l=0.15
X1 tail g2 n vdd sky130_fd_pr__pfet_01v8 ad=0.725 as=1.45 pd=5.29 ps=10.58 w=5 l=0.15
X2 tail g1 p vdd sky130_fd_pr__pfet_01v8 ad=0 as=0.75 pd=0 ps=5.29 w=5 l=0.15
X3 n g2 tail vdd sky130_fd_pr__pfet_01v8 ad=0.725 as=0 pd=5.29 ps=0 w=5 l=0.15
+ 
X4 p g1 tail vdd sky130_fd_pr__pfet_01v8 ad=0.725 as=0.725 pd=5.29 ps=5.29 w=5 l=0.5
X5 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=0.725 as=0.725
+ pd=5.29 ps=5.29 w=5 l=0.15
C0 p n 0.5f
.ends pair
