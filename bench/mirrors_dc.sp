mirrors dc: I1 and I2 into INT held by a source
.param phase_high=1

* SUPPLY
vdd vdd 0 {vdd}

* BLOCKS UNDER TEST
xmirror vdd 0 pb rbe copy pc nc phase phaseb ibd int mirrors
xint vdd 0 int speed integrator
vspeed speed_src 0 {vdd}
rspeed speed_src speed 1k

* INT HELD AT THE SWEPT VOLTAGE
vint int 0 1.5

* PHASE LEVELS
vph ph_src 0 {vdd*phase_high}
rph ph_src phase 1k
vphb phb_src 0 {vdd*(1-phase_high)}
rphb phb_src phaseb 1k

* I_BE LOOP STAND-IN
* A diode of eight units carrying 3.7 uA sets PB, and R_BE loads RBE as in the front end.
ibe pbd 0 3.7u
xpbd1 pbd pbd vdd vdd sg13_hv_pmos w=10u l=60u m=8
rpb pbd pb 10k
xrbe rbe 0 0 rppd w=3u l=2000u m=1 b=0

* PTAT COPY STAND-IN
* Two cascoded units mirror a 1 uA reference, as the front end copy units do.
iref pgd 0 1u
xpgd pgd pgd vdd vdd sg13_hv_pmos w=10u l=60u m=1
xcp1 cs1 pgd vdd vdd sg13_hv_pmos w=10u l=60u m=1
xcp2 cs2 pgd vdd vdd sg13_hv_pmos w=10u l=60u m=1
xcc1 copy pc cs1 vdd sg13_hv_pmos w=10u l=1u m=1
xcc2 copy pc cs2 vdd sg13_hv_pmos w=10u l=1u m=1

* BIAS
* The tails that other blocks take are loaded by their diodes, and PG by one front end unit.
xbias vdd 0 pc nc iba ibb ibc ibd pg bias
xloada iba iba vdd vdd sg13_hv_pmos w=4u l=8u m=1
xloadb ibb ibb vdd vdd sg13_hv_pmos w=4u l=8u m=1
xloadc ibc ibc vdd vdd sg13_hv_pmos w=4u l=8u m=1
xunit pg pg vdd vdd sg13_hv_pmos w=20u l=30u m=1
iunit pg 0 1u

.control
* one thread per run: the kit's OSDI devices otherwise load on two threads for little gain
set num_threads=1
set wr_singlescale
dc vint 0.9 2.1 0.01
let i1 = i(vint)
let i1_na = i1[60]*1e9
let i1_flat_pct = vecmax(abs(i1 - i1[60]))/abs(i1[60])*100
echo "i1_na = $&i1_na"
echo "i1_flat_pct = $&i1_flat_pct"
alterparam phase_high=0
reset
dc vint 0.9 2.1 0.01
let i2 = -i(vint)
let i2_na = i2[60]*1e9
let i2_flat_pct = vecmax(abs(i2 - i2[60]))/abs(i2[60])*100
echo "i2_na = $&i2_na"
echo "i2_flat_pct = $&i2_flat_pct"
.endc
.end
