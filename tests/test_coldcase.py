# ---------------------------------------------------------------------------
# test_coldcase.py: judging the cold settle case
# ---------------------------------------------------------------------------
from types import SimpleNamespace

from gapin import coldcase, corners, measure
from gapin.cells import State
from headers import ramp_header

CORNER = corners.corner("tt_n40C_0v50")
VDD    = CORNER.vdd
PEAK   = 1e-8

HEADER = ramp_header()
INVERTER = SimpleNamespace(inputs=["A"], output_level=lambda levels: int(not levels["A"]))
FITS     = {f"{kind}_{edge}": (lambda load: 50e-6) for kind in ("d", "s") for edge in ("rise", "fall")}


def _row(high):
    state = State("A", "switching", {}, "negative_unate")
    point = measure.transient(INVERTER, state, FITS, 10e-6, 5e-15, "reference", "r0", CORNER, HEADER)
    raw = {"q_rise_1": -1e-16, "q_rise_2": -1e-16, "q_fall_1": 1e-16, "q_fall_2": 1e-16,
           "q_rise_settled": -3e-16, "q_fall_settled": 3e-16, "q_supply_rise": -1e-16, "q_supply_fall": -1e-16,
           "i_rise_max": 1e-11, "i_rise_min": -PEAK, "i_fall_max": PEAK, "i_fall_min": -1e-11,
           "end_rise_i": 1e-13, "end_rise_v": 0.0, "end_fall_i": -1e-13, "end_fall_v": high}
    return state, point, raw, 0


# A high level 6 mV under 0.5 V settles against its operating point and not against the rail.
def test_level_past_rail_limit():
    high = VDD - 0.006
    lines = coldcase.judge(CORNER, HEADER, {"A": 0.0, "!A": high}, [_row(high)])
    fall = [line for line in lines if line["edge"] == "fall"][0]
    assert abs(fall["from_rail_mv"] - 6.0) < 1e-9
    assert fall["rail"].startswith("fails against the rail")


def test_level_within_rail_limit():
    high = VDD - 0.004
    lines = coldcase.judge(CORNER, HEADER, {"A": 0.0, "!A": high}, [_row(high)])
    assert all(line["rail"] == "settles against the rail too" for line in lines)


def test_rise_edge_reads_low_level():
    high = VDD - 0.006
    lines = coldcase.judge(CORNER, HEADER, {"A": 0.002, "!A": high}, [_row(high)])
    rise = [line for line in lines if line["edge"] == "rise"][0]
    assert rise["operating_v"] == 0.002 and abs(rise["from_rail_mv"] - 2.0) < 1e-9
