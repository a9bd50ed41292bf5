rieka-duty supply change, fast mode at 3.0 and 3.6 V
.include circuit/rieka_duty.spice
* The npn13G2 and latch models fail to converge on long steps across start-up and comparator
* decisions; a truncation tolerance of 1 keeps the steps short there. A deck option, so that
* it holds after each reset of the control section.
.option trtol=1

* SUPPLY AND PINS
.param supply={vdd*0 + 3.0}
vsup vsrc 0 pwl(0 0 20u {supply})
rsup vsrc vdd 1
vspeed fast 0 pwl(0 0 20u {supply})
rspeed fast speed 1k
xdut vdd 0 speed out rieka_duty
cout out 0 1p

.control
set wr_singlescale
set wr_vecnames
save v(out) i(vsup)
* 420 us: at ss and -40 C with 3.6 V the first settled edge comes at about 217 us and a period
* takes 55 us (the thresholds scale with the supply), and OUT's first two periods must fit
tran 0.1u 420u
wrdata supply_3v0.txt v(out) i(vsup)
alterparam supply=3.6
reset
tran 0.1u 420u
wrdata supply_3v6.txt v(out) i(vsup)
.endc
.end
