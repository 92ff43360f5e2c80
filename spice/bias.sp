.subckt bias VBP VBPC VBN VBNC VDDA VSS

* constant-gm core
xn1 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
* 10 uA, sets the finger density of every nmos source
xn2 VBP VBN src VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
* four fingers of xn1
xp1 VBP VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 10 uA in two fingers, sets the finger density of every pmos source
xp2 VBN VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* mirror of xp1
xrs src VSS VSS sky130_fd_pr__res_high_po_0p35 l=7
* sets the core current, and with it the gm of every biased device

* cascode references
xp3 VBNC VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 10 uA into xrnc gives 0.31 V for the folding nodes
xrnc VBNC VSS VSS sky130_fd_pr__res_high_po_0p35 l=30
* 0.31 V at 10 uA
xn3 VBPC VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
* 10 uA through xrpc puts VBPC 0.24 V under the supply
xrpc VDDA VBPC VSS sky130_fd_pr__res_high_po_0p35 l=22
* 0.24 V at 10 uA

* start-up
xsu1 kick VSS VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
* weak pull-up, about 1.3 uA
xsu2 kick VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* overrides xsu1 once the core runs
xsu3 VBP kick VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pulls VBP down while the core is off

* decoupling
xcbp VBP VDDA sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* 1 pF on each line holds it against the switching of two otas
xcbn VBN VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcbnc VBNC VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcbpc VBPC VDDA sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends bias
