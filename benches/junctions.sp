* forward bias of the guarded p-well junctions over the staircase
.include spice/channel.sp
.include spice/pixel.sp
.include benches/spad.sp

* With clear held, int follows vrst through the reset pair and guard follows int, so a DC sweep
* or a slow ramp of vrst walks the whole staircase. The ramp climbs 0.41 V in 10.24 us, the
* time of 512 counts at 20 ns, which is the fastest that the tie must hold pktc at guard.
.param ramp=1 tclear=1 coarse=0 tramp=10.24u

* SUPPLIES
vsupply vsrc 0 {vdd}
rsupply vsrc vdd 1
vnwsrc nwsrc 0 {vdd}
rnw nwsrc vnw 1k
cnw vnw 0 10p

* REFERENCES
vrstsrc rstsrc 0 pwl(0 0.15 1u 0.15 {1u + ramp*tramp} {0.15 + ramp*0.41} 20u {0.15 + ramp*0.41})
rrst rstsrc vrst 200
crst vrst 0 2p
vreflsrc reflsrc 0 0.2
rrefl reflsrc vrefl 200
crefl vrefl 0 2p
vrefhsrc refhsrc 0 0.3
rrefh refhsrc vrefh 200
crefh vrefh 0 2p

* BIAS CURRENT
iiref iref 0 1u
riref iref 0 100meg
ciref iref 0 50f

* DIGITAL PINS
vclearsrc clearsrc 0 pwl(0 {vdd} {tclear} {vdd} {tclear + 1n} 0)
rclear clearsrc clear 1k
vrangesrc rangesrc 0 {coarse*vdd}
rrange rangesrc range 1k
vselsrc selsrc 0 {vdd}
rsel selsrc sel 1k

* SPAD
* Quiet for the sweep and the ramp. The count run takes eight arrivals at 20 ns after the clear.
.param vbd=12 vex=1.5 counting=0
vcathodesrc cathodesrc 0 {vbd + vex}
rcathode cathodesrc cathode 1k
ccathode cathode 0 1p
vtrig trig 0 pwl(0 0
+ 399.95n 0 400.05n {counting} 400.45n {counting} 400.55n 0
+ 419.95n 0 420.05n {counting} 420.45n {counting} 420.55n 0
+ 439.95n 0 440.05n {counting} 440.45n {counting} 440.55n 0
+ 459.95n 0 460.05n {counting} 460.45n {counting} 460.55n 0
+ 479.95n 0 480.05n {counting} 480.45n {counting} 480.55n 0
+ 499.95n 0 500.05n {counting} 500.45n {counting} 500.55n 0
+ 519.95n 0 520.05n {counting} 520.45n {counting} 520.55n 0
+ 539.95n 0 540.05n {counting} 540.45n {counting} 540.55n 0)
xspad cathode anode trig spad vbd={vbd}

* CHANNEL
xchan anode iref vrst vrefl vrefh clear range sel col vnw vdd vdd 0 channel

.control
save v(xchan.xpix.guard) v(xchan.xpix.int) v(xchan.xpix.xcell.pkt) v(xchan.xpix.xcell.pktc) v(xchan.xpix.xcell.mid)

* DC SWEEP, FINE THEN COARSE RANGE
* Each figure is guard minus the n+ node, so a positive value is a forward bias.
dc vrstsrc 0.15 0.56 0.01
let dc_fine_pkt_mv = 1000*vecmax(v(xchan.xpix.guard) - v(xchan.xpix.xcell.pkt))
let dc_fine_int_mv = 1000*vecmax(v(xchan.xpix.guard) - v(xchan.xpix.int))
let dc_fine_mid_mv = 1000*vecmax(v(xchan.xpix.guard) - v(xchan.xpix.xcell.mid))
let dc_fine_pktc_mv = 1000*vecmax(v(xchan.xpix.guard) - v(xchan.xpix.xcell.pktc))
let dc_fine_offset_mv = 1000*vecmax(abs(v(xchan.xpix.xcell.pktc) - v(xchan.xpix.guard)))
compose dc_fine_held values $&dc_fine_pkt_mv $&dc_fine_int_mv $&dc_fine_mid_mv
let dc_fine_held_mv = vecmax(dc_fine_held)
print dc_fine_pkt_mv dc_fine_int_mv dc_fine_mid_mv dc_fine_pktc_mv dc_fine_offset_mv
set dc_fine_held_mv = "$&dc_fine_held_mv"
set dc_fine_pktc_mv = "$&dc_fine_pktc_mv"
set dc_fine_offset_mv = "$&dc_fine_offset_mv"

alterparam coarse = 1
reset
dc vrstsrc 0.15 0.56 0.01
let dc_coarse_pkt_mv = 1000*vecmax(v(xchan.xpix.guard) - v(xchan.xpix.xcell.pkt))
let dc_coarse_int_mv = 1000*vecmax(v(xchan.xpix.guard) - v(xchan.xpix.int))
let dc_coarse_mid_mv = 1000*vecmax(v(xchan.xpix.guard) - v(xchan.xpix.xcell.mid))
let dc_coarse_pktc_mv = 1000*vecmax(v(xchan.xpix.guard) - v(xchan.xpix.xcell.pktc))
compose dc_coarse_held values $&dc_coarse_pkt_mv $&dc_coarse_int_mv $&dc_coarse_mid_mv
let dc_coarse_held_mv = vecmax(dc_coarse_held)
print dc_coarse_pkt_mv dc_coarse_int_mv dc_coarse_mid_mv dc_coarse_pktc_mv
set dc_coarse_held_mv = "$&dc_coarse_held_mv"
set dc_coarse_pktc_mv = "$&dc_coarse_pktc_mv"

* RAMP IN THE FINE RANGE
alterparam coarse = 0
reset
tran 5n 13u 0 5n
let ramp_pkt_mv = 1000*vecmax(v(xchan.xpix.guard) - v(xchan.xpix.xcell.pkt))
let ramp_int_mv = 1000*vecmax(v(xchan.xpix.guard) - v(xchan.xpix.int))
let ramp_mid_mv = 1000*vecmax(v(xchan.xpix.guard) - v(xchan.xpix.xcell.mid))
let ramp_pktc_mv = 1000*vecmax(v(xchan.xpix.guard) - v(xchan.xpix.xcell.pktc))
let ramp_offset_mv = 1000*vecmax(abs(v(xchan.xpix.xcell.pktc) - v(xchan.xpix.guard)))
meas tran top_guard find v(xchan.xpix.guard) at=12u
print ramp_pkt_mv ramp_int_mv ramp_mid_mv ramp_pktc_mv ramp_offset_mv

* WORST OVER THE STAIRCASE
* The held figure leaves out pktc, which the tie and not a count switch holds in the fine range.
compose held values $dc_fine_held_mv $dc_coarse_held_mv $&ramp_pkt_mv $&ramp_int_mv $&ramp_mid_mv
let forward_bias_held_mv = vecmax(held)
compose every values $&forward_bias_held_mv $dc_fine_pktc_mv $dc_coarse_pktc_mv $&ramp_pktc_mv
let forward_bias_mv = vecmax(every)
compose offsets values $dc_fine_offset_mv $&ramp_offset_mv
let pktc_offset_mv = vecmax(offsets)
print forward_bias_mv forward_bias_held_mv pktc_offset_mv

* COUNTS AT THE BOTTOM
* The swing return pulls pkt below guard for a moment while the injection switch restores it.
alterparam ramp = 0
alterparam tclear = 300n
alterparam counting = 1
reset
tran 0.02n 600n 300n
let count_pkt_mv = 1000*vecmax(v(xchan.xpix.guard) - v(xchan.xpix.xcell.pkt))
let count_int_mv = 1000*vecmax(v(xchan.xpix.guard) - v(xchan.xpix.int))
print count_pkt_mv count_int_mv
.endc
.end
