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

Other targets: `make line` fits the reading line at typical in fast mode into circuit/reading.inc,
`make sweep` and `make mismatch` write long runs to runs/ as CSV, and `make netlist` writes the
cell netlists to build/netlist/. `make model` and `make datasheet` are not built yet.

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

## Results

RESULTS_TABLE

## Layout of the project

| folder | contents |
|---|---|
| cells/ | the leaf cells as xschem schematics |
| circuit/ | the hand-written top level, the estimated wire loads and the reading line |
| bench/ | ngspice testbenches, one per row of the specification and per review case |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tools/ | the pair measurement used by the benches, and the line fit |
| tests/ | unit tests, planted faults (tests/faults/) and test inputs (tests/cases/) |
| doc/ | the design review and the design failures met so far |
