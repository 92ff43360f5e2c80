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
   stage decisions ──► D1H D1L D2H D2L
```

This is the second cut: every block is transistors, the stage core (OTA, CMFB, switches and
capacitor array) is drawn in Magic Tcl and simulated from its extraction, the whole converter
converts at all three corners, and the parts listed under Status are not built yet.

## Results

Every figure below is from one `signoff run signoff/adc.toml` and `signoff run signoff/core.toml`
in a clean clone (`bash .ci/run`), which end with SIGNOFF OPEN and SIGNOFF PASS. Only a last line
of SIGNOFF PASS means signed off. The stage core is simulated from its extraction (marked
extracted); the clock generator, comparators, stage logic, bias, reference network, input
multiplexer and sequencer are schematics, with junction areas and estimated wire loads (marked
schematic).

| Row | Limit | tt | ss_cold | ff_hot | From |
|---|---|---|---|---|---|
| conv_typical, conv_corners: worst level after the endpoint fit | 1 LSB tt, 2 LSB corners | 0 LSB | 0 LSB | 0 LSB | extracted core |
| conv_offset, conv_gain (project rows) | ±2 LSB, ±0.5% | 0, 0 | 0, 0 | 0, 0 | extracted core |
| ripple_spread, phase stepped by 45° after the eighth conversion | 2 LSB | 0 | 0 | 0 | extracted core |
| power at 400 kS/s, references excluded | 3.2 mW | 1.62 mW | | | extracted core |
| residue_gain, stage bench, 10 mismatch samples | 0.1% | 0.033 to 0.046% | 0.018 to 0.058% | 0.022 to 0.038% | extracted core |
| residue_fit, rms fit residual (project row, pending) | 0.04 mV | 0.031 to 0.048 mV | 0.034 to 0.142 mV | 0.028 to 0.062 mV | extracted core |
| ota_gain | 80 dB | 92.4 dB | 97.2 dB | 84.0 dB | extracted leaves |
| ota_phase_margin | 60° | 86.4° | 90.8° | 85.1° | extracted leaves |
| cmfb_phase_margin | 45° | 91.2° | 97.2° | 90.2° | extracted leaves |
| booster_phase_margin | 45° | 77.1° | 77.3° | 77.1° | extracted leaves |
| core_phase_margin (signoff/core.toml) | 60° | 86.4° | 90.9° | 85.1° | extracted leaves |
| bias_startup (worse of a 1 µs ramp and a start from zero current) | 10 µs | 2.1 µs | 3.4 µs | 2.0 µs | extracted core |
| cmfb_startup | 10 µs | 2.3 µs | 3.1 µs | 2.3 µs | extracted core |
| clockgen_delay, d at 45% and 55% duty (project row) | 45 to 80 ns | 59.7 ns | 74.2 ns | 47.8 ns | schematic, extracted loads |
| clockgen_gap, smallest gap at the phases and switch gates (project row) | 2 ns | 3.65 ns | 4.74 ns | 2.61 ns | schematic, extracted loads |
| comp_threshold, worst trip-point error, 10 mismatch samples (project row) | 60 mV | 25.8 mV | 27.3 mV | 25.8 mV | schematic |

The 16 conversion levels sit at the centres of codes 9 + 67 i, so an error under half an LSB does
not move a code, and 0 LSB means that every level converted to its own code. The model, logic
and flow rows have no bench yet. The drawn cells pass DRC and LVS in signoff/core.toml, and
stage_core is 201.8 x 155.3 µm. doc/measurements.rst gives the CPU time of every bench, the
settling time constants, the comparators and clock phases, the crossings of supply, temperature
and passives, and the transient accuracy check.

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
| benches/ | ngspice decks, one for each row, with harness.sp, held.sp and record.sp shared by the converter benches; the model's block decks (model_stage.sp, model_amp.sp); the control's testbenches |
| tools/ | Tcl scripts: code errors (codes.tcl, conv_bench.tcl), code spread (ripple_post.tcl), residue fit (residue.tcl), finger merging of extracted netlists (merge_fingers.tcl), the model's parameters (model_params.tcl), runs (model_run.tcl), spectrum (spectrum.tcl) and bench (model_bench.tcl), and the control's bench (logic_bench.tcl) |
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

A decision is D = H + L − 1, and the code is floor((Σ Di·2^(11−i) + 2048)/4). Stage 1 gives D1,
D3 to D11 after the falling CLK edges of periods 0 to 5, and stage 2 gives D2 to D10 after the
rising edges of periods 1 to 5.

## Status

signoff/pending lists what is open, and CI prints it. The rms residual of the residue fit misses
its 0.04 mV project row, most at ss_cold, because stage 1's input sample and some points at
ss_cold sit off the fitted line for reasons not found yet (doc/failures.rst). The whole
sign-off takes 172 CPU-minutes against the 150 of its budget (doc/measurements.rst). The
real-number model, the conversion control with RSD correction and its OpenROAD flow, the
planted faults of the model and the logic, and the datasheet are not built yet.
