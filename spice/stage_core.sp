.subckt stage_core INP INN OUTP OUTN VREFP VREFN VCM VCMI VBP VBPC VBN VBNC CKA CKB
+ SIG1 SIG1B SIG2 SIG2B SP1 SP2 SER FB1 FB1B FB2 FB2B
+ UP1 UP1B MID1 MID1B DN1 DN1B UP2 UP2B MID2 MID2B DN2 DN2B RST VDDA VSS

* amplifier, inverting input on the positive summing node
xcore sumn sump OUTP OUTN cmc gnp gnn gpp gpn fp fn sp sn VBP VBN VDDA VSS ota_core
xnboost fp fn gnp gnn VBN VBP VBNC VDDA VSS ota_nboost
xpboost sp sn gpp gpn VBN VBP VBNC VBPC VDDA VSS ota_pboost
xcmfb OUTP OUTN cmc VCM VBN CKA CKB VSS ota_cmfb

* capacitors and switches
xsc INP INN sump sumn OUTP OUTN VREFP VREFN VCM VCMI
+ SIG1 SIG1B SIG2 SIG2B SP1 SP2 SER FB1 FB1B FB2 FB2B
+ UP1 UP1B MID1 MID1B DN1 DN1B UP2 UP2B MID2 MID2B DN2 DN2B RST VDDA VSS pcea_sc
.ends stage_core
