import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("gate_offset", ROOT / "benches" / "gate_offset.py")
gate_offset = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gate_offset)


def comparator_copy():
    return gate_offset.with_gate_source((ROOT / "ip" / "comparator.spice").read_text())


def test_source_sits_between_the_swap_and_the_gate():
    lines = comparator_copy().splitlines()
    source = [line for line in lines if line.startswith("Vgate_offset")]
    device = [line for line in lines if line.startswith("XMPP ")]
    assert source == ["Vgate_offset gate_offset gatep {gate_offset}"]
    assert device[0].split()[2] == "gate_offset"
    assert [line.split()[2] for line in lines if line.startswith("XMPN ")] == ["gaten"]


def test_copy_has_its_own_name():
    text = comparator_copy()
    assert ".subckt comparator_gate_offset " in text
    assert ".ends comparator_gate_offset" in text
    assert ".subckt comparator " not in text
    top = gate_offset.with_copy((ROOT / "ip" / "tarn_spin.spice").read_text())
    assert [line.split()[-1] for line in top.splitlines() if line.startswith("Xcmp ")] == [
        "comparator_gate_offset"
    ]


def test_comparator_without_the_device_fails():
    text = (ROOT / "ip" / "comparator.spice").read_text().replace("XMPP ", "XMPQ ")
    with pytest.raises(SystemExit):
        gate_offset.with_gate_source(text)
    with pytest.raises(SystemExit):
        gate_offset.with_copy("Xcmp VDD VSS a b c d e f g other\n")
