# Drawn core, first DRC pass

## Failure
The first counter cell drawn by `make layout` had 37 Magic full-rule errors (met1.2, met2.2),
and once read back from GDS 118 more (met1.6, met4.2), found with Magic's `drc check` in
`drc(full)` on build/layout/counter_cell.gds.

## Cause
- The vss track of the swing row lay under the bottom gate contacts of the swing pair, 0.1 um
  from the source and drain strips. It would also have joined vss to the swing gates.
- The vss drop from the Cint plate sat 0.06 um from the clear link in metal2.
- The generator's bottom gate contacts, which nothing connects, are 0.067 um2 of metal1,
  under the 0.083 um2 minimum once the cell is flattened.
- The Cint top-plate buses were 0.285 um from the bottom-plate contacts of the first and last
  rows.

## Fix
The rows keep their tracks clear of every gate contact, the unused bottom contacts are widened
to 0.4 um, and the buses are moved out to 1.75 um from the row centres. Magic and the kit's
KLayout deck now find nothing in either block
(`signoff run signoff/bogtally_core.toml --only drc,lvs,pex`).
