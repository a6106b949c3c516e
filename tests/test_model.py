from pathlib import Path

import numpy as np
import pytest

from model.logic import LOCKED, Logic
from model.loop import LSB, Plant, simulate, swapped

CASES = Path(__file__).parent / "cases"


def lock_table():
    sequences = [[]]
    for line in (CASES / "lock_decisions.txt").read_text().splitlines():
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        if fields[0] == "reset":
            sequences.append([])
            continue
        sequences[-1].append(fields)
    return sequences


def test_logic_follows_the_lock_table():
    plans = {"pairs": "P", "difference": "D", "common": "C"}
    stages = {"coarse": 0, "settling": 1, "locked": 2}
    for number, sequence in enumerate(lock_table()):
        logic = Logic()
        for row, (plan, first, second, third, *expected) in enumerate(sequence):
            assert plans[logic.plan] == plan, f"sequence {number} row {row}"
            logic.update_pair(first == "+", second == "+")
            logic.update_quad(third == "+")
            assert [logic.c1, logic.c2, logic.c3, stages[logic.stage]] == [int(value) for value in expected], (
                f"sequence {number} row {row}")


# Offsets a third of an LSB off the grid, so that no held difference is exactly zero
@pytest.mark.parametrize("offsets, target", [
    ((0.7583e-3, -0.7583e-3, 0.0, 0.0), (30, 0, 0)),
    ((-0.7583e-3, 0.7583e-3, 0.0, 0.0), (-30, 0, 0)),
    ((0.0, 0.0, 0.5083e-3, -0.5083e-3), (0, 20, 0)),
    ((0.0, 0.0, -0.5083e-3, 0.5083e-3), (0, -20, 0)),
    ((0.3083e-3, 0.3083e-3, -0.3083e-3, -0.3083e-3), (0, 0, 12)),
    ((-0.3083e-3, -0.3083e-3, 0.3083e-3, 0.3083e-3), (0, 0, -12)),
])
def test_each_offset_alone_converges_through_its_own_loop(offsets, target):
    # a little noise breaks the ties that a held difference of exactly zero would leave
    record = simulate(Plant(offsets, noise=2e-6), 48, seed=3)
    assert record.locked[-1]
    assert np.abs(record.counters[-8:] - np.array(target)).max() <= 1
    assert np.all(np.abs(record.error[-8:]) <= 2.5 * LSB)


def test_loop_test_offsets_settle_at_their_counters():
    # V_os1 = 30, V_os2 = 22 and V_os3 = 10 LSB
    record = simulate(Plant((1.0e-3, -0.5e-3, 0.3e-3, -0.8e-3)), 48)
    assert np.abs(record.counters[-8:] - np.array([30, 22, 10])).max() <= 1
    assert 0 < record.lock_cycle < 30


def test_a_linear_field_leaves_the_decisions_alone():
    # A field ramp enters window R of loop 3 and the locked pair's differing s1 and s2 with no
    # net sign, so the counters follow exactly the path they take with no field
    offsets = (1.0083e-3, -0.4917e-3, 0.3083e-3, -0.7917e-3)
    still = simulate(Plant(offsets), 48)
    ramp = simulate(Plant(offsets, field=lambda time: 2.0 * max(time - 100e-6, 0.0)), 48)
    assert np.array_equal(still.counters, ramp.counters)


def test_a_field_step_before_the_lock_is_no_slope():
    offsets = (1.0083e-3, -0.4917e-3, 0.3083e-3, -0.7917e-3)
    still = simulate(Plant(offsets), 48)
    step = simulate(Plant(offsets, field=lambda time: 10e-3), 48)
    assert np.array_equal(still.counters, step.counters)


def test_comparator_polarity_turns_every_second_cycle():
    assert [swapped(cycle) for cycle in range(8)] == [False, True, True, False, False, True, True, False]


def test_a_comparator_offset_is_cancelled_by_the_swap():
    # 2 LSB of decision offset on the pair decisions, without noise
    offsets = (1.0e-3, -0.5e-3, 0.3e-3, -0.8e-3)
    record = simulate(Plant(offsets, offset_pair=2 * LSB, offset_quad=LSB), 64)
    assert np.abs(record.counters[-8:] - np.array([30, 22, 10])).max() <= 2
    assert record.locked[-1]
