# Coarse wait in the shaper

Each coarse swing return draws 4 fC from guard and leaves it about 25 mV low. guard then
recovers with a time constant of about 9.5 ns, so a coarse count that starts too early comes out
short. The shaper therefore holds every coarse start, by the pulse or by a deferred request,
until a timer has run out. The timer node `slow` is pulled to vdd while `hold` is low in the
coarse range, and a 0.42/8 nfet on the quench bias discharges it afterwards. `ready` rises once
`slow` falls to about an nfet threshold, and gates the set path of the run latch. In the fine
range `slow` is never reset and `ready` stays high.

The figures below come from development decks on the channel with the extracted counter cell
and OTA, 2026-12-23, each a few avalanche pairs at one corner through `signoff sim`, and from
the pairs bench (`signoff sim signoff/bogtally.toml pairs --corner X`) where it says so.

## Failures met
- A deferred coarse sequence came out 0.26 of a step short, while a direct one started at the
  same time was whole (1.74 against 1.95 steps at tt). With no pulse to hold it, `run` fell as
  soon as `swh` was up, and `xfer` opened with `pkt` still 3 to 7 mV above `int`. A longer
  gate on the done sense helped (1.78, 1.85 and 1.93 steps at l = 1, 2 and 4 um) but put 14 fF
  on `swh` at l = 4 um, 20 fC a count. The done sense is now a minimum gate above a limiter on
  the quench bias, which gives 1.94 steps at no cost in gate load.
- With the timer reset by `run_n`, a deferred start at ff_hot aborted itself. As `ready` rose,
  `run` began to rise, the reset turned on and `ready` collapsed before `run` had latched, so
  the channel stopped counting after the first pair. The reset is now gated by `hold`, which
  falls only after `run` has latched.
- A feedback device meant to snap `slow` low at the threshold fought the reset, so the timer
  drew 130 fC a count and never waited. It was dropped.
- With a string of twelve 0.84/1 units as the discharge device, the wait depended on the counts
  before: 29 to 30 ns after a single count and 35 to 37 ns after a pair at tt, because the
  string's inner nodes keep charge from the last reset. A single 0.42/8 device has no inner
  node, and the wait is the same in every slot.
- guard does not recover fastest at ss_cold in the channel. At 1.7 V and -20 C, pairs at the
  bottom came out 1.89 steps at a 22 ns start, and the pairs bench, whose coarse sweep climbs to
  0.45 V, gave 30 partial coarse steps (worst 0.15) with a 25 ns wait. Near 0.40 V the deferred
  sequence was cut again: `xfer` fell with `pkt` 3.7 mV above `int`, because the swing is
  slower cold. The done limiter is now two quench units in series (about 1 uA), which brought
  the pairs near 0.40 V from 1.88 to 1.94 steps and the pairs bench to no partial coarse step.
- Fine pairs 5.5 to 8 ns apart at the top of the staircase gave 1.89 to 1.90 steps at ss_cold
  (5 partial steps, worst 0.110 LSB on the pairs bench). They are deferred until the fine swing
  has returned, and start half a nanosecond after it with guard still 6 mV from its resting
  error. A fast second sink that would give the fine range a short wait of its own did not
  delay the start (`slow` was empty before `swl` was up) and cost 0.14 uA. A longer always-on
  limiter under the run latch's swl gate (l = 3 um instead of 1.5 um) makes the closest of these
  pairs merge into one whole step and starts the others a little later, and the pairs bench gives
  no partial step (worst 0.094 LSB) at ss_cold.

## Wait and steps of a coarse pair
Time of the second `hold` fall after the first avalanche, and the pair's count in coarse steps,
at the bottom of the staircase, with the single 0.42/l sink and one done unit:

| sink | tt | ss_cold | ff_hot | fs_hot |
|---|---|---|---|---|
| l = 6 um | 22.0 ns, 1.92 | 20.9 ns, 1.88 to 1.89 | | |
| l = 7 um | 24.5 ns, 1.93 to 1.94 | 23.1 ns, 1.90 to 1.91 | 25.6 ns, 1.97 | 25.0 ns, 1.91 to 1.93 |
| l = 8 um | 27.0 ns, 1.95 | 25.2 ns, 1.92 to 1.93 | 28.3 ns, 1.99 | 27.5 ns, 1.92 to 1.94 |

The wait grows with vdd - Vth, so it is longest at ff_hot, which recovers fastest, and shortest
at ss_cold. It must stay under the coarse bench's 30 ns spacing at ff_hot and long enough for
ss_cold, which leaves the 0.42/8 sink and little room either way.

## Coarse pairs at fs_hot
Each step below is a recorded attempt on the rows coarse_partial_steps and coarse_dead_time at
fs_hot, from the pairs bench (`signoff sim signoff/bogtally.toml pairs --corner fs_hot`,
2026-12-23) unless it says otherwise. Before the wait there were 31 partial coarse pairs.

| circuit | partial coarse pairs of 50 | worst, coarse steps |
|---|---|---|
| string of twelve units, one done unit, 4/2 mirror | 22 | 0.141 |
| single 0.42/8 sink, one done unit | 32 | 0.165 |
| single sink, two done units | 3 | 0.114 |
| the same with the coarse swing node, vbp decoupling and the later deferred fine start (clean-clone sign-off run) | 6 | |
| the same with the 4/1 mirror | 4 | 0.111 |

The partial pairs are those whose second avalanche is held for the wait, and they miss by 0.10 to
0.11 of a step. A longer wait at fs_hot (27.5 ns now) lengthens it at ff_hot too, where it is
28.3 ns against the coarse bench's 30 ns spacing, so what is left is the follower's recovery.

## Current
The long gates on `hold_b`, `xfer_b` and `swl` are now minimum switches above always-on long
devices, as the shaper already did for the hold and xfer falls. This saved 11 fC a count. The
power bench at tt gives 3.79 uA in the fine range (3.91 uA before) and 3.96 uA in the coarse
range, against the plan's 3.9 uA budget. A sense source of 0.42/2 instead of the 4/2 tail unit,
with a 0.42/6 sink to keep the wait, brought the coarse range to 3.92 uA but stretched the wait to
29.0 ns at fs_hot and 29.3 ns at ff_hot, too close to the 30 ns spacing, so it was not kept.

## Later change
The coarse bench now spaces its counts 45 ns apart and the pairs bench gives coarse pairs 90 ns
slots, from one longest wait of 40 ns, so the 30 ns bound above no longer holds the wait. The
held pairs at fs_hot turned out to be short because a deferred sequence ended before the coarse
packet was across. A third done unit fixed that, the timer's reset chain was reordered, and the
wait is now 28 to 32 ns at the four corners with the same 0.42/8 sink (note on the coarse wait
curve).
