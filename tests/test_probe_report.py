# ---------------------------------------------------------------------------
# test_probe_report.py: index axes at every corner, from reports/probe.csv
# ---------------------------------------------------------------------------
import csv
from pathlib import Path

import pytest

from gapin import cells, corners, kits, probe, table

ROOT = Path(__file__).resolve().parent.parent
REPORT = ROOT / "reports" / "probe.csv"
PENDING = ROOT / "signoff" / "pending"


def rows():
    with open(REPORT, newline="") as handle:
        return {(row["kit"], row["corner"]): row for row in csv.DictReader(handle)}


def pending_keys():
    return {line.split()[0] for line in PENDING.read_text().splitlines()
            if line.strip() and not line.startswith("#")}


@pytest.mark.parametrize("kit", ["hd", "hdll"])
@pytest.mark.parametrize("corner", [corner.name for corner in corners.CORNERS])
def test_axes_at_every_corner(kit, corner):
    row = rows()[(kit, corner)]

    # a probe that did not finish stands on the pending list by name
    if row["status"] != "ok":
        assert f"gapin:probe:{kit}/{corner}" in pending_keys(), row["reason"]
        return

    slews = table.geometric_axis(float(row["slew_first_ns"]), float(row["slew_last_ns"]), probe.GRID_POINTS)
    assert len(slews) == probe.GRID_POINTS and all(slews[1:] > slews[:-1])
    s1, s4, floor = float(row["s1_ns"]), float(row["s4_ns"]), float(row["floor_ns"])
    assert float(row["slew_first_ns"]) == pytest.approx(min(s1 / 2, floor), rel=1e-5)
    assert float(row["slew_last_ns"]) == pytest.approx(float(row["max_transition_ns"]), rel=1e-5)

    # one rule a supply: the kit's limits at its own supply, ten times s4 elsewhere
    header = kits.read_header(kits.kit(kit))
    nominal = float(row["vdd"]) == header.nom_voltage
    expected = max(10 * s4, header.default_max_transition) if nominal else 10 * s4
    assert float(row["max_transition_ns"]) == pytest.approx(expected, rel=1e-5)
    for cell in cells.CELLS:
        # a cell characterised after the last probe study stands on the pending list by name
        if f"{cell}_max_capacitance_pf" not in row:
            assert f"gapin:probe:report/{cell}" in pending_keys()
            continue
        limit = float(row[f"{cell}_max_capacitance_pf"])
        if nominal:
            assert limit >= kits.max_capacitance(kits.kit(kit), cell) * (1 - 1e-6)
        else:
            assert limit == pytest.approx(float(row[f"{cell}_fitted_capacitance_pf"]), rel=1e-5)
        loads = table.geometric_axis(probe.LOAD_FIRST * 1e12, limit, probe.GRID_POINTS)
        assert len(loads) == probe.GRID_POINTS and all(loads[1:] > loads[:-1])
