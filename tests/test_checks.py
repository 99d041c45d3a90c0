# ---------------------------------------------------------------------------
# test_checks.py: bounds, rows, second-deck states and result loading
# ---------------------------------------------------------------------------
import json

import pytest

from gapin import checks
from gapin.checks import CheckError


# ---------------------------------------------------------------------------
# Bound
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("value, expected", [
    (0.5,   0.05),           # absolute regime
    (1.0,   0.05),           # both bounds meet
    (1.02,  0.051),          # just past, percent regime
    (-1.02, 0.051),
    (4.687, 0.23435),
])
def test_bound(value, expected):
    assert checks.bound(value) == pytest.approx(expected, rel=1e-12, abs=0)


# ---------------------------------------------------------------------------
# Row
# ---------------------------------------------------------------------------

def row(expected, written):
    return checks.Row("hd", "tt_025C_1v80", "a21oi_1", "A1", "rise_capacitance",
                      expected, written, checks.bound(expected))


@pytest.mark.parametrize("expected, step", [(2.0, 0.1), (0.5, 0.05)])
@pytest.mark.parametrize("sign", [1, -1])
def test_row_passed(expected, step, sign):
    assert row(expected, expected + sign * (step - 1e-4)).passed
    assert not row(expected, expected + sign * (step + 1e-4)).passed
    assert row(expected, expected + sign * (step + 1e-4)).line().startswith("FAIL")


# ---------------------------------------------------------------------------
# Second-deck states
# ---------------------------------------------------------------------------

def kinds(states):
    return [kind for kind, _, _ in states]


def test_second_states_a21oi():
    states = checks.second_states("(!A1&!B1) | (!A2&!B1)", ["A1", "A2", "B1"], "A1")
    assert sorted(kinds(states)) == ["holding"] * 3 + ["switching"]
    assert [levels for kind, levels, _ in states if kind == "switching"] == [{"A2": 1, "B1": 0}]


def test_second_states_inverter():
    assert checks.second_states("(!A)", ["A"], "A") == [("switching", {}, None), ("held", {}, None)]


def test_second_states_three_state():
    # the enable pin switches where its edge moves the pulled output, and holds where the pull agrees
    states = checks.second_states("(A)", ["A", "TE_B"], "TE_B", "(TE_B)")
    assert states == [("switching", {"A": 1}, "down"), ("holding", {"A": 0}, "down"),
                      ("switching", {"A": 0}, "up"), ("holding", {"A": 1}, "up")]
    data = checks.second_states("(A)", ["A", "TE_B"], "A", "(TE_B)")
    assert data == [("switching", {"TE_B": 0}, None), ("holding", {"TE_B": 1}, "down"),
                    ("holding", {"TE_B": 1}, "up")]


def test_released_states():
    assert checks.released_states(["A", "TE_B"], "(TE_B)") == [{"A": 0, "TE_B": 1}, {"A": 1, "TE_B": 1}]
    with pytest.raises(CheckError):
        checks.released_states(["A", "TE_B"], "(TE_B&!TE_B)")


# ---------------------------------------------------------------------------
# Results
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("present", [[], ["probe.pkl"]])
def test_load_results_empty(tmp_path, monkeypatch, present):
    monkeypatch.setenv("GAPIN_BUILD", str(tmp_path))
    folder = tmp_path / "results" / "extracted" / "hd" / "tt_025C_1v80"
    folder.mkdir(parents=True)
    for name in present:
        (folder / name).write_bytes(b"")
    with pytest.raises(CheckError, match="no results"):
        checks.load_results("hd", "tt_025C_1v80")


@pytest.mark.parametrize("text", [None, "not json", '[{"kit": "hd"}]'])
def test_left_out_report_missing_or_garbled(tmp_path, monkeypatch, text):
    monkeypatch.setenv("GAPIN_BUILD", str(tmp_path))
    if text is not None:
        (tmp_path / "reports").mkdir()
        (tmp_path / "reports" / "left_out_extracted.json").write_text(text)
    with pytest.raises(CheckError):
        checks.left_out("hd", "tt_025C_1v80")


def test_left_out_of_one_kit_and_corner(tmp_path, monkeypatch):
    monkeypatch.setenv("GAPIN_BUILD", str(tmp_path))
    (tmp_path / "reports").mkdir()
    items = [{"kit": "hd", "corner": "tt_025C_1v80", "cell": "ebufn_2", "reason": "r"},
             {"kit": "hdll", "corner": "tt_025C_1v80", "cell": "inv_8", "reason": "s"}]
    (tmp_path / "reports" / "left_out_extracted.json").write_text(json.dumps(items))
    assert checks.left_out("hd", "tt_025C_1v80") == items[:1]


# ---------------------------------------------------------------------------
# Second deck input edge
# ---------------------------------------------------------------------------

def test_second_deck_windows_and_source_follow_the_corner_edge():
    from types import SimpleNamespace
    from gapin import edge
    from headers import ramp_header

    # a ramp keeps the old windows and the parameter source
    ramp = ramp_header()
    windows, shaped = checks._windows(ramp, 1e-9, 10e-9, 50e-9, 2e-9, 0.2, 0.8)
    assert shaped is None
    assert windows == dict(rise_from=pytest.approx(10.4e-9), rise_to=pytest.approx(11.6e-9),
                           fall_from=pytest.approx(50.4e-9), fall_to=pytest.approx(51.6e-9))

    # a gate edge opens each window where the shape crosses the thresholds of its travel
    shape = edge.InputEdge("gate", (0.0, 0.2, 0.5, 0.8, 1.0), (0.0, 0.1, 0.5, 1.1, 2.0))
    header = SimpleNamespace(**vars(ramp_header(derate=0.75)), input_edge=shape)
    windows, shaped = checks._windows(header, 1e-6, 10e-6, 50e-6, 2e-6, 0.2, 0.8)
    assert shaped == (shape, pytest.approx(0.75e-6))
    assert windows["rise_from"] == pytest.approx(10e-6 + 0.075e-6)
    assert windows["rise_to"] - windows["rise_from"] == pytest.approx(0.75e-6)
    assert windows["fall_to"] - windows["fall_from"] == pytest.approx(0.75e-6)

    source = checks._shaped_source(shape, 0.75e-6, 0.0, 0.5, 10e-6, 50e-6, (0.5,))
    times, levels = source[0::2], source[1::2]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert times[levels.index(0.5)] == pytest.approx(10e-6 + 1.5e-6)
    # the falling edge is the rising one mirrored: 0.25 V at the shape's 50 % time after toff
    assert [time for time, level in zip(times, levels) if time > 50e-6 and level == pytest.approx(0.25)] == \
        [pytest.approx(50e-6 + 0.375e-6)]
    assert levels[-1] == 0.0


# ---------------------------------------------------------------------------
# Flip-flop states
# ---------------------------------------------------------------------------

FF     = dict(state="IQ", clocked_on="CLK", next_state="D", clear="!RESET_B")
INPUTS = ["CLK", "D", "RESET_B"]


def roles():
    return checks.flop_roles(FF, INPUTS, "IQ")


def test_flop_roles_of_the_kit_group():
    assert roles() == checks.FlopRoles("CLK", "D", "RESET_B", 0, (0, 1))
    assert checks.flop_roles(dict(FF, clocked_on="(CLK)", clear="(!RESET_B)"), INPUTS, '"IQ"') == roles()


@pytest.mark.parametrize("ff, function", [
    (None,                                  "IQ"),
    (dict(FF, clear=None),                  "IQ"),     # missing attribute
    ({key: FF[key] for key in ("state", "clocked_on", "next_state")}, "IQ"),
    (dict(FF, state=""),                    "IQ"),
    (dict(FF, clocked_on="CLK &"),          "IQ"),     # garbled
    (dict(FF, next_state="D))"),            "IQ"),
    (dict(FF, clear="<built-in method clear of dict object at 0x7f161bc9ed80>"), "IQ"),
    (dict(FF, clocked_on="CK"),             "IQ"),     # no such input
    (dict(FF, next_state="D&RESET_B"),      "IQ"),     # two pins
    (dict(FF, clear="1"),                   "IQ"),     # no pin
    (dict(FF, next_state="CLK"),            "IQ"),     # clock and data one pin
    (dict(FF, clocked_on="!CLK"),           "IQ"),     # falling edge
    (dict(FF, clear="RESET_B&!RESET_B"),    "IQ"),     # never asserted
    (dict(FF, next_state="D|!D"),           "IQ"),     # does not follow D
    (FF,                                    "IQ_N"),   # output is not the state
    (FF,                                    None),
])
def test_flop_roles_missing_or_garbled(ff, function):
    with pytest.raises(CheckError):
        checks.flop_roles(ff, INPUTS, function)


def levels_of(item):
    return dict(item.before)


def test_flop_states_clock():
    states = checks.flop_states(roles(), "CLK")
    assert [(state.kind, state.label) for state in states] == [
        ("holding", "D=0 RESET_B=1 Q=0"), ("switching", "D=0 RESET_B=1 Q=1"),
        ("switching", "D=1 RESET_B=1 Q=0"), ("holding", "D=1 RESET_B=1 Q=1")]
    for state, (data, stored) in zip(states, [(0, 0), (0, 1), (1, 0), (1, 1)]):
        assert levels_of(state.rise) == {"CLK": 0, "D": data, "RESET_B": 1}
        assert (state.rise.stored, state.rise.after) == (stored, data)
        # the falling edge stands with the same D and Q, CLK high
        assert levels_of(state.fall) == {"CLK": 1, "D": data, "RESET_B": 1}
        assert (state.fall.stored, state.fall.after) == (stored, stored)


def test_flop_states_data():
    states = checks.flop_states(roles(), "D")
    assert [state.kind for state in states] == ["holding", "holding"]
    assert [levels_of(state.rise)["CLK"] for state in states] == [0, 1]
    assert {(item.stored, item.after) for state in states for item in (state.rise, state.fall)} == {(0, 0)}


def test_flop_states_clear():
    switching, holding = checks.flop_states(roles(), "RESET_B")
    assert (switching.kind, switching.fall.stored, switching.fall.after) == ("switching", 1, 0)
    assert (holding.kind, holding.fall.stored, holding.fall.after) == ("holding", 0, 0)
    # the rising edge starts from the cleared state in both, so the deck runs it once
    assert switching.rise == holding.rise
    assert (switching.rise.stored, switching.rise.after) == (0, 0)
    assert levels_of(switching.rise) == {"CLK": 0, "D": 0, "RESET_B": 0}
    with pytest.raises(CheckError):
        checks.flop_states(roles(), "Q")


def test_flop_states_active_high_clear():
    found = checks.flop_roles(dict(FF, clear="RESET"), ["CLK", "D", "RESET"], "IQ")
    switching, holding = checks.flop_states(found, "RESET")
    assert (switching.rise.stored, switching.rise.after) == (1, 0)
    assert (switching.fall.stored, switching.fall.after) == (0, 0)
    assert levels_of(switching.fall)["RESET"] == 1


def test_flop_prelude():
    clock = {state.label: state for state in checks.flop_states(roles(), "CLK")}
    # clock in Q = 0, then set D while CLK is high
    assert checks.flop_prelude(roles(), clock["D=1 RESET_B=1 Q=0"].fall) == [("RESET_B", 1), ("CLK", 1), ("D", 1)]
    assert checks.flop_prelude(roles(), clock["D=0 RESET_B=1 Q=1"].rise) == [
        ("RESET_B", 1), ("D", 1), ("CLK", 1), ("CLK", 0), ("D", 0)]
    clear = checks.flop_states(roles(), "RESET_B")
    assert checks.flop_prelude(roles(), clear[0].rise) == []
    assert checks.flop_prelude(roles(), clear[0].fall) == [("RESET_B", 1), ("D", 1), ("CLK", 1), ("CLK", 0), ("D", 0)]

    # Q = 1 cannot stand while the clear is asserted
    stuck = checks.FlopEdge("CLK", "rise", (("CLK", 0), ("D", 1), ("RESET_B", 0)), 1, 1)
    with pytest.raises(CheckError, match="needs Q = 1"):
        checks.flop_prelude(roles(), stuck)


def test_flop_point_sources():
    from headers import ramp_header
    state = {state.label: state for state in checks.flop_states(roles(), "CLK")}["D=1 RESET_B=1 Q=0"]
    point = checks._flop_point("p0", roles(), state.fall, INPUTS, ramp_header(), 0.6e-9, 5e-15, 1e-9, 2e-9, 1.8,
                               0.2, 0.8)
    gap = checks.PRELUDE_UNITS * 2e-9 + 1e-9
    assert point["t1"] == pytest.approx(4 * gap)
    for pin, level in {"CLK": 1.8, "D": 1.8, "RESET_B": 1.8}.items():
        times, levels = point["sources"][pin][0::2], point["sources"][pin][1::2]
        assert all(later > earlier for earlier, later in zip(times, times[1:]))
        assert levels[0] == 0.0
        assert times[-1] == point["stop"]
        before = [value for time, value in zip(times, levels) if time <= point["t1"]][-1]
        assert before == level
    clock = point["sources"]["CLK"]
    assert clock[-4:] == [pytest.approx(point["t1"] + 1e-9), 0.0, point["stop"], 0.0]
    assert (point["edge_from"], point["edge_to"]) == (pytest.approx(point["t1"] + 0.2e-9),
                                                      pytest.approx(point["t1"] + 0.8e-9))


# ---------------------------------------------------------------------------
# Flip-flop scalars and Q levels
# ---------------------------------------------------------------------------

def found_of(states, values):
    """values: per state, (rise edge, fall edge, rise settled, fall settled) in fF."""
    found = {}
    for state, (rise, fall, rise_settled, fall_settled) in zip(states, values):
        found[state.rise] = dict(edge=rise, settled=rise_settled)
        found[state.fall] = dict(edge=fall, settled=fall_settled)
    return found


@pytest.mark.parametrize("order", [1, -1])
def test_flop_scalars_greatest(order):
    states = checks.flop_states(roles(), "CLK")
    values = [(2.0, 1.7, 3.0, 3.2), (2.1, 1.6, 3.5, 3.3), (1.9, 1.9, 3.1, 3.1), (2.05, 1.65, 3.6, 3.0)]
    found = found_of(states, values)
    picked = states[::order]
    rise, fall, miller = checks.flop_scalars(picked, found, True)
    assert (rise, fall) == (2.1, 1.9)
    # settled 3.1, 3.4, 3.1 and 3.3: switching greatest 3.4 (Q = 1 with D = 0), holding greatest 3.3
    assert miller == pytest.approx(0.1)
    rise, fall, _ = checks.flop_scalars(picked, found, False)
    assert rise == fall == pytest.approx(3.4)


@pytest.mark.parametrize("order", [1, -1])
def test_flop_scalars_clear_shares_its_rising_edge(order):
    states = checks.flop_states(roles(), "RESET_B")
    found = found_of(states, [(3.8, 3.9, 6.8, 7.0), (3.8, 3.7, 6.8, 6.6)])
    rise, fall, miller = checks.flop_scalars(states[::order], found, True)
    assert (rise, fall) == (3.8, 3.9)
    assert miller == pytest.approx(0.2)


def test_flop_scalars_data_has_no_miller_part():
    states = checks.flop_states(roles(), "D")
    found = found_of(states, [(2.4, 2.0, 3.8, 3.9), (2.6, 2.2, 3.9, 3.8)])
    assert checks.flop_scalars(states, found, True) == (2.6, 2.2, None)
    switching = [state for state in checks.flop_states(roles(), "CLK") if state.kind == "switching"]
    with pytest.raises(CheckError):
        checks.flop_scalars(switching, found_of(switching, [(1, 1, 1, 1)] * 2), True)


@pytest.mark.parametrize("key", ["q_before", "q_after"])
def test_check_q(key):
    item = checks.FlopEdge("CLK", "rise", (("CLK", 0), ("D", 1), ("RESET_B", 1)), 0, 1)
    levels = dict(q_before=0.0, q_after=1.8)
    checks.check_q(item, dict(levels, **{key: levels[key] + (0.179 if key == "q_before" else -0.179)}), 1.8)
    with pytest.raises(CheckError, match="Q at"):
        checks.check_q(item, dict(levels, **{key: levels[key] + (0.181 if key == "q_before" else -0.181)}), 1.8)


def flop_rows(miller, q_shift=0.0):
    from types import SimpleNamespace
    from gapin import readback
    from headers import ramp_header

    header = SimpleNamespace(**vars(ramp_header()), nom_voltage=1.8)
    corner = SimpleNamespace(name="tt_025C_1v80", vdd=1.8)
    cell = readback.Cell(name="sky130_fd_sc_hd__dfrtp_1", output="Q", function="IQ", ff=FF)
    cell.inputs = {pin: readback.InputPin(pin, 0.002, 0.002, 0.002, None, None) for pin in INPUTS}
    plan = checks.FlopPlan(states={pin: checks.flop_states(roles(), pin) for pin in INPUTS}, ids={})
    values = {}
    for pin in INPUTS:
        for state in plan.states[pin]:
            for item in (state.rise, state.fall):
                if item in plan.ids:
                    continue
                plan.ids[item] = ident = f"p{len(plan.ids)}"
                sign = 1 if item.edge == "rise" else -1
                values[ident] = dict(q_before=1.8 * item.stored + q_shift, q_after=1.8 * item.after,
                                     edge=sign * 2e-15 * 1.08, settled=sign * 2e-15 * 1.8)
    sheet = {("dfrtp_1", pin): dict(miller_ff=miller.get(pin, "0")) for pin in INPUTS}
    return checks._flop_rows("hd", corner, header, sheet, "dfrtp_1", cell, plan, values)


def test_flop_rows():
    rows = flop_rows({"D": "none"})
    assert [(row.pin, row.item) for row in rows if row.item.startswith("datasheet")] == [
        ("CLK", "datasheet Miller part"), ("RESET_B", "datasheet Miller part")]
    assert all(row.passed for row in rows)
    assert [row.expected for row in rows if row.pin == "D"] == [pytest.approx(2.0)] * 3


@pytest.mark.parametrize("miller", [{"D": "0"}, {"D": "none", "CLK": "none"}])
def test_flop_rows_miller_none_where_the_states_say(miller):
    with pytest.raises(CheckError, match="Miller"):
        flop_rows(miller)


def test_flop_rows_q_off_its_level():
    assert flop_rows({"D": "none"}, q_shift=0.179)
    with pytest.raises(CheckError, match="Q at"):
        flop_rows({"D": "none"}, q_shift=0.181)
