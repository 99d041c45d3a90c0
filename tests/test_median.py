# ---------------------------------------------------------------------------
# test_median.py: pin-capacitance median against the kit
# ---------------------------------------------------------------------------
import json
import math
from types import SimpleNamespace

import pytest

from gapin import datasheet, kits, median

# Made-up kit figures in pF for these tests only, not the shipped ones.
FIGURES = {
    "hd": {
        "inv_8":   {"A":  {"capacitance": 0.0200, "rise_capacitance": 0.0190, "fall_capacitance": 0.0210}},
        "a21oi_1": {"A1": {"capacitance": 0.0025, "rise_capacitance": 0.0024, "fall_capacitance": 0.0026}},
    },
    "hdll": {
        "inv_8":   {"A":  {"capacitance": 0.0180, "rise_capacitance": 0.0170, "fall_capacitance": 0.0190}},
    },
}


@pytest.fixture
def made_up_kits(monkeypatch):
    def kit(name):
        if name not in FIGURES:
            raise kits.KitError(f"unknown kit {name!r}")
        return SimpleNamespace(name=name)

    def read_kit_capacitance(kit, cell_short):
        if cell_short not in FIGURES[kit.name]:
            raise kits.KitError(f"expected one cell group {cell_short}, found 0")
        return FIGURES[kit.name][cell_short]

    monkeypatch.setattr(kits, "kit", kit)
    monkeypatch.setattr(kits, "read_header", lambda kit: SimpleNamespace(capacitive_load_unit=(1.0, "pf")))
    monkeypatch.setattr(kits, "read_kit_capacitance", read_kit_capacitance)


def row(kit="hd", cell="inv_8", pin="A", rise=19.0, fall=21.0, capacitance=20.0,
        corner="tt_025C_1v80", variant="extracted"):
    listed = {column: "1" for column in datasheet.COLUMNS}
    listed.update(kit=kit, corner=corner, variant=variant, cell=cell, pin=pin,
                  rise_ff=str(rise), fall_ff=str(fall), capacitance_ff=str(capacitance))
    return listed


def errors(*values):
    return [{"cell": "inv_8", "pin": "A", "figure": "capacitance", "error_pct": value} for value in values]


def write_csv(folder, rows, variant="extracted", columns=datasheet.COLUMNS):
    lines = [",".join(columns)] + [",".join(item[column] for column in columns) for item in rows]
    (folder / f"pincap_{variant}.csv").write_text("\n".join(lines) + "\n")


# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------

def test_error_sign(made_up_kits):
    found = median.compare([row(rise=20.9, fall=18.9, capacitance=20.0)], "hd")
    by_figure = {item["figure"]: item for item in found}
    assert by_figure["rise_capacitance"]["error_pct"] == pytest.approx(10.0)
    assert by_figure["fall_capacitance"]["error_pct"] == pytest.approx(-10.0)
    assert by_figure["capacitance"]["error_pct"] == pytest.approx(0.0)
    assert by_figure["rise_capacitance"]["kit_ff"] == pytest.approx(19.0)


def test_other_kit_and_corner_left_aside(made_up_kits):
    listed = [row(), row(kit="hdll"), row(corner="tt_100C_1v80", rise=99.0)]
    assert len(median.compare(listed, "hd")) == 3


def test_pin_the_kit_lacks(made_up_kits):
    with pytest.raises(ValueError, match="pin B1"):
        median.compare([row(cell="a21oi_1", pin="B1")], "hd")


def test_cell_the_kit_lacks(made_up_kits):
    with pytest.raises(ValueError, match="a21oi_1"):
        median.compare([row(kit="hdll", cell="a21oi_1", pin="A1")], "hdll")


@pytest.mark.parametrize("value", [None, 0.0])
def test_kit_figure_missing_or_zero(made_up_kits, monkeypatch, value):
    broken = {"A": dict(FIGURES["hd"]["inv_8"]["A"], fall_capacitance=value)}
    monkeypatch.setattr(kits, "read_kit_capacitance", lambda kit, cell: broken)
    with pytest.raises(ValueError, match="fall_capacitance"):
        median.compare([row()], "hd")


def test_no_rows_of_kit(made_up_kits):
    with pytest.raises(ValueError, match="no datasheet rows"):
        median.compare([row(kit="hdll")], "hd")


# ---------------------------------------------------------------------------
# Median and bound
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("values", [(-12.0, 3.0, 1.0), (1.0, 3.0, -12.0)])
def test_median_either_order(values):
    assert median.median_error(errors(*values)) == 3.0


def test_median_empty():
    with pytest.raises(ValueError):
        median.median_error([])


def test_median_nan():
    with pytest.raises(ValueError, match="non-finite"):
        median.median_error(errors(1.0, math.nan, 2.0))


@pytest.mark.parametrize("variant, bound", [("extracted", 10.0), ("plain", 25.0)])
def test_bound_at_and_past(variant, bound):
    assert median.judge(errors(-bound, bound, 0.0, bound, -bound), variant) == (True, bound)
    past = bound + 0.01
    assert median.judge(errors(-past, past, 0.0, past, -past), variant) == (False, past)


def test_unknown_variant():
    with pytest.raises(ValueError):
        median.judge(errors(1.0), "spef")


# ---------------------------------------------------------------------------
# Histograms
# ---------------------------------------------------------------------------

def test_histogram_text_bins():
    lines = median.histogram_text(errors(-7.0, -1.0, 0.0, 4.9, 12.0), width=10).splitlines()
    assert [line.split()[:4] for line in lines] == [
        ["-10", "to", "-5", "%"], ["-5", "to", "+0", "%"], ["+0", "to", "+5", "%"],
        ["+5", "to", "+10", "%"], ["+10", "to", "+15", "%"]]
    assert [int(line.split()[4]) for line in lines] == [1, 1, 2, 0, 1]
    assert lines[2].endswith("#" * 10)


def test_histogram_png(tmp_path):
    path = tmp_path / "median_hd_extracted.png"
    median.histogram_png(errors(-3.0, 2.0, 8.0), path, "sky130_fd_sc_hd, extracted, test run")
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def both_kits():
    return [row(rise=19.0, fall=21.0, capacitance=20.0), row(kit="hdll", rise=17.0, fall=19.0, capacitance=18.9)]


def test_main_pass(made_up_kits, tmp_path, capsys):
    write_csv(tmp_path, both_kits())
    assert median.main(["--variant", "extracted", "--reports", str(tmp_path), "--run", "test"]) == 0
    summary = json.loads((tmp_path / "median_extracted.json").read_text())
    assert summary["hd"] == {"median_pct": 0.0, "bound_pct": 10.0, "passed": True, "rows": 3}
    assert summary["hdll"]["passed"] and summary["hdll"]["median_pct"] == pytest.approx(0.0)
    assert (tmp_path / "median_hdll_extracted.png").is_file()
    assert "PASS" in capsys.readouterr().out


def test_main_fails_past_bound(made_up_kits, tmp_path):
    listed = both_kits()
    listed[1] = row(kit="hdll", rise=19.0, fall=21.0, capacitance=20.0)
    write_csv(tmp_path, listed)
    assert median.main(["--variant", "extracted", "--reports", str(tmp_path)]) == 1
    summary = json.loads((tmp_path / "median_extracted.json").read_text())
    assert summary["hd"]["passed"] and not summary["hdll"]["passed"]


def test_main_missing_kit(made_up_kits, tmp_path, capsys):
    write_csv(tmp_path, both_kits()[:1])
    assert median.main(["--variant", "extracted", "--reports", str(tmp_path)]) == 1
    assert "kit hdll has no rows" in capsys.readouterr().out
    assert json.loads((tmp_path / "median_extracted.json").read_text())["hdll"]["passed"] is False


def test_main_garbled_csv(made_up_kits, tmp_path, capsys):
    write_csv(tmp_path, both_kits(), columns=[column for column in datasheet.COLUMNS if column != "fall_ff"])
    assert median.main(["--variant", "extracted", "--reports", str(tmp_path)]) == 1
    assert "fall_ff" in capsys.readouterr().out


def test_main_empty_csv(made_up_kits, tmp_path):
    write_csv(tmp_path, [])
    assert median.main(["--variant", "extracted", "--reports", str(tmp_path)]) == 1


def test_main_no_csv(made_up_kits, tmp_path, capsys):
    assert median.main(["--variant", "plain", "--reports", str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().out
