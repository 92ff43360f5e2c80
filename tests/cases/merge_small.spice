* five-transistor amplifier, one device a finger
.subckt small INP INN OUT VBP VDDA VSS
X0 TAIL VBP VDDA VDDA sky130_fd_pr__pfet_01v8 ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.5
X1 VDDA VBP TAIL VDDA sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=0.725 ps=5.29 w=5 l=0.5
X2 TAIL VBP VDDA VDDA sky130_fd_pr__pfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.5
X3 VDDA VBP TAIL VDDA sky130_fd_pr__pfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.5
X4 MIR INP TAIL VDDA sky130_fd_pr__pfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.5
X5 TAIL INP MIR VDDA sky130_fd_pr__pfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.5
X6 OUT INN TAIL VDDA sky130_fd_pr__pfet_01v8 ad=0.725 pd=5.29
+ as=0.725 ps=5.29 w=5 l=0.5
X7 TAIL INN OUT VDDA sky130_fd_pr__pfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.5
X8 MIR MIR VSS VSS sky130_fd_pr__nfet_01v8 ad=0.3625 pd=2.79 as=0.3625 ps=2.79 w=2.5 l=1
X9 VSS MIR MIR VSS sky130_fd_pr__nfet_01v8 ad=0.3625 pd=2.79 as=0.3625 ps=2.79 w=2.5 l=1
X10 OUT MIR VSS VSS sky130_fd_pr__nfet_01v8 ad=0.3625 pd=2.79 as=0.3625 ps=2.79 w=2.5 l=1
X11 VSS MIR OUT VSS sky130_fd_pr__nfet_01v8 ad=0.3625 pd=2.79 as=0.3625 ps=2.79 w=2.5 l=1
X12 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.3625 pd=2.79 as=1.2 ps=9.1 w=2.5 l=1
X13 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 ad=0.725 pd=5.29 as=3.1 ps=22.4 w=5 l=0.5
X14 OUT VSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X15 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw0 OUT VSS 3.2e-15
Cw1 TAIL VDDA 1.1e-15
Cw2 INP INN
+ 4e-17
.ends small
