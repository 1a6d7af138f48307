#!/usr/bin/env python3
"""Strip shield check: python3 -m checks.shield_check CELL.gds CELL.params.json"""

import math
import sys

import klayout.db as db

from lomprim.layout_nets import guarded, read_json, CONDUCTORS, STACK, CannotCheck, Nets, read_cell

SHIELD_LAYERS = ("metal1",)
FIELDS = {
    "cell": str, "layer": str, "mode": str, "orientation": str,
    "length": float, "width": float, "strip_w": float, "pitch": float, "x": float, "y": float,
}
OPTIONAL = {"rail_w": float}


def read_params(path):
    params = read_json(path)

    missing = [name for name in FIELDS if name not in params]
    unknown = [name for name in params if name not in FIELDS and name not in OPTIONAL]
    if missing:
        raise CannotCheck(f"parameter file {path} lacks {', '.join(missing)}")
    if unknown:
        raise CannotCheck(f"parameter file {path} has unknown fields {', '.join(unknown)}")
    for name, kind in {**FIELDS, **OPTIONAL}.items():
        if name not in params:
            continue
        value = params[name]
        if kind is float:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise CannotCheck(f"parameter file {path}: {name} must be a number, got {value!r}")
            params[name] = float(value)
        elif not isinstance(value, str) or not value:
            raise CannotCheck(f"parameter file {path}: {name} must be a name, got {value!r}")

    if params["mode"] not in ("floating", "vss"):
        raise CannotCheck(f"parameter file {path}: mode must be floating or vss, got {params['mode']!r}")
    if params["orientation"] not in ("h", "v"):
        raise CannotCheck(f"parameter file {path}: orientation must be h or v, got {params['orientation']!r}")
    if params["layer"] not in SHIELD_LAYERS:
        raise CannotCheck(f"parameter file {path}: layer must be one of {', '.join(SHIELD_LAYERS)}, got {params['layer']!r}")
    for name in ("length", "width", "strip_w", "pitch"):
        if params[name] <= 0:
            raise CannotCheck(f"parameter file {path}: {name} must be above zero, got {params[name]}")
    across = params["width"] if params["orientation"] == "h" else params["length"]
    if across < params["strip_w"]:
        raise CannotCheck(f"parameter file {path}: the area is narrower than one strip")
    return params


def expected_strips(params):
    """The strips the generator draws, as boxes in um: from the area's low edge at the pitch."""
    across = params["width"] if params["orientation"] == "h" else params["length"]
    count = int(math.floor((across - params["strip_w"]) / params["pitch"] + 1e-6)) + 1
    x, y, low = params["x"], params["y"], [k * params["pitch"] for k in range(count)]
    if params["orientation"] == "h":
        return [db.DBox(x, y + d, x + params["length"], y + d + params["strip_w"]) for d in low]
    return [db.DBox(x + d, y, x + d + params["strip_w"], y + params["width"]) for d in low]


def show(box):
    return f"({box.left:g}, {box.bottom:g}; {box.right:g}, {box.top:g}) um"


def inside_point(polygon, dbu):
    """A point inside a polygon: the centre of its first trapezoid, in um."""
    piece = polygon.decompose_trapezoids()[0]
    return piece.bbox().center().to_dtype(dbu)


def floating_faults(k, pieces, strip, nets, layer):
    """Why strip k is not floating on its own: other strips, other metal, vias or labels on its net."""
    found = {net.cluster_id: net for net in pieces[k][1]}
    reasons = []
    others = sorted({j for j, (_, nets_j) in pieces.items() if j != k for net in nets_j if net.cluster_id in found})
    if others:
        reasons.append("merged with strip " + ", ".join(map(str, others)))
    elif any(not (nets.shapes(net, layer) - strip).is_empty() for net in found.values()):
        reasons.append(f"other {layer} touches it")
    reached = [other for other in STACK if other != layer and any(not nets.shapes(net, other).is_empty() for net in found.values())]
    if reached:
        reasons.append("its net reaches " + ", ".join(reached))
    labels = sorted({label for cluster in found for label in nets.labels.get(cluster, ())})
    if labels:
        reasons.append("its net is " + ", ".join(labels))
    return reasons


def check(gds, params_path):
    """Returns the findings and the verdict's summary; raises CannotCheck where it can't judge."""
    params = read_params(params_path)
    layout, cell = read_cell(gds, params["cell"])
    name, dbu, layer, floating = params["cell"], layout.dbu, params["layer"], params["mode"] == "floating"
    strips = [db.Region(box.to_itype(dbu)) for box in expected_strips(params)]
    shield = db.Region(cell.begin_shapes_rec(layout.layer(*CONDUCTORS[layer])))
    shield.merge()
    nets = Nets(layout, cell)
    vss = {cluster for cluster, names in nets.labels.items() if "VSS" in names}
    findings = []
    if not floating and not vss:
        findings.append(f"{name} has no VSS label on any metal, so no strip can be tied to VSS")

    # Presence, and the nets of the pieces of metal inside each strip
    pieces = {}
    for k, (box, strip) in enumerate(zip(expected_strips(params), strips), 1):
        where = f"strip {k} of {len(strips)} at {show(box)}"
        drawn = strip & shield
        lacking = (strip.area() - drawn.area()) * dbu * dbu
        if drawn.is_empty():
            findings.append(f"{where} is missing")
            continue
        if lacking > 1e-9:
            findings.append(f"{where} is cut: {lacking:.4g} of {strip.area() * dbu * dbu:.4g} um2 lack {layer}")
        pieces[k] = (where, [nets.net_of(layer, inside_point(one, dbu)) for one in drawn.each_merged()])

    # Connections
    for k, (where, found) in pieces.items():
        if floating:
            reasons = floating_faults(k, pieces, strips[k - 1], nets, layer)
            if reasons:
                findings.append(f"{where} is connected where it must float: {'; '.join(reasons)}")
            continue
        untied = {net.cluster_id for net in found} - vss
        if untied:
            named = sorted({label for cluster in untied for label in nets.labels.get(cluster, ())})
            findings.append(f"{where} is not tied to VSS: " + (f"its net is {', '.join(named)}" if named else "it is unconnected"))

    # A short on the VSS net is one fault, however many strips it reaches.
    joined = sorted({label for cluster in vss for label in nets.labels[cluster]} - {"VSS"})
    if not floating and joined:
        findings.append(f"{name}: VSS, which the strips are tied to, is joined to {', '.join(joined)}")

    state = "floating" if floating else "tied to VSS"
    return findings, f"{name}, {len(strips)} strips {state}"


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m checks.shield_check CELL.gds CELL.params.json", file=sys.stderr)
        return 2
    result = guarded("shield_check", check, argv[1], argv[2])
    if result is None:
        return 2
    findings, summary = result
    for finding in findings:
        print(f"shield_check: {finding}")
    if findings:
        print(f"shield_check: FAIL {summary}: {len(findings)} fault{'s' * (len(findings) > 1)}")
        return 1
    print(f"shield_check: PASS {summary}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
