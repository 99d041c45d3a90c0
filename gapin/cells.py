# ---------------------------------------------------------------------------
# cells.py: the cell table and side-state classes
# ---------------------------------------------------------------------------
import itertools
from dataclasses import dataclass, field

from gapin import kits, logic


class CellError(Exception):
    pass


@dataclass(frozen=True)
class PinRule:
    classes: tuple
    held:    bool = False
    rule:    str = ""
    pulls:   tuple = ("down",)      # rails that hold a released three-state output


@dataclass(frozen=True)
class FlopRule:
    clock: str
    data:  str
    clear: str                      # asserted low


@dataclass(frozen=True)
class CellSpec:
    short:      str
    pins:       dict
    ring_input: str = None
    output:     PinRule = None      # a three-state output measured as a pin, with the driver off
    flop:       FlopRule = None


# ---------------------------------------------------------------------------
# Cell table
# ---------------------------------------------------------------------------
# Classes are declared before any run. A class that comes out empty, or one
# that is found but not declared, stops the build.

HELD_RULE = ("no holding state exists, so the holding figure is measured with the "
             "output held by an ideal source at its starting level")

OFF_RULE = ("measured with the driver off, TE_B = 1 and A at either level, and Z driven by an ideal "
            "source. The deck asserts that the source current at rest is below 1 nA at both rails")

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
    # Z released by TE_B = 1 floats, so each state names the rail that a pull holds it at
    "ebufn_2": CellSpec(
        "ebufn_2",
        {"A":    PinRule(("switching", "holding"), pulls=("down", "up")),
         "TE_B": PinRule(("switching", "holding"), pulls=("down", "up"))},
        output=PinRule(("off",), rule=OFF_RULE),
    ),
}

CLOCK_RULE = ("switching with D opposite to Q, where the rising edge moves Q, and holding with D equal "
              "to Q; RESET_B = 1")
DATA_RULE  = ("holding only, with the master latch open (CLK = 0) and closed (CLK = 1), RESET_B = 1 and "
              "Q = 0; Q never switches with D, so the Miller part does not apply")
CLEAR_RULE = ("switching on the falling edge with Q = 1, and holding with Q = 0; the rising edge has a "
              "holding state only; CLK = 0 and D = 0")

CELLS["dfrtp_1"] = CellSpec(
    "dfrtp_1",
    {"CLK":     PinRule(("switching", "holding"), rule=CLOCK_RULE),
     "D":       PinRule(("holding",), rule=DATA_RULE),
     "RESET_B": PinRule(("switching", "holding"), rule=CLEAR_RULE)},
    flop=FlopRule(clock="CLK", data="D", clear="RESET_B"),
)

# cells of the library that are not characterised yet
PLANNED = []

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
    kind:   str                # switching, holding, held or off
    levels: dict               # side input levels
    sense:  str = None         # for switching states
    pull:   str = None         # down or up, where a released three-state output is held
    function: str = None       # output level in this state, where it differs from the cell's
    stored:  int = None        # a flip-flop's Q before the edge

    @property
    def name(self):
        side = "".join(f"{pin}{level}" for pin, level in self.levels.items())
        stored = f"_Q{self.stored}" if self.stored is not None else ""
        return f"{self.pin}_{self.kind}_{side or 'none'}" + (f"_{self.pull}" if self.pull else "") + stored

    @property
    def three_state(self):
        """A three-state enable pin's state, whose rising edge releases the output."""
        return self.pull is not None and self.kind == "switching"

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
    three_state: str = None
    flop:     dict = None       # the kit's ff group

    def output_level(self, levels, state=None):
        function = state.function if state is not None and state.function else self.function
        return int(logic.Expression(function)(levels))

    def driven(self, levels):
        """Whether the output is driven at these input levels."""
        return not self.three_state or not logic.Expression(self.three_state)(levels)

    @property
    def measured(self):
        """Pins with a capacitance: the inputs, then a three-state output."""
        return self.inputs + ([self.output] if self.three_state else [])

    def arcs(self):
        """Every switching state, one timing arc each."""
        return [state for pin in self.inputs for state in self.states[pin] if state.kind == "switching"]


def classify(function, inputs, pin, rule, three_state=None):
    if three_state:
        return classify_three_state(function, three_state, inputs, pin, rule)
    switching, holding = logic.side_states(function, inputs, pin)
    found = {"switching": switching, "holding": holding}
    _declared(pin, rule, found)
    states = [State(pin, "switching", levels, logic.sense(function, pin, levels)) for levels in switching]
    states += [State(pin, "holding", levels) for levels in holding]
    if rule.held:
        if holding:
            raise CellError(f"pin {pin}: a held-output rule is declared but a holding state exists")
        states += [State(pin, "held", levels) for levels in switching]
    return states


def _declared(pin, rule, found):
    for kind in ("switching", "holding"):
        declared = kind in rule.classes
        if declared and not found[kind]:
            raise CellError(f"pin {pin}: declared class {kind} is empty")
        if found[kind] and not declared:
            raise CellError(f"pin {pin}: class {kind} is not declared")


def classify_three_state(function, three_state, inputs, pin, rule):
    """States of an input of a three-state cell, each under a pull that holds the released
    output at a rail. A state in which the output stays driven needs no pull, and is kept once."""
    off = logic.Expression(three_state)
    states, found = [], {"switching": [], "holding": []}
    for pull in rule.pulls:
        level = logic.resolved(function, three_state, pull)
        switching, holding = logic.side_states(level, inputs, pin)
        for kind, items in (("switching", switching), ("holding", holding)):
            for levels in items:
                released = any(off({**levels, pin: edge}) for edge in (0, 1))
                state = State(pin, kind, levels,
                              logic.sense(level, pin, levels) if kind == "switching" else None,
                              pull=pull if released else None, function=level if released else None)
                if all(state.name != other.name for other in states):
                    states.append(state)
                    found[kind].append(levels)
    _declared(pin, rule, found)
    if rule.held:
        raise CellError(f"pin {pin}: a held-output rule is not defined for a three-state cell")
    return states


def output_states(function, three_state, inputs, output, rule):
    """The released output as a pin: every input level at which three_state is true."""
    if rule.classes != ("off",):
        raise CellError(f"pin {output}: a three-state output has the class off alone")
    off = logic.Expression(three_state)
    states = []
    for levels in (dict(zip(inputs, values)) for values in itertools.product((0, 1), repeat=len(inputs))):
        if off(levels):
            states.append(State(output, "off", levels))
    if not states:
        raise CellError(f"pin {output}: three_state {three_state!r} is never true, so the driver is never off")
    return states


# ---------------------------------------------------------------------------
# Flip-flop states
# ---------------------------------------------------------------------------
# Each state holds the side levels and Q as they stand before the pin's edge.
# Q follows D at the clock's rising edge, so a clock state switches where D
# differs from Q. D never moves Q, and the clear moves it only from 1.

def flop_states(rule, pin, pin_rule):
    clock, data, clear = rule.clock, rule.data, rule.clear
    states = []
    if pin == clock:
        for level, stored in itertools.product((0, 1), repeat=2):
            kind = "switching" if level != stored else "holding"
            states.append(State(pin, kind, {data: level, clear: 1}, "non_unate" if kind == "switching" else None,
                                stored=stored))
    elif pin == data:
        for level in (0, 1):
            states.append(State(pin, "holding", {clock: level, clear: 1}, stored=0))
    elif pin == clear:
        states.append(State(pin, "switching", {clock: 0, data: 0}, "positive_unate", stored=1))
        states.append(State(pin, "holding", {clock: 0, data: 0}, stored=0))
    else:
        raise CellError(f"pin {pin} is neither the clock, the data nor the clear of the flip-flop")
    found = {kind: [state.levels for state in states if state.kind == kind] for kind in ("switching", "holding")}
    _declared(pin, pin_rule, found)
    return states


def _check_flop(short, rule, found):
    if found is None:
        raise CellError(f"{short}: the cell table names a flip-flop and the kit has no ff group")
    expected = {"clocked_on": rule.clock, "next_state": rule.data, "clear": f"!{rule.clear}"}
    for key, value in expected.items():
        if (found.get(key) or "").replace(" ", "").strip("()") != value:
            raise CellError(f"{short}: the kit's ff {key} is {found.get(key)!r}, the cell table expects {value!r}")


def _kit_pins(kit, short, cell_spec):
    """The kit's inputs and its one output, which must agree with the cell table."""
    pins = kits.read_pins(kit, short)
    inputs = [pin.name for pin in pins if pin.direction == "input"]
    outputs = [pin for pin in pins if pin.direction == "output"]
    if len(outputs) != 1 or not outputs[0].function:
        raise CellError(f"{short}: expected one output with a function")
    if sorted(inputs) != sorted(cell_spec.pins):
        raise CellError(f"{short}: kit inputs {inputs} differ from the cell table {sorted(cell_spec.pins)}")
    return inputs, outputs


def load(kit, short):
    cell_spec = spec(short)
    inputs, outputs = _kit_pins(kit, short, cell_spec)
    if cell_spec.flop:
        return _load_flop(kit, short, cell_spec, inputs, outputs)
    three_state = outputs[0].three_state
    if bool(three_state) != bool(cell_spec.output):
        raise CellError(f"{short}: the kit's output three_state {three_state!r} and the cell table disagree")
    three_state = three_state.strip().strip('"') if three_state else None
    cell = Cell(kit, short, kit.cell_name(short), inputs, outputs[0].name, outputs[0].function, cell_spec,
                three_state=three_state)
    for pin in inputs:
        cell.states[pin] = classify(cell.function, inputs, pin, cell_spec.pins[pin], three_state)
    if three_state:
        cell.states[cell.output] = output_states(cell.function, three_state, inputs, cell.output,
                                                 cell_spec.output)
    return cell


def _load_flop(kit, short, cell_spec, inputs, outputs):
    found = kits.read_ff(kit, short)
    _check_flop(short, cell_spec.flop, found)
    if outputs[0].function.strip('"') != found["state"]:
        raise CellError(f"{short}: output function {outputs[0].function!r} is not the ff state {found['state']!r}")
    cell = Cell(kit, short, kit.cell_name(short), inputs, outputs[0].name, found["state"], cell_spec, flop=found)
    for pin in inputs:
        cell.states[pin] = flop_states(cell_spec.flop, pin, cell_spec.pins[pin])
    return cell
