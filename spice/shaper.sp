.subckt shaper anode range clear vq vbp hold xfer swh swl vdd vss

* SQUARING
* The anode tops out near 1.5 V and discharges slowly, so the first stage is long and weak to
* keep its crowbar current small while the anode crosses the threshold.
xn1 anode_b anode vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, limits crowbar on the slow anode fall
xp1 anode_b anode vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, limits crowbar, sets the threshold and so the width
xn2 p anode_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xp2 p anode_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load

* REQUEST LATCH
* Set by the squared pulse while the sequence is idle or falling, cleared once run is up. Run
* is released only with the pulse low, so a pulse that sets it here is always a new avalanche.
* The set path is slowed by a long device, so that a direct start clears it before it has
* flipped, and only a pulse that waits sets it. Clear high empties it.
xreq_set req_n run_n req_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xreq_p req_s p req_l vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xreq_lim req_l vdd req_c vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, always on, slows the set
xreq_keep req_s req req_c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xreq_en req_c clear_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, open while clear is high
xreq_clear req_n run_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xreq_cl req_n clear_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, empties the latch while clear is high
xreq_up req_m p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xreq_uq req_n req req_m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xreq_bn req req_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xreq_bp req req_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* RUN LATCH
* Set by the pulse or by a request once the swing has returned (swl up) and, in the coarse range,
* the timer has run out (ready). Held until the swing is up (swh, seen through done_n) and the
* pulse is low, so every sequence runs to its end. No sequence starts while clear is high, so
* int has settled at vrst when clear falls.
xrun_sr run_n req run_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xrun_sp run_n p run_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, an isolated count skips the request stage
xrun_ss run_s swl run_t vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum gate on swl
xrun_sl run_t vdd run_r vss sky130_fd_pr__nfet_01v8 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, always on, loses to xrun_us until swl is near the top
xrun_sy run_r ready run_q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xrun_se run_q clear_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, open while clear is high
xrun_hr run_n run run_h vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xrun_hd run_h done_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xrun_hp run_h p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xrun_up1 run_w p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xrun_ur run_u req run_w vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xrun_us run_u swl vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xrun_uy run_u ready vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xrun_uc run_u clear_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds run off while clear is high
xrun_uh run_n run run_u vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xrun_ud run_v done_n run_u vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xrun_up run_n p run_v vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xrun_bn run run_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xrun_bp run run_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xdone_n done_n swh done_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum gate on swh
xdone_lim done_s vq done_t vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three quench units in series, about 0.7 uA, hold a deferred sequence
xdone_lim2 done_t vq done_u vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ until the coarse packet is across, slowest at fs_hot
xdone_lim3 done_u vq vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdone_p done_n swh vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* HOLD, NOR OF RUN AND DELAYED XFER
* The slow fall comes from a long nfet with its gate tied to vdd below the run switch. Its channel
* never switches, so it draws nothing from vdd and does not kick hold above vdd as a gate-driven
* long device does (about 0.2 V at tt).
xhold_p hold run hold_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xhold_lim hold_n vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, sets the 0.7 ns fall
xhold_x hold xfer_d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds low once xfer is up
xhold_ux hold_m xfer_d vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, rise is not critical
xhold_up hold run hold_m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, rise is not critical

* XFER, NOR OF RUN_N AND DELAYED HOLD
xxfer_p xfer run_n xfer_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xxfer_lim xfer_n vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, sets the 0.7 ns fall
xxfer_h xfer hold_d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds low while hold is up
xxfer_uh xfer_m hold_d vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, rise is not critical
xxfer_up xfer run_n xfer_m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, rise is not critical

* HOLD AND XFER SENSE DELAYS
* Each phase is sensed at its own output, so the next one cannot start before the slow fall
* has passed the sense threshold. The weak pull-ups set the gaps. The slow rises come from a
* long pfet with its gate on vss above a minimum switch, which keeps the long gate off hold_b
* and xfer_b.
xhold_bn hold_b hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, low threshold on the slow fall
xhold_bp hold_b hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, delays xfer after hold falls
xhold_dn hold_d hold_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xhold_dp hold_d hold_b hold_dl vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum gate on hold_b
xhold_dlim hold_dl vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, always on, delays the swing return after hold rises
xxfer_bn xfer_b xfer vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, low threshold on the slow fall
xxfer_bp xfer_b xfer vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, delays hold after xfer falls
xxfer_dn xfer_d xfer_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xxfer_dp xfer_d xfer_b xfer_dl vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum gate on xfer_b
xxfer_dlim xfer_dl vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, always on, delays the swing after xfer rises

* SWING LATCH
* A NOR latch set by xfer and reset by hold drives the swing pair directly. Falls are fast and
* rises go through the weak series pull-ups, which gives the gap between swl and swh. The
* pull-ups are as long as that gap needs at ff_hot with half the wire estimate on swh and swl.
* Longer ones would leave the swing incomplete when xfer falls at ss_cold, and part of the coarse
* packet behind.
xswh_h swh hold_d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, fast swh fall
xswh_l swh swl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xswh_uh swh_m hold_d vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, delays the swh rise
xswh_ul swh swl swh_m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, delays the swh rise
xswl_x swl xfer_d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, fast swl fall
xswl_h swl swh vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xswl_ux swl_m xfer_d vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, delays the swl rise
xswl_uh swl swh swl_m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, delays the swl rise

* COARSE TIMER
* In the coarse range slow is pulled to vdd while hold is low, and after the sequence a long
* device on the quench bias discharges it. ready rises once slow has fallen below an nfet
* threshold and the sense source has charged ready. The source is a narrow pfet on the tail bias,
* so the stage draws little on the slow ramp and trips low on it, which lengthens the wait.
* Clear high empties slow and holds ready high. In the fine range slow is never reset and ready
* stays high.
xrng_p range_n range vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xrng_n range_n range vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xclr_p clear_n clear vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static in a frame
xclr_n clear_n clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xtmr_range slow_r range_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, coarse range only
xtmr_frame slow_c clear slow_r vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, not while clear is high
xtmr_hold slow hold slow_c vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, resets slow during the sequence, next to slow so the others stay static
xtmr_clear slow clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, empties slow while clear is high
xtmr_sink slow vq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long on the quench bias, a single device so that no inner node keeps charge from the last count
xtmr_src ready_s vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrow on the tail bias
xtmr_up ready slow ready_s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xtmr_dn ready slow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, sets the threshold

* WIRE LOAD ESTIMATES
cw_anode_b anode_b vss 0.3f
cw_p p vss 0.5f
cw_req_n req_n vss 0.3f
cw_req_s req_s vss 0.2f
cw_req_l req_l vss 0.2f
cw_req_c req_c vss 0.2f
cw_req_m req_m vss 0.2f
cw_req req vss 0.5f
cw_run_s run_s vss 0.2f
cw_run_t run_t vss 0.2f
cw_run_r run_r vss 0.2f
cw_run_h run_h vss 0.2f
cw_run_w run_w vss 0.2f
cw_run_u run_u vss 0.2f
cw_run_v run_v vss 0.2f
cw_run_q run_q vss 0.2f
cw_run run vss 0.5f
cw_run_n run_n vss 0.5f
cw_done_n done_n vss 0.3f
cw_done_s done_s vss 0.2f
cw_done_t done_t vss 0.2f
cw_done_u done_u vss 0.2f
cw_hold_n hold_n vss 0.2f
cw_hold_m hold_m vss 0.2f
cw_xfer_n xfer_n vss 0.2f
cw_xfer_m xfer_m vss 0.2f
cw_hold_b hold_b vss 0.3f
cw_hold_dl hold_dl vss 0.2f
cw_hold_d hold_d vss 0.5f
cw_xfer_b xfer_b vss 0.3f
cw_xfer_dl xfer_dl vss 0.2f
cw_xfer_d xfer_d vss 0.5f
cw_swh_m swh_m vss 0.2f
cw_swl_m swl_m vss 0.2f
cw_range_n range_n vss 0.3f
cw_clear_n clear_n vss 0.3f
cw_slow_r slow_r vss 0.2f
cw_slow_c slow_c vss 0.2f
cw_slow slow vss 0.5f
cw_ready_s ready_s vss 0.2f
cw_ready ready vss 0.5f
.ends
