* four fingers of one nfet, source and drain alternating as Magic writes them
.subckt cell a b c vdd vss
X0 a b c vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.58 ps=4.58 w=1 l=0.15
X1 c b a vss sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=0.29 ps=2.58 w=1 l=0.15
X2 a b c vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0 ps=0 w=1 l=0.15
X3 c b a vss sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=0.29 ps=2.58 w=1 l=0.15
X4 a b sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 a vss 1.5f
C1 b c 2.25e-15
.ends cell
