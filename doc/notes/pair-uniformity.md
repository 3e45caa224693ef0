# Step nonuniformity with a 30 um2 input pair

## Failure
With the follower pair at 15/2 (30 um2 a device), the drawn core in the channel and the shaper
with its request latch, the step bench gave a nonuniformity of 4.45% over 30 seeds at tt
against 4% (`signoff sim signoff/bogtally.toml step --corner tt`, 2026-12-22). The same pair
read 3.15% on the schematic core and 3.99% on the drawn core with the first cut's shaper.

## Cause
The pair's offset enters every step as Vos over the 0.1 V swing. At 30 um2 its sigma is about
2.8 mV, which leaves little room for the switches' charge mismatch and the MIM mismatch. The
figure moves by several tenths of a percent whenever the device list changes, because each
device takes another draw of the fixed seeds, so a margin of a few tenths is no margin.

## Fix
The pair is 20/2 (40 um2, sigma about 2.4 mV): 3.28% over the same 30 seeds on the drawn core.
It costs about 1.5 mV of guard residual after a coarse return and 14 fF of Ci (follower
trade-off in the design review). The taller pair rows pushed the OTA past the room under the
array, so the tail capacitor is drawn 7/9 instead of 8/8 and the core is 39.38 x 44.94 um.
A 6/6 capacitor fitted with more room but let the ripple row reach 1.13 LSB at ff_hot.
