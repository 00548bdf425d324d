import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import drift  # noqa: E402

TRIM = """\
trim ss_wcs: code=41, trimmed_cutoff_hz=301.2, trimmed_error_pct=0.4, max_step_pct=2.8, default_code=32
row trimmed_error, met on the schematic: 0.4 % (at least -2, at most 2) at ss_wcs
"""


def sweep_text(corner="ss_wcs", code="41.0", skip=None, cutoff=lambda t, v: 280.0 + 0.5 * t + 10 * (v - 3.3)):
    lines = []
    for temperature in drift.TEMPERATURES:
        for supply in drift.SUPPLIES:
            if (temperature, supply) == skip:
                continue
            lines.append(f"channel_ac {corner} code={code} temp={temperature:.1f} vdd={supply:.1f}: "
                         f"cutoff_hz={cutoff(temperature, supply):.5g}, peaking_db=0, dc_gain_db=-0.36")
    lines.append(f"row cutoff, met on the schematic: 280 Hz (at least 200, at most 450) at {corner}")
    return "\n".join(lines) + "\n"


def test_trim_result_known_answer():
    assert drift.trim_result("ss_wcs", TRIM) == (41, pytest.approx(301.2))


@pytest.mark.parametrize("text, reason", [
    ("", "no line"),
    (TRIM.replace("code=41", "code=41.5"), "not one of"),
    (TRIM.replace("code=41", "code=64"), "not one of"),
    (TRIM.replace("code=41, ", ""), "no code"),
    (TRIM.replace("=301.2", "=30x.2"), "trim at ss_wcs"),
    (TRIM.replace("trim ss_wcs", "trim tt"), "no line"),
])
def test_trim_result_of_a_bad_run_fails(text, reason):
    with pytest.raises(drift.RunError, match=reason):
        drift.trim_result("ss_wcs", text)


def test_sweep_result_known_answer():
    cutoffs = drift.sweep_result("ss_wcs", 41, sweep_text())
    assert len(cutoffs) == 9
    assert cutoffs[0.0, 3.0] == pytest.approx(277.0)
    assert cutoffs[70.0, 3.6] == pytest.approx(318.0)


@pytest.mark.parametrize("text, reason", [
    (sweep_text(skip=(70, 3.0)), "no cutoff at 70 C 3 V"),
    (sweep_text(code="40.0"), "ran code 40"),
    (sweep_text() + sweep_text().splitlines()[0] + "\n", "two lines"),
    (sweep_text().replace("cutoff_hz=277", "cutoff_hz=2x7"), "channel_ac at ss_wcs"),
    (sweep_text().replace("cutoff_hz", "corner_hz"), "no cutoff"),
    (sweep_text(corner="tt"), "no cutoff at"),
    ("", "no cutoff at"),
])
def test_sweep_result_of_a_bad_run_fails(text, reason):
    with pytest.raises(drift.RunError, match=reason):
        drift.sweep_result("ss_wcs", 41, text)


def test_table_gives_the_error_against_300_hz():
    cutoffs = drift.sweep_result("ss_wcs", 41, sweep_text())
    lines = drift.table([("ss_wcs", 41, 301.2, cutoffs, ""), ("ff_bcs", None, None, None, "trim at ff_bcs: no line")],
                        "schematic")
    assert lines[0].endswith("(schematic)")
    assert "     - 277.0 Hz (-7.7%)" in lines and "     - 318.0 Hz (+6.0%)" in lines
    assert lines.count("   * - ss_wcs, code 41") == 3
    assert lines.count("     - no figures: trim at ff_bcs: no line") == 9
