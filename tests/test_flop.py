# ---------------------------------------------------------------------------
# test_flop.py: flip-flop preludes, searches and judging
# ---------------------------------------------------------------------------
from types import SimpleNamespace

import numpy as np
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


def found(value=100e-12, failing=99.75e-12, high=1, low=0, halvings=12):
    return dict(pass_high=high, pass_low=low, value=value, failing=failing, halvings=halvings, relaxed=3e-10)


def test_judge_takes_the_passing_end():
    assert flop.judge_search(SEARCH, found()).value == 100e-12


@pytest.mark.parametrize("ends", ((0, 0), (1, 1), (0, 1)))
def test_judge_needs_a_bracket_that_fails_low_and_passes_high(ends):
    high, low = ends
    with pytest.raises(measure.MeasureError):
        flop.judge_search(SEARCH, found(high=high, low=low))


def test_judge_keeps_an_open_bracket_only_after_every_halving():
    # 0.5 % of 200 ps is 1 ps, so a bracket of 1.001 ps is still open
    kept = flop.judge_search(SEARCH, found(value=200e-12, failing=200e-12 - 1.001e-12, halvings=16))
    assert not kept.resolved and kept.value == 200e-12
    with pytest.raises(measure.MeasureError):
        flop.judge_search(SEARCH, found(value=200e-12, failing=200e-12 - 1.001e-12, halvings=15))
    assert flop.judge_search(SEARCH, found(value=200e-12, failing=200e-12 - 0.999e-12)).resolved


def test_judge_floors_the_width_at_half_a_picosecond():
    assert flop.judge_search(SEARCH, found(value=10e-12, failing=9.501e-12)).resolved
    assert not flop.judge_search(SEARCH, found(value=10e-12, failing=9.499e-12, halvings=16)).resolved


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


def constraint(value):
    return flop.Constraint(value=value, failing=value - 0.1e-12, halvings=12)


def filled_grid(kinds, axis, value):
    """A grid of the kinds on one axis, every point and midpoint searched, values from value(x, y)."""
    pulse = flop.pulse(kinds[0])
    grid = flop.Grid(list(kinds), np.array(axis), None if pulse else np.array(axis))
    for found, keys in ((grid.points, grid.keys()), (grid.midpoints, grid.middle_keys())):
        for x, y in keys:
            found[(x, y)] = {kind: constraint(value(x, y)) for kind in kinds}
    grid.fill()
    return grid


def every_grid(slews):
    constraints = {}
    for kind in flop.kinds(RULE):
        if flop.table_key(kind) in constraints:
            continue
        members = [item for item in flop.kinds(RULE) if flop.table_key(item) == flop.table_key(kind)]
        function = (lambda x, y: 2e-10 + x) if flop.pulse(kind) else (lambda x, y: 1e-10 + x + 2 * y)
        constraints[flop.table_key(kind)] = filled_grid(members, slews, function)
    return SimpleNamespace(cell=SimpleNamespace(spec=SimpleNamespace(flop=RULE)), constraints=constraints)


def test_constraint_tables_are_written_in_ns_on_both_axes():
    from gapin import liberty
    result = every_grid((10e-12, 100e-12, 1e-9))
    groups = {group["kind"]: group for group in liberty.constraint_checks(result, liberty.Templates(), "D")}
    setup = groups["setup_rising"]["tables"]["rise_constraint"]
    assert setup["index_1"] == ["0.01", "0.1", "1"] and setup["index_2"] == ["0.01", "0.1", "1"]
    # rows follow the related pin, columns the constrained pin
    assert float(setup["rows"][0][2]) == pytest.approx((1e-10 + 10e-12 + 2e-9) * 1e9)
    assert float(setup["rows"][2][0]) == pytest.approx((1e-10 + 1e-9 + 20e-12) * 1e9)
    pulse = {group["kind"]: group for group in liberty.constraint_checks(result, liberty.Templates(), "CLK")}
    assert pulse["min_pulse_width"]["related"] == "CLK"
    assert pulse["min_pulse_width"]["tables"]["rise_constraint"]["entries"][1] == liberty.number(0.3)


def test_a_refined_table_is_written_on_its_own_grid():
    from gapin import liberty
    result = every_grid((10e-12, 100e-12, 1e-9))
    kind = flop.kinds(RULE)[0]
    grid = result.constraints[flop.table_key(kind)]
    grid.index_2 = np.array([10e-12, 100e-12, 316e-12, 1e-9])
    for x in grid.index_1:
        grid.points[(x, 316e-12)] = {kind: constraint(1e-10 + x + 632e-12)}
    grid.fill()
    groups = {group["kind"]: group for group in liberty.constraint_checks(result, liberty.Templates(), "D")}
    setup = groups["setup_rising"]["tables"]
    assert setup["rise_constraint"]["index_2"] == ["0.01", "0.1", "0.316", "1"]
    assert float(setup["rise_constraint"]["rows"][1][2]) == pytest.approx(0.1 + 0.1 + 0.632)
    assert setup["rise_constraint"]["template"] == "constraint_3x4"
    assert setup["fall_constraint"]["template"] == "constraint_3x3"


# ---------------------------------------------------------------------------
# Constraint grids
# ---------------------------------------------------------------------------

RESET_PULSES = [kind for kind in flop.kinds(RULE) if kind.pin == "RESET_B" and flop.pulse(kind)]
SETUP_RISE = flop.kinds(RULE)[0]
AXIS = (10e-12, 100e-12, 1e-9)


@pytest.mark.parametrize("order", (0, 1))
def test_a_table_of_two_kinds_takes_the_greater_in_both_orders(order):
    low, high = RESET_PULSES[::-1] if order else RESET_PULSES
    grid = flop.Grid(RESET_PULSES, np.array(AXIS))
    for x in AXIS:
        grid.points[(x, x)] = {low: constraint(100e-12), high: constraint(300e-12)}
    grid.fill()
    assert list(grid.table.values) == pytest.approx([300e-12] * 3)


def test_a_point_without_every_kind_cannot_be_filled():
    grid = flop.Grid(RESET_PULSES, np.array(AXIS))
    for x in AXIS:
        grid.points[(x, x)] = {RESET_PULSES[0]: constraint(100e-12)}
    with pytest.raises(KeyError, match="no value of 1 kinds"):
        grid.fill()


@pytest.mark.parametrize("share, missed", ((0.999, False), (1.001, True)))
def test_a_midpoint_just_past_the_bound_misses(share, missed):
    # linear in both axes, but for one midpoint that lies off the plane by share of 2.5 % of 400 ps
    grid = filled_grid([SETUP_RISE], AXIS, lambda x, y: 1e-10 + x + y)
    middle = (float(np.sqrt(AXIS[1] * AXIS[2])), float(np.sqrt(AXIS[0] * AXIS[1])))
    exact = grid.table.lookup(*middle)
    grid.midpoints[middle] = {SETUP_RISE: constraint(exact / (1 + share * 0.025))}
    found = grid.missed(2.5, 1e-12)
    assert found.shape == (2, 2)
    assert found[1, 0] == missed and found.sum() == missed


@pytest.mark.parametrize("share, missed", ((0.999, False), (1.001, True)))
def test_a_midpoint_near_zero_misses_by_its_absolute_bound(share, missed):
    grid = filled_grid([SETUP_RISE], AXIS, lambda x, y: 0.0)
    middle = grid.middle_keys()[0]
    grid.midpoints[middle] = {SETUP_RISE: constraint(share * 1e-12)}
    assert grid.missed(2.5, 1e-12)[0, 0] == missed


def test_refinement_inserts_the_missed_interval_and_keeps_the_midpoint_value():
    grid = filled_grid([SETUP_RISE], AXIS, lambda x, y: 1e-10 + x + y)
    missed = np.array([[False, False], [False, True]])
    assert grid.refine(missed)
    inserted = float(np.sqrt(AXIS[1] * AXIS[2]))
    assert list(grid.index_1) == pytest.approx([*AXIS[:2], inserted, AXIS[2]])
    assert list(grid.index_2) == pytest.approx([*AXIS[:2], inserted, AXIS[2]])
    # the midpoint of the missed interval is now a grid point, and keeps its searched value
    assert grid.points[(inserted, inserted)][SETUP_RISE].value == pytest.approx(1e-10 + 2 * inserted)
    unsearched = [key for key in grid.keys() if key not in grid.points]
    assert len(unsearched) == 4 * 4 - 9 - 1


def test_a_pulse_width_refines_its_one_axis():
    grid = filled_grid(RESET_PULSES, AXIS, lambda x, y: 2e-10 + x)
    assert grid.keys() == [(x, x) for x in AXIS]
    assert grid.refine(np.array([True, False]))
    assert len(grid.index_1) == 4 and grid.index_2 is None


def test_refinement_stops_at_the_axis_limit():
    axis = np.geomspace(1e-12, 1e-9, flop.table.AXIS_LIMIT)
    grid = filled_grid(RESET_PULSES, axis, lambda x, y: 2e-10 + x)
    assert not grid.refine(np.ones(len(axis) - 1, dtype=bool))


class SearchRecorder(flop.FlopBuilder):
    def __init__(self, result):
        self.result = result
        self.added = []

    def add(self, state, slew, load, group, owner, stretch=0):
        self.added.append(owner)


class DeckRecorder(flop.FlopBuilder):
    def __init__(self, count):
        self.searches = list(range(count))

    def deck(self, part, **overrides):
        return part, overrides


@pytest.mark.parametrize("count, sizes", [(0, [0]), (flop.SEARCHES_PER_DECK, [flop.SEARCHES_PER_DECK]),
                                          (flop.SEARCHES_PER_DECK + 1, [flop.SEARCHES_PER_DECK, 1]),
                                          (2 * flop.SEARCHES_PER_DECK + 3, [flop.SEARCHES_PER_DECK] * 2 + [3])])
def test_searches_past_one_deck_run_in_decks_of_their_own(count, sizes):
    decks = DeckRecorder(count).decks("round1")
    assert [len(overrides["searches"]) for _, overrides in decks] == sizes
    assert [part for part, _ in decks] == ["round1"] + [f"round1.{n}" for n in range(2, len(sizes) + 1)]
    assert sum((overrides["searches"] for _, overrides in decks), []) == list(range(count))

    # the cell's transients, leakage and quiet states run in the first deck alone
    assert set(decks[0][1]) == {"searches"}
    assert all(overrides["transients"] == overrides["leakage"] == overrides["quiet"] == []
               for _, overrides in decks[1:])


def test_refine_rest_searches_only_the_new_points():
    grid = filled_grid([SETUP_RISE], AXIS, lambda x, y: 1e-10 + x + 1e12 * y * y)
    builder = SearchRecorder(SimpleNamespace(constraints={flop.table_key(SETUP_RISE): grid}))
    builder.refine_rest(2.5, 1e-12)
    assert len(grid.index_2) > len(AXIS)
    roles = [owner[1] for owner in builder.added]
    assert roles.count("grid") == sum(key not in grid.points for key in grid.keys())
    assert roles.count("midpoint") == sum(key not in grid.midpoints for key in grid.middle_keys())
    assert 0 < roles.count("grid") < len(grid.keys())
    assert all(owner[2] is SETUP_RISE for owner in builder.added)


def test_a_table_within_the_target_adds_no_search():
    grid = filled_grid([SETUP_RISE], AXIS, lambda x, y: 1e-10 + x + y)
    builder = SearchRecorder(SimpleNamespace(constraints={flop.table_key(SETUP_RISE): grid}))
    builder.refine_rest(2.5, 1e-12)
    assert builder.added == [] and len(grid.index_1) == 3


def test_report_names_the_worst_midpoint():
    grid = filled_grid([SETUP_RISE], AXIS, lambda x, y: 1e-10 + x + y)
    middle = grid.middle_keys()[3]
    exact = grid.table.lookup(*middle)
    grid.midpoints[middle] = {SETUP_RISE: constraint(exact / 1.10)}
    found = grid.report()["rise_constraint"]
    assert found["signoff_misses"] == 1 and found["target_misses"] == 1 and found["size"] == (3, 3)
    assert found["worst_pct"] == pytest.approx(10.0)
    assert found["open_brackets"] == 0 and found["widest_open_ps"] == 0


def test_report_counts_the_brackets_left_open():
    grid = filled_grid([SETUP_RISE], AXIS, lambda x, y: 1e-10 + x + y)
    point, middle = grid.keys()[4], grid.middle_keys()[1]
    grid.points[point] = {SETUP_RISE: flop.Constraint(value=1e-9, failing=1e-9 - 6e-12, halvings=16)}
    grid.midpoints[middle] = {SETUP_RISE: flop.Constraint(value=1e-9, failing=1e-9 - 5.1e-12, halvings=16)}
    found = grid.report()["rise_constraint"]
    assert found["open_brackets"] == 2 and found["widest_open_ps"] == pytest.approx(6.0)

    # just inside 0.5 % of 1 ns the bracket is closed
    grid.points[point] = {SETUP_RISE: flop.Constraint(value=1e-9, failing=1e-9 - 4.9e-12, halvings=16)}
    grid.midpoints[middle] = {SETUP_RISE: constraint(grid.table.lookup(*middle))}
    assert grid.report()["rise_constraint"]["open_brackets"] == 0


def test_a_constraint_table_past_the_signoff_bound_leaves_its_group_out():
    from gapin import flow
    grid = filled_grid([SETUP_RISE], AXIS, lambda x, y: 1e-10 + x + y)
    result = SimpleNamespace(arcs={}, constraints={flop.table_key(SETUP_RISE): grid})
    assert flow.signoff_misses(result) == [] and flow.constraint_misses(result) == {}
    middle = grid.middle_keys()[0]
    grid.midpoints[middle] = {SETUP_RISE: constraint(1.2 * grid.table.lookup(*middle))}

    # the cell stays, and the group is named with its table and worst midpoint
    assert flow.signoff_misses(result) == []
    missed = flow.constraint_misses(result)
    assert list(missed) == [("setup_rising", "D")]
    assert missed[("setup_rising", "D")].startswith("rise_constraint off by") and "3 by 3 points" in missed[
        ("setup_rising", "D")]


@pytest.mark.parametrize("searched, text", [
    (0.0, "off by 3.00 ps at a midpoint whose searched value is 0, with 3 by 3 points"),
    (-1e-15, "off by 300000.00 % and 3.00 ps at a midpoint, with 3 by 3 points"),
])
def test_a_miss_at_a_zero_midpoint_gives_no_percentage(searched, text):
    from gapin import flow
    grid = filled_grid([SETUP_RISE], AXIS, lambda x, y: 3e-12 + searched)
    grid.midpoints[grid.middle_keys()[0]] = {SETUP_RISE: constraint(searched)}
    result = SimpleNamespace(arcs={}, constraints={flop.table_key(SETUP_RISE): grid})
    assert text in flow.constraint_misses(result)[("setup_rising", "D")]


def test_a_left_out_group_is_not_written():
    from gapin import liberty
    result = every_grid((10e-12, 100e-12, 1e-9))
    result.left_out = {("setup_rising", "D"): "rise_constraint off by 20 %"}
    groups = [group["kind"] for group in liberty.constraint_checks(result, liberty.Templates(), "D")]
    assert groups == ["hold_rising"]
    clear = [group["kind"] for group in liberty.constraint_checks(result, liberty.Templates(), "RESET_B")]
    assert clear == ["recovery_rising", "removal_rising", "min_pulse_width"]
