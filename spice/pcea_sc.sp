.subckt pcea_sc BUSP BUSN SUMP SUMN OUTP OUTN VREFP VREFN VCM VCMI
+ SIG1 SIG1B SIG2 SIG2B SP1 SP2 SER FB1 FB1B FB2 FB2B
+ UP1 UP1B MID1 MID1B DN1 DN1B UP2 UP2B MID2 MID2B DN2 DN2B RST VDDA VSS

* c1 positive side, 0.5 pF in four units
* the mim top plate (c0) is on the summing plate and the metal-3 bottom plate (c1), with its
* parasitic to the substrate, on the driven plate
xc1p0 sum1p plate1p sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.75 ; 125 fF unit, 16 in one common-centroid array
xc1p1 sum1p plate1p sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.75 ; 125 fF unit
xc1p2 sum1p plate1p sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.75 ; 125 fF unit
xc1p3 sum1p plate1p sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.75 ; 125 fF unit
xs1pn plate1p SIG1 BUSP VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; tracking tau under 1 ns at ss_cold
xs1pp plate1p SIG1B BUSP VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; carries the upper half of the range at ss_cold
xp1p sum1p SP1 VCMI VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 400 ohm at 0.5 V, ss_cold
xr1p sum1p SER SUMP VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; pole with the ota input far above the loop
xf1pn plate1p FB1 OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 1.4 kohm worst case, a few degrees of loop phase
xf1pp plate1p FB1B OUTP VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; pairs with the nmos over 0.5 to 1.3 V
xd1pp plate1p UP1B VREFP VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 1 kohm at 1.2 V, ss_cold
xd1pn plate1p DN1 VREFN VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 0.8 kohm at 0.6 V, ss_cold
xd1pcn plate1p MID1 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; vcm at mid supply needs both devices
xd1pcp plate1p MID1B VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; 1.8 kohm at 0.9 V, ss_cold

* c1 negative side
xc1n0 sum1n plate1n sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.75 ; 125 fF unit
xc1n1 sum1n plate1n sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.75 ; 125 fF unit
xc1n2 sum1n plate1n sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.75 ; 125 fF unit
xc1n3 sum1n plate1n sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.75 ; 125 fF unit
xs1nn plate1n SIG1 BUSN VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; tracking tau under 1 ns at ss_cold
xs1np plate1n SIG1B BUSN VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; carries the upper half of the range at ss_cold
xp1n sum1n SP1 VCMI VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 400 ohm at 0.5 V, ss_cold
xr1n sum1n SER SUMN VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; pole with the ota input far above the loop
xf1nn plate1n FB1 OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 1.4 kohm worst case, a few degrees of loop phase
xf1np plate1n FB1B OUTN VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; pairs with the nmos over 0.5 to 1.3 V
xd1np plate1n DN1B VREFP VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 1 kohm at 1.2 V, ss_cold
xd1nn plate1n UP1 VREFN VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 0.8 kohm at 0.6 V, ss_cold
xd1ncn plate1n MID1 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; vcm at mid supply needs both devices
xd1ncp plate1n MID1B VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; 1.8 kohm at 0.9 V, ss_cold

* c2 positive side
xc2p0 sum2p plate2p sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.75 ; 125 fF unit
xc2p1 sum2p plate2p sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.75 ; 125 fF unit
xc2p2 sum2p plate2p sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.75 ; 125 fF unit
xc2p3 sum2p plate2p sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.75 ; 125 fF unit
xs2pn plate2p SIG2 BUSP VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; tracking tau under 1 ns at ss_cold
xs2pp plate2p SIG2B BUSP VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; carries the upper half of the range at ss_cold
xp2p sum2p SP2 VCMI VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 400 ohm at 0.5 V, ss_cold
xr2p sum2p SER SUMP VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; pole with the ota input far above the loop
xf2pn plate2p FB2 OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 1.4 kohm worst case, a few degrees of loop phase
xf2pp plate2p FB2B OUTP VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; pairs with the nmos over 0.5 to 1.3 V
xd2pp plate2p UP2B VREFP VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 1 kohm at 1.2 V, ss_cold
xd2pn plate2p DN2 VREFN VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 0.8 kohm at 0.6 V, ss_cold
xd2pcn plate2p MID2 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; vcm at mid supply needs both devices
xd2pcp plate2p MID2B VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; 1.8 kohm at 0.9 V, ss_cold

* c2 negative side
xc2n0 sum2n plate2n sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.75 ; 125 fF unit
xc2n1 sum2n plate2n sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.75 ; 125 fF unit
xc2n2 sum2n plate2n sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.75 ; 125 fF unit
xc2n3 sum2n plate2n sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.75 ; 125 fF unit
xs2nn plate2n SIG2 BUSN VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; tracking tau under 1 ns at ss_cold
xs2np plate2n SIG2B BUSN VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; carries the upper half of the range at ss_cold
xp2n sum2n SP2 VCMI VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 400 ohm at 0.5 V, ss_cold
xr2n sum2n SER SUMN VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; pole with the ota input far above the loop
xf2nn plate2n FB2 OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 1.4 kohm worst case, a few degrees of loop phase
xf2np plate2n FB2B OUTN VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; pairs with the nmos over 0.5 to 1.3 V
xd2np plate2n DN2B VREFP VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 1 kohm at 1.2 V, ss_cold
xd2nn plate2n UP2 VREFN VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 0.8 kohm at 0.6 V, ss_cold
xd2ncn plate2n MID2 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; vcm at mid supply needs both devices
xd2ncp plate2n MID2B VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; 1.8 kohm at 0.9 V, ss_cold

* ota reset while the stage samples
* the output short and holds settle only a start point, so single low-vt devices are enough
xhsp SUMP RST VCMI VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; has the whole sampling time
xhsn SUMN RST VCMI VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; has the whole sampling time
xhshort OUTP RST OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 14 kohm at ss_cold, settles within the sampling phases
xhop OUTP RST VCM VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; helps the cmfb only
xhon OUTN RST VCM VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; helps the cmfb only
.ends pcea_sc
