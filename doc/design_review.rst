Design review
=============

The plan was reviewed before design work by readers who had only the specification and the plan.
Each finding below came with a concrete failing case, and the architecture carries its fix. No
limit was eased. A second reading of the plan added cases B1 to B3.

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
     - The ripple bench runs at start phases of 0 and 45 degrees.
     - row ripple_spread at ripple_phase 0 and 45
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
