* dummy transistors and a dummy capacitor beside a real capacitor and a real transistor
.subckt dummies TOP BOT VSS VDDA
X0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=23.925 ps=177.18 w=10 l=0.5
X1 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 ad=0.725 pd=5.29 as=66.7 ps=484.36 w=5 l=0.5
X2 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=7.75 w=7.76
X3 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=7.75 w=7.76
X4 BOT VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
Cw0 TOP VSS 2.1e-15
.ends dummies
