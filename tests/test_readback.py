# ---------------------------------------------------------------------------
# test_readback.py: Liberty readback, units and lookup
# ---------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from gapin import readback
from gapin.readback import ReadbackError

SMALL = Path(__file__).parent / "cases" / "readback_small.lib"


@pytest.fixture(scope="module")
def cell():
    return readback.read(SMALL)["small__inv_1"]


def test_missing(tmp_path):
    with pytest.raises(ReadbackError, match="no Liberty file"):
        readback.read(tmp_path / "absent.lib")


def test_garbled(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text(SMALL.read_text().replace('pin ("Y") {', 'pin ("Y" {', 1))
    with pytest.raises(ReadbackError, match="cannot parse"):
        readback.read(path)


# ---------------------------------------------------------------------------
# Scalars and units
# ---------------------------------------------------------------------------

def test_input_pin(cell):
    pin = cell.inputs["A"]
    assert (cell.output, cell.function) == ("Y", "(!A)")
    assert (pin.capacitance, pin.rise_capacitance, pin.fall_capacitance) == (0.00235, 0.00226, 0.00244)
    assert pin.rise_range == (0.00201, 0.00262) and pin.fall_range == (0.00213, 0.00271)
    sweep = pin.receiver["receiver_capacitance2_fall"]
    assert list(sweep.index_1) == pytest.approx([0.01e-9, 0.05e-9, 0.2e-9], rel=1e-6, abs=0)
    assert list(sweep.values) == [0.00140, 0.00148, 0.00151]
    assert sorted(pin.receiver) == sorted(readback.RECEIVER)


def test_arc_units(cell):
    (arc,) = cell.arcs
    assert (arc.pin, arc.when, arc.sense) == ("A", None, "negative_unate")
    assert sorted(arc.timing) == sorted(readback.TIMING)
    assert sorted(arc.receiver) == sorted(readback.RECEIVER)
    rise = arc.timing["cell_rise"]
    assert list(rise.index_1) == pytest.approx([0.01e-9, 0.05e-9, 0.2e-9], rel=1e-6, abs=0)
    assert list(rise.index_2) == pytest.approx([0.5e-15, 2e-15, 8e-15], rel=1e-6, abs=0)
    assert rise.values[2, 1] == 0.069
    assert arc.receiver["receiver_capacitance1_rise"].values[0, 2] == 0.00229


def test_arc_without_receiver(tmp_path):
    # the reader guards these groups as optional on an arc
    path = tmp_path / "bare.lib"
    path.write_text(re.sub(r' *receiver_capacitance\d_\w+ \("delay_3x3"\) \{.*?\}\n', "",
                           SMALL.read_text(), flags=re.S))
    (arc,) = readback.read(path)["small__inv_1"].arcs
    assert arc.receiver == {} and sorted(arc.timing) == sorted(readback.TIMING)


# ---------------------------------------------------------------------------
# Lookup
# ---------------------------------------------------------------------------

def test_lookup_last_interval(cell):
    # 0.12 ns and 5 fF lie inside the last interval of both axes
    dx1 = (0.12 - 0.05) / (0.2 - 0.05)
    dx2 = (0.005 - 0.002) / (0.008 - 0.002)
    v00, v01, v10, v11 = 0.040, 0.086, 0.069, 0.121
    expected = ((1 - dx1) * (1 - dx2) * v00 + (1 - dx1) * dx2 * v01
                + dx1 * (1 - dx2) * v10 + dx1 * dx2 * v11)
    found = cell.arcs[0].timing["cell_rise"].lookup(0.12e-9, 5e-15)
    assert found == pytest.approx(expected, rel=1e-9, abs=0)
    assert found == pytest.approx(0.07793333, rel=1e-6)


def test_ranges_optional(tmp_path):
    path = tmp_path / "bare.lib"
    path.write_text("\n".join(line for line in SMALL.read_text().splitlines() if "capacitance_range" not in line))
    pin = readback.read(path)["small__inv_1"].inputs["A"]
    assert pin.rise_range is None and pin.fall_range is None and pin.rise_capacitance == 0.00226
