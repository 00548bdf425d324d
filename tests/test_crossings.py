import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import crossings  # noqa: E402

OUTPUT = """bias_start ss_bcs: vbn_peak_v=1.1976, start_a_us=46.867, start_b_us=158.45, final_na=102.02, start_us=158.45
row bias_startup, met on the schematic: 158.448 us (at most 1000) at ss_bcs
row bias_final_current, not measured: 1 of 1 runs gave no value: at ss_bcs
Not a sign-off. Schematic of enable, bias, ota_in, ota, cmfb and 1 more
"""


def test_parse_figures_and_rows():
    figures, rows = crossings.parse("bias_start", "ss_bcs", OUTPUT)
    assert figures["start_us"] == pytest.approx(158.45)
    assert figures["final_na"] == pytest.approx(102.02)
    assert rows == {"bias_startup": "met", "bias_final_current": "not measured"}


def test_cell_shows_figures_and_misses():
    figures, rows = crossings.parse("bias_start", "ss_bcs", OUTPUT)
    text = crossings.cell(crossings.SHOWN["bias_start"], figures, rows, "")
    assert text == "start_us 158.4, final_na 102, bias_final_current not measured"


def test_other_corner_is_no_answer():
    with pytest.raises(crossings.RunError):
        crossings.parse("bias_start", "ff_wcs", OUTPUT)


def test_garbled_figure_fails():
    garbled = "channel_ac slow: cutoff_hz=21O.5, peaking_db=0\n"
    with pytest.raises(crossings.RunError):
        crossings.parse("channel_ac", "slow", garbled)


def test_crash_is_written_as_such():
    error = "channel_ac at slow: no line of figures"
    assert crossings.cell(crossings.SHOWN["channel_ac"], None, {}, error) == "no figures: " + error


def test_table_between_markers(tmp_path):
    doc = tmp_path / "design.rst"
    doc.write_text(f"before\n\n{crossings.START}\nold\n{crossings.END}\n\nafter\n")
    crossings.write(doc, ["new"])
    assert doc.read_text() == f"before\n\n{crossings.START}\n\nnew\n\n{crossings.END}\n\nafter\n"


def test_missing_markers_fail(tmp_path):
    doc = tmp_path / "design.rst"
    doc.write_text("no markers\n")
    with pytest.raises(crossings.RunError):
        crossings.write(doc, ["new"])


def test_a_figure_printed_twice_alike_is_read():
    figures, _ = crossings.parse("cmfb_loop", "slow", "cmfb_loop slow: ugf1_hz=1526..1526, pm1_deg=70.8\n")
    assert figures == {"ugf1_hz": 1526.0, "pm1_deg": 70.8}


def test_a_figure_printed_twice_unlike_is_a_range():
    figures, _ = crossings.parse("bias_start", "slow", "bias_start slow: final_na=82.624..82.625, start_us=154.6\n")
    assert figures["final_na"] == (82.624, 82.625)
    assert crossings.cell(["final_na"], figures, {}, "") == "final_na 82.62 to 82.62"


def test_a_shortened_line_is_read():
    figures, _ = crossings.parse("cmfb_loop", "slow", "cmfb_loop slow: cm1_v=1.47, cm2_v=1.48 and 12 more\n")
    assert figures == {"cm1_v": 1.47, "cm2_v": 1.48}


def test_figures_left_out_come_from_the_logs(tmp_path):
    runs = tmp_path / "spec" / "cmfb_loop" / "slow"
    runs.mkdir(parents=True)
    (runs / "run.log").write_text("pm1_deg = 70.8\npm2_deg = 81.6\npm1_deg = 70.9\nugf1_hz             =  2.0e+03\n")
    assert crossings.logged(tmp_path, "cmfb_loop", "slow", {"pm1_deg", "pm2_deg"}) == {"pm1_deg": 70.8, "pm2_deg": 81.6}


def test_garbled_range_fails():
    with pytest.raises(crossings.RunError):
        crossings.parse("cmfb_loop", "slow", "cmfb_loop slow: ugf1_hz=1526..15x0\n")
