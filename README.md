# lichen-cyclic

Lichen-cyclic is a 10-bit, 400 kS/s cyclic ADC IP on SKY130 for the baseband of an RFID reader.
Two identical 1.5-bit stages run in a loop, each with its own fully differential gain-boosted
folded-cascode OTA and switched-capacitor CMFB. Every residue is amplified twice with C1 and C2
swapped, and the next stage's C1 and C2 sample the two results, so their charges average when that
stage amplifies (passive capacitor error-averaging, PCEA). The first-order gain error from C1/C2
mismatch cancels, and the converter has no trim. A conversion takes six periods of a 2.4 MHz clock,
one to sample and five to resolve 11 redundant decisions.

```
   VINP/VINN ──► inmux ──► stage 1 ───────────────► stage 2 ──┐
                   ▲       samples P2, P3           samples P4, P1
                   │       amplifies P4, P1         amplifies P2, P3
                   └───────────────────────────────────────────┘
   CLK ──► clockgen ──► P1..P4, early phases, latch clocks ──► stages, inmux
   P4, RST_N ──► adc_seq ──► SOC, LAST ──► stage 1, inmux
   bias ──► OTAs           refnet ──► VCMI, thresholds, decoupled references, delay reference
   stage decisions, SOC ──► adc_ctrl (RSD correction) ──► CODE[9:0], VALID
```

Every block is transistors, the stage core (OTA, CMFB, switches and capacitor array) is drawn in
Magic Tcl and simulated from its extraction, the conversion control turns the digits into CODE
and VALID, and a real-number SystemVerilog model takes its parameters from block simulations at
each corner. doc/datasheet.rst describes the IP for integration.

## Results

Every figure below is from one clean-clone run of `bash .ci/run` at commit 9a701f1, which ran
`signoff run signoff/adc.toml` (SIGNOFF OPEN, on the project row residue_fit alone) and `signoff
run signoff/core.toml` (SIGNOFF PASS). Only a last line of SIGNOFF PASS means signed off.
Extracted marks a transistor simulation with the stage core extracted and every other block its
schematic (clock generator, comparators, stage logic, bias, reference network, input
multiplexer, sequencer), with junction areas and estimated wire loads; doc/datasheet.rst has
every figure with its source.

| Row | Limit | tt | ss_cold | ff_hot | From |
|---|---|---|---|---|---|
| conv_typical, conv_corners: worst level after the endpoint fit | 1 LSB tt, 2 LSB | 0 LSB | 0 LSB | 0 LSB | extracted |
| ripple_spread | 2 LSB | 0 | 0 | 0 | extracted |
| power | 3.2 mW | 1.62 mW | | | extracted |
| residue_gain, 10 mismatch samples | 0.1% | 0.033 to 0.045% | 0.038 to 0.054% | 0.022 to 0.038% | extracted |
| residue_fit (project row, open) | 0.04 mV | 0.031 to 0.048 mV | 0.029 to 0.046 mV | 0.029 to 0.062 mV | extracted |
| ota_gain, ota_phase_margin | 80 dB, 60° | 92.4 dB, 86.4° | 97.2 dB, 90.8° | 84.0 dB, 85.1° | extracted leaves |
| cmfb_phase_margin, booster_phase_margin | 45° | 91.2°, 77.1° | 97.2°, 77.3° | 90.2°, 77.1° | extracted leaves |
| core_phase_margin (signoff/core.toml) | 60° | 86.4° | 90.9° | 85.1° | extracted |
| bias_startup, cmfb_startup | 10 µs | 2.1, 2.3 µs | 3.4, 3.1 µs | 1.9, 2.3 µs | extracted |
| model_sndr | 58 dB | 60.34 dB | 60.41 dB | 59.88 dB | model |
| model_agreement | 1 LSB | 1 LSB | 1 LSB | 1 LSB | model and extracted |
| model_sfdr_slow, model_ripple_spur (stretch) | 70 dB, -70 dBFS | 82.8 dB, -95.2 dBFS | 81.0 dB, -94.8 dBFS | 84.6 dB, -88.8 dBFS | model |
| logic_bench, logic_coverage, logic_reset | 0, 1000, 0 | 0, 2864, 0 | | | RTL with the model |
| flow_violations, setup and hold slack with a 5% derate | 0, 0 ns | 0; slow 187.83 and 0.365 ns, fast 187.98 and 0.162 ns | | | routed layout |
| clockgen_delay, clockgen_gap (project rows) | 45 to 80 ns, 2 ns | 59.7, 3.64 ns | 74.1, 4.74 ns | 47.8, 2.60 ns | schematic |
| comp_threshold, 10 mismatch samples (project row) | 60 mV | 25.2 mV | 27.5 mV | 24.0 mV | schematic |

The four planted faults (a clock generator resistor, a threshold-ladder unit, a control register
on the wrong edge, and crossed summing lines in the layout) are each caught by their rows.
doc/measurements.rst gives the CPU time of every bench, the model's parameters, the settling
time constants, the comparators and clock phases, the crossings of supply, temperature and
passives, and the transient accuracy check.

![stage core](layout/stage_core.png)

## Use

    make          # builds the sequencer netlist, the layouts and their extraction, and converts the 16 levels at tt
    make test     # tcltest suites, then signoff run signoff/adc.toml and signoff/core.toml

`make sim BENCH=ota CORNER=ss_cold` runs one bench at one corner, `make logic` the conversion
control's testbench and reset test, `make flow` its OpenROAD flow, `make layout` draws the stage
core into build/layout, `make extracted` extracts it and merges each device's fingers into
build/merged, `make accuracy` repeats one conversion at reltol 1e-5, `make crossings` runs the
shortest benches at the crossings of supply, temperature and passives (outside CI), and `make
plots` redraws the plots in doc/ from the last sign-off. The tools needed are ngspice (45),
Yosys with read_slang, Tcl 8.6 with tcllib, Icarus Verilog (13), OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME`, Magic, Netgen, KLayout, the sky130A kit under
`$PDK_ROOT`, and `signoff`, the sign-off command; `make plots` also takes matplotlib from PyPI
into build/plotenv. `.ci/run` installs what is missing from Debian and runs `make test`.

## Layout of the repository

| Path | Contents |
|---|---|
| spice/ | one block a file: ota_core, ota_nboost, ota_pboost, ota_cmfb, pcea_sc, bias, comp, stage_logic, clockgen, refnet, inmux; the levels above, ota, stage_core, stage and adc; adc_seq, generated |
| layout/ | Magic Tcl scripts that draw pcea_sc, the OTA leaves and stage_core from the kit's device generators, and the script of the picture |
| rtl/ | the conversion sequencer adc_seq (SOC, LAST) and the conversion control adc_ctrl (RSD correction, CODE, VALID) |
| model/ | the real-number SystemVerilog model of the converter and its testbench |
| flow/ | the OpenROAD flow of adc_ctrl on sky130hd: configuration, constraints and the script that runs it and reads its reports |
| synth/ | Yosys script onto sky130_fd_sc_hd and the Tcl writer of spice/adc_seq.sp in the kit's port order |
| benches/ | ngspice decks, one for each row, with harness.sp, held.sp and record.sp shared by the converter benches; the model's block decks (model_stage.sp, model_amp.sp); the control's testbenches, which share their clock and instance through ctrl_bench.svh |
| tools/ | Tcl scripts: code errors and the file, environment and failure procs that the others share (codes.tcl), the conversion bench (conv_bench.tcl), code spread (ripple_post.tcl), residue fit (residue.tcl), finger merging of extracted netlists (merge_fingers.tcl), the model's parameters (model_params.tcl), runs (model_run.tcl), spectrum (spectrum.tcl) and bench (model_bench.tcl), and the control's bench (logic_bench.tcl) |
| tests/ | tcltest suites, their cases in tests/cases/ and planted faults in tests/faults/ |
| signoff/ | adc.toml and core.toml, the locked adc.limits.toml and core.limits.toml, and pending, the list of everything not met or not built |
| crossings/, checks/ | configurations outside CI: the crossings, and the transient accuracy check |
| doc/ | datasheet, design review table, design failures, measurements, and the plots with their scripts in doc/plots |

## Signals

| Port | Direction | Level | Note |
|---|---|---|---|
| VINP, VINN | in | 0.6 to 1.2 V, common mode 0.9 V | 1.2 Vpp differential |
| VREFP, VREFN, VCM | in | 1.2, 0.6, 0.9 V | 10 pF MIM decoupling each on chip |
| CLK | in | 1.8 V CMOS | 2.4 MHz, duty 45 to 55% |
| RST_N | in | 1.8 V CMOS | active low; a conversion starts on the first rising CLK edge after release |
| VDDA, VDDD | supply | 1.71 to 1.89 V | analog, and clock, drivers and logic |
| VSS | ground | 0 V | |
| D1H, D1L, D2H, D2L | out | 1.8 V CMOS | latched comparator pairs of stage 1 and stage 2 |
| SOC | out | 1.8 V CMOS | high in period 0, while stage 1 takes its sample |
| CODE[9:0], VALID | out | 1.8 V CMOS | from adc_ctrl: offset-binary code, and VALID high for one clock on the rising edge that starts the next conversion |

A decision is D = H + L − 1, and the code is floor((Σ Di·2^(11−i) + 2048)/4). Stage 1 gives D1,
D3 to D11 after the falling CLK edges of periods 0 to 5, and stage 2 gives D2 to D10 after the
rising edges of periods 1 to 5.

## Status

signoff/pending lists what is open, and CI prints it. The rms residual of the residue fit misses
its 0.04 mV project row at ff_hot, because stage 1's first point of each conversion is read while
the input bus is still settling (doc/failures.rst). The whole sign-off took 140 CPU-minutes
on an 8-core AMD EPYC host (commit 9a701f1), within the 150 of its budget, and 397.5 on a slower
8-core Intel Xeon host (commit 5ef6e32), over it; conv, ripple, power, startup and the longest
stage runs exceed their own shares of it (doc/measurements.rst).
