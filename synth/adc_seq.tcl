yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

read_slang rtl/adc_seq.sv
synth -top adc_seq -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_*
opt_clean -purge
stat -liberty $liberty
write_json build/synth/adc_seq.json
