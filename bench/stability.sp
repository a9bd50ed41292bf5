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
* the gate line of each loop are held at the values that a start-up transient settles to. The 1 MH
* inductors are open from 1 kHz up and carry under 1 nA during the start-up.
lholdpm cma holdpm 1e6
vholdpm holdpm 0 0
lholdpg pg holdpg 1e6
vholdpg holdpg 0 0
lholdbm cmb holdbm 1e6
vholdbm holdbm 0 0
lholdbg pb holdbg 1e6
vholdbg holdbg 0 0

.control
* one thread per run: the kit's OSDI devices otherwise load on two threads for little gain
set num_threads=1
option gshunt=1e-12

* START-UP
* A truncation tolerance of 1 keeps the npn13G2 out of a stall near zero current at -40 C. The
* I_BE loop slews for up to 120 us (ff devices with wcs passives), so the start-up runs 200 us.
option trtol=1
tran 100n 200u 0 100n
set startup = $curplot
setplot const
let last = length({$startup}.time) - 1
let finished = {$startup}.time[last]
if finished < 199.9e-6
  echo "error: the start-up transient stopped at $&finished s"
end
let supply = {$startup}.v(vdd)[last]
let hold_pm = {$startup}.v(cma)[last]
let hold_pg = {$startup}.v(pg)[last]
let hold_bm = {$startup}.v(cmb)[last]
let hold_bg = {$startup}.v(pb)[last]
let drift = abs({$startup}.v(pb)[last] - {$startup}.v(pb)[last - 10])
if drift > 2e-3
  echo "error: the I_BE loop has not settled, gate line drift $&drift V"
end
alter @vdd[pwl] = [ 0 $&supply 1 $&supply ]
alter vholdpm dc = $&hold_pm
alter vholdpg dc = $&hold_pg
alter vholdbm dc = $&hold_bm
alter vholdbg dc = $&hold_bg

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
