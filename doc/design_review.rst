Design review
=============

The plan was reviewed before design work by readers who had only the specification and the plan.
Each finding below came with a concrete failing case, and the architecture carries its fix. No
limit was eased. A second reading of the plan added cases B1 to B3, a reading of the revised plan
against the first transistor cut added C1 to C10, and a reading of the changed sampling network,
sequencer and OTA current added D1 to D4.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - C1's sample was fixed when its signal transmission gate opened, so the signal-dependent
       channel charge of both devices landed on it: 0.71% on C1 and 0.35% on the averaged residue
       with a 1/0.15 and 2/0.35 gate.
     - serious
     - Every capacitor has its own summing-plate switch to VCMI, opened on the early phase, and its
       own series switch to the OTA input. C2's summing plate stays at VCMI while C1 samples.
     - stage bench, row residue_gain (voltage across the next stage's C1 and C2 after their
       switches open)
   * - R2
     - The input multiplexer followed the sequencer on the same falling edge as the stage-1
       latches, so D1 of a level above 0.3 V was taken on stage 2's output and the code saturated.
     - serious
     - inmux is an SR latch set by LAST.P3 and reset by SOC.P4, so the bus changes only inside a
       non-overlap gap after the latches have fired.
     - conv bench, levels with D1 not zero
   * - R3
     - Stage 1 had no hold in P3 of period 0, so C2 followed stage 2's output and the converter
       gain halved (every level read 272 + 32 i), which an endpoint fit does not see.
     - serious
     - stage_logic opens every switch of C1 and C2 in P3 while SOC is high.
     - conv bench: offset_lsb and gain_err_pct against the ideal codes (project rows)
   * - R4
     - A delay from the bias current followed mu R^2 C and reached 160 ns at ss_cold, leaving
       configuration a 45 ns, and 45% duty starved it further.
     - serious
     - d is 60 ns from a MIM capacitor charged through res_high_po from a reference and compared
       with a fixed fraction of it. The loop time constant is at most 7 ns.
     - clockgen bench at 45% and 55% duty (project rows on d_ns and gap_ns), and the stage bench at
       45% duty
   * - R5
     - Three converter-length runs at three corners, the mismatch run and the faults came to
       about 245 CPU-minutes.
     - serious
     - One transistor run serves conv and the model agreement, converter benches start after
       3 us, faults aim at short benches.
     - CPU time of every bench, recorded in the README
   * - R6
     - A 22 kohm threshold ladder pulled Vref 0.45% low through the 50 ohm sources, and with an
       offset of 0.4 LSB a level sat 1.07 LSB off the endpoint line.
     - moderate
     - Threshold ladder of 400 kohm with MIM on its taps. Gain error and offset are budgeted at 0.1%
       and 0.2 LSB.
     - conv bench, offset_lsb and gain_err_pct (project rows)
   * - R7
     - A conversion spans 2.75 ripple periods, so 16 conversions see four ripple phases and the
       spread reads up to 29% low.
     - moderate
     - The ripple bench's phase steps by 45 degrees after the eighth of its 16 conversions, so they
       start at eight phases (C1).
     - row ripple_spread at ripple_step 45
   * - B1
     - Codes 32 + 64 i share their six low bits, so a converter whose loop dies after the fourth
       decision still converts all 16 levels exactly.
     - serious
     - The levels are the centres of codes 9 + 67 i, whose low bits differ.
     - conv bench
   * - B2
     - LAST rose on the rising CLK edge while P4 was still high, which briefly selected tracking
       and mixed the input into stage 1's last residue.
     - moderate
     - The sequencer is clocked by the falling edge of P4, so SOC and LAST change inside the gap
       before P1.
     - conv bench (D11 and D1 of every level)
   * - B3
     - A 1 us supply ramp drives enough current through the bias lines' capacitance to start a
       self-biased reference whose start-up circuit does not work.
     - moderate
     - The startup bench also starts a bias cell with its supply already up, forced into the
       zero-current state, and reports the worse time.
     - startup bench, row bias_startup
   * - C1
     - The converter benches ran at 0.38 CPU-minutes a simulated microsecond, every deck held the
       step to 0.5 ns, and the ripple row ran twice a corner, so CI took 218 CPU-minutes, which a
       2-core machine cannot finish in 120 minutes.
     - serious
     - One ripple run a corner with its phase stepped after the eighth conversion. TMAX of 2 ns,
       converter benches that start from the operating point with reset held, a six-cell
       sequencer, and drawn cells simulated with their fingers merged.
     - CPU time of every bench in a clean clone (doc/measurements.rst)
   * - C2
     - The settling budget sized the OTA for configuration a, and configuration b, which steps by
       up to 0.8 V differential, left 0.69% of its step in d - 3 ns.
     - serious
     - The next stage's C2 follows the bus through both sampling phases, and the OTA runs at three
       times its first current with a 0.35 um input pair.
     - stage bench (tau_a_ns, tau_b_ns, residue_gain) at the corners and crossings
   * - C3
     - The residue fit rested on two D = +1 points of four, so 0.3 mV on one point moved the gain
       by 0.06%.
     - serious
     - Both stages are fitted on 8 or more points in all three bands, and the rms fit residual is
       held by a project row.
     - tests/residue.test (0.3 mV on one D = +1 point in both orders), row residue_fit
   * - C4
     - With only the leaves drawn, two nets crossed in the wiring between them passed DRC and LVS
       leaf by leaf.
     - serious
     - stage_core is drawn from the five leaves and its schematic wires them as the stage does;
       the converter benches simulate its extraction.
     - layout fault tests/faults/sum_lines_crossed.patch, caught by the LVS of stage_core
   * - C5
     - The MIM's top plate (c0) sat on the driven plates and on the outputs in the schematic.
     - moderate
     - Every MIM has its top plate on the summing plate or on CMC, and compensation and
       decoupling capacitors their bottom plate on the supply or ground.
     - LVS of pcea_sc and ota_cmfb (signoff/core.toml)
   * - C6
     - KLU stops a noise analysis, so the model bench could not get its noise.
     - moderate
     - A deck that runs noise sets option sparse first.
     - not run yet: the model bench is not built
   * - C7
     - At reltol 1e-3 the sequencer raised LAST a period early.
     - moderate
     - P4 falls in 0.63 to 0.91 ns at the sequencer's clock pins, inside the kit's 1.5 ns, so no
       buffer was added. The early LAST came from the kit flip-flops' capacitance-free internal
       nodes; every simulation stays at reltol 1e-4 and takes the kit cells from their extracted
       layout.
     - clockgen bench (seq_clock_ns), accuracy check at reltol 1e-3 (doc/failures.rst)
   * - C8
     - The gap row read the phases, while the switches that must never close together are driven
       through logic paths of unequal delay.
     - moderate
     - The gap is measured between the switch gates of each stage (summing-plate and series
       switches, FB1 and FB2, feedback, DAC and signal switches of each capacitor) and the
       multiplexer's gates; the non-overlap resistors are 75 kohm and the multiplexer's make is
       slower.
     - clockgen bench, project row clockgen_gap; fault tests/faults/hold_resistor_short.patch
   * - C9
     - The OTA bench's loop lacked the series and feedback switches, so it promised a 5.5 ns time
       constant where the converter settled with 8.5 ns.
     - serious
     - The OTA bench closes its loop through the stage's own pcea_sc in configuration b, loaded
       through the input multiplexer by stage 1's bus, comparators and C2.
     - ota bench tau_ns against the stage bench's tau_b_ns
   * - C10
     - No bench measured a comparator's trip point.
     - moderate
     - A comparator bench bisects each threshold in the stage's loading and clocking.
     - comp bench, project row comp_threshold across the mismatch run
   * - D1
     - The changed plan said that configuration b then drives only the small difference between
       its two results, while the stage's own C2 swap still steps the output by up to 0.66 V
       differential.
     - moderate
     - Configuration b stays a large-signal event; settling is judged on its transient time
       constant and the residue fit.
     - stage bench, tau_b_ns and residue_gain
   * - D2
     - A 0.4 V step needs 47 ns at 37 V/us and tau = 5.5 ns, against 42 ns of configuration b at
       d = 45 ns.
     - moderate
     - The OTA was sized on the transient: configuration b settles with a time constant of 3.7 ns
       in the extracted stage at tt.
     - stage bench at the corners and crossings
   * - D3
     - Configuration b drives a lighter load than configuration a, so a margin read at
       configuration a's load overstates configuration b's; stage 2 drives no bus at all in P2 and
       P3 of period 0 and in P3 of period 5.
     - moderate
     - The OTA and core benches load the outputs as configuration b does. Without any bus load,
       the loop keeps 81.7 degrees at ff_hot.
     - ota and core benches; one AC run of the unloaded OTA at ff_hot
   * - D4
     - The Johnson counter's unused states 010 and 101 looped on each other, asserting SOC and LAST
       in turn until the next reset.
     - minor
     - The first bit is also cleared from 010, so both unused states return to the cycle.
     - tests/seq.test (Icarus)
