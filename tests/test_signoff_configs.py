# ---------------------------------------------------------------------------
# test_signoff_configs.py: signoff configurations against their locked limits
# ---------------------------------------------------------------------------
import subprocess
import tomllib
from pathlib import Path

import pytest

from gapin import edge

REPOSITORY = Path(__file__).resolve().parents[1]
SIGNOFF    = REPOSITORY / "signoff"
KIT_FOLDER = {"sky130hd": "hd", "sky130hdll": "hdll"}

LIMITS         = sorted(SIGNOFF.glob("*.limits.toml"))
CONFIGURATIONS = sorted(path for path in SIGNOFF.glob("*.toml") if not path.name.endswith(".limits.toml"))


def read(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def included(configuration):
    include = read(configuration)["include"]
    return [REPOSITORY / name for name in ([include] if isinstance(include, str) else include)]


def included_limits(configuration):
    return [path for path in included(configuration) if path.name.endswith(".limits.toml")]


def lib_list(value):
    return [value] if isinstance(value, str) else list(value)


def holds_lib(table):
    if isinstance(table, dict):
        return "lib" in table or any(holds_lib(value) for value in table.values())
    if isinstance(table, list):
        return any(holds_lib(value) for value in table)
    return False


# ---------------------------------------------------------------------------
# Locked limits
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("configuration", CONFIGURATIONS, ids=lambda path: path.stem)
def test_include_names_limits_file(configuration):
    paths = included(configuration)
    assert paths[0].name.endswith(".limits.toml")
    assert paths[0] in LIMITS, f"{configuration.name} includes a missing {paths[0].name}"
    for path in paths[1:]:
        assert path.parent == SIGNOFF / "edges" and path.exists(), f"{configuration.name} includes {path}"


# A corner below threshold declares the edge its tables were driven by, and no other does
@pytest.mark.parametrize("configuration", CONFIGURATIONS, ids=lambda path: path.stem)
def test_edge_declared_below_threshold(configuration):
    limits = read(included_limits(configuration)[0])
    kit = KIT_FOLDER[limits["kit"]]
    expected = [SIGNOFF / "edges" / f"{kit}_{corner['name']}.toml" for corner in limits["corner"]
                if corner["vdd"] < edge.GATE_EDGE_BELOW]
    declared = included(configuration)[1:]
    if expected and configuration.stem.split("_")[1:2] == ["flight"]:
        # the 0.5 V flight configurations are split by corner when the flight corners are built
        assert declared == []
        return
    assert declared == expected
    for path in declared:
        waveform = read(path)["models"]["waveform"]
        assert waveform[0] == [0, 0] and waveform[-1][1] == 1


@pytest.mark.parametrize("limits", LIMITS, ids=lambda path: path.name)
def test_limits_hold_no_lib(limits):
    assert not holds_lib(read(limits))


# ---------------------------------------------------------------------------
# Corner libraries
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("configuration", CONFIGURATIONS, ids=lambda path: path.stem)
def test_every_corner_has_lib(configuration):
    libs = {corner["name"]: lib_list(corner["lib"]) for corner in read(configuration).get("corner", [])}

    # the flip-flop's named runs read dfrtp_1 alone, cut from the written library into build/flop
    folder = "build/flop" if configuration.stem.endswith("_flop") else "build/lib"
    expected = {}
    for path in included_limits(configuration):
        limits = read(path)
        kit    = KIT_FOLDER[limits["kit"]]
        for corner in limits["corner"]:
            expected[corner["name"]] = [f"{folder}/{kit}/{corner['name']}.lib"]

    assert libs == expected


# ---------------------------------------------------------------------------
# Cells of each configuration
# ---------------------------------------------------------------------------

def sample_list(name):
    """A cell list of ci/sample.mk, by its variable name."""
    text = (REPOSITORY / "ci" / "sample.mk").read_text()
    for line in text.splitlines():
        if line.split("=")[0].strip() == name:
            return line.split("=", 1)[1].split()
    raise AssertionError(f"ci/sample.mk sets no {name}")


# CI configurations list the CI sample, the flip-flop's named runs dfrtp_1 alone, every other one
# all the cells that make cells builds
@pytest.mark.parametrize("configuration", CONFIGURATIONS, ids=lambda path: path.stem)
def test_cells_are_the_build(configuration):
    kit = KIT_FOLDER[read(included_limits(configuration)[0])["kit"]]
    ci = configuration.stem in sample_list("SIGNOFF_CONFIGS")
    shorts = ["dfrtp_1"] if configuration.stem.endswith("_flop") else sample_list("CI_CELLS" if ci else "ALL_CELLS")
    assert read(configuration)["library"]["cells"] == [f"sky130_fd_sc_{kit}__{short}" for short in shorts]


# ---------------------------------------------------------------------------
# Fault patches
# ---------------------------------------------------------------------------

def fault_entries():
    return [fault for fault in read(SIGNOFF / "hd.toml").get("fault", []) if "patch" in fault]


@pytest.mark.parametrize("fault", fault_entries(), ids=lambda fault: fault["name"])
def test_fault_patch_applies(fault):
    # a patch that no longer applies to the tree is no fault planted, and signoff ends in an error
    path = REPOSITORY / fault["patch"]
    assert path.read_text().startswith("deliberate test bug")
    found = subprocess.run(["git", "apply", "--check", str(path)], cwd=REPOSITORY, capture_output=True, text=True)
    assert found.returncode == 0, found.stderr
