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

The figures below are from one ``make crossings`` on the schematic. It ended SIGNOFF FAIL,
because the stage bench gave no figure at any corner. Every other row was met at all four. The
run took 15.3 minutes and 39 CPU-minutes with three simulations at once, on a machine shared
with other jobs.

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
     - 88.6 dB
     - 85.4 MHz
     - 90.0 deg
     - 92.9 deg
     - 4.54 ns
   * - ff_hot_lowv
     - 88.6 dB
     - 71.7 MHz
     - 88.2 deg
     - 90.5 deg
     - 5.24 ns
   * - ss_hot_lowv_rclow
     - 87.1 dB
     - 107.0 MHz
     - 89.5 deg
     - 92.6 deg
     - 3.76 ns
   * - ff_cold_highv_rchigh
     - 96.9 dB
     - 62.9 MHz
     - 87.6 deg
     - 88.7 deg
     - 5.63 ns

The time constant tracks d (clock phases below). d is 12.3 time constants at ff_hot_lowv and
ss_hot_lowv_rclow and 13.4 at ff_cold_highv_rchigh. The lowest gain, 87.1 dB at
ss_hot_lowv_rclow, is 0.5 dB under that at ff_hot.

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
     - 82.9 deg
     - 88.8 deg
     - 74.1 deg
     - 83.9 deg
   * - ff_hot_lowv
     - 82.5 deg
     - 90.1 deg
     - 77.3 deg
     - 84.6 deg
   * - ss_hot_lowv_rclow
     - 81.9 deg
     - 88.3 deg
     - 71.9 deg
     - 83.0 deg
   * - ff_cold_highv_rchigh
     - 81.2 deg
     - 90.5 deg
     - 79.5 deg
     - 84.9 deg

The PMOS booster's differential loop is the worst at every crossing. At ss_hot_lowv_rclow it
crosses at 77.9 MHz, against 36.7 MHz at ff_cold_highv_rchigh.

Start-up
~~~~~~~~

The startup bench, with the supplies ramped from 0 V in 1 us and the clock running.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bias settled
     - Output common modes settled
   * - ss_hot_lowv
     - 2.07 us
     - 1.88 us
   * - ff_hot_lowv
     - 2.06 us
     - 1.88 us
   * - ss_hot_lowv_rclow
     - 2.05 us
     - 2.30 us
   * - ff_cold_highv_rchigh
     - 1.68 us
     - 1.88 us

Every crossing settles within the 3 us after which the converter benches start.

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
     - 3.09 ns
     - 3.09 ns
   * - ff_hot_lowv
     - 64.3 ns
     - 64.2 ns
     - 3.11 ns
     - 3.11 ns
   * - ss_hot_lowv_rclow
     - 46.2 ns
     - 46.2 ns
     - 2.23 ns
     - 2.23 ns
   * - ff_cold_highv_rchigh
     - 75.5 ns
     - 75.5 ns
     - 2.56 ns
     - 2.56 ns

d spans 46.2 to 75.5 ns over the crossings, against 47.8 to 74.4 ns at the sign-off corners.
ss_hot_lowv_rclow leaves 1.2 ns above the 45 ns floor and 0.23 ns above the 2 ns gap, and
ff_cold_highv_rchigh 4.5 ns below the 80 ns ceiling.

Stage
~~~~~

The stage bench gave no figure at any crossing, so residue_gain is not measured here. The bench
reads the capacitor voltages at ``xadc.xs1.xsc`` and ``xadc.xs2.xsc``, but since the capacitors
moved into stage_core these nodes are ``xadc.xs1.xcore.xsc`` and ``xadc.xs2.xcore.xsc``. ngspice
stops at the first expression that uses them, which voids the run. The bench needs ``xcore.``
inserted in those 16 node paths, in its ``save`` list and in the four ``let`` lines, before the
crossings can judge the residue.
