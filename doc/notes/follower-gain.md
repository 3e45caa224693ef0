# Follower error of the five-transistor OTA

## Failure
The stability bench's DC sweep gives a follower error (guard - int) of about +8 mV at
int = 0.15 V, falling to 0 to -1 mV at 0.56 V, at every corner. The plan budgets 1 mV with
0.5 mV of variation. Each count carries (Cp + Cpp) times the error, so the fine step is about 8%
larger at the bottom of the staircase than at the top. This is most of the 4 to 5 LSB INL of the
count bench.

## Cause
The error is linear in the int level with a slope of 1/A, where A = gm / (gds_n + gds_p) is the
loop gain. The output mirror device and the int-side input device see the staircase on their
drains, the diode side does not. At 1 to 1.25 uA a side the mirror's output conductance is about
twice the pair's, and A is 30 to 32 dB.

## Attempts
The follower trade-off (`make tradeoff`, 2026-12-22, in the design review) swept pair and mirror
lengths at 2.5 uA:
- Mirror 8/4: 32.6 dB at ss_cold and a 5.9 mV span, but the mirror pole falls to 13 MHz,
  below the loop's unity gain, and the coarse residual grows from 3.8 to 6.5 mV.
- Pair 20/3 with mirror 8/4: 33.4 dB and a 4.9 mV span at ss_cold, 6.8 mV at ff_hot, with an
  8.1 mV residual and 82 fF of Ci.
- Pair 30/1: 28.7 dB and a 12.9 mV span.
- On the first cut: pair 15/4 with mirror 16/4 (5 mV span, 10 MHz), pair 40/1.5 (10.6 mV span),
  pair wells on the tail (21.8 mV span, input device out of saturation at the bottom).

## The 4/1 mirror
The mirror moved from two 4/2 units a device to four 4/1 units to give the int-side input
device headroom at fs_hot (note "Follower headroom at the fs crossing"). The shorter units cost
loop gain. On the extracted core (`signoff sim signoff/bogtally.toml stability --corner
CORNER`, 2026-12-23):

| corner | gain dB, 2 x 4/2 | gain dB, 4 x 4/1 | error mV, 2 x 4/2 | error mV, 4 x 4/1 | span mV, 2 x 4/2 | span mV, 4 x 4/1 |
|---|---|---|---|---|---|---|
| tt | 30.8 | 29.7 | 8.1 | 8.6 | 7.9 | 9.2 |
| ss_cold | 31.8 | 30.4 | 8.5 | 9.3 | 7.5 | 8.8 |
| ff_hot | 29.9 | 29.0 | 8.5 | 8.3 | 9.0 | 9.8 |
| fs_hot | 30.5 | 29.1 | 21.9 | 14.1 | 21.6 | 14.7 |

The error is the largest |guard - int| over the sweep, which is at int = 0.15 V at every
corner.

## State
Open. No five-transistor sizing in this kit reaches the 52 dB of the 1 mV budget, or the 44 dB
that the model INL needs, without a mirror pole below the loop's unity gain. The follower_error
row stands in the pending list with its figure.
