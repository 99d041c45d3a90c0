# ---------------------------------------------------------------------------
# test_edge.py: input edge shapes, their record and their declaration
# ---------------------------------------------------------------------------
import json
from types import SimpleNamespace

import pytest

from gapin import corners, edge, measure
from headers import ramp_header

HEADER = ramp_header()
COLD   = corners.corner("tt_000C_0v50")
WARM   = corners.corner("tt_025C_1v80")

# A foot of 0.2 and a top of 1.2 slew-threshold times, unlike a ramp's 1/3 and 1/3
SHARES = (0.02, 0.2, 0.5, 0.8, 0.98)
RISE   = (1.0e-6, 1.2e-6, 1.5e-6, 2.2e-6, 3.0e-6)
FALL   = (5.0e-6, 5.6e-6, 6.1e-6, 6.6e-6, 7.3e-6)


def recorded():
    return dict(shares=list(SHARES), rise=list(RISE), fall=list(FALL))


# ---------------------------------------------------------------------------
# Shapes
# ---------------------------------------------------------------------------

def test_ramp_matches_the_header():
    ramp = edge.ramp(HEADER)
    assert ramp.full_scale(60e-12) == pytest.approx(100e-12)
    assert ramp.time_at(0.2, 60e-12) == pytest.approx(20e-12)
    assert edge.of(HEADER).name == "ramp"


@pytest.mark.parametrize("shares, times", [
    ((0.0, 0.5), (0.0, 1.0)),                 # does not reach the far rail
    ((0.0, 0.6, 0.4, 1.0), (0.0, 1, 2, 3)),    # shares out of order
    ((0.0, 1.0), (0.5, 1.0)),                 # starts late
    ((0.0, 0.5, 1.0), (0.0, 1.0, 1.0)),       # time stands still
    ((0.0, 1.0), (0.0,)),                     # unpaired
])
def test_malformed_shapes_fail(shares, times):
    with pytest.raises(edge.EdgeError):
        edge.InputEdge("bad", shares, times)


def test_recorded_edges_scale_to_their_threshold_time():
    shapes = edge.candidates(recorded(), HEADER)
    rise, fall = shapes["rise"], shapes["fall"]
    for shape in (rise, fall):
        assert shape.time_at(0.8, 1.0) - shape.time_at(0.2, 1.0) == pytest.approx(1.0)
        assert shape.shares[0] == 0.0 and shape.shares[-1] == 1.0 and shape.times[0] == 0.0
    # the rise's foot (0.02 to 0.2) takes 0.2 of its 1.0 us threshold time, the fall's 0.6 of its 1.0 us
    assert rise.time_at(0.2, 1.0) - rise.time_at(0.02, 1.0) == pytest.approx(0.2)
    assert fall.time_at(0.2, 1.0) - fall.time_at(0.02, 1.0) == pytest.approx(0.6)
    # the ends carry on the slope of the first and last recorded pair
    assert rise.time_at(0.02, 1.0) == pytest.approx(0.02 * 0.2 / 0.18)
    assert rise.times[-1] - rise.time_at(0.98, 1.0) == pytest.approx(0.02 * 0.8 / 0.18)
    mean = shapes["mean"]
    assert mean.time_at(0.5, 1.0) == pytest.approx(0.5 * (rise.time_at(0.5, 1.0) + fall.time_at(0.5, 1.0)))
    assert shapes["ramp"].name == "ramp"


def test_interpolation_between_shares_and_in_the_last_interval():
    shape = edge.InputEdge("gate", (0.0, 0.2, 0.8, 1.0), (0.0, 0.1, 1.1, 2.0))
    assert shape.time_at(0.5, 2e-6) == pytest.approx(0.6 * 2e-6)
    assert shape.time_at(0.9, 2e-6) == pytest.approx(1.55 * 2e-6)
    assert shape.full_scale(2e-6) == pytest.approx(4e-6)
    corners = shape.corners(2e-6, (0.5, 0.2, 1.0, 0.0))
    assert [share for _, share in corners] == [0.0, 0.2, 0.5, 0.8, 1.0]


def test_crossings_out_of_order_fail():
    with pytest.raises(edge.EdgeError):
        edge.normalised("gate", SHARES, (1.0, 1.2, 1.1, 2.2, 3.0), 0.2, 0.8)


# ---------------------------------------------------------------------------
# Edge deck
# ---------------------------------------------------------------------------

def deck_values(before_fall=0.5, before_rise=0.0, after_rise=0.5):
    values = {"levels": dict(before_fall=before_fall, before_rise=before_rise, after_rise=after_rise),
              "rise": {f"s{index}": 1e-6 * index for index in range(len(edge.LEVELS))},
              "fall": {f"s{index}": 2e-6 * index for index in range(len(edge.LEVELS))}}
    return values


def test_recorded_edge_reads_the_deck():
    found = edge.recorded_edge(COLD, deck_values())
    assert found["shares"] == list(edge.LEVELS) and found["fall"][3] == pytest.approx(6e-6)


@pytest.mark.parametrize("key, level", [("before_fall", 0.5 - 0.0051), ("before_rise", 0.0051),
                                        ("after_rise", 0.5 - 0.0051)])
def test_node_off_its_rail_fails(key, level):
    # 0.51 % of vdd past the 1 % slack... of 0.5 V, just past 5 mV
    values = deck_values(**{key: level})
    with pytest.raises(edge.EdgeError, match=key):
        edge.recorded_edge(COLD, values)
    values["levels"][key] = 0.5 - 0.0049 if level > 0.25 else 0.0049
    edge.recorded_edge(COLD, values)


def test_missing_crossing_fails():
    values = deck_values()
    del values["rise"]["s4"]
    with pytest.raises(KeyError):
        edge.recorded_edge(COLD, values)


# ---------------------------------------------------------------------------
# Corner header
# ---------------------------------------------------------------------------

@pytest.fixture
def build(monkeypatch, tmp_path):
    monkeypatch.setenv("GAPIN_BUILD", str(tmp_path))
    return tmp_path


def test_corner_edge_by_supply(build, monkeypatch):
    kit = SimpleNamespace(name="hd")
    assert edge.corner_edge(kit, WARM, HEADER).name == "ramp"
    with pytest.raises(edge.EdgeError, match="no recorded edge"):
        edge.corner_edge(kit, COLD, HEADER)
    edge.write_record("hd", COLD.name, recorded())
    assert edge.corner_edge(kit, COLD, HEADER).name == f"gate_{edge.SHAPE}"
    monkeypatch.setenv("GAPIN_EDGE_SHAPE", "rise")
    assert edge.corner_edge(kit, COLD, HEADER).name == "gate_rise"
    monkeypatch.setenv("GAPIN_EDGE_SHAPE", "steep")
    with pytest.raises(edge.EdgeError, match="steep"):
        edge.corner_edge(kit, COLD, HEADER)


def test_garbled_record_fails(build):
    path = edge.record_path("hd", COLD.name)
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps(dict(shares=[0.2, 0.8], rise=[1.0])))
    with pytest.raises(edge.EdgeError):
        edge.corner_edge(SimpleNamespace(name="hd"), COLD, HEADER)


# ---------------------------------------------------------------------------
# Decks and Liberty
# ---------------------------------------------------------------------------

def gate_header():
    shape = edge.candidates(recorded(), HEADER)["rise"]
    return SimpleNamespace(**vars(ramp_header(derate=0.75)), input_edge=shape), shape


def test_liberty_waveform_times_by_derated_slew():
    header, shape = gate_header()
    wave = edge.liberty_waveform(header, [10.0, 40.0])
    assert wave["name"] == "gate_rise" and wave["index_2"] == list(shape.shares)
    share_20, share_80 = wave["index_2"].index(0.2), wave["index_2"].index(0.8)
    for slew, row in zip((10.0, 40.0), wave["values"]):
        # the 20 % to 80 % time is the slew times the derate, not the slew or twice it
        assert row[share_80] - row[share_20] == pytest.approx(0.75 * slew)
        assert row[0] == 0.0
    assert edge.liberty_waveform(ramp_header(), [10.0]) is None


def test_transient_takes_the_shape():
    header, shape = gate_header()
    cell = SimpleNamespace(inputs=["A"], output_level=lambda levels: int(not levels["A"]))
    fits = {f"{kind}_{name}": (lambda load: 1e-6) for kind in ("d", "s") for name in ("rise", "fall")}
    state = SimpleNamespace(pin="A", kind="switching", levels={}, sense="negative_unate", name="A_switching_none")
    point = measure.transient(cell, state, fits, 2e-6, 5e-15, "grid", "g0", COLD, header)
    measured = 2e-6 * 0.75
    for item in point.edges:
        source = item.sources["A"]
        times, levels = source[0::2], source[1::2]
        assert all(later > earlier for earlier, later in zip(times[1:], times[2:]))
        # the pin reaches its last level at the end of the shape, and the first window opens
        # where the shape crosses the lower threshold of its travel
        assert times[levels.index(item.high)] == pytest.approx(item.t1 + shape.full_scale(measured))
        # either edge has travelled 0.2 of its swing at its first slew threshold
        assert item.windows[0][1] == pytest.approx(item.t1 + shape.time_at(0.2, measured))
        middle = [time for time, level in zip(times, levels) if abs(level - 0.25) < 1e-12]
        assert middle == [pytest.approx(item.t1 + shape.time_at(0.5, measured))]


# ---------------------------------------------------------------------------
# Declaration
# ---------------------------------------------------------------------------

def test_declaration_round_trip_and_compare(tmp_path, monkeypatch):
    monkeypatch.setattr(edge, "DECLARED", tmp_path)
    shape = edge.candidates(recorded(), HEADER)["fall"]
    path = edge.declaration_path("hd", COLD.name)
    path.write_text(edge.declaration_text("hd", COLD.name, shape, "run 'a test'"))
    stated = edge.declared("hd", COLD.name)
    assert edge.compare(shape, stated) < 1e-3
    # a time 0.2 % of the threshold time late at one share is past the 0.1 % of the check
    moved = edge.InputEdge("moved", shape.shares, tuple(time + (0.002 if index == 5 else 0.0)
                                                         for index, time in enumerate(shape.times)))
    assert edge.compare(moved, stated) == pytest.approx(0.2, rel=1e-2)
    assert edge.compare(stated, moved) == pytest.approx(0.2, rel=1e-2)


@pytest.mark.parametrize("text", ["", "[models]\n", "[models]\nwaveform = [[0, 0], [1]]\n", "waveform = ["])
def test_garbled_declaration_fails(tmp_path, monkeypatch, text):
    monkeypatch.setattr(edge, "DECLARED", tmp_path)
    edge.declaration_path("hd", COLD.name).write_text(text)
    with pytest.raises(edge.EdgeError):
        edge.declared("hd", COLD.name)


def test_missing_declaration_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(edge, "DECLARED", tmp_path)
    with pytest.raises(edge.EdgeError, match="no declared edge"):
        edge.declared("hd", COLD.name)


def test_check_passes_within_and_fails_past_the_bound(build, tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(edge, "DECLARED", tmp_path / "declared")
    monkeypatch.setattr(edge.kits, "read_header", lambda kit: HEADER)
    edge.write_record("hd", COLD.name, recorded())
    assert edge.main(["--kit", "hd", "--corner", COLD.name, "--write", "run 'a test'"]) == 0
    assert edge.main(["--kit", "hd", "--corner", COLD.name, "--corner", WARM.name]) == 0
    assert "PASS  edge hd tt_000C_0v50" in capsys.readouterr().out

    # a record moved by 0.15 % of the threshold time at one share no longer matches
    moved = recorded()
    moved["rise"][2] += 0.0015 * (RISE[3] - RISE[1])
    moved["fall"][2] += 0.0015 * (FALL[3] - FALL[1])
    edge.write_record("hd", COLD.name, moved)
    assert edge.main(["--kit", "hd", "--corner", COLD.name]) == 1
    assert "FAIL  edge hd tt_000C_0v50" in capsys.readouterr().out


def test_full_scale_and_rising_corners_by_edge():
    # the ramp keeps the header's own full-scale time, and a shape scales by the derated slew
    assert edge.full_scale(HEADER, 60e-12) == pytest.approx(100e-12)
    assert edge.rising(HEADER, 60e-12) == [(0.0, 0.0), (pytest.approx(100e-12), 1.0)]
    header, shape = gate_header()
    assert edge.full_scale(header, 2e-6) == pytest.approx(shape.times[-1] * 1.5e-6)
    corners = edge.rising(header, 2e-6)
    assert corners[0] == (0.0, 0.0) and corners[-1] == (pytest.approx(shape.times[-1] * 1.5e-6), 1.0)
    assert [share for _, share in corners] == list(shape.shares)
