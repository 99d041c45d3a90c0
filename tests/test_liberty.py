# ---------------------------------------------------------------------------
# test_liberty.py: numbers, templates, slowest state and voltage map
# ---------------------------------------------------------------------------
from types import SimpleNamespace

import pytest

from gapin import liberty
from gapin.liberty import LibertyError

SLEW = 0.12e-9
LOAD = 9e-15


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), float("-inf")])
def test_number_not_finite(bad):
    with pytest.raises(LibertyError, match="non-finite"):
        liberty.number(bad)


def test_templates():
    templates = liberty.Templates()
    first = templates.name("lu_table_template", "delay", liberty.SLEW_LOAD, (8, 8))
    again = templates.name("lu_table_template", "delay", liberty.SLEW_LOAD, (8, 8))
    other = templates.name("lu_table_template", "delay", liberty.SLEW_LOAD, (9, 8))
    assert first == again == "delay_8x8" and other == "delay_9x8"
    assert [item["name"] for item in templates.listed()] == ["delay_8x8", "delay_9x8"]
    assert templates.listed()[1]["index_1"] == [str(k) for k in range(1, 10)]


# ---------------------------------------------------------------------------
# Slowest state
# ---------------------------------------------------------------------------

def table(value):
    def lookup(x, y):
        assert (x, y) == (SLEW, LOAD)
        return value
    return SimpleNamespace(lookup=lookup)


def result(values, short="xor2_1", pin="A"):
    states = [SimpleNamespace(kind=kind, name=name) for name, kind, _ in values]
    arcs = {name: SimpleNamespace(tables={"cell_rise": table(value)}) for name, _, value in values}
    cell_probe = SimpleNamespace(reference_load=lambda pin: LOAD)
    return SimpleNamespace(
        cell=SimpleNamespace(short=short, states={pin: states}), arcs=arcs,
        probe=SimpleNamespace(reference_slew=SLEW, cells={short: cell_probe}))


@pytest.mark.parametrize("values", [
    [("A_switching_B0", "switching", 0.081), ("A_switching_B1", "switching", 0.094)],
    [("A_switching_B1", "switching", 0.094), ("A_switching_B0", "switching", 0.081)],
])
def test_slowest_either_order(values):
    assert liberty.slowest(result(values), "A", "cell_rise") == "A_switching_B1"


def test_slowest_passes_over_holding():
    values = [("A1_switching_A21B10", "switching", 0.081), ("A1_holding_A20B10", "holding", 0.5)]
    assert liberty.slowest(result(values, "a21oi_1", "A1"), "A1", "cell_rise") == "A1_switching_A21B10"


# ---------------------------------------------------------------------------
# Voltage map
# ---------------------------------------------------------------------------

def test_voltage_map():
    header = SimpleNamespace(voltage_map={"VPWR": 1.8, "VGND": 0.0, "VPB": 1.8, "VNB": 0.0})
    assert liberty.voltage_map(header, 0.5) == [("VPWR", "0.5"), ("VGND", "0"), ("VPB", "0.5"), ("VNB", "0")]
