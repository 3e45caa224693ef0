.subckt mim_row14 top bottom
* fourteen unit cells of Cint, each its own device so that each draws its own mismatch
xu1 top bottom sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xu2 top bottom sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xu3 top bottom sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xu4 top bottom sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xu5 top bottom sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xu6 top bottom sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xu7 top bottom sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xu8 top bottom sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xu9 top bottom sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xu10 top bottom sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xu11 top bottom sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xu12 top bottom sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xu13 top bottom sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xu14 top bottom sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
.ends

.subckt counter_cell hold xfer swh swl clear range vrst vrefl vrefh int guard vnw vdd vss

* SWING PAIR
* In the substrate, so that vrefl and vrefh never forward-bias the guarded well.
xswl sw swl vrefl vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    ; settles sw in well under 1 ns into 4 Cp
xswh sw swh vrefh vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    ; same as its twin, so the swing is symmetric

* COARSE SWING
* The coarse cells swing with sw in the coarse range and sit at vrefl in the fine range. Range is
* static while counting, so the join only adds its resistance to the coarse swing.
xswcj swc range sw vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58       ; as the swing pair, swc settles in 0.6 ns at ss_cold
xswcl swc rangen vrefl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; minimum, only holds swc

* GUARDED WELL SWITCHES
* Body on guard: with pkt and mid held at the int level their junctions and channels carry no bias.
xinj pkt hold guard guard sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42      ; minimum, least channel charge
xxfer pkt xfer int guard sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42      ; minimum, least channel charge
xrange pktc range pkt guard sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   ; minimum, moves no charge at count time
xtiec pktc rangen guard guard sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, holds pktc at guard in the fine range

* RESET PAIR
xrsti int clear mid guard sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42     ; inner device, guarded well
xrsto mid clear vrst vrst sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42     ; outer device, own p-well at vrst
xtie mid clearn guard guard sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   ; holds mid at guard between resets

* CLEAR INVERTER
xclp clearn clear vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42     ; drives one small gate
xcln clearn clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* RANGE INVERTER
xrngp rangen range vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42    ; drives two small gates
xrngn rangen range vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42    ; minimum, as its pfet

* CAPACITORS
* One unit cell (2.1 x 2.1 um, 10 fF) everywhere, so the step is a count of cells and not a cap corner.
xcp pkt sw sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1     ; fine packet
xcc1 pktc swc sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1  ; coarse units
xcc2 pktc swc sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcc3 pktc swc sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xr1 int vss mim_row14                                 ; Cint, 140 cells
xr2 int vss mim_row14
xr3 int vss mim_row14
xr4 int vss mim_row14
xr5 int vss mim_row14
xr6 int vss mim_row14
xr7 int vss mim_row14
xr8 int vss mim_row14
xr9 int vss mim_row14
xr10 int vss mim_row14

.ends
