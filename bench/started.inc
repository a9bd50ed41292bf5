* START AND CHECK
* The transient's first point is the operating point of bench/start.inc. A failed one becomes a
* transient operating point without a word, so the run pauses there to check the latches and
* the PTAT core, and goes on only if they hold. The deck sets tstop, may set last (the edge count
* node that ends the run, enough by default) and tstep (the longest step, 0.3 us by default), and
* resumes when started = 1.
if $?last = 0
  set last = enough
end
if $?tstep = 0
  set tstep = 0.3u
end
save v(vdd) v(dvbe_ideal) v($last)
save v(xdut.xcmp.y) v(xdut.xcmp.yb) v(xdut.xtoggle.s1) v(xdut.xtoggle.s2)
save v(xdut.xphases.en) v(xdut.xphases.enb) v(xdut.xready.d) v(xdut.xready.dn)
save v(xdut.xconv.ta) v(xdut.xconv.tb)
stop after 2
stop when v($last) > 0.5
tran $tstep $tstop

let high = 0.9 * v(vdd)[0]
let low = 0.1 * v(vdd)[0]
let latched = (v(xdut.xcmp.y)[0] gt high) and (v(xdut.xcmp.yb)[0] lt low)
let latched = latched and (v(xdut.xtoggle.s1)[0] lt low) and (v(xdut.xtoggle.s2)[0] gt high)
let latched = latched and (v(xdut.xphases.en)[0] gt high) and (v(xdut.xphases.enb)[0] lt low)
let latched = latched and (v(xdut.xready.d)[0] gt high) and (v(xdut.xready.dn)[0] lt low)
let share = abs(v(xdut.xconv.ta)[0] - v(xdut.xconv.tb)[0]) / v(dvbe_ideal)[0]
echo "operating point: dV_BE at $&share of (kT/q) ln 8, latches at logic levels $&latched"
let started = latched and (share gt 0.9)
if started = 0
  echo "error: the operating point is no start, so no transient is run"
end
