# Model step against the transistors

## Design
The model predicts each step from capacitances and charges that block runs at the same corner
give it, not from a step of the channel. The model bench (`signoff sim signoff/bogtally.toml
model --corner X`) measures the capacitance of int at 10 kHz with guard following, the packet's
capacitances on a spare counter cell, the follower error from a DC sweep of the OTA in its
counter cell, and the zero-swing step (vrefh = vrefl) at five int levels. The swing's own part
of the step then comes from capacitances alone, and the rest from the zero-swing runs.

## Failures met
Both are the model bench at tt on the drawn core, 2026-12-23, against the 16-count step run
made inside the same command (0.7217 mV).

- With Cp taken from a lone unit MIM cell (10.125 fF), the model gave 0.682 mV, 5.5% low. The
  int node's capacitance at 10 kHz was 1.639 pF, flat from 100 Hz to 1 MHz, while the step
  against the zero-swing step implied 1.444 pF for a 10.125 fF packet. The difference is
  charge, not capacitance. In the drawn cell the swing also reaches pkt through 0.80 fF of
  wiring between the plates and through the floating coarse node (3.56 fF from sw, 0.72 fF to
  pkt), so it moves 11.58 fF worth of charge into pkt. The spare counter cell is now driven at
  sw with pkt held, which gives that charge directly, and in the coarse range 44.86 fF.
- With that packet, the model gave 0.770 mV, 6.7% high, because the switch charge was taken
  out of the zero-swing step with guard - int at the hold fall (2.2 mV at int = 0.15 V) and the
  follower's DC error (8.1 mV) was then added back. guard - int at the hold fall is caught in
  the hold edge's own kick, so it is not the follower's settled error. The switch charge is now
  the zero-swing charge less the packet times the DC error, so the two terms add back to the
  zero-swing step. The model then gives 0.716 mV, 0.8% from the transistors, and its 512-count
  staircase at tt has a mean step of 0.685 mV and an end-point INL of 5.3 LSB, against 0.688 mV
  and 5.6 LSB for the count bench.

## Note
The int node's extra capacitance Ci is 221 fF on the drawn core, against the 50 fF budget. Most
of it (160 fF) is wiring that the extraction reports between the Cint array's top plate and its
grounded bottom plates. The packet cell carries a like share (0.8 fF of 10.1 fF), so the step
hardly moves. Whether the extraction counts the plate overlap twice has not been checked.
