Design review
=============

The plan was reviewed before any circuit existed, then fixed, and each later change of the
architecture had a review of its own before the work. Every finding is one row below with the
run that covers it and its state today. The failing cases, fixes and reviewers' remarks in full
are in the note on the review findings, and the longer records in the notes named in each row.
A state without a named run comes from the clean-clone sign-off run under Results in the README.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 24 18 14

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - DR1
     - int = 0.15 V with a fast hot pfet leaves the int-side input device no headroom.
     - serious
     - Input pair wells on vnw, fs_hot locked, 4/1 mirror units.
     - stability bench, follower_error
     - Headroom met. The error itself stays out of reach (R12).
   * - DR2
     - A fixed quench gate voltage moves the pulse width 13 to 37 times between corners.
     - serious
     - vq from a diode of the quench finger's unit.
     - frontend bench (pulse_width, phase_gaps), crossings
     - Met: 2.62 to 3.67 ns.
   * - DR3
     - The cap corners move a small Cp and a large Cint apart.
     - serious
     - Cp, coarse units and Cint from one unit MIM cell.
     - count bench (fine_step, staircase_top)
     - Met.
   * - DR4
     - A VDD edge during the pulse changes the transfer switch's charge.
     - serious
     - Slow falls on hold and xfer, no dummy on int.
     - ripple bench, zero-swing run
     - Met: ripple 0.53 to 0.58 LSB.
   * - DR5
     - A VDD edge reaches guard through wells or the tail bias.
     - serious
     - Wells on the quiet vnw, tail node capacitor, vbp decoupled to the bias block's supply,
       which is the pixels' vdd.
     - ripple bench, vddstep run
     - Ripple met. The single-step residual (1.35 to 1.41 mV against 0.4 mV) stays open
       without a row (review runs note).
   * - DR6
     - Diffusions at the top of the staircase forward-bias the guarded well.
     - serious
     - Swing pair in the substrate, outer reset device in its own well.
     - droop bench, junctions run
     - Met: 8.5 mV at most.
   * - DR7
     - An avalanche in the falling sequence splits or cancels a step.
     - serious
     - Request latch in the shaper (R4).
     - pairs bench (partial_steps)
     - Met at the four corners.
   * - DR8
     - The coarse swing return leaves guard low at 20 ns spacing.
     - serious
     - Coarse wait (R14) and a fair coarse bench (R6).
     - coarse bench (coarse_ratio)
     - Met: 3.72 to 3.86.
   * - DR9
     - The droop leakage budget was 2000 times too small.
     - minor
     - Budget 5 pA.
     - droop bench
     - Met.
   * - DR10
     - A fixed input well puts the int-side gate capacitance on int.
     - serious
     - Ci budget of 50 fF.
     - levels run, count INL
     - Open against the budget while the levels bench takes Cp as one unit cell
       (int-capacitance note).

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 24 18 14

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - S1
     - A row cleared while deselected reads 7.8 LSB away.
     - serious
     - Pin rule: sel high when clear falls.
     - select bench (select_shift), clear_unselected bench
     - Met: 0.026 to 0.045 LSB.
   * - S2
     - A miscount judged on int misses a dead readout.
     - serious
     - Miscounts counted at the column.
     - staircase measurement and its clipped-column test
     - Done.

Changes after the first cut
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 24 18 14

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - R1
     - A larger tail puts the pixel at 4.0 to 4.2 uA.
     - serious
     - Tail from unit fingers, shaper and quench budgeted.
     - power bench (supply_current)
     - Met at tt: 3.97 uA.
   * - R2
     - A five-transistor follower cannot reach 44 dB, settle fast and keep Ci small together.
     - serious
     - One worked trade-off before resizing.
     - tradeoff run, stability bench
     - Trade-off recorded (follower trade-off note). Gain out of reach (R12).
   * - R3
     - The transfer charge follows VDD at the xfer and hold falls.
     - serious
     - Tail node capacitor after the zero-swing run found the path.
     - zero-swing run, ripple bench
     - Met (ripple path note).
   * - R4
     - A level gate on the squared pulse makes runt pulses.
     - serious
     - Request latch, sequence runs to its end.
     - pairs bench (partial_steps)
     - Met.
   * - R5
     - The array with its own packet plate is 41.9 um wide.
     - minor
     - Switches and OTA under the array.
     - core area
     - Met: 39.88 x 44.90 um.
   * - N1
     - The drawn core drops the well junction estimates.
     - minor
     - Estimates kept in the pixel and in the core benches.
     - pixel netlist, core benches
     - Done.
   * - N2
     - The floating pktc forward-biases in the fine range.
     - minor
     - Own swing node and a tie (R9).
     - junctions run, range bench
     - Met.

Tail capacitor
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 24 18 14

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - T1
     - The tail capacitor slows guard's recovery at the hot corners.
     - serious
     - Kept, since without it the ripple row fails at 2.0 LSB.
     - coarse bench, ripple bench
     - Accepted, cost in the coarse ratio (tail node note).
   * - T2
     - At power-up int climbs 5.5 LSB before guard settles.
     - serious for the first frame
     - First clear at least 3 us after VDD and iref.
     - pin rule, hand calculation
     - Rule stated. No start-up bench.
   * - T3
     - The follower error is 7.7 to 18.3 mV.
     - serious
     - More gain, which the topology does not give.
     - stability bench
     - Out of reach (R12).

Model and swing latch
---------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 24 18 14

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - S3
     - At ss_cold the swing finished only as xfer fell.
     - serious
     - Swing pull-ups at l = 0.25 um.
     - pairs, coarse, frontend benches, fault swing_pullups_long
     - Met, gap 0.316 ns at ff_hot.
   * - M1
     - Cp from a lone unit cell put the model 5.5 % low.
     - serious
     - Cp measured on a spare counter cell.
     - model bench (model_agreement)
     - Met.
   * - M2
     - The switch charge carried the hold edge's kick.
     - serious
     - Zero-swing charge less the packet times the DC error.
     - model bench (model_agreement)
     - Met.
   * - M3
     - int carries 221 fF above Cint on the drawn core.
     - minor
     - Measured and carried by the model.
     - model bench
     - Open against the Ci budget.
   * - M4
     - A passive quench is nearer the paralyzable response.
     - minor
     - The model carries both responses, and the high-rate runs compare both.
     - make highrate
     - The channel follows the paralyzable mode: 317 counts of 475 photons at 100 Mcounts/s,
       model 322 paralyzable and 346 non-paralyzable (`make highrate`, tt, 2026-12-23).
   * - M5
     - The count bench timed out under load.
     - minor
     - Decks two at a time, 40 minute time-out.
     - CI run
     - Done.
   * - M6
     - wrdata repeated a time point at six digits.
     - minor
     - numdgt = 12 in every wave-writing bench.
     - CI run
     - Done.

Drawn core and its changes
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 24 18 14

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - R6
     - The coarse bench compared different levels.
     - serious
     - Fine and coarse groups alternate up the staircase.
     - coarse bench (coarse_ratio)
     - Met: 3.72 to 3.86.
   * - R7
     - The drawn packet cells coupled 11.58 and 44.86 fF, ratio 3.87.
     - serious
     - Coarse cells on their own swing node, drawn 1 to 4.
     - levels run (packet_ratio)
     - Met: 3.9998.
   * - R8
     - Coarse pairs gave partial steps, and no row judged them.
     - serious
     - Coarse wait, coarse_partial_steps and coarse_dead_time rows.
     - pairs bench
     - Open at fs_hot (4 of 50 pairs), pending.
   * - R9
     - The floating pktc ended 0.35 to 0.40 V forward-biased.
     - serious
     - swc at vrefl and pktc tied to guard in the fine range.
     - junctions run, droop and range benches
     - Met: within 0.01 mV.
   * - R10
     - The int-side device leaves saturation at fs, 70 C, 1.7 V.
     - serious
     - fs_hot locked, 4/1 mirror units.
     - every row at fs_hot
     - Met for the step. Follower error out of reach (R12).
   * - R11
     - The core's configuration holds undrawn blocks, so its rows count as schematic.
     - serious
     - Core benches that hold counter_cell and ota alone, fed by bench sources.
     - core step and stability benches
     - Met at the four corners on the extracted blocks: 0.708 to 0.764 mV and 82.9 to
       84.8 deg (core benches note, core sign-off run).
   * - R12
     - A five-transistor follower in this kit reaches about 36.5 dB at most.
     - serious
     - None within the topology. Three recorded attempts for each row.
     - stability bench, model bench, attempt records
     - Out of reach for follower_error (best 2.1 to 2.7 mV). model_inl met on the schematic
       only by a depletion capacitance on int, which is not taken (attempt records, pending).
   * - A1
     - The model's agreement row compared the bottom of the staircase only.
     - minor
     - Three levels and both ranges, each a short transistor run.
     - model bench (model_agreement)
     - Met: worst run 0.94, 1.43, 0.65 and 2.02 % at tt, ss_cold, ff_hot and fs_hot, after
       the model took the coarse packet left on pkt (note on the model step at three levels).
   * - A2
     - The array has no dummy ring.
     - minor
     - None yet.
     - layout
     - Open.
   * - R13
     - The sequencer's current cannot buy a faster recovery.
     - serious
     - A coarse wait instead.
     - power bench
     - Met at tt: 3.97 uA.
   * - R14
     - A wait on every coarse start must not lose fine counts.
     - serious
     - Wait in the coarse range only, coarse bench at 30 ns.
     - pairs, coarse, dnl, model benches
     - Met but for the fs_hot pairs (R8).
   * - R15
     - Tying pktc moves the packet ratio and Cpp.
     - serious
     - Measured with the tie, drawn to the target.
     - levels run
     - Met: Cpp 2.57 to 2.74 fF.
   * - R16
     - A wider mirror slows the recovery.
     - serious
     - Four 4/1 units a side.
     - stability, pairs and step benches
     - Met: nonuniformity 3.48 %.
   * - R17
     - CI time was quoted from one quiet run.
     - serious
     - Each bench's time recorded at each corner.
     - CI run
     - The clean-clone CI run took 30 minutes on a quiet machine and 34 on a loaded one, with
       the model bench at 6 to 7.5 minutes a corner (README, run time).
   * - R18
     - The worst ripple lead was 10 ns, not 2 ns.
     - serious
     - Two more phases and vbp decoupling.
     - ripple bench
     - Met: 0.53 to 0.58 LSB.

Coarse wait
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 24 18 14

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - W1
     - A string of twelve units kept charge and stretched the wait.
     - serious
     - One 0.42/8 device on the quench bias.
     - coarse and pairs benches
     - Met.
   * - W2
     - The model drops a coarse avalanche that the channel holds.
     - minor
     - The model holds one avalanche through the wait (R21).
     - model bench, make highrate
     - Met (R21).

Changes after the coarse range
------------------------------

The design review of the plan gives R19 to R28 for its section "Changes after the coarse
range". The full findings are in the review-findings note.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 24 18 14

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - R19
     - The wait follows VDD - Vth, and held coarse pairs at fs_hot were 0.06 to 0.11 of a step
       short.
     - serious
     - Measured first: the shortfall was the deferred sequence ending early, not guard's
       recovery. Three done units, later swh, same sink (note on the coarse wait curve).
     - pairs bench, every corner
     - Met: no partial coarse pair, worst held pair 0.034 to 0.048 of a step, wait 28.3 to
       32.1 ns (clean-clone sign-off run, 2026-12-23).
   * - R20
     - 0.75 % of supply margin before the shaper is drawn.
     - serious
     - Request latch set slowed, timer chain reordered, charge per count printed.
     - power bench
     - Coarse range 3.88 uA at tt against the 3.85 uA target after three attempts, fine 3.74 uA
       (note on the supply margin). Row met.
   * - R21
     - The model loses a coarse avalanche that the channel holds.
     - serious
     - The model holds one avalanche through the wait W from the pair sweep.
     - model bench, make highrate
     - Met: model_hold 0.015 to 0.080 %; make highrate coarse trains 99 and 84 counts on the
       channel, 100 and 88 in the model.
   * - R22
     - The levels bench took Cp as one unit cell.
     - minor
     - The measured swing coupling of the cell at each level.
     - make review (levels)
     - Done: coupling 9.1 to 13.1 fF. Ci 216 to 231 fF and q -0.033 to -0.049 fC at four
       corners on the final shaper, both over their budgets (note on the integration
       capacitance).
   * - R23
     - The step depends on the time since the last count.
     - serious for users
     - Datasheet curve of the second step against spacing, both ranges, four corners, and the
       model's mean step at 1, 10 and 30 Mcounts/s.
     - pairs bench, make highrate
     - Done: datasheet curve from the clean-clone sign-off run's pairs bench and the model's
       mean step table.
   * - R24
     - A held coarse avalanche does not follow n/(1 + n T_dead).
     - serious
     - The locked row on the fine train; the coarse train against n/(nW + exp(-n(W - T)))
       in the project row model_hold.
     - model bench, model tests on known trains
     - Met: model_dead_time 0.013 to 0.057 % on the fine train, model_hold as R21.
   * - R25
     - 3.8 uA cannot hold while the wait grows.
     - serious
     - A wire estimate on every shaper node, a slower request set, a static timer chain.
     - power bench
     - Timer 13.0 to 17.2 fC a count (0.13 to 0.17 uA at 10 Mcounts/s) against 0.1 uA, every
       node carries an estimate; see R20.
   * - R26
     - A held coarse avalanche lands in the wrong range or frame.
     - serious
     - Clear empties the request latch and timer and stops sequences; range changes only while
       clear is high.
     - range bench (clear_held_lsb)
     - Met: clear_held 0.0003 to 0.0011 LSB, row clear_held with the fault
       clear_run_gate_open (2.03 LSB at tt) caught.
   * - R27
     - The swing gaps rest on a wire estimate.
     - serious
     - Pull-ups at l = 0.4 um.
     - front-end bench, one run with half the estimate
     - Met: 0.363 ns at ff_hot with half the estimate (note on the swing gap with half the
       wire).
   * - R28
     - The wait must be sized from a measured curve, and the pairs slot must hold two waits.
     - serious
     - Curve measured at fs_hot at the top of the sweep; benches from one longest wait of 40 ns
       (coarse spacing 45 ns, pair slots 90 ns).
     - pairs bench (coarse_wait_ns, coarse_worst_lsb)
     - Met: curve in the note on the coarse wait curve; longest wait 32.1 ns at ff_hot.

Pin rules
---------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 24 18 14

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - P1
     - vddc quiet while vdd ripples; vrefl 0.4 V at ss, 70 C; range changed outside clear; col
       read 300 ns after sel rises.
     - serious
     - README and datasheet pin rows.
     - select bench run to 4 us, 2026-12-24
     - Documented; col settles in 0.83 us.
