Design review
=============

The plan was reviewed before any circuit existed, by hand calculation from the kit's model
files, and then fixed. A second reading of the fixed plan found two more cases, which we
simulated once the channel was built. The changes after the first cut were reviewed once more
before any work (R1 to R5), and the one new device role of the follower work, the capacitor on
the OTA's tail node, had a review of its own (T1 to T3). A last pass went over the model and
the swing latch (S3, M1 to M6). The drawn core and its changes were reviewed (R6 to R18), and
the coarse wait in the shaper had a review of its own (W1, W2). Each finding is kept below with
the run that covers it. Figures without a named run come from the sign-off run listed under
Results in the README. The follower trade-off, the crossings and the runs outside sign-off have
notes of their own.

Findings of the plan review
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 9 25 20 12

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - DR1
     - int = 0.15 V with a fast hot pfet. The int-side input device of the follower has
       almost no source-drain voltage left, so guard sits well above int and the first counts
       are large.
     - serious
     - Follower error of ±1 mV over 0.15 to 0.56 V at every corner, bottom end judged hot.
       Input pair wells on vnw, which raises the pair's gate-source voltage.
     - Follower sweep of the stability bench at every corner (follower_error row).
       Crossing runs.
     - Open. Follower error 8.1 to 8.5 mV at the corners (pending). At the fs crossing, 70 C
       and 1.7 V, the int-side device is at the edge of saturation, the error is 21.9 mV and
       the fine step 0.838 mV (crossings, pending).
   * - DR2
     - A fixed quench gate voltage sits at threshold, so the pulse width moves 13 to 37 times
       between corners and the transfer is cut or pulses merge.
     - serious
     - The bias block turns iref into vq through a diode that is the same unit as a quench
       finger. Pulse width 2 to 5 ns, phase gaps 0.3 ns or more.
     - Front-end bench at every corner (pulse_width and phase_gaps rows), dnl at ss_cold.
       Crossing runs.
     - Met at the three corners and the five crossings (crossings): 2.64 to 3.83 ns, gaps
       0.49 ns or more.
   * - DR3
     - The cap corners move a small Cp and a large Cint by different amounts, so the step moves
       by about 8 % and the staircase top fails at ss_cold.
     - serious
     - Cp, the coarse units and Cint are 1, 3 and 140 cells of one 2.1 um unit MIM cell.
     - Count bench at every corner (fine_step, staircase_top). Cp and Cint printed by the
       model.
     - Met at the three corners. Cp and Cint printed by the levels bench (review runs).
   * - DR4
     - A VDD edge between the xfer rise and fall changes the charge that the transfer switch
       leaves in int, with the same sign at every count.
     - serious
     - Slow falling edges on hold and xfer, no dummy on int, and ripple edges at mid-pulse as
       well as before the pulse.
     - Ripple bench in four phases (supply_ripple). Zero-swing run with a VDD step during the
       pulse.
     - Ripple met at the three corners. Zero-swing run: the in-pulse terms are 0.001 to
       0.006 fC per 50 mV edge, the plan's account holds but is not the main path (note on the
       ripple path).
   * - DR5
     - A VDD edge reaches guard through well capacitance or through a tail bias that does not
       follow the edge.
     - serious
     - Deep n-well and every well that couples to guard or int on the quiet vnw. vbp
       decoupled to vdd inside the OTA.
     - Ripple bench. Single 50 mV VDD step run printing guard - int at the next hold fall.
     - Ripple met. The tail node was the path, fixed by a capacitor on it (T1 to T3). The
       single-step run still leaves 1.35 to 1.41 mV at the next hold fall against 0.4 mV
       (review runs), open.
   * - DR6
     - At the top of the staircase the diffusions of the swing pair and of the outer reset
       device would forward-bias the guarded well.
     - serious
     - Swing pair in the substrate. Outer reset device in its own p-well at vrst.
     - Droop bench from the top at ff_hot, printing guard - int and the leakage. DC check of
       the guarded well's junctions.
     - Droop met. DC check run: the switch-held nodes stay within 8.5 mV. The floating pktc
       is forward-biased by 0.35 to 0.39 V after a fine staircase (review runs), open.
   * - DR7
     - An avalanche 0.3 to 1 ns after a pulse ends lands in the falling sequence and can split
       or cancel a step.
     - serious
     - Two-avalanche sweep must give one or two whole steps within 0.1 LSB, else the shaper
       gets a hold-off.
     - Two-avalanche sweep at ss_cold and ff_hot.
     - Request latch built (R4). The pairs bench gives partial_steps 0 at tt and ff_hot and
       13 at ss_cold on the drawn core (pending).
   * - DR8
     - The coarse swing return draws about 4 fC from guard, and at 20 ns spacing several mV
       remain at the next hold fall, so the coarse steps are short.
     - serious
     - Pulse width 5 ns or less, guard settling budget per range, coarse bench at 20 ns.
     - Coarse bench at every corner, printing guard - int at hold falls (coarse_ratio).
     - Open (pending). Coarse ratio on the drawn core 3.53, 3.07 and 3.60 at tt, ss_cold and
       ff_hot.
   * - DR9
     - The leakage budget for droop was 5 fA, a factor of 2000 too small.
     - minor
     - Budget 5 pA.
     - Leakage printed by the droop bench.
     - Met.
   * - DR10
     - With the input pair's well on a fixed node, the int-side device's gate-to-well
       capacitance hangs on int and bends the staircase.
     - serious
     - Capacitance on int that does not follow int budgeted at 50 fF, varying by 10 fF or
       less.
     - Zero-swing runs of the model at five levels. INL of the count bench at every corner.
     - Ci 11 to 23 fF and its change 2 to 7 fF on the drawn core (review runs). INL stretch
       still unmet (4.9 to 6.3 LSB).

Findings of the second reading
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 9 25 20 12

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - S1
     - A row cleared while deselected has its follower channel at the column level. Selecting
       it later pulls the column down and takes charge from int through the follower's gate.
       Simulated at tt with the clear_unselected bench alone, the count shifts by 7.8 LSB against
       a row selected throughout.
     - serious
     - sel must be high when clear falls. The pixel's pin table states the rule. Deselecting
       while counting is allowed.
     - Select bench (select_shift row), and the clear_unselected bench, which breaks the rule
       on purpose and prints the shift without a row.
     - Fixed, met.
   * - S2
     - A miscount is judged at the column, but the plan measured every staircase on int, so a
       clipped or dead readout could pass.
     - serious
     - Miscounts are counted from the column: each settled column step must lie between 0.5
       and 1.5 mean int steps. Step, DNL, INL, droop and coarse ratio stay on int.
     - The staircase measurement and its test with a column that clips after 500 counts.
     - Fixed.

Findings of the review of the changes after the first cut
----------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 9 25 20 12

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - R1
     - A larger tail with the measured 0.93 uA outside it puts the pixel at 4.0 to 4.2 uA
       against the 4 uA row.
     - serious
     - Tail, shaper and quench within 3.6 uA at tt. The tail built from unit fingers.
     - Power bench (supply_current) after every OTA or shaper change.
     - Row met, budget missed. The request latch raised the shaper to 1.38 uA (note on the
       shaper current), so the pixel draws 3.95 uA at tt with the 2.5 uA tail, and 4.18 uA
       at ff_hot, where no row applies.
   * - R2
     - A five-transistor follower cannot reach 44 dB, settle the coarse return in 5 ns and
       keep Ci at 50 fF together.
     - serious
     - One worked trade-off at ff_hot and ss_cold (below) before resizing.
     - Trade-off sweep, stability bench, coarse bench, count INL.
     - Trade-off recorded. 30 to 32 dB at best, so follower_error and the model INL stay
       out of reach (model INL 4.6 to 5.3 LSB). Coarse ratio short at tt and ss_cold after the
       swing fix (S3), pending.
   * - R3
     - The charge that the transfer switch leaves in int follows the gate levels of xfer and
       hold at their falls, which cancel only when VDD is equal at both.
     - serious
     - A local gate rail for hold and xfer, or another fix that makes the terms equal, after
       the zero-swing run confirms the path.
     - Zero-swing bench, ripple bench.
     - The zero-swing run shows the in-pulse terms at 0.001 to 0.006 fC per 50 mV, and the
       gate rail made the ripple worse, so it was removed. The path was the OTA tail node
       (T1). Ripple met at the three corners.
   * - R4
     - A level gate on the squared pulse makes runt pulses for avalanches 3.2 to 4.8 ns
       after the first.
     - serious
     - A request latch in the shaper, and a sequence that runs to its end.
     - Pairs bench (partial_steps row) at every corner.
     - Latch built. On the drawn core partial_steps was 13 at ss_cold until the swing fix
       (S3), and is now 0 at the three corners, with a dead time of 3.75 to 5.5 ns. Coarse
       pairs come out up to half a coarse step short, printed for the model.
   * - R5
     - A 12 x 12 array with its own plate for the packet cells is 41.9 um wide.
     - minor
     - 45 x 45 um, with the switches and the OTA under the array.
     - Area of the drawn core.
     - Met, see the README.
   * - N1
     - The drawn core drops the guarded well's and the vrst well's junction estimates.
     - minor
     - They stay as estimates in pixel.
     - pixel.sp.
     - Done.
   * - N2
     - pktc floats in the fine range and its junction in the guarded well forward-biases as
       guard climbs.
     - minor
     - Own swing node for the coarse units, or a range-change rule with its settling time.
     - Range bench, junctions bench.
     - Rule stated: range changes at least 100 ns before the next avalanche (guard settles to
       0.1 mV in 55 to 60 ns). The forward bias itself, 0.35 to 0.40 V, is open.

Findings of the review of the tail capacitor
--------------------------------------------

One reviewer read the specification and the changed plan (2.5 uA tail from 0.5 uA units, 15/2
pair, a MOS capacitor on the tail node, the range-change rule) and worked cases by hand and in
small runs of its own.

.. list-table::
   :header-rows: 1
   :widths: 6 28 9 25 20 12

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - T1
     - The capacitor slows the guard recovery after a coarse return at the hot corners: the
       residual 20 ns after an isolated 4 fC kick is -2.9 mV against -0.7 mV at ff_hot, and
       the coarse ratio at ff_hot falls by 0.04.
     - serious
     - Put the tail fingers' n-well on vnw instead, or use the smallest capacitor that passes
       the ripple row.
     - Coarse bench at ff_hot, ripple bench.
     - The n-well on vnw was run and is worse (7.8 mV on guard 10 ns after a VDD step, from
       the body effect on the tail current, note on the tail node). Without the capacitor the
       ripple row fails at 2.0 LSB, so it stays, and its cost is recorded in the coarse ratio.
   * - T2
     - At power-up the capacitor charges from 0.24 V after vbp has slewed, so at the end of a
       minimum 200 ns clear guard sits 0.63 V above int, and int climbs 5.5 LSB before guard
       settles 390 ns later (sf, -20 C).
     - serious for the first frame
     - A power-up clear long enough for vbp and the tail to settle.
     - Pin table rule.
     - Rule stated in the README: the first clear after power-up lasts at least 1 us after
       VDD and iref are good. No start-up bench yet.
   * - T3
     - The follower error is 7.7 to 8.4 mV at the corners and 18.3 mV at fs, 70 C, 1.7 V,
       where the int-side device has 0.107 V across it.
     - serious
     - More gain, which needs more than five transistors.
     - Stability bench, crossings.
     - Open, pending (follower_error).

The reviewer found no fault in the capacitor's voltage dependence (432 to 497 fF, in inversion
at every corner), in the loop stability (phase margin 84 to 86 degrees), in the tail and column
headroom at int = 0.56 V (0.33 V at sf, -20 C, against 0.08 V needed) or in the 100 ns range
rule (a 12 fC kick settles to 0.1 mV in 79 ns at the worst crossing).

Findings of the last pass
-------------------------

We went once more over what changed with the model and the shaper's swing latch: the model's
equation against the transistor runs at the three corners, the swing waveforms of the coarse
and pairs benches at ss_cold on the drawn core, and the load that the model bench adds to a
sign-off run. No reviewer outside the work read these, since neither adds a block, a phase or
a device role.

.. list-table::
   :header-rows: 1
   :widths: 6 28 9 25 20 12

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - S3
     - On the drawn core at ss_cold the swing reached vrefh only as xfer began to fall, so
       pkt and pktc were 7 to 12 mV above int when the transfer switch opened. Coarse ratio
       3.07, and 13 fine pairs 0.87 of a step short.
     - serious
     - Swing latch pull-ups from l = 0.5 to 0.25 um, as long as the 0.3 ns phase gap needs at
       ff_hot (note on the swing edge).
     - Coarse bench, pairs bench (partial_steps), frontend bench (phase_gaps), and the fault
       swing_pullups_long, caught by model_agreement.
     - partial_steps 0 at the three corners, smallest gap 0.335 ns at ff_hot. Coarse ratio
       3.58, 3.47 and 3.61, pending.
   * - M1
     - The model took Cp from a lone unit cell and gave a step 5.5% below the transistors at
       tt, because in the drawn cell the swing also reaches pkt through plate wiring and the
       floating coarse node (11.6 fF in all).
     - serious
     - Cp is the charge that a spare counter cell takes at pkt when its sw is driven, in
       both ranges (note on the model step).
     - model_agreement at every corner.
     - Met: 0.8, 0.7 and 2.2% at tt, ss_cold and ff_hot.
   * - M2
     - The switch charge was taken out of the zero-swing step with guard - int at the hold
       fall, which is caught in the hold edge's kick, while the model adds the follower's DC
       error back. Step 6.7% high at tt.
     - serious
     - The switch charge is the zero-swing charge less the packet times the DC error.
     - model_agreement.
     - Met, as M1.
   * - M3
     - The capacitance of int at 10 kHz is 221 fF above 140 unit cells on the drawn core,
       against the 50 fF Ci budget. 160 fF of it is wiring that the extraction reports between
       the array's top plate and its grounded bottom plates, and the packet cell carries a
       like share (0.8 fF of 10.1 fF), so the step hardly moves.
     - minor
     - None in the circuit. The model takes the measured capacitance and still predicts the
       step within 2.2% (M1).
     - Model bench (ci parameters), core_fine_step.
     - Open against the budget. Whether the extraction counts the plate overlap twice has
       not been checked.
   * - M4
     - The model's dead time is non-paralyzable, while a passive quench re-arms the SPAD
       while the anode recovers, so a photon in that time can restart the recovery.
     - minor
     - The high-rate runs put the transistors beside both responses.
     - `make highrate`.
     - The channel follows the paralyzable response: 318 counts for 475 photons at 95
       Mcounts/s, against 321 paralyzable and 346 non-paralyzable on the same train with
       T_dead = 4.5 ns (`make highrate`, 2026-12-23). At 30 Mcounts/s the two differ by 2
       counts. The model keeps the non-paralyzable response of its specification as its
       default and carries the paralyzable one as a mode (`+response=paralyzable`), and
       `make highrate` and the datasheet put both modes beside the channel.
   * - M5
     - The model bench runs its decks beside the other corners, and under that load the
       512-count bench at tt ran past its 20 minute time-out in a sign-off run of
       2026-12-23 on a busy machine.
     - minor
     - The model's decks run two at a time and the count bench has a 40 minute time-out.
     - The clean-clone CI run.
     - The clean-clone CI run of 2026-12-23 ran the whole spec in 1834 s with no time-out,
       and the CI script in 40 minutes, against the 30 minutes it aims at.
   * - M6
     - In the first clean-clone CI run of 2026-12-23 the 512-count bench at ss_cold wrote two
       time points that differ below wrdata's six digits, and the staircase post rejected the
       file, so five rows had no value at ss_cold.
     - minor
     - Every bench that writes a waveform sets numdgt = 12 first, so time has 13 digits.
     - The clean-clone CI run.
     - Done: the next CI run measured every row.

Findings of the review of the drawn core and of its changes
-----------------------------------------------------------

The landed core was read as a designer reads it (R6 to R12), and one reviewer with only the
specification and the changed plan worked the changes through (R13 to R17). Long records are in
the notes named in each row. Figures marked CI come from the clean-clone sign-off run listed
under Results in the README.

.. list-table::
   :header-rows: 1
   :widths: 6 28 9 25 20 12

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - R6
     - The coarse bench compared coarse steps over 0.16 to 0.50 V with fine steps at the
       bottom, where the fine step is largest, so it read the ratio about 4.4 % low.
     - serious
     - Fine and coarse groups alternate up the staircase at 30 ns in four bands, the first
       count of each group left out. The ratio is taken over the same levels, and the
       bottom-only ratio is printed beside it.
     - Coarse bench (coarse_ratio) at every corner. Tests of the measurement with known
       staircases.
     - Met: coarse ratio 3.85, 3.77, 3.86, 3.72 at tt, ss_cold, ff_hot and fs_hot, against a bottom-only ratio of 3.71 at tt (CI).
   * - R7
     - The drawn packet cells coupled 11.58 and 44.86 fF from the swing, a ratio of 3.87.
     - serious
     - The coarse cells have their own bottom plate on swc, and the coarse top-plate joins and
       the swc fill are drawn so that the two couplings are 1 to 4 (note on the coarse swing
       node).
     - Levels bench (packet_ratio).
     - Met: packet ratio 3.9998 at tt, ss_cold and fs_hot on the extracted cell (levels bench,
       2026-12-23).
   * - R8
     - Coarse pairs gave partial steps (1.71 to 1.93 steps at 5 to 18 ns), and fine pairs were
       judged only at the bottom of the staircase.
     - serious
     - A coarse wait in the shaper (R14). The pairs bench runs fine pairs at the bottom and,
       from an initial condition, at the top, and coarse pairs, with the rows
       coarse_partial_steps and coarse_dead_time.
     - Pairs bench at every corner.
     - Fine pairs whole at the four corners, at the bottom and the top. Coarse pairs whole at tt, ss_cold and ff_hot, and 4 partial at fs_hot, pending (CI).
   * - R9
     - In the fine range the floating pktc ended 0.35 to 0.40 V forward-biased in the guarded
       well, and kicked guard by 51 to 65 mV at a range change.
     - serious
     - swc is held at vrefl and pktc tied to guard while range is low.
     - Junctions bench (pktc_offset_mv), droop bench (pktc_top_mv), range bench.
     - Met: pktc within 0.01 mV of guard over the staircase, range kick 3.9 to 5.5 mV settling
       in 18 to 22 ns (junctions and range benches at tt, ss_cold and fs_hot, 2026-12-23).
   * - R10
     - At fs, 70 C, 1.7 V the int-side input device has about 0.09 V across it at
       int = 0.15 V, the follower error is 21.9 mV and the 16-count step 0.835 mV.
     - serious
     - fs_hot is a locked corner. The mirror is four 4/1 units a side, which lowers its gate
       voltage by 45 mV at the same pole and raises the device's headroom from 87 to 126 mV
       (note on the fs crossing).
     - Every row at fs_hot. The stability bench prints the device's headroom.
     - Fine step over 512 counts 0.697 mV, 16-count step of the core 0.763 mV, model agreement 4.97 % at fs_hot (CI). Follower error 14.1 mV there, pending with the other corners.
   * - R11
     - The core's configuration of kind analog holds undrawn blocks in its benches, so its rows
       count as schematic.
     - serious
     - Benches that hold the drawn blocks alone, in later work.
     - core_fine_step and core_ota_stability.
     - Open, both rows pending.
   * - R12
     - A five-transistor follower in this kit reaches about 32 dB of loop gain, and the model
       INL of 1.5 LSB needs 44 dB.
     - serious
     - None within the topology. The attempt records come with later work.
     - Stability bench, count bench INL, model_inl.
     - Open, follower_error and model_inl pending.
   * - R13
     - The sequencer's current cannot buy a faster guard recovery inside the 4 uA row.
     - serious
     - A coarse wait instead of a faster follower. The power bench runs both ranges and its
       figure is the larger.
     - Power bench (supply_current).
     - supply_current met at tt in both ranges: 3.79 uA fine, 3.97 uA coarse (CI). The plan's 3.9 uA budget is missed in the coarse range by 0.07 uA (note on the coarse wait).
   * - R14
     - A wait on every coarse start must not lose counts at 20 ns in the fine range, and a
       delay from a current into a capacitor grows at ss_cold.
     - serious
     - The wait runs only in the coarse range. Its node is discharged by a long device on the
       quench bias and sensed at about an nfet threshold, so it grows with vdd - Vth (25.2 ns
       at ss_cold to 28.3 ns at ff_hot). A deferred sequence is held on two quench units until
       its packet is across. The coarse bench runs at 30 ns, and the model takes a dead time
       for each range (note on the coarse wait).
     - Pairs, coarse and dnl benches, model bench (model_dead_time in both ranges).
     - Coarse ratio 3.72 to 3.86 at 30 ns, DNL at 20 ns at most 0.040 LSB, fine pairs whole, model dead-time error at most 0.024 % (CI). The coarse pairs at fs_hot are open (R8).
   * - R15
     - Tying pktc moves the packet ratio to about 4.11 and Cpp to about 3.7 fF.
     - serious
     - Measured with the tie in place, and drawn to the target.
     - Levels bench (packet_ratio, cpp_ff).
     - Met: packet ratio 3.9998, Cpp 2.57 to 2.74 fF (levels bench, 2026-12-23).
   * - R16
     - A wider mirror lowers the diode node but slows the recovery.
     - serious
     - Four 4/1 units a side give the headroom at the same recovery (R10). On the old shaper and
       cell they raised the step nonuniformity to 4.70 % over the fixed seeds, on the present
       circuits it reads 3.48 % (note on the 4/1 mirror).
     - Stability bench, the follower trade-off script, step bench with 30 seeds.
     - Met: step nonuniformity 3.48 % over the 30 seeds (CI).
   * - R17
     - CI time was quoted from one quiet run, and a fourth corner adds a third.
     - serious
     - The README carries the CPU time of each bench at each corner from the CI run.
     - The CI run.
     - The clean-clone CI run took 27 minutes (README, section on run time).
   * - R18
     - The ripple bench's edges 2 ns before the pulse missed the worst lead. With the edge 10 ns
       before the pulse the shift was 1.08 LSB at ss_cold, because vbp did not follow the edge
       and the tail current stepped (notes on the VDD step and on the early edge).
     - serious
     - Two phases with the edge 10 ns ahead, and about 2 pF from vbp to vdd in the column's
       bias block. The first clear after power-up then waits for vbp to settle, about 2 us
       by hand calculation, so the power-up rule is 3 us.
     - Ripple bench (supply_ripple) at every corner.
     - Met: 0.57, 0.55, 0.58, 0.53 LSB at tt, ss_cold, ff_hot and fs_hot (CI).

Also noted: the model's agreement row compared the bottom of the staircase only. It now takes
the worst of 16-count runs from 0.15, 0.35 and 0.50 V in both ranges, and misses at ss_cold and
fs_hot in the coarse run from 0.50 V (8.08 and 6.65 %, model bench, 2026-12-23), open in the note
on the model step at three levels. The array has no dummy ring, for later work.

Findings of the review of the coarse wait
-----------------------------------------

The timer is a new device role in the shaper, so one reviewer read the specification and the
changed plan with the first netlist of the timer and worked cases through it in short runs of its
own. That netlist discharged the timer through a string of twelve quench units.

.. list-table::
   :header-rows: 1
   :widths: 6 28 9 25 20 12

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - W1
     - The string of twelve units carried 0.14 uA and its inner nodes kept charge from the last
       count, so under steady counting the wait grew to 31 ns at tt and 36 ns at ff_hot, the
       coarse bench at 30 ns lost counts, and the coarse ratio read 3.34 at tt and 3.06 at
       ff_hot.
     - serious
     - One 0.42/8 device on the quench bias, which has no inner node. The wait is then the same
       in every slot, 25.2 to 28.3 ns at the four corners (note on the coarse wait).
     - Coarse bench and pairs bench at every corner.
     - Met: the coarse ratio at 30 ns is 3.72 to 3.86 at the four corners (CI), against
       3.06 to 3.34 with the string, where counts were lost.
   * - W2
     - The model counts a close coarse second avalanche at once, while the channel holds it
       back for the wait and drops a third one inside it.
     - minor
     - The model takes a coarse dead time from the coarse pairs of its characterisation and
       drops an avalanche inside it. The hold-back is not modelled, and the datasheet says so.
     - Model bench (model_dead_time in both ranges).
     - Open for the hold-back: the model's coarse count rate is high above about
       25 Mcounts/s.

The reviewer found the deferred starts clean (every start held by the timer latched once), the
fine range unchanged at 20 ns, the shaper idle within 0.9 us of a 1 us supply ramp at ss_cold
and ff_hot, and the wait's mismatch about 2 % (0.6 ns) a pixel by hand calculation. It did not
check a drawn shaper, where wire on the timer node lengthens the wait (about 30 % a femtofarad),
or a full column of pixels on vq.
