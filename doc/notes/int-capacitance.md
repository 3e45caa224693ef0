# Capacitance on int that does not follow int

## Failure
The levels bench sets int by an initial condition at 0.15, 0.25, 0.35, 0.45 and 0.55 V and takes
16 counts at 50 ns at each level, once with vrefh = vrefl = 0.2 V (zero swing) and once with the
normal 0.1 V swing. The two mean steps give

- Ci = Cp dVs / (dV - dV0) - (Cint + Cp + Cpp), and
- q = (Cp + Cpp) Vos - dV0 (Cint + Cp + Cpp + Ci),

with dV0 the zero-swing step, dV the normal step, dVs = 0.1 V and Vos = guard - int at the first
`hold` fall of the zero-swing run. Cp is the AC capacitance of one 2.1 x 2.1 um cap_mim_m3_1 cell
at the corner, Cint is 140 of those, and Cp + Cpp is the AC capacitance at pkt of a second counter
cell in the same deck with every switch off and pkt, int and guard at the level.

From `make review` (`signoff sim signoff/bogtally.toml levels --corner tt,ss_cold,ff_hot`):

| figure | budget | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Cp | | 10.12 fF | 12.26 fF | 8.27 fF |
| Cint | | 1418 fF | 1717 fF | 1157 fF |
| Cpp | 3 fF max | 1.21 fF | 1.31 fF | 1.09 to 1.10 fF |
| q, five levels | -0.03 to +0.05 fC | -0.027 to -0.012 | -0.027 to -0.020 | -0.025 to -0.006 |
| change of q | 0.02 fC max | 0.015 | 0.007 | 0.019 |
| Ci, five levels | 50 fF max | 82 to 88 fF | 87 to 94 fF | 78 to 82 fF |
| change of Ci | 10 fF max | 5.7 | 6.8 | 4.0 |

q and both spans are within their budgets, although q sits close to its lower end and its span
at ff_hot is close to 0.02 fC. Ci is 60 to 90% above its budget at every corner.

## Cause
Most of it was the follower's int-side input gate. Its 60 um2 gate-to-well capacitance sits on
the quiet vnw and does not follow int.

## State
With the follower pair at 20/2 and the drawn core in the channel, Ci is 12 to 15 fF at tt,
16 to 23 fF at ss_cold and 11 to 14 fF at ff_hot, changing by 2.4 to 7.1 fF over the staircase
(`make review` on the signed-off circuits, 2026-12-22), inside both budgets. The extracted int
wiring now counts as part of Cint in this method. q is -0.002 to +0.022 fC, and its change at
ff_hot is 0.021 fC against 0.02 fC.

## Coarse swing node
With the coarse cells on their own swing node (Coarse swing node), the levels bench gives Ci of
98.7 to 101.2 fF at tt and 103.0 to 106.0 fF at ss_cold, and q of -0.030 to -0.045 fC at tt
and -0.034 to -0.053 fC at ss_cold (`signoff sim signoff/bogtally.toml levels --corner X`,
2026-12-23). Both miss their budgets. The same bench on the cell before the change gave Ci of
11.8 to 14.1 fF and q of +0.006 to +0.010 fC at tt.

The method takes Cp as one unit cell (10.1 fF at tt). The swing of the drawn cell moves more
than that into pkt through the wiring between the plates: 11.6 fF before the change, 0.65 fF of
it through the floating pktc, and 10.9 fF now (cswing_ff). The step it sees is therefore too
large for Cint + Cp + Cpp by that fraction, which hid about 200 fF of int wiring and follower
input before and hides less of it now. The swing part of the step (normal minus zero-swing)
fell by 5.6% at every level, as the coupling did, while the zero-swing step rose by 34 to 50 uV
and kept the normal step within 2% of the old one (0.717 against 0.722 mV at 150 mV, 0.665
against 0.654 mV at 550 mV).

## Measured swing coupling
The levels bench now solves Ci with the swing coupling Cs of the drawn cell in place of Cp:

- Ci = Cs dVs / (dV - dV0) - (Cint + Cp + Cpp)

Cs is the AC current into pkt of the probe cell, driven at sw with pkt held at the level, at each
of the five levels (`cswing_atLEVEL_ff`). It is the charge that every count moves from the swing
into int, because pkt is joined to int while the swing falls and held at guard while it returns.
Cint stays 140 unit cells, Cp + Cpp stays the AC capacitance at pkt, and q follows from the same
formula as before with the new Ci.

From `signoff sim signoff/bogtally.toml levels --corner X` at tt, ss_cold and fs_hot
(2026-12-23, drawn core extracted, shaper of that date):

| figure | budget | tt | ss_cold | fs_hot |
|---|---|---|---|---|
| Cp, one unit cell | | 10.13 fF | 12.26 fF | 8.27 fF |
| Cs, every level | | 10.91 fF | 13.05 fF | 9.05 fF |
| Ci, five levels | 50 fF max | 218.4 to 221.0 fF | 221.8 to 224.8 fF | 218.9 to 230.3 fF |
| change of Ci | 10 fF max | 2.6 fF | 3.0 fF | 11.4 fF |
| q, five levels | -0.03 to +0.05 fC | -0.040 to -0.046 | -0.042 to -0.053 | -0.037 to -0.044 |
| change of q | 0.02 fC max | 0.006 | 0.011 | 0.007 |

Cs does not change with the level, and it exceeds the unit cell by 7.8% at tt, 6.4% at ss_cold
and 9.5% at fs_hot, since the wiring does not follow the MIM corner. The unit-cell formula on
the steps that the same tt run prints gives Ci of 99.7 to 102.1 fF and q of -0.033 to -0.046 fC,
as before. The change of Ci at fs_hot comes from the bottom level alone (230.3 fF at 0.15 V
against 218.9 to 219.9 fF above), where Vos is 10.6 mV against 3.7 mV or less above it.

Ci at tt agrees with the model bench's AC capacitance of int less 140 unit cells, 221 fF (Model
step against the transistors, Note). Most of it is wiring that the extraction reports between the
Cint array's top plate and its grounded bottom plates, which scales every step alike and does
not bend the staircase. Ci and q are now measurements of the drawn cell, and both miss their
budgets at every corner, as does the change of Ci at fs_hot. The Ci budget was written for the
follower input and the switches, not for the array's own wiring, so it has to allow for that
wiring, or the extraction's plate overlap has to be checked, before Ci can be judged.

## After the shaper changes for the coarse wait and the clear
The same bench on the shaper with the three done units, the slowed request latch and the clear
gates (`make review` at tt, ss_cold and ff_hot, and `signoff sim signoff/bogtally.toml levels
--corner fs_hot`, 2026-12-23):

| figure | budget | tt | ss_cold | ff_hot | fs_hot |
|---|---|---|---|---|---|
| Cs, every level | | 10.91 fF | 13.05 fF | 9.05 fF | 9.05 fF |
| Ci, five levels | 50 fF max | 218.5 to 221.0 fF | 221.8 to 224.7 fF | 215.5 to 217.9 fF | 219.0 to 230.5 fF |
| change of Ci | 10 fF max | 2.5 fF | 2.9 fF | 2.4 fF | 11.4 fF |
| q, five levels | -0.03 to +0.05 fC | -0.042 to -0.038 | -0.049 to -0.041 | -0.041 to -0.033 | -0.041 to -0.035 |
| change of q | 0.02 fC max | 0.004 | 0.008 | 0.007 | 0.006 |

The figures moved by less than 1 fF and 0.005 fC from the runs above. Ci and q still miss their
budgets at every corner, and the change of Ci at fs_hot still comes from the bottom level.
