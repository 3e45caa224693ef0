* DEFAULTS
* A deck overrides these after its .include of this file, since the last .param wins.
.param tclear=300n clearon=1 coarse=0

* SUPPLIES
* vsrc comes from the deck.
rsupply vsrc vdd 1
vnwsrc nwsrc 0 {vdd}
rnw nwsrc vnw 1k
cnw vnw 0 10p

* REFERENCES
vrstsrc rstsrc 0 0.15
rrst rstsrc vrst 200
crst vrst 0 2p
vreflsrc reflsrc 0 0.2
rrefl reflsrc vrefl 200
crefl vrefl 0 2p
vrefhsrc refhsrc 0 0.3
rrefh refhsrc vrefh 200
crefh vrefh 0 2p

* BIAS MASTER
* Two unit fingers on 1 uA with the bias block's nfet tie and its ten 5/4 decoupling pfets, so
* vbp has the source impedance and the 2 pF to vdd that the column's bias block gives it.
iiref iref 0 1u
riref iref 0 100meg
ciref iref 0 50f
xmaster1 iref vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmaster2 iref vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtie vbp vdd iref 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvbpcap1 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xvbpcap2 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xvbpcap3 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xvbpcap4 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xvbpcap5 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xvbpcap6 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xvbpcap7 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xvbpcap8 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xvbpcap9 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xvbpcap10 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
cwvbp vbp 0 52f

* DIGITAL PINS
vclearsrc clearsrc 0 pwl(0 {vdd*clearon} {tclear} {vdd*clearon} {tclear+1n} 0)
rclear clearsrc clear 1k
vrangesrc rangesrc 0 {vdd*coarse}
rrange rangesrc range 1k
vselsrc selsrc 0 {vdd}
rsel selsrc sel 1k

* PHASE OUTPUT STAGES
* The shaper's own output devices, so the edges and the drive resistance of every phase follow
* the corner. The deck drives their inputs run, run_n, hold_d and xfer_d.
xhold_p hold run hold_n 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold_lim hold_n vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=2.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold_x hold xfer_d 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold_ux hold_m xfer_d vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold_up hold run hold_m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xxfer_p xfer run_n xfer_n 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xxfer_lim xfer_n vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=2.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xxfer_h xfer hold_d 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xxfer_uh xfer_m hold_d vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xxfer_up xfer run_n xfer_m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswh_h swh hold_d 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswh_l swh swl 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswh_uh swh_m hold_d vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswh_ul swh swl swh_m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswl_x swl xfer_d 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswl_h swl swh 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswl_ux swl_m xfer_d vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswl_uh swl swh swl_m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_hold_n hold_n 0 0.2f
cw_xfer_n xfer_n 0 0.2f

* SHAPER GATES ON THE PHASES
* The sense inverters of hold and xfer, the coarse timer's reset device on hold, and the done
* and run latch inputs on swh and swl load the phases in the channel.
xhold_bn hold_b hold 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold_bp hold_b hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xxfer_bn xfer_b xfer 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xxfer_bp xfer_b xfer vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtmr_hold vdd hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdone_n done_n swh 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdone_p done_n swh vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrun_ss 0 swl 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrun_us vdd swl vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_hold_b hold_b 0 0.3f
cw_xfer_b xfer_b 0 0.3f

* COUNTER CELL
xcell hold xfer swh swl clear range vrst vrefl vrefh int guard vnw vdd 0 counter_cell

* READOUT LOAD ON INT
* The readout's input device and row select, with the column's ten source fingers on vbp and
* the column wire.
xfollow drain int col col sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsel drain sel 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsource1 col vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource2 col vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource3 col vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource4 col vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource5 col vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource6 col vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource7 col vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource8 col vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource9 col vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource10 col vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwdrain drain 0 0.5f
cwwell col 0 3f
cwcol col 0 300f

* WELL JUNCTION ESTIMATES
* The guarded p-well and the vrst p-well to the deep n-well, as in the pixel. Magic does not
* extract them from the drawn cell.
cwguardwell guard vnw 19f
cwvrstwell vrst vnw 5f

* WIRE LOAD ESTIMATES
cwint int 0 2f
cwguard guard 0 2f
cwhold hold 0 3f
cwxfer xfer 0 3f
cwswh swh 0 3f
cwswl swl 0 3f
