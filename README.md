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

This is the first transistor cut: every block is a schematic, the whole converter converts at all
three corners, and the parts listed under Status are not built yet.

## Results

Every figure below is from the schematic (transistor netlists with junction areas and estimated
wire loads, no layout), simulated in ngspice by `signoff run signoff/adc.toml` in a clean clone
(`bash .ci/run`), which ends with SIGNOFF OPEN. Only a last line of SIGNOFF PASS means signed off.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| conv_typical, conv_corners: worst level after the endpoint fit | 1 LSB tt, 2 LSB corners | 0 LSB | 0 LSB | 0 LSB |
| conv_offset, conv_gain (project rows) | ±2 LSB, ±0.5% | 0, 0 | 0, 0 | 0, 0 |
| ripple_spread at ripple phases 0 and 45 degrees | 2 LSB | 0, 0 | 0, 0 | 0, 0 |
| power at 400 kS/s, references excluded | 3.2 mW | 0.68 mW | | |
| residue_gain, stage bench, 10 mismatch samples | 0.1% | 0.048 to 0.178% | 0.002 to 0.159% | 0.080 to 0.220% |
| ota_gain | 80 dB | 94.8 dB | 98.4 dB | 87.6 dB |
| ota_phase_margin | 60° | 89.1° | 91.4° | 88.4° |
| cmfb_phase_margin | 45° | 88.5° | 91.3° | 87.8° |
| booster_phase_margin | 45° | 73.4° | 73.8° | 73.0° |
| bias_startup (worse of a 1 µs ramp and a start from zero current) | 10 µs | 2.0 µs | 3.0 µs | 1.8 µs |
| cmfb_startup | 10 µs | 1.9 µs | 2.7 µs | 2.1 µs |
| clockgen_delay, d at 45% and 55% duty (project row) | 45 to 80 ns | 59.8 ns | 74.4 ns | 47.8 ns |
| clockgen_gap, smallest non-overlap gap (project row) | 2 ns | 2.78 ns | 4.18 ns | 2.02 ns |

The 16 conversion levels sit at the centres of codes 9 + 67 i, so an error under half an LSB does
not move a code, and 0 LSB means that every level converted to its own code. The residue gain row
is not met (see Status). The model, logic and flow rows have no bench yet. The three OTA rows
were rerun with `signoff sim signoff/adc.toml ota --corner C` after the bench took its
references from refnet, which moved only the CMFB margin.

The OTA's unity-gain frequency, loaded by the next stage's pcea_sc and comparators, is 64.0 MHz
at tt, 55.8 MHz at ss_cold and 78.1 MHz at ff_hot (`signoff sim signoff/adc.toml ota --corner C`).
doc/measurements.rst gives the CPU time of every bench, the transistor count, the transient
accuracy check and the phase lengths.

## Use

    make          # builds the sequencer netlist and converts the 16 levels at tt
    make test     # tcltest suite of the measurement scripts, then signoff run signoff/adc.toml

`make sim BENCH=ota CORNER=ss_cold` runs one bench at one corner, and `make accuracy` repeats one
conversion at a tenth of the configured reltol. The tools needed are ngspice (45), Yosys with
read_slang, Tcl 8.6 with tcllib, Icarus Verilog, the sky130A kit under `$PDK_ROOT`, and `signoff`,
the sign-off command. `.ci/run` installs what is missing from Debian and runs `make test`.

## Layout of the repository

| Path | Contents |
|---|---|
| spice/ | one block a file: ota (with its core, boosters and CMFB), bias, pcea_sc, comp, stage_logic, clockgen, refnet, inmux; the levels above, stage and adc; adc_seq, generated |
| rtl/adc_seq.sv | the conversion sequencer (SOC, LAST) |
| synth/ | Yosys script onto sky130_fd_sc_hd and the Tcl writer of spice/adc_seq.sp in the kit's port order |
| benches/ | ngspice decks, one for each transistor row, with harness.sp and record.sp shared by the converter benches |
| tools/ | Tcl measurement scripts: code errors (codes.tcl, conv_bench.tcl), code spread (ripple_post.tcl), residue gain (residue.tcl) |
| tests/ | tcltest suites, their cases in tests/cases/ and planted faults in tests/faults/ |
| signoff/ | adc.toml, the locked adc.limits.toml, and pending, the list of everything not met or not built |
| doc/ | design review table, design failures, measurements |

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

signoff/pending lists what is open, and CI prints it. The residue gain row misses its limit at
every corner, because configuration b has only d − 3 ns to settle a step that the plan took to be
small (doc/failures.rst). The real-number model, the conversion control with RSD correction and
its OpenROAD flow, the layout of the stage core, the remaining planted faults and the datasheet
are not built yet.
