import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("merge", ROOT / "layout" / "merge.py")
merge = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge)

CASES = ROOT / "tests" / "cases"


def reduced():
    lines = (CASES / "extracted_core.spice").read_text().splitlines()
    forms = merge.schematic_forms(CASES / "schematic_core.spice")
    out, counts = merge.reduce(lines, forms)
    return out, counts


def test_fingers_take_the_schematic_form():
    out, _ = reduced()
    pair = [line for line in out if " VGP " in line and "pfet" in line]
    assert len(pair) == 1
    assert "w=40 l=1 nf=2 m=1" in pair[0]
    copies = [line for line in out if " qy " in line and "nfet" in line]
    assert "w=10 l=0.5 nf=1 m=3" in copies[0]


def test_shorted_dummy_leaves_its_junction_on_its_net():
    out, _ = reduced()
    pair = [line for line in out if " VGP " in line and "pfet" in line][0]
    assert not any(line.split()[1:4] == ["tail"] * 3 for line in out if line.startswith("X"))
    assert "ad=48.7 " in pair and "pd=360.87 " in pair


def test_resistor_chain_and_its_couplings():
    out, _ = reduced()
    resistors = [line for line in out if "res_high_po" in line]
    assert resistors == ["XR0 VDD vcm VSS sky130_fd_pr__res_high_po_0p35 l=60"]
    assert not any("mid" in line for line in out)


def test_small_couplings_go_to_ground_except_on_a_virtual_ground():
    out, _ = reduced()
    couplings = [line for line in out if line.startswith("C")]
    assert "C0 VGP chop 5e-16" in couplings
    assert any(line.startswith("CG") and " tail VSS " in line for line in couplings)
    assert not any(" tail out " in line for line in couplings)


def test_unknown_line_fails():
    lines = (CASES / "extracted_core.spice").read_text().splitlines()
    lines.insert(3, "L1 a b 1n")
    with pytest.raises(ValueError):
        merge.reduce(lines, {})
