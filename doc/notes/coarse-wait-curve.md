# Coarse wait from the held pairs' curve

The coarse wait was to be sized from the second step of a held coarse pair against the wait at
fs_hot, at the top of the coarse pair sweep. We measured that curve first on the shaper as it
was, with development decks that run coarse pairs 8, 16 and 24 ns apart from int = 0.43 V up to
0.49 V, an isolated count between every two pairs, 170 ns slots and the extracted core
(`signoff sim` on scratch configurations, 2026-12-23). The second step is the pair's step less
the mean of its two neighbouring single counts, over that mean. The wait is the time from the
first avalanche to the second hold fall.

## The shortfall was the deferred sequence

| circuit at fs_hot | sink | wait (ns) | second step of a held pair |
|---|---|---|---|
| shaper as landed, two done units, pull-ups 0.25 um | 0.42/8 | 27.3 to 27.9 | 0.913 to 0.930 |
| | 0.42/10 | 31.1 to 31.6 | 0.940 to 0.957 |
| | 0.42/12 | 34.6 to 35.2 | 0.955 to 0.965 |
| | 0.42/14 | 37.7 to 38.7 | 0.960 to 0.974 |

The curve rises slowly and flattens near 0.97, so a longer wait alone would have reached 0.95
only at about 35 ns and never come near a whole step. Pairs that were not held, with their second
avalanche 28 to 64 ns after the first, read 1.004 to 1.028 on the same shaper: a second count
started by its own pulse at 29 ns is whole, one started by the request latch at 28 ns is 7 %
short. The waveforms of the held sequences show why (0.42/8 sink):

| sequence at fs_hot | run high (ns) | xfer high (ns) | pkt - int at the xfer fall (mV) | guard - int at the hold fall (mV) |
|---|---|---|---|---|
| direct | 3.5 | 2.85 | -1.2 | -0.9 |
| deferred | 3.3 | 2.64 | +2.1 | -3.2 |

A deferred sequence has no pulse to hold `run`, so it ends when the done limiter lets `done_n`
fall after `swh` is up. At fs_hot that is 0.2 ns too early, and about 2 mV of the coarse packet
is still on `pkt` when `xfer` falls. Guard's recovery from the first return adds the rest.

## Fix

- A third quench unit in the done limiter (about 0.7 uA) holds a deferred sequence 0.15 ns
  longer. The deferred sequence then ends with `pkt` within 0.5 mV of `int`.
- The swing pull-ups at l = 0.4 um, needed for the phase gap (note on the swing gap with half the
  wire), make `swh` rise later, and the deferred sequence waits for it too.
- The timer's reset chain was reordered so that only `slow` switches (note on the supply
  margin), which removed two inner nodes from the timing capacitance. The same 0.42/8 sink now
  gives a wait of 28 to 32 ns.

With these, the curve at fs_hot (sense source 0.42/2, scratch runs as above) is:

| sink | wait (ns) | second step of a held pair | single count at 0.43 V (mV) |
|---|---|---|---|
| 0.42/5 | 24.9 to 25.5 | 0.965 to 0.983 | 2.421 |
| 0.42/7 | 28.1 to 28.6 | 0.992 to 1.003 | 2.403 |
| 0.42/9 | 31.2 to 31.3 | 1.012 to 1.029 | 2.387 |
| 0.42/11 | 33.3 to 34.6 | 1.026 to 1.042 | 2.373 |

Past about 28 ns the held second step overshoots, and every longer sink lowers the single coarse
count, by 0.7 % from 0.42/7 to 0.42/9. We have not traced that. The sink's gate is on the quench
bias, so a kick of `vq` when `slow` is reset during the sequence is the first suspect. A longer
sink is therefore not free even though it draws no more supply charge (note on the supply
margin), and we kept the 0.42/8 sink. At 0.42/7
and 0.42/9 the held pairs at the top were within 0.04 of a step at all four corners, with the
worst at ss_cold and tt for the 24 ns pair (0.958 at 0.42/7).

## Result

The pairs bench with the 90 ns coarse slots (`signoff sim signoff/bogtally.toml pairs`,
2026-12-23) gives no partial coarse pair at fs_hot and ss_cold. The wait is 30.7 and 28.3 ns,
and the worst held pair is 0.034 and 0.048 of a coarse step. The four corners of the clean-clone
sign-off run are in the README (wait 28.3 to 32.1 ns, worst held pair 0.034 to 0.048). The
coarse ratio in that run is 3.70 at fs_hot (3.72 before this change), so whole held pairs did
not lift it to 3.8 there. The benches assume a longest wait of 40 ns: coarse counts 45 ns
apart in the coarse bench, coarse pair slots of 90 ns, and the model's coarse agreement runs and
pair sweep on the same spacings.

A weaker sense source (0.42/4) was tried for its current. It made `ready` rise so slowly that at
ff_hot the run latch dropped every held avalanche (second step 0 in all nine pairs), so the sense
source stays at 0.42/2.
