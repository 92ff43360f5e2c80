.subckt stage_logic PS1 PS2 PA PB PS1E PS2E SOC LAST H HB L LB
+ SIG1 SIG1B SIG2 SIG2B SP1 SP2 SER FB1 FB1B FB2 FB2B
+ UP1 UP1B MID1 MID1B DN1 DN1B UP2 UP2B MID2 MID2B DN2 DN2B RST CKAB CKBB VDDD VSS

* mode inverters
xisoc SOC nsoc VDDD VSS stage_logic_inv wn=0.5 wp=1 ; three gate inputs
xilast LAST nlast VDDD VSS stage_logic_inv wn=0.5 wp=1 ; one gate input

* trk = LAST.(PS2+PA) + SOC.PB, the tracking window less SOC.PS1, which every user of trk already covers
xtn1 ntrk LAST tn1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; series pair
xtn2 tn1 PS2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; series pair
xtn3 tn1 PA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; series pair
xtn4 ntrk SOC tn2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; series pair
xtn5 tn2 PB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; series pair
xtp1 tp1 SOC VDDD VDDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; three in series
xtp2 tp1 PB VDDD VDDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; three in series
xtp3 ntrk LAST tp1 VDDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; three in series
xtp4 tp2 PS2 tp1 VDDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; three in series
xtp5 ntrk PA tp2 VDDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; three in series
xitrk ntrk trk VDDD VSS stage_logic_inv wn=0.5 wp=1 ; one gate input

* cmfb clock complements
xicka PS1 CKAB VDDD VSS stage_logic_inv wn=1 wp=2 ; one logic input and the cmfb port
xickb PS2 CKBB VDDD VSS stage_logic_inv wn=1 wp=2 ; one logic input and the cmfb port

* c1 signal and summing-plate switches
xsig1 CKAB ntrk SIG1 VDDD VSS stage_logic_nand2 wn=2 wp=2 ; two lvt nmos gates and the driver below
xsig1b SIG1 SIG1B VDDD VSS stage_logic_inv wn=2 wp=4 ; two 20 um pmos gates, 140 fF
xips1e PS1E nps1e VDDD VSS stage_logic_inv wn=0.5 wp=1 ; one gate input
xsp1 nps1e ntrk SP1 VDDD VSS stage_logic_nand2 wn=2 wp=2 ; two switch gates and one logic input

* c2 signal switch, SIG2 = trk + PS1 + PS2.!SOC, so c2 follows the bus through both sampling phases
xsn1 SIG2B trk VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; pulls 140 fF down
xsn2 SIG2B PS2 sgn1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pair
xsn3 sgn1 nsoc VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pair
xsn4 SIG2B PS1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; pulls 140 fF down
xsp1a sgp1 trk VDDD VDDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; three in series drive 140 fF in 0.3 ns
xsp2a sgp2 PS2 sgp1 VDDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; three in series
xsp3a sgp2 nsoc sgp1 VDDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; three in series
xsp4a SIG2B PS1 sgp2 VDDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; three in series
xsig2 SIG2B SIG2 VDDD VSS stage_logic_inv wn=1 wp=2 ; two lvt nmos gates

* c2 summing plate, SP2 = SP1 + !SOC.(PS1+PS2E)
xqn1 nsp2 SP1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives one inverter
xqn2 nsp2 nsoc qn1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; series pair
xqn3 qn1 PS1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; series pair
xqn4 qn1 PS2E VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; series pair
xqp1 qp1 SP1 VDDD VDDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; three in series
xqp2 nsp2 nsoc qp1 VDDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; three in series
xqp3 qp2 PS1 qp1 VDDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; three in series
xqp4 nsp2 PS2E qp2 VDDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; three in series
xsp2 nsp2 SP2 VDDD VSS stage_logic_inv wn=1 wp=2 ; two switch gates

* configurations a and b, series switches, ota reset
xfb1b PA nlast FB1B VDDD VSS stage_logic_nand2 wn=2 wp=2 ; two 16 um pmos gates, 110 fF
xfb1 FB1B FB1 VDDD VSS stage_logic_inv wn=1 wp=2 ; two lvt nmos and three logic inputs
xfb2b PB nsoc FB2B VDDD VSS stage_logic_nand2 wn=2 wp=2 ; two 16 um pmos gates, 110 fF
xfb2 FB2B FB2 VDDD VSS stage_logic_inv wn=1 wp=2 ; two lvt nmos and three logic inputs
xser FB1B FB2B SER VDDD VSS stage_logic_nand2 wn=2 wp=2 ; four switch gates
xrst SIG1B CKBB RST VDDD VSS stage_logic_nand2 wn=1 wp=1 ; five small switch gates

* dac select, c1 takes the dac in configuration b and c2 in configuration a
xup1b FB2 H UP1B VDDD VSS stage_logic_nand2 wn=1 wp=1.5 ; one 8 um pmos gate
xup1 UP1B UP1 VDDD VSS stage_logic_inv wn=0.5 wp=1 ; one small nmos gate
xdn1b FB2 LB DN1B VDDD VSS stage_logic_nand2 wn=1 wp=1.5 ; one 8 um pmos gate
xdn1 DN1B DN1 VDDD VSS stage_logic_inv wn=0.5 wp=1 ; one small nmos gate
xmid1b FB2 L HB MID1B VDDD VSS stage_logic_nand3 wn=1.5 wp=1.5 ; two 12 um pmos gates
xmid1 MID1B MID1 VDDD VSS stage_logic_inv wn=0.5 wp=1 ; two small nmos gates
xup2b FB1 H UP2B VDDD VSS stage_logic_nand2 wn=1 wp=1.5 ; one 8 um pmos gate
xup2 UP2B UP2 VDDD VSS stage_logic_inv wn=0.5 wp=1 ; one small nmos gate
xdn2b FB1 LB DN2B VDDD VSS stage_logic_nand2 wn=1 wp=1.5 ; one 8 um pmos gate
xdn2 DN2B DN2 VDDD VSS stage_logic_inv wn=0.5 wp=1 ; one small nmos gate
xmid2b FB1 L HB MID2B VDDD VSS stage_logic_nand3 wn=1.5 wp=1.5 ; two 12 um pmos gates
xmid2 MID2B MID2 VDDD VSS stage_logic_inv wn=0.5 wp=1 ; two small nmos gates
.ends stage_logic

.subckt stage_logic_inv A Y VDDD VSS wn=0.5 wp=1
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp Y A VDDD VDDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends stage_logic_inv

.subckt stage_logic_nand2 A B Y VDDD VSS wn=1 wp=1
xna Y A mid VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb mid B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa Y A VDDD VDDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb Y B VDDD VDDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends stage_logic_nand2

.subckt stage_logic_nand3 A B C Y VDDD VSS wn=1.5 wp=1.5
xna Y A mid1 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb mid1 B mid2 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnc mid2 C VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa Y A VDDD VDDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb Y B VDDD VDDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpc Y C VDDD VDDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends stage_logic_nand3
