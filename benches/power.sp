* pixel supply current at 10 Mcounts/s, fine then coarse range
.include spice/channel.sp
.include spice/pixel.sp
.include benches/spad.sp
.include benches/pwl/power.inc
vsupply vsrc 0 {vdd}
.include benches/fixture.sp

.control
save i(vpixel) v(xchan.xpix.int)
tran 0.5n 3.75u
meas tran idle avg i(vpixel) from=400n to=495n
meas tran counting avg i(vpixel) from=500n to=3.7u

* The range rises after the clear and 150 ns before the idle window.
alterparam coarse = 1
alterparam trange = 250n
reset
tran 0.5n 3.75u
meas tran counting_coarse avg i(vpixel) from=500n to=3.7u

let idd_fine_ua = tran1.counting*1e6
let idd_coarse_ua = counting_coarse*1e6
let idle_ua = tran1.idle*1e6
let idd_ua = max(idd_fine_ua, idd_coarse_ua)
print idd_ua idd_fine_ua idd_coarse_ua idle_ua
.endc
.end
