# ===========================================================================
# stand_in.py       Benches run on stand-in cells for the tests
# ===========================================================================

import os
import re

from miramp import scan
from miramp.sizing import sweep

ROOT = os.path.join(os.path.dirname(__file__), os.pardir)
CASES = os.path.join(os.path.dirname(__file__), "cases")


def bench(name):
    with open(os.path.join(ROOT, "benches", f"{name}.sp")) as handle:
        return handle.read()


def run(folder, name, stub, vdd=1.2, **params):
    """Figures by name and the log of a bench on stand-in cells; each keyword
    becomes a .param line, and any ngspice error voids the run."""
    title, body = bench(name).split("\n", 1)
    lines = "".join(f".param {key} = {value}\n" for key, value in params.items())
    text = (f"{title}\n.param vdd = {vdd}\n{lines}"
            f".include {os.path.join(CASES, stub)}\n{body}")
    log = scan.checked(sweep.run_deck(text, str(folder), sweep.spiceinit(), name), name)
    figures = {}
    for line in log.splitlines():
        found = re.match(r"^(\w+)\s*=\s*(\S+)\s*$", line)
        if found:
            figures[found.group(1)] = float(found.group(2))
    return figures, log


def broken(folder):
    path = folder / "broken.spice"
    path.write_text(".subckt comparator INP INM OUT\n.ends comparator\n")
    return str(path)
