# ---------------------------------------------------------------------------
# test_mapping.py: Yosys mapping and OpenSTA check of the adder
# ---------------------------------------------------------------------------
import json
import shutil
from pathlib import Path

import pytest

from gapin import mapping
from gapin.mapping import MappingError

CASES = Path(__file__).parent / "cases"
SMALL = CASES / "mapping_small.lib"
TWO   = CASES / "mapping_two.lib"
HARMLESS = next(iter(mapping.HARMLESS))


# ---------------------------------------------------------------------------
# Whole check
# ---------------------------------------------------------------------------

def test_small_library_maps(tmp_path):
    counts, worst = mapping.check(SMALL, tmp_path)
    assert counts and all(name.startswith("small__") for name in counts)
    assert worst.arrival > 0 and worst.endpoint in {"sum[0]", "sum[1]", "sum[2]", "sum[3]", "carry_out", "a_less"}
    netlist = (tmp_path / "adder4.v").read_text()
    assert "module adder4" in netlist and "$_" not in netlist


def test_two_cell_classes_refused(tmp_path):
    with pytest.raises(MappingError, match="Library with only 2 cell classes cannot be used"):
        mapping.check(TWO, tmp_path)


@pytest.mark.parametrize("change, kinds", [
    (None, []),
    (('            direction : "output";', '            direction : "output";\n            three_state : "!A";'),
     ["three-state"]),
    (('    cell ("small__inv_1") {', '    cell ("small__inv_1") {\n        ff ("IQ", "IQN") {\n'
      '            next_state : "A";\n            clocked_on : "A";\n        }'), ["sequential"]),
])
def test_design_by_cell_kinds(tmp_path, change, kinds):
    # a combinational library maps the adder; a flop or a three-state output has no design yet and fails
    text = SMALL.read_text()
    if change:
        assert change[0] in text
        text = text.replace(change[0], change[1], 1)
    library = tmp_path / "kinds.lib"
    library.write_text(text)
    assert sorted(mapping.cell_kinds(library)) == kinds
    if not kinds:
        assert mapping.design_for(library) == (mapping.DESIGN, "adder4")
        return
    with pytest.raises(MappingError, match=f"no mapping design for a library with {kinds[0]} cells"):
        mapping.check(library, tmp_path)


def test_garbled_library(tmp_path):
    garbled = tmp_path / "garbled.lib"
    text = SMALL.read_text()
    garbled.write_text(text[:len(text) // 2])
    with pytest.raises(MappingError, match="^Yosys: ERROR"):
        mapping.check(garbled, tmp_path / "run")


def test_missing_library(tmp_path):
    with pytest.raises(MappingError, match="no library at"):
        mapping.check(tmp_path / "absent.lib", tmp_path)


def test_sta_warning(tmp_path):
    # Yosys and ABC pass this over, OpenSTA warns
    warned = tmp_path / "warned.lib"
    warned.write_text(SMALL.read_text().replace('    delay_model', '    default_operating_conditions : "nowhere";\n'
                                                '    delay_model', 1))
    with pytest.raises(MappingError, match="^OpenSTA: Warning .*nowhere not found"):
        mapping.check(warned, tmp_path / "run")


def test_cell_outside_library(tmp_path):
    design = tmp_path / "foreign.v"
    design.write_text("(* blackbox *) module foreign_buf (input A, output X); endmodule\n"
                      "module adder4 (input a, output x);\n  foreign_buf keep (.A(a), .X(x));\nendmodule\n")
    with pytest.raises(MappingError, match="cells outside the library: foreign_buf"):
        mapping.map_design(SMALL, tmp_path, design=design)


def test_missing_tool(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MappingError, match="yosys is not on the PATH"):
        mapping.map_design(SMALL, tmp_path)


def test_command(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("GAPIN_BUILD", str(tmp_path))
    (tmp_path / "lib" / "hd").mkdir(parents=True)
    shutil.copy(SMALL, tmp_path / "lib" / "hd" / "tt_025C_1v80.lib")
    assert mapping.main(["--kit", "hd", "--kit", "hdll", "--corner", "tt_025C_1v80"]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 2
    assert lines[0].startswith("PASS  mapping hd tt_025C_1v80: ") and "worst arrival" in lines[0]
    assert lines[1].startswith("FAIL  mapping hdll tt_025C_1v80: no library at")
    report = json.loads((tmp_path / "reports" / "mapping.json").read_text())
    assert report["mapping hd tt_025C_1v80"]["ran"] and not report["mapping hdll tt_025C_1v80"]["ran"]


def test_abc_signal_is_a_refusal(tmp_path):
    # yosys-abc ending on a signal is ABC's refusal too, named with the signal
    tool = tmp_path / "fake_yosys"
    tool.write_text("#!/bin/sh\necho 'ERROR: ABC failed with status B'\nexit 1\n")
    tool.chmod(0o755)
    with pytest.raises(mapping.Refused, match="signal 11"):
        mapping.run_tool("Yosys", [str(tool)], {}, tmp_path / "yosys.log")
    with pytest.raises(MappingError) as raised:
        mapping.run_tool("OpenSTA", [str(tool)], {}, tmp_path / "sta.log")
    assert not isinstance(raised.value, mapping.Refused)


def test_refusal_fails(tmp_path, monkeypatch, capsys):
    # a library of two cell kinds, with no buffer, is refused by ABC, and the check fails
    monkeypatch.setenv("GAPIN_BUILD", str(tmp_path))
    (tmp_path / "lib" / "hd").mkdir(parents=True)
    shutil.copy(TWO, tmp_path / "lib" / "hd" / "tt_025C_1v80.lib")
    assert mapping.main(["--kit", "hd", "--corner", "tt_025C_1v80"]) == 1
    assert capsys.readouterr().out.startswith("FAIL  mapping hd tt_025C_1v80: Yosys: ")


# ---------------------------------------------------------------------------
# Logs and reports
# ---------------------------------------------------------------------------

def test_problems():
    log = "\n".join(["3.22. Executing ABC pass", HARMLESS, "Warning: ABC: rename failed",
                     "ERROR: ABC script did not complete successfully",
                     "Library with only 2 cell classes cannot be used."])
    assert mapping.problems(log) == ["Library with only 2 cell classes cannot be used.",
                                     "ERROR: ABC script did not complete successfully",
                                     "Warning: ABC: rename failed"]
    assert mapping.problems(HARMLESS) == []


def report(tmp_path, checks):
    path = tmp_path / "worst.json"
    path.write_text(json.dumps({"checks": checks}))
    return path


def path_check(end="sum[3]", arrival=4.2e-10):
    return {"startpoint": "a[0]", "endpoint": "sum[3]", "data_arrival_time": arrival,
            "source_path": [{"pin": "a[0]"}, {"pin": end}]}


def test_read_worst(tmp_path):
    worst = mapping.read_worst(report(tmp_path, [path_check()]))
    assert (worst.startpoint, worst.endpoint) == ("a[0]", "sum[3]")
    assert worst.arrival == pytest.approx(4.2e-10, rel=1e-9, abs=0)


@pytest.mark.parametrize("checks, message", [
    ([], "0 paths"),
    ([path_check(), path_check()], "2 paths"),
    ([path_check(end="sum[2]")], "ends at sum"),
    ([path_check(arrival=0.0)], "arrival"),
    ([{"endpoint": "sum[3]"}], "unparsed"),
])
def test_read_worst_refuses(tmp_path, checks, message):
    with pytest.raises(MappingError, match=message):
        mapping.read_worst(report(tmp_path, checks))


def test_read_worst_missing_or_garbled(tmp_path):
    with pytest.raises(MappingError, match="no readable"):
        mapping.read_worst(tmp_path / "absent.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"checks": [')
    with pytest.raises(MappingError, match="no readable"):
        mapping.read_worst(garbled)
