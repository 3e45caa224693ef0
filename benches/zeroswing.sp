* zero-swing charge per count with a 50 mV VDD edge swept across one pulse
.include spice/channel.sp
.include spice/pixel.sp
.include benches/spad.sp

* ARRIVALS
* Counts at 300, 350, 400 and 500 ns. The edge is placed around the one at 400 ns, which
* counted=0 leaves out, so that the edge's own coupling into int can be taken from the runs with
* it. The count at 500 ns sees the new vdd level long after the edge.
.param counted=1
vtrig trig 0 pwl(0 0 299.95n 0 300.05n 1 300.45n 1 300.55n 0 349.95n 0 350.05n 1 350.45n 1 350.55n 0
+ 399.95n 0 400.05n {counted} 400.45n {counted} 400.55n 0 499.95n 0 500.05n 1 500.45n 1 500.55n 0)

* SUPPLY EDGE
* One 1 ns edge of 50 mV centred at tedge. The quiet runs put it after the end of the run.
.param tedge=10u
vsupply vsrc vedge {vdd}
vedgesrc vedge 0 pwl(0 0 {tedge-0.5n} 0 {tedge+0.5n} 0.05)
.include benches/fixture.sp
.param tclear=200n

* CURRENT PROBE FOR THE INT CAPACITANCE
* Zero in the transient. In the ac run, with clear low, rcal holds int at the reset level where
* the counts of this bench are taken.
ical 0 xchan.xpix.int dc 0 ac 1
rcal xchan.xpix.int calsrc 1e15
vcal calsrc 0 0.15

* With no swing a count moves a few hundredths of a femtocoulomb, tens of microvolts on int,
* which the default tolerances would hide.
.option reltol=1e-6 vntol=1e-9 abstol=1e-15

.control
set num_threads=1
save v(xchan.xpix.int) v(xchan.xpix.guard) v(xchan.xpix.hold) v(xchan.xpix.xfer) v(xchan.xpix.swl) v(vsrc)

* A reset reloads the fixture, so vrefh is lowered to vrefl again after every one.

* INT CAPACITANCE
* The charge left per count is the step on int times the small-signal capacitance of int at
* 10 kHz, where guard follows int as it does once a count has settled.
alterparam clearon = 0
reset
alter vrefhsrc dc = 0.2
alter rcal resistance = 1e12
op
ac lin 1 10k 10k
let capacitance = real(1e12 / (2 * pi * 1e4 * mag(v(xchan.xpix.int))))
set cint = $&capacitance
alterparam clearon = 1

* Results of the edge runs are kept in the const plot, which every later run can reach.
setplot const
let charge = vector(12)
let guard_mv = vector(6)

* QUIET RUNS AND PHASE TIMES
reset
alter vrefhsrc dc = 0.2
tran 0.05n 590n
let half = 0.5 * v(vsrc)[0]
meas tran t_hold_down when v(xchan.xpix.hold)=$&half fall=3
meas tran t_xfer_up when v(xchan.xpix.xfer)=$&half rise=3
meas tran t_xfer_down when v(xchan.xpix.xfer)=$&half fall=3
meas tran t_hold_up when v(xchan.xpix.hold)=$&half rise=3
meas tran t_swl_up when v(xchan.xpix.swl)=$&half rise=3
meas tran int_before find v(xchan.xpix.int) at=380n
meas tran int_after find v(xchan.xpix.int) at=480n
let guard_int = v(xchan.xpix.guard) - v(xchan.xpix.int)
meas tran guard_quiet find guard_int at=t_hold_down
let step = (int_after - int_before) * $cint * 1000
set q_quiet = $&step
meas tran int_later find v(xchan.xpix.int) at=580n
let step = (int_later - int_after) * $cint * 1000
set q_later = $&step
let hold_later = t_hold_down + 100n
meas tran guard_later find guard_int at=hold_later
set guard_later = $&guard_later
set hold_later = $&hold_later
set hold_down = $&t_hold_down
set guard_quiet = $&guard_quiet
print t_hold_down t_xfer_up t_xfer_down t_hold_up t_swl_up

* EDGE TIMES
let edge = 400n - 5n
set edge_before = $&edge
let edge = (t_hold_down + t_xfer_up) / 2
set edge_hold_xfer = $&edge
let edge = (t_xfer_up + t_xfer_down) / 2
set edge_mid = $&edge
let edge = (t_xfer_down + t_hold_up) / 2
set edge_xfer_hold = $&edge
let edge = t_swl_up + 10n
set edge_after = $&edge

alterparam counted = 0
reset
alter vrefhsrc dc = 0.2
tran 0.05n 590n
meas tran int_before find v(xchan.xpix.int) at=380n
meas tran int_after find v(xchan.xpix.int) at=480n
let step = (int_after - int_before) * $cint * 1000
set q_idle = $&step
setplot const
compose edges values $edge_before $edge_hold_xfer $edge_mid $edge_xfer_hold $edge_after
print edges

* EDGE RUNS
* Every edge time is run with the count and without it. The run without it gives the edge's own
* coupling into int, which is taken from the run with it.
set run = 0
foreach index 0 1 2 3 4
  foreach count 1 0
    let edge = edges[$index]
    alterparam tedge = $&edge
    alterparam counted = $count
    reset
    alter vrefhsrc dc = 0.2
    tran 0.05n 590n
    meas tran int_before find v(xchan.xpix.int) at=380n
    meas tran int_after find v(xchan.xpix.int) at=480n
    let charge[$run] = (int_after - int_before) * $cint * 1000
    if $run = 0
      meas tran int_later find v(xchan.xpix.int) at=580n
      let step = (int_later - int_after) * $cint * 1000
      set q_static = $&step
      let guard_int = v(xchan.xpix.guard) - v(xchan.xpix.int)
      meas tran guard_static find guard_int at=$hold_later
      set guard_static = $&guard_static
    end
    let next = $run + 1
    set run = $&next
  end
  let guard_int = v(xchan.xpix.guard) - v(xchan.xpix.int)
  meas tran guard_edge find guard_int at=$hold_down
  let guard_mv[$index] = (guard_edge - $guard_quiet) * 1000
end

* FIGURES
* Charge change of the count for a rising 50 mV edge, signed. The static change is that of the
* count at 500 ns, 105 ns after the earliest edge.
setplot const
let cint_pf = $cint
let q_fc = $q_quiet - $q_idle
let direct_fc = charge[9] - $q_idle
let dq_before_fc = charge[0] - charge[1] - q_fc
let dq_hold_xfer_fc = charge[2] - charge[3] - q_fc
let dq_mid_fc = charge[4] - charge[5] - q_fc
let dq_xfer_hold_fc = charge[6] - charge[7] - q_fc
let dq_after_fc = charge[8] - charge[9] - q_fc
let dq_static_fc = $q_static - $q_later
let guard_static_mv = ($guard_static - $guard_later) * 1000
compose pulse_phases values $&dq_hold_xfer_fc $&dq_mid_fc $&dq_xfer_hold_fc
compose every_phase values $&dq_before_fc $&dq_hold_xfer_fc $&dq_mid_fc $&dq_xfer_hold_fc $&dq_after_fc
let dq_pulse_fc = vecmax(abs(pulse_phases))
let dq_max_fc = vecmax(abs(every_phase))
let guard_before_mv = guard_mv[0]
print cint_pf q_fc direct_fc guard_before_mv guard_static_mv
print dq_before_fc dq_hold_xfer_fc dq_mid_fc dq_xfer_hold_fc dq_after_fc
print dq_static_fc dq_pulse_fc dq_max_fc
.endc
.end
