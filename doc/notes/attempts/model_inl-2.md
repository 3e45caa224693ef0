# Model INL, attempt 2: level-dependent capacitance on int

## What was tried
Each count carries (Cp + Cpp) times the follower error, about 0.10 fC more at int = 0.15 V than
at 0.55 V at tt, so the step is about 9% larger at the bottom of the staircase. A capacitance on
int that is 9% larger at the bottom cancels that bow without touching the follower. We placed
nfet_01v8 devices in depletion on int: gate on int, body on vss, drain and source on vnw. With
the drain and source 1.2 V or more above the gate the channel never inverts, so the device is a
depletion capacitor that falls as int rises, and it does not follow VDD. One 10/10 unit gives
(one-device ngspice run at tt, 27 C, 1 MHz, 2026-12-23):

| int V | 0.15 | 0.25 | 0.35 | 0.45 | 0.55 |
|---|---|---|---|---|---|
| C of one 10/10 unit, fF | 188.2 | 179.1 | 171.2 | 164.2 | 158.1 |

The curve is the same to 0.01 fF with drain and source at 1.7, 1.8 and 1.9 V. Like the error,
it falls faster at the bottom. The MIM part of Cint was cut to keep the total near the landed
one, so the step stays inside the step rows.

| variant | MIM cells on int | depletion units | change |
|---|---|---|---|
| landed | 140 | none | none |
| mos5_6 | 62 | 5 x 10/10 | first sizing, total C kept at tt |
| mos5_12_3 | 54 | 5 x 10/10 | eight cells fewer, to centre the step over the corners |

## Runs
The counter cell's schematic was edited in this worktree and simulated as a schematic, because
the drawn cell was not changed and its extracted netlist would not carry the edit:

    signoff sim signoff/bogtally.toml model --corner CORNER --schematic --out build/m_VARIANT/CORNER
    signoff sim signoff/bogtally.toml model --corner tt --at vdd=1.7 --schematic --out build/m_VARIANT___at_vdd_1.7/tt
    signoff sim signoff/bogtally.toml model --corner tt --at vdd=1.9 --schematic --out build/m_VARIANT___at_vdd_1.9/tt

on 2026-12-23, one run at a time, 165 to 182 s a run. The landed figures are the baseline of
attempt 1 (`--out build/base_model/CORNER`, same date).

## Results
Step is the model's mean step over the 512 counts, and top its level after them.

| variant | corner | INL LSB | step mV | top V | model against transistors |
|---|---|---|---|---|---|
| landed | tt | 5.34 | 0.694 | 0.505 | 0.65% |
| landed | ss_cold | 4.74 | 0.707 | 0.512 | 0.61% |
| landed | ff_hot | 5.19 | 0.680 | 0.498 | 1.54% |
| landed | fs_hot | 6.26 | 0.692 | 0.504 | 4.56% |
| mos5_6 | tt | 0.047 | 0.661 | 0.488 | 0.18% |
| mos5_6 | ss_cold | 0.58 | 0.737 | 0.527 | 0.11% |
| mos5_6 | ff_hot | 0.26 | 0.586 | 0.450 | 0.32% |
| mos5_6 | fs_hot | 1.44 | 0.594 | 0.454 | 3.02% |
| mos5_6 | tt, 1.7 V | 0.047 | 0.662 | | 0.19% |
| mos5_6 | tt, 1.9 V | 0.077 | 0.660 | | 0.16% |
| mos5_12_3 | tt | 0.25 | 0.697 | 0.507 | 0.15% |
| mos5_12_3 | ss_cold | 0.94 | 0.782 | 0.550 | 0.09% |
| mos5_12_3 | ff_hot | 0.11 | 0.614 | 0.465 | 0.26% |
| mos5_12_3 | fs_hot | 1.24 | 0.622 | 0.468 | 2.93% |
| mos5_12_3 | tt, 1.7 V | 0.30 | | | 0.17% |
| mos5_12_3 | tt, 1.9 V | 0.22 | | | 0.14% |

Both sizings meet the 1.5 LSB row at the four corners and at 1.7 and 1.9 V at tt. mos5_6 puts
the mean step at ff_hot at 0.586 mV, under the 0.595 mV limit of the fine step row, because the
depletion devices do not follow the MIM corner, so eight MIM cells were taken out. The model's
dead-time rows stay at 0.017 to 0.024%, and its switch charge and dq/dVDD are those of the
landed cell.

The spread of mos5_12_3 is 0.11 to 1.24 LSB over the four corners and 0.22 to 0.30 LSB over
VDD at tt. The capacitor is sized for the tt slope, so the INL left follows how far each
corner's error span is from tt's (8.6 mV at ss_cold, 9.0 at tt, 9.6 at ff_hot, 14.5 at
fs_hot). At ss_cold the slightly smaller span is over-corrected, and at fs_hot the larger span
is under-corrected and takes 1.24 of the 1.5 LSB.

## Count bench
The transistors of mos5_12_3 were run through the count bench at the four corners, two at a
time (`signoff sim signoff/bogtally.toml count --corner CORNER --schematic --out
build/c_mos5_12_3/CORNER` at ss_cold and ff_hot, and `--out build/c_clean/CORNER` at tt and
fs_hot with the counter cell as committed, the same circuit with its cells renamed),
2026-12-23, 594 to 663 s a run.

| corner | fine step mV | last 64 steps mV | top V | INL LSB | miscounts |
|---|---|---|---|---|---|
| tt | 0.698 | 0.699 | 0.507 | 0.29 | 0 |
| ss_cold | 0.782 | 0.787 | 0.550 | 1.00 | 0 |
| ff_hot | 0.615 | 0.614 | 0.464 | 0.11 | 0 |
| fs_hot | 0.625 | 0.619 | 0.470 | 2.48 | 0 |

Every row of the count bench is met except the 1 LSB stretch INL at ss_cold (1.002) and fs_hot
(2.48), which the landed circuit misses by far more (4.89 and 8.14 LSB extracted). At fs_hot the
transistors read twice the model's INL. The other benches (step with its 30 seeds, dnl,
coarse, ripple, droop, pairs, power, select) were not run with this change.

## Why it does not close the row yet
- The capacitor is in the schematic only. The drawn counter cell has 140 MIM cells and no
  depletion devices, so LVS of the counter cell will not match until it is drawn. Five 10/10
  devices (500 um2) fit under the array only if the OTA and the switches leave room, which has
  not been checked.
- The step now follows the MIM corner and the nfet's oxide and doping apart, since Cint is no
  longer a count of unit cells. The mean step spreads from 0.614 to 0.782 mV over the corners
  (model), against 0.680 to 0.707 mV landed, and ss_cold sits 3% inside the 0.805 mV limit and
  0.010 V inside the 0.56 V staircase top.
- fs_hot has 0.26 LSB of margin, and it is the corner whose error span moves most with process.
- The kit models have no gate leakage, so the droop bench cannot see any leakage of 500 um2 of
  thin gate oxide into Cint, and that must be judged from silicon data or another source before
  it is taken.
- The budgets of the plan for Ci (50 fF or less, varying by at most 10 fF) no longer hold by
  design, since Ci is now 200 to 320 fF and varies by about 140 fF. The model's Cint is still
  140 unit cells, and the rest of the node shows as Ci, which its own figures carry.
- vnw now couples into int through the depletion devices' overlap capacitance, so vnw must stay
  as quiet as its pin row says.

Other attempts on this row: "Model INL, attempt 1: highest-gain follower" and "Model INL,
attempt 3: channel charge of the packet switches".
