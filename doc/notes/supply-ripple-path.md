# Supply ripple enters through guard, not through the switch charge

## Failure
The ripple bench shifts the final count by 0.98 LSB at tt against the 1 LSB limit, so the row
is met only by 0.02 LSB, and by 1.97 LSB at ff_hot on the schematic of the first cut
(`signoff sim signoff/bogtally.toml ripple --corner tt`). At tt the four phases give 0.63 and
0.98 LSB with the edges 2 ns before the pulse and 0.67 and 0.28 LSB with the edges at mid-pulse.
The plan put the mid-pulse shift down to the transfer switch: one charge term set by the level
of `xfer` at its fall and one set by the level of `hold` at its fall, which cancel only when vdd
is the same at both.

## Finding the path
The zero-swing bench (`signoff sim signoff/bogtally.toml zeroswing --corner X`) sets vrefh to
vrefl, so a count moves only the charge that the switches and guard leave in int. It places one
50 mV vdd edge (1 ns) at five times around the third count, runs each with and without that
count, and prints the change of the count's charge. The run without the count removes the
edge's own coupling into int (0.06 to 0.08 fC, the same in every phase). The charge is the step
on int times the capacitance of int, which the bench measures in an ac run at 1 MHz with clear
low (1.50 pF at tt, 1.24 pF at ff_hot). This is more than the 140 cells because the follower's
input gate and the readout hang on int too.

With the first-cut shaper:

| edge | tt | ff_hot |
|---|---|---|
| 5 ns before the pulse | +0.0299 fC | +0.0235 fC |
| between hold fall and xfer rise | +0.0032 fC | +0.0011 fC |
| mid-pulse | +0.0029 fC | +0.0006 fC |
| between xfer fall and hold rise | -0.0002 fC | -0.0001 fC |
| after the sequence | -0.0002 fC | 0.0000 fC |

The transfer switch path (the three edges inside the pulse) is within the plan's budget of
0.006 fC per 50 mV edge at both corners. The edge before the pulse is five times the budget.
That edge moves guard by 6.1 mV at tt and 6.5 mV at ff_hot at the next hold fall (printed as
guard_before_mv), against a budget of 0.4 mV, and pkt samples guard there. In the ripple bench
every edge lands either 2 ns before a pulse or 23 ns before the next one, so most of the
measured shift comes from the follower's response to vdd and not from the switches.

## Fix in the shaper
The high level of `xfer` and the gates of both slow-fall limiters now come from a local rail,
vg. A series pair of pfets cuts vg from vdd when the run latch rises, at the same instant as the
hold pull-up turns off, and rejoins it only after the xfer fall has been sensed (xfer_d low), so
both switches turn off from the vdd level sampled at the hold fall. A 1.5/3 nfet holds vg while
xfer charges from it. The rerun after the change is in the results table of the shaper
description.

## State
Open for the row. The remaining shift is the guard error after a vdd edge. It lies in the
follower and its bias (the tail current moves with vbp, and the mirror pole lets guard swing
before the loop recovers), which is outside the shaper. The zero-swing bench prints
dq_before_fc and guard_before_mv for that work.
