# Bogtally

Bogtally is an in-pixel analog photon counter for a SPAD imager on SKY130. Every avalanche of
the SPAD moves one charge packet of 1 fC (a 10 fF MIM cell swung by 0.1 V) into a 1.4 pF
integration capacitor, so the pixel voltage climbs by 0.7 mV per count, up to 512 counts from a
0.15 V reset level. A range pin adds three more packet cells for a coarse step of four fine
steps. Cp and Cint are built from one unit MIM cell, so the step is a count of cells times a
reference swing and does not follow VDD or the kit's capacitor corner. A five-transistor
follower holds the switches' well and their inner nodes at the Cint voltage, so the switches
leak nothing into Cint while a count is held. In the coarse range the shaper holds each count
until the follower has recovered from the last coarse swing return, and while the range is fine
the coarse cells sit on their own swing node at vrefl with their top plate tied to guard. A pfet
source follower with row select in its drain puts the count on a shared column.

```
 SPAD ──► quench ──► shaper ──hold, xfer, swh, swl──► counter_cell ◄── clear, range
 (bench)    ▲ vq       ▲ range, vq, vbp               │ 144 unit MIM   ◄── vrst, vrefl, vrefh
            │                                         │       guard ◄──┐
            │                                         ▼                │
            │                                       int ──────────► ota ◄── vbp
            │                                         │
            │                              sel ──► readout ──► col ◄── column
            └───────────── bias (iref) ──► vbp, vq
```

Every block is transistors and the whole channel counts at every corner. The counter cell and
the follower are drawn in Magic from the kit's device generators, clean in DRC and LVS, and the
channel benches simulate them extracted. Quench, shaper, readout, column and bias stay
schematic, with wire-load estimates. The core's own configuration runs its two rows on the
counter cell and the OTA alone, fed by bench sources with the shaper's output stages, the
readout's input device and the bias master (note on the core benches). A real-number
SystemVerilog model of the channel takes its parameters from block runs at each corner, and the
datasheet (doc/datasheet.md) gives every row with its figure and source.

## Pixel and column pins

| pin | kind | level | use |
|---|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V, 0 V | every transistor of the pixel |
| vnw | bias | VDD level, quiet | deep n-well and the follower's input wells; carries leakage only and must be routed apart from vdd |
| anode | analog in | 0 to 1.5 V | SPAD anode, cathode at breakdown plus 1.5 V |
| vq, vbp | bias | from the column's bias block | quench current, OTA tail and column source |
| vrst | reference | 0.15 V | reset level of Cint |
| vrefl, vrefh | reference | vrefl 0.2 V and vrefh 0.3 V, the levels at which the benches run | swing of the packet cells |
| clear | digital in | 1 resets, at least 200 ns, and at least 3 us for the first clear after VDD and iref come up | sel must be high when clear falls; no count starts while clear is high, and a held coarse avalanche is dropped |
| range | digital in | 1 selects the coarse step | changed only while clear is high |
| sel | digital in | 1 selects the row | may go low while counting |
| col | analog out | about int + 0.6 V | shared column line, loaded by one column source |
| vddc | supply | the pixels' vdd net | supply of the column source and the bias block. It must be the pixels' vdd net, since vbp is decoupled to it. With vddc quiet while vdd ripples, the supply ripple row fails. |

The select rule matters: a row cleared while deselected starts from a different follower
channel charge and reads 7.8 LSB away from a row selected throughout, at tt
(`signoff sim signoff/bogtally.toml clear_unselected --corner tt`, 2026-12-22). No row runs that
bench, so `signoff run` leaves it out.

The range rule keeps a coarse avalanche that is held for the coarse wait from starting its
count in the fine range, since clear empties the shaper's request latch and timer, and it gives
guard time to settle. The range bench holds a coarse avalanche across the clear fall and reads
the new frame's level against a clear with no avalanche (`clear_held_lsb`, note on clear and a
held coarse avalanche). The coarse and pairs benches change range between groups of counts
without a clear, as a test condition, at least 50 ns after the last count when no avalanche is
held. At the top of a fine
staircase the coarse cells'
swing node and top plate move from their ties to sw and pkt when range rises, which kicks guard
by 4.6 to 5.1 mV, and guard is back within 0.1 mV of int 18 to 21 ns later. Range falling kicks
it by 3.9 to 5.5 mV for 21 to 22 ns (`signoff sim signoff/bogtally.toml range --corner X` at tt,
ss_cold and fs_hot, 2026-12-23). The power-up rule covers the bias line's slew with its 2 pF of
decoupling in the column's bias block and the charging of the follower's tail capacitor, which
take about 2 us and 160 ns at sf, -20 C, 1.7 V by hand calculation (1 uA of iref into 2 pF over
about 1 V, and the design review's T2).

## Results

Figures of the whole channel from `signoff run signoff/bogtally.toml`, run on 2026-12-23 in a
clean clone by the CI script, which ended SIGNOFF OPEN with every miss on the pending list and
all three planted faults caught. The
counter cell and the OTA are simulated extracted from the drawn core (capacitance only), and the
other blocks as schematics with wire-load estimates. signoff marks these figures "on the
schematic", because in each bench some blocks have no layout. The model rows are figures of the
real-number model against those runs. Mismatch rows use 30 fixed seeds at tt. The datasheet
(doc/datasheet.md) gives every row with its limit.

| row | limit | tt | ss_cold | ff_hot | fs_hot | state |
|---|---|---|---|---|---|---|
| fine step, mean of 512 | 0.595 to 0.805 mV | 0.690 | 0.705 | 0.673 | 0.696 | met |
| last 64 fine steps, mean | 0.595 to 0.805 mV | 0.666 | 0.682 | 0.649 | 0.663 | met |
| staircase top after 512 counts | 0.56 V max | 0.503 | 0.511 | 0.494 | 0.506 | met |
| DNL, 128 counts at 20 ns | 0.5 LSB max | 0.033 | 0.027 | 0.038 | 0.040 | met |
| miscounts at the column, 512 counts | 0 | 0 | 0 | 0 | 0 | met |
| miscounts, 16 counts, 30 seeds | 0 | 0 |  |  |  | met |
| step nonuniformity, 30 seeds | 4 % max (2 % stretch) | 3.28 % |  |  |  | met, stretch missed |
| coarse ratio, groups at 45 ns | 3.6 to 4.4 | 3.90 | 3.81 | 3.92 | 3.70 | met |
| count shift, 50 mV VDD ripple, six phases | 1 LSB max | 0.56 | 0.55 | 0.57 | 0.53 | met |
| droop, 100 us hold | 1 LSB max at ff_hot | 0.0014 | 0.0012 | 0.0054 | 0.0079 | met |
| pixel supply current, 10 Mcounts/s, worse range | 4 uA max at tt | 3.88 | 3.72 | 4.24 | 3.89 | met at tt, ff_hot over (stretch) |
| pixel supply current, fine range | 3.85 uA at tt (budget) | 3.74 | 3.60 | 4.07 | 3.74 | budget met |
| shaper charge a count, fine and coarse | | 136, 152 fC | 123, 137 fC | 167, 186 fC | 136, 153 fC | |
| coarse timer and phase drivers, charge a count | 10 fC timer (budget) | 15.1, 64.2 fC | 13.0, 59.0 fC | 17.2, 69.7 fC | 15.7, 62.9 fC | timer budget missed |
| follower phase margin | 60 deg min | 83.9 | 84.6 | 83.1 | 82.8 | met |
| follower error, int 0.15 to 0.56 V | 1 mV max | 8.6 | 9.3 | 8.3 | 14.1 | missed, pending |
| INL, 512 counts | 1 LSB max (stretch) | 5.31 | 5.01 | 5.48 | 8.17 | stretch missed |
| shaped pulse width | 2 to 5 ns | 3.31 | 4.25 | 3.47 | 3.10 | met |
| smallest phase gap | 0.3 ns min | 0.535 | 0.781 | 0.395 | 0.516 | met |
| count shift, row deselected while counting | 0.5 LSB max | 0.027 | 0.025 | 0.043 | 0.043 | met |
| partial steps of fine pairs, bottom and top | 0 | 0 | 0 | 0 | 0 | met |
| partial steps of coarse pairs | 0 | 0 | 0 | 0 | 0 | met |
| coarse dead time | 25 ns max | 4.50 | 5.75 | 4.50 | 4.50 | met |
| coarse wait, first avalanche to a held second count | 40 ns (benches) | 28.8 | 28.3 | 32.1 | 30.7 | met |
| worst held coarse pair, coarse steps | 0.05 (plan) | 0.039 | 0.048 | 0.037 | 0.034 | met |
| highest coarse count rate, 1/wait | | 34.7 M/s | 35.4 M/s | 31.2 M/s | 32.5 M/s | |
| new frame after a coarse avalanche held at the clear fall | 0.1 LSB max | 0.0003 | 0.0004 | 0.0010 | 0.0011 | met |
| model INL, 512 counts | 1.5 LSB max | 5.38 | 5.06 | 5.58 | 8.85 | missed, pending |
| model mean step against the transistors, worst of three levels in both ranges | 5 % max | 1.37 % | 1.99 % | 0.90 % | 3.36 % | met |
| model dead-time response, fine train at 30 MHz | 2 % max | 0.013 % | 0.057 % | 0.013 % | 0.013 % | met |
| model held response, coarse train at 30 MHz | 2 % max | 0.015 % | 0.024 % | 0.080 % | 0.068 % | met |

The drawn core's own configuration, `signoff run signoff/bogtally_core.toml` in the same CI run,
ended SIGNOFF PASS. Its step and stability benches hold the counter cell and the OTA alone, so
both rows are judged on the extracted blocks, and the layout fault fine_plate_open is caught by
the fine step row:

| item | counter_cell | ota |
|---|---|---|
| area | 1635.5 um2 | 698.19 um2 |
| DRC, KLayout deck and Magic full rules | clean | clean |
| LVS | match | match |
| fine step of the core's own step bench, extracted | 0.718, 0.729, 0.704, 0.763 mV at tt, ss_cold, ff_hot, fs_hot | |
| follower phase margin of the core's own stability bench, extracted | | 84.0, 84.8, 83.2, 82.9 deg |

Areas are the bounding boxes of the drawn cells in that run. The OTA is placed under the
capacitor array, and the core with both is 39.88 x 44.90 um (`make layout`, measured on
build/layout/core.gds). A picture of it is doc/layout.png.

Rows not met stand in `signoff/pending` with their reasons and figures. The follower error and
the model INL are the five-transistor follower's gain, and each has three recorded attempts
under doc/notes/attempts/. A depletion capacitance on int brings the model INL to 0.11 to
1.24 LSB on the schematic, but Cint would then no longer be a count of unit cells, and that
change of a device role waits for its review and its layout (model INL, attempt 2).

In the coarse range the shaper holds a second avalanche that comes inside the coarse wait and
counts it when the wait ends, so the coarse range counts at most one avalanche a wait, and its
highest count rate is 1/wait (coarse wait and rate in the table above, pairs bench). Held pairs
at fs_hot had come out short because a held sequence ended before the coarse packet was across,
not because guard recovered slowly. A third unit in the shaper's done limiter fixed that, and
the wait stayed near 30 ns (note on the coarse wait curve). The supply current is judged at tt
in the worse of the two ranges. The pixel's target for the drawn wiring is 3.85 uA at tt in
both ranges. The fine range meets it and the coarse range misses it by about 0.03 uA after three
recorded attempts (note on the supply margin), with the power bench printing the shaper's, the
timer's and the phase drivers' charge per count.

### Run time

Wall time in minutes of each bench at each corner in the clean-clone CI run on the circuits of
this release (2026-12-23, quiet machine), on 8 cores with one ngspice thread a run and the
benches of all corners side by side, from the first and last file of each run folder. The step
bench runs its 30 seeds at tt only. The CI script took 1847 s (31 minutes), of which the
channel's spec took 1634 s and its three planted faults 108 s. A later clean-clone CI run on the final code
(tool refactors only) took 1793 s on the same quiet machine, with every figure identical. The clean-clone CI run of 2026-12-24 (documents, the datasheet
generator's pin text and a test import changed since) took 1900 s, with the channel's spec at 1658 s,
its faults at 118 s, and the 105 row figures of the datasheet's tables, compared to their four digits,
as before. The coarse bench now spaces its
counts 45 ns apart and the pairs bench gives coarse pairs 90 ns slots.

| configuration | bench | tt | ss_cold | ff_hot | fs_hot |
|---|---|---|---|---|---|
| bogtally | coarse | 3.1 | 3.4 | 3.1 | 3.0 |
| bogtally | count | 11.8 | 12.4 | 11.8 | 11.6 |
| bogtally | dnl | 2.8 | 2.9 | 2.7 | 2.7 |
| bogtally | droop | 0.7 | 0.7 | 0.8 | 0.7 |
| bogtally | frontend | 1.1 | 0.9 | 0.9 | 1.0 |
| bogtally | model | 6.5 | 6.9 | 7.0 | 6.2 |
| bogtally | pairs | 6.1 | 6.1 | 6.2 | 6.2 |
| bogtally | power | 1.9 | 1.3 | 1.3 | 1.3 |
| bogtally | range | 0.1 | 0.1 | 0.1 | 0.1 |
| bogtally | ripple | 12.0 | 12.0 | 12.2 | 11.8 |
| bogtally | select | 0.6 | 0.7 | 0.6 | 0.6 |
| bogtally | stability | under 0.1 | under 0.1 | under 0.1 | under 0.1 |
| bogtally | step, 30 seeds | 0.54 at most each | | | |
| bogtally_core | stability | under 0.1 | under 0.1 | under 0.1 | under 0.1 |
| bogtally_core | step | 0.2 | 0.2 | 0.2 | 0.2 |

At high rates the channel follows the paralyzable response m = n exp(-n T_dead) that a passive
quench gives, not the model's default non-paralyzable one: 306 counts for 475 photons at 95
Mcounts/s, against 315 and 342 counts of the model in its paralyzable and non-paralyzable
modes on the same train with T_dead = 4.75 ns (`make highrate`, 2026-12-23, tt). The design review, with
the findings and what covers each, is in the design review document under doc/, and each design
failure met so far has a short note in doc/notes/.

## Model

`model/bogtally.sv` is a real-number model of the channel for records too long for the
transistors. Each accepted avalanche moves int by

    step(v) = [Cp Vs + (Cp + Cpp) (e(v) + g - r(v)) + q(v) + dq/dVDD (VDD - VDD0)] / (Cint + Ci(v) + Cp + Cpp)

where e is the follower error at the int level v, g what remains of guard's dip after the
previous swing return, q the net charge of the switches and Ci the rest of the capacitance on
int. In the coarse range the packet and its stray are those of the four cells, and r is the
part of the packet's swing still on pkt when xfer opens, which goes to guard when hold rises
(up to 9.5 mV at the top of the staircase at ss_cold, note on the model step at three levels).
In the fine range r is taken as zero. int leaks between counts.

In the fine range an avalanche closer than T_dead to the last accepted one is lost, which gives
the non-paralyzable response m = n/(1 + n T_dead) of section 3 of "Dynamic range extension for
photon counting arrays". In the coarse range the model holds avalanches as the shaper does.
Every coarse count opens a wait W, the shaper's coarse timer. An avalanche in the first
T_dead coarse of the wait is lost, the first one after that is held and starts the next count
when the wait ends, and that count opens a wait of its own. Further avalanches while one is
held are lost, and an avalanche after the wait counts at once. A clear drops a held avalanche
and ends the wait. This held response gives

    m = n / (n W + exp(-n (W - T_dead)))

which is the fine range's formula when W = T_dead. Range changes only while clear is high, and
clear empties the shaper's request latch, so a held avalanche never meets a range change.
The non-paralyzable response is the default and the one that the specification names.

Run with `+response=paralyzable`, every avalanche restarts the dead time whether it is counted,
held or lost, as the anode's recovery after a passive quench does, which gives
m = n exp(-n T_dead) in the fine range. In the coarse range the wait and the hold are kept, and
only the dead time restarts, so an avalanche is held only if it comes T_dead or more after the
avalanche before it. From the start of a wait, the first avalanche that can count is then the
one that ends the first gap of T_dead or more. Its time t has P(t > x) = G(x) with
G'(x) = -n exp(-n T_dead) G(x - T_dead) and G = 1 up to T_dead, and a count comes every
W + E[(t - W)+] on average, which the testbench works out as a finite sum. The paralyzable response
counts slightly less than the non-paralyzable one in the coarse range (0.35% at 30 Mcounts/s
with W = 26.4 ns), because the wait already covers most of the anode's recovery.

| port | type | use |
|---|---|---|
| avalanche | logic in | a rising edge is an avalanche |
| clear, sel, range | logic in | as the pixel pins |
| vdd | real in | supply, for the change of q with VDD |
| int_v | real out | the integration node (V) |
| col_v | real out | int_v plus the follower shift while sel is 1, else 0 |

The parameters come from block runs at the same corner, made by the model bench
(`signoff sim signoff/bogtally.toml model --corner X`, model/characterise.py). It runs the
decks through the sign-off header and netlist, with the drawn core extracted:

| parameter | run |
|---|---|
| Cint | 140 unit cells, from a lone unit cell's capacitance |
| Cp, Cpp and their coarse values | a spare counter cell, driven at sw with pkt held, and at pkt |
| Ci(v) | the capacitance of int at 10 kHz with guard following, at five levels |
| e(v) | DC sweep of the OTA in its counter cell |
| q(v) | zero-swing counts (vrefh = vrefl) at five levels, less the packet times e(v) |
| r(v) | pkt - int before hold rises in coarse counts at five levels, less the same at zero swing |
| dq/dVDD | the same counts at mid-level with VDD 50 mV higher |
| leak | the current that holds int at the bottom and top levels |
| T_dead, g and its time constant | a pair sweep in the fine range (3 to 8 ns, then 10 to 20 ns) |
| T_dead coarse | the same sweep in the coarse range |
| W (`coarse_wait_s`) | the median time between the two hold falls of the held pairs of the coarse sweep |

A coarse pair is held when its second hold fall comes later after the second avalanche than
the first fall after the first. A held count runs the same sequence from its hold fall as a
direct one, so the time between the two falls is the wait from the start of the first count,
which is where the model opens it. The time between the middles of the pair's two steps on int
agrees with it within 0.05 ns at tt. The fine pairs are 80 ns apart, and the coarse ones 90 ns,
twice the longest wait allowed for at any corner (40 ns) plus 10 ns, because a held pair's second count
opens a wait of its own that must end before the next pair. A measured wait above 40 ns, or a
sweep without a held pair, stops the bench.

The zero-swing counts start from a clear to vrst at their level. Held through 1e12 ohm alone,
int sat off its level by the leak times the resistance, tens of millivolts at fs_hot.

The bench writes `model.params` in its run folder, runs the model in Icarus Verilog and prints
the figures below. The decks run two at a time.

| figure | what it compares |
|---|---|
| `step_error_pct` | the worst of the six agreement runs (the locked row `model_agreement`) |
| `step_error_RANGE_LEVEL_pct`, `model_step_RANGE_LEVEL_mv`, `transistor_step_RANGE_LEVEL_mv` | each agreement run, RANGE fine or coarse, LEVEL bottom, middle or top |
| `start_RANGE_LEVEL_v` | int before the first count of that run on the transistors, where the model starts too |
| `model_dead_time_ns`, `model_dead_time_coarse_ns` | the model's dead time from its own run of the pair sweep's arrivals |
| `dead_time_difference_ns`, `dead_time_coarse_difference_ns` | model less transistors |
| `pair_difference`, `pair_difference_coarse` | largest difference of a pair's counted steps, in steps of its range |
| `coarse_wait_ns`, `coarse_wait_spread_ns`, `held_pairs` | W, the spread of the held pairs' waits, and their number |
| `held_wait_difference_ns` | largest difference of the time between a held pair's two step middles, model less transistors |
| `dead_time_error_pct` | a seeded Poisson train of 200000 avalanches at 30 MHz in the fine range against n/(1 + n T_dead) (the locked row `model_dead_time`) |
| `hold_error_pct` | the same train in the coarse range against n/(n W + exp(-n (W - T_dead))) (the project row `model_hold`, 2% at most) |
| `dead_time_error_paralyzable_pct`, `hold_error_paralyzable_pct` | the same trains in the paralyzable mode, against its response in each range |
| `inl_lsb` | the model over the 512 arrivals of the count bench, measured as on the transistors |

A held pair counts two steps in the model and on the transistors, so the coarse dead time is
still the least spacing from which both avalanches count. That holds while the held count lands
before the pair's level is read, 70 ns after its first avalanche, and its own wait ends before
the next pair, which the 90 ns slot and the 40 ns bound on W keep. With 75 ns slots and a
40 ns wait, the model misreads its own sweep (model/tests). The model writes its staircase
every 0.25 ns, which is the resolution of `held_wait_difference_ns`.

An agreement run is 16 counts after a clear to a vrst of 0.15, 0.35 or 0.50 V through the
counter cell's own reset pair, 50 ns apart in the fine range (the arrivals of the step bench)
and 45 ns apart in the coarse range, 5 ns above the longest wait allowed for. In the coarse runs range
rises 10 ns into the clear. The coarse run from 0.50 V ends near 0.54 V, inside the followers'
range. The model starts each run from the level at which the transistors start, about 0.5 mV
below vrst after the reset pair lets go. A run that starts more than 10 mV from its vrst, or that
is not in its range at every count, stops the bench.

Figures of the model bench in the clean-clone sign-off run (2026-12-23, drawn core extracted,
the other blocks schematic):

| figure | tt | ss_cold | ff_hot | fs_hot |
|---|---|---|---|---|
| `coarse_wait_ns` (W) | 27.48 | 26.33 | 31.00 | 28.86 |
| `coarse_wait_spread_ns`, `held_pairs` | 0.64, 19 | 0.93, 14 | 0.54, 19 | 0.72, 19 |
| `dead_time_coarse_ns`, `dead_time_coarse_difference_ns` | 4.5, 0 | 5.75, 0 | 4.5, 0 | 4.5, 0 |
| `pair_difference_coarse` (coarse steps) | 0.010 | 0.019 | 0.019 | 0.035 |
| `held_wait_difference_ns` | 0.41 | -0.69 | 0.42 | 0.45 |
| `hold_error_pct` (row `model_hold`) | 0.015 | 0.024 | 0.080 | 0.068 |
| `hold_error_paralyzable_pct` | 0.019 | 0.011 | 0.079 | 0.070 |
| `dead_time_error_pct` (row `model_dead_time`) | 0.013 | 0.057 | 0.013 | 0.013 |
| `dead_time_error_paralyzable_pct` | 0.0013 | 0.031 | 0.0013 | 0.0013 |
| `step_error_pct` (row `model_agreement`) | 1.37 | 1.99 | 0.90 | 3.36 |
| `inl_lsb` (row `model_inl`) | 5.38 | 5.06 | 5.58 | 8.85 |

The fine train gives the same error at three corners because its T_dead is 4.75 ns at each and
the train is seeded. The worst agreement run is the coarse run from 0.50 V at every corner
(3.36 % at fs_hot, 2.02 % in the run before this change).

`make highrate` (2026-12-23, tt) runs the model bench and Poisson trains through the whole
channel in both ranges. In the coarse range the trains are short, so that they stop near 100
counts inside the followers' range, and the channel is counted by the falls of hold. On the
arrivals of each coarse train, with W = 27.48 ns and T_dead coarse 4.5 ns:

| coarse train | photons | channel | model, non-paralyzable | model, paralyzable | n/(nW + exp(-n(W - T))) |
|---|---|---|---|---|---|
| 30 Mcounts/s, 4 us | 135 | 99 | 100 | 99 | 97.3 |
| 100 Mcounts/s, 2.5 us | 236 | 84 | 88 | 88 | 87.1 |

The model as it stood before, which dropped every coarse avalanche inside T_dead coarse and held
none, gave 123 and 169 counts on the same trains with the shaper before this change (a scratch
run with W set to T_dead coarse). `make highrate` also writes the model's mean step a count at
1, 10 and 30 Mcounts/s of seeded Poisson arrivals in each range to `build/highrate/mean_step.txt`
(fine 0.6900, 0.6875, 0.6837 mV and coarse 2.686, 2.673, 2.665 mV at tt), in frames of 512 fine
or 128 coarse arrivals from a clear, non-paralyzable.

The model stops with a non-zero exit on a missing, garbled, incomplete or repeated parameter, a
negative time, a coarse wait shorter than the coarse dead time or an unknown response, and the
bench on an unknown logic level or a non-finite output (model/tests). The tests also run every
response on short trains worked by hand and on long seeded trains against its formula.

## Using the repository

| command | what it does |
|---|---|
| `make sim` | the main job: the 512-count staircase at typical, one bench at one corner |
| `make test` | the tests of the measurements and the arrival files, the drawn core, then `signoff run` on every configuration in signoff/ |
| `make layout` | draws the counter cell and the OTA into build/layout/ |
| `make picture` | remakes doc/layout.png from the drawn core |
| `make tradeoff` | the follower sizings side by side at ss_cold and ff_hot |
| `make crossings` | the short benches at the five crossings of process, supply and temperature |
| `make review` | the single VDD step, junction and int-level runs at the three corners |
| `make highrate` | Poisson trains at 30 and 100 Mcounts/s through the whole channel in both ranges, against the model in both dead-time responses, and the model's mean step at 1, 10 and 30 Mcounts/s |
| `make datasheet` | remakes doc/datasheet.md and its plots from the last `make signoff` and `make highrate` |

The commands install the Python packages that they need. The project needs ngspice, Magic,
Netgen, KLayout, Icarus Verilog, the SKY130 kit under `$PDK_ROOT`, Python 3 with NumPy and
pytest (and Matplotlib for the datasheet), and `signoff`, the sign-off command, which simulates the benches at every corner and judges each row of the specification.
The last line of `signoff run` is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list.

| folder | contents |
|---|---|
| spice/ | one subcircuit a block: quench, shaper, counter_cell, ota, readout, column, bias, and the parents pixel and channel |
| benches/ | ngspice decks, the SPAD model, seeded arrival files and their generator |
| tools/ | the staircase, pair and high-rate measurements, the datasheet script, and their tests |
| model/ | the real-number model, its testbench, the characterisation command and its decks, and their tests |
| layout/ | the Magic script that draws the counter cell and the OTA, and the picture script |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | datasheet and its plots, design review, failure notes and the layout picture |
| tests/cases/ | waveform and parameter files written for the tests |
| tests/faults/ | planted faults, each a patch that signoff applies to a copy |

The planted faults and the row that each must break:

| fault | slip | row |
|---|---|---|
| quench_two_fingers | two quench fingers instead of four | pulse_width |
| swing_pullups_long | swing latch pull-ups at l = 1 um instead of 0.4 um | pulse_width, at ss_cold |
| clear_run_gate_open | the run latch without its clear gates, so a count starts while clear is high | clear_held |
| fine_plate_open | the metal4 stub from pkt to the fine packet cell left out of the layout | core_fine_step |
