* pixel supply current at 10 Mcounts/s, fine then coarse range
.include spice/channel.sp
.include spice/pixel.sp
.include benches/spad.sp
.include benches/pwl/power.inc
vsupply vsrc 0 {vdd}
.include benches/fixture.sp

.control
* SHAPER DEVICES ON VDD
* Every pfet of the shaper whose source is on vdd, so their source currents add up to the
* shaper's supply current. The timer is its reset chain and sense source, the phase drivers are
* the pull-ups of hold, xfer, swh and swl into the counter cell.
set shaper_devices = ( @m.xchan.xpix.xshaper.xp1.msky130_fd_pr__pfet_01v8[id] @m.xchan.xpix.xshaper.xp2.msky130_fd_pr__pfet_01v8[id] @m.xchan.xpix.xshaper.xreq_clear.msky130_fd_pr__pfet_01v8[id] @m.xchan.xpix.xshaper.xreq_cl.msky130_fd_pr__pfet_01v8[id] @m.xchan.xpix.xshaper.xreq_up.msky130_fd_pr__pfet_01v8[id] @m.xchan.xpix.xshaper.xreq_bp.msky130_fd_pr__pfet_01v8[id] @m.xchan.xpix.xshaper.xrun_up1.msky130_fd_pr__pfet_01v8[id] @m.xchan.xpix.xshaper.xrun_us.msky130_fd_pr__pfet_01v8[id] @m.xchan.xpix.xshaper.xrun_uy.msky130_fd_pr__pfet_01v8[id] @m.xchan.xpix.xshaper.xrun_uc.msky130_fd_pr__pfet_01v8[id] @m.xchan.xpix.xshaper.xrun_bp.msky130_fd_pr__pfet_01v8[id] @m.xchan.xpix.xshaper.xdone_p.msky130_fd_pr__pfet_01v8[id] @m.xchan.xpix.xshaper.xhold_ux.msky130_fd_pr__pfet_01v8[id] @m.xchan.xpix.xshaper.xxfer_uh.msky130_fd_pr__pfet_01v8[id] @m.xchan.xpix.xshaper.xhold_bp.msky130_fd_pr__pfet_01v8[id] @m.xchan.xpix.xshaper.xhold_dlim.msky130_fd_pr__pfet_01v8[id] @m.xchan.xpix.xshaper.xxfer_bp.msky130_fd_pr__pfet_01v8[id] @m.xchan.xpix.xshaper.xxfer_dlim.msky130_fd_pr__pfet_01v8[id] @m.xchan.xpix.xshaper.xswh_uh.msky130_fd_pr__pfet_01v8[id] @m.xchan.xpix.xshaper.xswl_ux.msky130_fd_pr__pfet_01v8[id] @m.xchan.xpix.xshaper.xrng_p.msky130_fd_pr__pfet_01v8[id] @m.xchan.xpix.xshaper.xclr_p.msky130_fd_pr__pfet_01v8[id] @m.xchan.xpix.xshaper.xtmr_range.msky130_fd_pr__pfet_01v8[id] @m.xchan.xpix.xshaper.xtmr_src.msky130_fd_pr__pfet_01v8[id] )
set timer_devices = ( @m.xchan.xpix.xshaper.xtmr_range.msky130_fd_pr__pfet_01v8[id] @m.xchan.xpix.xshaper.xtmr_src.msky130_fd_pr__pfet_01v8[id] )
set driver_devices = ( @m.xchan.xpix.xshaper.xhold_ux.msky130_fd_pr__pfet_01v8[id] @m.xchan.xpix.xshaper.xxfer_uh.msky130_fd_pr__pfet_01v8[id] @m.xchan.xpix.xshaper.xswh_uh.msky130_fd_pr__pfet_01v8[id] @m.xchan.xpix.xshaper.xswl_ux.msky130_fd_pr__pfet_01v8[id] )
save i(vpixel) v(xchan.xpix.int)
foreach device $shaper_devices
  save $device
end
let counts = 32

* FINE RANGE
tran 0.5n 3.75u
meas tran idle avg i(vpixel) from=400n to=495n
meas tran counting avg i(vpixel) from=500n to=3.7u
let shaper_i = 0*time
foreach device $shaper_devices
  let shaper_i = shaper_i + $device
end
meas tran shaper_q integ shaper_i from=500n to=3.7u
let drivers_i = 0*time
foreach device $driver_devices
  let drivers_i = drivers_i + $device
end
meas tran drivers_q integ drivers_i from=500n to=3.7u
let value = counting*1e6
set idd_fine = "$&value"
let value = idle*1e6
set idle = "$&value"
let value = shaper_q/counts*1e15
set shaper_fine = "$&value"
let value = drivers_q/counts*1e15
set drivers_fine = "$&value"

* COARSE RANGE
* The range rises after the clear and 150 ns before the idle window.
alterparam coarse = 1
alterparam trange = 250n
reset
save i(vpixel) v(xchan.xpix.int)
foreach device $shaper_devices
  save $device
end
tran 0.5n 3.75u
meas tran counting_coarse avg i(vpixel) from=500n to=3.7u
let shaper_i = 0*time
foreach device $shaper_devices
  let shaper_i = shaper_i + $device
end
meas tran shaper_q integ shaper_i from=500n to=3.7u
let timer_i = 0*time
foreach device $timer_devices
  let timer_i = timer_i + $device
end
meas tran timer_q integ timer_i from=500n to=3.7u

let idd_fine_ua = $idd_fine
let idd_coarse_ua = counting_coarse*1e6
let idle_ua = $idle
let idd_ua = max(idd_fine_ua, idd_coarse_ua)
let shaper_fine_fc = $shaper_fine
let shaper_coarse_fc = shaper_q/counts*1e15
let timer_fc = timer_q/counts*1e15
let drivers_fc = $drivers_fine
print idd_ua idd_fine_ua idd_coarse_ua idle_ua
print shaper_fine_fc shaper_coarse_fc timer_fc drivers_fc
.endc
.end
