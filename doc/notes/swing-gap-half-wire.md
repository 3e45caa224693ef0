# Swing gap with half the wire estimate

The swing gaps (swl to swh and back) are set by the weak series pull-ups of the swing latch
charging `swh` and `swl`, of which 3 fF is the pixel's wire estimate. At l = 0.25 um they were
0.316 and 0.317 ns at ff_hot against the 0.3 ns row, and a drawn route with less wire would have
broken it.

Runs of the front-end deck at ff_hot with 1.5 fF on `swh` and `swl` (a scratch copy of the
deck, `signoff sim` on a scratch configuration, 2026-12-23):

| pull-ups | smallest gap at ff_hot, half wire (ns) | pulse width at ss_cold, full wire (ns) |
|---|---|---|
| l = 0.25 um | 0.247 | 4.01 |
| l = 0.35 um | 0.323 | 4.15 |
| l = 0.40 um | 0.364 | 4.25 (final shaper) |
| l = 0.45 um | 0.398 | 4.35 |

We took l = 0.4 um. The final shaper gives 0.363 ns at ff_hot with half the wire estimate, and
0.395 ns with the full estimate (front-end bench at ff_hot, 2026-12-23). The longer pull-ups
cost about 2.6 fC a count at tt, and they make the swing later at ss_cold, where the pulse width
grows to 4.25 ns against the 5 ns limit.
