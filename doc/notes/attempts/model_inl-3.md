# Model INL, attempt 3: channel charge of the packet switches

## What was tried
The count is larger at the bottom of the staircase by (Cp + Cpp) times the follower error,
about 0.10 fC more at int = 0.15 V than at 0.55 V at tt (11.3 fF times a 9 mV span). The packet
switches' channel charge grows with their gate drive VDD - int - Vth, so it is larger at the
bottom too, and a part of it ends up in the count. We lengthened one switch at a time to give
that part the slope that cancels the error's.

| variant | device | size | change |
|---|---|---|---|
| landed | xinj and xxfer | 0.42/0.15 | none |
| xfer3 | xxfer (pkt to int) | 0.42/0.45 | three times the gate area |
| inj3 | xinj (pkt to guard) | 0.42/0.45 | three times the gate area |

## Runs
The counter cell's schematic was edited in this worktree and simulated as a schematic, because
the drawn cell was not changed and its extracted netlist would not carry the edit:

    signoff sim signoff/bogtally.toml model --corner tt --schematic --out build/m_xfer3/tt
    signoff sim signoff/bogtally.toml model --corner tt --schematic --out build/m_inj3/tt

on 2026-12-23, 176 and 168 s. The landed figures are the baseline of attempt 1
(`--out build/base_model/tt`, same date). q is the model's switch charge per count at the five
levels, and dq/dVDD its change with VDD at 0.35 V, both from the levels run of the model bench.

## Results

| variant | q at 0.15 V, fC | q at 0.55 V, fC | change of q, fC | dq/dVDD fC/V | step mV | INL LSB |
|---|---|---|---|---|---|---|
| landed | -0.033 | -0.025 | -0.009 | -0.023 | 0.729 | 5.34 |
| xfer3 | +0.311 | +0.290 | +0.021 | +0.207 | 0.960 | 6.79 |
| inj3 | -0.405 | -0.363 | -0.043 | -0.282 | 0.479 | 4.73 |

Change of q is the value at 0.15 V minus the value at 0.55 V. The error needs about -0.10 fC
more of it.

## Why it falls short
- The transfer switch works against the error. Its channel charge is split between pkt and int
  when xfer falls, and the part left on pkt is taken away by the next reset of pkt to guard, so
  the count gains charge, and more at the bottom. The INL grows to 6.79 LSB.
- The hold switch has the right sign. Its channel charge is left on pkt when hold falls and goes
  into int with the count, more at the bottom, and the INL falls to 4.73 LSB. But the charge
  changes by only about 9% of its own size over the staircase (0.034 fC of the 0.37 fC that was
  added), while the error needs 10% of the whole packet. A switch that cancels the slope would
  put about 1 fC of channel charge against the 1 fC packet, and the step would vanish. The
  first step already falls to 0.479 mV, below the 0.595 mV limit of the step rows.
- The added charge follows VDD and the threshold. dq/dVDD grows from -0.023 to -0.282 fC/V, so
  a 50 mV VDD step moves each count by 0.014 fC, over the 0.006 fC that the ripple row rests on.
  A full compensation would make that about three times larger.

Other attempts on this row: "Model INL, attempt 1: highest-gain follower" and "Model INL,
attempt 2: level-dependent capacitance on int".
