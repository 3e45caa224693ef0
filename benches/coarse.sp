* 16 fine then 128 coarse counts at 20 ns
.include spice/channel.sp
.include spice/pixel.sp
.include benches/spad.sp
.include benches/pwl/coarse.inc
vsupply vsrc 0 {vdd}
.include benches/fixture.sp
* The range changes in the 200 ns pause after the 16th fine count.
.param trange=900n coarse=1

.control
save v(trig) v(xchan.xpix.int) v(col) v(range) v(xchan.xpix.guard) v(xchan.xpix.hold)
tran 0.5n 3.7u

* GUARD AT THE HOLD FALLS
* The 18th count follows the first coarse swing return, the last one the 127th.
let guard_error = v(xchan.xpix.guard) - v(xchan.xpix.int)
meas tran guard_fine find guard_error when v(xchan.xpix.hold)=0.8 fall=16
meas tran guard_coarse_first find guard_error when v(xchan.xpix.hold)=0.8 fall=18
meas tran guard_coarse_last find guard_error when v(xchan.xpix.hold)=0.8 fall=last
let fall = 19
let guard_sum = 0
while fall <= 144
  meas tran guard_at find guard_error when v(xchan.xpix.hold)=0.8 fall=$&fall
  let guard_sum = guard_sum + guard_at
  let fall = fall + 1
end
let guard_coarse_mean_mv = 1000*abs(guard_sum/126)
let guard_fine_mv = 1000*abs(guard_fine)
let guard_coarse_first_mv = 1000*abs(guard_coarse_first)
let guard_coarse_last_mv = 1000*abs(guard_coarse_last)
print guard_fine_mv guard_coarse_first_mv guard_coarse_last_mv guard_coarse_mean_mv

* Time is written with 13 digits, since six repeat a time point in a long run.
set numdgt=12
set wr_singlescale
set wr_vecnames
wrdata stair.txt v(trig) v(xchan.xpix.int) v(col) v(range)
.endc
.end
