"""Error of a record against the Hall voltage that the plate made at each hold instant."""

import numpy as np

from measure.record import CLOCK, HOLD_TO_WINDOW, phase_windows, samples_at, window_means
from measure.record import PHASE
from measure.ripple import PHASES, RecordError, extract


def phase_errors(time, output, hall, track_phase1, threshold, gain):
    """Phase values over the gain, less the Hall voltage at the phase's hold instant.

    Returns the errors of every whole cycle (one row a cycle) and the cycles' numbers.
    """
    if gain <= 0:
        raise RecordError(f"gain must be positive, got {gain}")
    starts, numbers = phase_windows(time, track_phase1, threshold)
    values = window_means(time, output, starts, PHASE) / gain
    holds = starts + HOLD_TO_WINDOW
    errors = values - samples_at(time, hall, holds)
    return errors.reshape(-1, PHASES), numbers


def worst_after(errors, numbers, first, span=8):
    """Larger ripple line of the worst span-cycle window and of the worst single cycle,
    over the cycles from first to the end of the record."""
    rows = np.asarray(errors, dtype=float)
    later = np.flatnonzero(np.asarray(numbers) >= first)
    if later.size < span:
        raise RecordError(f"the record holds {later.size} cycles from cycle {first}, fewer than {span}")
    windows = [extract(rows[start:start + span].ravel()).larger for start in later[: later.size - span + 1]]
    single = extract(rows[later].ravel()).per_cycle
    return max(windows), float(single.max())
