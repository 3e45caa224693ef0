* two avalanches 0 to 25 ns apart, fine range then coarse
.include spice/channel.sp
.include spice/pixel.sp
.include benches/spad.sp
.include benches/pwl/pairs.pwl
vsupply vsrc 0 {vdd}
.include benches/fixture.sp
* The range changes in the 200 ns pause between the two sweeps.
.param trange=5800n coarse=1

.control
set num_threads=1
save v(trig) v(xchan.xpix.int) v(range)
tran 0.5n 11.2u
* Time is written with 13 digits, since six repeat a time point in a long run.
set numdgt=12
set wr_singlescale
set wr_vecnames
wrdata pairs.txt v(trig) v(xchan.xpix.int) v(range)
.endc
.end
