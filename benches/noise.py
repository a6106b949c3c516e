"""Writes the testbenches' input noise: unit-variance Gaussian values, linear between them.

The whole-circuit decks read the file through XSPICE's filesource and scale it to the
amplifier's input-referred density. A fixed seed makes every run see the same sequence.
"""

import argparse
from pathlib import Path

import numpy as np


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("output", type=Path)
    parser.add_argument("--step", type=float, default=40e-9, help="time between values (s)")
    parser.add_argument("--length", type=float, default=170e-6, help="span of the waveform (s)")
    parser.add_argument("--seed", type=int, default=2026)
    options = parser.parse_args()

    count = int(np.ceil(options.length / options.step)) + 1
    values = np.random.default_rng(options.seed).standard_normal(count)
    times = options.step * np.arange(count)
    lines = [f"{time:.6e} {value:.6f}" for time, value in zip(times, values)]
    options.output.parent.mkdir(parents=True, exist_ok=True)
    options.output.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
