#!/usr/bin/env python3
"""Guard ring closure check: python3 -m checks.ring_check CELL.gds [CELL.gds ...]"""

import sys

import klayout.db as db

from lomprim.layout_nets import guarded, CONDUCTORS, VIAS, CannotCheck, read_cell

PSD, NWELL = (14, 0), (31, 0)

# Magic's squares-grid leaves up to 0.335 um between the contacts where two tiles of a stripe
# meet in the reference cells, and one missing contact leaves 0.52 um; gaps up to 0.5 um bridge.
CONTACT_BRIDGE = 0.5


def region(layout, cell, layer):
    found = db.Region(cell.begin_shapes_rec(layout.layer(*layer)))
    found.merge()
    return found


def holes(loop):
    """The openings of the loop's polygons; empty where none is closed."""
    inside = db.Region()
    for polygon in loop.each():
        for hole in range(polygon.holes()):
            inside.insert(db.Polygon(list(polygon.each_point_hole(hole))))
    inside.merge()
    return inside


def check(gds):
    """The cell's verdict line and whether it passed; CannotCheck where it can't be judged."""
    layout, cell = read_cell(gds)
    name, dbu = cell.name, layout.dbu
    activ = region(layout, cell, CONDUCTORS["activ"])
    psd, nwell = region(layout, cell, PSD), region(layout, cell, NWELL)

    # Substrate taps carry pSD outside the well; well taps sit in the well without it.
    taps = {"p": (activ & psd) - nwell, "n": (activ & nwell) - psd}
    kinds = [kind for kind, tap in taps.items() if not tap.is_empty()]
    if not kinds:
        raise CannotCheck(f"{name} has no tap diffusion, so no guard ring")
    tap = taps["p"] + taps["n"]
    tap.merge()
    gates = region(layout, cell, CONDUCTORS["gatpoly"]) & activ
    if gates.is_empty():
        raise CannotCheck(f"{name} has no gate (GatPoly over Activ), so no device to enclose")

    # Each part of the ring as drawn, contacts bridged into a stripe
    contacts = region(layout, cell, VIAS["cont"][0]).inside(tap)
    stripe = contacts.sized(round(CONTACT_BRIDGE / 2 / dbu))
    stripe.merge()
    metal1 = region(layout, cell, CONDUCTORS["metal1"]).interacting(tap)
    parts = {"tap": tap, "contact stripe": stripe, "metal1": metal1}

    # Closure, and every gate inside
    count = gates.count()
    faults = {}
    for part, loop in parts.items():
        inside = holes(loop)
        if inside.is_empty():
            faults.setdefault(("not closed in", ""), []).append(part)
            continue
        outside = gates.not_inside(inside).count()
        if outside:
            faults.setdefault(("closed in", f" with {outside} of {count} gates outside"), []).append(part)

    ring = " and ".join(kinds) + (" rings" if len(kinds) > 1 else " ring")
    if not faults:
        return f"{name} PASS: {ring} closed in tap, contact stripe and metal1 around {count} gates", True
    found = "; ".join(f"{state} {and_list(where)}{outside}" for (state, outside), where in faults.items())
    return f"{name} MISS: {ring} {found}", False


def and_list(words):
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def main(argv):
    if len(argv) < 2:
        print("usage: python3 -m checks.ring_check CELL.gds [CELL.gds ...]", file=sys.stderr)
        return 2
    missed, broken = 0, 0
    for gds in argv[1:]:
        result = guarded("ring_check", check, gds)
        if result is None:
            broken += 1
            continue
        line, passed = result
        print(f"ring_check: {line}")
        missed += not passed

    total = len(argv) - 1
    if broken:
        print(f"ring_check: ERROR {broken} of {total} cells could not be checked, {missed} missed")
        return 2
    if missed:
        print(f"ring_check: FAIL {missed} of {total} cells missed")
        return 1
    print(f"ring_check: PASS {total} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
