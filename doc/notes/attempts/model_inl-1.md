# Model INL, attempt 1: highest-gain follower

## What was tried
The model INL is the bow of the staircase that the follower error's slope gives, since each
count carries (Cp + Cpp) times guard - int. We took the highest-gain sizing of the follower
error attempts (pair 40/8 a device, eight 8/8 units a side in the mirror, tail unchanged at
2.5 uA) through the model bench at the four corners. It has the smallest error span found,
3.4 to 5.0 mV against 8.6 to 14.5 mV landed, at 34.4 to 37.1 dB of loop gain.

## Runs
The OTA schematic was edited in this worktree and simulated as a schematic, because the drawn
OTA was not changed and its extracted netlist would not carry the edit. The baseline is the
landed circuit run the same way.

    signoff sim signoff/bogtally.toml model --corner CORNER --schematic --out build/m_long/CORNER
    signoff sim signoff/bogtally.toml model --corner CORNER --schematic --out build/base_model/CORNER

on 2026-12-23, one corner at a time, 164 to 179 s a run.

## Results
e span is the model's follower error span over its five levels, Ci the capacitance on int that
does not follow int at 0.15 and 0.55 V, and step the transistors' 16-count step at the bottom of
the staircase.

| circuit | corner | INL LSB | e span mV | Ci fF | step mV | model against transistors |
|---|---|---|---|---|---|---|
| landed | tt | 5.34 | 8.99 | 55 to 59 | 0.729 | 0.65% |
| landed | ss_cold | 4.74 | 8.62 | 58 to 63 | 0.740 | 0.61% |
| landed | ff_hot | 5.19 | 9.62 | 53 to 56 | 0.719 | 1.54% |
| landed | fs_hot | 6.26 | 14.5 | 56 to 58 | 0.766 | 4.56% |
| 40/8 pair, 8 x 8/8 mirror | tt | 3.04 | 3.55 | 410 to 441 | 0.564 | 0.57% |
| 40/8 pair, 8 x 8/8 mirror | ss_cold | 2.70 | 3.44 | 434 to 473 | 0.579 | 0.52% |
| 40/8 pair, 8 x 8/8 mirror | ff_hot | 2.86 | 3.75 | 392 to 415 | 0.545 | 0.58% |
| 40/8 pair, 8 x 8/8 mirror | fs_hot | 3.09 | 4.92 | 408 to 425 | 0.543 | 0.36% |

The landed circuit as a schematic reads 0.2 to 0.4 LSB above the extracted figures of the last
sign-off run (4.98, 4.65, 4.61 and 6.01 LSB at the four corners).

## Why it falls short
- The INL falls by about 2.3 LSB at tt and 3.2 LSB at fs_hot, to 2.7 to 3.1 LSB, about twice the
  1.5 LSB row. The error span is cut by 2.5 to 3 times, but the int-side input gate of 320 um2
  adds 350 fF of Ci that grows by 17 to 38 fF over the staircase, and that bows the staircase
  the same way as the error.
- Even without that Ci the span would have to fall to about 2.5 mV at every corner, which needs
  about 44 dB, and the kit's intrinsic gain caps the five-transistor stage near 36.5 dB.
- The sizing cannot be used. Ci lowers the step at the bottom to 0.543 to 0.579 mV, below the
  0.595 mV limit of the step rows, and the UGF of 1.5 to 2.1 MHz leaves guard unsettled for
  hundreds of nanoseconds after each swing return. The model bench did not see that: its
  recovery fit over the 10 to 20 ns pairs found no decay and left the recovery term out
  (tau_guard_ns = 1, g0_mv = 0 at every corner), so these INL figures are for counts far apart.

Other attempts on this row: "Model INL, attempt 2: level-dependent capacitance on int" and
"Model INL, attempt 3: channel charge of the packet switches".
