dump follower: loop gain with DUMP alone and in the steering gap, and offset in the mirrors cell
.param level=1.25
.param phase_high=1 gap=0 slow=0

* SUPPLY
vdd vdd 0 {vdd}

* FOLLOWER WITH ITS LOOP BROKEN
* The probe opens INN from OUT at ac only. INP is held still, which ignores the path from DUMP
* back to INT through the gap switches and so understates the margin in the gap.
xfollow vdd 0 inp inn dump ibc dump_follower
vinp inp 0 {level}
lprobe dump inn 1e12
cprobe inn inject 1
vinject inject 0 dc 0 ac 1

* STEERING LOAD ON DUMP
* A copy of the cell's steering network, with I1 into N1 and I2 out of N2.
.param on_n1_dump={vdd*(1-phase_high+gap-gap*(1-phase_high))}
.param on_n1_int={vdd*(phase_high+gap-gap*phase_high)}
.param on_n2_dump={vdd*(phase_high+gap-gap*phase_high)}
.param on_n2_int={vdd*(1-phase_high+gap-gap*(1-phase_high))}
vg1 g1 0 {on_n1_dump}
vg1b g1b 0 {vdd-on_n1_dump}
vg2 g2 0 {on_n1_int}
vg2b g2b 0 {vdd-on_n1_int}
vg3 g3 0 {on_n2_dump}
vg3b g3b 0 {vdd-on_n2_dump}
vg4 g4 0 {on_n2_int}
vg4b g4b 0 {vdd-on_n2_int}
xs1n n1 g1 dump_side 0 sg13_hv_nmos w=0.5u l=0.45u
xs1p n1 g1b dump_side vdd sg13_hv_pmos w=0.5u l=0.45u
xs2n n1 g2 int_side 0 sg13_hv_nmos w=0.5u l=0.45u
xs2p n1 g2b int_side vdd sg13_hv_pmos w=0.5u l=0.45u
xs3n n2 g3 dump_side 0 sg13_hv_nmos w=0.5u l=0.45u
xs3p n2 g3b dump_side vdd sg13_hv_pmos w=0.5u l=0.45u
xs4n n2 g4 int_side 0 sg13_hv_nmos w=0.5u l=0.45u
xs4p n2 g4b int_side vdd sg13_hv_pmos w=0.5u l=0.45u
xrd dump_side dump 0 rppd w=1u l=190u m=1 b=0
xri int_side cint 0 rppd w=1u l=190u m=1 b=0
xcn1 n1 0 cap_cmim w=4.5u l=4.5u
xcn2 n2 0 cap_cmim w=4.5u l=4.5u
i1 vdd n1 338n
i2 n2 0 256n

* INT SIDE OF THE GAP
* Held by a source outside the gap; in the gap only the switches reach it.
xint vdd 0 cint speed integrator
vspeed speed 0 {vdd*(1-slow)}
vhold hold 0 {level}
rhold hold cint {1+1e15*gap}

* BIAS
* IBC, free here, feeds the follower whose loop is broken. IBD feeds the mirrors cell.
xbias vdd 0 pc nc iba ibb ibc ibd pg bias
xloada iba iba vdd vdd sg13_hv_pmos w=4u l=8u m=1
xloadb ibb ibb vdd vdd sg13_hv_pmos w=4u l=8u m=1
xunit pg pg vdd vdd sg13_hv_pmos w=20u l=30u m=1
iunit pg 0 1u

* OFFSET IN THE MIRRORS CELL
xmirror vdd 0 pb rbe copy pc nc phase phaseb ibd int mirrors
xintm vdd 0 int speedm integrator
vspeedm speedm 0 0
vint int 0 {level}
vph ph_src 0 {vdd*phase_high}
rph ph_src phase 1k
vphb phb_src 0 {vdd*(1-phase_high)}
rphb phb_src phaseb 1k
ibe pbd 0 3.7u
xpbd pbd pbd vdd vdd sg13_hv_pmos w=10u l=60u m=8
rpb pbd pb 10k
xrbe rbe 0 0 rppd w=3u l=2000u m=1 b=0
iref pgd 0 1u
xpgd pgd pgd vdd vdd sg13_hv_pmos w=10u l=60u m=1
xcp1 cs1 pgd vdd vdd sg13_hv_pmos w=10u l=60u m=1
xcp2 cs2 pgd vdd vdd sg13_hv_pmos w=10u l=60u m=1
xcc1 copy pc cs1 vdd sg13_hv_pmos w=10u l=1u m=1
xcc2 copy pc cs2 vdd sg13_hv_pmos w=10u l=1u m=1

.control
* one thread per run: the kit's OSDI devices otherwise load on two threads for little gain
set num_threads=1
let margin = 360
let offset = 0
foreach level 1.25 2.05
  foreach case 1 2 3 4
    alterparam level=$level
    if $case = 1
      alterparam phase_high=1
      alterparam gap=0
      alterparam slow=0
    end
    if $case = 2
      alterparam phase_high=0
      alterparam gap=0
      alterparam slow=0
    end
    if $case = 3
      alterparam phase_high=1
      alterparam gap=1
      alterparam slow=0
    end
    if $case = 4
      alterparam phase_high=1
      alterparam gap=1
      alterparam slow=1
    end
    reset
    op
    let dump_offset = (v(xmirror.dump) - v(int))*1e3
    echo "INT $level case $case: offset $&dump_offset mV"
    if abs(dump_offset) > abs(offset)
      let offset = dump_offset
    end
    ac dec 40 100 1g
    let loop = -v(dump)/v(inn)
    let loop_db = db(loop)
    let loop_deg = cph(loop)*180/pi
    meas ac crossing when loop_db=0 fall=1
    meas ac phase_deg find loop_deg at=crossing
    let case_margin = 180 + phase_deg
    echo "INT $level case $case: crossing $&crossing Hz margin $&case_margin deg"
    if case_margin < margin
      let margin = case_margin
    end
  end
end
let follower_margin_deg = margin
let follower_offset_mv = abs(offset)
echo "follower_margin_deg = $&follower_margin_deg"
echo "follower_offset_mv = $&follower_offset_mv"
.endc
.end
