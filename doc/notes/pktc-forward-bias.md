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
Closed by an own swing node for the coarse cells, with pktc tied to guard in the fine range
(Coarse swing node). The junctions bench now prints pktc_offset_mv, the largest
|pktc - guard| in the fine range over its DC sweep and its ramp: 0.005 mV at tt, 0.007 mV at
fs_hot and 0.009 mV at ss_cold against a budget of 10 mV
(`signoff sim signoff/bogtally.toml junctions --corner X`, 2026-12-23). Since the tie holds
pktc, the range bench no longer starts it 0.3 V below guard.
