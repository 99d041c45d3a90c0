# ---------------------------------------------------------------------------
# test_measure.py: pin charge figures, signs and settling limits
# ---------------------------------------------------------------------------
from types import SimpleNamespace

import pytest

from gapin import corners, measure
from gapin.cells import State
from gapin.measure import MeasureError
from headers import ramp_header

CORNER = corners.corner("tt_025C_1v80")
VDD    = CORNER.vdd
PEAK   = 1e-4

# Thresholds of 30 % and 80 % make the lower and upper spans unequal.
HEADER = ramp_header(lower=30, derate=0.75, full_scale=0.5)

INVERTER = SimpleNamespace(inputs=["A"], output_level=lambda levels: int(not levels["A"]))
FITS     = {f"{kind}_{edge}": (lambda load: 20e-12) for kind in ("d", "s") for edge in ("rise", "fall")}


@pytest.fixture
def point():
    state = State("A", "switching", {}, "negative_unate")
    return measure.transient(INVERTER, state, FITS, 100e-12, 5e-15, "pincap", "p0", CORNER, HEADER)


def raw_point(**changes):
    # pin charge in F per part, as the source current integral gives it
    rise_1, rise_2, fall_1, fall_2 = 2.0e-15, 2.2e-15, 2.4e-15, 2.6e-15
    raw = {
        "q_rise_1":       -rise_1 * 0.2 * VDD,
        "q_rise_2":       -rise_2 * 0.3 * VDD,
        "q_fall_1":        fall_1 * 0.3 * VDD,
        "q_fall_2":        fall_2 * 0.2 * VDD,
        "q_rise_settled": -2.5e-15 * VDD,
        "q_fall_settled":  2.5e-15 * VDD,
        "q_supply_rise":  -1e-14,
        "q_supply_fall":  -2e-14,
        "i_rise_max":      1e-7,  "i_rise_min": -PEAK,
        "i_fall_max":      PEAK,  "i_fall_min": -1e-7,
        "end_rise_i":      1e-9,  "end_rise_v": 0.0,
        "end_fall_i":     -1e-9,  "end_fall_v": VDD,
        "delay_in_rise":   30e-12,
        "delay_in_fall":   40e-12,
        "slew_in_rise":    60e-12,
        "slew_in_fall":    45e-12,
    }
    raw.update(changes)
    return raw


# ---------------------------------------------------------------------------
# Windows
# ---------------------------------------------------------------------------

def test_windows_in_time_order(point):
    assert point.rails == (0.0, VDD)
    for edge in point.edges:
        starts = [start for _, start, _ in edge.windows[:2]]
        assert starts == sorted(starts)
        assert 0 < edge.t1 < edge.tend < edge.stop and edge.step == pytest.approx(edge.stop / measure.STEPS)
        assert edge.windows[-1][1:] == (edge.t1, edge.tend)


def test_edge_windows(point):
    # thresholds of 30 % and 80 %: the rising edge's parts start at 0.3 tr, the falling one's at 0.2 tr
    rise, fall = point.edge("rise"), point.edge("fall")
    assert (rise.low, rise.high, fall.low, fall.high) == (0.0, VDD, VDD, 0.0)
    assert rise.windows[0][1] - rise.t1 == pytest.approx(0.3 * point.tr)
    assert rise.windows[1][2] - rise.t1 == pytest.approx(0.8 * point.tr)
    assert fall.windows[0][1] - fall.t1 == pytest.approx(0.2 * point.tr)
    assert fall.windows[1][2] - fall.t1 == pytest.approx(0.7 * point.tr)
    assert rise.delay == ("delay_in_rise", "rise", "fall") and fall.slew == ("slew_in_fall", "rise")


def test_crossings():
    assert measure.crossings(HEADER) == pytest.approx([0.2, 0.3, 0.5, 0.7, 0.8])


# ---------------------------------------------------------------------------
# Signs
# ---------------------------------------------------------------------------

def test_signs(point):
    found = measure.figures(point, raw_point(), CORNER, HEADER)
    assert found.rise_1 == pytest.approx(2.0e-15, rel=1e-6, abs=0)
    assert found.rise_2 == pytest.approx(2.2e-15, rel=1e-6, abs=0)
    assert found.fall_1 == pytest.approx(2.4e-15, rel=1e-6, abs=0)
    assert found.fall_2 == pytest.approx(2.6e-15, rel=1e-6, abs=0)
    assert found.rise == pytest.approx((2.0 * 0.2 + 2.2 * 0.3) / 0.5 * 1e-15, rel=1e-6, abs=0)
    assert found.fall == pytest.approx((2.4 * 0.3 + 2.6 * 0.2) / 0.5 * 1e-15, rel=1e-6, abs=0)
    assert found.rise_settled == pytest.approx(2.5e-15, rel=1e-6, abs=0)
    assert found.fall_settled == pytest.approx(2.5e-15, rel=1e-6, abs=0)
    assert found.energy_rise > 0 and found.energy_fall > 0
    assert found.slew_in_rise == pytest.approx(80e-12, rel=1e-6, abs=0)


# ---------------------------------------------------------------------------
# Settling
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("key, sign", [("end_rise_i", 1), ("end_fall_i", -1)])
def test_pin_current_limit(point, key, sign):
    measure.figures(point, raw_point(**{key: sign * 0.99e-3 * PEAK}), CORNER, HEADER)
    with pytest.raises(MeasureError, match="current"):
        measure.figures(point, raw_point(**{key: sign * 1.01e-3 * PEAK}), CORNER, HEADER)


@pytest.mark.parametrize("key, rail, sign", [("end_rise_v", 0.0, 1), ("end_fall_v", VDD, -1)])
def test_output_rail_limit(point, key, rail, sign):
    measure.figures(point, raw_point(**{key: rail + sign * 0.0099 * VDD}), CORNER, HEADER)
    with pytest.raises(MeasureError, match="not within 1% of vdd"):
        measure.figures(point, raw_point(**{key: rail + sign * 0.0101 * VDD}), CORNER, HEADER)


def test_missing_measurement(point):
    raw = raw_point()
    del raw["q_fall_2"]
    with pytest.raises((KeyError, MeasureError)):
        measure.figures(point, raw, CORNER, HEADER)


# A static high level 3 % below the rail settles against the operating point.
def test_static_level(point):
    static = {"A": 0.0, "!A": 0.97 * VDD}
    measure.figures(point, raw_point(end_fall_v=0.97 * VDD), CORNER, HEADER, static)
    with pytest.raises(MeasureError, match="not within 1% of vdd"):
        measure.figures(point, raw_point(end_fall_v=0.97 * VDD), CORNER, HEADER)
    with pytest.raises(MeasureError, match="not within 1% of vdd"):
        measure.figures(point, raw_point(end_fall_v=0.9599 * VDD), CORNER, HEADER, static)


def test_end_current_after_ramp():
    # a ramp far longer than the settling time: the end current is averaged after the ramp only
    state = State("A", "switching", {}, "negative_unate")
    found = measure.transient(INVERTER, state, FITS, 100e-9, 5e-15, "pincap", "p0", CORNER, HEADER)
    for edge in found.edges:
        _, time, span = edge.final
        assert time - span >= edge.t1 + found.tr


def test_ramp_corners():
    values = measure.ramp(1.0, 10.0, 30.0, 0.0, 1.8, [0.2, 0.5, 0.8], holds=[25.0, 40.0])
    times, levels = values[0::2], values[1::2]
    assert times == [0.0, 1.0, 3.0, 6.0, 9.0, 11.0, 25.0, 30.0]
    assert levels == pytest.approx([0.0, 0.0, 0.36, 0.9, 1.44, 1.8, 1.8, 1.8])
    falling = measure.ramp(1.0, 10.0, 30.0, 1.8, 0.0, [0.2, 0.5, 0.8])
    assert falling[1::2] == pytest.approx([1.8, 1.8, 1.44, 0.9, 0.36, 0.0, 0.0])


def test_stretch_keeps_step():
    state = State("A", "switching", {}, "negative_unate")
    first = measure.transient(INVERTER, state, FITS, 100e-12, 5e-15, "pincap", "p0", CORNER, HEADER)
    stretched = measure.transient(INVERTER, state, FITS, 100e-12, 5e-15, "pincap", "p0", CORNER, HEADER, stretch=3)
    for one, other in zip(first.edges, stretched.edges):
        assert other.step == pytest.approx(one.step) and other.window > 4 * one.window
