logic bench: comparator, toggle and phases, a held start and eight output periods

* SUPPLIES
vcmp vddc 0 pwl(0 0 1u {vdd})
vlog vddl 0 pwl(0 0 1u {vdd})

* BIAS SINK
* The sink starts after the supply is up, so that it never pulls IBIAS below ground.
ibias ibias 0 pwl(0 0 1u 0 2u 1u)

* LOOPS UP
* READY rises inside a high phase, so OUT must stay low through it and the next low phase.
vready readysource 0 pwl(0 0 30u 0 30.1u {vdd})
xrready readysource ready 0 rppd w=1e-6 l=20e-6 m=1 b=0

* INTEGRATOR STAND-IN
* The period is fixed at 26.4 us, so the slope is 0.1 V/us at 3.3 V and scales with the supply.
vtri tri 0 pwl(0 {0.3*vdd} 2u {0.3*vdd} 15.2u {0.7*vdd} 28.4u {0.3*vdd}) r=2u
xrin tri in 0 rppd w=1e-6 l=77e-6 m=1 b=0
xcin in 0 cap_cmim w=63e-6 l=63e-6 m=1

* DEVICES UNDER TEST
xcmp vddc 0 in cmp ibias comparator
xtoggle vddl 0 clock q qb toggle
xphases vddl 0 cmp ready q qb phase phaseb steer steerb chop chopb out clock phases

* LOADS
xcout out 0 cparasitic c=1p
xcphase phase 0 cparasitic c=100f
xcphaseb phaseb 0 cparasitic c=100f
xcsteer steer 0 cparasitic c=100f
xcsteerb steerb 0 cparasitic c=100f
xcchop chop 0 cparasitic c=150f
xcchopb chopb 0 cparasitic c=150f

.control
* one thread per run: the kit's OSDI devices otherwise load on two threads for little gain
set num_threads=1
save in cmp out q qb phase phaseb steer steerb chop chopb ready xcmp.high xcmp.low i(vcmp) i(vlog) v(vddl)

* The default chgtol lets one time step jump across a logic edge whose charge is only a few fC.
option chgtol=1e-15
tran 100n 262u

* LEVELS
* OUT is released at 52.2 us, the first rising edge after READY
let start = 45u
let slope = 0.4 * vecmax(v(vddl)) / 13.2u
let half = vecmax(v(vddl)) / 2
let n = length(time)
let tm = time[0,n-2]
let late = tm gt start
let total = length(tm)
let out_high = v(out)[0,n-2] gt half
let q_high = v(q)[0,n-2] gt half
let qb_high = v(qb)[0,n-2] gt half
let phase_high = v(phase)[0,n-2] gt half
let phaseb_high = v(phaseb)[0,n-2] gt half
let steer_high = v(steer)[0,n-2] gt half
let steerb_high = v(steerb)[0,n-2] gt half
let chop_high = v(chop)[0,n-2] gt half
let chopb_high = v(chopb)[0,n-2] gt half

* EDGES
* Edges are counted on the samples first, so that no measure below looks for an edge that is not there.
let out_up = v(out)[1,n-1] gt half
let out_down = late * (out_high - out_up gt 0)
let out_up = late * (out_up - out_high gt 0)
let q_up = v(q)[1,n-1] gt half
let q_down = late * (q_high - q_up gt 0)
let q_up = late * (q_up - q_high gt 0)
let qb_up = v(qb)[1,n-1] gt half
let qb_down = late * (qb_high - qb_up gt 0)
let qb_up = late * (qb_up - qb_high gt 0)
let phase_up = v(phase)[1,n-1] gt half
let phase_down = late * (phase_high - phase_up gt 0)
let phase_up = late * (phase_up - phase_high gt 0)
let phaseb_up = v(phaseb)[1,n-1] gt half
let phaseb_down = late * (phaseb_high - phaseb_up gt 0)
let phaseb_up = late * (phaseb_up - phaseb_high gt 0)
let steer_up = v(steer)[1,n-1] gt half
let steer_down = late * (steer_high - steer_up gt 0)
let steer_up = late * (steer_up - steer_high gt 0)
let steerb_up = v(steerb)[1,n-1] gt half
let steerb_down = late * (steerb_high - steerb_up gt 0)
let steerb_up = late * (steerb_up - steerb_high gt 0)
let chop_up = v(chop)[1,n-1] gt half
let chop_down = late * (chop_high - chop_up gt 0)
let chop_up = late * (chop_up - chop_high gt 0)
let chopb_up = v(chopb)[1,n-1] gt half
let chopb_down = late * (chopb_high - chopb_up gt 0)
let chopb_up = late * (chopb_up - chopb_high gt 0)
let nrise = floor(mean(out_up) * total + 0.5)
let nfall = floor(mean(out_down) * total + 0.5)
let nqrise = floor(mean(q_up) * total + 0.5)
let nqfall = floor(mean(q_down) * total + 0.5)
let nq = nqrise + nqfall
let count_errors = (nrise ne 8) + (nfall ne 8) + (nq ne nrise) + (time[n-1] lt 261.9u)
* Every edge of OUT and Q opens a window from 20 ns before to 80 ns after it, where the pairs may differ.
let outside = late
let outrise = vector(nrise + 1) * 0
let k = 0
while k lt nrise
  let kk = k + 1
  meas tran te when v(out)=half rise=kk td=start
  let outrise[k] = te
  let outside = outside * (1 - (tm gt te - 20n) * (tm lt te + 80n))
  let k = k + 1
end

let outfall = vector(nfall + 1) * 0
let k = 0
while k lt nfall
  let kk = k + 1
  meas tran te when v(out)=half fall=kk td=start
  let outfall[k] = te
  let outside = outside * (1 - (tm gt te - 20n) * (tm lt te + 80n))
  let k = k + 1
end

let qrise = vector(nqrise + 1) * 0
let k = 0
while k lt nqrise
  let kk = k + 1
  meas tran te when v(q)=half rise=kk td=start
  let qrise[k] = te
  let outside = outside * (1 - (tm gt te - 20n) * (tm lt te + 80n))
  let k = k + 1
end

let qfall = vector(nqfall + 1) * 0
let k = 0
while k lt nqfall
  let kk = k + 1
  meas tran te when v(q)=half fall=kk td=start
  let qfall[k] = te
  let outside = outside * (1 - (tm gt te - 20n) * (tm lt te + 80n))
  let k = k + 1
end

* TOGGLE
* Q edge k must follow OUT rising edge k within 30 ns.
let toggle_errors = 0
let toggle_lag_ns = 1e3
let k = 0
while k lt nrise
  if k lt nq
    let kk = k + 1
    meas tran tq when v(q)=half cross=kk td=start
    let lag = tq - outrise[k]
    let toggle_errors = toggle_errors + (lag lt 0) + (lag gt 30n)
    if lag * 1e9 lt toggle_lag_ns
      let toggle_lag_ns = lag * 1e9
    end
  end
  let k = k + 1
end

* GAPS
let gap_errors = 0
let phase_gap_ns = 1e3
let steer_gap_ns = 1e3
let chop_gap_ns = 1e3
let k = 0
while k lt nrise
  let from = outrise[k] - 20n
  let later = tm gt from
  let gap = -1e3
  if mean(phase_up * later) * mean(phaseb_down * later) gt 0
    meas tran t1 when v(phase)=half rise=1 td=from
    meas tran t2 when v(phaseb)=half fall=1 td=from
    let gap = (t2 - t1) * 1e9
  end
  if gap lt phase_gap_ns
    let phase_gap_ns = gap
  end
  let gap_errors = gap_errors + (gap lt 2) + (gap gt 50)
  let k = k + 1
end

let k = 0
while k lt nfall
  let from = outfall[k] - 20n
  let later = tm gt from
  let gap = -1e3
  if mean(phaseb_up * later) * mean(phase_down * later) gt 0
    meas tran t1 when v(phaseb)=half rise=1 td=from
    meas tran t2 when v(phase)=half fall=1 td=from
    let gap = (t2 - t1) * 1e9
  end
  if gap lt phase_gap_ns
    let phase_gap_ns = gap
  end
  let gap_errors = gap_errors + (gap lt 2) + (gap gt 50)
  let k = k + 1
end

let k = 0
while k lt nqrise
  let from = qrise[k] - 20n
  let later = tm gt from
  let gap = -1e3
  if mean(steer_up * later) * mean(steerb_down * later) gt 0
    meas tran t1 when v(steer)=half rise=1 td=from
    meas tran t2 when v(steerb)=half fall=1 td=from
    let gap = (t2 - t1) * 1e9
  end
  if gap lt steer_gap_ns
    let steer_gap_ns = gap
  end
  let gap_errors = gap_errors + (gap lt 2) + (gap gt 50)
  let k = k + 1
end

let k = 0
while k lt nqfall
  let from = qfall[k] - 20n
  let later = tm gt from
  let gap = -1e3
  if mean(steerb_up * later) * mean(steer_down * later) gt 0
    meas tran t1 when v(steerb)=half rise=1 td=from
    meas tran t2 when v(steer)=half fall=1 td=from
    let gap = (t2 - t1) * 1e9
  end
  if gap lt steer_gap_ns
    let steer_gap_ns = gap
  end
  let gap_errors = gap_errors + (gap lt 2) + (gap gt 50)
  let k = k + 1
end

let k = 0
while k lt nqrise
  let from = qrise[k] - 20n
  let later = tm gt from
  let gap = -1e3
  if mean(chopb_down * later) * mean(chop_up * later) gt 0
    meas tran t1 when v(chopb)=half fall=1 td=from
    meas tran t2 when v(chop)=half rise=1 td=from
    let gap = (t2 - t1) * 1e9
  end
  if gap lt chop_gap_ns
    let chop_gap_ns = gap
  end
  let gap_errors = gap_errors + (gap lt 2) + (gap gt 50)
  let k = k + 1
end

let k = 0
while k lt nqfall
  let from = qfall[k] - 20n
  let later = tm gt from
  let gap = -1e3
  if mean(chop_down * later) * mean(chopb_up * later) gt 0
    meas tran t1 when v(chop)=half fall=1 td=from
    meas tran t2 when v(chopb)=half rise=1 td=from
    let gap = (t2 - t1) * 1e9
  end
  if gap lt chop_gap_ns
    let chop_gap_ns = gap
  end
  let gap_errors = gap_errors + (gap lt 2) + (gap gt 50)
  let k = k + 1
end

* STATES
let wrong = late * ((1 - phase_high) * (1 - phaseb_high) + (1 - steer_high) * (1 - steerb_high) + chop_high * chopb_high)
let state_errors = vecmax(wrong) gt 0
let wrong = outside * (abs(phase_high - out_high) + abs(phaseb_high + out_high - 1))
let state_errors = state_errors + (vecmax(wrong) gt 0)
let wrong = outside * (abs(qb_high + q_high - 1) + abs(steer_high - q_high) + abs(steerb_high - qb_high))
let state_errors = state_errors + (vecmax(wrong) gt 0)
let wrong = outside * (abs(chop_high - q_high) + abs(chopb_high - qb_high))
let state_errors = state_errors + (vecmax(wrong) gt 0)

* OUTPUT BUFFER
let out_rise_ns = 0
let out_fall_ns = 0
let edges = 0
if nrise lt nfall
  let edges = nrise
else
  let edges = nfall
end
let k = 0
while k lt edges
  let kk = k + 1
  meas tran delay trig v(cmp) val=half fall=kk td=start targ v(out) val=half rise=kk td=start
  let out_rise_ns = out_rise_ns + delay * 1e9 / edges
  meas tran delay trig v(cmp) val=half rise=kk td=start targ v(out) val=half fall=kk td=start
  let out_fall_ns = out_fall_ns + delay * 1e9 / edges
  let k = k + 1
end
let buffer_errors = (out_rise_ns le 0) + (out_fall_ns le 0) + (abs(out_rise_ns - out_fall_ns) gt 2)

* HOLD
* OUT stays low until the first comparator edge that starts a high phase after READY rose, and
* the toggle keeps running meanwhile.
meas tran ready_at when v(ready)=half rise=1
meas tran release_edge when v(cmp)=half fall=1 td=ready_at
meas tran released when v(out)=half rise=1
let release_ns = (released - release_edge) * 1e9
meas tran held_edge when v(cmp)=half fall=1 td=20u
meas tran held_toggle when v(q)=half cross=1 td=held_edge
let held_toggle_ns = (held_toggle - held_edge) * 1e9
let hold_errors = (release_ns lt 0) + (release_ns gt 30) + (held_toggle_ns lt 0) + (held_toggle_ns gt 40)

let errors = count_errors + toggle_errors + gap_errors + state_errors + buffer_errors + hold_errors

* COMPARATOR
* Trip points are read off IN at the CMP edges, so they include the delay times the slope.
let upper_v = 0
let lower_v = 0
let tap_high = 0
let tap_low = 0
if edges gt 0
  meas tran upper_v find v(in) when v(cmp)=half rise=1 td=start
  meas tran lower_v find v(in) when v(cmp)=half fall=1 td=start
  meas tran trip_up when v(cmp)=half rise=1 td=start
  meas tran trip_down when v(cmp)=half fall=1 td=start
  let before = trip_up - 0.5u
  meas tran tap_high find v(xcmp.high) at=before
  let before = trip_down - 0.5u
  meas tran tap_low find v(xcmp.low) at=before
end
let cmp_rise_ns = (upper_v - tap_high) / slope * 1e9
let cmp_fall_ns = (tap_low - lower_v) / slope * 1e9

* SUPPLY
* Seven whole periods, edges included
meas tran icmp avg i(vcmp) from=57u to=241.8u
meas tran ilog avg i(vlog) from=57u to=241.8u
let cmp_supply_ua = -icmp * 1e6
let logic_supply_ua = -ilog * 1e6

print errors
print count_errors toggle_errors gap_errors state_errors buffer_errors hold_errors
print release_ns held_toggle_ns toggle_lag_ns
print phase_gap_ns steer_gap_ns chop_gap_ns
print out_rise_ns out_fall_ns
print upper_v lower_v tap_high tap_low cmp_rise_ns cmp_fall_ns
print cmp_supply_ua logic_supply_ua
.endc

.end
