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
.param run_n_down       = {pick(0.299n, 0.378n, 0.254n, 0.528n)}
.param run_n_down_edge  = {pick(0.554n, 0.765n, 0.453n, 0.708n)}
.param run_n_up         = {pick(4.301n, 5.627n, 4.252n, 4.166n)}
.param run_n_up_edge    = {pick(0.724n, 1.118n, 0.834n, 0.653n)}
.param run_up           = {pick(0.517n, 0.739n, 0.417n, 0.648n)}
.param run_up_edge      = {pick(0.224n, 0.291n, 0.181n, 0.264n)}
.param run_down         = {pick(4.382n, 5.807n, 4.282n, 4.323n)}
.param run_down_edge    = {pick(0.142n, 0.172n, 0.143n, 0.140n)}
.param hold_d_down      = {pick(1.077n, 1.516n, 0.851n, 1.327n)}
.param hold_d_down_edge = {pick(0.075n, 0.083n, 0.067n, 0.088n)}
.param hold_d_up        = {pick(5.529n, 7.454n, 5.153n, 5.547n)}
.param hold_d_up_edge   = {pick(1.056n, 1.283n, 0.900n, 1.163n)}
.param xfer_d_up        = {pick(1.683n, 2.426n, 1.293n, 1.930n)}
.param xfer_d_up_edge   = {pick(1.057n, 1.283n, 0.899n, 1.163n)}
.param xfer_d_down      = {pick(4.918n, 6.533n, 4.707n, 4.938n)}
.param xfer_d_down_edge = {pick(0.074n, 0.082n, 0.067n, 0.087n)}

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
