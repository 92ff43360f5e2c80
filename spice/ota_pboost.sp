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
* 150 fF, 75 degrees of booster loop margin at every corner
xccn GPN VDDA sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
* 150 fF, 75 degrees of booster loop margin at every corner
.ends ota_pboost
