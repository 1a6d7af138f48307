"""Add the layers Magic leaves out of the kit's resistors: EXTBlock over rppd and rhigh, nSD over rhigh."""

import argparse
import sys

import klayout.db as db

PSD = (14, 0)
POLY_RESISTOR = (128, 0)
EXTBLOCK = (111, 0)
NSD = (7, 0)


def add_layers(path, rppd_cells, rhigh_cells):
    layout = db.Layout()
    layout.read(path)
    psd = layout.find_layer(*PSD)
    marker = layout.find_layer(*POLY_RESISTOR)
    extblock = layout.layer(*EXTBLOCK)
    nsd = layout.layer(*NSD)
    for name in rppd_cells + rhigh_cells:
        cell = layout.cell(name)
        if cell is None or psd is None or marker is None:
            raise ValueError(f"no resistor cell {name} in {path}")
        implant = db.Region(cell.shapes(psd)).merged()
        body = implant.interacting(db.Region(cell.shapes(marker)))
        if body.is_empty():
            raise ValueError(f"cell {name} holds no resistor body")

        # The kit's generators draw both layers over the whole pSD of the device.
        cell.shapes(extblock).insert(body)
        if name in rhigh_cells:
            cell.shapes(nsd).insert(body)
    layout.write(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--rppd", nargs="*", default=[])
    parser.add_argument("--rhigh", nargs="*", default=[])
    args = parser.parse_args(argv)
    try:
        add_layers(args.gds, args.rppd, args.rhigh)
    except (OSError, RuntimeError, ValueError) as error:
        print(f"resistor_layers: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
