# ===========================================================================
# scan.py           Comparator schematic runs over candidate sizes
# ===========================================================================

import argparse
import dataclasses
import itertools
import json
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

from miramp.blocks import bias, comparator
from miramp.sizing import sweep
from miramp.sizing.comparator import (BUDGETS, LEVELS, LIMITS_FILE, Sizing, SizingError,
                                      least_inside, level_name, locked)

GENERATOR = "python3 -m miramp.scan"
ROOT = os.path.join(os.path.dirname(__file__), os.pardir)
BENCHES = ("noise", "supply")
PARALLEL = 6

# The neighbourhood of the chosen point; every combination is run.
GRID = {
    "tail_current":       (3.1e-6, 3.2e-6, 3.3e-6),
    "buffer_floor_width": (0.6, 0.9),
    "stage_load_width":   (0.3, 0.6),
}


class ScanError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def corners(path=LIMITS_FILE):
    """Each locked corner as (MOS library, resistor library, temperature, supply)."""
    found = {}
    for corner in locked(path).get("corner", []):
        try:
            found[corner["name"]] = (f"mos_{corner['process']}",
                                     f"res_{corner.get('res', 'typ')}",
                                     corner["temp"], corner["vdd"])
        except KeyError as error:
            raise ScanError(f"{path}: corner without {error}") from None
    if not found:
        raise ScanError(f"{path}: no corners")
    return found


def cells(sizing):
    """Comparator and bias cell, each subcircuit once."""
    text = comparator.subcircuit(sizing).text() + "\n" + bias.subcircuit(sizing).text()
    kept, seen = [], set()
    for match in re.finditer(r"^\.subckt (\S+).*?^\.ends \1\n", text, re.M | re.S):
        if match.group(1) not in seen:
            seen.add(match.group(1))
            kept.append(match.group(0))
    return "\n".join(kept)


def deck(name, sizing, corner, table, seed=None):
    """The bench at one corner; with a seed, on the low-voltage MOS mismatch
    section, while resistors and the other device libraries stay nominal."""
    with open(os.path.join(ROOT, "benches", f"{name}.sp")) as handle:
        title, body = handle.read().split("\n", 1)
    body, count = re.subn(r"^\.param\s+iref\s*=\s*\S+", f".param iref  = {sizing.tail_current!r}",
                          body, flags=re.M)
    if count != 1:
        raise ScanError(f"benches/{name}.sp: no single .param iref")
    mos, res, temperature, vdd = table[corner]
    mismatch = "" if seed is None else f"_mismatch\n.option seed={int(seed)}"
    return (f"{title}\n.lib cornerMOSlv.lib {mos}{mismatch}\n.lib cornerRES.lib {res}\n"
            f".temp {temperature}\n.param vdd = {vdd}\n{cells(sizing)}\n{body}")


def figures(text):
    """Every 'name = number' line of a run."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^(\w+)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ScanError(f"figure {match.group(1)} is not a number: "
                                f"{match.group(2)}") from None
    return found


# ---------------------------------------------------------------------------
# Worst figures
# ---------------------------------------------------------------------------

NOISE = [f"vn_{level_name(level)}" for level in LEVELS]
CURRENT = [f"idd_{level_name(level)}_{state}" for level in LEVELS for state in ("low", "high")]


def worst(results, names):
    """(value, corner, name) of the greatest figure; a missing one fails."""
    pick = None
    for corner, found in results.items():
        for name in names:
            if name not in found or math.isnan(found[name]):
                raise ScanError(f"{corner}: no figure {name}")
            if pick is None or found[name] > pick[0]:
                pick = (found[name], corner, name)
    if pick is None:
        raise ScanError("no corner to pick the worst from")
    return pick


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def candidates(grid=GRID, base=None):
    base = base or Sizing()
    names = list(grid)
    for values in itertools.product(*(grid[name] for name in names)):
        yield dataclasses.replace(base, **dict(zip(names, values)))


def checked(log, where):
    """A run with any ngspice error or failed measure is void."""
    for line in log.splitlines():
        if line.startswith("Error") or re.search(r"\bfailed!", line):
            raise ScanError(f"{where}: {line.strip()}")
    return log


def run_one(job):
    folder, name, sizing, corner, table = job
    text = deck(name, sizing, corner, table)
    log = sweep.run_deck(text, folder, sweep.spiceinit(), name)
    return corner, figures(checked(log, f"{name} at {corner}"))


def scan(sizings, out, table=None, parallel=PARALLEL):
    """Worst noise and current of each candidate, in uV and uA."""
    table = table or corners()
    jobs = []
    for index, sizing in enumerate(sizings):
        for name in BENCHES:
            for corner in table:
                jobs.append((index, (os.path.join(out, f"{index:03d}_{name}_{corner}"), name,
                                     sizing, corner, table)))
    results = [dict() for _ in sizings]
    with ThreadPoolExecutor(parallel) as pool:
        for (index, _), (corner, found) in zip(jobs, pool.map(run_one, [j for _, j in jobs])):
            results[index].setdefault(corner, {}).update(found)
    rows = []
    for sizing, found in zip(sizings, results):
        noise = worst(found, NOISE)
        current = worst(found, CURRENT)
        rows.append((noise[0] * 1e-6, current[0] * 1e-6, sizing, noise, current))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("--run", default=os.path.join("build", "scan"))
    parser.add_argument("--grid", help="JSON of size names and value lists")
    parser.add_argument("--bench", help="run one bench at every corner on the sizes in use")
    args = parser.parse_args(argv)
    try:
        if args.bench:
            table = corners()
            jobs = [(os.path.join(args.run, f"{args.bench}_{corner}"), args.bench, Sizing(),
                     corner, table) for corner in table]
            with ThreadPoolExecutor(PARALLEL) as pool:
                for corner, found in pool.map(run_one, jobs):
                    if not found:
                        raise ScanError(f"{args.bench} at {corner} printed no figure")
                    print(f"{args.bench} {corner}: " + ", ".join(
                        f"{name} {value:.4g}" for name, value in found.items()))
            return 0
        grid = json.loads(args.grid) if args.grid else GRID
        rows = scan(list(candidates(grid)), args.run)
        for noise, current, sizing, worst_noise, worst_current in rows:
            values = ", ".join(f"{name} {getattr(sizing, name):g}" for name in grid)
            print(f"{values}: noise {worst_noise[0]:.1f} uV ({worst_noise[1]} "
                  f"{worst_noise[2]}), current {worst_current[0]:.2f} uA ({worst_current[1]} "
                  f"{worst_current[2]})")
        best = least_inside([(n, c, s) for n, c, s, *_ in rows], BUDGETS["current"],
                            "candidate keeps the current within budget")
        print("chosen: " + ", ".join(f"{name} {getattr(best[2], name):g}" for name in grid))
        if best[2] != Sizing():
            print("sizes in use differ from the choice")
    except (ScanError, SizingError, sweep.SweepError, json.JSONDecodeError,
            TypeError) as error:
        print(f"scan: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
