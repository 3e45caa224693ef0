# Supply margin at tt

The pixel must draw 3.85 uA or less at 10 Mcounts/s at tt in both ranges, so that the drawn
wiring of the shaper, quench and readout has room under the 4 uA row, and the coarse timer 0.1
uA or less. Before this change the power bench gave 3.79 uA in the fine range and 3.97 uA in the
coarse range (clean-clone sign-off run, 2026-12-23), with 13 of the shaper's nodes carrying a
wire estimate. Every switching node of the shaper now has one, 0.2 fF on stack nodes and 0.3 to
0.5 fF on gate nets as before, which adds about 12 fC a count.

The figures below are from the power bench at tt (`signoff sim signoff/bogtally.toml power
--corner tt`) and from a scratch copy of the front-end deck that integrates the source current of
each of the shaper's pfets on vdd over its 32 counts (`signoff sim` on a scratch configuration),
all 2026-12-23. The power bench now prints that charge per count for the whole shaper, for the
timer (its reset chain and sense source) and for the phase drivers (the pull-ups of hold, xfer,
swh and swl).

## Where the charge went
On the landed shaper at tt the request latch drew 12.6 fC a count in the fine range. The squared
pulse sets it at every count before `run` is up, and `run` clears it again. The coarse timer drew
18.2 fC a count: `slow` with the two inner nodes of its reset chain, `ready` with its two gates,
and the sense stage's crowbar on the slow ramp.

## Attempts
1. A 0.42/2 always-on nfet in the request latch's set path, so that a direct start clears the
   latch before it flips and only a pulse that waits sets it (12.6 to 4.0 fC). The timer's reset
   chain reordered so that the range and clear switches sit on the vdd side and stay static, and
   only `slow` switches (18.2 to 15.1 fC). With every wire estimate, the three-unit done limiter
   and the 0.4 um swing pull-ups, the pixel draws 3.743 uA fine and 3.882 uA coarse. The shaper
   draws 136.2 fC a count fine and 152.3 fC coarse, the timer 15.1 fC and the phase drivers 64.2
   fC. This is the best figure and the shaper as it stands.
2. A weaker sense source, 0.42/4 instead of 0.42/2, to cut the crowbar on the slow ramp. The coarse
   range came to 3.884 uA against 3.885 uA with the 0.42/2 source on the same circuit, and `ready`
   rose so slowly that at ff_hot every held avalanche was dropped (note on the coarse wait curve).
   Not kept.
3. A longer first squaring stage (nfet 1.5 and 2 um, pfet 1.0 and 1.4 um instead of 1 and 0.7 um)
   to cut its crowbar on the slow anode fall. The shaper went from 1.171 to 1.174 and 1.181 uA in
   the fine range, since the wider pulse costs more than the crowbar saves. Not kept.

The coarse range stays 0.032 uA over 3.85 uA, and the timer 0.05 uA over its 0.1 uA budget. The
fine range has 0.107 uA of room. The supply current row (4 uA at tt) is met in both ranges.

## What is left
The phase drivers take 64 fC of the shaper's 136 fC a count. They charge the counter cell's
switch gates, the 3 fF wire estimate on each phase and the shaper's own gates on the phases, so
the drawn pixel's real wire on those four nets will decide the margin. The timer's 15 fC is the
charge of `slow` and `ready`, about 3 fF each, at vdd, which a static timer of minimum devices
cannot go much below.
