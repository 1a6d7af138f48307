#!/usr/bin/env python3
"""Routing capacitance of the LNA's pins in its extracted netlist, against the study's wiring allowance"""

import argparse
import sys
from pathlib import Path

from lomprim.sizes import SIZES
from lomprim.spice_netlist import NetlistError, Nets, read_subckt, spice_value

CELL = "lna"
PORTS = ("INP", "INN", "OUTP", "OUTN", "IBIAS", "VDD", "VSS")
DRAINS = ("DP", "DN")
INTERNAL = DRAINS + ("PGATE1", "PGATE2", "MRMID")
SUBSTRATE = "substrate"
SUBSTRATE_NODES = ("untied_substrate", "0")
GROUND = ("VSS", "VDD", "IBIAS", SUBSTRATE)

# LNA nets on the cells' ports, as device_netlist joins them
CELL_NETS = {
    "lna_mn": {"DA": "DP", "DB": "DN", "GA": "INP", "GB": "INN", "S": "VSS", "VSS": "VSS"},
    "lna_mp": {"DA": "DP", "DB": "DN", "GA": "PGATE1", "GB": "PGATE2", "S": "VDD", "VDD": "VDD"},
    "lna_mr": {"S": "VDD", "D": "IBIAS", "G": "IBIAS", "MID": "MRMID", "VDD": "VDD"},
    "lna_cn": {"INP": "INP", "INN": "INN", "OUTP": "DP", "OUTN": "DN"},
}

INPUT_FF = float(SIZES["cwire_in"])
OUTPUT_FF = float(SIZES["cwire_out"])
COUPLING_FF = 2.0
TOLERANCE_FF = 0.01

# signoff ties every floating net to node 0 through 1e15 ohm, so a resistor of 1e12 ohm or more is
# taken as such a tie and not as a wire.
FLOAT_TIE_OHM = 1e12

SIDES = (("INP", "DP", "OUTP"), ("INN", "DN", "OUTN"))


class BudgetError(NetlistError):
    pass


def capacitors(path, cell, ports, named=(), required=()):
    """Every extracted capacitor of .subckt CELL as (net, net, farad), a net named by its port or
    NAMED net, 'substrate', or None for a floating net; nodes joined through wiring resistors or
    named NET__* are one net."""
    found, body = read_subckt(path, cell)
    if tuple(found) != tuple(ports):
        raise BudgetError(f"{path} gives {cell} the ports {' '.join(found) or '(none)'}, where "
                          f"{' '.join(ports)} are expected")

    nets = Nets()
    parts, nodes, floating = [], set(found), set()
    for words in body:
        name = words[0]
        kind = name[0].upper()
        if kind in "RC":
            if len(words) != 4:
                raise BudgetError(f"{path}: garbled line: {' '.join(words)}")
            value = spice_value(words[3])
            if kind == "R" and value < FLOAT_TIE_OHM:
                nets.join(words[1], words[2])
            elif kind == "R":
                floating.update(node for node in words[1:3] if node != "0")
            else:
                parts.append((name, words[1], words[2], value))
            nodes.update(words[1:3])
        elif kind in "XM":
            nodes.update(word for word in words[1:] if "=" not in word)
        elif not name.startswith("."):
            raise BudgetError(f"{path}: unexpected element {name}")
    # Magic writes inner nets in lower case (dp__...), so names match whatever their case.
    heads = {node.partition("__")[0].upper() for node in nodes}
    missing = [net for net in required if net.upper() not in heads]
    if missing:
        raise BudgetError(f"{path}: no net {' or '.join(missing)} in .subckt {cell}")

    # Pieces named after a net belong to it even where no resistor reaches them.
    names = [net for net in tuple(found) + tuple(named) if net.upper() in heads]
    upper = {net.upper(): net for net in names}
    for node in nodes:
        head = node.partition("__")[0].upper()
        if head in upper:
            nets.join(node, upper[head])

    # Two named nets joined would merge their capacitance; a device resistor written as a wire would do that.
    name_of = nets.port_namer(names, f"{cell} of {path}", BudgetError)
    substrate = {nets.find(node) for node in SUBSTRATE_NODES if node in nodes}
    floating = {nets.find(node) for node in floating}

    # A net of no name that signoff did not tie off as floating may be ground under another name.
    labelled = []
    for name, *ends, value in parts:
        roots = [nets.find(node) for node in ends]
        labels = [name_of(node) or (SUBSTRATE if root in substrate else None) for node, root in zip(ends, roots)]
        for index in (0, 1):
            unknown = labels[index] is None and roots[index] not in floating
            if unknown and labels[1 - index] not in (None, SUBSTRATE):
                raise BudgetError(f"{path}: {name} joins {labels[1 - index]} to {ends[index]}, which is no named "
                                  f"net, no substrate and not tied off as floating")
        labelled.append((*labels, value))
    return labelled


def between(parts, group, others):
    group, others = set(group), set(others)
    return sum(value for a, b, value in parts
               if (a in group and b in others) or (a in others and b in group))


def read_all(lna, cells):
    """Capacitors of the LNA and of the device cells, all on the LNA's net names."""
    lna_parts = capacitors(lna, CELL, PORTS, INTERNAL, DRAINS)
    for net in PORTS[:4] + DRAINS:
        if not any(net in (a, b) for a, b, value in lna_parts):
            raise BudgetError(f"{lna}: no extracted capacitor on {net}")

    cell_parts = []
    for cell, mapping in CELL_NETS.items():
        parts = capacitors(Path(cells) / f"{cell}.spice", cell, tuple(mapping))
        renamed = {**mapping, SUBSTRATE: SUBSTRATE}
        cell_parts += [(renamed.get(a), renamed.get(b), value) for a, b, value in parts]
    return lna_parts, cell_parts


def budget(lna_parts, cell_parts, input_ff, output_ff, coupling_ff, tolerance_ff):
    """Rows of (what, net names, LNA fF, cells fF, routing fF, allowance fF)."""
    wanted = []
    for pin, drain, out in SIDES:
        wanted.append(("input", pin, (pin,), GROUND, input_ff))
    for pin, drain, out in SIDES:
        wanted.append(("output pin", out, (out,), GROUND, output_ff))
    for pin, drain, out in SIDES:
        wanted.append(("drain", drain, (drain,), GROUND, output_ff))
    for pin, drain, out in SIDES:
        wanted.append(("output side", f"{drain}+{out}", (drain, out), GROUND, output_ff))
    for pin, drain, out in SIDES:
        wanted.append(("coupling", f"{pin}-{drain}+{out}", (pin,), (drain, out), coupling_ff))

    rows = []
    for kind, name, group, others, allowance in wanted:
        extracted = between(lna_parts, group, others) * 1e15
        own = between(cell_parts, group, others) * 1e15
        routing = extracted - own
        if routing < -tolerance_ff:
            raise BudgetError(f"{name}: {extracted:.3f} fF in the LNA but {own:.3f} fF in the cells alone; "
                              f"a negative routing capacitance means the subtraction is wrong")
        rows.append((kind, name, extracted, own, routing, allowance))
    return rows


def worst(pair):
    if abs(pair[0][4] - pair[1][4]) < 1e-9:
        return f"{pair[0][1]} and {pair[1][1]} equal"
    return max(pair, key=lambda row: row[4])[1]


def report(rows):
    lines = [
        "Routing is the extracted capacitance in the LNA less what the device cells lna_mn, lna_mp, lna_mr and",
        "lna_cn hold alone on the same nets. Ground is VSS, VDD, IBIAS and the substrate.",
        "The output allowance is judged on the pin net after RS, on the drain net before it, and on both",
        "together, since the study put it at the pin while RS leaves the two nearly one node.",
        "The coupling allowance is this check's choice: the study assumed none beyond the cells, and a small",
        "coupling from an input to its own output adds to MN's Cgd, which CN cancels.",
        "",
        f"{'what':<12} {'nets':<14} {'LNA fF':>9} {'cells fF':>9} {'routing fF':>11} {'allowance fF':>13}  verdict",
    ]
    for kind, name, extracted, own, routing, allowance in rows:
        verdict = "pass" if routing <= allowance else "OVER"
        lines.append(f"{kind:<12} {name:<14} {extracted:9.3f} {own:9.3f} {routing:11.3f} {allowance:13.3f}  {verdict}")

    lines.append("")
    for index in range(0, len(rows), 2):
        pair = rows[index:index + 2]
        lines.append(f"worst {pair[0][0]}: {worst(pair)} at {max(row[4] for row in pair):.3f} fF "
                     f"of {pair[0][5]:g} fF")
    over = [row[1] for row in rows if row[4] > row[5]]
    passed = not over
    lines.append("verdict: pass" if passed else f"verdict: FAIL, over the allowance on {', '.join(over)}")
    return "\n".join(lines), passed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--lna", type=Path, default=Path("build/extracted/lna.spice"),
                        help="signoff's extracted netlist of the LNA")
    parser.add_argument("--cells", type=Path, default=Path("build/study/devices/extracted"),
                        help="folder of the device cells' extracted netlists, CELL.spice")
    parser.add_argument("--input-allowance", type=float, default=INPUT_FF, help="fF to ground per input")
    parser.add_argument("--output-allowance", type=float, default=OUTPUT_FF, help="fF to ground per output")
    parser.add_argument("--coupling-allowance", type=float, default=COUPLING_FF,
                        help="fF from an input to its own side's output")
    parser.add_argument("--tolerance", type=float, default=TOLERANCE_FF,
                        help="fF of negative routing taken as rounding")
    args = parser.parse_args(argv)
    try:
        lna_parts, cell_parts = read_all(args.lna, args.cells)
        rows = budget(lna_parts, cell_parts, args.input_allowance, args.output_allowance,
                      args.coupling_allowance, args.tolerance)
    except NetlistError as error:
        print(f"wiring_budget: {error}", file=sys.stderr)
        return 2
    print(f"wiring_budget: {args.lna} against the device cells in {args.cells}")
    text, passed = report(rows)
    print(text)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
