# Follower headroom at the fs crossing

## Failure
At fs, 70 C, 1.7 V the follower error is 21.9 mV at int = 0.15 V against 8 to 9 mV at the
locked corners, the step bench's fine step is 0.838 mV against 0.805 mV, and the coarse ratio
falls to 2.73 (`make crossings`, 2026-12-22, drawn core in the channel).

## Cause
A fast hot pfet has a low |Vth|, so the tail sits only a little above int, while a slow nfet
keeps the mirror's gate-source voltage high. The int-side input device then has about 0.1 V
from source to drain at the bottom of the staircase, at the edge of saturation, and guard sits
well above int for the first counts.

## Fix
The mirror's gate-source voltage had to come down without lowering its pole. A wider mirror of
the same length (five 4/2 units a device) lowers the diode node by 46 mV (operating point at
int = 0.15 V, fs_hot, schematic) but drops the mirror pole from 24 to 11 MHz. Four 4/1 units a
device, with the same 16 um2 a side, lower it by 45 mV and raise the pole. We compared mirror
sizings with the follower trade-off script (`python3 benches/tradeoff.py fs_hot tt`,
2026-12-23, schematic), all with the 20/2 pair, the 7/9 tail capacitor and 2.5 uA:

| mirror a device | gain dB | mirror pole MHz | headroom mV | error at 0.15 V, mV | residual mV |
|---|---|---|---|---|---|
| 2 x 4/2 (former) | 30.5 | 24.2 | 88 | 21.8 | -4.90 |
| 5 x 4/2 | 30.5 | 10.8 | 126 | 13.0 | -5.61 |
| 2 x 4/1 | 29.2 | 55.1 | 97 | 19.9 | -4.34 |
| 3 x 4/1 | 29.2 | 36.6 | 113 | 16.0 | -4.62 |
| 4 x 4/1 (chosen) | 29.1 | 27.9 | 126 | 14.1 | -4.86 |
| 6 x 4/1 | 29.1 | 19.3 | 143 | 12.1 | -5.22 |
| 4 x 4/1.5 | 30.1 | 18.0 | 122 | 13.8 | -5.23 |
| 8 x 4/0.5 | 28.2 | 27.3 | 157 | 11.6 | -5.02 |

The figures are at fs_hot. Fewer 4/1 units leave more error at the bottom of the staircase,
and an odd count cannot be drawn in a common-centroid row. More units, or longer ones, lower
the pole and lengthen the residual. Four 4/1 units give the former residual with a higher pole,
and their eight fingers fit the width that the four 4/2 units took. Units of L = 1 cost 1.1 to
1.4 dB of loop gain at every corner. The row was drawn as eight shared-diffusion fingers, clean
in DRC and matched in LVS (section OTA of the drawn core's notes).

On the extracted core at fs_hot (`signoff sim signoff/bogtally.toml BENCH --corner fs_hot`,
2026-12-23):

| figure | bench | 2 x 4/2 | 4 x 4/1 (chosen) |
|---|---|---|---|
| int-side device Vsd at int = 0.15 V | stability | 87 mV | 126 mV |
| follower error at int = 0.15 V | stability | 21.9 mV | 14.1 mV |
| mirror pole | stability | 21.3 MHz | 24.3 MHz |
| phase margin | stability | 83.6 deg | 82.9 deg |
| fine step | step | 0.835 mV | 0.773 mV |
| fine step over 512 counts | count | 0.704 mV | 0.693 mV |
| coarse ratio | coarse | 3.09 | 3.30 |

## State
The 4/1 mirror is kept. On the first try it raised the step nonuniformity over the 30 fixed seeds
at tt from 3.28% to 4.70% (note "Step nonuniformity with the 4/1 mirror"), and with the coarse
wait in the shaper and the redrawn counter cell it reads 3.48%, against 3.11% with the 4/2
mirror (`signoff sim signoff/bogtally.toml step --corner tt --samples 30`, 2026-12-23). With the
4/2 mirror on the same circuits the model's mean step missed the transistors' by 9.97% at fs_hot
and the 16-count step there was 0.817 mV (clean-clone sign-off run, 2026-12-23). With the 4/1
mirror they are 4.97% and within the step row (model bench at fs_hot, same date). The follower
error at int = 0.15 V is still 14.1 mV at fs_hot, against 1 mV, as the five-transistor
follower's gain allows.
