# Guard error after a single VDD step

## Failure
The vddstep bench applies one 50 mV VDD step with a 1 ns edge, centred 1 to 40 ns before an
arrival, and compares guard - int at the next `hold` fall with a run without the step. The plan
budgets 0.4 mV. We measured (`make review`, which runs
`signoff sim signoff/bogtally.toml vddstep --corner tt,ss_cold,ff_hot`):

| lead of the step | tt | ss_cold | ff_hot |
|---|---|---|---|
| 1 ns, up | +0.74 mV | +0.85 mV | +0.65 mV |
| 5 ns, up | +2.68 mV | +2.72 mV | +2.58 mV |
| 10 ns, up | +3.02 mV | +2.58 mV | +3.30 mV |
| 10 ns, down | -3.23 mV | -2.92 mV | -3.41 mV |
| 40 ns, up | -1.10 mV | -0.99 mV | -1.15 mV |
| worst | 3.23 mV | 2.92 mV | 3.41 mV |

The error grows for about 10 ns after the edge and then overshoots with the opposite sign, so
an edge anywhere in the 50 ns before a count leaves 1 to 3 mV on guard. This is one count's error
of 1 to 3% of a step, and it is the same sign for every count that follows a rising edge, which
fits the missed supply ripple row.

## Cause
The tail bias does not follow the edge. In a tt run with the step 10 ns ahead, the tail's
source-gate voltage (vdd - vbp) rose by 8.7 mV after a 50 mV step, and the mirror's diode node
rose by 4.4 mV with the extra tail current. The decoupling pfet in the OTA (about 130 fF) works
against the capacitance of the shared vbp line to vss (the 50 fF wire estimate and the column
source's gate), and the bias master then pulls vbp back slowly, which gives the late overshoot.
This is the vbp case of the supply review finding.

As a check, a copy of the bench with an extra 2 pF from vbp to vdd (a bench element, not a fix)
brought the 10 ns figure from 3.02 to 0.71 mV at tt. The remaining 0.7 mV comes from another
path that we have not isolated yet.

## State
The 2.5 uA follower with its tail capacitor (note on the tail node) brings the worst shift to
1.39, 1.35 and 1.41 mV at tt, ss_cold and ff_hot (`make review` on the signed-off circuits,
2026-12-22), and the ripple row is met. The step still exceeds the 0.4 mV budget, and the
vddstep bench has no row.
