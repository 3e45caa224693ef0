# Follower error, attempt 3: tail current and inversion level

## What was tried
The follower's loop gain is gm over the sum of the output conductances of the int-side input
device and the mirror's output device. A higher tail current raises gm, and a wider pair at the
same current runs deeper in weak inversion and raises gm / Id. We changed only the number of
0.5 uA tail fingers of the bias master (xtail1 to xtailN in the OTA) and the pair width, and
kept the landed mirror of four 4/1 units a side. The 4 uA supply row leaves about 0.03 uA for
more tail at tt, so the larger tails were run to find the trend and their supply cost, not as
candidates.

| variant | tail | pair a device | change to the OTA |
|---|---|---|---|
| t3 | 1.5 uA | 20/2 | three tail fingers |
| landed | 2.5 uA | 20/2 | none |
| t7 | 3.5 uA | 20/2 | seven tail fingers |
| t10 | 5.0 uA | 20/2 | ten tail fingers |
| w60 | 2.5 uA | 3 x 20/2 | three pair fingers a side |
| w60t3 | 1.5 uA | 3 x 20/2 | three pair fingers a side, three tail fingers |
| w60t10 | 5.0 uA | 3 x 20/2 | three pair fingers a side, ten tail fingers |

## Runs
Every variant was an edit of the OTA schematic in this worktree, simulated as a schematic,
because the drawn OTA was not changed and its extracted netlist would not carry the edit:

    signoff sim signoff/bogtally.toml stability --corner CORNER --schematic --out build/sweep/VARIANT/CORNER

on 2026-12-23, about 2.5 s a run. The landed rows are the same command on the unchanged OTA
(`--out build/base_stab/CORNER`). The variants give every mirror finger its own diffusion strips,
which moves the UGF and the mirror pole by about 2% against the landed netlist and leaves the
error unchanged to 0.01 mV. The supply cost of t7 came from the power bench on the same
date (`signoff sim signoff/bogtally.toml power --corner tt --schematic --out build/power_t7`,
78 s).

## Results
Follower error is the largest |guard - int| over int = 0.15 to 0.56 V, at int = 0.15 V in every
run. Headroom is the int-side device's source-drain voltage at int = 0.15 V.

| variant | corner | error mV | span mV | gain dB | UGF MHz | mirror pole MHz | headroom mV |
|---|---|---|---|---|---|---|---|
| t3 | tt | 8.36 | 9.33 | 29.8 | 10.9 | 19.0 | 313 |
| t3 | ss_cold | 9.24 | 9.11 | 30.3 | 11.3 | 20.5 | 388 |
| t3 | ff_hot | 7.74 | 9.75 | 29.3 | 10.8 | 17.7 | 244 |
| t3 | fs_hot | 12.5 | 13.6 | 29.4 | 10.2 | 17.4 | 122 |
| landed | tt | 8.65 | 9.18 | 29.7 | 17.0 | 30.5 | 316 |
| landed | ss_cold | 9.29 | 8.80 | 30.4 | 17.9 | 32.5 | 390 |
| landed | ff_hot | 8.30 | 9.81 | 29.0 | 16.5 | 28.7 | 246 |
| landed | fs_hot | 14.1 | 14.7 | 29.1 | 15.8 | 28.3 | 126 |
| t7 | tt | 8.90 | 9.15 | 29.5 | 21.8 | 41.1 | 319 |
| t7 | ss_cold | 9.38 | 8.67 | 30.3 | 23.1 | 43.4 | 392 |
| t7 | ff_hot | 8.76 | 9.94 | 28.8 | 21.0 | 38.9 | 249 |
| t7 | fs_hot | 15.5 | 15.8 | 28.9 | 19.9 | 38.4 | 129 |
| t10 | tt | 9.25 | 9.21 | 29.1 | 28.4 | 57.4 | 322 |
| t10 | ss_cold | 9.56 | 8.61 | 30.1 | 30.5 | 59.9 | 395 |
| t10 | ff_hot | 9.38 | 10.2 | 28.3 | 27.2 | 54.9 | 253 |
| t10 | fs_hot | 17.4 | 17.4 | 28.5 | 25.6 | 54.6 | 135 |
| w60 | tt | 8.87 | 9.41 | 29.9 | 10.9 | 28.1 | 265 |
| w60 | fs_hot | 19.5 | 20.1 | 29.7 | 10.3 | 26.6 | 74 |
| w60t3 | tt | 8.60 | 9.60 | 29.9 | 7.0 | 17.5 | 264 |
| w60t3 | fs_hot | 17.6 | 18.8 | 29.8 | 6.7 | 16.3 | 73 |
| w60t10 | tt | 9.11 | 9.07 | 29.7 | 19.7 | 54.6 | 266 |
| w60t10 | fs_hot | 22.9 | 22.9 | 29.6 | 18.1 | 54.9 | 78 |

With seven tail fingers the pixel draws 4.91 uA in the coarse range and 4.74 uA in the fine
range at tt, against 4 uA (power bench above).

## Why it falls short
- The pair and the mirror already run in weak inversion at 1.25 uA a side, so gm grows more
  slowly than the current while both output conductances grow with it. The loop gain falls by
  0.6 dB from 2.5 to 5 uA and rises by 0.1 dB at 1.5 uA, and the error moves by less than 1 mV
  at tt over the whole range.
- At fs_hot a larger tail raises the mirror's gate voltage, the int-side device loses headroom,
  and the error grows from 14.1 to 17.4 mV. Three times the pair width takes the headroom down
  to 74 mV and the error to 19.5 mV.
- The only current that helps is the smaller one, which buys 0.3 mV at tt and 1.6 mV at fs_hot
  for a UGF of 10 to 11 MHz and a slower recovery after every count. No current within or above
  the supply row brings the error near 1 mV, which needs about 52 dB of loop gain.

Other attempts on this row: "Follower error, attempt 1: longest devices" and "Follower error,
attempt 2: offset centred on the staircase".
