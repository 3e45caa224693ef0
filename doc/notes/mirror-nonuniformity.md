# Step nonuniformity with the 4/1 mirror

## Failure
With the follower mirror in four 4/1 units a device, the step bench gives a nonuniformity of
4.70% over the 30 seeds at tt against 4% (`signoff sim signoff/bogtally.toml step --corner tt
--samples 30`, 2026-12-23, drawn core). The former mirror of two 4/2 units read 3.28%. Two
more seed sets (`--seed 2` and `--seed 3`, same date) give:

| mirror a device | default seeds | seed 2 | seed 3 |
|---|---|---|---|
| 2 x 4/2 | 3.28% | 4.21% | 3.87% |
| 4 x 4/1 | 4.70% | 4.45% | 3.91% |

## Cause
The follower offset sets the spread of the step. We reran the 30 sample decks of the 4/1 run
in ngspice, stopped at 480 ns, and printed guard - int before the first count. The step follows
that offset with 1.38% per mV (correlation 0.95), and what is left is 1.4%. With the mismatch of
every device outside the OTA removed (mult = 1e8 on those devices, which scales only their
mismatch draw), the same seeds give 4.05%. With the OTA's mismatch removed instead, they give
1.48%.

Most of the offset is the lvt pair (10.9 mV um over 40 um2, 2.35 mV for the two devices). The
mirror adds its Vth mismatch times gm_n / gm_p, which DC runs at tt put at 1.19 for 4/2 units
and 1.29 for 4/1 units, since the shorter units run further into weak inversion. The mirror's
share grows from 1.50 to 1.68 mV, and the offset from 2.8 to 2.9 mV. A Monte Carlo of the
follower's operating point in its counter cell at tt (200 seeds, schematic) gives 2.71 and
2.87 mV. With 1.38% per mV and 1.4% from the rest, the expected nonuniformity is about 4.0%
with the former mirror and 4.2% with the 4/1 mirror. Any mirror that lowers the gate voltage at
the same area runs at a higher gm / Id, so its share cannot fall.

The former mirror's 3.28% was a low draw. As the note "Step nonuniformity with a 30 um2 input pair"
found, every change to the device list moves the reading of the fixed seeds by several tenths
of a percent.

## State
Met with the 4/1 mirror on the present circuits. With the coarse wait in the shaper and the
redrawn counter cell the same 30 seeds read 3.48% with the 4/1 mirror and 3.11% with the 4/2
one (`signoff sim signoff/bogtally.toml step --corner tt --samples 30` and the clean-clone
sign-off run, 2026-12-23), so the reading of the fixed seeds moved again with the device list.
The expected figure is about 4.2% by the estimate above, so the row stays close to its limit.
The pair is two thirds of the offset variance, so the lever is pair area. A third pair column
(30/2 a device) would bring the expected figure to about 3.8% (estimate from the figures above).
It fits only if the OTA grows past the array's right edge, where the core has 5.6 um to spare,
and the follower trade-off puts its cost at about 1 mV more coarse residual, 28 fF more Ci and
17 mV less headroom for the int-side device.
