# Steps of close avalanche pairs

## Design
The shaper no longer drives its sequence straight from the squared pulse p. A run latch drives
hold and xfer. It is set by p, or by a request, once the swing has returned (swl up), and it
is held until the swing is up (done_n low) and p is low, so every sequence that starts runs to
its end. A request latch is set by p while run is low and cleared once run is up, so a pulse
that arrives during the falling sequence starts a full sequence after it. Since run is released
only with p low, p high while run is low is always a new avalanche. A second avalanche while p
is still high from the first is not seen, which is a lost count and not a partial step.

The pairs bench (`signoff sim signoff/bogtally.toml pairs --corner X`) puts a second avalanche
0 to 25 ns after the first (0.25 ns steps from 2 to 10 ns), in both ranges, with a single
reference count before every four pairs. The post script counts steps against the local
reference step.

## Failures met
- Deferred coarse steps came out 0.25 to 0.6 of a step at 4.5 to 5.5 ns spacing at tt, because
  the run latch was set as soon as swl passed the nfet threshold, while sw was still returning
  into four packet cells. The set device on swl is now long (l = 1 um), so it wins against its
  pfet only with swl near the top. The fine worst case went from 0.079 to 0.069 LSB at tt, and
  the coarse pairs at 4.5 ns from 0.25 to 0.38 of a step.
- The first post run failed on two time points of the 11 us run that differ below the printed
  precision. The pair measurement now drops a sample that does not advance in time.
- With every count going through the request latch (and the gate rail of the supply ripple
  note still in), two fine pairs at ss_cold (7.5 and 7.75 ns) came out 0.10 LSB short of two
  steps. A run of the same deck that also saved guard
  showed guard - int at 5.4 mV at the first hold fall and -1.7 mV at the deferred one, 1.1 ns
  after the first swing returned, and the 7 mV on the packet (Cp + Cpp) is the missing charge.
  The deficit decays with the follower's recovery after a swing return (about 7 ns at ss_cold).
  In the final shaper an isolated count sets the run latch straight from p and the rail is
  gone. The same sweep then stays within 0.1 LSB, with 0.02 LSB to spare.

## Results
| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| partial_steps (fine) | 0 | 0 | 0 |
| worst fine distance from whole steps | 0.068 LSB | 0.079 LSB | 0.059 LSB |
| dead_time_ns (fine) | 4.5 | 5.5 | 3.75 |
| coarse pairs off by more than 0.1 step | 30 of 50 | 29 of 50 | 31 of 50 |
| worst coarse distance | 0.47 step | 0.47 step | 0.38 step |
| coarse dead time | 18 ns | 21 ns | 16 ns |

Below the dead time the second avalanche lands while the anode is still above the squaring
threshold and is not counted. The fine margin at ss_cold is 0.02 LSB and rests on the
follower's recovery after a swing return, which the plan budgets at 0.4 mV of guard error.

## State
Fine range met at the three corners on the schematic core with the first-cut follower. On the
drawn core with the 20/2 follower pair, the sign-off run of 2026-12-22 gave 13 partial steps
at ss_cold: the deferred count of pairs 5.5 to 8.5 ns apart came out 0.87 of a step. The cause
was the late swing of the note on the swing edge, which left part of the packet behind and put
the swing return close to the deferred hold fall. With the swing latch's pull-ups at
l = 0.25 um the sign-off run of 2026-12-23 gives 0 at the three corners. The margin at ss_cold
is small (worst 0.094 LSB against 0.1 in the pairs bench at ss_cold, 2026-12-22), and it rests
on the follower's recovery after a swing return. Coarse pairs closer than about 20 ns are
short by up to half a coarse step, because guard and the coarse packet node have not recovered
from the first coarse swing return (4 fC). They are printed for the model and are not a row.
