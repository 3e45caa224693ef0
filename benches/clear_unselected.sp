* row cleared while deselected, against a row selected throughout
.include spice/channel.sp
.include spice/pixel.sp
.include benches/spad.sp
.include benches/pwl/step.inc
vsupply vsrc 0 {vdd}
.include benches/fixture.sp

* This breaks the pixel's rule that sel is high when clear falls. sel is low from 100 ns, so the
* column sits at VDD when clear falls at 300 ns, and high again after the last count. The shift
* shows what the rule protects against, and no row judges it.
.param deselect=0 tseloff={deselect ? 100n : 1} tselon={deselect ? 1.35u : 2}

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
