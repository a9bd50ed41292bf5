"""Block runs, the model and the transistors' readings at one corner, through signoff's header and netlist."""

import json
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import blocks  # noqa: E402
import equations  # noqa: E402
import noise  # noqa: E402
import pair  # noqa: E402
import timing  # noqa: E402
from breakdown import Failed, ngspice, top_level  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# the five temperatures at which the model meets the transistors
AGREEMENT = [-40.0, 0.0, 40.0, 85.0, 125.0]
NOISE_AT = 27.0
RESULTS = "blocks.json"


# BLOCK RUNS
def block_point(folder, head, cells, temperature, speeds):
    folder = Path(folder)
    (folder / "converters.txt").unlink(missing_ok=True)
    ngspice(blocks.converters_deck(head, cells, temperature), folder, f"converters_{pair.name_of(temperature)}")
    states = blocks.converters(folder / "converters.txt")
    state = states[-1]
    i_copy = state["copy_ratio"] * state["i_ptat"]
    mirrors = blocks.read_mirrors(ngspice(blocks.mirrors_deck(head, cells, temperature, state["i_be"], i_copy),
                                          folder, f"mirrors_{pair.name_of(temperature)}"))
    delays = {speed: timing.measure(folder, head, cells, temperature, state["i1"], state["i2"], speed)
              for speed in speeds}
    return {"states": states, "mirrors": mirrors, "timing": {speed: {key: float(value) for key, value in found.items()}
                                                             for speed, found in delays.items()}}


def block_points(folder, head, cells, speeds):
    return {temperature: block_point(folder, head, cells, temperature, speeds) for temperature in AGREEMENT}


def model_at(point, speed, line):
    """Duty, frequency and reading of the model at one block point."""
    duty, frequency = equations.pair(point["states"], point["mirrors"], point["timing"][speed])
    return duty, frequency, equations.reading(duty, line)


# TRANSISTOR READINGS
def reading_deck(head, cells, temperature):
    """The typical deck at `temperature`, with the models, cells and top level in line."""
    text = (ROOT / "bench" / "typical.sp").read_text()
    text = text.replace(".include circuit/rieka_duty.spice", top_level())
    text = re.sub(r"(?m)^\.include bench/(\S+)", lambda found: f".include {ROOT / 'bench' / found.group(1)}", text)
    if ".include circuit" in text or ".include bench" in text:
        raise Failed("the typical deck includes a file that the model bench does not place")
    title, body = text.split("\n", 1)
    return f"{title} at {temperature:g} C\n{blocks.at_temperature(head, temperature)}\n{cells}\n{body}"


def transistor_reading(folder, head, cells, temperature, vdd, line):
    """Duty, frequency and supply current of one reading, run in a folder of its own."""
    folder = Path(folder) / f"reading_{pair.name_of(temperature)}"
    folder.mkdir(exist_ok=True)
    (folder / "typical.txt").unlink(missing_ok=True)
    ngspice(reading_deck(head, cells, temperature), folder, "reading")
    duty, frequency = pair.duty_of(folder, "typical", vdd, line[0])[:2]
    supply = pair.supply_of(folder, "typical", vdd, line[0])
    return duty, frequency, supply


# RESULTS
def save(folder, points):
    (Path(folder) / RESULTS).write_text(json.dumps({f"{temperature:g}": point for temperature, point in points.items()}, indent=1))


def load(path):
    """Block results written by a model or budget run, by temperature."""
    try:
        found = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise Failed(f"{path} is not a block result: {error}") from None
    return points_of(found, Path(path).name)


def points_of(found, name):
    try:
        points = {float(temperature): point for temperature, point in found.items()}
        for point in points.values():
            if len(point["states"]) != 2 or not {"a1", "b1", "a2", "b2"} <= set(point["mirrors"]):
                raise Failed(f"{name} holds a point without both states and the mirror ratios")
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise Failed(f"{name} is not a block result: {error}") from None
    if len(points) < 3:
        raise Failed(f"{name} holds {len(points)} temperatures, fewer than 3")
    return points


def figures(name, value):
    if not math.isfinite(value):
        raise Failed(f"{name} is {value}")
    print(f"{name} = {value:.6g}")


# BENCHES
def model(folder, head, cells, vdd):
    """Agreement with the transistors at five temperatures in fast mode, and the noise estimate."""
    line = pair.line()[:2]

    # The five readings are the longest part, and each is one single-threaded ngspice run, so they
    # run side by side with the block runs rather than after them.
    with ThreadPoolExecutor(max_workers=len(AGREEMENT)) as pool:
        readings = {temperature: pool.submit(transistor_reading, folder, head, cells, temperature, vdd, line)
                    for temperature in AGREEMENT}
        points = block_points(folder, head, cells, ["fast"])
        save(folder, points)
        measurements = {temperature: future.result() for temperature, future in readings.items()}

    worst = 0.0
    for temperature, point in points.items():
        duty, frequency, reading = model_at(point, "fast", line)
        measured, measured_frequency, supply = measurements[temperature]
        difference = reading - equations.reading(measured, line)
        worst = max(worst, abs(difference))
        name = pair.name_of(temperature)
        figures(f"duty_{name}", measured)
        figures(f"model_duty_{name}", duty)
        figures(f"difference_{name}_c", difference)
        figures(f"khz_{name}", measured_frequency / 1e3)
        figures(f"model_khz_{name}", frequency / 1e3)
        figures(f"supply_ua_{name}", supply * 1e6)
    figures("agreement_c", worst)

    # ngspice has no periodic noise analysis and its devices are silent in transient, so the
    # resolution is an estimate from .noise in each phase.
    room = equations.interpolate(points, NOISE_AT)
    fast = room["timing"]["fast"]
    estimate = noise.estimate(folder, head, cells, NOISE_AT, fast["capacitance"],
                              fast["v_high"] - fast["v_low"], line[0])
    for name, value in estimate.items():
        figures(name if name == "resolution_c" else f"noise_{name}", value)


def budget(folder, head, cells, vdd):
    """Block runs alone, in both speeds, for make model and the model's linearity."""
    line = pair.line()[:2]
    points = block_points(folder, head, cells, ["fast", "slow"])
    save(folder, points)
    for temperature, point in points.items():
        name = pair.name_of(temperature)
        for speed in ("fast", "slow"):
            duty, frequency, reading = model_at(point, speed, line)
            figures(f"{speed}_duty_{name}", duty)
            figures(f"{speed}_khz_{name}", frequency / 1e3)


def ratios(folder, head, cells, vdd):
    """The mirrors' copy ratios against their design values, at the five temperatures; the
    stand-ins carry the design currents of 27 C."""
    worst = 0.0
    for temperature in AGREEMENT:
        found = blocks.read_mirrors(ngspice(blocks.mirrors_deck(head, cells, temperature, 3.7e-6, 2e-6),
                                            folder, f"mirrors_{pair.name_of(temperature)}"))
        for key, value in found.items():
            error = (value / equations.DESIGN[key] - 1) * 100
            worst = max(worst, abs(error))
            figures(f"{key}_error_pct_{pair.name_of(temperature)}", error)
    figures("largest_error_pct", worst)


BENCHES = {"model": model, "budget": budget, "ratios": ratios}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: bench.py {'|'.join(BENCHES)} (with signoff's SIGNOFF_HEADER and SIGNOFF_NETLIST)", file=sys.stderr)
        return 2
    try:
        head = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        vdd = float(os.environ["SIGNOFF_VDD"])
        BENCHES[argv[1]](os.environ.get("SIGNOFF_DIR", "."), head, cells, vdd)
    except (Failed, pair.Unreadable, KeyError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
