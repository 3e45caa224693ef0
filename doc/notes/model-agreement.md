# Model step at three levels and in both ranges

## Design
The model bench compares the model's mean step with six short transistor runs made in the same
command. Each run is 16 counts at 50 ns after a clear to a vrst of 0.15, 0.35 or 0.50 V, so the
middle and top of the staircase are reached through the counter cell's own reset pair and not
by an initial condition. The coarse runs raise range 10 ns into the clear, and their 16 coarse
counts at 50 ns lie well above the coarse wait of about 28 ns. The model runs on the same
arrivals from the level at which the transistors start. `step_error_pct` is the worst of the
six.

The model also runs the arrivals of the pair sweep, and its dead time in each range is found
from its own staircase as on the transistors.

## Failures met
- At fs_hot the fine run from 0.15 V read 0.763 mV on the transistors and 0.725 mV in the
  model (4.95 %). A zero-swing run in the same style (clear to 0.15 V, vrefh = vrefl) gave
  116 uV a count, where the levels deck had given 76.6 uV. The levels deck held int through
  rhold (1e12 ohm) alone, so its operating point put int above the level by the leak times
  1e12 ohm. By the leak of the same run (-93 fA at 0.15 V) that is about 93 mV at fs_hot and
  18 mV at tt, and the follower error falls steeply there (14.1 mV at 0.15 V, 7.0 mV at
  0.25 V). The zero-swing runs now start from a clear to vrst at their level, the deck prints
  the start level, and the bench stops if it is more than 10 mV off. The fs_hot bottom error
  fell to 0.13 %, and the model's INL over 512 counts rose from 6.0 to 8.8 LSB at fs_hot,
  nearer the count bench's 8.1 LSB.
- The coarse run from 0.50 V misses at the two corners with VDD at 1.7 V. At fs_hot the model
  gives 2.536 mV against 2.378 mV on the transistors (6.65 %), and at ss_cold 2.642 mV against
  2.444 mV (8.08 %). The miss grows with the level (1.4 and 1.2 % at the bottom, 2.2 and 3.0 %
  in the middle) and is 0.4 % at tt and ff_hot. The fine runs are within 0.4 % at every
  corner. It is open, and `model_agreement` stands pending for it.

## The coarse miss at fs_hot
These runs were made by hand on the decks of the model bench at fs_hot, 2026-12-23:

| run | result |
|---|---|
| coarse run from 0.50 V saving guard, hold, xfer and swl | guard - int is 0.3 to 0.9 mV before each arrival, as the DC error gives |
| the same with vrefh = vrefl | 13.9 uV a count, against 23 uV for the model's first count, so the switch charge is about 9 uV of the 158 uV |
| int during the fourth count, top against bottom | int still rises 0.37 mV in the last 0.5 ns before xfer falls at the top, 0.22 mV at the bottom |
| xfer drawn twice as wide (0.84 um) | coarse step from 0.50 V 2.64 mV, but the fine step from 0.15 V also moves from 0.763 to 0.852 mV |

Successive half-nanosecond rises of int during the transfer shrink by a factor of 0.35 at the
top and 0.21 at the bottom. That is a settling time constant of about 0.48 and 0.32 ns, and
about 0.20 and 0.06 mV of the step still on pkt when xfer starts to fall. The difference is
most of the 0.16 mV miss. We take the missing term to be an incomplete transfer of the coarse
packet through the minimum xfer switch: its overdrive (VDD - Vth - int) is least at 1.7 V
and the top of the staircase, and the coarse packet is four times the fine one, so the fine
range settles and the coarse one does not. This fits the two corners that miss, which are the
two at 1.7 V, with the larger miss at ss_cold where the nfet threshold is highest. The charge left on pkt goes to guard when hold
rises. The wide-switch run does not separate this from the switch's own charge, so the term is
inferred from the int waveform and not confirmed.

The model would need the packet's transfer fraction against the int level, for example
1 - exp(-t_x / (R_xfer(v) C_packet)) from the window between the swing and the xfer fall and
from the switch's on-resistance at each level in a block run. The circuit could instead give
the coarse transfer more time or a wider switch, which changes q and the fine step.

## Planted fault
The fault swing_pullups_long was applied to a copy and the model bench run there
(`signoff sim signoff/bogtally.toml model --corner X`, 2026-12-23). It does not move
`model_agreement` over 5 %:

| corner | step_error_pct with the fault | worst run | without the fault |
|---|---|---|---|
| tt | 1.95 % | coarse from 0.50 V (model 2.578, transistors 2.528 mV) | 0.40 % |
| fs_hot | 4.32 % | coarse from 0.50 V (model 2.516, transistors 2.412 mV) | 6.65 % |

The fine runs stay within 0.6 % with the fault at both corners, so the late swh rise still
completes the fine swing. At fs_hot the fault raises the transistors' coarse step from 0.50 V,
which a swing that ends later in the xfer window would not do, so the incomplete-transfer
reading above is the less certain for it. Before the zero-swing runs were cleared to their
level, the fs_hot bottom error was 4.95 % without the fault, so any fault that added a few
hundredths of a percent there would have crossed 5 % through that error alone. The earlier bench
was not run with the fault here. ss_cold was not run with the fault, because the bench misses
there without it.
