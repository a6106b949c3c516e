"""Ripple lines of a spinning-current record of phase values."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

PHASES = 4


class RecordError(ValueError):
    """A record that cannot be read as whole spinning cycles."""


@dataclass(frozen=True)
class Ripple:
    mean: float
    fspin: float
    fspin2: float
    per_cycle: np.ndarray

    @property
    def larger(self) -> float:
        return max(self.fspin, self.fspin2)


def cycles(values) -> np.ndarray:
    """Phase values V1..V4 of each cycle, one row a cycle."""
    try:
        record = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise RecordError(f"record holds a value that is not a number: {error}") from None
    if record.ndim != 1:
        raise RecordError(f"record must be a flat sequence, got shape {record.shape}")
    if record.size == 0:
        raise RecordError("record is empty")
    if not np.all(np.isfinite(record)):
        raise RecordError("record holds a value that is not a finite number")
    if record.size % PHASES:
        raise RecordError(
            f"record of {record.size} phase values is not whole cycles of {PHASES}"
        )
    return record.reshape(-1, PHASES)


def lines(pattern: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """Peak amplitudes of the f_spin and 2 f_spin lines of V1..V4 patterns.

    With V_k = m + A1 cos(2 pi (k-1)/4 + phi) + A2 cos(pi (k-1)), we get
    V1 - V3 = 2 A1 cos(phi), V4 - V2 = 2 A1 sin(phi) and V1 - V2 + V3 - V4 = 4 A2.
    """
    v1, v2, v3, v4 = np.moveaxis(np.asarray(pattern, dtype=float), -1, 0)
    fspin = np.hypot(v1 - v3, v2 - v4) / 2
    fspin2 = np.abs(v1 - v2 + v3 - v4) / 4
    return fspin, fspin2


def extract(values) -> Ripple:
    """Mean and ripple lines of a record, and the larger line of each cycle.

    The lines of the whole record are those of its mean pattern, which is the
    record's own DFT at the f_spin and 2 f_spin bins.
    """
    table = cycles(values)
    fspin, fspin2 = lines(table.mean(axis=0))
    each_fspin, each_fspin2 = lines(table)
    return Ripple(
        mean=float(table.mean()),
        fspin=float(fspin),
        fspin2=float(fspin2),
        per_cycle=np.maximum(each_fspin, each_fspin2),
    )


def offsets(values) -> tuple[float, float, float]:
    """V_os1, V_os2 and V_os3 of the record's mean pattern."""
    v1, v2, v3, v4 = cycles(values).mean(axis=0)
    return (v1 - v2) / 2, (v3 - v4) / 2, ((v1 + v2) - (v3 + v4)) / 4


def converge_cycle(per_cycle, limit: float, first_cycle: int = 1) -> int:
    """First cycle after which every cycle's ripple stays within limit.

    Cycles are numbered from first_cycle. A record that never settles gives
    the number after its last cycle.
    """
    ripple = np.asarray(per_cycle, dtype=float)
    if ripple.ndim != 1 or ripple.size == 0:
        raise RecordError("per-cycle ripple must be a non-empty flat sequence")
    if not np.all(np.isfinite(ripple)):
        raise RecordError("per-cycle ripple holds a value that is not a finite number")
    outside = np.flatnonzero(ripple > limit)
    settled = 0 if outside.size == 0 else outside[-1] + 1
    return first_cycle + int(settled)


def read_record(path) -> np.ndarray:
    """Phase values from a text file, one number a line ('#' starts a comment)."""
    text = Path(path).read_text()
    values = []
    for number, line in enumerate(text.splitlines(), 1):
        body = line.split("#", 1)[0].strip()
        if not body:
            continue
        try:
            values.append(float(body))
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number: {line!r}") from None
    cycles(values)
    return np.asarray(values)
