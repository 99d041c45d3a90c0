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

@pytest.fixture
def kit_capacitance(monkeypatch):
    def set_value(value):
        monkeypatch.setattr(limits.kits, "max_capacitance", lambda kit, short: value)
    return set_value


def test_kit_supply_holds(tmp_path, kit_capacitance):
    kit_capacitance(0.008)
    found, default = cells(tmp_path)
    assert not failed(limits.design_limits(KIT, NOMINAL, HEADER, found, default, None))


@pytest.mark.parametrize("changes, item", [
    ((("default_max_transition : 0.2;", "default_max_transition : 0.1999;"),),
     "default_max_transition at least the kit's"),
    ((("max_transition : 0.151;", "max_transition : 0.1509;"),), "inv_1 max_transition covers max_capacitance"),
    ((("max_capacitance : 0.008;", "max_capacitance : 0.0081;"),), "inv_1 last load is max_capacitance"),
])
def test_kit_supply_just_past(tmp_path, kit_capacitance, changes, item):
    kit_capacitance(0.008)
    found, default = cells(tmp_path, *changes)
    assert item in failed(limits.design_limits(KIT, NOMINAL, HEADER, found, default, None))


def test_kit_capacitance_just_past(tmp_path, kit_capacitance):
    kit_capacitance(0.00801)
    found, default = cells(tmp_path)
    assert failed(limits.design_limits(KIT, NOMINAL, HEADER, found, default, None)) == \
        ["inv_1 max_capacitance at least the kit's"]


@pytest.mark.parametrize("s4, passed", [(0.02e-9, True), (0.0201e-9, False), (0.0199e-9, False)])
def test_low_supply_rule(tmp_path, kit_capacitance, s4, passed):
    kit_capacitance(1.0)
    found, default = cells(tmp_path)
    findings = limits.design_limits(KIT, LOW, HEADER, found, default, SimpleNamespace(s4=s4))
    assert ("default_max_transition ten times s4" not in failed(findings)) == passed
    assert "inv_1 max_capacitance at least the kit's" not in [item.item for item in findings]
