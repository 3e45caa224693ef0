* range change at the top of a fine staircase
.include spice/channel.sp
.include spice/pixel.sp
.include benches/spad.sp
vtrig trig 0 0

* After 512 fine counts int and guard sit near 0.51 V while the floating pktc was held about
* 0.3 V lower by its junction in the guarded well. The run starts there, with no clear, and
* raises range at 200 ns with no pulse in flight.
vsupply vsrc 0 {vdd}
.include benches/fixture.sp
.param clearon=0 trange=200n coarse=1
.ic v(xchan.xpix.int)=0.51 v(xchan.xpix.guard)=0.51 v(xchan.xpix.xcell.pktc)=0.21

.control
save v(xchan.xpix.int) v(xchan.xpix.guard) v(range)
tran 0.2n 1.2u 0 1n
let guard_error = 1000*(v(xchan.xpix.guard) - v(xchan.xpix.int))
meas tran before find guard_error at=195n
meas tran kick_mv max guard_error from=200n to=1.2u
meas tran kick_low min guard_error from=200n to=1.2u
let deviation = abs(guard_error - before)
meas tran settled_at when deviation=0.1 fall=last
let range_settle_ns = (settled_at - 200n)*1e9
meas tran int_before find v(xchan.xpix.int) at=195n
meas tran int_after find v(xchan.xpix.int) at=1.19u
let int_shift_lsb = abs(int_after - int_before)/0.7e-3
print before kick_mv kick_low range_settle_ns int_shift_lsb
.endc
.end
