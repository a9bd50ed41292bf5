"""Draws the datasheet's plots into doc/ from the runs recorded in runs/."""

import csv
import re
import sys
import textwrap
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from pair import LINEARITY_TEMPERATURES, name_of  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
SUPPLY_TEMPERATURES = [-40, 0, 40, 85, 125]

MODEL_COLUMNS = ["corner", "speed", "temp_c", "duty", "reading_c", "deviation_c", "frequency_khz", "commit"]
FIGURE_COLUMNS = ["bench", "where", "name", "value", "commit"]
SAMPLE_COLUMNS = ["sample", "duty", "error_c", "commit"]

# specification limits drawn on the plots
MISMATCH_LIMIT_C = 1.5
FAST_KHZ = (16, 48)
SLOW_KHZ = (2, 6)

WIDTH_IN, HEIGHT_IN, DPI = 7.0, 4.5, 100
MARKERS = {"tt": "o", "ss_cold": "v", "ff_hot": "^"}
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red", "fast": "tab:blue", "slow": "tab:orange"}


# READERS
def read_table(path, columns):
    """Rows of a CSV as dicts. Leading lines that start with # are skipped, so that a test input can
    say what it is; every column named must be there and filled in."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} was not written")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    while lines and lines[0].startswith("#"):
        lines.pop(0)
    if not lines:
        raise ValueError(f"{path} is empty")
    reader = csv.DictReader(lines)
    missing = [column for column in columns if column not in (reader.fieldnames or [])]
    if missing:
        raise ValueError(f"{path} has no column {', '.join(missing)}")
    rows = list(reader)
    if not rows:
        raise ValueError(f"{path} has a header and no rows")
    for number, row in enumerate(rows, start=2):
        empty = [column for column in columns if not (row.get(column) or "").strip()]
        if empty:
            raise ValueError(f"{path}, row {number}: {', '.join(empty)} left empty")
    return rows


def number(path, row, column):
    try:
        value = float(row[column])
    except ValueError:
        raise ValueError(f"{path}: {column} is {row[column]!r}, not a number") from None
    if not np.isfinite(value):
        raise ValueError(f"{path}: {column} is {row[column]!r}")
    return value


def read_model(path):
    """runs/model_linearity.csv as {(corner, speed): {column: array over temperature}}, and its commits."""
    curves, commits = {}, set()
    for row in read_table(path, MODEL_COLUMNS):
        if row["speed"] not in ("fast", "slow"):
            raise ValueError(f"{path}: speed {row['speed']!r} is neither fast nor slow")
        curve = curves.setdefault((row["corner"], row["speed"]), {})
        for column in ("temp_c", "duty", "frequency_khz"):
            curve.setdefault(column, []).append(number(path, row, column))
        commits.add(row["commit"])
    for key, curve in curves.items():
        order = np.argsort(curve["temp_c"])
        curves[key] = {column: np.asarray(values)[order] for column, values in curve.items()}
        if len(set(curve["temp_c"])) != len(curve["temp_c"]):
            raise ValueError(f"{path}: a temperature is repeated at {key[0]}, {key[1]} mode")
    return curves, commits


def model_curve(curves, path, corner, speed):
    try:
        return curves[(corner, speed)]
    except KeyError:
        raise ValueError(f"{path} has no {speed}-mode rows at {corner}") from None


def read_figures(path):
    """runs/figures.csv as {(bench, where, name): (value, commit)}."""
    figures = {}
    for row in read_table(path, FIGURE_COLUMNS):
        key = (row["bench"], row["where"], row["name"])
        if key in figures:
            raise ValueError(f"{path}: {'.'.join(key)} is recorded twice")
        figures[key] = (number(path, row, "value"), row["commit"])
    return figures


def figure(figures, path, bench, where, name):
    try:
        return figures[(bench, where, name)]
    except KeyError:
        raise ValueError(f"{path} has no {bench}.{name} at {where}") from None


def read_samples(path):
    """error_c of every row of runs/mismatch_samples.csv, and its commits."""
    rows = read_table(path, SAMPLE_COLUMNS)
    return np.array([number(path, row, "error_c") for row in rows]), {row["commit"] for row in rows}


# SELECTIONS
def linearity_points(figures, path, corner):
    """The seven transistor duties of the linearity bench at one corner."""
    found = [figure(figures, path, "linearity", corner, f"duty_{name_of(temp)}") for temp in LINEARITY_TEMPERATURES]
    return np.array(LINEARITY_TEMPERATURES, float), np.array([value for value, _ in found]), {made for _, made in found}


def linearity_frequencies(figures, path, corner):
    """Fast-mode frequency of the linearity bench at its seven temperatures, in kHz."""
    found = [(temp, *figure(figures, path, "linearity", corner, f"khz_{name_of(temp)}")) for temp in LINEARITY_TEMPERATURES]
    return [temp for temp, _, _ in found], [value for _, value, _ in found], {made for _, _, made in found}


def where_temperature(where):
    """(corner, temperature) of a folder name that signoff gives a run at a temperature (tt_temp_-40.0)."""
    match = re.fullmatch(r"(\w+?)_temp_(-?\d+(?:\.\d+)?)", where)
    if not match:
        return None
    return match.group(1), float(match.group(2))


def speed_frequencies(figures, path):
    """{(corner, speed): [(temperature, kHz)]} of the speed bench, in temperature order."""
    found, commits = {}, set()
    for (bench, where, name), (value, made) in figures.items():
        if bench != "speed" or name not in ("fast_khz", "slow_khz"):
            continue
        place = where_temperature(where)
        if place is None:
            raise ValueError(f"{path}: speed run {where!r} names no temperature")
        found.setdefault((place[0], name[:4]), []).append((place[1], value))
        commits.add(made)
    if not found:
        raise ValueError(f"{path} has no speed bench figures")
    return {key: sorted(points) for key, points in found.items()}, commits


def supply_curve(figures, path, corner):
    """Supply current of the model at one corner, in uA over temperature."""
    found = [figure(figures, path, "model", corner, f"supply_ua_{name_of(temp)}") for temp in SUPPLY_TEMPERATURES]
    return np.array(SUPPLY_TEMPERATURES, float), np.array([value for value, _ in found]), {made for _, made in found}


def deviation(temperatures, duties):
    """Deviation of each point from the points' own least-squares line, in C."""
    temperatures, duties = np.asarray(temperatures, float), np.asarray(duties, float)
    if len(temperatures) < 3:
        raise ValueError("a line needs three points or more")
    slope, offset = np.polyfit(temperatures, duties, 1)
    return (duties - (offset + slope * temperatures)) / slope


def mismatch_statistics(errors):
    """Mean and sample standard deviation, as signoff states the mismatch row."""
    errors = np.asarray(errors, float)
    if len(errors) < 2:
        raise ValueError("a spread needs two samples or more")
    return errors.mean(), errors.std(ddof=1)


def stamp(commits):
    if not commits:
        raise ValueError("a plot without a run")
    return ", ".join(sorted(commits))


# PLOTS
def new_figure(plt, rows=1, ratios=None):
    canvas, axes = plt.subplots(rows, 1, figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI, sharex=rows > 1,
                                gridspec_kw={"height_ratios": ratios} if ratios else None)
    return canvas, axes


def finish(plt, canvas, caption, target):
    canvas.tight_layout(rect=(0, 0.07, 1, 1))
    canvas.text(0.01, 0.012, textwrap.fill(caption, 130), fontsize=7, color="0.3")
    canvas.savefig(target, dpi=DPI)
    plt.close(canvas)


def sources(commits, model_commits):
    return (f"Points: transistors, extracted front end, signoff run at {stamp(commits)} (runs/figures.csv). "
            f"Lines: model at {stamp(model_commits)} (runs/model_linearity.csv).")


def draw_duty(plt, runs, target):
    model_path, figures_path = runs / "model_linearity.csv", runs / "figures.csv"
    curves, model_commits = read_model(model_path)
    figures = read_figures(figures_path)
    canvas, (top, bottom) = new_figure(plt, 2, [2, 1])
    commits = set()
    for corner in CORNERS:
        curve = model_curve(curves, model_path, corner, "fast")
        temperatures, duties, made = linearity_points(figures, figures_path, corner)
        commits |= made
        colour = COLOURS[corner]
        top.plot(curve["temp_c"], curve["duty"], color=colour, linewidth=1, label=f"{corner}, model")
        top.plot(temperatures, duties, MARKERS[corner], color=colour, markerfacecolor="none",
                 label=f"{corner}, transistors")
        bottom.plot(curve["temp_c"], deviation(curve["temp_c"], curve["duty"]), color=colour, linewidth=1)
        bottom.plot(temperatures, deviation(temperatures, duties), MARKERS[corner], color=colour, markerfacecolor="none")
    top.set_ylabel("duty cycle")
    top.legend(fontsize=7, ncol=3, loc="upper left", title="fast mode, each corner's supply", title_fontsize=7)
    top.grid(alpha=0.3)
    bottom.axhline(0, color="0.5", linewidth=0.5)
    bottom.set_xlabel("temperature (°C)")
    bottom.set_ylabel("deviation (°C)")
    bottom.grid(alpha=0.3)
    finish(plt, canvas, sources(commits, model_commits), target)


def draw_frequency(plt, runs, target):
    model_path, figures_path = runs / "model_linearity.csv", runs / "figures.csv"
    curves, model_commits = read_model(model_path)
    figures = read_figures(figures_path)
    speeds, commits = speed_frequencies(figures, figures_path)
    canvas, axes = new_figure(plt)
    for speed, limits in (("fast", FAST_KHZ), ("slow", SLOW_KHZ)):
        curve = model_curve(curves, model_path, "tt", speed)
        axes.plot(curve["temp_c"], curve["frequency_khz"], color=COLOURS[speed], linewidth=1, label=f"{speed}, model, tt")
        for limit in limits:
            axes.axhline(limit, color=COLOURS[speed], linewidth=0.6, linestyle=":",
                         label=f"{speed}, specified range" if limit == limits[0] else None)
    for corner in CORNERS:
        temperatures, frequencies, made = linearity_frequencies(figures, figures_path, corner)
        commits |= made
        axes.plot(temperatures, frequencies, MARKERS[corner], color=COLOURS["fast"], markerfacecolor="none")
        for speed in ("fast", "slow"):
            points = speeds.get((corner, speed), [])
            axes.plot([temp for temp, _ in points], [value for _, value in points], MARKERS[corner],
                      color=COLOURS[speed], markerfacecolor="none",
                      label=f"transistors, {corner}" if speed == "fast" else None)
    axes.set_yscale("log")
    axes.set_yticks([2, 3, 4, 6, 10, 16, 20, 30, 48])
    axes.yaxis.set_major_formatter(plt.ScalarFormatter())
    axes.yaxis.set_minor_formatter(plt.NullFormatter())
    axes.set_xlabel("temperature (°C)")
    axes.set_ylabel("frequency (kHz)")
    axes.legend(fontsize=7, ncol=2, loc="center right")
    axes.grid(alpha=0.3, which="both")
    finish(plt, canvas, sources(commits, model_commits), target)


def draw_mismatch(plt, runs, target):
    errors, commits = read_samples(runs / "mismatch_samples.csv")
    mean, sigma = mismatch_statistics(errors)
    canvas, axes = new_figure(plt)
    axes.hist(errors, bins=30, color="0.7", edgecolor="0.4")
    axes.axvline(mean, color="tab:blue", label=f"mean {mean:+.3f} °C")
    for side in (-1, 1):
        axes.axvline(mean + 3 * side * sigma, color="tab:blue", linestyle="--",
                     label=f"mean ± 3σ (σ = {sigma:.3f} °C)" if side < 0 else None)
        axes.axvline(side * MISMATCH_LIMIT_C, color="tab:red", label=f"±{MISMATCH_LIMIT_C} °C limit" if side < 0 else None)
    # headroom above the bars for the legend
    axes.set_ylim(0, axes.get_ylim()[1] * 1.25)
    axes.yaxis.set_major_locator(plt.MaxNLocator(integer=True))
    axes.set_xlabel("pair-averaged error at 27 °C (°C)")
    axes.set_ylabel("samples")
    axes.legend(fontsize=7, ncol=3, loc="upper center", title=f"{len(errors)} samples, tt, fast mode", title_fontsize=7)
    finish(plt, canvas, f"Transistors, extracted front end, make mismatch at {stamp(commits)} "
                        "(runs/mismatch_samples.csv).", target)


def draw_supply(plt, runs, target):
    figures_path = runs / "figures.csv"
    figures = read_figures(figures_path)
    canvas, axes = new_figure(plt)
    model_commits, commits = set(), set()
    for corner in CORNERS:
        temperatures, currents, made = supply_curve(figures, figures_path, corner)
        model_commits |= made
        axes.plot(temperatures, currents, MARKERS[corner] + "-", color=COLOURS[corner], linewidth=1,
                  markersize=4, label=f"{corner}, model bench")
    # the transfer bench runs at tt alone
    current, made = figure(figures, figures_path, "transfer", "tt", "supply_ua")
    commits.add(made)
    axes.plot([27], [current], MARKERS["tt"], color=COLOURS["tt"], markerfacecolor="none", label="tt, transfer bench")
    axes.set_xlabel("temperature (°C)")
    axes.set_ylabel("supply current (uA)")
    axes.legend(fontsize=7, ncol=3, loc="upper left", title="fast mode, each corner's supply", title_fontsize=7)
    axes.grid(alpha=0.3)
    finish(plt, canvas, f"Transistors, extracted front end: the five fast-mode readings of the model bench and the "
                        f"transfer bench at 27 °C. Signoff run at {stamp(commits | model_commits)} (runs/figures.csv).",
           target)


PLOTS = {"duty": draw_duty, "frequency": draw_frequency, "mismatch": draw_mismatch, "supply": draw_supply}


def main(argv):
    if len(argv) < 3 or any(name not in PLOTS for name in argv[3:]):
        print(f"usage: datasheet.py RUNS TARGET_FOLDER [{' '.join(PLOTS)}]", file=sys.stderr)
        return 2
    runs, target = Path(argv[1]), Path(argv[2])
    # matplotlib is needed for drawing only, so the readers' tests run without it
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "savefig.format": "png"})
    for name in argv[3:] or PLOTS:
        try:
            PLOTS[name](plt, runs, target / f"{name}.png")
        except (OSError, ValueError) as error:
            print(f"error: {name}.png: {error}", file=sys.stderr)
            return 1
        print(f"written {target / name}.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
