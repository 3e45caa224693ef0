# VDD edge 10 ns before the pulse

## Failure
The ripple bench has two more phases, with the 1 ns VDD edges centred 10 ns before each
arrival, rising and falling. At tt they shift the final count by 0.96 and 1.01 LSB, so
supply_ripple reads 1.006 LSB and is missed (`signoff sim signoff/bogtally.toml ripple --corner
tt`, 2026-12-23). The four older phases give 0.011 and 0.084 LSB with the edge 2 ns before the
arrival and 0.65 and 0.59 LSB with it mid-pulse in the same run.

## Cause
After a single VDD step, guard - int grows for about 10 ns and then overshoots with the opposite
sign (design failure note on the guard error after a single VDD step). An edge 2 ns ahead has
hardly reached guard when hold falls, while an edge 10 ns ahead meets the hold fall near the peak.
The worst single-step shift at tt (1.39 mV in the review runs of 2026-12-22) is 1.4% of a fine
packet, and every count of the phase carries it with the same sign, which adds up to about one
LSB over 64 counts.

## State
Open. The four older phases missed the worst lead, so the row was met on a phase choice. The
path is the follower's response to VDD through vbp, which the note on the single VDD step
traces, and no circuit was changed here.
