#!/usr/bin/env python3
"""Slotted capacitor net check: python3 scripts/slotcap_nets.py CELL.gds [CELL]"""

import sys
from pathlib import Path

import klayout.db as db

METALS = {"metal1": (8, 0), "metal2": (10, 0), "metal3": (30, 0), "metal4": (50, 0), "metal5": (67, 0),
          "topmetal1": (126, 0)}
VIAS = {"via1": ((19, 0), "metal1", "metal2"), "via2": ((29, 0), "metal2", "metal3"),
        "via3": ((49, 0), "metal3", "metal4"), "via4": ((66, 0), "metal4", "metal5"),
        "topvia1": ((125, 0), "metal5", "topmetal1")}
PLATES = ("metal3", "metal4", "metal5")
SHIELD = "metal1"
PORTS = ("PLUS", "MINUS")

# Magic writes labels on a metal's text purpose; KLayout's PCells use the pin purpose.
LABEL_PURPOSES = (25, 2, 0)


class CannotCheck(Exception):
    pass


def read_cell(path, name=None):
    if not Path(path).is_file():
        raise CannotCheck(f"no GDS {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CannotCheck(f"GDS {path} is unreadable: {str(error).splitlines()[0]}") from None
    if name is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise CannotCheck(f"GDS {path} has {len(tops)} top cells; name the cell")
        return layout, tops[0]
    cell = layout.cell(name)
    if cell is None:
        raise CannotCheck(f"GDS {path} has no cell {name}")
    return layout, cell


def extract(layout, cell):
    """Nets across Metal1 to TopMetal1: (netlist, layers, labels by net cluster)."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {}
    for name, (number, datatype) in {**METALS, **{via: spec[0] for via, spec in VIAS.items()}}.items():
        layers[name] = l2n.make_layer(layout.layer(number, datatype), name)
        l2n.connect(layers[name])
    for via, (_, below, above) in VIAS.items():
        l2n.connect(layers[via], layers[below])
        l2n.connect(layers[via], layers[above])
    l2n.extract_netlist()

    labels = {}
    for name, (number, _) in METALS.items():
        for purpose in LABEL_PURPOSES:
            index = layout.find_layer(number, purpose)
            if index is None:
                continue
            for found in cell.begin_shapes_rec(index):
                if not found.shape().is_text():
                    continue
                text = found.shape().text.transformed(found.trans())
                net = l2n.probe_net(layers[name], db.DPoint(text.x, text.y) * layout.dbu)
                if net is not None:
                    labels.setdefault(net.cluster_id, set()).add(text.string)
    return l2n, layers, labels


def check(gds, name=None):
    """Findings (empty when clean) and a one-line summary; CannotCheck where the GDS can't be judged."""
    layout, cell = read_cell(gds, name)
    l2n, layers, labels = extract(layout, cell)
    circuit = l2n.netlist().top_circuit()
    if circuit is None:
        raise CannotCheck(f"GDS {gds} holds no metal")
    findings = []

    # Port nets
    ports = {}
    for port in PORTS:
        holders = [cluster for cluster, names in labels.items() if port in names]
        if not holders:
            findings.append(f"no {port} label on metal")
        elif len(holders) > 1:
            findings.append(f"{port} labels sit on {len(holders)} separate nets")
        else:
            ports[port] = holders[0]
    if len(ports) == 2 and ports["PLUS"] == ports["MINUS"]:
        findings.append("PLUS and MINUS are one net")
    for cluster, names in labels.items():
        if len(names) > 1 and cluster not in ports.values():
            findings.append(f"one net carries the labels {', '.join(sorted(names))}")

    # Every net and the layers it holds
    summary = {port: set() for port in PORTS}
    strips = 0
    for net in circuit.each_net():
        held = {layer for layer in METALS if not l2n.shapes_of_net(net, layers[layer], True).is_empty()}
        port = next((port for port, cluster in ports.items() if cluster == net.cluster_id), None)
        if port:
            summary[port] |= held
            if SHIELD in held:
                findings.append(f"{port} reaches the Metal1 shield")
            continue
        if held == {SHIELD}:
            strips += 1
            if net.cluster_id in labels:
                findings.append(f"a Metal1 net outside the ports carries the label {', '.join(sorted(labels[net.cluster_id]))}")
        elif held & set(PLATES):
            box = l2n.shapes_of_net(net, layers[sorted(held & set(PLATES))[0]], True).bbox()
            findings.append(f"{' and '.join(sorted(held))} at ({box.left * layout.dbu:g}, {box.bottom * layout.dbu:g}) um "
                            "belongs to neither PLUS nor MINUS")
        else:
            findings.append(f"a net on {' and '.join(sorted(held))} joins no port")

    if len(ports) == 2:
        if summary["MINUS"] & {"metal3", "metal5"}:
            findings.append("MINUS reaches a PLUS plate layer")
        if "metal4" in summary["PLUS"] and "metal5" not in summary["PLUS"]:
            findings.append("PLUS reaches Metal4 without a Metal5 plate")
        if "metal3" not in summary["PLUS"] or "metal4" not in summary["MINUS"]:
            findings.append("PLUS needs a Metal3 plate and MINUS a Metal4 plate")
    if strips == 0:
        findings.append("no floating Metal1 strip")
    text = (f"{cell.name}: PLUS on {' '.join(sorted(summary['PLUS'])) or 'nothing'}, "
            f"MINUS on {' '.join(sorted(summary['MINUS'])) or 'nothing'}, {strips} floating strips")
    return findings, text


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: slotcap_nets.py CELL.gds [CELL]", file=sys.stderr)
        return 2
    try:
        findings, text = check(*argv[1:])
    except CannotCheck as error:
        print(f"slotcap_nets: FAIL {error}")
        return 1
    for finding in findings:
        print(f"slotcap_nets: {finding}")
    print(f"slotcap_nets: {'FAIL' if findings else 'PASS'} {text}")
    return 1 if findings else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
