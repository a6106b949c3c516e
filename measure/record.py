"""Phase values of a transient record, one window a phase."""

from pathlib import Path

import numpy as np

from measure.ripple import PHASES, RecordError

CLOCK = 62.5e-9
PHASE_CLOCKS = 16
PHASE = PHASE_CLOCKS * CLOCK
CYCLE = PHASES * PHASE

# The output holds a phase's value from clock 12 of that phase, when its
# track-and-hold starts to follow, to clock 12 of the next phase. Phase 1's
# hold is at mid-clock 15, 3.5 clocks after its window opens.
HOLD_TO_WINDOW = 3.5 * CLOCK


def read_columns(path, names) -> dict:
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    lines = Path(path).read_text().splitlines()
    if not lines:
        raise RecordError(f"{path}: empty waveform file")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise RecordError(f"{path}: no column {', '.join(missing)} in {header}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if not fields:
            continue
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number: {line!r}") from None
        if len(row) != len(header):
            raise RecordError(f"{path}:{number}: {len(row)} fields, header has {len(header)}")
        rows.append(row)
    if len(rows) < 2:
        raise RecordError(f"{path}: fewer than two samples")
    table = np.asarray(rows)
    if not np.all(np.isfinite(table)):
        raise RecordError(f"{path}: a sample is not a finite number")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise RecordError(f"{path}: time does not increase")
    return {name: table[:, header.index(name)] for name in names}


def falling_edges(time, signal, threshold) -> np.ndarray:
    """Times at which signal falls through threshold, linearly interpolated."""
    above = signal > threshold
    index = np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (signal[index] - threshold) / (signal[index] - signal[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def window_means(time, value, starts, width) -> np.ndarray:
    """Mean of value over [start, start + width] for each start, by the trapezoid rule."""
    area = np.concatenate(([0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)))

    def integral(at):
        index = np.clip(np.searchsorted(time, at, side="right") - 1, 0, time.size - 2)
        step = at - time[index]
        slope = (value[index + 1] - value[index]) / (time[index + 1] - time[index])
        return area[index] + step * (value[index] + slope * step / 2)

    starts = np.asarray(starts, dtype=float)
    if np.any(starts < time[0]) or np.any(starts + width > time[-1]):
        raise RecordError("a window lies outside the record")
    return (integral(starts + width) - integral(starts)) / width


def phase_windows(time, track_phase1, threshold):
    """Start times of the phase windows of every whole cycle, and each cycle's number.

    Cycles are numbered from the start of the record (cycle 1 spans the first
    CYCLE seconds), which is the start of the supply ramp in every testbench.
    """
    holds = falling_edges(time, track_phase1, threshold)
    if holds.size == 0:
        raise RecordError("no phase-1 hold instant in the record")
    first = holds[0] - HOLD_TO_WINDOW
    count = int(np.floor((time[-1] - first) / CYCLE + 1e-9))
    if count < 1:
        raise RecordError("the record holds no whole cycle")
    if holds.size < count:
        # every whole cycle holds its phase 1 inside the record; a transient that ended early
        # leaves a record that linearize padded with zeros and no holds
        raise RecordError(f"the phase-1 holds stop after {holds.size} of {count} cycles: the transient ended early")
    cycle_starts = first + CYCLE * np.arange(count)
    drift = holds[:count] - HOLD_TO_WINDOW - cycle_starts
    if np.any(np.abs(drift) > CLOCK / 4):
        raise RecordError("phase-1 hold instants do not follow the 64-clock cycle")
    starts = (cycle_starts[:, None] + PHASE * np.arange(PHASES)[None, :]).ravel()
    numbers = np.floor(cycle_starts / CYCLE + 1e-9).astype(int) + 1
    return starts, numbers


def phase_values(time, value, track_phase1, threshold):
    """Phase values V1..V4 of each whole cycle, the cycles' numbers and their start times."""
    starts, numbers = phase_windows(time, track_phase1, threshold)
    return window_means(time, value, starts, PHASE), numbers, starts[::PHASES]


def select(values, numbers, first, last) -> np.ndarray:
    """The phase values of cycles first to last, which must all be in the record."""
    table = np.asarray(values).reshape(-1, PHASES)
    wanted = np.arange(first, last + 1)
    found = np.isin(wanted, numbers)
    if not np.all(found):
        raise RecordError(f"cycles {wanted[~found].tolist()} are not in the record")
    return table[np.isin(numbers, wanted)].ravel()


def samples_at(time, value, instants) -> np.ndarray:
    """Values at the given instants, linearly interpolated."""
    instants = np.asarray(instants, dtype=float)
    if np.any(instants < time[0]) or np.any(instants > time[-1]):
        raise RecordError("a sample instant lies outside the record")
    return np.interp(instants, time, value)


def hold_instants(time, track_phase1, threshold) -> np.ndarray:
    """Mid-clock 15 of every phase, from the first phase-1 hold back to the record's start and on to its end."""
    holds = falling_edges(time, track_phase1, threshold)
    if holds.size == 0:
        raise RecordError("no phase-1 hold instant in the record")
    before = np.floor((holds[0] - time[0]) / PHASE)
    after = np.floor((time[-1] - holds[0]) / PHASE)
    return holds[0] + PHASE * np.arange(-before, after + 1)


def settle_time(instants, columns, bounds, hold=8) -> float:
    """First instant after which every column stays within its bound of its last value.

    bounds gives, for each column, (absolute, relative) limits. The last `hold`
    instants must all be within their bounds, or the record is too short to tell.
    """
    inside = np.ones(len(instants), dtype=bool)
    for column, (absolute, relative) in zip(columns, bounds):
        final = column[-1]
        inside &= np.abs(column - final) <= absolute + relative * abs(final)
    if inside.size < hold or not np.all(inside[-hold:]):
        raise RecordError("the record ends before the start-up has settled")
    outside = np.flatnonzero(~inside)
    first = 0 if outside.size == 0 else outside[-1] + 1
    return float(instants[first])


def counter_states(time, sign, magnitude_bits, track_phase1, threshold):
    """Counters c1, c2 and c3 of each whole cycle, read back from the DAC's sign and magnitude.

    The code of phase k is -(c1 + c3), c1 - c3, -c2 + c3 and c2 + c3, times the chopper sign
    (+1, -1, +1, -1), and it is read at clock 12 of each phase, after phase 1's reload. c3 changes
    at the start of phase 3, so c1 comes from phases 1 and 2, and c2 and c3 from phases 3 and 4.
    """
    starts, numbers = phase_windows(time, track_phase1, threshold)
    instants = starts
    weight = sum((samples_at(time, bit, instants) > threshold) * 2**index for index, bit in enumerate(magnitude_bits))
    negative = samples_at(time, sign, instants) > threshold
    codes = np.where(negative, -weight, weight).reshape(-1, PHASES) * np.array([1, -1, 1, -1])
    c1 = (codes[:, 1] - codes[:, 0]) / 2
    c2 = (codes[:, 3] - codes[:, 2]) / 2
    c3 = (codes[:, 2] + codes[:, 3]) / 2
    return np.stack([c1, c2, c3], axis=1), numbers
