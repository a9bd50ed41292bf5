"""Block runs that give the model its parameters, at one corner, through signoff's header and netlist."""

import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import breakdown  # noqa: E402
import pair  # noqa: E402
from breakdown import Failed  # noqa: E402

FRONT = re.compile(r"(?im)^xfront\s+VDD\s+VSS\s+PG\s+PC\s+EIGHT\s+ONE\s+COPY\s+SA\s+TA\s+SB\s+TB\s+RBE\s+frontend\s*$")

# zero-volt sources in the lines between the front end and its neighbours, positive as the
# currents flow in the macro
SENSED_FRONT = """xfront  VDD VSS PG PC EIGHT ONE_F COPY_F SA TA SB TB RBE_F frontend
vsense_one ONE_F ONE 0
vsense_copy COPY_F COPY 0
vsense_rbe RBE RBE_F 0"""


def at_temperature(head_text, temperature):
    """The header with its .temp line set to `temperature`."""
    text, count = re.subn(r"(?im)^\.temp\s+\S+\s*$", f".temp {temperature:g}", head_text)
    if count != 1:
        raise Failed(f"the header has {count} .temp lines, not one")
    return text


def sensed_top():
    """The top level with current sensors in the front end's lines."""
    text, count = FRONT.subn(SENSED_FRONT, breakdown.top_level())
    if count != 1:
        raise Failed("the top level has no front end instance in the expected form")
    return text


# CONVERTERS
# The converters as in the macro, from a DC operating point in chopper state a with PHASE low,
# then chopped through two periods of fixed length, as the toggle and phase drivers would. The
# two periods, one in each chopper state, give the settled lines at the end of each phase and the
# charge of each swap. Later periods read the same to about 1e-5 C, so none is run.
START = 30e-6  # lead-in in state a, in which the loops take up the released holds
HIGH = 15e-6
LOW = 15e-6
PERIODS = 2
EDGE = 2e-9  # slower edges move the switch charges and save no steps
OVERLAP = 10e-9  # PHASE and STEER pairs both high
BREAK = 40e-9  # CHOP pairs both low
SETTLED = 2e-6  # averaging window at the end of each phase
STEP = 100e-9  # longest step

# Newton finds the I_BE loop by itself but not the PTAT loop, so PG and the PTAT amplifier's
# second-stage gate are held through the operating point and released at t = 0, as in the
# whole-circuit decks.
HOLDS = ".ic v(pg)={vdd - 0.99} v(xconv.xptat.y)={vdd - 0.75}"

# State a's discharge current at the end of the lead-in and of the last low phase must agree to
# this share, about 0.005 C of reading, or the loops had not taken up the holds.
START_AGREEMENT = 5e-5

SENSED = ["v(xconv.ta)", "v(xconv.tb)", "v(xconv.sa)", "v(xconv.sb)", "v(xconv.rbe)", "v(xconv.vbe)",
          "i(v.xconv.vsense_one)", "i(v.xconv.vsense_copy)",
          "i(v.xconv.vsense_rbe)", "i(eint)"]


def swaps():
    """Start of every high phase: each one swaps the chopper, the first from state a to b."""
    return [START + period * (HIGH + LOW) for period in range(PERIODS)]


def line(first, changes, rise_delay, fall_delay):
    """PWL points (time, level) of a logic line that starts at `first` and takes each (time,
    level) of `changes`, rising `rise_delay` and falling `fall_delay` after the change."""
    points, level = [(0.0, first)], first
    for time, new in changes:
        if new != level:
            time += rise_delay if new else fall_delay
            points += [(time, level), (time + EDGE, new)]
            level = new
    return points


def pwl(node, points):
    text = " ".join(f"{time:.9g} {{{level}*vdd}}" for time, level in points)
    return f"v{node} {node}src 0 pwl({text})\nr{node} {node}src {node} 10k"


def chopped_neighbours():
    """STEER and CHOP in state a before the first swap, then alternating at each high phase;
    PHASE low before the first swap."""
    states = [(time, period % 2) for period, time in enumerate(swaps())]
    phases = []
    for time in swaps():
        phases += [(time, 1), (time + HIGH, 0)]
    inverse = lambda changes: [(time, 1 - level) for time, level in changes]  # noqa: E731
    return "\n".join([
        "xconv vdd 0 pg pg pb pb steer steerb chop chopb phase phaseb int ibc cma cmb converters",
        "xcomparator ibc ibc vdd vdd sg13_hv_pmos w=4u l=8u ng=1 m=1",
        "eint intmid 0 vdd 0 0.5",
        "rint intmid int 10k",
        # steering and phase make before break, the chopper breaks before make
        pwl("steer", line(1, states, 0, OVERLAP)),
        pwl("steerb", line(0, inverse(states), 0, OVERLAP)),
        pwl("chop", line(1, states, BREAK, 0)),
        pwl("chopb", line(0, inverse(states), BREAK, 0)),
        pwl("phase", line(0, phases, 0, OVERLAP)),
        pwl("phaseb", line(1, inverse(phases), 0, OVERLAP)),
    ])


def converters_deck(head_text, cells, temperature):
    return f"""* converters chopped at {temperature:g} C
{at_temperature(head_text, temperature)}
{cells}
{sensed_top()}
vdd vdd 0 {{vdd}}
{chopped_neighbours()}
{HOLDS}
.option trtol=1
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save {" ".join(SENSED)}
tran 10n {START + PERIODS * (HIGH + LOW):.9g} 0 {STEP:.9g}
rusage all
wrdata converters.txt {" ".join(SENSED)}
.endc
.end
"""


# nodes of each chopper state: high-current npn, low-current npn, top of the low side's resistor
SIDES = {"a": ("v(xconv.tb)", "v(xconv.ta)", "v(xconv.sa)"), "b": ("v(xconv.ta)", "v(xconv.tb)", "v(xconv.sb)")}
GUARD = 50e-9  # kept clear of each phase edge
LEAD = 0.5e-6  # a charge is counted from this ahead of its edge
MIDDLE = OVERLAP / 2 + EDGE / 2  # the currents change place here


def load_converters(path):
    """The converters run as a dict of columns, time included."""
    try:
        found = pair.load(path)
    except pair.Unreadable as error:
        raise Failed(str(error)) from None
    missing = [name for name in SENSED if name not in found]
    if missing:
        raise Failed(f"{Path(path).name} has no column {missing[0]}")
    if not all(np.all(np.isfinite(found[name])) for name in ["time"] + SENSED):
        raise Failed(f"{Path(path).name} holds a value that is not finite")
    return found


def integral(columns, name, start, end):
    """Integral of a column from start to end, with both ends interpolated."""
    time, value = columns["time"], columns[name]
    keep = (time > start) & (time < end)
    if keep.sum() < 2:
        raise Failed(f"the converters run has no points from {start:.4g} to {end:.4g} s")
    span = np.concatenate(([start], time[keep], [end]))
    return float(np.trapezoid(np.interp(span, time, value), span))


def average(columns, name, start, end):
    return integral(columns, name, start, end) / (end - start)


def step_charge(columns, name, start, middle, end, before, after):
    """Charge of a current that steps from `before` to `after` near `middle`, less the ideal step."""
    return integral(columns, name, start, end) - before * (middle - start) - after * (end - middle)


def converter_state(columns, period):
    """Settled lines and swap charges of one period of the chopped run."""
    start = swaps()[period]
    state = "a" if period % 2 else "b"
    high, low, resistor = SIDES[state]
    settled = {name: average(columns, name, start + HIGH - SETTLED - GUARD, start + HIGH - GUARD) for name in SENSED}
    discharge = average(columns, "i(eint)", start + HIGH + LOW - SETTLED - GUARD, start + HIGH + LOW - GUARD)
    one = settled["i(v.xconv.vsense_one)"]
    before = average(columns, "i(eint)", start - SETTLED - GUARD, start - GUARD)

    def swap(name):
        """Charge of a front end line above its settled value through the high phase after a swap."""
        return step_charge(columns, name, start - LEAD, start, start + HIGH - GUARD, settled[name], settled[name])

    found = {
        "state": state,
        "vbe": settled[high],
        "dvbe": settled[high] - settled[low],
        "r_ptat": (settled[resistor] - settled[low]) / one,
        "ptat_error": settled[resistor] - settled[high],
        "r_be": settled["v(xconv.rbe)"] / settled["i(v.xconv.vsense_rbe)"],
        "ibe_error": settled["v(xconv.rbe)"] - settled[high],
        "i_ptat": one,
        "copy_ratio": settled["i(v.xconv.vsense_copy)"] / one,
        "i_be": settled["i(v.xconv.vsense_rbe)"],
        "i1": settled["i(eint)"],
        "i2": -discharge,
        "swap_copy": swap("i(v.xconv.vsense_copy)"),
        "swap_be": swap("i(v.xconv.vsense_rbe)"),
        "rise_charge": step_charge(columns, "i(eint)", start - LEAD, start + MIDDLE, start + HIGH - GUARD,
                                   before, settled["i(eint)"]),
        "fall_charge": step_charge(columns, "i(eint)", start + HIGH - LEAD, start + HIGH + MIDDLE,
                                   start + HIGH + LOW - GUARD, settled["i(eint)"], discharge),
    }
    if abs(found["ptat_error"]) > breakdown.LOOP_LIMIT or abs(found["ibe_error"]) > breakdown.LOOP_LIMIT:
        raise Failed(f"a loop is open at the end of the {state} high phase")
    if min(found["i1"], found["i2"], found["i_ptat"], found["i_be"]) <= 0:
        raise Failed(f"a current has the wrong sign in state {state}")
    return found


def converters(path):
    """Both chopper states of the chopped run, once its start is shown to be sound."""
    columns = load_converters(path)
    if abs(columns["v(xconv.rbe)"][0] - columns["v(xconv.vbe)"][0]) > breakdown.LOOP_LIMIT:
        raise Failed("the I_BE loop is open at the operating point, which ngspice did not find")
    states = [converter_state(columns, period) for period in (PERIODS - 2, PERIODS - 1)]
    first = -average(columns, "i(eint)", START - SETTLED - GUARD, START - GUARD)
    if abs(first / states[-1]["i2"] - 1) > START_AGREEMENT:
        raise Failed(f"I2 in state a moved by {first / states[-1]['i2'] - 1:.3g} of itself from the first low phase "
                     "to the last, so the converters had not settled from their operating point")
    return states


# MIRRORS
# The mirrors with their inputs from stand-ins, one input at a time, so that each copy ratio is
# read alone: I1 = a1 I_BE - b1 I_COPY in the high phase, I2 = b2 I_COPY - a2 I_BE in the low one.
# Input 1 is I_BE alone, input 0 the PTAT copy alone.
def mirrors_deck(head_text, cells, temperature, i_be, i_copy):
    return f"""* mirror ratios at {temperature:g} C
{at_temperature(head_text, temperature)}
{cells}
.param ibe_level={i_be:.6g} copy_level={i_copy / 2:.6g} phase_level=1
vdd vdd 0 {{vdd}}
xmirror vdd 0 pb rbe copy pc nc phase phaseb ibd int mirrors
vint int 0 {{vdd/2}}
vphase phasesrc 0 {{phase_level*vdd}}
rphase phasesrc phase 10k
vphaseb phasebsrc 0 {{(1-phase_level)*vdd}}
rphaseb phasebsrc phaseb 10k

* I_BE STAND-IN
ibe pbd 0 {{ibe_level}}
xpbd pbd pbd vdd vdd sg13_hv_pmos w=10u l=60u m=8
rpb pbd pb 10k
vsense_rbe rbe rbe_load 0
xrbe rbe_load 0 0 rppd w=3u l=350u m=1 b=0

* PTAT COPY STAND-IN
iref pgd 0 {{copy_level}}
xpgd pgd pgd vdd vdd sg13_hv_pmos w=20u l=30u m=1
xcp1 cs1 pgd vdd vdd sg13_hv_pmos w=20u l=30u m=1
xcp2 cs2 pgd vdd vdd sg13_hv_pmos w=20u l=30u m=1
xcc1 copy_in pc cs1 vdd sg13_hv_pmos w=10u l=2u m=1
xcc2 copy_in pc cs2 vdd sg13_hv_pmos w=10u l=2u m=1
vsense_copy copy_in copy 0

* BIAS
xbias vdd 0 pc nc iba ibb ibc ibd pg bias
xloada iba iba vdd vdd sg13_hv_pmos w=4u l=8u m=1
xloadb ibb ibb vdd vdd sg13_hv_pmos w=4u l=8u m=1
xloadc ibc ibc vdd vdd sg13_hv_pmos w=4u l=8u m=1
xunit pg pg vdd vdd sg13_hv_pmos w=20u l=30u m=1
iunit pg 0 1u

.control
set num_threads=1
foreach phase 1 0
  foreach input 1 0
    if $input = 1
      alterparam copy_level=0
      alterparam ibe_level={i_be:.6g}
    else
      alterparam copy_level={i_copy / 2:.6g}
      alterparam ibe_level=0
    end
    alterparam phase_level=$phase
    reset
    op
    let into_int = i(vint)
    let input_be = i(vsense_rbe)
    let input_copy = i(vsense_copy)
    echo "mirror $phase $input $&into_int $&input_be $&input_copy"
  end
end
.endc
.end
"""


def read_mirrors(text):
    """Copy ratios a1, b1 (high phase) and a2, b2 (low phase) from the printed operating points."""
    found = {}
    for phase, source, into, be, copy in re.findall(r"(?m)^mirror (\d) (\d) (\S+) (\S+) (\S+)\s*$", text):
        try:
            found[(phase, source)] = (float(into), float(be), float(copy))
        except ValueError:
            raise Failed("the mirrors run printed a word that is no number") from None
    if len(found) != 4:
        raise Failed(f"the mirrors run printed {len(found)} of 4 operating points")
    ratios = {
        "a1": found[("1", "1")][0] / found[("1", "1")][1],
        "b1": -found[("1", "0")][0] / found[("1", "0")][2],
        "a2": found[("0", "1")][0] / found[("0", "1")][1],
        "b2": -found[("0", "0")][0] / found[("0", "0")][2],
    }
    if not all(math.isfinite(value) and value > 0 for value in ratios.values()):
        raise Failed("a mirror ratio is not a positive number")
    return ratios
