* Poisson train at 100 Mcounts/s through the whole channel in the coarse range
.include spice/channel.sp
.include spice/pixel.sp
.include benches/spad.sp
.include benches/pwl/highrate_coarse_100.inc
vsupply vsrc 0 {vdd}
.include benches/fixture.sp
.param trange=10n coarse=1

.control
set num_threads=1
save v(trig) v(xchan.xpix.int) v(xchan.xpix.hold) v(range)
tran 0.5n 3.2u
* Time is written with 13 digits, since six repeat a time point in a long run.
set numdgt=12
set wr_singlescale
set wr_vecnames
wrdata train.txt v(trig) v(xchan.xpix.int) v(xchan.xpix.hold) v(range)
.endc
.end
