# ---------------------------------------------------------------------------
# kits.py: kit paths and shipped Liberty header facts
# ---------------------------------------------------------------------------

import functools
import gzip
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy
from liberty.parser import parse_liberty
from liberty.types import EscapedString, Group

from gapin import spice


class KitError(Exception):
    pass


# ---------------------------------------------------------------------------
# Kits
# ---------------------------------------------------------------------------

COMBINED = "sky130A/libs.tech/combined"

LAYOUT = {
    "hd": {
        "library":      "sky130_fd_sc_hd",
        "plain_source": "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
        "lef":          "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef",
        "liberty":      "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib",
    },
    "hdll": {
        "library":      "sky130_fd_sc_hdll",
        "plain_source": "sky130_fd_sc_hdll/cdl/sky130_fd_sc_hdll.cdl",
        "lef":          "sky130_fd_sc_hdll/lef/sky130_fd_sc_hdll_merged.lef",
        "liberty":      "sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__{corner}.lib.gz",
    },
}

REFERENCE_CORNER = "tt_025C_1v80"

CELL_SHORT = re.compile(r"[a-z0-9]+(_[a-z0-9]+)*")
CORNER_NAME = re.compile(r"[a-z]{2}_n?\d{2,3}C_\d+v\d+")


@dataclass(frozen=True)
class Kit:
    name:            str
    library:         str
    models:          Path
    model_source:    Path
    spinit:          Path
    plain_source:    Path
    lef:             Path
    liberty_pattern: str = field(repr=False)

    def cell_name(self, short: str) -> str:
        if not CELL_SHORT.fullmatch(short) or "__" in short:
            raise KitError(f"bad cell name {short!r} for kit {self.name}")
        return f"{self.library}__{short}"

    def liberty(self, corner: str) -> Path | None:
        if not CORNER_NAME.fullmatch(corner):
            raise KitError(f"bad corner name {corner!r}")
        path = Path(self.liberty_pattern.format(corner=corner))
        return path if path.is_file() else None


def kit(name: str) -> Kit:
    if name not in LAYOUT:
        raise KitError(f"unknown kit {name!r}, expected one of {', '.join(LAYOUT)}")
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise KitError("PDK_ROOT is not set")
    root = Path(root)
    layout = LAYOUT[name]

    # Kit views
    found = Kit(
        name            = name,
        library         = layout["library"],
        models          = spice.build_dir() / "models" / f"sky130_{MODEL_SECTION}.lib.spice",
        model_source    = root / COMBINED / "sky130.lib.spice",
        spinit          = root / COMBINED / "spinit",
        plain_source    = root / layout["plain_source"],
        lef             = root / layout["lef"],
        liberty_pattern = str(root / layout["liberty"]),
    )

    # Required files
    missing = [str(path) for path in (found.model_source, found.spinit, found.plain_source, found.lef)
               if not path.is_file()]
    if found.liberty(REFERENCE_CORNER) is None:
        missing.append(found.liberty_pattern.format(corner=REFERENCE_CORNER))
    if missing:
        raise KitError(f"kit {name} is incomplete under {root}, missing {', '.join(missing)}")

    write_model_section(found.model_source, found.models)
    return found


# ---------------------------------------------------------------------------
# Model section
# ---------------------------------------------------------------------------
# ngspice reads every section of the kit's combined model file, with all of
# their includes, each time a deck names one section, which costs some 8 s a
# deck. The decks therefore read a copy of the tt section alone, whose
# includes point back into the kit, and which loads in under half a second.

MODEL_SECTION = "tt"
SECTION_START = re.compile(r"^\s*\.lib\s+(\S+)\s*$", re.I)
SECTION_END   = re.compile(r"^\s*\.endl\b", re.I)
INCLUDE       = re.compile(r"^(\s*\.(?:include|inc)\s+)(\"[^\"]+\"|\S+)(.*)$", re.I)
LIBRARY       = re.compile(r"^(\s*\.lib\s+)(\"[^\"]+\"|\S+)(\s+\S+.*)$", re.I)


def model_section(source: Path, section: str = MODEL_SECTION) -> str:
    lines = source.read_text(errors="replace").splitlines()
    starts = [index for index, line in enumerate(lines)
              if (found := SECTION_START.match(line)) and found.group(1).lower() == section.lower()]
    if len(starts) != 1:
        raise KitError(f"expected one section {section} in {source}, found {len(starts)}")
    body = []
    for line in lines[starts[0] + 1:]:
        if SECTION_END.match(line):
            break
        if SECTION_START.match(line):
            raise KitError(f"section {section} in {source} opens another section before .endl")
        for pattern in (INCLUDE, LIBRARY):
            found = pattern.match(line)
            if found:
                target = Path(found.group(2).strip('"'))
                if not target.is_absolute():
                    target = source.parent / target
                line = f'{found.group(1)}"{target}"{found.group(3)}'
                break
        body.append(line)
    else:
        raise KitError(f"section {section} in {source} has no .endl")

    digest = spice.file_digest(source.parent)
    return "\n".join([
        f"* Generated by gapin.kits from section {section} of {source}",
        f"* kit model folder digest {digest}",
        f".lib {section}",
        *body,
        f".endl {section}",
        "",
    ])


def write_model_section(source: Path, target: Path, section: str = MODEL_SECTION):
    text = model_section(source, section)
    if target.is_file() and target.read_text() == text:
        return
    target.parent.mkdir(parents=True, exist_ok=True)
    spice.write_atomic(target, text)


# ---------------------------------------------------------------------------
# Liberty text
# ---------------------------------------------------------------------------

FIRST_CELL = re.compile(r"^\s*cell\s*\(", re.MULTILINE)


def _open_text(path: Path):
    if path.suffix == ".gz":
        return gzip.open(path, "rt", encoding="utf-8")
    return open(path, encoding="utf-8")


def _liberty_path(kit: Kit, corner: str) -> Path:
    path = kit.liberty(corner)
    if path is None:
        raise KitError(f"kit {kit.name} ships no Liberty for corner {corner}")
    return path


def _header_text(path: Path) -> str:
    lines = []
    with _open_text(path) as stream:
        for line in stream:
            if FIRST_CELL.match(line):
                return "".join(lines) + "\n}\n"
            lines.append(line)
    raise KitError(f"no cell group in {path}")


@functools.lru_cache(maxsize=2)
def _library_text(path: Path) -> str:
    with _open_text(path) as stream:
        return stream.read()


def _matching_brace(text: str, start: int) -> int:
    if text[start] != "{":
        raise KitError(f"no opening brace at offset {start}")
    depth = 0
    index = start
    end = len(text)
    while index < end:
        char = text[index]
        if char == '"':
            index += 1
            while index < end and text[index] != '"':
                index += 2 if text[index] == "\\" else 1
        elif text.startswith("/*", index):
            index = text.find("*/", index + 2)
            if index < 0:
                break
            index += 1
        elif char == "{":
            depth += 1
        elif char == "}":
            depth -= 1
            if depth == 0:
                return index
        index += 1
    raise KitError(f"unbalanced braces from offset {start}")


def _cell_text(text: str, cell_full: str) -> str:
    # Start the pattern with a literal, because a leading \b makes the search ten times slower.
    pattern = re.compile(r'cell\s*\(\s*"?' + re.escape(cell_full) + r'"?\s*\)\s*\{')
    hits = [hit for hit in pattern.finditer(text)
            if hit.start() == 0 or not (text[hit.start() - 1].isalnum() or text[hit.start() - 1] == "_")]
    if len(hits) != 1:
        raise KitError(f"expected one cell group {cell_full}, found {len(hits)}")
    close = _matching_brace(text, hits[0].end() - 1)
    return text[hits[0].start():close + 1]


def _parse(text: str, what: str) -> Group:
    try:
        return parse_liberty(text)
    except Exception as error:
        raise KitError(f"cannot parse {what}: {error}") from error


_CELLS: dict[tuple[Kit, str, str], Group] = {}


def _cell_group(kit: Kit, cell_short: str, corner: str = REFERENCE_CORNER) -> Group:
    full = kit.cell_name(cell_short)
    key = (kit, corner, full)
    if key not in _CELLS:
        path = _liberty_path(kit, corner)
        group = _parse(_cell_text(_library_text(path), full), f"cell {full} in {path}")
        if group.group_name != "cell":
            raise KitError(f"cell {full} in {path} parsed as {group.group_name}")
        _CELLS[key] = group
    return _CELLS[key]


# ---------------------------------------------------------------------------
# Attribute access
# ---------------------------------------------------------------------------

def _plain(value):
    if isinstance(value, EscapedString):
        return value.value
    return value


def _single(group: Group, key: str):
    values = group.get_attributes(key)
    if len(values) != 1:
        raise KitError(f"{group.group_name} {_group_label(group)} has {len(values)} {key} attributes")
    return values[0]


def _number(group: Group, key: str) -> float:
    value = _single(group, key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise KitError(f"{key} of {group.group_name} {_group_label(group)} is not a number: {value!r}")
    return float(value)


def _text_value(group: Group, key: str) -> str:
    value = _plain(_single(group, key))
    if not isinstance(value, str) or not value.strip() or value.strip() == ";":
        raise KitError(f"{key} of {group.group_name} {_group_label(group)} is not a name: {value!r}")
    return value


def _optional_text(group: Group, key: str) -> str | None:
    if not group.get_attributes(key):
        return None
    return _text_value(group, key)


def _group_label(group: Group) -> str:
    return ", ".join(str(_plain(arg)) for arg in group.args)


def _float_list(group: Group, key: str) -> list[float]:
    try:
        return [float(value) for value in group.get_array(key).ravel()]
    except Exception as error:
        raise KitError(f"{key} of {group.group_name} is not a list of numbers") from error


def _float_table(group: Group, key: str) -> list[list[float]]:
    try:
        return [[float(value) for value in row] for row in group.get_array(key)]
    except Exception as error:
        raise KitError(f"{key} of {group.group_name} is not a table of numbers") from error


# ---------------------------------------------------------------------------
# Header
# ---------------------------------------------------------------------------

@dataclass
class Header:
    time_unit:                     str
    voltage_unit:                  str
    current_unit:                  str
    leakage_power_unit:            str
    pulling_resistance_unit:       str
    capacitive_load_unit:          tuple[float, str]
    input_threshold_pct_rise:      float
    input_threshold_pct_fall:      float
    output_threshold_pct_rise:     float
    output_threshold_pct_fall:     float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library:      float
    nom_process:                   float
    nom_temperature:               float
    nom_voltage:                   float
    default_max_transition:        float
    voltage_map:                   dict[str, float]
    operating_conditions:          dict
    driver_waveform:               dict | None
    # the input edge of a corner's tables (gapin.edge.corner_header), the ramp when None
    input_edge:                    object = None

    def ramp_full_scale(self, slew: float) -> float:
        if not slew > 0:
            raise KitError(f"slew must be positive, got {slew}")
        if self.driver_waveform is None:
            return slew * self.slew_derate_from_library / self.slew_span()
        return _waveform_full_scale(self.driver_waveform, slew)

    def time_scale(self) -> float:
        """Seconds in one library time unit."""
        match = re.fullmatch(r"\s*(\d+(?:\.\d*)?)\s*(ps|ns|us)\s*", self.time_unit)
        if not match:
            raise KitError(f"time_unit {self.time_unit!r} is not a number of ps, ns or us")
        return float(match.group(1)) * {"ps": 1e-12, "ns": 1e-9, "us": 1e-6}[match.group(2)]

    def load_scale(self) -> float:
        """Farads in one library load unit."""
        value, unit = self.capacitive_load_unit
        scale = {"pf": 1e-12, "ff": 1e-15}.get(unit.lower())
        if scale is None:
            raise KitError(f"capacitive_load_unit {unit!r} is neither pf nor ff")
        return value * scale

    def slew_span(self) -> float:
        lower = self.slew_lower_threshold_pct_rise
        upper = self.slew_upper_threshold_pct_rise
        if (lower, upper) != (self.slew_lower_threshold_pct_fall, self.slew_upper_threshold_pct_fall):
            raise KitError("rise and fall slew thresholds differ, the ramp is ambiguous")
        if not 0 <= lower < upper <= 100:
            raise KitError(f"slew thresholds {lower} and {upper} are out of order")
        return (upper - lower) / 100


RAMP_TOLERANCE = 1e-5


def _waveform_full_scale(waveform: dict, slew: float) -> float:
    slews = numpy.array(waveform["index_1"])
    voltages = numpy.array(waveform["index_2"])
    times = numpy.array(waveform["values"])
    if times.shape != (len(slews), len(voltages)) or len(slews) < 2:
        raise KitError(f"driver waveform {waveform['name']} has a malformed table")
    if numpy.any(numpy.diff(slews) <= 0):
        raise KitError(f"driver waveform {waveform['name']} slews are not increasing")
    rising = voltages > 0
    if not rising.any() or numpy.any(voltages < 0) or numpy.any(voltages > 1):
        raise KitError(f"driver waveform {waveform['name']} voltages leave 0 to 1")

    # Straight ramp through 0
    full = times[:, rising] / voltages[rising]
    reference = full[:, -1:]
    if numpy.any(numpy.abs(full - reference) > RAMP_TOLERANCE * reference):
        raise KitError(f"driver waveform {waveform['name']} is not a straight ramp")
    if numpy.any(numpy.abs(times[:, ~rising]) > RAMP_TOLERANCE * reference):
        raise KitError(f"driver waveform {waveform['name']} does not start at time 0")
    if numpy.any(reference <= 0):
        raise KitError(f"driver waveform {waveform['name']} has a ramp of no length")

    # Slew interpolation, extended past both ends
    ramps = reference[:, 0]
    index = int(numpy.clip(numpy.searchsorted(slews, slew) - 1, 0, len(slews) - 2))
    fraction = (slew - slews[index]) / (slews[index + 1] - slews[index])
    return float(ramps[index] + fraction * (ramps[index + 1] - ramps[index]))


def header_from_text(text: str) -> Header:
    library = _parse(text, "Liberty header")
    if library.group_name != "library":
        raise KitError(f"Liberty header opens with {library.group_name}, not library")

    # Units and supplies
    load_unit = _single(library, "capacitive_load_unit")
    if (not isinstance(load_unit, list) or len(load_unit) != 2
            or not isinstance(load_unit[0], (int, float)) or not isinstance(_plain(load_unit[1]), str)):
        raise KitError(f"capacitive_load_unit is malformed: {load_unit!r}")

    voltage_map = {}
    for entry in library.get_attributes("voltage_map"):
        if len(entry) != 2 or not isinstance(entry[1], (int, float)):
            raise KitError(f"voltage_map entry is malformed: {entry!r}")
        voltage_map[str(_plain(entry[0]))] = float(entry[1])
    if not voltage_map:
        raise KitError("Liberty header has no voltage_map")

    # Operating conditions
    conditions = library.get_groups("operating_conditions")
    if len(conditions) != 1:
        raise KitError(f"Liberty header has {len(conditions)} operating_conditions groups")
    condition = conditions[0]
    operating_conditions = {
        "name":        _group_label(condition),
        "process":     _number(condition, "process"),
        "voltage":     _number(condition, "voltage"),
        "temperature": _number(condition, "temperature"),
        "tree_type":   _text_value(condition, "tree_type"),
    }

    # Driver waveform
    waveforms = library.get_groups("normalized_driver_waveform")
    if len(waveforms) > 1:
        raise KitError(f"Liberty header has {len(waveforms)} driver waveforms")
    driver_waveform = None
    if waveforms:
        waveform = waveforms[0]
        driver_waveform = {
            "name":    _text_value(waveform, "driver_waveform_name"),
            "index_1": _float_list(waveform, "index_1"),
            "index_2": _float_list(waveform, "index_2"),
            "values":  _float_table(waveform, "values"),
        }

    return Header(
        time_unit                     = _text_value(library, "time_unit"),
        voltage_unit                  = _text_value(library, "voltage_unit"),
        current_unit                  = _text_value(library, "current_unit"),
        leakage_power_unit            = _text_value(library, "leakage_power_unit"),
        pulling_resistance_unit       = _text_value(library, "pulling_resistance_unit"),
        capacitive_load_unit          = (float(load_unit[0]), _plain(load_unit[1])),
        input_threshold_pct_rise      = _number(library, "input_threshold_pct_rise"),
        input_threshold_pct_fall      = _number(library, "input_threshold_pct_fall"),
        output_threshold_pct_rise     = _number(library, "output_threshold_pct_rise"),
        output_threshold_pct_fall     = _number(library, "output_threshold_pct_fall"),
        slew_lower_threshold_pct_rise = _number(library, "slew_lower_threshold_pct_rise"),
        slew_lower_threshold_pct_fall = _number(library, "slew_lower_threshold_pct_fall"),
        slew_upper_threshold_pct_rise = _number(library, "slew_upper_threshold_pct_rise"),
        slew_upper_threshold_pct_fall = _number(library, "slew_upper_threshold_pct_fall"),
        slew_derate_from_library      = _number(library, "slew_derate_from_library"),
        nom_process                   = _number(library, "nom_process"),
        nom_temperature               = _number(library, "nom_temperature"),
        nom_voltage                   = _number(library, "nom_voltage"),
        default_max_transition        = _number(library, "default_max_transition"),
        voltage_map                   = voltage_map,
        operating_conditions          = operating_conditions,
        driver_waveform               = driver_waveform,
    )


_HEADERS: dict[tuple[Kit, str], Header] = {}


def read_header(kit: Kit, corner: str = REFERENCE_CORNER) -> Header:
    key = (kit, corner)
    if key not in _HEADERS:
        _HEADERS[key] = header_from_text(_header_text(_liberty_path(kit, corner)))
    return _HEADERS[key]


# ---------------------------------------------------------------------------
# Pins
# ---------------------------------------------------------------------------

@dataclass
class Pin:
    name:        str
    direction:   str
    function:    str | None
    three_state: str | None


def read_pins(kit: Kit, cell_short: str) -> list[Pin]:
    pins = []
    for group in _cell_group(kit, cell_short).get_groups("pin"):
        pins.append(Pin(
            name        = _group_label(group),
            direction   = _text_value(group, "direction"),
            function    = _optional_text(group, "function"),
            three_state = _optional_text(group, "three_state"),
        ))
    if not pins:
        raise KitError(f"cell {kit.cell_name(cell_short)} has no signal pins")
    return pins


def read_ff(kit: Kit, cell_short: str) -> dict | None:
    """The cell's ff group: its state names, clocked_on, next_state and clear, or None."""
    groups = _cell_group(kit, cell_short).get_groups("ff")
    if not groups:
        return None
    if len(groups) > 1:
        raise KitError(f"cell {kit.cell_name(cell_short)} has {len(groups)} ff groups")
    group = groups[0]
    names = [_plain(name) for name in group.args]
    found = {"state": names[0], "inverted": names[1] if len(names) > 1 else None}
    for key in ("clocked_on", "next_state", "clear"):
        found[key] = _optional_text(group, key)
    if not found["clocked_on"] or not found["next_state"]:
        raise KitError(f"cell {kit.cell_name(cell_short)}: ff group lacks clocked_on or next_state")
    return found


def read_pg_pins(kit: Kit, cell_short: str) -> list[tuple[str, str, str]]:
    pg_pins = []
    for group in _cell_group(kit, cell_short).get_groups("pg_pin"):
        pg_pins.append((_group_label(group), _text_value(group, "pg_type"), _text_value(group, "voltage_name")))
    if not pg_pins:
        raise KitError(f"cell {kit.cell_name(cell_short)} has no pg_pin groups")
    return pg_pins


CAPACITANCE_KEYS = ("capacitance", "rise_capacitance", "fall_capacitance")


def read_kit_capacitance(kit: Kit, cell_short: str,
                         corner: str = REFERENCE_CORNER) -> dict[str, dict[str, float | None]]:
    # Kit figures serve only the kit median check and never enter a written view.
    figures = {}
    for group in _cell_group(kit, cell_short, corner).get_groups("pin"):
        if not group.get_attributes("capacitance"):
            continue
        figures[_group_label(group)] = {
            key: _number(group, key) if group.get_attributes(key) else None
            for key in CAPACITANCE_KEYS
        }
    return figures


def max_capacitance(kit: Kit, cell_short: str, corner: str = REFERENCE_CORNER) -> float:
    """The output pin's max_capacitance in the kit's load unit, a design limit and no table."""
    found = [group for group in _cell_group(kit, cell_short, corner).get_groups("pin")
             if group.get_attributes("direction") and _text_value(group, "direction") == "output"]
    if len(found) != 1:
        raise KitError(f"cell {kit.cell_name(cell_short)} has {len(found)} output pins")
    value = _number(found[0], "max_capacitance")
    if not value > 0:
        raise KitError(f"cell {kit.cell_name(cell_short)} has max_capacitance {value}")
    return value


# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------

@functools.lru_cache(maxsize=2)
def _lef_text(path: Path) -> str:
    return path.read_text(encoding="utf-8")


def cell_area(kit: Kit, cell_short: str) -> float:
    full = re.escape(kit.cell_name(cell_short))
    macro = re.search(rf"^MACRO\s+{full}\s*$(.*?)^END\s+{full}\s*$",
                      _lef_text(kit.lef), re.MULTILINE | re.DOTALL)
    if macro is None:
        raise KitError(f"no macro {kit.cell_name(cell_short)} in {kit.lef}")
    sizes = re.findall(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", macro.group(1), re.MULTILINE)
    if len(sizes) != 1:
        raise KitError(f"macro {kit.cell_name(cell_short)} has {len(sizes)} SIZE statements")
    try:
        width, height = (float(value) for value in sizes[0])
    except ValueError as error:
        raise KitError(f"macro {kit.cell_name(cell_short)} has a malformed SIZE") from error
    if width <= 0 or height <= 0:
        raise KitError(f"macro {kit.cell_name(cell_short)} has an empty SIZE")
    return width * height
