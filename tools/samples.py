"""Writes one row per mismatch sample into runs/: the figures that the post-script printed in each
sample's folder (post.log), with the commit that the run was made on. signoff's values.csv keeps
only the row's statistic, and the per-sample errors are what a histogram or a second statistic
needs."""

import csv
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from figures import read_post  # noqa: E402
from stamp import commit  # noqa: E402


def read_sample(folder):
    """The figures of one sample's post.log, as a dict; a missing or garbled log is an error."""
    log = Path(folder) / "post.log"
    figures = read_post(log)
    if set(figures) != {"duty", "error_c"}:
        raise ValueError(f"{log} holds {sorted(figures)}, not duty and error_c")
    return figures


def collect(runs):
    """Every sample folder below runs (named CORNER_sample_N), in sample order."""
    folders = [path for path in Path(runs).iterdir() if re.fullmatch(r"\w+_sample_\d+", path.name)]
    if not folders:
        raise ValueError(f"{runs} holds no sample folders")
    folders.sort(key=lambda path: int(path.name.rsplit("_", 1)[1]))
    return [(int(path.name.rsplit("_", 1)[1]), read_sample(path)) for path in folders]


def main(argv):
    if len(argv) != 3:
        print("usage: samples.py RUNS TARGET_CSV", file=sys.stderr)
        return 2
    try:
        rows = collect(argv[1])
        made_on = commit()
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["sample", "duty", "error_c", "commit"])
        for sample, figures in rows:
            writer.writerow([sample, figures["duty"], figures["error_c"], made_on])
    print(f"{len(rows)} samples written to {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
