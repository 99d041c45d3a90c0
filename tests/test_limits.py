# ---------------------------------------------------------------------------
# test_limits.py: slew floor and design limits on a small library
# ---------------------------------------------------------------------------
from pathlib import Path
from types import SimpleNamespace

import pytest

from gapin import limits, readback

SMALL   = Path(__file__).parent / "cases" / "readback_small.lib"
KIT     = SimpleNamespace(name="hd")
NOMINAL = SimpleNamespace(name="tt_025C_1v80", vdd=1.8)
LOW     = SimpleNamespace(name="tt_000C_0v50", vdd=0.5)
HEADER  = SimpleNamespace(nom_voltage=1.8, default_max_transition=0.2)


def cells(tmp_path, *changes):
    text = SMALL.read_text()
    for old, new in changes:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "small.lib"
    path.write_text(text)
    return readback.read(path), readback.default_max_transition(path)


def failed(findings):
    return [item.item for item in findings if not item.passed]


# ---------------------------------------------------------------------------
# Slew floor
# ---------------------------------------------------------------------------

def test_floor_holds(tmp_path):
    found, _ = cells(tmp_path)
    assert not failed(limits.slew_floor("hd", "c", found))


def test_floor_just_past(tmp_path):
    # the least written fall_transition is 0.012 ns; a first index of 0.0121 ns lies above it
    found, _ = cells(tmp_path, ('''fall_transition ("delay_3x3") {
                    index_1 ("0.01,''', '''fall_transition ("delay_3x3") {
                    index_1 ("0.0121,'''))
    assert failed(limits.slew_floor("hd", "c", found)) == ["floor inv_1 A fall_transition"]


# ---------------------------------------------------------------------------
# Design limits
# ---------------------------------------------------------------------------
# The small library's greatest slew at its 0.008 pF max_capacitance is 0.151 ns.

CORNER_TRANSITION = ("max_transition : 0.151;", "max_transition : 0.2;")


def test_kit_supply_holds(tmp_path):
    found, default = cells(tmp_path, CORNER_TRANSITION)
    assert not failed(limits.design_limits(KIT, NOMINAL, HEADER, found, default, None))


@pytest.mark.parametrize("changes, item", [
    ((CORNER_TRANSITION, ("default_max_transition : 0.2;", "default_max_transition : 0.1999;")),
     "default_max_transition at least the kit's"),
    ((("max_transition : 0.151;", "max_transition : 0.1999;"),), "inv_1 max_transition is the corner's"),
    ((CORNER_TRANSITION, ("max_capacitance : 0.008;", "max_capacitance : 0.0080081;")),
     "inv_1 max_capacitance within the load axis"),
])
def test_kit_supply_just_past(tmp_path, changes, item):
    found, default = cells(tmp_path, *changes)
    assert item in failed(limits.design_limits(KIT, NOMINAL, HEADER, found, default, None))


@pytest.mark.parametrize("transition, passed", [("0.151", True), ("0.1509", False)])
def test_slew_at_max_capacitance_against_max_transition(tmp_path, transition, passed):
    header = SimpleNamespace(nom_voltage=1.8, default_max_transition=0.15)
    found, default = cells(tmp_path, ("max_transition : 0.151;", f"max_transition : {transition};"),
                           ("default_max_transition : 0.2;", f"default_max_transition : {transition};"))
    item = "inv_1 slew at max_capacitance within max_transition"
    assert (item not in failed(limits.design_limits(KIT, NOMINAL, header, found, default, None))) == passed


def test_slew_at_max_capacitance_reads_every_input_slew(tmp_path):
    # a max_capacitance between loads is looked up in every row, and the slowest input row is the greatest
    found, _ = cells(tmp_path, ("max_capacitance : 0.008;", "max_capacitance : 0.005;"))
    greatest, last = limits.slew_at_max_capacitance(found["small__inv_1"])
    assert last == pytest.approx(0.008, rel=1e-9, abs=0)
    assert greatest == pytest.approx(0.077 + (0.151 - 0.077) * 0.5, rel=1e-6, abs=0)


@pytest.mark.parametrize("s4, passed", [(0.02e-9, True), (0.0201e-9, False), (0.0199e-9, False)])
def test_low_supply_rule(tmp_path, s4, passed):
    found, default = cells(tmp_path, CORNER_TRANSITION)
    findings = limits.design_limits(KIT, LOW, HEADER, found, default, SimpleNamespace(s4=s4))
    assert ("default_max_transition ten times s4" not in failed(findings)) == passed
    assert "default_max_transition at least the kit's" not in [item.item for item in findings]


# ---------------------------------------------------------------------------
# Simulated slew at max_capacitance
# ---------------------------------------------------------------------------

# 5 % of 1.5 ns is 75 ps, above the 2 ps floor; 5 % of 20 ps is 1 ps, below it
@pytest.mark.parametrize("simulated, limit, passed", [
    (1.5749e-9, 1.5e-9, True),
    (1.5751e-9, 1.5e-9, False),
    (1.4251e-9, 1.5e-9, True),
    (1.4249e-9, 1.5e-9, False),
    (21.9e-12, 20e-12, True),
    (22.1e-12, 20e-12, False),
    (3.0e-9, 1.5e-9, False),             # a slew twice the limit, as a factor of 2 in the load gives
    (float("nan"), 1.5e-9, False),
])
def test_slew_finding(simulated, limit, passed):
    assert limits.slew_finding("hd", "tt_025C_1v80", "a21oi_1", simulated, limit).passed is passed


def test_simulated_limit_without_results(tmp_path, monkeypatch):
    monkeypatch.setenv("GAPIN_BUILD", str(tmp_path))
    with pytest.raises(limits.readback.ReadbackError, match="no results of a21oi_1"):
        limits.simulated_limit("hd", "tt_025C_1v80", {}, None)
