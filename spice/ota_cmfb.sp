.subckt ota_cmfb OUTP OUTN CMC VCM VBN CKA CKB VSS

* both phases fall in the reset, while the outputs are held at VCM, so no switch moves during
* amplification and only the sensing capacitors load the outputs then

* sensing capacitors
xcsp CMC OUTP sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
* 80 fF, a light load on the outputs
xcsn CMC OUTN sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
* 80 fF, a light load on the outputs

* switched capacitors
xcrp inner outer_p sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
* 320 fF, the loop closes about 70% of its error a period at ss_cold
xcrn inner outer_n sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
* 320 fF, the loop closes about 70% of its error a period at ss_cold

* refresh on CKA
xrp VCM CKA outer_p VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* low vt passes 0.9 V at ss_cold, 0.3 pF within the 60 ns phase
xrn VCM CKA outer_n VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* low vt passes 0.9 V at ss_cold, 0.3 pF within the 60 ns phase
xrb VBN CKA inner VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* settles 0.3 pF within the 60 ns phase

* transfer on CKB
xtp OUTP CKB outer_p VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* low vt passes 0.9 V at ss_cold, 0.3 pF within the 60 ns phase
xtn OUTN CKB outer_n VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* low vt passes 0.9 V at ss_cold, 0.3 pF within the 60 ns phase
xtb CMC CKB inner VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* settles 0.3 pF within the 60 ns phase
.ends ota_cmfb
