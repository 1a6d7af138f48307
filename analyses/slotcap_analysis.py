#!/usr/bin/env python3
"""C, series R and Q of the extracted lomprim_slotcap and lomprim_cmim_ref against hand estimates."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

from lomprim.ngspice import kit_folder, run_ngspice
from lomprim.plate_mesh import Mesh
from lomprim.sizes import SIZES
from lomprim.spice_netlist import NetlistError, read_subckt, spice_value

FREQUENCIES = (1e9, 5e9)
TOLERANCE = 0.25
EPS0 = 8.8541878e-18  # F/um

# SG13G2 Process Specification, Rev. 1.2, typical values
EPS_R = 4.1  # oxide between the metals, Fig. 1.1.2 in section 1.1
TILD = 0.54  # TILD3 and TILD4 in um, section 2.16
TMET = 0.49  # TMET3 to TMET5 in um, section 2.16
RSMET = 0.088  # RSMET3 to RSMET5 in ohm per square, section 2.13
RVIA = 9.0  # RVIA3 and RVIA4 in ohm per via, section 2.14
CMIMA = SIZES["mim_carea"] / 1e15  # F/um2, section 2.12
CMIMP = SIZES["mim_cperi"] / 1e15  # F/um of MIM perimeter, section 2.12

# Via arrays as Magic cuts them (squares-grid 5 190 220 for VIA3 and VIA4 in the kit's cifoutput)
VIA_BORDER = 0.005
VIA_SIZE = 0.19
VIA_SPACE = 0.22

# Plate segments along the signal in the netlist with plate resistance
SEGMENTS = 40

# Plates and vias of the mesh, by the number of plates
MESH_METALS = {2: ("metal3", "metal4"), 3: ("metal3", "metal4", "metal5")}
MESH_VIAS = {2: (), 3: ("via3", "via4")}

# Rows whose miss is known and kept in view, with the reason
LISTED = {}

# Rows printed beside the others and not judged, with the reason
INFORMATION = {
    "slotcap R as extracted": "Magic writes no resistor for lomprim_slotcap, and the plate mesh row stands in",
}


class AnalysisError(NetlistError):
    pass


# Geometry of the reference instances

def read_params(path):
    try:
        params = json.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError) as error:
        raise AnalysisError(f"parameter file not readable: {error}") from error
    except json.JSONDecodeError as error:
        raise AnalysisError(f"parameter file {path} is not JSON: {error}") from error
    wanted = {
        "lomprim_slotcap": ("w", "l", "slot_w", "plates", "slots", "slot_enclosure", "m4_gap", "island",
                            "via_inset", "tab"),
        "lomprim_cmim_ref": ("w", "l"),
    }
    if not isinstance(params, dict):
        raise AnalysisError(f"parameter file {path} holds no object")
    for cell, names in wanted.items():
        values = params.get(cell)
        if not isinstance(values, dict):
            raise AnalysisError(f"parameter file {path} has no {cell}")
        for name in names:
            value = values.get(name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not value >= 0:
                raise AnalysisError(f"{cell} {name} = {value!r} in {path} is not a length or count")
    slotcap = params["lomprim_slotcap"]
    if slotcap["plates"] not in (2, 3):
        raise AnalysisError(f"lomprim_slotcap plates = {slotcap['plates']} is neither 2 nor 3")
    if slotcap["w"] - slotcap["slots"] * slotcap["slot_w"] <= 0 or slotcap["l"] <= 2 * slotcap["slot_enclosure"]:
        raise AnalysisError("lomprim_slotcap slots leave no metal")
    return params


def width_pieces(g):
    """(x0, x1, metal width) along the plate: solid frame, slotted part, solid frame."""
    frame = g["slot_enclosure"]
    strips = g["w"] - g["slots"] * g["slot_w"]
    return [(0.0, frame, g["w"]), (frame, g["l"] - frame, strips), (g["l"] - frame, g["l"], g["w"])]


def along(g, x0, x1, value):
    """Integral of value(width) over x0..x1 of the plate."""
    total = 0.0
    for a, b, width in width_pieces(g):
        low, high = max(a, x0), min(b, x1)
        if high > low:
            total += (high - low) * value(width)
    return total


def plate_resistance(g, x0=0.0, x1=None):
    return RSMET * along(g, x0, g["l"] if x1 is None else x1, lambda width: 1.0 / width)


def via_count(length, width):
    pitch = VIA_SIZE + VIA_SPACE
    rows = math.floor((length - 2 * VIA_BORDER + VIA_SPACE) / pitch + 1e-9)
    columns = math.floor((width - 2 * VIA_BORDER + VIA_SPACE) / pitch + 1e-9)
    return max(rows, 0) * max(columns, 0)


def tab_resistance(g):
    """PLUS at the Metal3 plate edge to the Metal5 plate edge: Metal3 tab, Via3, Metal4 island, Via4, Metal5 tab."""
    length = g["w"] - 2 * g["via_inset"]
    width = g["island"] / 2 - 2 * g["via_inset"]
    vias = via_count(length, width)
    if vias == 0:
        raise AnalysisError("the island holds no via")

    # Metal3 from the plate edge to the Via3 column, the island between the columns, Metal5 back to the edge
    metal = (g["m4_gap"] + 0.75 * g["island"]) + 0.5 * g["island"] + (g["m4_gap"] + 0.25 * g["island"])
    return 2 * RVIA / vias, RSMET * metal / g["w"], vias


def slotcap_r_estimate(g):
    """Series R for uniform displacement current, PLUS fed from the left and MINUS from the right.

    A plate fed from one end gives a third of its end-to-end resistance. The two equal gaps, not
    the resistances, split the current between the PLUS plates, so their branches add as a
    quarter of their sum rather than in parallel.
    """
    plate = plate_resistance(g)
    parts = {"Metal4 plate (MINUS), a third of end to end": plate / 3}
    if g["plates"] == 2:
        parts["Metal3 plate (PLUS), a third of end to end"] = plate / 3
    else:
        vias, metal, count = tab_resistance(g)
        parts["Metal3 plate (PLUS), a quarter of a third"] = plate / 3 / 4
        parts["Metal5 plate (PLUS), a quarter of a third"] = plate / 3 / 4
        parts[f"Via3 and Via4 columns of {count} each, a quarter"] = vias / 4
        parts["Metal3, Metal4 and Metal5 tabs, a quarter"] = metal / 4
    total = sum(parts.values())
    parts["one plate end to end, for reference"] = plate
    return total, parts


def slotcap_c_estimate(g):
    """Parallel plate plus circular-arc fringe per gap, and the Metal4 island's side wall."""
    eps = EPS_R * EPS0
    d, t = TILD, TMET
    slot_l = g["l"] - 2 * g["slot_enclosure"]
    overlap = g["w"] * g["l"] - g["slots"] * g["slot_w"] * slot_l
    slot_edges = 2 * g["slots"] * slot_l
    outer_edges = 2 * g["l"]
    run_on_edges = 2 * g["w"]
    slot_reach = min(g["slot_w"] / 2, d / 2 + t)
    gaps = g["plates"] - 1
    parts = {
        "overlap": gaps * eps / d * overlap,
        "fringe along the slots": gaps * eps / math.pi * max(math.log(slot_reach / (d / 2)), 0.0) * slot_edges,
        "fringe at the aligned outer edges": gaps * eps / math.pi * math.log((d / 2 + t) / (d / 2)) * outer_edges,
        "fringe where one plate runs on": gaps * 2 * eps / math.pi * math.log((d + t) / d) * run_on_edges,
    }
    if g["plates"] == 3:
        parts["Metal4 island side wall"] = eps * t / g["m4_gap"] * g["w"]
    return sum(parts.values()), parts


def cmim_c_estimate(g):
    return CMIMA * g["w"] * g["l"] + CMIMP * 2 * (g["w"] + g["l"])


# Netlists

def read_cell(path, cell):
    """Element lines of the cell, with its ports and every value checked."""
    if not Path(path).is_file():
        raise AnalysisError(f"netlist {path} is missing")
    ports, body = read_subckt(path, cell)
    for name in ("PLUS", "MINUS"):
        if name not in ports:
            raise AnalysisError(f"port {name} not on .subckt {cell} in {path}")
    extra = [port for port in ports if port not in ("PLUS", "MINUS")]
    if extra:
        raise AnalysisError(f".subckt {cell} has ports besides PLUS and MINUS: {' '.join(extra)}")
    for words in body:
        kind = words[0][0].upper()
        if kind in "RCL":
            if len(words) < 4:
                raise AnalysisError(f"garbled element: {' '.join(words)}")
            spice_value(words[3])
        elif kind == "X":
            if len([word for word in words if "=" not in word]) < 3:
                raise AnalysisError(f"garbled instance: {' '.join(words)}")
        else:
            raise AnalysisError(f"unexpected element {words[0]} in {path}")
    return body


def between_ports(body):
    """Capacitors straight between PLUS and MINUS, and the other lines."""
    direct, rest = [], []
    for words in body:
        if words[0][0].upper() == "C" and {words[1], words[2]} == {"PLUS", "MINUS"}:
            direct.append(spice_value(words[3]))
        else:
            rest.append(words)
    return direct, rest


def with_plate_resistance(cell, body, g):
    """The cell with its PLUS-MINUS capacitance spread over plates of drawn resistance."""
    direct, rest = between_ports(body)
    if not direct:
        raise AnalysisError(f"no capacitor between PLUS and MINUS in {cell}")
    gaps = g["plates"] - 1
    c_gap = sum(direct) / gaps
    length = g["l"]
    step = length / SEGMENTS
    middles = [(i + 0.5) * step for i in range(SEGMENTS)]
    area = along(g, 0.0, length, lambda width: width)

    lines = [f".subckt {cell} PLUS MINUS"]
    lines += [" ".join(words) for words in rest]

    # Plates as resistor ladders, nodes at the segment middles
    plus_plates = ["p3"] if g["plates"] == 2 else ["p3", "p5"]
    for plate in plus_plates + ["p4"]:
        for i in range(SEGMENTS - 1):
            r = plate_resistance(g, middles[i], middles[i + 1])
            lines.append(f"R{plate}_{i} {plate}_{i} {plate}_{i + 1} {r:.6e}")
    lines.append(f"Rp3_feed PLUS p3_0 {plate_resistance(g, 0.0, middles[0]):.6e}")
    if g["plates"] == 3:
        vias, metal, _ = tab_resistance(g)
        lines.append(f"Rp5_feed PLUS p5_0 {vias + metal + plate_resistance(g, 0.0, middles[0]):.6e}")
    lines.append(f"Rp4_feed p4_{SEGMENTS - 1} MINUS {plate_resistance(g, middles[-1], length):.6e}")

    # Each gap's capacitance in proportion to the overlap of its segment
    for i in range(SEGMENTS):
        share = along(g, i * step, (i + 1) * step, lambda width: width) / area
        for plate in plus_plates:
            lines.append(f"C{plate}_{i} {plate}_{i} p4_{i} {c_gap * share:.6e}")
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n", sum(direct)


def with_plate_mesh(cell, body, g, gds):
    """The cell as a resistor mesh of its drawn plates, with its PLUS-MINUS capacitance spread over them."""
    metals, vias = MESH_METALS[g["plates"]], MESH_VIAS[g["plates"]]
    mesh = Mesh(gds, cell, metals, vias, {metal: RSMET for metal in metals}, {via: RVIA for via in vias})
    return mesh.subcircuit(cell, body), mesh.summary()


def plain_cell(cell, body):
    """The cell as read, with its ports in the order that the deck's instance uses."""
    return "\n".join([f".subckt {cell} PLUS MINUS"] + [" ".join(w) for w in body] + [f".ends {cell}"]) + "\n"


def model_of(words):
    return [word for word in words[1:] if "=" not in word][-1]


def kit_series_r(kit):
    """R1 of the kit's cap_cmim subcircuit."""
    path = Path(kit) / "libs.tech/ngspice/models/capacitors_mod.lib"
    try:
        text = path.read_text()
    except OSError as error:
        raise AnalysisError(f"kit models not readable: {error}") from error
    block = re.search(r"^\.subckt\s+cap_cmim\s.*?^\.ends", text, re.I | re.M | re.S)
    found = block and re.search(r"^R1\s+\S+\s+\S+\s+r\s*=\s*(\S+)", block.group(0), re.I | re.M)
    if not found:
        raise AnalysisError(f"no R1 in the cap_cmim subcircuit of {path}")
    return spice_value(found.group(1))


# ngspice

def simulate(cell, text, folder, kit):
    """Y between PLUS and MINUS (MINUS's current) and Y at PLUS, MINUS at ground, at each frequency."""
    folder = Path(folder)
    sweep = []
    for index, frequency in enumerate(FREQUENCIES):
        sweep += [f"ac lin 1 {frequency:g} {frequency:g}",
                  "let ypm = i(vminus)",
                  "let yplus = -i(vplus)",
                  f"wrdata y{index}.txt ypm yplus"]
    deck = [f"* {cell}, PLUS driven, MINUS at ground",
            ".lib cornerCAP.lib cap_typ",
            ".include cell.spice",
            f"X1 plus minus {cell}",
            "Vplus plus 0 dc 0 ac 1",
            "Vminus minus 0 dc 0",
            ".control", *sweep, ".endc", ".end", ""]
    outputs = [f"y{index}.txt" for index in range(len(FREQUENCIES))]
    try:
        run_ngspice(folder, "\n".join(deck), kit, {"cell.spice": text}, outputs)
    except NetlistError as error:
        raise AnalysisError(f"ngspice on {cell}: {error}") from None

    points = {}
    for index, frequency in enumerate(FREQUENCIES):
        try:
            numbers = [float(word) for word in (folder / f"y{index}.txt").read_text().split()]
        except (OSError, ValueError) as error:
            raise AnalysisError(f"ngspice result for {cell} at {frequency:g} Hz not readable: {error}") from error
        if len(numbers) != 6 or not all(math.isfinite(n) for n in numbers):
            raise AnalysisError(f"ngspice result for {cell} at {frequency:g} Hz has {len(numbers)} numbers, not 6")
        if abs(numbers[0] - frequency) > 1e-6 * frequency:
            raise AnalysisError(f"ngspice answered at {numbers[0]:g} Hz, not {frequency:g} Hz")
        points[frequency] = (complex(numbers[1], numbers[2]), complex(numbers[4], numbers[5]))
    return points


def figures(points):
    """{f: C, C at PLUS, R, Q}: C from Im(Y), R from Re(Z) and Q = -Im(Z)/Re(Z), Z = 1/Y between PLUS and MINUS."""
    found = {}
    for frequency, (y_pm, y_plus) in points.items():
        omega = 2 * math.pi * frequency
        if y_pm == 0:
            raise AnalysisError(f"no current between PLUS and MINUS at {frequency:g} Hz")
        z = 1 / y_pm
        q = -z.imag / z.real if z.real != 0 else math.inf
        found[frequency] = {"c": y_pm.imag / omega, "c_plus": y_plus.imag / omega, "r": z.real, "q": q}
    return found


# Comparison

def compare(name, measured, estimate, tolerance=TOLERANCE):
    """Each point's ratio and the row's verdict from its worst point."""
    points = []
    for frequency, value in measured.items():
        ratio = value / estimate if estimate else math.inf
        points.append((frequency, value, ratio, abs(value - estimate) <= tolerance * abs(estimate)))
    worst = max(points, key=lambda point: abs(point[2] - 1))
    passed = all(point[3] for point in points)
    return {"name": name, "estimate": estimate, "points": points, "worst": worst, "passed": passed,
            "listed": LISTED.get(name), "information": INFORMATION.get(name)}


def judged(row):
    return row["information"] is None


def verdict(row):
    if not judged(row):
        return f"for information only, not judged ({row['information']})"
    if row["passed"]:
        return "pass"
    return f"miss (listed: {row['listed']})" if row["listed"] else "MISS"


def analyse(params, slotcap=None, cmim=None, run="build/sim/slotcap_analysis", kit=None, gds=None):
    """Measured figures and comparison rows of the netlists given; GDS is the slotted capacitor's layout."""
    if slotcap is None and cmim is None:
        raise AnalysisError("no netlist to analyse")
    if slotcap is not None and gds is None:
        raise AnalysisError("the slotted capacitor needs its GDS for the plate mesh")
    kit = kit_folder(kit)
    run = Path(run)
    measured, rows, notes = {}, [], []

    def in_fF(values, key):
        return {f: v[key] * 1e15 for f, v in values.items()}

    def in_ohm(values):
        return {f: v["r"] for f, v in values.items()}

    if slotcap is not None:
        g = params["lomprim_slotcap"]
        body = read_cell(slotcap, "lomprim_slotcap")
        extracted = figures(simulate("lomprim_slotcap", plain_cell("lomprim_slotcap", body),
                                     run / "slotcap_extracted", kit))
        text, direct = with_plate_resistance("lomprim_slotcap", body, g)
        plated = figures(simulate("lomprim_slotcap", text, run / "slotcap_plates", kit))
        text, mesh = with_plate_mesh("lomprim_slotcap", body, g, gds)
        meshed = figures(simulate("lomprim_slotcap", text, run / "slotcap_mesh", kit))
        measured["slotcap as extracted"] = (g, extracted)
        measured["slotcap with plate resistance"] = (g, plated)
        measured["slotcap plate mesh"] = (g, meshed)
        c_estimate, c_parts = slotcap_c_estimate(g)
        r_estimate, r_parts = slotcap_r_estimate(g)
        rows.append(compare("slotcap C", in_fF(extracted, "c"), c_estimate * 1e15))
        rows.append(compare("slotcap R as extracted", in_ohm(extracted), r_estimate))
        rows.append(compare("slotcap R with plate resistance", in_ohm(plated), r_estimate))
        rows.append(compare("slotcap R of the plate mesh", in_ohm(meshed), r_estimate))
        notes.append(("slotcap C estimate (fF)", {k: v * 1e15 for k, v in c_parts.items()}))
        notes.append(("slotcap R estimate (ohm)", r_parts))
        notes.append(("slotcap netlist", {"capacitance straight between PLUS and MINUS (fF)": direct * 1e15,
                                          "plate area w x l (um2)": g["w"] * g["l"]}))
        notes.append((f"slotcap plate mesh of {gds}", mesh))

    if cmim is not None:
        g = params["lomprim_cmim_ref"]
        body = read_cell(cmim, "lomprim_cmim_ref")
        devices = [w for w in body if w[0][0].upper() == "X" and model_of(w).lower() == "cap_cmim"]
        if not devices:
            raise AnalysisError(f"no cap_cmim in lomprim_cmim_ref of {cmim}")
        extracted = figures(simulate("lomprim_cmim_ref", plain_cell("lomprim_cmim_ref", body),
                                     run / "cmim_ref_extracted", kit))
        measured["cmim_ref as extracted"] = (g, extracted)

        # Magic's resistors to ground hold the substrate and floating nets, and are no wiring.
        wiring = sum(spice_value(w[3]) for w in body
                     if w[0][0].upper() == "R" and not {w[1].lower(), w[2].lower()} & {"0", "gnd"})
        r1 = kit_series_r(kit)
        rows.append(compare("cmim_ref C", in_fF(extracted, "c"), cmim_c_estimate(g) * 1e15))
        rows.append(compare("cmim_ref R", in_ohm(extracted), len(devices) * r1 + wiring))
        notes.append(("cmim_ref R estimate (ohm)", {
            f"R1 of the kit's cap_cmim, {len(devices)} device(s)": len(devices) * r1,
            "extracted wiring resistors": wiring}))
        notes.append(("cmim_ref netlist", {"plate area w x l (um2)": g["w"] * g["l"]}))
    return measured, rows, notes


def report(measured, rows, notes):
    lines = ["Measured with PLUS driven, MINUS and the substrate node at ground, floating strips left floating.",
             "C = Im(Y)/(2 pi f) and Z = 1/Y with Y = I(MINUS)/V(PLUS); R = Re(Z); Q = -Im(Z)/Re(Z).",
             "C at PLUS = Im(I(PLUS)/V(PLUS))/(2 pi f), which adds PLUS's capacitance to the substrate and strips.",
             "",
             f"{'netlist':32} {'f GHz':>6} {'C fF':>10} {'C at PLUS fF':>13} {'R ohm':>11} {'Q':>11} "
             f"{'C/area fF/um2':>14}"]
    for name, (g, values) in measured.items():
        for frequency, v in values.items():
            lines.append(f"{name:32} {frequency / 1e9:6g} {v['c'] * 1e15:10.3f} {v['c_plus'] * 1e15:13.3f} "
                         f"{v['r']:11.4g} {v['q']:11.4g} {v['c'] * 1e15 / (g['w'] * g['l']):14.4f}")
    lines += ["", f"{'comparison':32} {'f GHz':>6} {'measured':>11} {'estimate':>11} {'ratio':>9}  verdict"]
    for row in rows:
        for frequency, value, ratio, passed in row["points"]:
            mark = ("pass" if passed else "miss") if judged(row) else "info"
            lines.append(f"{row['name']:32} {frequency / 1e9:6g} {value:11.5g} {row['estimate']:11.5g} "
                         f"{ratio:9.4f}  {mark}")
    lines += ["", f"verdicts, each at its worst point, within {TOLERANCE:.0%} of the estimate:"]
    for row in rows:
        frequency, _, ratio, _ = row["worst"]
        if judged(row):
            lines.append(f"{row['name']}: {verdict(row)}, worst ratio {ratio:.4f} at {frequency / 1e9:g} GHz")
        else:
            lines.append(f"{row['name']}: {verdict(row)}")
    for title, parts in notes:
        lines += ["", title]
        lines += [f"  {key}: {value:.5g}" for key, value in parts.items()]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", required=True, help="geometry from analyses/slotcap_params.tcl")
    parser.add_argument("--slotcap", help="extracted lomprim_slotcap netlist")
    parser.add_argument("--cmim", help="extracted lomprim_cmim_ref netlist")
    parser.add_argument("--gds", help="lomprim_slotcap's GDS, for the plate mesh")
    parser.add_argument("--run", default="build/sim/slotcap_analysis", help="run folder")
    parser.add_argument("--kit", help="the kit's ihp-sg13g2 folder (default under $PDK_ROOT)")
    args = parser.parse_args(argv)
    try:
        params = read_params(args.params)
        measured, rows, notes = analyse(params, args.slotcap, args.cmim, args.run, args.kit, args.gds)
    except NetlistError as error:
        print(f"slotcap_analysis: {error}", file=sys.stderr)
        return 2
    print(report(measured, rows, notes))
    counted = [row for row in rows if judged(row)]
    missed = [row["name"] for row in counted if not row["passed"] and not row["listed"]]
    print(f"\n{len(counted) - len(missed)} of {len(counted)} judged rows pass or are listed misses, "
          f"{len(rows) - len(counted)} printed for information"
          + (f"; missed: {', '.join(missed)}" if missed else ""))
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
