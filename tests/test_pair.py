import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import pair  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
SLOPE = 2.5e-3


def square(highs, lows, vdd=3.3, edge=2e-9, step=1e-7, lead=5e-6):
    """OUT low for `lead`, then periods of the given high and low times, with linear edges."""
    corners, now, level = [(0.0, 0.0)], lead, 0.0
    for high, low in zip(highs, lows):
        corners += [(now, 0.0), (now + edge, vdd), (now + high, vdd), (now + high + edge, 0.0)]
        now += high + low
    corners.append((now, 0.0))
    corner_time, corner_value = zip(*corners)
    time = np.union1d(np.arange(0, now, step), corner_time)
    return time, np.interp(time, corner_time, corner_value)


def test_pair_of_a_known_duty():
    time, out = square([12e-6] * 6, [18e-6] * 6)
    duty, frequency, start, end = pair.pair(time, out, 1.65, SLOPE)
    assert duty == pytest.approx(0.4, abs=1e-6)
    assert frequency == pytest.approx(1 / 30e-6, rel=1e-6)
    assert end - start == pytest.approx(60e-6, rel=1e-6)


def test_pair_averages_two_unequal_periods():
    highs, lows = [10e-6, 14e-6] * 3, [20e-6, 12e-6] * 3
    time, out = square(highs, lows)
    duty = pair.pair(time, out, 1.65, SLOPE)[0]
    assert duty == pytest.approx((10 + 14) / (30 + 26), abs=1e-6)


def test_inverted_output_reads_the_complement():
    time, out = square([12e-6] * 6, [18e-6] * 6)
    duty = pair.pair(time, 3.3 - out, 1.65, SLOPE)[0]
    assert duty == pytest.approx(0.6, abs=1e-6)


def test_an_unsettled_run_fails_either_way():
    # the duty of each pair steps by 0.02 C at 2.5e-3 per C, twice the settling band
    for sign in (1, -1):
        duties = 0.4 + sign * SLOPE * 0.01 * np.arange(8)
        time, out = square(duties * 30e-6, (1 - duties) * 30e-6)
        with pytest.raises(pair.Unreadable, match="not settled"):
            pair.pair(time, out, 1.65, SLOPE)
        # the same drift passes a band twice as wide; the last period has no rising edge after it
        assert pair.pair(time, out, 1.65, SLOPE * 2.1)[0] == pytest.approx(duties[-3:-1].mean(), abs=1e-6)


def test_the_settling_check_compares_the_last_two_overlapping_pairs():
    # a false first period, then settled ones: the pair from the first rising edge holds it, so
    # four rising edges after it are needed
    highs, lows = [2e-6] + [12e-6] * 3, [100e-6] + [18e-6] * 3
    time, out = square(highs, lows)
    with pytest.raises(pair.Unreadable, match="not settled"):
        pair.pair(time, out, 1.65, SLOPE)
    time, out = square(highs + [12e-6], lows + [18e-6])
    assert pair.pair(time, out, 1.65, SLOPE)[0] == pytest.approx(0.4, abs=1e-6)


def test_too_few_edges_fail():
    time, out = square([12e-6] * 3, [18e-6] * 3)
    with pytest.raises(pair.Unreadable):
        pair.pair(time, out, 1.65, SLOPE)


def test_flat_output_fails():
    time = np.linspace(0, 1e-4, 1000)
    with pytest.raises(pair.Unreadable):
        pair.pair(time, np.full_like(time, 3.3), 1.65, SLOPE)


def test_fit_finds_a_planted_deviation_in_both_orders():
    temperatures = [-40, -12.5, 15, 42.5, 70, 97.5, 125]
    for bent in (1, 5):
        duties = [0.43 + 0.0025 * (temp - 27) for temp in temperatures]
        duties[bent] += 0.0025 * 1.4
        slope, offset, deviation = pair.fit(temperatures, duties)
        assert slope == pytest.approx(0.0025, rel=0.02)
        # the fitted line moves towards the bent point, so the deviation is a known share of 1.4 C
        residual = np.array(duties) - (offset + slope * np.array(temperatures))
        assert deviation == pytest.approx(np.max(np.abs(residual)) / slope)
        assert 0.9 < deviation < 1.4


def test_fit_of_a_falling_line_keeps_its_sign():
    slope, offset, deviation = pair.fit([0, 50, 100], [0.6, 0.5, 0.4])
    assert slope == pytest.approx(-0.002)
    assert deviation == pytest.approx(0, abs=1e-9)


def test_line_reads_reading_inc(tmp_path):
    inc = tmp_path / "reading.inc"
    inc.write_text("* test\n.param line_slope=2.5e-3 line_offset=3.6e-1 duty_nominal=4.275e-1\n")
    slope, offset, nominal = pair.line(inc)
    assert (slope, offset, nominal) == (2.5e-3, 0.36, 0.4275)
    assert pair.reading(nominal, slope, offset) == pytest.approx(27)


def test_line_without_a_parameter_fails(tmp_path):
    inc = tmp_path / "reading.inc"
    inc.write_text(".param line_slope=2.5e-3 line_offset=3.6e-1\n")
    with pytest.raises(pair.Unreadable):
        pair.line(inc)


def test_mean_between_a_step():
    time = np.array([0, 1, 1, 3.0])
    value = np.array([1, 1, 3, 3.0])
    assert pair.mean_between(time, value, 0, 2) == pytest.approx(2.0)
    assert pair.mean_between(time, value, 2, 3) == pytest.approx(3.0)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(pair.Unreadable):
        pair.load(tmp_path / "absent.txt")
    bad = tmp_path / "bad.txt"
    bad.write_text("time v(out)\n" + "0 1\n" * 20 + "1e-6 nonsense\n")
    with pytest.raises(pair.Unreadable):
        pair.load(bad)
    repeated = tmp_path / "repeated.txt"
    repeated.write_text("time out time i(vsup)\n" + "0 1 0 2\n" * 20)
    with pytest.raises(pair.Unreadable):
        pair.load(repeated)
    headless = tmp_path / "headless.txt"
    headless.write_text("0 1\n" * 20)
    with pytest.raises(pair.Unreadable):
        pair.load(headless)


def test_ngspice_waveform_of_a_known_duty(tmp_path):
    deck = (CASES / "known_duty.sp").read_text()
    (tmp_path / "known_duty.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "known_duty.sp"], cwd=tmp_path, check=True, capture_output=True, timeout=120)
    table = pair.load(tmp_path / "typical.txt")
    duty, frequency = pair.pair(table["time"], table["v(out)"], 1.65, SLOPE)[:2]
    assert duty == pytest.approx(0.35, abs=2e-4)
    assert frequency == pytest.approx(25e3, rel=1e-4)
    supply = -pair.mean_between(table["time"], table["i(vsup)"], 0, 200e-6)
    assert supply == pytest.approx(3.3 / 100e3, rel=1e-3)


def start_up(highs, lows, hold=150e-6, vdd=3.3, ramp=100e-6):
    """A supply ramp from 0 V and OUT held low for `hold`, then the given periods."""
    time, out = square(highs, lows, vdd=vdd, lead=hold)
    supply = np.clip(time / ramp * vdd, 0, vdd)
    return time, supply, out


def test_first_pair_of_a_known_start(tmp_path):
    # a first pair 10 % high in duty, then settled periods of 0.4
    highs, lows = [15e-6, 12e-6] + [12e-6] * 6, [15e-6, 18e-6] + [18e-6] * 6
    time, supply, out = start_up(highs, lows)
    edge, rise, difference = pair.first_pair(time, supply, out, 1.65)
    assert edge == pytest.approx(150e-6 - 2.999 / 3.3 * 100e-6, abs=2e-8)
    assert rise == edge
    assert difference == pytest.approx(27 / 60 - 0.4, abs=1e-6)

    lines = ["time v(out) v(vdd)"] + [f"{t:.9e} {o:.6e} {s:.6e}" for t, o, s in zip(time, out, supply)]
    (tmp_path / "startup_fast.txt").write_text("\n".join(lines) + "\n")
    named = dict(pair.startup_of(tmp_path, "startup_fast", 3.3, "fast", 0.0025))
    assert named["fast_pair_c"] == pytest.approx(0.05 / 0.0025, rel=1e-4)
    assert named["fast_ms"] == pytest.approx(edge * 1e3)


def test_first_pair_keeps_its_sign_and_takes_rising_edges():
    # the first pair low in duty; its falling edges alone would make the pair start in a low phase
    highs, lows = [10e-6, 12e-6] + [12e-6] * 6, [20e-6, 18e-6] + [18e-6] * 6
    time, supply, out = start_up(highs, lows)
    difference = pair.first_pair(time, supply, out, 1.65)[2]
    assert difference == pytest.approx(22 / 60 - 0.4, abs=1e-6)
    inverted = pair.first_pair(time, supply, 3.3 - out, 1.65)[2]
    assert inverted != pytest.approx(difference, abs=1e-3)


def test_first_pair_counts_from_the_supply_at_a_3v0_corner():
    # the pin settles just under 3.0 V; OUT rises once before the supply is up, so the first edge
    # after it is a falling edge and the first pair starts one period later
    highs, lows = [12e-6] * 9, [18e-6] * 9
    time, supply, out = start_up(highs, lows, hold=95e-6, vdd=3.0)
    supply = np.minimum(supply, 2.9995)
    up = pair.supply_up(time, supply)
    assert up == pytest.approx(99.98e-6, abs=1e-9)
    edge, rise, difference = pair.first_pair(time, supply, out, 1.5)
    assert edge == pytest.approx(107.001e-6 - up, abs=2e-9)
    assert rise == pytest.approx(125.001e-6 - up, abs=2e-9)
    assert difference == pytest.approx(0, abs=1e-6)


def test_first_pair_needs_the_supply_and_two_pairs(tmp_path):
    time, supply, out = start_up([12e-6] * 8, [18e-6] * 8)
    with pytest.raises(pair.Unreadable):
        pair.first_pair(time, supply * 0.8, out, 1.65)
    short = time < 150e-6 + 4 * 30e-6
    with pytest.raises(pair.Unreadable):
        pair.first_pair(time[short], supply[short], out[short], 1.65)
    lines = ["time v(out)"] + [f"{t:.9e} {o:.6e}" for t, o in zip(time, out)]
    (tmp_path / "startup_slow.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(pair.Unreadable):
        pair.startup_of(tmp_path, "startup_slow", 3.3, "slow", 0.0025)
    with pytest.raises(pair.Unreadable):
        pair.startup_of(tmp_path, "startup_fast", 3.3, "fast", 0.0025)


def test_pairs_after_a_speed_change(tmp_path):
    # fast periods, then SPEED falls in a low phase; the first period after it is stretched
    highs = [12e-6] * 4 + [40e-6] + [96e-6] * 7
    lows = [18e-6] * 4 + [144e-6] * 8
    time, out = square(highs, lows)
    change = 5e-6 + 4 * 30e-6 - 10e-6
    speed = np.where(time < change, 3.3, 0.0)
    lines = ["time v(out) v(speed)"] + [f"{t:.9e} {o:.6e} {s:.6e}" for t, o, s in zip(time, out, speed)]
    (tmp_path / "speedchange.txt").write_text("\n".join(lines) + "\n")
    named = dict(pair.after_change(tmp_path, 3.3))
    assert named["second_pair"] == pytest.approx(0, abs=1e-6)
    assert named["first_pair"] == pytest.approx((40 + 96) / (184 + 240) - 0.4, abs=1e-6)


def test_fit_line_writes_the_line_of_known_duties(tmp_path):
    import fit_line
    for temp in fit_line.TEMPERATURES + [27]:
        duty = 0.4 + 0.002 * (temp - 27)
        time, out = square([duty * 30e-6] * 6, [(1 - duty) * 30e-6] * 6)
        folder = tmp_path / f"tt_temp_{float(temp)}"
        folder.mkdir(exist_ok=True)
        lines = ["time v(out)"] + [f"{t:.9e} {o:.6e}" for t, o in zip(time, out)]
        (folder / "typical.txt").write_text("\n".join(lines) + "\n")
    target = tmp_path / "reading.inc"
    fit_line.write(tmp_path, 3.3, target)
    slope, offset, nominal = pair.line(target)
    assert slope == pytest.approx(0.002, rel=1e-4)
    assert offset == pytest.approx(0.4 - 0.054, abs=1e-5)
    assert nominal == pytest.approx(0.4, abs=1e-5)
    assert target.read_text().startswith("* written by tools/fit_line.py")


def test_fit_line_without_a_temperature_fails(tmp_path):
    import fit_line
    with pytest.raises(pair.Unreadable):
        fit_line.write(tmp_path, 3.3, tmp_path / "reading.inc")


def chopped_gate(damping, start=50e-6, period=30e-6, swaps=4, step=2e-9, frequency=1e6, kick=1e-3):
    """CHOP toggling every `period` from `start`, OUT toggling with it, and a PB line that answers
    each swap with a decaying cosine of the given damping ratio (kick volts at the swap), around 2.2 V."""
    time = np.arange(0, start + period * swaps, step)
    swap_times = start + period * np.arange(swaps)
    chop = np.where(np.floor((time - start) / period) % 2 == 0, 3.3, 0.0) * (time >= start)
    pb = np.full_like(time, 2.2)
    omega = 2 * np.pi * frequency
    for swap in swap_times:
        after = time >= swap
        since = time[after] - swap
        pb[after] += kick * np.exp(-damping * omega * since) * np.cos(omega * np.sqrt(1 - damping**2) * since)
    return {"time": time, "v(xdut.chop)": chop, "v(out)": chop, "v(xdut.pb)": pb}, swap_times


def test_swap_settling_of_a_well_damped_gate_line():
    table, swaps = chopped_gate(0.9)
    settle, excursion, reversals = pair.swap_settling(table, swaps[1] - 1e-6, swaps[3] - 1e-6, 1.65)
    assert excursion == pytest.approx(1e-3, rel=0.01)
    assert reversals <= 1
    # exp(-0.9 w t) = 0.1 at t = ln 10 / (0.9 w), about 0.41 us
    assert 0.2e-6 < settle < 0.6e-6


def test_swap_settling_counts_ringing():
    table, swaps = chopped_gate(0.05)
    settle, excursion, reversals = pair.swap_settling(table, swaps[1] - 1e-6, swaps[3] - 1e-6, 1.65)
    assert reversals >= 10
    assert settle > 5e-6


def test_swap_settling_needs_swaps_in_the_pair():
    table, swaps = chopped_gate(0.9)
    with pytest.raises(pair.Unreadable):
        pair.swap_settling(table, 0.0, swaps[0] - 1e-6, 1.65)


def test_stamp_adds_the_commit_to_every_row(tmp_path):
    import stamp
    source = tmp_path / "values.csv"
    source.write_text("row,where,value,unit,netlist\nspan,tt,0.41,,schematic\nspan,ff_hot,0.42,,schematic\n")
    assert stamp.stamp(source, tmp_path / "out.csv", "abc123") == 2
    lines = (tmp_path / "out.csv").read_text().splitlines()
    assert lines == ["row,where,value,unit,netlist,commit", "span,tt,0.41,,schematic,abc123",
                     "span,ff_hot,0.42,,schematic,abc123"]


def test_stamp_of_a_missing_or_empty_table_fails(tmp_path):
    import stamp
    with pytest.raises(OSError):
        stamp.stamp(tmp_path / "absent.csv", tmp_path / "out.csv", "abc123")
    (tmp_path / "empty.csv").write_text("")
    with pytest.raises(ValueError):
        stamp.stamp(tmp_path / "empty.csv", tmp_path / "out.csv", "abc123")


def test_loops_at_end_reads_before_the_last_swap(tmp_path, monkeypatch):
    # dV_BE of 45 mV on side A until the last rising edge of OUT at 100 us, then a swap in progress
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    time = np.linspace(0, 100.2e-6, 5011)
    out = np.where((time % 40e-6) > 20e-6, 3.3, 0.0)
    out[time >= 100e-6] = 3.3
    swapped = time >= 100e-6
    columns = {"v(out)": out, "v(xdut.xconv.xbias.rs)": np.full_like(time, 0.15),
               "v(xdut.xconv.sa)": np.where(swapped, 0.70, 0.745), "v(xdut.xconv.ta)": np.full_like(time, 0.70),
               "v(xdut.xconv.sb)": np.full_like(time, 0.65), "v(xdut.xconv.tb)": np.where(swapped, 0.648, 0.65)}
    lines = ["time " + " ".join(columns)] + [
        f"{t:.9e} " + " ".join(f"{values[index]:.6e}" for values in columns.values()) for index, t in enumerate(time)]
    (tmp_path / "startup_fast.txt").write_text("\n".join(lines) + "\n")
    named = dict(pair.loops_at_end(tmp_path, "startup_fast", "fast", 3.3))
    ideal = pair.BOLTZMANN_OVER_Q * 300.15 * np.log(8)
    assert named["fast_dvbe_ratio"] == pytest.approx(0.045 / ideal, rel=1e-3)
    assert named["fast_bias_mv"] == pytest.approx(150)
    with pytest.raises(pair.Unreadable):
        (tmp_path / "startup_slow.txt").write_text("\n".join(lines[:1] + [line.replace("3.300000e+00", "0.000000e+00")
                                                                           for line in lines[1:]]) + "\n")
        pair.loops_at_end(tmp_path, "startup_slow", "slow", 3.3)


def test_amplifier_margins_take_the_smaller_device_in_both_orders():
    time = np.linspace(0, 1e-5, 11)
    for small in ("xmm1", "xmm2"):
        table = {"time": time}
        for amplifier in ("xptat", "xvbe"):
            for device in ("xmm1", "xmm2", "xmnc1", "xmnc2"):
                name = f"@n.xdut.xconv.{amplifier}.{device}.nsg13_hv_nmos"
                table[f"{name}[vds]"] = np.full(11, 0.5)
                table[f"{name}[vdss]"] = np.full(11, 0.1)
        table[f"@n.xdut.xconv.xvbe.{small}.nsg13_hv_nmos[vds]"] = np.linspace(0.5, 0.2, 11)
        margins = pair.amplifier_margins(table, 0, 1e-5)
        assert margins["xvbe", "sink"] == pytest.approx(0.1)
        assert margins["xptat", "sink"] == pytest.approx(0.4)
        assert margins["xvbe", "cascode"] == pytest.approx(0.4)
        # a window that ends before the dip sees less of it
        assert pair.amplifier_margins(table, 0, 5.5e-6)["xvbe", "sink"] == pytest.approx(0.25)
    # a short dip at a swap is blanked, one later is not
    dip = f"@n.xdut.xconv.xptat.xmnc2.nsg13_hv_nmos[vds]"
    table[dip] = np.full(11, 0.5)
    table[dip][3] = 0.0
    assert pair.amplifier_margins(table, 0, 1e-5)["xptat", "cascode"] == pytest.approx(-0.1)
    assert pair.amplifier_margins(table, 0, 1e-5, [2.9e-6])["xptat", "cascode"] == pytest.approx(0.4)
    assert pair.amplifier_margins(table, 0, 1e-5, [3.05e-6])["xptat", "cascode"] == pytest.approx(0.4)
    assert pair.amplifier_margins(table, 0, 1e-5, [2.0e-6])["xptat", "cascode"] == pytest.approx(-0.1)
    del table["@n.xdut.xconv.xptat.xmnc2.nsg13_hv_nmos[vdss]"]
    with pytest.raises(KeyError):
        pair.amplifier_margins(table, 0, 1e-5)


def stepped_supply(first=3.3, second=3.2, unsettled=False, periods=12):
    """A supply_step table: four settled periods, a step ending 0.5 us before the fifth rising edge,
    periods of another settled duty, and a step back ending 0.5 us before the tenth rising edge.
    V(RBE) - V(VBE) kicks by 2 mV at every rising edge, as at a chopper swap, and bumps by +5 mV
    after the first edge; VDD - PG bumps by +3 mV after the second."""
    highs = [12e-6] * 4 + [12.6e-6] + [12.3e-6] * 4 + [11.4e-6, 12e-6, 12e-6]
    lows = [18e-6] * 4 + [17.7e-6] * 5 + [18e-6] * 3
    if unsettled:
        # 0.04 C on the second of the two settled pairs
        highs[2] = 12.006e-6
    highs, lows = highs[:periods], lows[:periods]
    lead = 5e-6
    rises = lead + np.concatenate(([0.0], np.cumsum(np.add(highs, lows))))
    first_end, back_end = rises[4] - 0.5e-6, rises[9] - 0.5e-6
    time, out = square(highs, lows, lead=lead)
    supply_corners = [(0.0, first), (first_end - 1e-6, first), (first_end, second), (back_end - 1e-6, second),
                      (back_end, first), (time[-1], first)]
    rbe_corners = [(0.0, 0.0), (first_end, 0.0), (first_end + 1e-6, 5e-3), (first_end + 2e-6, 0.0), (time[-1], 0.0)]
    kick_corners = [(0.0, 0.0)] + [(rise + offset, size) for rise in rises[:-1]
                                   for offset, size in ((0, 0.0), (0.2e-6, 2e-3), (1e-6, 0.0))] + [(time[-1], 0.0)]
    pg_corners = [(0.0, 0.0), (back_end, 0.0), (back_end + 1e-6, 3e-3), (back_end + 2e-6, 0.0), (time[-1], 0.0)]
    grid = np.union1d(time, [corner for corners in (supply_corners, rbe_corners, pg_corners, kick_corners) for corner, _ in corners])
    source = np.interp(grid, *zip(*supply_corners))
    pin = source - 1e-5
    table = {"time": grid, "v(out)": np.interp(grid, time, out), "v(vsrc)": source, "v(vdd)": pin,
             "v(xdut.pg)": pin - 0.99 - np.interp(grid, *zip(*pg_corners)), "v(xdut.pb)": pin - 1.117,
             "v(xdut.xconv.rbe)": 0.647 + np.interp(grid, *zip(*rbe_corners)) + np.interp(grid, *zip(*kick_corners)),
             "v(xdut.xconv.vbe)": np.full_like(grid, 0.647)}
    return table


# judged pairs of the known run: (12.6 + 12.3)/60.3 against 0.41, and (11.4 + 12)/59.4 against 0.4
FIRST_C = (24.9 / 60.3 - 0.41) / SLOPE
BACK_C = (23.4 / 59.4 - 0.4) / SLOPE


def test_step_pairs_of_a_known_run_down_first():
    steps = pair.step_pairs(stepped_supply(), 3.3, SLOPE)
    assert steps["down"]["duty"] / SLOPE == pytest.approx(FIRST_C, abs=1e-3)
    assert steps["up"]["duty"] / SLOPE == pytest.approx(BACK_C, abs=1e-3)
    assert steps["down"]["supply"] == pytest.approx(3.2 - 1e-5, abs=1e-6)
    assert steps["up"]["supply"] == pytest.approx(3.3 - 1e-5, abs=1e-6)
    for way in ("down", "up"):
        assert steps[way]["lead"] == pytest.approx(0.5e-6, abs=0.11e-6)
    assert steps["down"]["rbe"] == pytest.approx(5e-3, abs=1e-5)
    assert steps["down"]["pg"] == pytest.approx(0, abs=1e-6)
    assert steps["up"]["pg"] == pytest.approx(3e-3, abs=1e-5)
    assert steps["up"]["rbe"] == pytest.approx(0, abs=1e-6)
    assert steps["up"]["pb"] == pytest.approx(0, abs=1e-6)


def test_step_pairs_name_the_steps_by_direction(tmp_path):
    steps = pair.step_pairs(stepped_supply(3.0, 3.1), 3.0, SLOPE)
    assert steps["up"]["duty"] / SLOPE == pytest.approx(FIRST_C, abs=1e-3)
    assert steps["down"]["duty"] / SLOPE == pytest.approx(BACK_C, abs=1e-3)
    table = stepped_supply(3.0, 3.1)
    lines = [" ".join(table)] + [" ".join(f"{table[name][index]:.12e}" for name in table) for index in range(len(table["time"]))]
    (tmp_path / "supply_step.txt").write_text("\n".join(lines) + "\n")
    named = dict(pair.figures("supply_step", tmp_path, 3.0))
    # the step back is the larger, so it is step_c, with its sign, on the reading line's slope
    line_slope = pair.line()[0]
    assert named["step_c"] == pytest.approx(BACK_C * SLOPE / line_slope, abs=1e-3)
    assert named["up_c"] == pytest.approx(FIRST_C * SLOPE / line_slope, abs=1e-3)
    assert named["up_supply_v"] == pytest.approx(3.1 - 1e-5, abs=1e-6)
    assert named["up_rbe_mv"] == pytest.approx(5, abs=0.01)


def test_step_pairs_refuse_unsettled_pairs():
    with pytest.raises(pair.Unreadable, match="not settled"):
        pair.step_pairs(stepped_supply(unsettled=True), 3.3, SLOPE)


def test_step_pairs_refuse_a_short_or_incomplete_run():
    with pytest.raises(pair.Unreadable):
        pair.step_pairs(stepped_supply(periods=10), 3.3, SLOPE)
    table = stepped_supply()
    del table["v(vsrc)"]
    with pytest.raises(pair.Unreadable, match="v\\(vsrc\\)"):
        pair.step_pairs(table, 3.3, SLOPE)
    table = stepped_supply()
    table["v(vsrc)"] = np.full_like(table["time"], 3.3)
    with pytest.raises(pair.Unreadable, match="step"):
        pair.step_pairs(table, 3.3, SLOPE)
