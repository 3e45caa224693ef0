# Coarse wait in the shaper

Each coarse swing return draws 4 fC from guard and leaves it about 25 mV low. guard then
recovers with a time constant of 8 to 10 ns, so a coarse count that starts too early comes out
short. The shaper therefore holds every coarse start, by the pulse or by a deferred request,
until a timer has run out. The timer node `slow` is pulled to vdd while `hold` is low in the
coarse range, and a long nfet on the quench bias discharges it afterwards. `ready` rises once
`slow` falls to about an nfet threshold, and gates the set path of the run latch. In the fine
range `slow` is never reset and `ready` stays high.

The figures below come from development decks on the channel with the extracted counter cell
and OTA, 2026-12-23, each a few coarse pairs at one corner through `signoff sim`.

## Failures met
- A deferred coarse sequence came out 0.26 of a step short, while a direct one started at the
  same time was whole (1.74 against 1.95 steps at tt). With no pulse to hold it, `run` fell as
  soon as `swh` was up, and `xfer` opened with `pkt` still 3 to 7 mV above `int`. A longer
  gate on the done sense helped (1.78, 1.85 and 1.93 steps at l = 1, 2 and 4 um) but put 14 fF
  on `swh` at l = 4 um, 20 fC a count. The done sense is now a minimum gate above a 0.84/1
  device on the quench bias, which gives 1.94 steps at no cost in gate load.
- With the timer reset by `run_n`, a deferred start at ff_hot aborted itself. As `ready` rose,
  `run` began to rise, the reset turned on and `ready` collapsed before `run` had latched, so
  the channel stopped counting after the first pair. The reset is now gated by `hold`, which
  falls only after `run` has latched.
- A feedback device meant to snap `slow` low at the threshold fought the reset, so the timer
  drew 130 fC a count and never waited. It was dropped.
- With a string of twelve 0.84/1 units as the discharge device, the wait depended on the count
  before: 29 to 30 ns after a single count and 35 to 37 ns after a pair at tt, because the
  string's inner nodes keep charge from the last reset. A single 0.42/8 device has no inner
  node, and the wait is the same in every slot.
- guard does not recover fastest at ss_cold in the channel. After the coarse return it starts
  from a follower error of +8.5 mV at the bottom of the staircase, and at a 22 ns start it is
  still 4 mV short of it, so pairs came out 1.89 steps. The timer's wait grows with vdd - Vth,
  which makes it shortest at ss_cold, so its length is set by ss_cold.

## Wait and steps of a coarse pair
Time of the second `hold` fall after the first avalanche, and the pair's count in coarse steps,
at the bottom of the staircase with the single 0.42/l sink:

| sink | tt | ss_cold | ff_hot | fs_hot |
|---|---|---|---|---|
| l = 6 um | 22.0 ns, 1.92 | 20.9 ns, 1.88 to 1.89 | | |
| l = 7 um | 24.5 ns, 1.93 to 1.94 | 23.1 ns, 1.90 to 1.91 | 25.6 ns, 1.97 | 25.0 ns, 1.91 to 1.93 |
| l = 8 um | 27.0 ns, 1.95 | 25.2 ns, 1.92 to 1.93 | 28.3 ns, 1.99 | 27.5 ns, 1.92 to 1.94 |

## Current
The long gates on `hold_b`, `xfer_b` and `swl` are now minimum switches above always-on long
devices, as the shaper already did for the hold and xfer falls. This saved 11 fC a count and
pays for most of the timer's 16 fC a count in the coarse range. The power bench gives 3.79 uA
in the fine range and 3.98 uA in the coarse range at tt, against 3.91 uA before.
