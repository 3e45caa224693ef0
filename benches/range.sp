* range changes at the top of a fine staircase, and a coarse avalanche held at a clear fall
.include spice/channel.sp
.include spice/pixel.sp
.include benches/spad.sp
* Two coarse avalanches 10 ns apart end 10 ns before the clear falls. Unless clear stops the
* sequence and empties the request latch, the second is held by the coarse wait across the fall,
* or counts into int while the reset has no time to settle.
.param held=0 theld=400n
vtrig trig 0 pwl(0 0 {theld-20.05n} 0 {theld-19.95n} {held} {theld-19.55n} {held} {theld-19.45n} 0
+ {theld-10.05n} 0 {theld-9.95n} {held} {theld-9.55n} {held} {theld-9.45n} 0)

* After 512 fine counts int and guard sit near 0.51 V. Both runs start there with no clear and
* change range at 200 ns with no pulse in flight, the first up and the second down.
vsupply vsrc 0 {vdd}
.include benches/fixture.sp
.param clearon=0 trange=200n coarse=1
.ic v(xchan.xpix.int)=0.51 v(xchan.xpix.guard)=0.51

.control
save v(xchan.xpix.int) v(xchan.xpix.guard) v(range) v(vsrc)
let kick_threshold_mv = 0.1

* HELD AVALANCHE AT THE CLEAR FALL
* Range rises while clear is high. The new frame's level is read against a clear with no
* avalanche, so the clear's own charge injection cancels.
alterparam clearon = 1
alterparam tclear = 400n
alterparam trange = 50n
alterparam held = 1
reset
tran 0.2n 700n
meas tran int_held find v(xchan.xpix.int) at=690n
set int_held_v = "$&int_held"
alterparam held = 0
reset
tran 0.2n 700n
meas tran int_clean find v(xchan.xpix.int) at=690n
let int_held = $int_held_v
let clear_held_lsb = abs(int_held - int_clean)/0.7e-3
print int_held int_clean clear_held_lsb

* RANGE UP
alterparam clearon = 0
alterparam trange = 200n
reset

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
