# ---------------------------------------------------------------------------
# test_kits.py: kit paths, Liberty header facts, pins and areas
# ---------------------------------------------------------------------------

import copy
import dataclasses
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from gapin import kits
from gapin.kits import KitError


@pytest.fixture(scope="module")
def hd():
    return kits.kit("hd")


@pytest.fixture(scope="module")
def hdll():
    return kits.kit("hdll")


def shipped_header_text(kit):
    text = kit.liberty("tt_025C_1v80").read_text(encoding="utf-8")
    return text[:re.search(r"^\s*cell\s*\(", text, re.MULTILINE).start()] + "\n}\n"


# ---------------------------------------------------------------------------
# Kits
# ---------------------------------------------------------------------------

def test_kit_paths(hd, hdll):
    assert hd.library == "sky130_fd_sc_hd"
    assert hdll.library == "sky130_fd_sc_hdll"
    assert hd.models == hdll.models
    assert hd.models.name == "sky130_tt.lib.spice"
    assert hd.model_source.name == "sky130.lib.spice"
    assert hd.spinit.parent == hd.model_source.parent
    assert hd.plain_source.name == "sky130_fd_sc_hd.spice"
    assert hdll.plain_source.name == "sky130_fd_sc_hdll.cdl"
    assert hd.lef.name == "sky130_fd_sc_hd.lef"
    assert hdll.lef.name == "sky130_fd_sc_hdll_merged.lef"


def test_cell_name(hd, hdll):
    assert hd.cell_name("inv_8") == "sky130_fd_sc_hd__inv_8"
    assert hdll.cell_name("a21oi_1") == "sky130_fd_sc_hdll__a21oi_1"
    for bad in ("", "sky130_fd_sc_hd__inv_8", "inv 8", "INV_8"):
        with pytest.raises(KitError):
            hd.cell_name(bad)


def test_liberty_corners(hd, hdll):
    assert hd.liberty("tt_100C_1v80").name == "sky130_fd_sc_hd__tt_100C_1v80.lib"
    assert hdll.liberty("ss_n40C_1v44").name == "sky130_fd_sc_hdll__ss_n40C_1v44.lib.gz"
    assert hdll.liberty("tt_100C_1v80") is None
    assert hd.liberty("tt_000C_0v50") is None
    with pytest.raises(KitError):
        hd.liberty("../tt_025C_1v80")
    with pytest.raises(KitError, match="no Liberty"):
        kits.read_header(hdll, "tt_100C_1v80")


def test_unknown_kit():
    with pytest.raises(KitError, match="nokit"):
        kits.kit("nokit")


def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        kits.kit("hd")


def test_pdk_root_empty_folder(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="missing"):
        kits.kit("hdll")


# ---------------------------------------------------------------------------
# Model section
# ---------------------------------------------------------------------------

def test_model_section_of_the_kit(hd):
    text = hd.models.read_text()
    assert text == kits.model_section(hd.model_source)
    assert re.findall(r"^\.lib (\S+)$", text, re.M) == ["tt"]
    assert re.findall(r"^\.endl (\S+)$", text, re.M) == ["tt"]
    includes = re.findall(r'^\.include "([^"]+)"$', text, re.M)
    assert len(includes) >= 10
    for include in includes:
        assert include.startswith("/") and Path(include).is_file()
    assert "parameters_fet_tt.spice" in text
    assert "parameters_fet_ss.spice" not in text


def write_source(folder, text):
    (folder / "kit" / "inner").mkdir(parents=True)
    source = folder / "kit" / "models.lib.spice"
    source.write_text(text)
    return source


def test_model_section_paths(tmp_path):
    source = write_source(tmp_path, '.lib ff\n.include "a.spice"\n.endl ff\n'
                                    '.lib tt\n.param x=1\n.include "inner/b.spice"\n.inc c.spice\n'
                                    '.lib "d.lib.spice" nom\n.endl tt\n')
    text = kits.model_section(source)
    body = text.splitlines()[2:]
    kit = tmp_path / "kit"
    assert body == [".lib tt", ".param x=1", f'.include "{kit}/inner/b.spice"',
                    f'.inc "{kit}/c.spice"', f'.lib "{kit}/d.lib.spice" nom', ".endl tt"]
    assert "a.spice" not in text


@pytest.mark.parametrize("garble, message", [
    (".lib ff\n.endl ff\n",                       "found 0"),
    (".lib tt\n.endl tt\n.lib tt\n.endl tt\n",   "found 2"),
    (".lib tt\n.include a.spice\n",               "no .endl"),
    (".lib tt\n.lib ff\n.endl ff\n",             "another section"),
])
def test_model_section_garbled(tmp_path, garble, message):
    with pytest.raises(KitError, match=message):
        kits.model_section(write_source(tmp_path, garble))


def test_model_section_written_once(tmp_path):
    source = write_source(tmp_path, ".lib tt\n.param x=1\n.endl tt\n")
    target = tmp_path / "out" / "tt.lib.spice"
    kits.write_model_section(source, target)
    first = target.stat().st_mtime_ns
    kits.write_model_section(source, target)
    assert target.stat().st_mtime_ns == first
    source.write_text(".lib tt\n.param x=22\n.endl tt\n")
    kits.write_model_section(source, target)
    assert ".param x=22" in target.read_text()
    assert sorted(path.name for path in target.parent.iterdir()) == ["tt.lib.spice"]


EQUIVALENCE_DECK = """* model section against the kit's file
.lib "{models}" tt
.temp 0
.option num_threads=1
vdd vdd 0 0.5
vin in 0 pwl(0 0 1e-7 0 2e-7 0.5)
xp out in vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
xn out in 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
cl out 0 2f
.control
tran 2e-9 1e-6
meas tran delay trig v(in) val=0.25 rise=1 targ v(out) val=0.25 fall=1
meas tran charge integ i(vdd) from=0 to=1e-6
echo "@@ $&delay $&charge"
quit
.endc
.end
"""


def test_model_section_simulates_as_the_kit(hd, tmp_path):
    echoed = []
    for name, models in (("kit", hd.model_source), ("section", hd.models)):
        folder = tmp_path / name
        folder.mkdir()
        shutil.copyfile(hd.spinit, folder / ".spiceinit")
        (folder / "deck.sp").write_text(EQUIVALENCE_DECK.format(models=models))
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                                check=True)
        lines = [line for line in result.stdout.splitlines() if line.startswith("@@ ")]
        assert len(lines) == 1 and "failed" not in lines[0]
        echoed.append(lines[0])
    assert echoed[0] == echoed[1]
    delay, charge = map(float, echoed[0].split()[1:])
    assert 1e-9 < delay < 1e-6 and 0 < abs(charge) < 1e-13


# ---------------------------------------------------------------------------
# Header
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["hd", "hdll"])
def test_header_common_facts(name):
    header = kits.read_header(kits.kit(name))
    assert header.time_unit == "1ns"
    assert header.voltage_unit == "1V"
    assert header.current_unit == "1mA"
    assert header.leakage_power_unit == "1nW"
    assert header.pulling_resistance_unit == "1kohm"
    assert header.capacitive_load_unit == (1.0, "pf")
    for edge in ("rise", "fall"):
        assert getattr(header, f"input_threshold_pct_{edge}") == 50
        assert getattr(header, f"output_threshold_pct_{edge}") == 50
        assert getattr(header, f"slew_lower_threshold_pct_{edge}") == 20
        assert getattr(header, f"slew_upper_threshold_pct_{edge}") == 80
    assert header.nom_voltage == 1.8
    assert header.nom_temperature == 25
    assert header.default_max_transition == 1.5
    assert header.voltage_map["VPWR"] == 1.8
    assert header.voltage_map["VGND"] == 0
    assert header.operating_conditions == {
        "name":        "tt_025C_1v80",
        "process":     1.0,
        "voltage":     1.8,
        "temperature": 25.0,
        "tree_type":   "balanced_tree",
    }


def test_header_hd_waveform(hd):
    header = kits.read_header(hd)
    assert header.slew_derate_from_library == 1.0
    waveform = header.driver_waveform
    assert waveform["name"] == "ramp"
    assert waveform["index_2"] == [0.0, 0.5, 1.0]
    assert len(waveform["values"]) == len(waveform["index_1"])
    assert kits.read_header(hd) is header


def test_header_hdll_no_waveform(hdll):
    header = kits.read_header(hdll)
    assert header.slew_derate_from_library == 0.75
    assert header.driver_waveform is None


def test_header_other_corner(hd):
    header = kits.read_header(hd, "tt_100C_1v80")
    assert header.operating_conditions["temperature"] == 100
    assert header.operating_conditions["name"] == "tt_100C_1v80"


def test_header_slice_matches_reader(hd):
    assert kits.header_from_text(shipped_header_text(hd)) == kits.read_header(hd)


@pytest.mark.parametrize("garble", [
    lambda text: text[:-3],
    lambda text: re.sub(r"slew_derate_from_library\s*:[^;]*;", "", text),
    lambda text: re.sub(r"slew_derate_from_library\s*:[^;]*;", "slew_derate_from_library : fast;", text),
    lambda text: re.sub(r"time_unit\s*:[^;]*;", "time_unit : ;", text),
    lambda text: text.replace("tree_type", "tree_kind", 1),
    lambda text: text.replace("library (", "cell (", 1),
    lambda text: text.replace("values(", "values(\"a, b, c\", ", 1),
    lambda text: "",
], ids=["unclosed", "no derate", "word derate", "empty unit", "no tree type", "no library",
        "word in waveform", "empty"])
def test_garbled_header_fails(hd, garble):
    with pytest.raises(KitError):
        kits.header_from_text(garble(shipped_header_text(hd)))


# ---------------------------------------------------------------------------
# Ramp
# ---------------------------------------------------------------------------

def test_ramp_hd_straight(hd):
    header = kits.read_header(hd)
    for slew in header.driver_waveform["index_1"] + [0.005, 0.3, 3.0]:
        assert header.ramp_full_scale(slew) == pytest.approx(slew / 0.6, rel=1e-5)


def test_ramp_hdll_derated(hdll):
    header = kits.read_header(hdll)
    for slew in (0.01, 0.1, 1.5):
        assert header.ramp_full_scale(slew) == pytest.approx(slew * 0.75 / 0.6, rel=1e-12, abs=0)


def bent(header, row, column, factor):
    waveform = copy.deepcopy(header.driver_waveform)
    waveform["values"][row][column] *= factor
    return dataclasses.replace(header, driver_waveform=waveform)


def test_ramp_bend_within_tolerance(hd):
    header = bent(kits.read_header(hd), 3, 1, 1 + 5e-6)
    assert header.ramp_full_scale(0.1) == pytest.approx(0.1 / 0.6, rel=1e-6)


def test_ramp_bend_past_tolerance(hd):
    with pytest.raises(KitError, match="straight"):
        bent(kits.read_header(hd), 3, 1, 1 + 2e-5).ramp_full_scale(0.1)


def test_ramp_not_through_zero(hd):
    header = kits.read_header(hd)
    waveform = copy.deepcopy(header.driver_waveform)
    for row in waveform["values"]:
        row[0] = 0.001
    with pytest.raises(KitError, match="time 0"):
        dataclasses.replace(header, driver_waveform=waveform).ramp_full_scale(0.1)


def test_ramp_needs_positive_slew(hd, hdll):
    for kit in (hd, hdll):
        with pytest.raises(KitError):
            kits.read_header(kit).ramp_full_scale(0.0)


def test_ramp_uneven_thresholds(hdll):
    header = dataclasses.replace(kits.read_header(hdll), slew_upper_threshold_pct_fall=70.0)
    with pytest.raises(KitError, match="differ"):
        header.ramp_full_scale(0.1)


# ---------------------------------------------------------------------------
# Pins and areas
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["hd", "hdll"])
def test_pins_a21oi_1(name):
    pins = kits.read_pins(kits.kit(name), "a21oi_1")
    assert [(pin.name, pin.direction) for pin in pins] == [
        ("A1", "input"), ("A2", "input"), ("B1", "input"), ("Y", "output")]
    assert pins[-1].function == "(!A1&!B1) | (!A2&!B1)"
    assert all(pin.function is None and pin.three_state is None for pin in pins[:-1])


@pytest.mark.parametrize("name", ["hd", "hdll"])
def test_pins_inv_8(name):
    pins = kits.read_pins(kits.kit(name), "inv_8")
    assert pins == [kits.Pin("A", "input", None, None), kits.Pin("Y", "output", "(!A)", None)]


@pytest.mark.parametrize("name", ["hd", "hdll"])
def test_pins_three_state(name):
    output = kits.read_pins(kits.kit(name), "ebufn_2")[-1]
    assert (output.name, output.function, output.three_state) == ("Z", "(A)", "(TE_B)")


@pytest.mark.parametrize("name", ["hd", "hdll"])
def test_pg_pins(name):
    assert kits.read_pg_pins(kits.kit(name), "inv_8") == [
        ("VGND", "primary_ground", "VGND"),
        ("VNB",  "pwell",          "VNB"),
        ("VPB",  "nwell",          "VPB"),
        ("VPWR", "primary_power",  "VPWR"),
    ]


def test_pins_unknown_cell(hd):
    with pytest.raises(KitError, match="found 0"):
        kits.read_pins(hd, "inv_7")


def test_brace_matcher():
    text = 'cell ("x") { a : "}"; /* } */ pin ("A") { b : 1; } }  cell ("y") { }'
    assert text[kits._matching_brace(text, 11)] == "}"
    assert kits._cell_text(text, "x").endswith("b : 1; } }")
    with pytest.raises(KitError, match="unbalanced"):
        kits._matching_brace('cell ("x") { pin ("A") { }', 11)


@pytest.mark.parametrize("name", ["hd", "hdll"])
def test_kit_capacitance_shape(name):
    figures = kits.read_kit_capacitance(kits.kit(name), "a21oi_1")
    assert sorted(figures) == ["A1", "A2", "B1"]
    for pin in figures.values():
        assert all(0 < value < 0.1 for value in pin.values())


def test_kit_capacitance_three_state_output(hdll):
    figures = kits.read_kit_capacitance(hdll, "ebufn_2")
    assert figures["Z"]["capacitance"] > 0
    assert figures["Z"]["rise_capacitance"] is None


@pytest.mark.parametrize("name, cell, width, height", [
    ("hd",   "inv_8",   4.14, 2.72),
    ("hdll", "inv_8",   4.60, 2.72),
    ("hd",   "a21oi_1", 1.84, 2.72),
    ("hdll", "a21oi_1", 2.30, 2.72),
])
def test_cell_area(name, cell, width, height):
    assert kits.cell_area(kits.kit(name), cell) == pytest.approx(width * height, rel=1e-9, abs=0)


def test_cell_area_unknown_macro(hdll):
    with pytest.raises(KitError, match="no macro"):
        kits.cell_area(hdll, "inv_7")


# ---------------------------------------------------------------------------
# Design limits and units
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name, cell, expected", [
    ("hd",   "a21oi_1", 0.074168),
    ("hdll", "a21oi_1", 0.048762),
    ("hd",   "inv_8",   1.035471),
])
def test_max_capacitance(name, cell, expected):
    assert kits.max_capacitance(kits.kit(name), cell) == pytest.approx(expected, rel=1e-9, abs=0)


def test_max_capacitance_unknown_cell(hd):
    with pytest.raises(KitError):
        kits.max_capacitance(hd, "inv_7")


def test_units(hd):
    header = kits.read_header(hd)
    assert header.time_scale() == pytest.approx(1e-9, rel=1e-6, abs=0) and header.load_scale() == pytest.approx(1e-12, rel=1e-6, abs=0)
    assert dataclasses.replace(header, time_unit="10ps").time_scale() == pytest.approx(1e-11, rel=1e-6, abs=0)
    assert dataclasses.replace(header, capacitive_load_unit=(1.0, "ff")).load_scale() == pytest.approx(1e-15, rel=1e-6, abs=0)
    with pytest.raises(KitError, match="time_unit"):
        dataclasses.replace(header, time_unit="1 fortnight").time_scale()
    with pytest.raises(KitError, match="neither"):
        dataclasses.replace(header, capacitive_load_unit=(1.0, "nf")).load_scale()
