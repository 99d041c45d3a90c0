# ---------------------------------------------------------------------------
# test_bench.py: time a point from cached decks
# ---------------------------------------------------------------------------
import pytest

from gapin import bench


def _deck(title, wall, points, leakage=0):
    values = {f"g{index}": {"a_slew": 1e-10, "delay_in_rise": 1e-10} for index in range(points)}
    values.update({f"l{index}": {"leak": 1e-12} for index in range(leakage)})
    return title, {"wall_s": wall, "transients": points, "peak_mb": 100}, values


def test_per_point_counts_cell_decks_only():
    found = [("gapin cell=a part=first", {"wall_s": 30.0}, 10),
             ("gapin cell=b part=round1", {"wall_s": 10.0}, 30),
             ("probe hd tt_025C_1v80", {"wall_s": 500.0}, 0)]
    assert bench.per_point(found) == (40.0, 40, 1.0)


def test_decks_count_transient_points(tmp_path):
    import json
    (tmp_path / "cache").mkdir()
    for name, (title, cost, values) in {"a": _deck("gapin cell=x", 5.0, 3, leakage=2),
                                        "b": _deck("gapin cell=y", 9.0, 1)}.items():
        (tmp_path / "cache" / f"{name}.json").write_text(json.dumps({"title": title, "cost": cost, "values": values}))
    found = bench.decks(tmp_path)
    assert [(title, points) for title, _, points in found] == [("gapin cell=y", 1), ("gapin cell=x", 3)]


def test_per_point_without_cell_decks_fails():
    with pytest.raises(RuntimeError):
        bench.per_point([("probe hd tt_025C_1v80", {"wall_s": 5.0}, 0)])


def test_probe_time_counts_corner_edge_and_probe_decks():
    found = [("corner hd tt_025C_1v80", {"wall_s": 20.0}, 0),
             ("edge hd tt_000C_0v50", {"wall_s": 3.0}, 0),
             ("probe hd tt_025C_1v80 inv_8", {"wall_s": 5.0}, 0),
             ("gapin cell=x", {"wall_s": 100.0}, 12)]
    assert bench.probe_time(found) == (28.0, 3)


def test_per_point_leaves_out_cells_outside_the_sample():
    found = [("gapin cell=sky130_fd_sc_hd__inv_8 kit=hd part=first", {"wall_s": 30.0}, 30),
             ("gapin cell=sky130_fd_sc_hd__dfrtp_1 kit=hd part=first", {"wall_s": 700.0}, 449)]
    assert bench.per_point(found, ["inv_8"]) == (30.0, 30, 1.0)
    assert bench.per_point(found)[1] == 479
