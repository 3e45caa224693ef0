Bogtally front end, one pixel at 10 Mcounts/s
.param vbd=12 vex=1.5 vop={vbd + vex}
.include spad.sp
.include pwl/power.inc

* SUPPLY AND BIAS
* vshaper measures the shaper alone. The quench current comes from the SPAD, and the bias
* masters are shared by the array.
vsupply supply 0 {vdd}
rsupply supply vdd 10
vshaper vdd vdd_shaper 0
iref iref 0 1u
rref iref 0 100meg
cref iref 0 50f
x3 iref vbp vq vdd 0 bias

* SPAD AND QUENCH
vcathode cathode 0 {vop}
xspad cathode anode trig spad vbd={vbd}
x1 anode vq 0 quench

* SHAPER
* Fine range. The coarse timer only delays a start and leaves the phases as they are.
vrange range 0 0
vclear clear 0 0
x2 anode range clear vq vbp hold xfer swh swl vdd_shaper 0 shaper

* SWITCH GATE LOADS
* The counter cell switches, with their channels held at a mid-range Cint level, plus 3 fF of wire.
vchannel channel 0 0.4
xhold channel hold channel 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xxfer channel xfer channel 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswl channel swl channel 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswh channel swh channel 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwhold hold 0 3f
cwxfer xfer 0 3f
cwswl swl 0 3f
cwswh swh 0 3f

.tran 50p 3700n

.control
save v(x2.p) v(hold) v(xfer) v(swl) v(swh) v(supply) i(vshaper)
save v(x2.run) v(x2.run_n) v(x2.hold_d) v(x2.xfer_d)
run

meas tran supply_v find v(supply) at=100n
let half = 0.5 * supply_v
let low = 0.1 * supply_v
let high = 0.9 * supply_v

* REST STATE BEFORE THE FIRST COUNT
meas tran v_hold_rest find v(hold) at=400n
meas tran v_xfer_rest find v(xfer) at=400n
meas tran v_swh_rest find v(swh) at=400n
meas tran v_swl_rest find v(swl) at=400n
let hold_error = supply_v - v_hold_rest
let swl_error = supply_v - v_swl_rest
compose rest_errors values $&hold_error $&v_xfer_rest $&v_swh_rest $&swl_error
let rest_error_mv = vecmax(abs(rest_errors)) * 1e3

* MID-RUN PULSE, THE 16TH COUNT
meas tran t_p_up when v(x2.p)=$&half rise=1 td=1995n
meas tran t_p_down when v(x2.p)=$&half fall=1 td=1995n
meas tran t_hold_down when v(hold)=$&half fall=1 td=1995n
meas tran t_xfer_up when v(xfer)=$&half rise=1 td=1995n
meas tran t_swl_down when v(swl)=$&half fall=1 td=1995n
meas tran t_swh_up when v(swh)=$&half rise=1 td=1995n
meas tran t_xfer_down when v(xfer)=$&half fall=1 td=1995n
meas tran t_hold_up when v(hold)=$&half rise=1 td=1995n
meas tran t_swh_down when v(swh)=$&half fall=1 td=1995n
meas tran t_swl_up when v(swl)=$&half rise=1 td=1995n
meas tran t_hold_fall trig v(hold) val=$&high fall=1 td=1995n targ v(hold) val=$&low fall=1 td=1995n
meas tran t_xfer_fall trig v(xfer) val=$&high fall=1 td=1995n targ v(xfer) val=$&low fall=1 td=1995n

let width_ns = (t_xfer_down - t_xfer_up) * 1e9
let p_width_ns = (t_p_down - t_p_up) * 1e9
let gap_hold_xfer_ns = (t_xfer_up - t_hold_down) * 1e9
let gap_xfer_swl_ns = (t_swl_down - t_xfer_up) * 1e9
let gap_swl_swh_ns = (t_swh_up - t_swl_down) * 1e9
let gap_xfer_hold_ns = (t_hold_up - t_xfer_down) * 1e9
let gap_hold_swh_ns = (t_swh_down - t_hold_up) * 1e9
let gap_swh_swl_ns = (t_swl_up - t_swh_down) * 1e9
compose gaps values $&gap_hold_xfer_ns $&gap_xfer_swl_ns $&gap_swl_swh_ns $&gap_xfer_hold_ns $&gap_hold_swh_ns $&gap_swh_swl_ns
let gap_min_ns = vecmin(gaps)
let margin_swh_xfer_ns = (t_xfer_down - t_swh_up) * 1e9
let fall_hold_ns = t_hold_fall * 1e9
let fall_xfer_ns = t_xfer_fall * 1e9

* PHASE EDGES OF THE 16TH COUNT
* Delays are taken from the rise of p, 10 to 90 % edges at each output. The inner nodes run,
* run_n, hold_d and xfer_d drive the output stages, and the drawn core's own step bench
* replays them.
meas tran t_hold_rise trig v(hold) val=$&low rise=1 td=1995n targ v(hold) val=$&high rise=1 td=1995n
meas tran t_xfer_rise trig v(xfer) val=$&low rise=1 td=1995n targ v(xfer) val=$&high rise=1 td=1995n
meas tran t_swh_rise trig v(swh) val=$&low rise=1 td=1995n targ v(swh) val=$&high rise=1 td=1995n
meas tran t_swh_fall trig v(swh) val=$&high fall=1 td=1995n targ v(swh) val=$&low fall=1 td=1995n
meas tran t_swl_rise trig v(swl) val=$&low rise=1 td=1995n targ v(swl) val=$&high rise=1 td=1995n
meas tran t_swl_fall trig v(swl) val=$&high fall=1 td=1995n targ v(swl) val=$&low fall=1 td=1995n
let rise_hold_ns = t_hold_rise * 1e9
let rise_xfer_ns = t_xfer_rise * 1e9
let rise_swh_ns = t_swh_rise * 1e9
let fall_swh_ns = t_swh_fall * 1e9
let rise_swl_ns = t_swl_rise * 1e9
let fall_swl_ns = t_swl_fall * 1e9
let delay_hold_down_ns = (t_hold_down - t_p_up) * 1e9
let delay_xfer_up_ns = (t_xfer_up - t_p_up) * 1e9
let delay_swl_down_ns = (t_swl_down - t_p_up) * 1e9
let delay_swh_up_ns = (t_swh_up - t_p_up) * 1e9
let delay_xfer_down_ns = (t_xfer_down - t_p_up) * 1e9
let delay_hold_up_ns = (t_hold_up - t_p_up) * 1e9
let delay_swh_down_ns = (t_swh_down - t_p_up) * 1e9
let delay_swl_up_ns = (t_swl_up - t_p_up) * 1e9

* INNER DRIVE NODES
meas tran t_run_n_down when v(x2.run_n)=$&half fall=1 td=1995n
meas tran t_run_up when v(x2.run)=$&half rise=1 td=1995n
meas tran t_hold_d_down when v(x2.hold_d)=$&half fall=1 td=1995n
meas tran t_xfer_d_up when v(x2.xfer_d)=$&half rise=1 td=1995n
meas tran t_run_n_up when v(x2.run_n)=$&half rise=1 td=1995n
meas tran t_run_down when v(x2.run)=$&half fall=1 td=1995n
meas tran t_xfer_d_down when v(x2.xfer_d)=$&half fall=1 td=1995n
meas tran t_hold_d_up when v(x2.hold_d)=$&half rise=1 td=1995n
meas tran t_run_n_fall trig v(x2.run_n) val=$&high fall=1 td=1995n targ v(x2.run_n) val=$&low fall=1 td=1995n
meas tran t_run_rise trig v(x2.run) val=$&low rise=1 td=1995n targ v(x2.run) val=$&high rise=1 td=1995n
meas tran t_hold_d_fall trig v(x2.hold_d) val=$&high fall=1 td=1995n targ v(x2.hold_d) val=$&low fall=1 td=1995n
meas tran t_xfer_d_rise trig v(x2.xfer_d) val=$&low rise=1 td=1995n targ v(x2.xfer_d) val=$&high rise=1 td=1995n
meas tran t_run_n_rise trig v(x2.run_n) val=$&low rise=1 td=1995n targ v(x2.run_n) val=$&high rise=1 td=1995n
meas tran t_run_fall trig v(x2.run) val=$&high fall=1 td=1995n targ v(x2.run) val=$&low fall=1 td=1995n
meas tran t_xfer_d_fall trig v(x2.xfer_d) val=$&high fall=1 td=1995n targ v(x2.xfer_d) val=$&low fall=1 td=1995n
meas tran t_hold_d_rise trig v(x2.hold_d) val=$&low rise=1 td=1995n targ v(x2.hold_d) val=$&high rise=1 td=1995n
let delay_run_n_down_ns = (t_run_n_down - t_p_up) * 1e9
let delay_run_up_ns = (t_run_up - t_p_up) * 1e9
let delay_hold_d_down_ns = (t_hold_d_down - t_p_up) * 1e9
let delay_xfer_d_up_ns = (t_xfer_d_up - t_p_up) * 1e9
let delay_run_n_up_ns = (t_run_n_up - t_p_up) * 1e9
let delay_run_down_ns = (t_run_down - t_p_up) * 1e9
let delay_xfer_d_down_ns = (t_xfer_d_down - t_p_up) * 1e9
let delay_hold_d_up_ns = (t_hold_d_up - t_p_up) * 1e9
let fall_run_n_ns = t_run_n_fall * 1e9
let rise_run_ns = t_run_rise * 1e9
let fall_hold_d_ns = t_hold_d_fall * 1e9
let rise_xfer_d_ns = t_xfer_d_rise * 1e9
let rise_run_n_ns = t_run_n_rise * 1e9
let fall_run_ns = t_run_fall * 1e9
let fall_xfer_d_ns = t_xfer_d_fall * 1e9
let rise_hold_d_ns = t_hold_d_rise * 1e9

* SUPPLY CURRENT OVER THE 32 COUNTS
meas tran i_shaper avg i(vshaper) from=450n to=3650n
let idd_ua = i_shaper * 1e6

print width_ns p_width_ns
print gap_hold_xfer_ns gap_xfer_swl_ns gap_swl_swh_ns
print gap_xfer_hold_ns gap_hold_swh_ns gap_swh_swl_ns gap_min_ns
print margin_swh_xfer_ns fall_hold_ns fall_xfer_ns idd_ua rest_error_mv
print delay_hold_down_ns delay_xfer_up_ns delay_swl_down_ns delay_swh_up_ns
print delay_xfer_down_ns delay_hold_up_ns delay_swh_down_ns delay_swl_up_ns
print rise_hold_ns rise_xfer_ns rise_swh_ns fall_swh_ns rise_swl_ns fall_swl_ns
print delay_run_n_down_ns delay_run_up_ns delay_hold_d_down_ns delay_xfer_d_up_ns
print delay_run_n_up_ns delay_run_down_ns delay_xfer_d_down_ns delay_hold_d_up_ns
print fall_run_n_ns rise_run_ns fall_hold_d_ns rise_xfer_d_ns
print rise_run_n_ns fall_run_ns fall_xfer_d_ns rise_hold_d_ns
.endc
.end
