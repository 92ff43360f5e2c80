.subckt ota_core INP INN OUTP OUTN CMC GNP GNN GPP GPN FP FN SP SN VBP VBN VDDA VSS

* the models are binned by finger width, so the mirrored sources are built of 5 um (pmos) or 2.5 um (nmos)
* fingers at l = 0.5 like the bias diodes, which keeps the ratios within a few percent

* input pair
xtail tail VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=240 l=0.5 nf=48 ad=69.6 as=69.6 pd=480.58 ps=480.58
* 48 fingers, 225 uA, twice the cascode current for slewing
xin1 FN INP tail tail sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=12 ad=34.8 as=34.8 pd=240.58 ps=240.58
* 1.3 mS at 112 uA; the shortest lvt length keeps the gate small against the 0.5 pF capacitors
xin2 FP INN tail tail sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=12 ad=34.8 as=34.8 pd=240.58 ps=240.58
* 1.3 mS at 112 uA; the shortest lvt length keeps the gate small against the 0.5 pF capacitors

* folding sinks
xsink1 FP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=12 ad=8.7 as=8.7 pd=60.58 ps=60.58
* 12 fingers, 123 uA
xsink2 FN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=12 ad=8.7 as=8.7 pd=60.58 ps=60.58
* 12 fingers, 123 uA
xcm1 FP CMC VSS VSS sky130_fd_pr__nfet_01v8 w=25 l=0.5 nf=10 ad=7.25 as=7.25 pd=50.58 ps=50.58
* 10 fingers, 103 uA under common-mode control
xcm2 FN CMC VSS VSS sky130_fd_pr__nfet_01v8 w=25 l=0.5 nf=10 ad=7.25 as=7.25 pd=50.58 ps=50.58
* 10 fingers, 103 uA under common-mode control

* boosted cascodes
xnc1 OUTP GNP FP VSS sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=6 ad=17.4 as=17.4 pd=120.58 ps=120.58
* 1.8 mS keeps the folding-node pole near 1 GHz
xnc2 OUTN GNN FN VSS sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=6 ad=17.4 as=17.4 pd=120.58 ps=120.58
* 1.8 mS keeps the folding-node pole near 1 GHz
xpc1 OUTP GPP SP VDDA sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=10 ad=29 as=29 pd=200.58 ps=200.58
* low vdsat leaves room for 1.3 V at ss_cold
xpc2 OUTN GPN SN VDDA sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=10 ad=29 as=29 pd=200.58 ps=200.58
* low vdsat leaves room for 1.3 V at ss_cold

* top sources
xps1 SP VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=120 l=0.5 nf=24 ad=34.8 as=34.8 pd=240.58 ps=240.58
* 24 fingers, 105 uA in 0.23 V of headroom
xps2 SN VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=120 l=0.5 nf=24 ad=34.8 as=34.8 pd=240.58 ps=240.58
* 24 fingers, 105 uA in 0.23 V of headroom
.ends ota_core
