# ---------------------------------------------------------------------------
# readback.py: figures read back from a written Liberty file
# ---------------------------------------------------------------------------
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from gapin import table

RECEIVER = ["receiver_capacitance1_rise", "receiver_capacitance2_rise",
            "receiver_capacitance1_fall", "receiver_capacitance2_fall"]
TIMING = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]
CLEAR  = ["cell_fall", "fall_transition"]


class ReadbackError(Exception):
    pass


def _text(value):
    if value is None:
        return None
    return str(value).strip().strip('"')


def _number(group, key):
    value = group.get(key)
    if value is None:
        raise ReadbackError(f"{key} is missing")
    return float(value)


def _range(group, key):
    """A capacitance range, or None where the library writes none."""
    value = group.get(key)
    if value is None:
        return None
    if len(value) != 2:
        raise ReadbackError(f"{key} is not a pair")
    return tuple(float(v) for v in value)


def _table(group):
    index_1 = np.asarray(group.get_array("index_1"), dtype=float).ravel() * 1e-9
    values = np.asarray(group.get_array("values"), dtype=float)
    if group.get("index_2") is None:
        return table.Table(index_1, None, values.ravel() * 1.0)
    index_2 = np.asarray(group.get_array("index_2"), dtype=float).ravel() * 1e-12
    return table.Table(index_1, index_2, values)


@dataclass
class InputPin:
    name:             str
    capacitance:      float
    rise_capacitance: float
    fall_capacitance: float
    rise_range:       tuple
    fall_range:       tuple
    receiver:         dict = field(default_factory=dict)      # table name -> Table over slew (s), values in pF


@dataclass
class Arc:
    pin:      str
    when:     str
    sense:    str
    receiver: dict = field(default_factory=dict)               # slew (s) x load (F), values in pF
    timing:   dict = field(default_factory=dict)               # values in ns
    kind:     str = "combinational"

    @property
    def disable(self):
        return self.kind == "three_state_disable"


@dataclass
class Cell:
    name:            str
    output:          str
    function:        str
    inputs:          dict = field(default_factory=dict)
    arcs:            list = field(default_factory=list)
    max_capacitance: float = None          # pF
    max_transition:  float = None          # ns
    three_state:     str = None
    released:        InputPin = None       # the three-state output's own capacitance
    ff:              dict = None           # clocked_on, next_state and clear of a flip-flop


def default_max_transition(path):
    """The library's default_max_transition in ns."""
    try:
        library = parse_liberty(Path(path).read_text())
    except Exception as error:            # liberty-parser raises lark errors of several kinds
        raise ReadbackError(f"{path}: cannot parse: {error}") from error
    return _number(library, "default_max_transition")


def read(path):
    path = Path(path)
    if not path.exists():
        raise ReadbackError(f"no Liberty file at {path}")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:            # liberty-parser raises lark errors of several kinds
        raise ReadbackError(f"{path}: cannot parse: {error}") from error
    cells = {}
    for group in library.get_groups("cell"):
        name = _text(group.args[0])
        cell = Cell(name=name, output=None, function=None)
        for ff in group.get_groups("ff"):
            cell.ff = {key: _text(ff.get(key)) for key in ("clocked_on", "next_state", "clear")}
            cell.ff["state"] = _text(ff.args[0])
        for pin in group.get_groups("pin"):
            pin_name = _text(pin.args[0])
            direction = _text(pin.get("direction"))
            if direction == "input":
                item = InputPin(
                    name=pin_name, capacitance=_number(pin, "capacitance"),
                    rise_capacitance=_number(pin, "rise_capacitance"),
                    fall_capacitance=_number(pin, "fall_capacitance"),
                    rise_range=_range(pin, "rise_capacitance_range"),
                    fall_range=_range(pin, "fall_capacitance_range"))
                for receiver in pin.get_groups("receiver_capacitance"):
                    for name_ in RECEIVER:
                        found = receiver.get_groups(name_)
                        if len(found) != 1:
                            raise ReadbackError(f"{path}: {name} pin {pin_name} lacks {name_}")
                        item.receiver[name_] = _table(found[0])
                cell.inputs[pin_name] = item
            elif direction == "output":
                cell.output = pin_name
                cell.function = _text(pin.get("function"))
                cell.max_capacitance = _number(pin, "max_capacitance")
                cell.max_transition = _number(pin, "max_transition")
                if pin.get("three_state") is not None:
                    cell.three_state = _text(pin.get("three_state"))
                    cell.released = InputPin(
                        name=pin_name, capacitance=_number(pin, "capacitance"),
                        rise_capacitance=_number(pin, "rise_capacitance"),
                        fall_capacitance=_number(pin, "fall_capacitance"),
                        rise_range=_range(pin, "rise_capacitance_range"),
                        fall_range=_range(pin, "fall_capacitance_range"))
                for timing in pin.get_groups("timing"):
                    arc = Arc(pin=_text(timing.get("related_pin")), when=_text(timing.get("when")),
                              sense=_text(timing.get("timing_sense")),
                              kind=_text(timing.get("timing_type")) or "combinational")
                    for name_ in RECEIVER:
                        found = timing.get_groups(name_)
                        if found:
                            arc.receiver[name_] = _table(found[0])
                    # a released output makes no edge, so the disable arc's transitions are not tables,
                    # and a clear only ever takes Q low
                    needed = TIMING[:2] if arc.disable else CLEAR if arc.kind == "clear" else TIMING
                    for name_ in needed:
                        found = timing.get_groups(name_)
                        if len(found) != 1:
                            raise ReadbackError(f"{path}: {name} arc from {arc.pin} has {len(found)} {name_}")
                        arc.timing[name_] = _table(found[0])
                    cell.arcs.append(arc)
        if cell.output is None or not cell.inputs:
            raise ReadbackError(f"{path}: cell {name} lacks inputs or an output")
        cells[name] = cell
    if not cells:
        raise ReadbackError(f"{path}: no cell")
    return cells
