Design failures
===============

Each entry is a failure met while the first transistor cut was built, with its cause and its fix.
Entries that are still open say so, and the rows they affect stand in ``signoff/pending``.

Sequencer
---------

Gate netlist skipped from period 2 to period 7
   The first netlist of ``adc_seq`` counted 5, 0, 1, 2, 7 in ngspice although the RTL counted
   correctly. The counter used flip-flops with reset and with set, and Yosys mapped the set ones
   as positive-edge cells behind a clock inverter each, while the others took the clock directly,
   so the two groups sampled the next state at different instants. The state is now encoded so
   that every flip-flop resets to zero, and all of them are one cell kind on one clock net.

Converter
---------

A comparator decision came out wrong in the converter alone
   In the first converter run at tt, stage 1 latched D5 = 0 for an input of -0.42 V, although the
   same comparator, replayed with the same input waveforms, decided correctly. The StrongARM
   regenerates within about 0.3 ns, and ngspice at reltol 1e-3 took one 0.5 ns step across the
   whole decision and accepted it. ``trtol=1`` cured it first. The tighter reltol below cures it
   too, and replaced it.

The sequencer skipped a period at reltol 1e-3
   The transient accuracy check converted one level at reltol 1e-3 and at 1e-5. At 1e-3 the
   gate netlist of ``adc_seq`` raised LAST one period early, so that conversion had five periods
   and one decision and 0.44 LSB of residue differed. At reltol 1e-4 the same check agrees with
   1e-5 to 0.001 LSB, so every simulation runs at reltol 1e-4 (``[spice] options`` in
   ``signoff/adc.toml``).

Converter benches ran out of time in CI
   The first whole sign-off in a clean clone stopped conv and ripple at their 30-minute limit: the
   stock ngspice of CI runs the converter several times slower than the build used while
   designing. The simulations now use the KLU solver, which took 30% off a converter run, the
   stage bench converts one level instead of two, and the converter benches may run 90 minutes.

Configuration b is not a small step (open)
   The plan expected configuration b to settle only the small step left by the capacitor swap.
   When the swap connects C2's plate, which sat at the DAC voltage, to the OTA output, and the next
   stage's C2 connects with the plate voltage it kept from its own last amplification, the output
   steps by up to 0.8 V differential and has d - 3 ns to settle. The stage bench reads a gain error
   of 0.082% at tt without mismatch, above the 0.05% budget. No fix is in yet: a longer d runs
   into the 80 ns limit at ss_cold, so a faster OTA or a next-stage C2 that tracks from the first
   sampling phase is needed. Row ``residue_gain`` is pending.

Amplifier and bias
------------------

Regular-Vt PMOS ruled out the simple boosters
   With a threshold near 1 V at ss_cold, a regular-Vt PMOS could not be the input pair, and an
   NMOS-input PMOS booster fell into triode. The input pair is low-Vt, the cascodes are regular-Vt,
   the PMOS booster is a folded cascode and the NMOS booster has a regular-Vt PMOS input.

Mirror ratios 13 to 21% off
   The kit's models are binned by width, so sources of other widths than the bias diodes did not
   mirror in proportion. Every current source is now built of fingers of the diode's width.

Second stable state in the NMOS booster
   Its loads carried half the tail current, so the pair could never lift its outputs. The tail
   is now three times a load at the same length.

PMOS booster loop with 8 degrees of margin
   The booster loop crossed over near its second pole. It has 150 fF of MIM compensation (80 fF on
   the NMOS booster), which gives at least 73 degrees at every corner.

CMFB control node 67 mV off VBN
   The fixed and controlled sink fingers were trimmed, leaving 15 to 29 mV, which is 7 to 19 mV of
   output common-mode offset in the transient.

Slow CMFB convergence
   The SC CMFB closed only 40% of its error a period at ss_cold. Larger switched capacitors
   (320 fF) and wider switches bring that to 73%.

Start-up device with no model at ss_cold
   A 0.42/20 um PMOS stopped ngspice with a fatal parameter error at ss_cold. It is now 0.42/8 um,
   about 1.3 uA.

Clock generator, references and input multiplexer
-------------------------------------------------

Internal node shorted to a port
   A node named ``clk`` inside ``clockgen`` was the port ``CLK``, because SPICE ignores case. It is
   ``clkbuf`` now. The same happened to ``sp1`` in ``stage_logic``.

Early phases rose too early
   They led their main phase by 0.69 ns at tt and 0.56 ns at ss_cold, against 0.5 ns allowed,
   because of a slow NOR3 rise and a heavy late node. The NOR3 PMOS was widened to 3 um, the late
   node cut to 20 fF and its resistor lengthened.

Delay near its upper limit
   d was 79.3 ns at ss_cold. The ramp resistor was cut from 250 to 233 kohm, giving 74.4 ns.

Ripple on the trip point and VDLY
   Comparator kickback put 6 mV on the trip node and the delay ramps stepped VDLY by 4.8 mV
   through a 1.5 kohm link. The trip node has 1 pF of MIM and the link is 190 ohm.

Input tracking too slow
   The multiplexer's 20/40 um gates gave a tracking time constant of 1.15 ns at ss_cold. They are
   30/60 um now.

Stage
-----

Comparator hysteresis
   A NAND latch loaded the StrongARM outputs differently in each held state, which added a few mV
   of hysteresis. The outputs now drive inverters, which set a NOR latch.

Comparator decisions wrong near the threshold in simulation
   An earlier, faster comparator decided wrongly within 20 mV of the threshold at a 0.1 ns step.
   The present design integrates for longer before it regenerates.

Benches
-------

Stage bench read the capacitors after their plates floated
   Read after both of a capacitor's switches had opened, the voltage across it showed a gain
   error that the stored charge does not have: the signal switch's charge moves the floating
   plate, and the summing plate's parasitic turns part of that into voltage across the capacitor.
   The bench now reads each capacitor 0.75 ns after its summing-plate switch opens, when the
   charge is fixed and the plate is still driven.

Start-up bench read the common mode during reset
   The first ``cm_ready_us`` sampled stage 1's output while its OTA was held in reset for
   tracking, and so reported the end of the run. It now samples only while the series switches
   are closed.
