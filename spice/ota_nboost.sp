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
* 80 fF puts the booster crossover under the main loop's second pole
xccn GNN VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6
* 80 fF puts the booster crossover under the main loop's second pole
.ends ota_nboost
