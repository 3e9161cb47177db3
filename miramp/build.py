# ===========================================================================
# build.py          Writes every GDS and SPICE view
# ===========================================================================

import argparse
import os
import sys

from miramp import netlist, pdk
from miramp.blocks import bias, comparator
from miramp.cells import CELLS

# Blocks drawn as schematics only, until their layouts exist
SCHEMATICS = {
    "comparator":      comparator.subcircuit,
    "comparator_bias": bias.subcircuit,
}


def source(function):
    """Repository path of the module that defines a builder."""
    return function.__module__.replace(".", "/") + ".py"


def header(name, builder, sizes):
    return f"* {name}: written by miramp.build from {source(builder)}, sizes from {sizes}\n"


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
        handle.write(header(name, builder, "miramp/cells.py"))
        handle.write(text)
    return gds, cir


def write_schematic(name, builder, out):
    spice = builder(name=name)
    cir = os.path.join(out, "spice", f"{name}.spice")
    os.makedirs(os.path.dirname(cir), exist_ok=True)
    text = spice.text()
    netlist.check_no_multiplier(text, {name} | {child.name for child in spice.children})
    with open(cir, "w") as handle:
        handle.write(header(name, builder, "miramp/sizing/comparator.py"))
        handle.write(text)
    return (cir,)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Build the miramp views into a folder.")
    parser.add_argument("--out", default="build")
    parser.add_argument("cells", nargs="*", help="cells to build (default: all)")
    args = parser.parse_args(argv)
    names = args.cells or list(CELLS) + list(SCHEMATICS)
    for name in names:
        if name not in SCHEMATICS and name not in CELLS:
            parser.error(f"unknown cell {name}")
        try:
            if name in SCHEMATICS:
                paths = write_schematic(name, SCHEMATICS[name], args.out)
            else:
                builder, params = CELLS[name]
                paths = write(name, builder, params, args.out)
        except pdk.KitError as error:
            print(f"miramp.build: {error}", file=sys.stderr)
            return 2
        for path in paths:
            print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
