"""Comparator thresholds and delays and the integrator capacitance, from block runs at one corner."""

import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import breakdown  # noqa: E402
import pair  # noqa: E402
from blocks import at_temperature  # noqa: E402,F401
from breakdown import Failed  # noqa: E402

# The static ramps run between these fractions of VDD, quickly except in a window around each
# ladder tap, at 8/21 and 13/21 of VDD.
RAMP_BOTTOM = 0.2
RAMP_TOP = 0.8
QUICK_SLOPE = 1e5
NOMINAL = (8 / 21, 13 / 21)
WINDOW = 0.2
SLOPE = 5000.0

# ngspice takes long steps up to a comparator edge and can flip the comparator early inside one,
# so the step through a window sets the error of the threshold (about 1.4 times the step, some
# 3 mV). A slower second pass stopped on "timestep too small" at some temperatures, and it is not
# needed: the delays are taken from these same levels, so an error in a threshold moves its delay
# the other way and the point at which the currents change place stays where it is.
WINDOW_POINTS = 200

# the timed ramps start and turn this far beyond each threshold, in V
MARGIN = 0.15

# C(v) is averaged over the span between the thresholds by 2-point Gauss-Legendre quadrature,
# which keeps both points off the thresholds, where the comparator's operating point is bistable
GAUSS_POINTS = (-1 / math.sqrt(3), 1 / math.sqrt(3))

# the points of one phase must agree to this, or the comparator sat between its states
SPREAD = 0.02

# capacitance is read from the admittance at this frequency, in Hz
AC_FREQUENCY = 1e3

SETTLE = 10e-6

# The longest step of the timed ramps, kept under the shortest delay (about 60 ns in fast mode).
# Slow-mode ramps at a few mV/us otherwise take steps of a microsecond, longer than the delays,
# and the crossing falls after the edge that it caused.
DELAY_STEP = 50e-9

# two 0.5u/0.45u steering gates and the 2u and 1u gates of an inverter on each phase line, in F
STEERING_GATES = "10f"

SPEEDS = ("fast", "slow")


# HEADER
def supply_of(head_text):
    found = re.findall(r"(?im)^\.param\s+vdd\s*=\s*([-+0-9.eE]+)\s*$", head_text)
    if len(found) != 1:
        raise Failed("the header sets no single .param vdd")
    return float(found[0])


# NEIGHBOURS
def neighbours(speed_level, mirrors=True):
    """Bias, integrator and comparator on INT, and with `mirrors` the mirrors cell with the
    converters replaced by their gate lines and the front end by one unit, as in the edge charge
    bench."""
    text = f"""
* SUPPLY AND SPEED
vdd vdd 0 {{vdd}}
vspeed speedsrc 0 {speed_level}
rspeed speedsrc speed 1k

* BIAS
xbias vdd 0 pc nc iba ibb ibc ibd pg bias
xloada iba iba vdd vdd sg13_hv_pmos w=4u l=8u m=1
xloadb ibb ibb vdd vdd sg13_hv_pmos w=4u l=8u m=1
xunit pg pg vdd vdd sg13_hv_pmos w=20u l=30u m=1
iunit pg 0 1u

* INT
xint vdd 0 int speed integrator
xcmp vdd 0 int cmp ibc comparator
"""
    if not mirrors:
        # The mirrors cell made every transient stop on "timestep too small" at the first comparator
        # edge, so the timed runs load PHASE and PHASEB with its steering gates instead.
        return text + f"""
* STEERING GATES
xgate phase 0 cparasitic c={STEERING_GATES}
xgateb phaseb 0 cparasitic c={STEERING_GATES}
xloadd ibd ibd vdd vdd sg13_hv_pmos w=2u l=8u m=4
"""
    return text + """
* I_BE LOOP STAND-IN
ibe pbd 0 3.7u
xpbd pbd pbd vdd vdd sg13_hv_pmos w=10u l=60u m=8
rpb pbd pb 10k
xrbe rbe 0 0 rppd w=3u l=2000u m=1 b=0

* PTAT COPY STAND-IN
iref pgd 0 1u
xpgd pgd pgd vdd vdd sg13_hv_pmos w=10u l=60u m=1
xcp1 cs1 pgd vdd vdd sg13_hv_pmos w=10u l=60u m=1
xcp2 cs2 pgd vdd vdd sg13_hv_pmos w=10u l=60u m=1
xcc1 copy pc cs1 vdd sg13_hv_pmos w=10u l=1u m=1
xcc2 copy pc cs2 vdd sg13_hv_pmos w=10u l=1u m=1

* MIRRORS
xmirror vdd 0 pb rbe copy pc nc phase phaseb ibd int mirrors
"""


def timing_blocks():
    """Toggle and phases as the top level connects them, READY held high, OUT on 1 pF."""
    wires = breakdown.WIRES.read_text()
    return f"""
* TIMING
xtoggle vdd 0 clock q qb toggle
xphases vdd 0 cmp ready q qb phase phaseb steer steerb chop chopb out clock phases
vready readysrc 0 {{vdd}}
xrready readysrc ready 0 rppd w=1e-6 l=20e-6 m=1 b=0
cout out 0 1p

* WIRES
xwires 0 int cmp phase phaseb steer steerb chop chopb q qb out ready clock timing_wires
{wires}
"""


def ramp_drive(points):
    """INT driven from a piecewise-linear source through about 20 kohm of rppd."""
    pwl = " ".join(f"{time:.9g} {level:.9g}" for time, level in points)
    return f"""
* INT DRIVE
vramp ramp 0 pwl({pwl})
xrin ramp int 0 rppd w=1e-6 l=77e-6 m=1 b=0
"""


def transient(head, cells, body, stop, step, table):
    # trtol=1 keeps the steps short through the comparator's decisions, as in the whole-circuit decks
    return f"""* {table}
{head}
{cells}
{body}
.option trtol=1
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save int cmp phase phaseb out
tran {step:.6g} {stop:.6g}
rusage totcputime
wrdata {table}.txt v(int) v(cmp) v(phase) v(phaseb) v(out)
.endc
.end
"""


# DECKS
def threshold_deck(head, cells, vdd, speed_level, centres, window, slope):
    """Quick ramps between the windows and slow ones through them, up and then down."""
    bottom, top = RAMP_BOTTOM * vdd, RAMP_TOP * vdd
    (low_start, low_end), (high_start, high_end) = [(centre - window, centre + window) for centre in centres]
    quick = (top - bottom) / QUICK_SLOPE
    slow = 2 * window / slope
    levels = [bottom, high_start, high_end, top, low_end, low_start, bottom]
    points, time = [(0, bottom), (SETTLE, bottom)], SETTLE
    for start, end in zip(levels, levels[1:]):
        time += slow if {start, end} in ({high_start, high_end}, {low_start, low_end}) else quick
        points.append((time, end))
    body = neighbours(speed_level, mirrors=False) + timing_blocks() + ramp_drive(points)
    return transient(head, cells, body, time, slow / WINDOW_POINTS, "thresholds")


def capacitance_deck(head, cells, vdd, speed_level, levels):
    """The admittance of INT, held by a source, at each level in each phase."""
    steps = []
    for phase in ("high", "low"):
        high, low = (vdd, 0) if phase == "high" else (0, vdd)
        for index, level in enumerate(levels):
            steps.append(f"""alter vphase dc={high:g}
alter vphaseb dc={low:g}
alter vint dc={level:.9g}
ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}
let capacitance = -imag(i(vint)) / (2 * pi * {AC_FREQUENCY:g})
echo "capacitance_{phase}_{index} = $&capacitance"
""")
    wires = breakdown.WIRES.read_text()
    return f"""* capacitance at INT
{head}
{cells}
{neighbours(speed_level)}
* PHASES HELD
vphase phasesrc 0 {{vdd}}
rphase phasesrc phase 10k
vphaseb phasebsrc 0 0
rphaseb phasebsrc phaseb 10k

* INT HELD
vint int 0 dc {levels[0]:.9g} ac 1
xwires 0 int cmp phase phaseb 0 0 0 0 0 0 0 0 0 timing_wires
{wires}
.control
set num_threads=1
{"".join(steps)}.endc
.end
"""


def delay_deck(head, cells, vdd, speed_level, v_high, v_low, slope_high, slope_low):
    """Down through v_low at the discharge slope, then up through v_high at the charge slope. The
    run starts above v_high so that the OUT buffer is released at the first crossing."""
    top, bottom = v_high + MARGIN, v_low - MARGIN
    if bottom <= 0 or top >= vdd:
        raise Failed(f"the thresholds {v_low:.3f} V and {v_high:.3f} V leave no room for the ramps")
    fall = (top - bottom) / slope_low
    rise = (top - bottom) / slope_high
    points = [(0, top), (SETTLE, top), (SETTLE + fall, bottom), (SETTLE + fall + rise, top)]
    body = neighbours(speed_level, mirrors=False) + timing_blocks() + ramp_drive(points)
    return transient(head, cells, body, SETTLE + fall + rise, min(fall / 100, rise / 100, DELAY_STEP), "delays"), points


# READERS
def printed(text, names):
    """Values of `name = value` lines; every name must be there once and finite."""
    found = {}
    for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)\s*$", text):
        if name in found:
            raise Failed(f"{name} was printed twice")
        found[name] = value
    values = {}
    for name in names:
        if name not in found:
            raise Failed(f"the run printed no {name}")
        try:
            values[name] = float(found[name])
        except ValueError:
            raise Failed(f"{name} = {found[name]} is no number") from None
        if not math.isfinite(values[name]):
            raise Failed(f"{name} is not finite")
    return values


def table_of(path):
    try:
        return pair.load(path)
    except pair.Unreadable as error:
        raise Failed(str(error)) from None


def only(times, what):
    if len(times) != 1:
        raise Failed(f"{len(times)} {what}, not 1")
    return times[0]


def trip_levels(table, vdd, centres, window):
    """v_high and v_low: INT when CMP rises on the way up and falls on the way down. Each must lie
    in the middle half of its window, where the slow ramp is established."""
    time, level, compare = table["time"], table["v(int)"], table["v(cmp)"]
    rise = only(pair.crossings(time, compare, vdd / 2, True), "rising edges of CMP")
    fall = only(pair.crossings(time, compare, vdd / 2, False), "falling edges of CMP")
    if fall < rise:
        raise Failed("CMP fell before it rose, so the ramps are not in their order")
    v_high, v_low = np.interp([rise, fall], time, level)
    if v_high <= v_low:
        raise Failed(f"the upper threshold {v_high:.4g} V is not above the lower {v_low:.4g} V")
    for level, centre in zip((v_low, v_high), centres):
        if abs(level - centre) > window / 2:
            raise Failed(f"the threshold {level:.4g} V is outside the slow window around {centre:.4g} V")
    return float(v_high), float(v_low)


def average_capacitance(values, phase):
    """The Gauss-Legendre mean of C over the span between the thresholds."""
    found = [values[f"capacitance_{phase}_{index}"] for index in range(len(GAUSS_POINTS))]
    if min(found) <= 0:
        raise Failed(f"a capacitance in the {phase} phase is not positive")
    if max(found) > (1 + SPREAD) * min(found):
        raise Failed(f"the capacitances in the {phase} phase spread from {min(found):.4g} F to {max(found):.4g} F")
    return sum(found) / len(found)


def swap_delays(table, vdd, v_high, v_low, turns):
    """Delay from INT crossing each threshold to the middle of the PHASE and PHASEB overlap, and
    to OUT crossing VDD/2. `turns` are the times at which the ramp reverses: the low crossing
    must fall between the first two and the high one between the last two."""
    time, level = table["time"], table["v(int)"]
    half = vdd / 2
    found = {}
    for name, threshold, rising, start, end in (("low", v_low, False, turns[0], turns[1]),
                                                ("high", v_high, True, turns[1], turns[2])):
        inside = lambda times: times[(times > start) & (times < end)]  # noqa: E731
        # The comparator's kick as it decides can take INT back across a threshold that was found
        # a few mV off, so the first crossing is the one that made the decision.
        crossings = inside(pair.crossings(time, level, threshold, rising))
        if len(crossings) == 0:
            raise Failed(f"no crossing of the {name} threshold")
        crossed = crossings[0]
        # Edges are taken anywhere between the turns, not only after the crossing: in slow mode a
        # threshold error of a few mV is a microsecond of ramp, longer than the delay itself.
        # PHASEB rises and PHASE falls at the end of a high phase, and the other way round
        made = only(inside(pair.crossings(time, table["v(phaseb)" if rising else "v(phase)"], half, True)),
                    f"makes around the {name} crossing")
        broken = only(inside(pair.crossings(time, table["v(phase)" if rising else "v(phaseb)"], half, False)),
                      f"breaks around the {name} crossing")
        if broken < made:
            raise Failed(f"the phases open a gap at the {name} threshold instead of overlapping")
        edge = only(inside(pair.crossings(time, table["v(out)"], half, not rising)), f"OUT edges around the {name} crossing")
        found[f"delay_{name}"] = (made + broken) / 2 - crossed
        found[f"out_{name}"] = edge - crossed
    return found


# MEASURE
def measure(folder, head_text, cells, temperature, i1, i2, speed):
    if speed not in SPEEDS:
        raise Failed(f"speed {speed!r} is neither fast nor slow")
    if not (i1 > 0 and i2 > 0):
        raise Failed("both currents must be positive")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    head = at_temperature(head_text, temperature)
    vdd = supply_of(head_text)
    speed_level = "{vdd}" if speed == "fast" else "0"
    stem = f"timing_{speed}"

    # STATIC THRESHOLDS
    centres = [level * vdd for level in NOMINAL]
    (folder / "thresholds.txt").unlink(missing_ok=True)
    breakdown.ngspice(threshold_deck(head, cells, vdd, speed_level, centres, WINDOW, SLOPE), folder,
                      f"{stem}_thresholds")
    v_high, v_low = trip_levels(table_of(folder / "thresholds.txt"), vdd, centres, WINDOW)

    # CAPACITANCE
    middle, half_span = (v_high + v_low) / 2, (v_high - v_low) / 2
    levels = [middle + point * half_span for point in GAUSS_POINTS]
    text = breakdown.ngspice(capacitance_deck(head, cells, vdd, speed_level, levels), folder, f"{stem}_capacitance")
    names = [f"capacitance_{phase}_{index}" for phase in ("high", "low") for index in range(len(levels))]
    values = printed(text, names)
    capacitance_high = average_capacitance(values, "high")
    capacitance_low = average_capacitance(values, "low")

    # DELAYS
    (folder / "delays.txt").unlink(missing_ok=True)
    deck, points = delay_deck(head, cells, vdd, speed_level, v_high, v_low,
                              i1 / capacitance_high, i2 / capacitance_low)
    breakdown.ngspice(deck, folder, f"{stem}_delays")
    turns = [time for time, _ in points[1:]]
    delays = swap_delays(table_of(folder / "delays.txt"), vdd, v_high, v_low, turns)

    return {
        "capacitance": (capacitance_high + capacitance_low) / 2,
        "capacitance_high": capacitance_high,
        "capacitance_low": capacitance_low,
        "v_high": v_high,
        "v_low": v_low,
        **delays,
    }
