import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "extract_clamp.py"

spec = importlib.util.spec_from_file_location("extract_clamp", SCRIPT)
extract_clamp = importlib.util.module_from_spec(spec)
spec.loader.exec_module(extract_clamp)

NETS = ["outp", "outn", "vadc", "vss"]
DECK = """* Extracted by KLayout
.SUBCKT clamp vss vadc outp outn
D$1 vss vadc outp diodevdd_2kv m=1
D$2 vss vadc outn diodevdd_2kv m=1
D$3 vadc vss outp diodevss_2kv m=1
D$4 vadc vss outn diodevss_2kv m=1
.ENDS clamp
"""
MAGIC = """* SPICE3 file created from clamp_flat.ext - technology: ihp-sg13g2

C0 vadc outn 12.7188f
C1 outp vss 13.1961f
"""


def write(tmp_path, text):
    path = tmp_path / "netlist.spice"
    path.write_text(text)
    return path


def test_devices_in_the_model_pin_order(tmp_path):
    found = extract_clamp.devices(write(tmp_path, DECK), NETS)
    # collector, base, emitter to VDD PAD VSS: the ring is vss on diodevdd and vadc on diodevss
    assert found[0] == ("diodevdd_2kv", "vadc", "outp", "vss")
    assert found[2] == ("diodevss_2kv", "vadc", "outp", "vss")
    assert [device[2] for device in found] == ["outp", "outn", "outp", "outn"]


def test_devices_swapped_ring_reads_otherwise(tmp_path):
    text = DECK.replace("D$1 vss vadc outp", "D$1 vadc vss outp")
    found = extract_clamp.devices(write(tmp_path, text), NETS)
    assert found[0] == ("diodevdd_2kv", "vss", "outp", "vadc")


@pytest.mark.parametrize("fault", [
    ("D$4 vadc vss outn diodevss_2kv m=1\n", ""),
    ("D$4 vadc vss outn diodevss_2kv m=1", "D$4 vadc vss outn nmoscl_2 m=1"),
    ("D$4 vadc vss outn diodevss_2kv m=1", "D$4 vadc vss outn"),
    ("D$4 vadc vss outn", "D$4 vadc vss n7"),
])
def test_devices_bad_netlist_fails(tmp_path, fault):
    with pytest.raises(SystemExit):
        extract_clamp.devices(write(tmp_path, DECK.replace(*fault)), NETS)


def test_capacitors_known_answer(tmp_path):
    found = extract_clamp.capacitors(write(tmp_path, MAGIC))
    assert found == [("vadc", "outn", 12.7188), ("outp", "vss", 13.1961)]


@pytest.mark.parametrize("text", [MAGIC.replace("12.7188f", "12.7188p"), MAGIC + "M1 a b c d nmos\n",
                                  "* nothing extracted\n"])
def test_capacitors_bad_netlist_fails(tmp_path, text):
    with pytest.raises(SystemExit):
        extract_clamp.capacitors(write(tmp_path, text))
