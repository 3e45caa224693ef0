* int capacitance, zero-swing charge and leak at five int levels, for the model
.include spice/channel.sp
.include spice/pixel.sp
.include benches/spad.sp

* ARRIVALS
* Four counts at 50 ns. int is sampled half a nanosecond before the first arrival and before
* the place of a fifth.
vtrig trig 0 pwl(0 0
+ 399.95n 0 400.05n 1 400.45n 1 400.55n 0
+ 449.95n 0 450.05n 1 450.45n 1 450.55n 0
+ 499.95n 0 500.05n 1 500.45n 1 500.55n 0
+ 549.95n 0 550.05n 1 550.45n 1 550.55n 0)

* CHANNEL
* The ac and leak runs have no clear, and the zero-swing runs clear to the level. The supply
* shift is the VDD step of the charge change with VDD.
.param shift=0 level=150 acint=1 acprobe=0 acswing=0
vsupply vsrc 0 {vdd + shift}
.include benches/fixture.sp
.param clearon=0

* LEVEL HOLD AND CAPACITANCE PROBE
* rhold ties int to the level through 1e12 ohm, which moves a count by less than a nanovolt in
* the run, and through 1 ohm for the leak. In the ac runs the leak moves int off the level by
* tens of millivolts, which Ci does not notice.
ical 0 xchan.xpix.int dc 0 ac {acint}
rhold xchan.xpix.int holdsrc 1e12
vhold holdsrc 0 {level*1m}

* PACKET PROBES
* A lone unit MIM cell gives the unit capacitance. Two counter cells with every switch off, one
* with range on, are driven at pkt to give all of its capacitance, and at sw to give the charge
* that the swing moves into pkt, which in the drawn cell is more than one unit cell because of the
* wiring between the plates. With range on, swc follows sw through its join switch; with range
* off it sits at vrefl and pktc at guard. Each drive has its own ac run, since the current into
* int moves vnw and vdd in the first.
vunit unit 0 dc 0 ac {acprobe}
xunit unit 0 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
vprobelevel probelevel 0 {level*1m}
vprobeon probeon 0 {vdd}
vprobel probel 0 0.2
vprobeh probeh 0 0.3
vprobeint probeint 0 {level*1m}
vprobepkt xprobe.pkt 0 dc {level*1m} ac {acprobe}
vprobesw xprobe.sw 0 dc 0.2 ac {acswing}
xprobe 0 0 0 probeon 0 0 probelevel probel probeh probeint probelevel vnw vdd 0 counter_cell
vprobeintc probeintc 0 {level*1m}
vprobepktc xprobec.pkt 0 dc {level*1m} ac {acprobe}
vprobeswc xprobec.sw 0 dc 0.2 ac {acswing}
xprobec 0 0 0 probeon 0 probeon probelevel probel probeh probeintc probelevel vnw vdd 0 counter_cell

.control
set num_threads=1
save v(xchan.xpix.int) v(xchan.xpix.guard) v(xchan.xpix.hold)

foreach level 150 250 350 450 550
  alterparam level = $level
  reset
  alter vrefhsrc dc = 0.2

  * CAPACITANCES
  op
  ac lin 1 10k 10k
  let w = 2*pi*1e4
  let value = real(1/(w*mag(v(xchan.xpix.int))))*1e15
  echo cnode_at{$level}_ff = $&value
  alterparam acint = 0
  alterparam acprobe = 1
  reset
  alter vrefhsrc dc = 0.2
  ac lin 1 1meg 1meg
  let w = 2*pi*1e6
  let value = imag(-i(vunit))/w*1e15
  echo cunit_at{$level}_ff = $&value
  let value = imag(-i(vprobepkt))/w*1e15
  echo cpacket_at{$level}_ff = $&value
  let value = imag(-i(vprobepktc))/w*1e15
  echo ccoarse_at{$level}_ff = $&value
  alterparam acprobe = 0
  alterparam acswing = 1
  reset
  alter vrefhsrc dc = 0.2
  ac lin 1 1meg 1meg
  let w = 2*pi*1e6
  let value = imag(i(vprobepkt))/w*1e15
  echo cswing_at{$level}_ff = $&value
  let value = imag(i(vprobepktc))/w*1e15
  echo cswingc_at{$level}_ff = $&value
  alterparam acint = 1
  alterparam acswing = 0
  reset
  alter vrefhsrc dc = 0.2

  * LEAK
  * The current that the 1 ohm hold supplies into int is the leak of a held count.
  alter rhold resistance = 1
  op
  let value = -i(vhold)*1e15
  echo leak_at{$level}_fa = $&value

  * ZERO SWING
  * int is set by a clear to vrst at the level, as before a count. Through rhold alone the
  * operating point leaves int off the level by the leak times 1e12 ohm, 93 mV at fs_hot.
  alterparam clearon = 1
  reset
  alter vrefhsrc dc = 0.2
  let reset_level = $level/1000
  alter vrstsrc dc = $&reset_level
  tran 0.1n 600n
  let guard_error = v(xchan.xpix.guard) - v(xchan.xpix.int)
  meas tran vos find guard_error when v(xchan.xpix.hold)=0.8 fall=1
  meas tran first find v(xchan.xpix.int) at=399.5n
  meas tran last find v(xchan.xpix.int) at=599.5n
  let value = (last - first)/4*1e6
  echo zero_step_at{$level}_uv = $&value
  let value = vos*1e3
  echo vos_at{$level}_mv = $&value
  let value = first*1e3
  echo start_at{$level}_mv = $&value

  * COARSE RESIDUAL
  * Near the top at 1.7 V the coarse packet is not all across when xfer opens, and what stays on
  * pkt goes to guard when hold rises. It is pkt - int just before hold rises in counts two to
  * four, less the same with zero swing, which holds only the switches' own charge.
  alterparam coarse = 1
  alterparam trange = 250n
  reset
  let reset_level = $level/1000
  alter vrstsrc dc = $&reset_level
  tran 0.1n 600n
  let left = v(xchan.xpix.xcell.pkt) - v(xchan.xpix.int)
  meas tran swing2 find left when v(xchan.xpix.hold)=0.2 rise=2 td=390n
  meas tran swing3 find left when v(xchan.xpix.hold)=0.2 rise=3 td=390n
  meas tran swing4 find left when v(xchan.xpix.hold)=0.2 rise=4 td=390n
  let swing_left = (swing2 + swing3 + swing4)/3
  set swing_left = "$&swing_left"
  reset
  alter vrefhsrc dc = 0.2
  let reset_level = $level/1000
  alter vrstsrc dc = $&reset_level
  tran 0.1n 600n
  let left = v(xchan.xpix.xcell.pkt) - v(xchan.xpix.int)
  meas tran zero2 find left when v(xchan.xpix.hold)=0.2 rise=2 td=390n
  meas tran zero3 find left when v(xchan.xpix.hold)=0.2 rise=3 td=390n
  meas tran zero4 find left when v(xchan.xpix.hold)=0.2 rise=4 td=390n
  let value = ($swing_left - (zero2 + zero3 + zero4)/3)*1e3
  echo residual_at{$level}_mv = $&value
  alterparam coarse = 0
  alterparam trange = 1
  alterparam clearon = 0
end

* SUPPLY
* The same zero-swing counts at mid-level with VDD 50 mV higher.
alterparam level = 350
alterparam shift = 0.05
alterparam clearon = 1
reset
alter vrefhsrc dc = 0.2
alter vrstsrc dc = 0.35
tran 0.1n 600n
meas tran first find v(xchan.xpix.int) at=399.5n
meas tran last find v(xchan.xpix.int) at=599.5n
let value = (last - first)/4*1e6
echo zero_step_vdd_at350_uv = $&value
echo vdd_shift_mv = 50
.endc
.end
