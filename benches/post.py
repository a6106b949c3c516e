"""Figures of the loop and track testbenches from their waveform files."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.record import (  # noqa: E402
    CLOCK,
    CYCLE,
    PHASE,
    counter_states,
    falling_edges,
    hold_instants,
    phase_values,
    read_columns,
    samples_at,
    select,
    settle_time,
    window_means,
)
from measure.error import phase_errors, worst_after  # noqa: E402
from measure.ripple import RecordError, converge_cycle, extract  # noqa: E402

GAIN = 100.0
SENSITIVITY = 100.0
RIPPLE_LIMIT = 100e-6

# The loops must have settled before the ripple window opens. A record that does not show it
# reports convergence beyond the 40-cycle row. The whole-circuit testbenches check first at cycle 16.
UNSETTLED = 41
SHORTEST = 16


def span_mean(time, value, starts, numbers, first, last):
    begin = starts[np.flatnonzero(numbers == first)[0]]
    end = starts[np.flatnonzero(numbers == last)[0]] + CYCLE
    return window_means(time, value, [begin], end - begin)[0]


def ripple_window(numbers):
    """The record's last eight cycles, which the testbench ends once the loops have settled."""
    last = int(numbers[-1])
    if last < SHORTEST:
        raise RecordError(f"the record ends at cycle {last}, before the first check at cycle {SHORTEST}")
    return last - 7, last


def loop(run):
    """Figures over the record's last eight cycles, which the testbench ends once the loops have settled."""
    wave = read_columns(run / "loop.txt", ["time", "vout", "track0", "vdd"])
    values, numbers, _ = phase_values(wave["time"], wave["vout"] / GAIN, wave["track0"], wave["vdd"].max() / 2)
    first, last = ripple_window(numbers)
    settled = extract(select(values, numbers, first, last))
    every = extract(select(values, numbers, numbers[0], last))
    converge = converge_cycle(every.per_cycle, RIPPLE_LIMIT, first_cycle=int(numbers[0]))
    return {
        "ripple_fspin_uv": settled.fspin * 1e6,
        "ripple_2fspin_uv": settled.fspin2 * 1e6,
        "offset_uv": abs(settled.mean) * 1e6,
        "converge_cycles": converge if converge <= first else max(converge, UNSETTLED),
    }


def track(run):
    """Figures over the record's last eight cycles."""
    wave = read_columns(run / "track.txt", ["time", "vout", "track0", "vdd", "iplate", "isupply", "field"])
    time = wave["time"]
    values, numbers, starts = phase_values(time, wave["vout"], wave["track0"], wave["vdd"].max() / 2)
    first, last = ripple_window(numbers)
    window = select(values, numbers, first, last)
    ripple = extract(window / GAIN)
    plate = span_mean(time, wave["iplate"], starts, numbers, first, last)
    field = span_mean(time, wave["field"], starts, numbers, first, last)
    supply = span_mean(time, wave["isupply"], starts, numbers, first, last)
    return {
        "ripple_uv": ripple.larger * 1e6,
        "gain": ripple.mean * GAIN / (SENSITIVITY * plate * field),
        "supply_ma": supply * 1e3,
    }


def field(run, first=17):
    wave = read_columns(run / "field.txt", ["time", "vout", "track0", "vdd", "hall"])
    errors, numbers = phase_errors(wave["time"], wave["vout"], wave["hall"], wave["track0"], wave["vdd"].max() / 2, GAIN)
    every = extract(errors.ravel())
    converge = converge_cycle(every.per_cycle, RIPPLE_LIMIT, first_cycle=int(numbers[0]))
    window, single = worst_after(errors, numbers, first)
    return {
        "field_ripple_uv": window * 1e6,
        "field_cycle_uv": single * 1e6,
        "field_converge_cycles": converge,
    }


def field_after(run):
    return field(run, first=24)


def release(run):
    """Loop figures, and the counters of every cycle written to counters.txt."""
    figures = loop(run)
    names = ["sign"] + [f"mag{bit}" for bit in range(7)]
    wave = read_columns(run / "codes.txt", ["time", "track0", "vdd", *names])
    threshold = wave["vdd"].max() / 2
    states, numbers = counter_states(wave["time"], wave["sign"], [wave[f"mag{bit}"] for bit in range(7)],
                                     wave["track0"], threshold)
    lines = ["cycle c1 c2 c3 c1+c2"] + [f"{n} {c1:g} {c2:g} {c3:g} {c1 + c2:g}" for n, (c1, c2, c3) in zip(numbers, states)]
    (run / "counters.txt").write_text("\n".join(lines) + "\n")
    c1, c2, c3 = states[-1]
    figures.update({"c1": c1, "c2": c2, "c3": c3})
    return figures


def startup(run):
    names = ["time", "vdd", "track0", "iplate", "otap", "otan", "vgp", "vgn"]
    wave = read_columns(run / "startup.txt", names)
    instants = hold_instants(wave["time"], wave["track0"], wave["vdd"].max() / 2)
    instants = instants[instants > 0.5e-6]
    plate, op, on, vgp, vgn = (samples_at(wave["time"], wave[name], instants) for name in names[3:])
    common = (op + on) / 2
    settle = settle_time(instants, [plate, common, vgp, vgn], [(0, 0.01), (10e-3, 0), (10e-3, 0), (10e-3, 0)])
    return {
        "settle_us": settle * 1e6,
        "plate_ma": float(np.mean(plate[-4:])) * 1e3,
        "ota_dc_diff_mv": abs(float(np.mean((op - on)[-4:]))) * 1e3,
    }


def edge(run, cycle=5):
    names = ["time", "vdd", "track0", "otap", "otan", "vgp", "vgn"]
    wave = read_columns(run / "edge.txt", names)
    time = wave["time"]
    holds = falling_edges(time, wave["track0"], wave["vdd"].max() / 2)
    if holds.size < cycle:
        raise RecordError(f"the record holds {holds.size} cycles, not {cycle}")
    phase_starts = holds[cycle - 1] - 15.5 * CLOCK + PHASE * np.arange(4)
    output = np.abs(wave["otap"] - wave["otan"])
    ground = np.abs(wave["vgp"] - wave["vgn"])
    ota, step = 0.0, 0.0
    for start in phase_starts:
        inside = (time >= start) & (time <= start + 2 * CLOCK)
        if np.count_nonzero(inside) < 10:
            raise RecordError("too few samples in clocks 0 and 1 of a phase")
        ota = max(ota, float(output[inside].max()))
        step = max(step, float(ground[inside].max()))
    return {"ota_peak_mv": ota * 1e3, "vg_step_mv": step * 1e3}


BENCHES = {
    "loop": loop,
    "track": track,
    "field": field,
    "field_after": field_after,
    "release": release,
    "startup": startup,
    "edge": edge,
}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        sys.exit(f"usage: post.py {{{'|'.join(BENCHES)}}}")
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    figures = BENCHES[argv[1]](run)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
