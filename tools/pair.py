"""Pair-averaged duty cycle, frequency and reading from the waveforms that the benches write."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LINE = ROOT / "circuit" / "reading.inc"

# a reading starts no earlier than this rising edge of OUT
FIRST_PAIR_EDGE = 3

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


def pair(time, out, level, first=FIRST_PAIR_EDGE):
    """The last complete pair of periods that starts at a rising edge of OUT, from edge `first` on.

    Returns (duty, frequency in Hz, start, end).
    """
    rises = crossings(time, out, level, True)
    falls = crossings(time, out, level, False)
    if len(rises) < first + 2:
        raise Unreadable(f"OUT rose {len(rises)} times, and a pair from rising edge {first} needs {first + 2}")
    start, middle, end = rises[-3], rises[-2], rises[-1]
    high = [fall - rise for rise, stop in ((start, middle), (middle, end))
            for fall in falls[(falls > rise) & (falls < stop)]]
    if len(high) != 2:
        raise Unreadable(f"the pair from {start:.4g} s to {end:.4g} s holds {len(high)} falling edges, not 2")
    return sum(high) / (end - start), 2 / (end - start), start, end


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


def duty_of(folder, stem, vdd, first=FIRST_PAIR_EDGE):
    table = load(Path(folder) / f"{stem}.txt")
    return pair(table["time"], table["v(out)"], vdd / 2, first)


def supply_of(folder, stem, vdd):
    table = load(Path(folder) / f"{stem}.txt")
    duty, frequency, start, end = pair(table["time"], table["v(out)"], vdd / 2)
    return -mean_between(table["time"], table["i(vsup)"], start, end)


def first_edge(folder, stem, vdd, after):
    """Time from the supply reaching `after` volts to the first falling edge of OUT."""
    table = load(Path(folder) / f"{stem}.txt")
    time, supply = table["time"], table["v(vdd)"]
    reached = crossings(time, supply, after, True)
    if not len(reached):
        raise Unreadable(f"the supply never reached {after} V")
    falls = crossings(time, table["v(out)"], vdd / 2, False)
    falls = falls[falls > reached[0]]
    if not len(falls):
        raise Unreadable("OUT never fell after the supply came up")
    return falls[0] - reached[0]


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


def stack_margin(table, start, end):
    """Smallest V_SD less V_DSsat of a unit source or a cascode on the EIGHT, ONE and COPY lines,
    between start and end."""
    time, vdd = table["time"], table["v(vdd)"]
    keep = (time >= start) & (time <= end)
    front = "@n.xdut.xconv.xfront"
    margins = []
    for line, node, unit in (("eight", "n1", 1), ("one", "n9", 9), ("copy", "n10", 10)):
        middle = table[f"v(xdut.xconv.xfront.{node})"]
        drain = table[f"v(xdut.xconv.{line})"]
        margins.append(vdd - middle - table[f"{front}.xmu{unit}.nsg13_hv_pmos[vdss]"])
        margins.append(middle - drain - table[f"{front}.xmc{unit}.nsg13_hv_pmos[vdss]"])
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


def transfer_details(folder, vdd):
    """PB's settling after the swaps (review case R1), the front end's headroom (case R4) and the
    amplifiers' folding headroom (case S2), over the transfer bench's three temperatures."""
    settle, excursion, reversals, margin, folding = 0.0, 0.0, 0, math.inf, {}
    for name in ("m40", "27", "125"):
        table = load(Path(folder) / f"transfer_{name}.txt")
        for needed in ("v(xdut.pb)", "v(xdut.chop)", "v(vdd)"):
            if needed not in table:
                raise Unreadable(f"transfer_{name}.txt has no column {needed}")
        duty, frequency, start, end = pair(table["time"], table["v(out)"], vdd / 2)
        one_settle, one_excursion, one_reversals = swap_settling(table, start, end, vdd / 2)
        settle, excursion = max(settle, one_settle), max(excursion, one_excursion)
        reversals = max(reversals, one_reversals)
        margin = min(margin, stack_margin(table, start, end))
        level = vdd / 2
        swaps = np.concatenate([crossings(table["time"], table["v(xdut.chop)"], level, rising) for rising in (True, False)])
        for key, value in amplifier_margins(table, start, end, swaps).items():
            folding[key] = min(folding.get(key, math.inf), value)
        if name == "m40":
            keep = (table["time"] >= start) & (table["time"] <= end)
            cold = [float(np.mean(table[f"v(xdut.xconv.{line})"][keep])) for line in ("eight", "one")]
    return [("pb_settle_us", settle * 1e6), ("pb_excursion_mv", excursion * 1e3),
            ("pb_reversals", reversals), ("eight_v_cold", cold[0]), ("one_v_cold", cold[1]),
            ("stack_margin_mv", margin * 1e3)] + [
            (f"{dict(xptat='ptat', xvbe='ibe')[amplifier]}_{role}_margin_mv", value * 1e3)
            for (amplifier, role), value in folding.items()]


BOLTZMANN_OVER_Q = 8.617333e-5  # V/K
KELVIN = 273.15


def loops_at_end(folder, stem, speed):
    """The two self-biased loops at the end of a start-up run: the voltage on the bias reference's
    resistor (0 V if the reference stalls) and dV_BE across the R_PTAT of the one-unit side, as a
    share of (kT/q) ln 8 at the run's temperature (0 if the PTAT core stalls; about 1.02 from the
    npn's emission coefficient)."""
    table = load(Path(folder) / f"{stem}.txt")
    last = {name: float(values[-1]) for name, values in table.items()}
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
    rises = crossings(time, out, vdd / 2, True)
    rises = rises[rises > changed[0]]
    falls = crossings(time, out, vdd / 2, False)
    if len(rises) < 6:
        raise Unreadable(f"OUT rose {len(rises)} times after the change, and the settled pair needs 6")

    def duty(first):
        start, end = rises[first], rises[first + 2]
        high = falls[(falls > start) & (falls < end)]
        if len(high) != 2:
            raise Unreadable(f"the pair from rising edge {first} after the change holds {len(high)} falling edges")
        return (high[0] - start + high[1] - rises[first + 1]) / (end - start)

    settled = duty(3)
    return [("first_pair", duty(0) - settled), ("second_pair", duty(1) - settled)]


def figures(bench, folder, vdd):
    """The figures of one bench run, as (name, value) pairs."""
    if bench in ("speed", "supply", "mismatch", "typical", "speedchange"):
        slope, offset, nominal = line()
    if bench == "transfer":
        runs = [duty_of(folder, f"transfer_{name}", vdd)[:2] for name in ("m40", "27", "125")]
        (cold, cold_hz), (room, room_hz), (hot, hot_hz) = runs
        # f = M(1-M)(I1+I2)/(C dV), so f/(M(1-M)) follows the total current I1+I2
        total = [frequency / (duty * (1 - duty)) for duty, frequency in runs]
        return [("duty_cold", cold), ("duty_room", room), ("duty_hot", hot), ("span", hot - cold),
                ("supply_ua", supply_of(folder, "transfer_27", vdd) * 1e6),
                ("khz_cold", cold_hz / 1e3), ("khz_room", room_hz / 1e3), ("khz_hot", hot_hz / 1e3),
                ("total_change_pct", (max(total) - min(total)) / total[1] * 100)] + transfer_details(folder, vdd)
    if bench == "linearity":
        temperatures = LINEARITY_TEMPERATURES
        duties = [duty_of(folder, f"linearity_{temp:g}", vdd)[0] for temp in temperatures]
        fitted_slope, fitted_offset, deviation = fit(temperatures, duties)
        named = [(f"duty_{name_of(temp)}", duty) for temp, duty in zip(temperatures, duties)]
        return named + [("deviation_c", deviation), ("slope", fitted_slope), ("offset", fitted_offset)]
    if bench == "speed":
        fast, fast_hz = duty_of(folder, "speed_fast", vdd)[:2]
        # the first slow high phase charges C_slow from 0 V, so the pair from the second rising edge is settled
        slow, slow_hz = duty_of(folder, "speed_slow", vdd, first=1)[:2]
        return [("fast_khz", fast_hz / 1e3), ("slow_khz", slow_hz / 1e3),
                ("difference_c", reading(slow, slope, offset) - reading(fast, slope, offset))]
    if bench == "supply":
        low = duty_of(folder, "supply_3v0", 3.0)[0]
        high = duty_of(folder, "supply_3v6", 3.6)[0]
        return [("change_c", reading(high, slope, offset) - reading(low, slope, offset))]
    if bench == "startup":
        found = []
        for speed in ("fast", "slow"):
            # at a 3.0 V corner the supply pin settles 1 ohm times the supply current below 3.0 V
            found.append((f"{speed}_ms", first_edge(folder, f"startup_{speed}", vdd, min(3.0, vdd - 1e-3)) * 1e3))
            found += loops_at_end(folder, f"startup_{speed}", speed)
        return found
    if bench == "mismatch":
        duty = duty_of(folder, "mismatch", vdd)[0]
        return [("duty", duty), ("error_c", reading(duty, slope, offset) - reading(nominal, slope, offset))]
    if bench == "speedchange":
        return [(f"{name}_c", difference / slope) for name, difference in after_change(folder, vdd)]
    if bench == "line":
        duty, frequency = duty_of(folder, "typical", vdd)[:2]
        return [("duty", duty), ("frequency_khz", frequency / 1e3)]
    if bench == "typical":
        duty, frequency = duty_of(folder, "typical", vdd)[:2]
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
