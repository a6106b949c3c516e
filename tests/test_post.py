import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from measure.record import CLOCK, CYCLE, PHASE
from measure.ripple import RecordError

spec = importlib.util.spec_from_file_location("post", Path(__file__).parent.parent / "benches/post.py")
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)

STEP = 5e-9
START = 4.125e-6


def write(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    text = " " + " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows)
    path.write_text(text + "\n")


def held_output(values, cycles):
    """Output that shows each phase value from clock 12 on, and the phase-1 track pulse."""
    end = START + cycles * CYCLE + 14 * CLOCK
    time = np.arange(0.0, end, STEP)
    output = np.zeros_like(time)
    track = np.zeros_like(time)
    for cycle in range(cycles):
        for phase in range(4):
            opens = START + cycle * CYCLE + phase * PHASE + 12 * CLOCK
            output[time >= opens] = values(cycle + 2, phase)
        hold = START + cycle * CYCLE + 15.5 * CLOCK
        track[(time >= hold - 7.5 * CLOCK) & (time < hold)] = 1.8
    return time, output, track


def loop_values(cycle, phase):
    # V_os1 of 40 uV input-referred until cycle 10, then 4 uV; output is 100 times
    os1 = 40e-6 if cycle < 10 else 4e-6
    return 100 * [os1, -os1, 0.0, 0.0][phase] + 100 * 2e-6


def test_loop_figures(tmp_path):
    time, output, track = held_output(loop_values, 32)
    write(tmp_path / "loop.txt", {"time": time, "vout": output, "track0": track, "vdd": np.full_like(time, 1.8)})
    figures = post.loop(tmp_path)
    # V_os1 of 4 uV alone: f_spin is hypot(4, -4)/2, 2 f_spin is (4 + 4)/4
    assert figures["ripple_fspin_uv"] == pytest.approx(4 * math.sqrt(2) / 2, rel=0.01)
    assert figures["ripple_2fspin_uv"] == pytest.approx(2.0, rel=0.01)
    assert figures["offset_uv"] == pytest.approx(2.0, rel=0.01)
    assert figures["converge_cycles"] == 2


# The last cycle with 200 uV of V_os1, and the convergence figure. From cycle 26 on the loops
# have not settled before the ripple window of cycles 25 to 32, which reads beyond the row.
@pytest.mark.parametrize("last_unsettled, expected", [(20, 21), (24, 25), (26, 41)])
def test_loop_convergence(tmp_path, last_unsettled, expected):
    def late(cycle, phase):
        os1 = 200e-6 if cycle <= last_unsettled else 1e-6
        return 100 * [os1, -os1, 0.0, 0.0][phase]

    time, output, track = held_output(late, 32)
    write(tmp_path / "loop.txt", {"time": time, "vout": output, "track0": track, "vdd": np.full_like(time, 1.8)})
    assert post.loop(tmp_path)["converge_cycles"] == expected


def test_loop_needs_16_cycles(tmp_path):
    time, output, track = held_output(loop_values, 14)
    write(tmp_path / "loop.txt", {"time": time, "vout": output, "track0": track, "vdd": np.full_like(time, 1.8)})
    with pytest.raises(RecordError):
        post.loop(tmp_path)


def write_track(tmp_path, time, output, track):
    """A track record with 1 mA through the plate, 2.4 mA of supply and 10 mT."""
    columns = {
        "time": time,
        "vout": output,
        "track0": track,
        "vdd": np.full_like(time, 1.8),
        "iplate": np.full_like(time, 1e-3),
        "isupply": np.full_like(time, 2.4e-3),
        "field": np.full_like(time, 10e-3),
    }
    write(tmp_path / "track.txt", columns)


def test_track_gain_and_supply(tmp_path):
    hall = 100 * 1e-3 * 10e-3

    def values(cycle, phase):
        return 95.0 * hall + 100 * [3e-6, -3e-6, 0.0, 0.0][phase]

    time, output, track = held_output(values, 32)
    write_track(tmp_path, time, output, track)
    figures = post.track(tmp_path)
    assert figures["gain"] == pytest.approx(95.0, rel=1e-3)
    assert figures["supply_ma"] == pytest.approx(2.4, rel=1e-6)
    assert figures["ripple_uv"] == pytest.approx(3 * math.sqrt(2) / 2, rel=0.01)


def test_track_reads_the_last_eight_cycles(tmp_path):
    # 100 uV of V_os1 until cycle 12, 3 uV from cycle 13; a record of 20 cycles ends settled
    def values(cycle, phase):
        os1 = 100e-6 if cycle <= 12 else 3e-6
        return 100 * [os1, -os1, 0.0, 0.0][phase]

    time, output, track = held_output(values, 20)
    write_track(tmp_path, time, output, track)
    assert post.track(tmp_path)["ripple_uv"] == pytest.approx(3 * math.sqrt(2) / 2, rel=0.01)


def test_track_refuses_a_missing_column(tmp_path):
    time, output, track = held_output(loop_values, 32)
    write(tmp_path / "track.txt", {"time": time, "vout": output, "track0": track, "vdd": np.full_like(time, 1.8)})
    with pytest.raises(RecordError, match="iplate"):
        post.track(tmp_path)


def field_record(tmp_path, error, cycles=32, peak=40e-3, frequency=10e3):
    """Output of 100 times the Hall voltage at each hold instant plus an error, and the Hall column.

    Its step puts every clock-12 edge and every hold instant on a sample, so that a steep field
    leaves no error from the window means.
    """
    step = 1.25e-9
    time = np.arange(0.0, START + cycles * CYCLE + 14 * CLOCK, step)
    track = np.zeros_like(time)
    for cycle in range(cycles):
        hold = START + cycle * CYCLE + 15.5 * CLOCK
        track[(time >= hold - 7.5 * CLOCK - step / 2) & (time < hold - step / 2)] = 1.8
        track[np.abs(time - hold) < step / 2] = 0.9
    hall = 100 * 1e-3 * peak * np.sin(2 * np.pi * frequency * time)
    output = np.zeros_like(time)
    for cycle in range(cycles):
        for phase in range(4):
            opens = START + cycle * CYCLE + phase * PHASE + 12 * CLOCK
            hold = opens + 3.5 * CLOCK
            value = 100 * (np.interp(hold, time, hall) + error(cycle + 2, phase))
            output[time >= opens - step / 2] = value
            if cycle == 0 and phase == 0:
                output[:] = value
    columns = {"time": time, "vout": output, "track0": track, "vdd": np.full_like(time, 1.8), "hall": hall}
    write(tmp_path / "field.txt", columns)


def test_field_error_against_the_hall_voltage(tmp_path):
    # V_os3 of 30 uV until cycle 21, 10 uV from cycle 22: the worst window from cycle 17 is
    # cycles 17 to 24, with five cycles at 30 uV and three at 10 uV
    def error(cycle, phase):
        return (30e-6 if cycle < 22 else 10e-6) * [1, 1, -1, -1][phase]

    field_record(tmp_path, error)
    figures = post.field(tmp_path)
    line = math.sqrt(2)
    assert figures["field_ripple_uv"] == pytest.approx(line * (5 * 30 + 3 * 10) / 8, rel=0.01)
    assert figures["field_cycle_uv"] == pytest.approx(line * 30, rel=0.01)
    assert figures["field_converge_cycles"] == 2


def test_field_picks_the_later_worse_window(tmp_path):
    # the same errors in the other order: the worst window is the last one
    def error(cycle, phase):
        return (10e-6 if cycle < 22 else 30e-6) * [1, 1, -1, -1][phase]

    field_record(tmp_path, error)
    figures = post.field(tmp_path)
    assert figures["field_ripple_uv"] == pytest.approx(math.sqrt(2) * 30, rel=0.01)


def test_field_needs_eight_cycles_from_the_window(tmp_path):
    field_record(tmp_path, lambda cycle, phase: 0.0, cycles=22)
    with pytest.raises(RecordError):
        post.field(tmp_path)


def test_field_refuses_a_missing_hall_column(tmp_path):
    time, output, track = held_output(loop_values, 32)
    write(tmp_path / "field.txt", {"time": time, "vout": output, "track0": track, "vdd": np.full_like(time, 1.8)})
    with pytest.raises(RecordError, match="hall"):
        post.field(tmp_path)


def track_pulses(time, cycles):
    """Phase 1's track pulse of each cycle, clock 8 to mid-clock 15."""
    track = np.zeros_like(time)
    for cycle in range(cycles):
        hold = START + cycle * CYCLE + 15.5 * CLOCK
        track[(time >= hold - 7.5 * CLOCK) & (time < hold)] = 1.8
    return track


def test_startup_settling(tmp_path):
    time = np.arange(0.0, 40e-6, STEP)
    track = track_pulses(time, 9)
    # the common mode reaches its band only at 15 us, the plate current at 5 us
    plate = np.where(time < 5e-6, 0.5e-3, 1e-3)
    common = np.where(time < 15e-6, 0.3, 0.6)
    columns = {
        "time": time,
        "vdd": np.full_like(time, 1.8),
        "track0": track,
        "iplate": plate,
        "otap": common + 1e-3,
        "otan": common - 1e-3,
        "vgp": np.full_like(time, 0.6),
        "vgn": np.full_like(time, 0.6),
    }
    write(tmp_path / "startup.txt", columns)
    figures = post.startup(tmp_path)
    first_after = START + 15.5 * CLOCK + PHASE * np.ceil((15e-6 - START - 15.5 * CLOCK) / PHASE)
    assert figures["settle_us"] == pytest.approx(first_after * 1e6, abs=0.01)
    assert figures["plate_ma"] == pytest.approx(1.0)
    assert figures["ota_dc_diff_mv"] == pytest.approx(2.0)


def test_edge_peaks(tmp_path):
    time = np.arange(0.0, 25e-6, STEP)
    track = track_pulses(time, 5)
    ota = np.full_like(time, 0.05)
    fifth = START + 4 * CYCLE
    ota[(time > fifth + PHASE + 10e-9) & (time < fifth + PHASE + 30e-9)] = 0.2
    ota[(time > fifth + 2 * PHASE + 8 * CLOCK) & (time < fifth + 2 * PHASE + 9 * CLOCK)] = 0.5
    columns = {
        "time": time,
        "vdd": np.full_like(time, 1.8),
        "track0": track,
        "otap": 0.6 + ota / 2,
        "otan": 0.6 - ota / 2,
        "vgp": np.full_like(time, 0.601),
        "vgn": np.full_like(time, 0.600),
    }
    write(tmp_path / "edge.txt", columns)
    figures = post.edge(tmp_path)
    assert figures["ota_peak_mv"] == pytest.approx(200.0)
    assert figures["vg_step_mv"] == pytest.approx(1.0, rel=1e-3)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        post.loop(tmp_path)
