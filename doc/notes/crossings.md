# Crossings

The three locked corners pair slow with cold and fast with hot. The crossings add the other
combinations that the specification's ranges allow, each run once outside sign-off:

| crossing | process | VDD | temperature | res and cap |
|---|---|---|---|---|
| sf_cold | sf | 1.7 V | -20 C | nominal |
| ff_hot_lowvdd | ff | 1.7 V | 70 C | low |
| fs_hot | fs | 1.7 V | 70 C | nominal |
| ss_cold_rclow | ss | 1.7 V | -20 C | low |
| ff_hot_rchigh | ff | 1.9 V | 70 C | high |

The corners are declared in their own configuration outside signoff/, which includes the
project's configuration for its benches and rows and adds two rows on the short step bench (the
fine step and function limits), since the locked rows on that bench are mismatch rows at typical.
`make crossings` runs the front end, stability, step and coarse benches at every crossing with
`signoff sim`, and the list of benches is one variable.

## Results
From `make crossings` on the shaper with the three done units, the slowed request latch, the
clear gates and a wire estimate on every node, in the channel with the drawn core extracted,
2026-12-23. The coarse bench spaces its counts 45 ns apart. `make crossings` ends with exit 1
because the follower error row is missed at every crossing, as at the locked corners.

| bench | figure | sf_cold | ff_hot_lowvdd | fs_hot | ss_cold_rclow | ff_hot_rchigh |
|---|---|---|---|---|---|---|
| frontend | pulse width, ns | 4.424 | 3.284 | 3.099 | 4.245 | 3.465 |
| frontend | smallest phase gap, ns | 0.730 | 0.482 | 0.516 | 0.781 | 0.395 |
| stability | follower error, mV | 8.461 | 8.671 | 14.10 | 9.287 | 8.304 |
| stability | follower error span, mV | 8.836 | 10.19 | 14.73 | 8.801 | 9.808 |
| stability | phase margin, deg | 84.96 | 82.78 | 82.80 | 84.84 | 82.98 |
| stability | loop gain, dB | 30.29 | 29.00 | 29.14 | 30.38 | 29.05 |
| step | fine step, mV | 0.7156 | 0.7138 | 0.7619 | 0.7237 | 0.7201 |
| step | miscounts | 0 | 0 | 0 | 0 | 0 |
| coarse | coarse ratio | 3.932 | 3.899 | 3.704 | 3.875 | 3.931 |
| coarse | coarse ratio at the bottom | 3.789 | 3.725 | 3.422 | 3.724 | 3.776 |
| coarse | coarse bench fine step, mV | 0.6905 | 0.6831 | 0.7069 | 0.6964 | 0.6926 |
| coarse | guard - int at a fine hold fall, mV | 1.385 | 0.7247 | 3.286 | 2.562 | -0.1532 |
| coarse | guard residual of a coarse return, mV | 0.2212 | 0.1414 | -0.3406 | 0.2017 | -0.0066 |

Every row but the follower error is met at every crossing. The pulse width is longest at
sf_cold (4.42 ns against 5 ns), since the three done units and the 0.4 um swing pull-ups lengthen
the sequence at the slow cold corners. The coarse ratio is lowest at fs_hot (3.70), where the
bottom of the staircase carries the follower's largest error (14 mV at int = 0.15 V).

The table from 2026-12-22, before the fs corner was locked and before the coarse wait, the
fair coarse bench and the follower's 4/1 mirror, was:

| bench | figure | sf_cold | ff_hot_lowvdd | fs_hot | ss_cold_rclow | ff_hot_rchigh |
|---|---|---|---|---|---|---|
| frontend | pulse width, ns | 3.827 | 3.073 | 2.918 | 3.726 | 2.638 |
| frontend | smallest phase gap, ns | 0.799 | 0.611 | 0.662 | 0.932 | 0.492 |
| stability | follower error, mV | 7.798 | 9.282 | 21.87 | 8.525 | 8.466 |
| stability | follower error span, mV | 7.437 | 9.799 | 21.65 | 7.455 | 8.973 |
| stability | phase margin, deg | 84.57 | 82.87 | 83.59 | 84.5 | 82.95 |
| stability | loop gain, dB | 31.72 | 29.86 | 30.53 | 31.82 | 29.87 |
| step | fine step, mV | 0.7171 | 0.7279 | 0.8384 | 0.7229 | 0.7243 |
| step | miscounts | 0 | 0 | 0 | 0 | 0 |
| coarse | coarse ratio | 3.56 | 3.497 | 2.733 | 3.363 | 3.515 |
| coarse | coarse bench fine step, mV | 0.7096 | 0.7206 | 0.8243 | 0.716 | 0.7143 |
| coarse | guard - int at a fine hold fall, mV | 1.665 | 2.863 | 12.99 | 2.94 | 0.8239 |
| coarse | guard - int at the second coarse hold fall, mV | 2.965 | 2.089 | 6.192 | 1.668 | 5.362 |

## Failure at fs_hot
fs_hot is the one crossing that fails rows that the locked corners meet. The follower error
reaches 21.9 mV at int = 0.15 V, against 8 to 9 mV elsewhere, and the fine step of the step bench
is 0.807 mV, just over the 0.805 mV limit. The coarse ratio drops to 3.16.

The cause is the bottom of the input range with a fast hot pfet, as the input range review
finding predicted for this file: the lvt threshold falls while the slow nfet mirror keeps a high
gate-source voltage, so the int-side input device has too little source-drain voltage at
int = 0.15 V and guard sits 15 mV above int at the hold falls of the coarse bench. Each count
then carries (Cp + Cpp) times that error, which makes the first steps about 14% large.

The fix belongs to the OTA, which is being resized elsewhere, and must be checked at fs_hot as
well as at ff_hot. The crossing stays in `make crossings` so that the check is one command.
