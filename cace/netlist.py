# ===========================================================================
# netlist.py        Comparator netlist for the CACE benches
# ===========================================================================

import os
import re
import sys

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), os.pardir)
SOURCES = ("build/spice/comparator.spice", "build/spice/comparator_bias.spice")
TARGET = os.path.join(os.path.dirname(os.path.abspath(__file__)),
                      "netlist", "schematic", "comparator.spice")


def main():
    text = ""
    for source in SOURCES:
        path = os.path.join(ROOT, source)
        if not os.path.isfile(path):
            sys.exit(f"{source} is missing, run make views first")
        with open(path) as handle:
            text += handle.read() + "\n"

    # Keep the first copy of a subcircuit that both files define, because
    # ngspice warns about the second.
    kept, seen = [], set()
    for match in re.finditer(r"^\.subckt (\S+).*?^\.ends \1\n", text, re.M | re.S):
        if match.group(1) not in seen:
            seen.add(match.group(1))
            kept.append(match.group(0))

    os.makedirs(os.path.dirname(TARGET), exist_ok=True)
    with open(TARGET, "w") as handle:
        handle.write("* comparator and comparator_bias, written by cace/netlist.py\n")
        handle.write("\n".join(kept))
    print(os.path.relpath(TARGET, ROOT))


if __name__ == "__main__":
    main()
