# Core rows judged as schematic

## Failure
`signoff run signoff/bogtally_core.toml --only spec` fails both rows of the drawn core,
core_fine_step and core_ota_stability, with "has no layout yet; met on the schematic".

## Cause
The step and stability benches simulate the whole channel. In a configuration of kind analog,
signoff counts a row as extracted only when every block in its bench is drawn, and quench,
shaper, readout, column and bias have no layout. The run decks do take the extracted netlists
of `counter_cell` and `ota` (build/signoff/bogtally_core/spec/step/tt/cells.spice), so the
figures below (`signoff run signoff/bogtally_core.toml`, 2026-12-22) are the extracted core
inside a schematic channel:

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| core_fine_step | 0.595 to 0.805 mV | 0.714 | 0.732 | 0.699 |
| core_ota_stability | 60 deg min | 72.9 | 73.8 | 72.2 |

## Fix
The configuration has its own step and stability benches, which hold `counter_cell` and `ota`
alone and feed every other pin from bench sources (note on the core benches). Both rows are
judged on the layout and met at the four corners (`signoff run signoff/bogtally_core.toml`,
2026-12-23), and their pending rows are gone.
