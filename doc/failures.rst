Design failures
===============

Each entry is a failure met while the converter was built, with its cause and its fix. Entries
that are still open say so, and the rows they affect stand in ``signoff/pending``.

Sequencer
---------

Gate netlist skipped from period 2 to period 7
   The first netlist of ``adc_seq`` counted 5, 0, 1, 2, 7 in ngspice although the RTL counted
   correctly. The counter used flip-flops with reset and with set, and Yosys mapped the set ones
   as positive-edge cells behind a clock inverter each, while the others took the clock directly,
   so the two groups sampled the next state at different instants. The state is now encoded so
   that every flip-flop resets to zero, and all of them are one cell kind on one clock net.

Johnson counter locked in its unused states
   The three-bit Johnson counter that made the sequencer six cells smaller had a second loop of
   the unused states 010 and 101, which assert LAST and SOC in turn, and a runt reset could leave
   it there for good. Its first bit is now also cleared from 010, which returns both states to
   the cycle within two periods (tests/seq.test).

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

The sequencer's counter raced through at loose tolerances
   P4 falls in 0.51 to 0.71 ns (20 to 80%) at the sequencer's clock pins at the three corners,
   well inside the 1.5 ns that the kit characterises for its flip-flops, so the clock was not
   the cause and needed no buffer. A kit clock buffer ahead of the sequencer was tried at reltol
   5e-4 and changed nine decisions. The cause is numerical: the kit's flip-flop netlists carry no
   junction areas, so their internal nodes have almost no capacitance, and at a loose tolerance
   one time step can carry a new Q through a neighbouring flip-flop's master latch. The Johnson
   counter that replaced the binary one counted correctly at reltol 1e-3 but skipped a state at
   5e-4 and 2e-4 with a 2 ns step limit, and at 1e-3 the residues themselves drifted by 64 LSB.
   Every simulation stays at reltol 1e-4.

The step cap held every converter run to 0.5 ns
   ``tran 0.5n`` without a step limit never steps over 0.5 ns, and 60% of the time points of a
   two-conversion run sat at that cap. The converter benches give TMAX explicitly (2 ns), which
   the accuracy check passes; 10 ns changed nine decisions.

A flip-flop of the sequencer changed state between clock edges
   In one mismatch sample at ff_hot, with a 4 ns step limit, a flip-flop of adc_seq turned over
   27 ns into P3 with its clock steady, so the sequencer ran a period ahead and the conversion
   fell apart; three of ten samples at ff_hot did so at 4 ns, and one of thirty at 2 ns. The
   kit's netlists of its cells carry no junction areas, so the internal nodes of a flip-flop have
   almost nothing but gate capacitance, and one large step could land its latch in the other
   state. The simulations now take the kit cells that they use from the kit's own layout,
   extracted with their junctions and wiring (make build/kitcells.spice), and keep the 2 ns limit.

Bypass settled the bias in a wrong state
   ``option bypass=1`` took 14% off a converter run and passed the accuracy check, but the OTA
   bench's operating point then found the self-biased reference at 0.62 V on VBP and 199 mA from
   VDDA. Bypass is not used.

Configuration b is not a small step
   The plan expected configuration b to settle only the small step left by the capacitor swap.
   When the swap connects C2's plate, which sat at the DAC voltage, to the OTA output, and the next
   stage's C2 connects with the plate voltage it kept from its own last amplification, the output
   steps by up to 0.8 V differential and has d - 3 ns to settle. The stage bench read a gain error
   of 0.082% at tt without mismatch. Stage 2's output, saved in the stage bench, settled with a
   time constant of 8.5 to 8.9 ns in both configurations, where stage 1 took 6.4 ns, because
   stage 2 also drives the input multiplexer and stage 1's bus. The fix has two parts. The next
   stage's C2 now follows the bus through both sampling phases, so it meets configuration b
   already holding configuration a's result, which cut the error 5 ns into configuration b from
   270 to 130 mV. The OTA runs at three times its first current with a 0.35 um input pair, which
   brings the time constant of configuration b to 3.7 ns in the extracted stage at tt.

The AC bench promised a faster loop than the converter had
   The OTA bench closed its loop through ideal capacitors and put the next stage's C1 straight on
   the outputs, and predicted a time constant of 5.5 ns where the converter settled with 8.5 ns.
   The bench now closes the loop through the stage's own pcea_sc in configuration b, with its
   series and feedback switches, and loads the outputs through the input multiplexer with stage
   1's bus, comparators and C2. Its 1/(2 pi fc) then predicts the stage bench's transient time
   constant within 5%.

The extraction slowed the loop by 40%
   With the drawn core the time constant of configuration b rose from 4.5 to 6.3 ns, from the
   summing-plate tracks (28 fF each to VSS) and the wider outputs. The OTA current went up by half
   again and its input pair to 0.35 um, for 3.7 ns.

Coupled summing plates undid the bottom-plate sampling
   In the drawn pcea_sc the summing-plate tracks of C1 and C2 ran side by side and coupled by
   16.6 fF a side. After C1's charge is fixed, its signal switch's charge moves C1's floating
   summing plate, and C2's summing plate, still at VCMI, takes a signal-dependent share of it
   through that coupling. Stage 2 then read a gain error of +0.26% and stage 1 a fit residual of
   0.53 mV. With only this coupling added to an otherwise clean extraction the error is +0.38%,
   +0.043% at 2 fF and +0.0025% at 0.5 fF, and every other coupling of the cell tried alone gives
   under 0.05%. Every summing track now runs between grounded tracks and crosses other summing
   lines under grounded bridges, which leaves 0.10 fF and adds 11 fF to VSS on each plate.

Stage 1's middle band emptied
   In one mismatch sample at ff_hot stage 1 decided D = -1 at -0.092 V and +1 at 0.115 V, so none
   of its ten inputs fell in its middle band and the fit refused it. Its comparators decide about
   1 ns after the previous stage has opened its feedback switches, while that OTA's output drifts
   open loop. Stage 1, fitted from the same run as the measured stage 2, may now be fitted on two
   outer bands of at least two points each, which still separate gain, offset and reference, and
   the bench says so.

Stage points scatter about the fit (open)
   The extracted stage leaves single points 0.03 to 0.06 mV off the fitted line at tt and ff_hot
   and up to 0.3 mV at ss_cold, against 0.01 mV in the schematic with the first OTA. The schematic
   with the present OTA leaves up to 0.09 mV at ss_cold. The first conversion's points start
   0.1 to 0.3 mV off at ss_cold when the CMFB control nodes start from a fixed 0.7 V, and they
   now start at VBN from an operating point of the bias, which removed part of it.

   A third run repeated one ff_hot sample of the stage bench with stage 1's switch drives, bus
   and summing plates saved. The scatter that is left sits in the first point of each
   conversion, the one stage 1 takes from the input. Without those two points the other eight
   fit to 0.001 to 0.009 mV rms in all ten ff_hot samples, against 0.028 to 0.062 mV with them,
   and a separate offset for the two points still leaves 0.018 to 0.032 mV. When both summing
   plates open together at the end of tracking, their switches pull the input bus down by 0.4 mV,
   and the bus is still 0.15 mV short of the input when the capacitors are read 0.75 ns later,
   because it recovers through the 100 ohm source and the input multiplexer. On the other points
   the stage-2 OTA holds the bus within 0.05 mV. While the summing plate floats, a moving driven
   plate changes the voltage across the capacitor through the plate's parasitic without changing
   its charge, so the read voltage of the first point is not exactly its charge. No charge is lost
   in the hold of period 0. The row residue_fit stays pending with its best figure, 0.062 mV at
   ff_hot since the outputs start at VCM (0.142 mV at ss_cold before), until the first point is
   read at a settled bus or its bus is made stiffer.

   Reading every point later helps little, because the signal switches open about 2 ns after the
   summing plates. In the worst sample (ff_hot, sample 9, commit 9a701f1) a read 1.0 ns and 1.25
   ns after the early edge gave 0.059 and 0.056 mV rms against 0.062 mV at 0.75 ns.

Extracted fingers tripled the device count
   Magic extracts every finger as a device, so the drawn stage core had 272 MOSFETs against 80
   in its schematic, and a stage run took 279 s of CPU instead of 125 s. tools/merge_fingers.tcl
   merges each device's fingers into one finger with m and mult set to their number, which keeps
   the kit's width-dependent corner shift and one mismatch draw, and gives the same figures.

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
Switch gates closed together within 1 ns
   Measured at the switch gates rather than at the phases, the input multiplexer made its new
   path 1.0 ns after breaking the old one at tt, and the stage logic's gates trailed the phases
   by up to 0.7 ns, which at ff_hot would have left under 2 ns. The multiplexer's latch pull-ups
   are 2.5 um long, which gives 3.7 ns. With the extracted pcea_sc loading the gates, 60 kohm
   non-overlap resistors left 1.99 ns at ff_hot, so they are 75 kohm, for 2.61 ns.

Comparators regenerated while the switches opened
   At the crossing of fast devices at -40 C with high passives, stage 1's comparator decided
   +1 on 0.110 V against a 0.150 V threshold, because its latch clock, 2 ns after the clock edge,
   came 0.2 to 0.5 ns before the switches that end the sampled value opened, and their charge
   moved the bus by 19 mV during regeneration. Each latch clock now rises about 1 ns after its
   stage's sampling phase falls, at least 0.52 ns after the last of those switches at every
   corner.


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

Settling fit found no tail at trtol 14
   With ``trtol=14`` for every simulation, two of the ten ff_hot samples of the stage bench
   stopped with no exponential settling in one phase: the trapezoidal steps, longer at the looser
   tolerance, rang by 0.2 mV after the phase edge, so the three samples of the tail were not
   monotonic. The stage bench sets ``trtol=7`` again before its transient; sample 7 then fitted
   with a gain error of 0.038%. It now sets ``trtol=10``, at which all ten ff_hot samples fit.

Model fault stopped the parameter extraction
   The first two slips planted to move a model figure (VBNC's resistor at a tenth of its length,
   and stage_core's VBNC pin tied to VBN) broke the stage so badly that the parameter extraction
   found H without L, or no point in a middle band, and stopped. A stopped bench is no catch. The
   planted fault is now a threshold-ladder unit of ten times its resistance, which leaves the
   stages working and moves the trip points to ±0.39 V, and the comparator bench bisects over the
   whole input span so that such a trip point still gives a figure.

Unsettled start at ss_cold
   The converter benches start from an operating point with reset held, and with no DC feedback
   around the amplifiers that point left their outputs at a 1.4 V common mode at ss_cold. Working
   the charge off the CMFB capacitors took more than six periods, so the first conversion of the
   stage bench ran with VCMI 16 mV low and one ss_cold sample fitted to 0.126 mV rms. Both
   amplifiers' outputs now start at VCM by ``.ic`` (``benches/held.sp``), the start settles within
   about two periods, and the same sample fits to 0.040 mV.

Sequencer flip-flop on the wrong edge at looser tolerances
   ``chgtol=3e-14`` saved 21 to 24% of the Newton iterations and passed the accuracy check, but
   in the ripple bench at tt a flip-flop of adc_seq changed state on the wrong clock edge, so SOC
   came in period 5. ``trtol=20`` did the same in the accuracy run at tt, with five decisions
   changed. Neither is used; ``trtol=14`` keeps a margin of about 1.4 to the failing setting.

Sign-off over its CPU budget
   The first sign-off with the model and the control took 179 CPU-minutes against 150 (commit
   9f53b0c, host shared). Three attempts cut it. ``trtol=14`` for every simulation, and the
   amplifiers' outputs started at VCM so that conv, ripple, power and the accuracy check begin one
   period in instead of three, saved about 20 CPU-minutes before that sign-off. The stage bench
   and the model's stage run now begin one period in as well, and the stage bench runs at
   ``trtol=10``, which still fits every ff_hot sample. At tt this takes 20% of the Newton
   iterations off a stage run. A
   larger step cap did little: 4 ns and 8 ns saved 4 to 5% of the iterations, moved the settling
   time constants by 1%, and 8 ns with the shorter start broke the stage fit. The clean-clone
   sign-off at commit 9a701f1 took 140 CPU-minutes. conv, ripple, startup, power, flow and half
   the stage runs still exceed their own shares (doc/measurements.rst, CPU time). The same
   sources took 397.5 CPU-minutes on a slower Intel Xeon host (commit 5ef6e32), where
   ``make accuracy`` takes 10.6 CPU-minutes; no cut for that host is made yet.
