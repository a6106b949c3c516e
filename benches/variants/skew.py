"""Writes the top level with one group of the logic's outputs delayed by 100 ps.

Each delayed output passes through an XSPICE buffer between the logic and its bridge, so the
blocks' own drivers still make the edges.
"""

import argparse
import re
from pathlib import Path

GROUPS = {
    "none": [],
    "chopper_late": ["dchop"],
    "hold_late": ["dtrack3", "dtrack2", "dtrack1", "dtrack0", "dotrack"],
}


def skewed(text, names):
    start = text.index("Aoutputs")
    end = text.index("]", start)
    inputs = text[start:end]
    for name in names:
        inputs = re.sub(rf"\b{name}\b", f"{name}_late", inputs)
    buffers = "".join(f"Askew_{name} {name} {name}_late skew_buffer\n" for name in names)
    text = text[:start] + buffers + inputs + text[end:]
    return text + ".model skew_buffer d_buffer rise_delay=100p fall_delay=100p\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("group", choices=sorted(GROUPS))
    parser.add_argument("output", type=Path)
    options = parser.parse_args()
    top = Path(__file__).resolve().parents[2] / "ip/tarn_spin.spice"
    options.output.parent.mkdir(parents=True, exist_ok=True)
    options.output.write_text(skewed(top.read_text(), GROUPS[options.group]))


if __name__ == "__main__":
    main()
