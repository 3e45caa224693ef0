# Follower error, attempt 1: longest devices

## What was tried
The error slope is 1/A, and A is set by the output conductances of the int-side input device
and the mirror's output device. Both fall with channel length, so we lengthened the pair and the
mirror as far as the topology and the headroom allow and kept the tail at five 0.5 uA fingers
(2.5 uA), which is all the 4 uA supply row leaves. The mirror was also widened, in units of the
same size on both sides, to bring the diode node down and give the int-side device back the
headroom that longer mirror devices take at fs_hot.

| variant | pair a device | mirror a side | gate area a device, pair and mirror |
|---|---|---|---|
| landed | 20/2 | 4 x 4/1 | 40 and 16 um2 |
| p20_4_m4_4_8 | 20/4 | 8 x 4/4 | 80 and 128 um2 |
| p20_8_m4_4_8 | 20/8 | 8 x 4/4 | 160 and 128 um2 |
| p20_8_m8_8_8 | 20/8 | 8 x 8/8 | 160 and 512 um2 |
| p40_8_m4_8_8 | 40/8 | 8 x 4/8 | 320 and 256 um2 |
| p40_8_m8_8_8 | 40/8 | 8 x 8/8 | 320 and 512 um2 |

We ran 24 sizings in all: pairs of 20/4, 20/8, 40/4 and 40/8 against mirrors of four or eight
units of 4/4, 4/8 and 8/8, and pairs of 20/4 and 20/8 against the landed 4/1 and a 4/2 mirror.
The table of results keeps the ones that lead to the best.

## Runs
Each sizing was an edit of the OTA schematic in this worktree, simulated as a schematic, because
the drawn OTA was not changed and its extracted netlist would not carry the edit:

    signoff sim signoff/bogtally.toml stability --corner CORNER --schematic --out build/sweep/VARIANT/CORNER

on 2026-12-23, at tt and fs_hot for every sizing and at all four corners for the best two,
about 2.5 s a run. The landed rows are the same command on the unchanged OTA
(`--out build/base_stab/CORNER`). The variants give every mirror finger its own diffusion
strips. With a pair of L = 8 and a mirror of L = 1 or 2 the bench found no mirror pole below
1 GHz, voided the run and printed no row, so those figures were read from its run log. The best
sizing also went through the model bench (model_inl attempt 1), which gave its Ci.

## Results
Error is the largest |guard - int| over int = 0.15 to 0.56 V, at int = 0.15 V in every run
shown. Headroom is the int-side device's source-drain voltage at int = 0.15 V.

| variant | corner | error mV | span mV | gain dB | UGF MHz | mirror pole MHz | phase margin deg | headroom mV |
|---|---|---|---|---|---|---|---|---|
| landed | tt | 8.65 | 9.18 | 29.7 | 17.0 | 30.5 | 83.5 | 316 |
| landed | fs_hot | 14.1 | 14.7 | 29.1 | 15.8 | 28.3 | 82.1 | 126 |
| p20_4_m4_4_8 | tt | 4.88 | 5.21 | 33.6 | 5.7 | 3.9 | 78.1 | 351 |
| p20_4_m4_4_8 | fs_hot | 8.45 | 8.88 | 32.4 | 5.0 | 3.5 | 76.1 | 169 |
| p20_8_m4_4_8 | tt | 4.56 | 4.87 | 33.1 | 3.6 | 4.2 | 65.2 | 402 |
| p20_8_m4_4_8 | fs_hot | 6.30 | 6.69 | 31.6 | 3.0 | 4.0 | 63.9 | 225 |
| p40_8_m4_8_8 | tt | 3.26 | 3.33 | 35.2 | 2.3 | 1.8 | 66.3 | 338 |
| p40_8_m4_8_8 | fs_hot | 6.30 | 6.39 | 33.5 | 1.9 | 1.7 | 65.6 | 153 |
| p20_8_m8_8_8 | tt | 3.68 | 4.08 | 34.6 | 2.0 | 1.0 | 74.0 | 418 |
| p20_8_m8_8_8 | ss_cold | 3.99 | 3.94 | 36.0 | 2.4 | 1.1 | 74.2 | 480 |
| p20_8_m8_8_8 | ff_hot | 3.51 | 4.33 | 33.3 | 1.8 | 0.93 | 74.4 | 357 |
| p20_8_m8_8_8 | fs_hot | 4.95 | 5.43 | 33.1 | 1.7 | 0.92 | 72.9 | 240 |
| p40_8_m8_8_8 | tt | 3.28 | 3.63 | 35.8 | 1.8 | 1.0 | 69.3 | 375 |
| p40_8_m8_8_8 | ss_cold | 3.57 | 3.52 | 37.1 | 2.1 | 1.1 | 69.6 | 443 |
| p40_8_m8_8_8 | ff_hot | 3.11 | 3.83 | 34.6 | 1.6 | 0.93 | 69.3 | 310 |
| p40_8_m8_8_8 | fs_hot | 4.58 | 5.00 | 34.4 | 1.5 | 0.93 | 68.1 | 191 |

The best sizing, 40/8 with eight 8/8 units a side, puts 410 to 441 fF of Ci on int at tt
against 55 to 59 fF landed (model bench, same date).

## Why it falls short
- The best error is 3.1 to 4.6 mV over the four corners, three to five times the 1 mV row. The
  loop gain peaks at 34.4 to 37.1 dB, close to the 36.5 dB ceiling that the kit's intrinsic
  gain sets, against about 52 dB for 1 mV.
- A longer mirror at the same width raises the diode node and takes headroom from the int-side
  device at fs_hot (113 mV with four 4/8 units, error 16.2 mV), so every long mirror has to be
  widened, and eight 8/8 units a side are 512 um2 each.
- The follower then recovers far too slowly. The UGF falls from 16 to 1.5 to 2 MHz and the
  mirror pole to about 1 MHz, so guard would take hundreds of nanoseconds to settle after a swing
  return, against counts 20 ns apart. The pair's gate area raises Ci to about 0.43 pF and the
  step at the bottom of the staircase to 0.564 mV (model bench at tt), below the 0.595 mV lower
  limit of the step rows. The OTA's devices would have about 1780 um2 of gate area against
  about 230 um2 landed, which is the whole footprint of the core (39.88 x 44.90 um).

Other attempts on this row: "Follower error, attempt 2: offset centred on the staircase" and
"Follower error, attempt 3: tail current and inversion level".
