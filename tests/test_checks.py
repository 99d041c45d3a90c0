# ---------------------------------------------------------------------------
# test_checks.py: bounds, rows, second-deck states and result loading
# ---------------------------------------------------------------------------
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
    return [kind for kind, _ in states]


def test_second_states_a21oi():
    states = checks.second_states("(!A1&!B1) | (!A2&!B1)", ["A1", "A2", "B1"], "A1")
    assert sorted(kinds(states)) == ["holding"] * 3 + ["switching"]
    assert [levels for kind, levels in states if kind == "switching"] == [{"A2": 1, "B1": 0}]


def test_second_states_inverter():
    assert checks.second_states("(!A)", ["A"], "A") == [("switching", {}), ("held", {})]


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
