* follower loop gain and input range on the drawn core alone
vsupply vsrc 0 {vdd}
.include benches/core_fixture.sp

* The loop is opened between the OTA output and the guard net by a double injection
* (voltage then current), so both sides keep their real loads.
.param inj=0 mirror=0

* PHASE DRIVES
* Held at rest, so hold and swl are high through the stages' pull-ups.
vdrive_run run 0 0
vdrive_run_n run_n 0 {vdd}
vdrive_hold_d hold_d 0 {vdd}
vdrive_xfer_d xfer_d 0 0

* FOLLOWER
xota int guard out vbp vnw vdd 0 ota
vprobe guard out dc 0 ac {(1-mirror)*(1-inj)}
iprobe 0 guard dc 0 ac {(1-mirror)*inj}

* MIRROR COPY
* A second OTA with its output held at a mid-staircase level. Its short-circuit output current
* falls from gm to 0.79 gm at the mirror pole, where the mirror half of the signal lags.
vlevel level 0 0.35
vmirrorp inpm level dc 0 ac {0.5*mirror}
vmirrorn innm level dc 0 ac {0.5*mirror} 180
vmirrorout outm level dc 0
xotamirror inpm innm outm vbp vnw vdd 0 ota

.control
* FINE RANGE
ac dec 40 1k 1g
let tv = -v(out)/v(guard)
alterparam inj = 1
reset
ac dec 40 1k 1g
let ia = -i(vprobe)
let t = (ac1.tv*(-ia/(ia + 1)) - 1)/(ac1.tv + (-ia/(ia + 1)) + 2)
let tdb = db(t)
let tphase = 180/pi*cph(t)
meas ac gain_fine_db find tdb at=1k
meas ac ugf_fine_hz when tdb=0
meas ac phase_fine find tphase when tdb=0

* COARSE RANGE
alterparam inj = 0
alterparam coarse = 1
reset
ac dec 40 1k 1g
let tv = -v(out)/v(guard)
alterparam inj = 1
reset
ac dec 40 1k 1g
let ia = -i(vprobe)
let t = (ac3.tv*(-ia/(ia + 1)) - 1)/(ac3.tv + (-ia/(ia + 1)) + 2)
let tdb = db(t)
let tphase = 180/pi*cph(t)
meas ac ugf_coarse_hz when tdb=0
meas ac phase_coarse find tphase when tdb=0

* MIRROR POLE
alterparam inj = 0
alterparam coarse = 0
alterparam mirror = 1
reset
ac dec 40 1k 1g
let gm_db = db(i(vmirrorout))
meas ac gm_low_db find gm_db at=1k
let gm_pole_db = gm_low_db + 20*log10(0.7906)
meas ac mirror_pole_hz when gm_db=$&gm_pole_db fall=1

* FOLLOWER ERROR OVER THE STAIRCASE
alterparam mirror = 0
reset
dc vrstsrc 0.15 0.56 0.01
let error = 1000*abs(v(guard) - v(int))
let follower_error_mv = vecmax(error)
let error_span = 1000*(v(guard) - v(int))
let follower_error_span_mv = vecmax(error_span) - vecmin(error_span)
print follower_error_mv follower_error_span_mv
meas dc follower_error_at150_mv find error_span at=0.15

* INT-SIDE INPUT DEVICE HEADROOM
* tail and diode are labelled in the drawn OTA, so the probe reaches them extracted too.
let vsd = 1000*(v(xota.tail) - v(xota.diode))
meas dc vsd_at150_mv find vsd at=0.15
meas dc vsd_at560_mv find vsd at=0.56

* FIGURES
let pm_fine = 180 + ac2.phase_fine
let pm_coarse = 180 + ac4.phase_coarse
let phase_margin_deg = min(pm_fine, pm_coarse)
let ugf_mhz = min(ac2.ugf_fine_hz, ac4.ugf_coarse_hz)/1e6
let gain_db = ac2.gain_fine_db
let mirror_pole_mhz = ac5.mirror_pole_hz/1e6
print pm_fine pm_coarse phase_margin_deg ugf_mhz gain_db mirror_pole_mhz
.endc
.end
