#!/usr/bin/env python3
"""The extracted LNA's output noise at 1 GHz by device group, from ngspice's noise generators one by one"""

import argparse
import math
import re
import sys
from pathlib import Path

from lomprim.ngspice import errors
from lomprim.spice_netlist import NetlistError, read_subckt

CELL = "lna"
DUT = "xdut"
BENCH = "noise_parts"
CORNERS = ("slow_hot", "slow_hot_fast_passives")
RAW = "noise_parts.raw"
CELLS = "cells.spice"
LOG = "run.log"
FREQUENCY = 1e9

SUM_TOLERANCE = 0.01
NF_TOLERANCE_DB = 0.01

# The bench's source is 100 ohm differential at 290 K, and its own resistors are noiseless.
BOLTZMANN = 1.380649e-23
SOURCE_KELVIN = 290.0
SOURCE_OHM = 100.0

SOURCE = "source"
FLOAT_TIES = "signoff's float ties"
WIRING = "wiring resistance"
GROUPS = (SOURCE, "MN", "MP", "mirror", "RF", "RS", "RB", "CC", "CN", WIRING, FLOAT_TIES)

INPUTS = {"INP", "INN"}
DRAINS = {"DP", "DN"}
OUTPUTS = {"OUTP", "OUTN"}
GATES = {"PGATE1", "PGATE2"}
BIAS = {"IBIAS", "MRMID"}

# Element kinds that make no noise in ngspice, and so have no contribution
NOISELESS = "CLEFGHVI"

TOTAL = "onoise_spectrum"
INPUT = "inoise_spectrum"
NF_LINE = re.compile(r"(?m)^\s*nf_db\s*=\s*(\S+)\s*$")


class BreakdownError(NetlistError):
    pass


def read_text(path, what):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise BreakdownError(f"{what} not readable: {error}") from error


# Raw file

def read_raw(path):
    """(name, value) of every variable of ngspice's ASCII raw file of one real point, in file order."""
    lines = read_text(path, "raw file").splitlines()
    for marker in ("Variables:", "Values:"):
        if lines.count(marker) != 1:
            raise BreakdownError(f"{path}: {lines.count(marker)} lines '{marker}', not one")
    start, values_start = lines.index("Variables:"), lines.index("Values:")

    header = {}
    for line in lines[:start]:
        key, colon, value = line.partition(":")
        if not colon:
            raise BreakdownError(f"{path}: garbled header line '{line}'")
        header[key.strip()] = value.strip()
    for key in ("Flags", "No. Variables", "No. Points"):
        if key not in header:
            raise BreakdownError(f"{path}: no '{key}' in the header")
    if header["Flags"] != "real":
        raise BreakdownError(f"{path}: flags '{header['Flags']}', not real")
    if header["No. Points"] != "1":
        raise BreakdownError(f"{path}: {header['No. Points']} points, not one")

    # Names hold spaces ("nr1_body thermal noise"), so the columns are split at tabs.
    names = []
    for line in lines[start + 1:values_start]:
        match = re.fullmatch(r"\s*(\d+)\t([^\t]+)\t(\S+)\s*", line)
        if not match or int(match.group(1)) != len(names):
            raise BreakdownError(f"{path}: garbled variable line '{line.strip()}'")
        names.append(match.group(2))
    if str(len(names)) != header["No. Variables"]:
        raise BreakdownError(f"{path}: {len(names)} variables listed, the header says {header['No. Variables']}")

    words = " ".join(lines[values_start + 1:]).split()
    if not words or words[0] != "0":
        raise BreakdownError(f"{path}: the values do not start with point 0")
    values = words[1:]
    if len(values) != len(names):
        raise BreakdownError(f"{path}: {len(values)} values for {len(names)} variables")
    rows = []
    for name, text in zip(names, values):
        try:
            value = float(text)
        except ValueError:
            raise BreakdownError(f"{path}: {name} = '{text}' is not a number") from None
        if not math.isfinite(value):
            raise BreakdownError(f"{path}: {name} = {text} is not a finite number")
        rows.append((name, value))
    return rows


def device_totals(rows, path):
    """{device total's name: value}. A name is a component when another variable's name plus '_' begins it."""
    names = {name for name, _ in rows}

    def parent(name):
        for match in re.finditer("_", name):
            if name[:match.start()] in names:
                return name[:match.start()]
        return None

    totals, components = {}, set()
    for name, value in rows:
        if not name.startswith("onoise_") or name == TOTAL:
            continue
        above = parent(name)
        if above:
            components.add(above)
        elif name in totals:
            raise BreakdownError(f"{path}: the device total {name} is listed twice")
        else:
            totals[name] = value

    # ngspice lists every generator of a device under its total; a total alone means a garbled list.
    alone = sorted(name for name in totals if name not in components)
    if alone:
        raise BreakdownError(f"{path}: {alone[0]} has no components; {len(alone)} such totals")
    return totals


def single(rows, name, path):
    found = [value for key, value in rows if key == name]
    if len(found) != 1:
        raise BreakdownError(f"{path}: {name} is listed {len(found)} times, not once")
    return found[0]


# Groups

def net(node):
    return node.partition("__")[0].upper()


def group_of(words):
    """The group of one element line of .subckt lna; an element that fits none is an error."""
    name = words[0]
    lower = name.lower()
    if lower.startswith("rfloat"):
        return FLOAT_TIES
    if lower.startswith("rw"):
        return WIRING
    plain = [word for word in words[1:] if "=" not in word]
    if lower.startswith("x") and len(plain) >= 3:
        model = plain[-1].lower()
        nets = {net(node) for node in plain[:-1]}
        ends = {net(node) for node in plain[:2]}
        if model == "sg13_lv_nmos":
            return "MN"
        if model == "sg13_lv_pmos":
            return "mirror" if nets & BIAS else "MP"
        if model == "rppd" and ends & INPUTS and ends & DRAINS:
            return "RF"
        if model == "rppd" and ends & OUTPUTS:
            return "RS"
        if model == "rhigh":
            return "RB"
        if model == "cap_cmim" and ends & GATES:
            return "CC"
        if model == "cap_cmim" and ends & INPUTS and ends & DRAINS:
            return "CN"
    raise BreakdownError(f"{name} ({' '.join(plain)}) fits no group")


def read_elements(path):
    """{lower-case name: words} of the element lines of .subckt lna."""
    ports, body = read_subckt(path, CELL)
    elements = {}
    for words in body:
        key = words[0].lower()
        if key.startswith("."):
            continue
        if key in elements:
            raise BreakdownError(f"{path}: two elements named {words[0]}")
        elements[key] = words
    return ports, elements


def groups(totals, elements, raw, cells):
    """{group: [device values]} with every contribution in xdut placed, and every noisy element found."""
    placed = {group: [] for group in GROUPS if group != SOURCE}
    seen = set()
    for name, value in totals.items():
        parts = name.split(".")
        if len(parts) < 3 or parts[1] != DUT:
            raise BreakdownError(f"{raw}: {name} lies outside {DUT}")
        instance = parts[2]
        if instance not in elements:
            raise BreakdownError(f"{raw}: {name} names no element of .subckt {CELL} in {cells}")
        if instance in seen:
            raise BreakdownError(f"{raw}: {instance} has more than one device total")
        seen.add(instance)
        placed[group_of(elements[instance])].append(value)

    missing = sorted(words[0] for key, words in elements.items() if key not in seen and key[0].upper() not in NOISELESS)
    if missing:
        raise BreakdownError(f"{raw}: no noise contribution of {missing[0]} of {cells}; {len(missing)} elements without one")
    return placed


# Figures

def source_squared(onoise, inoise):
    """The source's output noise density squared: 4 k T0 R through the gain onoise / inoise."""
    return 4 * BOLTZMANN * SOURCE_KELVIN * SOURCE_OHM * (onoise / inoise) ** 2


def bench_noise_figure(log, path):
    found = NF_LINE.findall(log)
    if len(found) != 1:
        raise BreakdownError(f"{path}: nf_db printed {len(found)} times, not once")
    try:
        value = float(found[0])
    except ValueError:
        raise BreakdownError(f"{path}: nf_db = '{found[0]}' is not a number") from None
    if not math.isfinite(value):
        raise BreakdownError(f"{path}: nf_db = {found[0]} is not a finite number")
    return value


def breakdown(folder, netlist):
    """The figures of one run folder: cells.spice, noise_parts.raw and run.log."""
    folder = Path(folder)
    raw, cells, log_path = folder / RAW, folder / CELLS, folder / LOG

    log = read_text(log_path, "run log")
    found = errors(log)
    if found:
        raise BreakdownError(f"{log_path}: ngspice reported {' | '.join(found[:3])}")
    nf_bench = bench_noise_figure(log, log_path)

    ports, elements = read_elements(cells)
    if (ports, elements) != read_elements(netlist):
        raise BreakdownError(f"{cells} holds another .subckt {CELL} than {netlist}")

    rows = read_raw(raw)
    frequency = single(rows, "frequency", raw)
    if not math.isclose(frequency, FREQUENCY, rel_tol=1e-9):
        raise BreakdownError(f"{raw}: the point lies at {frequency:g} Hz, not {FREQUENCY:g} Hz")
    onoise, inoise = single(rows, TOTAL, raw), single(rows, INPUT, raw)
    if onoise <= 0 or inoise <= 0:
        raise BreakdownError(f"{raw}: {TOTAL} = {onoise:g} and {INPUT} = {inoise:g}, where both must be positive")

    placed = groups(device_totals(rows, raw), elements, raw, cells)
    squares = {group: sum(value ** 2 for value in values) for group, values in placed.items()}
    source = source_squared(onoise, inoise)
    squares[SOURCE] = source
    counts = {group: len(values) for group, values in placed.items()}
    devices = sum(value for group, value in squares.items() if group != SOURCE)
    total = onoise ** 2 + source
    noise_figure = 10 * math.log10(total / source)
    return {
        "squares": squares,
        "counts": counts,
        "shares": {group: squares[group] / total for group in GROUPS},
        "onoise": onoise,
        "devices": devices,
        "ratio": devices / onoise ** 2,
        "nf_db": noise_figure,
        "nf_bench": nf_bench,
    }


def judge(result, sum_tolerance=SUM_TOLERANCE, nf_tolerance=NF_TOLERANCE_DB):
    """Whether the devices' squares sum to onoise squared, and the noise figure to the bench's, within the limits."""
    summed = abs(result["ratio"] - 1.0) <= sum_tolerance
    figure = abs(result["nf_db"] - result["nf_bench"]) <= nf_tolerance
    return summed, figure


# Report

def table(rows):
    widths = [max(len(row[index]) for row in rows) for index in range(len(rows[0]))]
    lines = []
    for number, row in enumerate(rows):
        cells = [row[0].ljust(widths[0])] + [text.rjust(width) for text, width in zip(row[1:], widths[1:])]
        lines.append("  ".join(cells).rstrip())
        if number == 0:
            lines.append("  ".join("-" * width for width in widths))
    return lines


def report(results, netlist):
    """The report's text, and whether every corner holds both checks."""
    corners = list(results)
    lines = [
        f"Generated by analyses/noise_breakdown.py through make noise-breakdown, on {netlist}.",
        "",
        f"Output noise of the LNA at {FREQUENCY / 1e9:g} GHz on the bench {BENCH}, from ngspice's noise generators",
        "one by one, summed in squares over each group of devices. A share is the group's part of the",
        f"output noise with the {SOURCE_OHM:g} ohm source's own noise at {SOURCE_KELVIN:g} K added, so the "
        "source's share is 1/F.",
        "",
    ]

    head = ["group", "devices"]
    for corner in corners:
        head += [f"{corner} %", "nV/rtHz"]
    rows = [head]
    first = results[corners[0]]
    for group in GROUPS:
        row = [group, "-" if group == SOURCE else str(first["counts"][group])]
        for corner in corners:
            result = results[corner]
            row += [f"{100 * result['shares'][group]:.2f}", f"{math.sqrt(result['squares'][group]) * 1e9:.4f}"]
        rows.append(row)
    total = ["sum of the shares", ""]
    for corner in corners:
        total += [f"{100 * sum(results[corner]['shares'].values()):.2f}", ""]
    rows.append(total)
    lines += table(rows)

    lines += ["", f"Checks: the devices' squares summed against onoise_spectrum squared within {100 * SUM_TOLERANCE:g}%,",
              f"and 10 log10(total/source) against the nf_db that the bench printed within {NF_TOLERANCE_DB:g} dB", ""]
    rows = [["corner", "onoise nV/rtHz", "devices nV/rtHz", "devices/onoise^2", "NF dB", "bench nf_db", "verdict"]]
    missed = []
    for corner in corners:
        result = results[corner]
        summed, figure = judge(result)
        if not summed:
            missed.append(f"{corner} sum")
        if not figure:
            missed.append(f"{corner} NF")
        verdict = "pass" if summed and figure else "MISS"
        rows.append([corner, f"{result['onoise'] * 1e9:.4f}", f"{math.sqrt(result['devices']) * 1e9:.4f}",
                     f"{result['ratio']:.5f}", f"{result['nf_db']:.4f}", f"{result['nf_bench']:.4f}", verdict])
    lines += table(rows)
    lines += ["", "verdict: pass" if not missed else f"verdict: MISS at {', '.join(missed)}"]
    return "\n".join(lines) + "\n", not missed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", type=Path, required=True, help="the LNA netlist that the bench ran, for the report")
    parser.add_argument("--runs", type=Path, required=True,
                        help="folder of the bench's run folders, CORNER/ with cells.spice, noise_parts.raw and run.log")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--report", type=Path, help="file to write the report to")
    args = parser.parse_args(argv)
    try:
        results = {corner: breakdown(args.runs / corner, args.netlist) for corner in args.corners}
    except NetlistError as error:
        print(f"noise_breakdown: {error}", file=sys.stderr)
        return 2
    text, passed = report(results, args.netlist)
    if args.report:
        args.report.parent.mkdir(parents=True, exist_ok=True)
        args.report.write_text(text)
    print(text, end="")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
