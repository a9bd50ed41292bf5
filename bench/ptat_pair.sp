PTAT converter in both chopper states, unit current and pair-averaged input error
.param tswap=60u

* CONVERTER UNDER TEST
vdd vdd 0 pwl(0 0 20u {vdd})
xbias  vdd 0 pc nc iba ibb ibc ibd pg bias
xfront vdd 0 pg pc eight one copy sa ta sb tb rbe frontend
xchop  vdd 0 steer steerb chop chopb eight one sa ta sb tb ina inb vbe chopper
xptat  vdd 0 ina inb pg chop chopb iba cma amplifier
xcma cma pg cap_cmim w=39u l=39u m=1

* NEIGHBOURS
* PTAT sink of the mirrors cell, the I_BE amplifier and follower bias diodes, R_BE idle
vcopy copy copysink 0
xsink copysink copysink 0 0 sg13_hv_nmos w=10u l=20u ng=1 m=1
xibb ibb ibb vdd vdd sg13_hv_pmos w=4u l=8u ng=1 m=1
xibc ibc ibc vdd vdd sg13_hv_pmos w=4u l=8u ng=1 m=1
xibd ibd ibd vdd vdd sg13_hv_pmos w=2u l=8u ng=1 m=1

* CHOPPER STATE
* CHOP high first, then the swap: CHOP falls before STEER, STEERB rises before STEER falls, CHOPB rises last.
vsteer steersrc 0 pwl(0 0 20u {vdd} {tswap+10n} {vdd} {tswap+15n} 0)
rsteer steersrc steer 10k
vsteerb steerbsrc 0 pwl(0 0 {tswap+5n} 0 {tswap+10n} {vdd})
rsteerb steerbsrc steerb 10k
vchop chopsrc 0 pwl(0 0 20u {vdd} {tswap} {vdd} {tswap+5n} 0)
rchop chopsrc chop 10k
vchopb chopbsrc 0 pwl(0 0 {tswap+20n} 0 {tswap+25n} {vdd})
rchopb chopbsrc chopb 10k

.control
* one thread per run: the kit's OSDI devices otherwise load on two threads for little gain
set num_threads=1
* Tight tolerances: the figures are differences of a few microvolts between two settled states.
option trtol=1 reltol=1e-6 vntol=1e-9 abstol=1e-15
tran 100n 100u 0 100n
let finished = time[length(time) - 1]
if finished < 99.9e-6
  echo "error: the transient stopped at $&finished s"
end
meas tran copy_high avg i(vcopy) from = 52u to = 59u
meas tran copy_low avg i(vcopy) from = 92u to = 99u
let input_high = v(sa) - v(tb)
let input_low = v(sb) - v(ta)
meas tran error_high avg input_high from = 52u to = 59u
meas tran error_low avg input_low from = 92u to = 99u
let i_ptat_high_na = copy_high / 2 * 1e9
let i_ptat_low_na = copy_low / 2 * 1e9
let i_ptat_pair_na = (i_ptat_high_na + i_ptat_low_na) / 2
let pair_offset_uv = (error_high + error_low) / 2 * 1e6
set numdgt = 10
print i_ptat_high_na i_ptat_low_na i_ptat_pair_na pair_offset_uv
.endc
.end
