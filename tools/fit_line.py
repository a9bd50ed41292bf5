"""Writes circuit/reading.inc: the reading line fitted at typical in fast mode, and the nominal duty at 27 C."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pair  # noqa: E402

TEMPERATURES = pair.LINEARITY_TEMPERATURES


def write(runs, vdd, target):
    """runs holds one folder per temperature, named as signoff names them (tt_temp_-40.0)."""
    # the line in use sets the settling check of each pair
    settle_slope = pair.line()[0]
    duty = {temp: pair.duty_of(Path(runs) / f"tt_temp_{float(temp)}", "typical", vdd, settle_slope)[0]
            for temp in TEMPERATURES + [27]}
    slope, offset, deviation = pair.fit(TEMPERATURES, [duty[temp] for temp in TEMPERATURES])
    nominal = duty[27]
    Path(target).write_text(
        "* written by tools/fit_line.py (make line) from the line bench at tt, fast mode, 3.3 V\n"
        f"* seven-point fit, largest deviation {deviation:.3f} C\n"
        f".param line_slope={slope:.8e} line_offset={offset:.8e} duty_nominal={nominal:.8e}\n")
    return slope, offset, nominal, deviation


def main(argv):
    if len(argv) != 4:
        print("usage: fit_line.py RUNS VDD TARGET", file=sys.stderr)
        return 2
    try:
        slope, offset, nominal, deviation = write(argv[1], float(argv[2]), argv[3])
    except pair.Unreadable as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"line_slope = {slope:.6g} per C, line_offset = {offset:.6g}, duty_nominal = {nominal:.6g}, "
          f"deviation = {deviation:.3f} C, written to {argv[3]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
