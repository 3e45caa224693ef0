# Follower trade-off

The five-transistor follower has to give loop gain (follower error and its span over the
staircase), speed (the guard residual after a coarse swing return), little capacitance on int
(Ci) and headroom for the int-side input device at int = 0.15 V, from at most about 2.6 uA of
tail. We swept the sizings below at ss_cold and ff_hot with `make tradeoff` (2026-12-22). The
follower sits in its counter cell with the real guard load. gm is the short-circuit
transconductance of a second copy of the OTA, Cguard is gm over the unity-gain frequency, the
mirror pole is where that transconductance falls to 0.79 gm, Ci is the OTA input's share of
the capacitance on int that does not follow int, headroom is the int-side device's source-drain
voltage at int = 0.15 V, span is the follower error span over 0.15 to 0.56 V, and the residual
is guard - int 14.5 ns after a 4 fC coarse return.

| sizing | pair | mirror | tail uA | tail cap | corner | gain dB | UGF MHz | gm uS | Cguard fF | mirror pole MHz | Ci fF | headroom mV | span mV | residual mV |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tail_2ua | 30/2 | 8/2 | 2 | none | ss_cold | 31.6 | 13.9 | 19.3 | 220 | 23.3 | 83.3 | 338 | 7.91 | -7.99 |
| tail_2ua | 30/2 | 8/2 | 2 | none | ff_hot | 30.1 | 12.9 | 16.8 | 207 | 20 | 76.2 | 184 | 9.12 | -6.44 |
| pair_60um2 | 30/2 | 8/2 | 2.5 | none | ss_cold | 31.6 | 16.9 | 23.7 | 223 | 28.2 | 83.3 | 339 | 7.69 | -5.31 |
| pair_60um2 | 30/2 | 8/2 | 2.5 | none | ff_hot | 29.8 | 15.4 | 20.4 | 211 | 24.4 | 76.4 | 184 | 9.15 | -4.49 |
| pair_40um2 | 20/2 | 8/2 | 2.5 | none | ss_cold | 31.6 | 19.3 | 22.9 | 189 | 28.9 | 55.5 | 356 | 7.53 | -4.36 |
| pair_40um2 | 20/2 | 8/2 | 2.5 | none | ff_hot | 29.7 | 17.4 | 19.4 | 177 | 24.8 | 51 | 205 | 8.97 | -3.92 |
| pair_30um2 | 15/2 | 8/2 | 2.5 | none | ss_cold | 31.6 | 20.5 | 22.1 | 171 | 29.3 | 41.6 | 369 | 7.48 | -3.79 |
| pair_30um2 | 15/2 | 8/2 | 2.5 | none | ff_hot | 29.5 | 18.5 | 18.6 | 160 | 25 | 38.2 | 221 | 8.93 | -3.56 |
| short_mirror | 15/2 | 8/1 | 2.5 | none | ss_cold | 31.1 | 23.2 | 22 | 151 | 58.8 | 41.6 | 379 | 7.9 | -2.93 |
| short_mirror | 15/2 | 8/1 | 2.5 | none | ff_hot | 29.4 | 21.8 | 18.5 | 136 | 53.8 | 38.2 | 230 | 9.27 | -2.37 |
| long_mirror | 15/2 | 8/4 | 2.5 | none | ss_cold | 32.6 | 16 | 22.3 | 221 | 13.4 | 41.6 | 354 | 5.9 | -6.5 |
| long_mirror | 15/2 | 8/4 | 2.5 | none | ff_hot | 29.3 | 13.7 | 18.6 | 216 | 11.4 | 38.6 | 195 | 8.01 | -5.7 |
| long_pair | 20/3 | 8/4 | 2.5 | none | ss_cold | 33.4 | 12.6 | 21.8 | 276 | 13.5 | 82.1 | 354 | 4.86 | -8.12 |
| long_pair | 20/3 | 8/4 | 2.5 | none | ff_hot | 29.6 | 10.5 | 18.1 | 273 | 11.6 | 76.1 | 201 | 6.84 | -6.73 |
| short_pair | 30/1 | 8/2 | 2.5 | none | ss_cold | 28.7 | 21.6 | 23.5 | 173 | 27.2 | 42.6 | 297 | 12.9 | -3.16 |
| short_pair | 30/1 | 8/2 | 2.5 | none | ff_hot | 27.4 | 20.8 | 20.9 | 159 | 23.4 | 39.7 | 133 | 17 | -2.34 |
| pair_30um2_tailcap | 15/2 | 8/2 | 2.5 | 8/8 | ss_cold | 31.6 | 18.9 | 22.1 | 186 | 29.5 | 41.6 | 369 | 7.48 | -5.29 |
| pair_30um2_tailcap | 15/2 | 8/2 | 2.5 | 8/8 | ff_hot | 29.5 | 16.9 | 18.6 | 175 | 25.1 | 38.2 | 221 | 8.93 | -4.54 |
| chosen | 20/2 | 8/2 | 2.5 | 7/9 | ss_cold | 31.6 | 17.6 | 22.9 | 207 | 29.1 | 55.5 | 356 | 7.53 | -5.43 |
| chosen | 20/2 | 8/2 | 2.5 | 7/9 | ff_hot | 29.7 | 15.8 | 19.4 | 196 | 24.9 | 51 | 205 | 8.97 | -4.58 |

What the sweep shows:

- Loop gain stays at 29.4 to 33.4 dB for every sizing. Longer devices buy 2 dB and halve the
  mirror pole, which then falls below the loop's unity gain and doubles the residual. The
  52 dB of the 1 mV error budget and the 44 dB that the model INL needs are out of reach for
  five transistors, so follower_error stays pending.
- The tail current is the strongest lever on the residual (-8.0 to -5.3 mV at ss_cold from 2 to
  2.5 uA). Three more units would halve it again but put the pixel at the 4 uA row, so the tail
  is 2.5 uA from five 0.5 uA units.
- A smaller pair lowers Cguard and Ci. The 30 um2 pair (residual -3.8 mV, Ci 42 fF) gave a step
  nonuniformity of 4.4% on the drawn core with the latched shaper, so the pair is 20/2: 3.3%
  over 30 seeds (`signoff sim signoff/bogtally.toml step --corner tt`, 2026-12-22).
- The tail capacitor costs about 1 mV of residual at both corners. Without it a VDD edge reaches
  guard through the tail node and the ripple row fails (T1, note on the tail node).
- The headroom of the int-side device is 205 mV at ff_hot with the chosen pair, enough for
  weak-inversion saturation. It falls to about 107 mV at fs, 70 C, 1.7 V (T3), where the
  follower error grows.
