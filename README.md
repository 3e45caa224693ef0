# Bogtally

Bogtally is an in-pixel analog photon counter for a SPAD imager on SKY130. Every avalanche of
the SPAD moves one charge packet of 1 fC (a 10 fF MIM cell swung by 0.1 V) into a 1.4 pF
integration capacitor, so the pixel voltage climbs by 0.7 mV per count, up to 512 counts from a
0.15 V reset level. A range pin adds three more packet cells for a coarse step of four fine
steps. Cp and Cint are built from one unit MIM cell, so the step is a count of cells times a
reference swing and does not follow VDD or the kit's capacitor corner. A five-transistor
follower holds the switches' well and their inner nodes at the Cint voltage, so the switches
leak nothing into Cint while a count is held. A pfet source follower with row select in its
drain puts the count on a shared column.

```
 SPAD ──► quench ──► shaper ──hold, xfer, swh, swl──► counter_cell ◄── clear, range
 (bench)    ▲ vq                                      │ 144 unit MIM   ◄── vrst, vrefl, vrefh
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
schematic, with wire-load estimates. A real-number SystemVerilog model of the channel takes its
parameters from block runs at each corner, and the datasheet (doc/datasheet.md) gives every
row with its figure and source.

## Pixel pins

| pin | kind | level | use |
|---|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V, 0 V | every transistor of the pixel |
| vnw | bias | VDD level, quiet | deep n-well and the follower's input wells; carries leakage only and must be routed apart from vdd |
| anode | analog in | 0 to 1.5 V | SPAD anode, cathode at breakdown plus 1.5 V |
| vq, vbp | bias | from the column's bias block | quench current, OTA tail and column source |
| vrst | reference | 0.15 V | reset level of Cint |
| vrefl, vrefh | reference | vrefh - vrefl = 0.100 V, both within 0.1 to 0.5 V | swing of the packet cells |
| clear | digital in | 1 resets, at least 200 ns, and at least 1 us for the first clear after VDD and iref come up | sel must be high when clear falls |
| range | digital in | 1 selects the coarse step | changed only between pulses, at least 100 ns before the next avalanche |
| sel | digital in | 1 selects the row | may go low while counting |
| col | analog out | about int + 0.6 V | shared column line, loaded by one column source |

The select rule matters: a row cleared while deselected starts from a different follower
channel charge and reads 7.8 LSB away from a row selected throughout, at tt
(`signoff sim signoff/bogtally.toml clear_unselected --corner tt`, 2026-12-22). No row runs that
bench, so `signoff run` leaves it out.

The range rule gives guard time to settle. At the top of a fine staircase the floating coarse
node joins guard when range rises, which kicks guard by 51 to 65 mV, and guard is back within
0.1 mV of int 55 to 60 ns later while int does not move
(`signoff sim signoff/bogtally.toml range --corner X`, 2026-12-22). The power-up rule covers the
bias line's slew and the charging of the follower's tail capacitor, which take about 400 ns and
160 ns at sf, -20 C, 1.7 V by a hand calculation and a small run of the design review (T2).

## Results

Figures of the whole channel from `signoff run signoff/bogtally.toml`, run on 2026-12-23 in a
clean clone by the CI script. The counter cell and the OTA are simulated extracted from the
drawn core (capacitance only), and the other blocks as schematics with wire-load estimates.
signoff marks these figures "on the schematic", because in each bench some blocks have no
layout. The model rows are figures of the real-number model against those runs. Mismatch rows
use 30 fixed seeds at tt. The datasheet (doc/datasheet.md) gives every row with its limit.

| row | limit | tt | ss_cold | ff_hot | state |
|---|---|---|---|---|---|
| fine step, mean of 512 | 0.595 to 0.805 mV | 0.687 | 0.703 | 0.671 | met |
| last 64 fine steps, mean | 0.595 to 0.805 mV | 0.663 | 0.682 | 0.644 | met |
| staircase top after 512 counts | 0.56 V max | 0.502 | 0.510 | 0.493 | met |
| DNL, 128 counts at 20 ns | 0.5 LSB max | 0.028 | 0.023 | 0.031 | met |
| miscounts at the column, 512 counts | 0 | 0 | 0 | 0 | met |
| miscounts, 16 counts, 30 seeds | 0 | 0 | | | met |
| step nonuniformity, 30 seeds | 4 % max (2 % stretch) | 3.28 % | | | met, stretch missed |
| coarse ratio at 20 ns | 3.6 to 4.4 | 3.58 | 3.47 | 3.61 | missed at tt and ss_cold |
| count shift, 50 mV VDD ripple | 1 LSB max | 0.65 | 0.40 | 0.91 | met |
| droop, 100 us hold | 1 LSB max | 0.0013 | 0.0011 | 0.0054 | met |
| pixel supply current, 10 Mcounts/s | 4 uA max at tt | 3.91 | 3.75 | 4.12 | met at tt |
| follower phase margin | 60 deg min | 83.6 | 84.2 | 83.1 | met |
| follower error, int 0.15 to 0.56 V | 1 mV max | 8.14 | 8.52 | 8.47 | missed |
| INL, 512 counts | 1 LSB max (stretch) | 5.59 | 4.86 | 6.24 | stretch missed |
| shaped pulse width | 2 to 5 ns | 3.07 | 3.73 | 2.64 | met |
| smallest phase gap | 0.3 ns min | 0.44 | 0.61 | 0.34 | met |
| count shift, row deselected while counting | 0.5 LSB max | 0.026 | 0.010 | 0.053 | met |
| partial steps of close pairs | 0 | 0 | 0 | 0 | met |
| model INL, 512 counts | 1.5 LSB max | 5.34 | 4.63 | 5.31 | missed |
| model mean step against the transistors | 5 % max | 0.78 % | 0.68 % | 2.20 % | met |
| model dead-time response at 30 MHz | 2 % max | 0.002 % | 0.018 % | 0.024 % | met |

The drawn core's own configuration, `signoff run signoff/bogtally_core.toml`, gives:

| item | counter_cell | ota |
|---|---|---|
| area | 1650.4 um2 (39.38 x 41.91 um) | 698.2 um2 (15.73 x 44.40 um) |
| DRC, KLayout deck and Magic full rules | clean | clean |
| LVS | match | match |
| fine step of the step bench, extracted core in the channel | 0.722, 0.734, 0.711 mV at tt, ss_cold, ff_hot | |
| follower phase margin, extracted core | | 83.6, 84.2, 83.1 deg |

Areas are the bounding boxes of the drawn cells in that run. The OTA is placed under the
capacitor array, and the core with both is 39.38 x 44.94 um
(`make layout`, measured on build/layout/core.gds, clean in Magic's full rules by a hand run).
A picture of it is doc/layout.png.

Rows not met stand in `signoff/pending` with their reasons and figures, together with the fs
crossing, where the follower runs out of headroom. The model INL follows the follower error,
since the model carries the step against the int level as the transistors do.

At high rates the channel follows the paralyzable response m = n exp(-n T_dead) that a passive
quench gives, not the non-paralyzable one of the model: 318 counts for 475 photons at 95
Mcounts/s, against 321 and 346 counts of the two responses on the same train with
T_dead = 4.5 ns (`make highrate`, 2026-12-23, tt). The design review, with the follower trade-off, the crossings
and what covers each finding, is in the design review document under doc/, and each design
failure met so far has a short note in doc/notes/.

## Model

`model/bogtally.sv` is a real-number model of the channel for records too long for the
transistors. Each accepted avalanche moves int by

    step(v) = [Cp Vs + (Cp + Cpp) (e(v) + g) + q(v) + dq/dVDD (VDD - VDD0)] / (Cint + Ci(v) + Cp + Cpp)

where e is the follower error at the int level v, g what remains of guard's dip after the
previous swing return, q the net charge of the switches and Ci the rest of the capacitance on
int. In the coarse range the packet and its stray are those of the four cells. int leaks between
counts, and an avalanche closer than T_dead to the last accepted one is lost, which gives the
non-paralyzable response m = n/(1 + n T_dead) of section 3 of "Dynamic range extension for
photon counting arrays".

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
| dq/dVDD | the same counts at mid-level with VDD 50 mV higher |
| leak | the current that holds int at the bottom and top levels |
| T_dead, g and its time constant | a pair sweep in the fine range (3 to 8 ns, then 10 to 20 ns) |

The bench writes `model.params` in its run folder, runs the model in Icarus Verilog and prints
`inl_lsb` over the 512 arrivals of the count bench (measured as on the transistors),
`step_error_pct` against the 16-count step run made in the same command, and
`dead_time_error_pct` for a seeded Poisson train of 200000 avalanches at 30 MHz. The model stops
with a non-zero exit on a missing, garbled, incomplete or repeated parameter, and the bench on an
unknown logic level or a non-finite output (model/tests).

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
| `make highrate` | Poisson trains at 30 and 100 Mcounts/s through the whole channel, against both dead-time responses |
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
