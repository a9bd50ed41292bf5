import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import timing  # noqa: E402

VDD = 3.3
HEADER = """* tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.option seed=1 method=gear
.temp 27
.param vdd=3.3
"""


def write(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows)
    Path(path).write_text(text + "\n")


def edge(time, at, low, high):
    """A step from low to high at `at`, 1 ns wide."""
    return np.interp(time, [at - 0.5e-9, at + 0.5e-9], [low, high])


# STATIC THRESHOLDS
def ramps(v_low, v_high, slope=500.0):
    """INT up from 0.66 V and back down, with CMP high between crossing v_high and crossing v_low."""
    time = np.linspace(0, 8e-3, 40001)
    level = np.where(time < 4e-3, 0.66 + slope * time, 0.66 + slope * (8e-3 - time))
    up = (v_high - 0.66) / slope
    down = 8e-3 - (v_low - 0.66) / slope
    compare = edge(time, up, 0, VDD) - edge(time, down, 0, VDD)
    return {"time": time, "v(int)": level, "v(cmp)": compare}


def test_trip_levels_read_each_edge(tmp_path):
    write(tmp_path / "thresholds.txt", ramps(1.25, 2.05))
    table = timing.table_of(tmp_path / "thresholds.txt")
    v_high, v_low = timing.trip_levels(table, VDD, (1.26, 2.04), 0.2)
    assert v_high == pytest.approx(2.05, abs=1e-4)
    assert v_low == pytest.approx(1.25, abs=1e-4)


def test_trip_levels_refuse_a_threshold_outside_its_window(tmp_path):
    write(tmp_path / "thresholds.txt", ramps(1.25, 2.05))
    table = timing.table_of(tmp_path / "thresholds.txt")
    with pytest.raises(timing.Failed, match="outside the slow window"):
        timing.trip_levels(table, VDD, (1.25, 2.20), 0.2)


def test_trip_levels_refuse_a_missing_edge(tmp_path):
    columns = ramps(1.25, 2.05)
    columns["v(cmp)"] = np.zeros_like(columns["time"])
    write(tmp_path / "thresholds.txt", columns)
    with pytest.raises(timing.Failed, match="rising edges of CMP"):
        timing.trip_levels(timing.table_of(tmp_path / "thresholds.txt"), VDD, (1.25, 2.05), 0.2)


def test_a_garbled_or_missing_table_fails(tmp_path):
    write(tmp_path / "thresholds.txt", ramps(1.25, 2.05))
    text = (tmp_path / "thresholds.txt").read_text().split("\n")
    text[20] = text[20].replace("e-", "x-", 1)
    (tmp_path / "thresholds.txt").write_text("\n".join(text))
    with pytest.raises(timing.Failed):
        timing.table_of(tmp_path / "thresholds.txt")
    with pytest.raises(timing.Failed, match="was not written"):
        timing.table_of(tmp_path / "delays.txt")


# DELAYS
def swapping(low_delay, high_delay, gap=10e-9, out_low=90e-9, out_high=80e-9):
    """INT down through 1.25 V at 20 us, turning at 30 us, and up through 2.05 V at 60 us, with the phases changing
    place in the middle of a gap `gap` wide after each delay."""
    time = np.linspace(0, 80e-6, 80001)
    level = np.where(time < 30e-6, 2.05 - 0.04e6 * time, 0.85 + 0.04e6 * (time - 30e-6))
    low_cross, high_cross = 20e-6, 60e-6
    phase = np.clip(edge(time, low_cross + low_delay - gap / 2, 0, VDD)
                    - edge(time, high_cross + high_delay + gap / 2, 0, VDD), 0, VDD)
    phaseb = VDD - np.clip(edge(time, low_cross + low_delay + gap / 2, 0, VDD)
                           - edge(time, high_cross + high_delay - gap / 2, 0, VDD), 0, VDD)
    out = np.clip(edge(time, low_cross + out_low, 0, VDD) - edge(time, high_cross + out_high, 0, VDD), 0, VDD)
    return {"time": time, "v(int)": level, "v(phase)": phase, "v(phaseb)": phaseb, "v(out)": out}


TURNS = [0.0, 30e-6, 80e-6]


@pytest.mark.parametrize("low_delay, high_delay", [(120e-9, 300e-9), (300e-9, 120e-9)])
def test_swap_delays_have_a_known_answer(low_delay, high_delay):
    table = swapping(low_delay, high_delay)
    found = timing.swap_delays(table, VDD, 2.05, 1.25, TURNS)
    assert found["delay_low"] == pytest.approx(low_delay, abs=1e-9)
    assert found["delay_high"] == pytest.approx(high_delay, abs=1e-9)
    assert found["out_low"] == pytest.approx(90e-9, abs=1e-9)
    assert found["out_high"] == pytest.approx(80e-9, abs=1e-9)


def test_swap_delays_refuse_a_gap():
    table = swapping(120e-9, 300e-9, gap=-10e-9)
    with pytest.raises(timing.Failed, match="gap"):
        timing.swap_delays(table, VDD, 2.05, 1.25, TURNS)


def test_swap_delays_refuse_a_missing_phase_edge():
    table = swapping(120e-9, 300e-9)
    table["v(phase)"] = np.full_like(table["time"], VDD)
    with pytest.raises(timing.Failed):
        timing.swap_delays(table, VDD, 2.05, 1.25, TURNS)


# CAPACITANCE
def test_printed_values_and_the_average():
    text = "capacitance_high_0 = 6.07E-12\ncapacitance_high_1 = 6.09E-12\nnoise\n"
    values = timing.printed(text, ["capacitance_high_0", "capacitance_high_1"])
    assert timing.average_capacitance(values, "high") == pytest.approx(6.08e-12, rel=1e-9)


@pytest.mark.parametrize("text", ["capacitance_high_0 = 6e-12\n",
                                  "capacitance_high_0 = 6e-12\ncapacitance_high_1 = nan\n",
                                  "capacitance_high_0 = 6e-12\ncapacitance_high_1 = 6e-1x\n",
                                  "capacitance_high_0 = 6e-12\ncapacitance_high_0 = 6e-12\ncapacitance_high_1 = 6e-12\n"])
def test_printed_values_refuse_missing_or_garbled_lines(text):
    with pytest.raises(timing.Failed):
        timing.printed(text, ["capacitance_high_0", "capacitance_high_1"])


@pytest.mark.parametrize("pair", [(6e-12, 6.5e-12), (6.5e-12, 6e-12), (6e-12, -6e-12)])
def test_average_refuses_points_that_disagree(pair):
    values = {"capacitance_low_0": pair[0], "capacitance_low_1": pair[1]}
    with pytest.raises(timing.Failed):
        timing.average_capacitance(values, "low")


# HEADER
def test_header_temperature_and_supply():
    text = timing.at_temperature(HEADER, -40)
    assert ".temp -40\n" in text and ".temp 27" not in text
    assert timing.supply_of(HEADER) == 3.3
    with pytest.raises(timing.Failed):
        timing.at_temperature(HEADER.replace(".temp 27\n", ""), 125)
    with pytest.raises(timing.Failed):
        timing.supply_of(HEADER.replace(".param vdd=3.3\n", ""))


def test_swap_delays_start_at_the_first_crossing_when_a_kick_crosses_back():
    table = swapping(120e-9, 300e-9)
    time = table["time"]
    # 2.5 mV back down from 50 ns after the upper crossing, below the threshold again for 150 ns
    table["v(int)"] = table["v(int)"] - np.where((time > 60.05e-6) & (time < 60.2e-6), 0.0025, 0.0)
    found = timing.swap_delays(table, VDD, 2.05, 1.25, TURNS)
    assert found["delay_high"] == pytest.approx(300e-9, abs=1e-9)
