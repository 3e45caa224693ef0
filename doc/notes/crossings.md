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
Schematic, from `make crossings` on the present circuits:

| bench | figure | sf_cold | ff_hot_lowvdd | fs_hot | ss_cold_rclow | ff_hot_rchigh |
|---|---|---|---|---|---|---|
| frontend | pulse width (ns) | 3.73 | 3.14 | 3.01 | 3.68 | 2.69 |
| frontend | smallest phase gap (ns) | 0.78 | 0.61 | 0.63 | 0.93 | 0.47 |
| stability | follower error (mV) | 8.03 | 9.10 | 21.87 | 8.77 | 8.32 |
| stability | follower error span (mV) | 7.89 | 9.92 | 21.96 | 7.91 | 9.12 |
| stability | phase margin (deg) | 72.3 | 70.6 | 73.0 | 72.0 | 70.7 |
| stability | loop gain (dB) | 31.5 | 30.1 | 30.7 | 31.6 | 30.1 |
| step | mean fine step (mV) | 0.710 | 0.709 | 0.807 | 0.714 | 0.717 |
| step | miscounts | 0 | 0 | 0 | 0 | 0 |
| coarse | coarse ratio | 3.61 | 3.60 | 3.16 | 3.60 | 3.57 |
| coarse | guard - int at a fine hold fall (mV) | 3.7 | 4.6 | 14.7 | 5.0 | 2.9 |

The front end keeps its pulse width (2 to 5 ns) and phase gaps (0.3 ns or more) at every
crossing, and the phase margin stays above 60 degrees. The follower error misses its 1 mV budget
everywhere, as it does at the locked corners, and the coarse ratio is under 3.6 at four of five
crossings, as at the locked corners. Both rows are pending for that reason.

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
