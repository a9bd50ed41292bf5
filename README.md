# rieka-duty

rieka-duty is a temperature sensor macro for the IHP SG13G2 process. It sits on the die of an
automotive or industrial actuator chip and puts out one pin whose duty cycle is linear in die
temperature from -40 to 125 °C, so any timer capture can read it without a shared clock. It runs
from 3.0 to 3.6 V on sg13_hv devices, npn13G2 transistors, rppd resistors and cap_cmim capacitors.

The circuit is an asynchronous charge-balancing relaxation oscillator. Two npn13G2 sides of 16
unit devices each are biased 8:1 from a unit array of cascoded PMOS sources. An amplifier servos
the array gate until the drop on R_PTAT equals dV_BE, and a second amplifier forces V_BE across
R_BE. Cascoded mirrors form I1 = I_BE - I_PTAT and I2 = 3 I_PTAT - 0.25 I_BE at 1/8 scale, which
charge and discharge the integrator node INT in turn. A comparator with switched thresholds flips
the phase, so I1 t_high = I2 t_low and the duty cycle is M = I2/(I1 + I2). At every rising edge of
OUT a toggle flip-flop swaps the 8:1 ratio between the two sides and chops the PTAT amplifier in
its output mirror (Pertijs and Huijsing, *Precision Temperature Sensors in CMOS Technology*,
section 7.3.5), so amplifier offset, mirror mismatch and npn ratio error cancel over each pair of
periods.

```
                 PG                                   EIGHT, ONE
  bias ──► amplifier (PTAT, chopped) ◄── INA, INB ── chopper ◄──► frontend ── COPY ──┐
   │  kick on PG ──────────────────────────────────────────► (npn A, B; unit array;  │
   │                                                          R_A, R_B, R_BE)        │
   └──► amplifier (I_BE, held) ◄── VBE ── chopper                    ▲ RBE           │
              │ PB                                                   │               │
              └──────────────────────────► mirrors (copies, dump follower) ◄─────────┘
                                              │ INT
                      SPEED ──► integrator ───┴──► comparator ──► toggle, phases ──► OUT
```

## Use

```
make typical      # the whole circuit at tt, 27 °C, fast mode: duty, reading and frequency
make test         # netlists, unit tests, the whole sign-off, then the pending list
```

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, xschem, ngspice 45 and the `signoff`
command. `signoff` is the project's sign-off tool: `make test` runs `signoff run
signoff/rieka_duty.toml` on the whole configuration, and only its last line SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that fails stands in `signoff/pending`.

Other targets: `make line` fits the reading line at typical in fast mode into circuit/reading.inc.
`make sweep`, `make mismatch` and `make crossed` write long runs to runs/ as CSV, each row with the
commit it ran on (`+changes` where the work tree differed from it). `make crossed` runs each
block's shortest bench at the crossed corners of bench/crossed.toml (ss at 3.0 V and 125 °C, ff at
3.0 V and 125 °C, ff at 3.6 V and -40 °C, and ss and ff with the opposite passives), failures
included. `make r5` repeats review case R5, and `make netlist` writes the cell netlists to
build/netlist/. `make layout` draws the front end with Magic into
build/layout/frontend.gds, and `make picture` draws doc/frontend.png from it with KLayout.
`make model` and `make datasheet` are not built yet.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V |
| SPEED | input | high selects fast mode (16 to 48 kHz), low selects slow mode (2 to 6 kHz) |
| OUT | output | duty-cycle output, push-pull, 1 pF load in the testbenches |

A reading is one pair of periods that starts at a rising edge of OUT:
M = (t_high,1 + t_high,2)/(T_1 + T_2). It is converted to temperature by the line in
circuit/reading.inc. After a change of SPEED, a reading must start no earlier than the second
rising edge of OUT, because C_slow is held at VSS while it is disconnected and the first period
after the change is stretched.

OUT is held low after power-up, so that the first pair a timer captures is a true reading. The
ready cell raises READY 20 to 35 us after the PB gate line has stopped rising and stands at least
0.8 V above VSS, that is after the I_BE loop has finished slewing and the supply has stopped
ramping. The OUT buffer then releases OUT at the first comparator edge that starts a high phase
with READY up, never inside a phase. The comparator, the toggle flip-flop and the phase drivers
run throughout the hold, and a change of SPEED does not hold OUT again. The first output edge is
therefore a rising edge, and a pair can start at it.

## Results

The figures in the table come from schematic simulations with estimated wire loads, made before
the front end was drawn, except function_drawn, which simulates the extracted front end with
the other blocks as schematics. Since the front end was drawn, every whole-circuit row of
signoff/rieka_duty.toml simulates its extracted netlist, and the next CI run replaces these
figures.
"CI run" is `bash .ci/run` (`make test`, which runs `signoff run signoff/rieka_duty.toml` at the
corners tt, ss_cold and ff_hot) on a clean clone of main at the commit "Set trtol again after each
reset in the benches, ..."; it ended SIGNOFF OPEN. "Line run" is `make line`. "Front-end run" is
`signoff sim signoff/frontend.toml typical --corner C` at each corner, on the commit "Drawn
front end: Magic script, EXTBlock step, ...". The pending list in
signoff/pending holds every row that is not met. "Start-up runs" are `signoff sim
signoff/rieka_duty.toml startup` at tt, ss_cold and ff_hot on the commit "Hold OUT low at
power-up, ...", with OUT held until the loops have settled.

| figure | specification | result | run |
|---|---|---|---|
| duty at 27 °C, tt | 0.38 to 0.50 | 0.436 | CI run, transfer |
| span, 125 °C less -40 °C | 0.36 to 0.48 | 0.413 (ss_cold), 0.417 (tt), 0.420 (ff_hot) | CI run, transfer |
| deviation from the best-fit line, fast mode | at most 2.0 °C | 0.054 °C (tt), 0.114 °C (ss_cold), 0.041 °C (ff_hot) | CI run, linearity |
| frequency, fast mode | 16 to 48 kHz | 21.7 to 34.1 kHz | CI run, speed |
| frequency, slow mode | 2 to 6 kHz | 2.80 to 4.38 kHz | CI run, speed |
| slow less fast reading | within 0.3 °C | 0.045 to 0.145 °C | CI run, speed |
| pair-averaged mismatch error, 3 sigma | within 1.5 °C | mean -1.03 °C, sigma 1.71 °C over 30 samples, mean - 3 sigma -6.16 °C (not met) | CI run, mismatch |
| reading change, 3.0 to 3.6 V | within 0.3 °C | 0.012 to 0.020 °C | CI run, supply |
| supply current at tt | at most 80 uA | 41.8 uA | CI run, transfer |
| first edge after 3.0 V (a rising edge), fast / slow | at most 1 ms | 0.061 to 0.117 ms / 0.250 to 0.434 ms | start-up runs |
| first pair after 3.0 V less a settled pair, fast / slow | within 0.05 °C | -0.00023 to 0.00005 °C / -0.00002 to 0.0014 °C | start-up runs |
| PTAT loop phase margin | at least 45° | 50.8 to 62.8° | CI run, stability |
| I_BE loop phase margin | at least 45° | 91.5 to 103.6° | CI run, stability |
| logic errors | 0 | 0 at every corner | CI run, logic |
| model against transistors | at most 0.2 °C | the model is not built yet | |
| duty at 27 °C, extracted front end (function_drawn) | 0.38 to 0.50 | 0.4359 (tt), 0.4322 (ss_cold), 0.4382 (ff_hot) | front-end run |

The project's own rows, from the design review, hold I1 and I2 flat to 0.1 % over INT = 0.9 to
2.1 V (0.0021 to 0.0113 %), the charge into INT at 2 fC per edge (1.53 to 1.71 fC), the dump
follower's margin at 45° (64.4 to 65.4°) and its offset at 10 mV (0.19 to 0.20 mV), and the pair
after a change of SPEED at 0.3 °C: the pair from the second rising edge after SPEED falls in a
low phase reads 0.000005 °C from a settled slow-mode pair, while the pair from the first rising
edge reads 49.9 °C high (speedchange, tt); hence the rule at the SPEED pin. All are met in the CI
run. doc/design_review.rst gives each case of the review and its run.

The reading line in circuit/reading.inc has a slope of 0.002529 per °C and puts 27 °C at a duty
of 0.43596 (line run, tt, 3.3 V).

### Planted faults

Each fault is a patch in tests/faults/ that the sign-off applies to a copy. A Miller capacitor of
the PTAT amplifier entered at half its width drops stability_ptat to 20 to 35° at every corner,
and swapped clock phases in the toggle flip-flop give 8 logic errors at every corner (runs on
patched copies with `signoff sim`); the CI run catches both. Two earlier faults, the Miller
capacitor left out and CHOP taken from the undelayed tap, crash their runs instead of failing a
figure; they stay in as listed misses in signoff/pending (2 of 4 faults caught in the CI run).
Since the logic bench holds OUT for its first periods, the swapped clock phases give 9 errors and
CHOP on the undelayed tap runs through and gives 4 gap errors, at tt, ss_cold and ff_hot (logic
runs on patched copies, not yet a CI run).

### Drawn front end

The front end is drawn by layout/frontend.tcl, a Magic script that places the kit's devices and
wires them by hand, and `make layout` adds the EXTBlock layer that Magic leaves out of its rppd.
The cell is 313.5 um by 227.3 um (71,275 um²).

- The 32 npn13G2 (the kit's own GDS cell, Nx = 1) sit in a 10 by 6 array at a pitch of 6.7 um
  by 7.11 um. The inner 8 by 4 holds sides A and B four each per row, in the pattern ABBAABBA
  and BAABBAAB, so each side is symmetric about both centre lines. The outer ring holds 28
  dummies with every pin on VSS. Collector and base of each device are strapped and lifted to a
  TA or TB line on Metal3 over its row. The emitters share a Metal2 VSS rail per row.
- The 13 unit sources stand in one row in the order dummy, E, E, COPY, E, E, ONE, E, E, COPY,
  E, E, dummy (E on EIGHT), with each cascode straight above its unit. PG, PC, EIGHT, ONE and
  COPY run across the row on Metal3.
- The 30 rppd segments stand side by side in the order DD E B A E E E B A E E E E A B E E E E A
  B E E E A B E DD, where A, B and E are R_A, R_B and R_BE and D a dummy tied to VSS. Each joint
  of a string is a Metal3 line above or below the array.
- A p-tap ring surrounds the npn array, another the npn array and the resistors together, and an
  n-tap ring with a strip between neighbouring units surrounds the PMOS row in one n-well.

The drawn checks of signoff/frontend.toml pass: zero errors in the kit's KLayout deck, an LVS
match, and a capacitance-only extraction with 2356 fF of wiring capacitance. The planted fault
tests/faults/npn_on_side_b.patch lifts one side-A npn to the TB line, and LVS refuses it (15
emitters against 16 on side A).

The rows are judged on signoff's own extraction. That netlist writes each npn13G2 with its nx
only, so the kit's default self-heating (selft=1) is back, and it keeps the 28 dummy npns. Both
had stopped the schematic's operating point before (doc/failures.md), so this was tried before
the array was drawn, on a schematic copy with both changes, and again on the extraction: the
operating point is found at tt, ss_cold and ff_hot at 27 °C and at ss_cold at -40 °C. At 27 °C
ngspice reports once that the thermal limiter received NaN and then finishes by dynamic gmin
stepping. The tt duty is 0.4359, against 0.4360 on the schematic.

![drawn front end](doc/frontend.png)

### CPU time at tt

Wall time of each bench at tt in the CI run, with eight ngspice runs sharing eight cores, read
from the times at which each run started and last wrote its log.

| bench | what it simulates | time |
|---|---|---|
| transfer | three fast-mode readings, 360 us each | 12.9 min |
| linearity | seven fast-mode readings in one deck | 31.7 min |
| speed | a fast-mode reading, then 1.3 ms of slow mode | 9.1 min (27 °C) |
| mismatch | one fast-mode reading per sample | 4.9 to 5.0 min per sample |
| supply | two fast-mode readings, 420 us each | 10.9 min (125 °C) |
| startup | a 100 us supply ramp, then 0.5 ms fast and 2.3 ms slow | 9 to 12 min (start-up runs, two at a time) |
| speedchange | 200 us fast, then again with SPEED falling, 2 ms in all | 9.9 min |
| stability | a start-up transient and eight .ac runs | 0.5 min (125 °C) |
| logic | comparator, toggle and phases, eight periods | 0.6 min |
| edge_charge, follower, mirrors_dc | block runs of the review | 1.4, 0.4 and 0.1 min |

A fast-mode reading takes about 4 minutes, over the 60 s of CPU aimed at; signoff/pending says
why. The kit's transistor and npn models need steps of 0.1 us or less and trtol=1 to get through
start-up and the comparator decisions (doc/failures.md). The whole sign-off took 4240 s for the
rows and 407 s for the planted faults in the CI run.


## Layout of the project

| folder | contents |
|---|---|
| cells/ | the leaf cells as xschem schematics |
| circuit/ | the hand-written top level, the estimated wire loads and the reading line |
| bench/ | ngspice testbenches, one per row of the specification and per review case |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tools/ | the pair measurement used by the benches, and the line fit |
| tests/ | unit tests, planted faults (tests/faults/) and test inputs (tests/cases/) |
| layout/ | the Magic script of the front end, its EXTBlock step and its picture |
| doc/ | the design review, the design failures met so far and the picture of the front end |
