"""Sweep of a moving field through the cycle-level model of the loops.

For each field frequency the model runs several seeds of noise and field phase, with the field
present from power-up and with the field switched on after the loops have settled, and reports
the larger ripple line of the error over the worst eight-cycle window and the worst single cycle.
"""

import argparse

import numpy as np

from measure.ripple import extract
from model.loop import PHASE, PHASES, Plant, simulate

OFFSETS = (1.0e-3, -0.5e-3, 0.3e-3, -0.8e-3)
NOISE = 25e-6
OFFSET_PAIR = 7e-6
OFFSET_QUAD = 4e-6
FIRST = 23
SETTLED = 23


def sine(peak, frequency, start, phase):
    def field(time):
        return peak * np.sin(2 * np.pi * frequency * (time - start) + phase) if time >= start else 0.0

    return field


def worst(error, first, span=8):
    rows = error[first:]
    windows = [extract(rows[start:start + span].ravel()).larger for start in range(len(rows) - span + 1)]
    return max(windows), float(extract(rows.ravel()).per_cycle.max())


def run(peak, frequency, after, seeds, cycles):
    start = SETTLED * PHASES * PHASE if after else 0.0
    figures = []
    for seed in range(seeds):
        phase = 0.0 if not after else 2 * np.pi * seed / seeds
        plant = Plant(OFFSETS, sine(peak, frequency, start, phase), NOISE, OFFSET_PAIR, OFFSET_QUAD)
        record = simulate(plant, cycles, seed=seed)
        figures.append(worst(record.error, FIRST))
    return np.array(figures) * 1e6


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--peak", type=float, default=40e-3, help="field amplitude (T)")
    parser.add_argument("--seeds", type=int, default=40)
    parser.add_argument("--cycles", type=int, default=64)
    options = parser.parse_args()

    frequencies = [1e3, 2e3, 3e3, 5e3, 7e3, 10e3, 15e3, 20e3, 25e3, 30e3, 40e3]
    print(f"field {options.peak * 1e3:g} mT, {options.seeds} seeds, {NOISE * 1e6:g} uV rms a held value, "
          f"windows from sequencer cycle {FIRST}")
    print(f"{'kHz':>5} {'case':>9} {'8 cycles median':>16} {'8 cycles max':>13} {'1 cycle median':>15} {'1 cycle max':>12}")
    for after in (False, True):
        for frequency in frequencies:
            figures = run(options.peak, frequency, after, options.seeds, options.cycles)
            median, largest = np.median(figures, axis=0), figures.max(axis=0)
            print(f"{frequency / 1e3:5g} {'after' if after else 'power-up':>9} {median[0]:16.1f} {largest[0]:13.1f} "
                  f"{median[1]:15.1f} {largest[1]:12.1f}")


if __name__ == "__main__":
    main()
