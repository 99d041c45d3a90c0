# ---------------------------------------------------------------------------
# test_ordercheck.py: cell groups cut from a written library
# ---------------------------------------------------------------------------
from pathlib import Path

import pytest

from gapin import ordercheck
from gapin.ordercheck import OrderError

SMALL = Path(__file__).parent / "cases" / "readback_small.lib"


def test_cell_group():
    group = ordercheck.cell_group(SMALL.read_text(), "small__inv_1")
    assert group.startswith('cell ("small__inv_1")') and group.endswith("}") and group.count("{") == group.count("}")
    assert 'pin ("Y")' in group


def test_cell_group_missing_or_open():
    with pytest.raises(OrderError, match="no cell group"):
        ordercheck.cell_group(SMALL.read_text(), "small__inv_2")
    text = SMALL.read_text()
    with pytest.raises(OrderError, match="does not close"):
        ordercheck.cell_group(text[:text.index('pin ("Y")')], "small__inv_1")
