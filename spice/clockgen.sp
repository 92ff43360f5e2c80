.subckt clockgen CLK VDLY P1 P2 P3 P4 P1E P2E P3E P4E L1 L2 VDDA VDDD VSS

* input buffer
xclkbn clkb CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; light load on the pad
xclkbp clkb CLK VDDD VDDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 ; twice the nmos
xclkn clkbuf clkb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives seven gates and a delay line
xclkp clkbuf clkb VDDD VDDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice the nmos

* trip point at half of vdly
xtrip1 VDLY trip VSS sky130_fd_pr__res_high_po_0p35 l=200 ; 200 kohm, same unit as below
xtrip2 trip VSS VSS sky130_fd_pr__res_high_po_0p35 l=200 ; 200 kohm
xtripc trip VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pf holds the comparator kickback to 3 mv

* comparator bias
xbias bias bias VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long for matching to the tails
xbiasr bias VSS VSS sky130_fd_pr__res_high_po_0p35 l=250 ; about 4 ua

* Each edge has its own ramp, held at VSS through the opposite half period, so d does not
* depend on the duty cycle. The ramp charges from VDLY through the resistor and trips at VDLY/2.

* rising-edge delay
xrampr VDLY ramp_rise VSS sky130_fd_pr__res_high_po_0p35 l=233 ; 233 kohm, with 320 ff and the comparator d = 60 ns
xrampc ramp_rise VSS sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5 ; 320 ff, large against the comparator input
xrampn ramp_rise clkb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, 4 ua to hold
xtailr tail_rise bias VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; mirrors the bias
xinr mirror_rise ramp_rise tail_rise VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; pmos pair for a 0.45 v input
xrefr stage_rise trip tail_rise VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same as the pair
xloadr1 mirror_rise mirror_rise VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long mirror
xloadr2 stage_rise mirror_rise VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long mirror
xgainr wait_rise stage_rise VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; second stage
xpullr wait_rise bias VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 4 ua load
xdonern done_rise wait_rise VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; one gate load
xdonerp done_rise wait_rise VDDD VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; twice the nmos

* falling-edge delay
xrampf VDLY ramp_fall VSS sky130_fd_pr__res_high_po_0p35 l=233 ; matches the rising edge
xrampfc ramp_fall VSS sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5 ; matches the rising edge
xrampfn ramp_fall clkbuf VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xtailf tail_fall bias VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; mirrors the bias
xinf mirror_fall ramp_fall tail_fall VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; pmos pair for a 0.45 v input
xreff stage_fall trip tail_fall VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same as the pair
xloadf1 mirror_fall mirror_fall VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long mirror
xloadf2 stage_fall mirror_fall VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long mirror
xgainf wait_fall stage_fall VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; second stage
xpullf wait_fall bias VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 4 ua load
xdonefn done_fall wait_fall VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; one gate load
xdonefp done_fall wait_fall VDDD VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; twice the nmos

* Each phase is a NOR3 whose output is the early phase. The main phase rises two inverters later
* and falls 1.5 ns later, because its first inverter pulls up through a resistor. The main phase
* also blocks the next one through an RC, which sets the non-overlap gap.

* phase 1
xnor1na P1E clkb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; fast fall, 30 ff
xnor1nb P1E done_rise VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; fast fall, 30 ff
xnor1nc P1E hold4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; fast fall, 30 ff
xnor1pa nor1a clkb VDDD VDDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; stack of three
xnor1pb nor1b done_rise nor1a VDDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; stack of three
xnor1pc P1E hold4 nor1b VDDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; stack of three
xlate1p pull1 P1E VDDD VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; resistor sets the rise
xlate1r pull1 late1 VSS sky130_fd_pr__res_high_po_0p35 l=57 ; 57 kohm for 1.5 ns
xlate1n late1 P1E VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; fast fall keeps the main rise with the early one
xlate1c late1 VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 ; 20 ff
xmain1n P1 late1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 40 ff load
xmain1p P1 late1 VDDD VDDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice the nmos
xhold1r P1 hold1 VSS sky130_fd_pr__res_high_po_0p35 l=75 ; 75 kohm, 2.3 ns at the switch gates at ff_hot
xhold1c hold1 VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 ; 75 ff

* phase 2
xnor2na P2E clkb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; fast fall, 30 ff
xnor2nb P2E wait_rise VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; fast fall, 30 ff
xnor2nc P2E hold1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; fast fall, 30 ff
xnor2pa nor2a clkb VDDD VDDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; stack of three
xnor2pb nor2b wait_rise nor2a VDDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; stack of three
xnor2pc P2E hold1 nor2b VDDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; stack of three
xlate2p pull2 P2E VDDD VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; resistor sets the rise
xlate2r pull2 late2 VSS sky130_fd_pr__res_high_po_0p35 l=57 ; 57 kohm for 1.5 ns
xlate2n late2 P2E VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; fast fall keeps the main rise with the early one
xlate2c late2 VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 ; 20 ff
xmain2n P2 late2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 40 ff load
xmain2p P2 late2 VDDD VDDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice the nmos
xhold2r P2 hold2 VSS sky130_fd_pr__res_high_po_0p35 l=75 ; 75 kohm, 2.3 ns at the switch gates at ff_hot
xhold2c hold2 VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 ; 75 ff

* phase 3
xnor3na P3E clkbuf VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; fast fall, 30 ff
xnor3nb P3E done_fall VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; fast fall, 30 ff
xnor3nc P3E hold2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; fast fall, 30 ff
xnor3pa nor3a clkbuf VDDD VDDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; stack of three
xnor3pb nor3b done_fall nor3a VDDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; stack of three
xnor3pc P3E hold2 nor3b VDDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; stack of three
xlate3p pull3 P3E VDDD VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; resistor sets the rise
xlate3r pull3 late3 VSS sky130_fd_pr__res_high_po_0p35 l=57 ; 57 kohm for 1.5 ns
xlate3n late3 P3E VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; fast fall keeps the main rise with the early one
xlate3c late3 VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 ; 20 ff
xmain3n P3 late3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 40 ff load
xmain3p P3 late3 VDDD VDDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice the nmos
xhold3r P3 hold3 VSS sky130_fd_pr__res_high_po_0p35 l=75 ; 75 kohm, 2.3 ns at the switch gates at ff_hot
xhold3c hold3 VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 ; 75 ff

* phase 4
xnor4na P4E clkbuf VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; fast fall, 30 ff
xnor4nb P4E wait_fall VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; fast fall, 30 ff
xnor4nc P4E hold3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; fast fall, 30 ff
xnor4pa nor4a clkbuf VDDD VDDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; stack of three
xnor4pb nor4b wait_fall nor4a VDDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; stack of three
xnor4pc P4E hold3 nor4b VDDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; stack of three
xlate4p pull4 P4E VDDD VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; resistor sets the rise
xlate4r pull4 late4 VSS sky130_fd_pr__res_high_po_0p35 l=57 ; 57 kohm for 1.5 ns
xlate4n late4 P4E VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; fast fall keeps the main rise with the early one
xlate4c late4 VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 ; 20 ff
xmain4n P4 late4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 40 ff load
xmain4p P4 late4 VDDD VDDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice the nmos
xhold4r P4 hold4 VSS sky130_fd_pr__res_high_po_0p35 l=75 ; 75 kohm, 2.3 ns at the switch gates at ff_hot
xhold4c hold4 VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 ; 75 ff

* latch clocks
* Each latch clock rises about 1 ns after the sampling phase of its stage falls, once the
* sampling switches and the previous stage's feedback switches have opened, and well before the
* next phase moves the bus.
xlat1r P2 lat1_hold VSS sky130_fd_pr__res_high_po_0p35 l=19 ; 19 kohm with 75 ff for about 1 ns
xlat1c lat1_hold VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 ; 75 ff
xlat1na L1 P2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 60 ff load
xlat1nb L1 lat1_hold VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 60 ff load
xlat1pa lat1a P2 VDDD VDDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; stack of two
xlat1pb L1 lat1_hold lat1a VDDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; stack of two
xlat2r P4 lat2_hold VSS sky130_fd_pr__res_high_po_0p35 l=19 ; 19 kohm with 75 ff for about 1 ns
xlat2c lat2_hold VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 ; 75 ff
xlat2na L2 P4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 60 ff load
xlat2nb L2 lat2_hold VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 60 ff load
xlat2pa lat2a P4 VDDD VDDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; stack of two
xlat2pb L2 lat2_hold lat2a VDDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; stack of two

.ends clockgen
