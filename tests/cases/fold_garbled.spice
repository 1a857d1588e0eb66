* one finger's perimeter has a stray letter
.subckt cell a b c vss
X0 a b c vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.58 ps=4.58 w=1 l=0.15
X1 c b a vss sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=0.29 ps=2.5q8 w=1 l=0.15
.ends cell
