rieka-duty speeds, fast then slow mode
.include circuit/rieka_duty.spice
* The npn13G2 and latch models fail to converge on long steps across start-up and comparator
* decisions; a truncation tolerance of 1 keeps the steps short there. A deck option, so that
* it holds after each reset of the control section.
.option trtol=1

* SUPPLY AND PINS
.param speedlevel={vdd}
vsup vsrc 0 pwl(0 0 20u {vdd})
rsup vsrc vdd 1
vspeed mode 0 pwl(0 0 20u {speedlevel})
rspeed mode speed 1k
xdut vdd 0 speed out rieka_duty
cout out 0 1p

.control
set wr_singlescale
set wr_vecnames
save v(out) i(vsup)
tran 0.1u 360u
wrdata speed_fast.txt v(out) i(vsup)
alterparam speedlevel=0
reset
tran 0.1u 1.3m
wrdata speed_slow.txt v(out) i(vsup)
.endc
.end
