# ---------------------------------------------------------------------------
# casecheck.py: the design review's R2 case with its expected signs
# ---------------------------------------------------------------------------
import argparse
import json
import sys

from gapin import characterise, checks, corners, kits, measure, netlists, spice

KIT    = "hd"
CORNER = "tt_025C_1v80"
CELL   = "a21oi_1"
PIN    = "A1"
SLEW   = 120e-12
LOAD   = 9e-15
FF     = 1e15


def run_case(root=spice.ROOT):
    """Edge and settled figures of every state of the pin at one slew and load."""
    result = checks.load_results(KIT, CORNER)[CELL]
    kit = kits.kit(KIT)
    header = kits.read_header(kit)
    case = characterise.CellResult(result.cell, corners.corner(CORNER), "extracted", result.probe)
    netlist = characterise.netlist_for(result.cell, "extracted", root)

    builder = characterise.DeckBuilder(case, header, netlist, netlists.subckt_ports(netlist, result.cell.full))
    for state in result.cell.states[PIN]:
        builder.add(state, SLEW, LOAD, "case", ("reference", state.name))
    for levels in (dict(zip(result.cell.inputs, bits)) for bits in _levels(len(result.cell.inputs))):
        builder.add_leakage(levels)
    values = spice.run(builder.deck("r2case"))
    characterise.absorb(case, builder, values, header)
    return {name: found for name, found in case.reference.items()}


def _levels(count):
    return [tuple((number >> shift) & 1 for shift in reversed(range(count))) for number in range(2 ** count)]


def main(argv=None):
    argparse.ArgumentParser(prog="gapin.casecheck").parse_args(argv)
    try:
        found = run_case()
    except (checks.CheckError, spice.RunError, measure.MeasureError, KeyError) as error:
        print(f"FAIL  R2 case cannot run: {error}")
        return 1
    switching = {name: item for name, item in found.items() if "_switching_" in name}
    holding = {name: item for name, item in found.items() if "_holding_" in name}
    # each class's largest figure, as the datasheet takes them
    edge_switching = max(item.rise for item in switching.values())
    edge_holding = max(item.rise for item in holding.values())
    settled_switching = max(0.5 * (item.rise_settled + item.fall_settled) for item in switching.values())
    settled_holding = max(0.5 * (item.rise_settled + item.fall_settled) for item in holding.values())
    for name, item in found.items():
        print(f"      {KIT} {CELL} {name:28} at 120 ps and 9 fF: edge rise {item.rise * FF:.3f} fF, "
              f"settled {0.5 * (item.rise_settled + item.fall_settled) * FF:.3f} fF")

    # expected signs: the edge favours the holding state, the settled charge the switching one
    signs = {"edge switching below edge holding": edge_switching < edge_holding,
             "settled switching above settled holding": settled_switching > settled_holding}
    for name, held in signs.items():
        print(f"{'pass' if held else 'FAIL'}  R2 {name}")
    report = dict(edge_switching_ff=edge_switching * FF, edge_holding_ff=edge_holding * FF,
                  settled_switching_ff=settled_switching * FF, settled_holding_ff=settled_holding * FF,
                  signs=signs)
    path = spice.build_dir() / "reports" / "r2_case.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(report, indent=1))
    return 0 if all(signs.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
