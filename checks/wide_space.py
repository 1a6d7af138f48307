#!/usr/bin/env python3
"""The kit's wide-line space rules on each layout: python3 -m checks.wide_space CELL.gds [CELL.gds ...]"""

import argparse
import json
import os
import sys
from pathlib import Path

import klayout.db as db

from lomprim.layout_nets import CONDUCTORS, CannotCheck, cells_verdict, guarded, read_cell

RULE_VALUES = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"

# Rule, layer and the keys of its space, width and run in the kit's rule values
RULES = (
    ("M1.e", "metal1", "M1_e"), ("M1.f", "metal1", "M1_f"),
    *((f"M{level}.{rule}", f"metal{level}", f"Mn_{rule}") for level in range(2, 6) for rule in "ef"),
)

PLACES = 10


def rule_values(path=None):
    """Each rule with its layer and its space, width and run in um, from the kit's rule values."""
    if path is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise CannotCheck("PDK_ROOT is not set")
        path = Path(root) / RULE_VALUES
    try:
        values = json.loads(Path(path).read_text())["drc_rules"]
    except FileNotFoundError:
        raise CannotCheck(f"no rule values {path}") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError, KeyError, TypeError) as error:
        raise CannotCheck(f"rule values {path} are unreadable: {type(error).__name__}: {error}") from None

    rules = []
    for rule, layer, key in RULES:
        try:
            space, width, run = (float(values[name]) for name in (key, f"{key}_w", f"{key}_cr"))
        except (KeyError, TypeError, ValueError) as error:
            raise CannotCheck(f"rule values {path} give no space, width and run for {rule}: {error}") from None
        if not (space > 0 and width > 0 and run > 0):
            raise CannotCheck(f"rule values {path} give {rule} a space {space}, width {width} and run {run}")
        rules.append((rule, layer, space, width, run))
    return rules


def units(value, dbu, what):
    """VALUE um in database units, which must be whole."""
    count = value / dbu
    if abs(count - round(count)) > 1e-6:
        raise CannotCheck(f"{what} of {value} um is not a whole number of {dbu} um database units")
    return round(count)


def overlap(segment, other):
    """Length of SEGMENT's projection onto OTHER that lies within OTHER, both axis-parallel."""
    axis = 0 if segment.dy() == 0 else 1
    low, high = sorted((segment.p1.x, segment.p2.x) if axis == 0 else (segment.p1.y, segment.p2.y))
    other_low, other_high = sorted((other.p1.x, other.p2.x) if axis == 0 else (other.p1.y, other.p2.y))
    return max(0, min(high, other_high) - max(low, other_low))


def wide_run(edge, other, wide_edges):
    """The run of EDGE along a wide line's side, projected onto OTHER, in database units."""
    return sum(overlap(part, other) for part in (db.Edges([edge]) & wide_edges).merged().each())


def findings(region, dbu, space, width, run):
    """The close pairs on one merged layer: their space and their middle, in um."""
    if not region.non_rectilinear().is_empty():
        raise CannotCheck("the layer has edges off the axes, which this check does not measure")
    half = units(width / 2, dbu, "half the width")
    space_units = units(space, dbu, "the space")
    run_units = units(run, dbu, "the run")
    wide = region.sized(-half).sized(half)
    wide_edges = wide.edges().merged()

    # Spaces and notches under SPACE with a run of more than RUN, then kept where one side is wide
    pairs = region.space_check(space_units, False, db.Metrics.Projection, None, run_units + 1, None)
    found = []
    for pair in pairs.each():
        first, second = pair.first, pair.second
        if max(wide_run(first, second, wide_edges), wide_run(second, first, wide_edges)) > run_units:
            middle = pair.bbox().center()
            found.append((pair.distance() * dbu, middle.x * dbu, middle.y * dbu))
    return sorted(found, key=lambda item: (item[1], item[2]))


def check(gds, rules):
    """The cell and its findings by rule."""
    cell = Path(gds).stem
    layout, top = read_cell(gds, cell)
    dbu = layout.dbu
    results = {}
    for rule, layer, space, width, run in rules:
        region = db.Region(top.begin_shapes_rec(layout.layer(*CONDUCTORS[layer]))).merged()
        try:
            results[rule] = findings(region, dbu, space, width, run)
        except CannotCheck as error:
            raise CannotCheck(f"{cell} {rule}: {error}") from None
    return cell, results


def judge(cell, results, rules):
    """The cell's lines: one for each rule it breaks with its places, or one that it passed."""
    limits = {rule: (space, width, run) for rule, _, space, width, run in rules}
    lines = []
    for rule, found in results.items():
        if not found:
            continue
        space, width, run = limits[rule]
        closest = min(item[0] for item in found)
        places = ", ".join(f"({x:g}, {y:g})" for _, x, y in found[:PLACES])
        more = f" and {len(found) - PLACES} more" if len(found) > PLACES else ""
        lines.append(f"{cell} FAIL {rule}: {len(found)} spaces under {space:g} um beside a line wider than "
                     f"{width:g} um over more than {run:g} um, the closest {closest:.3f} um, at {places}{more}")
    if not lines:
        return [f"{cell} PASS {len(results)} rules"], True
    return lines, False


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("layouts", nargs="+", type=Path, help="GDS files named after their top cell, CELL.gds")
    parser.add_argument("--rule-values", type=Path, help="the kit's rule values, by default from PDK_ROOT")
    args = parser.parse_args(argv)

    total = len(args.layouts)
    rules = guarded("wide_space", rule_values, args.rule_values)
    if rules is None:
        return cells_verdict("wide_space", total, 0, total)

    failed, broken = 0, 0
    for gds in args.layouts:
        result = guarded("wide_space", check, gds, rules)
        if result is None:
            broken += 1
            continue
        lines, passed = judge(*result, rules)
        for line in lines:
            print(f"wide_space: {line}")
        failed += not passed

    return cells_verdict("wide_space", total, failed, broken)


if __name__ == "__main__":
    sys.exit(main())
