# one corner's Liberty alone on the routed design, with the flow's extracted parasitics
read_db $::env(FLOW_RESULTS)/6_final.odb
read_liberty $::env(STA_LIB)
read_sdc $::env(FLOW_RESULTS)/6_final.sdc
read_spef $::env(FLOW_RESULTS)/6_final.spef

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
