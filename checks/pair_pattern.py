#!/usr/bin/env python3
"""Differential pair finger order: python3 -m checks.pair_pattern CELL.gds PARAMS.json"""

import sys

import klayout.db as db

from lomprim.layout_nets import guarded, read_json, CONDUCTORS, CannotCheck, Nets, read_cell

# The pattern names the devices of successive two-finger units; ABBA is the common-centroid one.
PATTERNS = ("ABBA", "ABAB")
COMMON_CENTROID = ("ABBA",)

# Centroids of A and B may lie this far apart, as a share of the pair's diffusion width.
TOLERANCE = 0.01

DUMMY = "d"

# Sources and drains are probed this far outside a channel, in um.
SIDE_PROBE = 0.01

FIELDS = {"cell": str, "pattern": str, "fingers": int, "dummies": int, "rows": int}
LEAST = {"fingers": 1, "dummies": 0, "rows": 1}


def read_params(path):
    params = read_json(path)

    missing = [name for name in FIELDS if name not in params]
    if missing:
        raise CannotCheck(f"parameter file {path} lacks {', '.join(missing)}")
    for name, kind in FIELDS.items():
        value = params[name]
        if kind is int:
            if isinstance(value, bool) or not isinstance(value, int) or value < LEAST[name]:
                raise CannotCheck(f"parameter file {path}: {name} must be a whole number of at least {LEAST[name]}, "
                                  f"got {value!r}")
        elif not isinstance(value, str) or not value:
            raise CannotCheck(f"parameter file {path}: {name} must be a name, got {value!r}")
    if params["pattern"] not in PATTERNS:
        raise CannotCheck(f"parameter file {path}: pattern must be one of {', '.join(PATTERNS)}, "
                          f"got {params['pattern']!r}")
    if params["fingers"] % params["rows"]:
        raise CannotCheck(f"parameter file {path}: rows = {params['rows']} does not divide "
                          f"fingers = {params['fingers']}")
    return params


def expected_row(params):
    """Dummies, then units of two fingers named in turn by the pattern's letters, then dummies."""
    pattern = params["pattern"]
    units = params["fingers"] // params["rows"]
    active = "".join(pattern[unit % len(pattern)] * 2 for unit in range(units))
    return DUMMY * params["dummies"] + active + DUMMY * params["dummies"]


def centroid(polygons):
    """Area-weighted centroid of DPolygons without holes, in um, by the shoelace formula."""
    area = moment_x = moment_y = 0.0
    for polygon in polygons:
        points = list(polygon.each_point_hull())
        for here, following in zip(points, points[1:] + points[:1]):
            cross = here.x * following.y - following.x * here.y
            area += cross / 2
            moment_x += (here.x + following.x) * cross / 6
            moment_y += (here.y + following.y) * cross / 6
    if area == 0:
        return None
    return db.DPoint(moment_x / area, moment_y / area)


def centroid_gap(a_polygons, b_polygons, width):
    """Centroids of A and B, the distance between them, the tolerance, and whether it holds."""
    a, b = centroid(a_polygons), centroid(b_polygons)
    tolerance = TOLERANCE * width
    gap = a.distance(b)
    return a, b, gap, tolerance, gap <= tolerance


def rows_of_fingers(layout, cell):
    """Each diffusion row holding fingers, bottom to top: its width in um and its channels, left to right."""
    activ = db.Region(cell.begin_shapes_rec(layout.layer(*CONDUCTORS["activ"])))
    poly = db.Region(cell.begin_shapes_rec(layout.layer(*CONDUCTORS["gatpoly"])))
    activ.merge()
    channels = activ & poly
    rows = []
    for strip in activ.each():
        inside = channels.interacting(db.Region(strip))
        if inside.is_empty():
            continue
        fingers = sorted((piece.to_dtype(layout.dbu) for piece in inside.each()), key=lambda piece: piece.bbox().left)
        rows.append((strip.bbox().bottom, strip.bbox().width() * layout.dbu, fingers))
    rows.sort(key=lambda row: row[0])
    return [(width, fingers) for _, width, fingers in rows]


def split_diffusion(layout, cell):
    """Activ less GatPoly, so that the net reader sees sources and drains apart."""
    cell.flatten(True)
    index = layout.layer(*CONDUCTORS["activ"])
    diffusion = db.Region(cell.shapes(index)) - db.Region(cell.shapes(layout.layer(*CONDUCTORS["gatpoly"])))
    cell.shapes(index).clear()
    cell.shapes(index).insert(diffusion)


def show_labels(names):
    return "+".join(sorted(names)) or "unlabelled"


def check(gds, params_path):
    """Report lines with whether each is a fault, and the verdict's summary; CannotCheck where it can't judge."""
    params = read_params(params_path)
    layout, cell = read_cell(gds, params["cell"])
    pattern, name = params["pattern"], params["cell"]
    rows = rows_of_fingers(layout, cell)
    if not rows:
        raise CannotCheck(f"{name} has no finger: no GatPoly crosses Activ")
    split_diffusion(layout, cell)
    nets = Nets(layout, cell)

    def labels_at(layer, point):
        net = nets.net_at(layer, point)
        return None if net is None else nets.labels.get(net.cluster_id, set())

    # Device of each finger from its gate net, then its source and drain
    report, devices, drawn_rows = [], {"A": [], "B": []}, []
    for number, (_, fingers) in enumerate(rows, 1):
        letters = ""
        for k, finger in enumerate(fingers, 1):
            box = finger.bbox()
            where = f"finger {k} of row {number} at x = {box.center().x:g} um"
            gate = labels_at("gatpoly", box.center())
            if not gate:
                raise CannotCheck(f"the gate of {where} is on a net with no label")
            on = sorted({"GA", "GB"} & gate)
            if len(on) == 2:
                report.append((f"the gate of {where} is on both GA and GB", True))
                letters += "?"
                continue
            if not on:
                letters += DUMMY
                continue
            device = on[0][1]
            letters += device
            devices[device].append(finger)

            sides = [labels_at("activ", db.DPoint(x, box.center().y))
                     for x in (box.left - SIDE_PROBE, box.right + SIDE_PROBE)]
            wanted = [{"S"}, {f"D{device}"}]
            if sides not in (wanted, wanted[::-1]):
                shown = " and ".join("no diffusion" if side is None else show_labels(side) for side in sides)
                report.append((f"{where} has its gate on G{device}, so its sides must be S and D{device}; "
                               f"they are {shown}", True))
        drawn_rows.append(letters)

    # Order against the pattern, row by row
    expected = expected_row(params)
    if len(drawn_rows) != params["rows"]:
        report.append((f"{len(drawn_rows)} rows are drawn where the parameters call for {params['rows']}", True))
    for number, letters in enumerate(drawn_rows, 1):
        if letters == expected:
            report.append((f"row {number} of {len(drawn_rows)} drawn {letters}, as {pattern} calls for", False))
        else:
            report.append((f"row {number} of {len(drawn_rows)} drawn {letters} where {pattern} calls for {expected}",
                           True))

    # Centroids of the channel areas
    summary = f"{name} against pattern {pattern}"
    absent = [device for device in "AB" if not devices[device]]
    if absent:
        report.append((f"no finger of {' or '.join(absent)} is drawn, so no centroids are compared", True))
        return report, summary
    width = max(row_width for row_width, _ in rows)
    a, b, gap, tolerance, holds = centroid_gap(devices["A"], devices["B"], width)
    line = f"centroids of A at ({a.x:.4f}, {a.y:.4f}) um and B at ({b.x:.4f}, {b.y:.4f}) um are {gap:.4f} um apart"
    limit = f"{tolerance:.4f} um ({TOLERANCE:.0%} of the pair's {width:g} um width)"
    if pattern not in COMMON_CENTROID:
        report.append((f"{line}, not judged for {pattern}", False))
    else:
        report.append((f"{line}, {'within' if holds else 'past'} {limit}", not holds))
    return report, f"{summary}, centroids {gap:.4f} um apart"


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m checks.pair_pattern CELL.gds PARAMS.json", file=sys.stderr)
        return 2
    result = guarded("pair_pattern", check, argv[1], argv[2])
    if result is None:
        return 2
    report, summary = result
    for line, _ in report:
        print(f"pair_pattern: {line}")
    faults = sum(fault for _, fault in report)
    if faults:
        print(f"pair_pattern: FAIL {summary}: {faults} fault{'s' * (faults > 1)}")
        return 1
    print(f"pair_pattern: PASS {summary}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
