# Drawn core

`core.tcl` draws `counter_cell` and `ota` in Magic from the kit's device generators and writes
build/layout/counter_cell.gds, ota.gds and core.gds (the counter cell with the OTA placed in
the room left for it). `make layout` runs it, and `make test` runs it before sign-off.
`make picture` renders doc/layout.png from core.gds.

## Counter cell

The 144 unit MIM cells (2.1 x 2.1 um) form a 12 x 12 array. The packet cells take columns 4
and 5 of rows 4 and 5. The fine cell at the lower left has its own metal3 plate on `sw`, and
the three coarse cells share a second plate on `swc`. The 140 Cint cells share one metal3
plate on vss, and their top plates are joined in metal4 by column strips and two buses.

A capm must keep 1.34 um from any metal3 that is not its own plate. This sets the pitches
around the packet cells: 4.30 um where the bottom-plate contact of a cell faces another plate
and 3.64 um elsewhere, including between the fine and the coarse plates. The row gap below the
packet cells is 5.2 um wide and holds the `int`, `pkt` and `pktc` landings. Column 0 sits at
x = 0.75 um, so the right edge stays at 39.38 um where the OTA's room ends, and the cell reaches
0.5 um left of its origin.

Each unit cell couples about 0.58 fF from its top plate to its own bottom plate outside the
capm (Magic's extraction of a lone cell). For a packet ratio of 4, the wiring must add four
times as much coupling to the coarse plates as to the fine one. Over full swc fills the metal4
joins of the coarse top plates added about 0.4 fF too much, so each fill between coarse cells
covers only the far edge of its gap and the joins cross bare field.

Everything else lies under the array:
- The guarded p-well and the vrst p-well share one deep n-well on `vnw`, right under the
  landings. The transfer and injection switches are the two fingers of one device and share
  its `pkt` strip. The range switch and the `pktc` tie sit to its right, the inner reset and
  the `mid` tie to its left. The `pkt` landing joins the shared strip and the range switch's
  strip, and the two `pktc` strips are joined in metal1 between their devices, so pkt has no
  track and no run beside pktc. The `int` and `pktc` landings stand on the risers of a strip.
- The swing pair, the two coarse swing switches and the clear and range inverters are in the
  substrate at the lower left.
- `sw` leaves the fine plate on its contact side and runs in metal2 above the switches to a
  column of four risers right of the deep n-well (`sw`, `range`, `rangen`, `swc`).
- The room for the OTA on the right is 6 um from the deep n-well.

`int` and `guard` are ports, and `pkt`, `pktc`, `sw` and `swc` are labelled on metal in the
top cell so that benches can probe them in the extracted netlist.

| figure | value | run |
|---|---|---|
| packet ratio, coarse over fine swing coupling, pktc on its tie | 4.0021 | levels bench, tt |
| Cpp, pkt to all but sw, pktc on its tie | 2.90 fF | levels bench, tt |
| area | 1635.5 um2 (39.88 x 41.01 um) | `signoff run signoff/bogtally_core.toml --only lvs` |
| core with the OTA in place | 39.88 x 44.90 um | from core.gds |

The levels bench is `signoff sim signoff/bogtally.toml levels --corner tt`, 2026-12-23. DRC
(`--only drc`) is clean and LVS matches, with 159 devices. The counter cell figures under
Results below are of the cell before the coarse swing node.

## OTA

The OTA is placed at x = 25.0 and fills the room up to the counter cell's right edge, 14.4 um.
Only the tail capacitor and its substrate tap reach 1.35 um further left.
- The mirror is one row of eight 4/1 fingers along the bottom, in the substrate, four a device
  in the order d o o d d o o d. Neighbouring fingers share their diffusion: the even strips are
  the drains (diode, out, diode, out, diode from the left) and the odd strips are vss. Magic
  extracts every finger as its own 4/1 device, and the schematic repeats the same units with
  the junction areas of the shared strips.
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

The pair's diode riser lands on the mirror's gate bar, and the vss riser to the tail capacitor
runs up from the last vss strip of the mirror, between the pair and the tail column. The
internal nets `tail` and `diode` are labelled on metal1 (not ports), so benches can probe them
in the extracted netlist. Sizes are the variables at the top of the script.

## Results

From the drawn core's configuration in the clean-clone CI run (`signoff run
signoff/bogtally_core.toml`, 2026-12-23), with the 4/1 mirror and the coarse swing node:

| item | counter_cell | ota |
|---|---|---|
| area | CELL_AREA um2 | OTA_AREA um2 |
| DRC, KLayout deck and Magic full rules | clean | clean |
| LVS | match | match |

The core with the OTA in place is 39.88 x 44.90 um (bounding box of build/layout/core.gds from
`make layout`). The table of extracted wiring capacitance belonged to an earlier drawing and
was dropped.

Well junctions of the deep n-well are not extracted and stay as estimates in `pixel`.
