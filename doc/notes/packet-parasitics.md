# Parasitic capacitance of pkt

## Failure
The first drawn counter cell put 7.3 fF of wiring capacitance on `pkt`, against a budget of
3 fF for Cpp (`signoff extract signoff/bogtally_core.toml counter_cell`, summed over the
capacitors on `pkt` in build/extracted/counter_cell.spice).

## Cause
The switches sat at the left edge of the core, so `pkt` ran 14 um as a track beside `guard`
and 10 um down from its landing beside the `pktc` route, mostly under the vss plate of Cint.

## Fix
The guarded well now sits right under the `pkt` landing, with the transfer, injection and
range switches sharing their `pkt` strips, so the route is 3 um of track and 3.3 um of riser.
The extracted total on `pkt` is 3.79 fF:

| to | fF |
|---|---|
| sw | 0.80 |
| vss | 0.83 |
| pktc | 0.72 |
| guard | 0.59 |
| int | 0.30 |
| vnw | 0.22 |
| gates (range, hold, xfer, clear) | 0.33 |

## State
The 0.80 fF to `sw` moves with the swing and acts as part of Cp, which left 2.99 fF of Cpp.
Most of the rest was the fringe of the fine cell's own top plate to its neighbours in the
common centroid (the coarse cells and the Cint plate), which narrower wiring did not change
(3.84 fF to 3.79 fF).

With pktc tied to guard in the fine range, the 0.72 fF to pktc would have counted in full. The
cell was redrawn with the coarse swing node (Coarse swing node): the pkt switches
sit right under the fine cell, pkt has no track, and the coarse cells keep their distance. The
levels bench now prints cpp_ff, all of pkt's capacitance but that to sw with pktc on its tie,
junctions included: 2.57 fF at tt, 2.74 fF at fs_hot and 2.65 fF at ss_cold
(`signoff sim signoff/bogtally.toml levels --corner X`, 2026-12-23).
