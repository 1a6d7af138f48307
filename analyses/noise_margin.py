"""Attempts at the LNA's noise margin, as edits of its extracted netlist, written to doc/reports/noise_margin.txt"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

from analyses.lna_study import StudyError, in_parallel, table, value, write_report
from analyses.noise_breakdown import INPUTS, group_of, net
from lomprim.config import corners
from lomprim.spice_netlist import NetlistError, logical_lines

ROOT = Path(__file__).resolve().parent.parent
REPORT = ROOT / "doc/reports/noise_margin.txt"
WORK = ROOT / "build/study/margin"
EXTRACTED = Path("build/extracted/lna.spice")
CONFIG = "signoff/lna.toml"

BENCHES = ["dc", "ac", "noise", "sparam", "cm"]
MISMATCH_CORNER = "fast_hot"
SAMPLES = 20
TARGET_DB = 3.9

# The two-tone run takes minutes a corner, so it runs only where IIP3 is lowest.
IIP3_CORNER = "slow_cold"

# Each attempt sets RF's width in the extracted netlist of the drawn LNA, which scales RF's resistance
# since rppd's body and heads both go as 1/w. The drawn LNA has attempt 1.
ATTEMPTS = [
    ("RF 2 um wide, 443 ohm", {"rf_w": "2u"}),
    ("RF 1.82 um wide, 1.10 times (drawn)", {"rf_w": "1.82u"}),
    ("RF 1.74 um wide, 1.15 times", {"rf_w": "1.74u"}),
    ("RF 1.67 um wide, 1.20 times", {"rf_w": "1.67u"}),
    ("RF 1.67 um wide, CN three units", {"rf_w": "1.67u", "cn_units": 3}),
]


def edit(text, rf_w=None, cn_units=None):
    """The extracted .subckt lna with RF's width set to RF_W and CN_UNITS unit capacitors kept per side."""
    lines = logical_lines(text)
    groups = {line: group_of(line.split()) for line in lines if line[0] in "Xx"}
    rf = [line for line, group in groups.items() if group == "RF"]
    cn = [line for line, group in groups.items() if group == "CN"]
    if len(rf) != 2:
        raise StudyError(f"{len(rf)} RF resistors found where 2 are drawn")
    sides = {}
    for line in cn:
        inputs = [net(node) for node in line.split()[1:3] if net(node) in INPUTS]
        sides.setdefault(inputs[0], []).append(line)
    counts = sorted(len(side) for side in sides.values())
    if len(counts) != 2 or counts[0] != counts[1]:
        raise StudyError(f"CN units per side {counts}, where two equal sides are drawn")

    dropped = set()
    if cn_units is not None:
        if not 0 <= cn_units <= counts[0]:
            raise StudyError(f"CN has {counts[0]} units per side, so {cn_units} cannot be kept")
        for side in sides.values():
            dropped.update(side[cn_units:])

    out = []
    for line in lines:
        if line in dropped:
            continue
        if rf_w is not None and line in rf:
            line, count = re.subn(r"\bw=\S+", f"w={rf_w}", line)
            if count != 1:
                raise StudyError(f"RF has no single width in: {line}")
        out.append(line)
    return "\n".join(out) + "\n"


def variant(name, change, source):
    folder = WORK / name
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "lna.spice"
    path.write_text(edit(source, **change))
    return path.relative_to(ROOT)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default=str(EXTRACTED), help="signoff's extracted LNA")
    args = parser.parse_args(argv)

    try:
        source = (ROOT / args.netlist).read_text()
        every = corners(CONFIG)
        jobs = {}
        for index, (_, change) in enumerate(ATTEMPTS):
            netlist = variant(f"attempt{index}", change, source)
            bare = variant(f"attempt{index}_no_cn", {**change, "cn_units": 0}, source)
            for bench in BENCHES:
                jobs[f"{index}_{bench}"] = dict(benches=[bench], corners=",".join(every), netlist=netlist,
                                                out=f"margin{index}_{bench}")
            jobs[f"{index}_mismatch"] = dict(benches=["dc"], corners=MISMATCH_CORNER, netlist=netlist,
                                             out=f"margin{index}_mismatch", samples=SAMPLES)
            jobs[f"{index}_no_cn"] = dict(benches=["ac"], corners=",".join(every), netlist=bare,
                                          out=f"margin{index}_no_cn")
            jobs[f"{index}_ip3"] = dict(benches=["ip3"], corners=IIP3_CORNER, netlist=netlist, out=f"margin{index}_ip3")
        results = in_parallel(jobs)
    except (StudyError, NetlistError, OSError, subprocess.TimeoutExpired) as error:
        print(f"noise_margin: {error}", file=sys.stderr)
        return 2

    columns = [("dc", "idd_ma", "IDD mA"), ("ac", "gain_db", "gain dB"), ("ac", "bw_ghz", "bw GHz"),
               ("ac", "s11_db", "S11 dB"), ("noise", "nf_db", "NF dB"), ("ac", "s12_db", "S12 dB"),
               ("sparam", "k_min", "K"), ("cm", "k_min", "K cm")]
    sections = []
    summary = []
    for index, (label, _) in enumerate(ATTEMPTS):
        rows = []
        for corner in every:
            line = [corner] + [f"{value(results[f'{index}_{bench}'], bench, corner, key):.3f}"
                               for bench, key, _ in columns]
            line.append(f"{value(results[f'{index}_no_cn'], 'ac', corner, 's12_db'):.3f}")
            rows.append(line)
        header = ["corner"] + [name for _, _, name in columns] + ["S12 no CN dB"]
        sections.append(table(f"Attempt {index}: {label}", header, rows))

        worst_nf = max(value(results[f"{index}_noise"], "noise", corner, "nf_db") for corner in every)
        least_bw = min(value(results[f"{index}_ac"], "ac", corner, "bw_ghz") for corner in every)
        worst_s11 = max(value(results[f"{index}_ac"], "ac", corner, "s11_db") for corner in every)
        bare_s12 = max(value(results[f"{index}_no_cn"], "ac", corner, "s12_db") for corner in every)
        spread = value(results[f"{index}_mismatch"], "dc", MISMATCH_CORNER, "idd_ma", mismatch=True)
        iip3 = value(results[f"{index}_ip3"], "ip3", IIP3_CORNER, "iip3_dbm")
        summary.append([str(index), label, f"{worst_nf:.3f}", "yes" if worst_nf <= TARGET_DB else "no",
                        f"{least_bw:.3f}", f"{worst_s11:.3f}", f"{spread[1]:.3f}", f"{iip3:.3f}", f"{bare_s12:.3f}"])

    header = ["attempt", "change", "NF worst dB", f"NF <= {TARGET_DB}", "bw least GHz", "S11 worst dB",
              f"IDD {MISMATCH_CORNER} {SAMPLES} samples worst mA", f"IIP3 {IIP3_CORNER} dBm", "S12 no CN worst dB"]
    text = (f"Generated by analyses/noise_margin.py (make noise-margin) from {args.netlist}, the extracted LNA, "
            f"through signoff sim at the corners {', '.join(every)}.\n"
            "S12 no CN is the ac bench on the same netlist with the CN unit capacitors left out. Their routes stay,\n"
            "so it reads better than the no_neutralisation fault, which leaves out lna_cn and its routes.\n\n"
            + table("Attempts, worst of every corner", header, summary) + "\n" + "\n".join(sections))
    write_report(REPORT, text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
