# VDD edge reaching guard through the OTA tail

## Failure
With the follower at 2.5 uA and a 15/2 pair, the ripple bench gave 2.04 LSB at tt in the phases
with the VDD edge 2 ns before the pulse, against 0.63 LSB for the older 30/2 pair at 2 uA
(`signoff sim signoff/bogtally.toml ripple --corner tt`, 2026-12-22). A single 50 mV VDD step
left 1.7 to 3.1 mV on guard at the next hold fall 1 to 10 ns later (the vddstep bench).

## Cause
The tail fingers' drain junctions (in their n-well at vdd) and their gate-drain overlap (vbp
follows vdd) couple a VDD edge onto the tail node. The guard-side input device passes that
step on to guard through its gate-source capacitance, and the int side goes into Cint and is
lost. Five tail fingers put more drain on the tail than two, and a smaller pair has less gate
capacitance to hold the tail still, so both changes that sped up the follower made the kick
larger. An isolated run of the follower in its counter cell (tail fingers on a stepped vdd,
hold and clearn on a quiet rail) showed 1.8 mV on guard 1 ns after the step, falling to
0.35 mV with a capacitor from the tail to vss.

## Fix
A MOS capacitor (nfet_01v8, 8/8, gate on the tail, body in the substrate) holds the tail node.
It costs the guard settling little, because the tail moves by half the differential swing only
(coarse ratio 3.543 at ss_cold with it against 3.546 without). The ripple bench gives 0.51,
0.27 and 0.77 LSB at tt, ss_cold and ff_hot, with the edge-before-pulse phases at 0.02 to 0.29
LSB and the mid-pulse phases the worst (`signoff sim signoff/bogtally.toml ripple --corner X`,
2026-12-22, shaper of the first cut).

## Attempts
- Tail fingers' n-well on vnw instead of vdd: worse, because the body effect then moves the
  tail current with every VDD edge (7.8 mV on guard 10 ns after the step).
- Tail capacitor of 50 fF and 150 fF (ideal, for the estimate): 1.3 and 0.8 mV after 1 ns.
