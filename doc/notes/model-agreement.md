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
- The coarse run from 0.50 V missed at the two corners with VDD at 1.7 V: 6.65 % at fs_hot
  (model 2.536 mV, transistors 2.378 mV) and 8.08 % at ss_cold (2.642 against 2.444 mV), growing
  with the level, while the fine runs stayed within 0.4 % at every corner. The cause is the
  coarse packet that is not all across when xfer opens (below). The levels deck now measures it
  and the model carries it, and the worst run is within 2.1 % at every corner.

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

## The coarse residual in the model
The levels deck runs four coarse counts at 50 ns from a clear to each of its five levels, once
with the swing and once with vrefh = vrefl, and reads pkt - int just before hold rises, when the
transfer switch is open and the injection switch not yet on. The zero-swing reading holds only
the switches' own charge, so the difference is the packet voltage left on pkt, which goes to
guard and not to int. The model takes it as a table r(v) and subtracts (Cpc + Cppc) r(v) from
the charge of a coarse count, in the same place as the follower error. The fine packet is not
measured this way, since the fine runs agree within 0.4 %.

| level V | 0.15 | 0.25 | 0.35 | 0.45 | 0.55 |
|---|---|---|---|---|---|
| r at tt, mV | 0.39 | 0.48 | 0.63 | 0.88 | 1.35 |
| r at ss_cold, mV | 1.74 | 2.35 | 3.38 | 5.34 | 9.52 |
| r at ff_hot, mV | 0.10 | 0.12 | 0.15 | 0.18 | 0.23 |
| r at fs_hot, mV | 1.48 | 2.05 | 3.00 | 4.73 | 8.31 |

The residual is largest where the transfer switch has the least overdrive, at 1.7 V and the top
of the staircase, and it rises steeply there, so the last 0.1 V of the coarse staircase at
ss_cold gives about 10 % shorter coarse steps than the bottom. With the table in the model the
six runs compare as follows (`signoff sim signoff/bogtally.toml model --corner X`,
2026-12-23; step in mV, model / transistors):

| run | tt | ss_cold | ff_hot | fs_hot |
|---|---|---|---|---|
| fine, bottom | 0.7215 / 0.7228 | 0.7360 / 0.7371 | 0.7061 / 0.7074 | 0.7641 / 0.7631 |
| fine, middle | 0.6856 / 0.6872 | 0.7022 / 0.7036 | 0.6687 / 0.6703 | 0.6853 / 0.6880 |
| fine, top | 0.6641 / 0.6656 | 0.6826 / 0.6839 | 0.6457 / 0.6473 | 0.6607 / 0.6632 |
| coarse, bottom | 2.793 / 2.802 | 2.799 / 2.820 | 2.754 / 2.746 | 2.843 / 2.849 |
| coarse, middle | 2.648 / 2.668 | 2.616 / 2.643 | 2.605 / 2.614 | 2.532 / 2.572 |
| coarse, top | 2.549 / 2.573 | 2.409 / 2.444 | 2.517 / 2.534 | 2.330 / 2.378 |
| step_error_pct | 0.94 | 1.43 | 0.65 | 2.02 |

The model now sits 0.3 to 2 % below the transistors in the coarse middle and top runs, so the
reading before hold rises slightly overstates what stays behind. We have not traced why.

## Planted fault
The fault swing_pullups_long (swing latch pull-ups at l = 1 um) was applied to a copy and the
model and front-end benches run there (`signoff sim signoff/bogtally.toml model --corner X` and
`frontend`, 2026-12-23):

| corner | step_error_pct | model coarse step from 0.50 V, mV | pulse width, ns |
|---|---|---|---|
| tt, fault | 1.31 % | 2.495 | 4.48 |
| tt, landed | 0.94 % | 2.549 | 3.00 |
| ss_cold, fault | 2.86 % | 2.039 | 5.66 |
| ss_cold, landed | 1.43 % | 2.409 | 3.67 |

The run latch waits for swh, so with the slow pull-ups the sequence stretches rather than
cutting the swing short, and the transfer window at the top of the coarse staircase still
shrinks at ss_cold. The model follows both through its residual table and its pair sweep, which
is what it is for, so model_agreement no longer catches the fault. The fault moves the model's
figures (coarse step from 0.50 V at ss_cold by 15 %, INL at tt from 5.29 to 5.49 LSB) and is
aimed at pulse_width, which it breaks at ss_cold (5.66 ns against 5 ns).
