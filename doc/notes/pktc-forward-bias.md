# Forward bias of pktc in the fine range

## Failure
The junctions bench holds clear high and walks int over the staircase by moving vrst, first as
a DC sweep in both ranges and then as a ramp of 0.41 V in 10.24 us (512 counts at 20 ns) in
the fine range. Each figure is guard minus an n+ node of the guarded p-well, so a positive value
is a forward bias. The plan budgets 0.1 V. From `make review`
(`signoff sim signoff/bogtally.toml junctions --corner tt,ss_cold,ff_hot`):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| pkt, int and mid, worst of the sweeps and the ramp | 8.2 mV | 8.8 mV | 8.3 mV |
| pktc, DC in either range | 0.0 mV | 0.0 mV | 0.0 mV |
| pktc, ramp in the fine range | 395 mV | 398 mV | 351 mV |
| pkt while counting at 20 ns, momentary | 21.9 mV | 22.0 mV | 21.4 mV |

The nodes that a switch holds stay within the follower error, so the swing pair in the
substrate and the outer reset device in its own well do their job. The floating pktc does not.

## Cause
With range low, pktc is joined to nothing but the off range switch and the three coarse cells
on sw. Its DC level is the leakage balance at guard, but on a real staircase it keeps the charge
that it had at the bottom while guard climbs, so its junction in the guarded well ends up nearly
the whole staircase forward. Only at ff_hot does the junction conduct enough to pull pktc up
by some 60 mV. This is the coarse unit case already noted in the plan's changes after the first
cut, now with a figure.

## State
Open. We chose the range-change rule for the settling (the range bench, the README's pin table),
which does not remove the forward bias: 386, 390 and 351 mV at tt, ss_cold and ff_hot on the
signed-off circuits (`make review`, 2026-12-22). The other way out, an own swing node for the
coarse cells with pktc held at guard in the fine range, changes the counter cell and its
layout and is the next step.
