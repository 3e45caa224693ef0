* 16 fine counts at 50 ns on the drawn core alone
.include benches/pwl/core_step.inc
vsupply vsrc 0 {vdd}
.include benches/core_fixture.sp

* FOLLOWER
xota int guard guard vbp vnw vdd 0 ota

* TEMPERATURE SENSE
btemp tsense 0 v = temper
rtemp tsense 0 1meg

* PHASE DRIVE TIMING
* Delays from the arrival to the 50 % crossing of the shaper's drive nodes, and their 10 to 90 %
* edges, from the front-end bench at tt, ss_cold, ff_hot and fs_hot. A deck is not told its
* corner, so the control section finds it from vdd and the temperature and sets corner.
* The deck is read with the tt column until then.
.param corner=1
.func pick(tt, ss_cold, ff_hot, fs_hot) {corner == 1 ? tt : corner == 2 ? ss_cold : corner == 3 ? ff_hot : corner == 4 ? fs_hot : -1}
.param run_n_down       = {pick(0.281n, 0.360n, 0.243n, 0.485n)}
.param run_n_down_edge  = {pick(0.523n, 0.715n, 0.432n, 0.663n)}
.param run_n_up         = {pick(3.998n, 5.068n, 3.400n, 3.964n)}
.param run_n_up_edge    = {pick(0.492n, 0.752n, 0.426n, 0.492n)}
.param run_up           = {pick(0.495n, 0.704n, 0.400n, 0.609n)}
.param run_up_edge      = {pick(0.216n, 0.278n, 0.173n, 0.247n)}
.param run_down         = {pick(4.072n, 5.217n, 3.436n, 4.098n)}
.param run_down_edge    = {pick(0.107n, 0.134n, 0.105n, 0.119n)}
.param hold_d_down      = {pick(1.064n, 1.487n, 0.845n, 1.306n)}
.param hold_d_down_edge = {pick(0.073n, 0.080n, 0.066n, 0.086n)}
.param hold_d_up        = {pick(5.178n, 6.813n, 4.275n, 5.287n)}
.param hold_d_up_edge   = {pick(0.987n, 1.199n, 0.839n, 1.087n)}
.param xfer_d_up        = {pick(1.629n, 2.343n, 1.253n, 1.870n)}
.param xfer_d_up_edge   = {pick(0.987n, 1.200n, 0.840n, 1.088n)}
.param xfer_d_down      = {pick(4.597n, 5.931n, 3.856n, 4.707n)}
.param xfer_d_down_edge = {pick(0.072n, 0.079n, 0.065n, 0.084n)}

.control
* CORNER FROM VDD AND TEMPERATURE
op
let supply = v(vsrc)
let celsius = v(tsense)
let is_tt = abs(supply - 1.8) lt 0.005 and abs(celsius - 27) lt 0.5
let is_ss_cold = abs(supply - 1.7) lt 0.005 and abs(celsius + 20) lt 0.5
let is_ff_hot = abs(supply - 1.9) lt 0.005 and abs(celsius - 70) lt 0.5
let is_fs_hot = abs(supply - 1.7) lt 0.005 and abs(celsius - 70) lt 0.5
let code = is_tt + 2*is_ss_cold + 3*is_ff_hot + 4*is_fs_hot
if code eq 0
  echo no phase timing for this supply and temperature
  quit 1
end
alterparam corner = $&code
reset

* STAIRCASE
save v(trig) v(int) v(col) v(vsrc) v(hold) v(xfer) v(swh) v(swl)
tran 0.5n 1.4u
* Time is written with 13 digits, since six repeat a time point in a long run.
set numdgt=12
set wr_singlescale
set wr_vecnames
wrdata stair.txt v(trig) v(int) v(col)

* PHASE EDGES OF THE 11TH COUNT
* Taken as in the front-end bench, with delays from the arrival at 1000 ns.
let corner_code = op1.code
meas tran supply_v find v(vsrc) at=100n
let half = 0.5 * supply_v
let low = 0.1 * supply_v
let high = 0.9 * supply_v
meas tran t_hold_down when v(hold)=$&half fall=1 td=995n
meas tran t_xfer_up when v(xfer)=$&half rise=1 td=995n
meas tran t_swl_down when v(swl)=$&half fall=1 td=995n
meas tran t_swh_up when v(swh)=$&half rise=1 td=995n
meas tran t_xfer_down when v(xfer)=$&half fall=1 td=995n
meas tran t_hold_up when v(hold)=$&half rise=1 td=995n
meas tran t_swh_down when v(swh)=$&half fall=1 td=995n
meas tran t_swl_up when v(swl)=$&half rise=1 td=995n
meas tran t_hold_fall trig v(hold) val=$&high fall=1 td=995n targ v(hold) val=$&low fall=1 td=995n
meas tran t_hold_rise trig v(hold) val=$&low rise=1 td=995n targ v(hold) val=$&high rise=1 td=995n
meas tran t_xfer_rise trig v(xfer) val=$&low rise=1 td=995n targ v(xfer) val=$&high rise=1 td=995n
meas tran t_xfer_fall trig v(xfer) val=$&high fall=1 td=995n targ v(xfer) val=$&low fall=1 td=995n
meas tran t_swh_rise trig v(swh) val=$&low rise=1 td=995n targ v(swh) val=$&high rise=1 td=995n
meas tran t_swh_fall trig v(swh) val=$&high fall=1 td=995n targ v(swh) val=$&low fall=1 td=995n
meas tran t_swl_rise trig v(swl) val=$&low rise=1 td=995n targ v(swl) val=$&high rise=1 td=995n
meas tran t_swl_fall trig v(swl) val=$&high fall=1 td=995n targ v(swl) val=$&low fall=1 td=995n
let delay_hold_down_ns = t_hold_down * 1e9 - 1000
let delay_xfer_up_ns = t_xfer_up * 1e9 - 1000
let delay_swl_down_ns = t_swl_down * 1e9 - 1000
let delay_swh_up_ns = t_swh_up * 1e9 - 1000
let delay_xfer_down_ns = t_xfer_down * 1e9 - 1000
let delay_hold_up_ns = t_hold_up * 1e9 - 1000
let delay_swh_down_ns = t_swh_down * 1e9 - 1000
let delay_swl_up_ns = t_swl_up * 1e9 - 1000
let fall_hold_ns = t_hold_fall * 1e9
let rise_hold_ns = t_hold_rise * 1e9
let rise_xfer_ns = t_xfer_rise * 1e9
let fall_xfer_ns = t_xfer_fall * 1e9
let rise_swh_ns = t_swh_rise * 1e9
let fall_swh_ns = t_swh_fall * 1e9
let rise_swl_ns = t_swl_rise * 1e9
let fall_swl_ns = t_swl_fall * 1e9
print corner_code
print delay_hold_down_ns delay_xfer_up_ns delay_swl_down_ns delay_swh_up_ns
print delay_xfer_down_ns delay_hold_up_ns delay_swh_down_ns delay_swl_up_ns
print fall_hold_ns rise_hold_ns rise_xfer_ns fall_xfer_ns
print rise_swh_ns fall_swh_ns rise_swl_ns fall_swl_ns
.endc
.end
