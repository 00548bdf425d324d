import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import trim  # noqa: E402


def falling(code):
    return 560.0 - 5.0 * code


class Counted:
    def __init__(self, function):
        self.function = function
        self.codes = []

    def __call__(self, code):
        self.codes.append(code)
        return self.function(code)


# bisection

@pytest.mark.parametrize("target, nearer", [(301.5, 52), (303.5, 51)])
def test_bisection_keeps_the_nearer_code(target, nearer):
    # 305 Hz at code 51 and 300 Hz at code 52
    cutoff = Counted(falling)
    code, tried = trim.bisect_code(cutoff, target)
    assert code == nearer
    assert tried[code] == falling(nearer)
    assert {51, 52} <= set(tried)
    assert len(cutoff.codes) == len(set(cutoff.codes)) <= 8


def test_bisection_known_answer_on_a_geometric_code():
    # 2% a code from 560 Hz: 305.5 Hz at code 30, 299.4 Hz at code 31
    code, tried = trim.bisect_code(lambda k: 560.0 * 0.98**k, 300.0)
    assert code == 31
    assert tried[31] == pytest.approx(299.36, abs=0.01)


@pytest.mark.parametrize("target, end", [(600.0, 0), (200.0, 63)])
def test_bisection_beyond_an_end_gives_that_end(target, end):
    code, _ = trim.bisect_code(falling, target)
    assert code == end


def test_bisection_of_a_rising_cutoff_fails():
    with pytest.raises(ValueError, match="does not fall"):
        trim.bisect_code(lambda k: 200.0 + 5.0 * k, 300.0)


def test_bisection_of_a_cutoff_that_turns_fails():
    with pytest.raises(ValueError, match="lies outside"):
        trim.bisect_code(lambda k: 900.0 if k == 31 else falling(k), 300.0)


@pytest.mark.parametrize("value", [None, "x", math.nan, -300.0])
def test_bisection_without_a_cutoff_fails(value):
    with pytest.raises(ValueError, match="code 31"):
        trim.bisect_code(lambda k: value if k == 31 else falling(k), 300.0)


# step size

@pytest.mark.parametrize("worst", [0, 62])
def test_largest_step_known_answer(worst):
    codes = np.arange(64)
    ratios = np.full(63, 0.98)
    ratios[worst] = 0.96
    cutoffs = 560.0 * np.concatenate([[1.0], np.cumprod(ratios)])
    step, code = trim.largest_step(codes, cutoffs)
    assert step == pytest.approx(4.0, abs=1e-9)
    assert code == worst


def test_largest_step_counts_a_rise():
    step, code = trim.largest_step([0, 1, 2], [500.0, 490.0, 514.5])
    assert step == pytest.approx(5.0)
    assert code == 1


@pytest.mark.parametrize("codes, cutoffs", [
    ([0, 1, 3], [500.0, 490.0, 480.0]),
    ([0, 1, 2], [500.0, math.nan, 480.0]),
    ([0, 1, 2], [500.0, 0.0, 480.0]),
    ([0, 1, 2], [500.0, 490.0]),
    ([0], [500.0]),
])
def test_largest_step_of_a_bad_sweep_fails(codes, cutoffs):
    with pytest.raises(ValueError):
        trim.largest_step(codes, cutoffs)


# decoding

def levels(code, vdd=3.3, low=0.02):
    found = {}
    for bit in range(6):
        high = code >> bit & 1
        found[f"s{bit}"] = vdd if high else low
        found[f"sb{bit}"] = low if high else vdd
    return found


@pytest.mark.parametrize("code", [32, 37, 26, 0, 63])
def test_decode_known_answer(code):
    assert trim.decode(levels(code), 3.3) == code


def test_decode_of_a_line_missing_fails():
    found = levels(32)
    del found["sb3"]
    with pytest.raises(ValueError, match="sb3"):
        trim.decode(found, 3.3)


@pytest.mark.parametrize("value", ["x", None, math.nan])
def test_decode_of_a_garbled_level_fails(value):
    found = levels(32)
    found["s4"] = value
    with pytest.raises(ValueError, match="bit 4"):
        trim.decode(found, 3.3)


@pytest.mark.parametrize("line, inverse", [(2.94, 2.94), (0.0, 0.0), (1.8, 1.5)])
def test_decode_of_an_unlatched_bit_fails(line, inverse):
    found = levels(32)
    found["s0"], found["sb0"] = line, inverse
    with pytest.raises(ValueError, match="bit 0 is not latched"):
        trim.decode(found, 3.3)


def test_decode_at_the_logic_level_against_vdd_fails():
    # lines at 1.2 V are no vdd-level outputs
    with pytest.raises(ValueError, match="not latched"):
        trim.decode(levels(32, vdd=1.2), 3.3)


@pytest.mark.parametrize("vdd", [0.0, None, "x"])
def test_decode_without_vdd_fails(vdd):
    with pytest.raises(ValueError, match="vdd"):
        trim.decode(levels(32), vdd)


# decks and records

def test_code_lines_set_each_bit():
    lines = trim.code_lines(37)
    assert "alter vcode0 dc = $logic" in lines and "alter vcode2 dc = $logic" in lines
    assert "alter vcode5 dc = $logic" in lines and "alter vcode1 dc = 0" in lines
    assert lines.index("set logic = $&vlogic") < lines.index("alter vcode0 dc = $logic")
    with pytest.raises(trim.RunError):
        trim.code_lines(64)


CIRCUIT = """\
title
ven ensrc 0 {vdd}
.nodeset v(outp)={vcm}
xdut inp inn vcm en outp outn vdd vddd vdd 0 channel
"""


def test_enable_edge_replaces_the_one_source():
    circuit = trim.replace_line(CIRCUIT, "ven", "ven ensrc 0 pwl(0 0 1u {vdd})")
    assert "ven ensrc 0 pwl(0 0 1u {vdd})" in circuit and "ven ensrc 0 {vdd}" not in circuit
    with pytest.raises(trim.RunError, match="0 elements ven"):
        trim.replace_line(CIRCUIT.replace("ven", "vx"), "ven", "ven x 0 0")


def test_nodesets_replace_the_benchs_own():
    circuit = trim.without_nodesets(CIRCUIT) + trim.nodesets({"xdut.s0": 3.3, "outp": 1.5}, per_line=1)
    assert ".nodeset v(outp)={vcm}" not in circuit
    assert ".nodeset v(xdut.s0)=3.3\n.nodeset v(outp)=1.5\n" in circuit


def write_tran_rawfile(path, names, rows):
    header = ["Title: trim", "Date: now", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{k}\t{name}\t{'time' if k == 0 else 'voltage'}" for k, name in enumerate(names)]
    table = np.array(rows, dtype="<f8")
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + table.tobytes())


def test_final_voltages_take_the_last_point_of_the_nodes(tmp_path):
    names = ["time", "v(vdd)", "v(xdut.s0)", "v(xdut.xota1.xm1a1.n#body)", "i(vdd)"]
    write_tran_rawfile(tmp_path / "tran.raw", names, [[0.0, 3.3, 0.0, 1.0, 1e-6], [1e-3, 3.3, 3.2, 1.1, 2e-6]])
    assert trim.final_voltages(tmp_path / "tran.raw") == {"vdd": 3.3, "xdut.s0": 3.2}


def test_final_voltages_of_a_missing_or_garbled_rawfile_fail(tmp_path):
    with pytest.raises(ValueError):
        trim.final_voltages(tmp_path / "tran.raw")
    (tmp_path / "tran.raw").write_text((CASES / "garbled.dat").read_text())
    with pytest.raises(ValueError):
        trim.final_voltages(tmp_path / "tran.raw")


def test_latch_levels_without_a_line_fail():
    voltages = {f"xdut.{line}": 0.0 for line in trim.LINES if line != "s5"}
    voltages["vdd"] = 3.3
    with pytest.raises(ValueError, match="xdut.s5"):
        trim.latch_levels(voltages)


def test_without_the_bench_environment_it_stops(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setattr(sys, "argv", ["trim.py"])
    assert trim.main() == 2
