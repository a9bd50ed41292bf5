rieka-duty transfer, fast mode at -40, 27 and 125 C
.include circuit/rieka_duty.spice

* SUPPLY AND PINS
vsup vsrc 0 pwl(0 0 20u {vdd})
rsup vsrc vdd 1
vspeed fast 0 pwl(0 0 20u {vdd})
rspeed fast speed 1k
xdut vdd 0 speed out rieka_duty
cout out 0 1p

.control
* The npn13G2 and latch models fail to converge on long steps across start-up and comparator
* decisions; a truncation tolerance of 1 keeps the steps short there.
option trtol=1
set wr_singlescale
set wr_vecnames
save v(out) i(vsup)
option temp=-40
tran 0.1u 360u
wrdata transfer_m40.txt v(out) i(vsup)
option temp=27
tran 0.1u 360u
wrdata transfer_27.txt v(out) i(vsup)
option temp=125
tran 0.1u 360u
wrdata transfer_125.txt v(out) i(vsup)
.endc
.end
