import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import datasheet  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
FIGURES = CASES / "figures.csv"
MODEL = CASES / "model_linearity.csv"


def write(path, text):
    path.write_text(text)
    return path


# KNOWN ANSWERS
def test_linearity_points_in_temperature_order():
    temperatures, duties, commits = datasheet.linearity_points(datasheet.read_figures(FIGURES), FIGURES, "ss_cold")
    assert list(temperatures) == [-40, -12.5, 15, 42.5, 70, 97.5, 125]
    assert duties[0] == pytest.approx(0.26580)
    assert duties[-1] == pytest.approx(0.679125)
    assert commits == {"testcase"}


def test_linearity_frequencies_in_temperature_order():
    temperatures, frequencies, _ = datasheet.linearity_frequencies(datasheet.read_figures(FIGURES), FIGURES, "ff_hot")
    assert temperatures == [-40, -12.5, 15, 42.5, 70, 97.5, 125]
    assert frequencies[0] == pytest.approx(24.99) and frequencies[-1] == pytest.approx(27.93)


def test_speed_frequencies_sorted_by_temperature():
    speeds, _ = datasheet.speed_frequencies(datasheet.read_figures(FIGURES), FIGURES)
    assert speeds[("tt", "fast")] == [(-40, 23.8), (27, 30.2), (125, 26.6)]
    assert speeds[("ss_cold", "slow")] == [(-40, 2.905), (27, 3.687), (125, 3.247)]
    assert set(speeds) == {(corner, speed) for corner in ("tt", "ss_cold", "ff_hot") for speed in ("fast", "slow")}


def test_where_temperature():
    assert datasheet.where_temperature("ss_cold_temp_-40") == ("ss_cold", -40.0)
    assert datasheet.where_temperature("tt_temp_27.0") == ("tt", 27.0)
    assert datasheet.where_temperature("ff_hot") is None


def test_supply_curve_of_the_model_bench():
    temperatures, currents, _ = datasheet.supply_curve(datasheet.read_figures(FIGURES), FIGURES, "ss_cold")
    assert list(temperatures) == [-40, 0, 40, 85, 125]
    assert currents == pytest.approx([40.32, 41.92, 43.52, 45.32, 46.92])


def test_model_curves_sorted_by_temperature(tmp_path):
    path = write(tmp_path / "model.csv", "corner,speed,temp_c,duty,reading_c,deviation_c,frequency_khz,commit\n"
                                         "tt,fast,125,0.68,125,0,26.6,abc\n"
                                         "tt,fast,-40,0.27,-40,0,23.8,abc\n"
                                         "tt,slow,-40,0.27,-40,0,3.1,abc\n")
    curves, commits = datasheet.read_model(path)
    assert list(curves[("tt", "fast")]["temp_c"]) == [-40, 125]
    assert list(curves[("tt", "fast")]["frequency_khz"]) == [23.8, 26.6]
    assert list(curves[("tt", "slow")]["frequency_khz"]) == [3.1]
    assert commits == {"abc"}


def test_model_test_input_has_every_corner_and_speed():
    curves, _ = datasheet.read_model(MODEL)
    for corner in datasheet.CORNERS:
        for speed in ("fast", "slow"):
            assert len(datasheet.model_curve(curves, MODEL, corner, speed)["temp_c"]) == 34


def test_deviation_from_own_line():
    # y = 2x + x^2 at -1, 0, 1: line y = 2x + 2/3, residuals 1/3, -2/3, 1/3
    assert datasheet.deviation([-1, 0, 1], [-1, 0, 3]) == pytest.approx([1 / 6, -1 / 3, 1 / 6])
    assert datasheet.deviation([1, 0, -1], [-1, 0, 3]) == pytest.approx([-1 / 6, 1 / 3, -1 / 6])
    assert datasheet.deviation([-40, 42.5, 125], [0.26, 0.47, 0.68]) == pytest.approx([0, 0, 0], abs=1e-9)


def test_mismatch_statistics_use_the_sample_sigma():
    mean, sigma = datasheet.mismatch_statistics([4.0, 1.0, 3.0, 2.0])
    assert mean == pytest.approx(2.5)
    assert sigma == pytest.approx(np.sqrt(5 / 3))


def test_samples_and_comment_lines(tmp_path):
    path = write(tmp_path / "samples.csv", "# made-up\nsample,duty,error_c,commit\n1,0.43,-0.35,abc\n2,0.44,0.5,abc\n")
    errors, commits = datasheet.read_samples(path)
    assert list(errors) == [-0.35, 0.5]
    assert commits == {"abc"}


# MISSING AND GARBLED INPUT
def test_a_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="was not written"):
        datasheet.read_model(tmp_path / "model_linearity.csv")


def test_a_missing_column_fails(tmp_path):
    path = write(tmp_path / "model.csv", "corner,speed,temp_c,duty,reading_c,deviation_c,commit\n"
                                         "tt,fast,27,0.43,27,0,abc\n")
    with pytest.raises(ValueError, match="no column frequency_khz"):
        datasheet.read_model(path)


def test_an_empty_cell_fails(tmp_path):
    path = write(tmp_path / "figures.csv", "bench,where,name,value,commit\ntransfer,tt,supply_ua,,abc\n")
    with pytest.raises(ValueError, match="value left empty"):
        datasheet.read_figures(path)


def test_a_garbled_number_fails(tmp_path):
    path = write(tmp_path / "samples.csv", "sample,duty,error_c,commit\n1,0.43,-0.3.5,abc\n")
    with pytest.raises(ValueError, match="not a number"):
        datasheet.read_samples(path)


def test_a_nan_fails(tmp_path):
    path = write(tmp_path / "figures.csv", "bench,where,name,value,commit\ntransfer,tt,supply_ua,nan,abc\n")
    with pytest.raises(ValueError, match="supply_ua|value"):
        datasheet.read_figures(path)


def test_a_header_without_rows_fails(tmp_path):
    path = write(tmp_path / "samples.csv", "# made-up\nsample,duty,error_c,commit\n")
    with pytest.raises(ValueError, match="no rows"):
        datasheet.read_samples(path)


def test_a_figure_recorded_twice_fails(tmp_path):
    path = write(tmp_path / "figures.csv", "bench,where,name,value,commit\n"
                                           "transfer,tt,supply_ua,46,abc\ntransfer,tt,supply_ua,47,abc\n")
    with pytest.raises(ValueError, match="recorded twice"):
        datasheet.read_figures(path)


def test_a_missing_linearity_point_fails(tmp_path):
    lines = [line for line in FIGURES.read_text().splitlines() if not line.startswith("linearity,ss_cold,duty_70,")]
    path = write(tmp_path / "figures.csv", "\n".join(lines) + "\n")
    figures = datasheet.read_figures(path)
    datasheet.linearity_points(figures, path, "tt")
    with pytest.raises(ValueError, match="no linearity.duty_70 at ss_cold"):
        datasheet.linearity_points(figures, path, "ss_cold")


def test_a_missing_model_corner_fails(tmp_path):
    lines = [line for line in MODEL.read_text().splitlines() if not line.startswith("ff_hot,fast,")]
    path = write(tmp_path / "model.csv", "\n".join(lines) + "\n")
    curves, _ = datasheet.read_model(path)
    with pytest.raises(ValueError, match="no fast-mode rows at ff_hot"):
        datasheet.model_curve(curves, path, "ff_hot", "fast")


def test_an_unknown_speed_fails(tmp_path):
    path = write(tmp_path / "model.csv", "corner,speed,temp_c,duty,reading_c,deviation_c,frequency_khz,commit\n"
                                         "tt,medium,27,0.43,27,0,30,abc\n")
    with pytest.raises(ValueError, match="neither fast nor slow"):
        datasheet.read_model(path)


def test_a_repeated_model_temperature_fails(tmp_path):
    path = write(tmp_path / "model.csv", "corner,speed,temp_c,duty,reading_c,deviation_c,frequency_khz,commit\n"
                                         "tt,fast,27,0.43,27,0,30,abc\ntt,fast,27,0.44,27,0,30,abc\n")
    with pytest.raises(ValueError, match="repeated"):
        datasheet.read_model(path)


def test_a_speed_run_without_temperature_fails(tmp_path):
    path = write(tmp_path / "figures.csv", "bench,where,name,value,commit\nspeed,tt,fast_khz,30.2,abc\n")
    with pytest.raises(ValueError, match="names no temperature"):
        datasheet.speed_frequencies(datasheet.read_figures(path), path)
