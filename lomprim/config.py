"""Reading signoff's configurations"""

import tomllib
from pathlib import Path

from lomprim.spice_netlist import NetlistError

ROOT = Path(__file__).resolve().parent.parent


def corners(config):
    """The names of every corner of CONFIG and the files it includes, includes first."""
    path = Path(config)
    try:
        with open(path if path.is_absolute() else ROOT / path, "rb") as file:
            data = tomllib.load(file)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise NetlistError(f"{config} not readable: {error}") from None
    names = corners(data["include"]) if "include" in data else []
    names += [corner["name"] for corner in data.get("corner", [])]
    if len(set(names)) != len(names):
        raise NetlistError(f"{config} names a corner twice")
    return names


if __name__ == "__main__":
    import sys

    try:
        print(",".join(corners(sys.argv[1])))
    except (IndexError, NetlistError) as error:
        print(f"config: {error}", file=sys.stderr)
        sys.exit(2)
