Measurements
============

Figures here come from the clean-clone sign-off (``bash .ci/run`` in a fresh clone with an empty
HOME, which runs ``signoff run signoff/adc.toml`` and ``signoff run signoff/core.toml``) unless a
section names another command. The stage core (ota_core, ota_nboost, ota_pboost, ota_cmfb and
pcea_sc, assembled in stage_core) is simulated from its extraction, with each device's fingers
merged by tools/merge_fingers.tcl; every other block is the schematic. The kit cells come from
the kit's layout, extracted (``build/kitcells.spice``).

Simulation settings
-------------------

Every simulation runs at ``reltol=1e-4`` and ``trtol=14`` with the KLU solver (``[spice] options``
in ``signoff/adc.toml``). The converter benches give a step limit of 2 ns, start from the operating
point with reset held (``benches/held.sp``), set each CMFB control node to VBN from an operating
point of the bias and both amplifiers' outputs to VCM, release reset 160 ns before the first
conversion and start it one clock period after time zero (0.43 us). The stage bench and the model's
stage deck do the same with reset released half a period before, and the stage bench runs at
``trtol=10`` for its settling fit. The startup bench alone ramps the supplies from 0 V.

Where the time went
-------------------

Before these settings, a run of two conversions of the first cut at tt (8.3 us, of which 3.34 us
of supply ramp and start-up) took 195 s of CPU with ``tran 0.5n``:

.. list-table::
   :header-rows: 1

   * - Item
     - Share
   * - time points held at the 0.5 ns cap
     - 15,379 of 25,815 (60%)
   * - time points before the first conversion
     - 9,871 (38%), 78.8 s of the 195 s (40%)
   * - steps of 10 to 100 ps, at the phase edges and comparator decisions
     - 8,438 (33%)
   * - stage_logic in the device count
     - 228 of 590 analog MOSFETs (39%), beside 13 kit cells of about 180 transistors

Of a present run, 72% of the analysis time is spent evaluating devices, at 4.2 Newton
iterations a time point, and a quarter of the time points are rejected. The points gather in the
10 ns after each of the four phase changes of a period, about 200 points each.

One conversion of the first cut at tt, against a run at ``reltol=1e-5`` and ``trtol=1``:

.. list-table::
   :header-rows: 1

   * - Setting
     - CPU
     - Decisions changed
     - Largest residue change
   * - 0.5 ns cap, reltol 1e-4
     - 201 s
     - 0
     - 0.0015 LSB
   * - TMAX 2 ns
     - 114 s
     - 0
     - 0.0025 LSB
   * - TMAX 5 ns
     - 109 s
     - 0
     - 0.0077 LSB
   * - TMAX 10 ns
     - 123 s
     - 9
     - 46 LSB
   * - reltol 5e-4, TMAX 5 ns
     - 65 s
     - 1
     - 0.44 LSB
   * - reltol 1e-3
     - 100 s
     - 1
     - 0.44 LSB
   * - gear integration, TMAX 5 ns
     - 142 s
     - 0
     - 0.021 LSB

The cuts taken are the 2 ns step limit, the start from the operating point, one ripple run a
corner, a six-cell sequencer in place of thirteen cells, and merged fingers in the extracted
core (a stage run took 279 s with one device a finger and 125 s merged). Looser tolerances and a
4 ns limit let a kit flip-flop change state between clock edges (doc/failures.rst), and
``option bypass`` let the bias settle in a wrong operating point, so neither is used.

Transient accuracy
------------------

``make accuracy`` (``checks/accuracy.toml``, outside CI) converts one level (code 612) at the
configured settings and at ``reltol=1e-5``, ``trtol=1`` and a 0.5 ns step limit, and compares
the eleven decisions and every residue, referred to the input by its stage gain of 2 to the
power of the decision number. On the final design at tt, with ngspice's default ``trtol`` of 7,
it changed no decision and no residue by more than 0.001 LSB, against the 0.05 LSB allowed; the
configured run took 7,497 time points and the tight one 31,962. With ``trtol=14`` it changed no
decision and no residue by more than 0.0013 LSB, and the configured run took 5,833 time points.
With the outputs started at VCM and the first conversion one period in (commit bb61a4e) it changed no
decision and no residue by more than 0.0036 LSB, in 4,606 time points and 3.7 CPU-minutes for
both runs. ``trtol=17`` also passes; ``trtol=20``, ``chgtol=3e-14`` and ``reltol=2e-4`` do not
(doc/failures.rst, "Sequencer flip-flop on the wrong edge at looser tolerances").
On one stage-bench run at tt, ``trtol=14`` cut the CPU time from 118 s to 101 s and moved the
gain error by 0.0001% and the rms residual by 0.0006 mV; ``trtol=28`` left too few points in a
phase for the settling fit.

CPU time
--------

The clean-clone sign-off at commit 9a701f1 ran alone on a host of 8 cores (AMD EPYC, ``nproc``
8, one thread a core) in 20.4 minutes of wall time and 140.1 CPU-minutes of user time (1.1 of
system time) for the whole of ``.ci/run``, builds and unit tests included. Each bench's time
below is the wall time of its runs within that sign-off, from the times of the files in its run
folders. Up to eight runs shared the host's memory, so a run alone is faster: conv at tt took
10.6 minutes alone on the same host against 11.9 within the sign-off. ``make accuracy``, the
reference run for comparing hosts, took 5.6 CPU-minutes on the same host at ``trtol=14`` before
the shorter start.

The clean-clone sign-off at commit 5ef6e32, whose simulated sources are those of 9a701f1, ran
alone on a slower host of 8 cores (Intel Xeon at 2.00 GHz, ``nproc`` 8) in 57.7 minutes of wall
time and 397.5 CPU-minutes of user time (2.0 of system time), with the same figures and the same
open row. There conv took 33.4, 35.4 and 31.6 minutes at tt, ss_cold and ff_hot, the 30 stage
runs 4.05 to 5.88 minutes each (139 in all), startup 4.9 to 5.5 a corner, power 5.4 and the
model 3.8 to 5.1 a corner. ``make accuracy`` alone on that host, after the shorter start, took
10.6 CPU-minutes. The table below is the run at 9a701f1.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Simulated a run
     - Minutes
     - Longest run
     - Budget
   * - conv, with its model part
     - 3
     - 40.4 us
     - 35.1
     - 11.9 min (tt)
     - 30 (10 a corner)
   * - ripple
     - 3
     - 40.4 us
     - 30.3
     - 10.6 min (ss_cold)
     - 30 (10 a corner)
   * - stage
     - 30
     - 5.1 us
     - 44.7
     - 1.78 min (tt)
     - 45 (1.5 a run)
   * - model, and its fault at three corners
     - 6
     - block decks and 8192 model conversions
     - 5.3 and 4.3
     - 1.9 min
     - 18
   * - startup
     - 3
     - 6 us
     - 5.5
     - 2.0 min
     - 1 a run
   * - power
     - 1
     - 7.9 us
     - 2.2
     - 2.2 min
     - 1
   * - comp
     - 30
     - 22 trials of 30 ns
     - 6.1
     - 0.24 min
     - 1 a run
   * - clockgen, and its fault at three corners
     - 6
     - 2 x 1.3 us
     - 2.1 and 1.8
     - 0.75 min
     - 1 a run
   * - flow, logic and its fault
     - 3
     -
     - 1.7
     - 1.7 min
     - 1
   * - ota, boost, core
     - 9
     - ac
     - 0.8
     - 0.25 min
     - 1 a run

On the AMD EPYC host the whole is within the 150 CPU-minutes of the budget, and within 30
minutes on 8 cores; on 2 cores of that host it would take about 75 minutes, inside CI's 120. On
the Intel Xeon host it took 397.5 CPU-minutes, over the budget, and 2 cores of that host would
need about 200 minutes, over CI's 120. Several benches still miss their own
shares: conv takes 11.3 to 11.9 minutes a corner against 10, ripple 10.6 at ss_cold against 10,
15 of the 30 stage runs 1.51 to 1.78 minutes against 1.5, and startup (1.7 to 2.0 minutes),
power (2.2) and flow (1.7) against 1. The architecture set these shares for a converter twice as
fast a simulated microsecond as the first cut. Alone, the converter's transient now runs at
about 0.22 CPU-minutes a simulated microsecond, against 0.38 for the first cut; conv's share
needs about 0.2, startup's 0.17 and power's 0.13. What costs it is about 690 MOSFETs at reltol
1e-4. The stage bench takes about 800 time points a clock period, three quarters of them within
10 ns of a phase edge, where the stage logic's gates switch one after another.

Against the sign-off at commit 9f53b0c (179 CPU-minutes with the host shared), the stage bench
and the model's stage run now start the first conversion one period in, as the converter benches
do, and the stage bench runs at ``trtol=10`` instead of 7. Together they take 20% of the Newton
iterations off a stage run (62,522 to 50,053 at tt) with the same gain errors and rms residuals
within 0.001% and 0.001 mV (doc/failures.rst, "Sign-off over its CPU budget").

Transistor count
----------------

.. list-table::
   :header-rows: 1

   * - Cell
     - MOSFETs
     - Instances in adc
   * - stage_core (ota_core 13, ota_nboost 6, ota_pboost 10, ota_cmfb 6, pcea_sc 45)
     - 80
     - 2
   * - stage_logic
     - 112
     - 2
   * - comp
     - 24
     - 4
   * - clockgen
     - 73
     - 1
   * - inmux
     - 24
     - 1
   * - bias
     - 9
     - 1
   * - refnet
     - 0
     - 1

The converter has 586 analog MOSFETs against a budget of 600, and adc_seq has 7 kit cells
against 25. The extraction of stage_core holds 340 MOSFETs a core, one a finger, with 28
dummies; merged, it holds the schematic's 80.

Amplifier
---------

The ota bench closes the loop of stage 2's OTA, drawn and extracted, through its own pcea_sc in
configuration b (C2 in feedback through its switch, C1 on the DAC at VCM) and loads it through
the input multiplexer with stage 1's bus, comparators and C2, as in configuration b. References
come from refnet through 50 ohm. tau_ns is 1/(2 pi fc) of the loop crossing.

.. list-table::
   :header-rows: 1

   * - Corner
     - DC gain
     - Unity-gain frequency
     - Phase margin
     - CM phase margin
     - Predicted time constant
     - Booster margin (worst loop)
   * - tt
     - 92.4 dB
     - 93.0 MHz
     - 86.4 deg
     - 91.2 deg
     - 4.27 ns
     - 77.1 deg
   * - ss_cold
     - 97.2 dB
     - 99.3 MHz
     - 90.8 deg
     - 97.2 deg
     - 4.33 ns
     - 77.3 deg
   * - ff_hot
     - 84.0 dB
     - 105.4 MHz
     - 85.1 deg
     - 90.2 deg
     - 3.89 ns
     - 77.1 deg

The PMOS booster's differential loop is the worst of the four booster loops at every corner; it
crosses at 43 MHz at tt, above the main loop's 37 MHz. With no bus load at all, as stage 2 runs
in P2 and P3 of period 0 and P3 of period 5, the loop keeps 81.7 degrees at ff_hot (one AC run of
the ota bench with the multiplexer's stage-2 inputs left open).

The core bench (``signoff/core.toml``) breaks the same loop between the drawn leaves, with
feedback and load from drawn pcea_sc cells, and gives 86.4, 90.9 and 85.1 degrees at tt,
ss_cold and ff_hot (row core_phase_margin).

Stage
-----

The stage bench converts the centres of codes 114 and 973 at 45% duty, fits stage 2 on eight
points and stage 1 on ten, and prints the worse gain error and rms residual of the two, and
the settling time constant of each configuration from the transient. Ranges over the 10
mismatch samples in the clean-clone sign-off at commit 96d4e3d, before the converter benches
started the amplifiers' outputs at VCM:

.. list-table::
   :header-rows: 1

   * - Corner
     - Stage 1 gain error
     - Stage 2 gain error
     - RMS residual, stage 1 and 2
     - Stage 2 tau a and b
     - Stage 1 tau a and b
   * - tt
     - +0.033 to +0.046%
     - +0.015 to +0.017%
     - 0.031 to 0.048, 0.003 to 0.006 mV
     - 4.9 to 5.9, 3.4 to 4.2 ns
     - 3.9 to 4.8, 2.6 to 3.1 ns
   * - ss_cold
     - +0.018 to +0.058%
     - +0.011 to +0.037%
     - 0.034 to 0.142, 0.006 to 0.124 mV
     - 5.5 to 7.8, 4.1 to 5.3 ns
     - 4.8 to 6.4, 3.6 to 4.4 ns
   * - ff_hot
     - +0.022 to +0.038%
     - +0.007 to +0.012%
     - 0.028 to 0.062, 0.001 to 0.008 mV
     - 4.2 to 4.9, 3.1 to 3.6 ns
     - 3.5 to 3.9, 2.1 to 2.4 ns

The worst residue gain error is 0.058% (ss_cold, sample 5). In the sign-off at commit 9a701f1,
with the outputs starting at VCM, the first conversion one period in and the bench at
``trtol=10``, the worse stage's gain error spans 0.033 to 0.045%, 0.038 to 0.054% and 0.022 to
0.038% at tt, ss_cold and ff_hot, and its rms residual 0.031 to 0.048, 0.029 to 0.046 and 0.029
to 0.062 mV. The start at VCM removed the excess of the first conversion at ss_cold (0.142 mV
before). The sign-off at commit 9f53b0c, which started three periods in at ``trtol=7``, gave the
same ranges within 0.001% and 0.001 mV. The OTA bench's predicted time constant, 4.27 ns at tt,
lies within 10% of stage 2's configuration b in the transient (3.4 to 4.2 ns over the samples);
stage 2's configuration a drives C1 and C2 of stage 1 and is slower.

Stage 2, the stage the bench is built around, spreads by 0.003% at tt over the samples. Stage 1
spreads by 0.014% at tt and by 0.040% at ss_cold, and its per-point errors show where: against a
gain of exactly 2, the first point of each conversion, which stage 1 takes from the input at the
end of tracking, is off by +0.13 to +0.33 mV at the 0.54 V input and by 0 to -0.12 mV at -0.47 V
in every sample and corner, while its other points lie within 0.1 mV. The best and worst
samples at tt (8 and 9) differ mostly in that point (+0.21 against +0.28 mV) and in the points
whose inputs mismatch moves between bands. A probe run of one ff_hot sample (doc/failures.rst,
"Stage points scatter about the fit") traced the error on the input sample to the input bus,
which the summing-plate switches pull down by 0.4 mV as they open and which is still 0.15 mV
short when the capacitors are read; without the two input points the other eight fit to 0.001
to 0.009 mV rms in all ten ff_hot samples.

Comparators
-----------

The comp bench bisects each threshold with a static differential input on the bus, the stage's
C1 and C2 tracking it through a 2 kohm source, thresholds from refnet and the latch clock from
the clock generator, over the stage's whole input span of ±0.6 V to 1.2 mV. Without mismatch
both trip points sit 2.9 to 4.1 mV outside their thresholds at every corner. Across the 10
mismatch samples the worst error is 25.2, 27.5 and 24.0 mV at tt, ss_cold and ff_hot (sigma about
10 mV, sign-off at commit 9a701f1), against the 60 mV of row comp_threshold. In the
converter, where the previous stage's output drifts open loop after its feedback switches open,
stage 1 decided at -0.092 V and +0.115 V in one sample at ff_hot, 58 and 35 mV from its
thresholds.

Clock phases
------------

``clockgen`` bench, loaded by both stages' switch logic with the drawn pcea_sc and the CMFB
switches they drive, the input multiplexer, the sequencer and the four comparators, at 45% and
55% duty. The gap is the smallest time between one switch opening and another closing, among the
phases and the switch gates that must never be closed together.

.. list-table::
   :header-rows: 1

   * - Corner
     - d
     - Smallest gap
     - Latch after the last switch
     - P4 edge at the sequencer (20 to 80%)
   * - tt
     - 59.7 ns
     - 3.65 ns
     - 0.77 ns
     - 0.76 ns
   * - ss_cold
     - 74.2 ns
     - 4.74 ns
     - 1.22 ns
     - 0.92 ns
   * - ff_hot
     - 47.8 ns
     - 2.61 ns
     - 0.52 ns
     - 0.64 ns

The kit characterises its flip-flops for clock edges up to 1.5 ns.

Power
-----

The power bench gives 1.62 mW from VDDA and VDDD over three conversions at 400 kS/s at tt, with
the references excluded (sign-off at commit 9a701f1).

Model
-----

The model bench (``tools/model_bench.tcl``) simulates the blocks at the corner, writes their
figures into the model's parameter file and runs the model in Icarus Verilog. Its block decks
are ``benches/model_stage.sp`` (one run of the whole converter at 45% duty, stopped after stage
2's eighth point, which gives the residue fit of both stages, the settling time constants, the
phase lengths and the aperture), ``benches/model_amp.sp`` (stage 1 from its extracted parts in
configuration a, loaded by stage 2's sampling network, for ``.noise`` and an AC run at 1.1 MHz for
supply rejection) and ``benches/comp.sp`` (trip points). The noise is an estimate from ``.noise``
of the OTA and switches in the amplifying configuration, integrated from 1 kHz to 10 GHz and
referred to the input by the stage gain, plus kT/C of the sampled capacitors at the corner's
temperature, because ngspice has no periodic noise analysis. Parameters from the clean-clone
sign-off at commit 9a701f1:

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - stage 1 gain, offset, DAC step
     - 2.000685, +11.6 µV, 0.599857 V
     - 2.000877, -9.5 µV, 0.600006 V
     - 2.000527, +18.7 µV, 0.599779 V
   * - stage 2 gain, offset, DAC step
     - 2.000319, -1.4 µV, 0.599736 V
     - 2.000395, +1.8 µV, 0.599835 V
     - 2.000164, +1.6 µV, 0.599656 V
   * - tau a and b, stage 1 and stage 2
     - 4.50, 3.10, 5.36, 3.83 ns
     - 5.63, 4.03, 6.42, 4.67 ns
     - 3.83, 2.68, 4.69, 3.33 ns
   * - shortest phase of configuration a and b
     - 122.8, 54.7 ns
     - 106.3, 66.4 ns
     - 136.1, 44.1 ns
   * - comparator trip points
     - ±152.9 mV
     - ±154.1 mV
     - ±152.9 mV
   * - aperture
     - 3.40 ns
     - 4.76 ns
     - 2.59 ns
   * - supply rejection at the stage output
     - -6.5e-4 V/V
     - -5.8e-4 V/V
     - -7.2e-4 V/V
   * - noise of one amplification, input-referred
     - 195 µV
     - 177 µV
     - 228 µV
   * - kT/C of one sample
     - 91 µV
     - 75 µV
     - 107 µV

The record is 4096 conversions of a sine at -0.5 dBFS in bin 2039 (199.1 kHz), and the ripple
record adds the specification's 30 mVpp at 1.1 MHz on VDDA, which folds exactly onto bin 1024.

.. list-table::
   :header-rows: 1

   * - Corner
     - SNDR
     - SFDR
     - Ripple spur
     - CPU
   * - tt
     - 60.34 dB
     - 82.82 dB
     - -95.19 dBFS
     - 1.7 min
   * - ss_cold
     - 60.41 dB
     - 80.99 dB
     - -94.79 dBFS
     - 1.9 min
   * - ff_hot
     - 59.88 dB
     - 84.63 dB
     - -88.80 dBFS
     - 1.7 min

Quantization alone gives 61.46 dB at this amplitude (the ideal parameter file of
``tests/cases/model_ideal.params``). ff_hot is the worst corner, with the most noise.

The conv bench runs the same block decks into its own run folder and the model on its 16
levels, with the noise set to zero because the transistors are silent in a transient. At every
corner the model gives the transistors' code at every level but the top one, code 1014, where it
gives 1015, so model_diff_lsb is 1 LSB, at the limit of the row (sign-off at commit 9a701f1).
The sign-off at commit 96d4e3d, with the converter benches' outputs starting from the operating
point, gave 0 LSB at ss_cold. The extracted stage gains and DAC steps make the model's transfer about 0.06% wider than the converter's, which puts the top level just over the model's
code edge; the fitted residue voltages read the summing-plate parasitics (doc/failures.rst, "Stage
points scatter about the fit") that the converter's own charge transfer does not.

Conversion control
------------------

``rtl/adc_ctrl.sv`` takes stage 2's pair on the falling clock edge and adds two digits a rising
edge to a running sum, which gives CODE and a one-clock VALID on the rising edge after D11. H
without L, which an intact pair cannot give, counts as D = 0, as the stage's DAC does. The logic
bench (``tools/logic_bench.tcl``) runs ``benches/ctrl_tb.sv`` in Icarus Verilog with the model
driving the control, once with the trip points at +0.21 and -0.09 V and once at +0.09 and
-0.21 V (``tests/cases/trips_up.params``, ``trips_down.params``), so that every overrange digit
pattern of both stages occurs. A decode written from the correction equation checks every code,
and the input's own code where the input is at a code centre or beyond full scale. Each set runs
1232 conversions (every code centre, eight inputs beyond full scale and 200 random inputs), then
200 conversions with digits from the testbench, H without L among them. ``benches/ctrl_reset_tb.sv``
asserts reset before the first edge, mid-conversion and 0.2 ns after an edge.

In the clean-clone sign-off at commit 9a701f1 the bench checked 2864 conversions with no mismatch, reached code 0
20 times and code 1023 12 times, every overrange pattern 384 to 726 times, and H without L 634
and 504 times in stage 1 and stage 2, and the reset test found no unknown output.

The flow (``flow/flow.tcl``) runs the control through OpenROAD-flow-scripts on sky130hd with
CORNERS = slow fast, taking the kit's ss 100 C 1.60 V and ff -40 C 1.95 V libraries, which lie
beyond the supply range and gave less setup and hold slack than the other slow and fast views.
The SDC has the 416.667 ns clock, derates of 0.95 and 1.05, and the digits 2 to 12 ns after their
clock edge. The final STA loads one corner at a time. Figures from the clean-clone sign-off at
commit 9a701f1:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Routing DRC markers and antenna violations
     - 0
   * - Setup and hold slack, slow
     - 187.83 ns, 0.365 ns
   * - Setup and hold slack, fast
     - 187.98 ns, 0.162 ns
   * - Cells
     - 26 flip-flops, 182 cells in all, on 80 x 80 µm
   * - CPU
     - 1.7 min

The logic is larger than the architecture's 25 kit cells, a budget set for logic simulated as
transistors. The control is never simulated in ngspice, so it costs no simulation time.

Icarus Verilog 13 gives a wrong ``$isunknown`` on a concatenation, so the testbenches test for
unknown values with an XOR reduction. It also reports a ``-P`` value it cannot read but exits 0,
so the model runner fails on any error line of the compile log.

Planted faults
--------------

Each fault is a patch that signoff applies to a copy of the project. In the clean-clone sign-off
at commit 9a701f1 each was caught at every corner its row runs:

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Caught by
     - Figure
   * - hold_resistor_short
     - a hold resistor of the clock generator entered as 7.5 instead of 75 kohm
     - clockgen_gap
     - -1 ns against 2 ns
   * - ladder_unit_long
     - one threshold-ladder unit ten times too long, trip points at ±0.39 V
     - model_sndr
     - 25.44 to 25.61 dB against 58 dB
   * - ctrl_stage2_late
     - stage 2's pair registered on the rising edge, a period late
     - logic_bench
     - 4717 mismatches
   * - sum_lines_crossed (signoff/core.toml)
     - stage_core's summing lines crossed at the input pair
     - LVS of stage_core
     - no match

The model fault replaced two slips that stopped the parameter extraction instead of moving a
figure (doc/failures.rst, "Model fault stopped the parameter extraction").

Crossings
---------

The sign-off corners pair slow devices with high passives and fast devices with low passives.
The OTA's loop time constant follows R·C as the clock generator's delay d does, but slewing goes
as µ·R relative to d, so a slow corner with low passives or a cold one with high passives can be
the worst case instead. Four more corners cross the specification's ranges of supply, temperature
and passives. They are defined in ``crossings/crossings.toml``, which CI does not run, and each
sets ``vddd`` to its supply.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_hot_lowv
     - ss
     - 1.71 V
     - 85 C
     - typical
   * - ff_hot_lowv
     - ff
     - 1.71 V
     - 85 C
     - typical
   * - ss_hot_lowv_rclow
     - ss
     - 1.71 V
     - 85 C
     - low
   * - ff_cold_highv_rchigh
     - ff
     - 1.89 V
     - -40 C
     - high

``make crossings`` runs ``signoff run -j 3 crossings/crossings.toml``. It runs the ota, boost,
startup, clockgen and stage benches once at each corner, without mismatch, against the rows of
``signoff/adc.limits.toml`` and ``signoff/adc.toml`` that these benches give, at their sign-off
limits. The residue gain row is judged at nominal here and not across the mismatch run. Results
are left in ``build/signoff/crossings``.

The figures below are from one ``make crossings`` on the schematic of the final design, at commit
726c7ad, with the amplifiers' outputs started at VCM and the stage bench starting one period in. It
ended SIGNOFF PASS crossings: all nine rows were met at all four crossings. The run took 7.1
minutes and 18.0 CPU-minutes with three simulations at once. At every crossing the stage bench
reached its operating point only through ngspice's transient fallback, which the run reports as
a note; the residue figures come from the transient that follows.

Amplifier
~~~~~~~~~

The ota bench, as in the amplifier section above. The time constant is the one that the
differential loop crossing predicts.

.. list-table::
   :header-rows: 1

   * - Corner
     - DC gain
     - Unity-gain frequency
     - Phase margin
     - CM phase margin
     - Time constant
   * - ss_hot_lowv
     - 86.0 dB
     - 103.0 MHz
     - 87.7 deg
     - 94.1 deg
     - 4.10 ns
   * - ff_hot_lowv
     - 85.2 dB
     - 83.5 MHz
     - 85.9 deg
     - 91.4 deg
     - 4.77 ns
   * - ss_hot_lowv_rclow
     - 84.6 dB
     - 128.2 MHz
     - 87.0 deg
     - 93.8 deg
     - 3.45 ns
   * - ff_cold_highv_rchigh
     - 95.1 dB
     - 74.7 MHz
     - 85.8 deg
     - 89.6 deg
     - 5.05 ns

The time constant tracks d (clock phases below): d is 13.4 time constants at ff_hot_lowv and
ss_hot_lowv_rclow, 14.8 at ss_hot_lowv and 14.9 at ff_cold_highv_rchigh. The lowest gain, 84.6
dB at ss_hot_lowv_rclow, is 4.6 dB above the 80 dB limit.

Booster loops
~~~~~~~~~~~~~

The boost bench gives the phase margin of each gain-boost loop, the NMOS and PMOS boosters each
in differential and common mode. The row takes the worst of the four.

.. list-table::
   :header-rows: 1

   * - Corner
     - NMOS differential
     - NMOS common mode
     - PMOS differential
     - PMOS common mode
   * - ss_hot_lowv
     - 83.8 deg
     - 90.6 deg
     - 76.0 deg
     - 85.0 deg
   * - ff_hot_lowv
     - 83.0 deg
     - 91.6 deg
     - 78.6 deg
     - 85.3 deg
   * - ss_hot_lowv_rclow
     - 83.2 deg
     - 90.4 deg
     - 74.5 deg
     - 84.4 deg
   * - ff_cold_highv_rchigh
     - 82.0 deg
     - 91.6 deg
     - 80.3 deg
     - 85.5 deg

The PMOS booster's differential loop is the worst at every crossing. At ss_hot_lowv_rclow it
crosses at 60.1 MHz, against 29.9 MHz at ff_cold_highv_rchigh.

Start-up
~~~~~~~~

The startup bench, with the supplies ramped from 0 V in 1 us and the clock running.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bias settled
     - Output common modes settled
   * - ss_hot_lowv
     - 2.16 us
     - 2.30 us
   * - ff_hot_lowv
     - 2.12 us
     - 2.30 us
   * - ss_hot_lowv_rclow
     - 2.13 us
     - 2.30 us
   * - ff_cold_highv_rchigh
     - 1.89 us
     - 1.88 us

Every crossing settles within 2.3 us, against the 10 us limit.

Clock phases
~~~~~~~~~~~~

The clockgen bench, loaded as in the clock phases section above. The gap is the smaller of the
phase gap and the gap between switches that must not close together.

.. list-table::
   :header-rows: 1

   * - Corner
     - d at 45%
     - d at 55%
     - Smallest gap at 45%
     - Smallest gap at 55%
   * - ss_hot_lowv
     - 60.6 ns
     - 60.6 ns
     - 3.36 ns
     - 3.36 ns
   * - ff_hot_lowv
     - 64.1 ns
     - 64.1 ns
     - 3.56 ns
     - 3.56 ns
   * - ss_hot_lowv_rclow
     - 46.2 ns
     - 46.3 ns
     - 2.28 ns
     - 2.28 ns
   * - ff_cold_highv_rchigh
     - 75.4 ns
     - 75.4 ns
     - 2.55 ns
     - 2.55 ns

d spans 46.2 to 75.4 ns over the crossings. ss_hot_lowv_rclow leaves 1.2 ns above the 45 ns
floor and 0.28 ns above the 2 ns gap, and ff_cold_highv_rchigh 4.6 ns below the 80 ns ceiling.

Stage
~~~~~

The stage bench, without mismatch, gives the larger residue gain error of the two stages.

.. list-table::
   :header-rows: 1

   * - Corner
     - Residue gain error
   * - ss_hot_lowv
     - 0.034 %
   * - ff_hot_lowv
     - 0.036 %
   * - ss_hot_lowv_rclow
     - 0.037 %
   * - ff_cold_highv_rchigh
     - 0.020 %

All four are within the 0.1 % limit and within the 0.018 to 0.058 % that the sign-off corners
give across their mismatch samples.
