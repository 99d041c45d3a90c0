# ---------------------------------------------------------------------------
# test_ranges.py: Liberty variants for the range study
# ---------------------------------------------------------------------------
from pathlib import Path

from gapin import ranges, readback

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
