.subckt ota_core INP INN OUTP OUTN CMC GNP GNN GPP GPN FP FN SP SN VBP VBN VDDA VSS

* the models are binned by finger width, so the mirrored sources are built of 5 um (pmos) or 2.5 um (nmos)
* fingers at l = 0.5 like the bias diodes, which keeps the ratios within a few percent

* input pair
xtail tail VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=160 l=0.5 nf=32 ad=46.4 as=46.4 pd=320.58 ps=320.58
* 32 fingers, 150 uA, twice the cascode current for slewing
xin1 FN INP tail tail sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=8 ad=23.2 as=23.2 pd=160.58 ps=160.58
* 0.85 mS at 75 uA puts the loop time constant near 4.5 ns
xin2 FP INN tail tail sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=8 ad=23.2 as=23.2 pd=160.58 ps=160.58
* 0.85 mS at 75 uA puts the loop time constant near 4.5 ns

* folding sinks
xsink1 FP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 8 fingers, 82 uA
xsink2 FN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 8 fingers, 82 uA
xcm1 FP CMC VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 nf=6 ad=4.35 as=4.35 pd=30.58 ps=30.58
* 6 fingers, 62 uA under common-mode control
xcm2 FN CMC VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 nf=6 ad=4.35 as=4.35 pd=30.58 ps=30.58
* 6 fingers, 62 uA under common-mode control

* boosted cascodes
xnc1 OUTP GNP FP VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
* 1.2 mS keeps the folding-node pole near 1 GHz
xnc2 OUTN GNN FN VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
* 1.2 mS keeps the folding-node pole near 1 GHz
xpc1 OUTP GPP SP VDDA sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=6 ad=17.4 as=17.4 pd=120.58 ps=120.58
* low vdsat leaves room for 1.3 V at ss_cold
xpc2 OUTN GPN SN VDDA sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=6 ad=17.4 as=17.4 pd=120.58 ps=120.58
* low vdsat leaves room for 1.3 V at ss_cold

* top sources
xps1 SP VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=16 ad=23.2 as=23.2 pd=160.58 ps=160.58
* 16 fingers, 70 uA in 0.23 V of headroom
xps2 SN VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=16 ad=23.2 as=23.2 pd=160.58 ps=160.58
* 16 fingers, 70 uA in 0.23 V of headroom
.ends ota_core
