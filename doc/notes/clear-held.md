# Clear and a held coarse avalanche

Clear high now empties the shaper's request latch and its coarse timer, and no sequence starts
while clear is high. The range bench checks it with two coarse avalanches 10 ns apart that end
10 ns before clear falls, and reads the new frame's level 290 ns after the fall against a clear
with no avalanche (`clear_held_lsb`).

## Failure met
With only the request latch and the timer reset by clear, the range bench at tt gave
`clear_held_lsb` = 2.03 LSB (`signoff sim signoff/bogtally.toml range --corner tt`,
2026-12-23). The timer no longer held the second avalanche, so it started at once, 6 ns before
clear fell, and moved its coarse packet into int while the reset pair still held it. The reset
pair settles int with a time constant of several nanoseconds, so the packet was not gone when
clear fell.

## Fix
A minimum nfet on `clear_n` below the run latch's set stack and a pfet on `clear_n` beside its
pull-ups keep `run` low while clear is high, so an avalanche during clear starts nothing in
either range. The same bench then gives 0.0003 LSB.

An avalanche that arrives right after clear falls counts into the new frame as it should. The
pin rule that range changes only while clear is high keeps a held avalanche from starting in the
other range.
