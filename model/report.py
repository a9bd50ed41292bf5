"""The model's reading at one point with its error budget, and its linearity over the range."""

import csv
import json
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import bench  # noqa: E402
import equations  # noqa: E402
import pair  # noqa: E402
import stamp  # noqa: E402
from breakdown import Failed  # noqa: E402

SPEEDS = ("fast", "slow")
GRID = np.arange(-40.0, 125.1, 5.0)


def point(path, temperature, speed):
    """Lines of the model's duty, reading and frequency at one temperature, and the budget."""
    if speed not in SPEEDS:
        raise Failed(f"speed {speed!r} is neither fast nor slow")
    points = bench.load(path)
    if not min(points) <= temperature <= max(points):
        raise Failed(f"{temperature:g} C is outside the block runs, {min(points):g} to {max(points):g} C")
    found = equations.interpolate(points, temperature)
    line = pair.line()[:2]
    timing = found["timing"][speed]
    duty, frequency = equations.pair(found["states"], found["mirrors"], timing)
    lines = [f"model at {temperature:g} C, {speed} mode, from {path}",
             f"duty       {duty:.6f}",
             f"reading    {equations.reading(duty, line):.3f} C",
             f"frequency  {frequency / 1e3:.3f} kHz",
             "",
             "reading of the ideal circuit on the front end's own V_BE, dV_BE and resistors, then each term:"]
    for name, value in equations.budget(found["states"], found["mirrors"], timing, line):
        lines.append(f"  {name:18s} {value:+9.4f} C" if name != "ideal" else f"  {name:18s} {value:9.4f} C")
    return lines


def linearity(corners):
    """Rows of the model's duty, reading, deviation from its own line and frequency, every 5 C,
    at each corner and in both speeds. `corners` maps a corner's name to its block results."""
    line = pair.line()[:2]
    rows = []
    for corner, path in corners.items():
        points = bench.load(path)
        grid = [temperature for temperature in GRID if min(points) <= temperature <= max(points)]
        found = [equations.interpolate(points, temperature) for temperature in grid]
        for speed in SPEEDS:
            results = [equations.pair(one["states"], one["mirrors"], one["timing"][speed]) for one in found]
            duties = np.array([duty for duty, _ in results])
            slope, offset = np.polyfit(grid, duties, 1)
            for temperature, (duty, frequency) in zip(grid, results):
                rows.append([corner, speed, f"{temperature:g}", f"{duty:.6f}", f"{equations.reading(duty, line):.4f}",
                             f"{(duty - offset - slope * temperature) / slope:.4f}", f"{frequency / 1e3:.4f}"])
    return rows


def case(folder, target):
    """A test case from one model run: its block results, the transistors' duties and the line."""
    folder = Path(folder)
    printed = dict(re.findall(r"(?m)^(duty_\w+) = (\S+)$", (folder / "command.log").read_text()))
    points = bench.load(folder / bench.RESULTS)
    duties = {}
    for temperature in points:
        name = f"duty_{pair.name_of(temperature)}"
        if name not in printed:
            raise Failed(f"the run printed no {name}")
        duties[f"{temperature:g}"] = float(printed[name])
    text = json.dumps({"about": f"written by model/report.py case from a model run at commit {stamp.commit()}",
                       "line": list(pair.line()[:2]), "duty": duties,
                       "points": json.loads((folder / bench.RESULTS).read_text())}, indent=1)
    Path(target).write_text(text + "\n")


def main(argv):
    try:
        if len(argv) == 4 and argv[1] == "case":
            case(argv[2], argv[3])
            return 0
        if len(argv) == 5 and argv[1] == "point":
            print("\n".join(point(argv[2], float(argv[3]), argv[4])))
            return 0
        if len(argv) >= 4 and argv[1] == "linearity":
            corners = dict(argument.split("=", 1) for argument in argv[3:])
            made_on = stamp.commit()
            with open(argv[2], "w", newline="") as handle:
                writer = csv.writer(handle)
                writer.writerow(["corner", "speed", "temp_c", "duty", "reading_c", "deviation_c", "frequency_khz", "commit"])
                for row in linearity(corners):
                    writer.writerow(row + [made_on])
            print(f"written {argv[2]}")
            return 0
    except (Failed, pair.Unreadable, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("usage: report.py point BLOCKS_JSON TEMP fast|slow\n"
          "       report.py case MODEL_RUN_FOLDER OUT_JSON\n"
          "       report.py linearity OUT_CSV CORNER=BLOCKS_JSON ...", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
