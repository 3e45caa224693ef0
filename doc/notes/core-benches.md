# Core benches

The drawn core's configuration runs its two rows on `counter_cell` and `ota` alone, so kind
analog counts both as extracted. benches/core_step.sp counts 16 avalanches at the arrival
times of the step train, and benches/core_stability.sp repeats the follower loop, mirror pole
and follower sweep of the channel's stability bench. Both include benches/core_fixture.sp,
which gives every pin of the core a source with the impedance that the channel gives it:

- The phases come from the shaper's own output devices: the hold and xfer NOR stages with their
  2.6 um limiters, and the swing latch. The shaper's gates on the phases (the hold and xfer
  sense inverters, the timer's reset device, the done and run latch inputs) load them, with the
  pixel's 3 fF wire estimate on each.
- The stage inputs `run`, `run_n`, `hold_d` and `xfer_d` are PWL sources. Each edge is a linear
  ramp with the 10 to 90 % time of that node in the front-end bench, centred on its 50 % time
  after the rise of `p`, which the bench places at each arrival.
- `vbp` comes from two bias-master fingers on 1 uA with the bias block's nfet tie and its ten
  5/4 decoupling pfets, plus 52 fF of wire.
- `int` carries the readout's input device (pfet_01v8_lvt 2/0.5, well on its source) with its
  source on `col` and its drain through the 1/0.15 row-select nfet. `col` has ten source fingers
  on `vbp` (5 uA) and 303 fF.
- `guard` has the 19 fF well junction to `vnw` and its 2 fF wire, and `vrst` 5 fF to `vnw`, as
  in the pixel.
- `clear`, `range` and `sel` go through 1 kOhm, the references through 200 Ohm with 2 pF, and
  `vnw` through 1 kOhm with 10 pF, as in the channel fixture.

signoff notes 52 kit devices in each deck that are in no layout. These are the stages, loads
and bias above.

## Corner selection

A deck is told vdd and the temperature but not the corner name. The step deck therefore runs
an operating point first, reads vdd and a B source on `temper`, sets `corner` with
`alterparam` and resets. Every timing parameter picks its column from `corner`. A supply and
temperature that match none of tt, ss_cold, ff_hot and fs_hot stop ngspice with exit code 1
before `stair.txt` is written (`signoff sim signoff/bogtally_core.toml step --corner tt --at
vdd=1.75`, 2026-12-23, "exit code 1"). The stability deck holds every phase at rest, so it needs
no timing.

Note that after `reset` the vectors of the operating point stay in their own plot (`op1`), so
the step deck measures the supply again in the transient plot and reads the corner code as
`op1.code`.

## Edges against the front end

The timing table in benches/core_step.sp is the front-end bench's figures at each corner
(`signoff sim signoff/bogtally.toml frontend --corner X`, 2026-12-23, 16th count). The core
step bench prints the same figures for its 11th count. The channel column is the channel's
step deck (benches/step.sp, extracted core) with the same edge measures added, run under the
core configuration as it was before this change (`signoff sim` on a scratch copy, 2026-12-23).
Delays after the first are taken from the hold fall, because the channel's pulse starts after
the SPAD and squaring delay.

### tt

| edge (ns) | front end | core step | channel step |
|---|---|---|---|
| hold fall, 10 to 90 % | 0.764 | 0.832 | 0.830 |
| hold rise, 10 to 90 % | 0.381 | 0.412 | 0.413 |
| xfer rise, 10 to 90 % | 0.356 | 0.410 | 0.412 |
| xfer fall, 10 to 90 % | 0.744 | 0.853 | 0.841 |
| swl fall, 10 to 90 % | 0.238 | 0.260 | 0.251 |
| swl rise, 10 to 90 % | 0.700 | 0.783 | 0.783 |
| swh rise, 10 to 90 % | 0.684 | 0.786 | 0.756 |
| swh fall, 10 to 90 % | 0.239 | 0.262 | 0.251 |
| hold falls, from the pulse | 0.718 | 0.756 | |
| xfer rises, from the hold fall | 0.547 | 0.537 | 0.586 |
| swl falls, from the hold fall | 1.097 | 1.075 | 1.150 |
| swh rises, from the hold fall | 1.513 | 1.541 | 1.612 |
| xfer falls, from the hold fall | 3.552 | 3.563 | 3.886 |
| hold rises, from the hold fall | 4.095 | 4.075 | 4.469 |
| swh falls, from the hold fall | 4.644 | 4.622 | 5.030 |
| swl rises, from the hold fall | 5.062 | 5.086 | 5.494 |

### ss_cold

| edge (ns) | front end | core step | channel step |
|---|---|---|---|
| hold fall, 10 to 90 % | 0.795 | 0.859 | 0.862 |
| hold rise, 10 to 90 % | 0.530 | 0.577 | 0.579 |
| xfer rise, 10 to 90 % | 0.500 | 0.578 | 0.580 |
| xfer fall, 10 to 90 % | 0.784 | 0.900 | 0.886 |
| swl fall, 10 to 90 % | 0.273 | 0.296 | 0.290 |
| swl rise, 10 to 90 % | 0.909 | 1.023 | 1.022 |
| swh rise, 10 to 90 % | 0.895 | 1.025 | 0.993 |
| swh fall, 10 to 90 % | 0.275 | 0.297 | 0.290 |
| hold falls, from the pulse | 0.993 | 1.039 | |
| xfer rises, from the hold fall | 0.796 | 0.790 | 0.852 |
| swl falls, from the hold fall | 1.651 | 1.650 | 1.733 |
| swh rises, from the hold fall | 2.236 | 2.294 | 2.381 |
| xfer falls, from the hold fall | 4.471 | 4.498 | 4.780 |
| hold rises, from the hold fall | 5.262 | 5.241 | 5.629 |
| swh falls, from the hold fall | 6.120 | 6.117 | 6.507 |
| swl rises, from the hold fall | 6.707 | 6.764 | 7.159 |

### ff_hot

| edge (ns) | front end | core step | channel step |
|---|---|---|---|
| hold fall, 10 to 90 % | 0.730 | 0.743 | 0.787 |
| hold rise, 10 to 90 % | 0.291 | 0.314 | 0.315 |
| xfer rise, 10 to 90 % | 0.271 | 0.310 | 0.312 |
| xfer fall, 10 to 90 % | 0.716 | 0.757 | 0.798 |
| swl fall, 10 to 90 % | 0.209 | 0.234 | 0.220 |
| swl rise, 10 to 90 % | 0.569 | 0.635 | 0.634 |
| swh rise, 10 to 90 % | 0.551 | 0.637 | 0.608 |
| swh fall, 10 to 90 % | 0.211 | 0.236 | 0.221 |
| hold falls, from the pulse | 0.585 | 0.620 | |
| xfer rises, from the hold fall | 0.402 | 0.388 | 0.430 |
| swl falls, from the hold fall | 0.771 | 0.742 | 0.807 |
| swh rises, from the hold fall | 1.087 | 1.102 | 1.158 |
| xfer falls, from the hold fall | 3.026 | 3.048 | 3.347 |
| hold rises, from the hold fall | 3.424 | 3.402 | 3.775 |
| swh falls, from the hold fall | 3.791 | 3.763 | 4.150 |
| swl rises, from the hold fall | 4.108 | 4.118 | 4.503 |

### fs_hot

| edge (ns) | front end | core step | channel step |
|---|---|---|---|
| hold fall, 10 to 90 % | 1.071 | 1.144 | 1.166 |
| hold rise, 10 to 90 % | 0.348 | 0.375 | 0.377 |
| xfer rise, 10 to 90 % | 0.324 | 0.370 | 0.373 |
| xfer fall, 10 to 90 % | 1.017 | 1.143 | 1.162 |
| swl fall, 10 to 90 % | 0.306 | 0.301 | 0.322 |
| swl rise, 10 to 90 % | 0.640 | 0.716 | 0.716 |
| swh rise, 10 to 90 % | 0.628 | 0.716 | 0.692 |
| swh fall, 10 to 90 % | 0.310 | 0.303 | 0.325 |
| hold falls, from the pulse | 0.959 | 1.012 | |
| xfer rises, from the hold fall | 0.520 | 0.488 | 0.552 |
| swl falls, from the hold fall | 1.235 | 1.196 | 1.288 |
| swh rises, from the hold fall | 1.620 | 1.613 | 1.714 |
| xfer falls, from the hold fall | 3.415 | 3.416 | 3.755 |
| hold rises, from the hold fall | 3.934 | 3.893 | 4.306 |
| swh falls, from the hold fall | 4.650 | 4.612 | 5.041 |
| swl rises, from the hold fall | 5.038 | 5.032 | 5.469 |

We read these as follows:

- Every edge of the core bench is within 0.025 ns of the channel's, except the swh rise (0.024
  to 0.032 ns slower) and the falls of hold and xfer at ff_hot (0.04 ns faster). Both benches
  load the phases with the extracted cell, while the front-end bench loads them with four
  schematic switch gates and 3 fF, so its edges are 4 to 14 % faster than the channel's.
- The delays of the core bench follow the front end within 0.06 ns, since the drive nodes
  replay its timing. The drive nodes do not see the heavier load, which in the channel delays
  the first half of the sequence by a further 0.04 to 0.1 ns.
- In the channel xfer falls 0.31 to 0.34 ns later after the hold fall than in the front-end
  bench, of which the heavier load explains at most 0.1 ns. The rest lies before run falls, in
  the squared pulse or the run latch, whose SPAD and anode loads differ between the two benches.
  We did not trace it further.

## Fine step against the channel

| corner | core step (mV) | channel step (mV) | difference |
|---|---|---|---|
| tt | 0.72265 | 0.72279 | -0.02 % |
| ss_cold | 0.73405 | 0.73710 | -0.41 % |
| ff_hot | 0.70823 | 0.70736 | +0.12 % |
| fs_hot | 0.76417 | 0.76313 | +0.14 % |

The core step is from `signoff run signoff/bogtally_core.toml` (2026-12-23) and the channel
step from the scratch runs above, whose step figure is the one that the configuration gave
before this change. Every difference is under 1 %, so the bench sources stand in for quench,
shaper, readout, column and bias at the step.

## Sign-off

`signoff run signoff/bogtally_core.toml` (2026-12-23) ends SIGNOFF PASS. Both rows are judged
on the layout at the four corners:

| row | limit | tt | ss_cold | ff_hot | fs_hot |
|---|---|---|---|---|---|
| core_fine_step | 0.595 to 0.805 mV | 0.7227 | 0.7340 | 0.7082 | 0.7642 |
| core_ota_stability | 60 deg min | 83.98 | 84.77 | 83.19 | 82.91 |

The layout fault fine_plate_open is caught by `spec:core_fine_step` (0.027 to 0.045 mV, all
four corners outside). Mismatch is not simulated in this configuration.

## Run time

Wall time of `signoff sim signoff/bogtally_core.toml BENCH --corner X`, one run at a time
beside at most one other simulation (2026-12-23):

| bench | tt | ss_cold | ff_hot | fs_hot |
|---|---|---|---|---|
| step | 0.21 min | 0.20 min | 0.20 min | 0.21 min |
| stability | 0.07 min | 0.05 min | 0.07 min | 0.06 min |

The whole `signoff run` took 29 s, with 15 s for the eight spec runs and 14 s for the fault.
