"""The duty cycle of the pair, built up from the block parameters term by term."""

import numpy as np

KELVIN = 273.15

# DESIGN RATIOS
# I1 = (I_BE - I_PTAT)/8 and I2 = (3 I_PTAT - 0.25 I_BE)/8, with the PTAT copy at two units
DESIGN = {"a1": 1 / 8, "b1": 1 / 16, "a2": 1 / 32, "b2": 3 / 16, "copy_ratio": 2.0}

# ERROR TERMS
# Each can be left out, to give the budget; the first row is the ideal circuit on the front end's
# own V_BE, dV_BE and resistors.
TERMS = ["mirrors", "copy_capacitance", "ibe_offset", "ptat_offset", "ptat_residual", "ibe_swap", "switch_charge", "comparator_delay"]


def currents(state, mirrors, terms):
    """I1 and I2 of one chopper state, and the charge that its swap puts into INT."""
    ratios = dict(DESIGN)
    if "mirrors" in terms:
        ratios.update({name: mirrors[name] for name in ("a1", "b1", "a2", "b2")}, copy_ratio=state["copy_ratio"])
    ptat_error = state["ptat_error"] if "ptat_offset" in terms else 0.0
    ibe_error = state["ibe_error"] if "ibe_offset" in terms else 0.0

    i_ptat = (state["dvbe"] + ptat_error) / state["r_ptat"]
    i_copy = ratios["copy_ratio"] * i_ptat
    i_be = (state["vbe"] + ibe_error) / state["r_be"]
    i1 = ratios["a1"] * i_be - ratios["b1"] * i_copy
    i2 = ratios["b2"] * i_copy - ratios["a2"] * i_be

    # The swap spikes reach INT through the high phase's copies only, since the low phase
    # starts after they have settled.
    residual = -ratios["b1"] * state["swap_copy"] if "ptat_residual" in terms else 0.0
    kick = ratios["a1"] * state["swap_be"] if "ibe_swap" in terms else 0.0
    return i1, i2, residual + kick


def edge_charges(state, mirrors, terms):
    """Charge into INT at the rise and at the fall of PHASE, the swap's own share taken out."""
    if "switch_charge" not in terms:
        return 0.0, 0.0
    swap = -mirrors["b1"] * state["swap_copy"] + mirrors["a1"] * state["swap_be"]
    return state["rise_charge"] - swap, state["fall_charge"]


def pair(states, mirrors, timing, terms=TERMS):
    """Duty cycle of OUT over one pair and the frequency, from the two chopper states.

    A high phase runs from the lower threshold, less the undershoot that the last low phase left
    after the comparator's delay, to the upper threshold plus its own overshoot; charges into INT
    at the edges shorten or lengthen the ramp. Each copy's own node rides on INT only in its own
    phase and on DUMP in the other, so INT carries a different capacitance in each phase. The
    delays only act through the difference between the two chopper states and through OUT's own
    skew against PHASE."""
    span = timing["v_high"] - timing["v_low"]
    charging, discharging = timing["capacitance_high"], timing["capacitance_low"]
    if "copy_capacitance" not in terms:
        charging = discharging = (charging + discharging) / 2
    delayed = "comparator_delay" in terms
    delay_high, delay_low = (timing["delay_high"], timing["delay_low"]) if delayed else (0.0, 0.0)
    skew = (timing["out_high"] - timing["delay_high"]) - (timing["out_low"] - timing["delay_low"]) if delayed else 0.0

    flows = [currents(state, mirrors, terms) for state in states]
    high, period = 0.0, 0.0
    for index, (state, (i1, i2, swap)) in enumerate(zip(states, flows)):
        before = flows[index - 1][1]
        rise, fall = edge_charges(state, mirrors, terms)
        t_high = (charging * (span + before * delay_low / discharging) - rise - swap) / i1 + delay_high
        t_low = (discharging * (span + i1 * delay_high / charging) + fall) / i2 + delay_low
        high += t_high + skew
        period += t_high + t_low
    return high / period, 2 / period


def reading(duty, line):
    slope, offset = line
    return (duty - offset) / slope


def budget(states, mirrors, timing, line):
    """Reading of the ideal circuit, then the change that each term adds, in C."""
    ideal = reading(pair(states, mirrors, timing, [])[0], line)
    rows, terms = [("ideal", ideal)], []
    for term in TERMS:
        before = reading(pair(states, mirrors, timing, terms)[0], line)
        terms = terms + [term]
        rows.append((term, reading(pair(states, mirrors, timing, terms)[0], line) - before))
    return rows


# TEMPERATURE GRID
def interpolate(points, temperature):
    """Each number of the block results at `temperature`, through a polynomial in T of the
    highest degree that the measured temperatures allow, up to 4."""
    temperatures = np.array(sorted(points))
    degree = min(4, len(temperatures) - 1)

    def fit(values):
        return float(np.polyval(np.polyfit(temperatures, values, degree), temperature))

    def walk(samples):
        first = samples[0]
        if isinstance(first, dict):
            return {key: walk([sample[key] for sample in samples]) for key in first}
        if isinstance(first, list):
            return [walk([sample[index] for sample in samples]) for index in range(len(first))]
        if isinstance(first, str):
            return first
        return fit(np.array(samples, float))

    return walk([points[temperature_] for temperature_ in temperatures])


def constant_ptat(points, reference=27.0):
    """The block results with dV_BE scaled by T from its value at `reference`, as if dV_BE/T were
    a constant. The kit's npn13G2 has a temperature-dependent emission coefficient, so this
    misreads both ends of the range."""
    base = interpolate(points, reference)
    changed = {}
    for temperature, point in points.items():
        scale = (temperature + KELVIN) / (reference + KELVIN)
        states = [{**state, "dvbe": reference_state["dvbe"] * scale}
                  for state, reference_state in zip(point["states"], base["states"])]
        changed[temperature] = {**point, "states": states}
    return changed
