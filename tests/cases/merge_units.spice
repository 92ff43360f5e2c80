* fingers written with scale suffixes and in SPICE units
.subckt units D G S B
X0 D G S B sky130_fd_pr__nfet_01v8 ad=1.45p pd=10.29u as=1.45p ps=10.29u w=5u l=0.5u
X1 S G D B sky130_fd_pr__nfet_01v8 ad=1.45e-12 pd=1.029e-05 as=2.9e-12 ps=2.058e-05 w=5000n l=500n
X2 D B S B sky130_fd_pr__pfet_01v8 ad=5.8e-13 pd=4.58e-06 as=5.8e-13 ps=4.58e-06 w=2e-06 l=1.5e-07
X3 D B S B sky130_fd_pr__pfet_01v8 ad=5.8e-13 pd=4.58e-06 as=5.8e-13 ps=4.58e-06 w=2e-06 l=1.5e-07
X4 D B S B sky130_fd_pr__pfet_01v8 ad=5.8e-13 pd=4.58e-06 as=5.8e-13 ps=4.58e-06 w=2e-06 l=1.5e-07
.ends units
