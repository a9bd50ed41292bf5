rieka-duty change from fast to slow mode in a low phase
.include circuit/rieka_duty.spice
* The npn13G2 and latch models fail to converge on long steps across start-up and comparator
* decisions; a truncation tolerance of 1 keeps the steps short there. A deck option, so that
* it holds after each reset of the control section.
.option trtol=1

* SUPPLY AND PINS
.param switchtime=1
vsup vsrc 0 pwl(0 0 20u {vdd})
rsup vsrc vdd 1
vspeed mode 0 pwl(0 0 20u {vdd} {switchtime} {vdd} {switchtime + 5n} 0)
rspeed mode speed 1k
xdut vdd 0 speed out rieka_duty
cout out 0 1p
* half the supply, the threshold of the edge measure (a .control measure reads no parameter)
ehalf half 0 vdd 0 0.5

.control
set wr_singlescale
set wr_vecnames
save v(out) v(speed) v(half)
* Fast mode until the oscillator has settled; SPEED then falls 10 us after the last falling edge
* of OUT, in the low phase with INT near 1.6 V (low phase about 18 us at 27 C)
tran 0.1u 200u
meas tran lastfall when v(out)=v(half) fall=last
let change = lastfall + 10e-6
alterparam switchtime = $&change
reset
* six rising edges of OUT after the change, in slow mode (about 0.26 ms a period)
tran 0.1u 2.0m
wrdata speedchange.txt v(out) v(speed)
.endc
.end
