rieka-duty one mismatch sample, fast mode at 27 C
.include circuit/rieka_duty.spice
* The npn13G2 and latch models fail to converge on long steps across start-up and comparator
* decisions; a truncation tolerance of 1 keeps the steps short there. A deck option, so that
* it holds after each reset of the control section.
.option trtol=1

* SUPPLY AND PINS
vsup vsrc 0 pwl(0 0 20u {vdd})
rsup vsrc vdd 1
vspeed fast 0 pwl(0 0 20u {vdd})
rspeed fast speed 1k
xdut vdd 0 speed out rieka_duty
cout out 0 1p

.control
set wr_singlescale
set wr_vecnames
save v(out) i(vsup)
tran 0.1u 360u
wrdata mismatch.txt v(out) i(vsup)
.endc
.end
