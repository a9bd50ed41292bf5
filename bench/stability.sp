Loop gain of the PTAT and I_BE converter loops, both chopper states
.include circuit/rieka_duty.spice

* CORE UNDER TEST
* The converters of the macro, with each gate line opened between its amplifier and its load
vdd vdd 0 pwl(0 0 20u {vdd})
xconv vdd 0 pgdrive pg pbdrive pb steer steerb chop chopb phase phaseb int ibc cma cmb converters

* NEIGHBOURS
xcomparator ibc ibc vdd vdd sg13_hv_pmos w=4u l=8u ng=1 m=1
eint intmid 0 vdd 0 0.5
rint intmid int 10k
vsteer steersrc 0 {vdd}
rsteer steersrc steer 10k
vsteerb steerbsrc 0 0
rsteerb steerbsrc steerb 10k
vchop chopsrc 0 {vdd}
rchop chopsrc chop 10k
vchopb chopbsrc 0 0
rchopb chopbsrc chopb 10k
ephase phasesrc 0 vdd 0 1
rphase phasesrc phase 10k
rphaseb phaseb 0 10k

* PROBES AT THE GATE LINES
vpg pgdrive pg dc 0 ac 0
ipg 0 pg dc 0 ac 0
vpb pbdrive pb dc 0 ac 0
ipb 0 pb dc 0 ac 0

* DC HOLD
* The closed loops have no operating point that ngspice finds from scratch, so the Miller node and
* the gate line of each loop are held through 1 MH inductors, open from 1 kHz up, at the levels of
* their own DC solution. The inductors carry under 1 nA during the start-up. Each hold has a
* conductance in series, 1 kS with RELEASE at 0 V and falling by e per volt, the gate lines' 14 V
* later than the Miller nodes'.
lholdpm cma linkpm 1e6
bholdpm linkpm holdpm i = v(linkpm, holdpm) * 1e3 * exp(-v(release))
vholdpm holdpm 0 0
lholdpg pg linkpg 1e6
bholdpg linkpg holdpg i = v(linkpg, holdpg) * 1e3 * exp(-max(v(release) - 14, 0))
vholdpg holdpg 0 0
lholdbm cmb linkbm 1e6
bholdbm linkbm holdbm i = v(linkbm, holdbm) * 1e3 * exp(-v(release))
vholdbm holdbm 0 0
lholdbg pb linkbg 1e6
bholdbg linkbg holdbg i = v(linkbg, holdbg) * 1e3 * exp(-max(v(release) - 14, 0))
vholdbg holdbg 0 0
vrelease release 0 0

.control
* one thread per run: the kit's OSDI devices otherwise load on two threads for little gain
set num_threads=1
option gshunt=1e-12

* START-UP
* A truncation tolerance of 1 keeps the npn13G2 out of a stall near zero current at -40 C. The
* I_BE loop slews for up to 145 us (ff devices with wcs passives at 125 C), so the start-up runs
* 200 us. Its last 50 us, several periods of a loop that oscillates, give the levels to start
* from, and the averages of PB over the two halves must agree within 2 mV.
option trtol=1
tran 100n 200u 0 100n
rusage all
meas tran average_cma avg v(cma) from=150u to=200u
meas tran average_pg avg v(pg) from=150u to=200u
meas tran average_cmb avg v(cmb) from=150u to=200u
meas tran average_pb avg v(pb) from=150u to=200u
meas tran early_pb avg v(pb) from=150u to=175u
meas tran late_pb avg v(pb) from=175u to=200u
set startup = $curplot
setplot const
let last = length({$startup}.time) - 1
let finished = {$startup}.time[last]
if finished < 199.9e-6
  echo "error: the start-up transient stopped at $&finished s"
end
let drift = abs({$startup}.late_pb - {$startup}.early_pb)
if drift > 2e-3
  echo "error: the I_BE loop has not settled, gate line drift $&drift V"
end
let supply = {$startup}.v(vdd)[last]
let hold_pm = {$startup}.average_cma
let hold_pg = {$startup}.average_pg
let hold_bm = {$startup}.average_cmb
let hold_bg = {$startup}.average_pb

* RELEASE
* A loop that oscillates through the start-up averages to a point that is no operating point. With
* the PTAT Miller capacitor left out, CMA averages 0.14 V against 0.67 V at rest, the output stage
* is cut off there and the loop gain stays near -100 dB. The holds therefore start from the averages
* and are released to under 1 pS, the Miller nodes first and the gate lines after them, which keeps
* the path away from the core's low-current solution (PG near 2.4 V at tt). Since no capacitor takes
* part at DC, the levels at the end are the loops' DC solution whether or not a loop is stable, and
* a settled loop moves by tens of microvolts.
* The circuit is reset first, because an operating point taken straight after the start-up lands
* on another solution with about 5 uA in the PG hold, and reset drops the control section's options.
reset
option gshunt=1e-12
alter @vdd[pwl] = [ 0 $&supply 1 $&supply ]
alter vholdpm dc = $&hold_pm
alter vholdpg dc = $&hold_pg
alter vholdbm dc = $&hold_bm
alter vholdbg dc = $&hold_bg
dc vrelease 12 50 0.5
set release = $curplot
setplot const
let last = length({$release}.v(pg)) - 1
let hold_pm = {$release}.v(cma)[last]
let hold_pg = {$release}.v(pg)[last]
let hold_bm = {$release}.v(cmb)[last]
let hold_bg = {$release}.v(pb)[last]
echo "held at CMA $&hold_pm V, PG $&hold_pg V, CMB $&hold_bm V, PB $&hold_bg V"
alter vholdpm dc = $&hold_pm
alter vholdpg dc = $&hold_pg
alter vholdbm dc = $&hold_bm
alter vholdbg dc = $&hold_bg
alter vrelease dc = 0

* LOOP GAIN IN EACH CHOPPER STATE
let state = 1
let ptat_worst = 1000
let vbe_worst = 1000
let ptat_slowest = 1e12
let vbe_fastest = 0
while state >= 0
  if state = 0
    alter vsteer dc = 0
    alter vchop dc = 0
    alter vsteerb dc = $&supply
    alter vchopb dc = $&supply
  end

  alter vpg acmag = 1
  ac dec 10 1k 100meg
  set voltage_pg = $curplot
  alter vpg acmag = 0
  alter ipg acmag = 1
  ac dec 10 1k 100meg
  set current_pg = $curplot
  alter ipg acmag = 0
  alter vpb acmag = 1
  ac dec 10 1k 100meg
  set voltage_pb = $curplot
  alter vpb acmag = 0
  alter ipb acmag = 1
  ac dec 10 1k 100meg
  set current_pb = $curplot
  alter ipb acmag = 0

* Middlebrook double injection, T = (Tv Ti - 1)/(Tv + Ti + 2)
  let tv = -{$voltage_pg}.v(pgdrive) / {$voltage_pg}.v(pg)
  let ti = -{$current_pg}.i(vpg) / ({$current_pg}.i(vpg) + 1)
  let gain_pg = db((tv * ti - 1) / (tv + ti + 2))
  let phase_pg = 180 / pi * cph((tv * ti - 1) / (tv + ti + 2))
  let tv = -{$voltage_pb}.v(pbdrive) / {$voltage_pb}.v(pb)
  let ti = -{$current_pb}.i(vpb) / ({$current_pb}.i(vpb) + 1)
  let gain_pb = db((tv * ti - 1) / (tv + ti + 2))
  let phase_pb = 180 / pi * cph((tv * ti - 1) / (tv + ti + 2))
  let cross_pg = -1
  let cross_pb = -1
  let lag_pg = 0
  let lag_pb = 0
  meas ac cross_pg when gain_pg = 0 fall = 1
  meas ac cross_pb when gain_pb = 0 fall = 1
  if cross_pg > 0
    meas ac lag_pg find phase_pg at = $&cross_pg
  end
  if cross_pb > 0
    meas ac lag_pb find phase_pb at = $&cross_pb
  end
  set result = $curplot

  setplot const
  let cross_pg = {$result}.cross_pg
  let cross_pb = {$result}.cross_pb
  let margin_pg = 180 + {$result}.lag_pg
  let margin_pb = 180 + {$result}.lag_pb
  if (cross_pg < 0) | (cross_pb < 0) | (finished < 199.9e-6)
    echo "error: a loop gain does not cross 0 dB in chopper state $&state"
    let ptat_worst = 2000
  else
    echo "state $&state: PTAT crosses at $&cross_pg Hz with $&margin_pg deg, I_BE at $&cross_pb Hz with $&margin_pb deg"
    if margin_pg < ptat_worst
      let ptat_worst = margin_pg
    end
    if margin_pb < vbe_worst
      let vbe_worst = margin_pb
    end
    if cross_pg < ptat_slowest
      let ptat_slowest = cross_pg
    end
    if cross_pb > vbe_fastest
      let vbe_fastest = cross_pb
    end
  end
  let state = state - 1
end

* The slower PTAT crossing and the faster I_BE crossing are printed, the sides that their targets bound.
if (ptat_worst < 1000) & (vbe_worst < 1000)
  let ptat_slowest = ptat_slowest / 1e3
  let vbe_fastest = vbe_fastest / 1e3
  echo "ptat_margin_deg = $&ptat_worst"
  echo "vbe_margin_deg = $&vbe_worst"
  echo "ptat_cross_khz = $&ptat_slowest"
  echo "vbe_cross_khz = $&vbe_fastest"
end
.endc
.end
