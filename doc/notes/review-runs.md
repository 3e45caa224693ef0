# Runs outside sign-off

These are make targets, not part of sign-off, and each prints its table:

- `make tradeoff`: the follower sizings above.
- `make crossings`: the table above.
- `make review`: the single VDD step (DR5), the junction forward bias (DR6) and the zero-swing
  and normal steps at five int levels, which give q and Ci (DR4, DR10). Results below.
- `signoff sim signoff/bogtally.toml zeroswing --corner X`: one VDD edge swept across a count
  at zero swing (R3), in the note on the ripple path.
- `signoff sim signoff/bogtally.toml pairs --corner X`: two avalanches 0 to 25 ns apart in both
  ranges (DR7, R4), also a sign-off bench.
- `make highrate`: seeded Poisson trains at 30 and 100 Mcounts/s through the whole channel at
  tt, with the counts beside the non-paralyzable and paralyzable responses (M4). Results
  below.


Results of `make highrate` (2026-12-23, tt, drawn core in the channel). Photons closer than a
trigger pulse share one pulse, and both responses are counted on the photon times of the
same train:

| train (Mcounts/s) | photons | channel counts | non-paralyzable, same train | paralyzable, same train | n/(1 + n T) | n exp(-n T) |
|---|---|---|---|---|---|---|
| 30 | 293 | 259 | 261 | 259 | 258.9 | 256.8 |
| 100 | 475 | 318 | 346 | 321 | 332.7 | 309.8 |

Results of `make review` on the signed-off circuits (2026-12-22, drawn core in the channel):

| figure | budget | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| guard - int at the next hold fall after one 50 mV VDD step, worst lead, mV | 0.4 | 1.39 | 1.35 | 1.41 |
| forward bias of a switch-held node in the guarded well, mV | 100 | 8.1 | 8.5 | 8.5 |
| forward bias of pktc after a fine staircase, mV | 100 | 386 | 390 | 351 |
| Cp + Cpp at pkt minus one unit cell, fF | 3 | 5.0 | 5.1 | 4.9 |
| q over five int levels, fC | -0.03 to +0.05 | 0.005 to 0.009 | -0.002 to 0.010 | 0.001 to 0.022 |
| change of q over the staircase, fC | 0.02 | 0.004 | 0.012 | 0.021 |
| Ci over five int levels, fF | 50 | 12 to 15 | 16 to 23 | 11 to 14 |
| change of Ci, fF | 10 | 2.4 | 7.1 | 2.8 |

Open against their budgets: the VDD step (the ripple row is met, so the residual is in the
budget's margin, not a row), pktc's forward bias (N2), Cpp on the drawn cell (the fringe of
the fine cell to its neighbours, note on the pkt parasitics) and the change of q at ff_hot by
0.001 fC.
