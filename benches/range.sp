* range changes at the top of a fine staircase
.include spice/channel.sp
.include spice/pixel.sp
.include benches/spad.sp
vtrig trig 0 0

* After 512 fine counts int and guard sit near 0.51 V. Both runs start there with no clear and
* change range at 200 ns with no pulse in flight, the first up and the second down.
vsupply vsrc 0 {vdd}
.include benches/fixture.sp
.param clearon=0 trange=200n coarse=1
.ic v(xchan.xpix.int)=0.51 v(xchan.xpix.guard)=0.51

.control
save v(xchan.xpix.int) v(xchan.xpix.guard) v(range) v(vsrc)
let kick_threshold_mv = 0.1

* RANGE UP
tran 0.2n 1.2u 0 1n
let guard_error = 1000*(v(xchan.xpix.guard) - v(xchan.xpix.int))
meas tran before find guard_error at=195n
let deviation = abs(guard_error - before)
meas tran guard_kick_up_mv max deviation from=200n to=1.2u
let range_settle_up_ns = 0
if guard_kick_up_mv > kick_threshold_mv
  meas tran settled_at when deviation=0.1 fall=last
  let range_settle_up_ns = (settled_at - 200n)*1e9
end
meas tran int_before find v(xchan.xpix.int) at=195n
meas tran int_after find v(xchan.xpix.int) at=1.19u
let int_shift_up_lsb = abs(int_after - int_before)/0.7e-3
print before guard_kick_up_mv range_settle_up_ns int_shift_up_lsb

* RANGE DOWN
* The range source of the fixture only rises, so its waveform is replaced at the run's supply.
let vdd_level = v(vsrc)[0]
alter @vrangesrc[pwl] = [ 0 $&vdd_level 200n $&vdd_level 201n 0 ]
tran 0.2n 1.2u 0 1n
let guard_error = 1000*(v(xchan.xpix.guard) - v(xchan.xpix.int))
meas tran before find guard_error at=195n
let deviation = abs(guard_error - before)
meas tran guard_kick_down_mv max deviation from=200n to=1.2u
let range_settle_down_ns = 0
if guard_kick_down_mv > kick_threshold_mv
  meas tran settled_at when deviation=0.1 fall=last
  let range_settle_down_ns = (settled_at - 200n)*1e9
end
meas tran int_before find v(xchan.xpix.int) at=195n
meas tran int_after find v(xchan.xpix.int) at=1.19u
let int_shift_down_lsb = abs(int_after - int_before)/0.7e-3
meas tran range_low find v(range) at=1.19u
print before guard_kick_down_mv range_settle_down_ns int_shift_down_lsb range_low
.endc
.end
