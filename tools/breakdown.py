"""Pair-averaged DC error of the converters and mirrors, with mismatch in one device group at a time."""

import math
import os
import re
import statistics
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pair  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "circuit" / "rieka_duty.spice"
WIRES = ROOT / "circuit" / "wires.spice"

SAMPLES = 30
FIRST_SEED = 1

# kit model files by family, from the name of the corner library
FAMILIES = {"cornermos": "mos", "cornerres": "res", "cornercap": "cap", "cornerhbt": "hbt"}

# device models by group
KINDS = {
    "pmos": re.compile(r"sg13_(hv|lv)_pmos$", re.I),
    "nmos": re.compile(r"sg13_(hv|lv)_nmos$", re.I),
    "npn": re.compile(r"npn13g2\w*$", re.I),
    "resistor": re.compile(r"(rppd|rsil|rhigh)$", re.I),
    "capacitor": re.compile(r"cap_(rf)?cmim$", re.I),
}

# case: (families drawn from the mismatch models, device kinds held at nominal)
# The MOS models of both types share one library, so one type is held still by mm_ok=0. The
# other families are switched whole: an rppd held by mm_ok=0 would still sit one sigma off.
GROUPS = {
    "npn": ({"hbt"}, set()),
    "pmos": ({"mos"}, {"nmos"}),
    "nmos": ({"mos"}, {"pmos"}),
    "rppd": ({"res"}, set()),
    "cmim": ({"cap"}, set()),
}

# the two amplifier instances of the top level; the other one is held still
AMPLIFIERS = {"ptat_amplifier": "xptat", "ibe_amplifier": "xvbe"}

# static levels of the four states: (CHOP and STEER high, PHASE high)
STATES = {"a_high": (True, True), "a_low": (True, False), "b_low": (False, False), "b_high": (False, True)}

# the loops must close to within this at every operating point
LOOP_LIMIT = 0.02

AMPLIFIER = r"(?ims)^\.subckt\s+amplifier\s.*?^\.ends\b[^\n]*"


class Failed(Exception):
    pass


# NETLIST EDITS
def joined(text):
    """SPICE text with continuation lines joined to their line."""
    return re.sub(r"[ \t]*\n[ \t]*\+[ \t]*", " ", text)


def model_of(line):
    """The model or subcircuit of an instance line, or "" for any other line."""
    words = line.split()
    if not words or words[0][0].lower() != "x":
        return ""
    names = [word for word in words[1:] if "=" not in word]
    return names[-1] if names else ""


def kind_of(model):
    return next((kind for kind, pattern in KINDS.items() if pattern.match(model)), "")


def hold(text, kinds):
    """Every instance of a device of these kinds gets mm_ok=0, the kit's switch for its mismatch."""
    lines = []
    for line in joined(text).split("\n"):
        if kinds and kind_of(model_of(line)) in kinds:
            line = f"{line} mm_ok=0"
        lines.append(line)
    return "\n".join(lines)


def still_copy(cells, name="amplifier"):
    """A copy of subcircuit `name` named `name`_still, with every device in it held at nominal."""
    found = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", joined(cells))
    if not found:
        raise Failed(f"the netlist has no .subckt {name}")
    body = re.sub(rf"(?i)^(\.subckt\s+){name}\b", rf"\g<1>{name}_still", found[0])
    return hold(body, {"pmos", "nmos"})


def retarget(text, instance, model, old="amplifier"):
    """The line of `instance` of subcircuit `old` with that subcircuit replaced by `model`."""
    lines, done = [], 0
    for line in joined(text).split("\n"):
        words = line.split()
        if words and words[0].lower() == instance.lower() and model_of(line).lower() == old:
            line = re.sub(rf"\s{old}(?=\s|$)", f" {model}", line, count=1, flags=re.I)
            done += 1
        lines.append(line)
    if done != 1:
        raise Failed(f"the top level has {done} instances {instance} of {old}")
    return "\n".join(lines)


def header(text, families, seed):
    """The corner's header with the mismatch sections of these families and this seed."""
    lines = []
    for line in text.split("\n"):
        found = re.match(r"(?i)(\.lib\s+\S+\s+)(\w+)\s*$", line)
        if found:
            family = next((name for stem, name in FAMILIES.items() if stem in line.lower()), "")
            section = re.sub(r"(?i)_mismatch$", "", found[2])
            line = found[1] + section + ("_mismatch" if family in families else "")
        line = re.sub(r"(?i)\bseed\s*=\s*\d+", f"seed={seed}", line)
        lines.append(line)
    return "\n".join(lines)


def top_level():
    """The top level with its wire loads in line, since the deck is written elsewhere."""
    text = TOP.read_text()
    return re.sub(r"(?im)^\.include\s+wires\.spice\s*$", lambda _: WIRES.read_text(), text)


# BENCH
def neighbours(state):
    """The converters at DC with the chopper, steering and phase lines held through 10 kohm."""
    chop, phase = STATES[state]
    high, low = ("{vdd}", "0") if chop else ("0", "{vdd}")
    level = "{vdd}" if phase else "0"
    return f"""
xconv vdd 0 pg pg pb pb steer steerb chop chopb phase phaseb int ibc cma cmb converters
xcomparator ibc ibc vdd vdd sg13_hv_pmos w=4u l=8u ng=1 m=1
eint intmid 0 vdd 0 0.5
rint intmid int 10k
vsteer steersrc 0 {high}
rsteer steersrc steer 10k
vsteerb steerbsrc 0 {low}
rsteerb steerbsrc steerb 10k
vchop chopsrc 0 {high}
rchop chopsrc chop 10k
vchopb chopbsrc 0 {low}
rchopb chopbsrc chopb 10k
vphase phasesrc 0 {level}
rphase phasesrc phase 10k
vphaseb phasebsrc 0 {'0' if phase else '{vdd}'}
rphaseb phasebsrc phaseb 10k
"""


def settle_deck(head, netlist, state, held=None, length=200e-6):
    """A transient of one state that writes every node at its end. From a supply ramp it runs
    200 us: with the p-channel second stage the I_BE loop at ss_cold is still slewing at 100 us
    (0.2 V from V_BE). With `held`, the .ic lines of a held operating point, the supply stands from
    t = 0 and the run can be shorter."""
    title = "settling" if held else "start-up"
    supply = "vdd vdd 0 {vdd}" if held else "vdd vdd 0 pwl(0 0 20u {vdd})"
    holds = f"{held}\n" if held else ""
    return f"""* {title} of state {state}
{head}
{netlist}
{supply}
{neighbours(state)}
{holds}.option trtol=1
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save all
tran 100n {length:.9g} {length - 2e-6:.9g} 100n
wrdata nodes.txt all
.endc
.end
"""


def nodesets(path):
    """.nodeset lines from the last row of a wrdata table, node voltages only."""
    lines = [line.split() for line in Path(path).read_text().split("\n") if line.strip()]
    if len(lines) < 3 or lines[0][0] != "time" or any(len(line) != len(lines[0]) for line in lines[1:]):
        raise Failed(f"{Path(path).name} is not a table of the start-up")
    try:
        last = [float(word) for word in lines[-1]]
    except ValueError:
        raise Failed(f"{Path(path).name} holds a word that is no number") from None
    skip = {"time", "vdd", "intmid"}
    found = {name: value for name, value in zip(lines[0], last)
             if name not in skip and "#" not in name and not name.endswith("src")}
    if "pb" not in found or "pg" not in found:
        raise Failed(f"{Path(path).name} has no gate lines")
    return "\n".join(f".nodeset v({name})={value:.9g}" for name, value in found.items())


def point_deck(head, netlist, state, nodeset, case="nominal", around=None, more=""):
    """The operating point of one state; `around` replaces the neighbours and `more` adds control
    lines after the printed point."""
    return f"""* operating point of state {state}, {case}
{head}
{netlist}
vdd vdd 0 {{vdd}}
{neighbours(state) if around is None else around}
{nodeset}
.control
set num_threads=1
op
let integrator = i(eint)
let ibe_error = v(xconv.rbe) - v(xconv.vbe)
let ptat_error = v(xconv.ina) - v(xconv.inb)
print integrator ibe_error ptat_error
{more}.endc
.end
"""


def ngspice(deck, folder, stem):
    path = Path(folder) / f"{stem}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (Path(folder) / f"{stem}.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise Failed(f"ngspice stopped on {path.name} (exit {done.returncode})")
    return done.stdout


def read_point(text):
    """INT current, I_BE loop error and PTAT loop error from the printed operating point."""
    found = dict(re.findall(r"(?m)^(integrator|ibe_error|ptat_error)\s*=\s*(\S+)", text))
    try:
        current, ibe, ptat = (float(found[name]) for name in ("integrator", "ibe_error", "ptat_error"))
    except (KeyError, ValueError):
        raise Failed("the operating point printed no INT current") from None
    if not all(map(math.isfinite, (current, ibe, ptat))):
        raise Failed("the operating point is not finite")
    if abs(ibe) > LOOP_LIMIT or abs(ptat) > LOOP_LIMIT:
        raise Failed(f"a loop did not close: I_BE error {ibe:.3g} V, PTAT input {ptat:.3g} V")
    return current


def pair_duty(currents):
    """Pair duty from the INT currents of the four states: I1 charges (positive) in the high
    phase and I2 discharges (negative) in the low phase, each period in one chopper state."""
    i1_a, i2_a = currents["a_high"], -currents["a_low"]
    i1_b, i2_b = currents["b_high"], -currents["b_low"]
    if min(i1_a, i2_a, i1_b, i2_b) <= 0:
        raise Failed("a phase current has the wrong sign")
    high = 1 / i1_a + 1 / i1_b
    return high / (high + 1 / i2_a + 1 / i2_b)


def spread(errors):
    """Mean and sample standard deviation."""
    if len(errors) < 2:
        raise Failed("a spread needs two samples or more")
    return statistics.fmean(errors), statistics.stdev(errors)


def cases(cells, top):
    """(name, families, cells text, top-level text) of every case."""
    found = []
    for name, (families, held) in GROUPS.items():
        found.append((name, families, hold(cells, held), hold(top, held)))
    transistors = {"pmos", "nmos"}
    for name, instance in AMPLIFIERS.items():
        other = next(other for other in AMPLIFIERS.values() if other != instance)
        edited = hold(cells, transistors) + "\n" + still_copy(cells)
        # the subject's own devices keep their mismatch: put its subcircuit back as it was
        subject = re.search(AMPLIFIER, joined(cells))[0]
        edited = re.sub(AMPLIFIER, lambda _: subject, edited, count=1)
        found.append((name, {"mos"}, edited, retarget(hold(top, transistors), other, "amplifier_still")))
    found.append(("total", set(FAMILIES.values()), cells, top))
    return found


def run(folder, head_text, cells, samples=SAMPLES):
    folder = Path(folder)
    top = top_level()
    nominal_head = header(head_text, set(), FIRST_SEED)
    netlist = cells + "\n" + top

    # NOMINAL START-UP AND OPERATING POINTS
    sets, nominal = {}, {}
    for state in STATES:
        (folder / "nodes.txt").unlink(missing_ok=True)
        ngspice(settle_deck(nominal_head, netlist, state), folder, f"settle_{state}")
        sets[state] = nodesets(folder / "nodes.txt")
        nominal[state] = read_point(ngspice(point_deck(nominal_head, netlist, state, sets[state]), folder, f"nominal_{state}"))
    duty = pair_duty(nominal)
    slope = pair.line()[0]

    # MISMATCH CASES
    results = [("samples", samples), ("duty_dc", duty)]
    for name, families, case_cells, case_top in cases(cells, top):
        errors = []
        for sample in range(samples):
            seed = FIRST_SEED + sample
            head = header(head_text, families, seed)
            case = f"case {name}, seed {seed}"
            currents = {state: read_point(ngspice(point_deck(head, case_cells + "\n" + case_top, state, sets[state], case),
                                                  folder, "point")) for state in STATES}
            errors.append((pair_duty(currents) - duty) / slope)
        mean, sigma = spread(errors)
        results += [(f"{name}_mean_c", mean), (f"{name}_sigma_c", sigma)]
    return results


def main(argv):
    try:
        samples = int(argv[1]) if len(argv) > 1 else SAMPLES
        head_text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        results = run(os.environ.get("SIGNOFF_DIR", "."), head_text, cells, samples)
    except (Failed, pair.Unreadable, KeyError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in results:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
