# ---------------------------------------------------------------------------
# test_mapping.py: Yosys mapping and OpenSTA check of the test designs
# ---------------------------------------------------------------------------
import json
import shutil
from pathlib import Path

import pytest

from gapin import mapping
from gapin.mapping import MappingError

CASES = Path(__file__).parent / "cases"
SMALL       = CASES / "mapping_small.lib"
TWO         = CASES / "mapping_two.lib"
THREE_STATE = CASES / "mapping_three_state.lib"
COUNTER     = CASES / "mapping_counter.lib"
EBUFN       = "tristate__ebufn_2"
FLOP        = "counter__dfrtp_1"
HARMLESS    = next(iter(mapping.HARMLESS))
BUS         = {"y[0]", "y[1]", "y[2]", "y[3]", "carry_out"}
COUNT       = {"count[0]", "count[1]", "count[2]", "count[3]", "carry_out"}


def edit(text, *changes):
    for old, new in changes:
        assert old in text
        text = text.replace(old, new)
    return text


def written(tmp_path, text):
    library = tmp_path / "edited.lib"
    library.write_text(text)
    return library


# the three-state library with its last cell, the ebufn, cut off, and the same for the counter's
BUS_TEXT           = THREE_STATE.read_text()
COMBINATIONAL_TEXT = BUS_TEXT[:BUS_TEXT.index(f'\n    cell ("{EBUFN}")')] + "\n}\n"
COUNTER_OE_TEXT    = COUNTER.read_text()
COUNTER_TEXT       = COUNTER_OE_TEXT[:COUNTER_OE_TEXT.index('\n    cell ("counter__ebufn_2")')] + "\n}\n"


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


@pytest.mark.parametrize("text, kinds, design", [
    (SMALL.read_text(),  [],                             mapping.ADDER),
    (BUS_TEXT,           ["three-state"],                mapping.ADDER_OE),
    (COUNTER_TEXT,       ["sequential"],                 mapping.COUNTER),
    (COUNTER_OE_TEXT,    ["sequential", "three-state"],  mapping.COUNTER_OE),
], ids=["combinational", "three-state", "flop", "flop and three-state"])
def test_design_by_cell_kinds(tmp_path, text, kinds, design):
    library = written(tmp_path, text)
    assert sorted(mapping.cell_kinds(library)) == kinds
    assert mapping.design_for(library) == design


def test_unknown_kinds(tmp_path, monkeypatch):
    monkeypatch.delitem(mapping.DESIGNS, frozenset({"sequential"}))
    with pytest.raises(MappingError, match="no mapping design for a library with sequential cells"):
        mapping.check(written(tmp_path, COUNTER_TEXT), tmp_path / "run")


# ---------------------------------------------------------------------------
# Three-state outputs
# ---------------------------------------------------------------------------

def test_three_state_library_maps(tmp_path):
    counts, worst = mapping.check(THREE_STATE, tmp_path)
    assert counts[EBUFN] == 4 and all(name.startswith("tristate__") for name in counts)
    assert worst.arrival > 0 and worst.endpoint in BUS
    netlist = (tmp_path / "adder4_oe.v").read_text()
    assert "module adder4_oe" in netlist and "$_" not in netlist
    # TE_B is active low, so oe reaches it through an inverter
    assert ".TE_B(oe)" not in netlist


def test_three_state_cell():
    assert mapping.three_state_cell(THREE_STATE) == mapping.ThreeState(
        cell=EBUFN, data="A", enable="TE_B", output="Z", data_inverted=False, active_low=True)


def test_active_high_enable(tmp_path):
    library = written(tmp_path, edit(BUS_TEXT, ('"TE_B"', '"TE"'), ('"(TE_B)"', '"(!TE)"'),
                                     (EBUFN, "tristate__ebufp_2")))
    counts, worst = mapping.check(library, tmp_path / "run")
    assert counts["tristate__ebufp_2"] == 4 and worst.endpoint in BUS
    assert (tmp_path / "run" / "adder4_oe.v").read_text().count(".TE(oe)") == 4


@pytest.mark.parametrize("expression, pin", [
    ("TE_B", ("TE_B", False)),
    ("(TE_B)", ("TE_B", False)),
    ("!TE", ("TE", True)),
    ("(!TE)", ("TE", True)),
    ("TE'", ("TE", True)),
    ("!(A)'", ("A", False)),
    ("A&B", None),
    ("(A)|(B)", None),
    ("", None),
])
def test_single_pin(expression, pin):
    assert mapping.single_pin(expression) == pin


@pytest.mark.parametrize("change, message", [
    (('"(TE_B)"', '"(TE)"'), 'three_state "\\(TE\\)" of pin Z names no input pin'),
    (('"(TE_B)"', '"(TE_B&A)"'), "names no input pin"),
    (('"(A)";\n            three_state', '"(A&TE_B)";\n            three_state'), "neither buffer nor inverter"),
])
def test_three_state_misread(tmp_path, change, message):
    with pytest.raises(MappingError, match=f"^{EBUFN}: .*{message}"):
        mapping.check(written(tmp_path, edit(BUS_TEXT, change)), tmp_path / "run")


def test_three_state_cell_removed(tmp_path):
    # without its three-state cell the library maps the plain adder, and the bus design fails
    library = written(tmp_path, COMBINATIONAL_TEXT)
    assert mapping.design_for(library) == mapping.ADDER
    with pytest.raises(MappingError, match="no cell with a three_state output"):
        mapping.three_state_cell(library)
    with pytest.raises(MappingError, match=r"^Yosys: ERROR: Assertion failed: selection is not empty: t:\$_TBUF_"):
        mapping.map_design(library, tmp_path, mapping.ADDER_OE)


def test_three_state_cell_unused(tmp_path, monkeypatch):
    # a design with no three-state driver proves nothing of the cell, so the check fails on it
    monkeypatch.setitem(mapping.DESIGNS, frozenset({"three-state"}), mapping.ADDER)
    with pytest.raises(MappingError, match=f"adder4 mapped without the three-state cell {EBUFN}"):
        mapping.check(THREE_STATE, tmp_path)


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
        mapping.map_design(SMALL, tmp_path, mapping.Design(design, "adder4"))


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


def test_command_counter(tmp_path, monkeypatch, capsys):
    # a library with dfrtp_1 maps the counter, and one without it the adder
    monkeypatch.setenv("GAPIN_BUILD", str(tmp_path))
    for kit, source in (("hd", COUNTER), ("hdll", SMALL)):
        (tmp_path / "lib" / kit).mkdir(parents=True)
        shutil.copy(source, tmp_path / "lib" / kit / "tt_000C_0v50.lib")
    assert mapping.main(["--kit", "hd", "--kit", "hdll", "--corner", "tt_000C_0v50"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("PASS  mapping hd tt_000C_0v50: counter4_oe in ")
    assert lines[1].startswith("PASS  mapping hdll tt_000C_0v50: adder4 in ")
    report = json.loads((tmp_path / "reports" / "mapping.json").read_text())
    assert report["mapping hd tt_000C_0v50"]["cells"][FLOP] == 4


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
# Counter
# ---------------------------------------------------------------------------

def test_counter_maps(tmp_path):
    counts, worst = mapping.check(written(tmp_path, COUNTER_TEXT), tmp_path / "run")
    assert counts[FLOP] == 4 and "counter__ebufn_2" not in counts
    assert all(name.startswith("counter__") for name in counts)
    netlist = (tmp_path / "run" / "counter4.v").read_text()
    assert "module counter4" in netlist and "$_" not in netlist
    # every flop on the clock port, so that OpenSTA times each one
    assert netlist.count(".CLK(clk)") == 4
    assert worst.arrival > 0 and (worst.endpoint.endswith("/D") or worst.endpoint in COUNT)


def test_counter_with_three_state_bus_maps(tmp_path):
    counts, worst = mapping.check(COUNTER, tmp_path)
    assert counts[FLOP] == 4 and counts["counter__ebufn_2"] == 4
    assert all(name.startswith("counter__") for name in counts)
    assert "$_" not in (tmp_path / "counter4_oe.v").read_text()
    assert worst.arrival > 0 and (worst.endpoint.endswith("/D") or worst.endpoint in BUS)


def test_unclocked_counter_warns(tmp_path):
    # under a virtual clock the flops have no clock, and OpenSTA's warning fails the check
    library = written(tmp_path, COUNTER_TEXT)
    mapping.map_design(library, tmp_path / "run", mapping.COUNTER)
    unclocked = mapping.Design(mapping.COUNTER.path, "counter4")
    with pytest.raises(MappingError, match="^OpenSTA: Warning: There are 4 unclocked register/latch pins"):
        mapping.time_design(library, tmp_path / "run", unclocked)


def test_counter_without_clear_flop(tmp_path):
    # a flop without clear cannot take the counter's registers, and Yosys leaves them unmapped
    library = written(tmp_path, edit(COUNTER_TEXT, ('            clear : "!RESET_B";\n', '')))
    with pytest.raises(MappingError, match=r"^Yosys: ERROR: FF .* cannot be legalized"):
        mapping.check(library, tmp_path / "run")


def test_counter_design_missing(tmp_path, monkeypatch):
    monkeypatch.setitem(mapping.DESIGNS, frozenset({"sequential"}),
                        mapping.Design(tmp_path / "absent.v", "counter4", "clk", 4))
    with pytest.raises(MappingError, match="^Yosys: ERROR"):
        mapping.check(written(tmp_path, COUNTER_TEXT), tmp_path / "run")


@pytest.mark.parametrize("change, kind", [
    ((), True),
    ((('            clear : "!RESET_B";', '            clear : "RESET_B";'),), False),
    ((('            clear : "!RESET_B";', '            clear : "!RESET_B";\n            preset : "!D";'),), False),
    ((('            clocked_on : "CLK";', '            clocked_on : "!CLK";'),), False),
    ((('            next_state : "D";', '            next_state : "!D";'),), False),
    ((('            clear : "!RESET_B";', '            clear : "!RESET";'),), False),
    ((('        ff ("IQ","IQ_N") {', '        latch ("IQ","IQ_N") {'),), False),
], ids=["kit form", "active-high clear", "preset", "falling clock", "inverted data", "clear names no pin", "latch"])
def test_reset_flops(tmp_path, change, kind):
    assert mapping.reset_flops(written(tmp_path, edit(COUNTER_TEXT, *change))) == {FLOP: kind}


def test_reset_flops_garbled(tmp_path):
    with pytest.raises(MappingError, match="unparsed Liberty"):
        mapping.reset_flops(written(tmp_path, COUNTER_TEXT[:len(COUNTER_TEXT) // 2]))


@pytest.mark.parametrize("flops", [3, 5])
def test_register_count(flops):
    # one flop short of the counter's four fails, and so does one more
    with pytest.raises(MappingError, match=f"counter4 has 4 registers and mapped to {flops} flops"):
        mapping.check_flops({FLOP: flops, "counter__inv_1": 9}, COUNTER, mapping.COUNTER)
    mapping.check_flops({FLOP: 4, "counter__inv_1": 9}, COUNTER, mapping.COUNTER)


def test_register_on_another_sequential_cell(tmp_path):
    # a second sequential cell of another kind takes no register, whatever the count
    latch = edit(COUNTER_OE_TEXT, ('    cell ("counter__ebufn_2") {', '    cell ("counter__dlxtp_1") {\n'
                                   '        latch ("IQ","IQ_N") {\n            enable : "GATE";\n'
                                   '            data_in : "D";\n        }\n        pin ("GATE") {\n'
                                   '            direction : "input";\n        }\n        pin ("D") {\n'
                                   '            direction : "input";\n        }\n    }\n'
                                   '    cell ("counter__ebufn_2") {'))
    library = written(tmp_path, latch)
    with pytest.raises(MappingError, match="sequential cells counter__dlxtp_1, which are not flops"):
        mapping.check_flops({FLOP: 3, "counter__dlxtp_1": 1}, library, mapping.COUNTER)


def test_adder_takes_no_flop():
    # the adder has no register, so a flop in its netlist fails
    mapping.check_flops({"counter__inv_1": 3}, COUNTER, mapping.ADDER)
    with pytest.raises(MappingError, match="adder4 has 0 registers and mapped to 1 flops"):
        mapping.check_flops({FLOP: 1}, COUNTER, mapping.ADDER)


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
