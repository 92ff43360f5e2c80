Lichen-cyclic datasheet
=======================

Lichen-cyclic is a 10-bit, 400 kS/s cyclic ADC for the baseband of an RFID reader on SKY130. Two
identical 1.5-bit stages run in a loop, each with a fully differential gain-boosted
folded-cascode OTA and switched-capacitor common-mode feedback. Each stage amplifies every
residue twice with its capacitors C1 and C2 swapped, and the next stage's C1 and C2 sample the
two results, so their charges average when that stage amplifies. This passive capacitor
error-averaging (PCEA) cancels the first-order gain error of C1/C2 mismatch, and the converter
has no trim. A conversion takes six periods of the 2.4 MHz clock: one in which stage 1 tracks
and samples the input, and five that resolve 11 redundant decisions. StrongARM comparator pairs
make the decisions, and the conversion control turns them into a 10-bit code with
redundant-sign-digit correction.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Resolution, sample rate
     - 10 bits, 400 kS/s from a 2.4 MHz clock
   * - Input
     - 1.2 Vpp differential, common mode 0.9 V
   * - References
     - VREFP 1.2 V, VREFN 0.6 V, VCM 0.9 V, 10 pF on chip each
   * - Supplies
     - VDDA and VDDD, 1.71 to 1.89 V
   * - Temperature
     - -40 to 85 C
   * - Power at tt, references excluded
     - 1.62 mW (extracted core, schematic elsewhere)
   * - SNDR at the worst corner, near-Nyquist full-scale input
     - 59.88 dB at ff_hot (model), ENOB 9.65 bits
   * - Walden figure of merit at tt
     - 4.8 pJ per conversion step
   * - Drawn stage core
     - 201.8 x 155.3 µm

Power, SNDR and the figure of merit come from the clean-clone sign-off at commit 9a701f1, as every
figure under Performance does.

Block diagram
-------------

::

   VINP/VINN ──► inmux ──► stage 1 ───────────────► stage 2 ──┐
                   ▲       samples P2, P3           samples P4, P1
                   │       amplifies P4, P1         amplifies P2, P3
                   └───────────────────────────────────────────┘
   CLK ──► clockgen ──► P1..P4, early phases, latch clocks ──► stages, inmux
   P4, RST_N ──► adc_seq ──► SOC, LAST ──► stage 1, inmux
   bias ──► OTAs           refnet ──► VCMI, thresholds, decoupled references, delay reference
   D1H D1L D2H D2L, SOC ──► adc_ctrl (RSD correction) ──► CODE[9:0], VALID

Each stage is a stage core (OTA, CMFB, boosters and the capacitor network pcea_sc, drawn in
Magic), two comparators and the switch logic. The clock generator derives four non-overlapping
phases from CLK and a delay d of about 60 ns, made by charging a MIM capacitor through a poly
resistor, so that d follows the OTA's R·C time constant over process and temperature. The
reference network divides the references into the comparator thresholds VCM ± Vref/8 on each
side and the summing-plate voltage VCMI. The bias is a self-biased constant-gm reference with a
start-up circuit.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Description
   * - VINP, VINN
     - in
     - 0.6 to 1.2 V
     - differential input, 1.2 Vpp full scale about a 0.9 V common mode
   * - VREFP, VREFN, VCM
     - in
     - 1.2, 0.6, 0.9 V
     - references; the threshold ladder draws 1.5 µA
   * - CLK
     - in
     - 1.8 V CMOS
     - 2.4 MHz, duty 45 to 55%
   * - RST_N
     - in
     - 1.8 V CMOS
     - active low; the first conversion starts on the first rising CLK edge after release
   * - VDDA
     - supply
     - 1.71 to 1.89 V
     - OTAs, bias, comparators, reference network
   * - VDDD
     - supply
     - 1.71 to 1.89 V
     - clock generator, switch drivers, sequencer and control
   * - VSS
     - ground
     - 0 V
     - one ground for both supplies
   * - D1H, D1L, D2H, D2L
     - out
     - 1.8 V CMOS
     - comparator pairs of stage 1 and stage 2
   * - SOC
     - out
     - 1.8 V CMOS
     - high in period 0, in which stage 1 samples the input
   * - CODE[9:0]
     - out
     - 1.8 V CMOS
     - offset binary; code k covers (k − 512) to (k − 511) LSB of the differential input
   * - VALID
     - out
     - 1.8 V CMOS
     - high for one clock period while CODE holds a new conversion

One LSB is 1.2 V / 1024 = 1.172 mV. The references come from the system through at most 50 ohm
each; the on-chip decoupling holds them against the switching of the capacitors.

Timing
------

The clock period T is 416.7 ns. The clock generator splits each period into four phases, P1 and
P3 of length d and P2 and P4 of the rest of each half, with a gap of at least 2 ns between them.
A conversion is six periods, counted 0 to 5 from a rising CLK edge.

.. list-table::
   :header-rows: 1

   * - When
     - Stage 1
     - Stage 2
   * - periods 5 (second half) and 0 (first half)
     - tracks the input on C1 and C2
     - amplifies a discarded value
   * - falling CLK edge of period 0
     - samples the input and decides D1 2 ns later
     -
   * - periods 1 to 5, falling edges
     - amplifies and decides D3, D5, D7, D9, D11
     -
   * - periods 1 to 5, rising edges
     -
     - decides D2, D4, D6, D8, D10 on stage 1's residue

Each decision is D = H + L − 1 from its comparator pair, with H = (V > +Vref/4) and
L = (V > −Vref/4), and is held until the stage's next decision. The control takes stage 1's pair
on rising CLK edges and stage 2's on falling edges, and forms

    CODE = floor((Σ Di·2^(11−i) + 2048)/4),  i = 1 to 11,

which puts every ideal transition within LSB/4 of its place, so a comparator offset up to
±Vref/4 (±150 mV) costs no code. CODE and VALID change on the rising CLK edge that starts
period 0 of the next conversion, five and a half clock periods after the input's sampling
instant, and VALID is high for that one period. RST_N clears the control asynchronously, and
every output is known after it.

The clock must stay within 45 to 55% duty: at 45% the shorter half still gives configuration a
of each stage at least 101 ns to settle.

Performance
-----------

The figures come from the clean-clone sign-off at commit 9a701f1 (``bash .ci/run``, which runs
``signoff run signoff/adc.toml`` and ``signoff run signoff/core.toml``). Extracted marks a
transistor simulation in which the stage core is the drawn layout's extraction and every other
block its schematic, with junction areas and estimated wire loads; extracted leaves marks the
OTA's drawn leaves alone; schematic marks a block simulated from its schematic only.

.. list-table::
   :header-rows: 1
   :widths: 34 14 12 12 12 16

   * - Figure (row)
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - From
   * - Level error after the endpoint fit, 16 levels (conv_typical, conv_corners)
     - 1 LSB at tt, 2 LSB
     - 0 LSB
     - 0 LSB
     - 0 LSB
     - extracted
   * - Offset and gain error against the ideal codes, nominal devices without mismatch (conv_offset, conv_gain)
     - ±2 LSB, ±0.5%
     - 0, 0%
     - 0, 0%
     - 0, 0%
     - extracted
   * - Code spread with 30 mVpp 1.1 MHz on VDDA, 16 conversions (ripple_spread)
     - 2 LSB
     - 0 LSB
     - 0 LSB
     - 0 LSB
     - extracted
   * - Power at 400 kS/s, references excluded (power)
     - 3.2 mW
     - 1.62 mW
     -
     -
     - extracted
   * - PCEA residue gain error, 10 mismatch samples (residue_gain)
     - 0.1%
     - 0.033 to 0.045%
     - 0.038 to 0.054%
     - 0.022 to 0.038%
     - extracted
   * - RMS residual of the residue fit, 10 mismatch samples (residue_fit, open)
     - 0.04 mV
     - 0.031 to 0.048 mV
     - 0.029 to 0.046 mV
     - 0.029 to 0.062 mV
     - extracted
   * - OTA DC gain, loaded by the next stage (ota_gain)
     - 80 dB
     - 92.4 dB
     - 97.2 dB
     - 84.0 dB
     - extracted leaves
   * - OTA phase margin (ota_phase_margin)
     - 60°
     - 86.4°
     - 90.8°
     - 85.1°
     - extracted leaves
   * - OTA phase margin in the drawn core (core_phase_margin)
     - 60°
     - 86.4°
     - 90.9°
     - 85.1°
     - extracted
   * - CMFB loop phase margin (cmfb_phase_margin)
     - 45°
     - 91.2°
     - 97.2°
     - 90.2°
     - extracted leaves
   * - Booster loops, worst phase margin (booster_phase_margin)
     - 45°
     - 77.1°
     - 77.3°
     - 77.1°
     - extracted leaves
   * - Bias settled after a supply ramp from 0 V (bias_startup)
     - 10 µs
     - 2.14 µs
     - 3.39 µs
     - 1.89 µs
     - extracted
   * - Output common modes settled after the ramp (cmfb_startup)
     - 10 µs
     - 2.30 µs
     - 3.13 µs
     - 2.30 µs
     - extracted
   * - Delay d at 45% and 55% duty (clockgen_delay)
     - 45 to 80 ns
     - 59.7 ns
     - 74.1 ns
     - 47.8 ns
     - schematic
   * - Smallest non-overlap gap (clockgen_gap)
     - 2 ns
     - 3.64 ns
     - 4.74 ns
     - 2.60 ns
     - schematic
   * - Comparator trip-point error, 10 mismatch samples (comp_threshold)
     - 60 mV
     - 25.2 mV
     - 27.5 mV
     - 24.0 mV
     - schematic
   * - SNDR, -0.5 dBFS at 199.1 kHz, 4096 conversions (model_sndr)
     - 58 dB at the worst corner
     - 60.34 dB
     - 60.41 dB
     - 59.88 dB
     - model
   * - SFDR, same record (model_sfdr_slow, stretch, at ss_cold)
     - 70 dB
     - 82.82 dB
     - 80.99 dB
     - 84.63 dB
     - model
   * - Spur of 30 mVpp 1.1 MHz on VDDA (model_ripple_spur, stretch)
     - -70 dBFS
     - -95.19 dBFS
     - -94.79 dBFS
     - -88.80 dBFS
     - model
   * - Model against transistors, 16 levels (model_agreement)
     - ±1 LSB
     - 1 LSB
     - 1 LSB
     - 1 LSB
     - model and extracted
   * - Conversion control: mismatched codes over 2864 conversions, unknown outputs after reset (logic_bench, logic_coverage, logic_reset)
     - 0, at least 1000, 0
     - 0, 2864, 0
     -
     -
     - RTL with the model
   * - Routing and antenna violations; setup and hold slack at the flow's slow and fast corners with a 5% derate (flow_*)
     - 0; 0 ns
     - 0; 187.83 and 0.365 ns slow, 187.98 and 0.162 ns fast
     -
     -
     - routed layout

With mismatch the offset fails the ±2 LSB of conv_offset; the level rows remove it by their
endpoint fit.

The model's SNDR is within 1.6 dB of the 61.5 dB that quantization alone gives at this amplitude.
Its noise is an estimate: ngspice has no periodic noise analysis and its devices make no noise in
a transient, so the model takes the noise of one amplification from a ``.noise`` analysis of the
OTA and its switches in the amplifying configuration, and kT/C for each sample. The residue fit's
rms residual misses its 0.04 mV project row (doc/failures.rst); every row of the specification is
met.

Model figures come from the real-number model with the parameters that the model bench draws
from block simulations at the same corner. The model's top level converts one code above the
transistors' at every corner (model_agreement at its limit), because its fitted stage gains and
DAC steps make its transfer about 0.06% wider.

Figures of merit
~~~~~~~~~~~~~~~~

ENOB from the model's SNDR is 9.73 bits at tt and 9.65 bits at ff_hot, the worst corner. With
the 1.62 mW of the power bench at tt, the Walden figure of merit P/(2^ENOB·fs) is 4.8 pJ per
conversion step at tt (5.0 pJ with the worst corner's ENOB).

The drawn stage core is 201.8 x 155.3 µm (0.031 mm²) and holds one stage's OTA, boosters,
common-mode feedback and capacitor network; the converter holds two. The comparators, switch
logic, clock generator, bias, reference network with its 30 pF of decoupling, input multiplexer,
sequencer and control are not drawn, so the converter's area is not given.

The sign-off that produces these figures (``bash .ci/run``) took 140 CPU-minutes of user time and
20.4 minutes on 8 cores of an AMD EPYC host, within the 150 CPU-minutes budgeted; the same
sources took 397.5 CPU-minutes on a slower Intel Xeon host (commit 5ef6e32), over the budget.
doc/measurements.rst gives each bench's share and both hosts' reference runs.

Plots
-----

Each plot is made by ``make plots`` from the sign-off's run folders, with the script in doc/plots.

.. figure:: spectrum.png

   Model output spectrum at ff_hot, the corner of the lowest SNDR: 4096 conversions of a
   -0.5 dBFS sine at 199.1 kHz.

.. figure:: residue.png

   Residue transfer of both stages at tt (mismatch sample 1), read from the voltages across the
   next stage's capacitors, and each point's deviation from 2·vin − D·Vref.

.. figure:: levels.png

   Errors of the 16 conversion levels after the endpoint fit at each corner; every level
   converts to its own code.

.. figure:: ../layout/stage_core.png

   The drawn stage core (``make layout``; picture by layout/render.py).

Integration
-----------

The IP expects the input from a driver whose source impedance is about 100 ohm a side, and it
loads the driver with 1 pF a side in tracking. The references should come from low-impedance
buffers: the threshold ladder draws 1.5 µA, and the decoupling on chip supplies the charge of
each amplification. VDDA and VDDD may come from separate regulators; the converter keeps its
code spread within 2 LSB with 30 mVpp of 1.1 MHz ripple on VDDA. The digital outputs each drive
one gate load. Conversions start by themselves after RST_N is released and repeat every six
clock periods.
