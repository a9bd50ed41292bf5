"""Collects the figures of a signoff run or sim into one CSV in runs/, with the commit it ran on."""

import csv
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from stamp import commit  # noqa: E402

FIGURE = re.compile(r"^(\w+) = (\S+)$")

# In run.log only an exact "name = number" line is a figure; ngspice's own statistics have spaces
# in their names or units after the number, and .meas results are padded.
RUN_FIGURE = re.compile(r"^(\w+) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)$")


def read_post(log):
    """The figures of a post.log, in order; every line must be one "name = value"."""
    log = Path(log)
    if not log.is_file():
        raise ValueError(f"{log} was not written")
    figures = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            raise ValueError(f"{log}: unparsed line {line!r}")
        name, text = match.groups()
        if name in figures:
            raise ValueError(f"{log}: {name} is printed twice")
        try:
            figures[name] = float(text)
        except ValueError:
            raise ValueError(f"{log}: {name} is {text!r}, not a number") from None
    return figures


def read_run(log):
    """The figures that a deck printed among ngspice's output; a later line of a name replaces it."""
    figures = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        match = RUN_FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def read_folder(folder):
    """The figures of one run folder: run.log first, then post.log, whose figures take precedence.
    A command bench leaves command.log instead, which holds its figures alone."""
    folder = Path(folder)
    post, run, command = folder / "post.log", folder / "run.log", folder / "command.log"
    if command.is_file() and not run.is_file():
        return read_post(command)
    if not post.is_file() and not run.is_file():
        raise ValueError(f"{folder} holds neither post.log, run.log nor command.log")
    figures = read_run(run) if run.is_file() else {}
    if post.is_file():
        figures.update(read_post(post))
    return figures


def collect(spec):
    """Rows (bench, where, name, value) of every run folder spec/BENCH/WHERE."""
    spec = Path(spec)
    if not spec.is_dir():
        raise ValueError(f"{spec} is not a folder; run signoff first")
    rows = []
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for where in sorted(path for path in bench.iterdir() if path.is_dir()):
            rows += [(bench.name, where.name, name, value) for name, value in read_folder(where).items()]
    if not rows:
        raise ValueError(f"{spec} holds no figures")
    return rows


def main(argv):
    if len(argv) != 3:
        print("usage: figures.py SPEC_FOLDER TARGET_CSV", file=sys.stderr)
        return 2
    try:
        rows = collect(argv[1])
        made_on = commit()
    except (OSError, ValueError, subprocess.CalledProcessError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["bench", "where", "name", "value", "commit"])
        for bench, where, name, value in rows:
            writer.writerow([bench, where, name, repr(value), made_on])
    print(f"{len(rows)} figures written to {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
