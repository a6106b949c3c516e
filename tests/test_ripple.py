import math

import numpy as np
import pytest

from measure.ripple import RecordError, converge_cycle, cycles, extract, lines, offsets, read_record


def pattern(mean=0.0, os1=0.0, os2=0.0, os3=0.0):
    # V1..V4 of one cycle from the three offsets of the loops
    return [mean + os1 + os3, mean - os1 + os3, mean + os2 - os3, mean - os2 - os3]


def record(count=8, **terms):
    return pattern(**terms) * count


# known offsets, amplitudes worked out by hand from the pattern
# V_os1 = 40 uV alone: V = (40, -40, 0, 0), f_spin = hypot(40, -40)/2, 2 f_spin = (40 + 40)/4
def test_os1_alone():
    ripple = extract(record(os1=40e-6))
    assert ripple.fspin == pytest.approx(28.2843e-6, rel=1e-4)
    assert ripple.fspin2 == pytest.approx(20e-6, rel=1e-9)
    assert ripple.mean == pytest.approx(0, abs=1e-15)


# V_os2 = -30 uV alone: V = (0, 0, -30, 30), f_spin = hypot(30, -30)/2, 2 f_spin = |-30 - 30|/4
def test_os2_alone():
    ripple = extract(record(os2=-30e-6))
    assert ripple.fspin == pytest.approx(21.2132e-6, rel=1e-4)
    assert ripple.fspin2 == pytest.approx(15e-6, rel=1e-9)


# V_os3 = 10 uV alone: V = (10, 10, -10, -10), f_spin = hypot(20, 20)/2, no 2 f_spin
def test_os3_alone():
    ripple = extract(record(os3=10e-6))
    assert ripple.fspin == pytest.approx(14.1421e-6, rel=1e-4)
    assert ripple.fspin2 == pytest.approx(0, abs=1e-15)


# all three and a mean: V = (1045, 965, 1010, 980) uV
# f_spin = hypot(1045 - 1010, 965 - 980)/2 = hypot(35, -15)/2, 2 f_spin = (1045 - 965 + 1010 - 980)/4
def test_all_together():
    ripple = extract(record(mean=1000e-6, os1=40e-6, os2=15e-6, os3=5e-6))
    assert ripple.fspin == pytest.approx(math.hypot(35, 15) / 2 * 1e-6, rel=1e-9)
    assert ripple.fspin2 == pytest.approx(27.5e-6, rel=1e-9)
    assert ripple.mean == pytest.approx(1000e-6, rel=1e-12)
    assert offsets(record(mean=1000e-6, os1=40e-6, os2=15e-6, os3=5e-6)) == pytest.approx(
        (40e-6, 15e-6, 5e-6), rel=1e-9
    )


def test_matches_fft_of_the_record():
    values = np.array(record(count=16, mean=-2e-4, os1=12e-6, os2=-7e-6, os3=3e-6))
    spectrum = np.fft.rfft(values) / values.size
    cycles_in_record = values.size // 4
    ripple = extract(values)
    assert ripple.fspin == pytest.approx(2 * abs(spectrum[cycles_in_record]), rel=1e-9)
    assert ripple.fspin2 == pytest.approx(abs(spectrum[2 * cycles_in_record]), rel=1e-9)
    assert ripple.mean == pytest.approx(spectrum[0].real, rel=1e-9)


def test_factor_of_two_and_sign_are_seen():
    ripple = extract(record(mean=-50e-6, os1=40e-6))
    assert ripple.fspin2 != pytest.approx(40e-6, rel=0.1)
    assert ripple.fspin2 != pytest.approx(10e-6, rel=0.1)
    assert ripple.mean < 0
    assert offsets(record(os1=-40e-6))[0] == pytest.approx(-40e-6)


def test_swapped_phase_order_changes_the_answer():
    values = np.array(record(os1=40e-6, os3=10e-6)).reshape(-1, 4)
    swapped = values[:, [0, 2, 1, 3]].ravel()
    plain = extract(values.ravel())
    other = extract(swapped)
    assert (other.fspin, other.fspin2) != pytest.approx((plain.fspin, plain.fspin2), rel=0.05)


@pytest.mark.parametrize(
    "terms, larger",
    [
        ({"os3": 30e-6}, "fspin"),
        ({"os1": 20e-6, "os2": 20e-6}, "fspin2"),
    ],
)
def test_larger_line_either_way(terms, larger):
    ripple = extract(record(**terms))
    assert ripple.larger == getattr(ripple, larger)
    other = "fspin2" if larger == "fspin" else "fspin"
    assert ripple.larger > getattr(ripple, other)


def test_per_cycle_ripple_follows_each_cycle():
    values = record(count=2, os1=80e-6) + record(count=2, os1=4e-6)
    ripple = extract(values)
    assert ripple.per_cycle == pytest.approx([56.5685e-6, 56.5685e-6, 2.82843e-6, 2.82843e-6], rel=1e-4)


@pytest.mark.parametrize(
    "values",
    [
        record(count=3, os1=1e-6)[:-1],
        record(count=3, os1=1e-6)[:-3],
        [],
        [1e-6, float("nan"), 0.0, 0.0],
        [1e-6, "garbled", 0.0, 0.0],
        [[1e-6, 0.0, 0.0, 0.0]],
    ],
    ids=["truncated by one", "truncated by three", "empty", "nan", "text", "nested"],
)
def test_bad_records_fail(values):
    with pytest.raises(RecordError):
        extract(values)


def test_lines_of_one_pattern():
    fspin, fspin2 = lines(np.array([1.0, 0.0, -1.0, 0.0]))
    assert fspin == pytest.approx(1.0)
    assert fspin2 == pytest.approx(0.0)


def test_converge_cycle():
    per_cycle = [500e-6, 300e-6, 120e-6, 90e-6, 80e-6, 95e-6]
    assert converge_cycle(per_cycle, 100e-6) == 4
    assert converge_cycle(per_cycle, 100e-6, first_cycle=3) == 6
    assert converge_cycle([10e-6, 150e-6, 10e-6, 10e-6], 100e-6) == 3


def test_converge_cycle_never_settled():
    assert converge_cycle([50e-6, 50e-6, 150e-6], 100e-6) == 4
    assert converge_cycle([500e-6] * 5, 100e-6, first_cycle=2) == 7


def test_converge_cycle_refuses_garbage():
    with pytest.raises(RecordError):
        converge_cycle([], 100e-6)
    with pytest.raises(RecordError):
        converge_cycle([1e-6, float("nan")], 100e-6)


def test_read_record(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("# phase values\n1e-3\n2e-3\n\n3e-3\n4e-3 # phase 4\n")
    assert read_record(good) == pytest.approx([1e-3, 2e-3, 3e-3, 4e-3])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1e-3\n2e-3\nv(outp)\n4e-3\n")
    with pytest.raises(RecordError, match="garbled.txt:3"):
        read_record(garbled)
    short = tmp_path / "short.txt"
    short.write_text("1e-3\n2e-3\n3e-3\n")
    with pytest.raises(RecordError, match="whole cycles"):
        read_record(short)
    with pytest.raises(FileNotFoundError):
        read_record(tmp_path / "missing.txt")
