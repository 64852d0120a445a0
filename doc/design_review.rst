Design review
=============

The plan was reviewed before any design work by reviewers who had only the specification and the plan, each working concrete cases through it. The table keeps each finding, its fix and the run that covers it. A second reading of the plan added the cases of the second table, which were then checked against the design by the shortest simulation that shows them.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The next stage's comparators latched on the edge that opens the previous stage's DAC and feedback switches, so about 60 mV of injection on the floating summing node was amplified during the decision.
     - serious
     - Every sub-ADC latches on the falling edge of the early phase of its own stage's sampling phase (stages 1 and 3 on p1e, stage 2 and the flash on p2e).
     - sine at every corner, settle with the real stage-2 sub-ADC as load
   * - 2
     - The residue reaches +-Vref at full scale, not +-Vref/2, and the stage-1 amplifier offset (times 1/beta = 5) was missing from the redundancy budget.
     - serious
     - Amplifier linear over +-Vref plus five offsets at 1.08 V, threshold budget rebuilt (comparator and ladder 25 mV, offset 10 mV, kickback 10 mV, aperture 5 mV).
     - offset (threshold_mismatch, 16 samples, and ota_offset_mv of ota1 in the same draws), sine at every corner
   * - 3
     - Four 2-bit raw fields cannot hold a 7-level stage code.
     - serious
     - 3-bit stage codes, code = 32 t1 + 8 t2 + 2 t3 + m, saturated at 0 and 255.
     - logic testbench over all 7 x 7 x 7 x 4 raw codes, sine
   * - 4
     - One bootstrap drove all eight input switches of a side, so in the test loop the feedback halves tied the integrator output to the input pins.
     - serious
     - Input switches in groups with separate bootstrapped drives (G0, and G1 with G2), the F halves' input switches stay open.
     - deltasigma (swing and decode, every corner)
   * - 5
     - With the summing node never reset and only the S bottom plates toggling, the loop had no memory.
     - serious
     - Every stage-1 half has its own top-plate switches to the summing node and to vcmi, and S halves are reset in every p1.
     - deltasigma
   * - 6
     - With six feedback halves the feedback factor rises from 0.2 to about 0.6 and the phase margin falls to about 38 degrees.
     - serious
     - ota1 switches in extra compensation in calibration mode.
     - stb (pm1_cal_deg, every corner)
   * - 7
     - The feedback switch was a long transmission gate, too slow inside the loop, and a short NMOS is off at ss_cold with the output at 0.6 V.
     - serious
     - Bootstrapped NMOS for every switch that passes the signal (input switches and feedback connection).
     - stb (pm1_deg with the switch in the loop), settle at ss_cold
   * - 8
     - The charge loss per integrator cycle was applied as the conversion gain error.
     - serious
     - The gain A is derived from the loss, then the conversion gain from A and the array with its parasitic.
     - open until the estimator exists
   * - 9
     - The integrator offset biases every capacitor ratio by about 1.6 %.
     - serious
     - Every ratio run with u and -u, means subtracted.
     - open until the estimator exists
   * - 10
     - A power-down during calibration left absurd weights for ever.
     - serious
     - A power-down marks the running measurement invalid, bounds on every estimate with nominal fallback and a status bit.
     - open until the estimator exists (the test-loop control already abandons a run on power-down and flags it)
   * - 11
     - The CI time had no measured basis.
     - serious
     - A 4-cycle whole-converter run at ss_cold was timed first, corners run in parallel, and full-converter benches start from a set initial state.
     - CPU time of every bench at every corner, in the datasheet

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or state
     - Covered by
   * - 1
     - A power-down during the first calibration marks the running measurement invalid and the next wake restarts it, so a chip run in 1 ms bursts never finishes calibrating and never converts.
     - serious
     - Rule for the sequencer: after any wake the converter converts at once with the last valid or nominal weights, and an unfinished calibration resumes only on request, with a busy output. The test-loop control already abandons a run on power-down, flags it, and converts after the wake.
     - not built yet (sequencer), listed as open
   * - 2
     - In calibration mode the feedback halves' bootstrapped switches stay on for the whole run and their boosted gates are never refreshed; a ratio run (205 us) or a charge-loss run (1.64 ms) outlasts the gate charge.
     - serious
     - Mended for the feedback halves of the test loop (G1 and G2), which alternate between two bootstrapped drives, so each boost is recharged every cycle (Review of the first cut, row 6). The G0 feedback drive of the ratio runs comes with the sequencer and needs the same pair.
     - feedback_boost_droop on the deltasigma bench (make deltasigma); the G0 pair is listed as open (sequencer)
   * - 3
     - Reference scaling compares the predicted integrator state with stage 2's bins, whose edges carry the comparator offsets, so r can be wrong by 4 % and the corrected output lose 2 dB.
     - serious
     - Rule for the estimator: estimate r through stage 2's DAC and the back end, or cancel each comparator's offset first, and draw comparator offsets in the calibration samples.
     - not built yet (estimator), listed as open
   * - 4
     - No configuration of kind analog checks the drawn stage-1 core or simulates its extraction, and the settling and phase-margin rows name only ota1.
     - serious
     - Rule for the layout: a configuration of kind analog for mdac1 with ota1 carries the settling and phase-margin rows at the same limits.
     - not built yet (layout), listed as open
   * - 5
     - The test-loop decode includes the stage-1 amplifier offset, up to 0.8 % of full scale at 3 sigma, while the corner runs see none.
     - serious
     - Still open. The offset bench measures the ota1 offset in the same draws as the comparator: 4.0 mV sigma at tt over 16 samples, so about 12 mV or 1.2 % of full scale at 3 sigma, more than the 8 mV that the decode limit allows. A zero-input run subtracted, or runs of both input polarities averaged, would remove it. Neither is built, and the decode bench has not been run with an offset.
     - listed as open

Review of the first cut
-----------------------

The first cut (every leaf as transistors, converting at tt) was read as a design review: every leaf netlist, every bench, the sine spectrum at tt, the open items and a clean-clone CI run. The state column gives what has been done since.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or state
     - Covered by
   * - 1
     - A converter cycle costs about 48 CPU-s, so the 128-cycle test loop cannot run in CI and the sine alone sets CI at 52 minutes.
     - serious
     - Partly mended. KLU, trapezoidal integration and a 1 ns step limit on the whole-converter decks (about 40 % fewer Newton iterations), the cause of the 'timestep too small' stops found and mended with clock vertices, a comparator of 29 devices in place of 36, the stage-1 comparators held in power-down in calibration, and the test loop started from a set initial state. The loop still costs more than its 35-minute budget a corner.
     - Simulation cost (solver settings and stops), the CPU time of every bench in the datasheet
   * - 2
     - The sine misses 38 dB at ss_cold (37.73 dB), with errors of 2 to 3 LSB next to the stage-1 thresholds.
     - serious
     - Partly mended. With the 29-device comparator and the new solver settings the sine reads 46.00 dB at ss_cold against 48.73 at tt (CI run of commit 9d72786), so the row is met, but the gap is still wider than 1 dB and the share of each change was not separated.
     - sine at every corner
   * - 3
     - The loop-gain bench uses a replica of each array with an ideal boosted gate, which an extraction could never replace.
     - serious
     - Mended. The bench holds the stage cells in the amplify phase (mdac1 with its bootstraps and ota1, mdac with ota23), each loaded by the next stage's array and comparators in their sampling phase, and opens each loop between the amplifier and the array outputs, so drawn cells can replace the schematics. On the schematic of commit 2225be4 it reads pm1 65.96 / 69.25 / 64.77, pm1_cm 94.33 / 87.27 / 96.67, pm1_cal 67.41 / 77.53 / 63.44, pm2 65.15 / 70.18 / 63.65 and pm3 74.22 / 79.61 / 72.00 degrees (tt / ss_cold / ff_hot). The real comparator inputs (16 fF each in reset, where the replica assumed 3 fF) take 1 to 3 degrees off every row. The arrays themselves move the rows by -1.4 to +0.7 degrees, except pm1_cal at ss_cold, which they raise by 5.1 degrees. The replica read the common-mode margin 13 to 16 degrees low, because its gm was read with one output shorted (Design failures, section Benches).
     - stb at every corner (all five rows), and the planted fault ota1_cal_comp_polarity (pm1_cal 40.3 degrees at tt)
   * - 4
     - Settling is measured only with early decisions, never with the slowest one at a threshold.
     - serious
     - Mended. The comparator latch holds the last decision through its reset, so a DC input at a threshold would leave the DAC on the decision of the cycle before. The settle bench therefore has a second case in which the decision changes. A successive approximation on the comparator's own decisions finds the trip point of the +Vref/8 comparator, 4.0 to 5.0 mV above its ladder tap. A cycle 2 mV below it decides low, and the measured cycle, within 0.5 mV above it, decides high, so the residue steps to about -Vref/2. settle_ns is the worse of the two cases. The decision comes 0.73 / 1.24 / 0.53 ns after the latching edge (tt / ss_cold / ff_hot), before p2 rises 2.1 / 3.2 / 1.6 ns after it. The residue then settles in 12.03 / 10.40 / 11.06 ns against 12.75 / 17.15 / 12.69 ns for the full-scale step, so the full-scale step still sets the row (signoff sim, schematic, solver settings unchanged). The second case makes the bench about 3.5 times as long (1270 ns of transient against 350).
     - settle at every corner (settle_full_ns, settle_threshold_ns, decide_ns, input_above_tap_mv); tests/test_post.tcl (the worse of two unequal cases in either order, a decision that does not change fails)
   * - 5
     - Stage 2's comparators kick the ota1 output, +24 mV of threshold error at tt before mismatch.
     - serious
     - Open. In a block bench behind 1 kohm the 29-device comparator reads +4.9 mV against +9.0 mV for the previous cell.
     - listed as open (kickback_stage2)
   * - 6
     - The calibration feedback bootstraps are never refreshed (9 mV/us droop at ff_hot).
     - serious
     - Mended. Each feedback half has a second bootstrapped switch, and drives A and B alternate with an overlap in the gaps between the phases, so each boost is recharged every cycle. Between loop cycles 5 and 128 the largest change of a boost is +0.57 / -1.93 / +1.35 mV (tt / ss_cold / ff_hot), against 5 mV (runs of long/deltasigma.toml on commit c002782, schematic, outside CI).
     - feedback_boost_droop, a row of the project's own on the deltasigma bench (make deltasigma)
   * - 7
     - The test-loop decode carries the ota1 offset, 1.2 % of full scale at 3 sigma.
     - serious
     - Open.
     - listed as open (review_decode_offset)
   * - 8
     - The offset bench feeds the amplifier pass from ideal sources, and the spectrum plot shows the DC bin and runs past Nyquist.
     - minor
     - Mended. The amplifier pass takes vcma and the spare bias inputs through 50 ohm like every other bench source. At tt the 16 samples read the same before and after, to within 1e-8 mV: error_mv -15.0 to +12.4 at 3 sigma, ota_offset_mv sigma 3.21 mV, -3.42 to +5.70. The plot leaves out the DC bin and ends at bin 32; doc/sine_fft_tt.png is redrawn from the spectrum of the CI run of commit 9d72786.
     - offset at tt, 16 samples (signoff sim, before and after); scripts/fft_plot.tcl in make sim
   * - 9
     - scripts/post.tcl keeps a sine path that only its own tests call, since the sine became a command bench.
     - minor
     - Mended. The path and its tests are removed. The command bench (scripts/sine_run.tcl) could not use it: it reads the codes of several segments, each after its own warm-up, where the path read one record from sample 2.
     - tests/test_post.tcl, tests/test_sine_run.tcl
   * - 10
     - The supply-ramp case of startup reads 0 ns at ff_hot, because it counted from 90 % of the supply and the current is within 5 % before that.
     - minor
     - Mended. The figure counts from the start of the ramp, so it holds the ramp itself. With the bench's 1 us ramp it read 976.5 ns at tt and 982.4 ns at ss_cold, too near the 1000 ns row to say anything of the cell, so the ramp now takes 200 ns. The figure is then 182.3 ns at tt, 196.3 ns at ss_cold and 204.5 ns at ff_hot, and the release figure 38.8, 53.3 and 48.6 ns (signoff sim on commit 9d06757, schematic).
     - startup at every corner

Review of the test-loop changes
-------------------------------

The changed plan of the stage-1 array and the test loop (alternating feedback drives, the sampling halves leaving the summing node on p2e, the precharge with clamped feedback plates, the stage-1 ladder opened in calibration) was reviewed against the specification alone.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or state
     - Covered by
   * - 1
     - With every feedback plate clamped to vrefn in the precharge, the plates rise 0.25 V to the output common mode when the drives reconnect them, and the summing node with them by 0.19 to 0.25 V at ss_cold. The top-plate switches and the input pair lose that much headroom for the first cycles.
     - serious
     - Mended. Halves 2, 3 and 6 are clamped to vrefp and 4, 5 and 7 to vrefn, in the same pattern on both sides, so the plates average 0.6 V and hold no differential charge.
     - deltasigma at every corner (make deltasigma)
   * - 2
     - The plan does not order the clamp release against the feedback drives. An overlap would drive vrefn from the amplifier through the clamps and put up to 1.57 V on drive B's switch.
     - minor
     - Already ordered in the circuit and now written into the plan. The clamps release with pre, one gate after the clock fall, the top-plate switches one gate later, and drive B starts only from the top-plate drive.
     - deltasigma at every corner (make deltasigma)
   * - 3
     - The plan gates the G1 reference switches only with the amplify phase, so in the loop a reference switch would fight drive A on each G1 half.
     - serious (in the plan)
     - Already so in the circuit, where the G1 drivers take the amplify phase gated by calb. Now written into the plan.
     - deltasigma at every corner (make deltasigma)
   * - 4
     - busy falls with cal, while the codes of the last two loop cycles still leave the digital block unflagged.
     - minor
     - Open. Rule added for the sequencer: busy stays asserted until the first code made after cal falls has left.
     - listed as open (sequencer)
   * - 5
     - A bootstrap pull-down off with the gate at 2.17 V would see more than 1.65 V.
     - minor
     - Already so in the cell, whose pull-down is cascoded by an NMOS with its gate on vdd. Now written into the plan.
     - bootstrap cell (cascode)
   * - 6
     - In calibration three ladders drew 96 uA through each 50 ohm reference source, so the quarter-scale decode read +0.68 % at ff_hot.
     - serious
     - Mended. Stage 3 and flash sub-ADCs power down with cal.
     - make deltasigma_adc


Drawn stage-1 amplifier
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or state
     - Covered by
   * - 1
     - With the drawn ota1, stage 1's output common mode sat 100 mV above vcm and the stage-2 thresholds moved with it.
     - serious
     - Mended in the CMFB layout and the load replica.
     - adc_drawn.toml (sine at tt, wake at ff_hot)
   * - 2
     - The calibration-mode margin is read in the integration phase only. After p2e falls and in the hold phase it is under 60 degrees at ff_hot.
     - serious
     - Open. The documents name all three states.
     - listed as open
