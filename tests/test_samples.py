import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import samples  # noqa: E402


def sample(root, number, text):
    folder = root / f"tt_sample_{number}"
    folder.mkdir()
    if text is not None:
        (folder / "post.log").write_text(text)


def test_samples_in_number_order(tmp_path):
    for number in (10, 2, 1):
        sample(tmp_path, number, f"duty = 0.43\nerror_c = {number / 10}\n")
    rows = samples.collect(tmp_path)
    assert [number for number, _ in rows] == [1, 2, 10]
    assert rows[2][1]["error_c"] == pytest.approx(1.0)


def test_a_sample_without_log_fails(tmp_path):
    sample(tmp_path, 1, "duty = 0.43\nerror_c = 0.1\n")
    sample(tmp_path, 2, None)
    with pytest.raises(ValueError, match="was not written"):
        samples.collect(tmp_path)


def test_a_garbled_log_fails(tmp_path):
    sample(tmp_path, 1, "duty = 0.43\nerror_c: nan?\n")
    with pytest.raises(ValueError, match="unparsed line"):
        samples.collect(tmp_path)


def test_a_log_without_the_error_fails(tmp_path):
    sample(tmp_path, 1, "duty = 0.43\n")
    with pytest.raises(ValueError, match="not duty and error_c"):
        samples.collect(tmp_path)


def test_a_folder_without_samples_fails(tmp_path):
    with pytest.raises(ValueError, match="no sample folders"):
        samples.collect(tmp_path)
