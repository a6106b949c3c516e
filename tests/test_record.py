import numpy as np
import pytest

from measure.record import (
    counter_states,
    CLOCK,
    CYCLE,
    PHASE,
    falling_edges,
    phase_values,
    read_columns,
    select,
    window_means,
)
from measure.ripple import RecordError

STEP = 2e-9


def synthetic(values, first_cycle_start=4e-6, supply=1.8):
    """A held output that steps to each phase value at clock 12, and the phase-1 track pulse."""
    cycles = len(values) // 4
    end = first_cycle_start + cycles * CYCLE + 14 * CLOCK
    time = np.arange(0.0, end, STEP)
    output = np.zeros_like(time)
    track = np.zeros_like(time)
    for index, value in enumerate(values):
        opens = first_cycle_start + index * PHASE + 12 * CLOCK
        output[time >= opens] = value
        if index % 4 == 0:
            track[(time >= opens - 4 * CLOCK) & (time < opens + 3.5 * CLOCK)] = supply
    return time, output, track


def test_phase_values_of_a_stepped_output():
    values = [1.0, 2.0, 3.0, 4.0, -1.0, -2.0, -3.0, -4.0]
    time, output, track = synthetic(values)
    found, numbers, starts = phase_values(time, output, track, 0.9)
    assert found == pytest.approx(values, abs=0.01)
    assert list(numbers) == [2, 3]
    assert starts[0] == pytest.approx(4e-6 + 12 * CLOCK, abs=STEP)


def test_first_cycle_number_counts_from_the_record_start():
    time, output, track = synthetic([0.5] * 12, first_cycle_start=12e-6)
    _, numbers, _ = phase_values(time, output, track, 0.9)
    assert list(numbers) == [4, 5, 6]


def test_swapped_phases_are_seen():
    time, output, track = synthetic([1.0, 2.0, 3.0, 4.0])
    found, _, _ = phase_values(time, output, track, 0.9)
    assert found[1] == pytest.approx(2.0, abs=0.01)
    assert found[2] == pytest.approx(3.0, abs=0.01)


def test_a_record_padded_after_its_transient_fails():
    # the transient ended after two cycles and the record was padded with zeros to its stop time
    time, output, track = synthetic([1.0] * 16)
    ended = time > 4e-6 + 2 * CYCLE + 14 * CLOCK
    output[ended] = 0.0
    track[ended] = 0.0
    with pytest.raises(RecordError, match="ended early"):
        phase_values(time, output, track, 0.9)


def test_no_hold_instant_fails():
    time, output, _ = synthetic([1.0] * 4)
    with pytest.raises(RecordError, match="hold"):
        phase_values(time, output, np.zeros_like(time), 0.9)


def test_irregular_holds_fail():
    time, output, track = synthetic([1.0] * 8)
    late = (time > 4e-6 + CYCLE) & (time < 4e-6 + CYCLE + 8 * CLOCK)
    track[late] = 0.0
    track[(time >= 4e-6 + CYCLE + 8 * CLOCK) & (time < 4e-6 + CYCLE + 20 * CLOCK)] = 1.8
    with pytest.raises(RecordError, match="64-clock"):
        phase_values(time, output, track, 0.9)


def test_window_means_of_a_ramp():
    time = np.linspace(0.0, 1.0, 11)
    value = 2.0 * time
    assert window_means(time, value, [0.0, 0.25], 0.5) == pytest.approx([0.5, 1.0])
    with pytest.raises(RecordError):
        window_means(time, value, [0.8], 0.5)


def test_falling_edges():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 2.0, 0.0, 2.0, 2.0])
    assert falling_edges(time, signal, 1.5) == pytest.approx([1.25])


def test_select_needs_every_cycle():
    values = np.arange(12.0)
    numbers = np.array([3, 4, 5])
    assert select(values, numbers, 4, 5) == pytest.approx(np.arange(4.0, 12.0))
    with pytest.raises(RecordError, match=r"\[6\]"):
        select(values, numbers, 4, 6)


def test_read_columns(tmp_path):
    good = tmp_path / "wave.txt"
    good.write_text(" time vout track0\n 0 1 0\n 1e-9 2 1.8\n 2e-9 3 0\n")
    columns = read_columns(good, ["time", "track0"])
    assert columns["track0"] == pytest.approx([0, 1.8, 0])


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "empty"),
        (" time vout\n 0 1\n 1e-9 2\n", "no column track0"),
        (" time vout track0\n 0 1 0\n 1e-9 x 1.8\n", "not a number"),
        (" time vout track0\n 0 1 0\n 1e-9 2\n", "fields"),
        (" time vout track0\n 0 1 0\n", "fewer than two"),
        (" time vout track0\n 0 1 0\n 0 2 0\n", "does not increase"),
        (" time vout track0\n 0 1 0\n 1e-9 nan 0\n", "finite"),
    ],
)
def test_read_columns_refuses_bad_files(tmp_path, text, message):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(RecordError, match=message):
        read_columns(path, ["time", "vout", "track0"])


def test_counter_states_from_the_dac_lines():
    # c3 moves from 3 to 7 at the start of phase 3 of the first cycle
    c1, c2 = 12, -5
    codes = [-(c1 + 3), c1 - 3, -c2 + 7, c2 + 7, -(c1 + 7), c1 - 7, -c2 + 7, c2 + 7]
    physical = [code * chop for code, chop in zip(codes, [1, -1, 1, -1] * 2)]
    time, _, track = synthetic([0.0] * 8)
    sign = np.zeros_like(time)
    bits = [np.zeros_like(time) for _ in range(7)]
    for index, value in enumerate(physical):
        active = time >= 4e-6 + index * PHASE
        sign[active] = 1.8 if value < 0 else 0.0
        for bit in range(7):
            bits[bit][active] = 1.8 if (abs(value) >> bit) & 1 else 0.0
    states, numbers = counter_states(time, sign, bits, track, 0.9)
    assert states.tolist() == [[12, -5, 7], [12, -5, 7]]
    assert list(numbers) == [2, 3]
