* row deselected while counting, against a row selected throughout
.include spice/channel.sp
.include spice/pixel.sp
.include benches/spad.sp
.include benches/pwl/step.inc
vsupply vsrc 0 {vdd}
.include benches/fixture.sp

* sel is high when clear falls, low from 400 ns while the column rises to VDD, and high
* again after the last count.
.param deselect=0 tseloff={deselect ? 400n : 1} tselon={deselect ? 1.35u : 2}

.control
save v(trig) v(xchan.xpix.int) v(col)
* Time is written with 13 digits, since six repeat a time point in a long run.
set numdgt=12
set wr_singlescale
set wr_vecnames
tran 0.5n 1.6u
wrdata selected.txt v(trig) v(xchan.xpix.int) v(col)

alterparam deselect = 1
reset
tran 0.5n 1.6u
wrdata deselected.txt v(trig) v(xchan.xpix.int) v(col)
.endc
.end
