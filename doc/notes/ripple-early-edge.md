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

## Fix
The tail current of the follower follows vbp, and vbp's line couples to vss, so a VDD edge
steps the tail current until the bias master pulls vbp back. The column's bias block now holds
ten 5/4 pfets in inversion, about 2 pF, from vbp to vdd. In copies of the bench with only the
two 10 ns phases at ss_cold, the shift was 1.079 LSB as before, 0.776 LSB with 1 pF and
0.645 LSB with 2 pF in the bias block, and 0.997 and 0.871 LSB with two and four times the
pixel's own vbp decap instead (development decks, 2026-12-23).

## State
Met. With 2 pF in the bias block the ripple bench gives 0.596, 0.589, 0.586 and 0.492 LSB at tt,
ss_cold, ff_hot and fs_hot, the 10 ns phases still the worst (`signoff sim
signoff/bogtally.toml ripple --corner X`, 2026-12-23). The 2 pF slow the bias line at power-up,
so the first clear waits 3 us after VDD and iref come up (project README, pin table).
