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
the phase, so I1 t_high = I2 t_low and the duty cycle is M = I2/(I1 + I2). At every start of a
high phase (a rising edge of OUT) a toggle flip-flop swaps the 8:1 ratio between the two sides
and chops the PTAT amplifier in its output mirror (Pertijs and Huijsing, *Precision Temperature Sensors in CMOS Technology*,
section 7.3.5), so amplifier offset, mirror mismatch and npn ratio error cancel over each pair of
periods.

Both gate lines, PG of the unit array and PB of the I_BE converter and its copies, drive PMOS
gates whose sources sit on VDD, so each follows the supply by itself. The amplifier's output
mirror is made of its p-channel top sources, chopped by p-channel switches, and its second stage
is a p-channel device on VDD with an n-channel load, so the Miller capacitor ties the gate line to
a node that moves with VDD and the loops correct only what is left. A 100 mV supply step with a
1 us edge moves the pair from the next rising edge of OUT by at most 0.02 °C (supply_step). The
comparator's thresholds are taps of a resistor ladder from VDD, so the pair that contains a
supply step or ripple is still disturbed; thresholds that ignore the supply are later work.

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

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, xschem, ngspice 45, Magic, netgen,
KLayout with its Python module, and the `signoff` command. `make datasheet` also needs
matplotlib. `signoff` is the project's sign-off tool: `make test` runs `signoff run` on each
whole configuration, signoff/frontend.toml (the drawn front end: DRC, LVS, extraction and
function_drawn) and signoff/rieka_duty.toml (every row of the specification on the whole
circuit), and only a last line SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that fails stands in `signoff/pending`.

Other targets: `make line` fits the reading line at typical in fast mode into circuit/reading.inc.
`make sweep`, `make mismatch` and `make crossed` write long runs to runs/ as CSV, each row with the
commit it ran on (`+changes` where the work tree differed from it). `make crossed` runs each
block's shortest bench at the crossed corners of bench/crossed.toml (ss at 3.0 V and 125 °C, ff at
3.0 V and 125 °C, ff at 3.6 V and -40 °C, and ss and ff with the opposite passives), failures
included. `make mismatch` also writes each sample's duty and error to runs/mismatch_samples.csv.
At commit 6238caf, on the present cells, its 200 samples met the row with 0.10 °C to spare (the
table below). That commit started each reading with INT at mid-supply, which later proved short
of settling at two points of the sign-off (doc/failures.md), but every one of the 200 samples passed
its own pair check, so each reading stands within 0.005 °C of a settled one.
`make r5` repeats review case R5, and `make netlist` writes the cell netlists to
build/netlist/. `make layout` draws the front end with Magic into
build/layout/frontend.gds, and `make picture` draws doc/frontend.png from it with KLayout.
`make record` writes every figure of the last whole run of signoff/rieka_duty.toml (`make test`
or `signoff run`) to runs/figures.csv, each row with its bench, run folder and commit.
`make datasheet` draws the plots of doc/datasheet.md from runs/ alone, so it works on a fresh
clone. `make model TEMP=27 SPEED=fast` prints the model's duty, reading and frequency at typical
with its error budget term by term, and `make model_linearity` writes the model's reading every
5 °C from -40 to 125 °C, in both speeds at tt, ss_cold and ff_hot, to runs/model_linearity.csv.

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

OUT is held low after power-up while the I_BE loop slews. The ready cell raises READY 20 to 35 us
after the PB gate line has stopped rising faster than about 5 mV/us and stands at least 0.8 V
above VSS. The OUT buffer then releases OUT at the first comparator edge that starts a high phase
with READY up, never inside a phase, so the first output edge is a rising edge. The comparator,
the toggle flip-flop and the phase drivers run throughout the hold, and a change of SPEED does not
hold OUT again.

PB follows the supply, so the hold does not wait for a slow supply ramp to end. On a ramp of
1 ms from 0 V, for example, OUT is released while the supply is still ramping, even below 3.0 V,
and the pairs read during the ramp are wrong by several degrees. The first true reading is the
pair from the first rising edge of OUT after the supply has settled. On the 100 us ramp from 0 V
of the startup bench, which gives the start-up figures below, that is the first edge of OUT.

## Results

Every whole-circuit row simulates the front end as drawn and extracted (capacitance only, less
its VSS-tied dummy npns), with the other blocks as schematics and the estimated wire loads of
circuit/wires.spice; signoff's status words read "met on the schematic" because those blocks are
not drawn. "CI run" is `bash .ci/run` on a clean clone of main at commit bd99317 ("Failures: the
mid-supply start in a low phase"), beside the shared folder so that the lock check ran, with
CI=true and under /usr/bin/time. It exited 0, with SIGNOFF PASS for signoff/frontend.toml and
for signoff/rieka_duty.toml (25 of 25 rows, 5 of 5 planted faults). "Line run" is `make line` at
bbf5b03, and "step runs" are `signoff sim` of the supply_step bench at tt, ss_cold and ff_hot at
the same commit. signoff/pending holds every row that is not met.

| figure | specification | result | run |
|---|---|---|---|
| duty at 27 °C, tt | 0.38 to 0.50 | 0.4358 | CI run, transfer |
| duty at 27 °C, extracted front end (function_drawn) | 0.38 to 0.50 | met at tt, ss_cold and ff_hot | CI run, frontend.toml |
| span, 125 °C less -40 °C | 0.36 to 0.48 | 0.4132 (ss_cold), 0.4173 (tt), 0.4195 (ff_hot) | CI run, linearity |
| deviation from the best-fit line, fast mode | at most 2.0 °C (stretch 1.0 °C) | 0.058 °C (tt), 0.114 °C (ss_cold), 0.031 °C (ff_hot) | CI run, linearity |
| frequency, fast mode | 16 to 48 kHz | 21.7 to 34.2 kHz | CI run, speed |
| frequency, slow mode | 2 to 6 kHz | 2.81 to 4.39 kHz | CI run, speed |
| slow less fast reading | within 0.3 °C | 0.069 to 0.202 °C | CI run, speed |
| pair-averaged mismatch error, mean and 3 sigma | within 1.5 °C | mean +0.111 °C, sigma 0.433 °C over 30 samples, -1.187 to +1.409 °C | CI run, mismatch |
| the same, 200 samples (review case R7) | within 1.5 °C | mean -0.037 °C, sigma 0.453 °C, -1.396 to +1.323 °C | `make mismatch` at 6238caf |
| reading change, 3.0 to 3.6 V | within 0.3 °C | -0.087 to -0.002 °C | CI run, supply |
| supply current at tt | at most 80 uA | 55.8 uA | CI run, transfer |
| first edge after 3.0 V on a 100 us ramp from 0 V (a rising edge), fast / slow | at most 1 ms | 0.062 to 0.103 ms / 0.420 to 0.639 ms | CI run, startup |
| PTAT loop phase margin | at least 45° | 64.7 to 78.1° | CI run, stability |
| I_BE loop phase margin | at least 45° | 67.0 to 75.4° | CI run, stability |
| logic errors | 0 | 0 at every corner | CI run, logic |
| model against transistors, fast mode, -40, 0, 40, 85 and 125 °C | at most 0.2 °C | 0.069 °C (tt), 0.055 °C (ss_cold), 0.071 °C (ff_hot) | CI run, model |
| pair resolution, fast mode, rms (stretch) | at most 0.02 °C | 0.0319 °C (tt), 0.0328 °C (ss_cold), 0.0313 °C (ff_hot), an estimate from .noise | CI run, model |
| pair after a 100 mV supply step with a 1 us edge, less a settled pair (project row) | within 0.3 °C | 0.016 °C (tt), 0.008 °C (ss_cold), 0.020 °C (ff_hot) | step runs and CI run, supply_step (the same figures) |

The project's own rows hold the first pair after power-up (100 us ramp) within 0.05 °C of a
settled pair (-0.00005 to 0.00012 °C fast, -0.00004 to 0.00069 °C slow), I1 and I2 flat to 0.1 %
over INT = 0.9 to 2.1 V (0.0021 to 0.0113 %), the charge into INT at 2 fC per edge (1.53 to 1.71
fC), the dump follower's margin at 45° (64.4 to 65.4°) and its offset at 10 mV (0.19 to 0.20 mV),
and the pair from the second rising edge after SPEED falls in a low phase within 0.3 °C of a
settled slow-mode pair (0.00003 °C at tt; the pair from the first edge reads about 50 °C high,
hence the rule at the SPEED pin). These figures are from the CI run at 9212e55, on the first
amplifiers; in the CI run at bd99317 the first pair after power-up lies -0.00022 to +0.00006 °C
(fast) and -0.00127 to +0.00013 °C (slow) from a settled pair at the six start-up points, and the
pair after the SPEED change -0.00001 °C. doc/design_review.rst gives each case of the review and
its run.

The linearity bench also prints the review's headroom and settling figures at its seven
temperatures and every corner. At ss_cold and -40 °C the EIGHT and ONE lines sit at 0.74 V, and
the front end's stack keeps at least 138 mV above V_DSsat. The amplifiers' folding sinks keep
87 mV or more (ff_hot, outside the 40 ns break of each chopper swap). Their NMOS cascodes now
keep over 1.2 V, since the output mirror moved to the top; the headroom of the p-channel output
mirror and its cascodes is not printed yet. PB is back within 0.1 mV at most 1.3 us after a swap,
with a kick of up to 1.2 mV (ff_hot). The total current I1 + I2 changes by 0.74 to 0.79 % over
-40 to 125 °C (CI run).
The breakdown bench (DC, tt, 30 seeds, not in CI, `signoff sim` on the extracted front end)
puts the largest shares of the mismatch sigma in the sg13_hv PMOS (0.231 °C) and the sg13_hv
NMOS (0.218 °C); each amplifier instance alone gives 0.083 °C (PTAT) and 0.141 °C (I_BE), and all
together 0.445 °C. On the schematic the PMOS gave 0.321 °C: the extraction lists the front end's
PMOS in another order, so each seed draws them differently, and over 200 seeds of the PMOS alone
the two agree (0.343 against 0.331 °C).

The reading line in circuit/reading.inc has a slope of 0.0025288 per °C and puts 27 °C at a duty
of 0.435856 (line run at commit 78d82c3: tt, 3.3 V, fast mode, with the extracted front end; the
seven-point fit deviates by at most 0.052 °C). It was fitted again after the amplifiers were
resized and the front end drawn; the first circuit's line put 27 °C at 0.435955, so readings on
it were about 0.04 °C low.

### Crossed corners

`make crossed` ran the stability, mirrors_dc, follower, edge_charge, logic and typical benches at
ss 3.0 V 125 °C, ff 3.0 V 125 °C, ff 3.6 V -40 °C, ss with bcs passives at 3.0 V -40 °C, and ff
with wcs passives at 3.6 V 125 °C (runs/crossed.csv and runs/crossed.log; the run was started at
commit 00ea7c8 and its rows carry 156360570c68, where they were stamped, which holds the same
cells, benches and corners). The first run of the target found one failure: with ff devices and
wcs passives the I_BE loop was still slewing at the end of the stability bench's 100 us start-up,
so both stability runs stopped there. The start-up now runs 200 us, and every row is met at
every crossed corner: PTAT margin 66.2 to 79.0°, I_BE margin 72.0 to 84.4°, no logic error, I1
and I2 flat to 0.012 %, 1.72 fC per edge at most, follower margin 65.3° or more, and the typical
reading at each crossing within 2.6 °C of the corner's temperature.

Since then the stability bench starts from an operating point instead of its start-up transient.
`signoff sim bench/crossed.toml stability` at e2eb50f meets both margins at nine of its ten
points (PTAT 64.5 to 78.1°, I_BE 66.8 to 75.4°), but finds no operating point with ff devices,
wcs passives, 3.6 V and -40 °C, so that point stands open in signoff/pending. The other benches
of `make crossed` were not run again.

### Planted faults

Each fault is a patch in tests/faults/ that the sign-off applies to a copy. The figures are from
the CI run at bd99317, where the five took 277 s together:

| patch | slip | caught by |
|---|---|---|
| ptat_miller_cap_width | the PTAT Miller capacitor entered at half its width | stability_ptat, 23.8° at worst, 5 of 6 points below 45° |
| toggle_falling_edge | swapped clock phases in the toggle flip-flop | logic, 9 errors at every corner |
| ptat_sink_unit_width | one unit of the 3 I_PTAT/16 sink copy entered 4 um wide instead of 5 um | mirror_ratios on the model's mirror block, 7.08 to 7.09 % at every corner |
| chop_tap | CHOP taken from the undelayed tap | logic, 4 gap errors at every corner |
| npn_on_side_b | one side-A npn lifted to the TB line in the layout script | LVS of signoff/frontend.toml |
| no_ptat_miller_cap | the PTAT Miller capacitor left out | stability_ptat, -70.2 to -82.6° at the six points: the bench measures each loop at its own DC solution, which an oscillating loop shares with a stable one |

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

The rows are judged on the project's own netlist of the front end, build/layout/frontend.sim.spice,
which both configurations name through the front end's `extracted` key. `make layout` writes it
from `signoff extract` through layout/simnet.py. It is Magic's extraction with all of its
capacitance, less the 28 dummy npn13G2 whose four terminals are all on VSS, and with selft=0 on
the other 32 npns as in the schematic. The dummies carry no current, and while they were in the
netlist no DC operating point of the front end could be found (doc/failures.md). LVS still runs on
the layout with its dummies. The extraction step reads layout/extract.toml, which names the front
end's views alone, because `signoff extract` on a configuration wants the `extracted` netlist to
exist already.

![drawn front end](doc/frontend.png)

### CPU time

Every bench but startup starts from a DC operating point of the whole circuit. bench/start.inc
holds INT just under the upper threshold at the start of a low phase and the state nets of the
comparator, toggle, OUT hold and ready cell with `.ic`, together with the PTAT loop's gate line and
its amplifier's second-stage gate, which Newton cannot find by itself; ngspice enforces these
while it solves the operating point and releases them at t = 0. bench/started.inc pauses the
transient at its first point, checks the latches at logic levels and the npns' dV_BE above
0.9 (kT/q) ln 8, and runs nothing more if they fail. The first edge of a reading is then a rising
edge, a whole low phase after release. A fast-mode run ends at the fourth rising edge of OUT, and
its post-script refuses a run whose two overlapping pairs, from the first and the second rising
edge, differ by more than 0.005 °C. The ramps between edges take steps of up to 0.3 us (0.4 us in
slow mode), the whole-circuit decks solve with KLU (bench/pins.inc), and every deck sets
`set num_threads=1`. The stability bench and the model's block runs start from held operating
points as well, so a planted oscillation costs no more than a stable loop.

On the typical deck at tt a fast-mode reading takes 6,387 timepoints against 15,691 before these
changes and 7,195 with the start at a high phase, and `make typical` about 120 s against 328 s
and 192 s (ngspice's analysis time, which counts elapsed time, on an otherwise idle machine). KLU
alone took the reading from 171 s to 120 s at the same timepoints. Each OUT edge still costs about
780 steps, nearly all within 2 ns of the edge at steps of 1 to 10 ps. Only the charge tolerance
moved that count: chgtol=1e-14 brings it to about 440, but stops runs with "timestep too small"
ahead of comparator decisions, through the kit's resistor model with the extracted capacitance of
the front end's rppd strings on its terminals (doc/failures.md), so every run keeps 1e-15.

The CI run at bd99317 took 61.4 minutes and 345 CPU-minutes of user time on eight cores. For its
first 35 minutes a 200-sample `make mismatch` held four of the cores, so its times are long. The
table gives each bench's runs by the wall time of each single-threaded run (its folder's log less
its deck; for the model bench, whose five readings run side by side inside it, the command's
wall time).

| bench | runs | wall time per run | in all |
|---|---|---|---|
| transfer (tt only) | 1 | 147 s | 2.5 min |
| linearity, seven readings each | 3 | 1099 to 1183 s | 57 min |
| speed, a fast and a slow reading each | 9 | 320 to 394 s | 53 min |
| mismatch, one reading each | 30 | 137 to 194 s | 85 min |
| supply, two readings each | 6 | 304 to 409 s | 35 min |
| startup, a fast and a slow start-up each (supply ramp, 0.1 us steps) | 6 | 800 to 1061 s | 96 min |
| supply_step, a step and a step back each | 3 | 393 to 479 s | 22 min |
| speedchange | 1 | 488 s | 8 min |
| model, block runs and five readings each | 3 | 522 to 699 s | 31 min, its decks 85 run-minutes |
| stability, logic, edge_charge, follower, mirrors_dc, ratios | 21 | 4 to 117 s | 16 min |
| planted faults (stability, logic, ratios) | 21 | 26 to 131 s | 29 min |

The 200 CPU-minutes and 30 minutes are not met, and this stays in signoff/pending. Startup,
mismatch, linearity and speed are seven tenths of the work: readings of about two minutes each,
seven OUT edges a reading, and the start-up bench's 0.1 us steps, which the resistor model's stop
keeps from growing.

## Model

model/ holds a model of the pair duty cycle in Python, whose parameters come from block runs at
the corner under test. Nothing in it is typed in from an earlier run. In each chopper state it
takes

    I_PTAT = (dV_BE + e_PTAT)/R_PTAT      I_BE = (V_BE + e_BE)/R_BE
    I1 = a1 I_BE - b1 c I_PTAT           I2 = b2 c I_PTAT - a2 I_BE

with V_BE, dV_BE, R_PTAT, R_BE, the loop errors e and the PTAT copy ratio c from the front end
as it runs in the converters, and the copy ratios a1, b1, a2 and b2 (1/8, 1/16, 1/32 and 3/16 by
design) from the mirrors. Each period then runs from one threshold to the other, less the
undershoot or plus the overshoot that the comparator's delays leave, with the capacitance that
INT carries in that phase and the charge that each edge and each chopper swap puts into INT. The
pair's duty cycle is the sum of its two high times over the sum of its two periods, and OUT
adds its own skew against PHASE. The reading goes through the line in circuit/reading.inc.
dV_BE is taken at each temperature from the front end, never as dV_BE/T from one temperature
(review case R6).

| block run | what it gives | file |
|---|---|---|
| the converters as in the macro, from a DC operating point with the PTAT loop held, then a 30 us lead-in and two periods of 15 us phases at fixed times, INT held at mid-supply through 10 kohm | V_BE, dV_BE, R_PTAT, R_BE, both loop errors, c, I1 and I2 at the end of each phase of the pair, and the charge into INT at each edge of PHASE, with the swap's share from the charge of the COPY and RBE lines | model/blocks.py |
| the mirrors with I_BE and the PTAT copy from stand-ins, one at a time, INT held at mid-supply | a1, b1, a2, b2 | model/blocks.py |
| the comparator, toggle and phases cells on INT, driven through 20 kohm of rppd; the integrator, comparator and mirrors at INT for .ac | thresholds, delays to PHASE and OUT at the real slopes, the capacitance at INT in each phase | model/timing.py |
| .noise of the converters and mirrors in each of the four states, and of the comparator at its lower threshold | the resolution estimate | model/noise.py |

The front end figures come from a chopped transient of the converters, and the noise estimate
runs on the operating point of the converters with the extracted front end (without its VSS-tied
dummy npns, as in every row). At tt it gives 0.0319 °C rms, as on the schematic to 1e-6 °C
(the model bench's noise part alone, run on signoff's header and netlist at tt with one timing block at 27 °C). ngspice has no periodic noise analysis and
its devices are silent in transient, so the resolution is an estimate from .noise: each device's
current noise at INT, weighted by the pair's window in each phase, with the PTAT amplifier's 1/f
noise taken as chopped away, and the comparator's input noise at the lower threshold.

The model bench (`command = "python3 model/bench.py model"`) runs these blocks at -40, 0, 40, 85
and 125 °C, the model, and the typical deck's fast-mode reading of the whole circuit with the
extracted front end at the same five temperatures, and prints model.agreement_c, the largest
difference of the two readings. In the CI run the model reads 0.011 to 0.067 °C below the
transistors at every point and corner, and its frequency is 0.1 to 0.2 % low. The resolution
estimate is 0.032 °C rms at tt, over the stretch row's 0.02 °C. Its largest terms are the PTAT
amplifier's white noise (0.022 °C), the front end (0.014 °C), the mirrors (0.014 °C) and the
comparator (0.011 °C).

The block runs start from DC operating points. The converters run holds PG and the PTAT
amplifier's second-stage gate with `.ic` through its operating point, as bench/start.inc does for
the whole circuit, and chops two periods after a 30 us lead-in, where it used to chop four after a
100 us start-up from a supply ramp. That takes it from 5,300 to 6,200 accepted timepoints to 2,100
to 2,400 over the three corners and five temperatures. Each state of the noise estimate settles
for 30 us from the same held operating point instead of 200 us from a supply ramp, and the timed
ramps of model/timing.py take steps of up to 50 ns instead of 20 ns. Against the earlier block
runs the model moved by at most 1.1e-5 °C at the five temperatures of tt, ss_cold and ff_hot, and
the noise terms are the same to six digits. The five readings are unchanged, and the bench now
takes these times (`signoff sim` under /usr/bin/time, user and system time, on a machine shared
with other runs):

| corner | agreement_c before | after | wall time before | after | CPU before | after |
|---|---|---|---|---|---|---|
| tt | 0.06928 °C | 0.06928 °C | 11.5 min | 8.3 min | 26.6 min | 22.8 min |
| ss_cold | 0.05538 °C | 0.05537 °C | 13.7 min | 6.9 min | 28.0 min | 20.5 min |
| ff_hot | 0.07108 °C | 0.07108 °C | 14.3 min | 6.0 min | 27.5 min | 16.2 min |

CPU time on this machine rises with its load, and the unchanged readings make up most of each
total, so the totals compare loosely. Started together at tt, the block runs and the noise
estimate alone took 344 s of CPU against 554 s before (converters 134 s against 267 s, settling
runs 26 s against 89 s, timed ramps 64 s against 82 s).

`make model` at 27 °C in fast mode (budget run) reads 26.997 °C at a duty of 0.435751 and
30.20 kHz. The budget starts from the ideal circuit on the front end's own V_BE, dV_BE and
resistors and adds one term at a time:

| term | reading, °C |
|---|---|
| ideal circuit (design copy ratios, no loop error, one capacitance, no charge or delay) | 27.788 |
| copy ratios as built (the quarter copy of I_BE is 1.5 % high) | -0.622 |
| capacitance of each copy's own node, on INT in its own phase only | -0.199 |
| I_BE amplifier's offset | +0.000 |
| PTAT amplifier's offset, cancelled to first order by the pair | +0.002 |
| PTAT amplifier's residual after the swap, 2 tau_spike f_ch V_spike | +0.016 |
| the I_BE loop's kick at each swap | +0.001 |
| switch charge at each edge of PHASE | -0.008 |
| comparator delays and OUT's skew | +0.020 |

The ideal circuit's 0.79 °C and the copy ratios are fixed offsets that the reading line takes
up at typical. In slow mode the model reads 0.15 °C above fast mode at 27 °C, against 0.10 °C
in the transistors' speed bench at tt (CI run); the speeds are not part of the model's row.
`make model_linearity` puts the model's largest deviation from its own line, every 5 °C in fast
mode, at 0.071 °C (tt), 0.142 °C (ss_cold) and 0.041 °C (ff_hot), and its fast-mode frequency
at 21.7 to 34.6 kHz.

The model also judges the mirrors on their own. The ratios bench runs the mirror block at the
five temperatures with stand-ins at the currents of 27 °C, and the project row mirror_ratios
holds every copy ratio within 2 % of its design value. The design's worst is the quarter copy of
I_BE, 1.52 to 1.58 % high at its worst temperature (CI run, ratios). The planted fault
ptat_sink_unit_width moves the 3 I_PTAT/16 copy by 7.1 %, and this row catches it.

"Budget run" is `make model_linearity`, then `make model`, in a clean clone of commit 9dec40d,
whose model code differs from the CI run's only in how the converters table is read and how the
noise deck is written.

## Layout of the project

| folder | contents |
|---|---|
| cells/ | the leaf cells as xschem schematics |
| circuit/ | the hand-written top level, the estimated wire loads and the reading line |
| bench/ | ngspice testbenches, one per row of the specification and per review case, the include of the supply, pins and OUT edge count, and the crossed corners |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| model/ | the model of errors and noise: its block runs, equations, timing and noise blocks, the command benches model, budget and ratios, and the report of make model |
| tools/ | the pair measurement used by the benches, the line fit, the mismatch breakdown, the stamp of runs/, the per-sample table of make mismatch, the figure record and the datasheet's plots |
| runs/ | long runs written by make targets, with the commit they ran on |
| tests/ | unit tests, planted faults (tests/faults/) and test inputs (tests/cases/) |
| layout/ | the Magic script of the front end, its EXTBlock step and its picture |
| doc/ | the datasheet and its plots, the design review, the design failures met so far and the picture of the front end |
