rieka-duty linearity, fast mode at seven temperatures
.include circuit/rieka_duty.spice
* The npn13G2 and latch models fail to converge on long steps across start-up and comparator
* decisions; a truncation tolerance of 1 keeps the steps short there. A deck option, so that
* it holds after each reset of the control section.
.option trtol=1
.include bench/pins.inc

.control
* one thread per run: the kit's OSDI devices otherwise load on two threads for little gain
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) i(vsup) v(enough)
stop when v(enough) > 0.5
foreach celsius -40 -12.5 15 42.5 70 97.5 125
  option temp=$celsius
  tran 0.1u 1m
  rusage all
  wrdata linearity_{$celsius}.txt v(out) i(vsup)
end
.endc
.end
