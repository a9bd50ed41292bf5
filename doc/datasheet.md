# rieka-duty datasheet

rieka-duty is a temperature sensor macro for the IHP SG13G2 process, placed on the die of an
automotive or industrial actuator chip. Its one output pin carries a duty cycle that is linear in
die temperature from -40 to 125 °C, so any timer capture can read it without a shared clock. It
runs from 3.0 to 3.6 V and is built from sg13_hv devices, npn13G2 transistors, rppd resistors and
cap_cmim capacitors.

The macro is an asynchronous charge-balancing relaxation oscillator. Two npn13G2 sides are biased
8:1 from a unit array of cascoded PMOS sources, and two amplifiers turn dV_BE and V_BE into
I_PTAT and I_BE. Mirrors form I1 = I_BE - I_PTAT and I2 = 3 I_PTAT - 0.25 I_BE, which charge and
discharge an integrator in turn between the two thresholds of a comparator. Charge balance gives
I1 t_high = I2 t_low, so the duty cycle is M = I2/(I1 + I2) and the comparator delay, the
capacitor and the hysteresis drop out. A toggle flip-flop swaps the 8:1 ratio and chops the PTAT
amplifier at every rising edge of OUT, so amplifier offset, mirror mismatch and npn ratio error
cancel over each pair of periods.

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

## Pins

| pin | direction | function |
|---|---|---|
| VDD | supply | 3.0 to 3.6 V |
| VSS | supply | ground |
| SPEED | input | high selects fast mode, low selects slow mode |
| OUT | output | duty-cycle output, push-pull |

## Operating conditions

| parameter | min | max | unit |
|---|---|---|---|
| supply voltage | 3.0 | 3.6 | V |
| die temperature | -40 | 125 | °C |
| load on OUT | | 1 | pF |

The load on OUT is the one of every testbench. A larger load has not been simulated.

## Electrical characteristics

The figures hold in fast mode at 27 °C unless a condition says otherwise. The min and max columns
are taken over the three corners below, and typ is the tt figure. Each temperature-swept bench
runs its corner's devices, passives and supply at its own temperatures.

| corner | devices | resistors, capacitors, npn | supply |
|---|---|---|---|
| tt | typical | typical | 3.3 V |
| ss_cold | slow | worst case | 3.0 V |
| ff_hot | fast | best case | 3.6 V |

The plots are drawn by `make datasheet` from runs/, which `make record` filled from the CI run at
bd99317, with the mismatch histogram from the 200 samples of `make mismatch` at 6238caf. Their
model lines come from `make model_linearity` at 9dec40d, on the first amplifier cells, as each
plot names. A 100 mV supply step with a 1 µs edge moves the pair from the next rising edge by at
most 0.020 °C (supply_step at the three corners, CI run at bd99317).

| parameter | condition | min | typ | max | unit | source |
|---|---|---|---|---|---|---|
| duty cycle | 27 °C, tt | | 0.4358 | | | extracted front end, CI run (transfer) |
| duty span | 125 °C less -40 °C | 0.4132 | 0.4173 | 0.4195 | | extracted front end, CI run (linearity) |
| deviation from the best-fit line | seven temperatures, -40 to 125 °C | | 0.058 | 0.114 | °C | extracted front end, CI run (linearity) |
| frequency, fast mode | -40, 27 and 125 °C, typ at 27 °C | 21.7 | 30.3 | 34.2 | kHz | extracted front end, CI run (speed) |
| frequency, slow mode | -40, 27 and 125 °C, typ at 27 °C | 2.81 | 3.90 | 4.39 | kHz | extracted front end, CI run (speed) |
| slow-mode less fast-mode reading | -40, 27 and 125 °C | 0.069 | | 0.202 | °C | extracted front end, CI run (speed) |
| reading change, 3.0 to 3.6 V | -40 and 125 °C | -0.087 | | -0.002 | °C | extracted front end, CI run (supply) |
| supply current | 3.3 V, tt | | 55.8 | | µA | extracted front end, CI run (transfer) |
| supply current | -40, 0, 40, 85 and 125 °C, each corner's supply | 43.4 | | 77.9 | µA | extracted front end, CI run (model bench) |
| reading error from mismatch, mean | tt, 200 samples | | -0.037 | | °C | extracted front end, make mismatch at 6238caf |
| reading error from mismatch, mean ± 3σ | tt, 200 samples | -1.396 | | 1.323 | °C | extracted front end, make mismatch at 6238caf |
| first edge of OUT after VDD reaches 3.0 V, fast mode | -40 and 125 °C, 100 µs ramp from 0 V | 0.062 | | 0.103 | ms | extracted front end, CI run (startup) |
| first edge of OUT after VDD reaches 3.0 V, slow mode | -40 and 125 °C, 100 µs ramp from 0 V | 0.420 | | 0.639 | ms | extracted front end, CI run (startup) |
| first pair less a settled pair, fast mode | -40 and 125 °C, 100 µs ramp from 0 V | -0.00022 | | 0.00006 | °C | extracted front end, CI run (startup) |
| first pair less a settled pair, slow mode | -40 and 125 °C, 100 µs ramp from 0 V | -0.00127 | | 0.00013 | °C | extracted front end, CI run (startup) |
| resolution of one pair, rms | fast mode, 27 °C | 0.031 | 0.032 | 0.033 | °C | model, an estimate from .noise with the extracted front end, CI run (model bench) |
| model less transistor reading | fast mode, -40, 0, 40, 85 and 125 °C | -0.071 | | -0.012 | °C | model and extracted front end, CI run (model bench) |

"Extracted front end" means a transistor-level simulation with the front end as drawn and
extracted (capacitance only), and every other block as a schematic with the estimated wire loads
of circuit/wires.spice. "CI run" is `bash .ci/run` on a clean clone at commit bd99317, with the
bench named in parentheses. The mismatch figures come from the 200 samples of `make mismatch`,
whose sigma is 0.453 °C, and the CI run's own 30 samples give a mean of +0.111 °C and a sigma of
0.433 °C. The reading is not trimmed.

![duty cycle and deviation from the best-fit line](duty.png)

![frequency in fast and slow mode](frequency.png)

![supply current](supply.png)

![reading error from mismatch](mismatch.png)

## Reading the output

A reading is one pair of periods that starts at a rising edge of OUT. The chopper swaps at every
rising edge, so the two periods of a pair run in opposite chopper states and their errors cancel.
A timer captures the rising edges at t_r0, t_r1 and t_r2 and the falling edges at t_f1 and t_f2
in between, and we have

    M = (t_high,1 + t_high,2) / (T_1 + T_2) = ((t_f1 - t_r0) + (t_f2 - t_r1)) / (t_r2 - t_r0)

The temperature is then

    temperature = (M - line_offset) / line_slope

with the line in circuit/reading.inc. It was fitted at tt, 3.3 V and fast mode on the extracted
front end (line run at 78d82c3), with line_slope = 0.0025288 per °C and line_offset = 0.36748
(the duty at 0 °C). It puts 27 °C at a duty of 0.435856.

## Averaging

Several pairs can be averaged by summing the high times and the periods of 2N consecutive
periods that start at a rising edge. A pair takes 59 to 92 µs in fast mode and 0.46 to 0.71 ms
in slow mode. The model's noise estimate gives 0.032 °C rms for one fast-mode pair at tt and
27 °C (0.031 to 0.033 °C at 27 °C with each corner's process and supply), more than the specification's stretch figure
of 0.02 °C. The largest parts are the PTAT amplifier's white noise (0.022 °C), the front end
(0.014 °C), the mirrors (0.014 °C) and the comparator (0.011 °C). The table assumes white noise,
which falls as 1/√N. The I_BE amplifier is not chopped, so the 1/f part of its 0.0035 °C in one pair
does not fall with N.

| pairs averaged | conversion time, fast mode | resolution, rms |
|---|---|---|
| 1 | 59 to 92 µs | 0.032 °C |
| 4 | 0.23 to 0.37 ms | 0.016 °C |
| 16 | 0.94 to 1.5 ms | 0.008 °C |
| 64 | 3.8 to 5.9 ms | 0.004 °C |

## Power-up and change of SPEED

OUT is held low after power-up while the I_BE loop slews, until the PB gate line has stopped
rising faster than about 5 mV/µs. OUT is then released at the start of a high phase, so the first
edge is a rising edge. A change of SPEED does not hold OUT again.

The first true reading is the pair from the first rising edge of OUT after the supply has
settled. The start-up figures in the table come from a supply ramp of 100 µs from 0 V, on which
that is the first edge of OUT. PB follows the supply, so on a slower ramp (1 ms from 0 V, for
example) OUT is released while the supply is still ramping, even below 3.0 V, and the pairs read
during the ramp are wrong by several degrees.

After a change of SPEED, a reading must start no earlier than the second rising edge of OUT.
The slow-mode capacitor is held at VSS while it is disconnected, so the first period after the
change is stretched, and a pair from the first rising edge after SPEED falls reads about 50 °C
high.

## Layout

The front end (npn array, unit sources and rppd resistors) is drawn, common-centroid with
dummies, and measures 313.5 µm by 227.3 µm (71,275 µm²). The other blocks are not drawn yet, so
the macro's area is not known.

![drawn front end](frontend.png)
