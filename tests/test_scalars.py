# ---------------------------------------------------------------------------
# test_scalars.py: scalar variants and their path summary
# ---------------------------------------------------------------------------
import pytest

from gapin import paths, scalars
from gapin.paths import PathError, Row

LIBRARY = """library ("small") {
    cell ("small__inv_1") {
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
            rise_capacitance : 0.0021;
            fall_capacitance : 0.0019;
            rise_capacitance_range (0.0018, 0.0021);
            fall_capacitance_range (0.0017, 0.0019);
        }
        pin ("Y") {
            direction : "output";
        }
    }
}
"""


def test_variant_writes_scalars_and_their_mean():
    text = scalars.variant(LIBRARY, {("small__inv_1", "A"): (3.0e-15, 2.0e-15)})
    assert "rise_capacitance : 0.003;" in text and "fall_capacitance : 0.002;" in text
    assert "            capacitance : 0.0025;" in text
    # OpenSTA would time with the ranges and ignore the scalars, so the variant drops them
    assert "capacitance_range" not in text


def test_variant_refuses_a_pin_it_cannot_find():
    with pytest.raises(PathError, match="no scalar lines for small__inv_1 B"):
        scalars.variant(LIBRARY, {("small__inv_1", "B"): (3.0e-15, 2.0e-15)})


def row(path, kind, error):
    return Row("hd", "tt_025C_1v80", path, kind, "rise", 1.0 + error / 100, 1.0, "constant")


@pytest.mark.parametrize("errors", [(-9.9, 10.1), (10.1, -9.9)])
def test_summary_keeps_the_worst_in_either_order(errors):
    rows = [("reference", row("p1", "max", errors[0])), ("reference", row("p2", "max", errors[1])),
            ("reference", row("p1", "min", -3.0))]
    entry = scalars.summary(rows)["reference"]
    assert entry["max"].error_pct == pytest.approx(10.1) and entry["misses"] == 1 and entry["rows"] == 3
    assert scalars.margin(entry) == pytest.approx(-0.1)


def test_margin_just_within():
    entry = scalars.summary([("settled", row("p1", "max", 9.99)), ("settled", row("p1", "min", -2.0))])["settled"]
    assert scalars.margin(entry) == pytest.approx(0.01) and entry["misses"] == 0


def test_definitions_name_the_written_rule():
    assert "(written)" in scalars.DEFINITIONS["supply_settled"][0]
    assert paths.BOUND_PCT == 10.0
