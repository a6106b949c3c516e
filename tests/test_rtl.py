"""Icarus testbenches of the tarn-spin logic."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "tests" / "rtl"
RESULT = re.compile(
    r"^(?P<bench>tb_\w+): checks = (?P<checks>\d+), failures = (?P<failures>\d+), "
    r"unknown_outputs = (?P<unknown>\d+)$",
    re.MULTILINE,
)

RUNS = [
    ("tb_schedule", {}),
    ("tb_schedule", {"RESET_CYCLES": 1, "RELEASE_PHASE": 3}),
    ("tb_schedule", {"RESET_CYCLES": 0, "RELEASE_PHASE": 4}),
    ("tb_schedule", {"RESET_CYCLES": 3, "RELEASE_PHASE": 2}),
    ("tb_codes", {}),
    ("tb_lock", {}),
    ("tb_lock", {"RELEASE_PHASE": 2}),
    ("tb_loops", {}),
    ("tb_loops", {"RESET_CYCLES": 3, "RELEASE_PHASE": 2}),
    ("tb_reset", {}),
    ("tb_reset", {"RESET_CYCLES": 1, "RELEASE_PHASE": 3}),
]


def rtl_sources():
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    assert sources, "no RTL sources in rtl/"
    return [str(path) for path in sources]


def tool(name):
    path = shutil.which(name)
    assert path is not None, f"{name} is not installed"
    return path


def run(command, **kwargs):
    return subprocess.run(command, capture_output=True, text=True, **kwargs)


def test_product_build(tmp_path):
    output = tmp_path / "tarn_spin_logic"
    result = run([tool("iverilog"), "-g2012", "-Wall", "-s", "tarn_spin_logic",
                  "-o", str(output), *rtl_sources()])
    assert result.returncode == 0, result.stderr
    assert result.stderr.strip() == "", result.stderr
    assert output.is_file()


@pytest.mark.parametrize(
    "bench, parameters", RUNS,
    ids=[bench + "".join(f"-{key}={value}" for key, value in parameters.items())
         for bench, parameters in RUNS])
def test_bench(tmp_path, bench, parameters):
    source = BENCHES / f"{bench}.sv"
    assert source.is_file(), f"missing {source}"
    executable = tmp_path / bench
    overrides = [f"-P{bench}.{key}={value}" for key, value in parameters.items()]
    compiled = run([tool("iverilog"), "-g2012", "-Wall", "-I", str(BENCHES), "-s", bench,
                    *overrides, "-o", str(executable), *rtl_sources(), str(source)])
    assert compiled.returncode == 0, compiled.stderr
    assert compiled.stderr.strip() == "", compiled.stderr

    simulated = run([tool("vvp"), "-n", str(executable)], cwd=ROOT)
    print(simulated.stdout)
    failing = [line for line in simulated.stdout.splitlines() if line.startswith(("FAIL", "FATAL"))]
    results = [match for match in RESULT.finditer(simulated.stdout) if match["bench"] == bench]

    assert simulated.returncode == 0, simulated.stdout + simulated.stderr
    assert not failing, "\n".join(failing)
    assert len(results) == 1, "no result line from the bench"
    assert int(results[0]["checks"]) > 0
    assert int(results[0]["failures"]) == 0
    assert int(results[0]["unknown"]) == 0
