.subckt ota inp inn out vbp vnw vdd vss

* TAIL
xtail1 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58    ; unit finger of the bias master, 1 uA
xtail2 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58    ; one 8 um device sits in another model bin
xdecap vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58     ; about 130 fF, holds the tail current through a VDD edge

* INPUT PAIR
* 60 um2 each for 2 mV offset sigma. Wells on vnw: the body effect raises |Vgs| so that the
* int-side device stays saturated at int = 0.15 V with a fast hot pfet.
xinp diode inp tail vnw sky130_fd_pr__pfet_01v8_lvt w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
xinn out inn tail vnw sky130_fd_pr__pfet_01v8_lvt w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58

* MIRROR
xmd diode diode vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; 64 um2, offset well under the pair's
xmo out diode vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends
