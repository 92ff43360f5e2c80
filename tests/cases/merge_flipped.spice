* two fingers of one nfet, the second with drain and source swapped
.subckt flipped OUT G MID VSS
X0 OUT G MID VSS sky130_fd_pr__nfet_01v8 ad=1 pd=3 as=2 ps=4 w=10 l=0.15
X1 MID G OUT VSS sky130_fd_pr__nfet_01v8 ad=20 pd=40 as=10 ps=30 w=10 l=0.15
.ends flipped
