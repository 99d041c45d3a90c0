# ---------------------------------------------------------------------------
# test_constraintcheck.py: dfrtp_1 constraint check without ngspice
# ---------------------------------------------------------------------------
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from gapin import constraintcheck as check
from gapin import corners, kits
from gapin.constraintcheck import CellAbsent, ConstraintError, Outcome, Table

SMALL = Path(__file__).parent / "cases" / "constraint_small.lib"
VDD   = 1.8
KINDS = {kind.name: kind for kind in check.KINDS}


def small_copy(tmp_path, old=None, new=None, kit="hd", corner="tt_025C_1v80"):
    text = SMALL.read_text()
    if old is not None:
        assert old in text
        text = text.replace(old, new, 1)
    path = tmp_path / kit / f"{corner}.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def small_tables():
    return check.timing_tables(check.written_cell(SMALL, "hd"))


def ramp_header():
    return kits.Header(
        time_unit="1ns", voltage_unit="1V", current_unit="1mA", leakage_power_unit="1nW",
        pulling_resistance_unit="1kohm", capacitive_load_unit=(1.0, "pf"),
        input_threshold_pct_rise=50.0, input_threshold_pct_fall=50.0, output_threshold_pct_rise=50.0,
        output_threshold_pct_fall=50.0, slew_lower_threshold_pct_rise=20.0, slew_lower_threshold_pct_fall=20.0,
        slew_upper_threshold_pct_rise=80.0, slew_upper_threshold_pct_fall=80.0, slew_derate_from_library=1.0,
        nom_process=1.0, nom_temperature=25.0, nom_voltage=VDD, default_max_transition=1.5, voltage_map={},
        operating_conditions={}, driver_waveform=None)


# ---------------------------------------------------------------------------
# Liberty reading
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name, expected", [
    ("setup_rise", 0.071), ("setup_fall", 0.118), ("hold_rise", -0.036), ("hold_fall", -0.044),
    ("recovery", 0.083), ("removal", 0.112), ("clock_high", 0.161), ("clock_low", 0.207), ("reset_low", 0.174)])
def test_reads_each_kind_at_the_fastest_slews(name, expected):
    table = check.constraint_table(small_tables(), KINDS[name])
    point = (table.index_1[0],) if table.index_2 is None else (table.index_1[0], table.index_2[0])
    assert check.interpolate(table, *point) == pytest.approx(expected)


def test_reads_the_clock_to_q_delay_at_the_constraint_load():
    # 5 fF lies 4/99 of the way from 1 fF to 100 fF
    delay, transition = check.clock_to_q(small_tables(), 0.02)
    assert delay == pytest.approx((0.31 + 4 / 99 * (0.52 - 0.31)) * 1e-9)
    assert transition == pytest.approx((0.03 + 4 / 99 * (0.71 - 0.03)) * 1e-9)


def test_planted_values_take_the_other_kind_at_the_same_point():
    tables = small_tables()
    planted = dict(check.planted_values(KINDS["setup_rise"], 71e-12, tables, (0.02, 0.02)))
    assert planted == pytest.approx({"twice": 142e-12, "half": 35.5e-12, "other": -36e-12})
    planted = dict(check.planted_values(KINDS["removal"], 112e-12, tables, (0.02, 0.02)))
    assert planted["other"] == pytest.approx(83e-12)
    assert set(dict(check.planted_values(KINDS["clock_low"], 207e-12, tables, (0.02,)))) == {"twice", "half"}


def test_a_left_out_other_kind_plants_no_value():
    tables = {key: value for key, value in small_tables().items() if key[1] != "recovery_rising"}
    planted = dict(check.planted_values(KINDS["removal"], 112e-12, tables, (0.02, 0.02), {"recovery_rising"}))
    assert set(planted) == {"twice", "half"}
    with pytest.raises(ConstraintError):
        check.planted_values(KINDS["removal"], 112e-12, tables, (0.02, 0.02))


def test_missing_file_fails(tmp_path):
    with pytest.raises(ConstraintError, match="no written library"):
        check.written_cell(tmp_path / "hd" / "tt_025C_1v80.lib", "hd")


def test_absent_cell_is_told_apart(tmp_path):
    path = small_copy(tmp_path, "sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__dfxtp_1")
    with pytest.raises(CellAbsent):
        check.written_cell(path, "hd")


def test_missing_group_fails(tmp_path):
    path = small_copy(tmp_path, 'timing_type : "hold_rising";', 'timing_type : "hold_falling";')
    tables = check.timing_tables(check.written_cell(path, "hd"))
    with pytest.raises(ConstraintError, match="no hold_rising rise_constraint"):
        check.constraint_table(tables, KINDS["hold_rise"])
    with pytest.raises(ConstraintError, match="no hold_rising"):
        check.planted_values(KINDS["setup_rise"], 71e-12, tables, (0.02, 0.02))


@pytest.mark.parametrize("old, new", [
    ('values ("0.071, 0.16, 0.25"', 'values ("0.071, 0.16, zero"'),
    ('values ("0.071, 0.16, 0.25"', 'values ("0.071, 0.16"'),
    ('values ("0.161, 0.52, 1.13")', 'values ("0.161, 0.52")'),
    ('values ("0.161, 0.52, 1.13")', 'values ("0.161, nan, 1.13")'),
    ('index_1 ("0.02, 0.4, 1.2");\n                    index_2', 'index_1 ("0.4, 0.02, 1.2");\n                    index_2'),
    ('time_unit : "1ns";', 'time_unit : "1ps";'),
])
def test_garbled_values_fail(tmp_path, old, new):
    path = small_copy(tmp_path, old, new)
    with pytest.raises(ConstraintError):
        tables = check.timing_tables(check.written_cell(path, "hd"))
        for kind in check.KINDS:
            check.constraint_table(tables, kind)


def test_a_table_of_the_wrong_shape_fails(tmp_path):
    path = small_copy(tmp_path, 'timing_type : "min_pulse_width";\n                rise_constraint',
                      'timing_type : "min_pulse_width";\n                rise_constraint_unused')
    tables = check.timing_tables(check.written_cell(path, "hd"))
    with pytest.raises(ConstraintError, match="no min_pulse_width rise_constraint"):
        check.constraint_table(tables, KINDS["clock_high"])
    tables[("CLK", "min_pulse_width", "CLK", "rise_constraint")] = check.constraint_table(tables, KINDS["setup_rise"])
    with pytest.raises(ConstraintError, match="not a 1x3 table"):
        check.constraint_table(tables, KINDS["clock_high"])


def test_a_key_written_twice_fails_only_where_asked():
    tables = {("Q", "clear", "RESET_B", "cell_fall"): None}
    with pytest.raises(ConstraintError, match="more than one"):
        check.lookup(tables, ("Q", "clear", "RESET_B", "cell_fall"))


# ---------------------------------------------------------------------------
# Interpolation
# ---------------------------------------------------------------------------

CORNERS = Table((0.0, 1.0, 3.0), (0.0, 2.0, 6.0), ((1.0, 2.0, 4.0), (3.0, 7.0, 5.0), (6.0, 8.0, 15.0)))


def test_interpolation_on_the_grid():
    for i, first in enumerate(CORNERS.index_1):
        for j, second in enumerate(CORNERS.index_2):
            assert check.interpolate(CORNERS, first, second) == pytest.approx(CORNERS.values[i][j])


def test_interpolation_off_the_grid_in_both_axes():
    # between (0, 0) = 1, (0, 2) = 2, (1, 0) = 3 and (1, 2) = 7, a quarter and a half of the way
    expected = (1 + 0.5 * (2 - 1)) * 0.75 + (3 + 0.5 * (7 - 3)) * 0.25
    assert check.interpolate(CORNERS, 0.25, 1.0) == pytest.approx(expected)


def test_interpolation_in_the_last_interval():
    # between (1, 2) = 7, (1, 6) = 5, (3, 2) = 8 and (3, 6) = 15, at 2.5 and 5
    low = 7 + 0.75 * (5 - 7)
    high = 8 + 0.75 * (15 - 8)
    assert check.interpolate(CORNERS, 2.5, 5.0) == pytest.approx(low + 0.75 * (high - low))


def test_interpolation_of_a_single_axis_table():
    table = Table((0.02, 0.4, 1.2), None, ((0.16, 0.52, 1.13),))
    assert check.interpolate(table, 0.21) == pytest.approx(0.16 + 0.5 * (0.52 - 0.16))
    assert check.interpolate(table, 1.0) == pytest.approx(0.52 + 0.75 * (1.13 - 0.52))


@pytest.mark.parametrize("first, second", [(-0.01, 1.0), (3.01, 1.0), (0.5, -0.1), (0.5, 6.1)])
def test_interpolation_outside_the_range_fails_unless_clamped(first, second):
    with pytest.raises(ConstraintError, match="outside the index"):
        check.interpolate(CORNERS, first, second)
    clamped = check.interpolate(CORNERS, min(max(first, 0.0), 3.0), min(max(second, 0.0), 6.0))
    assert check.interpolate(CORNERS, first, second, clamp=True) == pytest.approx(clamped)


def test_interpolation_needs_both_axes():
    with pytest.raises(ConstraintError, match="both axes"):
        check.interpolate(CORNERS, 0.5)


# ---------------------------------------------------------------------------
# Margins and verdicts
# ---------------------------------------------------------------------------

def test_margin_at_and_past_its_crossover():
    assert check.margin(100e-12) == pytest.approx(2e-12)
    assert check.margin(-100e-12) == pytest.approx(2e-12)
    assert check.margin(99e-12) == pytest.approx(2e-12)
    assert check.margin(101e-12) == pytest.approx(2.02e-12)
    assert check.margin(0.0) == pytest.approx(2e-12)


def ps(value):
    return round(value * 1e12, 9)


@pytest.mark.parametrize("written", [100e-12, -100e-12])
def test_bounds_past_the_crossover_are_five_percent_of_the_direct_value(written):
    low, high = check.bounds(written)
    # the direct value at either bound lies 5 % of itself from the written value
    for direct in (low, high):
        assert ps(abs(written - direct)) == pytest.approx(ps(0.05 * abs(direct)), abs=1e-6)
    assert low < written < high


@pytest.mark.parametrize("sign", [1, -1])
def test_bounds_below_the_crossover_are_two_picoseconds(sign):
    low, high = sorted(sign * value for value in (8.0, 12.0))
    assert tuple(map(ps, check.bounds(sign * 10e-12))) == pytest.approx((low, high), abs=1e-6)


@pytest.mark.parametrize("written, high", [(37.9, 37.9 + 2), (38.1, 38.1 / 0.95)])
def test_greater_bound_just_either_side_of_its_crossover(written, high):
    # 2 ps above the written value is 5 % of the direct value there at 38 ps
    assert ps(check.bounds(written * 1e-12)[1]) == pytest.approx(high, abs=1e-6)


@pytest.mark.parametrize("written, low", [(41.9, 41.9 - 2), (42.1, 42.1 / 1.05)])
def test_lesser_bound_just_either_side_of_its_crossover(written, low):
    # 2 ps below the written value is 5 % of the direct value there at 42 ps
    assert ps(check.bounds(written * 1e-12)[0]) == pytest.approx(low, abs=1e-6)


def test_hold_out_points_lie_between_grid_points_the_first_in_the_last_interval():
    table = Table((0.02, 0.4, 1.2), (0.02, 0.4, 1.2), ((1, 2, 3), (4, 5, 6), (7, 8, 9)))
    found = check.between_points("hd", "tt_000C_0v50", KINDS["setup_rise"], table)
    assert [where for where, _ in found] == ["hold-out 1", "hold-out 2"]
    first = found[0][1]
    assert 0.4 < first[0] < 1.2 and 0.4 < first[1] < 1.2
    for _, point in found:
        assert point[0] not in table.index_1 and point[1] not in table.index_2
    assert found == check.between_points("hd", "tt_000C_0v50", KINDS["setup_rise"], table)


def test_listed_points_come_first_for_their_kit_corner_and_table():
    table = Table((0.003, 0.06, 1.5), (0.003, 0.06, 1.5), ((1, 2, 3), (4, 5, 6), (7, 8, 9)))
    found = check.between_points("hd", "tt_025C_1v80", KINDS["setup_rise"], table)
    assert found[0] == ("listed", (0.1, 0.3)) and len(found) == 1 + check.HOLDOUTS
    assert [where for where, _ in check.between_points("hd", "tt_025C_1v80", KINDS["setup_fall"], table)] == [
        "hold-out 1", "hold-out 2"]
    assert check.between_points("hdll", "tt_025C_1v80", KINDS["hold_rise"], table)[0] == ("listed", (0.1, 0.3))


def test_a_pulse_width_takes_points_on_its_one_axis():
    table = Table((0.02, 0.4, 1.2), None, ((0.161, 0.52, 1.13),))
    found = check.between_points("hd", "tt_025C_1v80", KINDS["clock_high"], table)
    assert all(len(point) == 1 for _, point in found) and 0.4 < found[0][1][0] < 1.2


def test_the_listed_cases_name_known_kinds_and_kits():
    for case in check.LISTED:
        assert case.kind in KINDS and case.kit in kits.LAYOUT
        corners.corner(case.corner)


def outcome(passed):
    return Outcome(0.0, 0.0, 0.0, passed, "" if passed else "late")


@pytest.mark.parametrize("plus, minus, stands", [(True, False, True), (False, True, False),
                                                  (True, True, False), (False, False, False)])
def test_verdict_of_each_pair(plus, minus, stands):
    assert check.verdict(outcome(plus), outcome(minus)) is stands


def test_distinguishable_in_both_orders():
    # margins of 2 ps each: 3.9 ps apart is not clear of them, 4.1 ps is
    assert not check.distinguishable(10e-12, 13.9e-12)
    assert not check.distinguishable(13.9e-12, 10e-12)
    assert check.distinguishable(10e-12, 14.1e-12)
    assert check.distinguishable(14.1e-12, 10e-12)


def values(q_before=0.0, q_end=VDD, q_high=VDD, q_low=0.0, delay=300e-12, offset=70e-12):
    return {"q_before": q_before, "q_end": q_end, "q_high": q_high, "q_low": q_low, "delay": delay,
            "a_offset": offset}


def test_delay_at_its_limit_passes_and_just_past_fails():
    kind = KINDS["setup_rise"]
    relaxed = 300e-12
    assert check.judge_run(kind, values(delay=1.10 * relaxed * (1 - 1e-9)), VDD, relaxed, 5e-9).passed
    late = check.judge_run(kind, values(delay=1.10 * relaxed * (1 + 1e-6)), VDD, relaxed, 5e-9)
    assert not late.passed and "of relaxed" in late.reason


def test_end_level_at_its_limit_passes_and_just_past_fails():
    kind = KINDS["setup_fall"]
    assert check.judge_run(kind, values(q_before=VDD, q_end=0.18 * (1 - 1e-9)), VDD, 300e-12, 5e-9).passed
    high = check.judge_run(kind, values(q_before=VDD, q_end=0.18 * (1 + 1e-6)), VDD, 300e-12, 5e-9)
    assert not high.passed and "ends at" in high.reason


def test_a_forced_crossing_fails():
    kind = KINDS["reset_low"]
    assert check.judge_run(kind, values(q_before=VDD, q_end=0.0, delay=5e-9 * (1 - 1e-9)), VDD, 300e-12, 5e-9).passed
    never = check.judge_run(kind, values(q_before=VDD, q_end=0.0, delay=5e-9), VDD, 300e-12, 5e-9)
    assert not never.passed and "never crosses" in never.reason


def test_removal_fails_when_q_reaches_half_of_vdd():
    kind = KINDS["removal"]
    assert check.judge_run(kind, values(q_end=0.0, q_high=0.9 * (1 - 1e-9)), VDD, 300e-12, 5e-9).passed
    crossed = check.judge_run(kind, values(q_end=0.0, q_high=0.9), VDD, 300e-12, 5e-9)
    assert not crossed.passed and "crosses" in crossed.reason


def test_a_run_that_does_not_start_from_its_state_cannot_be_judged():
    with pytest.raises(ConstraintError, match="before the edges"):
        check.judge_run(KINDS["setup_fall"], values(q_before=0.0), VDD, 300e-12, 5e-9)


def deck_values(boundary, written, planted, relaxed=300e-12):
    """Values of a setup deck on a cell whose true setup is boundary: below it Q is late."""
    offsets = check.run_values(written, planted, 2e-9)
    found = {}
    for ident, offset in offsets.items():
        late = offset < boundary
        found[ident] = values(delay=relaxed * (1.5 if late else 1.02), offset=offset)
    found["relaxed"]["delay"] = relaxed
    found["relaxed_near"]["delay"] = relaxed
    return offsets, found


def judged(boundary, written, planted, near=None):
    offsets, found = deck_values(boundary, written, planted)
    if near is not None:
        found["relaxed_near"]["delay"] = near
    plan = check.Plan("hd", "tt_025C_1v80", KINDS["setup_rise"], {"related": 1e-11, "constrained": 1e-11},
                      written, offsets, planted, VDD, force=5e-9)
    return check.judge(plan, found, plan.force)


def test_a_correct_value_stands_and_every_planted_value_is_caught():
    result = judged(72.97e-12, 73e-12, [("twice", 146e-12), ("half", 36.5e-12), ("other", -37.6e-12)])
    assert result.stands and result.passed
    assert [caught for _, _, caught, _ in result.planted] == [True, True, True]


@pytest.mark.parametrize("written", [70.9e-12, 75.1e-12])
def test_a_value_past_the_margin_either_way_fails(written):
    result = judged(73e-12, written, [])
    assert not result.stands and not result.passed


@pytest.mark.parametrize("sign", [1, -1])
def test_a_relaxed_delay_that_still_changes_fails(sign):
    planted = [("twice", 146e-12)]
    assert judged(73e-12, 73e-12, planted, near=300e-12 * (1 + sign * 0.999 * check.NEAR_AGREE)).passed
    drifting = judged(73e-12, 73e-12, planted, near=300e-12 * (1 + sign * 1.001 * check.NEAR_AGREE))
    assert drifting.stands and not drifting.passed
    assert "NOT RELAXED" in drifting.line()


def test_a_failing_relaxed_run_cannot_be_judged():
    offsets, found = deck_values(73e-12, 73e-12, [])
    found["relaxed"]["q_end"] = 0.0
    plan = check.Plan("hd", "tt_025C_1v80", KINDS["setup_rise"], {"related": 1e-11, "constrained": 1e-11},
                      73e-12, offsets, [], VDD, force=5e-9)
    with pytest.raises(ConstraintError, match="the relaxed run fails"):
        check.judge(plan, found, plan.force)


def test_a_planted_value_within_the_margins_is_a_miss():
    result = judged(1e-12, 1e-12, [("twice", 2e-12), ("half", 0.5e-12)])
    assert result.stands and not result.passed
    assert [(caught, clear) for _, _, caught, clear in result.planted] == [(False, False), (False, False)]
    assert "a miss of the check's power" in result.line()


def between_judged(boundary, written):
    """A point between grid points on a cell whose true setup is boundary."""
    offsets = check.bound_values(written, 2e-9)
    found = {ident: values(delay=300e-12 * (1.5 if offset < boundary else 1.02), offset=offset)
             for ident, offset in offsets.items()}
    found["relaxed"]["delay"] = found["relaxed_near"]["delay"] = 300e-12
    plan = check.Plan("hd", "tt_025C_1v80", KINDS["setup_rise"], {"related": 1e-10, "constrained": 3e-10},
                      written, offsets, [], VDD, force=5e-9, where="listed", bound=check.bounds(written))
    return check.judge(plan, found, plan.force)


@pytest.mark.parametrize("share, passed", [(0.999, True), (1.001, False)])
def test_a_direct_value_just_past_the_greater_bound_fails(share, passed):
    written = 98.5e-12
    result = between_judged(share * check.bounds(written)[1], written)
    assert result.passed is passed
    assert result.line().startswith("PASS" if passed else "FAIL") and "listed" in result.line()


@pytest.mark.parametrize("share, passed", [(1.001, True), (0.999, False)])
def test_a_direct_value_just_past_the_lesser_bound_fails(share, passed):
    written = 98.5e-12
    assert between_judged(share * check.bounds(written)[0], written).passed is passed


def test_the_case_of_the_fault_fails():
    # hd setup_rising rise at 0.1 ns and 0.3 ns: 98.5 ps written, the cell still late at 120 ps
    assert not between_judged(122e-12, 98.5e-12).passed


def test_points_of_a_table_of_two_states_are_judged_apart_from_its_first_point():
    first = [_member("reset_low", True, True), _member("reset_high", True, False)]
    between = [_member("reset_low", True, True), _member("reset_high", False, False)]
    for member in between:
        member.where, member.slews = "hold-out 1", {"related": 1e-10}
    verdicts = check.group_verdicts(first + between)
    assert all(verdicts[id(member)] for member in first)
    assert not any(verdicts[id(member)] for member in between)


# ---------------------------------------------------------------------------
# Stimulus
# ---------------------------------------------------------------------------

def crossings(pairs, level):
    """50 % crossing times of a PWL source and the direction of each."""
    times, volts = np.array(pairs[0::2]), np.array(pairs[1::2])
    assert np.all(np.diff(times) > 0)
    found = []
    for k in range(len(times) - 1):
        a, b = volts[k] - level, volts[k + 1] - level
        if a < 0 <= b or a >= 0 > b:
            share = a / (a - b)
            found.append((times[k] + share * (times[k + 1] - times[k]), "rise" if b > a else "fall"))
    return found


def setting(slew=20e-12, stage=400e-12, span=2.4e-9, prelude=7e-12):
    anchor = check.PRELUDE * stage + span
    return check.Setting(ramp_header(), VDD, {"CLK": slew, "D": 1.5 * slew, "RESET_B": 2 * slew}, stage, span,
                         anchor, anchor + span + check.SETTLE * stage, prelude)


@pytest.mark.parametrize("name", list(KINDS))
@pytest.mark.parametrize("value", [73e-12, 160e-12])
def test_the_marked_edges_lie_the_value_apart(name, value):
    kind = KINDS[name]
    found = setting()
    sources, marked, anchor = check.stimulus(kind, found, value)
    node = {"nclk": "CLK", "nd": "D", "nreset": "RESET_B"}
    times = {}
    for item in marked:
        pin = node[item["node"]]
        after = [time for time, direction in crossings(sources[pin], VDD / 2)
                 if time > item["after"] and direction == item["direction"]]
        times[item["key"]] = after[0]
    assert times["second"] - times["first"] == pytest.approx(value, abs=1e-15)
    assert times[anchor] == pytest.approx(found.anchor, abs=1e-15)


@pytest.mark.parametrize("name, levels", [
    ("setup_fall", {"CLK": 0, "D": 1, "RESET_B": 0}),
    ("hold_rise", {"CLK": 0, "D": 1, "RESET_B": 0}),
    ("recovery", {"CLK": 0, "D": 1, "RESET_B": 0}),
    ("clock_low", {"CLK": 1, "D": 1, "RESET_B": 0}),
])
def test_each_pin_starts_at_its_level_and_stands_at_the_prelude(name, levels):
    kind = KINDS[name]
    found = setting()
    sources, _, _ = check.stimulus(kind, found, 73e-12)
    before = {"CLK": kind.clock, "D": kind.data, "RESET_B": 0 if kind.reset_held else 1}
    for pin, pairs in sources.items():
        times, volts = pairs[0::2], pairs[1::2]
        assert volts[0] == levels[pin] * VDD
        assert np.interp(check.PRELUDE * found.stage * 1.01, times, volts) == before[pin] * VDD
        assert times[-1] > found.stop


def test_a_pulse_of_no_width_cannot_be_drawn():
    with pytest.raises(ConstraintError, match="cannot be drawn"):
        check.stimulus(KINDS["clock_high"], setting(), 0.0)


@pytest.mark.parametrize("name, width", [("reset_low", 340e-12), ("clock_high", 200e-12)])
def test_a_pulse_narrower_than_its_edges_adds_them_and_stops_short_of_the_rail(name, width):
    # RESET_B's edges take 2 x 200 ps / 0.6 = 667 ps at full scale, the CLK's 333 ps
    found = setting(slew=200e-12)
    sources, marked, _ = check.stimulus(KINDS[name], found, width)
    pin = KINDS[name].moved
    times, volts = np.array(sources[pin][0::2]), np.array(sources[pin][1::2])
    assert np.all(np.diff(times) > 0)
    window = (times > found.anchor - 2e-9) & (times < found.anchor + 2e-9)
    inside = volts[window]
    if name == "reset_low":
        assert 0.0 < inside.min() < 0.5 * VDD
    else:
        assert 0.5 * VDD < inside.max() < VDD
    crossed = [time for time, _ in crossings(sources[pin], VDD / 2) if abs(time - found.anchor) < 1e-9]
    assert crossed[1] - crossed[0] == pytest.approx(width, abs=1e-15)


@pytest.mark.parametrize("width, drawn", [(0.999 * 667e-12 / 2, False), (1.001 * 667e-12 / 2, True)])
def test_a_pulse_below_half_its_edge_cannot_be_drawn(width, drawn):
    found = setting(slew=200e-12)
    if drawn:
        check.stimulus(KINDS["reset_low"], found, width)
        return
    with pytest.raises(ConstraintError, match="does not reach the delay threshold"):
        check.stimulus(KINDS["reset_low"], found, width)


def test_an_edge_before_the_window_cannot_be_drawn():
    found = setting()
    with pytest.raises(ConstraintError, match="before the window"):
        check.waveform(found, "CLK", 0, [(1e-12, True)])


def edge_times(pairs, level):
    """Start and end of each edge of a PWL source that steps between rails, and its 50 % crossing."""
    times, volts = np.array(pairs[0::2]), np.array(pairs[1::2])
    found = []
    for middle, _ in crossings(pairs, level):
        k = np.searchsorted(times, middle)
        start, end = k - 1, k
        while start > 0 and volts[start - 1] != volts[start]:
            start -= 1
        while end < len(times) - 1 and volts[end + 1] != volts[end]:
            end += 1
        found.append((times[start], times[end], middle))
    return found


@pytest.mark.parametrize("name, pin, prelude_edges", [
    ("hold_fall", "RESET_B", 1),
    ("setup_fall", "CLK", 2),
    ("setup_fall", "RESET_B", 1),
    ("reset_high", "CLK", 1),
])
def test_prelude_edges_are_straight_ramps_of_the_prelude_time(name, pin, prelude_edges):
    found = setting()
    sources, marked, _ = check.stimulus(KINDS[name], found, 73e-12)
    edges = edge_times(sources[pin], VDD / 2)
    before = [item for item in edges if item[2] < check.PRELUDE * found.stage * 1.01]
    assert len(before) == prelude_edges
    for start, end, middle in before:
        assert end - start == pytest.approx(found.prelude, abs=1e-18)
        assert middle - start == pytest.approx(0.5 * found.prelude, abs=1e-18)


@pytest.mark.parametrize("name", ["hold_fall", "setup_fall", "recovery", "clock_high"])
def test_marked_edges_keep_their_pins_slews(name):
    kind = KINDS[name]
    found = setting()
    sources, marked, _ = check.stimulus(kind, found, 160e-12)
    node = {"nclk": "CLK", "nd": "D", "nreset": "RESET_B"}
    for item in marked:
        pin = node[item["node"]]
        edges = [edge for edge in edge_times(sources[pin], VDD / 2) if edge[2] > item["after"]]
        start, end, _ = edges[0]
        assert end - start == pytest.approx(found.slews[pin] / 0.6, rel=1e-9)


def deck_inputs(tmp_path):
    """An empty dfrtp_1 subcircuit and a kit that names it."""
    netlist = tmp_path / "sky130_fd_sc_hd__dfrtp_1.spice"
    netlist.write_text(".subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q\n.ends\n")
    kit = SimpleNamespace(models=tmp_path / "models.spice", spinit=tmp_path / "spinit",
                          cell_name=lambda short: f"sky130_fd_sc_hd__{short}")
    return netlist, kit


def test_deck_of_one_kind(tmp_path):
    netlist, kit = deck_inputs(tmp_path)
    found = check.plan("hd", "tt_025C_1v80", KINDS["setup_rise"], small_tables(), ramp_header(), netlist, kit,
                       corners.corner("tt_025C_1v80"))
    assert found.written == pytest.approx(71e-12)
    assert found.values["written_plus"] == pytest.approx(73e-12)
    assert found.values["written_minus"] == pytest.approx(69e-12)
    assert found.values["other_minus"] == pytest.approx(-38e-12)
    text = found.deck.text
    assert "xcell nclk nd nreset vgnd vgnd vpwr vpwr nq sky130_fd_sc_hd__dfrtp_1" in text
    assert text.count("\ntran ") == len(found.values) == text.count("\ndestroy all")
    assert text.count("alter @vd[pwl]") == len(found.values)
    assert found.deck.applied[("written_plus", "a_offset")][0] == pytest.approx(73e-12)
    assert found.deck.applied[("written_plus", "a_slew_first")][0] == pytest.approx(20e-12)


def test_deck_releases_the_clear_at_the_first_slew_of_the_table(tmp_path):
    netlist, kit = deck_inputs(tmp_path)
    found = check.plan("hd", "tt_025C_1v80", KINDS["hold_fall"], small_tables(), ramp_header(), netlist, kit,
                       corners.corner("tt_025C_1v80"), [("hold-out 1", (0.8, 1.0))])

    # 0.02 ns, the first slew, over the 20 % to 80 % span of the header
    for line in [line for line in found.deck.text.splitlines() if line.startswith("alter @vreset[pwl]")]:
        pairs = [float(value) for value in line.split("= [")[1].split("]")[0].split()]
        times, volts = pairs[0::2], pairs[1::2]
        assert volts[:3] == [0.0, 0.0, VDD]
        assert times[2] - times[1] == pytest.approx(0.02e-9 / 0.6, rel=1e-9)


def test_deck_with_points_between(tmp_path):
    netlist, kit = deck_inputs(tmp_path)
    points = [("listed", (0.1, 0.3)), ("hold-out 1", (0.8, 1.0)), ("hold-out 2", (5.0, 1.0))]
    found = check.plan("hd", "tt_025C_1v80", KINDS["setup_rise"], small_tables(), ramp_header(), netlist, kit,
                       corners.corner("tt_025C_1v80"), points)
    listed = found.between[0][1]
    # between (0.02, 0.02) = 0.071, (0.02, 0.4) = 0.16, (0.4, 0.02) = 0.052 and (0.4, 0.4) = 0.133
    u, v = (0.1 - 0.02) / 0.38, (0.3 - 0.02) / 0.38
    expected = (0.071 + v * (0.16 - 0.071)) * (1 - u) + (0.052 + v * (0.133 - 0.052)) * u
    assert ps(listed.written) == pytest.approx(expected * 1e3, abs=1e-6)
    assert listed.values["written_plus"] == pytest.approx(check.bounds(listed.written)[1])
    assert listed.slews == pytest.approx({"related": 0.1e-9, "constrained": 0.3e-9})
    text = found.deck.text
    runs = len(found.values) + sum(len(item.values) for _, item in found.between)
    assert text.count("\ntran ") == runs == len(found.deck.expect)
    assert ("b0_written_plus", "a_offset") in found.deck.applied
    assert found.deck.applied[("b1_written_minus", "a_slew_second")][0] == pytest.approx(0.8e-9)
    assert found.deck.applied[("b1_written_minus", "a_slew_first")][0] == pytest.approx(1.0e-9)
    assert len({line for line in text.splitlines() if line.startswith("tran ")}) == 3
    # a point that cannot be drawn fails on its own and leaves the others in the deck
    assert "outside the index" in found.between[2][1].error and not found.between[2][1].runs


def test_every_run_of_a_negative_value_measures_its_slews(tmp_path):
    netlist, kit = deck_inputs(tmp_path)
    found = check.plan("hd", "tt_025C_1v80", KINDS["hold_rise"], small_tables(), ramp_header(), netlist, kit,
                       corners.corner("tt_025C_1v80"), [("hold-out 1", (0.1, 0.3))])
    assert found.values["written_minus"] < 0 and found.between[0][1].values["written_minus"] < 0
    assert all("a_slew_first" in keys and "a_slew_second" in keys for keys in found.deck.expect.values())


def test_a_pulse_narrower_than_its_edges_measures_no_slew(tmp_path):
    netlist, kit = deck_inputs(tmp_path)
    # at 1.1 ns the table gives about 1.05 ns, against edges of 1.83 ns at full scale
    found = check.plan("hd", "tt_025C_1v80", KINDS["clock_high"], small_tables(), ramp_header(), netlist, kit,
                       corners.corner("tt_025C_1v80"), [("hold-out 1", (1.1,))])
    expect = found.deck.expect
    assert "a_slew_first" in expect["written_plus"] and "a_slew_first" in expect["b0_relaxed"]
    assert "a_slew_first" not in expect["b0_written_plus"] and "a_offset" in expect["b0_written_plus"]
    assert ("b0_written_minus", "a_slew_second") not in found.deck.applied
    assert found.deck.applied[("b0_relaxed", "a_slew_second")][0] == pytest.approx(1.1e-9)


# ---------------------------------------------------------------------------
# Pending rows
# ---------------------------------------------------------------------------

def test_pending_row_of_the_kit_and_corner():
    rows = [("hd_cells:liberty:sky130_fd_sc_hd__dfrtp_1/tt_025C_1v80/present", "left out")]
    assert check.pending_row("hd", "tt_025C_1v80", rows) == rows[0][0]
    assert check.pending_row("hdll", "tt_025C_1v80", rows) is None
    assert check.pending_row("hd", "tt_000C_0v50", rows) is None
    assert check.pending_row("hdll", "tt_000C_0v50", [("gapin:cells:dfrtp_1", "not yet")]) == "gapin:cells:dfrtp_1"
    assert check.pending_row("hd", "tt_025C_1v80", [("gapin:cells:dfrtp_2", "not yet")]) is None


def test_an_absent_cell_is_not_run_with_its_row_and_fails_without(tmp_path):
    small_copy(tmp_path, "sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__dfxtp_1")
    results = check.check("hd", "tt_025C_1v80", tmp_path, [("gapin:cells:dfrtp_1", "not yet")], 1)
    assert all(result.passed for result in results)
    assert results[0].line().startswith("not run") and "gapin:cells:dfrtp_1" in results[0].line()
    results = check.check("hd", "tt_025C_1v80", tmp_path, [], 1)
    assert not any(result.passed for result in results)
    assert results[0].line().startswith("FAIL")


def test_a_missing_library_fails_the_command(tmp_path, capsys):
    report = tmp_path / "report" / "constraints.md"
    arguments = ["--kit", "hd", "--corner", "tt_025C_1v80", "--liberty-root", str(tmp_path), "--report", str(report)]
    assert check.main(arguments) == 1
    out = capsys.readouterr().out
    assert "FAIL  hd tt_025C_1v80: cannot run: no written library" in out
    assert "not reported  hd: no written library" in out
    text = report.read_text()
    assert text.count("cannot run: no written library") == len(check.KINDS)
    assert "| hd | all | 0 | | | not reported: no written library" in text


# ---------------------------------------------------------------------------
# Kit median
# ---------------------------------------------------------------------------

def test_kit_points_within_the_written_range():
    shipped = Table((0.01, 0.5, 1.5), (0.01, 0.5, 1.5), ((1, 2, 3), (4, 5, 6), (7, 8, 9)))
    points = check.kit_points(Table((0.01, 0.5, 1.0), (0.01, 1.5), ((0, 0), (0, 0), (0, 0))), shipped)
    assert [point for point, _ in points] == [(0.01, 0.01), (0.01, 0.5), (0.01, 1.5), (0.5, 0.01), (0.5, 0.5),
                                              (0.5, 1.5)]


def test_median_of_signed_errors():
    kind = KINDS["setup_rise"]
    key = ("D", "setup_rising", "CLK", "rise_constraint")
    shipped = Table((0.01, 0.5, 1.5), (0.01, 0.5, 1.5), ((0.1, 0.2, 0.4), (0.1, 0.2, 0.4), (0.1, 0.2, 0.4)))
    written = Table((0.01, 1.5), (0.01, 1.5), ((0.11, 0.42), (0.11, 0.42)))
    found = check.median_of("hd", kind, {key: written}, {key: shipped})
    # each row is 10 ps (10 %) and 20 ps (5 %) off at the ends, and about 12 ps (6 %) in the
    # middle column, which the written table takes by interpolation
    middle = 0.11 + (0.5 - 0.01) / 1.49 * (0.42 - 0.11) - 0.2
    assert found.count == 9
    assert found.percent == pytest.approx(middle / 0.2 * 100)
    assert found.ps == pytest.approx(middle * 1e3)


def test_median_with_no_point_in_range():
    kind = KINDS["clock_high"]
    key = ("CLK", "min_pulse_width", "CLK", "rise_constraint")
    found = check.median_of("hd", kind, {key: Table((2.0, 3.0), None, ((1.0, 2.0),))},
                            {key: Table((0.01, 0.5, 1.5), None, ((0.1, 0.2, 0.3),))})
    assert found.count == 0 and "no kit index point" in found.note


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def test_markdown_names_every_result():
    stood = judged(72.97e-12, 73e-12, [("twice", 146e-12)])
    absent = check.Result("hdll", "tt_000C_0v50", KINDS["removal"], {}, float("nan"), pending="gapin:cells:dfrtp_1")
    broken = check.Result("hd", "tt_000C_0v50", KINDS["hold_fall"], {}, float("nan"), error="no hold_rising")
    median = check.Median("hd", KINDS["setup_rise"], 9, -13.79, -11.72)
    twice = check.Result("hdll", "tt_000C_0v50", KINDS["recovery"], {}, float("nan"), pending="gapin:cells:dfrtp_1")
    between = between_judged(122e-12, 98.5e-12)
    text = check.markdown([stood, absent, twice, broken, between], [median], [("hdll", "no written library")])
    assert "| hd | tt_025C_1v80 | setup_rise | listed | CLK 100 ps, D 300 ps | 98.5 ps | 103.68 ps, fail" in text
    assert text.rstrip("\n").split("## 3.")[0].count("| FAIL |") == 1
    assert text.count("gapin:cells:dfrtp_1") == 1
    assert "| hd | tt_025C_1v80 | setup_rise | 73 ps | pass" in text
    assert "twice 146 ps caught | pass |" in text
    assert "not run, pending row gapin:cells:dfrtp_1" in text
    assert "cannot run: no hold_rising" in text
    assert "| hd | setup_rise | 9 | -13.79 | -11.72 |" in text
    assert "not reported: no written library" in text


# ---------------------------------------------------------------------------
# Tables written from several states
# ---------------------------------------------------------------------------

def _member(name, plus, minus, planted=((False, False),)):
    kind = next(kind for kind in check.KINDS if kind.name == name)
    result = check.Result("hd", "tt_025C_1v80", kind, {}, 300e-12)
    run = lambda passed: check.Outcome(0.0, 0.0, 0.0, passed, "")
    result.outcomes = {"written_plus": run(plus), "written_minus": run(minus)}
    result.planted = [(f"planted{index}", 0.0, True, True) for index, _ in enumerate(planted)]
    for index, (above, below) in enumerate(planted):
        result.outcomes[f"planted{index}_plus"] = run(above)
        result.outcomes[f"planted{index}_minus"] = run(below)
    return result


@pytest.mark.parametrize("order", (0, 1))
def test_a_table_of_two_states_stands_when_one_fails_below(order):
    members = [_member("reset_low", True, True), _member("reset_high", True, False)]
    members = members[::-1] if order else members
    verdicts = check.group_verdicts(members)
    assert all(verdicts[id(member)] for member in members)


@pytest.mark.parametrize("order", (0, 1))
def test_a_table_of_two_states_falls_when_one_fails_above(order):
    members = [_member("reset_low", False, False), _member("reset_high", True, False)]
    members = members[::-1] if order else members
    verdicts = check.group_verdicts(members)
    assert not any(verdicts[id(member)] for member in members)


def test_a_planted_value_that_both_states_accept_is_missed():
    # the planted value passes above in both states and fails below in one, so it would stand
    members = [_member("reset_low", True, True, planted=((True, True),)),
               _member("reset_high", True, False, planted=((True, False),))]
    verdicts = check.group_verdicts(members)
    assert not any(verdicts[id(member)] for member in members)


def test_a_left_out_group_needs_its_own_row():
    tables = {key: value for key, value in small_tables().items() if key[1] != "recovery_rising"}
    kind = KINDS["recovery"]
    row = "gapin:constraint:sky130_fd_sc_hd__dfrtp_1/tt_025C_1v80/recovery_rising/RESET_B"
    assert check.written_table(tables, kind, "hd", "tt_025C_1v80", [(row, "left out")]) is None

    # without the row, at another corner, or under the cell's row the absent table fails
    for rows, corner in (([], "tt_025C_1v80"), ([(row, "left out")], "tt_000C_0v50"),
                         ([("gapin:cells:dfrtp_1", "not yet")], "tt_025C_1v80")):
        with pytest.raises(ConstraintError):
            check.written_table(tables, kind, "hd", corner, rows)

    # a written table runs whatever the list holds, and a row of one group covers no other
    assert check.written_table(small_tables(), kind, "hd", "tt_025C_1v80", [(row, "left out")]) is not None
    with pytest.raises(ConstraintError):
        check.written_table({key: value for key, value in tables.items() if key[1] != "removal_rising"},
                            KINDS["removal"], "hd", "tt_025C_1v80", [(row, "left out")])
