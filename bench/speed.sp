rieka-duty speeds, fast then slow mode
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
save v(out) i(vsup)
set tstop = 1m
.include bench/started.inc
if started = 1
  resume
  rusage all
  wrdata speed_fast.txt v(out) i(vsup)
end
alterparam speedlevel=0
reset
* Steps of up to 0.4 us on the slow ramps move the pair by under 1e-4 C.
save v(out) i(vsup)
set tstop = 4m
set tstep = 0.4u
.include bench/started.inc
if started = 1
  resume
  rusage all
  wrdata speed_slow.txt v(out) i(vsup)
end
.endc
.end
