# Design failures

Each entry gives what failed, its cause and the fix. The runs named are schematic simulations made here.

## Front end, bias and amplifiers

- **A dummy npn with every pin on VSS broke the operating point** ("too many iterations"). Fix: the dummy npns are left out of the simulation netlist (spice_ignore); the layout keeps them, so LVS must account for them.
- **The npn13G2 self-heating node went to NaN** in the operating point. Fix: selft=0 on the front-end npns, set through a per-instance format; the heating it removes is under 5 mK at these currents.
- **The closed PTAT and I_BE loops have no operating point that ngspice finds from scratch.** Fix: the stability bench holds the Miller nodes and gate lines through 1 MH inductors, open above 1 kHz, at levels first taken from a start-up transient and now from an operating point (Whole circuit, below).
- **A 10 uA kick stalled the -40 °C start-up, and a kick with an inverter stage made the DC sweep jump.** Fix: a single PMOS kick on PG. A weaker kick (about 2 uA) was tried after the CI run and is not in the design yet.
- **PC picked up the PB swing through the mirror cascodes.** Fix: 2.4 pF of decoupling on PC and on NC.
- **The I_BE loop crossed above the 200 kHz transit frequency of its W=10u L=60u converter units.** Fix: IBB of 0.5 uA, an 11 pF Miller capacitor and a 120 kohm nulling resistor (crossover 34 to 117 kHz).
- **The PTAT pair error was 519 uV at ff_hot**, with the NMOS cascode and the output mirror near triode. Fix: a two-diode cascode bias that tracks the second-stage gate, and a wide output mirror (1.7 to 4.9 uV).
- **The I_BE amplifier's offset was 4.7 mV sigma** against the 0.5 mV of the budget (20 samples at tt), and the chopped PTAT instance, with the same small devices, left a second-order residual of about -1 °C in the pair. Together they gave the mismatch row's mean of -1.03 °C and sigma of 1.71 °C. Fix: the input pair, top sources, folding sinks, tail, load and nulling resistor of the one amplifier cell are instance parameters. The input pairs run near weak inversion (gm/I about 18 to 20), and each instance has its own sizes. The breakdown bench gives the figures of each instance alone (doc/design_review.rst, R8 and S6).
- **The folding sinks and NMOS cascodes had no headroom at ff_hot.** With sinks near V_DSsat of 0.25 V in the first resized I_BE instance, and the PTAT instance's cascodes 13 mV inside V_DSsat even before the change, the transfer bench at ff_hot showed margins of -13 to +44 mV at 125 °C. Fix: sinks sized for V_DSsat under 0.2 V at ff_hot, wider NMOS cascodes (2u/2u), and the diode under the cascode bias and its copy 8u/2u, which lowers the folding node by about 40 mV. The margins outside the swap gaps are now 28 to 80 mV at ff_hot. In the break-before-make gap of each chopper swap the PTAT cascodes still leave saturation for about 40 ns, which the figure leaves out.
- **xschem writes no parameters on the .subckt line of a cell netlisted as the top.** Neither the schematic's template nor a symbol's template reaches it; only the @ tokens ahead of @symname in the symbol's format are copied there. Fix: cells/amplifier.sym carries the size defaults as such tokens (`@w_in=64u ...`), and `make netlist` rebuilds the amplifier when the symbol changes.
- **A twice larger Miller capacitor moved the nulling zero into the I_BE loop's band.** With 120 kohm in series with 22 pF, the left-half-plane zero fell to about 66 kHz, the loop gain flattened near 0 dB, and the I_BE loop crossed at 474 kHz with 50.8° at tt and -40 °C. Fix: the nulling resistor's length is an instance parameter, 230 um (about 60 kohm) in the I_BE instance.
- **Larger I_BE devices cost margin and start-up.** An input pair of 60u/15u and sinks of 20u/80u in the I_BE instance brought its margin down to 67 to 72° and left the I_BE loop unsettled after the stability bench's 100 us start-up at -40 °C. The I_BE instance ended with a 50u/12.5u pair and 22u/44u sinks at a lower current (top sources at half the input pair's current), for 71.7° or more.
- **PG and PB did not follow the supply.** A 100 mV supply step with a 1 us edge moved VDD - PB by 87 to 95 mV and VDD - PG by 53 to 60 mV, and V(RBE) left V(VBE) by up to 260 mV for about 75 us (supply_step at tt, before the fix). Cause: the first stage's output mirror and the second stage were n-channel devices on VSS, and the Miller capacitor held OUT against the second stage's gate, so at high frequency OUT stayed with VSS while the PMOS gates it drives sit on VDD. Fix: the amplifier is turned over. The top sources are now the chopped output mirror, the folding sinks are biased from copies of the tail and the top sources, and the second stage is a p-channel device on VDD with an n-channel load. The Miller capacitor then ties OUT to a node that follows VDD, and the gate line's own capacitance is to VDD as well.
- **Cascode compensation through P1 and P2 made both loops oscillate.** This was tried first, with the capacitor's far plate on the cascode source that feeds Y, steered by CHOP in the PTAT instance, and the nulling resistor left out. The cascodes carry only the top-source current (0.27 uA in the PTAT instance, 63 nA in the I_BE instance), so their gm (4.1 and 1.3 uA/V) is below the loop's feedback factor times the input pair's gm (about 3.6 and 14 uA/V). Above gm/Cc the cascode limits the capacitor's current, and the loop gain levels off near 0 dB in the PTAT loop and about 20 dB above it in the I_BE loop. Both loops oscillated in the stability bench's start-up at tt and -40 °C (PG from 2.03 to 2.43 V, PB from 2.0 to 2.6 V). Some 30 times the top-source current in the I_BE instance would have been needed, and its offset would have gone well past 0.5 mV, so the amplifier was turned over instead (above).
- **The second stage's load pulled the cascode bias node.** With the n-channel load first biased from M (MDM at IBIAS/4, 448 um of load width in the I_BE instance), the load's gate-drain capacitance coupled each supply edge on OUT into M by about 4 mV. The load current moved by 0.65 uA, and PB lagged the supply by 7 mV and V(RBE) by 22 mV (the converters alone, tt, 27 °C). Fix: the load has a 4u/2u diode of its own at IBIAS, whose gm holds the load's gate within about 0.1 mV. PB then lags by under 1 mV and V(RBE) by under 3 mV.

## Mirrors and integrator

- **NMOS-only steering gates stopped conducting at the top of the ramp.** At ss_cold (3.0 V, -40 °C) the n-channel gate with VDD on it stopped passing I1 above INT = 1.93 V, because of body effect. Fix: transmission gates whose p-channel halves are driven through two inverters inside the mirrors cell, so both halves are on in the gap. I1 is now flat to 0.002 % from 0.9 to 2.1 V (mirrors_dc at ss_cold).
- **A floating C_slow broke the operating point.** With the slow-mode capacitor disconnected and floating in fast mode, gmin and source stepping failed and the fallback left the first point 11 % off. Fix: an NMOS holds the top plate of C_slow at VSS in fast mode.
- **The follower coupled charge into INT.** A 10u/4u follower input pair pushed about 4 fC through its gate capacitance into INT when the follower recovered after each break (2.05 fC per edge). Fix: a 4u/1u pair and 0.5u steering gates (1.6 fC, edge_charge at tt).
- **The follower had 21° of margin in the gap.** 6 pF or 48 pF behind about 6 kohm of on-gates put a pole-zero pair below the crossover. Fix: 50 kohm of rppd on each side of the steering gates, a 1.25 uA output stage, and 2u/2u load and output devices (at least 64°, follower bench).
- **Slow-mode switch leakage at 125 °C.** In fast mode the switch leaked into the grounded C_slow and spoiled I1 flatness (0.028 %). Fix: a 1u/1u switch (0.007 %).
- **The quarter copy of I_BE is 3 % high.** Four series units give I_BE/31.0 in the kit's model, not I_BE/32. Not fixed in the cell: the R_BE/R_PTAT ratio absorbs it.

## Comparator, toggle and phases

- **The comparator tail collapsed.** With IN far above the reference, D2 rose to the tail voltage and recovery was slow. Fix: a clamp device from D2 to D1.
- **Double edge at ff_hot.** Switch charge kicked the reference past IN by about 40 mV and the second stage stalled mid-rail. Fix: 200 fF on the reference node.
- **A latch settled in the wrong state across one long time step.** With the default chgtol, ngspice took one 4 ns step across the whole comparator-to-toggle chain. Fix: chgtol=1e-15 in every run, 30 fF hold capacitors and weak keepers in the toggle.
- **"Timestep too small" at the comparator decision.** A Schmitt stage after the first stage switched so fast that every retried step failed. Fix: the Schmitt stage was removed; hysteresis comes only from the switched reference taps.
- **A ratio sense released OUT while the supply was still ramping.** The first loop sense compared a copy of I_BE with eight times a copy of I_PTAT and latched READY at the end of its delay. At 125 °C I_BE is only 2.2 times I_PTAT, and the PB line falls behind a 100 us supply ramp by up to 0.34 V without reaching that ratio, so READY rose 50 us into the ramp at 1.65 V and the first pair after the supply reached 3.0 V read 37 °C low (startup, tt, 125 °C). A PB level sense, added next, moved READY only to 2.2 V (68 us). Fix: the ready cell senses the slope of PB instead, through 1.5 pF into a diode that is biased at I_PTAT/130, so the settling delay starts only when PB has stopped rising faster than about 5 mV/us, whatever the temperature. The PB level sense stays, and holds READY low only until PB is 0.7 to 0.8 V above VSS.
- **The threshold ladder lagged a supply step by about 1 us.** Each of the 21 rppd units had nine bends (260 kohm, 5.5 Mohm in all), and the ladder's capacitance to the substrate and the 200 fF on REF gave its taps a time constant near 1 us. After a step up whose edge ended 0.2 us before a rising edge of OUT, the lower threshold was still 25 mV short of its new level when the comparator fired, so the judged pair started 25 mV low and its first high phase ran 0.45 us long, 1.5 °C in all (supply_step at tt, on the turned-over amplifier). Fix: one bend a unit (51 kohm, 1.1 Mohm in all, 2.4 uA more supply current) and the 200 fF on REF split into 100 fF to each rail. The taps now come within 0.3 mV of their new level 0.2 us after a 1 us edge.

## Whole circuit

- **The I_BE loop oscillated with the PTAT compensation.** With a 1.35 pF Miller capacitor the I_BE loop swung RBE from 0 to 2.5 V at about 70 kHz, because its feedback factor is about twelve times that of the PTAT loop. Fix: its own Miller capacitor (86 um square, about 11 pF).
- **Transients stopped with "timestep too small" at start-up and at comparator decisions.** The kit's MOS and npn models failed to converge on any step that landed across a fast event once the step was longer than about 50 ns (seen at -40 °C at 15 to 70 us into start-up, and at the first comparator decisions). Tried without success: trap integration, maxord=2, gmin, npn self-heating off. Fix: every whole-circuit transient is run with at most 50 ns steps, with rshunt=1e12 and itl4=100 in the options. This makes a fast-mode reading cost about 100 s of CPU at tt.
- **Slow-mode transients stopped with "timestep too small".** With 0.1 us steps and trtol=1, every slow-mode run of the speed bench stopped between 10 and 360 us, the startup bench's slow runs stopped at five of six points, and the 3.6 V supply run stopped 9 to 15 us into start-up at -40 °C (first CI run). Cause: in the bench, not the circuit. Each of these was the second transient of its deck, after `alterparam` and `reset`, and `reset` reloads the circuit with the deck's own options only, so the `option trtol=1` of the control section was lost; the same start-up with the default truncation tolerance stops at the same place in a first run. Fix: first every deck set trtol=1 again after `reset`; now each whole-circuit deck carries it as a deck option (`.option trtol=1`), which `reset` keeps, and a second run of a deck at -40 °C goes through with it. Every slow-mode and supply run then goes through: at tt and -40 °C the speed bench gives 23.8 kHz, 3.07 kHz and 0.050 °C between the speeds, and the supply bench 0.015 °C (CI run at the commit "Set trtol again after each reset in the benches, ...").
- **The linearity deck ran over the 30-minute limit of a run.** Seven fast-mode readings in one deck took more than 30 minutes with eight runs sharing the cores, so the sign-off stopped it after six temperatures. Fix: minutes = 90 for that bench.
- **Both first planted faults crashed instead of failing a figure.** With the Miller capacitor of the PTAT amplifier left out, the loop oscillates through the stability bench's settling transient, which then reports that the I_BE loop has not settled (4 of 6 runs). With CHOP taken from the undelayed tap, the logic run at tt stops with "timestep too small". Both stayed in as listed misses, and two more faults were added that keep the runs alive: a Miller capacitor entered at half its width (20 to 35 degrees at the six points), and swapped clock phases in the toggle flip-flop. Both first faults are caught now: chop_tap by the logic bench (4 gap errors at every corner in the CI run at 9212e55), and no_ptat_miller_cap by the stability bench, since its holds are released to the loops' DC solution (below).
- **The planted fault without the PTAT Miller capacitor still ended in an error once the holds were averaged.** Without the capacitor the PTAT loop relaxes through the stability bench's start-up at about 150 kHz, with PG between 1.23 and 2.66 V and CMA between 0.015 and 0.92 V (tt, -40 °C). Averaged over the last 50 us, CMA comes to 0.14 V against 0.67 V at rest, where the output stage is cut off, so both loop gains held there stayed below -60 dB and neither crossed 0 dB. Fix: the bench starts from the averages and releases the holds in a DC sweep to under 1 pS, the Miller nodes first and the gate lines after them, and measures both loops at the DC solution that the sweep ends on. No capacitor takes part at DC, so the faulty copy lands on the healthy circuit's levels to within 10 uV and its PTAT loop crosses at 1.0 to 1.4 MHz with -79.4 to -91.8° (tt, ss_cold and ff_hot at -40 and 125 °C), while the healthy margins move by under 0.002°. Two traps were met on the way. An operating point taken straight after the transient lands on another solution with about 5 uA in the PG hold, so the circuit is reset before the sweep. A sweep that released all four holds together ended on the core's low-current solution (PG at 2.41 V) in one faulty run.
- **The speedchange bench never set its switch time.** Its measure of the last falling edge used {vdd/2} inside .control, which ngspice does not evaluate, so the measure failed and alterparam got no value (a unit suffix in the following let was mended to 1e-6). Its first transient, 120 us, also ended before the first falling edge of OUT after start-up (the first edge comes at about 123 us at tt). Fix: the measure compares OUT with a node at half the supply, the first transient runs 200 us, SPEED falls 10 us into the last low phase, and the post-script refuses a run in which OUT was high at the change.
- **Bench runs read a stale netlist.** `signoff sim` reads build/netlist/ as it stands, and a bias netlist written from a trial schematic (a weaker kick) was still there after the schematic was put back, so the first per-corner runs of the mended benches simulated that trial bias cell. Their figures were dropped; the documented ones come from the CI run, which netlists from source. Fix: `make netlist` before any `signoff sim` run.
- **A looser relative tolerance broke slow-mode start-up.** With reltol=1e-3 a fast-mode reading at tt took 80 s of CPU against 137 s, and the pairs moved by under 1e-6 of duty, but the slow-mode start-up stopped with "timestep too small" at 15 us (tt, 27 °C) and the speedchange run at 505 us, both in the npn13G2 of the front end; reltol=3e-4 stopped at 234 us. Fix: none in the benches; every run keeps reltol=1e-4, and the cost of a reading is cut by ending each run on a count of OUT edges instead.
- **Every ngspice run took two threads.** The kit notes ask for `set num_threads=1` in every run, and no deck had it, so the kit's OSDI devices loaded on two threads: the typical deck at tt took 293 s of user time for 149 s of wall time (measured here with /usr/bin/time, eight runs sharing the cores). In CI, where eight runs shared eight cores, each run still got about one core, so the README's CPU table, read from each run's wall time, stayed close per bench, and the CI runs' user time (430 and 469 CPU-minutes) was the true total. Fix: `set num_threads=1` opens every deck's control section and the decks that tools/breakdown.py writes; the same run then took 189 s of user time, with the same pairs to 1e-6 of duty, and the next CI run took 396 CPU-minutes of user time against 469 (16 % less) in about the same per-bench wall times.
- **Looser step control stopped the slow-mode start-up again.** Tried as the next lever on the cost of a reading, on the typical deck at tt (single-threaded, eight runs sharing the cores): the default chgtol (1e-14) cut the fast-mode reading from 189 s to 133 s (10,078 timepoints against 15,474, the same pairs to 1e-6 of duty), but the slow-mode start-up stopped with "timestep too small" at 234 us, in the comparator's latch as it decides the edge that releases OUT; a 1 us longest step (`tran 1u`) stopped at 119 us fast and 47 us slow; trtol=7 changed nothing; selft=0 on the extracted npns did not help (slow mode stopped at 346 us) and moved the duty by 3.3e-5 (0.013 °C). chgtol=1e-15 was brought in for a latch that settled wrong across one long step (comparator, above). Fix: none; the options stay, and the cost stays in signoff/pending.
- **The first supply_step deck missed the rising edges it aimed at.** It ended each edge 0.5 us before the rising edge that the last period predicts. The lower threshold divides VDD, so the step itself moves that edge by the threshold's change over INT's slope. With the faster ladder the step up at tt ended 0.15 us after its rising edge, and the pair judged was the next one, 33 us later. The deck's first measure of the low phase also counted falling edges from t = 0, where OUT and VDD/2 cross once at the first point, so it took INT's slope from a high phase. Fix: the predicted edge is moved by the lower threshold's share of the step (INT at the last rising edge over the supply) over INT's slope in the last low phase, found from the last falling edge. A step down at ss_cold (3.1 V, -40 °C) delays the edge by 1.8 us, more than its 1 us edge and 0.5 us lead, and fired before the step began, so such a step now starts 0.1 us before the predicted edge and the pair starts later than 0.5 us after the edge. The post-script refuses a judged pair that starts more than 2 us after the edge.
- **The whole circuit had no DC operating point, even from a settled state.** With INT and the latch nets held by `.ic` and every other node given as a nodeset from a settled transient (tt, 27 °C, extracted front end without its dummy npns), Newton, gmin and source stepping failed, and the transient operating point stopped with "timestep too small". Holding PB and the I_BE Miller node alone did not help. Holding PG and the PTAT amplifier's second-stage gate (Y, which the Miller node CMA follows at DC) did: Newton then finds the I_BE loop by itself, to 0.2 uV between RBE and VBE. Fix: bench/start.inc holds PG at VDD - 0.99 V and Y at VDD - 0.75 V (0.62 V before the amplifier's second stage became a p-channel device on VDD) with the latch nets and INT, and releases them at t = 0. The PTAT loop takes up what is left before the first rising edge. At ss_cold the held PG leaves the unit current 26 % low and at ff_hot 17 % high (typical deck at 27 C), and the two overlapping pairs of each run still agree within 4e-5 °C.
- **The first start check read dV_BE across R_PTAT.** That drop is the PTAT loop's I R, not the npns' dV_BE, so with PG held it read 0.74 of (kT/q) ln 8 at ss_cold and stopped a good start. Fix: the check takes V(TA) - V(TB), the two npn sides.
- **A `>` inside a `let` of the control section is a redirection.** The first check wrote files named after the rest of the line and failed on the expression. Fix: the comparisons use `lt`, `gt` and `and`.
- **The default charge tolerance stops comparator decisions.** With a start from the operating point, chgtol=1e-14 cut a fast-mode reading at tt from 7,799 to 5,017 timepoints (an OUT edge from 700 to 950 steps down to 400 to 560) with the pairs within 5e-5 °C, and the linearity bench at ss_cold gave the same seven duties to five digits (deviation 0.11380 against 0.11376 °C, 36,004 timepoints against 55,508). But every slow-mode run stopped with "timestep too small" in an npn13G2 of the front end at the first comparator decision (55.7 us at tt), and so did two mismatch samples out of two in fast mode, at a later decision (40.6 and 105.7 us); with 1e-15 both samples run through. trtol=7, gmin=1e-11, trap integration and the npns' default self-heating each moved the stop or left it, and none removed it. chgtol=1e-13 stops fast mode at the first chopper swap, and reltol=3e-4 at the first comparator decision; trtol=7 alone changed nothing (the same 7,799 timepoints). Fix: none, every run keeps chgtol=1e-15. The ramps between edges take steps of up to 0.3 us in fast mode (7,061 timepoints against 7,799 at tt, and 4,269 against 5,017 at chgtol=1e-14 with the pair 1.2e-4 °C apart) and 0.4 us in slow mode (9,196 against 16,306, 4e-5 °C apart). The startup bench, which ramps the supply, keeps 0.1 us steps: with 0.3 and 0.4 us its slow-mode run at ff_hot and -40 °C stopped with "timestep too small" 120 us into the start-up. Later runs on the first 27 us of the typical deck at tt, 0.3 us steps, narrowed the cause. The stop comes from the extracted capacitances on the inner nodes of the front end's rppd strings: with those 72 capacitors left out the run goes through both edges at 437 steps an edge, while leaving out the floating metal nets (or folding them into their neighbours), the capacitances of the signal nets or those of the cascode nodes changes nothing. No solver setting removed it: KLU, itl4 from 10 to 500 (6,500 iterations at the last point), abstol=1e-11, vntol=1e-5, gmin=1e-10, rshunt=1e9 and postsim=1 on the extracted resistors all stop at the same point, 0.1 us ahead of the first decision (trap did so at chgtol=1e-13), pivrel=1e-2 loses the operating point, and maxord=1 runs through at 2,636 steps an edge. With the front end's rppd units swapped for plain 10.9 kohm resistors, every extracted capacitor kept, the run goes through at 436 steps an edge, so the stop lies in the kit's resistor model with capacitance on its terminals. Neither its own parasitic capacitors (c1=c2=0), nor its thermal node, thermal conductance or depletion potential change it. A slow-mode start-up with 0.2 us steps stopped the same way at ff_hot and -40 °C, 1.65 ms in. The schematic front end runs through with chgtol=1e-14.
- **The stability bench's operating point start fails at one crossed point.** `signoff sim bench/crossed.toml stability` at e2eb50f met both margins at nine of its ten points, but with ff devices, wcs passives, 3.6 V and -40 °C the held operating point failed gmin and source stepping and the transient fallback, and the release sweep then stopped at 29 V with timestep too small in a front-end npn13G2. The bench reported no margin there. The start-up transient it replaced had met that point. Fix: none yet; the point stays open in signoff/pending.
- **A start at mid-supply in a low phase left the first pair unsettled.** Started low, a reading saves its first falling edge, but with INT held at half the supply the first rising edge came 6 to 10 us after release. The CI run at 124fd6b stopped on the pair check twice: 0.0052 °C between the first two pairs of the drawn front end's typical run at ff_hot and 27 °C (first edge at 7.6 us) and 0.0080 °C in the fast reading of the speed bench at tt and 125 °C (6.2 us). Fix: INT starts at 0.6 of the supply, just under the upper threshold, so a whole low phase passes first. At ff_hot and 27 °C the first edge then comes at 14.4 us and the pairs agree within 0.00004 °C.
- **The noise estimate's operating point missed the I_BE loop at ss_cold.** On the turned-over amplifiers the converters' 100 us start-up, whose last point gives the nodesets, left V(RBE) 0.2 V below V(VBE) at ss_cold with PB still falling by 3.5 mV/us, so the operating point landed with the I_BE loop open (-0.648 V) and the model bench stopped at ss_cold, after its agreement figure (0.055 °C), in the CI run at 589602f. Fix: the start-up runs 200 us; at ss_cold the loop then sits within 2 uV, and the noise operating point closes both loops to 2 uV (the settle and noise decks of that run, run again here with the longer start-up).
- **The stability bench's start-up transient made the planted fault ten times dearer than a clean run.** Without the PTAT Miller capacitor the loop oscillates through the whole 200 us start-up, so a faulty run took 491 to 671 s of CPU in the CI run at 589602f, and 724 and 550 s at tt here (-40 and 125 °C) against 47 to 80 s for a clean run. At tt and -40 °C that faulty run also gave no margin, because the release sweep's first point failed gmin and source stepping and landed with CMA at 3.29 V. Fix: the bench starts from the transient operating point with PG and Y held by `.ic` and the holds open. Three traps were met on the way, all at ss_cold and -40 °C. With PG at VDD - 0.99 V (2.01 V, against 1.971 V at rest) the release sweep did not find the loops' solution: after a reset its first point failed gmin and source stepping and the transient operating point, and the sweep ended with the I_BE loop open (RBE 0.49 to 0.54 V below VBE) with or without nodesets on PG and Y (with them and a sweep from 12 V the first point had not converged after 20 minutes). Without the reset the sweep ended on the core's low-current solution (PG at 2.28 V, dV_BE at 1 % of (kT/q) ln 8). PG is therefore moved between operating points by a secant search until the PTAT amplifier's inputs agree within 1 mV, which takes two or three operating points of about 6 s each. From that start the sweep still ended at zero current (PG at 2.97 V) after a reset without nodesets, and on the low-current solution without a reset, so it runs after a reset with nodesets on PG and Y. The `stop after 2` that ends each start also stays in force for later analyses, and the first sweep stopped after two points, so it is deleted after each start. The six margins are now those of the transient start to the printed digit (PTAT 64.72 to 78.12°, I_BE 67.02 to 75.44°), a clean run takes 33 to 64 s of CPU, and without the Miller capacitor a run takes 36 to 70 s and the PTAT loop gives -70.2 to -82.6° at all six points. The eight .ac runs, each with its own operating point from scratch, are now most of a run's cost.

## Drawn front end

- **The npn13G2 straps missed the kit cell's bars by 0.07 um.** Magic's bounding box of a cell read with `gds readonly true` leaves out the implant layers, so placing the kit's npn13G2 and Magic's rppd by their GDS corners shifted them (0.07 um and 0.2 um), and the straps ran into the bars (M1.b) and left the dummy bases open in LVS. Fix: frontend.tcl places both by the corners that Magic sees.
- **Magic's generator left one instance of each device at the origin.** magic::gencell_create places the cell it makes, so the first unit, cascode and rppd stood on top of each other at (0, 0) and failed DRC. Fix: each of these is deleted as soon as its definition is made.
- **Latch-up rule LU.a on every unit source.** With the n-tap ring alone around the row, the middle of each 20 um wide unit lay more than 20 um from a well tie. Fix: an n-tap strip between neighbouring units, tied to the VDD rail.
- **Contacts at the edge of the tap rings (Cnt.c, Cnt.g2).** A ring painted as contact alone gets cuts flush with its diffusion. Fix: a 1 um diffusion ring with a 0.6 um contact ring inside it.
- **The stability bench's start-up was too short at a crossed corner.** With ff devices and wcs passives at 3.6 V, the I_BE loop was still slewing after the bench's 100 us start-up transient (PB drift 11 to 15 mV over its last microsecond), so both runs stopped before the .ac analysis (make crossed, corner ff_hot_wcs). Fix: the start-up transient runs 200 us; the margins there are then 75.5 and 77.4 degrees (PTAT) and 80.5 and 83.1 degrees (I_BE) at -40 and 125 °C, and tt is unchanged.

## Model

- **No DC operating point of the extracted front end.** With signoff's extracted netlist (tt, 27 °C), Newton from the start-up nodesets failed, and so did gmin and source stepping, also with selft=0 on every npn and itl1=2000, both with the converters' own amplifiers and with ideal servos in their place. The fallback transient op landed with the I_BE loop open (2.48 V at RBE against the npn's 0.65 V). The cause was the 28 dummy npn13G2 of the extraction with every terminal on VSS, the same trap that the schematic avoids with spice_ignore. The same op converges at once on the extraction less those dummies, with or without selft=0 on the others, and fails with them in whatever selft is. Fix: `make layout` writes that netlist (layout/simnet.py), with selft=0 on the remaining npns as in the schematic, and both configurations simulate it through the front end's extracted key. The noise estimate and the breakdown bench now run on the extracted front end. From the start-up nodesets the converters' op gives V(RBE) - V(VBE) = -0.19 uV in state a_high, and the resolution estimate at tt is 0.0319 °C rms on either front end (0.031894 against 0.031893 °C on the schematic, with the same timing block at 27 °C). The breakdown bench at tt (30 seeds) gives the same npn, NMOS and amplifier sigmas on both, and 0.231 °C for the sg13_hv PMOS against 0.321 °C on the schematic. The extraction lists the front end's PMOS in another order, so each seed gives them other draws. Over 200 seeds of the PMOS case alone the two agree (0.343 against 0.331 °C). The model keeps its front end, converter and swap figures from the chopped transient of the converters (model/blocks.py), which needs no operating point.
- **Slow ramps through the comparator stopped on "timestep too small".** The static-threshold ramps of model/timing.py stopped at the comparator edge at 0.1 mV/us (tt, 27 °C), at 0.5 mV/us with the mirrors cell on INT, at 0.5 mV/us at -40 °C, and in the model bench's first run at 0.5 mV/us at 40 °C. With long steps up to the edge, ngspice also flipped the comparator up to 15 mV early. Fix: one pass at 5 mV/us, slow only in a window around each threshold with 200 steps across it, and the timed runs load PHASE and PHASEB with the steering gates' capacitance in place of the mirrors cell. The threshold error of the single pass (about 3 mV) does not reach the model, because the delays are measured from the same levels.
- **Slow-mode delays lost their edges.** The timed ramps of slow mode (3 mV/us at -40 °C) ran with steps of 1.3 us, longer than the 0.3 to 0.6 us delays, and with a threshold a few mV off, the crossing fell after the PHASE edge that it caused, so the run found no edge after it (budget bench, tt, -40 °C). Fix: at most 20 ns steps in the timed ramps, and the edges are searched between the turns of the ramp, not only after the crossing.
- **The first model read 0.12 to 0.16 °C high.** Its currents came from the converters with INT held at mid-supply, which match the whole circuit's to seven digits, and it used one capacitance at INT for both phases (model bench, tt, first run). A run of the whole circuit with a sensor at the mirrors' INT port showed why: each copy's own node, behind its steering switch and 50 kohm of rppd, rides on INT only in its own phase and on DUMP in the other, so INT carries 12 fF more in the low phase than in the high one (6.071 against 6.083 pF, tt). That lengthens the low phase by 0.2 % and moves the duty by about -5e-4 (-0.19 °C at 0 °C, tt). Fix: the timing block measures the capacitance at INT in each phase, and the model charges each phase on its own; the model then reads 0.01 to 0.07 °C low at every corner.
- **The model bench stretched CI to 102.6 minutes.** The sign-off starts runs in the order of the rows, and model_agreement is the last locked row, so the model bench started 46 minutes into the whole-circuit runs and then ran its five fast-mode readings one after another, 27 to 30 minutes per corner with most cores idle (CI run at 9212e55). Fix: the five readings run side by side with the block runs, one single-threaded ngspice run each; the model bench at tt then took 7 minutes of wall time instead of 19, with the same figures.
- **ngspice numbers its noise plots across analyses.** After two DC sweeps the spectra of the first noise analysis were in noise2, and `setplot noise1` failed. Fix: `setplot previous` right after the analysis, whose current plot is the integrated noise.
- **A 15 us lead-in from the held operating point was too short.** The first converters run that started from an operating point, with PG and the PTAT amplifier's second-stage gate held as in bench/start.inc, began chopping 15 us after their release. The I_BE loop was still ringing then (59 uV between RBE and VBE at ss_cold and 125 °C), and state a's discharge current at the end of the lead-in stood 2.2e-4 (ss_cold, -40 °C) and 6.0e-5 (ff_hot, -40 °C) of itself away from the chopped one, so the model bench stopped at ff_hot on its start check. The pair still read within 1.2e-4 °C of the earlier four-period run from a supply ramp. Fix: a 30 us lead-in, after which the two currents agree within 5e-6 at all five temperatures at tt, ss_cold and ff_hot, and the model reads within 1.1e-5 °C of the earlier run.
- **Slower drive edges saved nothing.** Converters runs with 4 and 8 ns edges on the PWL lines, against 2 ns, took 2,251 and 2,243 timepoints against 2,234 (ss_cold, -40 °C), since the short steps at each edge follow the switches and mirrors rather than the edge. The swap and edge charges moved by 30 to 90 %, 0.0004 and 0.0012 °C of reading. A 300 ns longest step instead of 100 ns cut the timepoints to 1,657 but the CPU time by about 12 %, and moved the I_BE loop error by 0.1 % and the reading by 2.8e-5 °C. Fix: none, the edges stay at 2 ns and the longest step at 100 ns.
- **Block runs from a script of one's own found no MOS models.** ngspice started outside `signoff sim` reads no .spiceinit, so it loads none of the kit's OSDI models and stops with "Unable to find definition of model" on the first PSP device. Fix: such a script sets SPICE_USERINIT_DIR to the spice folder that `signoff sim` writes (build/signoff/rieka_duty.sim.BENCH/spice).
