# ---------------------------------------------------------------------------
# test_measure.py: pin charge figures, signs and settling limits
# ---------------------------------------------------------------------------
from types import SimpleNamespace

import pytest

from gapin import corners, edge as input_edges, measure, spice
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


# ---------------------------------------------------------------------------
# Three-state cell
# ---------------------------------------------------------------------------

class Buffer(SimpleNamespace):
    def driven(self, levels):
        return not levels["TE_B"]


EBUFN = Buffer(inputs=["A", "TE_B"], output="Z", three_state="(TE_B)",
               output_level=lambda levels: int(levels["A"]))
PULL  = 80e3


def three_state_point(state, group="grid"):
    return measure.transient(EBUFN, state, [FITS], 100e-12, 5e-15, group, "t0", CORNER, HEADER, pull=PULL)


def test_enable_pin_edges():
    # the releasing edge keeps the pull on and is timed by the release; the enabling edge follows
    # a prelude that drives, releases and pulls the output, and is timed as a delay
    state = State("TE_B", "switching", {"A": 1}, "negative_unate", pull="down", function="((A))&!((TE_B))")
    point = three_state_point(state)
    rise, fall = point.edge("rise"), point.edge("fall")
    assert rise.release == ("release_in_rise", "fall", pytest.approx(-0.1 * VDD)) and rise.delay is None
    assert rise.released and not fall.released
    assert rise.sources["PULLG"] == [0.0, 1 / PULL, rise.tend, 1 / PULL]
    # the prelude adds four delays and slews before the enabling edge, here 4 x 40 ps
    assert fall.t1 == pytest.approx(rise.t1 + 160e-12)
    source = fall.sources["TE_B"]
    assert source[:6] == [0.0, 0.0, 0.1 * fall.t1, 0.0, 0.12 * fall.t1, VDD] and source[6:8] == [fall.t1, VDD]
    let_go = fall.sources["PULLG"]
    assert let_go[1] == 0.0 and let_go[5] > 0 and let_go[8] < fall.t1 and let_go[9] == 0.0
    assert let_go[5] == pytest.approx(10 * (5e-15 + 20e-15) / (0.63 * fall.t1))
    assert fall.delay == ("delay_in_fall", "fall", "rise") and fall.release is None
    assert rise.sources["PULL"][1] == 0.0 and point.rails == (0.0, VDD)
    assert "release_in_rise" in point.expected_keys() and "delay_in_fall" in point.expected_keys()


def test_enabling_edge_takes_the_last_crossings():
    # a floating output can drift past a threshold before the driver turns on, so only the
    # enabling edge of a three-state cell takes the last crossing, and the deck says so
    state = State("TE_B", "switching", {"A": 0}, "positive_unate", pull="up", function="((A))|((TE_B))")
    point = three_state_point(state)
    rise, fall = point.edge("rise"), point.edge("fall")
    assert fall.crossing == "LAST" and rise.crossing == "1"
    text = spice.render("decks/group_transient.sp.j2", point=point, integrator_farads=1e-12)
    enabling = [line for line in text.split("pin falls")[1].splitlines() if line.startswith("meas tran")]
    delay = next(line for line in enabling if line.startswith("meas tran d "))
    slew = next(line for line in enabling if line.startswith("meas tran s "))
    assert delay.endswith("fall=LAST") and delay.count("LAST") == 1
    assert slew.count("fall=LAST") == 2
    ordinary = measure.transient(INVERTER, State("A", "switching", {}, "negative_unate"), FITS, 100e-12, 5e-15,
                                 "grid", "g0", CORNER, HEADER)
    assert {edge.crossing for edge in ordinary.edges} == {"1"}
    assert "LAST" not in spice.render("decks/group_transient.sp.j2", point=ordinary, integrator_farads=1e-12)


def test_pull_up_state_times_the_other_edges():
    state = State("TE_B", "switching", {"A": 0}, "positive_unate", pull="up", function="((A))|((TE_B))")
    point = three_state_point(state)
    assert point.edge("rise").release == ("release_in_rise", "rise", pytest.approx(0.1 * VDD))
    assert point.edge("fall").delay == ("delay_in_fall", "fall", "fall")
    assert point.edge("rise").sources["PULL"][1] == VDD and point.rails == (VDD, 0.0)


def released_raw(rest_rise, rest_fall):
    return raw_point(rest_rise=rest_rise, rest_fall=rest_fall, end_rise_v=VDD, end_fall_v=0.0)


@pytest.mark.parametrize("key", ["rest_rise", "rest_fall"])
@pytest.mark.parametrize("sign", [1, -1])
def test_driver_off_assertion(key, sign):
    # the released output is driven by the holder; a current at rest past 1 nA fails the point
    point = three_state_point(State("Z", "off", {"A": 1, "TE_B": 1}))
    assert point.edge("rise").sources["HOLD"][1] == 0.0 and point.edge("fall").sources["HOLD"][1] == VDD
    within = {"rest_rise": 0.0, "rest_fall": 0.0, key: sign * 0.99e-9}
    found = measure.figures(point, released_raw(**within), CORNER, HEADER)
    assert found.rise > 0
    past = {"rest_rise": 0.0, "rest_fall": 0.0, key: sign * 1.01e-9}
    with pytest.raises(measure.DriverOnError, match="driver-off assertion failed"):
        measure.figures(point, released_raw(**past), CORNER, HEADER)


def test_driver_off_needs_its_rest_current():
    point = three_state_point(State("Z", "off", {"A": 0, "TE_B": 1}))
    raw = released_raw(0.0, 0.0)
    del raw["rest_fall"]
    with pytest.raises(KeyError):
        measure.figures(point, raw, CORNER, HEADER)


def test_release_figure_and_drift():
    # a released output still drifting towards its pull is not judged against a rail
    state = State("TE_B", "switching", {"A": 1}, "negative_unate", pull="down", function="((A))&!((TE_B))")
    point = three_state_point(state)
    raw = raw_point(end_rise_v=0.9, end_fall_v=VDD, release_in_rise=-12e-12)
    static = {"A&!TE_B": VDD, "A&TE_B": 0.02}
    found = measure.figures(point, raw, CORNER, HEADER, static=static)
    assert found.release_in_rise == -12e-12 and found.delay_in_fall == 40e-12
    with pytest.raises(MeasureError, match="after the fall edge"):
        measure.figures(point, {**raw, "end_fall_v": 0.9}, CORNER, HEADER, static=static)


@pytest.mark.parametrize("pull, key, level", [("down", "!A&TE_B", 0.03), ("up", "!A&TE_B@up", VDD - 0.03)])
def test_released_level_by_pull(pull, key, level):
    # a holding state settles to the operating point of its own pull, which leakage moves off the rail
    function = "((A))&!((TE_B))" if pull == "down" else "((A))|((TE_B))"
    state = State("A", "holding", {"TE_B": 1}, pull=pull, function=function)
    point = three_state_point(state)
    static = {"!A&TE_B": 0.03, "A&TE_B": 0.03, "!A&TE_B@up": VDD - 0.03, "A&TE_B@up": VDD - 0.03}
    raw = raw_point(end_rise_v=level, end_fall_v=level)
    measure.figures(point, raw, CORNER, HEADER, static=static)
    with pytest.raises(MeasureError, match="not within"):
        measure.figures(point, {**raw, "end_fall_v": VDD - level}, CORNER, HEADER, static=static)


def test_pull_sized_by_slowest_slope():
    fits = [{"d_rise": SimpleNamespace(slope=4e3), "d_fall": SimpleNamespace(slope=9e3)},
            {"d_rise": SimpleNamespace(slope=7e3), "d_fall": SimpleNamespace(slope=2e3)}]
    assert measure.pull_ohms(fits) == pytest.approx(90e3)
    assert measure.pull_ohms(fits[::-1]) == pytest.approx(90e3)
    with pytest.raises(MeasureError):
        measure.pull_ohms([])


def test_holding_state_held_at_its_rail():
    state = State("A", "holding", {"TE_B": 1}, pull="up", function="((A))|((TE_B))")
    point = three_state_point(state)
    for edge in point.edges:
        assert edge.sources["PULLG"] == [0.0, 1 / measure.HOLD_OHMS, edge.tend, 1 / measure.HOLD_OHMS]
        assert edge.sources["PULL"][1] == VDD


def test_released_output_judged_at_rest_not_by_its_tail():
    # a current still half its peak at the end of the window passes a released output's point,
    # whose settled value is not written, and fails an input's
    point = three_state_point(State("Z", "off", {"A": 0, "TE_B": 1}))
    raw = {**released_raw(0.0, 0.0), "end_rise_i": 0.5 * PEAK, "end_fall_i": -0.5 * PEAK}
    measure.figures(point, raw, CORNER, HEADER)
    state = State("A", "switching", {"TE_B": 0}, "positive_unate")
    data = measure.transient(EBUFN, state, FITS, 100e-12, 5e-15, "grid", "t1", CORNER, HEADER, pull=PULL)
    with pytest.raises(MeasureError, match="pin current after the rise edge"):
        measure.figures(data, {**raw_point(end_rise_v=VDD, end_fall_v=0.0), "end_rise_i": 0.5 * PEAK},
                        CORNER, HEADER, static={"A&!TE_B": VDD, "!A&!TE_B": 0.0})


def test_released_output_takes_the_corner_edge():
    # below threshold the holder drives the released output with the corner's shaped edge, whose
    # slew-threshold time is the requested slew, not a ramp stretched over the shape's full time
    shape = input_edges.InputEdge("gate", (0.0, 0.2, 0.5, 0.8, 1.0), (0.0, 0.1, 0.5, 1.1, 2.0))
    header = SimpleNamespace(**vars(HEADER), input_edge=shape)
    point = measure.transient(EBUFN, State("Z", "off", {"A": 0, "TE_B": 1}), [FITS], 100e-12, 5e-15, "grid",
                              "t0", CORNER, header, pull=PULL)
    measured = 100e-12 * HEADER.slew_derate_from_library
    for edge in point.edges:
        source = edge.sources["HOLD"]
        times, levels = source[0::2], source[1::2]
        low = edge.low + 0.3 * (edge.high - edge.low)
        high = edge.low + 0.8 * (edge.high - edge.low)
        crossed = [time for time, level in zip(times, levels) if level in (pytest.approx(low), pytest.approx(high))]
        assert crossed[1] - crossed[0] == pytest.approx(shape.time_at(0.8, measured) - shape.time_at(0.3, measured))
        assert times[levels.index(edge.high)] == pytest.approx(edge.t1 + shape.full_scale(measured))
