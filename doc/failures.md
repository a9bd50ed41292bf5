# Design failures

Each entry gives what failed, its cause and the fix. The runs named are schematic simulations made here.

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

## Whole circuit

- **The I_BE loop oscillated with the PTAT compensation.** With a 1.35 pF Miller capacitor the I_BE loop swung RBE from 0 to 2.5 V at about 70 kHz, because its feedback factor is about twelve times that of the PTAT loop. Fix: its own Miller capacitor (86 um square, about 11 pF).
- **Transients stopped with "timestep too small" at start-up and at comparator decisions.** The kit's MOS and npn models failed to converge on any step that landed across a fast event once the step was longer than about 50 ns (seen at -40 °C at 15 to 70 us into start-up, and at the first comparator decisions). Tried without success: trap integration, maxord=2, gmin, npn self-heating off. Fix: every whole-circuit transient is run with at most 50 ns steps, with rshunt=1e12 and itl4=100 in the options. This makes a fast-mode reading cost about 100 s of CPU at tt.
