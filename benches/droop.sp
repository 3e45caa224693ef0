* 16 counts and a 100 us hold, from the bottom and from the top of the staircase
.include spice/channel.sp
.include spice/pixel.sp
.include benches/spad.sp
.include benches/pwl/droop.inc

* The top run starts 512 counts up by an initial condition on int and skips the clear,
* so vrst stays where it is.
vsupply vsrc 0 {vdd}
.include benches/fixture.sp
.param top=0 clearon={1-top}
.ic v(xchan.xpix.int)={0.15 + top*0.36}

.control
save v(trig) v(xchan.xpix.int) v(col) v(xchan.xpix.guard) v(xchan.xpix.xcell.pktc)
* Time is written with 13 digits, since six repeat a time point in a long run.
set numdgt=12
set wr_singlescale
set wr_vecnames
tran 1n 101.4u 0 20n
wrdata bottom.txt v(trig) v(xchan.xpix.int) v(col)
meas tran guard_bottom find v(xchan.xpix.guard) at=101.3u
meas tran int_bottom find v(xchan.xpix.int) at=101.3u

alterparam top = 1
reset
tran 1n 101.4u 0 20n
wrdata top.txt v(trig) v(xchan.xpix.int) v(col)
meas tran guard_top find v(xchan.xpix.guard) at=101.3u
meas tran int_top find v(xchan.xpix.int) at=101.3u
meas tran pktc_top find v(xchan.xpix.xcell.pktc) at=101.3u

* GUARD AT THE END OF THE HOLD
* pktc starts at guard in the top run, as the tie holds it after a fine staircase.
let guard_bottom_mv = 1000*abs(tran1.guard_bottom - tran1.int_bottom)
let guard_top_mv = 1000*abs(guard_top - int_top)
let pktc_top_mv = 1000*abs(pktc_top - guard_top)
print guard_bottom_mv guard_top_mv pktc_top_mv
.endc
.end
