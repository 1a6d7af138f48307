#!/usr/bin/env python3
"""Slotted capacitor net check: python3 -m checks.slotcap_nets CELL.gds [CELL]"""

import sys

from lomprim.layout_nets import METALS, CannotCheck, Nets, read_cell

PLATES = ("metal3", "metal4", "metal5")
SHIELD = "metal1"
PORTS = ("PLUS", "MINUS")


def check(gds, name=None):
    """Findings (empty when clean) and a one-line summary; CannotCheck where the GDS can't be judged."""
    layout, cell = read_cell(gds, name)
    nets = Nets(layout, cell)
    labels = nets.labels
    circuit = nets.circuit()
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
        held = {layer for layer in METALS if not nets.shapes(net, layer).is_empty()}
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
            box = nets.shapes(net, sorted(held & set(PLATES))[0]).bbox()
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
        print("usage: python3 -m checks.slotcap_nets CELL.gds [CELL]", file=sys.stderr)
        return 2
    try:
        findings, text = check(*argv[1:])
    except CannotCheck as error:
        print(f"slotcap_nets: ERROR {error}")
        return 2
    for finding in findings:
        print(f"slotcap_nets: {finding}")
    print(f"slotcap_nets: {'FAIL' if findings else 'PASS'} {text}")
    return 1 if findings else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
