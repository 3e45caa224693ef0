# Shaper current with the request latch

## Failure
With the request latch and the run latch, the shaper draws 1.38 uA at tt, 1.24 uA at ss_cold
and 1.59 uA at ff_hot at 10 Mcounts/s (`signoff sim signoff/bogtally.toml frontend --corner X`,
printed as idd_ua). The plan's budget for shaper and quench from the pixel rails is 1.0 uA. The
first cut drew 0.97 uA at tt.

## Cause
The first cut was already at its switched capacitance: the four outputs carry 3 fF of wire
each plus their gates, and the sense inverters see slow edges by design. Splitting the rails of
a tt frontend run by group, in a copy of the deck that is not kept, gave:

| group | first cut | with latches |
|---|---|---|
| squaring (anode_b, p, pb) | 0.16 uA | 0.13 uA |
| hold and xfer drivers | 0.23 uA | 0.23 uA |
| hold and xfer sense delays | 0.30 uA | 0.30 uA |
| swing latch | 0.28 uA | 0.37 uA |
| request latch | | 0.11 uA |
| run latch and done_n | | 0.23 uA |

The request and run latches toggle once a count and cost about 0.34 uA. The swing latch went
up because swl now also drives the long set device of the run latch (about 3.6 fF of gate) and
swh drives done_n.

## State
Open against the plan's budget. With the first cut's 2 uA follower tail the pixel drew 3.39 uA
at tt with 2.01 uA idle (`signoff sim signoff/bogtally.toml power --corner tt`). With the
2.5 uA tail that the follower trade-off chose, the same bench gives 3.95 uA at tt, inside the
4 uA row by 0.05 uA and over the 3.6 uA budget for tail, shaper and quench. The way down is a
sequencer with fewer switched nodes, for example one that sets the request only while the
sequence is busy, so that neither latch toggles for an isolated count.
