Measurements
============

Figures here come from the schematic at tt unless a corner is named, and each names the command
that made it.

Simulation settings
-------------------

Every simulation runs at ``reltol=1e-4`` with the KLU solver (``[spice] options`` in
``signoff/adc.toml``). At the default reltol of 1e-3 the sequencer's gate netlist skipped a
state and a comparator decision came out wrong, as doc/failures.rst describes. KLU takes about
30% off a converter run and gives the same digits.

Transient accuracy
------------------

``make accuracy`` converts one level (code 612) twice, at the configured options and at
``reltol=1e-5`` with ``trtol=1``, and compares the eleven decisions and every residue, referred to
the input by its stage gain of 2 to the power of the decision number.

.. list-table::
   :header-rows: 1

   * - Run compared with the tight one
     - Decisions changed
     - Largest residue change
     - Time points
   * - reltol 1e-3, trtol 1
     - 1
     - 0.44 LSB
     - 12668 and 27584
   * - reltol 1e-4, KLU (the project's setting)
     - 0
     - 0.0015 LSB
     - 17797 and 44310

The first run fails the 0.05 LSB requirement, because the sequencer raised LAST one period early.
The second meets it.

CPU time
--------

CI runs the stock ngspice 45, and the times below are from that build. The whole ``signoff run``
in a clean clone (``bash .ci/run``, 8 cores, up to 8 runs at once) took 32 minutes and 218
CPU-minutes. Each bench's time is the wall time of its run within that sign-off, which is close to its CPU time because no
more runs than cores were going.

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated
     - Time at tt
     - Budget
   * - two conversions of the whole converter, timed as soon as its netlist existed, with the
       faster development build of ngspice at reltol 1e-3
     - 6.6 us
     - 39 s
     -
   * - the same with the stock build and the final options (``/usr/bin/time``, CPU)
     - 6.6 us
     - 183 s
     -
   * - conv, each corner
     - 43.3 us
     - 16.6 min
     - 14 min
   * - ripple, each phase and corner
     - 43.3 us
     - 16.5 and 17.1 min
     - 12 min
   * - stage, each sample
     - 4.6 us
     - 1.7 to 2.1 min
     - 0.75 min
   * - power
     - 10.8 us
     - 4.3 min
     - 1 min
   * - startup
     - 8 us
     - 3.0 min
     - 1 min
   * - clockgen, both duties
     - 2 x 3 us
     - 1.8 min
     - 1 min
   * - ota
     - ac
     - 0.2 min
     - 1 min
   * - boost
     - ac
     - 0.1 min
     - 1 min

Every bench that simulates the whole converter misses its budget: conv by 1.2 times, ripple by
1.4, stage by 2.8, power by 4.3 and startup by 3. What costs it is the converter itself (590
MOSFETs and 13 logic cells) at reltol 1e-4, which the accuracy check requires, in the stock
ngspice. The clockgen bench, loaded by the logic of both stages, misses by 1.8 times. The stage bench was cut from two conversions to one for this reason, and the whole
sign-off just exceeds the 30 minutes that CI aims at. On a 2-core machine it would take about two
hours.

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
25. The stage logic is the largest share, 228 of them, because its DAC drives are decoded for
each capacitor.

Amplifier
---------

``signoff sim signoff/adc.toml ota --corner C``, with the OTA loaded by its own feedback network
and by the next stage's pcea_sc, which has C1 on the outputs as in its first sampling phase, and
its two comparators. References come from refnet, fed through 50 ohm:

.. list-table::
   :header-rows: 1

   * - Corner
     - DC gain
     - Unity-gain frequency
     - Phase margin
     - CM phase margin
   * - tt
     - 94.8 dB
     - 64.0 MHz
     - 89.1 deg
     - 88.5 deg
   * - ss_cold
     - 98.4 dB
     - 55.8 MHz
     - 91.4 deg
     - 91.3 deg
   * - ff_hot
     - 87.6 dB
     - 78.1 MHz
     - 88.4 deg
     - 87.8 deg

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
