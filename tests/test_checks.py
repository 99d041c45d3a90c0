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
