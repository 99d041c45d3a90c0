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
