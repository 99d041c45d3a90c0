# ---------------------------------------------------------------------------
# test_flow.py: a clean build runs one first deck per cell, corner and variant
# ---------------------------------------------------------------------------
from types import SimpleNamespace

from gapin import flow, kits

KITS    = ["hd", "hdll"]
CORNERS = ["tt_025C_1v80", "tt_000C_0v50"]
CELLS   = ["inv_8", "a21oi_1"]


def test_first_decks(monkeypatch):
    calls = []

    def probes(pairs, shorts, root, jobs):
        return [(SimpleNamespace(failed={}), None) for _ in pairs]

    def first_deck(result, header, root, timing=True):
        points = [object()] * (2 if result.cell.short == "inv_8" else 5)
        title = f"{result.cell.full} {result.corner.name}"
        return SimpleNamespace(points=points, size=2 * len(points),
                               decks=lambda part: [SimpleNamespace(title=f"{title} {part}")])

    def run_all(decks, jobs=None):
        calls.append([deck.title for deck in decks])
        return [(None, "not run in this test")] * len(decks)

    monkeypatch.setattr(flow, "probes", probes)
    monkeypatch.setattr(flow.characterise, "first_deck", first_deck)
    monkeypatch.setattr(flow.spice, "run_all", run_all)
    monkeypatch.setattr(flow.edge, "corner_header", lambda kit, corner: kits.read_header(kit))
    outcomes = flow.run(KITS, CORNERS, CELLS, root=None, jobs=2)

    # one call: one first deck for each kit, corner and cell, longest first, and no further deck
    assert len(calls) == 1 and len(calls[0]) == len(KITS) * len(CORNERS) * len(CELLS)
    assert len(set(calls[0])) == len(calls[0]) == 8 and all(title.endswith(" first") for title in calls[0])
    assert all("a21oi_1" in title for title in calls[0][:4])
    assert all(len(outcome.failed) == len(CELLS) for outcome in outcomes.values())


def test_builder_values_over_its_decks(monkeypatch):
    split = SimpleNamespace(decks=lambda part: [SimpleNamespace(title=f"split {part}"),
                                                SimpleNamespace(title=f"split {part}.2")])
    single = SimpleNamespace(decks=lambda part: [SimpleNamespace(title=f"single {part}")])
    found = {"split round1": {"c0": 1}, "split round1.2": {"c1": 2}, "single round1": {"t0": 3}}
    monkeypatch.setattr(flow.spice, "run_all", lambda decks, jobs=None: [(found[deck.title], None) for deck in decks])
    assert flow.run_builders([split, single], "round1", 2) == [({"c0": 1, "c1": 2}, None), ({"t0": 3}, None)]

    # one failed deck fails its builder alone
    def run_all(decks, jobs=None):
        return [(None, "ngspice exit code 1") if deck.title.endswith(".2") else (found[deck.title], None)
                for deck in decks]
    monkeypatch.setattr(flow.spice, "run_all", run_all)
    assert flow.run_builders([split, single], "round1", 2) == [(None, "ngspice exit code 1"), ({"t0": 3}, None)]


def test_corner_without_a_recorded_edge(monkeypatch, tmp_path):
    # below threshold a corner with no recorded edge runs no deck, and every cell says why
    monkeypatch.setenv("GAPIN_BUILD", str(tmp_path / "build"))
    calls = []
    monkeypatch.setattr(flow, "probes", lambda pairs, shorts, root, jobs: [(SimpleNamespace(failed={}), None)
                                                                           for _ in pairs])
    monkeypatch.setattr(flow.spice, "run_all", lambda decks, jobs=None: calls.append(decks) or [])
    outcomes = flow.run(["hd"], ["tt_000C_0v50"], CELLS, root=None, jobs=1)
    failed = outcomes[("hd", "tt_000C_0v50")].failed
    assert sorted(failed) == sorted(CELLS) and all("no recorded edge" in reason for reason in failed.values())
    assert calls == [[]]
