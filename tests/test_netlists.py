# ---------------------------------------------------------------------------
# test_netlists.py: subcircuits, CDL conversion and device lists
# ---------------------------------------------------------------------------

import shutil
import subprocess
from collections import Counter
from pathlib import Path

import pytest

from gapin import kits, netlists
from gapin.netlists import NetlistError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="module")
def hd():
    return kits.kit("hd")


@pytest.fixture(scope="module")
def hdll():
    return kits.kit("hdll")


def kit_devices(kit, cell):
    text = netlists.subckt_text(kit.plain_source, kit.cell_name(cell))
    if kit.name == "hdll":
        text = netlists.convert_cdl(text)
    return netlists.devices(text)


def expanded(devices, *keys):
    count = Counter()
    for device in devices:
        count[tuple(round(device[key], 6) if key in ("w", "l") else device[key] for key in keys)] += device["m"]
    return count


# ---------------------------------------------------------------------------
# Subcircuits
# ---------------------------------------------------------------------------

def test_subckt_text_case_insensitive(hd, hdll):
    hd_text = netlists.subckt_text(hd.plain_source, "sky130_fd_sc_hd__inv_8")
    assert hd_text.startswith(".subckt sky130_fd_sc_hd__inv_8 ")
    assert hd_text.rstrip().endswith(".ends")
    hdll_text = netlists.subckt_text(hdll.plain_source, "sky130_fd_sc_hdll__inv_8")
    assert hdll_text.startswith(".SUBCKT sky130_fd_sc_hdll__inv_8 ")
    assert hdll_text.rstrip().endswith(".ENDS sky130_fd_sc_hdll__inv_8")


def test_subckt_text_exact_name(hd):
    text = netlists.subckt_text(hd.plain_source, "sky130_fd_sc_hd__inv_1")
    assert text.split()[1] == "sky130_fd_sc_hd__inv_1"


def test_subckt_text_absent(hd):
    with pytest.raises(NetlistError, match="found 0"):
        netlists.subckt_text(hd.plain_source, "sky130_fd_sc_hd__inv_7")


def test_subckt_text_unclosed():
    with pytest.raises(NetlistError, match="no .ends"):
        netlists.subckt_text(".subckt cut A Y\nX0 Y A 0 0 m w=1 l=1\n", "cut")


@pytest.mark.parametrize("name", ["hd", "hdll"])
def test_subckt_ports(name):
    kit = kits.kit(name)
    assert netlists.subckt_ports(kit.plain_source, kit.cell_name("a21oi_1")) == [
        "A1", "A2", "B1", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert netlists.subckt_ports(kit.plain_source, kit.cell_name("dfrtp_1")) == [
        "CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]


def test_subckt_ports_from_text():
    text = ".subckt joined A B\n+ Y VPWR\n.ends\n"
    assert netlists.subckt_ports(text, "joined") == ["A", "B", "Y", "VPWR"]


# ---------------------------------------------------------------------------
# CDL conversion
# ---------------------------------------------------------------------------

def test_convert_case():
    converted = netlists.convert_cdl(netlists.subckt_text(CASES / "cdl_nand2.cdl", "case_nand2"))
    assert converted == (
        ".SUBCKT case_nand2 A B VGND VNB VPB VPWR Y\n"
        "*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I Y:O\n"
        "XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.18\n"
        "XMP1 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.18 m=2\n"
        "XMN0 Y A mid VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2\n"
        "XMN1 mid B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2\n"
        ".ends\n"
    )


def test_convert_a21oi_1(hdll):
    source = netlists.subckt_text(hdll.plain_source, "sky130_fd_sc_hdll__a21oi_1")
    lines = netlists.convert_cdl(source).splitlines()
    assert lines[0] == source.splitlines()[0]
    assert lines[-1] == ".ends"
    assert "XMPA0 pndA A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.18" in lines
    assert "XMNA1 sndA1 A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15" in lines
    assert len([line for line in lines if line.startswith("X")]) == 6
    assert not any(word in " ".join(lines) for word in ("sa=", "sb=", "sd=", "topography", "area=", "perim"))


def test_convert_inv_8(hdll):
    source = netlists.subckt_text(hdll.plain_source, "sky130_fd_sc_hdll__inv_8")
    devices = [line for line in netlists.convert_cdl(source).splitlines() if line.startswith("X")]
    assert devices == [
        "XMIP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.18 m=8",
        "XMIN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=8",
    ]


GOOD = "MMN0 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1"


@pytest.mark.parametrize("line", [
    "MMN0 Y A VGND VNB nfet_01v8 w=0.65 l=0.15 nf=2",
    "MMN0 Y A VGND VNB nfet_05v0 w=0.65 l=0.15",
    "MMN0 Y A VGND nfet_01v8 w=0.65 l=0.15",
    "MMN0 Y A VGND VNB nfet_01v8 l=0.15",
    "MMN0 Y A VGND VNB nfet_01v8 w= l=0.15",
    "MMN0 Y A VGND VNB nfet_01v8 w=wide l=0.15",
    "MMN0 Y A VGND VNB nfet_01v8 w=0.65 l=0.15 m=1.5",
    "MMN0 Y A VGND VNB nfet_01v8 w=0.65 l=0.15 m=0",
    "MMN0 Y A VGND VNB nfet_01v8 w=0.65 w=0.65 l=0.15",
    "MMN0 Y A VGND VNB nfet_01v8 w=0 l=0.15",
    "dI7 VNB A ndiode m=1 area=0.4347 pj=2.64",
    "rI11 A Y sky130_fd_pr__res_generic_po",
    "XI0 A Y inverter",
    "this is not a netlist line",
    ".SUBCKT inner A Y",
])
def test_convert_garbled_line(line):
    with pytest.raises(NetlistError):
        netlists.convert_cdl(f".SUBCKT case A Y VGND VNB\n{GOOD}\n{line}\n.ENDS case\n")


def test_convert_good_line_passes():
    converted = netlists.convert_cdl(f".SUBCKT case A Y VGND VNB\n{GOOD}\n.ENDS case\n")
    assert "XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n" in converted


@pytest.mark.parametrize("text", [
    f"{GOOD}\n.ENDS case\n",
    f".SUBCKT case A Y VGND VNB\n{GOOD}\n",
    f"+ w=1\n.SUBCKT case A Y VGND VNB\n{GOOD}\n.ENDS case\n",
    "",
])
def test_convert_bad_frame(text):
    with pytest.raises(NetlistError):
        netlists.convert_cdl(text)


# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------

def test_spice_number():
    assert netlists.spice_number("650000u") == pytest.approx(0.65)
    assert netlists.spice_number("1e+06u") == pytest.approx(1.0)
    assert netlists.spice_number("0.65") == 0.65
    assert netlists.spice_number("2MEG") == 2e6
    for bad in ("", "u", "1.0um", "0.65x", "1e"):
        with pytest.raises(NetlistError):
            netlists.spice_number(bad)


def test_devices_hd_units(hd):
    devices = kit_devices(hd, "inv_8")
    assert len(devices) == 16
    assert devices[0] == {
        "name": "X0", "drain": "VGND", "gate": "A", "source": "Y", "bulk": "VNB",
        "model": "sky130_fd_pr__nfet_01v8", "w": pytest.approx(0.65), "l": pytest.approx(0.15), "m": 1,
    }


def test_devices_extracted_units(hd):
    devices = netlists.devices(netlists.extracted_netlist(hd, "a21oi_1", ROOT).read_text())
    assert len(devices) == 6
    assert expanded(devices, "model", "w", "l") == expanded(kit_devices(hd, "a21oi_1"), "model", "w", "l")


def test_devices_garbled():
    with pytest.raises(NetlistError):
        netlists.devices("X0 Y A 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n")
    with pytest.raises(NetlistError):
        netlists.devices("X0 Y A 0 0 sky130_fd_pr__nfet_01v8 w=0.65\n")


# ---------------------------------------------------------------------------
# Twins
# ---------------------------------------------------------------------------

def test_twin_inv_8_sizes(hd, hdll):
    hd_devices = kit_devices(hd, "inv_8")
    hdll_devices = kit_devices(hdll, "inv_8")
    assert sum(device["m"] for device in hd_devices) == sum(device["m"] for device in hdll_devices) == 16
    assert expanded(hd_devices, "model", "gate", "bulk", "w") == expanded(hdll_devices, "model", "gate", "bulk", "w")

    # The hdll pfets are drawn 0.18 um long against 0.15 um in hd, so lengths match on the nfets only.
    nfet = "sky130_fd_pr__nfet_01v8"
    pfet = "sky130_fd_pr__pfet_01v8_hvt"
    assert expanded(hd_devices, "model", "l")[(nfet, 0.15)] == 8
    assert expanded(hdll_devices, "model", "l")[(nfet, 0.15)] == 8
    assert expanded(hd_devices, "model", "l")[(pfet, 0.15)] == 8
    assert expanded(hdll_devices, "model", "l")[(pfet, 0.18)] == 8


def test_twin_clkinvlp_2_identical(hd, hdll):
    keys = ("model", "gate", "bulk", "w", "l")
    assert expanded(kit_devices(hd, "clkinvlp_2"), *keys) == expanded(kit_devices(hdll, "clkinvlp_2"), *keys)
    assert sum(device["m"] for device in kit_devices(hdll, "clkinvlp_2")) == 4


# ---------------------------------------------------------------------------
# Netlist variants
# ---------------------------------------------------------------------------

def test_plain_netlist_hd(hd, tmp_path):
    path = netlists.plain_netlist(hd, "a21oi_1", tmp_path / "plain")
    assert path == tmp_path / "plain" / "sky130_fd_sc_hd__a21oi_1.spice"
    first, rest = path.read_text().split("\n", 1)
    assert first.startswith("* ") and str(hd.plain_source) in first
    assert rest == netlists.subckt_text(hd.plain_source, "sky130_fd_sc_hd__a21oi_1")


def test_plain_netlist_hdll(hdll, tmp_path):
    path = netlists.plain_netlist(hdll, "inv_8", tmp_path)
    first, rest = path.read_text().split("\n", 1)
    assert str(hdll.plain_source) in first
    assert rest == netlists.convert_cdl(netlists.subckt_text(hdll.plain_source, "sky130_fd_sc_hdll__inv_8"))
    assert netlists.subckt_ports(path, "sky130_fd_sc_hdll__inv_8") == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]


def test_extracted_netlist_present(hd, monkeypatch, tmp_path):
    monkeypatch.setenv("GAPIN_BUILD", str(tmp_path))
    expected = tmp_path / "extracted" / "sky130_fd_sc_hd__inv_8.spice"
    expected.parent.mkdir()
    expected.write_text("* present\n")

    def refuse(*args, **kwargs):
        raise AssertionError("extraction ran for a netlist that is present")

    monkeypatch.setattr(subprocess, "run", refuse)
    assert netlists.extracted_netlist(hd, "inv_8", ROOT) == expected


def test_extracted_netlist_runs_signoff(hd, monkeypatch, tmp_path):
    # everything the extraction writes lands in the build folder, none of it in the project
    project, build = tmp_path / "project", tmp_path / "elsewhere"
    monkeypatch.setenv("GAPIN_BUILD", str(build))
    (project / "signoff").mkdir(parents=True)
    for name in ("hd.toml", "hd.limits.toml"):
        shutil.copy(ROOT / "signoff" / name, project / "signoff" / name)
    path = netlists.extracted_netlist(hd, "inv_8", project)
    assert path == build / "extracted" / "sky130_fd_sc_hd__inv_8.spice"
    assert sum(device["m"] for device in netlists.devices(path.read_text())) == 16
    assert sorted(item.name for item in project.iterdir()) == ["signoff"]


def test_extracted_netlist_without_configuration(hdll, monkeypatch, tmp_path):
    monkeypatch.setenv("GAPIN_BUILD", str(tmp_path / "build"))
    (tmp_path / "project").mkdir()
    with pytest.raises(netlists.NetlistError, match="signoff extract"):
        netlists.extracted_netlist(hdll, "inv_8", tmp_path / "project")
