* fine and coarse groups in turn up the staircase, 55 ns spacing
.include spice/channel.sp
.include spice/pixel.sp
.include benches/spad.sp
.include benches/pwl/coarse.inc
vsupply vsrc 0 {vdd}
.include benches/fixture.sp

.control
save v(trig) v(xchan.xpix.int) v(col) v(range) v(xchan.xpix.guard) v(xchan.xpix.hold)
tran 0.5n 7.53u

* GUARD AT THE HOLD FALLS
* Mean guard - int in each range, without the first count of a group, as in the staircase
* means. Both ranges cover the same levels, so their difference is what each coarse swing
* return leaves on guard. The train has 133 counts, one hold fall each.
let guard_error = v(xchan.xpix.guard) - v(xchan.xpix.int)
let fall = 1
let previous = -1
let fine_sum = 0
let fine_falls = 0
let coarse_sum = 0
let coarse_falls = 0
while fall <= 133
  meas tran guard_at find guard_error when v(xchan.xpix.hold)=0.8 fall=$&fall
  meas tran range_at find v(range) when v(xchan.xpix.hold)=0.8 fall=$&fall
  let coarse_now = range_at gt 0.8
  if coarse_now = previous
    if coarse_now
      let coarse_sum = coarse_sum + guard_at
      let coarse_falls = coarse_falls + 1
    else
      let fine_sum = fine_sum + guard_at
      let fine_falls = fine_falls + 1
    end
  end
  let previous = coarse_now
  let fall = fall + 1
end
let guard_fine_mean_mv = 1000*fine_sum/fine_falls
let guard_coarse_mean_mv = 1000*coarse_sum/coarse_falls
let guard_residual_mv = guard_coarse_mean_mv - guard_fine_mean_mv
print fine_falls coarse_falls guard_fine_mean_mv guard_coarse_mean_mv guard_residual_mv

* Time is written with 13 digits, since six repeat a time point in a long run.
set numdgt=12
set wr_singlescale
set wr_vecnames
wrdata stair.txt v(trig) v(xchan.xpix.int) v(col) v(range)
.endc
.end
