Design review
=============

The plan of rieka-duty was reviewed before design by readers who had no part in it, against the
specification and the locked limits. Every case below was worked by hand through the plan; the
plan was changed where a case held. The last column names the run that now covers each case, and
the results section gives what those runs printed on the schematic.

Cases
-----

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 25

   * - id
     - severity
     - failing case
     - fix, or reason for none
     - test or run
   * - R1
     - critical
     - The I_BE loop has a feedback factor 12 to 17 times that of the PTAT loop. With one
       compensation for both it crosses above the R_BE node pole and has 0 to 23 degrees of margin.
     - Each amplifier instance has its own Miller capacitor (PTAT 18 um square, I_BE 86 um square)
       and its own tail from the bias cell. The I_BE output stage drives the whole PB gate line.
     - ``stability`` bench at -40 and 125 C at every corner, both chopper states, real PG and PB
       gate loads and R_BE node; it prints both crossovers.
   * - R2
     - critical
     - Mirror copies on the front end's cascode line leave saturation above INT = 1.2 V at
       ss_cold, so I1 collapses before the upper threshold.
     - Wide-swing cascodes on every mirror (PC and NC from the bias cell), and transmission-gate
       steering so that the PMOS copies still pass near the top of the ramp.
     - ``mirrors_dc`` bench: INT swept from 0.9 to 2.1 V, I1 and I2 held to 0.1 % (project rows
       mirror_flat_i1 and mirror_flat_i2, every corner).
   * - R3
     - major
     - An undefined dump node makes each copy's drain jump by 1 to 2 V on return to INT, 5 to
       40 fC per edge, 0.1 to 0.4 C between the speeds.
     - A unity-gain follower holds DUMP at INT, with 50 kohm on each side of the steering gates so
       that a copy's drain does not move when it changes side.
     - ``edge_charge`` bench, INT held at each threshold, at most 2 fC per edge (project row
       edge_charge); the ``speed`` bench.
   * - R4
     - major
     - Non-overlapping steering pairs need p-channel switches, which drop 0.25 to 0.7 V, and
       leave NMOS sinks open for 10 ns.
     - phases makes overlapping PHASE and STEER pairs and a non-overlapping CHOP pair.
     - ``logic`` bench checks the gap polarity of every pair at each corner.
   * - R5
     - major
     - Chopping a folded cascode at its folding nodes leaves the output mirror's mismatch in the
       pair average (0.2 C sigma).
     - The output chopper swaps the input and output devices of the first stage's output mirror
       (Pertijs and Huijsing, *Precision Temperature Sensors in CMOS Technology*, section 7.3.5).
     - ``ptat_pair`` block run with a 1 mV offset planted in the output mirror by
       tests/cases/r5_mirror_offset.patch on a copy; the ``mismatch`` row.
   * - R6
     - major
     - The kit's npn has NF = 1.018 and a temperature coefficient of NF, so dV_BE is not exactly
       PTAT. Trimming R_BE/R_PTAT on voltage slopes gives M(27 C) = 0.368, below
       function_typical.
     - R_BE/R_PTAT is set so that the absolute I1 + I2 at INT is flat (16 units against 5).
     - ``transfer`` bench: duty_room at tt, and total_change_pct, the spread of f/(M(1-M)),
       which follows I1 + I2.
   * - R7
     - major
     - A mismatch sigma of 0.41 C fails the 3-sigma row on 13 % of seed sets.
     - 600 um^2 PMOS units, 500 um^2 NMOS copy units, the 3 I_PTAT/8 copy as three units, rppd
       3 um wide.
     - ``mismatch`` row (30 fixed seeds) and ``make mismatch`` (200 samples).
   * - C1
     - major
     - After SPEED falls in a low phase, the disconnected C_slow shares its charge with INT, so
       the first pair after the change reads tens of degrees high.
     - A reading starts no earlier than the second rising edge of OUT after a change of SPEED
       (datasheet, SPEED pin). C_slow is held at VSS while disconnected, so the first pair is
       the same every time.
     - ``speedchange`` bench at tt (project row speed_change): the pair from the second rising
       edge against a settled pair; it also prints the first pair.
   * - C2
     - major
     - The dump follower is a feedback amplifier whose margin was never shown, and its load
       changes in every gap.
     - Shown by its own bench, DUMP alone and in the gap with 6 pF and 48 pF behind the gates.
     - ``follower`` bench, at least 45 degrees at every corner (project row
       stability_follower), and its offset (follower_offset).
   * - R13
     - major
     - signoff's netlist of the drawn front end writes each npn13G2 with its nx only, so the
       kit's default selft=1 returns, and it keeps the 28 VSS-tied dummy npns of the array's
       ring. Both stopped the schematic's operating point before, and LVS passes either way (S4 of
       the second review).
     - None needed in the netlist: run on a copy before the array was drawn (schematic with the
       default self-heating and 28 dummies) and then on the extraction, the operating point is
       found at tt, ss_cold and ff_hot at 27 C (after one NaN warning from the thermal limiter and
       dynamic gmin stepping) and at ss_cold at -40 C. Rows are judged on signoff's own
       extraction; there is no ``extracted`` key.
     - ``function_drawn`` (signoff/frontend.toml), and every whole-circuit row, which now
       simulates the extracted front end.
   * - R9
     - major
     - At power-up the I_BE amplifier slews PB for about 60 us while INT sits at the upper rail,
       so at tt OUT rises at 10 us, falls at 18 us and rises next at 120 us. A timer that
       captures the first pair reads -82 C.
     - OUT is held low at power-up. The ready cell raises READY once PB has stopped rising and
       stands 0.8 V above VSS, after a settling delay of 20 to 35 us, and the OUT buffer releases
       OUT at the first comparator edge that starts a high phase with READY up. The comparator,
       the toggle and the phases run through the hold.
     - ``startup`` bench at every corner, both speeds, -40 and 125 C (project rows
       startup_pair_fast and startup_pair_slow, within 0.05 C); ``logic`` bench (hold_errors).
   * - R11
     - minor
     - The slow start-up run stopped on v(vdd) > 3.0, which never holds at a 3.0 V corner, while
       the post-script measured from 3.0 V less 1 mV.
     - One threshold, 2.999 V, in tools/pair.py. The deck no longer stops on the supply.
     - ``startup`` bench; tests/test_pair.py (a 3.0 V corner).
   * - S3
     - major
     - Gating OUT on a timer cuts into a high phase (first pair -27 C, or -62 C with a runt that
       also clocks the toggle), and a hold that forces the low phase stretches the first high
       phase (+50 C). The second pair is right in each case.
     - The release latch in phases follows READY only in a low phase and holds through the high
       phase, so OUT can rise only with the comparator. READY low clears it at power-up, whatever
       its state. The toggle runs from CLOCK, ahead of the gate.
     - ``logic`` bench: READY rises inside a high phase, OUT must first rise at the next
       comparator edge (release_ns) and Q keeps toggling meanwhile (held_toggle_ns); the
       ``startup`` rows.


   * - R8
     - critical
     - The mismatch row read a mean of -1.03 C and a sigma of 1.71 C over 30 samples at tt. The one
       amplifier cell, sized for chopping, has about 4.7 mV sigma of offset. The I_BE instance is
       not chopped, so its offset reaches I_BE whole (about 1.3 C sigma), and the PTAT instance
       leaves a second-order residual (S6).
     - The sizes of the input pair, top sources and folding sinks, and the tail, load and nulling
       resistor, are instance parameters of the one cell. The I_BE instance gets about 0.5 mV
       sigma and the PTAT instance about 1 mV (S1, S2, S6).
     - ``breakdown`` bench: the pair-averaged DC error at tt with mismatch in one device group
       or one amplifier instance at a time; the ``mismatch`` row; ``make mismatch``.
   * - R12
     - minor
     - The PTAT loop's worst phase margin was 50.8 degrees, 5.8 degrees above the limit, and R8
       changes the amplifier.
     - The PTAT Miller capacitor grows with the input pair's gm (39 um square), which also
       lowers the nulling zero into the loop's band.
     - ``stability`` bench at -40 and 125 C at every corner.
   * - S1
     - critical
     - Folding sinks of 600 to 1100 um^2 in the PTAT instance put the mirror pole at the PTAT
       loop's crossover and cost it 13 to 19 degrees.
     - The large sinks go to the I_BE instance only (22u/44u). The PTAT sinks are 17u/12u, so the
       mirror pole stays near 1 MHz. The I_BE instance has twice the Miller capacitor (122 um
       square), twice the tail and load, and half the nulling resistor (230 um).
     - ``stability`` bench at every corner; PB settling after a swap in the ``transfer`` bench.
   * - S2
     - critical
     - A low-gm/I output mirror does not fit under the second stage's gate at ff_hot, so sinks and
       cascodes go into triode.
     - The sinks take their share of the offset from area at moderate inversion, with V_DSsat
       under 0.2 V at ff_hot. The NMOS cascodes are 2u/2u, and the diode under the cascode bias
       and its copy to the PMOS cascode bias are 8u/2u, which moves the folding node about 40 mV
       down. Only the PMOS top sources run at low gm/I.
     - ``transfer`` bench at ff_hot: ptat_sink_margin_mv, ptat_cascode_margin_mv,
       ibe_sink_margin_mv, ibe_cascode_margin_mv.
   * - S6
     - critical
     - The pair cancels the PTAT amplifier's offset only to first order. The residual is second
       order and always negative, -1.44 C at 4.7 mV.
     - The PTAT instance gets a larger input pair near weak inversion (64u/4u), twice the tail,
       larger top sources (2u/16u) and sinks (17u/12u), for about 1 mV sigma.
     - ``breakdown`` bench, PTAT amplifier alone (its mean and sigma); the ``mismatch`` row.
   * - R10
     - major
     - A fast-mode reading took 202 s of CPU at tt, and two thirds of each 360 us run repeated a
       settled pair. The whole of CI took about 330 CPU-minutes, against 200.
     - Every whole-circuit run stops at a count of rising edges of OUT, counted by a bench-side
       edge counter in bench/pins.inc, and the post-script refuses a run whose last two pairs
       differ by more than 0.01 C. One include holds the supply and pin lines of every deck. A
       looser relative tolerance was tried and dropped (doc/failures.md).
     - ``typical`` bench at tt with ``rusage all``; the README's CPU table from the CI run.
   * - S5
     - major
     - A stop time taken from tt ends before the first settled pair at the cold end.
     - The count starts at the first rising edge of OUT, which comes only once the loops have
       settled (R9), so each run ends on its own settle event: five rising edges, two pairs.
     - The settle check of every post-script (tools/pair.py, SETTLED_C) and its unit tests.

   * - R14
     - major
     - The PB and PG gate lines did not move with VDD. A 100 mV supply step with 1 us edges
       (typical deck at tt) moved V_SG of PB by +87 and -95 mV, V(RBE) off V(VBE) by up to
       +261 and -218 mV for 75 to 80 us, and the pair after the step down read 43.3 C against
       27.0 C.
     - The amplifier cell is turned over: the top sources are the chopped output mirror (p-channel
       chopper switches), the folding sinks are biased from copies of the tail and top sources,
       and the second stage is a p-channel device on VDD with an n-channel load on a diode of
       its own. The Miller capacitor then ties each gate line to a node that follows VDD, and the
       gate line's own capacitance is to VDD. The threshold ladder's units have one bend each
       (51 kohm) and REF's 200 fF is split between the rails, so the thresholds follow a step
       within 0.2 us. A project row, supply_step, holds the pair from the first rising edge
       after each step edge within 0.3 C of a settled pair at the same supply, at every corner.
       Cascode compensation through the top cascodes was tried first and made both loops
       oscillate (doc/failures.md).
     - ``supply_step`` bench at every corner; ``stability`` for both loops' margins.
   * - R15
     - major
     - The extracted front end had no DC operating point: its 28 dummy npn13G2 with all four
       terminals on VSS stop ngspice's Newton, gmin and source stepping, whatever selft is.
     - The rows simulate the project's own netlist, written by ``make layout`` from ``signoff
       extract``: the extraction with its capacitance, less those dummies, with selft=0 on the
       other npns as in the schematic, through the front end's ``extracted`` key. LVS still runs
       on the layout with its dummies. The noise estimate and the breakdown bench run on it.
     - Every whole-circuit row; the ``model`` and ``breakdown`` benches.
   * - R16
     - minor
     - Without its Miller capacitor the PTAT loop oscillates through the stability bench's
       start-up, the held levels are snapshots of the oscillation, and ``.ac`` finds no crossover,
       so the planted fault no_ptat_miller_cap ended in an error and was a listed miss.
     - The stability bench has no start-up transient. It starts from an operating point with PG
       and the PTAT amplifier's second-stage gate held by ``.ic``, with PG moved until that
       amplifier's inputs agree, and releases the holds in a DC sweep, the Miller nodes first, to
       the loops' own DC solution, which no capacitor sets, so an unstable loop gets a margin too
       and costs no more than a stable one.
     - ``stability`` bench on a copy patched with tests/faults/no_ptat_miller_cap.patch.
   * - R17, T3
     - major
     - ``.ci/run`` took 150.5 minutes and 843 CPU-minutes on the review's machine, past the 120
       minutes after which a run does not land. A fast-mode reading cost 284 s of CPU there, and
       each OUT edge about 900 timepoints.
     - The transfer bench runs at tt alone; every bench but startup starts from an operating
       point (T1); a reading holds three periods from the first rising edge; the ramps between
       edges take steps of up to 0.3 us (0.4 us in slow mode). The default charge tolerance,
       which brings an OUT edge from 700 to 950 steps down to 400 to 560, stops comparator
       decisions in slow mode and in mismatch samples, so it is not used. The levers tried are
       in doc/failures.md.
     - The README's CPU table from the CI run.
   * - T1
     - major
     - A relaxation oscillator has no DC solution with its comparator at a logic level, so a
       start from nodesets lands on the balance point with every latch half open.
     - bench/start.inc holds INT, the comparator's threshold select, the toggle's master, the
       OUT hold and the ready latch with ``.ic``, and the PTAT loop's gate line and its
       amplifier's second-stage gate near their typical values, since Newton finds the I_BE loop but not the PTAT loop.
       bench/started.inc pauses the transient at its first point, checks the latches at logic
       levels and the npns' dV_BE above 0.9 (kT/q) ln 8, and runs nothing more if they fail.
     - Every bench that starts from an operating point.
   * - T2
     - major
     - Where a supply step lands against OUT decides what the judged pair sees.
     - Each step is timed from OUT, its edge ending about 0.5 us before the rising edge
       predicted from the last period, and the first pair is counted from after the edge.
     - ``supply_step`` at every corner.
   * - T4
     - minor
     - A step up at ff_hot reaches 3.7 V, outside the specified range.
     - The first step goes toward the inside of 3.0 to 3.6 V.
     - ``supply_step`` bench.
   * - T5
     - minor
     - With transfer at tt only, PB's settling after a swap, R6's total change and the headroom
       of R4 and S2 would run at tt alone, and function_corners needs ``span``.
     - The linearity bench prints span, its frequencies, total_change_pct and those figures
       at its seven temperatures, at every corner.
     - ``linearity`` bench at every corner.
   * - T6
     - minor
     - On a 1 ms supply ramp the slope sense never fires, and OUT starts below 3.0 V, reading
       degrees off.
     - None in the circuit. The documents name the first true pair.
     - ``startup`` ramps in 100 us.

Results
-------

Rows R1 to R7 and C1, C2 give the figures of the first circuit: schematic simulations with the
estimated wire loads of circuit/wires.spice, from the CI run at the commit "Set trtol again after
each reset in the benches, ...". The rows of the second review (R8, R12, S1, S2, S6) and the R5
row come from ``signoff sim`` runs at the commit "Transfer bench: V_DS margins of the amplifiers'
folding sinks ...", after the amplifier was resized. "CI run 2" is ``bash .ci/run`` on a clean
clone of main at commit cba51f1 ("frontend.toml: the ready cell's netlist among the schematic
blocks"), with the front end drawn and extracted and the other blocks as schematics; the README
gives its whole table. "CI run 3" is the same on a clean clone at commit 3d2a22c, with one thread
per ngspice run and the reading line fitted again on the extracted front end. "Line run" is ``make line``; block runs were made with ``signoff sim`` on
the bench named.

.. list-table::
   :header-rows: 1
   :widths: 6 50 44

   * - id
     - result
     - command
   * - R1
     - PTAT loop 50.8 to 62.8 degrees over the three corners at -40 and 125 C, crossing at 171 to
       287 kHz; I_BE loop 91.5 to 103.6 degrees, crossing at 36 to 117 kHz. After each swap,
       PB is kicked by 0.62 to 1.12 mV at the edge, swings back once each way and stays within
       0.1 mV of its end value 1.45 to 1.61 us after the swap at every corner and temperature
       (pb_settle_us, pb_excursion_mv, pb_reversals = 2): a swing of about 1 MHz, far above
       either loop's crossover, that is over well inside the shortest phase (about 10 us); no
       ringing at the loop's own crossover.
     - ``signoff sim signoff/rieka_duty.toml stability --corner tt`` (and ss_cold, ff_hot); CI run;
       PB after a swap: CI run, transfer bench
   * - R2
     - I1 flat to 0.0021 %, 0.0030 % and 0.0084 %, I2 to 0.0037 %, 0.0057 % and 0.0113 % at tt,
       ss_cold and ff_hot, over INT = 0.9 to 2.1 V.
     - ``signoff sim signoff/rieka_duty.toml mirrors_dc --corner ss_cold``; CI run
   * - R3
     - 1.64, 1.53 and 1.71 fC per edge at tt, ss_cold and ff_hot (0.55 to 0.64 fC per period). The
       comparator itself pushes -4.5 fC and +2.2 fC into INT when it switches, which this bench
       does not see.
     - ``signoff sim signoff/rieka_duty.toml edge_charge --corner tt``; CI run
   * - R4
     - No error at any corner; gaps of 10.0 to 13.9 ns. At ss_cold (3.0 V) and -40 C the EIGHT
       and ONE lines sit at 0.743 and 0.736 V, and the smallest V_SD less V_DSsat of a unit source
       or cascode on the EIGHT, ONE and COPY lines over the three temperatures is 139 mV (150 mV
       at tt, 163 mV at ff_hot).
     - ``signoff sim signoff/rieka_duty.toml logic --corner ss_cold``;
       CI run, transfer bench at ss_cold (eight_v_cold, one_v_cold, stack_margin_mv)
   * - R5
     - Held. With 1 mV planted in the output mirror, each chopper state moves by 0.96 mV at the
       input (I_PTAT 989.4 and 1024.7 nA), but the pair average moves from 0.613 to 0.662 uV,
       0.05 uV, and I_PTAT stays at 1007.0 nA.
     - ``make r5``
   * - R6
     - Duty 0.436 at 27 C, tt. With R_BE/R_PTAT = 16/5 the quantity f/(M(1-M)), which follows
       I1 + I2, changes by 0.79 % (tt), 0.80 % (ss_cold) and 0.81 % (ff_hot) from -40 to 125 C.
       The model takes dV_BE at each temperature from the converters run. Its R6 test scales
       dV_BE by T from 27 C on the block results of a model run at tt, and the model then misses
       the transistors by more than 0.2 C (tests/test_model.py); with the measured dV_BE it meets
       them within 0.07 C.
     - CI run, transfer bench and model bench; tests/test_model.py
   * - R7
     - Not met: 30 samples at tt give a mean of -1.03 C and a sigma of 1.71 C, far from the
       0.33 C of the budget. Most of it is the offset of the unchopped I_BE amplifier, 4.7 mV sigma
       (20 samples at tt) against the 0.5 mV of the budget. ``make mismatch`` (200 samples) has not
       been run yet.
     - CI run, mismatch row
   * - C1
     - Held for the pair from the second rising edge: at tt, with SPEED falling 10 us into a low
       phase, that pair reads 0.000005 C from a settled slow-mode pair, while the pair from the
       first rising edge reads 49.9 C high, as the case foresaw.
     - CI run, speedchange bench (project row speed_change)
   * - C2
     - 65.1, 64.4 and 65.4 degrees at tt, ss_cold and ff_hot, worst of DUMP alone and the gap
       cases; offset 0.19 to 0.20 mV.
     - ``signoff sim signoff/rieka_duty.toml follower --corner tt``; CI run
   * - R9
     - Met at tt, ss_cold and ff_hot, -40 and 125 C. The pair from the first rising edge of OUT
       after the supply reaches 3.0 V reads -0.00023 to 0.00005 C from a settled pair in fast
       mode and -0.00002 to 0.0014 C in slow mode. That edge is OUT's first edge, 0.061 to
       0.117 ms after the supply reaches 3.0 V in fast mode and 0.250 to 0.434 ms in slow mode.
       Before the fix, at tt and -40 C, OUT rose 40 us before the supply reached 3.0 V and the
       pair from that edge read 44 C low.
     - ``signoff sim signoff/rieka_duty.toml startup --corner ss_cold`` (and tt, ff_hot)
   * - R11
     - One threshold, 2.999 V, at every corner. The test of a 3.0 V corner in
       tests/test_pair.py passes.
     - ``python3 -m pytest tests``; the startup runs of R9
   * - S3
     - No error at tt, ss_cold or ff_hot. OUT first rises 0.81 to 0.99 ns after the comparator
       edge that follows READY, and Q toggles 1.75 to 1.92 ns after the comparator edge inside
       the hold. Q still follows each rising edge of OUT by 0.8 to 1.0 ns.
     - ``signoff sim signoff/rieka_duty.toml logic --corner ss_cold`` (and tt, ff_hot)


   * - R8
     - Breakdown of the pair-averaged DC error at tt, 30 seeds, against the same bench without
       mismatch (C): npn13G2 mean -0.059, sigma 0.129; sg13_hv PMOS -0.080, 0.321; sg13_hv NMOS
       -0.045, 0.218; rppd +0.003, 0.054; cap_cmim 0, 0 (no DC effect); PTAT amplifier alone
       -0.064, 0.083; I_BE amplifier alone -0.001, 0.141 (about 0.52 mV); all together -0.026,
       0.403. The amplifiers are no longer the main part: with every MOS outside them held, the
       front end's PMOS alone give 0.321 C sigma and the mirrors' NMOS alone 0.278 C (30 seeds,
       same bench). The ``mismatch`` row and ``make mismatch`` have not been run on this design.
     - ``signoff sim signoff/rieka_duty.toml breakdown --corner tt`` (13.5 min)
   * - R12, S1
     - PTAT loop 66.2 to 78.9 degrees, crossing at 177 to 344 kHz; I_BE loop 71.7 to 84.3
       degrees, crossing at 52 to 152 kHz (tt, ss_cold and ff_hot at -40 and 125 C; the worst
       of both is at ff_hot and -40 C). After each swap at ff_hot, PB is kicked by up to 1.11 mV,
       swings back once each way and stays within 0.1 mV of its end value 2.09 us after the swap
       (pb_settle_us, pb_excursion_mv, pb_reversals = 2); at tt 0.80 mV and 1.74 us. The
       planted Miller capacitor of half width gives the PTAT loop 36.4 to 43.5 degrees at tt and
       27.1 to 35.3 degrees at ff_hot.
     - ``signoff sim signoff/rieka_duty.toml stability --corner tt`` (and ss_cold, ff_hot), also
       on a copy patched with tests/faults/ptat_miller_cap_width.patch at tt and ff_hot;
       ``transfer`` at tt and ff_hot
   * - S2
     - At ff_hot, over -40, 27 and 125 C and outside the 40 ns break-before-make gap of each
       swap, the smallest V_DS less V_DSsat is 74 mV for the PTAT sinks, 28 mV for the PTAT
       cascodes, 80 mV for the I_BE sinks and 37 mV for the I_BE cascodes. The sinks' V_DSsat is
       0.193 V (PTAT) and 0.198 V (I_BE) at 125 C.
     - ``signoff sim signoff/rieka_duty.toml transfer --corner ff_hot``
   * - S6
     - The PTAT amplifier alone moves the pair by a mean of -0.064 C with a sigma of 0.083 C,
       the second-order residual of about 1 mV sigma of offset (first cut: -1.03 C mean).
     - ``breakdown`` bench at tt, case ptat_amplifier
   * - start-up
     - Both self-biased loops reach their operating points at -40 and 125 C at every corner, in
       both speeds. At the end of each startup run the bias reference's resistor carries 119 to
       129 mV at -40 C and 172 to 187 mV at 125 C (0 V if it stalls), and dV_BE across the
       one-unit side's R_PTAT is 1.011 to 1.012 times (kT/q) ln 8 at -40 C and 1.040 to 1.041
       times at 125 C (0 if the core stalls; the npn's emission coefficient and its temperature
       coefficient give the excess). First falling edge of OUT after the supply reaches 3.0 V:
       0.004 to 0.086 ms fast, 0.028 to 0.333 ms slow. In fast mode the first settled period
       begins 0.12 to 0.22 ms after the supply starts to rise (transfer and supply benches, 20 us
       ramp), because the I_BE loop drives RBE and INT towards the rail while it starts.
     - CI run, startup bench (fast_bias_mv, fast_dvbe_ratio, slow_bias_mv, slow_dvbe_ratio)
   * - R13
     - Operating point found everywhere it was tried. Extracted front end, 27 C: duty 0.4359
       (tt), 0.4322 (ss_cold), 0.4382 (ff_hot); ss_cold at -40 C: 0.2639, reading -40.99 C. The
       schematic copy with selft=1 and 28 dummies gave 0.4359 at tt and 0.2639 at ss_cold, -40 C.
     - ``signoff sim signoff/frontend.toml typical --corner tt`` (and ss_cold, ff_hot, and
       ss_cold with ``--at temp=-40``)
   * - R8, S6
     - Met in CI run 2: 30 samples at tt give a mean of -0.062 C and a sigma of 0.375 C, so the
       3-sigma range is -1.19 to +1.06 C (first circuit: mean -1.03 C, sigma 1.71 C). The
       200-sample run (R7, below) meets the row too, but only just.
     - CI run 2, mismatch bench
   * - R7
     - Met, with 0.10 C to spare, on the supply-following amplifiers and comparator. ``make
       mismatch`` at commit 6238caf (200 samples at tt, fast mode, extracted front end) gives a
       mean of -0.037 C and a sigma of 0.453 C, so mean - 3 sigma is -1.396 C and mean + 3 sigma
       +1.323 C; single samples range from -1.51 to +0.94 C, and every sample passed its pair
       check. On the first amplifiers (78d82c3) the same run gave a mean of -0.081 C and a sigma
       of 0.465 C, 0.026 C inside the row. The largest share is still the front end's PMOS unit
       sources (0.231 C in the breakdown on the extracted front end), so larger units, which
       change the drawn front end, are the next step for margin.
     - ``make mismatch`` (runs/mismatch.csv, runs/mismatch_samples.csv)
   * - R9, S3
     - In CI run 2 the first output edge is a rising edge 0.062 to 0.108 ms (fast) and 0.274 to
       0.382 ms (slow) after the supply reaches 3.0 V, and the pair from it lies -0.00005 to
       0.00012 C (fast) and -0.00004 to 0.00069 C (slow) from a settled pair, at every corner at
       -40 and 125 C.
     - CI run 2, startup bench (startup_pair_fast, startup_pair_slow)
   * - R10, S5
     - Every whole-circuit run ends at the fifth rising edge of OUT, and no post-script in CI run 2
       found its last two pairs apart by more than 0.01 C. Until commit 78d82c3 every ngspice run
       took two threads, and CI's user time was 469 CPU-minutes (CI run 2); with one thread a
       fast-mode reading costs about 200 s of CPU at tt (159 to 258 s over the 200 samples of
       ``make mismatch``, eight runs sharing the cores; about 185 s in CI run 3's transfer
       runs), against 60 s. CI run 3 took 396 CPU-minutes against 200 and 65.0 minutes against
       30. Not met, in signoff/pending, with the levers tried (doc/failures.md).
     - CI runs 2 and 3, run logs with ``rusage all``; ``make mismatch`` at 78d82c3
   * - R12
     - PTAT loop 66.2 to 79.0 degrees and I_BE loop 72.0 to 84.4 degrees in CI run 2 (first
       circuit: 50.8 and 91.5 degrees at worst).
     - CI run 2, stability bench
   * - R15
     - On the front end's own netlist (extraction less the 28 VSS-tied dummy npns) the converters'
       operating point converges at once: V(RBE) - V(VBE) = -0.19 uV in state a_high (tt, 27 C).
       The noise estimate at tt is 0.031894 C rms against 0.031893 C on the schematic (PTAT
       amplifier 0.0222, front end 0.0139, mirrors 0.0136, comparator 0.0114 C), with one timing
       block at 27 C. The breakdown bench at tt gives sigmas of 0.129 (npn), 0.231 (sg13_hv PMOS),
       0.218 (NMOS), 0.045 (rppd), 0.083 (PTAT amplifier), 0.141 (I_BE amplifier) and 0.445 C in
       all. The PMOS figure differs from the schematic's 0.321 C because the extraction lists
       the PMOS in another order and each seed draws them differently; over 200 seeds of the PMOS
       alone the two agree (0.343 against 0.331 C).
     - ``signoff sim signoff/rieka_duty.toml breakdown --corner tt``; the model bench's noise
       part alone on signoff's header and netlist at tt
   * - R16
     - Healthy loops keep their margins to 0.002 degrees: PTAT 66.2 to 79.0 degrees, I_BE 72.0 to
       84.4 degrees at tt, ss_cold and ff_hot, -40 and 125 C. With the Miller capacitor left out
       every run ends normally, with the PTAT loop crossing at 1.0 to 1.4 MHz at -79.4 to -91.8
       degrees, so stability_ptat catches the fault at all six points. A faulty run costs 242 to
       361 s against 62 to 104 s for a healthy one (several workers sharing the machine). From
       the operating point start every margin is that of the start-up transient to the printed
       digit (PTAT 64.72 to 78.12 degrees, I_BE 67.02 to 75.44 degrees on the present amplifiers).
       A healthy run takes 33 to 64 s of CPU against 47 to 80 s with the transient. Without the
       Miller capacitor a run takes 36 to 70 s and the PTAT loop gives -70.2 to -82.6 degrees,
       where the transient start took 724 and 550 s at tt and gave no margin at -40 C. With the
       capacitor at half its width the PTAT margin is 23.8 to 45.8 degrees, below 45 degrees at
       five points.
     - ``stability`` at tt, ss_cold and ff_hot, also on copies patched with
       tests/faults/no_ptat_miller_cap.patch and tests/faults/ptat_miller_cap_width.patch
   * - T1
     - From the operating point the latches stand at logic levels and the npns' dV_BE at 1.012
       (tt and ss_cold, 27 C) to 1.024 (mismatch samples) of (kT/q) ln 8. Typical deck at 27 C:
       duty 0.43589 at tt, first rising edge at 26 us, the two overlapping pairs 2e-5 C apart;
       ss_cold and ff_hot, where the held PG leaves the unit current 26 % low and 17 % high,
       3.5e-5 and 3.1e-5 C apart. Speed bench at tt: slow less fast 0.065 to 0.124 C; speedchange:
       second pair -2.4e-5 C; supply at ff_hot: 0.009 and 0.017 C.
     - ``typical`` at tt, ss_cold and ff_hot; ``speed``, ``speedchange`` and ``transfer`` at tt;
       ``supply`` at ff_hot
   * - T5
     - Linearity bench at ss_cold: span 0.41324, deviation 0.114 C, total change of I1 + I2 0.82 %,
       PB back within 0.1 mV 1.25 us after a swap (0.54 mV at most, no reversal), EIGHT and ONE
       at 0.743 and 0.737 V at -40 C, stack margin 137 mV, folding sinks 163 mV and cascodes 31 mV
       (PTAT) and 165 and 39 mV (I_BE).
     - ``signoff sim signoff/rieka_duty.toml linearity --corner ss_cold``
   * - R14, T2, T4
     - supply_step on the extracted front end, fast mode: 0.016 C at tt (3.3 V, step down first),
       0.008 C at ss_cold (3.0 to 3.1 V and back) and 0.020 C at ff_hot (3.6 to 3.5 V and back),
       against 24.9 C at tt before the change. Through the steps V(RBE) leaves V(VBE) by at most
       4.1 mV, VDD - PG moves by at most 2.2 mV and VDD - PB by 1.1 mV. Each judged pair starts
       0.49 to 0.85 us after its step edge ends; the step down at ss_cold delays its edge most.
     - ``signoff sim signoff/rieka_duty.toml supply_step --corner tt`` (and ss_cold, ff_hot) at
       commit bbf5b03
   * - R17, T3
     - The CI run at bd99317 ends SIGNOFF PASS for both configurations in 61.4 minutes and 345
       CPU-minutes on eight cores, against 30 minutes and 200 CPU-minutes: not met, in
       signoff/pending. A 200-sample mismatch run shared four of its cores for its first 35
       minutes. A fast-mode reading at tt now takes about 120 s and 6,387 timepoints (184 s and
       7,061 with the first operating point start): it starts in a low phase, which saves an
       edge, and solves with KLU. The planted faults took 277 s against about 33 minutes, since
       the stability bench starts from an operating point, and the model bench 6 to 8 minutes a
       corner against 11.5 to 14.3. An OUT edge still costs about 780 steps against about 600:
       only the charge tolerance moves it, and with its default the kit's resistor model stops
       runs ahead of comparator decisions when the extracted capacitance sits on its terminals.
     - The CI run at bd99317 and the README's CPU table; ``make typical``
