* zero-swing and normal steps at five levels of int
.include spice/channel.sp
.include spice/pixel.sp
.include benches/spad.sp

* ARRIVALS
* Sixteen counts at 50 ns. int is sampled half a nanosecond before the first arrival and
* before the place of a seventeenth.
vtrig trig 0 pwl(0 0
+ 399.95n 0 400.05n 1 400.45n 1 400.55n 0
+ 449.95n 0 450.05n 1 450.45n 1 450.55n 0
+ 499.95n 0 500.05n 1 500.45n 1 500.55n 0
+ 549.95n 0 550.05n 1 550.45n 1 550.55n 0
+ 599.95n 0 600.05n 1 600.45n 1 600.55n 0
+ 649.95n 0 650.05n 1 650.45n 1 650.55n 0
+ 699.95n 0 700.05n 1 700.45n 1 700.55n 0
+ 749.95n 0 750.05n 1 750.45n 1 750.55n 0
+ 799.95n 0 800.05n 1 800.45n 1 800.55n 0
+ 849.95n 0 850.05n 1 850.45n 1 850.55n 0
+ 899.95n 0 900.05n 1 900.45n 1 900.55n 0
+ 949.95n 0 950.05n 1 950.45n 1 950.55n 0
+ 999.95n 0 1000.05n 1 1000.45n 1 1000.55n 0
+ 1049.95n 0 1050.05n 1 1050.45n 1 1050.55n 0
+ 1099.95n 0 1100.05n 1 1100.45n 1 1100.55n 0
+ 1149.95n 0 1150.05n 1 1150.45n 1 1150.55n 0)

* CHANNEL
* int starts at the level by an initial condition and no clear is given, as in the droop bench.
vsupply vsrc 0 {vdd}
.include benches/fixture.sp
.param level=150 clearon=0
.ic v(xchan.xpix.int)={level*1m}

* CAPACITANCE PROBES
* A lone unit MIM cell gives Cp, and Cint is 140 of them. A second counter cell with every
* switch off, its pkt driven at the level, gives Cp + Cpp from its AC current, and driven at sw
* with pkt held, the swing coupling that a count moves into int. The sources reach the inner pkt
* and sw nodes by their flattened names. The probes share only the quiet vdd and vnw with the
* channel and draw no current from them.
.param acpkt=1 acswing=0
vunit unit 0 dc 0 ac 1
xunit unit 0 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
vprobelevel probelevel 0 {level*1m}
vprobeon probeon 0 {vdd}
vprobel probel 0 0.2
vprobeh probeh 0 0.3
vprobepkt xprobe.pkt 0 dc {level*1m} ac {acpkt}
vprobesw xprobe.sw 0 dc 0.2 ac {acswing}
xprobe 0 0 0 probeon 0 0 probelevel probel probeh probelevel probelevel vnw vdd 0 counter_cell

* PACKET PROBE IN THE COARSE RANGE
* Driven at sw with pkt held, like the fine probe, it gives the coupling of all four cells.
vprobepktc xprobec.pkt 0 dc {level*1m} ac 0
vprobeswc xprobec.sw 0 dc 0.2 ac {acswing}
xprobec 0 0 0 probeon 0 probeon probelevel probel probeh probelevel probelevel vnw vdd 0 counter_cell

.control
save v(xchan.xpix.guard) v(xchan.xpix.int) v(xchan.xpix.hold)

* PACKET RATIO AND CPP AT MID-LEVEL
* The ratio is the coarse over the fine charge that the swing moves into the held pkt. Cpp is
* all of pkt's capacitance but that to sw, with pktc on its tie.
alterparam level = 350
alterparam acpkt = 0
alterparam acswing = 1
reset
ac lin 1 1meg 1meg
let cswing = imag(i(vprobepkt))/(2*pi*1e6)
let cswingc = imag(i(vprobepktc))/(2*pi*1e6)
let packet_ratio = cswingc/cswing
set cswing = "$&cswing"
set packet_ratio = "$&packet_ratio"
alterparam acpkt = 1
alterparam acswing = 0
reset
ac lin 1 1meg 1meg
let cpp_ff = (imag(-i(vprobepkt))/(2*pi*1e6) - $cswing)*1e15
let cswing_ff = $cswing*1e15
let packet_ratio = $packet_ratio
print packet_ratio cpp_ff cswing_ff

setplot const
let dvs = 0.1
let q_least_fc = 1e9
let q_most_fc = -1e9
let ci_least_ff = 1e9
let ci_most_ff = -1e9

foreach level 150 250 350 450 550
  alterparam level = $level
  reset

  * CAPACITANCES AT THIS LEVEL
  ac lin 1 1meg 1meg
  let cp = imag(-i(vunit))/(2*pi*1e6)
  let cpp = imag(-i(vprobepkt))/(2*pi*1e6) - cp
  let cint = 140*cp
  let ctot = cint + cp + cpp
  let cpp_ff = cpp*1e15
  echo cpp_at{$level}_ff = $&cpp_ff
  set cp = "$&cp"
  set cpp = "$&cpp"
  set ctot = "$&ctot"

  * SWING COUPLING AT THIS LEVEL
  * The drawn cell couples more than one unit cell from sw into pkt through its wiring, and all
  * of it reaches int with each count, so Ci is solved with this in place of Cp.
  alterparam acpkt = 0
  alterparam acswing = 1
  reset
  ac lin 1 1meg 1meg
  let cswing = imag(i(vprobepkt))/(2*pi*1e6)
  let cswing_ff = cswing*1e15
  echo cswing_at{$level}_ff = $&cswing_ff
  set cswing = "$&cswing"
  alterparam acpkt = 1
  alterparam acswing = 0
  reset

  * ZERO SWING
  alter vrefhsrc dc = 0.2
  tran 0.1n 1200n
  let guard_error = v(xchan.xpix.guard) - v(xchan.xpix.int)
  meas tran vos find guard_error when v(xchan.xpix.hold)=0.8 fall=1
  meas tran first find v(xchan.xpix.int) at=399.5n
  meas tran last find v(xchan.xpix.int) at=1199.5n
  let zero_step = (last - first)/16
  set vos = "$&vos"
  set zero_step = "$&zero_step"

  * NORMAL SWING
  alter vrefhsrc dc = 0.3
  tran 0.1n 1200n
  meas tran first find v(xchan.xpix.int) at=399.5n
  meas tran last find v(xchan.xpix.int) at=1199.5n
  let step = (last - first)/16

  * Ci from the difference of the two steps, then q from the zero-swing step
  let ci = $cswing*dvs/(step - $zero_step) - $ctot
  let q = ($cp + $cpp)*$vos - $zero_step*($ctot + ci)
  let q_fc = q*1e15
  let ci_ff = ci*1e15
  echo q_at{$level}_fc = $&q_fc
  echo ci_at{$level}_ff = $&ci_ff
  let vos_mv = $vos*1e3
  let zero_step_uv = $zero_step*1e6
  let step_mv = step*1e3
  echo vos_at{$level}_mv = $&vos_mv
  echo zero_step_at{$level}_uv = $&zero_step_uv
  echo step_at{$level}_mv = $&step_mv
  set q_fc = "$&q_fc"
  set ci_ff = "$&ci_ff"

  setplot const
  if $q_fc < q_least_fc
    let q_least_fc = $q_fc
  end
  if $q_fc > q_most_fc
    let q_most_fc = $q_fc
  end
  if $ci_ff < ci_least_ff
    let ci_least_ff = $ci_ff
  end
  if $ci_ff > ci_most_ff
    let ci_most_ff = $ci_ff
  end
end

* OVER THE FIVE LEVELS
let cp_ff = $cp*1e15
let cint_ff = 140*$cp*1e15
let q_span_fc = q_most_fc - q_least_fc
let ci_span_ff = ci_most_ff - ci_least_ff
print cp_ff cint_ff q_least_fc q_most_fc q_span_fc ci_least_ff ci_most_ff ci_span_ff
.endc
.end
