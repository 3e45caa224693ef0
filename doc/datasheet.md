<!-- Generated file: make datasheet (tools/datasheet.py) writes it and the plots in doc/plots/ from the runs named below. -->
# Bogtally datasheet

Bogtally is an in-pixel analog photon counter for a SPAD imager in SKY130. Each avalanche moves
one charge packet, a 10 fF MIM cell swung by 0.1 V, into a 1.4 pF integration capacitor Cint.
The pixel voltage int climbs by about 0.7 mV a count from the 0.15 V reset level, for 512 counts
in the fine range. The range pin adds three packet cells for a coarse step of about four fine
steps. A five-transistor follower holds the switches' well at the int level, and a pfet source
follower with row select drives a shared column.

The figures below come from `signoff run signoff/bogtally.toml` and
`signoff run signoff/bogtally_core.toml` (2026-12-23), with the counter cell and the OTA extracted
from their layout (capacitance only) and the other blocks as schematics with wire-load
estimates. signoff counts such a figure as schematic, because part of the channel has no
layout. The drawn core's own rows run on the counter cell and the OTA alone, fed by bench
sources, and count as extracted. The count response comes from `make highrate` (2026-12-23). Mismatch rows use 30 fixed
seeds at tt.

## Pins

| pin | kind | level | use |
|---|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V, 0 V | every transistor of the pixel |
| vnw | bias | VDD level, quiet | deep n-well and the follower's input wells |
| anode | analog in | 0 to 1.5 V | SPAD anode, cathode at breakdown plus 1.5 V |
| vq, vbp | bias | from the column's bias block | quench current, OTA tail and column source |
| vrst | reference | 0.15 V | reset level of Cint |
| vrefl, vrefh | reference | vrefl 0.2 V and vrefh 0.3 V, the levels at which the benches run | swing of the packet cells |
| clear | digital in | 1 resets, at least 200 ns, and at least 3 us for the first clear after VDD and iref come up | sel must be high when clear falls; no count starts while clear is high, and a held coarse avalanche is dropped |
| range | digital in | 1 selects the coarse step | changed only while clear is high |
| sel | digital in | 1 selects the row | may go low while counting; col settles within 0.1 LSB 0.83 us after sel rises, to a level 0.01 to 0.15 LSB from a row selected throughout (0.68 to 0.83 us at tt, ss_cold, ff_hot and fs_hot after 950 ns low with 16 counts; select bench run to 2.65 us after sel rises, 2026-12-24) |
| col | analog out | about int + 0.6 V | shared column line |
| vddc | supply | the pixels' vdd net | supply of the column source and the bias block. It must be the pixels' vdd net, since vbp is decoupled to it. With vddc quiet while vdd ripples, the supply ripple row fails. |

## Operation

| figure | tt | ss_cold | ff_hot | fs_hot |
|---|---|---|---|---|
| fine step, mean of 512 counts (mV) | 0.69 | 0.705 | 0.673 | 0.695 |
| int after 512 fine counts (V) | 0.503 | 0.511 | 0.494 | 0.506 |
| fine step in the coarse bench (mV) | 0.695 | 0.711 | 0.679 | 0.707 |
| coarse step in the coarse bench (mV) | 2.71 | 2.71 | 2.66 | 2.62 |
| fine dead time (ns) | 4.75 | 6.25 | 4.75 | 4.75 |
| coarse dead time (ns) | 4.5 | 5.75 | 4.5 | 4.5 |
| coarse wait, first avalanche to a held second count (ns) | 28.8 | 28.3 | 32.1 | 30.7 |
| highest coarse count rate, 1 / coarse wait (Mcounts/s) | 34.7 | 35.4 | 31.2 | 32.5 |
| latest second step of a coarse pair (ns) | 31.1 | 31.7 | 33.6 | 33.2 |
| pixel supply current at 10 Mcounts/s, fine range (uA) | 3.74 | 3.6 | 4.07 | 3.74 |
| pixel supply current at 10 Mcounts/s, coarse range (uA) | 3.88 | 3.72 | 4.24 | 3.89 |

The fine range holds 512 counts and the coarse range about 128 over the same swing. The pixel
supply current excludes the column source and the shared bias masters.

A dead time is the least spacing from which every pair of avalanches counts two whole steps.
In the coarse range the shaper holds each sequence until the follower has recovered from the
last coarse swing return, so a second avalanche inside that wait is counted when the wait ends,
up to the latest second step above, and a third one inside it is lost. The coarse range
therefore counts at most one avalanche per wait, and the highest coarse count rate above is
1 / wait. The wait is the longest of the held pairs of the pairs bench at that corner.

## Step after a short gap

![Second step against pair spacing](plots/second_step.png)

The second step of a pair over an isolated step, against the spacing of the pair, from the
pairs bench at each corner. The fine pairs run from the bottom and from the top of the
staircase. Below the dead time the second avalanche is lost and the pair is left out of the
plot. Above it the second step is short while guard recovers from the first swing return, so
under Poisson arrivals the step depends on the time since the last count. The pairs bench's
post script writes the points in `second_step.csv` in its run folder.

## Area

| block | area (um2) |
|---|---|
| counter_cell | 1635.5 |
| ota | 698.2 |

The drawn core with both blocks is 39.88 x 44.90 um (1790.6 um2, `make layout`). Quench, shaper
and readout are not drawn. A pixel estimate adds their 85 transistors at about 3 um2 each
with their wiring, 255 um2, for about 2046 um2 in all.

![Drawn core](layout.png)

## Specification

Each row at each corner, on the channel with the extracted core unless it says model. A row
marked pending stands in the pending list with its reason and best figure.

| row | limit | tt | ss_cold | ff_hot | fs_hot | source | state |
|---|---|---|---|---|---|---|---|
| mean fine step on Cint over 512 counts (`fine_step`) | at least 0.595 mV, at most 0.805 mV | 0.6895 | 0.7049 | 0.6731 | 0.6955 | schematic, core extracted | met |
| mean of the last 64 of the 512 fine steps (`fine_unsaturated`) | at least 0.595 mV, at most 0.805 mV | 0.6658 | 0.6824 | 0.6491 | 0.6632 | schematic, core extracted | met |
| Cint voltage after 512 fine counts from reset (`staircase_top`) | at most 0.56 V | 0.5025 | 0.5106 | 0.4939 | 0.5056 | schematic, core extracted | met |
| largest \|DNL\| over 128 fine counts at 20 ns pulse spacing (`dnl`) | at most 0.5 LSB | 0.03304 | 0.02684 | 0.03835 | 0.03956 | schematic, core extracted | met |
| fine step sigma over mean, 30 mismatch seeds, untrimmed (`nonuniformity`) | at most 0.04 | 0.0328 |  |  |  | schematic, core extracted | met |
| mean coarse step over mean fine step (`coarse_ratio`) | at least 3.6, at most 4.4 | 3.899 | 3.814 | 3.919 | 3.704 | schematic, core extracted | met |
| \|final count shift\| from 50 mV pk-pk square VDD ripple with 1 ns edges during 64 counts (`supply_ripple`) | at most 1 LSB | 0.5648 | 0.5472 | 0.5706 | 0.5282 | schematic, core extracted | met |
| \|Cint change\| over a 100 us hold (`droop`) | at most 1 LSB |  |  | 0.005422 |  | schematic, core extracted | met |
| pixel VDD current at 10 Mcounts/s, column source excluded (`supply_current`) | at most 4 uA | 3.882 |  |  |  | schematic, core extracted | met |
| avalanches not read out as exactly one step at the column, over 512 counts (`function_typical`) | at most 0 | 0 |  |  |  | schematic, core extracted | met |
| avalanches not read out as exactly one step at the column, over 512 counts (`function`) | at most 0 | 0 | 0 | 0 | 0 | schematic, core extracted | met |
| avalanches not read out as exactly one step at the column, 16 counts, in each of 30 mismatch seeds (`function_mismatch`) | at most 0 | 0 |  |  |  | schematic, core extracted | met |
| OTA follower loop phase margin with its guard load, worse of fine and coarse range (`ota_stability`) | at least 60 deg | 83.85 | 84.63 | 83.08 | 82.8 | schematic, core extracted | met |
| model: largest \|INL\| over 512 fine counts (`model_inl`) | at most 1.5 LSB | 5.384 | 5.062 | 5.577 | 8.847 | model | missed, pending |
| \|model mean step - transistor mean step\| over transistor mean step (`model_agreement`) | at most 5 % | 1.369 | 1.985 | 0.9034 | 3.364 | model | met |
| model: \|m - n/(1+n T_dead)\| over n/(1+n T_dead) for a Poisson train at a known rate (`model_dead_time`) | at most 2 % | 0.0132 | 0.0567 | 0.0132 | 0.0132 | model | met |
| fine step sigma over mean, 30 mismatch seeds, untrimmed (`nonuniformity_stretch`) | at most 0.02 | 0.0328 |  |  |  | schematic, core extracted | stretch, missed |
| largest \|INL\| over 512 fine counts, extracted core (`inl_stretch`) | at most 1 LSB | 5.311 | 5.008 | 5.475 | 8.172 | schematic, core extracted | stretch, missed |
| shaped pulse width, so the switch edges stay slow and the guard settles at 20 ns spacing (`pulse_width`) | at least 2 ns, at most 5 ns | 3.311 | 4.245 | 3.465 | 3.099 | schematic, core extracted | met |
| smallest gap between consecutive switch phases (`phase_gaps`) | at least 0.3 ns | 0.535 | 0.781 | 0.395 | 0.516 | schematic, core extracted | met |
| largest \|guard - int\| over int = 0.15 to 0.56 V (`follower_error`) | at most 1 mV | 8.647 | 9.287 | 8.304 | 14.1 | schematic, core extracted | missed, pending |
| \|count shift\| when the row is deselected while counting, sel high at clear and at readout (`select_shift`) | at most 0.5 LSB | 0.02743 | 0.0249 | 0.04265 | 0.04251 | schematic, core extracted | met |
| fine-range avalanche pairs 0 to 25 ns apart, at the bottom and the top of the staircase, that leave more than 0.1 LSB from a whole number of steps (`partial_steps`) | at most 0 | 0 | 0 | 0 | 0 | schematic, core extracted | met |
| coarse-range avalanche pairs 0 to 25 ns apart that leave more than 0.1 of a coarse step from a whole number of steps (`coarse_partial_steps`) | at most 0 | 0 | 0 | 0 | 0 | schematic, core extracted | met |
| smallest coarse pair spacing from which every wider pair counts two whole coarse steps (`coarse_dead_time`) | at most 25 ns | 4.5 | 5.75 | 4.5 | 4.5 | schematic, core extracted | met |
| new frame's level after two coarse avalanches that end 10 ns before the clear falls, against a clear with none (`clear_held`) | at most 0.1 LSB | 0.0002857 | 0.0004286 | 0.001 | 0.001143 | schematic, core extracted | met |
| model's coarse Poisson train at 30 Mcounts/s against the held response n/(n W + exp(-n (W - T_dead))), W the coarse wait (`model_hold`) | at most 2 % | 0.01528 | 0.02381 | 0.08027 | 0.06793 | model | met |
| \|Cint change\| over a 100 us hold, every corner (`droop_corners`) | at most 1 LSB | 0.001424 | 0.001244 | 0.005422 | 0.007858 | schematic, core extracted | met |
| pixel VDD current at 10 Mcounts/s, every corner (`supply_current_corners`) | at most 4 uA | 3.882 | 3.719 | 4.24 | 3.89 | schematic, core extracted | stretch, missed |

The drawn core's own configuration:

| row | limit | tt | ss_cold | ff_hot | fs_hot | source | state |
|---|---|---|---|---|---|---|---|
| mean fine step on Cint over 16 counts, extracted counter cell and OTA (`core_fine_step`) | at least 0.595 mV, at most 0.805 mV | 0.7178 | 0.7294 | 0.7039 | 0.763 | core alone, extracted | met |
| follower loop phase margin with its guard load, extracted OTA, worse of fine and coarse range (`core_ota_stability`) | at least 60 deg | 83.98 | 84.77 | 83.19 | 82.91 | core alone, extracted | met |

## Staircase and linearity

![Staircase and INL](plots/staircase.png)

The end-point INL of 5 to 6 LSB follows the follower's error, which falls by about 8 mV from
the bottom of the staircase to the top, and each count carries the packet's capacitance times
that error. The step against the int level shows the same slope.

![Step against the int level](plots/step_level.png)

## Supply ripple

![Count shift from VDD ripple](plots/ripple.png)

A 50 mV square ripple with 1 ns edges, in six phases against the pulses, during 64 counts.

## Model

`model/bogtally.sv` is a real-number model of the channel whose parameters come from block runs
at each corner (`signoff sim signoff/bogtally.toml model`). The model bench compares its mean
step with 16-count transistor runs from resets at 0.15, 0.35 and 0.50 V in both ranges. At tt
the worst of the six is 1.37 %, and from the bottom of the fine range the model predicts
0.7206 mV against 0.7219 mV on the transistors. Its fine dead time is
4.75 ns, its coarse dead time 4.5 ns, and its end-point INL
5.38 LSB over 512 counts. The model drops an avalanche closer than the dead time
of its range. In the coarse range it holds the first avalanche after the dead time until the
coarse wait ends, as the shaper does, with the wait of 27.5 ns taken from the
transistors' pair sweep, and its coarse Poisson train at 30 Mcounts/s is within
0.015 % of the held response m = n / (n W + exp(-n (W - T_dead))).

## Count response

![Count rate against photon rate](plots/count_response.png)

Model at tt with its fine dead time of 4.75 ns from the pair sweep, on the arrivals of each train.

| train (Mcounts/s) | photons | arrivals | channel counts | model, non-paralyzable | model, paralyzable | n/(1+nT) | n exp(-nT) |
|---|---|---|---|---|---|---|---|
| 30 | 293 | 289 | 255 | 258 | 256 | 257.2 | 254.9 |
| 100 | 475 | 448 | 306 | 342 | 315 | 327.3 | 302.5 |

The channel follows the paralyzable response: at 100 Mcounts/s it counts 306 of 475 photons, against 315 counts of the model in its paralyzable mode and 342 in its non-paralyzable mode on the same train with T_dead = 4.75 ns. A photon that arrives while the anode recovers after the passive quench starts a new avalanche and restarts the recovery, so the channel is dead for longer than T_dead after a close pair.

Model at tt in the coarse range with its wait W of 27.48 ns and its coarse dead time of 4.5 ns from the pair sweep, on the arrivals of each train. The two formulas are the held response in each mode.

| train (Mcounts/s) | photons | arrivals | channel counts | model, non-paralyzable | model, paralyzable | n/(nW+exp(-n(W-T))) | paralyzable, held |
|---|---|---|---|---|---|---|---|
| 30 | 135 | 134 | 99 | 100 | 99 | 97.3 | 96.9 |
| 100 | 236 | 220 | 84 | 88 | 88 | 87.1 | 86.6 |

In the coarse range, with W = 27.48 ns and T_dead = 4.5 ns, at 30 Mcounts/s the channel counts 99 of 135 photons and the model 100 non-paralyzable and 99 paralyzable, nearer in its paralyzable mode, and at 100 Mcounts/s the channel counts 84 of 236 photons and the model 88 non-paralyzable and 88 paralyzable, nearer in its non-paralyzable mode.

The mean step depends on the time since the last count, so it falls slightly with the count rate.

Mean step of the model at tt, in mV a count, on seeded Poisson trains of 16384 avalanches in frames of 512 (fine) and 128 (coarse) from a clear, non-paralyzable.

| range | 1 Mcounts/s | 10 Mcounts/s | 30 Mcounts/s |
|---|---|---|---|
| fine | 0.6900 | 0.6875 | 0.6837 |
| coarse | 2.6861 | 2.6731 | 2.6654 |

Section 3 of "Dynamic range extension for photon counting arrays" gives the paralyzable
response m = n exp(-n T_dead) for passive recharge and the non-paralyzable one,
m = n/(1 + n T_dead), for active event-driven recharge. The model applies the non-paralyzable
response by default, as the specification names it, and the paralyzable one when it is run with
`+response=paralyzable`. The marks in the plot are the model's own Poisson trains of 20000
avalanches in each mode.
