# ---------------------------------------------------------------------------
# test_flop.py: flip-flop preludes, searches and judging
# ---------------------------------------------------------------------------
from types import SimpleNamespace

import pytest

from gapin import cells, flop, measure, probe
from gapin.cells import CellError, FlopRule, PinRule, State

RULE = FlopRule(clock="CLK", data="D", clear="RESET_B")
STEP = 1e-9


def level_at(start, events, pin, time):
    """Level of a pin after its prelude events up to a time."""
    level = start[pin]
    for when, value in events[pin]:
        if when <= time:
            level = value
    return level


# ---------------------------------------------------------------------------
# Preludes
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("clock", (0, 1))
@pytest.mark.parametrize("data", (0, 1))
@pytest.mark.parametrize("stored", (0, 1))
def test_prelude_reaches_every_released_state(clock, data, stored):
    before = {"CLK": clock, "D": data, "RESET_B": 1}
    levels, events, edge = flop.prelude(RULE, before, stored, STEP)
    assert levels["RESET_B"] == 0
    assert all(level_at(levels, events, pin, edge) == level for pin, level in before.items())

    # Q follows D at each rising clock edge once the clear is released
    q, clock_level = 0, levels["CLK"]
    for time in sorted({when for items in events.values() for when, _ in items}):
        rising = level_at(levels, events, "CLK", time) == 1 and clock_level == 0
        if rising and level_at(levels, events, "RESET_B", time):
            q = level_at(levels, events, "D", time - STEP / 2)
        clock_level = level_at(levels, events, "CLK", time)
    assert q == stored
    assert all(when < edge for items in events.values() for when, _ in items)


@pytest.mark.parametrize("clock", (0, 1))
@pytest.mark.parametrize("data", (0, 1))
def test_prelude_holds_d_from_the_operating_point_without_a_capture(clock, data):
    levels, events, _ = flop.prelude(RULE, {"CLK": clock, "D": data, "RESET_B": 1}, 0, STEP)
    assert levels["D"] == data and events["D"] == [] and events["CLK"] == []


def test_prelude_keeps_the_clear_asserted():
    levels, events, edge = flop.prelude(RULE, {"CLK": 1, "D": 1, "RESET_B": 0}, 0, STEP)
    assert events["RESET_B"] == []
    assert level_at(levels, events, "CLK", edge) == 1 and level_at(levels, events, "D", edge) == 1


def test_prelude_refuses_a_set_q_under_the_clear():
    with pytest.raises(flop.FlopError):
        flop.prelude(RULE, {"CLK": 0, "D": 0, "RESET_B": 0}, 1, STEP)


def test_steps_pwl_ramps_each_event():
    pairs = flop.steps_pwl(0, [(1e-9, 1), (3e-9, 0)], 0.1e-9, 1.8, 5e-9)
    assert pairs == pytest.approx([0.0, 0.0, 1e-9, 0.0, 1.1e-9, 1.8, 3e-9, 1.8, 3.1e-9, 0.0, 5e-9, 0.0])


# ---------------------------------------------------------------------------
# States and tables
# ---------------------------------------------------------------------------

def test_flop_states_follow_the_plan():
    clock = flop_states("CLK", ("switching", "holding"))
    assert {(s.kind, s.levels["D"], s.stored) for s in clock} == {
        ("switching", 1, 0), ("switching", 0, 1), ("holding", 0, 0), ("holding", 1, 1)}
    data = flop_states("D", ("holding",))
    assert {(s.kind, s.levels["CLK"]) for s in data} == {("holding", 0), ("holding", 1)}
    clear = flop_states("RESET_B", ("switching", "holding"))
    assert {(s.kind, s.stored) for s in clear} == {("switching", 1), ("holding", 0)}


def test_undeclared_class_stops_the_build():
    with pytest.raises(CellError):
        flop_states("D", ("switching", "holding"))


def flop_states(pin, classes):
    return cells.flop_states(RULE, pin, PinRule(classes))


def test_arc_tables_name_the_edge_that_moves_q():
    rising = State("CLK", "switching", {"D": 1, "RESET_B": 1}, "non_unate", stored=0)
    falling = State("CLK", "switching", {"D": 0, "RESET_B": 1}, "non_unate", stored=1)
    clear = State("RESET_B", "switching", {"CLK": 0, "D": 0}, "positive_unate", stored=1)
    assert flop.arc_tables(RULE, rising) == {"cell_rise": "delay_in_rise", "rise_transition": "slew_in_rise"}
    assert flop.arc_tables(RULE, falling) == {"cell_fall": "delay_in_rise", "fall_transition": "slew_in_rise"}
    assert flop.arc_tables(RULE, clear) == {"cell_fall": "delay_in_fall", "fall_transition": "slew_in_fall"}


def test_leakage_states_hold_q_only_where_it_can_stand():
    found = flop.leakage_states(RULE)
    assert len(found) == 12
    assert all(levels["RESET_B"] for levels, stored in found if stored)


def test_unit_takes_the_slowest_arc_in_both_orders():
    slow = {"d": probe.Fit(1e-9, 0.0), "s": probe.Fit(0.5e-9, 0.0)}
    fast = {"d": probe.Fit(0.2e-9, 0.0), "s": probe.Fit(0.1e-9, 0.0)}
    assert flop.unit({"a": slow, "b": fast}, 0.0) == pytest.approx(1.5e-9)
    assert flop.unit({"a": fast, "b": slow}, 0.0) == pytest.approx(1.5e-9)


# ---------------------------------------------------------------------------
# Search verdicts
# ---------------------------------------------------------------------------

SEARCH = SimpleNamespace(id="s0", low=-1e-9, high=1e-9, kind=SimpleNamespace(timing="setup_rising",
                                                                             table="rise_constraint"))


def found(value=100e-12, failing=99.5e-12, high=1, low=0, halvings=11):
    return dict(pass_high=high, pass_low=low, value=value, failing=failing, halvings=halvings, relaxed=3e-10)


def test_judge_takes_the_passing_end():
    assert flop.judge_search(SEARCH, found()).value == 100e-12


@pytest.mark.parametrize("ends", ((0, 0), (1, 1), (0, 1)))
def test_judge_needs_a_bracket_that_fails_low_and_passes_high(ends):
    high, low = ends
    with pytest.raises(measure.MeasureError):
        flop.judge_search(SEARCH, found(high=high, low=low))


def test_judge_keeps_an_open_bracket_only_after_every_halving():
    # 1 % of 100 ps is 1 ps, so a bracket of 1.001 ps is still open
    kept = flop.judge_search(SEARCH, found(value=100e-12, failing=100e-12 - 1.001e-12, halvings=16))
    assert not kept.resolved and kept.value == 100e-12
    with pytest.raises(measure.MeasureError):
        flop.judge_search(SEARCH, found(value=100e-12, failing=100e-12 - 1.001e-12, halvings=15))
    assert flop.judge_search(SEARCH, found(value=100e-12, failing=100e-12 - 0.999e-12)).resolved


def test_judge_floors_the_width_at_one_picosecond():
    assert flop.judge_search(SEARCH, found(value=10e-12, failing=9.01e-12)).resolved
    assert not flop.judge_search(SEARCH, found(value=10e-12, failing=8.99e-12, halvings=16)).resolved


def test_every_kind_grows_towards_the_safe_side():
    listed = flop.kinds(RULE)
    assert len(listed) == 10
    assert {(kind.timing, kind.pin, kind.table) for kind in listed} == {
        ("setup_rising", "D", "rise_constraint"), ("setup_rising", "D", "fall_constraint"),
        ("hold_rising", "D", "rise_constraint"), ("hold_rising", "D", "fall_constraint"),
        ("recovery_rising", "RESET_B", "rise_constraint"), ("removal_rising", "RESET_B", "rise_constraint"),
        ("min_pulse_width", "CLK", "rise_constraint"), ("min_pulse_width", "CLK", "fall_constraint"),
        ("min_pulse_width", "RESET_B", "fall_constraint")}
    setup = [kind for kind in listed if kind.timing == "setup_rising"]
    hold = [kind for kind in listed if kind.timing == "hold_rising"]
    assert all(kind.sign < 0 for kind in setup) and all(kind.sign > 0 for kind in hold)


def test_compose_values_parenthesise_negatives():
    from gapin import spice
    text = spice._compose_values([0.0, 0.0, 1e-9, -1.8])
    assert text.split() == ["0.000000e+00", "0.000000e+00", "1.000000e-09", "(-1.800000e+00)"]


@pytest.mark.parametrize("name", ("hd", "hdll"))
def test_kit_flop_loads_with_its_ff_group(name):
    from gapin import kits
    cell = cells.load(kits.kit(name), "dfrtp_1")
    assert cell.flop["clear"] == "!RESET_B" and cell.function == "IQ"
    assert len(cell.arcs()) == 3


@pytest.mark.parametrize("garbled", ({"clocked_on": "CLK", "next_state": "D", "clear": "RESET_B"},
                                     {"clocked_on": "!CLK", "next_state": "D", "clear": "!RESET_B"},
                                     {"clocked_on": "CLK", "next_state": None, "clear": "!RESET_B"}, None))
def test_an_ff_group_unlike_the_cell_table_stops_the_build(garbled):
    with pytest.raises(CellError):
        cells._check_flop("dfrtp_1", RULE, garbled)


def test_constraint_tables_are_written_in_ns_on_both_axes():
    from gapin import liberty
    slews = (10e-12, 100e-12, 1e-9)
    values = {(x, y): flop.Constraint(value=1e-10 + x + 2 * y, failing=0.0, halvings=1) for x in slews for y in slews}
    pulses = {(x, x): flop.Constraint(value=2e-10 + x, failing=0.0, halvings=1) for x in slews}
    constraints = {(kind.timing, kind.pin, kind.table): (pulses if flop.pulse(kind) else values)
                   for kind in flop.kinds(RULE)}
    result = SimpleNamespace(cell=SimpleNamespace(spec=SimpleNamespace(flop=RULE)), constraints=constraints)
    groups = {group["kind"]: group for group in liberty.constraint_checks(result, liberty.Templates(), "D")}
    setup = groups["setup_rising"]["tables"]["rise_constraint"]
    assert setup["index_1"] == ["0.01", "0.1", "1"] and setup["index_2"] == ["0.01", "0.1", "1"]
    # rows follow the related pin, columns the constrained pin
    assert float(setup["rows"][0][2]) == pytest.approx((1e-10 + 10e-12 + 2e-9) * 1e9)
    assert float(setup["rows"][2][0]) == pytest.approx((1e-10 + 1e-9 + 20e-12) * 1e9)
    pulse = {group["kind"]: group for group in liberty.constraint_checks(result, liberty.Templates(), "CLK")}
    assert pulse["min_pulse_width"]["related"] == "CLK"
    assert pulse["min_pulse_width"]["tables"]["rise_constraint"]["entries"][1] == liberty.number(0.3)
