# ---------------------------------------------------------------------------
# test_paths.py: timed-path design, OpenSTA reports and judgement
# ---------------------------------------------------------------------------
import json
from pathlib import Path
from types import SimpleNamespace

import pytest

from gapin import paths
from gapin.paths import PathError, Row, Stage, TimedPath
from headers import ramp_header

SMALL    = Path(__file__).parent / "cases" / "readback_small.lib"
REGISTER = Path(__file__).parent / "cases" / "register_small.lib"
KIT      = SimpleNamespace(name="small", cell_name=lambda short: f"small__{short}")
INV      = Stage("inv_1", "A")
NAND     = Stage("nand_1", "A", (("B", 1),))
FLOP     = paths.Flop("dfrtp_1", "CLK", "D", "RESET_B", "Q")


def report(tmp_path, checks):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"checks": checks}))
    return path


def check(pin="p1_out", arrival=2.5e-10):
    return {"source_path": [{"pin": "p1_in", "arrival": 0.0}, {"pin": pin, "arrival": arrival}]}


# ---------------------------------------------------------------------------
# Reports
# ---------------------------------------------------------------------------

def test_read_arrival(tmp_path):
    assert paths.read_arrival(report(tmp_path, [check()]), "p1_out") == pytest.approx(2.5e-10, rel=1e-6, abs=0)


@pytest.mark.parametrize("checks, message", [
    ([], "0 paths"),
    ([check(), check()], "2 paths"),
    ([check(pin="p2_out")], "ends at p2_out"),
    ([check(arrival=0.0)], "arrival"),
])
def test_read_arrival_refuses(tmp_path, checks, message):
    with pytest.raises(PathError, match=message):
        paths.read_arrival(report(tmp_path, checks), "p1_out")


def test_read_arrival_missing_or_garbled(tmp_path):
    with pytest.raises(PathError, match="no readable"):
        paths.read_arrival(tmp_path / "absent.json", "p1_out")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"checks": [')
    with pytest.raises(PathError, match="no readable"):
        paths.read_arrival(garbled, "p1_out")


# ---------------------------------------------------------------------------
# Judgement
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("sign", [1, -1])
def test_bound(sign):
    within = Row("hd", "tt_025C_1v80", "p1", "max", "rise", 1e-9 * (1 + sign * 0.0999), 1e-9)
    past = Row("hd", "tt_025C_1v80", "p1", "max", "rise", 1e-9 * (1 + sign * 0.1001), 1e-9)
    assert within.passed and not past.passed
    assert past.line().startswith("miss") and within.line().startswith("pass")


def test_judge_pairs_each_kind_with_its_edge():
    path = TimedPath("p1", (INV,), 1.0, 1e-15)
    sta = {("p1", "max", "rise"): 4.0, ("p1", "max", "fall"): 3.0,
           ("p1", "min", "rise"): 2.0, ("p1", "min", "fall"): 1.0}
    simulated = {("p1", "rise"): 10.0, ("p1", "fall"): 20.0}
    rows = {(row.kind, row.edge): (row.sta, row.spice) for row in paths.judge("hd", "c", [path], sta, simulated)}
    assert rows == {("max", "rise"): (4.0, 10.0), ("max", "fall"): (3.0, 20.0),
                    ("min", "rise"): (2.0, 10.0), ("min", "fall"): (1.0, 20.0)}


def test_spice_arrivals():
    path = TimedPath("p1", (INV, INV), 1.0, 1e-15)
    values = {"corner": {"t2": 10.0},
              "p1": {"p1_n0_rise": 1.0, "p1_n1_rise": 1.5, "p1_n2_rise": 2.5,
                     "p1_n0_fall": 11.0, "p1_n1_fall": 11.2, "p1_n2_fall": 11.9}}
    arrivals, nets = paths.spice_arrivals(values, [path])
    assert arrivals == {("p1", "rise"): pytest.approx(1.5), ("p1", "fall"): pytest.approx(0.9)}
    assert nets[("p1", "rise")] == pytest.approx([0.0, 0.5, 1.5])


@pytest.mark.parametrize("late, message", [(10.5, "had not crossed"), (0.5, "output crossed")])
def test_spice_arrivals_refuses(late, message):
    path = TimedPath("p1", (INV,), 1.0, 1e-15)
    values = {"corner": {"t2": 10.0},
              "p1": {"p1_n0_rise": 1.0, "p1_n1_rise": late, "p1_n0_fall": 11.0, "p1_n1_fall": 11.5}}
    with pytest.raises(PathError, match=message):
        paths.spice_arrivals(values, [path])


def test_runnable():
    path = TimedPath("p1", (INV, NAND), 1.0, 1e-15)
    written = {"small__inv_1": "Y"}
    listed = [("small:liberty:small__nand_1/tt_025C_1v80/present", "measured error 7 %")]
    kept, notes, failures = paths.runnable([path], written, KIT, "tt_025C_1v80", listed)
    assert not kept and not failures and "not run" in notes[0] and "nand_1/tt_025C_1v80" in notes[0]
    kept, notes, failures = paths.runnable([path], written, KIT, "tt_025C_1v80", [])
    assert not kept and not notes and failures[0].startswith("FAIL")


def test_cell_selection(capsys, monkeypatch):
    # a path through a cell outside the build's list belongs to another run
    called = []
    monkeypatch.setattr(paths, "plan", lambda kit, corner, root, chosen: called.append(chosen)
                        or paths.Plan(None, None, [], [], []))
    assert paths.main(["--kit", "hd", "--cell", "inv_8", "--cell", "a21oi_1"]) == 1
    assert [path.name for path in called[0]] == ["p1", "p2", "p3", "p7", "p9", "chain_inv_8", "chain_a21oi_1"]
    lines = capsys.readouterr().out.splitlines()
    assert lines[:8] == ["other run  p4: o21ai_1 outside this build's cells",
                         "other run  p5: xor2_1 outside this build's cells",
                         "other run  p6: mux2_1 outside this build's cells",
                         "other run  p8: mux2_1, o21ai_1 outside this build's cells",
                         "other run  p12: mux2_1, o21ai_1 outside this build's cells",
                         "other run  chain_o21ai_1: o21ai_1 outside this build's cells",
                         "other run  p10: buf_1, nand2_1 outside this build's cells",
                         "other run  chain_nand2_1: nand2_1 outside this build's cells"]
    assert "other run  r1: dfrtp_1 outside this build's cells" in lines
    assert paths.main(["--kit", "hd", "--cell", "xor2_1"]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "FAIL  paths: no path runs on the cells xor2_1"

    # the register path runs once the build holds dfrtp_1
    called.clear()
    paths.main(["--kit", "hd", "--cell", "inv_8", "--cell", "dfrtp_1"])
    assert [path.name for path in called[0]] == ["chain_inv_8", "r1"]


# ---------------------------------------------------------------------------
# Leaving out
# ---------------------------------------------------------------------------

INVERTER = TimedPath("inverter", (Stage("inv_8", "A"),) * 2, 1.0, 1e-15)
GATE     = TimedPath("gate", (Stage("inv_8", "A"), Stage("a21oi_1", "A1")), 1.0, 1e-15)
CHAIN    = TimedPath("chain", (Stage("o21ai_1", "A1"),) * 5, 1.0, 0.0)


def rows_of(errors):
    """Rows of each path at the given errors in percent, max and min on both edges."""
    found = []
    for name, error in errors.items():
        for kind in ("max", "min"):
            for edge in ("rise", "fall"):
                found.append(Row("hd", "tt_000C_0v50", name, kind, edge, 1.0 + error / 100, 1.0, "case"))
    return found


def test_blame_passing_corner():
    assert paths.blame(rows_of({"inverter": 3.0, "gate": -9.99, "chain": 9.99}), [INVERTER, GATE, CHAIN]) == ({}, None)


def test_blame_cell_of_its_own_path():
    cells, corner = paths.blame(rows_of({"inverter": 3.0, "gate": -10.01, "chain": 2.0}), [INVERTER, GATE, CHAIN])
    assert list(cells) == ["a21oi_1"] and corner is None
    assert cells["a21oi_1"].error_pct == pytest.approx(-10.01)


def test_blame_corner_cell_leaves_corner_out():
    # the inverter path misses, so inv_8 is blamed and the corner goes with it
    cells, corner = paths.blame(rows_of({"inverter": -12.0, "gate": 3.0, "chain": 2.0}), [INVERTER, GATE, CHAIN])
    assert "inv_8" in cells and corner.path == "inverter"


def test_blame_mapping_cell_leaves_corner_out():
    # nand2_1 misses on its own chain, and without it no design maps, so the corner goes
    chain = TimedPath("nand_chain", (Stage("nand2_1", "A", (("B", 1),)),) * 5, 1.0, 0.0)
    cells, corner = paths.blame(rows_of({"inverter": 3.0, "nand_chain": -13.5}), [INVERTER, chain])
    assert list(cells) == ["nand2_1"] and corner.path == "nand_chain"


@pytest.mark.parametrize("first, second", [(-11.0, 14.0), (14.0, -11.0)])
def test_blame_keeps_worst_row(first, second):
    # with no passing path every cell of each missed path is blamed, at its worst row in either order
    cells, corner = paths.blame(rows_of({"inverter": first, "gate": second}), [INVERTER, GATE])
    assert cells["inv_8"].error_pct == pytest.approx(14.0) and corner.error_pct == pytest.approx(14.0)
    assert cells["a21oi_1"].error_pct == pytest.approx(second)


def limit_cells(max_capacitance):
    # inv_8 A at 18 fF rising and 16 fF falling, in pF as Liberty gives them
    pin = SimpleNamespace(rise_capacitance=0.018, fall_capacitance=0.016)
    return {"small__inv_8": SimpleNamespace(inputs={"A": pin}, max_capacitance=max_capacitance)}


@pytest.mark.parametrize("limit, past", [(0.0359999, True), (0.0360001, False)])
def test_beyond_limits(limit, past):
    # the first inner net carries the next stage and the branch, 36 fF, the second 18 fF and
    # the last the 1 fF load, so only the first can pass the limit
    stage = Stage("inv_8", "A")
    path = TimedPath("p1", (stage, stage, stage), 1.0, 1e-15, branches=(paths.Branch(1, stage),))
    lines = paths.beyond_limits(KIT, path, limit_cells(limit))
    assert [line.split()[0] for line in lines] == (["p1_n1"] if past else [])


def test_missing_corner_cells():
    written = {"small__inv_8": "Y", "small__buf_1": "X"}
    assert paths.missing_corner_cells(KIT, written) == ["nand2_1"]
    # a build that does not ask for nand2_1 does not miss it
    assert paths.missing_corner_cells(KIT, written, ["inv_8", "buf_1"]) == []
    assert paths.missing_corner_cells(KIT, {}, ["inv_8"]) == ["inv_8"]


LIBRARY = """library ("small") {
    cell ("small__inv_1") {
        pin ("A") {
            capacitance : 0.002;
        }
    }
    cell ("small__nand_1") {
        pin ("A") {
            capacitance : 0.003;
        }
    }
}
"""


def test_without_cells():
    text = paths.without_cells(LIBRARY, ["small__nand_1"])
    assert "small__nand_1" not in text and "small__inv_1" in text
    assert text.count("{") == text.count("}") == 3


def test_without_cells_refuses():
    with pytest.raises(PathError, match="no cell group small__xor_1"):
        paths.without_cells(LIBRARY, ["small__xor_1"])
    with pytest.raises(PathError, match="does not close"):
        paths.without_cells(LIBRARY.rsplit("    }", 2)[0], ["small__nand_1"])


def test_round_up():
    assert paths._round_up(1.234e-9) == pytest.approx(1.3e-9, rel=1e-6, abs=0)
    assert paths._round_up(9.91e-6) == pytest.approx(1.0e-5)


# ---------------------------------------------------------------------------
# Design
# ---------------------------------------------------------------------------

def test_verilog_ties():
    path = TimedPath("p1", (INV, NAND), 1.0, 1e-15, branches=(paths.Branch(1, INV),))
    outputs = {"small__inv_1": "Y", "small__nand_1": "Y"}
    constant = paths.verilog(KIT, [path], outputs)
    assert ".B(1'b1)" in constant and "tie_hi" not in constant
    assert "small__inv_1 p1_u1 (.A(p1_in), .Y(p1_n1));" in constant
    assert "small__nand_1 p1_u2 (.A(p1_n1), .B(1'b1), .Y(p1_out));" in constant
    assert "small__inv_1 p1_b1 (.A(p1_n1), .Y(p1_b1_out));" in constant
    case = paths.verilog(KIT, [path], outputs, "case")
    assert ".B(tie_hi)" in case and "input tie_hi, tie_lo;" in case
    assert "set_case_analysis 1 [get_ports tie_hi]" in paths.sdc([path], {"p1": 5e-11}, "case")
    assert "set_case_analysis" not in paths.sdc([path], {"p1": 5e-11})


def test_sta_arrival_against_hand_lookup(tmp_path):
    # One inv_1 at 0.03 ns and 2 fF: cell_rise worked out from the table's first two rows,
    # (0.031 + 0.040) / 2 for a falling input, cell_fall (0.022 + 0.033) / 2 for a rising one.
    path = TimedPath("p1", (INV,), 1.0, 2e-15)
    outputs = {"small__inv_1": "Y"}
    sta = paths.sta_arrivals(SMALL, paths.verilog(KIT, [path], outputs), paths.sdc([path], {"p1": 0.03e-9}),
                             [path], tmp_path)
    assert sta[("p1", "max", "fall")] == pytest.approx(0.0355e-9, rel=2e-3, abs=0)
    assert sta[("p1", "max", "rise")] == pytest.approx(0.0275e-9, rel=2e-3, abs=0)
    assert sta[("p1", "min", "rise")] == pytest.approx(0.0275e-9, rel=2e-3, abs=0)


# ---------------------------------------------------------------------------
# Arcs disabled by constants
# ---------------------------------------------------------------------------

HELD  = Path(__file__).parent / "cases" / "held_arcs.lib"
PLAIN = SimpleNamespace(name="held", cell_name=lambda short: short)


@pytest.mark.parametrize("ties", ["constant", "case"])
def test_held_constants_give_the_live_arc(tmp_path, ties):
    # Only the B&!C arc of OAI is live: 0.1 ns and a 0.1 ns slew, and INV then takes
    # 0.2 - 0.15 * 0.09 / 0.99 ns, 0.28636 ns in all, for min and max alike.
    path = TimedPath("p1", (Stage("OAI", "A", (("B", 1), ("C", 0))), Stage("INV", "A")), 1.0, 1e-15)
    outputs = {"OAI": "Y", "INV": "Y"}
    netlist, constraints = paths.verilog(PLAIN, [path], outputs, ties), paths.sdc([path], {"p1": 0.01e-9}, ties)
    held = paths.sta_arrivals(HELD, netlist, constraints, [path], tmp_path / "held")
    for kind in ("max", "min"):
        assert held[("p1", kind, "rise")] == pytest.approx(0.28636e-9, rel=5e-4, abs=0)

    # without the explicit disables OpenSTA merges the dead arcs' slews, and min lies above max
    stock = paths.sta_arrivals(HELD, netlist, constraints, [path], tmp_path / "stock", hold=False)
    assert stock[("p1", "min", "rise")] > stock[("p1", "max", "rise")]


# ---------------------------------------------------------------------------
# Written library
# ---------------------------------------------------------------------------

def written_setup(tmp_path, monkeypatch):
    monkeypatch.setenv("GAPIN_BUILD", str(tmp_path))
    source = paths.characterised_path(KIT.name, "tt_000C_0v50")
    source.parent.mkdir(parents=True)
    source.write_text(LIBRARY)
    return paths.written_path(KIT.name, "tt_000C_0v50")


def test_write_library_keeps_every_cell(tmp_path, monkeypatch):
    target = written_setup(tmp_path, monkeypatch)
    assert paths.write_library(KIT, "tt_000C_0v50", {}, None) == []
    assert target.read_text() == LIBRARY


def test_write_library_leaves_a_cell_out(tmp_path, monkeypatch):
    target = written_setup(tmp_path, monkeypatch)
    miss = rows_of({"gate": -10.5})[0]
    items = paths.write_library(KIT, "tt_000C_0v50", {"nand_1": miss}, None)
    assert [item["cell"] for item in items] == ["nand_1"] and "-10.50 %" in items[0]["reason"]
    text = target.read_text()
    assert "cell (\"small__nand_1\")" not in text and "small__inv_1" in text and "left out by the path gate" in text


def test_write_library_leaves_the_corner_out(tmp_path, monkeypatch):
    target = written_setup(tmp_path, monkeypatch)
    target.parent.mkdir(parents=True)
    target.write_text(LIBRARY)
    miss = rows_of({"inverter": 12.0})[0]
    items = paths.write_library(KIT, "tt_000C_0v50", {"inv_8": miss}, paths.reason(miss))
    assert not target.exists() and items[0]["cell"] is None and "+12.00 %" in items[0]["reason"]


def test_transitions_in_s1_and_in_floors():
    # s1 and the floor differ, so a path that took the wrong one would show it
    probe = SimpleNamespace(s1=3e-6, floor=4.7e-8)
    found = paths.transitions_for([paths.TimedPath("a", (), 1.5, 0.0),
                                   paths.TimedPath("b", (), 2.0, 0.0, unit="floor")], probe)
    assert found == {"a": pytest.approx(4.5e-6), "b": pytest.approx(9.4e-8)}


# ---------------------------------------------------------------------------
# Register paths
# ---------------------------------------------------------------------------

RECEIVER = TimedPath("r1", (INV,), 1.0, 1e-15, flop=FLOP)
FLOPPED  = {"small__inv_1": "Y", "small__dfrtp_1": "Q"}


def test_register_verilog():
    constant = paths.verilog(KIT, [RECEIVER], FLOPPED)
    assert "module gapin_paths (r1_clk, r1_out);" in constant
    assert "  wire r1_n1, r1_n2;" in constant
    assert "small__dfrtp_1 r1_launch (.CLK(r1_clk), .D(1'b1), .RESET_B(1'b1), .Q(r1_n1));" in constant
    assert "small__inv_1 r1_u1 (.A(r1_n1), .Y(r1_n2));" in constant
    assert "small__dfrtp_1 r1_capture (.CLK(r1_clk), .D(r1_n2), .RESET_B(1'b1), .Q(r1_out));" in constant
    case = paths.verilog(KIT, [RECEIVER], FLOPPED, "case")
    assert ".D(tie_hi), .RESET_B(tie_hi)" in case and "1'b" not in case


def test_register_sdc():
    lines = paths.sdc([RECEIVER], {"r1": 0.11e-9}).splitlines()
    assert lines == ["create_clock -name r1_clk -period 110 [get_ports r1_clk]",
                     "set_propagated_clock [get_clocks r1_clk]",
                     "set_input_transition 0.11 [get_ports r1_clk]",
                     "set_load 0.001 [get_ports r1_out]"]


@pytest.mark.parametrize("ties", ["constant", "case"])
def test_register_arrival_against_hand_lookup(tmp_path, ties):
    # The clock's 0.11 ns and Q's 6 fF lie in the middle of the flop's tables, which give the
    # mean of each table's corners: clock to Q 0.45 ns rising with a 0.16 ns slew, 0.50 ns
    # falling with 0.13 ns. The inverter into the 2 fF D pin adds 0.02 + 0.75 * 0.08 ns after
    # the rising Q and 0.03 + 0.6 * 0.10 ns after the falling one.
    sta = paths.sta_arrivals(REGISTER, paths.verilog(KIT, [RECEIVER], FLOPPED, ties),
                             paths.sdc([RECEIVER], {"r1": 0.11e-9}, ties), [RECEIVER], tmp_path)
    for kind in ("max", "min"):
        assert sta[("r1", kind, "rise")] == pytest.approx(0.53e-9, rel=1e-3, abs=0)
        assert sta[("r1", kind, "fall")] == pytest.approx(0.59e-9, rel=1e-3, abs=0)


def test_register_clock_slew_reaches_the_flops(tmp_path):
    # At 0.21 ns the clock to Q delay is the mean of the tables' last row, 0.50 ns with a 0.17 ns
    # slew, and the inverter adds 0.02 + 0.8 * 0.08 ns; an ideal clock would give the first row's.
    sta = paths.sta_arrivals(REGISTER, paths.verilog(KIT, [RECEIVER], FLOPPED),
                             paths.sdc([RECEIVER], {"r1": 0.21e-9}), [RECEIVER], tmp_path)
    assert sta[("r1", "max", "rise")] == pytest.approx(0.584e-9, rel=1e-3, abs=0)


def test_register_launch_data_level(tmp_path):
    # OpenSTA carries no constant through a flop's state, so the launch D that ngspice takes low
    # before the second edge times alike at either level
    netlist = paths.verilog(KIT, [RECEIVER], FLOPPED)
    constraints = paths.sdc([RECEIVER], {"r1": 0.11e-9})
    high = paths.sta_arrivals(REGISTER, netlist, constraints, [RECEIVER], tmp_path / "high")
    low = paths.sta_arrivals(REGISTER, netlist.replace(".D(1'b1)", ".D(1'b0)"), constraints, [RECEIVER],
                             tmp_path / "low")
    assert ".D(1'b1)" in netlist and high == low


def test_register_without_clock(tmp_path):
    # with no clock a register path times nothing, and the report is refused
    constraints = paths.sdc([RECEIVER], {"r1": 0.11e-9}).replace("create_clock", "# create_clock")
    constraints = constraints.replace("set_propagated_clock", "# set_propagated_clock")
    with pytest.raises(PathError, match="the register paths have no clock"):
        paths.sta_arrivals(REGISTER, paths.verilog(KIT, [RECEIVER], FLOPPED), constraints, [RECEIVER], tmp_path)


def register_values(before_rise=0.0, before_fall=1.8):
    return {"corner": {"t2": 10.0, "a_vdd": 1.8},
            "r1": {"q_before_rise": before_rise, "q_before_fall": before_fall,
                   "r1_n0_rise": 1.0, "r1_n1_rise": 1.4, "r1_n2_rise": 1.5,
                   "r1_n0_fall": 11.0, "r1_n1_fall": 11.5, "r1_n2_fall": 11.7}}


def test_register_spice_arrivals():
    arrivals, nets = paths.spice_arrivals(register_values(), [RECEIVER])
    assert arrivals == {("r1", "rise"): pytest.approx(0.5), ("r1", "fall"): pytest.approx(0.7)}
    assert nets[("r1", "fall")] == pytest.approx([0.0, 0.5, 0.7])


@pytest.mark.parametrize("before_rise, before_fall, passed", [
    (0.1799, 1.8, True), (0.1801, 1.8, False), (-0.1801, 1.8, False),
    (0.0, 1.6201, True), (0.0, 1.6199, False),
])
def test_register_launch_state(before_rise, before_fall, passed):
    # Q within 10 % of the supply from the rail that it leaves, at each timed clock edge
    values = register_values(before_rise, before_fall)
    if passed:
        paths.spice_arrivals(values, [RECEIVER])
        return
    with pytest.raises(PathError, match="launch flop's output lies at"):
        paths.spice_arrivals(values, [RECEIVER])


def test_register_spice_arrivals_missing():
    values = register_values()
    del values["r1"]["q_before_fall"]
    with pytest.raises(KeyError):
        paths.spice_arrivals(values, [RECEIVER])


def test_register_late_crossing():
    values = register_values()
    values["r1"]["r1_n2_rise"] = 10.5
    with pytest.raises(PathError, match="had not crossed before the second clock edge"):
        paths.spice_arrivals(values, [RECEIVER])


def test_register_runnable():
    written = {"small__inv_1": "Y"}
    listed = [("small_cells:liberty:small__dfrtp_1/tt_000C_0v50/present", "setup search failed")]
    kept, notes, failures = paths.runnable([RECEIVER], written, KIT, "tt_000C_0v50", listed)
    assert not kept and not failures
    assert notes == ["not run  small tt_000C_0v50 r1: dfrtp_1 is left out, pending row "
                     "small_cells:liberty:small__dfrtp_1/tt_000C_0v50/present"]
    kept, notes, failures = paths.runnable([RECEIVER], written, KIT, "tt_000C_0v50", [])
    assert not kept and failures[0].startswith("FAIL  small tt_000C_0v50 r1: dfrtp_1 is not in the written")


def register_cells(flop_limit, inverter_limit=0.05):
    pin = lambda capacitance: SimpleNamespace(rise_capacitance=capacitance, fall_capacitance=capacitance)
    return {"small__inv_1": SimpleNamespace(inputs={"A": pin(0.006)}, max_capacitance=inverter_limit),
            "small__dfrtp_1": SimpleNamespace(inputs={"CLK": pin(0.0018), "D": pin(0.002)},
                                              max_capacitance=flop_limit)}


@pytest.mark.parametrize("limit, past", [(0.0059999, ["r1_n1"]), (0.0060001, [])])
def test_register_beyond_limits(limit, past):
    # the launch Q carries the inverter's 6 fF and the capture Q the path's 1 fF load
    lines = paths.beyond_limits(KIT, RECEIVER, register_cells(limit))
    assert [line.split()[0] for line in lines] == past


@pytest.mark.parametrize("load, past", [(7.0001e-15, ["r1_out"]), (6.9999e-15, [])])
def test_register_beyond_limits_at_the_capture_output(load, past):
    path = TimedPath("r1", (INV,), 1.0, load, flop=FLOP)
    lines = paths.beyond_limits(KIT, path, register_cells(0.007))
    assert [line.split()[0] for line in lines] == past


def test_register_beyond_limits_at_the_data_pin():
    # the inverter drives the capture flop's 2 fF D pin alone
    lines = paths.beyond_limits(KIT, RECEIVER, register_cells(0.04, inverter_limit=0.0019999))
    assert lines == ["r1_n2 carries 2 fF past the 2 fF max_capacitance of inv_1"]


def test_groups_keep_the_path_deck_apart():
    plain = TimedPath("p1", (INV,), 1.0, 1e-15)
    assert paths.groups([RECEIVER, plain]) == [[plain], [RECEIVER]]
    assert paths.groups([plain]) == [[plain]]
    assert paths.groups([RECEIVER]) == [[RECEIVER]]


def test_deck_arrivals():
    plain = TimedPath("p1", (INV,), 1.0, 1e-15)
    first = {"corner": {"t2": 10.0}, "p1": {"p1_n0_rise": 1.0, "p1_n1_rise": 1.5, "p1_n0_fall": 11.0,
                                            "p1_n1_fall": 11.2}}
    arrivals, _ = paths.deck_arrivals([first, register_values()], [RECEIVER, plain])
    assert arrivals == {("p1", "rise"): pytest.approx(0.5), ("p1", "fall"): pytest.approx(0.2),
                        ("r1", "rise"): pytest.approx(0.5), ("r1", "fall"): pytest.approx(0.7)}
    with pytest.raises(PathError, match="1 deck results for 2 decks"):
        paths.deck_arrivals([first], [RECEIVER, plain])


# ---------------------------------------------------------------------------
# Register deck
# ---------------------------------------------------------------------------

PORTS = {"small__inv_1": "A VGND VNB VPB VPWR Y", "small__dfrtp_1": "CLK D RESET_B VGND VNB VPB VPWR Q"}


@pytest.fixture
def deck_kit(tmp_path, monkeypatch):
    for cell, ports in PORTS.items():
        (tmp_path / f"{cell}.spice").write_text(f".subckt {cell} {ports}\n.ends\n")
    monkeypatch.setattr(paths.edge, "corner_header", lambda kit, corner: ramp_header())
    monkeypatch.setattr(paths.netlists, "extracted_netlist",
                        lambda kit, cell, root: tmp_path / f"{kit.cell_name(cell)}.spice")
    return SimpleNamespace(name="small", cell_name=KIT.cell_name, models=tmp_path / "models.lib",
                           spinit=tmp_path / "spinit")


CORNER = SimpleNamespace(name="tt_025C_1v80", vdd=1.8, temp=25.0)


def sources(text):
    """{source name: [time, level, time, level, ...]} of the deck's PWL sources."""
    found = {}
    for line in text.splitlines():
        if " pwl(" in line:
            found[line.split()[0]] = [float(word) for word in line.split("pwl(")[1].rstrip(") ").split()]
    return found


def pairs(*points):
    return [value for point in points for value in point]


def test_register_deck_events(deck_kit):
    # 1 ns of arrival and a 0.1 ns ramp of 0.1667 ns make a window of 11 ns: reset released at
    # 1.1 ns, the clock rising at 12.1 ns and 34.1 ns and falling at 23.1 ns, D falling at 17.6 ns
    arrivals = {("r1", "max", "rise"): 1e-9, ("r1", "min", "fall"): 0.6e-9}
    deck = paths.register_deck(deck_kit, CORNER, [RECEIVER], {"r1": 0.1e-9}, arrivals, FLOPPED, Path("."))
    found = sources(deck.text)
    ramp = 0.1e-9 / 0.6
    assert found["vr1"] == pytest.approx(pairs((0.0, 0.0), (12.1e-9, 0.0), (12.1e-9 + ramp, 1.8),
                                               (23.1e-9, 1.8), (23.1e-9 + ramp, 0.0),
                                               (34.1e-9, 0.0), (34.1e-9 + ramp, 1.8)), rel=1e-6, abs=1e-15)
    assert found["vr1_d"] == pytest.approx(pairs((0.0, 1.8), (17.6e-9, 1.8), (17.6e-9 + ramp, 0.0)),
                                           rel=1e-6, abs=1e-15)
    assert found["vr1_reset"] == pytest.approx(pairs((0.0, 0.0), (1.1e-9, 0.0), (1.1e-9 + ramp, 1.8)),
                                               rel=1e-6, abs=1e-15)
    assert "xr1_launch r1_n0 r1_d r1_reset vgnd vgnd vpwr vpwr r1_n1 small__dfrtp_1" in deck.text
    assert "xr1_capture r1_n0 r1_n2 r1_reset vgnd vgnd vpwr vpwr r1_out small__dfrtp_1" in deck.text
    assert "cr1 r1_out 0 1.000000e-15" in deck.text
    assert "meas tran q_before find v(r1_n1) at=1.210000e-08" in deck.text
    assert "meas tran q_before find v(r1_n1) at=3.410000e-08" in deck.text
    assert set(deck.expect["r1"]) >= {"q_before_rise", "q_before_fall", "r1_n2_rise", "r1_n2_fall"}


def test_path_deck_ignores_register_arrivals(deck_kit):
    # a register path's longer arrival leaves the other paths' deck, and its cache entry, as it was
    plain = TimedPath("p1", (INV,), 1.0, 1e-15)
    alone = {("p1", "max", "rise"): 1e-9}
    beside = {**alone, ("r1", "max", "rise"): 5e-9}
    first = paths.spice_deck(deck_kit, CORNER, [plain], {"p1": 0.1e-9, "r1": 0.1e-9}, alone, FLOPPED, Path("."))
    second = paths.decks(deck_kit, CORNER, [plain, RECEIVER], {"p1": 0.1e-9, "r1": 0.1e-9}, beside, FLOPPED,
                         Path("."))
    assert len(second) == 2 and second[0].text == first.text and second[0].title == first.title
    assert "q_before" not in first.text and second[1].title.startswith("gapin register paths")


def test_decks_refuse_the_other_kind(deck_kit):
    plain = TimedPath("p1", (INV,), 1.0, 1e-15)
    arrivals = {("p1", "max", "rise"): 1e-9, ("r1", "max", "rise"): 1e-9}
    transitions = {"p1": 0.1e-9, "r1": 0.1e-9}
    with pytest.raises(PathError, match="register deck"):
        paths.spice_deck(deck_kit, CORNER, [plain, RECEIVER], transitions, arrivals, FLOPPED, Path("."))
    with pytest.raises(PathError, match="path deck"):
        paths.register_deck(deck_kit, CORNER, [plain, RECEIVER], transitions, arrivals, FLOPPED, Path("."))


# ---------------------------------------------------------------------------
# A library with dfrtp_1
# ---------------------------------------------------------------------------

def test_register_library_reads():
    # the clear arc of the kit's form has cell_fall and fall_transition only
    assert paths.outputs_of(REGISTER) == FLOPPED
