.subckt refnet VREFP VREFN VCM THP THN VCMI VDLY VDDA VSS

* reference decoupling
xrefpc1 VREFP VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29 ; six of 1.7 pf make 10 pf
xrefpc2 VREFP VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29 ; 1.7 pf
xrefpc3 VREFP VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29 ; 1.7 pf
xrefpc4 VREFP VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29 ; 1.7 pf
xrefpc5 VREFP VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29 ; 1.7 pf
xrefpc6 VREFP VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29 ; 1.7 pf
xrefnc1 VREFN VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29 ; as vrefp
xrefnc2 VREFN VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29 ; as vrefp
xrefnc3 VREFN VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29 ; as vrefp
xrefnc4 VREFN VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29 ; as vrefp
xrefnc5 VREFN VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29 ; as vrefp
xrefnc6 VREFN VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29 ; as vrefp
xcmc1 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29 ; as vrefp
xcmc2 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29 ; as vrefp
xcmc3 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29 ; as vrefp
xcmc4 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29 ; as vrefp
xcmc5 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29 ; as vrefp
xcmc6 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29 ; as vrefp

* threshold ladder
* Eight equal units of 50 kohm, three above THP, two between the taps and three below THN.
* The 1.5 ua through the two 50 ohm sources costs 0.025% of the reference.
xlad1 VREFP ladder1 VSS sky130_fd_pr__res_high_po_0p69 l=105 ; 50 kohm unit
xlad2 ladder1 ladder2 VSS sky130_fd_pr__res_high_po_0p69 l=105 ; 50 kohm unit
xlad3 ladder2 THP VSS sky130_fd_pr__res_high_po_0p69 l=105 ; 50 kohm unit
xlad4 THP ladder4 VSS sky130_fd_pr__res_high_po_0p69 l=105 ; 50 kohm unit
xlad5 ladder4 THN VSS sky130_fd_pr__res_high_po_0p69 l=105 ; 50 kohm unit
xlad6 THN ladder6 VSS sky130_fd_pr__res_high_po_0p69 l=105 ; 50 kohm unit
xlad7 ladder6 ladder7 VSS sky130_fd_pr__res_high_po_0p69 l=105 ; 50 kohm unit
xlad8 ladder7 VREFN VSS sky130_fd_pr__res_high_po_0p69 l=105 ; 50 kohm unit
xthpc1 THP VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 2 pf in all, settles in 3 us
xthpc2 THP VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pf
xthnc1 THN VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; as thp
xthnc2 THN VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; as thp

* summing-plate voltage, five sixths of vrefn
xcmi1 VREFN VCMI VSS sky130_fd_pr__res_high_po_0p69 l=211 ; 100 kohm unit
xcmi2 VCMI cmi2 VSS sky130_fd_pr__res_high_po_0p69 l=211 ; 100 kohm unit
xcmi3 cmi2 cmi3 VSS sky130_fd_pr__res_high_po_0p69 l=211 ; 100 kohm unit
xcmi4 cmi3 cmi4 VSS sky130_fd_pr__res_high_po_0p69 l=211 ; 100 kohm unit
xcmi5 cmi4 cmi5 VSS sky130_fd_pr__res_high_po_0p69 l=211 ; 100 kohm unit
xcmi6 cmi5 VSS VSS sky130_fd_pr__res_high_po_0p69 l=211 ; 100 kohm unit
xcmic1 VCMI VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 2 pf in all, tau 170 ns
xcmic2 VCMI VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pf

* delay reference
* VDLY is taken from VCM, a bench reference that carries no supply ripple. The clock generator
* trips at a fixed fraction of VDLY, so d does not depend on its value, only on R*C.
xdly VCM VDLY VSS sky130_fd_pr__res_high_po_5p73 l=2 ; 190 ohm link, the ramps draw under 10 ua
xdlyc VDLY VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pf

.ends refnet
