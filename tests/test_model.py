import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import bench  # noqa: E402
import blocks  # noqa: E402
import equations  # noqa: E402
from breakdown import Failed  # noqa: E402

CASES = ROOT / "tests" / "cases"
KELVIN = 273.15

# a timing with no delay or skew, so the pair is set by the currents alone
QUIET = {"capacitance_high": 6e-12, "capacitance_low": 6e-12, "v_high": 2.04, "v_low": 1.25, "delay_high": 0.0, "delay_low": 0.0,
         "out_high": 0.0, "out_low": 0.0}
NO_CHARGE = {"ptat_error": 0.0, "ibe_error": 0.0, "swap_copy": 0.0, "swap_be": 0.0, "rise_charge": 0.0,
             "fall_charge": 0.0, "copy_ratio": 2.0}


def ideal_state(temperature):
    """Linear V_BE, dV_BE proportional to T, constant resistors, with R_BE/R_PTAT set so that
    2 dI_PTAT/dT = -0.75 dI_BE/dT."""
    kelvin = temperature + KELVIN
    r_ptat = 55e3
    dvbe = 0.0537 * kelvin / 300.15
    vbe = 0.65 - 2.0e-3 * (temperature - 27)
    r_be = 0.75 * 2.0e-3 * r_ptat / (2 * 0.0537 / 300.15)
    return {**NO_CHARGE, "vbe": vbe, "dvbe": dvbe, "r_ptat": r_ptat, "r_be": r_be}


# MODEL
def test_ideal_currents_with_a_linear_vbe_give_an_exactly_linear_duty():
    temperatures = np.arange(-40, 126, 5.0)
    duties = [equations.pair([ideal_state(t)] * 2, equations.DESIGN, QUIET, [])[0] for t in temperatures]
    slope, offset = np.polyfit(temperatures, duties, 1)
    assert np.max(np.abs(duties - (offset + slope * temperatures))) < 1e-12
    assert 0 < duties[0] < duties[-1] < 1


def test_the_duty_is_i2_over_the_sum_and_a_swap_is_caught():
    state = ideal_state(-40.0)
    i_ptat = state["dvbe"] / state["r_ptat"]
    i_be = state["vbe"] / state["r_be"]
    i1, i2 = (i_be - i_ptat) / 8, (3 * i_ptat - 0.25 * i_be) / 8
    assert i1 > 1.5 * i2
    duty = equations.pair([state] * 2, equations.DESIGN, QUIET, [])[0]
    assert duty == pytest.approx(i2 / (i1 + i2), rel=1e-12)
    assert abs(duty - i1 / (i1 + i2)) > 0.1


def test_charge_into_int_in_the_high_phase_shortens_it():
    state = {**ideal_state(27.0), "fall_charge": 0.0}
    mirrors = dict(equations.DESIGN)
    plain = equations.pair([state] * 2, mirrors, QUIET, ["switch_charge"])[0]
    pushed = equations.pair([{**state, "rise_charge": 10e-15}] * 2, mirrors, QUIET, ["switch_charge"])[0]
    pulled = equations.pair([{**state, "fall_charge": -10e-15}] * 2, mirrors, QUIET, ["switch_charge"])[0]
    assert pushed < plain
    assert pulled > plain


def test_delays_leave_the_duty_of_equal_states_alone():
    state = ideal_state(85.0)
    delayed = {**QUIET, "delay_high": 100e-9, "delay_low": 150e-9, "out_high": 100e-9, "out_low": 150e-9}
    assert equations.pair([state] * 2, equations.DESIGN, delayed)[0] == pytest.approx(
        equations.pair([state] * 2, equations.DESIGN, QUIET, [])[0], rel=1e-12)
    skewed = {**delayed, "out_high": 102e-9}
    duty, frequency = equations.pair([state] * 2, equations.DESIGN, skewed)
    assert duty - equations.pair([state] * 2, equations.DESIGN, delayed)[0] == pytest.approx(2e-9 * frequency, rel=1e-6)


def test_interpolation_returns_the_points_and_follows_a_cubic():
    points = {t: {"x": 1 + 0.01 * t - 1e-5 * t ** 2 + 1e-8 * t ** 3, "name": "a"} for t in (-40.0, 0.0, 40.0, 85.0, 125.0)}
    assert equations.interpolate(points, 40.0)["x"] == pytest.approx(points[40.0]["x"], rel=1e-12)
    assert equations.interpolate(points, 60.0)["x"] == pytest.approx(1 + 0.6 - 0.036 + 0.00216, rel=1e-9)
    assert equations.interpolate(points, 60.0)["name"] == "a"


# REVIEW CASE R6
def recorded():
    """Block results and the transistors' readings of one model run at tt (tests/cases)."""
    found = json.loads((CASES / "model_tt.json").read_text())
    points = bench.points_of(found["points"], "model_tt.json")
    return points, {float(t): duty for t, duty in found["duty"].items()}, found["line"]


def test_the_recorded_model_meets_the_transistors():
    points, duties, line = recorded()
    for temperature, duty in duties.items():
        model = equations.pair(points[temperature]["states"], points[temperature]["mirrors"], points[temperature]["timing"]["fast"])[0]
        assert abs(equations.reading(model, line) - equations.reading(duty, line)) <= 0.2


def test_dvbe_over_t_taken_as_constant_misses_the_transistors():
    points, duties, line = recorded()
    constant = equations.constant_ptat(points)
    worst = max(abs(equations.reading(equations.pair(constant[t]["states"], constant[t]["mirrors"],
                                                     constant[t]["timing"]["fast"])[0], line)
                    - equations.reading(duty, line)) for t, duty in duties.items())
    assert worst > 0.2


# READERS
def test_mirror_ratios_from_printed_points():
    text = ("mirror 1 1 4.6e-07 3.7e-06 1e-11\nmirror 1 0 -1.25e-07 2e-11 2e-06\n"
            "mirror 0 1 1.16e-07 3.7e-06 1e-11\nmirror 0 0 -3.75e-07 2e-11 2e-06\n")
    found = blocks.read_mirrors(text)
    assert found["a1"] == pytest.approx(4.6e-7 / 3.7e-6)
    assert found["b1"] == pytest.approx(1.25e-7 / 2e-6)
    assert found["a2"] == pytest.approx(1.16e-7 / 3.7e-6)
    assert found["b2"] == pytest.approx(3.75e-7 / 2e-6)


@pytest.mark.parametrize("text", [
    "mirror 1 1 4.6e-07 3.7e-06 1e-11\nmirror 1 0 -1.25e-07 2e-11 2e-06\nmirror 0 1 1.16e-07 3.7e-06 1e-11\n",
    "mirror 1 1 4.6e-07 3.7e-06 1e-11\nmirror 1 0 -1.25e-07 2e-11 2e-06\n"
    "mirror 0 1 1.16e-07 3.7e-06 1e-11\nmirror 0 0 nan? 2e-11 2e-06\n",
    "mirror 1 1 -4.6e-07 3.7e-06 1e-11\nmirror 1 0 -1.25e-07 2e-11 2e-06\n"
    "mirror 0 1 1.16e-07 3.7e-06 1e-11\nmirror 0 0 -3.75e-07 2e-11 2e-06\n",
])
def test_a_missing_or_garbled_mirror_run_fails(text):
    with pytest.raises(Failed):
        blocks.read_mirrors(text)


def converters_table(path, step=None):
    """A chopped run with I1 = 0.34 uA and I2 = 0.26 uA and, if given, a charge of `step` put into
    INT 1 us after the start of each high phase."""
    times = np.sort(np.concatenate([np.linspace(0, blocks.START + blocks.PERIODS * (blocks.HIGH + blocks.LOW), 20001),
                                    [s + edge + blocks.MIDDLE + nudge for s in blocks.swaps()
                                     for edge in (0, blocks.HIGH) for nudge in (-1e-15, 0)]]))
    columns = {name: np.full_like(times, 1e-6) for name in blocks.SENSED}
    for name, value in (("v(xconv.ta)", 0.65), ("v(xconv.tb)", 0.65), ("v(xconv.sa)", 0.65), ("v(xconv.sb)", 0.65),
                        ("v(xconv.rbe)", 0.65), ("v(xconv.vbe)", 0.65), ("i(v.xconv.vsense_rbe)", 3.7e-6),
                        ("i(v.xconv.vsense_copy)", 2e-6), ("i(v.xconv.vsense_eight)", 8e-6)):
        columns[name] = np.full_like(times, value)
    current = np.full_like(times, -0.26e-6)
    for start in blocks.swaps():
        current[(times >= start + blocks.MIDDLE) & (times < start + blocks.HIGH + blocks.MIDDLE)] = 0.34e-6
        if step:
            width = 0.1e-6
            current[(times >= start + 1e-6) & (times < start + 1e-6 + width)] += step / width
    header = "time " + " ".join(blocks.SENSED)
    rows = np.column_stack([times] + [columns[name] if name != "i(eint)" else current for name in blocks.SENSED])
    np.savetxt(path, rows, header=header, comments="")
    return path


def test_converters_read_currents_and_the_charge_of_each_edge(tmp_path):
    states = blocks.converters(converters_table(tmp_path / "converters.txt", step=3e-15))
    assert [state["state"] for state in states] == ["b", "a"]
    for state in states:
        assert state["i1"] == pytest.approx(0.34e-6, rel=1e-6)
        assert state["i2"] == pytest.approx(0.26e-6, rel=1e-6)
        assert state["rise_charge"] == pytest.approx(3e-15, rel=0.02)
        assert abs(state["fall_charge"]) < 0.05e-15
        assert state["copy_ratio"] == pytest.approx(2.0)
        assert state["vbe"] == pytest.approx(0.65)


def test_a_missing_or_garbled_converters_run_fails(tmp_path):
    with pytest.raises(Failed):
        blocks.converters(tmp_path / "converters.txt")
    path = converters_table(tmp_path / "converters.txt")
    path.write_text(path.read_text().replace("i(eint)", "i(vint)"))
    with pytest.raises(Failed):
        blocks.converters(path)
    lines = converters_table(tmp_path / "again.txt").read_text().split("\n")
    lines[500] = lines[500].replace(" ", " x", 1)
    (tmp_path / "again.txt").write_text("\n".join(lines))
    with pytest.raises(Failed):
        blocks.converters(tmp_path / "again.txt")


def edited_table(path, name, rows, scale):
    """A chopped run with one column scaled in the rows that `rows` picks from the time column."""
    converters_table(path)
    names = path.read_text().split("\n", 1)[0].split()
    table = np.loadtxt(path, skiprows=1)
    table[rows(table[:, 0]), names.index(name)] *= scale
    np.savetxt(path, table, header=" ".join(names), comments="")
    return path


def test_a_run_that_had_not_settled_from_its_operating_point_fails(tmp_path):
    path = edited_table(tmp_path / "converters.txt", "i(eint)", lambda time: time < blocks.START, 1.001)
    with pytest.raises(Failed, match="settled"):
        blocks.converters(path)
    path = edited_table(tmp_path / "close.txt", "i(eint)", lambda time: time < blocks.START, 1.00001)
    assert len(blocks.converters(path)) == 2


def test_an_open_ibe_loop_at_the_operating_point_fails(tmp_path):
    path = edited_table(tmp_path / "converters.txt", "v(xconv.rbe)", lambda time: time == 0, 4.5)
    with pytest.raises(Failed, match="I_BE loop is open"):
        blocks.converters(path)


def test_a_garbled_block_result_fails(tmp_path):
    (tmp_path / "blocks.json").write_text('{"27": {"states": []}}')
    with pytest.raises(Failed):
        bench.load(tmp_path / "blocks.json")
    with pytest.raises(Failed):
        bench.load(tmp_path / "missing.json")
