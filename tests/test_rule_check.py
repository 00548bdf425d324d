import importlib.util
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rule_check.py"

spec = importlib.util.spec_from_file_location("rule_check", SCRIPT)
rule_check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rule_check)

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
TOPMETAL2 = (134, 0)
IND = (27, 0)


def draw(path, shapes, name="TOP"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run_cli(*arguments):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                            capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout, result.stderr


def values(results, rule):
    return sorted(finding.value for finding in results[rule])


def hit(results):
    return [rule for rule, findings in results.items() if findings]


# latch-up

def nplus(x, y):
    return [(ACTIV, (x, y, x + 2, y + 2))]


def tie(x_right, y, contact=True):
    shapes = [(ACTIV, (x_right - 1, y - 1, x_right, y + 3)),
              (PSD, (x_right - 1.2, y - 1.2, x_right + 0.2, y + 3.2))]
    if contact:
        shapes.append((CONT, (x_right - 0.58, y + 0.92, x_right - 0.42, y + 1.08)))
    return shapes


def nplus_with_tie(distance, y=0.0, contact=True):
    # the tie faces the area across its full height, so its far edge is exactly distance away
    return nplus(0, y) + tie(2 - distance, y, contact)


def test_tie_within_reach_passes(tmp_path):
    results = rule_check.check(draw(tmp_path / "a.gds", nplus_with_tie(19)))
    assert hit(results) == []


def test_tie_out_of_reach_fails_with_its_distance(tmp_path):
    results = rule_check.check(draw(tmp_path / "a.gds", nplus_with_tie(21)))
    assert values(results, "LU.b") == [pytest.approx(21.0, abs=0.01)]
    assert hit(results) == ["LU.b"]


def test_tie_without_contact_is_no_tie(tmp_path):
    results = rule_check.check(draw(tmp_path / "a.gds", nplus_with_tie(5, contact=False)))
    assert values(results, "LU.b") == [float("inf")]


def test_nplus_inside_nwell_needs_no_tie(tmp_path):
    shapes = nplus(0, 0) + [(NWELL, (-1, -1, 3, 3))]
    results = rule_check.check(draw(tmp_path / "a.gds", shapes))
    assert not results["LU.b"]


def test_far_middle_of_a_long_area_is_measured(tmp_path):
    # ties at both ends leave the middle 27 um from either, while every corner is in reach
    shapes = [(ACTIV, (0, 0, 50, 2))] + tie(-2, 0) + tie(53, 0)
    results = rule_check.check(draw(tmp_path / "a.gds", shapes))
    assert values(results, "LU.b") == [pytest.approx(27.0, abs=0.01)]


@pytest.mark.parametrize("first, second", [(22, 25), (25, 22)])
def test_latchup_worst_is_the_farthest(tmp_path, first, second):
    shapes = nplus_with_tie(first, 0) + nplus_with_tie(second, 200)
    results = rule_check.check(draw(tmp_path / "a.gds", shapes))
    assert values(results, "LU.b") == [pytest.approx(22, abs=0.01), pytest.approx(25, abs=0.01)]
    assert rule_check.worst(results["LU.b"]).value == pytest.approx(25, abs=0.01)


# wide-line spacing

def pair(layer, width, length, space, other_width=None, other_length=None, y=0.0):
    other_width = width if other_width is None else other_width
    other_length = length if other_length is None else other_length
    return [(layer, (0, y, width, y + length)),
            (layer, (width + space, y, width + space + other_width, y + other_length))]


@pytest.mark.parametrize("metal, width, space, passes, rule", [
    (1, 0.5, 0.23, True, "M1.e"),
    (1, 0.5, 0.21, False, "M1.e"),
    (2, 0.5, 0.25, True, "M2.e"),
    (2, 0.5, 0.23, False, "M2.e"),
    (5, 0.5, 0.23, False, "M5.e"),
    (1, 12.0, 0.61, True, "M1.f"),
    (1, 12.0, 0.59, False, "M1.f"),
    (2, 12.0, 0.61, True, "M2.f"),
    (2, 12.0, 0.59, False, "M2.f"),
    (4, 12.0, 0.59, False, "M4.f"),
])
def test_wide_line_space(tmp_path, metal, width, space, passes, rule):
    length = 1.5 if width < 1 else 12.0
    results = rule_check.check(draw(tmp_path / "a.gds", pair(METAL[metal], width, length, space)))
    if passes:
        assert hit(results) == []
    else:
        assert values(results, rule) == [pytest.approx(space, abs=1e-4)]
        assert hit(results) == [rule]


@pytest.mark.parametrize("metal, width, space", [(1, 0.25, 0.21), (1, 0.3, 0.21), (2, 0.39, 0.23)])
def test_narrow_lines_are_no_wide_line_finding(tmp_path, metal, width, space):
    results = rule_check.check(draw(tmp_path / "a.gds", pair(METAL[metal], width, 1.5, space)))
    assert hit(results) == []


@pytest.mark.parametrize("left, right", [(0.5, 0.2), (0.2, 0.5)])
def test_one_wide_line_is_enough(tmp_path, left, right):
    shapes = pair(METAL[1], left, 1.5, 0.21, other_width=right)
    results = rule_check.check(draw(tmp_path / "a.gds", shapes))
    assert values(results, "M1.e") == [pytest.approx(0.21, abs=1e-4)]


def test_short_run_is_no_finding(tmp_path):
    shapes = pair(METAL[1], 0.5, 1.5, 0.21, other_width=0.5, other_length=0.9)
    results = rule_check.check(draw(tmp_path / "a.gds", shapes))
    assert not results["M1.e"]


@pytest.mark.parametrize("stretch, count", [(0.5, 0), (1.2, 1)])
def test_only_the_wide_stretch_counts_as_run(tmp_path, stretch, count):
    # a 0.25 um line widened to 0.5 um on its far side along part of a 1.5 um run
    shapes = [(METAL[1], (-0.25, 0, 0, 1.5)), (METAL[1], (-0.5, 0, -0.25, stretch)),
              (METAL[1], (0.21, 0, 0.46, 1.5))]
    results = rule_check.check(draw(tmp_path / "a.gds", shapes))
    assert len(results["M1.e"]) == count


@pytest.mark.parametrize("space, passes", [(5.1, True), (4.9, False)])
def test_topmetal2_space(tmp_path, space, passes):
    results = rule_check.check(draw(tmp_path / "a.gds", pair(TOPMETAL2, 6.0, 60.0, space)))
    if passes:
        assert hit(results) == []
    else:
        assert values(results, "TM2.bR") == [pytest.approx(space, abs=1e-4)]
        assert hit(results) == ["TM2.bR"]


def test_topmetal2_under_inductor_is_no_wide_line(tmp_path):
    shapes = pair(TOPMETAL2, 6.0, 60.0, 4.9) + [(IND, (-1, -1, 18, 61))]
    results = rule_check.check(draw(tmp_path / "a.gds", shapes))
    assert not results["TM2.bR"]


@pytest.mark.parametrize("first, second", [(0.19, 0.21), (0.21, 0.19)])
def test_space_worst_is_the_narrowest(tmp_path, first, second):
    shapes = pair(METAL[1], 0.5, 1.5, first) + pair(METAL[1], 0.5, 1.5, second, y=10)
    results = rule_check.check(draw(tmp_path / "a.gds", shapes))
    assert values(results, "M1.e") == [pytest.approx(0.19, abs=1e-4), pytest.approx(0.21, abs=1e-4)]
    assert rule_check.worst(results["M1.e"]).value == pytest.approx(0.19, abs=1e-4)


# inputs and command line

def test_cli_clean_layout_exits_zero(tmp_path):
    code, out, _ = run_cli(draw(tmp_path / "a.gds", nplus_with_tie(19)), "TOP")
    assert code == 0
    lines = out.splitlines()
    assert [line.split()[0] for line in lines] == rule_check.RULES
    assert all(line.split()[1] == "0" for line in lines)


def test_cli_violation_exits_nonzero(tmp_path):
    code, out, _ = run_cli(draw(tmp_path / "a.gds", pair(METAL[2], 0.5, 1.5, 0.23)))
    assert code == 1
    assert "M2.e 1 worst 0.230 um at (0.5,0;0.73,1.5)" in out.splitlines()


def test_missing_gds_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        rule_check.check(tmp_path / "none.gds")
    assert run_cli(tmp_path / "none.gds")[0] != 0


@pytest.mark.parametrize("garble", ["bytes", "truncated"])
def test_garbled_gds_fails(tmp_path, garble):
    path = tmp_path / "bad.gds"
    if garble == "bytes":
        path.write_bytes(bytes(range(256)) * 4)
    else:
        data = draw(tmp_path / "a.gds", nplus_with_tie(19)).read_bytes()
        path.write_bytes(data[: len(data) // 2])
    with pytest.raises(RuntimeError):
        rule_check.check(path)
    assert run_cli(path)[0] != 0


def test_missing_top_cell_fails(tmp_path):
    path = draw(tmp_path / "a.gds", nplus_with_tie(19))
    with pytest.raises(ValueError):
        rule_check.check(path, "ota")
    assert run_cli(path, "ota")[0] != 0


def test_empty_cell_fails(tmp_path):
    path = draw(tmp_path / "a.gds", [])
    with pytest.raises(ValueError):
        rule_check.check(path)
    assert run_cli(path)[0] != 0
