rieka-duty change from fast to slow mode in a low phase
.include circuit/rieka_duty.spice
* The npn13G2 and latch models fail to converge on long steps across start-up and comparator
* decisions; a truncation tolerance of 1 keeps the steps short there. A deck option, so that
* it holds after each reset of the control section.
.option trtol=1
.include bench/pins.inc
.include bench/start.inc
.param speedafter=0

.control
* one thread per run: the kit's OSDI devices otherwise load on two threads for little gain
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(speed) v(half)
* Fast mode through two pairs; SPEED then falls 10 us after the falling edge of OUT ahead of its
* fourth rising edge, in the low phase with INT near 1.6 V (low phase about 18 us at 27 C)
set tstop = 1m
.include bench/started.inc
if started = 1
  resume
  meas tran lastfall when v(out)=v(half) fall=last
  let change = lastfall + 10e-6
  alterparam switchtime = $&change
  reset

* six rising edges of OUT after the change, in slow mode (about 0.26 ms a period)
  save v(out) v(speed) v(half)
  set tstop = 4m
  set tstep = 0.4u
  set last = rise9
  .include bench/started.inc
  if started = 1
    resume
    rusage all
    wrdata speedchange.txt v(out) v(speed)
  end
end
.endc
.end
