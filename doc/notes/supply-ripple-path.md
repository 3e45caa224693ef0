# Supply ripple enters through guard, not through the switch charge

## Failure
The ripple bench shifts the final count by up to 0.98 LSB at tt with the first-cut shaper
(`signoff sim signoff/bogtally.toml ripple --corner tt`), and by 1.97 LSB at ff_hot in the
first sign-off run. The plan put the mid-pulse shift down to the transfer switch: one charge
term set by the level of `xfer` at its fall and one set by the level of `hold` at its fall,
which cancel only when vdd is the same at both.

## Finding the path
The zero-swing bench (`signoff sim signoff/bogtally.toml zeroswing --corner X`) sets vrefh to
vrefl, so a count moves only the charge that the switches and guard leave in int. It places one
50 mV vdd edge (1 ns) at five times around the count at 400 ns, runs each with and without that
count, and prints the change of the count's charge. The run without the count removes the
edge's own coupling into int (0.06 to 0.08 fC, the same in every phase). A fourth count, 105 ns
after the edge, gives the static change of a count at the higher vdd. The charge is the step on
int times the capacitance of int, which the bench measures in an ac run with clear low and int
held at 0.15 V (1.50 pF at tt, 1.24 pF at ff_hot and 1.80 pF at ss_cold, the same at 10 kHz and
1 MHz). The ss_cold figure looks high against the fine step of that corner and is not yet
reconciled. This is more than the 140 cells
because the follower's input gate and the readout hang on int too. The resolution is about
0.0002 fC.

Change of the count's charge for a rising 50 mV edge, first-cut shaper and final shaper (request
latch, no gate rail):

| edge | tt, first cut | tt, final | ff_hot, first cut | ff_hot, final |
|---|---|---|---|---|
| 5 ns before the pulse | +0.0299 fC | +0.0319 fC | +0.0235 fC | +0.0248 fC |
| between hold fall and xfer rise | +0.0032 fC | +0.0040 fC | +0.0011 fC | +0.0014 fC |
| mid-pulse | +0.0029 fC | +0.0037 fC | +0.0006 fC | +0.0011 fC |
| between xfer fall and hold rise | -0.0002 fC | 0.0000 fC | -0.0001 fC | -0.0001 fC |
| after the sequence | -0.0002 fC | 0.0000 fC | 0.0000 fC | 0.0000 fC |
| count 105 ns after the edge | | -0.0358 fC | | -0.0473 fC |

The three edges inside the pulse, which are the transfer switch path of the plan, stay within
its budget of 0.006 fC per 50 mV edge. Two other terms are four to eight times that budget:

- An edge before the pulse moves guard by 6.2 mV at tt and 6.6 mV at ff_hot at the next hold
  fall (guard_before_mv), against a budget of 0.4 mV, and pkt samples guard there. This is the
  follower's response to vdd.
- A count at a vdd 50 mV higher, long after the edge, leaves 0.036 fC less at tt and 0.047 fC
  less at ff_hot. The follower offset moves by only -0.48 and -0.46 mV there
  (guard_static_mv), which accounts for about 0.006 fC, so most of this static term is the
  switches' own charge. It most likely follows the gate levels and the falling edge rates that
  vdd sets, which were not separated. The plan budgeted only a change during the pulse.

At ss_cold the final shaper gives +0.0386 fC before the pulse, +0.0063 fC between hold fall and
xfer rise (just over the budget), +0.0058 fC at mid-pulse and -0.0254 fC for the static term,
with guard moved by 5.6 mV and -0.50 mV.

In the ripple bench every count sees vdd 25 mV above or below the quiet run and an edge 2 ns or
23 ns before its hold fall, so both terms add up over the 64 counts, with signs that differ by
phase.

## Gate rail
As the plan proposed, the high level of `xfer` and the gates of both slow-fall limiters were
fed from a local rail that a pfet pair cut from vdd when the sequence started and rejoined after
the xfer fall, with a 1.5/3 nfet holding it. It brought the in-pulse terms down (0.0023 fC at
tt, 0.0003 fC at ff_hot), but the ripple figure at tt went from 1.17 to 1.19 LSB and the two
mid-pulse phases from 0.60 and 0.21 to 0.70 and 0.31 LSB. A likely reason is that the rail sags by
about a tenth while xfer charges from it, so xfer turns off from a lower level than hold. This
was not checked further, and the rail was removed.

## State
Met. The follower's tail capacitor (note on the tail node) brought the four phases of that time
to 0.65, 0.40 and 0.91 LSB at tt, ss_cold and ff_hot (sign-off run of 2026-12-23). The bench
then gained two phases with the edge 10 ns before the pulse, which gave 1.08 LSB at ss_cold
through vbp, and 2 pF of vbp decoupling in the column's bias block mended that (note on the VDD
edge 10 ns before the pulse). The static VDD dependence of the switch charge above is still
there and is within the row.
