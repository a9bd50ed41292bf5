import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import blocks  # noqa: E402
import breakdown  # noqa: E402
from blocks import at_temperature  # noqa: E402,F401
from breakdown import Failed  # noqa: E402

# FREQUENCY RANGE
# 1/f noise slower than LOWEST is drift, which a single reading cannot tell from offset.
LOWEST = 1.0
HIGHEST = 1e7
PER_DECADE = 10

# the resistor through which breakdown's neighbours hold INT
HOLD = 10e3

# the settling run ahead of each operating point
SETTLE = 30e-6

# the order of the four phases in a pair that starts at a rising edge of OUT
PHASES = ["a_high", "a_low", "b_high", "b_low"]

# terms by instance path; the PTAT amplifier's noise changes sign with the chopper
TERMS = {
    "ptat_amplifier": "xconv.xptat.",
    "ibe_amplifier": "xconv.xvbe.",
    "front_end": "xconv.xfront.",
    "chopper": "xconv.xchop.",
    "mirrors": "xconv.xmirror.",
    "bias": "xconv.xbias.",
}
CHOPPED = {"ptat_amplifier"}



# SPECTRA
def spectra(path):
    """Noise densities of an ASCII raw file of a noise1 plot, in V/sqrt(Hz), by vector name."""
    path = Path(path)
    if not path.is_file():
        raise Failed(f"{path.name} was not written")
    text = path.read_text()
    if "Plotname: Noise Spectral Density Curves" not in text or "\nValues:\n" not in text:
        raise Failed(f"{path.name} holds no noise spectra")
    head, values = text.split("\nValues:\n", 1)
    names = [line.split("\t")[2] for line in head.split("\n") if line.startswith("\t")]
    try:
        numbers = [float(line.split("\t")[-1]) for line in values.split("\n") if line.strip()]
    except ValueError:
        raise Failed(f"{path.name} holds a word that is no number") from None
    if not names or names[0] != "frequency" or len(numbers) % len(names) or len(numbers) < 2 * len(names):
        raise Failed(f"{path.name} is not a table of spectra")
    table = np.array(numbers).reshape(-1, len(names)).T
    if not np.all(np.isfinite(table)):
        raise Failed(f"{path.name} holds a noise density that is not finite")
    return dict(zip(names, table))


def devices(found):
    """Each noisy device's own density: the vectors onoise_NAME that are no part (NAME_source) of another."""
    names = [name[len("onoise_"):] for name in found if name.startswith("onoise_") and name != "onoise_spectrum"]
    wholes = {name for name in names if not any(name.startswith(other + "_") for other in names if other != name)}
    return {name: found[f"onoise_{name}"] for name in wholes}


def term_of(device):
    return next((term for term, path in TERMS.items() if f".{path}" in f".{device}"), "rest")


# PAIR WEIGHTS
def phases(currents, capacitance, span):
    """(duration, start, weight) of each phase. A current error di of a phase moves the pair duty
    M = (tH1 + tH2)/T by weight * di, with the phase's own current i and duration t = C span/i:
    (1 - M) t/(T i) in a high phase and M t/(T i) in a low one, with the signs left out."""
    if min(currents) <= 0 or capacitance <= 0 or span <= 0:
        raise Failed("phase currents, capacitance and span must be positive")
    durations = np.array([capacitance * span / current for current in currents])
    period = durations.sum()
    duty = (durations[0] + durations[2]) / period
    shares = np.array([1 - duty, duty, 1 - duty, duty])
    starts = np.concatenate([[0], np.cumsum(durations)[:-1]])
    return durations, starts, shares * durations / (period * np.array(currents))


def grid(pair_time):
    """Log-spaced low frequencies, then steps of a thirty-second of 1/pair_time, so that every window is resolved."""
    low = np.geomspace(LOWEST, HIGHEST, 4000)
    step = 1 / (32 * pair_time)
    return np.unique(np.concatenate([low, np.arange(step, HIGHEST, step)]))


def windows(frequency, durations, starts, weights, signs):
    """The pair's transfer of each phase's current: its weight, the phase average sinc(pi f t) and its delay."""
    f = frequency[:, None]
    return weights * signs * np.sinc(f * durations) * np.exp(-2j * np.pi * f * (starts + durations / 2))


def variance(frequency, densities, kernel):
    """Duty variance of a group of devices. densities[d, p, f] is device d's current noise in phase p
    (A/sqrt(Hz)). Each device's phases add coherently, with the signs that kernel carries."""
    total = np.zeros(len(frequency))
    for device in densities:
        amplitude = np.stack([np.interp(np.log(frequency), np.log(device[1]), spectrum) for spectrum in device[0]], axis=1)
        total += np.abs(np.sum(amplitude * kernel, axis=1)) ** 2
    return np.trapezoid(total, frequency)


def current_terms(runs, capacitance, span):
    """Duty variance of each term from the four phase runs, each (INT current, {device: (frequency, density)})."""
    currents = [abs(runs[phase][0]) for phase in PHASES]
    durations, starts, weights = phases(currents, capacitance, span)
    frequency = grid(durations.sum())
    kernels = {
        False: windows(frequency, durations, starts, weights, np.ones(4)),
        True: windows(frequency, durations, starts, weights, np.array([1, 1, -1, -1])),
    }
    names = sorted(set().union(*(runs[phase][1] for phase in PHASES)))
    groups = {}
    for name in names:
        spectra_of = [runs[phase][1].get(name) for phase in PHASES]
        axis = next(entry[0] for entry in spectra_of if entry is not None)
        densities = np.array([entry[1] if entry is not None else np.zeros(len(axis)) for entry in spectra_of])
        groups.setdefault(term_of(name), []).append((densities, axis))
    return {term: variance(frequency, members, kernels[term in CHOPPED]) for term, members in groups.items()}


def comparator_term(frequency, density, duty, span, pair_time):
    """Duty variance from the threshold noise (density in V/sqrt(Hz)). A threshold error e_k at
    crossing k lengthens the phase before it and shortens the one after it by C e_k/I. With
    tH = C span/I1 and tL = C span/I2 every inner crossing cancels in the pair, which leaves
    dM = M(1 - M)(e4 - e0)/(2 span). The first and last crossings lie one pair apart, so their
    difference weighs the spectrum by 4 sin^2(pi f T) = 2 - 2 cos(2 pi f T). The cosine part is
    taken on the fine grid, and it averages out above HIGHEST."""
    gain = (duty * (1 - duty) / (2 * span)) ** 2
    power = density ** 2
    fine = grid(pair_time)
    near = np.interp(np.log(fine), np.log(frequency), power) * np.cos(2 * np.pi * fine * pair_time)
    return gain * (2 * np.trapezoid(power, frequency) - 2 * np.trapezoid(near, fine))


# DECKS
def quiet_neighbours(state):
    """breakdown's neighbours with silent bench resistors, an AC probe in series with the INT hold,
    and a sensor in the comparator's bias line."""
    text = breakdown.neighbours(state)
    text = re.sub(r"(?m)^(r\w+\s.*\S)\s*$", r"\1 noisy=0", text)
    text, holds = re.subn(r"(?m)^eint intmid 0 ", "eint intsource 0 ", text)
    text, loads = re.subn(r"(?m)^xcomparator ibc ibc ", "vcomparator ibc ibcload 0\nxcomparator ibcload ibcload ", text)
    if holds != 1 or loads != 1:
        raise Failed("breakdown's neighbours no longer hold INT and IBC as expected")
    return text.rstrip() + "\nvprobe intsource intmid dc 0 ac 1\n"


def converter_deck(head, netlist, state, nodeset):
    more = f"""let comparator_bias = i(vcomparator)
print comparator_bias
noise v(int, intmid) vprobe dec {PER_DECADE} {LOWEST:g} {HIGHEST:g} 1
setplot previous
set filetype=ascii
write {state}.raw
rusage time
"""
    return breakdown.point_deck(head, netlist, state, nodeset, "noise", quiet_neighbours(state), more)


def held_comparator(cells):
    """A copy of the comparator, comparator_low, with its reference held on the LOW tap: the gates
    of the four reference switches go to the rails instead of Y and YB."""
    found = re.search(r"(?ims)^\.subckt\s+comparator\s.*?^\.ends\b[^\n]*", breakdown.joined(cells))
    if not found:
        raise Failed("the netlist has no .subckt comparator")
    lines, held = [], 0
    for line in found[0].split("\n"):
        words = line.split()
        if len(words) > 4 and words[0][0].lower() == "x" and "REF" in (words[1].upper(), words[3].upper()):
            gate = {"Y": "VDD", "YB": "VSS"}.get(words[2].upper())
            if gate:
                words[2] = gate
                held += 1
            line = " ".join(words)
        lines.append(line)
    if held != 4:
        raise Failed(f"the comparator has {held} reference switches on Y and YB, not 4")
    return re.sub(r"(?i)^(\.subckt\s+)comparator\b", r"\1comparator_low", "\n".join(lines))


def comparator_deck(head, cells, bias):
    """The comparator at its lower threshold, where every pair starts and ends. The input is swept to
    where the first stage balances, and the noise of that stage's output is taken there."""
    return f"""* comparator noise at the lower threshold
{head}
{cells}
{held_comparator(cells)}
vdd vdd 0 {{vdd}}
ibias ibias 0 {bias:.6g}
vin in 0 dc 0 ac 1
xcmp vdd 0 in out ibias comparator_low
.control
set num_threads=1
dc vin 0.5 2.5 1m
let unbalance = v(xcmp.d2) - v(xcmp.d1)
meas dc coarse when unbalance=0
let lower = coarse - 5m
let upper = coarse + 5m
dc vin $&lower $&upper 10u
let unbalance = v(xcmp.d2) - v(xcmp.d1)
meas dc balance when unbalance=0
alter vin dc = $&balance
noise v(xcmp.d2) vin dec {PER_DECADE} {LOWEST:g} 1e10
setplot previous
set filetype=ascii
write comparator.raw
print balance
rusage time
.endc
.end
"""


# RUNS
def printed(text, name):
    found = re.search(rf"(?m)^{name}\s*=\s*(\S+)", text)
    try:
        value = float(found[1])
    except (TypeError, ValueError):
        raise Failed(f"the run printed no {name}") from None
    if not math.isfinite(value):
        raise Failed(f"{name} is not finite")
    return value


def converter_run(folder, head, netlist, state):
    """(INT current, comparator bias current, {device: (frequency, current noise in A/sqrt(Hz))})."""
    (folder / "nodes.txt").unlink(missing_ok=True)
    breakdown.ngspice(breakdown.settle_deck(head, netlist, state, blocks.HOLDS, SETTLE), folder, f"settle_{state}")
    nodeset = breakdown.nodesets(folder / "nodes.txt")
    (folder / f"{state}.raw").unlink(missing_ok=True)
    text = breakdown.ngspice(converter_deck(head, netlist, state, nodeset), folder, f"noise_{state}")
    found = spectra(folder / f"{state}.raw")
    noisy = {name: (found["frequency"], density / HOLD) for name, density in devices(found).items()}
    if not noisy:
        raise Failed(f"the noise run of state {state} lists no device")
    return breakdown.read_point(text), abs(printed(text, "comparator_bias")), noisy


def comparator_run(folder, head, cells, bias):
    """(frequency, threshold noise in V/sqrt(Hz)): the first stage's output noise over its gain at
    the lowest frequency, so the stage's own bandwidth limits it."""
    (folder / "comparator.raw").unlink(missing_ok=True)
    text = breakdown.ngspice(comparator_deck(head, cells, bias), folder, "noise_comparator")
    printed(text, "balance")
    found = spectra(folder / "comparator.raw")
    if "onoise_spectrum" not in found or "inoise_spectrum" not in found:
        raise Failed("the comparator run wrote no total spectrum")
    output, referred = found["onoise_spectrum"], found["inoise_spectrum"]
    if not referred[0] > 0:
        raise Failed("the comparator run has no gain from its input")
    return found["frequency"], output * referred[0] / output[0]


def estimate(folder, head_text, cells, temperature, capacitance, span, slope):
    """Rms error of one fast-mode pair reading, in C, in all and by term."""
    folder = Path(folder)
    head = at_temperature(head_text, temperature)
    netlist = cells + "\n" + breakdown.top_level()

    # CONVERTERS IN EACH PHASE
    runs, biases = {}, []
    for state in PHASES:
        current, bias, noisy = converter_run(folder, head, netlist, state)
        runs[state] = (current, noisy)
        biases.append(bias)
    variances = current_terms(runs, capacitance, span)

    # COMPARATOR
    durations, _, _ = phases([abs(runs[state][0]) for state in PHASES], capacitance, span)
    duty = (durations[0] + durations[2]) / durations.sum()
    frequency, density = comparator_run(folder, head, cells, float(np.mean(biases)))
    variances["comparator"] = comparator_term(frequency, density, duty, span, durations.sum())

    result = {f"{term}_c": math.sqrt(value) / abs(slope) for term, value in sorted(variances.items())}
    result["resolution_c"] = math.sqrt(sum(variances.values())) / abs(slope)
    return result
