import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import common_mode  # noqa: E402
import crossings  # noqa: E402

OUTPUT = """channel_ac slow vicm=1.3: cutoff_hz=210.12, peaking_db=0.0004, dc_gain_db=0.12
row cutoff, met on the schematic: 210.12 Hz (at least 200, at most 450) at slow vicm=1.3
Not a sign-off. Schematic of enable, bias, cmfb, clamp; runs in build/common_mode/channel_ac_slow_1.3/spec
"""


def test_parse_a_run_at_a_shifted_common_mode():
    figures, rows = crossings.parse("channel_ac", "slow vicm=1.3", OUTPUT)
    assert figures["cutoff_hz"] == pytest.approx(210.12)
    assert rows == {"cutoff": "met"}


def test_other_level_is_no_answer():
    with pytest.raises(crossings.RunError):
        crossings.parse("channel_ac", "slow vicm=1.7", OUTPUT)


def test_table_has_a_column_for_each_corner_and_level():
    figures, rows = crossings.parse("channel_ac", "slow vicm=1.3", OUTPUT)
    results = {(bench, corner, level): (None, {}, "no line of figures")
               for bench in common_mode.SHOWN for corner in common_mode.CORNERS for level in common_mode.LEVELS}
    results["channel_ac", "slow", 1.3] = (figures, rows, "")
    lines = common_mode.table(results)
    assert lines[4:8] == ["     - slow, 1.3 V", "     - slow, 1.7 V", "     - fast, 1.3 V", "     - fast, 1.7 V"]
    assert lines[8:10] == ["   * - channel_ac", "     - cutoff_hz 210.1, peaking_db 0.0004"]
    assert lines[10] == "     - no figures: no line of figures"
