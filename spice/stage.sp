.subckt stage INP INN OUTP OUTN VREFP VREFN VCM VCMI THP THN VBP VBPC VBN VBNC
+ PS1 PS2 PA PB PS1E PS2E LAT SOC LAST DH DL VDDA VDDD VSS

* amplifier, capacitors and switches
xcore INP INN OUTP OUTN VREFP VREFN VCM VCMI VBP VBPC VBN VBNC PS1 PS2
+ sig1 sig1b sig2 sig2b sp1 sp2 ser fb1 fb1b fb2 fb2b
+ up1 up1b mid1 mid1b dn1 dn1b up2 up2b mid2 mid2b dn2 dn2b rst VDDA VSS stage_core

* comparators at +vref/4 and -vref/4
xcomph INP INN THP THN LAT DH hb VDDA VSS comp
xcompl INP INN THN THP LAT DL lb VDDA VSS comp

* switch drives
xlogic PS1 PS2 PA PB PS1E PS2E SOC LAST DH hb DL lb
+ sig1 sig1b sig2 sig2b sp1 sp2 ser fb1 fb1b fb2 fb2b
+ up1 up1b mid1 mid1b dn1 dn1b up2 up2b mid2 mid2b dn2 dn2b rst ckab ckbb VDDD VSS stage_logic

* drive lines from the logic to the core
cwsig1b sig1b VSS 10f
cwsig2b sig2b VSS 10f
cwfb1b fb1b VSS 10f
cwfb2b fb2b VSS 10f
cwser ser VSS 10f
.ends stage
