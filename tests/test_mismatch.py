import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import mismatch  # noqa: E402

LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
cm_out_v = 1.4846146475e+00
dc_gain = 1.0066358122e+00
offset_mv = -2.1418594832e+00
cutoff_hz           =  2.915149e+02
"""


def test_sample_figures(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(LOG)
    found = mismatch.read_sample(log)
    assert found == pytest.approx({"cm_out_v": 1.4846146475, "offset_mv": -2.1418594832, "cutoff_hz": 291.5149})


def test_missing_log_fails(tmp_path):
    with pytest.raises(mismatch.SampleError):
        mismatch.read_sample(tmp_path / "run.log")


def test_missing_figure_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(LOG.replace("cutoff_hz", "cutoff"))
    with pytest.raises(mismatch.SampleError):
        mismatch.read_sample(log)


def test_garbled_figure_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(LOG.replace("-2.1418594832e+00", "-2.14l8e+00"))
    with pytest.raises(mismatch.SampleError):
        mismatch.read_sample(log)


def test_chi2_against_tables():
    # 95% two-sided points of the chi-square tables
    assert mismatch.chi2_quantile(0.025, 29) == pytest.approx(16.047, rel=2e-3)
    assert mismatch.chi2_quantile(0.975, 29) == pytest.approx(45.722, rel=2e-3)
    assert mismatch.chi2_quantile(0.025, 199) == pytest.approx(161.826, rel=1e-3)
    assert mismatch.chi2_quantile(0.975, 199) == pytest.approx(239.960, rel=1e-3)


def test_statistics_known_answer():
    # +-3 alternating over 200 samples: mean 0, sigma 3 * sqrt(200 / 199)
    values = [3.0, -3.0] * 100
    stats = mismatch.statistics(values)
    assert stats["mean"] == pytest.approx(0.0, abs=1e-12)
    assert stats["sigma"] == pytest.approx(3.0 * (200 / 199) ** 0.5, rel=1e-9)
    assert stats["low"] == pytest.approx(stats["sigma"] * (199 / 239.960) ** 0.5, rel=1e-3)
    assert stats["high"] == pytest.approx(stats["sigma"] * (199 / 161.826) ** 0.5, rel=1e-3)
    assert stats["low"] < stats["sigma"] < stats["high"]


def test_extremes_either_order():
    rising = [float(value) for value in range(-10, 20)]
    falling = list(reversed(rising))
    for values in (rising, falling):
        stats = mismatch.statistics(values)
        assert (stats["min"], stats["max"]) == (-10.0, 19.0)


def test_too_few_samples_fail():
    with pytest.raises(mismatch.SampleError):
        mismatch.statistics([1.0, 2.0, 3.0])


def test_table_has_both_ends_of_the_code():
    samples = [{"offset_mv": 3.0 * sign, "cutoff_hz": 290.0 + sign, "cm_out_v": 1.48} for sign in (1, -1)] * 15
    ends = {0: [{"offset_mv": 6.0 * sign} for sign in (1, -1)] * 15,
            63: [{"offset_mv": 1.0 * sign} for sign in (1, -1)] * 15}
    lines = mismatch.table(samples, ends)
    rows = {lines[index].split("- ", 1)[1]: lines[index + 3].split("- ", 1)[1]
            for index, line in enumerate(lines) if line.startswith("   * - ") and "figure" not in line}
    assert float(rows["offset (mV)"]) == pytest.approx(3.0 * (30 / 29) ** 0.5, rel=1e-3)
    assert float(rows["offset at code 0 (mV)"]) == pytest.approx(6.0 * (30 / 29) ** 0.5, rel=1e-3)
    assert float(rows["offset at code 63 (mV)"]) == pytest.approx(1.0 * (30 / 29) ** 0.5, rel=1e-3)


def test_table_with_too_few_end_samples_fails():
    samples = [{"offset_mv": 1.0, "cutoff_hz": 290.0, "cm_out_v": 1.48}] * 30
    with pytest.raises(mismatch.SampleError):
        mismatch.table(samples, {0: [{"offset_mv": 1.0}] * 5})
