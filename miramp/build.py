# ===========================================================================
# build.py          Writes every GDS and SPICE view
# ===========================================================================

import argparse
import os
import sys

from miramp import netlist
from miramp.cells import CELLS


def write(name, builder, params, out):
    layout, cell, spice = builder(name=name, **params)
    gds = os.path.join(out, "gds", f"{name}.gds")
    cir = os.path.join(out, "spice", f"{name}.spice")
    os.makedirs(os.path.dirname(gds), exist_ok=True)
    os.makedirs(os.path.dirname(cir), exist_ok=True)
    layout.write(gds)
    text = spice.text()
    netlist.check_no_multiplier(text, {name})
    with open(cir, "w") as handle:
        handle.write(f"* {name}: written by miramp.build from miramp/cells.py\n")
        handle.write(text)
    return gds, cir


def main(argv=None):
    parser = argparse.ArgumentParser(description="Build the miramp views into a folder.")
    parser.add_argument("--out", default="build")
    parser.add_argument("cells", nargs="*", help="cells to build (default: all)")
    args = parser.parse_args(argv)
    names = args.cells or list(CELLS)
    for name in names:
        if name not in CELLS:
            parser.error(f"unknown cell {name}")
        builder, params = CELLS[name]
        for path in write(name, builder, params, args.out):
            print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
