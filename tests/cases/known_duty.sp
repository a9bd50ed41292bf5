known duty 0.35 at 25 kHz into the wrdata format the benches use
vsup vdd 0 3.3
rload vdd 0 100k
vout out 0 pulse(0 3.3 5u 2n 2n 13.998u 40u)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) i(vsup)
tran 10n 200u
wrdata typical.txt v(out) i(vsup)
.endc
.end
