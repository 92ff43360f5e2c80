.subckt inmux VINP VINN S2P S2N BUSP BUSN P3 P4 SOC LAST VDDD VSS

* select latch, set by LAST.P3 and reset by SOC.P4
xset1 sel_b LAST set_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; overpowers the latch pmos
xset2 set_mid P3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; overpowers the latch pmos
xreset1 sel SOC reset_mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; overpowers the latch pmos
xreset2 reset_mid P4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; overpowers the latch pmos
xlatbn sel_b sel VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xlatbp sel_b sel VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak, so the stacks win and the make comes 2 ns after the break
xlatn sel sel_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xlatp sel sel_b VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak, so the stacks win and the make comes 2 ns after the break

* The capacitor pulls sel up with the supply, so the latch powers up selecting the input.
xselc sel VDDD sky130_fd_pr__cap_mim_m3_1 w=4 l=4 ; 35 ff

* gate drives
* A gate turns on only through the slow latch pull-up and turns off from the node that the
* stack pulls down, which makes the break before the make.
xingbn in_gate_b sel VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.4 pf of pmos gates
xingbp in_gate_b sel VDDD VDDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; twice the nmos
xingn in_gate in_gate_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 0.1 pf of nmos gates
xingp in_gate in_gate_b VDDD VDDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice the nmos
xs2gbn s2_gate_b sel_b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.4 pf of pmos gates
xs2gbp s2_gate_b sel_b VDDD VDDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; twice the nmos
xs2gn s2_gate s2_gate_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 0.1 pf of nmos gates
xs2gp s2_gate s2_gate_b VDDD VDDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice the nmos

* input gates
xinpn VINP in_gate BUSP VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; 0.5 ns tracking with 1.2 pf at ss_cold
xinpp VINP in_gate_b BUSP VDDD sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.58 ps=120.58 ; carries the top of the range
xinnn VINN in_gate BUSN VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; 0.5 ns tracking with 1.2 pf at ss_cold
xinnp VINN in_gate_b BUSN VDDD sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.58 ps=120.58 ; carries the top of the range

* stage 2 gates
xs2pn S2P s2_gate BUSP VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; 0.5 ns tracking with 1.2 pf at ss_cold
xs2pp S2P s2_gate_b BUSP VDDD sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.58 ps=120.58 ; carries the top of the range
xs2nn S2N s2_gate BUSN VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; 0.5 ns tracking with 1.2 pf at ss_cold
xs2np S2N s2_gate_b BUSN VDDD sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.58 ps=120.58 ; carries the top of the range

.ends inmux
