.subckt ota inp inn out vbp vnw vdd vss

* TAIL
* Five unit fingers of the bias master, 2.5 uA. The tail sets how fast guard recovers from the
* coarse swing return, and the pixel supply budget allows no more.
xtail1 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail2 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail3 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail4 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail5 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdecap vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58     ; about 130 fF, holds the tail current through a VDD edge

* INPUT PAIR
* 40 um2 each. The gate-to-well capacitance of the guard-side device is most of the guard load,
* and that of the int-side device is most of Ci, so the pair is no larger than the step
* nonuniformity needs. Wells on vnw: the body effect raises |Vgs| so that the int-side device
* stays saturated at int = 0.15 V with a fast hot pfet.
xinp diode inp tail vnw sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xinn out inn tail vnw sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* TAIL DECOUPLING
* The tail fingers' drains couple a VDD edge onto the tail node, and the guard-side gate passes
* it on to guard, where it is still there at the next hold fall. A MOS capacitor to vss holds
* the tail node still.
xtailcap vss tail vss vss sky130_fd_pr__nfet_01v8 w=7 l=9 ad=2.03 as=2.03 pd=14.58 ps=14.58   ; about 0.5 pF in inversion

* MIRROR
* Split into the units the layout draws, so the schematic runs in the same model width bin.
* L = 1 puts the diode node 45 mV lower at fs_hot than 4/2 units of the same area would, which
* gives the int-side input device its headroom at int = 0.15 V, and the pole is no lower. The
* drawn row shares its diffusion strips, and the junction areas follow it.
xmd1 diode diode vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=0.58 pd=8.58 ps=4.29   ; four 4/1 units a device, 16 um2, drawn d o o d d o o d
xmd2 diode diode vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29   ; inner finger, drain strip shared with its neighbour
xmd3 diode diode vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29   ; inner finger, drain strip shared with its neighbour
xmd4 diode diode vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=0.58 pd=8.58 ps=4.29   ; other end of the row, own drain strip
xmo1 out diode vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29   ; matches the diode units, inner finger
xmo2 out diode vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29   ; matches the diode units, inner finger
xmo3 out diode vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29   ; matches the diode units, inner finger
xmo4 out diode vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=0.58 as=0.58 pd=4.29 ps=4.29   ; matches the diode units, inner finger
.ends
