.subckt adc VINP VINN VREFP VREFN VCM CLK RST_N D1H D1L D2H D2L SOC VDDA VDDD VSS

* references and bias
xref VREFP VREFN VCM THP THN VCMI VDLY VDDA VSS refnet
xbias VBP VBPC VBN VBNC VDDA VSS bias

* clock and sequence
xclk CLK VDLY P1 P2 P3 P4 P1E P2E P3E P4E L1 L2 VDDA VDDD VSS clockgen
xseq P4 RST_N SOC LAST VDDD VSS adc_seq

* input or stage 2 onto the stage-1 bus
xmux VINP VINN S2P S2N BUSP BUSN P3 P4 SOC LAST VDDD VSS inmux

* stage 1 samples in P2 and P3 and amplifies in P4 and P1
xs1 BUSP BUSN S1P S1N VREFP VREFN VCM VCMI THP THN VBP VBPC VBN VBNC
+ P2 P3 P4 P1 P2E P3E L1 SOC LAST D1H D1L VDDA VDDD VSS stage

* stage 2 samples in P4 and P1 and amplifies in P2 and P3
xs2 S1P S1N S2P S2N VREFP VREFN VCM VCMI THP THN VBP VBPC VBN VBNC
+ P4 P1 P2 P3 P4E P1E L2 VSS VSS D2H D2L VDDA VDDD VSS stage

* wire loads, loop and phase nets
cwbus1p BUSP VSS 40f
cwbus1n BUSN VSS 40f
cws1p S1P VSS 40f
cws1n S1N VSS 40f
cws2p S2P VSS 60f
cws2n S2N VSS 60f
cwp1 P1 VSS 30f
cwp2 P2 VSS 30f
cwp3 P3 VSS 30f
cwp4 P4 VSS 30f
.ends adc
