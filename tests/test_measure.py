# ---------------------------------------------------------------------------
# test_measure.py: pin charge figures, signs and settling limits
# ---------------------------------------------------------------------------
from types import SimpleNamespace

import pytest

from gapin import corners, measure
from gapin.cells import State
from gapin.measure import MeasureError

CORNER = corners.corner("tt_025C_1v80")
VDD    = CORNER.vdd
PEAK   = 1e-4

# Thresholds of 30 % and 80 % make the lower and upper spans unequal.
HEADER = SimpleNamespace(
    slew_lower_threshold_pct_rise=30,
    slew_upper_threshold_pct_rise=80,
    slew_derate_from_library=0.75,
    input_threshold_pct_rise=50,
    output_threshold_pct_rise=50,
    ramp_full_scale=lambda slew: slew / 0.5,
)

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
    starts = [start for _, start, _ in point.windows[:4]]
    assert starts == sorted(starts)
    assert point.t1 < point.t2 < point.tend < point.stop


# ---------------------------------------------------------------------------
# Signs
# ---------------------------------------------------------------------------

def test_signs(point):
    found = measure.figures(point, raw_point(), CORNER, HEADER)
    assert found.rise_1 == pytest.approx(2.0e-15)
    assert found.rise_2 == pytest.approx(2.2e-15)
    assert found.fall_1 == pytest.approx(2.4e-15)
    assert found.fall_2 == pytest.approx(2.6e-15)
    assert found.rise == pytest.approx((2.0 * 0.2 + 2.2 * 0.3) / 0.5 * 1e-15)
    assert found.fall == pytest.approx((2.4 * 0.3 + 2.6 * 0.2) / 0.5 * 1e-15)
    assert found.rise_settled == pytest.approx(2.5e-15)
    assert found.fall_settled == pytest.approx(2.5e-15)
    assert found.energy_rise > 0 and found.energy_fall > 0
    assert found.slew_in_rise == pytest.approx(80e-12)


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
    with pytest.raises(MeasureError, match="within 1 %"):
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
    with pytest.raises(MeasureError, match="within 1 %"):
        measure.figures(point, raw_point(end_fall_v=0.97 * VDD), CORNER, HEADER)
    with pytest.raises(MeasureError, match="within 1 %"):
        measure.figures(point, raw_point(end_fall_v=0.9599 * VDD), CORNER, HEADER, static)
