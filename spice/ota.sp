.subckt ota_core INP INN OUTP OUTN CMC GNP GNN GPP GPN FP FN SP SN VBP VBN VDDA VSS

* the models are binned by finger width, so the mirrored sources are built of 5 um (pmos) or 2.5 um (nmos)
* fingers at l = 0.5 like the bias diodes, which keeps the ratios within a few percent

* input pair
xtail tail VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=16 ad=23.2 as=23.2 pd=160.58 ps=160.58
* 16 fingers, 75 uA
xin1 FN INP tail tail sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
* 0.44 mS at 38 uA, sets the unity-gain frequency
xin2 FP INN tail tail sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
* 0.44 mS at 38 uA, sets the unity-gain frequency

* folding sinks
xsink1 FP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 4 fingers, 41 uA
xsink2 FN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 4 fingers, 41 uA
xcm1 FP CMC VSS VSS sky130_fd_pr__nfet_01v8 w=7.5 l=0.5 nf=3 ad=2.175 as=2.175 pd=15.58 ps=15.58
* 3 fingers, 31 uA under common-mode control
xcm2 FN CMC VSS VSS sky130_fd_pr__nfet_01v8 w=7.5 l=0.5 nf=3 ad=2.175 as=2.175 pd=15.58 ps=15.58
* 3 fingers, 31 uA under common-mode control

* boosted cascodes
xnc1 OUTP GNP FP VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 0.6 mS keeps the folding-node pole near 1 GHz
xnc2 OUTN GNN FN VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 0.6 mS keeps the folding-node pole near 1 GHz
xpc1 OUTP GPP SP VDDA sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=3 ad=8.7 as=8.7 pd=60.58 ps=60.58
* low vdsat leaves room for 1.3 V at ss_cold
xpc2 OUTN GPN SN VDDA sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=3 ad=8.7 as=8.7 pd=60.58 ps=60.58
* low vdsat leaves room for 1.3 V at ss_cold

* top sources
xps1 SP VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
* 8 fingers, 35 uA in 0.23 V of headroom
xps2 SN VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
* 8 fingers, 35 uA in 0.23 V of headroom
.ends ota_core

.subckt ota_nboost FP FN GNP GNN VBN VBP VBNC VDDA VSS
xtail tail VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=15 l=0.5 nf=3 ad=4.35 as=4.35 pd=30.58 ps=30.58
* 3 fingers, 14 uA, three times a load so the pair can always lift its outputs
xin1 GNP FP tail tail sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* regular vt keeps the pair saturated with its drain at the cascode gate
xin2 GNN FN tail tail sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* regular vt keeps the pair saturated with its drain at the cascode gate
xref VSS VBNC tail tail sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* reference side, matches the pair
xload1 GNP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.5 ad=0.362 as=0.362 pd=3.08 ps=3.08
* half a finger, 5 uA
xload2 GNN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.5 ad=0.362 as=0.362 pd=3.08 ps=3.08
* half a finger, 5 uA

* compensation
xccp GNP VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xccn GNN VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6
* 80 fF each puts the booster crossover under the main loop's second pole
.ends ota_nboost

.subckt ota_pboost SP SN GPP GPN VBN VBP VBNC VBPC VDDA VSS
xtail tail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 2 fingers, 19 uA
xin1 fold1 SP tail VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 5 uA in weak inversion
xin2 fold2 SN tail VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 5 uA in weak inversion
xref VDDA VBPC tail VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* reference side, 10 uA at the density of the pair
xsrc1 fold1 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 2 fingers, 9 uA
xsrc2 fold2 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 2 fingers, 9 uA
xcas1 GPP VBNC fold1 VDDA sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* gate at VBNC holds the folding node near 1.4 V
xcas2 GPN VBNC fold2 VDDA sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* gate at VBNC holds the folding node near 1.4 V
xload1 GPP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.5 ad=0.362 as=0.362 pd=3.08 ps=3.08
* half a finger, 5 uA
xload2 GPN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.5 ad=0.362 as=0.362 pd=3.08 ps=3.08
* half a finger, 5 uA

* compensation
xccp GPP VDDA sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xccn GPN VDDA sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
* 150 fF each, 73 degrees of booster loop margin at every corner
.ends ota_pboost

.subckt ota_cmfb OUTP OUTN CMC VCM VBN CKA CKB VSS

* both phases fall in the reset, while the outputs are held at VCM, so no switch moves during
* amplification and only the sensing capacitors load the outputs then

* sensing capacitors
xcsp OUTP CMC sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
xcsn OUTN CMC sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
* 80 fF each, a light load on the outputs

* switched capacitors
xcrp top_p bottom sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
xcrn top_n bottom sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
* 320 fF each, the loop closes about 70% of its error a period at ss_cold

* refresh on CKA
xrp VCM CKA top_p VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* low vt passes 0.9 V at ss_cold, 0.3 pF within the 60 ns phase
xrn VCM CKA top_n VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* low vt passes 0.9 V at ss_cold, 0.3 pF within the 60 ns phase
xrb VBN CKA bottom VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* settles 0.3 pF within the 60 ns phase

* transfer on CKB
xtp OUTP CKB top_p VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* low vt passes 0.9 V at ss_cold, 0.3 pF within the 60 ns phase
xtn OUTN CKB top_n VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* low vt passes 0.9 V at ss_cold, 0.3 pF within the 60 ns phase
xtb CMC CKB bottom VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* settles 0.3 pF within the 60 ns phase
.ends ota_cmfb

.subckt ota INP INN OUTP OUTN VCM CKA CKAB CKB CKBB VBP VBPC VBN VBNC VDDA VSS
xcore INP INN OUTP OUTN cmc gnp gnn gpp gpn fp fn sp sn VBP VBN VDDA VSS ota_core
xnboost fp fn gnp gnn VBN VBP VBNC VDDA VSS ota_nboost
xpboost sp sn gpp gpn VBN VBP VBNC VBPC VDDA VSS ota_pboost
* the cmfb switches are single nmos devices, so CKAB and CKBB stay unconnected
xcmfb OUTP OUTN cmc VCM VBN CKA CKB VSS ota_cmfb
.ends ota
