# ---------------------------------------------------------------------------
# test_pending.py: pending list rows, accuracy rows and left-out cells
# ---------------------------------------------------------------------------
import json
from pathlib import Path

import pytest

from gapin import pending
from gapin.pending import PendingError

REPOSITORY = Path(__file__).resolve().parents[1]
CELL_ROW   = "hd:liberty:sky130_fd_sc_hd__inv_8/tt_000C_0v50/present"


def left(kit, cell, corner="tt_000C_0v50"):
    return dict(kit=kit, cell=cell, corner=corner, variant="extracted", reason="midpoint missed")


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

def test_read_good(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# header line\n\ngapin:unbuilt:ring_study   not built yet\n"
                    f"{CELL_ROW}   cell_rise 6.1 % at 0.5 V\n")
    assert pending.read(path) == [("gapin:unbuilt:ring_study", "not built yet"),
                                  (CELL_ROW, "cell_rise 6.1 % at 0.5 V")]


def test_read_garbled(tmp_path):
    path = tmp_path / "pending"
    path.write_text("gapin:unbuilt:ring_study   not built yet\ngapin unbuilt charlib\n")
    with pytest.raises(PendingError, match=":2:"):
        pending.read(path)


def test_read_missing(tmp_path):
    with pytest.raises(PendingError, match="no pending list"):
        pending.read(tmp_path / "pending")


def test_listed(tmp_path):
    path = tmp_path / "pending"
    path.write_text(f"gapin:blocked:yosys_map   refused\n{CELL_ROW}   cell_rise 6.1 % at 0.5 V\n")
    assert pending.listed("gapin:blocked:yosys_map", path)
    # a key is a whole key, not a part of one
    assert not pending.listed("gapin:blocked:yosys", path)
    with pytest.raises(PendingError, match="no pending list"):
        pending.listed("gapin:blocked:yosys_map", tmp_path / "missing")


# ---------------------------------------------------------------------------
# Accuracy rows
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("check", ["reference", "arcs", "holdout", "median", "paths", "ring"])
def test_accuracy_row_found(check):
    rows = [("gapin:unbuilt:ring_study", "not built yet"), (f"gapin:{check}:inv_8", "missed")]
    assert pending.accuracy_rows(rows) == [(f"gapin:{check}:inv_8", "missed")]


def test_other_rows_pass():
    assert pending.accuracy_rows([("gapin:unbuilt:ring_study", "not built yet"),
                                  (CELL_ROW, "cell_rise 6.1 %")]) == []


# ---------------------------------------------------------------------------
# Left-out cells
# ---------------------------------------------------------------------------

def test_unlisted():
    listed = left("hd", "inv_8")
    bare = left("hd", "a21oi_1")
    assert pending.unlisted([(CELL_ROW, "cell_rise 6.1 %")], [listed, bare]) == [bare]


def test_unlisted_other_kit():
    # the hd row does not cover the hdll twin
    twin = left("hdll", "inv_8")
    assert pending.unlisted([(CELL_ROW, "cell_rise 6.1 %")], [twin]) == [twin]


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def test_main_accuracy_row(tmp_path, monkeypatch):
    monkeypatch.setenv("GAPIN_BUILD", str(tmp_path))
    path = tmp_path / "pending"
    path.write_text("gapin:holdout:a21oi_1   receiver table 6 % off\n")
    assert pending.main([str(path)]) == 1


def test_main_left_out_without_row(tmp_path, monkeypatch):
    monkeypatch.setenv("GAPIN_BUILD", str(tmp_path))
    (tmp_path / "reports").mkdir()
    (tmp_path / "reports" / "left_out_extracted.json").write_text(json.dumps([left("hd", "a21oi_1")]))
    path = tmp_path / "pending"
    path.write_text(f"{CELL_ROW}   cell_rise 6.1 %\n")
    assert pending.main([str(path)]) == 1


def test_main_project_list(tmp_path, monkeypatch):
    monkeypatch.setenv("GAPIN_BUILD", str(tmp_path))
    assert pending.main([str(REPOSITORY / "signoff" / "pending")]) == 0
