# ---------------------------------------------------------------------------
# test_predriver.py: solving for the predriver's input ramp
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from gapin import predriver
from gapin.predriver import PredriverError

DRIVES = list(np.geomspace(10e-12, 1e-9, 7))


def pin_slew(drive):
    """A made-up pin slew that grows with the predriver's input ramp."""
    return 20e-12 + 0.4 * drive


@pytest.mark.parametrize("target", [60e-12, 150e-12, 390e-12])
@pytest.mark.parametrize("order", [1, -1])
def test_solve(target, order):
    drives = DRIVES[::order]
    found = predriver.solve(drives, [pin_slew(drive) for drive in drives], target)
    assert pin_slew(found) == pytest.approx(target, rel=0.01)


@pytest.mark.parametrize("target", [10e-12, 500e-12])
def test_solve_outside_sweep(target):
    with pytest.raises(PredriverError, match="outside"):
        predriver.solve(DRIVES, [pin_slew(drive) for drive in DRIVES], target)


def test_solve_not_growing():
    slews = [pin_slew(drive) for drive in DRIVES]
    slews[3] = slews[2]
    with pytest.raises(PredriverError, match="does not grow"):
        predriver.solve(DRIVES, slews, 100e-12)


def test_figures_signs():
    found = {f"{name}_{edge}_{figure}": value for name in ("ramp", "pre") for edge, value in
             (("rise", 1.08e-15), ("fall", -1.08e-15)) for figure in ("slew", "delay", "charge")}
    result = predriver.figures(found, 1.8, 0.6)
    assert result[("ramp", "rise")]["capacitance"] == pytest.approx(1e-15, rel=1e-6, abs=0)
    assert result[("pre", "fall")]["capacitance"] == pytest.approx(1e-15, rel=1e-6, abs=0)
