import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import open_loops  # noqa: E402

CHANNEL = """\
* a channel of two integrators
.subckt channel inp inn vcm en outp outn vdd vadc vss
xota1 inp inn v1p v1n vbp vbn vcmfb1 vdd vss ota_in
xota2 v1p v1n outp outn vbp vbn vcmfb2 vdd vss ota
xcmfb1 v1p v1n vcm vcmfb1 vbp enb vdd vss cmfb
xcmfb2 outp outn vcm vcmfb2 vbp enb vdd vss cmfb
xwcm1 vcmfb1 vss cparasitic c=100f
.ends channel
"""


def test_each_line_is_cut_between_its_cmfb_and_its_otas():
    text, cut = open_loops.open_loops(CHANNEL)
    assert cut == ["vcmfb1", "vcmfb2"]
    lines = text.splitlines()
    assert lines[0] == ".subckt channel_open inp inn vcm en outp outn vdd vadc vss vcmfb1 vcmfb1_load vcmfb2 vcmfb2_load"
    assert "xota1 inp inn v1p v1n vbp vbn vcmfb1_load vdd vss ota_in" in lines
    assert "xota2 v1p v1n outp outn vbp vbn vcmfb2_load vdd vss ota" in lines
    assert "xcmfb1 v1p v1n vcm vcmfb1 vbp enb vdd vss cmfb" in lines
    assert "xwcm1 vcmfb1 vss cparasitic c=100f" in lines
    assert lines[-1] == ".ends channel_open"


def test_the_channel_itself_is_cut():
    text, cut = open_loops.open_loops((ROOT / "cells" / "channel.spice").read_text())
    assert cut == ["vcmfb1", "vcmfb2"]
    assert text.count("vcmfb1_load") == 4 and text.count("vcmfb2_load") == 2


def test_a_line_that_trims_no_ota_fails():
    with pytest.raises(open_loops.CutError, match="vcmfb2"):
        open_loops.open_loops(CHANNEL.replace("vbn vcmfb2 vdd", "vbn vcmfb1 vdd"))


def test_a_channel_without_cmfb_fails():
    text = "".join(line + "\n" for line in CHANNEL.splitlines() if not line.endswith(" cmfb"))
    with pytest.raises(open_loops.CutError, match="0 lines"):
        open_loops.open_loops(text)


def test_a_garbled_cmfb_instance_fails():
    with pytest.raises(open_loops.CutError, match="8 pins"):
        open_loops.open_loops(CHANNEL.replace("vcm vcmfb2 vbp enb", "vcm vcmfb2 enb"))


def test_a_file_without_the_channel_fails():
    with pytest.raises(open_loops.CutError, match="subckt channel"):
        open_loops.open_loops(CHANNEL.replace(".ends channel", ".ends"))


def test_a_missing_file_fails(tmp_path):
    sys.argv = ["open_loops.py", "--channel", str(tmp_path / "none.spice"), "--out", str(tmp_path / "out.spice")]
    assert open_loops.main() == 1
    assert not (tmp_path / "out.spice").exists()
