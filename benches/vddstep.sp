* guard error at the hold fall after a single 50 mV VDD step
.include spice/channel.sp
.include spice/pixel.sp
.include benches/spad.sp

* ARRIVALS
* Five counts at 50 ns. The step comes before the fifth, and the fourth shows the quiet drift.
vtrig trig 0 pwl(0 0
+ 399.95n 0 400.05n 1 400.45n 1 400.55n 0
+ 449.95n 0 450.05n 1 450.45n 1 450.55n 0
+ 499.95n 0 500.05n 1 500.45n 1 500.55n 0
+ 549.95n 0 550.05n 1 550.45n 1 550.55n 0
+ 599.95n 0 600.05n 1 600.45n 1 600.55n 0)

* SUPPLY STEP
* One 50 mV step with a 1 ns edge, centred lead ns before the fifth arrival.
.param polarity=0 lead=10
vsupply vsrc vmid {vdd}
vstep vmid 0 pwl(0 0 {600n - lead*1n - 0.5n} 0 {600n - lead*1n + 0.5n} {0.05*polarity})
.include benches/fixture.sp

.control
save v(xchan.xpix.guard) v(xchan.xpix.int) v(xchan.xpix.hold)

* QUIET REFERENCE
tran 0.1n 610n
let guard_error = v(xchan.xpix.guard) - v(xchan.xpix.int)
meas tran quiet4 find guard_error when v(xchan.xpix.hold)=0.8 fall=1 td=545n
meas tran quiet5 find guard_error when v(xchan.xpix.hold)=0.8 fall=1 td=595n
let guard_error_mv = 1000*quiet5
let quiet_drift_mv = 1000*abs(quiet5 - quiet4)
print guard_error_mv quiet_drift_mv

* ONE STEP UP, THEN ONE STEP DOWN
* Each run is compared with the quiet run at the same hold fall, so the follower's static
* error drops out and only what the step leaves on guard remains.
let guard_shift_mv = 0
foreach polarity 1 -1
  alterparam polarity = $polarity
  foreach lead 1 2 5 10 20 40
    alterparam lead = $lead
    reset
    tran 0.1n 610n
    let guard_error = v(xchan.xpix.guard) - v(xchan.xpix.int)
    meas tran stepped find guard_error when v(xchan.xpix.hold)=0.8 fall=1 td=595n
    let shift_mv = 1000*(stepped - tran1.quiet5)
    let size = abs(shift_mv)
    set size = "$&size"
    if $polarity > 0
      echo shift_up_{$lead}ns_mv = $&shift_mv
    else
      echo shift_down_{$lead}ns_mv = $&shift_mv
    end
    setplot tran1
    if $size > guard_shift_mv
      let guard_shift_mv = $size
    end
  end
end
print guard_shift_mv
.endc
.end
