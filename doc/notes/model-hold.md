# Held coarse avalanches in the model

## Design
In the coarse range the shaper's request latch holds one avalanche that arrives while the coarse
timer is running, and starts its count when the timer runs out. The model now does the same.
Each coarse count opens a wait W. Avalanches in its first T_dead coarse are lost, the first one
after that is held and counted when the wait ends, and any further one is lost. W is a model
parameter, `coarse_wait_s`, which the model bench measures on the coarse pair sweep at the same
corner as the median time between the two hold falls of each held pair.

We checked that measurement against int on the model bench at tt (2026-12-23). The 20 held
pairs (4.25 to 20 ns) gave waits of 25.87 to 26.46 ns by their hold falls, and the time
between the middles of their two steps was within 0.05 ns of the hold-fall figure in every
pair. The wait is therefore the same whether it is read from hold or from int, and the model
uses the median, 26.41 ns.

## Failures met
- The model lost every coarse avalanche inside the coarse dead time and counted every later
  one at once. Its coarse count rate therefore followed n/(1 + n T_dead), 26.6 Mcounts/s at
  30 Mcounts/s with T_dead = 4.25 ns, while the channel holds the avalanche for the wait and
  counts about 22.8 Mcounts/s (design review, R21). The model now holds it, and its coarse
  Poisson train at 30 Mcounts/s follows n/(n W + exp(-n (W - T_dead))) within 0.03% at tt.
- Once the model holds, its coarse train cannot meet the locked dead-time row, whose formula
  has no wait (R24). That row now runs on the fine train alone, and the coarse train is judged
  against the held response by the project row `model_hold`, with the same 2% limit.
- With the pair sweep's 80 ns slot and a wait of 50 ns, a held pair's second count opens its own
  wait until 100 ns, which holds the next slot's first avalanche and misreads the pairs. The
  longest wait the benches allow for is now 40 ns (the shaper's is 28 to 32 ns), and the model
  shows the same misreading with W = 40 ns and a 75 ns slot (model/tests). The coarse slot is
  90 ns, twice the longest wait plus 10 ns, and the coarse agreement runs space their counts
  45 ns apart. A measured wait above 40 ns stops the model bench.
