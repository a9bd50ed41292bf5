Loop gain of the PTAT and I_BE converter loops, both chopper states
.include circuit/rieka_duty.spice

* CORE UNDER TEST
* The converters of the macro, with each gate line opened between its amplifier and its load
vdd vdd 0 {vdd}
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
* their own DC solution. Each hold has a conductance in series, 1 kS with RELEASE at 0 V and falling
* by e per volt, the gate lines' 14 V later than the Miller nodes'. RELEASE stands at 50 V, where
* every hold is under 1 pS, until the release sweep.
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
vrelease release 0 50

* OPERATING POINT START
* Newton finds the I_BE loop by itself but not the PTAT loop, so the PTAT gate line and its
* amplifier's second-stage gate are held with .ic, which acts only in a transient's initial
* operating point. The same nets get nodesets for the operating points that follow a reset,
* without which the release sweep ends with the core switched off at ss_cold and -40 C.
.param start_pg = {vdd - 0.99}
.ic v(pg)={start_pg} v(xconv.xptat.y)={vdd - 0.75}
.nodeset v(pg)={start_pg} v(xconv.xptat.y)={vdd - 0.75}
bideal dvbe_ideal 0 v=8.617333e-5 * (temper + 273.15) * ln(8) ; (kT/q) ln 8

.control
* one thread per run: the kit's OSDI devices otherwise load on two threads for little gain
set num_threads=1
option gshunt=1e-12

* START
* Only the first point of each transient is used, the operating point with the .ic nets held.
* The release sweep must start near the loops' own solution, because from PG at supply - 0.99 V
* its first point does not converge at ss_cold and -40 C. START_PG is therefore moved by a secant
* search until the PTAT amplifier's inputs agree within 1 mV, with a first step that assumes a
* slope of -0.3. The stop stays in force for later analyses until it is deleted.
let tries = 0
let error_pg = 1
let pg_last = 0
let error_last = 0
while (tries < 6) & (abs(error_pg) > 1e-3)
  if tries > 0
    alterparam start_pg = $&pg_next
    reset
    option gshunt=1e-12
  end
  stop after 2
  tran 1n 2n
  delete all
  set start = $curplot
  setplot const
  let pg_now = {$start}.v(pg)[0]
  let error_pg = {$start}.v(xconv.ina)[0] - {$start}.v(xconv.inb)[0]
  if tries = 0
    let pg_next = pg_now + error_pg / 0.3
  else
    let pg_next = pg_now - error_pg * (pg_now - pg_last) / (error_pg - error_last)
  end
  let pg_last = pg_now
  let error_last = error_pg
  let tries = tries + 1
end

* CHECK
* A failed operating point falls back to a transient one without a word, so the PTAT core and the
* I_BE loop are checked before anything is measured.
let supply = {$start}.v(vdd)[0]
let hold_pm = {$start}.v(cma)[0]
let hold_pg = {$start}.v(pg)[0]
let hold_bm = {$start}.v(cmb)[0]
let hold_bg = {$start}.v(pb)[0]
let offset_vbe = {$start}.v(xconv.rbe)[0] - {$start}.v(xconv.vbe)[0]
let share = abs({$start}.v(xconv.ta)[0] - {$start}.v(xconv.tb)[0]) / {$start}.v(dvbe_ideal)[0]
let headroom = supply - hold_bg
echo "operating point after $&tries runs: CMA $&hold_pm V, PG $&hold_pg V, CMB $&hold_bm V, PB $&hold_bg V"
echo "operating point: PTAT inputs $&error_pg V apart, RBE less VBE $&offset_vbe V, dV_BE at $&share of (kT/q) ln 8"
let started = (abs(error_pg) lt 1e-3) and (abs(offset_vbe) lt 5e-3) and (share gt 0.9)
let started = started and (headroom gt 0.6) and (headroom lt 1.6)
if started = 0
  echo "error: the operating point is no start, so no loop gain is measured"
end

* RELEASE
* The holds start from the operating point and are released to under 1 pS, the Miller nodes first
* and the gate lines after them, which keeps the path away from the core's low-current solution
* (PG near 2.4 V at tt). Since no capacitor takes part at DC, the levels at the end are the loops'
* DC solution whether or not a loop is stable, and a settled loop moves by tens of microvolts.
* The circuit is reset first, because a sweep straight after the start ended on the low-current
* solution at ss_cold and -40 C, and reset drops the control section's options.
if started
  reset
  option gshunt=1e-12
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
  let offset_vbe = {$release}.v(xconv.rbe)[last] - {$release}.v(xconv.vbe)[last]
  let share = abs({$release}.v(xconv.ta)[last] - {$release}.v(xconv.tb)[last]) / {$release}.v(dvbe_ideal)[last]
  echo "held at CMA $&hold_pm V, PG $&hold_pg V, CMB $&hold_bm V, PB $&hold_bg V"
  echo "released: RBE less VBE $&offset_vbe V, dV_BE at $&share of (kT/q) ln 8"
  if (abs(offset_vbe) gt 5e-3) or (share lt 0.9)
    echo "error: the release sweep ended off the loops' working point"
    let started = 0
  end
  alter vholdpm dc = $&hold_pm
  alter vholdpg dc = $&hold_pg
  alter vholdbm dc = $&hold_bm
  alter vholdbg dc = $&hold_bg
  alter vrelease dc = 0
end

* LOOP GAIN IN EACH CHOPPER STATE
let state = 1
if started = 0
  let state = -1
end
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
  if (cross_pg < 0) | (cross_pb < 0)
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
