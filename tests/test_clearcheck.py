# ---------------------------------------------------------------------------
# test_clearcheck.py: dfrtp_1's clear arc against a direct run
# ---------------------------------------------------------------------------
import pytest

from gapin import clearcheck
from gapin.constraintcheck import ConstraintError, Table

INDEX_1 = (0.01, 0.1, 1.0)
INDEX_2 = (0.001, 0.01, 0.1)


def tables(transition_index=INDEX_1):
    delay = Table(INDEX_1, INDEX_2, ((0.20, 0.25, 0.40), (0.22, 0.30, 0.45), (0.30, 0.38, 0.60)))
    transition = Table(transition_index, INDEX_2, ((0.03, 0.06, 0.30), (0.04, 0.08, 0.32), (0.09, 0.12, 0.40)))
    clock = Table(INDEX_1, INDEX_2, ((0.33, 0.36, 0.50), (0.35, 0.41, 0.55), (0.43, 0.49, 0.71)))
    return {("Q", "clear", "RESET_B", "cell_fall"): delay,
            ("Q", "clear", "RESET_B", "fall_transition"): transition,
            ("Q", "rising_edge", "CLK", "cell_fall"): clock}


def test_point_is_the_middle_grid_point():
    slew, load, (delay, transition), swapped = clearcheck.point(tables())
    assert slew == pytest.approx(0.1e-9) and load == pytest.approx(0.01e-12)
    assert delay == pytest.approx(0.30e-9) and transition == pytest.approx(0.08e-9)
    assert swapped == pytest.approx(0.41e-9)


def test_point_refuses_tables_on_other_grids():
    with pytest.raises(clearcheck.ClearError):
        clearcheck.point(tables(transition_index=(0.01, 0.2, 1.0)))


def test_point_needs_the_clear_arc():
    found = tables()
    del found[("Q", "clear", "RESET_B", "cell_fall")]
    with pytest.raises(ConstraintError):
        clearcheck.point(found)


@pytest.mark.parametrize("simulated, written, passed", [
    (100e-12, 105.0e-12, True), (100e-12, 105.1e-12, False), (100e-12, 94.9e-12, False),
    (10e-12, 11.99e-12, True), (10e-12, 12.01e-12, False), (10e-12, 7.99e-12, False)])
def test_bound_is_five_percent_or_two_picoseconds(simulated, written, passed):
    assert clearcheck.within(written, simulated) is passed


def test_a_planted_value_within_the_bound_is_a_miss():
    row = clearcheck.Row("cell_fall", 100e-12, 100e-12, [("twice", 200e-12), ("near", 103e-12)])
    assert row.passed and not row.caught
    assert clearcheck.Row("cell_fall", 100e-12, 100e-12, [("twice", 200e-12)]).caught


def test_judge_refuses_a_q_that_was_not_set():
    values = {"clear": {"q_before": 0.3, "q_end": 0.0, "delay": 1e-10, "slew": 5e-11}}
    with pytest.raises(clearcheck.ClearError):
        clearcheck.judge(values, 1.8, 1.0, (1e-10, 5e-11), 2e-10)


def test_judge_refuses_a_q_that_was_not_cleared():
    values = {"clear": {"q_before": 1.8, "q_end": 1.0, "delay": 1e-10, "slew": 5e-11}}
    with pytest.raises(clearcheck.ClearError):
        clearcheck.judge(values, 1.8, 1.0, (1e-10, 5e-11), 2e-10)


def test_judge_divides_the_measured_slew_by_the_derate():
    values = {"clear": {"q_before": 1.8, "q_end": 0.0, "delay": 1e-10, "slew": 3e-11}}
    rows = clearcheck.judge(values, 1.8, 0.75, (1e-10, 4e-11), 2e-10)
    assert rows[1].simulated == pytest.approx(4e-11) and rows[1].passed
