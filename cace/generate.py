"""Writes the LNA's CACE datasheet source, corner library and templates from signoff's files"""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.append(str(ROOT))

from analyses.datasheet_compare import CompareError, load, specification  # noqa: E402

CONFIG = "signoff/lna.toml"
NAME = "lna"
KIT = "ihp-sg13g2"
TYPICAL = "tt"
DATASHEET = Path("cace/lna.yaml")
CORNERS = Path("cace/corners.lib")
TEMPLATES = Path("cace/templates")

# The lock's units, as CACE writes them, and the factor from the lock's unit to the SI value that
# CACE compares; CACE scales a limit by its unit's prefix, so the templates write SI values.
UNITS = {"dB": ("dB", 1.0), "dBm": ("dBm", 1.0), "mA": ("mA", 1e-3), "GHz": ("GHz", 1e9), "": ("", 1.0),
         "um2": ("µm²", 1e-12)}

PINS = {
    "INP": ("in", "differential RF input, 50 ohm per side, AC-coupled; the LNA sets its own DC level"),
    "INN": ("in", "differential RF input, 50 ohm per side, AC-coupled; the LNA sets its own DC level"),
    "OUTP": ("out", "differential RF output at the same DC level"),
    "OUTN": ("out", "differential RF output at the same DC level"),
    "IBIAS": ("in", "reference current sunk out of the pin, 100 uA nominal"),
    "VDD": ("inout", "supply, 1.2 V"),
    "VSS": ("inout", "ground and substrate"),
}

# Curves for the plots, beside the rows' figures: bench -> (control lines run after the bench's own,
# [(column, vector, unit, display)]). The noise bench measures at 1 GHz only, so a sweep is added.
CURVES = {
    "ac": ([], [("gain", "gain", "dB", "Differential gain"),
                ("s11", "s11db", "dB", "S11, outputs with their loads only"),
                ("s12", "ac2.s12db", "dB", "S12, both ports terminated")]),
    "noise": (["noise v(outp,outn) vin dec 10 1e8 1e10",
               "setplot previous",
               "let nf_curve = 10*log10(1 + inoise_spectrum^2/(4*noise1.kb*noise1.t0*100))"],
              [("nf", "nf_curve", "dB", "Noise figure")]),
}
CURVE_PARAMETERS = {"ac": "frequency_response", "noise": "noise_figure_curve"}
CURVE_DESCRIPTIONS = {
    "ac": "gain, S11 and S12 from 0.1 to 100 GHz at every corner, from the sweeps of the ac bench",
    "noise": "noise figure from 0.1 to 10 GHz at every corner, from a sweep added after the noise bench's 1 GHz point",
}


class SourceError(Exception):
    pass


def configuration(config=CONFIG):
    """Corners, rows, benches, spice options and kit of CONFIG and the files it includes."""
    try:
        corners, rows = specification(config)
        chain, path = [], config
        while path:
            data = load(path)
            chain.insert(0, (path, data))
            path = data.get("include")
    except CompareError as error:
        raise SourceError(str(error)) from None
    setup = {"corners": corners, "rows": rows, "benches": {}, "options": "", "kit": None,
             "files": [path for path, _ in chain]}
    for _, data in chain:
        setup["benches"].update({bench["name"]: bench["deck"] for bench in data.get("bench", [])})
        setup["options"] = data.get("spice", {}).get("options", setup["options"])
        setup["kit"] = data.get("kit", setup["kit"])
    if setup["kit"] != KIT:
        raise SourceError(f"{config} is for the kit {setup['kit']}, not {KIT}")
    return setup


def limit_unit(row):
    unit = row.get("unit", "")
    if unit not in UNITS:
        raise SourceError(f"row {row['name']}: unit '{unit}' has no CACE unit here")
    return UNITS[unit]


def figure_of(row, benches):
    """(bench or None, figure name) of a row; None for a layout figure of the LNA."""
    owner, _, figure = row["figure"].partition(".")
    if owner == NAME and figure == "area_um2":
        return None, figure
    if owner not in benches:
        raise SourceError(f"row {row['name']}: figure {row['figure']} names no bench of {CONFIG}")
    return owner, figure


def bench_source(deck):
    match = re.fullmatch(r"build/benches/(tb_\w+)\.spice", deck)
    if not match:
        raise SourceError(f"bench deck {deck} is not one of build/benches/tb_*.spice")
    return Path("xschem") / f"{match.group(1)}.sch"


def bench_figures(setup):
    """{bench: [figure, ...]} in the order of the rows."""
    figures = {}
    for row in setup["rows"]:
        bench, figure = figure_of(row, setup["benches"])
        if bench and figure not in figures.setdefault(bench, []):
            figures[bench].append(figure)
    return figures


def bench_at(setup):
    """{bench: {name: value}} of the rows' at, which must agree on each bench."""
    at = {}
    for row in setup["rows"]:
        bench, _ = figure_of(row, setup["benches"])
        if not bench:
            continue
        values = row.get("at", {})
        for name, value in values.items():
            if not isinstance(value, (int, float)):
                raise SourceError(f"row {row['name']}: at {name} = {value} is not one number")
        if bench in at and at[bench] != values:
            raise SourceError(f"rows of bench {bench} differ in their at: {at[bench]} and {values}")
        at[bench] = values
    return at


# Corner library

def sections(corner, mismatch):
    suffix = "_mismatch" if mismatch else ""
    process = corner["process"]
    return [("cornerMOSlv.lib", f"mos_{process}{suffix}"), ("cornerMOShv.lib", f"mos_{process}{suffix}"),
            ("cornerRES.lib", f"res_{corner.get('res', 'typ')}{suffix}"),
            ("cornerCAP.lib", f"cap_{corner.get('cap', 'typ')}{suffix}"),
            ("cornerHBT.lib", f"hbt_{corner.get('hbt', 'typ')}{suffix}"), ("cornerDIO.lib", f"dio_{process}")]


def corner_library(setup):
    lines = [f"* Generated by cace/generate.py from {' and '.join(setup['files'])}; do not edit.",
             "* One section a corner and variation, as signoff's runs load them. The kit's .spiceinit puts its",
             "* model folder on ngspice's sourcepath."]
    for corner in setup["corners"]:
        for variation in ("nominal", "mismatch"):
            name = f"{corner['name']}_{variation}"
            lines += ["", f".lib {name}"]
            lines += [f".lib {library} {section}" for library, section in sections(corner, variation == "mismatch")]
            lines += [".include sg13g2_bondpad.lib", f".temp {corner['temp']}",
                      f".param vdd={corner['vdd']}"]
            lines += [f".param {key}={value}" for key, value in corner.get("params", {}).items()]
            lines += [f".endl {name}"]
    return "\n".join(lines) + "\n"


# Templates

def token(name):
    return f"CACE\\{{{name}\\}}"


def control_block(text, bench):
    """(lines, first, end) of a bench schematic, its control block's value spanning lines[first:end]."""
    lines = text.split("\n")
    starts = [i for i, line in enumerate(lines) if line.startswith("C {code_shown.sym}") and "name=control" in line]
    if len(starts) != 1:
        raise SourceError(f"{bench}: {len(starts)} code blocks named control, not one")
    opening = next((i for i in range(starts[0], len(lines)) if lines[i] == 'value="'), None)
    if opening is None:
        raise SourceError(f"{bench}: the control block has no line 'value=\"'")
    for end in range(opening + 1, len(lines)):
        if lines[end] == '"}':
            return lines, opening + 1, end
    raise SourceError(f"{bench}: the control block has no end")


def template(setup, bench, figures, at):
    source = bench_source(setup["benches"][bench])
    try:
        text = (ROOT / source).read_text()
    except OSError as error:
        raise SourceError(f"{source} not readable: {error}") from None
    lines, first, end = control_block(text, source)
    code = lines[first:end]
    if ".control" not in code or ".endc" not in code:
        raise SourceError(f"{source}: the control block has no .control and .endc lines")

    # Keep each figure past later analyses, in SI for CACE.
    kept = []
    for line in code:
        kept.append(line)
        words = line.split()
        name = None
        if len(words) > 2 and words[0] == "meas":
            name = words[2]
        elif len(words) > 2 and words[0] == "let" and words[2] == "=":
            name = words[1]
        if name in figures:
            row = next(row for row in setup["rows"] if row["figure"] == f"{bench}.{name}")
            factor = limit_unit(row)[1]
            if factor == 1.0:
                kept.append(f"set cace_{name} = $&{name}")
            else:
                kept += [f"let cace_{name} = {name}*{factor:g}", f"set cace_{name} = $&cace_{name}"]
    missing = [name for name in figures if f"set cace_{name} = " not in "\n".join(kept)]
    if missing:
        raise SourceError(f"{source}: no meas or let defines {', '.join(missing)}")

    result = f"{token('simpath')}/{token('filename')}_{token('N')}"
    header = [f"* Generated by cace/generate.py from {source}; edit the bench, not this file.",
              f".lib {token('root')}/{CORNERS} {token('corner')}_{token('variation')}"]
    # A later .param replaces the corner section's value.
    header += [f".param {name}={token(name)}" for name in at]
    header += [f".option seed={token('seed')} {setup['options']}".rstrip(), f".include {token('DUT_path')}"]
    footer = ["* figures for CACE", "echo " + " ".join(f"$cace_{name}" for name in figures) + f" > {result}.data"]
    if bench in CURVES:
        extra, columns = CURVES[bench]
        footer += ["* curves for the plots"] + extra
        footer += ["set wr_singlescale", f"wrdata {result}.curves " + " ".join(vector for _, vector, _, _ in columns)]
    control = kept.index(".control")
    endc = len(kept) - 1 - kept[::-1].index(".endc")
    body = header + kept[:control + 1] + ["set num_threads=1"] + kept[control + 1:endc] + footer + kept[endc:]
    if any(line.startswith("+") for line in body):
        raise SourceError(f"{source}: a control line starts with '+', which CACE joins to the line before")

    # Bench parts from the project's folder; the LNA's symbol is the primitive copy that CACE writes.
    head = [f"T {{Generated by cace/generate.py from {source}: CACE template, edit the bench}} -600 -520 0 0 0.3 0.3 {{}}"]
    out = []
    for line in lines[:first]:
        match = re.match(r"C \{(\w+)\.sym\}(.*)", line)
        if match and (ROOT / "xschem" / f"{match.group(1)}.sym").exists() and match.group(1) != NAME:
            line = f"C {{{token('root')}/xschem/{match.group(1)}.sym}}{match.group(2)}"
        out.append(line)
    insert = next(i for i, line in enumerate(out) if line.startswith("T ") or line.startswith("C "))
    out[insert:insert] = head
    return "\n".join(out + body + lines[end:])


# Datasheet source

def quoted(text):
    return '"' + str(text).replace("\\", "\\\\").replace('"', '\\"') + '"'


def value(number):
    return f"{number:g}" if isinstance(number, float) else str(number)


def pins():
    try:
        symbol = (ROOT / "xschem" / f"{NAME}.sym").read_text()
    except OSError as error:
        raise SourceError(f"xschem/{NAME}.sym not readable: {error}") from None
    found = re.findall(r"^B 5 .*\{name=(\w+) dir=(\w+)\}", symbol, re.M)
    if sorted(name for name, _ in found) != sorted(PINS):
        raise SourceError(f"xschem/{NAME}.sym has the pins {[name for name, _ in found]}, cace/generate.py {list(PINS)}")
    for name, direction in found:
        if PINS[name][0] != direction:
            raise SourceError(f"pin {name} is {direction} in xschem/{NAME}.sym, {PINS[name][0]} in cace/generate.py")
    return found


def corner_text(corner):
    passives = "typical" if "res" not in corner else f"res {corner['res']}, cap {corner.get('cap', 'typ')}"
    params = ", ".join(f"{key} {value(number)}" for key, number in corner.get("params", {}).items())
    return f"{corner['name']}: {corner['process']}, {value(corner['vdd'])} V, {value(corner['temp'])} C, {passives}, {params}"


def row_parameter(row, setup, figures, at):
    bench, figure = figure_of(row, setup["benches"])
    if bench is None:
        figure = "area"
    unit, _ = limit_unit(row)
    lines = [f"  {row['name']}:", f"    display: {quoted(row['name'])}",
             f"    description: {quoted(row.get('about', ''))}", "    spec:", f"      {figure}:",
             f"        display: {quoted(row['name'])}"]
    if unit:
        lines.append(f"        unit: {quoted(unit)}")
    for key, entry in (("min", "minimum"), ("max", "maximum")):
        if key in row:
            lines += [f"        {entry}:", f"          value: {value(row[key])}"]
            if row.get("stretch"):
                lines.append("          fail: false")
    if bench is None:
        lines += ["    tool: magic_area"]
        return lines

    columns = ", ".join(name if name == figure else "null" for name in figures[bench])
    lines += ["    tool:", "      ngspice:", f"        template: {bench_source(setup['benches'][bench]).stem}.sch",
              "        format: ascii", "        suffix: .data", f"        variables: [{columns}]"]
    samples = row.get("samples")
    corners = row.get("corners", [TYPICAL] if samples else None)
    known = [corner["name"] for corner in setup["corners"]]
    for name in corners or []:
        if name not in known:
            raise SourceError(f"row {row['name']}: corner {name} is not a corner of {CONFIG}")
    if samples:
        lines.append("        collate: seed")
    conditions = []
    if corners:
        conditions += ["      corner:", f"        enumerate: [{', '.join(corners)}]"]
    if samples:
        conditions += ["      variation:", "        enumerate: [mismatch]", "      seed:",
                       f"        enumerate: [{', '.join(str(seed) for seed in range(1, samples + 1))}]"]
    for name, number in at[bench].items():
        conditions += [f"      {name}:", f"        description: {quoted(f'{name} of the row, the same at every corner')}",
                       f"        enumerate: [{value(number)}]"]
    if conditions:
        lines += ["    conditions:"] + conditions
    if samples:
        lines += ["    variables:", f"      {figure}:", f"        display: {quoted(row['name'])}"]
        if unit:
            lines.append(f"        unit: {quoted(si_unit(unit))}")
        title = f"{row['name']}, {samples} mismatch samples"
        lines += ["    plot:", f"      {row['name']}_histogram:", "        type: histogram", f"        xaxis: {figure}",
                  f"        title: {quoted(title)}"]
    return lines


def si_unit(unit):
    """The unit of CACE's raw values, which its plots print as they are."""
    return {"mA": "A", "GHz": "Hz", "µm²": "m²"}.get(unit, unit)


def curve_parameter(bench, setup):
    _, columns = CURVES[bench]
    name = CURVE_PARAMETERS[bench]
    lines = [f"  {name}:", f"    display: {quoted(name)}", f"    description: {quoted(CURVE_DESCRIPTIONS[bench])}",
             "    tool:", "      ngspice:", f"        template: {bench_source(setup['benches'][bench]).stem}.sch",
             "        format: ascii", "        suffix: .curves",
             f"        variables: [frequency, {', '.join(column for column, _, _, _ in columns)}]",
             "    variables:", "      frequency:", "        display: \"Frequency\"", "        unit: \"Hz\""]
    for column, _, unit, display in columns:
        lines += [f"      {column}:", f"        display: {quoted(display)}", f"        unit: {quoted(unit)}"]
    lines.append("    plot:")
    for column, _, _, display in columns:
        lines += [f"      {column}_against_frequency:", "        type: semilogx", "        xaxis: frequency",
                  f"        yaxis: {column}", "        grid: true", f"        title: {quoted(f'{display}, every corner')}"]
    return lines


def datasheet(setup):
    figures = bench_figures(setup)
    at = bench_at(setup)
    corner_names = [corner["name"] for corner in setup["corners"]]
    if TYPICAL not in corner_names:
        raise SourceError(f"{CONFIG} has no corner {TYPICAL}")
    lines = [f"# Generated by cace/generate.py from {' and '.join(setup['files'])}; do not edit.",
             "# Regenerate with python3 cace/generate.py; make datasheet stops where this file is stale.",
             "# Corners, from the corner library cace/corners.lib:"]
    lines += [f"#   {corner_text(corner)}" for corner in setup["corners"]]
    lines += [f"name: {NAME}",
              "description: \"Inductorless differential LNA, current-reuse common-source stages with resistive shunt feedback\"",
              f"PDK: {setup['kit']}", "cace_format: 5.2", "", "authorship: {}", "", "paths:", "  root: ..",
              "  schematic: xschem", "  templates: cace/templates", "  layout: build/cace/layout",
              "  netlist: build/cace/netlist", "  runs: build/cace/runs", "", "pins:"]
    for name, direction in pins():
        lines += [f"  {name}:", f"    description: {quoted(PINS[name][1])}", f"    direction: {direction}"]
    lines += ["", "default_conditions:", "  corner:", "    display: \"Corner\"",
              f"    description: {quoted('process, supply, temperature, passives and bias of signoff/lna.toml, one section of cace/corners.lib each')}",
              f"    enumerate: [{', '.join(corner_names)}]", "  variation:", "    display: \"Variation\"",
              f"    description: {quoted('the kit nominal models, or its mismatch models for the rows with samples')}",
              "    enumerate: [nominal]", "  seed:", "    display: \"Seed\"",
              f"    description: {quoted('ngspice seed; signoff uses 1, and 1 to N for its N mismatch samples')}",
              "    enumerate: [1]", "", "parameters:"]
    for row in setup["rows"]:
        lines += row_parameter(row, setup, figures, at) + [""]
    for bench in CURVES:
        if bench not in figures:
            raise SourceError(f"curves of bench {bench}, which no row uses")
        lines += curve_parameter(bench, setup) + [""]
    return "\n".join(lines).rstrip() + "\n"


def outputs(setup):
    """{path: text} of every generated file."""
    files = {DATASHEET: datasheet(setup), CORNERS: corner_library(setup)}
    at = bench_at(setup)
    for bench, figures in bench_figures(setup).items():
        name = bench_source(setup["benches"][bench]).name
        files[TEMPLATES / name] = template(setup, bench, figures, at[bench])
    return files


def blocks(text):
    """{parameter: its lines} of a datasheet source, the lines before the parameters under ''; each line
    carries the keys above it."""
    found, name, keys, inside = {"": []}, "", [], False
    for line in text.splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        indent = len(line) - len(line.lstrip())
        keys = [(depth, key) for depth, key in keys if depth < indent]
        if indent == 0:
            inside, name = line == "parameters:", ""
        if inside and indent == 2 and line.endswith(":"):
            name, keys = line.strip()[:-1], []
            found[name] = []
            continue
        if line.endswith(":"):
            keys.append((indent, line.strip()[:-1]))
            continue
        found[name].append(".".join([key for _, key in keys] + [line.strip()]))
    return found


def differences(committed, fresh):
    """Messages naming each parameter of the datasheet source whose lines differ from the fresh source."""
    ours, theirs = blocks(committed), blocks(fresh)
    messages = []
    for name in list(theirs) + [name for name in ours if name not in theirs]:
        label = f"parameter {name}" if name else "the lines before the parameters"
        if name not in ours:
            messages.append(f"{DATASHEET}: {label} is missing")
        elif name not in theirs:
            messages.append(f"{DATASHEET}: {label} is no row of {CONFIG}")
        elif ours[name] != theirs[name]:
            old = [line for line in ours[name] if line not in theirs[name]]
            new = [line for line in theirs[name] if line not in ours[name]]
            messages.append(f"{DATASHEET}: {label} has {' / '.join(old) or 'lines in another order'}, "
                            f"the lock and the benches give {' / '.join(new) or 'another order'}")
    return messages


def stale(files):
    """Messages for each generated file that differs from what the sources give now."""
    messages = []
    for path, text in files.items():
        try:
            committed = (ROOT / path).read_text()
        except OSError:
            messages.append(f"{path} is missing")
            continue
        if committed == text:
            continue
        if path == DATASHEET:
            messages += differences(committed, text) or [f"{path} differs in its comments"]
        else:
            messages.append(f"{path} differs from what {CONFIG} and the benches give now")
    return messages


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--check", action="store_true", help="write nothing; fail where a generated file is stale")
    args = parser.parse_args(argv)
    try:
        files = outputs(configuration())
    except SourceError as error:
        print(f"cace/generate.py: {error}", file=sys.stderr)
        return 2
    if args.check:
        messages = stale(files)
        for message in messages:
            print(f"cace/generate.py: {message}; run python3 cace/generate.py", file=sys.stderr)
        return 1 if messages else 0
    for path, text in files.items():
        (ROOT / path).parent.mkdir(parents=True, exist_ok=True)
        (ROOT / path).write_text(text)
        print(f"wrote    {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
