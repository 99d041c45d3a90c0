# ---------------------------------------------------------------------------
# test_pincap.py: choice of the largest side state
# ---------------------------------------------------------------------------
from types import SimpleNamespace

import pytest

from gapin import pincap
from gapin.pincap import PinCapError


def states(*pairs):
    return [(name, SimpleNamespace(rise=value)) for name, value in pairs]


@pytest.mark.parametrize("pairs", [
    (("A1_switching", 2.26e-15), ("A1_holding", 2.35e-15)),
    (("A1_holding", 2.35e-15), ("A1_switching", 2.26e-15)),
])
def test_largest_either_order(pairs):
    assert pincap._largest(states(*pairs), "rise") == ("A1_holding", 2.35e-15)


def test_largest_tie_goes_first():
    assert pincap._largest(states(("first", 1e-15), ("second", 1e-15)), "rise")[0] == "first"


@pytest.mark.parametrize("bad", [float("nan"), float("inf")])
def test_largest_not_finite(bad):
    with pytest.raises(PinCapError, match="non-finite"):
        pincap._largest(states(("A1_switching", 2.26e-15), ("A1_holding", bad)), "rise")


def test_largest_empty():
    with pytest.raises(PinCapError):
        pincap._largest([], "rise")
