"""Running decks in ngspice, one thread and a fixed seed per run"""

import os
import re
import shutil
import signal
import subprocess
from pathlib import Path

from lomprim.spice_netlist import NetlistError

KIT = "ihp-sg13g2"

# Log lines that make a run fail, whatever its exit code
ERROR_PATTERNS = (
    r"^\s*(error|fatal)\b",
    r"\berror:",
    r"failed!",
    r"simulation\(s\) aborted",
    r"timestep too small",
    r"singular matrix",
    r"no such vector",
    r"no such command",
    r"can't evaluate",
    r"is not available",
    r"undefined parameter",
    r"unable to open",
    r"unknown subckt",
    r"could not find",
    r"not a valid",
)
ERRORS = re.compile("|".join(ERROR_PATTERNS), re.I | re.M)

SETTINGS = "set num_threads=1\nset rndseed=1\n"

# ngspice has no limit on the steps of a whole run, so a run is limited by the processor time
# it uses, which the machine's other jobs do not eat into. The wall clock only catches a run
# that waits instead of computing.
PROCESSOR_SECONDS = 300
WALL_MARGIN = 10


def kit_folder(given=None):
    """The kit's ihp-sg13g2 folder: GIVEN, or the one under $PDK_ROOT."""
    if given:
        return Path(given)
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set")
    return Path(root) / KIT


def errors(log):
    """Lines of the log that one of the error patterns matches."""
    return [line.strip() for line in log.splitlines() if ERRORS.search(line)]


def run_ngspice(folder, deck, kit=None, files=None, outputs=(), seconds=PROCESSOR_SECONDS):
    """One batch run of DECK in an emptied FOLDER; returns the log.

    With KIT, the kit's ihp-sg13g2 folder, the run reads the kit's .spiceinit and so its OSDI
    models. FILES are written beside the deck, and each of OUTPUTS must be written by the run.
    Running out of time, an exit code, a log line that ERRORS matches, an empty log and a
    missing or empty output are NetlistErrors."""
    folder = Path(folder)
    init = ""
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))
    if kit is not None:
        kit = Path(kit)
        spiceinit = kit / "libs.tech/ngspice/.spiceinit"
        try:
            init = spiceinit.read_text().rstrip("\n") + "\n"
        except (OSError, UnicodeDecodeError) as error:
            raise NetlistError(f"the kit's .spiceinit not readable: {error}") from error
        environment.update(PDK_ROOT=str(kit.parent), PDK=kit.name)

    # Files
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(init + SETTINGS)
    for name, text in (files or {}).items():
        (folder / name).write_text(text)
    (folder / "deck.spice").write_text(deck)

    # Run
    command = ["prlimit", f"--cpu={seconds}", "ngspice", "-b", "deck.spice"]
    try:
        done = subprocess.run(command, cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                              capture_output=True, text=True, timeout=WALL_MARGIN * seconds)
    except subprocess.TimeoutExpired:
        raise NetlistError(f"ngspice waited over {WALL_MARGIN * seconds} s in {folder}") from None
    except OSError as error:
        raise NetlistError(f"ngspice did not start: {error}") from None
    log = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(log)

    # Verdict
    if done.returncode in (-signal.SIGXCPU, -signal.SIGKILL):
        raise NetlistError(f"ngspice used up its {seconds} s of processor time in {folder}")
    found = errors(log)
    if done.returncode != 0 or found:
        raise NetlistError(f"ngspice failed in {folder}: exit code {done.returncode}; {' | '.join(found[:3])}")
    if not log.strip():
        raise NetlistError(f"ngspice wrote no log in {folder}")
    for name in outputs:
        path = folder / name
        if not path.is_file():
            raise NetlistError(f"ngspice wrote no {name} in {folder}")
        if not path.read_text().strip():
            raise NetlistError(f"ngspice wrote an empty {name} in {folder}")
    return log
