# ---------------------------------------------------------------------------
# test_disable.py: disable time from the driver current
# ---------------------------------------------------------------------------
from types import SimpleNamespace

import numpy as np
import pytest

from gapin import disable
from gapin.disable import DisableError

LOAD  = 10e-15
OHMS  = 80e3
VDD   = 1.8
TAU   = LOAD * OHMS


def falling_release(turn_off=100e-12, count=4001, stop=3e-9):
    """A driver that holds 1.8 V against a pull to ground and stops at turn_off: before it the
    current is the pull's, after it none, so the load then falls as exp(-t/RC)."""
    times = np.linspace(0.0, stop, count)
    current = np.where(times < turn_off, VDD / OHMS, 0.0)
    return times, current


def test_reconstruct_at_rest_and_decay():
    times, current = falling_release()
    volts = disable.reconstruct(times, current, LOAD, OHMS, 0.0)
    assert volts[0] == pytest.approx(VDD) and volts[100] == pytest.approx(VDD, rel=1e-6)
    later = np.searchsorted(times, 100e-12 + TAU)
    assert volts[later] == pytest.approx(VDD * np.exp(-1), rel=2e-3)


def test_release_time_by_hand():
    # 10 % of 1.8 V below the driven level is reached after RC ln(1/0.9) past the turn-off
    times, current = falling_release()
    volts = disable.reconstruct(times, current, LOAD, OHMS, 0.0)
    found = disable.release_time(times, volts, 50e-12, -0.18)
    assert found == pytest.approx(100e-12 + TAU * np.log(1 / 0.9), rel=5e-3)


def test_release_time_rising():
    times = np.linspace(0.0, 1e-9, 1001)
    volts = np.where(times < 0.2e-9, 0.05, 0.05 + (times - 0.2e-9) * 1e9)
    assert disable.release_time(times, volts, 0.0, 0.18) == pytest.approx(0.38e-9, rel=1e-6)


def test_release_never_reached():
    times = np.linspace(0.0, 1e-9, 101)
    with pytest.raises(DisableError, match="never moves"):
        disable.release_time(times, np.full(101, 1.8), 0.0, -0.18)


@pytest.mark.parametrize("case", ["short", "unordered", "unequal"])
def test_reconstruct_refuses(case):
    times, current = [0.0, 1e-12, 2e-12], [1e-6, 1e-6, 1e-6]
    if case == "short":
        times, current = times[:2], current[:2]
    elif case == "unordered":
        times = [0.0, 2e-12, 1e-12]
    else:
        current = current[:2]
    with pytest.raises(DisableError):
        disable.reconstruct(times, current, LOAD, OHMS, 0.0)


def test_samples_all_present():
    values = {"count": 3.0, "t0": 0.0, "t1": 1.0, "t2": 2.0, "i0": 5.0, "i1": 6.0, "i2": 7.0}
    assert disable.samples(values) == ([0.0, 1.0, 2.0], [5.0, 6.0, 7.0])
    del values["i1"]
    with pytest.raises(DisableError, match="1 of 3"):
        disable.samples(values)
    with pytest.raises(DisableError, match="no sample count"):
        disable.samples({"t0": 0.0})


def row(written, measured=100e-12, other=200e-12):
    return disable.Row("hd", "tt_025C_1v80", "ebufn_2", "cell_fall", 100e-12, 5e-15, written, measured, other)


@pytest.mark.parametrize("measured, step", [(100e-12, 5e-12), (20e-12, 2e-12), (-100e-12, 5e-12)])
@pytest.mark.parametrize("sign", [1, -1])
def test_bound_just_past(measured, step, sign):
    assert row(measured + sign * 0.99 * step, measured).passed
    assert not row(measured + sign * 1.01 * step, measured).passed


def test_factor_two_and_swap_fail():
    # a doubled table and the other edge's table both miss the driver-current figure
    assert not row(200e-12).passed
    assert row(100e-12, other=200e-12).swap_caught and not row(100e-12, other=103e-12).swap_caught
    assert not row(200e-12, other=100e-12).passed


def test_edges_of_a_buffer():
    cell = SimpleNamespace(name="ebufn_2", function="(A)", three_state="(TE_B)", inputs={"A": 0, "TE_B": 0})
    assert disable.edges(cell) == [("cell_rise", "TE_B", "A", 0, 1), ("cell_fall", "TE_B", "A", 1, 0)]
    inverting = SimpleNamespace(name="einvn_1", function="(!A)", three_state="(TE_B)", inputs={"A": 0, "TE_B": 0})
    assert disable.edges(inverting) == [("cell_rise", "TE_B", "A", 1, 1), ("cell_fall", "TE_B", "A", 0, 0)]
    wide = SimpleNamespace(name="x", function="(A&B)", three_state="(TE_B)", inputs={"A": 0, "B": 0, "TE_B": 0})
    with pytest.raises(DisableError):
        disable.edges(wide)


def test_grid_point_where_the_edges_differ_most():
    # tables in ns over slew and load in s and F, as readback gives them; every entry differs
    from gapin import table
    slews, loads = np.array([10e-12, 20e-12, 40e-12]), np.array([1e-15, 2e-15, 4e-15])
    own = table.Table(slews, loads, np.array([[0.10, 0.11, 0.13], [0.12, 0.14, 0.17], [0.15, 0.18, 0.22]]))
    other = table.Table(slews, loads, np.array([[0.10, 0.12, 0.12], [0.30, 0.14, 0.16], [0.16, 0.19, 0.20]]))
    assert disable.grid_point(own, other) == (20e-12, 1e-15)
    assert disable.grid_point(other, own) == (20e-12, 1e-15)


def test_edges_refuse_active_high_release():
    cell = SimpleNamespace(name="ebufn_2", function="(A)", three_state="(!TE)", inputs={"A": 0, "TE": 0})
    with pytest.raises(DisableError, match="releases the output when high"):
        disable.edges(cell)
