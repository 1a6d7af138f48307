"""Gate contact count of MOS primitives: python3 -m checks.gate_contacts CELL.gds CELL.params.json [...]"""

import sys

import klayout.db as db

from lomprim.layout_nets import guarded, read_json, CONDUCTORS, VIAS, CannotCheck, Nets, read_cell

# The gates each maker labels, and the label its dummies are tied to
GATES = {"mos_in_ring": ("G",), "diffpair_in_ring": ("GA", "GB")}
DUMMY_NET = "S"
FIELDS = {"mos_in_ring": ("fingers", "gate_ends", "dummies", "rows"), "diffpair_in_ring": ("fingers", "dummies", "rows")}
MINIMUM = {"fingers": 1, "gate_ends": 1, "dummies": 0, "rows": 1}


def read_params(path):
    params = read_json(path)
    if not isinstance(params.get("cell"), str) or not params["cell"]:
        raise CannotCheck(f"parameter file {path} names no cell")
    if params.get("maker") not in FIELDS:
        raise CannotCheck(f"parameter file {path}: maker must be one of {', '.join(FIELDS)}, got {params.get('maker')!r}")

    missing = [name for name in FIELDS[params["maker"]] if name not in params]
    if missing:
        raise CannotCheck(f"parameter file {path} lacks {', '.join(missing)}")
    for name in FIELDS[params["maker"]]:
        value = params[name]
        if isinstance(value, bool) or not isinstance(value, int) or value < MINIMUM[name]:
            raise CannotCheck(f"parameter file {path}: {name} must be a whole number from {MINIMUM[name]}, got {value!r}")

    # The pair generator contacts every finger at both ends.
    if params["maker"] == "diffpair_in_ring":
        params["gate_ends"] = 2
    if params["gate_ends"] not in (1, 2):
        raise CannotCheck(f"parameter file {path}: gate_ends must be 1 or 2, got {params['gate_ends']}")
    return params


def expected_ends(gate_ends, row):
    """Every second row is mirrored, so a one-ended gate has its contacts at the bottom there."""
    if gate_ends == 2:
        return ("top", "bottom")
    return ("top",) if row % 2 == 0 else ("bottom",)


def channels_of(layout, cell):
    """Every piece of GatPoly over Activ with its row, left to right in rows from the bottom."""
    poly = db.Region(cell.begin_shapes_rec(layout.layer(*CONDUCTORS["gatpoly"]))).merged()
    activ = db.Region(cell.begin_shapes_rec(layout.layer(*CONDUCTORS["activ"]))).merged()
    boxes = [piece.bbox() for piece in (poly & activ).each_merged()]
    spans = sorted({(box.bottom, box.top) for box in boxes})
    rows = {span: number for number, span in enumerate(spans)}
    channels = [{"box": box, "row": rows[(box.bottom, box.top)]} for box in boxes]
    channels.sort(key=lambda channel: (channel["row"], channel["box"].left))
    return channels, poly, activ


def poly_contacts(layout, cell, poly, activ, fingers):
    """Cont on each finger's own poly; a contact on poly shared by fingers goes to the nearest one."""
    cont = db.Region(cell.begin_shapes_rec(layout.layer(*VIAS["cont"][0]))).merged()
    on_poly = cont.inside(poly).not_interacting(activ)
    owners = {}
    for finger in fingers:
        own_poly = poly.interacting(db.Region(finger["box"]))
        for contact in on_poly.interacting(own_poly).each_merged():
            owners.setdefault(contact.bbox(), []).append(finger)
    for contact, candidates in owners.items():
        centre = contact.center()
        nearest = min(candidates, key=lambda finger: finger["box"].center().distance(centre))
        if centre.y > nearest["box"].top:
            nearest["ends"]["top"] += 1
        elif centre.y < nearest["box"].bottom:
            nearest["ends"]["bottom"] += 1


def check(gds, params_path):
    """Returns the cell's summary and findings; raises CannotCheck where it can't judge."""
    params = read_params(params_path)
    layout, cell = read_cell(gds, params["cell"])
    name, dbu, gates = params["cell"], layout.dbu, GATES[params["maker"]]
    channels, poly, activ = channels_of(layout, cell)
    if not channels:
        raise CannotCheck(f"{name} has no GatPoly across Activ, so no finger to judge")

    # Fingers by the label their poly reaches: a gate, the dummies' tie, or none
    nets = Nets(layout, cell)
    if params["dummies"] and not any(DUMMY_NET in labels for labels in nets.labels.values()):
        raise CannotCheck(f"{name} has no {DUMMY_NET} label, so dummies can't be told from fingers")
    findings, fingers, dummies = [], {gate: [] for gate in gates}, 0
    for channel in channels:
        point = channel["box"].center().to_dtype(dbu)
        labels = nets.labels.get(nets.net_of("gatpoly", point).cluster_id, set())
        reached = [gate for gate in gates if gate in labels]
        if reached:
            fingers[reached[0]].append(dict(channel, ends={"top": 0, "bottom": 0}))
        elif DUMMY_NET in labels:
            dummies += 1
        else:
            findings.append(f"{name}: poly across Activ at x = {point.x:.3f} um in row {channel['row'] + 1} "
                            f"reaches neither {' nor '.join(gates)} nor {DUMMY_NET}")

    # Counts against the parameters
    for gate in gates:
        if len(fingers[gate]) != params["fingers"]:
            findings.append(f"{name} has {len(fingers[gate])} {gate} fingers where its parameters say {params['fingers']}")
    expected_dummies = 2 * params["dummies"] * params["rows"]
    if dummies != expected_dummies:
        findings.append(f"{name} has {dummies} dummies tied to {DUMMY_NET} where its parameters say {expected_dummies}")

    # Poly contacts at each end of each finger
    every = [finger for gate in gates for finger in fingers[gate]]
    poly_contacts(layout, cell, poly, activ, every)
    gate_ends = params["gate_ends"]
    for gate in gates:
        for number, finger in enumerate(fingers[gate], 1):
            where = (f"{name} {gate} finger {number} of {len(fingers[gate])} at x = "
                     f"{finger['box'].center().x * dbu:.3f} um in row {finger['row'] + 1}")
            wanted = expected_ends(gate_ends, finger["row"])
            for end, count in finger["ends"].items():
                if end in wanted and not count:
                    findings.append(f"{where} has no poly contact at its {end} end")
                elif end not in wanted and count:
                    findings.append(f"{where} has a poly contact at its {end} end, where gate_ends {gate_ends} puts none")

    found = ", ".join(f"{len(fingers[gate])} {gate} fingers of {params['fingers']}" for gate in gates)
    contacted = {end: sum(1 for finger in every if finger["ends"][end]) for end in ("top", "bottom")}
    summary = (f"{name}: {found}, {dummies} dummies of {expected_dummies}, gate_ends {gate_ends}, "
               f"ends contacted top {contacted['top']}, bottom {contacted['bottom']}")
    return summary, findings


def main(argv):
    if len(argv) < 3 or len(argv) % 2 == 0:
        print("usage: python3 -m checks.gate_contacts CELL.gds CELL.params.json [CELL.gds CELL.params.json ...]", file=sys.stderr)
        return 2
    missed, failed = [], []
    for gds, params in zip(argv[1::2], argv[2::2]):
        result = guarded("gate_contacts", check, gds, params)
        if result is None:
            failed.append(gds)
            continue
        summary, findings = result
        print(f"gate_contacts: {summary}")
        for finding in findings:
            print(f"gate_contacts: {finding}")
        if findings:
            missed.append(summary.split(":")[0])

    cells = len(argv) // 2
    if failed:
        print(f"gate_contacts: ERROR {len(failed)} of {cells} cells could not be checked: {', '.join(failed)}"
              + (f"; missed in {', '.join(missed)}" if missed else ""))
        return 2
    if missed:
        print(f"gate_contacts: FAIL {len(missed)} of {cells} cells: {', '.join(missed)}")
        return 1
    print(f"gate_contacts: PASS {cells} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
