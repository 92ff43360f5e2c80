.subckt stage INP INN OUTP OUTN VREFP VREFN VCM VCMI THP THN VBP VBPC VBN VBNC
+ PS1 PS2 PA PB PS1E PS2E LAT SOC LAST DH DL VDDA VDDD VSS

* amplifier, inverting input on the positive summing node
xota sumn sump OUTP OUTN VCM PS1 ckab PS2 ckbb VBP VBPC VBN VBNC VDDA VSS ota

* capacitors and switches
xsc INP INN sump sumn OUTP OUTN VREFP VREFN VCM VCMI
+ sig1 sig1b sig2 sig2b sp1 sp2 ser fb1 fb1b fb2 fb2b
+ up1 up1b mid1 mid1b dn1 dn1b up2 up2b mid2 mid2b dn2 dn2b rst VDDA VSS pcea_sc

* comparators at +vref/4 and -vref/4
xcomph INP INN THP THN LAT DH hb VDDA VSS comp
xcompl INP INN THN THP LAT DL lb VDDA VSS comp

* switch drives
xlogic PS1 PS2 PA PB PS1E PS2E SOC LAST DH hb DL lb
+ sig1 sig1b sig2 sig2b sp1 sp2 ser fb1 fb1b fb2 fb2b
+ up1 up1b mid1 mid1b dn1 dn1b up2 up2b mid2 mid2b dn2 dn2b rst ckab ckbb VDDD VSS stage_logic

* drive lines across the capacitor array
cwsig1b sig1b VSS 10f ; wire
cwsig2b sig2b VSS 10f ; wire
cwfb1b fb1b VSS 10f ; wire
cwfb2b fb2b VSS 10f ; wire
cwser ser VSS 10f ; wire
.ends stage
