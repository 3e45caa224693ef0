# Sign-off runs that gave no value

## Failures met
- In a sign-off run of 2026-12-23 on a copy of the design, with other simulations on the
  machine, the 512-count bench at tt and ss_cold ran past its 20 minute time-out. The model
  bench had started four ngspice runs a corner beside the other benches. The model bench now
  runs its decks two at a time, and the count bench has a 40 minute time-out.
- In the first clean-clone CI run of 2026-12-23, the 512-count bench at ss_cold wrote two time
  points that differ below the six digits that wrdata prints by default, and the staircase post
  rejected the file, so five rows had no value at ss_cold. Every bench that writes a waveform
  now sets numdgt = 12 before wrdata, so time has 13 digits. The pairs post already dropped
  such repeated samples, and the staircase post still rejects them, since a time that does not
  advance in a 13-digit file is a broken file.

## State
The clean-clone CI runs after both changes measured every row, with the whole spec in 1713 to
1834 s.
