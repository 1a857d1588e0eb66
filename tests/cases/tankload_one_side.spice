* a block whose tankn carries no capacitor
.subckt block tankp tankn out vdd vss
X0 out tankp vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
C0 tankp vss 1.5f
C4 out vss 40f
.ends
