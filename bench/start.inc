* OPERATING POINT START
* The oscillator has no DC solution with its comparator at a logic level, so Newton would land on
* the balance point with every latch half open. These nets are held while the operating point is
* solved and released at t = 0: INT just under the upper threshold at the start of a low phase,
* the comparator's threshold select (Y high picks the lower tap), the toggle's slave, the OUT hold
* released and the ready latch set. Starting low puts the first rising edge of OUT first, so no
* edge is spent ahead of it. Newton finds the I_BE loop by itself, but not the PTAT loop, so its
* gate line and its amplifier's second-stage gate are held near their typical values too. The
* loops take up what is left through the whole low phase ahead of the first rising edge: with
* INT started at mid-supply, half of one, the first two pairs at ff_hot and 27 C differed by
* 0.0052 C.
.ic v(xdut.int)={0.6 * supply}
.ic v(xdut.xcmp.y)={supply}
.ic v(xdut.xtoggle.s1)=0
.ic v(xdut.xphases.en)={supply}
.ic v(xdut.xready.d)={supply}
.ic v(xdut.pg)={supply - 0.99} v(xdut.xconv.xptat.y)={supply - 0.75}

* dV_BE that the PTAT core must show at the operating point, (kT/q) ln 8
bideal dvbe_ideal 0 v=8.617333e-5 * (temper + 273.15) * ln(8)
