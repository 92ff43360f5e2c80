.subckt ota INP INN OUTP OUTN VCM CKA CKB VBP VBPC VBN VBNC VDDA VSS
xcore INP INN OUTP OUTN cmc gnp gnn gpp gpn fp fn sp sn VBP VBN VDDA VSS ota_core
xnboost fp fn gnp gnn VBN VBP VBNC VDDA VSS ota_nboost
xpboost sp sn gpp gpn VBN VBP VBNC VBPC VDDA VSS ota_pboost
xcmfb OUTP OUTN cmc VCM VBN CKA CKB VSS ota_cmfb
.ends ota
