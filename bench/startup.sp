rieka-duty start-up from a 100 us supply ramp, both speeds
.include circuit/rieka_duty.spice
* The npn13G2 and latch models fail to converge on long steps across start-up and comparator
* decisions; a truncation tolerance of 1 keeps the steps short there. A deck option, so that
* it holds after each reset of the control section.
.option trtol=1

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
* OUT and the supply for the first pair; the two self-biased loops at the end of each run: the
* bias reference's resistor top and both sides of the PTAT core (review, start-up)
set measured = ( v(out) v(vdd) v(xdut.xconv.xbias.rs) )
set measured = ( $measured v(xdut.xconv.sa) v(xdut.xconv.ta) v(xdut.xconv.sb) v(xdut.xconv.tb) )
save $measured

* Each run must hold five rising edges of OUT after the supply reaches 3.0 V: the first pair
* and a settled pair two edges later, at the slowest corner.
tran 0.1u 0.5m
rusage totcputime
wrdata startup_fast.txt $measured
alterparam speedlevel=0
reset
tran 0.1u 2.3m
rusage totcputime
wrdata startup_slow.txt $measured
.endc
.end
