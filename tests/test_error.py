import numpy as np
import pytest

from measure.error import phase_errors, worst_after
from measure.record import CLOCK, CYCLE, PHASE
from measure.ripple import RecordError

# A step that puts every clock-12 edge and every hold instant on a sample
STEP = 1.25e-9
START = 4.125e-6


def record(hall_of, error_of, cycles, gain=100.0):
    """Output holding gain times (Hall voltage at the hold + error) from clock 12 of each phase.

    The track pulse passes its threshold exactly at each hold instant, and the output starts at
    its first value, so the window means are exact.
    """
    end = START + cycles * CYCLE + 14 * CLOCK
    time = np.arange(0.0, end, STEP)
    hall = hall_of(time)
    output = np.zeros_like(time)
    track = np.zeros_like(time)
    for cycle in range(cycles):
        for phase in range(4):
            opens = START + cycle * CYCLE + phase * PHASE + 12 * CLOCK
            hold = opens + 3.5 * CLOCK
            value = gain * (hall_of(hold) + error_of(cycle, phase))
            output[time >= opens - STEP / 2] = value
            if cycle == 0 and phase == 0:
                output[:] = value
        hold = START + cycle * CYCLE + 15.5 * CLOCK
        track[(time >= hold - 7.5 * CLOCK - STEP / 2) & (time < hold - STEP / 2)] = 1.8
        track[np.abs(time - hold) < STEP / 2] = 0.9
    return time, output, hall, track


def ramp(time):
    return 2e-3 + 50.0 * time


def test_errors_against_a_moving_hall_voltage():
    # a steep ramp (50 uV a microsecond) leaves no error once its value at each hold is taken off
    time, output, hall, track = record(ramp, lambda cycle, phase: [5e-6, -5e-6, 2e-6, -2e-6][phase], 10)
    errors, numbers = phase_errors(time, output, hall, track, 0.9, 100.0)
    assert errors.shape == (10, 4)
    assert errors == pytest.approx(np.tile([5e-6, -5e-6, 2e-6, -2e-6], (10, 1)), abs=0.05e-6)
    assert list(numbers) == list(range(2, 12))


def test_errors_taken_at_the_wrong_instant_would_show_the_slope():
    # the same record read against the ramp one clock later differs by 50 uV/us times a clock
    time, output, hall, track = record(ramp, lambda cycle, phase: 0.0, 10)
    errors, _ = phase_errors(time, output, hall + 50.0 * CLOCK, track, 0.9, 100.0)
    assert errors == pytest.approx(np.full((10, 4), -50.0 * CLOCK), abs=0.05e-6)


def test_gain_scales_the_output():
    time, output, hall, track = record(ramp, lambda cycle, phase: 1e-6, 10, gain=50.0)
    errors, _ = phase_errors(time, output, hall, track, 0.9, 50.0)
    assert errors == pytest.approx(np.full((10, 4), 1e-6), abs=0.05e-6)


def test_worst_window_and_cycle_in_both_orders():
    pattern = np.array([1, 1, -1, -1])
    small, large = 10e-6 * pattern, 40e-6 * pattern
    numbers = np.arange(1, 21)
    rising = np.array([small] * 12 + [large] * 8)
    falling = np.array([large] * 8 + [small] * 12)
    window, single = worst_after(rising, numbers, 5)
    assert window == pytest.approx(40e-6 * np.sqrt(2))
    assert single == pytest.approx(40e-6 * np.sqrt(2))
    window, single = worst_after(falling, numbers, 1)
    assert window == pytest.approx(40e-6 * np.sqrt(2))
    window, single = worst_after(falling, numbers, 9)
    assert single == pytest.approx(10e-6 * np.sqrt(2))


def test_too_few_cycles_fail():
    with pytest.raises(RecordError):
        worst_after(np.zeros((10, 4)), np.arange(1, 11), 5)


def test_garbled_gain_fails():
    time, output, hall, track = record(ramp, lambda cycle, phase: 0.0, 4)
    with pytest.raises(RecordError):
        phase_errors(time, output, hall, track, 0.9, 0.0)


def test_missing_hold_fails():
    time = np.arange(0.0, 20e-6, STEP)
    with pytest.raises(RecordError):
        phase_errors(time, np.zeros_like(time), np.zeros_like(time), np.zeros_like(time), 0.9, 100.0)
