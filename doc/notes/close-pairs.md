# Steps of close avalanche pairs

## Design
The shaper no longer drives its sequence from the squared pulse p. A request latch is set by p
while the run latch is low, and the run latch is set by a request once the swing has returned.
Run is held until the swing is up (done_n low) and p is low, so every sequence that starts
runs to its end, and a pulse that arrives during the falling sequence starts a full sequence
after it. Since run is released only with p low, p high while run is low is always a new
avalanche. A second avalanche while p is still high from the first is not seen, which is a lost
count and not a partial step.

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
  precision. The pair measurement drops a sample that does not advance in time before it reads
  the file.
- At ss_cold two fine pairs (7.5 and 7.75 ns) are 0.10 LSB short of two steps, so partial_steps
  is 2 against 0. A run of the same deck that also saved guard shows guard - int at 5.4 mV at
  the first hold fall and -1.7 mV at the deferred one, 1.1 ns after the first swing returned.
  The 7 mV difference on the packet (Cp + Cpp) is the missing 0.08 to 0.10 LSB. Plain pairs at
  9 to 10 ns, which are not deferred, are 0.08 LSB short for the same reason. The deficit decays
  with the follower's recovery after a swing return (about 7 ns at ss_cold).

## State
Fine range whole within 0.1 LSB at tt. The ss_cold misses come from the follower's settling
after a fine swing return, which the plan budgets at 0.4 mV and which lies outside the shaper.
Delaying a deferred start until guard has settled would need about 5 ns more dead time at
ss_cold, and a delay of nanoseconds costs tens of femtofarads of switched capacitance at these
currents, so it was not added. Coarse pairs closer than about 20 ns are short by 5 to 60% of a
coarse step and are printed for the model.
