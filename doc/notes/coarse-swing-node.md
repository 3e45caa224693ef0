# Coarse swing node

## Design
The three coarse cells have their own bottom plate, `swc`. In the coarse range a join switch
(xswcj, gate on range) puts swc on sw, and the coarse cells swing with the fine one. In the fine
range a hold switch (xswcl, gate on rangen) keeps swc at vrefl, and a tie in the guarded well
(xtiec, body on guard) keeps pktc at guard. Both swc switches are in the substrate like the
swing pair, so vrefl and vrefh never forward-bias the guarded well. rangen comes from a small
inverter beside the clear inverter. The ports of the cell did not change.

Range is static while counting, so the join only adds its resistance to the coarse swing. Its
width was set from a transient of the schematic cell alone, with swh stepped in 10 ps and swc
timed to within 0.1 mV of vrefh:

| join width | settling at tt | settling at ss_cold |
|---|---|---|
| 0.42 um | 0.78 ns | 1.15 ns |
| 0.64 um | 0.57 ns | 0.76 ns |
| 0.84 um | 0.52 ns | 0.68 ns |
| 1 um (the design) | 0.47 ns | 0.60 ns |
| no join, four cells on sw (before) | 0.32 ns | 0.44 ns |

The hold switch, the tie and the inverter are minimum devices.

## Drawing
The packet cells moved to columns 4 and 5 of rows 4 and 5, above the guarded well, with the fine
plate apart from the coarse one (Drawn core, Counter cell). Each attempt below was measured
on the extracted cell (`signoff extract signoff/bogtally_core.toml counter_cell`, 2026-12-23) in
an AC run with the packet probes of the levels bench at tt, int at 0.35 V, pktc on its tie.
Targets: packet ratio 3.97 to 4.03, Cpp 3 fF or less.

| drawing | packet ratio | Cpp |
|---|---|---|
| single switches in the guarded well, pkt track below them, full swc fills | 4.031 | 3.06 fF |
| transfer and injection switches as one two-finger device sharing the pkt strip | 4.036 | 2.86 fF |
| swc fills stopped about 1 um off the centre line of their gaps | 4.001 | 2.86 fF |
| pkt track removed, pkt joined on its landing island, pktc strips joined in metal1 | 3.990 | 2.57 fF |
| swc fill edge 0.45 um off the centre line (the design) | 3.9998 | 2.57 fF |

In the first drawing the three pkt diffusions carried 1.21 fF of junction and overlap
capacitance, and pkt's track and risers over the guarded well added 0.62 fF to guard and 0.39
fF to pktc. The metal4 joins of the coarse top plates crossed swc metal3, which gave the coarse
cells 0.35 fF more than four times the fine cell's wiring coupling.

The levels bench on the third drawing, after the DRC fixes below, gave cpp_ff = 2.90 fF at tt
and 3.068 fF at fs_hot (`signoff sim signoff/bogtally.toml levels --corner X`), above the
budget at fs_hot, because the junction and overlap capacitance of the pkt devices grows at fs
and 70 C. The fourth drawing fixed it.

Two DRC runs (`signoff run signoff/bogtally_core.toml --only drc`) failed on metal2 spacing: a
0.07 um notch between the via1 pad of the pkt track and the via2 pad of the landing on the same
riser, and 0.09 um between the clearn riser and a strip riser of the clear inverter. The tracks
moved 0.1 um down and the riser 0.13 um left. The core with the OTA was then exactly 45.0 um
tall, because the via pads of the lowest track reached 0.14 um, so row B moved 0.1 um up
(44.90 um).

## Results
Each figure is from `signoff sim signoff/bogtally.toml BENCH --corner X --samples 0` on the
drawn cell, 2026-12-23.

| figure | tt | fs_hot | ss_cold |
|---|---|---|---|
| packet_ratio (levels) | 3.9998 | 3.9998 | 3.9998 |
| cpp_ff (levels) | 2.57 fF | 2.74 fF | 2.65 fF |
| pktc_offset_mv (junctions) | 0.005 | 0.007 | 0.009 |
| pktc_top_mv (droop) | 0.000 | 0.000 | 0.000 |
| guard kick, range up (range) | 4.6 mV | 4.9 mV | 5.1 mV |
| settling to 0.1 mV, range up | 18.5 ns | 21.0 ns | 18.0 ns |
| guard kick, range down | 5.2 mV | 3.9 mV | 5.5 mV |
| settling to 0.1 mV, range down | 21.7 ns | 20.7 ns | 21.2 ns |
| step_mv, miscounts (step) | 0.717, 0 | 0.815, 0 | 0.731, 0 |

Before the change pktc ended 351 to 398 mV forward-biased after a fine staircase, and a range
change at the top of the staircase kicked guard by 44 mV at tt, settling in 85 ns (range bench
on the signed-off circuits, 2026-12-23).

## Open
- The fine step at fs_hot is 0.815 mV against 0.805 mV (0.835 mV before the change, same
  bench). It is the follower's headroom at fs, 70 C, 1.7 V (Follower headroom at the fs
  crossing).
- The coarse ratio of the coarse bench is 3.585 at tt against 3.6 (3.582 before the change,
  same bench). The fine and coarse steps both fell by about 1% (0.708 and 2.539 mV against
  0.715 and 2.559 mV), although the packet ratio rose from 3.87 to 4.00. In a run of the same
  deck that also saved the swing nodes, swc was 1.7 mV short of vrefh when xfer fell through
  0.9 V in a coarse count, against 1.2 mV for sw, and sw was 0.9 mV short in a fine count, so
  the join costs the coarse step about 0.4%. We have not found the rest.
- Ci and q of the levels bench miss their budgets on the drawn cell for a reason of method
  (Capacitance on int that does not follow int, Coarse swing node).
