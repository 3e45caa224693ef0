* 128 fine counts at 20 ns
.include spice/channel.sp
.include spice/pixel.sp
.include benches/spad.sp
.include benches/pwl/dnl.inc
vsupply vsrc 0 {vdd}
.include benches/fixture.sp

.control
save v(trig) v(xchan.xpix.int) v(col)
tran 0.5n 3.2u
* Time is written with 13 digits, since six repeat a time point in a long run.
set numdgt=12
set wr_singlescale
set wr_vecnames
wrdata stair.txt v(trig) v(xchan.xpix.int) v(col)
.endc
.end
