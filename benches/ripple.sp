* 64 counts at 50 ns, quiet and with VDD ripple in six phases
.include spice/channel.sp
.include spice/pixel.sp
.include benches/spad.sp
.include benches/pwl/ripple.inc

* RIPPLE
* VDD steps by -25 mV (or +25 mV) at 400 ns and then toggles 50 mV at the 50 ns pulse rate,
* with 1 ns edges centred 10 ns or 2 ns before each arrival or 2 ns after it (mid-pulse).
.param ripple=0 polarity=1 edge=-2n
vsupply vsrc vmid {vdd}
vstart vmid vsq pulse(0 {-0.025*ripple*polarity} 400n 1n 1n 1 2)
vsquare vsq 0 pulse(0 {0.05*ripple*polarity} {500n+edge-0.5n} 1n 1n 24n 50n)
.include benches/fixture.sp

.control
save v(trig) v(xchan.xpix.int) v(col)
* Time is written with 13 digits, since six repeat a time point in a long run.
set numdgt=12
set wr_singlescale
set wr_vecnames
tran 0.5n 3.8u
wrdata quiet.txt v(trig) v(xchan.xpix.int) v(col)

alterparam ripple = 1
alterparam polarity = 1
alterparam edge = -2n
reset
tran 0.5n 3.8u
wrdata rise_before.txt v(trig) v(xchan.xpix.int) v(col)

alterparam polarity = -1
reset
tran 0.5n 3.8u
wrdata fall_before.txt v(trig) v(xchan.xpix.int) v(col)

alterparam polarity = 1
alterparam edge = 2n
reset
tran 0.5n 3.8u
wrdata rise_mid.txt v(trig) v(xchan.xpix.int) v(col)

alterparam polarity = -1
reset
tran 0.5n 3.8u
wrdata fall_mid.txt v(trig) v(xchan.xpix.int) v(col)

alterparam polarity = 1
alterparam edge = -10n
reset
tran 0.5n 3.8u
wrdata rise_early.txt v(trig) v(xchan.xpix.int) v(col)

alterparam polarity = -1
reset
tran 0.5n 3.8u
wrdata fall_early.txt v(trig) v(xchan.xpix.int) v(col)
.endc
.end
