# Drawn core

`core.tcl` draws `counter_cell` and `ota` in Magic from the kit's device generators and writes
build/layout/counter_cell.gds, ota.gds and core.gds (the counter cell with the OTA placed in
the room left for it). `make layout` runs it, and `make test` runs it before sign-off.
`make picture` renders doc/layout.png from core.gds.

## Counter cell

The 144 unit MIM cells (2.1 x 2.1 um) form a 12 x 12 array. The fine cell takes the lower left
of the four central places and the three coarse cells the other three, on their own metal3
plate on `sw`. The 140 Cint cells share one metal3 plate on vss, and their top plates are joined
in metal4 by column strips and two buses. The central cells keep 1.34 um from every other
metal3, so the rows beside them are 5.2 um apart, which also leaves room for the `pkt` and
`pktc` landings.

Everything else lies under the array:
- the guarded p-well (injection, transfer, range, inner reset and tie) and the vrst p-well
  (outer reset), both in one deep n-well on `vnw`, right under the `pkt` landing,
- the swing pair and the clear inverter in the substrate at the lower left,
- room for the OTA on the right, 6 um from the deep n-well.

## OTA

The OTA fills the room from x = 25.0 to the counter cell's right edge, 14.4 um wide.
- The mirror is four units in the order d o o d along the bottom, in the substrate.
- The input pair is four lvt units of 10 um, one finger each, cross-coupled in one n-well
  whose tie net is `pair_well` (vnw now). A 10 um finger stays in the kit's 7 to 100 um
  width bin with the 20 um device of the schematic.
- The five tail fingers are stacked in one column right of the pair, each its own 4/2 unit of
  the bias master. Metal2 runs along their tail strips, their vdd strips and their gates.
- The vbp decap sits above the column in the same n-well on vdd, against the right edge, and
  n-taps beside the second and fourth fingers keep it within the latch-up distance.
- The tail MOS capacitor (7/9) sits in the substrate above the pair, left of the decap, with
  its own substrate tap. The decap is lifted so that its n-well keeps its spacing from the top
  corner of the pair's n-well. Its gate is wired at the bottom contact so that tail and vss stay below it.

The internal nets `tail` and `diode` are labelled on metal1 (not ports), so benches can probe
them in the extracted netlist. Sizes are the variables at the top of the script.

## Results

The figures below are of the drawn core before the pair grew from 15/2 to 20/2 and the tail
capacitor changed from 8/8 to 7/9, from `signoff run signoff/bogtally_core.toml --only drc`,
`--only lvs` and `--only pex`, and `signoff extract signoff/bogtally_core.toml counter_cell ota`,
2026-12-22. The sign-off run of the present core is in the project README. DRC and LVS of the
present core were run with the same commands and are clean, and the core with the OTA in place
is 39.38 x 44.94 um, clean in Magic's full rules by a hand run.
| item | counter_cell | ota |
|---|---|---|
| area | 1650.4 um2 (39.38 x 41.91 um) | 595.9 um2 (14.73 x 40.47 um) |
| DRC, KLayout deck and Magic full rules | clean | clean |
| LVS | 154 devices, 14 ports match | 11 devices, 7 ports match |
| wiring capacitance | 213.6 fF | 104.5 fF |

| net | extracted wiring capacitance |
|---|---|
| int (counter cell) | 161.7 fF, of which 159.5 fF to vss in parallel with Cint |
| inp (OTA side of int) | 7.5 fF, of which 2.0 fF to vnw and 0.5 fF to vss |
| pkt | 3.79 fF, of which 0.80 fF to sw |
| guard (counter cell) | 6.60 fF, of which 2.64 fF to vnw |
| tail (OTA) | 24.0 fF, of which 7.8 fF to vss |

Well junctions of the deep n-well are not extracted and stay as estimates in `pixel`.

The mirror units are 4 um wide, and the schematic now splits each mirror device into the same
two 4/2 units, so schematic and extraction run in the same model width bin.
