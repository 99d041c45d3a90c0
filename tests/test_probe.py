# ---------------------------------------------------------------------------
# test_probe.py: probe ranges from synthetic measurements
# ---------------------------------------------------------------------------
from types import SimpleNamespace

import numpy as np
import pytest

from gapin import probe
from gapin.probe import ProbeError

PS = 1e-12
FF = 1e-15

KIT    = SimpleNamespace(name="hd")
CORNER = SimpleNamespace(name="tt_025C_1v80", vdd=1.8)
HEADER = SimpleNamespace(slew_derate_from_library=1.0)
STATE  = SimpleNamespace(name="A_switching_none", kind="switching")
CELL   = SimpleNamespace(short="inv_1", full="sky130_fd_sc_hd__inv_1", inputs=["A"],
                         states={"A": [STATE]}, arcs=lambda: [STATE])

ARCS    = [dict(id=f"inv1Aswitchingnone{tag}", short="inv_1", state=STATE.name, tag=tag, pin="A")
           for tag in "ab"]
CHARGES = [dict(id="qinv1Aswitchingnone", short="inv_1", state=STATE.name, pin="A")]


def slews(offset, slope):
    """Output slew at the two sizing loads, a straight line in ps per fF."""
    return [(offset + slope * load / FF) * PS for load in probe.SIZING_LOADS]


def values(rise_line, fall_line, fo4_rise, fo4_fall):
    found = {"corner": {"stop": 20e-9},
             "fo4": dict(d_rise=30 * PS, d_fall=25 * PS, s_rise=fo4_rise * PS, s_fall=fo4_fall * PS),
             "fo1": dict(d_rise=12 * PS, d_fall=10 * PS, s_rise=20 * PS, s_fall=15 * PS),
             "qinv1Aswitchingnone": dict(q_rise=-3.6 * FF, q_fall=3.6 * FF)}
    for item, s_rise, s_fall in zip(ARCS, slews(*rise_line), slews(*fall_line)):
        found[item["id"]] = dict(d_after_rise=40 * PS, d_after_fall=35 * PS, s_rise=s_rise, s_fall=s_fall)
    return found


def analyse(found):
    return probe.analyse(KIT, CORNER, [CELL], HEADER, found, ARCS, CHARGES)


# ---------------------------------------------------------------------------
# Ranges
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("swap", [False, True])
def test_ranges(swap):
    # rise 10 ps + 10 ps/fF reaches 600 ps at 59 fF, fall 8 ps + 6 ps/fF at 98.7 fF
    lines, fo4 = [(10, 10), (8, 6)], [60, 40]
    if swap:
        lines, fo4 = lines[::-1], fo4[::-1]
    found = analyse(values(*lines, *fo4))
    cell_probe = found.cells["inv_1"]
    assert found.s4 == pytest.approx(60 * PS)
    assert found.max_transition == pytest.approx(600 * PS)
    assert cell_probe.max_capacitance == pytest.approx(59 * FF)
    assert found.slew_axis[0] == pytest.approx(10 * PS) and found.slew_axis[-1] == pytest.approx(600 * PS)
    assert cell_probe.load_axis[-1] == pytest.approx(59 * FF)
    assert np.all(np.diff(found.slew_axis) > 0) and np.all(np.diff(cell_probe.load_axis) > 0)
    assert cell_probe.reference_load("A") == pytest.approx(8 * FF)


@pytest.mark.parametrize("fall_line", [(20, 0), (400, -1)])
def test_slew_not_growing(fall_line):
    with pytest.raises(ProbeError, match="does not grow"):
        analyse(values((10, 10), fall_line, 60, 40))
