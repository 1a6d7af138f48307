#!/usr/bin/env python3
"""Capacitance of both branches of lomprim_neutcap from an extracted netlist, and their match."""

import argparse
import re
import sys
from pathlib import Path

from lomprim.ngspice import kit_folder
from lomprim.spice_netlist import NetlistError, Nets, parameters, read_subckt, spice_value

BRANCHES = (("INP", "OUTN"), ("INN", "OUTP"))
LIMIT_PCT = 1.0


def kit_cmim(models):
    """carea (F/um2) at the typical corner and cperi (F/um) of the kit's cmim_core model."""
    try:
        corners = (models / "cornerCAP.lib").read_text()
        devices = (models / "capacitors_mod.lib").read_text()
    except OSError as error:
        raise NetlistError(f"kit models not readable: {error}") from error
    typical = re.search(r"^\.lib\s+cap_typ\s*$(.*?)^\.endl", corners, re.I | re.M | re.S)
    carea = typical and re.search(r"cap_carea\s*=\s*(\S+)", typical.group(1), re.I)
    model = re.search(r"^\.model\s+cmim_core\s+C\s*\((.*?)\)", devices, re.I | re.M | re.S)
    cperi = model and re.search(r"CJSW\s*=\s*(\S+)", model.group(1), re.I)
    if not carea or not cperi:
        raise NetlistError(f"no cap_carea at cap_typ or no cmim_core CJSW under {models}")
    return spice_value(carea.group(1)), spice_value(cperi.group(1))


def branch_capacitance(path, cell, models):
    """Each branch's device and wiring capacitance, and the capacitance between other pairs of nets."""
    carea, cperi = kit_cmim(models)
    ports, body = read_subckt(path, cell)
    missing = [name for pair in BRANCHES for name in pair if name not in ports]
    if missing:
        raise NetlistError(f"ports {' '.join(missing)} not on .subckt {cell}")

    nets = Nets()
    devices, parasitics = [], []
    for words in body:
        name = words[0]
        kind = name[0].upper()
        if kind == "R":
            if len(words) < 4:
                raise NetlistError(f"garbled resistor: {' '.join(words)}")
            nets.join(words[1], words[2])
        elif kind == "C":
            if len(words) < 4:
                raise NetlistError(f"garbled capacitor: {' '.join(words)}")
            parasitics.append((name, words[1], words[2], spice_value(words[3])))
        elif kind == "X":
            positional = [word for word in words[1:] if "=" not in word]
            if positional and positional[-1].lower() == "cap_cmim":
                if len(positional) != 3:
                    raise NetlistError(f"cap_cmim {name} needs two terminals: {' '.join(words)}")
                size = parameters(words)
                if "w" not in size or "l" not in size:
                    raise NetlistError(f"cap_cmim {name} has no w or l")
                w, l = size["w"] * 1e6, size["l"] * 1e6
                if w <= 0 or l <= 0:
                    raise NetlistError(f"cap_cmim {name} has w = {w} um and l = {l} um")
                c = size.get("m", 1.0) * (carea * w * l + cperi * 2 * (w + l))
                devices.append((name, positional[0], positional[1], w, l, c))
        elif not name.startswith("."):
            raise NetlistError(f"unexpected element {name}")
    if not devices:
        raise NetlistError(f"no cap_cmim in .subckt {cell}")

    net_of = {nets.find(port): port for port in ports}

    def net(node):
        return net_of.get(nets.find(node), node)

    results = []
    used = set()
    for pair in BRANCHES:
        wanted = frozenset(pair)
        units = [d for d in devices if frozenset((net(d[1]), net(d[2]))) == wanted]
        if not units:
            raise NetlistError(f"no cap_cmim joins {pair[0]} and {pair[1]}")
        wiring = [p for p in parasitics if frozenset((net(p[1]), net(p[2]))) == wanted]
        used.update(d[0] for d in units)
        results.append({
            "ports": pair,
            "units": units,
            "device_f": sum(d[5] for d in units),
            "wiring": wiring,
            "wiring_f": sum(p[3] for p in wiring),
        })
    stray = [d for d in devices if d[0] not in used]
    if stray:
        d = stray[0]
        raise NetlistError(f"cap_cmim {d[0]} joins {net(d[1])} and {net(d[2])}, which is no branch")
    for result in results:
        result["total_f"] = result["device_f"] + result["wiring_f"]

    # Capacitance between other pairs of nets, printed but in neither branch
    branch_pairs = {frozenset(pair) for pair in BRANCHES}
    others = {}
    for name, a, b, value in parasitics:
        pair = tuple(sorted((net(a), net(b))))
        if frozenset(pair) not in branch_pairs and pair[0] != pair[1]:
            others[pair] = others.get(pair, 0.0) + value
    return results, others


def mismatch_pct(results):
    one, two = (result["total_f"] for result in results)
    return 100.0 * abs(one - two) / ((one + two) / 2.0)


def report(results, others, limit):
    lines = []
    for index, result in enumerate(results, 1):
        plus, minus = result["ports"]
        sizes = sorted({(round(d[3], 3), round(d[4], 3)) for d in result["units"]})
        size_text = ", ".join(f"{w:g} x {l:g} um" for w, l in sizes)
        lines.append(
            f"branch {index} {plus}-{minus}: {result['total_f'] * 1e15:.3f} fF = "
            f"{result['device_f'] * 1e15:.3f} fF from {len(result['units'])} cap_cmim ({size_text}, kit formula) + "
            f"{result['wiring_f'] * 1e15:.3f} fF from {len(result['wiring'])} extracted capacitors between the nets")
    if others:
        lines.append("in neither branch: " + ", ".join(
            f"{a}-{b} {value * 1e15:.3f} fF" for (a, b), value in sorted(others.items())))
    difference = mismatch_pct(results)
    verdict = "pass" if difference <= limit else "FAIL"
    lines.append(f"difference {difference:.3f}% of the mean, limit {limit:g}%: {verdict}")
    return "\n".join(lines), difference <= limit


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="extracted netlist, e.g. build/extracted/lomprim_neutcap.spice")
    parser.add_argument("--cell", default="lomprim_neutcap")
    parser.add_argument("--limit", type=float, default=LIMIT_PCT, help="largest difference in percent")
    parser.add_argument("--models", type=Path, default=None,
                        help="the kit's ngspice model folder (default under $PDK_ROOT)")
    args = parser.parse_args(argv)
    try:
        models = args.models or kit_folder() / "libs.tech/ngspice/models"
        results, others = branch_capacitance(args.netlist, args.cell, models)
    except NetlistError as error:
        print(f"branch_match: {error}", file=sys.stderr)
        return 2
    text, passed = report(results, others, args.limit)
    print(text)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
