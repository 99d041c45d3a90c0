# ---------------------------------------------------------------------------
# test_refine.py: midpoints that call for refinement
# ---------------------------------------------------------------------------
from types import SimpleNamespace

import numpy as np
import pytest

from gapin import characterise
from gapin.cells import State
from gapin.table import Table

SLEWS = np.array([10e-12, 100e-12])
LOADS = np.array([1e-15, 10e-15])
MID   = (np.sqrt(10e-12 * 100e-12), np.sqrt(1e-15 * 10e-15))


def arc(receiver_at_mid):
    """A 2 by 2 arc whose timing tables hit their midpoint and whose rise_2 table is off by
    receiver_at_mid there."""
    state = State("A", "switching", {}, "negative_unate")
    found = characterise.Arc(state, SLEWS.copy(), LOADS.copy())
    corners = {"delay": [[20e-12, 40e-12], [30e-12, 50e-12]], "slew": [[15e-12, 35e-12], [25e-12, 45e-12]],
               "receiver": [[2.0e-15, 2.2e-15], [2.4e-15, 2.8e-15]]}
    for name in characterise.TIMING_TABLES:
        found.tables[name] = Table(SLEWS, LOADS, corners["slew" if "transition" in name else "delay"])
    for name in characterise.RECEIVER_TABLES:
        found.tables[name] = Table(SLEWS, LOADS, corners["receiver"])

    looked = {key: found.tables[name].lookup(*MID) for key, name in
              (("delay", "cell_rise"), ("slew", "rise_transition"), ("receiver", "receiver_capacitance1_rise"))}
    figures = dict(delay_in_rise=looked["delay"], delay_in_fall=looked["delay"], slew_in_rise=looked["slew"],
                   slew_in_fall=looked["slew"], rise_1=looked["receiver"], fall_1=looked["receiver"],
                   fall_2=looked["receiver"], rise_2=looked["receiver"] + receiver_at_mid)
    found.midpoints[MID] = SimpleNamespace(**figures)
    return found


# The table gives 2.156 fF at the midpoint, so 2.5 % of the simulated value is some 0.055 fF.
@pytest.mark.parametrize("offset, missed", [
    (0.0, False),
    (0.024e-15, False),          # inside both bounds
    (0.050e-15, False),          # past 0.025 fF, inside 2.5 %
    (0.060e-15, True),           # just past both
    (-0.060e-15, True),
])
def test_receiver_midpoint(offset, missed):
    assert bool(characterise.midpoint_misses(arc(offset))[0, 0]) is missed
