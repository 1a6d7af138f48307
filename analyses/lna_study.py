"""The LNA re-centred on its extracted devices, through signoff sim, written to doc/reports/lna_study.txt"""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from analyses.device_netlist import SIZES as DEVICE_SIZES
from analyses.device_netlist import resolve as device_sizes
from lomprim.sizes import SIZES as DRAWN
from lomprim.spice_netlist import NetlistError

ROOT = Path(__file__).resolve().parent.parent
REPORT = ROOT / "doc/reports/lna_study.txt"
WORK = ROOT / "build/study"
XSCHEMRC = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/xschem/xschemrc"

CORNERS = "tt,slow_hot,fast_cold,slow_cold,fast_hot"
RF_BENCHES = ["ac", "noise", "sparam", "cm"]
JOBS = 6

# Chosen design
DESIGN = {"mn_fingers": DRAWN["mn_fingers"], "mp_fingers": DRAWN["mp_fingers"], "mr_fingers": DRAWN["mr_fingers"],
          "cn": float(DRAWN["cn"]), "rs_w": f"{DRAWN['rs_w']:g}e-6"}

# Schematic-only sizes
SCHEMATIC_ONLY = ("rf_w", "rf_l", "rs_l", "rb_w", "rb_l", "cc_w", "cc_l")

# Wiring allowance per pin
ALLOWANCE = [f"cwire_in={DRAWN['cwire_in']:g}f", f"cwire_out={DRAWN['cwire_out']:g}f"]

CN_SWEEP = [28.0, 30.0, 35.0, 40.0, 50.0]
CN_CORNERS = "slow_cold,slow_hot,fast_cold"
# RS is an rppd bar 0.55 um long, so its width sets its value.
RS_SWEEP = [("15 ohm", "14.2e-6"), ("20 ohm", "10.65e-6"), ("30 ohm", "7.1e-6"), ("40 ohm", "5.3e-6")]
MIRROR_SWEEP = [10, 11, 12]

# Attempts, each a change to DESIGN
ATTEMPTS = [
    ("CN 50 fF, MN 180", {"cn": 50.0, "mn_fingers": 180}),
    ("CN 35 fF, MN 160", {"cn": 35.0, "mn_fingers": 160}),
    ("CN 35 fF, MN 160, RF 3.4 um", {"cn": 35.0, "mn_fingers": 160, "rf_l": "3.4e-6"}),
    ("CN 30 fF, MN 160", {"cn": 30.0, "mn_fingers": 160}),
    (f"CN {DESIGN['cn']:g} fF, MN {DESIGN['mn_fingers']} (chosen)", {}),
    ("CN 30 fF, MN 180", {"mn_fingers": 180}),
    ("CN 35 fF, MN 200", {"cn": 35.0, "mn_fingers": 200}),
    ("CN 35 fF, MN 160, MP 132, MR 2 x 12", {"cn": 35.0, "mn_fingers": 160, "mp_fingers": 132, "mr_fingers": 12}),
]
ATTEMPT_CORNERS = "slow_hot,slow_cold,fast_hot"
PLAN_ALLOWANCE = ["cwire_in=50f", "cwire_out=40f"]


LINE = re.compile(r"^(\w+) (\w+)((?: [\w.]+=[^\s:,]+)*)( mismatch)?: (.+)$")
FIGURE = re.compile(r"^(\w+)=([^\s(]+)")


class StudyError(Exception):
    pass



def run(command, seconds=3600):
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=seconds)
    return done.returncode, done.stdout + done.stderr


def variant(name, design):
    """Schematic, LVS netlist and extracted-device netlist of one design; returns both netlists."""
    folder = WORK / "variants" / name
    folder.mkdir(parents=True, exist_ok=True)
    # CN as the drawn unit plates
    try:
        plates = device_sizes({**DEVICE_SIZES, **{name: design[name] for name in ("mn_fingers", "mp_fingers",
                                                                                   "mr_fingers", "cn")}})
    except NetlistError as error:
        raise StudyError(f"sizes of {name}: {error}") from None
    side = f"{plates['cn_w']:g}u"
    sizes = [f"mn_fingers={design['mn_fingers']}", f"mp_fingers={design['mp_fingers']}",
             f"mr_fingers={design['mr_fingers']}", f"cn_units={plates['cn_units']}", f"cn_w={side}",
             f"cn_l={side}", f"rs_w={design['rs_w']}"]
    sizes += [f"{name}={design[name]}" for name in SCHEMATIC_ONLY if name in design]
    schematic = folder / "lna.sch"
    code, text = run([sys.executable, "-m", "scripts.lna_schematic", f"out={schematic}", *sizes])
    if code:
        raise StudyError(f"lna_schematic for {name}: {text}")

    netlist = folder / "lna.spice"
    netlist.unlink(missing_ok=True)
    code, text = run(["xschem", "--rcfile", str(XSCHEMRC), "-n", "-s", "-q", "-x", "--tcl",
                      "set undo_type memory; set lvs_netlist 1", "-o", str(folder), "-N", "lna.spice", str(schematic)],
                     seconds=300)
    if not netlist.is_file() or ".subckt lna " not in netlist.read_text():
        raise StudyError(f"xschem wrote no .subckt lna for {name}: {text}")

    devices = folder / "lna_devices.spice"
    code, text = run([sys.executable, "-m", "analyses.device_netlist", f"mn_fingers={design['mn_fingers']}",
                      f"mp_fingers={design['mp_fingers']}", f"mr_fingers={design['mr_fingers']}",
                      f"cn={design['cn']}", "--schematic", str(netlist), "--out", str(devices)])
    if code:
        raise StudyError(f"device_netlist for {name}: {text}")
    return netlist.relative_to(ROOT), devices.relative_to(ROOT)


def parse(text):
    """'BENCH CORNER [settings][ mismatch]: name=value, ...' lines, as {(bench, corner, mismatch): {name: value}}."""
    results = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        bench, corner, _, mismatch, figures = match.groups()
        values = {}
        for item in figures.split(", "):
            figure = FIGURE.match(item.strip())
            if not figure:
                raise StudyError(f"unreadable figure '{item}' in: {line}")
            low, _, high = figure.group(2).partition("..")
            values[figure.group(1)] = (float(low), float(high)) if high else float(low)
        results[(bench, corner, bool(mismatch))] = values
    return results


def simulate(benches, corners, netlist, out, settings=(), samples=0, config="lna"):
    command = ["signoff", "sim", f"signoff/{config}.toml", *benches, "--schematic", "--corner", corners,
               "--samples", str(samples), "-j", "1", "--out", str(WORK / "runs" / out), "-D", f"dut_netlist={netlist}"]
    for setting in settings:
        command += ["--at", setting]
    code, text = run(command)
    # signoff sim exits 1 where a row is missed, which a sweep expects.
    if code not in (0, 1) or "SIGNOFF ERROR" in text or "Traceback" in text:
        raise StudyError(f"{' '.join(command)} failed:\n{text}")
    results = parse(text)
    for bench in benches:
        for corner in corners.split(","):
            if (bench, corner, samples > 0) not in results:
                raise StudyError(f"no figures from {bench} at {corner} in {out}:\n{text}")
    return results


def in_parallel(jobs):
    """Runs simulate(**job) for each named job, JOBS at a time."""
    with ThreadPoolExecutor(JOBS) as pool:
        futures = {name: pool.submit(simulate, **job) for name, job in jobs.items()}
        return {name: future.result() for name, future in futures.items()}


def value(results, bench, corner, name, mismatch=False):
    return results[(bench, corner, mismatch)][name]


def table(title, header, rows):
    widths = [max(len(str(line[i])) for line in [header, *rows]) for i in range(len(header))]
    def row(cells):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    lines = [title, "", row(header), row(["-" * width for width in widths])] + [row(line) for line in rows]
    return "\n".join(lines) + "\n"


def write_report(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print(text)


def corners_section(schematic, devices):
    jobs = {}
    for name, netlist in (("schematic", schematic), ("devices", devices)):
        jobs[f"{name}_dc"] = dict(benches=["dc"], corners=CORNERS, netlist=netlist, out=f"corners_{name}_dc")
        for bench in RF_BENCHES:
            jobs[f"{name}_{bench}"] = dict(benches=[bench], corners=CORNERS, netlist=netlist,
                                           out=f"corners_{name}_{bench}", settings=ALLOWANCE)
    results = in_parallel(jobs)

    columns = [("dc", "idd_ma", "IDD mA"), ("ac", "gain_db", "gain dB"), ("ac", "bw_ghz", "bw GHz"),
               ("ac", "s11_db", "S11 dB"), ("noise", "nf_db", "NF dB"), ("ac", "s12_db", "S12 dB"),
               ("sparam", "k_min", "K"), ("cm", "k_min", "K cm"), ("cm", "gain_db", "cm gain dB")]
    rows = []
    for corner in CORNERS.split(","):
        for name in ("schematic", "devices"):
            rows.append([corner, name] + [f"{value(results[f'{name}_{bench}'], bench, corner, key):.4g}"
                                          for bench, key, _ in columns])
    sections = [table("Five corners, schematic and extracted devices, with the wiring allowance on the RF benches",
                      ["corner", "netlist"] + [label for _, _, label in columns], rows)]

    rows = []
    for corner in CORNERS.split(","):
        bandwidth = [value(results[f"{name}_ac"], "ac", corner, "bw_ghz") for name in ("schematic", "devices")]
        noise = [value(results[f"{name}_noise"], "noise", corner, "nf_db") for name in ("schematic", "devices")]
        rows.append([corner, f"{bandwidth[1] / bandwidth[0]:.3f}", f"{noise[1] - noise[0]:+.2f}"])
    sections.append(table("Extracted devices against the schematic", ["corner", "bw ratio", "NF difference dB"], rows))
    return sections


def cn_section():
    jobs, netlists = {}, {}
    for cn in CN_SWEEP:
        _, devices = variant(f"cn{cn:g}", {**DESIGN, "cn": cn})
        netlists[cn] = devices
        for bench in ("ac", "sparam"):
            jobs[f"{cn}_{bench}"] = dict(benches=[bench], corners=CN_CORNERS, netlist=devices, out=f"cn{cn:g}_{bench}",
                                         settings=ALLOWANCE)
        jobs[f"{cn}_mismatch"] = dict(benches=["ac"], corners="tt", netlist=devices, out=f"cn{cn:g}_mismatch",
                                      settings=ALLOWANCE, samples=20)
    results = in_parallel(jobs)
    rows = []
    for cn in CN_SWEEP:
        line = [f"{cn:g}"]
        for corner in CN_CORNERS.split(","):
            line += [f"{value(results[f'{cn}_ac'], 'ac', corner, key):.4g}" for key in ("bw_ghz", "s11_db", "s12_db")]
            line.append(f"{value(results[f'{cn}_sparam'], 'sparam', corner, 'k_min'):.3g}")
        worst = value(results[f"{cn}_mismatch"], "ac", "tt", "s12_db", mismatch=True)
        line.append(f"{max(worst) if isinstance(worst, tuple) else worst:.4g}")
        rows.append(line)
    header = ["CN fF"]
    for corner in ("SC", "SH", "FC"):
        header += [f"bw {corner}", f"S11 {corner}", f"S12 {corner}", f"K {corner}"]
    header.append("S12 tt mismatch worst")
    return [table("CN sweep on the extracted devices with RS in, with the wiring allowance; 20 samples at tt",
                  header, rows)]


def rs_section():
    jobs = {}
    for label, width in RS_SWEEP:
        _, devices = variant(f"rs{label.split()[0]}", {**DESIGN, "rs_w": width})
        jobs[f"{label}_cm"] = dict(benches=["cm", "sparam"], corners="slow_cold", netlist=devices,
                                   out=f"rs{label.split()[0]}_cm", settings=ALLOWANCE)
        jobs[f"{label}_rf"] = dict(benches=["ac", "noise"], corners="slow_hot", netlist=devices,
                                   out=f"rs{label.split()[0]}_rf", settings=ALLOWANCE)
    results = in_parallel(jobs)
    rows = [[label, f"{value(results[f'{label}_cm'], 'cm', 'slow_cold', 'k_min'):.3g}",
             f"{value(results[f'{label}_cm'], 'sparam', 'slow_cold', 'k_min'):.3g}",
             f"{value(results[f'{label}_rf'], 'ac', 'slow_hot', 'bw_ghz'):.4g}",
             f"{value(results[f'{label}_rf'], 'noise', 'slow_hot', 'nf_db'):.4g}"] for label, _ in RS_SWEEP]
    return [table("RS sweep on the extracted devices, with the wiring allowance",
                  ["RS", "K cm SC", "K SC", "bw SH GHz", "NF SH dB"], rows)]


def mirror_section():
    jobs = {}
    for fingers in MIRROR_SWEEP:
        _, devices = variant(f"mr{fingers}", {**DESIGN, "mr_fingers": fingers})
        jobs[f"{fingers}"] = dict(benches=["dc"], corners=CORNERS, netlist=devices, out=f"mr{fingers}")
        jobs[f"{fingers}_mismatch"] = dict(benches=["dc"], corners="fast_hot", netlist=devices,
                                           out=f"mr{fingers}_mismatch", samples=20)
    results = in_parallel(jobs)
    rows = []
    for fingers in MIRROR_SWEEP:
        line = [f"2 x {fingers}"] + [f"{value(results[str(fingers)], 'dc', corner, 'idd_ma'):.4g}"
                                     for corner in CORNERS.split(",")]
        spread = value(results[f"{fingers}_mismatch"], "dc", "fast_hot", "idd_ma", mismatch=True)
        line.append(f"{spread[1]:.4g}")
        rows.append(line)
    return [table("Mirror diode sweep on the extracted devices, IDD in mA at 1.2 V; 20 samples at fast_hot",
                  ["MR", *CORNERS.split(","), "fast_hot worst of 20"], rows)]


def attempts_section():
    jobs = {}
    for index, (label, change) in enumerate(ATTEMPTS):
        _, devices = variant(f"attempt{index}", {**DESIGN, **change})
        jobs[f"{index}_dc"] = dict(benches=["dc"], corners="fast_hot", netlist=devices, out=f"attempt{index}_dc")
        for name, allowance in (("study", ALLOWANCE), ("plan", PLAN_ALLOWANCE)):
            jobs[f"{index}_{name}"] = dict(benches=["ac", "noise"], corners=ATTEMPT_CORNERS, netlist=devices,
                                           out=f"attempt{index}_{name}", settings=allowance)
    results = in_parallel(jobs)
    rows = []
    for index, (label, _) in enumerate(ATTEMPTS):
        idd = value(results[f"{index}_dc"], "dc", "fast_hot", "idd_ma")
        for name in ("study", "plan"):
            found = results[f"{index}_{name}"]
            line = [label, name, f"{idd:.3f}"]
            for corner in ATTEMPT_CORNERS.split(","):
                line += [f"{value(found, 'ac', corner, 'bw_ghz'):.3f}", f"{value(found, 'noise', corner, 'nf_db'):.3f}"]
            line += [f"{value(found, 'ac', 'slow_hot', 's11_db'):.2f}",
                     f"{max(value(found, 'ac', corner, 's12_db') for corner in ATTEMPT_CORNERS.split(',')):.2f}"]
            rows.append(line)
    header = ["attempt", "allowance", "IDD FH mA", "bw SH", "NF SH", "bw SC", "NF SC", "bw FH", "NF FH", "S11 SH",
              "S12 worst"]
    title = (f"Attempts on the extracted devices, with the study's allowance ({' '.join(ALLOWANCE)}) and the plan's "
             f"({' '.join(PLAN_ALLOWANCE)})")
    return [table(title, header, rows)]


SECTIONS = {"corners": None, "cn": cn_section, "rs": rs_section, "mirror": mirror_section,
            "attempts": attempts_section}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sections", nargs="*", default=list(SECTIONS), help=f"of {' '.join(SECTIONS)}")
    args = parser.parse_args(argv)
    unknown = [name for name in args.sections if name not in SECTIONS]
    if unknown:
        print(f"lna_study: no section {' '.join(unknown)}; the sections are {' '.join(SECTIONS)}", file=sys.stderr)
        return 2

    try:
        sections = []
        for name in args.sections:
            if name == "corners":
                schematic, devices = variant("design", DESIGN)
                sections += corners_section(schematic, devices)
            else:
                sections += SECTIONS[name]()
    except (StudyError, subprocess.TimeoutExpired) as error:
        print(f"lna_study: {error}", file=sys.stderr)
        return 2

    design = " ".join(f"{name}={size}" for name, size in DESIGN.items())
    text = (f"Generated by analyses/lna_study.py (make study, sections {' '.join(args.sections)}); "
            f"design {design}; allowance {' '.join(ALLOWANCE)}.\n\n" + "\n".join(sections))
    write_report(REPORT, text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
