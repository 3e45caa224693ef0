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
| vrefl, vrefh | reference | vrefh - vrefl = 0.100 V | swing of the packet cells |
| clear | digital in | 1 resets, at least 200 ns | sel must be high when clear falls |
| range | digital in | 1 selects the coarse step | changed at least 100 ns before the next avalanche |
| sel | digital in | 1 selects the row | may go low while counting |
| col | analog out | about int + 0.6 V | shared column line |

## Operation

| figure | tt | ss_cold | ff_hot | fs_hot |
|---|---|---|---|---|
| fine step, mean of 512 counts (mV) | 0.691 | 0.706 | 0.675 | 0.697 |
| int after 512 fine counts (V) | 0.503 | 0.511 | 0.495 | 0.506 |
| fine step in the coarse bench (mV) | 0.695 | 0.709 | 0.68 | 0.706 |
| coarse step at 30 ns spacing (mV) | 2.67 | 2.67 | 2.63 | 2.63 |
| fine dead time (ns) | 4.5 | 5.75 | 4 | 4.5 |
| coarse dead time (ns) | 4.25 | 5.25 | 3.5 |  |
| latest second step of a coarse pair (ns) | 29.6 | 29.4 | 30.6 | 30.5 |
| pixel supply current at 10 Mcounts/s, fine range (uA) | 3.79 | 3.64 | 4.04 | 3.79 |
| pixel supply current at 10 Mcounts/s, coarse range (uA) | 3.97 | 3.76 | 4.26 | 3.99 |

The fine range holds 512 counts and the coarse range about 128 over the same swing. The pixel
supply current excludes the column source and the shared bias masters.

A dead time is the least spacing from which every pair of avalanches counts two whole steps.
In the coarse range the shaper holds each sequence until the follower has recovered from the
last coarse swing return, so a second avalanche inside that wait is counted when the wait ends,
up to the latest second step above, and a third one inside it is lost. The coarse range keeps up
with avalanches 30 ns apart.

## Area

| block | area (um2) |
|---|---|
| counter_cell | 1635.5 |
| ota | 698.2 |

The drawn core with both blocks is 39.88 x 44.90 um (1790.6 um2, `make layout`). Quench, shaper
and readout are not drawn. A pixel estimate adds their 75 transistors at about 3 um2 each
with their wiring, 225 um2, for about 2016 um2 in all.

![Drawn core](layout.png)

## Specification

Each row at each corner, on the channel with the extracted core unless it says model. A row
marked pending stands in the pending list with its reason and best figure.

| row | limit | tt | ss_cold | ff_hot | fs_hot | source | state |
|---|---|---|---|---|---|---|---|
| mean fine step on Cint over 512 counts (`fine_step`) | at least 0.595 mV, at most 0.805 mV | 0.6908 | 0.7062 | 0.6748 | 0.6969 | schematic, core extracted | met |
| mean of the last 64 of the 512 fine steps (`fine_unsaturated`) | at least 0.595 mV, at most 0.805 mV | 0.6675 | 0.6843 | 0.6509 | 0.6648 | schematic, core extracted | met |
| Cint voltage after 512 fine counts from reset (`staircase_top`) | at most 0.56 V | 0.5032 | 0.5112 | 0.4948 | 0.5063 | schematic, core extracted | met |
| largest \|DNL\| over 128 fine counts at 20 ns pulse spacing (`dnl`) | at most 0.5 LSB | 0.03234 | 0.02566 | 0.03853 | 0.03951 | schematic, core extracted | met |
| fine step sigma over mean, 30 mismatch seeds, untrimmed (`nonuniformity`) | at most 0.04 | 0.03481 |  |  |  | schematic, core extracted | met |
| mean coarse step over mean fine step (`coarse_ratio`) | at least 3.6, at most 4.4 | 3.85 | 3.768 | 3.863 | 3.724 | schematic, core extracted | met |
| \|final count shift\| from 50 mV pk-pk square VDD ripple with 1 ns edges during 64 counts (`supply_ripple`) | at most 1 LSB | 0.5672 | 0.5469 | 0.5751 | 0.5345 | schematic, core extracted | met |
| \|Cint change\| over a 100 us hold (`droop`) | at most 1 LSB |  |  | 0.005387 |  | schematic, core extracted | met |
| pixel VDD current at 10 Mcounts/s, column source excluded (`supply_current`) | at most 4 uA | 3.965 |  |  |  | schematic, core extracted | met |
| avalanches not read out as exactly one step at the column, over 512 counts (`function_typical`) | at most 0 | 0 |  |  |  | schematic, core extracted | met |
| avalanches not read out as exactly one step at the column, over 512 counts (`function`) | at most 0 | 0 | 0 | 0 | 0 | schematic, core extracted | met |
| avalanches not read out as exactly one step at the column, 16 counts, in each of 30 mismatch seeds (`function_mismatch`) | at most 0 | 0 |  |  |  | schematic, core extracted | met |
| OTA follower loop phase margin with its guard load, worse of fine and coarse range (`ota_stability`) | at least 60 deg | 83.85 | 84.63 | 83.08 | 82.8 | schematic, core extracted | met |
| model: largest \|INL\| over 512 fine counts (`model_inl`) | at most 1.5 LSB | 5.293 | 4.938 | 5.5 | 8.798 | model | missed, pending |
| \|model mean step - transistor mean step\| over transistor mean step (`model_agreement`) | at most 5 % | 0.9356 | 1.428 | 0.6467 | 2.023 | model | met |
| model: \|m - n/(1+n T_dead)\| over n/(1+n T_dead) for a Poisson train at a known rate (`model_dead_time`) | at most 2 % | 0.01728 | 0.01798 | 0.02358 | 0.01728 | model | met |
| fine step sigma over mean, 30 mismatch seeds, untrimmed (`nonuniformity_stretch`) | at most 0.02 | 0.03481 |  |  |  | schematic, core extracted | stretch, missed |
| largest \|INL\| over 512 fine counts, extracted core (`inl_stretch`) | at most 1 LSB | 5.231 | 4.889 | 5.402 | 8.137 | schematic, core extracted | stretch, missed |
| shaped pulse width, so the switch edges stay slow and the guard settles at 20 ns spacing (`pulse_width`) | at least 2 ns, at most 5 ns | 3.005 | 3.675 | 2.624 | 2.895 | schematic, core extracted | met |
| smallest gap between consecutive switch phases (`phase_gaps`) | at least 0.3 ns | 0.416 | 0.585 | 0.316 | 0.385 | schematic, core extracted | met |
| largest \|guard - int\| over int = 0.15 to 0.56 V (`follower_error`) | at most 1 mV | 8.647 | 9.287 | 8.304 | 14.1 | schematic, core extracted | missed, pending |
| \|count shift\| when the row is deselected while counting, sel high at clear and at readout (`select_shift`) | at most 0.5 LSB | 0.02962 | 0.02558 | 0.04516 | 0.04007 | schematic, core extracted | met |
| fine-range avalanche pairs 0 to 25 ns apart, at the bottom and the top of the staircase, that leave more than 0.1 LSB from a whole number of steps (`partial_steps`) | at most 0 | 0 | 0 | 0 | 0 | schematic, core extracted | met |
| coarse-range avalanche pairs 0 to 25 ns apart that leave more than 0.1 of a coarse step from a whole number of steps (`coarse_partial_steps`) | at most 0 | 0 | 0 | 0 | 4 | schematic, core extracted | missed, pending |
| smallest coarse pair spacing from which every wider pair counts two whole coarse steps (`coarse_dead_time`) | at most 25 ns |  |  |  |  | schematic, core extracted | not measured |
| \|Cint change\| over a 100 us hold, every corner (`droop_corners`) | at most 1 LSB | 0.001422 | 0.001243 | 0.005387 | 0.007844 | schematic, core extracted | met |
| pixel VDD current at 10 Mcounts/s, every corner (`supply_current_corners`) | at most 4 uA | 3.965 | 3.764 | 4.262 | 3.987 | schematic, core extracted | stretch, missed |

The drawn core's own configuration:

| row | limit | tt | ss_cold | ff_hot | fs_hot | source | state |
|---|---|---|---|---|---|---|---|
| mean fine step on Cint over 16 counts, extracted counter cell and OTA (`core_fine_step`) | at least 0.595 mV, at most 0.805 mV | 0.7227 | 0.734 | 0.7082 | 0.7642 | core alone, extracted | met |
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
the worst of the six is 0.936 %, and from the bottom of the fine range the model predicts
0.7215 mV against 0.7228 mV on the transistors. Its fine dead time is
4.5 ns, its coarse dead time 4.25 ns, and its end-point INL
5.29 LSB over 512 counts. The model drops an avalanche closer than the dead time
of its range, and does not hold back a coarse avalanche for the wait.

## Count response

![Count rate against photon rate](plots/count_response.png)

Model at tt with its fine dead time of 4.5 ns from the pair sweep, on the arrivals of each train.

| train (Mcounts/s) | photons | arrivals | channel counts | model, non-paralyzable | model, paralyzable | n/(1+nT) | n exp(-nT) |
|---|---|---|---|---|---|---|---|
| 30 | 293 | 289 | 258 | 261 | 259 | 258.9 | 256.8 |
| 100 | 475 | 448 | 317 | 346 | 322 | 332.7 | 309.8 |

The channel follows the paralyzable response: at 100 Mcounts/s it counts 317 of 475 photons, against 322 counts of the model in its paralyzable mode and 346 in its non-paralyzable mode on the same train with T_dead = 4.5 ns. A photon that arrives while the anode recovers after the passive quench starts a new avalanche and restarts the recovery, so the channel is dead for longer than T_dead after a close pair.

Section 3 of "Dynamic range extension for photon counting arrays" gives the paralyzable
response m = n exp(-n T_dead) for passive recharge and the non-paralyzable one,
m = n/(1 + n T_dead), for active event-driven recharge. The model applies the non-paralyzable
response by default, as the specification names it, and the paralyzable one when it is run with
`+response=paralyzable`. The marks in the plot are the model's own Poisson trains of 20000
avalanches in each mode.
