# Review findings in full

The design review keeps each finding as one short row with its state. This note keeps the failing case, the fix and the covering runs as each review wrote them, with the reviews' own remarks. The state of every finding is in the design review's table, and the figures below are those that each review worked with, not the present ones.

## Plan review

### DR1 (serious)

Failing case: int = 0.15 V with a fast hot pfet. The int-side input device of the follower has
almost no source-drain voltage left, so guard sits well above int and the first counts are large.

Fix: Follower error of ±1 mV over 0.15 to 0.56 V at every corner, bottom end judged hot. Input pair
wells on vnw, which raises the pair's gate-source voltage.

Covered by: Follower sweep of the stability bench at every corner (follower_error row). Crossing
runs.

### DR2 (serious)

Failing case: A fixed quench gate voltage sits at threshold, so the pulse width moves 13 to 37 times
between corners and the transfer is cut or pulses merge.

Fix: The bias block turns iref into vq through a diode that is the same unit as a quench finger.
Pulse width 2 to 5 ns, phase gaps 0.3 ns or more.

Covered by: Front-end bench at every corner (pulse_width and phase_gaps rows), dnl at ss_cold.
Crossing runs.

### DR3 (serious)

Failing case: The cap corners move a small Cp and a large Cint by different amounts, so the step
moves by about 8 % and the staircase top fails at ss_cold.

Fix: Cp, the coarse units and Cint are 1, 3 and 140 cells of one 2.1 um unit MIM cell.

Covered by: Count bench at every corner (fine_step, staircase_top). Cp and Cint printed by the
model.

### DR4 (serious)

Failing case: A VDD edge between the xfer rise and fall changes the charge that the transfer switch
leaves in int, with the same sign at every count.

Fix: Slow falling edges on hold and xfer, no dummy on int, and ripple edges at mid-pulse as well as
before the pulse.

Covered by: Ripple bench in four phases (supply_ripple). Zero-swing run with a VDD step during the
pulse.

### DR5 (serious)

Failing case: A VDD edge reaches guard through well capacitance or through a tail bias that does not
follow the edge.

Fix: Deep n-well and every well that couples to guard or int on the quiet vnw. vbp decoupled to vdd
inside the OTA.

Covered by: Ripple bench. Single 50 mV VDD step run printing guard - int at the next hold fall.

### DR6 (serious)

Failing case: At the top of the staircase the diffusions of the swing pair and of the outer reset
device would forward-bias the guarded well.

Fix: Swing pair in the substrate. Outer reset device in its own p-well at vrst.

Covered by: Droop bench from the top at ff_hot, printing guard - int and the leakage. DC check of
the guarded well's junctions.

### DR7 (serious)

Failing case: An avalanche 0.3 to 1 ns after a pulse ends lands in the falling sequence and can
split or cancel a step.

Fix: Two-avalanche sweep must give one or two whole steps within 0.1 LSB, else the shaper gets a
hold-off.

Covered by: Two-avalanche sweep at ss_cold and ff_hot.

### DR8 (serious)

Failing case: The coarse swing return draws about 4 fC from guard, and at 20 ns spacing several mV
remain at the next hold fall, so the coarse steps are short.

Fix: Pulse width 5 ns or less, guard settling budget per range, coarse bench at 20 ns.

Covered by: Coarse bench at every corner, printing guard - int at hold falls (coarse_ratio).

### DR9 (minor)

Failing case: The leakage budget for droop was 5 fA, a factor of 2000 too small.

Fix: Budget 5 pA.

Covered by: Leakage printed by the droop bench.

### DR10 (serious)

Failing case: With the input pair's well on a fixed node, the int-side device's gate-to-well
capacitance hangs on int and bends the staircase.

Fix: Capacitance on int that does not follow int budgeted at 50 fF, varying by 10 fF or less.

Covered by: Zero-swing runs of the model at five levels. INL of the count bench at every corner.

## Second reading

### S1 (serious)

Failing case: A row cleared while deselected has its follower channel at the column level. Selecting
it later pulls the column down and takes charge from int through the follower's gate. Simulated at
tt with the clear_unselected bench alone, the count shifts by 7.8 LSB against a row selected
throughout.

Fix: sel must be high when clear falls. The pixel's pin table states the rule. Deselecting while
counting is allowed.

Covered by: Select bench (select_shift row), and the clear_unselected bench, which breaks the rule
on purpose and prints the shift without a row.

### S2 (serious)

Failing case: A miscount is judged at the column, but the plan measured every staircase on int, so a
clipped or dead readout could pass.

Fix: Miscounts are counted from the column: each settled column step must lie between 0.5 and 1.5
mean int steps. Step, DNL, INL, droop and coarse ratio stay on int.

Covered by: The staircase measurement and its test with a column that clips after 500 counts.

## Review of the changes after the first cut

### R1 (serious)

Failing case: A larger tail with the measured 0.93 uA outside it puts the pixel at 4.0 to 4.2 uA
against the 4 uA row.

Fix: Tail, shaper and quench within 3.6 uA at tt. The tail built from unit fingers.

Covered by: Power bench (supply_current) after every OTA or shaper change.

### R2 (serious)

Failing case: A five-transistor follower cannot reach 44 dB, settle the coarse return in 5 ns and
keep Ci at 50 fF together.

Fix: One worked trade-off at ff_hot and ss_cold (below) before resizing.

Covered by: Trade-off sweep, stability bench, coarse bench, count INL.

### R3 (serious)

Failing case: The charge that the transfer switch leaves in int follows the gate levels of xfer and
hold at their falls, which cancel only when VDD is equal at both.

Fix: A local gate rail for hold and xfer, or another fix that makes the terms equal, after the zero-
swing run confirms the path.

Covered by: Zero-swing bench, ripple bench.

### R4 (serious)

Failing case: A level gate on the squared pulse makes runt pulses for avalanches 3.2 to 4.8 ns after
the first.

Fix: A request latch in the shaper, and a sequence that runs to its end.

Covered by: Pairs bench (partial_steps row) at every corner.

### R5 (minor)

Failing case: A 12 x 12 array with its own plate for the packet cells is 41.9 um wide.

Fix: 45 x 45 um, with the switches and the OTA under the array.

Covered by: Area of the drawn core.

### N1 (minor)

Failing case: The drawn core drops the guarded well's and the vrst well's junction estimates.

Fix: They stay as estimates in pixel.

Covered by: pixel.sp.

### N2 (minor)

Failing case: pktc floats in the fine range and its junction in the guarded well forward-biases as
guard climbs.

Fix: Own swing node for the coarse units, or a range-change rule with its settling time.

Covered by: Range bench, junctions bench.

## Review of the tail capacitor

One reviewer read the specification and the changed plan (2.5 uA tail from 0.5 uA units, 15/2 pair,
a MOS capacitor on the tail node, the range-change rule) and worked cases by hand and in small runs
of its own.

### T1 (serious)

Failing case: The capacitor slows the guard recovery after a coarse return at the hot corners: the
residual 20 ns after an isolated 4 fC kick is -2.9 mV against -0.7 mV at ff_hot, and the coarse
ratio at ff_hot falls by 0.04.

Fix: Put the tail fingers' n-well on vnw instead, or use the smallest capacitor that passes the
ripple row.

Covered by: Coarse bench at ff_hot, ripple bench.

### T2 (serious for the first frame)

Failing case: At power-up the capacitor charges from 0.24 V after vbp has slewed, so at the end of a
minimum 200 ns clear guard sits 0.63 V above int, and int climbs 5.5 LSB before guard settles 390 ns
later (sf, -20 C).

Fix: A power-up clear long enough for vbp and the tail to settle.

Covered by: Pin table rule.

### T3 (serious)

Failing case: The follower error is 7.7 to 8.4 mV at the corners and 18.3 mV at fs, 70 C, 1.7 V,
where the int-side device has 0.107 V across it.

Fix: More gain, which needs more than five transistors.

Covered by: Stability bench, crossings.

The reviewer found no fault in the capacitor's voltage dependence (432 to 497 fF, in inversion at
every corner), in the loop stability (phase margin 84 to 86 degrees), in the tail and column
headroom at int = 0.56 V (0.33 V at sf, -20 C, against 0.08 V needed) or in the 100 ns range rule (a
12 fC kick settles to 0.1 mV in 79 ns at the worst crossing).

## Last pass

We went once more over what changed with the model and the shaper's swing latch: the model's
equation against the transistor runs at the three corners, the swing waveforms of the coarse and
pairs benches at ss_cold on the drawn core, and the load that the model bench adds to a sign-off
run. No reviewer outside the work read these, since neither adds a block, a phase or a device role.

### S3 (serious)

Failing case: On the drawn core at ss_cold the swing reached vrefh only as xfer began to fall, so
pkt and pktc were 7 to 12 mV above int when the transfer switch opened. Coarse ratio 3.07, and 13
fine pairs 0.87 of a step short.

Fix: Swing latch pull-ups from l = 0.5 to 0.25 um, as long as the 0.3 ns phase gap needs at ff_hot
(note on the swing edge).

Covered by: Coarse bench, pairs bench (partial_steps), frontend bench (phase_gaps), and the fault
swing_pullups_long, caught by model_agreement.

### M1 (serious)

Failing case: The model took Cp from a lone unit cell and gave a step 5.5% below the transistors at
tt, because in the drawn cell the swing also reaches pkt through plate wiring and the floating
coarse node (11.6 fF in all).

Fix: Cp is the charge that a spare counter cell takes at pkt when its sw is driven, in both ranges
(note on the model step).

Covered by: model_agreement at every corner.

### M2 (serious)

Failing case: The switch charge was taken out of the zero-swing step with guard - int at the hold
fall, which is caught in the hold edge's kick, while the model adds the follower's DC error back.
Step 6.7% high at tt.

Fix: The switch charge is the zero-swing charge less the packet times the DC error.

Covered by: model_agreement.

### M3 (minor)

Failing case: The capacitance of int at 10 kHz is 221 fF above 140 unit cells on the drawn core,
against the 50 fF Ci budget. 160 fF of it is wiring that the extraction reports between the array's
top plate and its grounded bottom plates, and the packet cell carries a like share (0.8 fF of 10.1
fF), so the step hardly moves.

Fix: None in the circuit. The model takes the measured capacitance and still predicts the step
within 2.2% (M1).

Covered by: Model bench (ci parameters), core_fine_step.

### M4 (minor)

Failing case: The model's dead time is non-paralyzable, while a passive quench re-arms the SPAD
while the anode recovers, so a photon in that time can restart the recovery.

Fix: The high-rate runs put the transistors beside both responses.

Covered by: `make highrate`.

### M5 (minor)

Failing case: The model bench runs its decks beside the other corners, and under that load the
512-count bench at tt ran past its 20 minute time-out in a sign-off run of 2026-12-23 on a busy
machine.

Fix: The model's decks run two at a time and the count bench has a 40 minute time-out.

Covered by: The clean-clone CI run.

### M6 (minor)

Failing case: In the first clean-clone CI run of 2026-12-23 the 512-count bench at ss_cold wrote two
time points that differ below wrdata's six digits, and the staircase post rejected the file, so five
rows had no value at ss_cold.

Fix: Every bench that writes a waveform sets numdgt = 12 first, so time has 13 digits.

Covered by: The clean-clone CI run.

## Review of the drawn core and of its changes

The landed core was read as a designer reads it (R6 to R12), and one reviewer with only the
specification and the changed plan worked the changes through (R13 to R17). Long records are in the
notes named in each row. Figures marked CI come from the clean-clone sign-off run listed under
Results in the README.

### R6 (serious)

Failing case: The coarse bench compared coarse steps over 0.16 to 0.50 V with fine steps at the
bottom, where the fine step is largest, so it read the ratio about 4.4 % low.

Fix: Fine and coarse groups alternate up the staircase at 30 ns in four bands, the first count of
each group left out. The ratio is taken over the same levels, and the bottom-only ratio is printed
beside it.

Covered by: Coarse bench (coarse_ratio) at every corner. Tests of the measurement with known
staircases.

### R7 (serious)

Failing case: The drawn packet cells coupled 11.58 and 44.86 fF from the swing, a ratio of 3.87.

Fix: The coarse cells have their own bottom plate on swc, and the coarse top-plate joins and the swc
fill are drawn so that the two couplings are 1 to 4 (note on the coarse swing node).

Covered by: Levels bench (packet_ratio).

### R8 (serious)

Failing case: Coarse pairs gave partial steps (1.71 to 1.93 steps at 5 to 18 ns), and fine pairs
were judged only at the bottom of the staircase.

Fix: A coarse wait in the shaper (R14). The pairs bench runs fine pairs at the bottom and, from an
initial condition, at the top, and coarse pairs, with the rows coarse_partial_steps and
coarse_dead_time.

Covered by: Pairs bench at every corner.

### R9 (serious)

Failing case: In the fine range the floating pktc ended 0.35 to 0.40 V forward-biased in the guarded
well, and kicked guard by 51 to 65 mV at a range change.

Fix: swc is held at vrefl and pktc tied to guard while range is low.

Covered by: Junctions bench (pktc_offset_mv), droop bench (pktc_top_mv), range bench.

### R10 (serious)

Failing case: At fs, 70 C, 1.7 V the int-side input device has about 0.09 V across it at int = 0.15
V, the follower error is 21.9 mV and the 16-count step 0.835 mV.

Fix: fs_hot is a locked corner. The mirror is four 4/1 units a side, which lowers its gate voltage
by 45 mV at the same pole and raises the device's headroom from 87 to 126 mV (note on the fs
crossing).

Covered by: Every row at fs_hot. The stability bench prints the device's headroom.

### R11 (serious)

Failing case: The core's configuration of kind analog holds undrawn blocks in its benches, so its
rows count as schematic.

Fix: Benches that hold the drawn blocks alone, in later work.

Covered by: core_fine_step and core_ota_stability.

### R12 (serious)

Failing case: A five-transistor follower in this kit reaches about 32 dB of loop gain, and the model
INL of 1.5 LSB needs 44 dB.

Fix: None within the topology. The attempt records come with later work.

Covered by: Stability bench, count bench INL, model_inl.

### R13 (serious)

Failing case: The sequencer's current cannot buy a faster guard recovery inside the 4 uA row.

Fix: A coarse wait instead of a faster follower. The power bench runs both ranges and its figure is
the larger.

Covered by: Power bench (supply_current).

### R14 (serious)

Failing case: A wait on every coarse start must not lose counts at 20 ns in the fine range, and a
delay from a current into a capacitor grows at ss_cold.

Fix: The wait runs only in the coarse range. Its node is discharged by a long device on the quench
bias and sensed at about an nfet threshold, so it grows with vdd - Vth (25.2 ns at ss_cold to 28.3
ns at ff_hot). A deferred sequence is held on two quench units until its packet is across. The
coarse bench runs at 30 ns, and the model takes a dead time for each range (note on the coarse
wait).

Covered by: Pairs, coarse and dnl benches, model bench (model_dead_time in both ranges).

### R15 (serious)

Failing case: Tying pktc moves the packet ratio to about 4.11 and Cpp to about 3.7 fF.

Fix: Measured with the tie in place, and drawn to the target.

Covered by: Levels bench (packet_ratio, cpp_ff).

### R16 (serious)

Failing case: A wider mirror lowers the diode node but slows the recovery.

Fix: Four 4/1 units a side give the headroom at the same recovery (R10). On the old shaper and cell
they raised the step nonuniformity to 4.70 % over the fixed seeds, on the present circuits it reads
3.48 % (note on the 4/1 mirror).

Covered by: Stability bench, the follower trade-off script, step bench with 30 seeds.

### R17 (serious)

Failing case: CI time was quoted from one quiet run, and a fourth corner adds a third.

Fix: The README carries the CPU time of each bench at each corner from the CI run.

Covered by: The CI run.

### R18 (serious)

Failing case: The ripple bench's edges 2 ns before the pulse missed the worst lead. With the edge 10
ns before the pulse the shift was 1.08 LSB at ss_cold, because vbp did not follow the edge and the
tail current stepped (notes on the VDD step and on the early edge).

Fix: Two phases with the edge 10 ns ahead, and about 2 pF from vbp to vdd in the column's bias
block. The first clear after power-up then waits for vbp to settle, about 2 us by hand calculation,
so the power-up rule is 3 us.

Covered by: Ripple bench (supply_ripple) at every corner.

## Review of the coarse wait

The timer is a new device role in the shaper, so one reviewer read the specification and the changed
plan with the first netlist of the timer and worked cases through it in short runs of its own. That
netlist discharged the timer through a string of twelve quench units.

### W1 (serious)

Failing case: The string of twelve units carried 0.14 uA and its inner nodes kept charge from the
last count, so under steady counting the wait grew to 31 ns at tt and 36 ns at ff_hot, the coarse
bench at 30 ns lost counts, and the coarse ratio read 3.34 at tt and 3.06 at ff_hot.

Fix: One 0.42/8 device on the quench bias, which has no inner node. The wait is then the same in
every slot, 25.2 to 28.3 ns at the four corners (note on the coarse wait).

Covered by: Coarse bench and pairs bench at every corner.

### W2 (minor)

Failing case: The model counts a close coarse second avalanche at once, while the channel holds it
back for the wait and drops a third one inside it.

Fix: The model takes a coarse dead time from the coarse pairs of its characterisation and drops an
avalanche inside it. The hold-back is not modelled, and the datasheet says so.

Covered by: Model bench (model_dead_time in both ranges).

The reviewer found the deferred starts clean (every start held by the timer latched once), the fine
range unchanged at 20 ns, the shaper idle within 0.9 us of a 1 us supply ramp at ss_cold and ff_hot,
and the wait's mismatch about 2 % (0.6 ns) a pixel by hand calculation. It did not check a drawn
shaper, where wire on the timer node lengthens the wait (about 30 % a femtofarad), or a full column
of pixels on vq.

## Review of the changes after the coarse range

The design review of the plan gives R19 to R28 for its section "Changes after the coarse
range". For R19 to R23 one reviewer with the specification and the changed section worked cases
through it, with one 27 s front-end run at tt in the coarse range and two Poisson calculations of
its own. The figures are those of the landed channel before this change.

### R19 (serious)
Failing case: The wait follows VDD - Vth (25.2, 27.0, 27.5 and 28.3 ns at ss_cold, tt, fs_hot and
ff_hot), longest where the follower recovers fastest. At fs_hot every held coarse pair read 1.89
to 1.94 steps, 4 of 50 beyond 0.1. The coarse bench's 30 ns spacing kept the wait from growing.

Fix: Size the wait at fs_hot so that every held pair is within 0.05 of a step, space coarse counts
at least 5 ns above the longest wait, and state the coarse range's highest rate, 1/wait.

Covered by: The pairs bench at every corner (coarse_partial_steps, coarse_worst_lsb, coarse_wait_ns).

### R20 (serious)
Failing case: 3.97 uA at tt in the coarse range against 4 uA, before the shaper, quench and readout
add their wires.

Fix: 3.8 uA or less at tt in both ranges on the present estimates, with the power bench printing the
shaper's and the phase drivers' charge a count. The tail is not the lever.

Covered by: The power bench.

### R21 (serious)
Failing case: The model drops a coarse avalanche inside the coarse dead time, while the channel holds
it and counts it when the wait ends. At 30 Mcounts/s with a 27 ns wait the channel counts about
22.8 M/s and the model about 26.6 M/s.

Fix: The model holds one avalanche through the wait, a parameter from the pair sweep.

Covered by: The model bench and `make highrate` in the coarse range.

### R22 (minor)
Failing case: The levels bench solved Ci and q with Cp as one unit cell, while the drawn cell couples
10.9 fF from the swing.

Fix: The measured swing coupling in place of the unit cell.

Covered by: `make review` (levels).

### R23 (serious for users)
Failing case: The second step of a fine pair is 0.94 to 0.96 of an isolated one at 4.5 to 10 ns
and 0.98 at 20 ns (tt). Even spacing hides it.

Fix: No circuit change. The datasheet gives the second-step curve for both ranges at every corner
and the model's mean step at 1, 10 and 30 Mcounts/s.

Covered by: The pairs bench and `make highrate`.

### R24 (serious)
Failing case: A counter that holds one avalanche through a 35 ns wait counts 20.7 Mcounts/s at 30
Mcounts/s (T_dead 4.25 ns), against 26.6 from n/(1 + n T_dead).

Fix: The locked row keeps its formula on the fine train, and the coarse train is judged against
m = n / (n W + exp(-n (W - T_dead))) in a project row with the same 2 % limit.

Covered by: The model bench, with a test of each response on a train of known answer.

### R25 (serious)
Failing case: The shaper draws 1.215 uA fine and 1.394 uA coarse at tt, the timer about 0.18 uA of
it, and a longer sink stretches the wait and the current together. 22 of the shaper's 35 nodes
carry no wire estimate.

Fix: A wire estimate on every switching node, a timer budget of 0.1 uA at the longer wait from a
smaller sink current, and the pixel at 3.85 uA or less at tt in both ranges.

Covered by: The power bench with the timer's and the phase drivers' charge a count.

### R26 (serious)
Failing case: A coarse avalanche held when range falls runs in the fine range and adds one fine step,
and one held when clear falls counts into the new frame.

Fix: Clear high resets the request latch and the timer, and range changes only while clear is high.

Covered by: The range bench with an avalanche held at the clear fall (`clear_held_lsb`).

### R27 (serious)
Failing case: The swing gaps at ff_hot are 0.316 and 0.317 ns against 0.3 ns, set by pull-ups
charging about 8 fF of which 3 fF is the wire estimate.

Fix: Pull-ups set for 0.35 ns or more at ff_hot with half the wire estimate.

Covered by: The front-end bench, with the estimate halved once.

### R28 (serious)
Failing case: The held pairs' shortfall at fs_hot doubles from the bottom to the top of the coarse
sweep, and above a 40 ns wait the held count's own wait runs into the pairs bench's next 80 ns slot.

Fix: Size the wait at the top of the coarse sweep from a measured curve at fs_hot, space the coarse
bench at the longest wait plus 5 ns, and give coarse pair slots twice the wait plus 10 ns.

Covered by: The pairs bench at every corner.
