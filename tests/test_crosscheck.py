# ---------------------------------------------------------------------------
# test_crosscheck.py: AC mean, Miller band, overlap sum, result files
# ---------------------------------------------------------------------------
import json
import pickle
from types import SimpleNamespace

import numpy as np
import pytest

from gapin import crosscheck
from gapin.cells import State
from gapin.crosscheck import CrossCheckError

NETLIST = """\
.subckt cell A B VGND VNB VPB VPWR Y
X0 mid A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 VPWR A
+ Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=2
X3 mid A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X4 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X5 A Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Cw0 A Y 8e-17
Cw1 Y A 2e-17
Cw2 A mid 5e-17
Cw3 B Y 1.1e-16
.ends
"""

PER_WIDTH = {
    ("sky130_fd_pr__nfet_01v8", 0.65, 0.15):     2.5e-16,
    ("sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15):  0.8e-16,
}


@pytest.fixture
def build(monkeypatch, tmp_path):
    monkeypatch.setenv("GAPIN_BUILD", str(tmp_path))
    return tmp_path


# ---------------------------------------------------------------------------
# Trapezoid mean
# ---------------------------------------------------------------------------

def test_mean_of_straight_line():
    voltages = np.linspace(0.0, 1.8, 21)
    assert crosscheck.trapezoid_mean(voltages, 2e-15 + 0.5e-15 * voltages) == pytest.approx(2.45e-15, rel=1e-6, abs=0)


def test_mean_with_uneven_steps():
    # trapezoids of 0.2 V at 2 fF to 3 fF and 1.6 V at 3 fF to 1 fF
    found = crosscheck.trapezoid_mean([0.0, 0.2, 1.8], [2e-15, 3e-15, 1e-15])
    assert found == pytest.approx((0.2 * 2.5e-15 + 1.6 * 2e-15) / 1.8, rel=1e-6, abs=0)


@pytest.mark.parametrize("voltages, capacitances", [
    ([0.0, 0.9, 1.8], [2e-15, 2e-15]),
    ([0.0], [2e-15]),
    ([0.0, 1.8, 0.9], [2e-15, 2e-15, 2e-15]),
    ([0.0, 0.9, 0.9], [2e-15, 2e-15, 2e-15]),
    ([0.0, 0.9, 1.8], [2e-15, float("nan"), 2e-15]),
])
def test_mean_garbled(voltages, capacitances):
    with pytest.raises(CrossCheckError):
        crosscheck.trapezoid_mean(voltages, capacitances)


# ---------------------------------------------------------------------------
# Bounds
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("ratio, passed", [
    (0.599, False), (0.601, True), (1.399, True), (1.401, False),
])
def test_miller_band(ratio, passed):
    assert crosscheck.ratio_passed(ratio) is passed


@pytest.mark.parametrize("found, passed", [
    (2.1998e-15, True), (2.2002e-15, False), (1.8002e-15, True), (1.7998e-15, False),
])
def test_ac_bound(found, passed):
    assert crosscheck.ac_passed(crosscheck.error_pct(found, 2.0e-15)) is passed


def test_ac_error_sign():
    assert crosscheck.error_pct(2.2e-15, 2.0e-15) == pytest.approx(10.0, rel=1e-6, abs=0)
    assert crosscheck.error_pct(1.8e-15, 2.0e-15) == pytest.approx(-10.0, rel=1e-6, abs=0)


def test_ac_reference_not_positive():
    with pytest.raises(CrossCheckError):
        crosscheck.error_pct(2.0e-15, 0.0)


# ---------------------------------------------------------------------------
# Overlap and coupling
# ---------------------------------------------------------------------------

def test_overlap_devices_counted():
    names = [device["name"] for device in crosscheck.overlap_devices(NETLIST, "A", "Y")]
    assert names == ["X0", "X1", "X2"]


def test_overlap_sum():
    devices = crosscheck.overlap_devices(NETLIST, "A", "Y")
    expected = 2.5e-16 * 0.65 + 0.8e-16 * 1.0 + 0.8e-16 * 1.0 * 2
    assert crosscheck.overlap_sum(devices, PER_WIDTH) == pytest.approx(expected)


def test_overlap_sum_unknown_size():
    devices = crosscheck.overlap_devices(NETLIST, "A", "Y")
    with pytest.raises(CrossCheckError, match="X1"):
        crosscheck.overlap_sum(devices, {key: value for key, value in PER_WIDTH.items() if "pfet" not in key[0]})


def test_coupling_either_order():
    assert crosscheck.coupling(NETLIST, "A", "Y") == pytest.approx(1e-16, rel=1e-6, abs=0)
    assert crosscheck.coupling(NETLIST, "Y", "A") == pytest.approx(1e-16, rel=1e-6, abs=0)
    assert crosscheck.coupling(NETLIST, "B", "mid") == 0.0


def test_coupling_garbled():
    with pytest.raises(CrossCheckError):
        crosscheck.coupling(".subckt cell A Y\nCw0 A Y\n.ends\n", "A", "Y")


# ---------------------------------------------------------------------------
# Result files
# ---------------------------------------------------------------------------

def test_missing_result(build):
    with pytest.raises(CrossCheckError, match="no result file"):
        crosscheck.load_result("hd", "tt_025C_1v80", "a21oi_1")


def test_missing_result_fails_main(build, capsys):
    assert crosscheck.main([]) == 1
    report = json.loads((build / "reports" / "crosscheck.json").read_text())
    assert report["passed"] is False
    assert report["problems"]
    assert "FAIL" in capsys.readouterr().out


@pytest.mark.parametrize("content", [b"not a pickle", pickle.dumps({"cell": "a21oi_1"})])
def test_garbled_result(build, content):
    path = crosscheck.result_path("hd", "tt_025C_1v80", "a21oi_1")
    path.parent.mkdir(parents=True)
    path.write_bytes(content)
    with pytest.raises(CrossCheckError):
        crosscheck.load_result("hd", "tt_025C_1v80", "a21oi_1")


def test_holding_state_not_found():
    cell = SimpleNamespace(short="a21oi_1", states={"A1": [
        State("A1", "switching", {"A2": 1, "B1": 0}, "negative_unate"),
        State("A1", "holding", {"A2": 0, "B1": 1}),
    ]})
    assert crosscheck.holding_state(cell, "A1", {"A2": 0, "B1": 1}).name == "A1_holding_A20B11"
    with pytest.raises(CrossCheckError):
        crosscheck.holding_state(cell, "A1", {"A2": 1, "B1": 0})
