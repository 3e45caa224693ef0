# Swing completed late on the drawn cell

## Failure
With the counter cell and the OTA extracted and the latched shaper in, the coarse ratio fell to
3.07 at ss_cold (3.53 at tt), and 13 fine avalanche pairs at ss_cold ended more than 0.1 LSB
from a whole number of steps.

## Cause
Waveforms of the coarse bench at ss_cold (count 100, times after the arrival) show that the
swing, not the switches or the follower, was late. swl fell at 3.0 ns, but swh rose through the
two series pull-ups of l = 0.5 um at about 0.6 V/ns and reached 1.0 V, where the vrefh switch
starts to conduct with its source at 0.3 V, only at 4.5 ns. sw then rose from 4.5 to 5.5 ns,
and xfer began to fall at 5.6 ns, a time set by the end of the squared pulse. When the transfer
switch opened, sw was still 3 mV short of vrefh and pkt and pktc were 7 to 12 mV above int, so
part of each coarse packet stayed behind. The residue grew with the int level, where the
transfer switch has less overdrive. The schematic cell, with less capacitance on sw, finished
0.25 ns earlier and lost far less. A deferred fine count lost charge the same way and came out
0.87 of a step.

Making the done detector slower (xdone_n at l = 1 um) made it worse (2.85), because the larger
gate slowed swh further while xfer still fell with the pulse.

## Fix
The four pull-ups of the swing latch are now l = 0.25 um, as long as the 0.3 ns gap between
swl and swh needs at ff_hot and no longer. swh reaches the top about 1 ns earlier at ss_cold,
the transfer settles before xfer falls (pkt within 1.3 mV of int at the start of the xfer fall),
and the swing returns 0.9 ns earlier, which leaves the follower more time before the next hold
fall.

## Runs
Each is `signoff sim signoff/bogtally.toml BENCH --corner X` on a copy of the design with the
drawn core extracted, 2026-12-22.

| swing pull-ups | coarse ratio ss_cold | coarse ratio tt | smallest swing gap at ff_hot | fine partial steps ss_cold |
|---|---|---|---|---|
| l = 0.5 um (before) | 3.07 | 3.53 | 0.49 ns | 13 |
| l = 0.15 um | 3.52 | 3.59 | 0.18 ns (row missed) | 0 (worst 0.092 LSB) |
| l = 0.15 um on swh only | 3.48 | | | |
| l = 0.25 um on swh only | 3.44 | | | |
| l = 0.25 um (the design) | 3.47 | 3.58 | 0.335 ns | 0 (worst 0.094 LSB) |
| l = 0.3 um | 3.44 | | 0.375 ns | |
| l = 0.15 um, hold_d pull-up l = 0.5 um | 3.53 | 3.60 | | |
| minimum pull-ups gated by two slow inverters | | 3.59 | 0.336 ns | |

The last row kept the gaps with fast edges, but the four added nodes switch once a count and
raised the pixel supply current at tt to 4.06 uA (power bench), above the 4 uA row, so it was
dropped.
