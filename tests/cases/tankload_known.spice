* tank capacitors of a made-up block: 1.5 + 2.25 + 0.5 fF on tankp, 2.25 + 3 fF on tankn
.subckt block tankp tankn out vdd vss
X0 out tankp vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X1 gp tankp sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 tankp vss 1.5f
C1 tankp tankn 2.25e-15
C2 gp tankp 0.5f
C3 tankn vdd 3e-15
C4 out vss 40f
.ends
