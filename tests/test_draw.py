import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import draw  # noqa: E402

CELL = """.subckt demo a b vdd vss
* a comment
xm1 a b vss vss sg13_hv_nmos w=0.5u l=10u ng=1 ; a reason
xr1 a r_1 vss rhigh w=0.5u l=78.97u b=15
xc1 r_1 b cap_cmim w=25.8u l=25.8u
.ends demo
"""


def write(tmp_path, text):
    path = tmp_path / "demo.spice"
    path.write_text(text)
    return path


def test_reads_ports_nets_and_sizes(tmp_path):
    ports, devices = draw.read_netlist("demo", write(tmp_path, CELL))
    assert ports == ["a", "b", "vdd", "vss"]
    assert list(devices) == ["xm1", "xr1", "xc1"]
    assert devices["xm1"] == draw.Device(("a", "b", "vss", "vss"), "sg13_hv_nmos", {"w": "0.5u", "l": "10u", "ng": 1})
    assert devices["xr1"] == draw.Device(("a", "r_1", "vss"), "rhigh", {"w": "0.5u", "l": "78.97u", "b": 15})
    assert devices["xc1"] == draw.Device(("r_1", "b"), "cap_cmim", {"w": "25.8u", "l": "25.8u"})


@pytest.mark.parametrize("line", [
    "xm2 a b vss sg13_hv_nmos w=0.5u l=10u",            # a terminal short
    "xm2 a b vss vss nfet w=0.5u l=10u",                # a model the kit's PCells do not draw
    "xr2 a b vss rhigh w=0.5u l=78.97um b=15",          # a size in other units
    "xr2 a b vss rhigh w=0.5u b=15",                    # no length
    "xr2 a b vss rhigh w=0.5u l=10u b=15 m=2",          # a multiplier
    "rr2 a b 1meg",                                     # a plain element
    "xm1 a b vss vss sg13_hv_nmos w=0.5u l=10u ng=1",   # a name used twice
])
def test_stops_on_a_line_it_cannot_read(tmp_path, line):
    text = CELL.replace(".ends demo", line + "\n.ends demo")
    with pytest.raises(SystemExit) as stop:
        draw.read_netlist("demo", write(tmp_path, text))
    assert str(stop.value) == f"demo: cannot read line 6: {line}"


def test_stops_on_another_subcircuit(tmp_path):
    with pytest.raises(SystemExit) as stop:
        draw.read_netlist("other", write(tmp_path, CELL))
    assert str(stop.value) == "other: cannot read line 1: .subckt demo a b vdd vss"


def test_stops_without_a_subcircuit(tmp_path):
    with pytest.raises(SystemExit) as stop:
        draw.read_netlist("demo", write(tmp_path, "* nothing here\n"))
    assert str(stop.value) == "demo: demo.spice has no .subckt demo"


@pytest.mark.parametrize("cell, count", [("cmfb", 60), ("enable", 6)])
def test_reads_the_drawn_cells(cell, count):
    ports, devices = draw.read_netlist(cell)
    assert len(devices) == count
    assert {"vdd", "vss"} <= set(ports)


# the cmfb script's reading of its schematic

import cmfb  # noqa: E402


@pytest.fixture
def edited_cmfb(tmp_path, monkeypatch):
    """Runs cmfb's reading on cells/cmfb.spice with one line replaced."""
    def edit(old, new):
        text = (ROOT / "cells" / "cmfb.spice").read_text()
        assert old in text
        path = write(tmp_path, text.replace(old, new))
        monkeypatch.setattr(cmfb, "read_netlist", lambda name: draw.read_netlist(name, path))
        return cmfb.schematic()
    return edit


def test_cmfb_reads_its_units():
    parts = cmfb.schematic()
    assert len(parts["rsp"]["names"]) == len(parts["rsn"]["names"]) == 8
    assert parts["rsp"]["nodes"][0] == "outp" and parts["rsp"]["nodes"][-1] == "sense"
    assert parts["rsp"]["params"] == {"w": "0.5u", "l": "78.97u", "b": "15"}
    assert parts["tail"]["nodes"][-1] == "tail" and len(parts["md"]["names"]) == 12


@pytest.mark.parametrize("old, new, says", [
    ("xrsp5 rsp_4 rsp_5", "xrsp5 rsp_9 rsp_5", "xrsp5 does not continue the chain"),
    ("xrsn3 rsn_2 rsn_3 vss rhigh w=0.5u l=78.97u b=15", "xrsn3 rsn_2 rsn_3 vss rhigh w=0.5u l=78.97u b=14",
     "the units of xrsn differ"),
    ("xmsf vcmfb enb vss vss", "xmsf vcmfb enb vdd vss", "the drawing needs xmsf"),
    ("xmm12 mm_11 dump vss vss sg13_hv_nmos w=0.5u l=10u ng=1",
     "xmm12 mm_11 dump vss vss sg13_hv_nmos w=0.5u l=10u ng=1\nxextra dump vss vss vss sg13_hv_nmos w=1u l=1u ng=1",
     "no place for xextra"),
])
def test_cmfb_stops_on_a_schematic_it_cannot_draw(edited_cmfb, old, new, says):
    with pytest.raises(SystemExit) as stop:
        edited_cmfb(old, new)
    assert says in str(stop.value)
