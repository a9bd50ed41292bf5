import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import noise  # noqa: E402

CAPACITANCE = 6e-12
SPAN = 0.8
SLOPE = 2.5e-3
FREQUENCY = np.geomspace(noise.LOWEST, noise.HIGHEST, 71)


def flat(level):
    return FREQUENCY, np.full(len(FREQUENCY), level)


def runs(high, low, densities):
    """Four phase runs with currents high (I1) and low (I2) and one device per entry of densities,
    each {phase: A/sqrt(Hz)}."""
    found = {}
    for phase in noise.PHASES:
        current = high if phase.endswith("high") else -low
        found[phase] = (current, {name: (FREQUENCY, np.full(len(FREQUENCY), level[phase]))
                                  for name, level in densities.items()})
    return found


# CURRENT NOISE
def test_white_noise_of_one_phase_current():
    # white noise S (A^2/Hz) in the high phases only: each phase average has variance S/(2 tH),
    # the pair duty moves by -I2/(I1 + I2)^2 per unit of the mean of the two, so
    # var M = (I2/(I1 + I2)^2)^2 S/(4 tH)
    high, low, density = 0.2e-6, 0.4e-6, 1e-13
    levels = {"a_high": density, "b_high": density, "a_low": 0, "b_low": 0}
    found = noise.current_terms(runs(high, low, {"n.xconv.xmirror.xm1.nsg13_hv_pmos": levels}), CAPACITANCE, SPAN)
    duration = CAPACITANCE * SPAN / high
    expected = (low / (high + low) ** 2) ** 2 * density ** 2 / (4 * duration)
    assert set(found) == {"mirrors"}
    assert found["mirrors"] == pytest.approx(expected, rel=0.02)
    assert math.sqrt(found["mirrors"]) / SLOPE == pytest.approx(0.00454, rel=0.02)


def test_low_phase_weight_is_the_high_current():
    # the same noise in the low phases instead: var M = (I1/(I1 + I2)^2)^2 S/(4 tL)
    high, low, density = 0.2e-6, 0.4e-6, 1e-13
    levels = {"a_high": 0, "b_high": 0, "a_low": density, "b_low": density}
    found = noise.current_terms(runs(high, low, {"n.xconv.xvbe.xm1.nsg13_hv_pmos": levels}), CAPACITANCE, SPAN)
    duration = CAPACITANCE * SPAN / low
    expected = (high / (high + low) ** 2) ** 2 * density ** 2 / (4 * duration)
    assert found["ibe_amplifier"] == pytest.approx(expected, rel=0.02)


def test_one_device_adds_its_phases_and_two_devices_add_power():
    high, low, density = 0.3e-6, 0.3e-6, 1e-13
    both = {phase: density for phase in noise.PHASES}
    one = noise.current_terms(runs(high, low, {"n.xconv.xbias.xm1.nsg13_hv_nmos": both}), CAPACITANCE, SPAN)["bias"]
    split = {"n.xconv.xbias.xm1.nsg13_hv_nmos": {**both, "a_low": 0, "b_low": 0},
             "n.xconv.xbias.xm2.nsg13_hv_nmos": {**both, "a_high": 0, "b_high": 0}}
    two = noise.current_terms(runs(high, low, split), CAPACITANCE, SPAN)["bias"]
    # white noise in phases that do not overlap: the same variance either way
    assert one == pytest.approx(two, rel=0.02)


def test_chopper_removes_slow_noise_of_the_ptat_amplifier():
    # a 1/f density, the same device once in the PTAT amplifier (chopped) and once in the I_BE one
    corner = 1e5
    density = 1e-13 * np.sqrt(corner / FREQUENCY)
    names = ["n.xconv.xptat.xm1.nsg13_hv_pmos", "n.xconv.xvbe.xm1.nsg13_hv_pmos"]
    found = {phase: ((0.2e-6 if phase.endswith("high") else -0.4e-6), {name: (FREQUENCY, density) for name in names})
             for phase in noise.PHASES}
    terms = noise.current_terms(found, CAPACITANCE, SPAN)
    assert terms["ibe_amplifier"] > 5 * terms["ptat_amplifier"]

    # white noise is the same either way
    found = runs(0.2e-6, 0.4e-6, {name: {phase: 1e-13 for phase in noise.PHASES} for name in names})
    terms = noise.current_terms(found, CAPACITANCE, SPAN)
    assert terms["ptat_amplifier"] == pytest.approx(terms["ibe_amplifier"], rel=0.02)


def test_window_weighting_of_one_over_f():
    # equal currents in every phase make the pair one window of length T on K/f noise
    high = low = 0.3e-6
    level = 1e-13
    density = level * np.sqrt(1e4 / FREQUENCY)
    found = {phase: ((high if phase.endswith("high") else -low), {"n.xconv.xvbe.xm1.nsg13_hv_pmos": (FREQUENCY, density)})
             for phase in noise.PHASES}
    term = noise.current_terms(found, CAPACITANCE, SPAN)["ibe_amplifier"]
    # every phase carries the same current, so the pair's transfer is (I/(2 I^2)) times the average over T
    pair_time = 4 * CAPACITANCE * SPAN / high
    frequency = np.geomspace(noise.LOWEST, noise.HIGHEST, 400000)
    expected = (1 / (2 * high)) ** 2 * np.trapezoid(level ** 2 * 1e4 / frequency * np.sinc(frequency * pair_time) ** 2, frequency)
    assert term == pytest.approx(expected, rel=0.03)


def test_wrong_sign_or_missing_current_fails():
    with pytest.raises(noise.Failed):
        noise.phases([0.2e-6, 0.4e-6, 0.0, 0.4e-6], CAPACITANCE, SPAN)


# COMPARATOR
def test_comparator_white_threshold_noise():
    # dM = M(1 - M)(e4 - e0)/(2 span); white e over a band B is uncorrelated a pair apart
    density = 1e-6
    frequency = np.geomspace(noise.LOWEST, 1e7, 141)
    duty = 0.25
    variance = noise.comparator_term(frequency, np.full(len(frequency), density), duty, SPAN, 66.7e-6)
    expected = (duty * (1 - duty) / (2 * SPAN)) ** 2 * 2 * density ** 2 * (1e7 - noise.LOWEST)
    assert variance == pytest.approx(expected, rel=0.01)
    # the duty enters as M(1 - M), the same for M and 1 - M
    assert noise.comparator_term(frequency, np.full(len(frequency), density), 1 - duty, SPAN, 66.7e-6) == pytest.approx(variance, rel=1e-9)


def test_comparator_slow_noise_cancels_in_the_pair():
    frequency = np.geomspace(noise.LOWEST, 1e7, 141)
    slow = np.where(frequency < 100, 1e-4, 0.0)
    variance = noise.comparator_term(frequency, slow, 0.5, SPAN, 66.7e-6)
    unweighted = (0.25 / (2 * SPAN)) ** 2 * 2 * np.trapezoid(slow ** 2, frequency)
    assert variance < 0.01 * unweighted


# READING THE RUNS
RAW = """Title: * converter noise of state a_high
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 5
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tinoise_spectrum\tvoltage-density
\t2\tonoise_n.xconv.xr1.nr1\tvoltage-density
\t3\tonoise_n.xconv.xr1.nr1_body thermal noise\tvoltage-density
\t4\tonoise_spectrum\tvoltage-density
Values:
 0\t1.0e+00
\t2.0e-06
\t3.0e-09
\t3.0e-09
\t3.0e-09
 1\t1.0e+01
\t2.0e-06
\t4.0e-09
\t4.0e-09
\t4.0e-09
"""


def test_spectra_and_devices_of_a_raw_file(tmp_path):
    path = tmp_path / "a_high.raw"
    path.write_text(RAW)
    found = noise.spectra(path)
    assert list(found["frequency"]) == [1.0, 10.0]
    devices = noise.devices(found)
    assert list(devices) == ["n.xconv.xr1.nr1"]
    assert list(devices["n.xconv.xr1.nr1"]) == [3e-9, 4e-9]


def test_terms_of_extracted_and_schematic_names():
    assert noise.term_of("q.xconv.xfront.x56.qnpn13g2") == "front_end"
    assert noise.term_of("n.xconv.xfront.x1.nsg13_hv_pmos") == "front_end"
    assert noise.term_of("n.xconv.xptat.xm1.nsg13_hv_pmos") == "ptat_amplifier"
    assert noise.term_of("n.xcomparator.nsg13_hv_pmos") == "rest"


def test_missing_or_garbled_spectra_fail(tmp_path):
    path = tmp_path / "a_high.raw"
    with pytest.raises(noise.Failed):
        noise.spectra(path)
    path.write_text(RAW.replace("\t4.0e-09\n\t4.0e-09\n", "\tnan\n\t4.0e-09\n"))
    with pytest.raises(noise.Failed):
        noise.spectra(path)
    path.write_text(RAW.replace("\t3.0e-09\n\t3.0e-09\n\t3.0e-09\n", "\t3.0e-09\n\tgarbled\n\t3.0e-09\n"))
    with pytest.raises(noise.Failed):
        noise.spectra(path)
    path.write_text(RAW.split("Values:")[0])
    with pytest.raises(noise.Failed):
        noise.spectra(path)
    path.write_text(RAW.replace("Noise Spectral Density Curves", "AC Analysis"))
    with pytest.raises(noise.Failed):
        noise.spectra(path)


def test_printed_values_must_be_there():
    assert noise.printed("comparator_bias = -1.6e-06\n", "comparator_bias") == pytest.approx(-1.6e-6)
    with pytest.raises(noise.Failed):
        noise.printed("doAnalyses: iteration limit reached\n", "comparator_bias")
    with pytest.raises(noise.Failed):
        noise.printed("balance = nan\n", "balance")


def test_held_comparator_pins_its_reference_to_the_low_tap():
    cells = """.subckt comparator VDD VSS IN OUT IBIAS
XM4 D1 IN TAIL TAIL sg13_hv_pmos w=5u l=1u ng=1 m=1
XMP4 REF Y HIGH VDD sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XMN4 REF YB HIGH VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMP5 REF YB LOW VDD sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XMN5 REF Y LOW VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMP1 Y X VDD VDD sg13_hv_pmos w=1u l=1u ng=1 m=1
.ends
"""
    held = noise.held_comparator(cells)
    assert held.startswith(".subckt comparator_low ")
    assert "XMP4 REF VDD HIGH VDD" in held and "XMN4 REF VSS HIGH VSS" in held
    assert "XMP5 REF VSS LOW VDD" in held and "XMN5 REF VDD LOW VSS" in held
    assert "XMP1 Y X VDD VDD" in held
    with pytest.raises(noise.Failed):
        noise.held_comparator(cells.replace("XMN5 REF Y", "XMN5 REF Z"))
    with pytest.raises(noise.Failed):
        noise.held_comparator(".subckt other A B\n.ends\n")


def test_temperature_replaces_the_one_temp_line():
    assert ".temp 125\n" in noise.at_temperature("* tt\n.temp 27\n.param vdd=3.3\n", 125)
    with pytest.raises(noise.Failed):
        noise.at_temperature("* tt\n.param vdd=3.3\n", 125)
