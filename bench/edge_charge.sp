mirrors edge charge: charge into INT per steering edge at each threshold
.param level=0.38
.param gap=10n edge=2n
.param rise_at=10u fall_at=20u

* SUPPLY
vdd vdd 0 {vdd}
vcells cells 0 {vdd}

* BLOCKS UNDER TEST
xmirror cells 0 pb rbe copy pc nc phase phaseb ibd int mirrors
xint cells 0 int speed integrator
vspeed speed_src 0 {vdd}
rspeed speed_src speed 1k

* INT HELD AT A THRESHOLD
vint int 0 {level*vdd}

* OVERLAPPING PHASES
* Both are high for one gap at each change, as the phases cell drives them.
vph ph_src 0 pulse(0 {vdd} {rise_at} {edge} {edge} {fall_at-rise_at+gap} 1)
rph ph_src phase 1k
vphb phb_src 0 pulse({vdd} 0 {rise_at+gap} {edge} {edge} {fall_at-rise_at-gap} 1)
rphb phb_src phaseb 1k

* I_BE LOOP STAND-IN
ibe pbd 0 3.7u
xpbd pbd pbd vdd vdd sg13_hv_pmos w=10u l=60u m=8
rpb pbd pb 10k
xrbe rbe 0 0 rppd w=3u l=2000u m=1 b=0

* PTAT COPY STAND-IN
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
let worst = 0
let rise_low = 0
let fall_high = 0
foreach threshold 0.38 0.62
  alterparam level=$threshold
  reset
  tran 0.2n 26u 0 2n
  let half = v(vdd)[0]/2

* Equal resistors on both sides of the gates share each copy between INT and DUMP during
* the overlap, so the ideal step sits in its middle.

* PHASE rising: I1 replaces -I2 in the middle of the overlap
  meas tran make_rise when v(phase)=$&half rise=1
  meas tran break_rise when v(phaseb)=$&half fall=1
  let middle_rise = (make_rise + break_rise)/2
  meas tran before_rise avg i(vint) from=8u to=9.9u
  meas tran after_rise avg i(vint) from=16u to=19.9u
  meas tran total_rise integ i(vint) from=9.9u to=16u
  let charge_rise = total_rise - before_rise*(middle_rise - 9.9u) - after_rise*(16u - middle_rise)

* PHASE falling: -I2 replaces I1 in the middle of the overlap
  meas tran make_fall when v(phaseb)=$&half rise=1
  meas tran break_fall when v(phase)=$&half fall=1
  let middle_fall = (make_fall + break_fall)/2
  meas tran before_fall avg i(vint) from=16u to=19.9u
  meas tran after_fall avg i(vint) from=24u to=26u
  meas tran total_fall integ i(vint) from=19.9u to=24u
  let charge_fall = total_fall - before_fall*(middle_fall - 19.9u) - after_fall*(24u - middle_fall)

  meas tran supply avg i(vcells) from=8u to=26u
  let supply_ua = -supply*1e6
  echo "threshold $threshold: rise $&charge_rise fall $&charge_fall before $&before_rise after $&after_rise"
  if $threshold = 0.38
    let rise_low = charge_rise
  else
    let fall_high = charge_fall
  end
  if abs(charge_rise) > worst
    let worst = abs(charge_rise)
  end
  if abs(charge_fall) > worst
    let worst = abs(charge_fall)
  end
end
echo "supply_ua = $&supply_ua"
let edge_charge_fc = worst*1e15
echo "edge_charge_fc = $&edge_charge_fc"

* The period sees the rising edge at the lower threshold and the falling edge at the upper one,
* and only their sum moves the duty cycle.
let period_charge_fc = (rise_low + fall_high)*1e15
echo "period_charge_fc = $&period_charge_fc"
.endc
.end
