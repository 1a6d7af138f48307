"""The CACE datasheet's figures held to signoff's values.csv at one corner"""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/lna.toml"
VALUES = "build/signoff/lna/spec/values.csv"
TYPICAL = "tt"
COLUMNS = {"row", "where", "value", "unit", "netlist"}

# Rows in dB are held to 0.2 dB, all others to 2% of signoff's figure.
DECIBELS = {"dB", "dBm"}
DECIBEL_TOLERANCE = 0.2
RELATIVE_TOLERANCE = 0.02

# The two-tone bench, which CI does not run
TWO_TONE = {"ip3"}

PLACE = re.compile(r"(\w+)((?: \w+=\S+)*)(?: sample (\d+))?")
LAYOUT_PLACE = re.compile(r"the bounding box of \w+")


class CompareError(Exception):
    pass


def load(config):
    try:
        with open(ROOT / config, "rb") as file:
            return tomllib.load(file)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CompareError(f"{config} not readable: {error}") from None


def specification(config=CONFIG):
    """(corners, rows) of CONFIG and the files it includes, includes first."""
    data = load(config)
    corners, rows = specification(data["include"]) if "include" in data else ([], [])
    corners = corners + data.get("corner", [])
    rows = rows + data.get("spec", [])
    names = [corner["name"] for corner in corners]
    if len(set(names)) != len(names):
        raise CompareError(f"{config} names a corner twice")
    if len({row["name"] for row in rows}) != len(rows):
        raise CompareError(f"{config} names a row twice")
    return corners, rows


def row_corners(row, corners):
    """The corners where signoff judges ROW."""
    if "corners" in row:
        return row["corners"]
    return [TYPICAL] if row.get("samples") else [corner["name"] for corner in corners]


def expected_rows(config=CONFIG, corner=TYPICAL, cheap=False):
    """Rows with a figure at CORNER; cheap leaves out the mismatch and two-tone rows."""
    corners, rows = specification(config)
    chosen = []
    for row in rows:
        if corner not in row_corners(row, corners):
            continue
        if cheap and (row.get("samples") or row["figure"].split(".")[0] in TWO_TONE):
            continue
        chosen.append(row)
    return chosen


def read_figures(path):
    """{(row, where, netlist): (value, unit)} of a values.csv written by signoff or the datasheet."""
    try:
        with open(path, newline="") as file:
            lines = list(csv.DictReader(file))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise CompareError(f"{path} not readable: {error}") from None
    if not lines:
        raise CompareError(f"{path} holds no figure")
    if not COLUMNS <= set(lines[0]):
        raise CompareError(f"{path} has not the columns {', '.join(sorted(COLUMNS))}")

    figures = {}
    for line in lines:
        if None in line.values() or None in line:
            raise CompareError(f"{path}: a line with a missing or extra column near {line.get('row')}")
        try:
            value = float(line["value"])
        except ValueError:
            raise CompareError(f"{path}: {line['row']} at '{line['where']}' is '{line['value']}', not a number") from None
        if not math.isfinite(value):
            raise CompareError(f"{path}: {line['row']} at '{line['where']}' is {line['value']}")
        key = (line["row"], line["where"], line["netlist"])
        if key in figures:
            raise CompareError(f"{path}: {line['row']} at '{line['where']}' on {line['netlist']} is given twice")
        figures[key] = (value, line["unit"])
    return figures


def place(where):
    """(corner or None for a layout figure, sample or None)"""
    if LAYOUT_PLACE.fullmatch(where):
        return None, None
    match = PLACE.fullmatch(where)
    if not match:
        raise CompareError(f"unreadable place '{where}'")
    return match.group(1), int(match.group(3)) if match.group(3) else None


def at_corner(figures, row, corner, netlist, source):
    """{where: (value, unit)} of ROW at CORNER; samples apart."""
    found = {}
    for (name, where, view), figure in figures.items():
        if name != row or view != netlist:
            continue
        at, _ = place(where)
        if at is None or at == corner:
            found[where] = figure
    if not found:
        raise CompareError(f"{row}: no {source} figure at {corner} on the {netlist} netlist")
    return found


def worst(row, values):
    """The worst of several samples against the row's limit."""
    if "max" in row and "min" in row:
        raise CompareError(f"{row['name']}: a row with both limits has no single worst sample")
    if "max" in row:
        return max(values)
    if "min" in row:
        return min(values)
    raise CompareError(f"{row['name']}: no limit to pick a worst sample by")


def tolerance(unit, reference):
    if unit in DECIBELS:
        return DECIBEL_TOLERANCE, f"{DECIBEL_TOLERANCE:g} dB"
    return RELATIVE_TOLERANCE * abs(reference), f"{RELATIVE_TOLERANCE:.0%}"


def pairs(row, datasheet, signoff, corner, netlist):
    """[(where, datasheet value, signoff value, unit)] of one row."""
    ours = at_corner(datasheet, row["name"], corner, netlist, "datasheet")
    theirs = at_corner(signoff, row["name"], corner, netlist, "signoff")
    units = {unit for _, unit in ours.values()} | {unit for _, unit in theirs.values()}
    if len(units) != 1:
        raise CompareError(f"{row['name']}: units differ: {', '.join(sorted(units))}")
    unit = units.pop()

    sampled = [place(where)[1] is not None for where in list(ours) + list(theirs)]
    if any(sampled):
        if not all(sampled):
            raise CompareError(f"{row['name']}: samples on one side only")
        for side, found in (("datasheet", ours), ("signoff", theirs)):
            if len(found) != row.get("samples"):
                raise CompareError(f"{row['name']}: {len(found)} {side} samples at {corner}, "
                                   f"the row has {row.get('samples')}")
        return [(f"{corner}, worst of {len(ours)} samples", worst(row, [value for value, _ in ours.values()]),
                 worst(row, [value for value, _ in theirs.values()]), unit)]

    if set(ours) != set(theirs):
        only = sorted(set(ours) ^ set(theirs))
        raise CompareError(f"{row['name']}: places on one side only: {', '.join(only)}")
    return [(where, ours[where][0], theirs[where][0], unit) for where in sorted(ours)]


def compare(datasheet, signoff, rows, corner=TYPICAL, netlist="layout"):
    """(lines, misses): one line per figure, and how many lie outside their tolerance."""
    lines, misses = [], 0
    for row in rows:
        for where, ours, theirs, unit in pairs(row, datasheet, signoff, corner, netlist):
            allowed, rule = tolerance(unit, theirs)
            difference = ours - theirs
            within = abs(difference) <= allowed
            misses += not within
            lines.append((row["name"], where, unit, ours, theirs, difference, rule, "within" if within else "MISS"))
    return lines, misses


def table(lines):
    head = ("row", "where", "unit", "datasheet", "signoff", "difference", "tolerance", "verdict")
    cells = [head] + [(name, where, unit, f"{ours:.6g}", f"{theirs:.6g}", f"{difference:+.3g}", rule, verdict)
                      for name, where, unit, ours, theirs, difference, rule, verdict in lines]
    widths = [max(len(line[i]) for line in cells) for i in range(len(head))]
    return "\n".join("  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in cells)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--datasheet", required=True, help="figures.csv of a datasheet run")
    parser.add_argument("--signoff", default=VALUES, help="values.csv of signoff run signoff/lna.toml")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--corner", default=TYPICAL)
    parser.add_argument("--netlist", default="layout", help="the netlist both sides name, layout for the extracted LNA")
    parser.add_argument("--cheap", action="store_true", help="leave out the mismatch and two-tone rows, as CI does")
    args = parser.parse_args(argv)
    try:
        rows = expected_rows(args.config, args.corner, args.cheap)
        lines, misses = compare(read_figures(args.datasheet), read_figures(args.signoff), rows, args.corner,
                                args.netlist)
    except CompareError as error:
        print(f"datasheet_compare: {error}", file=sys.stderr)
        return 2
    print(table(lines))
    verdict = "held to signoff" if not misses else "NOT held to signoff"
    print(f"datasheet_compare: {len(lines) - misses} of {len(lines)} figures at {args.corner} within tolerance, {verdict}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
