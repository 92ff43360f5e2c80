Measurements
============

Figures here come from the schematic at tt unless a corner is named, and each names the command
that made it. CPU times are user plus system seconds of one ngspice thread, taken with
``/usr/bin/time`` around ``signoff sim signoff/adc.toml BENCH --corner tt`` on an 8-core machine
with other runs in parallel, so they carry some load.

Simulation settings
-------------------

Every simulation runs with ``reltol=1e-4 trtol=1`` (``[spice] options`` in
``signoff/adc.toml``). Two failures set them, both described in doc/failures.rst: at the default
``trtol`` a StrongARM decision fell inside one time step and came out wrong, and at
``reltol=1e-3`` the sequencer's gate netlist skipped a state, which cut a conversion to five
periods.

Transient accuracy
------------------

``make accuracy`` converts one level (code 612) twice, at the configured options and with
``reltol=1e-5``, and compares the eleven decisions and every residue, referred to the input by
its stage gain of 2 to the power of the decision number.

.. list-table::
   :header-rows: 1

   * - Runs compared
     - Decisions changed
     - Largest residue change
     - Time points
   * - reltol 1e-3 against 1e-5 (trtol 1)
     - 1
     - 0.44 LSB
     - 12668 and 27584
   * - reltol 1e-4 against 1e-5 (trtol 1)
     - 0
     - 0.0002 LSB
     - 25562 and 44318

The first pair fails the 0.05 LSB requirement: at reltol 1e-3 the sequencer raised LAST one period
early. The second pair meets it, so reltol 1e-4 is the project's setting.

CPU time
--------

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated
     - CPU at tt
     - Budget
   * - two conversions of the whole converter, timed as soon as its netlist existed
       (reltol 1e-3, default trtol)
     - 6.6 us
     - 39 s
     -
   * - the same with the final options
     - 6.6 us
     - 90 s
     -
   * - conv
     - 45.8 us
     - 466 s
     - 14 min
   * - ripple, each phase
     - 45.8 us
     - 454 s
     - 12 min
   * - stage, each sample
     - 7.5 us
     - 84 s
     - 45 s
   * - power
     - 10.8 us
     - 119 s
     - 60 s
   * - startup
     - 8 us
     - 95 s
     - 60 s
   * - clockgen, both duties
     - 2 x 3 us
     - 51 s
     - 60 s
   * - ota
     - ac
     - 2.5 s
     - 60 s
   * - boost
     - ac
     - 2.9 s
     - 60 s

The stage, power and startup benches miss their budgets by 1.9, 2.0 and 1.6 times. Each simulates
the whole converter (590 MOSFETs and 13 logic cells), and reltol 1e-4 doubles the number of time
points against the budget's assumption of 1e-3. The whole ``signoff run`` took SIGNOFF_WALL of
wall time and SIGNOFF_CPU CPU-minutes on 8 cores (``make test`` in a fresh clone).

Transistor count
----------------

.. list-table::
   :header-rows: 1

   * - Cell
     - MOSFETs
     - Instances in adc
   * - ota (core 13, NMOS booster 6, PMOS booster 10, CMFB 6)
     - 35
     - 2
   * - pcea_sc
     - 45
     - 2
   * - comp
     - 24
     - 4
   * - stage_logic
     - 114
     - 2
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

The converter has 590 analog MOSFETs against a budget of 600, and adc_seq has 13 kit cells against
25. The stage logic alone is 228 of them, against the 160 planned: its DAC drives are decoded for
each capacitor.

Amplifier
---------

``signoff sim signoff/adc.toml ota --corner C``, with the OTA loaded by the stage's feedback network
and the next stage's sampling capacitor and comparators as kit MIM capacitors:

.. list-table::
   :header-rows: 1

   * - Corner
     - DC gain
     - Unity-gain frequency
     - Phase margin
     - CM phase margin
   * - tt
     - 94.8 dB
     - 68.8 MHz
     - 86.8 deg
     - 85.7 deg
   * - ss_cold
     - 98.5 dB
     - 57.0 MHz
     - 87.1 deg
     - 85.8 deg
   * - ff_hot
     - 87.6 dB
     - 85.0 MHz
     - 86.5 deg
     - 85.5 deg

Each OTA draws about 186 uA at tt, and the bias block 41 uA.

Clock phases
------------

``signoff sim signoff/adc.toml clockgen --corner tt``, loaded by both stages' switch logic, the
input multiplexer, the sequencer and the four comparators:

.. list-table::
   :header-rows: 1

   * - Duty
     - d
     - P1
     - P2
     - P3
     - P4
     - Smallest gap
   * - 45%
     - 59.8 ns
     - 57.0 ns
     - 124.9 ns
     - 57.3 ns
     - 166.4 ns
     - 2.78 ns
   * - 55%
     - 59.8 ns
     - 57.0 ns
     - 166.5 ns
     - 57.3 ns
     - 124.7 ns
     - 2.78 ns

d is 74.4 ns at ss_cold and 47.8 ns at ff_hot, where the smallest gap is 2.02 ns.

Power
-----

``signoff sim signoff/adc.toml power --corner tt`` gives 0.68 mW from VDDA and VDDD over three
conversions at 400 kS/s, with the references excluded.
