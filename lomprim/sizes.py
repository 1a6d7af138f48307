"""Reading layout/sizes.txt, the sizes file that the Tcl generators read too"""

import re
import sys
from pathlib import Path

from lomprim.spice_netlist import NetlistError

PATH = Path(__file__).resolve().parent.parent / "layout/sizes.txt"
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)(e[-+]?\d+)?", re.I)


class SizesError(NetlistError):
    pass


def read(path=PATH):
    """{name: number}, an int where the file writes a whole number."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SizesError(f"sizes file not readable: {error}") from None
    sizes = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 2 or not NUMBER.fullmatch(words[1]):
            raise SizesError(f"{path}:{number}: '{line.strip()}' is not a name and a number")
        name, value = words
        if name in sizes:
            raise SizesError(f"{path}:{number}: {name} is given twice")
        sizes[name] = int(value) if value.lstrip("+-").isdigit() else float(value)
    return sizes


SIZES = read()


if __name__ == "__main__":
    names = sys.argv[1:]
    if not names or any(name not in SIZES for name in names):
        print(f"usage: python3 -m lomprim.sizes NAME...; the sizes are {' '.join(SIZES)}", file=sys.stderr)
        sys.exit(2)
    print(" ".join(str(SIZES[name]) for name in names))
