* Poisson train at 30 Mcounts/s through the whole channel
.include spice/channel.sp
.include spice/pixel.sp
.include benches/spad.sp
.include benches/pwl/highrate_30.inc
vsupply vsrc 0 {vdd}
.include benches/fixture.sp

.control
set num_threads=1
save v(trig) v(xchan.xpix.int) v(xchan.xpix.hold)
tran 0.5n 10.7u
* Time is written with 13 digits, since six repeat a time point in a long run.
set numdgt=12
set wr_singlescale
set wr_vecnames
wrdata train.txt v(trig) v(xchan.xpix.int) v(xchan.xpix.hold)
.endc
.end
