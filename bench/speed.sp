rieka-duty speeds, fast then slow mode
.include circuit/rieka_duty.spice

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
tran 0.1u 240u
wrdata speed_fast.txt v(out) i(vsup)
alterparam speedlevel=0
reset
tran 0.2u 1.9m
wrdata speed_slow.txt v(out) i(vsup)
.endc
.end
