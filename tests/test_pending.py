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


@pytest.mark.parametrize("check", ["blocked", "paths", "lowv", "open"])
def test_path_row_under_any_check_field(check):
    # the path gate stands on the list whatever the row's check field is called
    key = f"gapin:{check}:timed_paths_lowv"
    assert pending.accuracy_rows([(key, "hd p2 min fall -15.36 %")]) == [(key, "hd p2 min fall -15.36 %")]


@pytest.mark.parametrize("item", ["paths", "ring_loop", "kit_median", "holdout/a21oi_1", "arcs/mux2_1"])
def test_accuracy_item_under_another_field(item):
    assert pending.accuracy_rows([(f"gapin:blocked:{item}", "missed")]) == [(f"gapin:blocked:{item}", "missed")]


def test_main_path_row_under_blocked(tmp_path, monkeypatch):
    monkeypatch.setenv("GAPIN_BUILD", str(tmp_path))
    path = tmp_path / "pending"
    path.write_text("gapin:blocked:timed_paths_lowv   at tt_000C_0v50 the paths miss\n")
    assert pending.main([str(path)]) == 1


def test_left_out_rows_are_not_gates():
    rows = [("hd_lowv:liberty:tt_000C_0v50/present", "p2 constant min fall misses the path bound"),
            (CELL_ROW, "chain_a21oi_1 misses the path bound")]
    assert pending.accuracy_rows(rows) == []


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


def test_unlisted_corner():
    corner = dict(kit="hd", cell=None, corner="tt_000C_0v50", variant="extracted", reason="p1 misses")
    twin = dict(corner, kit="hdll")
    rows = [("hd_lowv:liberty:tt_000C_0v50/present", "left out")]
    assert pending.unlisted(rows, [corner, twin]) == [twin]
    assert pending.unlisted([("hdll_lowv:liberty:tt_000C_0v50/present", "left out")], [corner]) == [corner]


def test_unlisted_constraint_group():
    group = dict(left("hd", "dfrtp_1"), corner="tt_000C_0v50", arc="setup_rising/D")
    other = dict(group, arc="hold_rising/D")
    rows = [("gapin:constraint:sky130_fd_sc_hd__dfrtp_1/tt_000C_0v50/setup_rising/D", "off by 40 %")]
    assert pending.unlisted(rows, [group, other]) == [other]

    # a group's row leaves a whole cell left out unlisted, and a cell's row names none of its groups
    cell = dict(left("hd", "dfrtp_1"), corner="tt_000C_0v50")
    assert pending.unlisted(rows, [cell]) == [cell]
    cell_rows = [("hd_lowv_cells:liberty:sky130_fd_sc_hd__dfrtp_1/tt_000C_0v50/present", "left out")]
    assert pending.unlisted(cell_rows, [group]) == [group]
    assert not pending.accuracy_rows(rows)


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


# ---------------------------------------------------------------------------
# Configurations with a left-out corner
# ---------------------------------------------------------------------------

def configuration(tmp_path, corners):
    text = 'include = "signoff/hd_lowv.limits.toml"\n'
    for name in corners:
        text += f'\n[[corner]]\nname = "{name}"\nlib  = ["build/lib/hd/{name}.lib"]\n'
    path = tmp_path / "signoff" / "hd_lowv.toml"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def test_configuration_runs_with_its_libraries(tmp_path):
    path = configuration(tmp_path, ["tt_000C_0v50"])
    (tmp_path / "build" / "lib" / "hd").mkdir(parents=True)
    (tmp_path / "build" / "lib" / "hd" / "tt_000C_0v50.lib").write_text("library () {}\n")
    assert pending.configuration(path, [], tmp_path) == (pending.RUN, "")


def test_configuration_left_out_and_listed(tmp_path):
    path = configuration(tmp_path, ["tt_000C_0v50"])
    rows = [("hd_lowv:liberty:tt_000C_0v50/present", "p2 misses")]
    state, line = pending.configuration(path, rows, tmp_path)
    assert state == pending.NOT_RUN and "hd_lowv:liberty:tt_000C_0v50/present" in line


def test_configuration_left_out_without_row(tmp_path):
    path = configuration(tmp_path, ["tt_000C_0v50"])
    state, _ = pending.configuration(path, [("hdll_lowv:liberty:tt_000C_0v50/present", "p2")], tmp_path)
    assert state == pending.BROKEN


def test_configuration_keeping_another_corner(tmp_path):
    # signoff fails a corner whose lib is missing, so a partly left-out configuration must drop it
    path = configuration(tmp_path, ["tt_000C_0v50", "tt_025C_0v50"])
    (tmp_path / "build" / "lib" / "hd").mkdir(parents=True)
    (tmp_path / "build" / "lib" / "hd" / "tt_025C_0v50.lib").write_text("library () {}\n")
    state, line = pending.configuration(path, [("hd_lowv:liberty:tt_000C_0v50/present", "p2")], tmp_path)
    assert state == pending.BROKEN and "drop the corner" in line


def test_configuration_garbled(tmp_path):
    path = tmp_path / "broken.toml"
    path.write_text("[[corner]\nname = ")
    assert pending.configuration(path, [], tmp_path)[0] == pending.BROKEN
    assert pending.configuration(tmp_path / "absent.toml", [], tmp_path)[0] == pending.BROKEN
