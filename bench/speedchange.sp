rieka-duty change from fast to slow mode in a low phase
.include circuit/rieka_duty.spice

* SUPPLY AND PINS
.param switchtime=1
vsup vsrc 0 pwl(0 0 20u {vdd})
rsup vsrc vdd 1
vspeed mode 0 pwl(0 0 20u {vdd} {switchtime} {vdd} {switchtime + 5n} 0)
rspeed mode speed 1k
xdut vdd 0 speed out rieka_duty
cout out 0 1p

.control
* The npn13G2 and latch models fail to converge on long steps across start-up and comparator
* decisions; a truncation tolerance of 1 keeps the steps short there.
option trtol=1
set wr_singlescale
set wr_vecnames
save v(out) v(speed)
tran 0.1u 120u
meas tran lastfall when v(out)={vdd/2} fall=last
let change = lastfall + 1e-6
alterparam switchtime = $&change
reset
tran 0.1u 1.75m
wrdata speedchange.txt v(out) v(speed)
.endc
.end
