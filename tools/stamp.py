"""Copies a values.csv that signoff wrote into runs/, with the commit that the run was made on."""

import csv
import subprocess
import sys
from pathlib import Path


def commit():
    """The checked-out commit, with "+changes" when the work tree differs from it outside runs/,
    which the run itself writes."""
    head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], capture_output=True, text=True, check=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".", ":!runs"],
                           capture_output=True, text=True, check=True)
    return head.stdout.strip() + ("+changes" if dirty.stdout.strip() else "")


def stamp(source, target, made_on):
    rows = list(csv.reader(Path(source).read_text().splitlines()))
    if not rows or not rows[0]:
        raise ValueError(f"{source} has no header line")
    with open(target, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(rows[0] + ["commit"])
        for row in rows[1:]:
            writer.writerow(row + [made_on])
    return len(rows) - 1


def main(argv):
    if len(argv) != 3:
        print("usage: stamp.py VALUES_CSV TARGET_CSV", file=sys.stderr)
        return 2
    try:
        count = stamp(argv[1], argv[2], commit())
    except (OSError, ValueError, subprocess.CalledProcessError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{count} rows written to {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
