rieka-duty start-up from a 100 us supply ramp, both speeds
.include circuit/rieka_duty.spice
* The npn13G2 and latch models fail to converge on long steps across start-up and comparator
* decisions; a truncation tolerance of 1 keeps the steps short there. A deck option, so that
* it holds after each reset of the control section.
.option trtol=1

.include bench/pins.inc
.param ramp=100u

.control
* one thread per run: the kit's OSDI devices otherwise load on two threads for little gain
set num_threads=1
set wr_singlescale
set wr_vecnames
* OUT and the supply for the first pair; the two self-biased loops at the end of each run: the
* bias reference's resistor top and both sides of the PTAT core (review, start-up)
set measured = ( v(out) v(vdd) v(xdut.xconv.xbias.rs) )
set measured = ( $measured v(xdut.xconv.sa) v(xdut.xconv.ta) v(xdut.xconv.sb) v(xdut.xconv.tb) )
save $measured v(rise5)

* Each run holds five rising edges of OUT: the first pair and a settled pair two edges later
stop when v(rise5) > 0.5
tran 0.1u 1m
rusage all
wrdata startup_fast.txt $measured
alterparam speedlevel=0
reset
stop when v(rise5) > 0.5
tran 0.1u 4m
rusage all
wrdata startup_slow.txt $measured
.endc
.end
