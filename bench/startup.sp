rieka-duty start-up from a 100 us supply ramp, both speeds
.include circuit/rieka_duty.spice

* SUPPLY AND PINS
.param speedlevel={vdd}
vsup vsrc 0 pwl(0 0 100u {vdd})
rsup vsrc vdd 1
vspeed mode 0 pwl(0 0 100u {speedlevel})
rspeed mode speed 1k
xdut vdd 0 speed out rieka_duty
cout out 0 1p

.control
set wr_singlescale
set wr_vecnames
save v(out) v(vdd)
tran 0.2u 1.2m
wrdata startup_fast.txt v(out) v(vdd)
alterparam speedlevel=0
reset
tran 0.2u 1.2m
wrdata startup_slow.txt v(out) v(vdd)
.endc
.end
