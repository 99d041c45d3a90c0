# ---------------------------------------------------------------------------
# test_celldeck.py: cell deck charges against hand values
# ---------------------------------------------------------------------------
from types import SimpleNamespace

import pytest

from gapin import characterise, corners, measure, spice
from gapin.cells import State
from headers import ramp_header

CORNER = corners.corner("tt_025C_1v80")
VDD    = CORNER.vdd
PIN_F  = 10e-15
DRAW_S = 1e-6

HEADER = ramp_header()

# A linear cell whose pin is a plain capacitor and whose supply draws DRAW_S
# times the pin voltage, so that every charge has a closed form.
NETLIST = f"""* linear test cell
.subckt linear A VGND VPWR Y
cpin A VGND {PIN_F}
gdraw VPWR VGND A VGND {DRAW_S}
rout Y VGND 1k
.ends linear
"""


@pytest.fixture
def build(monkeypatch, tmp_path):
    monkeypatch.setenv("GAPIN_BUILD", str(tmp_path / "build"))
    return tmp_path


def linear_deck(folder):
    models = folder / "models.spice"
    models.write_text(".lib tt\n.endl tt\n")
    netlist = folder / "linear.spice"
    netlist.write_text(NETLIST)
    kit = SimpleNamespace(name="hd", models=models, spinit=None)
    cell = SimpleNamespace(kit=kit, full="linear", short="linear", inputs=["A"], output="Y",
                           output_level=lambda levels: int(not levels["A"]))
    state = State("A", "switching", {}, "negative_unate")
    fits = {f"{kind}_{edge}": (lambda load: 50e-12) for kind in ("d", "s") for edge in ("rise", "fall")}
    probe = SimpleNamespace(cells={"linear": SimpleNamespace(fits={state.name: fits})})
    result = characterise.CellResult(cell, CORNER, "extracted", probe)
    builder = characterise.DeckBuilder(result, HEADER, netlist, ["A", "VGND", "VPWR", "Y"])
    point = builder.add(state, 100e-12, 5e-15, "reference", ("reference", state.name))
    return builder.deck("test"), point


# ---------------------------------------------------------------------------
# Charges
# ---------------------------------------------------------------------------

def test_pin_and_supply_charge_by_hand(build):
    deck, point = linear_deck(build)
    raw = spice.run(deck)[point.id]
    rise, fall = point.edge("rise"), point.edge("fall")

    # pin charge: the capacitor takes C times each window's swing
    assert -raw["q_rise_1"] == pytest.approx(PIN_F * 0.3 * VDD, rel=1e-3, abs=0)
    assert -raw["q_rise_2"] == pytest.approx(PIN_F * 0.3 * VDD, rel=1e-3, abs=0)
    assert raw["q_fall_settled"] == pytest.approx(PIN_F * VDD, rel=1e-3, abs=0)

    # Supply charge is DRAW_S times the pin voltage's integral over the window. The falling
    # edge starts from a supply current of DRAW_S * VDD, which the integrator must count.
    supply_rise = DRAW_S * VDD * (rise.tend - rise.t1 - 0.5 * point.tr)
    supply_fall = DRAW_S * VDD * 0.5 * point.tr
    assert -raw["q_supply_rise"] == pytest.approx(supply_rise, rel=1e-3, abs=0)
    assert -raw["q_supply_fall"] == pytest.approx(supply_fall, rel=1e-3, abs=0)
    assert fall.tend - fall.t1 > 2 * point.tr


def test_ramp_fractions_hold_crossings_and_tenths():
    fractions = measure.ramp_fractions(HEADER)
    assert fractions == pytest.approx([0.1 * tenth for tenth in range(1, 10)])
    header = SimpleNamespace(**{**vars(HEADER), "slew_lower_threshold_pct_rise": 25})
    assert measure.ramp_fractions(header) == pytest.approx([0.1, 0.2, 0.25, 0.3, 0.4, 0.5, 0.6, 0.7, 0.75,
                                                            0.8, 0.9])
