# ---------------------------------------------------------------------------
# cells.py: the cell table and side-state classes
# ---------------------------------------------------------------------------
from dataclasses import dataclass, field

from gapin import kits, logic


class CellError(Exception):
    pass


@dataclass(frozen=True)
class PinRule:
    classes: tuple
    held:    bool = False
    rule:    str = ""


@dataclass(frozen=True)
class CellSpec:
    short:      str
    pins:       dict
    ring_input: str = None


# ---------------------------------------------------------------------------
# Cell table
# ---------------------------------------------------------------------------
# Classes are declared before any run. A class that comes out empty, or one
# that is found but not declared, stops the build.

HELD_RULE = ("no holding state exists, so the holding figure is measured with the "
             "output held by an ideal source at its starting level")

CELLS = {
    "inv_8": CellSpec(
        "inv_8",
        {"A": PinRule(("switching",), held=True, rule=HELD_RULE)},
        ring_input="A",
    ),
    "a21oi_1": CellSpec(
        "a21oi_1",
        {"A1": PinRule(("switching", "holding")),
         "A2": PinRule(("switching", "holding")),
         "B1": PinRule(("switching", "holding"))},
        ring_input="B1",
    ),
    "o21ai_1": CellSpec(
        "o21ai_1",
        {"A1": PinRule(("switching", "holding")),
         "A2": PinRule(("switching", "holding")),
         "B1": PinRule(("switching", "holding"))},
        ring_input="B1",
    ),
    "xor2_1": CellSpec(
        "xor2_1",
        {"A": PinRule(("switching",), held=True, rule=HELD_RULE),
         "B": PinRule(("switching",), held=True, rule=HELD_RULE)},
        ring_input="A",
    ),
    "mux2_1": CellSpec(
        "mux2_1",
        {"A0": PinRule(("switching", "holding")),
         "A1": PinRule(("switching", "holding")),
         "S":  PinRule(("switching", "holding"))},
    ),
    # ABC maps nothing without a buffer and a two-input gate, so every written library holds these two
    "buf_1": CellSpec(
        "buf_1",
        {"A": PinRule(("switching",), held=True, rule=HELD_RULE)},
    ),
    "nand2_1": CellSpec(
        "nand2_1",
        {"A": PinRule(("switching", "holding")),
         "B": PinRule(("switching", "holding"))},
        ring_input="A",
    ),
}

# cells of the library that are not characterised yet
PLANNED = ["ebufn_2", "dfrtp_1"]

# cells outside the specification's list, there for mapping alone
MAPPING = ["buf_1", "nand2_1"]


def spec(short):
    try:
        return CELLS[short]
    except KeyError:
        raise CellError(f"cell {short!r} is not in the cell table") from None


# ---------------------------------------------------------------------------
# Cell facts from the kit
# ---------------------------------------------------------------------------

@dataclass
class State:
    pin:    str
    kind:   str                # switching, holding or held
    levels: dict               # side input levels
    sense:  str = None         # for switching states

    @property
    def name(self):
        side = "".join(f"{pin}{level}" for pin, level in self.levels.items())
        return f"{self.pin}_{self.kind}_{side or 'none'}"

    @property
    def when(self):
        return logic.when(self.levels)


@dataclass
class Cell:
    kit:      object
    short:    str
    full:     str
    inputs:   list
    output:   str
    function: str
    spec:     CellSpec
    states:   dict = field(default_factory=dict)

    def output_level(self, levels):
        return int(logic.Expression(self.function)(levels))

    def arcs(self):
        """Every switching state, one timing arc each."""
        return [state for pin in self.inputs for state in self.states[pin] if state.kind == "switching"]


def classify(function, inputs, pin, rule):
    switching, holding = logic.side_states(function, inputs, pin)
    found = {"switching": switching, "holding": holding}
    for kind in ("switching", "holding"):
        declared = kind in rule.classes
        if declared and not found[kind]:
            raise CellError(f"pin {pin}: declared class {kind} is empty")
        if found[kind] and not declared:
            raise CellError(f"pin {pin}: class {kind} is not declared")
    states = [State(pin, "switching", levels, logic.sense(function, pin, levels)) for levels in switching]
    states += [State(pin, "holding", levels) for levels in holding]
    if rule.held:
        if holding:
            raise CellError(f"pin {pin}: a held-output rule is declared but a holding state exists")
        states += [State(pin, "held", levels) for levels in switching]
    return states


def load(kit, short):
    cell_spec = spec(short)
    pins = kits.read_pins(kit, short)
    inputs = [pin.name for pin in pins if pin.direction == "input"]
    outputs = [pin for pin in pins if pin.direction == "output"]
    if len(outputs) != 1 or not outputs[0].function:
        raise CellError(f"{short}: expected one output with a function")
    if sorted(inputs) != sorted(cell_spec.pins):
        raise CellError(f"{short}: kit inputs {inputs} differ from the cell table {sorted(cell_spec.pins)}")
    cell = Cell(kit, short, kit.cell_name(short), inputs, outputs[0].name, outputs[0].function, cell_spec)
    for pin in inputs:
        cell.states[pin] = classify(cell.function, inputs, pin, cell_spec.pins[pin])
    return cell
