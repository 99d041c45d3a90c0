# ---------------------------------------------------------------------------
# test_probe.py: corner figures and cell ranges from synthetic measurements
# ---------------------------------------------------------------------------
from types import SimpleNamespace

import numpy as np
import pytest

from gapin import probe
from gapin.probe import ProbeError

PS = 1e-12
NS = 1e-9
FF = 1e-15

KIT     = SimpleNamespace(name="hd")
NOMINAL = SimpleNamespace(name="tt_025C_1v80", vdd=1.8)
LOW     = SimpleNamespace(name="tt_000C_0v50", vdd=0.5)
STATE   = SimpleNamespace(name="A_switching_none", kind="switching")
CELL    = SimpleNamespace(short="inv_1", full="sky130_fd_sc_hd__inv_1", inputs=["A"],
                          states={"A": [STATE]}, arcs=lambda: [STATE])

ARCS    = [dict(id=f"Aswitchingnone{tag}", state=STATE.name, tag=tag, pin="A") for tag in "ab"]
CHARGES = [dict(id="qAswitchingnone", state=STATE.name, pin="A")]


def header(derate=1.0):
    return SimpleNamespace(slew_derate_from_library=derate, nom_voltage=1.8, default_max_transition=1.5,
                           time_scale=lambda: NS, load_scale=lambda: 1e-12)


def corner_values(s4_rise, s4_fall, s1=(20, 15), floor=(6, 3)):
    figures = dict(d_fo4_rise=30, d_fo4_fall=25, s_fo4_rise=s4_rise, s_fo4_fall=s4_fall,
                   d_fo1_rise=12, d_fo1_fall=10, s_fo1_rise=s1[0], s_fo1_fall=s1[1],
                   s_floor_rise=floor[0], s_floor_fall=floor[1])
    found = {key: value * PS for key, value in figures.items()}
    found.update(stop=20e-9, step=0.1 * PS)
    return {"corner": found}


# ---------------------------------------------------------------------------
# Corner figures
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("swap", [False, True])
def test_low_voltage_rule(swap):
    rise, fall = (60, 40)[::-1] if swap else (60, 40)
    found = probe.corner_figures(KIT, LOW, header(), corner_values(rise, fall))
    assert found.s4 == pytest.approx(60 * PS, rel=1e-6, abs=0)
    assert found.max_transition == pytest.approx(600 * PS, rel=1e-6, abs=0)
    assert found.slew_axis[-1] == pytest.approx(600 * PS, rel=1e-6, abs=0)


@pytest.mark.parametrize("s4, expected", [
    (149, 1.5 * NS),             # ten times s4 just under the kit's 1.5 ns
    (151, 1.51 * NS),            # just past it
])
def test_kit_supply_rule(s4, expected):
    found = probe.corner_figures(KIT, NOMINAL, header(), corner_values(s4, 40))
    assert found.max_transition == pytest.approx(expected)


@pytest.mark.parametrize("s1, floor, first", [
    ((20, 15), (6, 3), 3 * PS),          # the inv_8 floor below half of s1
    ((4, 3), (6, 5), 2 * PS),            # half of s1 below the floor
])
def test_axis_start(s1, floor, first):
    found = probe.corner_figures(KIT, LOW, header(), corner_values(60, 40, s1, floor))
    assert found.slew_axis[0] == pytest.approx(first)
    assert len(found.slew_axis) == probe.GRID_POINTS and np.all(np.diff(found.slew_axis) > 0)


@pytest.mark.parametrize("floor", [(6, 3), (6, 1), (60, 50)])
def test_reference_slew_ignores_floor(floor):
    found = probe.corner_figures(KIT, LOW, header(), corner_values(60, 40, (20, 15), floor))
    assert found.reference_slew == pytest.approx(10 * PS * 60 ** (4 / 7), rel=1e-6, abs=0)


def test_derate():
    found = probe.corner_figures(KIT, LOW, header(0.75), corner_values(60, 40, (20, 15), (6, 3)))
    assert found.s4 == pytest.approx(80 * PS, rel=1e-6, abs=0)
    assert found.floor == pytest.approx(4 * PS, rel=1e-6, abs=0)


def test_missing_figure():
    values = corner_values(60, 40)
    del values["corner"]["s_floor_fall"]
    with pytest.raises(KeyError):
        probe.corner_figures(KIT, LOW, header(), values)


# ---------------------------------------------------------------------------
# Cell ranges
# ---------------------------------------------------------------------------

def cell_values(rise_line, fall_line):
    """Output slew at the two sizing loads, straight lines in ps and ps per fF."""
    found = {"qAswitchingnone": dict(q_rise=-3.6 * FF, q_fall=3.6 * FF)}
    for item in ARCS:
        load = probe.SIZING_LOADS["ab".index(item["tag"])] / FF
        found[item["id"]] = dict(d_after_rise=40 * PS, d_after_fall=35 * PS,
                                 s_rise=(rise_line[0] + rise_line[1] * load) * PS,
                                 s_fall=(fall_line[0] + fall_line[1] * load) * PS)
    return found


def corner_probe(max_transition):
    return SimpleNamespace(max_transition=max_transition)


@pytest.mark.parametrize("swap", [False, True])
def test_fitted_capacitance(swap):
    # rise 10 ps + 10 ps/fF reaches 600 ps at 59 fF, fall 8 ps + 6 ps/fF at 98.7 fF
    lines = [(10, 10), (8, 6)][::-1] if swap else [(10, 10), (8, 6)]
    found = probe.cell_figures(KIT, LOW, CELL, header(), cell_values(*lines), ARCS, CHARGES,
                               corner_probe(600 * PS))
    assert found.max_capacitance == pytest.approx(59 * FF, rel=1e-6, abs=0)
    assert found.load_axis[-1] == pytest.approx(59 * FF, rel=1e-6, abs=0) and np.all(np.diff(found.load_axis) > 0)
    # 3.6 fC each edge at 0.5 V is 7.2 fF settled, and the reference load is four times that
    assert found.reference_load("A") == pytest.approx(4 * 3.6 * FF / LOW.vdd, rel=1e-6, abs=0)
    assert found.fits[STATE.name]["d_rise"](1e-15) == pytest.approx(40 * PS, rel=1e-6, abs=0)


@pytest.mark.parametrize("kit_pf, expected", [
    (0.058, 59 * FF),            # the kit's limit under the fitted load
    (0.060, 60 * FF),            # just past it
])
def test_kit_capacitance(monkeypatch, kit_pf, expected):
    monkeypatch.setattr(probe.kits, "max_capacitance", lambda kit, short: kit_pf)
    found = probe.cell_figures(KIT, NOMINAL, CELL, header(), cell_values((10, 10), (8, 6)), ARCS, CHARGES,
                               corner_probe(600 * PS))
    assert found.max_capacitance == pytest.approx(expected)
    assert found.fitted_capacitance == pytest.approx(59 * FF, rel=1e-6, abs=0)


def test_kit_capacitance_only_at_kit_supply(monkeypatch):
    monkeypatch.setattr(probe.kits, "max_capacitance", lambda kit, short: 1.0)
    found = probe.cell_figures(KIT, LOW, CELL, header(), cell_values((10, 10), (8, 6)), ARCS, CHARGES,
                               corner_probe(600 * PS))
    assert found.max_capacitance == pytest.approx(59 * FF, rel=1e-6, abs=0)


@pytest.mark.parametrize("fall_line", [(20, 0), (400, -1)])
def test_slew_not_growing(fall_line):
    with pytest.raises(ProbeError, match="does not grow"):
        probe.cell_figures(KIT, LOW, CELL, header(), cell_values((10, 10), fall_line), ARCS, CHARGES,
                           corner_probe(600 * PS))


# ---------------------------------------------------------------------------
# Corner deck
# ---------------------------------------------------------------------------

def test_corner_deck_holds_no_cell(monkeypatch, tmp_path):
    # the corner's figures come from the kit's inverters alone, whatever cells are built
    from gapin import corners, kits
    monkeypatch.setenv("GAPIN_BUILD", str(tmp_path))
    kit = kits.kit("hd")
    deck = probe.corner_deck(kit, corners.corner("tt_025C_1v80"), kits.read_header(kit))
    assert [path.name for path in deck.includes[1:]] == ["sky130_fd_sc_hd__inv_1.spice",
                                                         "sky130_fd_sc_hd__inv_8.spice"]
    assert "a21oi" not in deck.text and "cfloor floor 0 5.000000e-16" in deck.text
