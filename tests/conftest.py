"""The slotted capacitor built once for its tests, and the bench calibration values of a run, kept in build/test/bench_calibration.txt"""

from pathlib import Path

import pytest

from generator_runs import magic

ROOT = Path(__file__).resolve().parent.parent
SUMMARY = ROOT / "build/test/bench_calibration.txt"
HEADER = ("test", "network", "figure", "measured", "hand", "expected", "held")


def calibration_rows(stats):
    """Recorded calibration values of every test that ran, in the order of the test file."""
    found = []
    for reports in stats.values():
        for report in reports:
            if getattr(report, "when", None) != "call":
                continue
            for key, value in getattr(report, "user_properties", ()):
                if key == "calibration":
                    found.append((report.location[1], report.nodeid.split("::")[-1], value))
    found.sort(key=lambda row: row[0])
    return [(test, value["network"], value["figure"], f"{value['measured']:.4f}", f"{value['hand']:.4f}",
             value["expected"], "yes" if value["held"] else "NO") for _, test, value in found]


def table(rows):
    widths = [max(len(row[index]) for row in [HEADER, *rows]) for index in range(len(HEADER))]
    return ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in [HEADER, *rows]]


def pytest_terminal_summary(terminalreporter, config):
    rows = calibration_rows(terminalreporter.stats)
    if not rows:
        return
    command = " ".join(["pytest", *config.invocation_params.args])
    lines = [f"Bench calibration from {command}, {len(rows)} values", *table(rows)]
    SUMMARY.parent.mkdir(parents=True, exist_ok=True)
    SUMMARY.write_text("\n".join(lines) + "\n")
    terminalreporter.write_sep("=", "bench calibration")
    for line in lines:
        terminalreporter.write_line(line)
    terminalreporter.write_line(f"written to {SUMMARY.relative_to(ROOT)}")


@pytest.fixture(scope="session")
def slotcap_gds(tmp_path_factory):
    """lomprim_slotcap as layout/build.tcl writes it, built once for the slotted-capacitor tests."""
    folder = tmp_path_factory.mktemp("slotcap")
    gds = folder / "lomprim_slotcap.gds"
    built = magic(folder, ROOT / "layout/build.tcl", LOMPRIM_CELL="lomprim_slotcap", LOMPRIM_GDS=str(gds))
    assert built.returncode == 0, built.stderr
    return gds
