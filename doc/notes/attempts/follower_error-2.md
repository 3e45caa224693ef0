# Follower error, attempt 2: offset centred on the staircase

## What was tried
The error is an offset plus a slope over the staircase, about +8.6 mV at int = 0.15 V and
-0.5 mV at 0.56 V at tt. The row limits the largest |guard - int|, so a systematic offset of
the opposite sign that makes the error cross zero mid-staircase halves the largest value
without any more loop gain. We made the mirror's output units wider than its diode units, which
pulls out and guard down, and swept that width at all four corners. This was done twice: on the
landed OTA (pair 20/2, four 4/1 units a side) and on the highest-gain sizing of attempt 1 (pair
40/8, eight 8/8 units a side).

| variant | pair a device | diode side | output side | output current over diode current |
|---|---|---|---|---|
| landed | 20/2 | 4 x 4/1 | 4 x 4/1 | 1 |
| c4.30 | 20/2 | 4 x 4/1 | 4 x 4.3/1 | about 1.075 |
| c4.35 | 20/2 | 4 x 4/1 | 4 x 4.35/1 | about 1.09 |
| L8.15 | 40/8 | 8 x 8/8 | 8 x 8.15/8 | about 1.02 |
| L8.20 | 40/8 | 8 x 8/8 | 8 x 8.2/8 | about 1.025 |

The output units were swept from 4.1 to 4.6 um on the landed OTA and from 8.1 to 8.6 um on the
long one. Widths stay in the model bin of their diode units.

## Runs
Each width was an edit of the OTA schematic in this worktree, simulated as a schematic, because
the drawn OTA was not changed and its extracted netlist would not carry the edit:

    signoff sim signoff/bogtally.toml stability --corner CORNER --schematic --out build/sweep/VARIANT/CORNER

on 2026-12-23, at all four corners, about 2.5 s a run. The landed rows are the same command on
the unchanged OTA (`--out build/base_stab/CORNER`).

## Results
Error is the largest |guard - int| over int = 0.15 to 0.56 V. Bottom is guard - int at
int = 0.15 V, so where the error is larger than the bottom value, the largest value is at the
top of the staircase with the opposite sign.

| variant | corner | error mV | bottom mV | span mV |
|---|---|---|---|---|
| landed | tt | 8.65 | 8.65 | 9.18 |
| landed | ss_cold | 9.29 | 9.29 | 8.80 |
| landed | ff_hot | 8.30 | 8.30 | 9.81 |
| landed | fs_hot | 14.1 | 14.1 | 14.7 |
| c4.30 | tt | 4.80 | 4.49 | 9.29 |
| c4.30 | ss_cold | 5.67 | 5.67 | 8.94 |
| c4.30 | ff_hot | 6.29 | 3.61 | 9.90 |
| c4.30 | fs_hot | 8.86 | 8.86 | 14.7 |
| c4.35 | tt | 5.48 | 3.83 | 9.31 |
| c4.35 | ss_cold | 5.09 | 5.09 | 8.96 |
| c4.35 | ff_hot | 7.05 | 2.86 | 9.92 |
| c4.35 | fs_hot | 8.03 | 8.03 | 14.7 |
| L8.15 | tt | 2.04 | 2.04 | 3.69 |
| L8.15 | ss_cold | 2.47 | 2.47 | 3.58 |
| L8.15 | ff_hot | 2.13 | 1.77 | 3.89 |
| L8.15 | fs_hot | 3.15 | 3.15 | 5.07 |
| L8.20 | tt | 2.08 | 1.63 | 3.71 |
| L8.20 | ss_cold | 2.10 | 2.10 | 3.60 |
| L8.20 | ff_hot | 2.59 | 1.32 | 3.91 |
| L8.20 | fs_hot | 2.67 | 2.67 | 5.09 |

c4.30 is centred at tt and c4.35 gives the smallest worst case over the four corners on the
landed sizing (8.03 mV at fs_hot). L8.20 gives the smallest worst case on the long sizing
(2.67 mV at fs_hot).

## Why it falls short
- Centring halves the largest error but leaves the span, which is 8.8 to 14.7 mV with the
  landed sizing and 3.6 to 5.1 mV with the long one. The row needs a span of 2 mV or less even
  with a perfect centre.
- The span differs between corners, and most at fs_hot, so one fixed offset cannot centre every
  corner. The best worst case is 8.0 mV on the landed sizing and 2.7 mV on the long one.
- The shift of about 4 mV lowers every fine step by about 4% (Cp + Cpp times the shift, about
  0.045 fC of the 1 fC packet), which the step rows can absorb. It does not reduce the INL,
  which follows the span. The long sizing keeps every cost listed in attempt 1, including a UGF
  of 1.5 to 2.1 MHz.

Other attempts on this row: "Follower error, attempt 1: longest devices" and "Follower error,
attempt 3: tail current and inversion level".
