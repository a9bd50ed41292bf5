rieka-duty 100 mV supply step and step back, fast mode
.include circuit/rieka_duty.spice
* The npn13G2 and latch models fail to converge on long steps across start-up and comparator
* decisions; a truncation tolerance of 1 keeps the steps short there. A deck option, so that
* it holds after each reset of the control section.
.option trtol=1
.include bench/pins.inc
.include bench/start.inc

.control
* one thread per run: the kit's OSDI devices otherwise load on two threads for little gain
set num_threads=1
set wr_singlescale
set wr_vecnames
set measured = ( v(out) v(vdd) v(vsrc) v(xdut.pg) v(xdut.pb) v(xdut.xconv.rbe) v(xdut.xconv.vbe) )
save $measured v(xdut.int) v(half) v(rise9) v(rise12)

* SETTLED PAIRS AT THE CORNER SUPPLY
* Each step moves first towards the middle of the 3.0 to 3.6 V range.
set tstop = 2m
set last = rise4
.include bench/started.inc
if started = 0
  quit
end
resume
let supply = v(vsrc)[length(v(vsrc)) - 1]
let stepped = supply - 0.1
if supply < 3.25
  let stepped = supply + 0.1
end

* FIRST STEP
* Each edge ends 0.5 us before the rising edge of OUT, the pair from which then carries the
* loops' whole recovery. The rising edge comes where INT, falling in the low phase, meets the
* lower threshold, which divides VDD and so moves with the step: the last period predicts the
* edge, and the threshold's move over INT's slope shifts it. A step away from INT can delay the
* edge by more than the 1.5 us of edge and lead (a step down at 3.1 V and -40 C), and then starts
* 0.1 us before the predicted edge, which comes later than 0.5 us after it ends. The PWL is
* written again from t = 0, where the supply stands at its level.
meas tran before when v(out)=v(half) rise=3
meas tran fell when v(out)=v(half) fall=last
meas tran last when v(out)=v(half) rise=4
let early = fell + 0.25 * (last - fell)
let late = fell + 0.75 * (last - fell)
meas tran int_early find v(xdut.int) at=$&early
meas tran int_late find v(xdut.int) at=$&late
meas tran threshold find v(xdut.int) at=$&last
let shift = threshold / supply * (stepped - supply) * (late - early) / (int_early - int_late)
let predicted = 2 * last - before
let first_end = predicted - shift - 0.5e-6
if first_end > predicted + 0.9e-6
  let first_end = predicted + 0.9e-6
end
let first_start = first_end - 1e-6
alter @vsup[pwl] = [ 0 $&supply $&first_start $&supply $&first_end $&stepped ]
echo "first step from $&supply V to $&stepped V, ends at $&first_end s"
delete all
stop when v(rise9) > 0.5
resume

* STEP BACK
meas tran before when v(out)=v(half) rise=8
meas tran fell when v(out)=v(half) fall=last
meas tran last when v(out)=v(half) rise=9
let early = fell + 0.25 * (last - fell)
let late = fell + 0.75 * (last - fell)
meas tran int_early find v(xdut.int) at=$&early
meas tran int_late find v(xdut.int) at=$&late
meas tran threshold find v(xdut.int) at=$&last
let shift = threshold / stepped * (supply - stepped) * (late - early) / (int_early - int_late)
let predicted = 2 * last - before
let back_end = predicted - shift - 0.5e-6
if back_end > predicted + 0.9e-6
  let back_end = predicted + 0.9e-6
end
let back_start = back_end - 1e-6
alter @vsup[pwl] = [ 0 $&supply $&first_start $&supply $&first_end $&stepped $&back_start $&stepped $&back_end $&supply ]
echo "step back ends at $&back_end s"
delete all
stop when v(rise12) > 0.5
resume
rusage all
wrdata supply_step.txt $measured
.endc
.end
