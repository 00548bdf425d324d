import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import linearity  # noqa: E402

COLUMNS = linearity.RECORDS["linearity.csv"]


def write(path, text):
    path.write_text(text)
    return path


def test_record_read_back(tmp_path):
    path = write(tmp_path / "a.csv", "amplitude_vpp,thd_dbc,gain_db,gm_ratio\n0.1,-90.5,0.04,1\n1,-55.8,0.03,0.998\n")
    rows = linearity.read_record(path, COLUMNS)
    assert rows[1] == {"amplitude_vpp": 1.0, "thd_dbc": -55.8, "gain_db": 0.03, "gm_ratio": 0.998}


@pytest.mark.parametrize("text, message", [
    ("thd_dbc,amplitude_vpp,gain_db,gm_ratio\n-55.8,1,0.03,0.998\n", "header"),
    ("amplitude_vpp,thd_dbc,gain_db,gm_ratio\n", "no rows"),
    ("amplitude_vpp,thd_dbc,gain_db,gm_ratio\n1,-55.8,0.03\n", "fields"),
    ("amplitude_vpp,thd_dbc,gain_db,gm_ratio\n1,x,0.03,0.998\n", "not a number"),
    ("amplitude_vpp,thd_dbc,gain_db,gm_ratio\n1,nan,0.03,0.998\n", "not finite"),
])
def test_bad_record_fails(tmp_path, text, message):
    with pytest.raises(linearity.RecordError, match=message):
        linearity.read_record(write(tmp_path / "a.csv", text), COLUMNS)


def test_missing_record_fails(tmp_path):
    with pytest.raises(linearity.RecordError, match="missing"):
        linearity.read_record(tmp_path / "none.csv", COLUMNS)


def corner(thd):
    return {
        "linearity.csv": [{"amplitude_vpp": 1.0, "thd_dbc": thd, "gain_db": 0.0, "gm_ratio": 0.99}],
        "linearity_cm.csv": [{"input_cm_v": 1.5, "thd_dbc": thd, "gain_db": 0.0}],
        "spectrum.csv": [{"order": 3.0, "frequency_hz": 150.0, "level_dbc": thd}],
    }


def test_tables_keep_the_corners_apart_and_name_a_failure():
    lines = linearity.tables({"tt": corner(-55.8), "slow": "failed to run", "fast": corner(-40.1)})
    text = "\n".join(lines)
    assert "THD (dBc) tt" in text and "THD (dBc) fast" in text and "THD (dBc) slow" not in text
    assert text.index("-55.8") < text.index("-40.1")
    assert "slow: failed, failed to run" in text
    swapped = "\n".join(linearity.tables({"tt": corner(-40.1), "fast": corner(-55.8)}))
    assert swapped.index("-40.1") < swapped.index("-55.8")


def test_tables_with_every_corner_failed():
    lines = linearity.tables({"tt": "a", "slow": "b", "fast": "c"})
    assert lines[:3] == ["tt: failed, a", "slow: failed, b", "fast: failed, c"]
