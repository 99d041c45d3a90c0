# ---------------------------------------------------------------------------
# test_spice.py: log scan, echo parsing, cache and run folders
# ---------------------------------------------------------------------------
import json
import math
import shutil
from pathlib import Path

import pytest

from gapin import spice
from gapin.spice import Deck, RunError

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def build(monkeypatch, tmp_path):
    monkeypatch.setenv("GAPIN_BUILD", str(tmp_path))
    return tmp_path


def divider(bottom):
    text = f"""* divider with {bottom} ohm below
vsupply nin 0 1
rtop nin nout 1k
rbottom nout 0 {bottom}
.control
set num_threads=1
op
let v_out = v(nout)
echo "@@ probe p0 v_out $&v_out"
.endc
.end
"""
    return Deck(f"divider {bottom}", text, [], expect={"p0": ["v_out"]})


def case(name, **fields):
    return Deck(name, (CASES / name).read_text(), [], **fields)


# ---------------------------------------------------------------------------
# Log scan
# ---------------------------------------------------------------------------

def test_scan_log_allowed():
    log = "\n".join([
        "Note: No compatibility mode selected!",
        "warning: can't find the initialization file spinit.",
        "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000",
        "@@ probe p0 error_count 0",
        "Note: Simulation executed from .control section ",
    ])
    assert spice.scan_log(log) == []


@pytest.mark.parametrize("line", [
    "Error: parameter 'rtpo' not found,",
    "   command 'alterparam' skipped",
    "Warning: singular matrix:  check node nout",
    "warning, can't find model 'sky130_fd_pr__nfet_01v8'",
])
def test_scan_log_fails(line):
    assert len(spice.scan_log(f"No. of Data Rows : 1\n{line}\n")) == 1


# ---------------------------------------------------------------------------
# Echo lines
# ---------------------------------------------------------------------------

ECHO = "@@ probe p0 v_out 0.5\n@@ probe p0 a_temp 125.009\n"


def test_parse_echo_passes():
    deck = Deck("echo", "", [], expect={"p0": ["v_out", "a_temp"]},
                applied={("p0", "a_temp"): (125.0, 0.01)})
    values, problems = spice.parse_echo(ECHO, deck)
    assert problems == []
    assert values == {"p0": {"v_out": 0.5, "a_temp": 125.009}}


@pytest.mark.parametrize("text, deck", [
    ("@@ probe p0 v_out \n",  Deck("unparsed", "", [])),
    (ECHO,                    Deck("point", "", [], expect={"p1": ["v_out"]})),
    (ECHO,                    Deck("key", "", [], expect={"p0": ["v_out", "a_slew"]})),
    ("@@ probe p0 v_out 0.5.1\n", Deck("number", "", [])),
    ("@@ probe p0 v_out $&v_out\n", Deck("literal", "", [])),
    ("@@ probe p0 a_temp 124.989\n", Deck("applied", "", [], applied={("p0", "a_temp"): (125.0, 0.01)})),
    ("@@ probe p0 a_temp 125.011\n", Deck("applied", "", [], applied={("p0", "a_temp"): (125.0, 0.01)})),
    (ECHO,                    Deck("absent", "", [], applied={("p0", "a_load"): (1e-15, 1e-19)})),
])
def test_parse_echo_fails(text, deck):
    assert spice.parse_echo(text, deck)[1]


def test_parse_echo_applied_nan():
    deck = Deck("nan", "", [], applied={("p0", "a_temp"): (125.0, 0.01)})
    assert spice.parse_echo("@@ probe p0 a_temp nan\n", deck)[1]


# ---------------------------------------------------------------------------
# Cache
# ---------------------------------------------------------------------------



def test_cache_hit(build, batch_runs):
    deck = divider(3000)
    assert spice.run(deck) == {"p0": {"v_out": 0.75}}
    entry = build / "cache" / f"{spice.deck_hash(deck)}.json"
    assert json.loads(entry.read_text())["values"] == {"p0": {"v_out": 0.75}}

    # second call reads the entry and leaves no run folder
    shutil.rmtree(build / "runs")
    assert spice.run(deck) == {"p0": {"v_out": 0.75}}
    assert len(batch_runs) == 1
    assert not (build / "runs").exists()


def test_failed_run_not_cached(build, batch_runs):
    deck = divider(3000)
    deck.applied = {("p0", "v_out"): (0.5, 1e-3)}
    for _ in range(2):
        with pytest.raises(RunError, match="applied v_out"):
            spice.run(deck)
    assert len(batch_runs) == 2
    assert not list((build / "cache").glob("*.json"))


# R8: two decks run at once keep their own folders and values
def test_run_all_own_values(build):
    results = spice.run_all([divider(1000), divider(3000)], jobs=2)
    assert results == [({"p0": {"v_out": 0.5}}, None), ({"p0": {"v_out": 0.75}}, None)]
    assert len(list((build / "runs").iterdir())) == 2


# ---------------------------------------------------------------------------
# R7 probe decks
# ---------------------------------------------------------------------------

# ngspice 45 exits 0 and echoes v_out 0.5, and stderr holds "Error: parameter 'rtpo' not found," and "command 'alterparam' skipped".
def test_r7_misspelt_alterparam(build):
    deck = case("r7_misspelt_alterparam.sp", expect={"p0": ["v_out"]})
    with pytest.raises(RunError, match="alterparam") as raised:
        spice.run(deck)
    assert "exit code" not in str(raised.value)
    assert raised.value.values == {"p0": {"v_out": 0.5}}


# ngspice 45 exits 0 with no complaint, reports TEMP = 25 and echoes a_temp 25, as if option temp=125 were never given.
def test_r7_temp_before_reset(build):
    deck = case("r7_temp_before_reset.sp", applied={("p0", "a_temp"): (125.0, 0.01)})
    with pytest.raises(RunError, match="applied a_temp") as raised:
        spice.run(deck)
    assert "exit code" not in str(raised.value)
    assert not math.isclose(raised.value.values["p0"]["a_temp"], 125.0)


def test_unsettled_named(build):
    text = """* a node that never settles
vsupply nin 0 1
rload nin 0 1k
.control
set num_threads=1
op
echo "@@ unsettled fo4b mid 0.25"
echo "@@ unsettled fo4b end 0.5"
quit 1
.endc
.end
"""
    deck = Deck("unsettled", text, [], expect={"corner": ["stop"]})
    with pytest.raises(RunError, match=r"fo4b not settled within the doubling limit; its last levels were 0\.25 V mid-run"):
        spice.run(deck)


@pytest.mark.parametrize("garble", [
    lambda entry: entry["values"]["p0"].update(v_out="nan"),
    lambda entry: entry["values"]["p0"].pop("v_out"),
    lambda entry: entry.pop("values"),
])
def test_garbled_cache_entry_runs_again(build, batch_runs, capsys, garble):
    deck = divider(3000)
    assert spice.run(deck) == {"p0": {"v_out": 0.75}}
    path = build / "cache" / f"{spice.deck_hash(deck)}.json"
    entry = json.loads(path.read_text())
    garble(entry)
    path.write_text(json.dumps(entry))

    assert spice.run(deck) == {"p0": {"v_out": 0.75}}
    assert len(batch_runs) == 2 and "is bad" in capsys.readouterr().out
    assert json.loads(path.read_text())["values"] == {"p0": {"v_out": 0.75}}


def test_unreadable_cache_entry_runs_again(build, batch_runs):
    deck = divider(3000)
    spice.run(deck)
    (build / "cache" / f"{spice.deck_hash(deck)}.json").write_text('{"values": ')
    assert spice.run(deck) == {"p0": {"v_out": 0.75}} and len(batch_runs) == 2


# ---------------------------------------------------------------------------
# PWL lists
# ---------------------------------------------------------------------------

def test_pwl_seven_digits_when_resolved():
    values = [0.0, 0.0, 1e-9, 0.0, 1.1e-9, 1.8, 5e-9, 1.8]
    assert spice._spice_pwl(values) == "".join(f"{value:.6e} " for value in values)


def test_pwl_eleven_digits_for_a_short_ramp_late():
    # a 62 ns ramp after 1.46 ms, whose tenths lie 7.8 ns apart, loses them at seven digits
    start, ramp = 1.4623019e-3, 7.8026e-8
    values = [0.0, 0.0] + [item for k in range(11) for item in (start + k * ramp / 10, 0.05 * k)] + [3.07e-2, 0.5]
    text = spice._spice_pwl(values)
    written = [float(item) for item in text.split()]
    assert written == pytest.approx(values, rel=1e-10, abs=0)
    assert text.split()[2] == f"{start:.10e}"


def test_bound_on_an_echoed_value():
    # a value past its bound is a problem of the run, named with its meaning, in either sign
    deck = spice.Deck(title="t", text="", includes=[], expect={"z0": ["rest_rise"]},
                      bounds={("z0", "rest_rise"): (1e-9, "driver-off assertion failed")})
    assert spice.check_values({"z0": {"rest_rise": 0.99e-9}}, deck) == []
    assert spice.check_values({"z0": {"rest_rise": -0.99e-9}}, deck) == []
    for value in (1.01e-9, -1.01e-9):
        (problem,) = spice.check_values({"z0": {"rest_rise": value}}, deck)
        assert "driver-off assertion failed" in problem


def test_pwl_shaped_edge_with_close_sloped_corners_takes_eleven_digits():
    # a gate edge's foot puts sloped corners 50 ps apart 300 us into the window, which seven
    # digits would merge
    start = 3.0012345e-04
    values = [0.0, 0.0, start, 0.0, start + 5e-11, 0.01, start + 1e-10, 0.025, start + 1e-6, 0.5, 4e-4, 0.5]
    assert spice._spice_pwl(values) == "".join(f"{value:.10e} " for value in values)
    # the same corners 2 ns apart stay at seven digits
    values[4], values[6] = start + 2e-9, start + 4e-9
    assert spice._spice_pwl(values) == "".join(f"{value:.6e} " for value in values)


def test_pwl_fast_ramp_with_close_corners_keeps_seven_digits():
    # a 4.4 ps ramp at 0.23 ns rounds by far less than its length, so corners that lie close
    # together near the end of the window are left as seven digits give them
    start, ramp = 2.3489661e-10, 4.3885e-12
    values = [0.0, 0.0] + [item for k in range(11) for item in (start + k * ramp / 10, 0.18 * k)]
    values += [4.9144012345e-09, 1.8, 4.9144012346e-09, 1.8, 5.2e-09, 1.8]
    assert spice._spice_pwl(values) == "".join(f"{value:.6e} " for value in values)
