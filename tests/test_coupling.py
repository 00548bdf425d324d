import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
EXTRACTED = ROOT / "build" / "extracted"
sys.path.insert(0, str(ROOT / "tools"))

import coupling  # noqa: E402

FEMTO = 1e-15

# the most a node's capacitance to a net may differ from its mirror's
MIRROR_TOLERANCE = 1.0 * FEMTO

# (node, net) against the mirror pair; each source's own drain is the output its device drives
MIRRORED = [
    (("sa", "vdd"), ("sb", "vdd")),
    (("sa", "vss"), ("sb", "vss")),
    (("sa", "outn"), ("sb", "outp")),
    (("inp", "outn"), ("inn", "outp")),
    (("outn", "vss"), ("outp", "vss")),
]


# parser

def test_values_in_every_notation():
    assert coupling.value("3.07e-15") == pytest.approx(3.07e-15, rel=1e-12)
    assert coupling.value("3.07f") == pytest.approx(3.07e-15, rel=1e-12)
    assert coupling.value("3.07fF") == pytest.approx(3.07e-15, rel=1e-12)
    assert coupling.value("2meg") == pytest.approx(2e6, rel=1e-12)
    assert coupling.value("250a") == pytest.approx(2.5e-16, rel=1e-12)


@pytest.mark.parametrize("text", ["", "f", "1.2x5e-15", "3,07f", "nan"])
def test_value_refuses_garbage(text):
    with pytest.raises(ValueError):
        coupling.value(text)


def test_known_netlist():
    couplings = coupling.read(CASES / "coupling_known.spice")

    # three capacitors in both node orders, one on a continuation line
    assert coupling.between(couplings, "sa", "vdd") == pytest.approx(2.0 * FEMTO, rel=1e-9)
    assert coupling.between(couplings, "vdd", "sa") == pytest.approx(2.0 * FEMTO, rel=1e-9)
    assert coupling.between(couplings, "sb", "vdd") == pytest.approx(3.0 * FEMTO, rel=1e-9)
    assert coupling.between(couplings, "sa", "vss") == pytest.approx(2.0 * FEMTO, rel=1e-9)
    assert coupling.between(couplings, "sb", "vss") == pytest.approx(4.0 * FEMTO, rel=1e-9)
    assert coupling.between(couplings, "sa", "sb") == 0.0


def test_unknown_net_fails():
    couplings = coupling.read(CASES / "coupling_known.spice")
    with pytest.raises(ValueError, match="outn"):
        coupling.between(couplings, "sa", "outn")


@pytest.mark.parametrize("case", ["coupling_garbled.spice", "coupling_truncated.spice", "no_such_netlist.spice"])
def test_unreadable_netlist_fails(case):
    with pytest.raises(ValueError):
        coupling.read(CASES / case)


def test_extra_field_on_a_capacitor_fails(tmp_path):
    netlist = tmp_path / "extra.spice"
    netlist.write_text(".subckt pair a b\nCw0 a b 1f m=2\n.ends pair\n")
    with pytest.raises(ValueError, match="name net net value"):
        coupling.read(netlist)


# the drawn cores, as `signoff extract signoff/ota.toml ota ota_in` writes them

@pytest.mark.parametrize("cell", ["ota", "ota_in"])
@pytest.mark.parametrize("node, mirror", MIRRORED, ids=lambda pair: "-".join(pair))
def test_mirrored_coupling(cell, node, mirror):
    couplings = coupling.read(EXTRACTED / f"{cell}.spice")
    first = coupling.between(couplings, *node)
    second = coupling.between(couplings, *mirror)
    assert abs(first - second) <= MIRROR_TOLERANCE, (
        f"{cell}: {'-'.join(node)} {first / FEMTO:.2f} fF against {'-'.join(mirror)} {second / FEMTO:.2f} fF")
