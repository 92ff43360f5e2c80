* two fingers of one pfet in the same orientation
.subckt same D G S B
X0 D G S B sky130_fd_pr__pfet_01v8 ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.5
X1 D G S B sky130_fd_pr__pfet_01v8 ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.5
Cw0 D S 1.5e-16
.ends same
