import csv
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import figures  # noqa: E402

RUN_LOG = """\
Circuit: * linearity
Nominal temperature = 27
Circuit Equations = 3411
Stack = 0 bytes.
te                  =  5.237515e-05
ptat_margin_deg = 72.3805
vbe_margin_deg = nan
Transient timepoints = 61442
ptat_cross_khz = 2.8e2
"""


def run_folder(spec, bench, where, post=None, run=None):
    folder = spec / bench / where
    folder.mkdir(parents=True)
    if post is not None:
        (folder / "post.log").write_text(post)
    if run is not None:
        (folder / "run.log").write_text(run)
    return folder


# KNOWN ANSWER
def test_rows_of_post_and_run_logs(tmp_path):
    run_folder(tmp_path, "transfer", "tt", post="duty_room = 0.435856\nkhz_room = 30.2411\n", run="Stack = 0 bytes.\n")
    run_folder(tmp_path, "stability", "tt_temp_-40", run=RUN_LOG)
    run_folder(tmp_path, "linearity", "ss_cold", post="duty_m40 = 0.264\n")
    (tmp_path / "values.csv").write_text("row,where,value\n")
    assert figures.collect(tmp_path) == [
        ("linearity", "ss_cold", "duty_m40", 0.264),
        ("stability", "tt_temp_-40", "ptat_margin_deg", 72.3805),
        ("stability", "tt_temp_-40", "ptat_cross_khz", 280.0),
        ("transfer", "tt", "duty_room", 0.435856),
        ("transfer", "tt", "khz_room", 30.2411),
    ]


def test_post_log_takes_precedence_over_run_log(tmp_path):
    folder = run_folder(tmp_path, "speed", "tt_temp_27", post="fast_khz = 30.2\n", run="fast_khz = 3.0\nslow_khz = 3.9\n")
    assert figures.read_folder(folder) == {"fast_khz": 30.2, "slow_khz": 3.9}


def test_a_later_run_log_line_replaces_an_earlier_one(tmp_path):
    folder = run_folder(tmp_path, "logic", "tt", run="errors = 4\nerrors = 0\n")
    assert figures.read_folder(folder) == {"errors": 0.0}


def test_csv_is_stamped(tmp_path, monkeypatch):
    run_folder(tmp_path / "spec", "transfer", "ff_hot", post="supply_ua = 47.5\nspan = -0.42\n")
    monkeypatch.setattr(figures, "commit", lambda: "0123456789ab")
    target = tmp_path / "figures.csv"
    assert figures.main(["figures.py", str(tmp_path / "spec"), str(target)]) == 0
    rows = list(csv.reader(target.open()))
    assert rows == [["bench", "where", "name", "value", "commit"],
                    ["transfer", "ff_hot", "supply_ua", "47.5", "0123456789ab"],
                    ["transfer", "ff_hot", "span", "-0.42", "0123456789ab"]]


# MISSING AND GARBLED INPUT
def test_a_missing_spec_folder_fails(tmp_path):
    with pytest.raises(ValueError, match="is not a folder"):
        figures.collect(tmp_path / "spec")
    assert figures.main(["figures.py", str(tmp_path / "spec"), str(tmp_path / "out.csv")]) == 1
    assert not (tmp_path / "out.csv").exists()


def test_a_folder_without_logs_fails(tmp_path):
    run_folder(tmp_path, "transfer", "tt", post="span = 0.4174\n")
    run_folder(tmp_path, "transfer", "ss_cold")
    with pytest.raises(ValueError, match="neither post.log, run.log nor command.log"):
        figures.collect(tmp_path)


def test_a_garbled_post_line_fails(tmp_path):
    run_folder(tmp_path, "transfer", "tt", post="span = 0.4174\nsupply_ua: 46\n")
    with pytest.raises(ValueError, match="unparsed line"):
        figures.collect(tmp_path)


def test_a_post_value_that_is_no_number_fails(tmp_path):
    run_folder(tmp_path, "transfer", "tt", post="span = 0.41.74\n")
    with pytest.raises(ValueError, match="not a number"):
        figures.collect(tmp_path)


def test_a_name_printed_twice_in_post_log_fails(tmp_path):
    run_folder(tmp_path, "transfer", "tt", post="span = 0.4174\nspan = 0.4133\n")
    with pytest.raises(ValueError, match="printed twice"):
        figures.collect(tmp_path)


def test_a_run_without_figures_fails(tmp_path):
    run_folder(tmp_path, "supply", "tt_temp_-40", run="Stack = 0 bytes.\n")
    with pytest.raises(ValueError, match="no figures"):
        figures.collect(tmp_path)


def test_a_command_bench_gives_its_log_and_a_garbled_one_fails(tmp_path):
    folder = run_folder(tmp_path, "model", "tt")
    (folder / "command.log").write_text("duty_m40 = 0.266194\nagreement_c = 0.0668\n")
    assert figures.read_folder(folder) == {"duty_m40": 0.266194, "agreement_c": 0.0668}
    (folder / "command.log").write_text("duty_m40 = 0.266194\nerror: ngspice stopped\n")
    with pytest.raises(ValueError, match="unparsed line"):
        figures.read_folder(folder)
