"""Pair-averaged duty cycle, frequency and reading from the waveforms that the benches write."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LINE = ROOT / "circuit" / "reading.inc"

# the pairs from two consecutive rising edges overlap by one period and must read the same to
# this, in C, or the run ended before OUT settled
SETTLED_C = 0.005

# the seven temperatures of the linearity deck and of the reading line
LINEARITY_TEMPERATURES = [-40, -12.5, 15, 42.5, 70, 97.5, 125]


class Unreadable(Exception):
    pass


def load(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise Unreadable(f"{path.name} was not written")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise Unreadable(f"{path.name} has no header line starting with time")
    if len(set(names)) != len(names):
        raise Unreadable(f"{path.name} repeats a column name; write it with wr_singlescale")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise Unreadable(f"{path.name}: {error}") from None
    if table.ndim != 2 or table.shape[1] != len(names) or len(table) < 10:
        raise Unreadable(f"{path.name} has {len(table)} rows that do not fit its {len(names)} columns")
    return {name: table[:, index] for index, name in enumerate(names)}


def crossings(time, value, level, rising):
    """Times at which value crosses level in one direction, linearly interpolated."""
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    share = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index])


def pairs(time, out, level):
    """Every pair of periods of OUT that starts at a rising edge, as (duty, frequency in Hz, start, end)."""
    rises = crossings(time, out, level, True)
    falls = crossings(time, out, level, False)
    found = []
    for start, middle, end in zip(rises, rises[1:], rises[2:]):
        high = [falls[(falls > rise) & (falls < stop)] for rise, stop in ((start, middle), (middle, end))]
        if [len(fall) for fall in high] != [1, 1]:
            raise Unreadable(f"the pair from {start:.4g} s to {end:.4g} s holds {sum(map(len, high))} falling edges, not 2")
        duty = (high[0][0] - start + high[1][0] - middle) / (end - start)
        found.append((duty, 2 / (end - start), start, end))
    return found


def pair(time, out, level, slope):
    """The last pair of OUT, once the pair from the rising edge before it, which overlaps it by one
    period, reads the same to SETTLED_C at `slope` (duty per C). Returns (duty, frequency in Hz,
    start, end)."""
    found = pairs(time, out, level)
    if len(found) < 2:
        raise Unreadable(f"two overlapping pairs need 4 rising edges of OUT, and the run holds {len(found)} pairs")
    last, before = found[-1], found[-2]
    if abs(last[0] - before[0]) > SETTLED_C * abs(slope):
        raise Unreadable(f"the last two pairs differ by {(last[0] - before[0]) / slope:.3g} C, so OUT had not settled")
    return last


def mean_between(time, value, start, end):
    """Time average of value from start to end (trapezoids)."""
    keep = (time >= start) & (time <= end)
    span_time = np.concatenate(([start], time[keep], [end]))
    span_value = np.concatenate((np.interp([start], time, value), value[keep], np.interp([end], time, value)))
    return np.trapezoid(span_value, span_time) / (end - start)


def line(path=LINE):
    """slope (per C), offset (duty at 0 C) and the nominal duty at 27 C from reading.inc."""
    found = dict(re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+)", Path(path).read_text()))
    try:
        return float(found["line_slope"]), float(found["line_offset"]), float(found["duty_nominal"])
    except KeyError as missing:
        raise Unreadable(f"{Path(path).name} has no {missing.args[0]}") from None


def reading(duty, slope, offset):
    return (duty - offset) / slope


def fit(temperatures, duties):
    """Least-squares line through (temperature, duty): slope, offset and the largest deviation in C."""
    temperatures, duties = np.asarray(temperatures, float), np.asarray(duties, float)
    if len(temperatures) < 3 or len(temperatures) != len(duties):
        raise Unreadable("a line needs three points or more")
    slope, offset = np.polyfit(temperatures, duties, 1)
    deviation = np.max(np.abs(duties - (offset + slope * temperatures))) / abs(slope)
    return slope, offset, deviation


def name_of(temperature):
    """A figure-safe name for a temperature: -12.5 becomes m12p5."""
    return f"{temperature:g}".replace("-", "m").replace(".", "p")


def duty_of(folder, stem, vdd, slope):
    table = load(Path(folder) / f"{stem}.txt")
    return pair(table["time"], table["v(out)"], vdd / 2, slope)


def supply_of(folder, stem, vdd, slope):
    table = load(Path(folder) / f"{stem}.txt")
    duty, frequency, start, end = pair(table["time"], table["v(out)"], vdd / 2, slope)
    return -mean_between(table["time"], table["i(vsup)"], start, end)


# The supply counts as up at 3.0 V less 1 mV, at every corner: at a 3.0 V corner the pin settles
# 1 ohm times the supply current below its source and never reaches 3.0 V itself.
SUPPLY_UP = 2.999


def supply_up(time, supply, level=SUPPLY_UP):
    """The time at which the supply first reaches `level`."""
    reached = crossings(time, supply, level, True)
    if not len(reached):
        raise Unreadable(f"the supply never reached {level} V")
    return reached[0]


def first_pair(time, supply, out, level):
    """The pair that starts at the first rising edge of OUT after the supply is up, against a settled pair.

    The settled pair is the last complete pair that starts an even number of rising edges later,
    so that both pairs begin in the same chopper state; it must begin two rising edges or more
    after the first. Returns the time from the supply being up to the first edge of OUT in either
    direction, the time to the first rising edge, and the duty of the first pair less that of the
    settled pair.
    """
    up = supply_up(time, supply)
    found = [one for one in pairs(time, out, level) if one[2] > up]
    if len(found) < 3:
        raise Unreadable(f"two pairs after the supply was up need 5 rising edges of OUT, and the run holds {len(found)} pairs")
    settled = found[2 * ((len(found) - 1) // 2)]
    falls = crossings(time, out, level, False)
    falls = falls[falls > up]
    rise = found[0][2]
    edge = min(rise, falls[0]) if len(falls) else rise
    return edge - up, rise - up, found[0][0] - settled[0]


def startup_of(folder, stem, vdd, speed, slope):
    """Start-up figures of one speed: the first output edge and the first pair, times in ms."""
    table = load(Path(folder) / f"{stem}.txt")
    for needed in ("v(vdd)", "v(out)"):
        if needed not in table:
            raise Unreadable(f"{stem}.txt has no column {needed}")
    edge, rise, difference = first_pair(table["time"], table["v(vdd)"], table["v(out)"], vdd / 2)
    return [(f"{speed}_ms", edge * 1e3), (f"{speed}_pair_ms", rise * 1e3), (f"{speed}_pair_c", difference / slope)]


# PB within this band of its end-of-phase value counts as settled: 0.1 mV on the PB gate line moves
# I_BE by well under 0.1 %, and the pair average takes out what is left
SETTLE_BAND = 1e-4


def swap_settling(table, start, end, level):
    """PB after each chopper swap (an edge of CHOP) between start and end.

    The swap comes with a rising edge of OUT; each swap is followed up to 0.5 us before the next
    edge of OUT or CHOP, whose own kick is not the swap's. PB's end value is its value there.
    Returns the longest time from a swap until PB stays within SETTLE_BAND of its end value, the
    largest excursion from it, and the most reversals: PB passing from above the band to below
    it, or back.
    """
    time, pb, chop, out = table["time"], table["v(xdut.pb)"], table["v(xdut.chop)"], table["v(out)"]
    swaps = np.sort(np.concatenate((crossings(time, chop, level, True), crossings(time, chop, level, False))))
    edges = np.sort(np.concatenate((swaps, crossings(time, out, level, True), crossings(time, out, level, False))))
    inside = swaps[(swaps >= start) & (swaps < end)]
    if len(inside) < 2:
        raise Unreadable(f"CHOP changed {len(inside)} times in the pair, and a pair holds 2 swaps")
    settle, excursion, reversals = 0.0, 0.0, 0
    for swap in inside:
        # the OUT edge that caused the swap comes a few ns before it
        later = edges[edges > swap + 0.1e-6]
        stop = (later[0] if len(later) else time[-1]) - 0.5e-6
        keep = (time >= swap) & (time <= stop)
        error = pb[keep] - np.interp(stop, time, pb)
        outside = np.nonzero(np.abs(error) > SETTLE_BAND)[0]
        if len(outside):
            settle = max(settle, time[keep][outside[-1]] - swap)
        excursion = max(excursion, float(np.max(np.abs(error))))
        sides = np.sign(error[np.abs(error) > SETTLE_BAND])
        reversals = max(reversals, int(np.count_nonzero(sides[1:] != sides[:-1])))
    return settle, excursion, reversals


# line, middle node, unit source and cascode of one unit of each line, as the front end's
# extraction names them (the transfer deck saves the same devices)
STACKS = (("eight", "n1", "x6", "x1"), ("one", "n9", "x13", "x30"), ("copy", "n10", "x49", "x42"))


def stack_margin(table, start, end):
    """Smallest V_SD less V_DSsat of a unit source or a cascode on the EIGHT, ONE and COPY lines,
    between start and end."""
    time, vdd = table["time"], table["v(vdd)"]
    keep = (time >= start) & (time <= end)
    front = "@n.xdut.xconv.xfront"
    margins = []
    for line, node, source, cascode in STACKS:
        middle = table[f"v(xdut.xconv.xfront.{node})"]
        drain = table[f"v(xdut.xconv.{line})"]
        margins.append(vdd - middle - table[f"{front}.{source}.nsg13_hv_pmos[vdss]"])
        margins.append(middle - drain - table[f"{front}.{cascode}.nsg13_hv_pmos[vdss]"])
    return float(min(np.min(margin[keep]) for margin in margins))


# The folding nodes of the PTAT amplifier jump for about 40 ns in the break-before-make gap of each
# chopper swap, which starts a few ns before CHOP crosses half the supply, so the headroom is read
# outside this window around each swap.
SWAP_BLANK = (0.1e-6, 0.5e-6)


def amplifier_margins(table, start, end, swaps=()):
    """Smallest V_DS less V_DSsat of the folding sinks and of the NMOS cascodes of each amplifier,
    between start and end and outside SWAP_BLANK around each swap: {(amplifier, "sink" or "cascode"): volts}."""
    time = table["time"]
    keep = (time >= start) & (time <= end)
    before, after = SWAP_BLANK
    for swap in swaps:
        keep &= ~((time >= swap - before) & (time < swap + after))
    margins = {}
    for amplifier in ("xptat", "xvbe"):
        for role, devices in (("sink", ("xmm1", "xmm2")), ("cascode", ("xmnc1", "xmnc2"))):
            device = "@n.xdut.xconv.{}.{}.nsg13_hv_nmos[{}]"
            margins[amplifier, role] = float(min(
                np.min(table[device.format(amplifier, name, "vds")][keep] - table[device.format(amplifier, name, "vdss")][keep])
                for name in devices))
    return margins


def review_details(folder, vdd, slope, temperatures):
    """PB's settling after the swaps (review cases R1 and S1), the front end's headroom (case R4) and
    the amplifiers' folding headroom (case S2), over the linearity bench's temperatures; the EIGHT
    and ONE lines are read at the coldest."""
    settle, excursion, reversals, margin, folding = 0.0, 0.0, 0, math.inf, {}
    for temperature in temperatures:
        stem = f"linearity_{temperature:g}"
        table = load(Path(folder) / f"{stem}.txt")
        for needed in ("v(xdut.pb)", "v(xdut.chop)", "v(vdd)"):
            if needed not in table:
                raise Unreadable(f"{stem}.txt has no column {needed}")
        duty, frequency, start, end = pair(table["time"], table["v(out)"], vdd / 2, slope)
        one_settle, one_excursion, one_reversals = swap_settling(table, start, end, vdd / 2)
        settle, excursion = max(settle, one_settle), max(excursion, one_excursion)
        reversals = max(reversals, one_reversals)
        margin = min(margin, stack_margin(table, start, end))
        level = vdd / 2
        swaps = np.concatenate([crossings(table["time"], table["v(xdut.chop)"], level, rising) for rising in (True, False)])
        for key, value in amplifier_margins(table, start, end, swaps).items():
            folding[key] = min(folding.get(key, math.inf), value)
        if temperature == min(temperatures):
            keep = (table["time"] >= start) & (table["time"] <= end)
            cold = [float(np.mean(table[f"v(xdut.xconv.{line})"][keep])) for line in ("eight", "one")]
    return [("pb_settle_us", settle * 1e6), ("pb_excursion_mv", excursion * 1e3),
            ("pb_reversals", reversals), ("eight_v_cold", cold[0]), ("one_v_cold", cold[1]),
            ("stack_margin_mv", margin * 1e3)] + [
            (f"{dict(xptat='ptat', xvbe='ibe')[amplifier]}_{role}_margin_mv", value * 1e3)
            for (amplifier, role), value in folding.items()]


BOLTZMANN_OVER_Q = 8.617333e-5  # V/K
KELVIN = 273.15


def loops_at_end(folder, stem, speed, vdd):
    """The two self-biased loops at the end of a start-up run, 1 us before the last rising edge of
    OUT (the run stops just after that edge, in the middle of a chopper swap): the voltage on the
    bias reference's resistor (0 V if the reference stalls) and dV_BE across the R_PTAT of the
    one-unit side, as a share of (kT/q) ln 8 at the run's temperature (0 if the PTAT core stalls;
    about 1.02 from the npn's emission coefficient)."""
    table = load(Path(folder) / f"{stem}.txt")
    rises = crossings(table["time"], table["v(out)"], vdd / 2, True)
    if not len(rises):
        raise Unreadable(f"OUT never rose in {stem}.txt")
    when = rises[-1] - 1e-6
    last = {name: float(np.interp(when, table["time"], values)) for name, values in table.items()}
    dvbe = max(abs(last["v(xdut.xconv.sa)"] - last["v(xdut.xconv.ta)"]),
               abs(last["v(xdut.xconv.sb)"] - last["v(xdut.xconv.tb)"]))
    ideal = BOLTZMANN_OVER_Q * (float(os.environ["SIGNOFF_TEMP"]) + KELVIN) * math.log(8)
    return [(f"{speed}_bias_mv", last["v(xdut.xconv.xbias.rs)"] * 1e3), (f"{speed}_dvbe_ratio", dvbe / ideal)]


def after_change(folder, vdd, stem="speedchange"):
    """Duties of the pairs that start at the first and the second rising edge of OUT after SPEED fell,
    each less the duty of a later, settled pair (from the fourth rising edge)."""
    table = load(Path(folder) / f"{stem}.txt")
    time, out = table["time"], table["v(out)"]
    changed = crossings(time, table["v(speed)"], vdd / 2, False)
    if len(changed) != 1:
        raise Unreadable(f"SPEED fell {len(changed)} times, not once")
    if np.interp(changed[0], time, out) > vdd / 2:
        raise Unreadable("OUT was high when SPEED fell; the case is a change in the low phase")
    after = [one[0] for one in pairs(time, out, vdd / 2) if one[2] > changed[0]]
    if len(after) < 4:
        raise Unreadable(f"OUT holds {len(after)} pairs after the change, and the settled pair is the fourth")
    return [("first_pair", after[0] - after[3]), ("second_pair", after[1] - after[3])]


# Two overlapping pairs at one supply must agree to this, in C, before the later one counts as the
# settled pair of that supply in the supply_step bench.
STEP_SETTLED_C = 0.005

# An edge of the stepped supply starts and ends where the source is within this share of the step
# of its level.
STEP_BAND = 0.01

# The deck ends each edge about 0.5 us before a rising edge of OUT. A judged pair that starts later
# than this after the edge means that the step missed the worst case it is meant to show.
STEP_LEAD_MAX = 2e-6

STEP_COLUMNS = ("v(out)", "v(vdd)", "v(vsrc)", "v(xdut.pg)", "v(xdut.pb)", "v(xdut.xconv.rbe)", "v(xdut.xconv.vbe)")


def supply_edges(time, source, after):
    """The edges of a supply that steps once away from its level at `after` and once back, as
    [(start, end, level before, level after)]."""
    keep = time >= after
    if not np.any(keep):
        raise Unreadable("the run ends before the supply steps")
    level = float(source[keep][0])
    away = float(source[keep][np.argmax(np.abs(source[keep] - level))])
    step = away - level
    if abs(step) < 0.01:
        raise Unreadable(f"the supply moves by {step * 1e3:.3g} mV after {after:.4g} s, and a step is 100 mV")
    middle = level + step / 2
    found = [crossing for rising in (True, False) for crossing in crossings(time, source, middle, rising)]
    found = sorted(crossing for crossing in found if crossing > after)
    if len(found) != 2:
        raise Unreadable(f"the supply crosses the middle of its step {len(found)} times, not twice")
    band = STEP_BAND * abs(step)
    edges = []
    for crossing, (before, target) in zip(found, ((level, away), (away, level))):
        near_before = np.nonzero((time <= crossing) & (np.abs(source - before) <= band))[0]
        near_target = np.nonzero((time >= crossing) & (np.abs(source - target) <= band))[0]
        if not len(near_before) or not len(near_target):
            raise Unreadable(f"the supply edge at {crossing:.4g} s does not reach its levels")
        edges.append((time[near_before[-1]], time[near_target[0]], before, target))
    return edges


def largest_departure(time, value, start, judged, settled):
    """The largest difference, with its sign, of value from start to the end of the judged pair
    against value in the settled pair, each period of the one laid on the same period of the other
    from its rising edge. Pairs are given by their three rising edges. Both pairs start in the same
    chopper state, so the kick of each swap drops out."""
    keep = (time >= start) & (time <= judged[2])
    second = time[keep] >= judged[1]
    laid = np.where(second, time[keep] - judged[1] + settled[1], time[keep] - judged[0] + settled[0])
    difference = value[keep] - np.interp(laid, time, value)
    return float(difference[np.argmax(np.abs(difference))])


def step_pairs(table, vdd, slope):
    """Each edge of a stepped supply against OUT.

    For each edge, the judged pair is the pair from the first rising edge of OUT after the edge has
    ended, and the settled pair at the same supply is the later of the last two pairs there that
    hold no edge and start after any judged pair; those two must agree to STEP_SETTLED_C. Returns
    {"up": ..., "down": ...}, each with the judged duty less the settled duty, the settled pair's
    mean supply, the time from the end of the edge to the judged pair, and the largest departures
    of V(RBE) - V(VBE), VDD - PG and VDD - PB from the settled pair, from the start of the edge to
    the end of the judged pair.
    """
    for needed in STEP_COLUMNS:
        if needed not in table:
            raise Unreadable(f"the supply_step table has no column {needed}")
    time, out, pin = table["time"], table["v(out)"], table["v(vdd)"]
    found = pairs(time, out, vdd / 2)
    if not found:
        raise Unreadable("OUT holds no pair")
    (first_start, first_end, level, away), (back_start, back_end, _, _) = supply_edges(time, table["v(vsrc)"], found[0][2])

    def judged(edge_end, next_edge):
        later = [one for one in found if one[2] > edge_end]
        if not later:
            raise Unreadable(f"OUT holds no pair after the supply edge that ends at {edge_end:.4g} s")
        if later[0][2] - edge_end > STEP_LEAD_MAX:
            raise Unreadable(f"the first rising edge of OUT comes {(later[0][2] - edge_end) * 1e6:.3g} us after the "
                             f"supply edge, which was meant to end about 0.5 us before it")
        if later[0][3] > next_edge:
            raise Unreadable("the pair after the first supply edge runs into the step back")
        return later[0]

    def settled(after, next_edge):
        inside = [one for one in found if one[2] > after and one[3] <= next_edge]
        if len(inside) < 2:
            raise Unreadable(f"{len(inside)} pairs before the supply edge at {next_edge:.4g} s, and a settled pair needs 2")
        earlier, later = inside[-2:]
        if abs(later[0] - earlier[0]) > STEP_SETTLED_C * abs(slope):
            raise Unreadable(f"two pairs at {np.interp(later[2], time, pin):.4g} V differ by "
                             f"{(later[0] - earlier[0]) / slope:.3g} C, so OUT had not settled")
        return later

    first = judged(first_end, back_start)
    back = judged(back_end, math.inf)
    settled_away = settled(first[2], back_start)
    settled_level = settled(-math.inf, first_start)

    rises = list(crossings(time, out, vdd / 2, True))

    def edges_of(one):
        index = rises.index(one[2])
        return rises[index:index + 3]

    def step(judged_pair, settled_pair, start, end):
        excursions = {name: largest_departure(time, value, start, edges_of(judged_pair), edges_of(settled_pair))
                      for name, value in (
            ("rbe", table["v(xdut.xconv.rbe)"] - table["v(xdut.xconv.vbe)"]),
            ("pg", pin - table["v(xdut.pg)"]), ("pb", pin - table["v(xdut.pb)"]))}
        return dict(duty=judged_pair[0] - settled_pair[0], supply=mean_between(time, pin, settled_pair[2], settled_pair[3]),
                    lead=judged_pair[2] - end, **excursions)

    steps = [step(first, settled_away, first_start, first_end), step(back, settled_level, back_start, back_end)]
    return dict(zip(("up", "down") if away > level else ("down", "up"), steps))


def figures(bench, folder, vdd):
    """The figures of one bench run, as (name, value) pairs."""
    slope, offset, nominal = line()
    if bench == "transfer":
        room, room_hz = duty_of(folder, "transfer_27", vdd, slope)[:2]
        return [("duty_room", room), ("supply_ua", supply_of(folder, "transfer_27", vdd, slope) * 1e6),
                ("khz_room", room_hz / 1e3)]
    if bench == "linearity":
        temperatures = LINEARITY_TEMPERATURES
        runs = [duty_of(folder, f"linearity_{temp:g}", vdd, slope)[:2] for temp in temperatures]
        duties = [duty for duty, frequency in runs]
        fitted_slope, fitted_offset, deviation = fit(temperatures, duties)
        named = [(f"duty_{name_of(temp)}", duty) for temp, duty in zip(temperatures, duties)]
        named += [(f"khz_{name_of(temp)}", frequency / 1e3) for temp, (duty, frequency) in zip(temperatures, runs)]
        # f = M(1-M)(I1+I2)/(C dV), so f/(M(1-M)) follows the total current I1+I2 (review case R6)
        total = [frequency / (duty * (1 - duty)) for duty, frequency in runs]
        return named + [("deviation_c", deviation), ("span", duties[-1] - duties[0]),
                        ("slope", fitted_slope), ("offset", fitted_offset),
                        ("total_change_pct", (max(total) - min(total)) / np.mean(total) * 100)] + review_details(
                            folder, vdd, slope, temperatures)
    if bench == "speed":
        fast, fast_hz = duty_of(folder, "speed_fast", vdd, slope)[:2]
        slow, slow_hz = duty_of(folder, "speed_slow", vdd, slope)[:2]
        return [("fast_khz", fast_hz / 1e3), ("slow_khz", slow_hz / 1e3),
                ("difference_c", reading(slow, slope, offset) - reading(fast, slope, offset))]
    if bench == "supply":
        low = duty_of(folder, "supply_3v0", 3.0, slope)[0]
        high = duty_of(folder, "supply_3v6", 3.6, slope)[0]
        return [("change_c", reading(high, slope, offset) - reading(low, slope, offset))]
    if bench == "startup":
        found = []
        for speed in ("fast", "slow"):
            found += startup_of(folder, f"startup_{speed}", vdd, speed, slope)
            found += loops_at_end(folder, f"startup_{speed}", speed, vdd)
        return found
    if bench == "mismatch":
        duty = duty_of(folder, "mismatch", vdd, slope)[0]
        return [("duty", duty), ("error_c", reading(duty, slope, offset) - reading(nominal, slope, offset))]
    if bench == "speedchange":
        return [(f"{name}_c", difference / slope) for name, difference in after_change(folder, vdd)]
    if bench == "supply_step":
        steps = step_pairs(load(Path(folder) / "supply_step.txt"), vdd, slope)
        larger = max((steps[way]["duty"] for way in ("up", "down")), key=abs)
        found = [("step_c", larger / slope)]
        found += [(f"{way}_c", steps[way]["duty"] / slope) for way in ("up", "down")]
        found += [(f"{way}_supply_v", steps[way]["supply"]) for way in ("up", "down")]
        found += [(f"{way}_lead_us", steps[way]["lead"] * 1e6) for way in ("up", "down")]
        found += [(f"{way}_{name}_mv", steps[way][name] * 1e3) for name in ("rbe", "pg", "pb") for way in ("up", "down")]
        return found
    if bench == "line":
        duty, frequency = duty_of(folder, "typical", vdd, slope)[:2]
        return [("duty", duty), ("frequency_khz", frequency / 1e3)]
    if bench == "typical":
        duty, frequency = duty_of(folder, "typical", vdd, slope)[:2]
        return [("duty", duty), ("reading_c", reading(duty, slope, offset)), ("frequency_khz", frequency / 1e3)]
    raise Unreadable(f"no bench named {bench}")


def main(argv):
    if len(argv) != 2:
        print("usage: pair.py BENCH (in the run folder, with SIGNOFF_VDD set)", file=sys.stderr)
        return 2
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        results = figures(argv[1], os.environ.get("SIGNOFF_DIR", "."), vdd)
    except (Unreadable, KeyError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in results:
        if not math.isfinite(value):
            print(f"error: {name} is {value}", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
