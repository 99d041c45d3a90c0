# ---------------------------------------------------------------------------
# test_edge_study.py: margins of a shape on the path set
# ---------------------------------------------------------------------------
import pandas
import pytest

from gapin import edge_study

CORNER = "tt_000C_0v50"


def table(rows):
    return pandas.DataFrame([dict(kit=kit, corner=CORNER, path=path, ties="constant", kind="max", edge="rise",
                                  error_pct=error, beyond_limits=beyond) for kit, path, error, beyond in rows])


@pytest.mark.parametrize("order", [1, -1])
def test_worst_row_in_either_order(order):
    rows = [("hd", "p1", 9.0, None), ("hd", "p2", -9.5, None)][::order]
    found = edge_study.margins(table(rows), "hd", CORNER)
    assert found["margin"] == pytest.approx(0.5) and found["worst"].startswith("p2")
    assert found["within"] == 2 and found["items"] == 2


def test_paths_past_a_limit_and_a_miss_just_past_the_bound():
    rows = [("hd", "p1", -10.01, None), ("hd", "p7", -30.0, "p7_n2 carries 41.5 fF"), ("hdll", "p1", 1.0, None)]
    found = edge_study.margins(table(rows), "hd", CORNER)
    assert found["items"] == 1 and found["within"] == 0
    assert found["margin"] == pytest.approx(-0.01)


def test_no_judged_path_fails():
    with pytest.raises(edge_study.StudyError):
        edge_study.margins(table([("hd", "p7", -30.0, "past")]), "hd", CORNER)
    with pytest.raises(edge_study.StudyError):
        edge_study.margins(table([("hdll", "p1", 1.0, None)]), "hd", CORNER)
