* two avalanches 0 to 25 ns apart, fine range then coarse
.include spice/channel.sp
.include spice/pixel.sp
.include benches/spad.sp
.include benches/pwl/pairs.pwl
vsupply vsrc 0 {vdd}
.include benches/fixture.sp
* The range changes in the 200 ns pause between the two sweeps. The second run repeats the fine
* sweep from the top of the staircase, started by an initial condition on int with no clear.
.param top=0 trange=5800n coarse={1-top} clearon={1-top}
.ic v(xchan.xpix.int)={0.15 + top*0.30}

.control
set num_threads=1
save v(trig) v(xchan.xpix.int) v(range) v(xchan.xpix.hold)
tran 0.5n 11.85u
* Time is written with 13 digits, since six repeat a time point in a long run.
set numdgt=12
set wr_singlescale
set wr_vecnames
* The coarse wait is timed to the hold fall that starts a held second count.
wrdata pairs.txt v(trig) v(xchan.xpix.int) v(range) v(xchan.xpix.hold)

alterparam top = 1
reset
tran 0.5n 5.75u
wrdata pairs_top.txt v(trig) v(xchan.xpix.int) v(range)
.endc
.end
