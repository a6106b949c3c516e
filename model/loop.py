"""Cycle-level model of the three loops with ideal blocks.

Every phase holds V_k = V_H(t) + o_k + LSB code_k + n, input-referred, at mid-clock 15 of
the phase. The comparator decides on differences of those held values, with its own offset,
which changes sign with the comparator's swap, and the logic's rules move the counters.
"""

from dataclasses import dataclass
from typing import Callable

import numpy as np

from model.logic import COMMON, DIFFERENCE, PAIRS, Logic, phase_code

PHASES = 4
PHASE = 1e-6
HOLD = 15.5 / 16 * PHASE
LSB = 25e-6
HALL_PER_TESLA = 0.1
RELEASE = 2


@dataclass
class Plant:
    """Everything outside the logic: plate offsets (V), field (T, a function of time),
    white noise on each held value (V rms), and the comparator's decision offsets referred to
    V_os for decisions on two and on four held values (V)."""

    offsets: tuple = (0.0, 0.0, 0.0, 0.0)
    field: Callable = None
    noise: float = 0.0
    offset_pair: float = 0.0
    offset_quad: float = 0.0

    def hall(self, time):
        return 0.0 if self.field is None else HALL_PER_TESLA * self.field(time)


@dataclass
class Record:
    """Held values and their error against the Hall voltage, one row a sequencer cycle, and
    the counters and lock state after each cycle."""

    held: np.ndarray
    error: np.ndarray
    counters: np.ndarray
    locked: np.ndarray

    @property
    def lock_cycle(self):
        found = np.flatnonzero(self.locked)
        return int(found[0]) if found.size else -1


def swapped(cycle):
    """Comparator polarity in phases 1 and 2 of a sequencer cycle: it turns over in phase 3 of
    every even cycle."""
    return (cycle + 1) // 2 % 2 == 1


def simulate(plant, cycles, seed=1, logic=None):
    logic = logic or Logic()
    rng = np.random.default_rng(seed)
    noise = rng.normal(0.0, plant.noise, (cycles, PHASES)) if plant.noise else np.zeros((cycles, PHASES))
    held = np.full((cycles, PHASES), np.nan)
    error = np.full((cycles, PHASES), np.nan)
    counters = np.zeros((cycles, 3), dtype=int)
    locked = np.zeros(cycles, dtype=bool)
    c3_seen = 0

    def decide(difference, factor, cycle):
        offset = plant.offset_pair if factor == 2 else plant.offset_quad
        polarity = -1.0 if swapped(cycle) else 1.0
        return difference / factor > polarity * offset

    def hold(cycle, phase, c1, c2, c3):
        if cycle < RELEASE:
            return
        time = (PHASES * cycle + phase) * PHASE + HOLD
        error[cycle, phase] = plant.offsets[phase] + LSB * phase_code(phase, c1, c2, c3) + noise[cycle, phase]
        held[cycle, phase] = plant.hall(time) + error[cycle, phase]

    for cycle in range(cycles):
        running = cycle - 1 >= RELEASE

        # Phase 1: decisions on window F of the last cycle, update of c1 and c2
        if running:
            v1, v2, v3, v4 = held[cycle - 1]
            plan = logic.plan
            if plan == PAIRS:
                logic.update_pair(decide(v3 - v4, 2, cycle), decide(v1 - v2, 2, cycle))
            elif plan == DIFFERENCE:
                logic.update_pair(decide((v1 - v2) - (v3 - v4), 4, cycle))
            else:
                logic.update_pair(decide((v1 - v2) + (v3 - v4), 4, cycle))
        hold(cycle, 0, logic.c1, logic.c2, c3_seen)

        # Phase 2: decision on window R (phase 2 to phase 1 of this cycle), update of c3
        hold(cycle, 1, logic.c1, logic.c2, c3_seen)
        if running:
            v1, v2, v3, v4 = held[cycle, 0], held[cycle - 1, 1], held[cycle - 1, 2], held[cycle - 1, 3]
            if logic.plan == COMMON:
                logic.update_quad(decide((v1 - v2) + (v3 - v4), 4, cycle))
            else:
                logic.update_quad(decide((v1 + v2) - (v3 + v4), 4, cycle))
        c3_seen = logic.c3

        # Phases 3 and 4
        hold(cycle, 2, logic.c1, logic.c2, c3_seen)
        hold(cycle, 3, logic.c1, logic.c2, c3_seen)
        counters[cycle] = logic.counters
        locked[cycle] = logic.locked

    return Record(held, error, counters, locked)
