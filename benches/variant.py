"""Runs a testbench once outside sign-off, with its plate, field or logic changed.

The longer design-review cases (reset released in each phase, skewed hold and
chopper controls, a 40 mT field with a mismatch sample) run through here from
the Makefile, at the typical corner, and write their figures to a file.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.record import counter_states, read_columns  # noqa: E402
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
CELLS = ["plate_bias", "spin_matrix", "ccia", "dac", "demod", "comparator"]

HEADER = """* {title}
.param MC_MM_SWITCH={mismatch}
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include {kit}/continuous/parameters_fet_tt.spice
.include {kit}/continuous/parameters_res_nom.spice
.include {kit}/continuous/parameters_cap_nom.spice
.include {kit}/continuous/models_global.spice
.include {kit}/continuous/models_fet.spice
.include {kit}/continuous/models_bjt.spice
.include {kit}/continuous/models_diodes.spice
.include {kit}/continuous/models_resistors.spice
.include {kit}/continuous/models_capacitors.spice
.include {kit}/corners/tt.spice
.include {kit}/corners/tt/specialized_cells.spice
.include {kit}/rescap/res_typical__cap_typical.spice
.include {kit}/rescap/res_typical__cap_typical__lin.spice
.option seed={seed}
.temp 27
.param vdd=1.8
"""

# as in the sign-off runs: compatibility for the kit's models, quiet progress
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# Each skew delays one group of logic outputs by 100 ps with an XSPICE buffer
SKEWS = {
    "chopper_late": ["dchop"],
    "hold_late": ["dtrack3", "dtrack2", "dtrack1", "dtrack0", "dotrack"],
}


def top_level(skew):
    text = (ROOT / "ip/tarn_spin.spice").read_text()
    if not skew:
        return text
    delayed = SKEWS[skew]
    start = text.index("Aoutputs")
    end = text.index("]", start)
    inputs = text[start:end]
    for name in delayed:
        inputs = re.sub(rf"\b{name}\b", f"{name}_late", inputs)
    buffers = "".join(f"Askew_{name} {name} {name}_late skew_buffer\n" for name in delayed)
    text = text[:start] + buffers + inputs + text[end:]
    return text + ".model skew_buffer d_buffer rise_delay=100p fall_delay=100p\n"


DAC_LINES = ["sign"] + [f"mag{bit}" for bit in range(7)]


def read_back_counters(text):
    """Saves the DAC's control lines as well, so the counters can be read back."""
    saved = " ".join(f"v(xdut.{line})" for line in DAC_LINES)
    lets = "\n".join(f"let code_{line} = v(xdut.{line})" for line in DAC_LINES)
    names = " ".join(f"code_{line}" for line in DAC_LINES)
    text = text.replace("save v(outp) v(outn) v(xdut.track0) v(vdd)", f"save v(outp) v(outn) v(xdut.track0) v(vdd) {saved}")
    text = text.replace("linearize vout track0 vdd", f"{lets}\nlinearize vout track0 vdd {names}")
    return text.replace("wrdata loop.txt vout track0 vdd", f"wrdata loop.txt vout track0 vdd\nwrdata codes.txt track0 vdd {names}")


def counters(out):
    columns = read_columns(out / "codes.txt", ["time", "track0", "vdd", *(f"code_{line}" for line in DAC_LINES)])
    threshold = columns["vdd"].max() / 2
    states, numbers = counter_states(
        columns["time"],
        columns["code_sign"],
        [columns[f"code_mag{bit}"] for bit in range(7)],
        columns["track0"],
        threshold,
    )
    lines = ["cycle c1 c2 c3 c1+c2"]
    lines += [f"{number} {c1:g} {c2:g} {c3:g} {c1 + c2:g}" for number, (c1, c2, c3) in zip(numbers, states)]
    return "\n".join(lines) + "\n"


def deck(bench, logic, params, skew, seed):
    lines = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    body = []
    for line in lines[1:]:
        if line.startswith(".include benches/loop_circuit.spice"):
            body.extend((ROOT / "benches/loop_circuit.spice").read_text().splitlines())
        else:
            body.append(line)
    text = "\n".join(body)
    text = text.replace(".include ip/tarn_spin.spice", top_level(skew))
    text = text.replace(".include benches/", f".include {ROOT}/benches/")
    text = text.replace("$ROOT/build/rtl/tarn_spin_logic", str(logic))
    for name, value in params.items():
        text, count = re.subn(rf"\b{name}=[^ \n]+", f"{name}={value}", text, count=1)
        if count == 0 and name == "field":
            text, count = re.subn(r"^Vfield field 0 .*$", f"Vfield field 0 {value}", text, flags=re.M)
        if count == 0:
            sys.exit(f"variant: no parameter {name} in {bench}")
    if bench in ("loop", "split"):
        text = read_back_counters(text)
    cells = "".join(f".include {ROOT}/ip/{cell}.spice\n" for cell in CELLS)
    header = HEADER.format(title=lines[0], kit=KIT, mismatch=1 if seed else 0, seed=seed or 1)
    return header + cells + text + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=["loop", "track", "split"])
    parser.add_argument("out", type=Path)
    parser.add_argument("--logic", type=Path, default=ROOT / "build/rtl/tarn_spin_logic")
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE")
    parser.add_argument("--skew", choices=sorted(SKEWS))
    parser.add_argument("--seed", type=int, default=0, help="mismatch sample, 0 for none")
    options = parser.parse_args()

    params = dict(item.split("=", 1) for item in options.set)
    options.out.mkdir(parents=True, exist_ok=True)
    (options.out / ".spiceinit").write_text(SPICEINIT)
    (options.out / "run.sp").write_text(deck(options.bench, options.logic.resolve(), params, options.skew, options.seed))
    with open(options.out / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=options.out, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        sys.exit(f"variant: ngspice failed, see {options.out / 'run.log'}")
    figures = subprocess.run(
        [sys.executable, str(ROOT / "benches/post.py"), "loop" if options.bench == "split" else options.bench],
        env={**os.environ, "SIGNOFF_DIR": str(options.out)},
        capture_output=True,
        text=True,
    )
    if figures.returncode != 0:
        sys.exit(f"variant: figures failed: {figures.stderr.strip()}")
    (options.out / "figures.txt").write_text(figures.stdout)
    print(figures.stdout, end="")
    if options.bench in ("loop", "split"):
        (options.out / "counters.txt").write_text(counters(options.out))


if __name__ == "__main__":
    main()
