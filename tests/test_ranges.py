# ---------------------------------------------------------------------------
# test_ranges.py: Liberty variants for the range study
# ---------------------------------------------------------------------------
from pathlib import Path

from gapin import paths, ranges, readback

SMALL = Path(__file__).parent / "cases" / "readback_small.lib"


def test_variant_replaces(tmp_path):
    found = {("small__inv_1", "A"): {"rise": (1.5e-15, 2.5e-15), "fall": (1.6e-15, 2.6e-15)}}
    path = tmp_path / "variant.lib"
    path.write_text(ranges.variant(SMALL.read_text(), found))
    pin = readback.read(path)["small__inv_1"].inputs["A"]
    assert pin.rise_range == (0.0015, 0.0025) and pin.fall_range == (0.0016, 0.0026)


def test_variant_drops(tmp_path):
    text = ranges.variant(SMALL.read_text(), None)
    assert "capacitance_range" not in text and "rise_capacitance : 0.00226;" in text


def _row(path, kind, sta, spice=1.0):
    return paths.Row("hd", "tt_025C_1v80", path, kind, "rise", sta, spice)


def test_summary_worst_either_order():
    rows = [_row("p1", "max", 1.05), _row("p2", "max", 0.88), _row("p1", "min", 0.97), _row("p2", "min", 1.02)]
    for order in (rows, rows[::-1]):
        entry = ranges.summary([("none", "constant", row) for row in order])[("none", "constant")]
        assert entry["max"].path == "p2" and entry["min"].path == "p1"
        assert entry["misses"] == 1 and entry["rows"] == 4


def test_summary_leaves_review_path_aside():
    rows = [("none", "case", _row("review", "max", 2.0)), ("none", "case", _row("p1", "max", 1.01))]
    entry = ranges.summary(rows)[("none", "case")]
    assert entry["max"].path == "p1" and entry["misses"] == 0 and entry["rows"] == 1
