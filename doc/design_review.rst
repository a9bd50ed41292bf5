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

Results
-------

RESULTS_HERE
