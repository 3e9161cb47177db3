# ===========================================================================
# cascode.py        VBC window and hold share at every corner
# ===========================================================================

import argparse
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

from miramp import scan
from miramp.sizing import sweep
from miramp.sizing.comparator import LEVELS, RANGE, Sizing, SizingError, level_name

GENERATOR = "python3 -m miramp.cascode"
BENCH = "cascode"
PARALLEL = 2

START = 0.5                  # first swept VBC
STEP = 0.005
GRID_TOLERANCE = 1e-6
QUARTER = 0.25               # least share of the larger side that counts
REPLICA_SPREAD = 1e-3        # bias cell VBC drift allowed over a sweep
HOLD_LIMIT = 0.10
TIE = 1e-6                   # margins this close are named together

FINGERS = {"p": ("pair_p1", "pair_p2"), "m": ("pair_m1", "pair_m2")}
CASCODES = {"p": "cascode_p", "m": "cascode_m"}
COLUMNS = (("v-sweep", "cell_vbc")
           + tuple(f"{finger}_{value}" for side in FINGERS for finger in FINGERS[side]
                   for value in ("vds", "vdss", "ids"))
           + tuple(f"{CASCODES[side]}_{value}" for side in CASCODES
                   for value in ("vds", "vdss")))


class CascodeError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# States
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class State:
    level: float                 # INP
    minus: float                 # INM

    @property
    def name(self):
        if self.minus == self.level:
            return f"{level_name(self.level)}_balanced"
        return f"{level_name(self.level)}_steered_{level_name(self.minus)}"

    @property
    def file(self):
        return f"sweep_{self.name}.dat"

    @property
    def label(self):
        return "balanced" if self.minus == self.level else f"steered {self.minus:.2f}"


def states():
    """Balanced, then INM at each end of the range that differs from INP."""
    listed = []
    for level in LEVELS:
        listed.append(State(level, level))
        for end in RANGE:
            if end != level:
                listed.append(State(level, end))
    return listed


# ---------------------------------------------------------------------------
# Sweeps
# ---------------------------------------------------------------------------

def read_sweep(path, top):
    """Columns of one wrdata file by name, on the grid from START to top."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise CascodeError(f"{path}: {error.strerror}") from None
    lines = text.rstrip("\n").split("\n")

    # header
    header = tuple(lines[0].split())
    if header != COLUMNS:
        missing = [name for name in COLUMNS if name not in header]
        extra = [name for name in header if name not in COLUMNS]
        raise CascodeError(f"{path}: columns differ from the bench's (missing "
                           f"{', '.join(missing) or 'none'}, extra {', '.join(extra) or 'none'})")

    # rows
    columns = {name: [] for name in COLUMNS}
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(COLUMNS):
            raise CascodeError(f"{path}: line {number} has {len(fields)} values, "
                               f"expected {len(COLUMNS)}")
        for name, field in zip(COLUMNS, fields):
            try:
                value = float(field)
            except ValueError:
                raise CascodeError(f"{path}: line {number}: {name} '{field}' "
                                   f"is not a number") from None
            if not math.isfinite(value):
                raise CascodeError(f"{path}: line {number}: {name} is {field}")
            columns[name].append(value)

    # grid
    count = round((top - START) / STEP) + 1
    swept = columns["v-sweep"]
    if len(swept) != count:
        raise CascodeError(f"{path}: {len(swept)} points, expected {count} "
                           f"from {START:g} V to {top:g} V")
    for index, value in enumerate(swept):
        if abs(value - (START + index * STEP)) > GRID_TOLERANCE:
            raise CascodeError(f"{path}: point {index} at {value:g} V, expected "
                               f"{START + index * STEP:g} V")
    return columns


def counted(columns, index):
    """Sides that carry at least a quarter of the larger side current."""
    currents = {side: sum(columns[f"{finger}_ids"][index] for finger in fingers)
                for side, fingers in FINGERS.items()}
    largest = max(currents.values())
    if largest <= 0:
        raise CascodeError(f"no side current at VBC {columns['v-sweep'][index]:g} V")
    return [side for side, current in currents.items() if current >= QUARTER * largest]


def saturated(columns, device, index):
    return columns[f"{device}_vdss"][index] <= columns[f"{device}_vds"][index]


@dataclass(frozen=True)
class Window:
    corner: str
    state: State
    low: float                   # lowest VBC with every counted pair finger saturated
    high: float                  # highest VBC with every counted cascode saturated
    replica: float               # bias cell VBC
    first: float
    last: float

    @property
    def width(self):
        return self.high - self.low

    @property
    def below(self):
        return self.replica - self.low

    @property
    def above(self):
        return self.high - self.replica

    @property
    def verdict(self):
        if self.low > self.high:
            return "closed"
        return "met" if self.below >= 0 and self.above >= 0 else "missed"

    @property
    def bounded(self):
        """An end on the sweep's own limit, so the window may reach further."""
        return self.low == self.first or self.high == self.last


def window(columns, corner, state):
    swept = columns["v-sweep"]
    low = high = None
    for index, vbc in enumerate(swept):
        sides = counted(columns, index)
        if all(saturated(columns, finger, index) for side in sides for finger in FINGERS[side]):
            low = vbc if low is None else min(low, vbc)
        if all(saturated(columns, CASCODES[side], index) for side in sides):
            high = vbc if high is None else max(high, vbc)
    where = f"{corner} {state.name}"
    if low is None:
        raise CascodeError(f"{where}: no swept VBC saturates the pair")
    if high is None:
        raise CascodeError(f"{where}: no swept VBC saturates the cascodes")

    # bias cell VBC, which the column's VBC must not move
    replicas = columns["cell_vbc"]
    if max(replicas) - min(replicas) > REPLICA_SPREAD:
        raise CascodeError(f"{where}: bias cell VBC moves by "
                           f"{(max(replicas) - min(replicas)) * 1e3:.2f} mV over the sweep")
    return Window(corner, state, low, high, replicas[0], swept[0], swept[-1])


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def share_name(level):
    return f"hold_share_{level_name(level)}"


def bias_figures(found, corner):
    """VBC, VBH and the hold share at each level; a missing one fails."""
    names = ["vbc", "vbh"] + [share_name(level) for level in LEVELS]
    for name in names:
        if name not in found or not math.isfinite(found[name]):
            raise CascodeError(f"{corner}: no figure {name}")
    for level in LEVELS:
        if found[share_name(level)] < 0:
            raise CascodeError(f"{corner}: {share_name(level)} is negative")
    return {name: found[name] for name in names}


def least_margin(windows):
    """(margin, window, end) of the smallest margin to either end."""
    pick = None
    for item in windows:
        for margin, end in ((item.below, "low end"), (item.above, "high end")):
            if pick is None or margin < pick[0]:
                pick = (margin, item, end)
    if pick is None:
        raise CascodeError("no window to pick the least margin from")
    return pick


def largest_share(biases):
    """(share, corner, level) of the greatest hold share."""
    pick = None
    for corner, found in biases.items():
        for level in LEVELS:
            share = found[share_name(level)]
            if pick is None or share > pick[0]:
                pick = (share, corner, level)
    if pick is None:
        raise CascodeError("no hold share to pick the largest from")
    return pick


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def run_corner(job):
    folder, corner, table = job
    top = table[corner][3]

    # Files of an earlier run are removed first, so that a sweep the deck
    # failed to write can never be read from a stale copy.
    for state in states():
        path = os.path.join(folder, state.file)
        if os.path.exists(path):
            os.remove(path)

    text = scan.deck(BENCH, Sizing(), corner, table)
    log = sweep.run_deck(text, folder, sweep.spiceinit(), BENCH)
    found = bias_figures(scan.figures(scan.checked(log, f"{BENCH} at {corner}")), corner)
    windows = [window(read_sweep(os.path.join(folder, state.file), top), corner, state)
               for state in states()]
    return corner, found, windows


def report(windows, biases):
    """Printed lines and the exit status: 0 when every window is met and every
    hold share within its bound, else 1."""
    lines = ["The VBC window of the column at each corner, level and state follows, "
             "with ends in V and width and margins in mV.", ""]
    lines.append(f"{'corner':<9}{'level':>6}  {'state':<14}{'low':>7}{'high':>7}{'width':>8}"
                 f"{'replica':>9}{'to low':>8}{'to high':>9}  window")
    for item in windows:
        mark = "*" if item.bounded else " "
        lines.append(f"{item.corner:<9}{item.state.level:>6.2f}  {item.state.label:<14}"
                     f"{item.low:>7.3f}{item.high:>7.3f}{item.width * 1e3:>8.1f}"
                     f"{item.replica:>9.3f}{item.below * 1e3:>8.1f}{item.above * 1e3:>9.1f}"
                     f" {mark}{item.verdict}")
    if any(item.bounded for item in windows):
        lines.append("* an end lies on the limit of the sweep, so the window may reach "
                     "further")

    # hold shares
    lines += ["", "The hold share at balance at each corner and level follows, in % of "
              "the diode current.", ""]
    lines.append(f"{'corner':<9}{'VBC (V)':>8}{'VBH (V)':>9}"
                 + "".join(f"{level:>9.2f} V" for level in LEVELS))
    for corner, found in biases.items():
        lines.append(f"{corner:<9}{found['vbc']:>8.3f}{found['vbh']:>9.3f}"
                     + "".join(f"{found[share_name(level)] * 100:>11.3f}" for level in LEVELS))

    # least and largest
    margin, item, end = least_margin(windows)
    share, corner, level = largest_share(biases)
    met = sum(item.verdict == "met" for item in windows)
    within = sum(found[share_name(step)] <= HOLD_LIMIT
                 for found in biases.values() for step in LEVELS)
    shares = len(biases) * len(LEVELS)
    tied = [other for other in windows if other is not item
            and min(other.below, other.above) - margin <= TIE]
    lines += ["",
              f"least margin: {margin * 1e3:.1f} mV to the {end} at {item.corner}, "
              f"{item.state.level:.2f} V, {item.state.label}"
              + "".join(f"; also {other.corner}, {other.state.level:.2f} V, "
                        f"{other.state.label}" for other in tied),
              f"largest hold share: {share * 100:.3f} % at {corner}, {level:.2f} V "
              f"(bound {HOLD_LIMIT * 100:g} %)",
              f"windows met: {met} of {len(windows)}; hold shares within "
              f"{HOLD_LIMIT * 100:g} %: {within} of {shares}"]
    return lines, 0 if met == len(windows) and within == shares else 1


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("--run", default=os.path.join("build", BENCH))
    parser.add_argument("--parallel", type=int, default=PARALLEL, help="ngspice runs at a time")
    args = parser.parse_args(argv)
    if args.parallel < 1:
        parser.error("--parallel must be at least 1")

    # every corner is read in full before anything is printed
    start = time.monotonic()
    try:
        table = scan.corners()
        jobs = [(os.path.join(args.run, corner), corner, table) for corner in table]
        windows, biases = [], {}
        with ThreadPoolExecutor(args.parallel) as pool:
            for corner, found, rows in pool.map(run_corner, jobs):
                biases[corner] = found
                windows += rows
        lines, status = report(windows, biases)
    except (CascodeError, scan.ScanError, SizingError, sweep.SweepError) as error:
        print(f"cascode: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    print(f"cascode: {time.monotonic() - start:.0f} s")
    return status


if __name__ == "__main__":
    sys.exit(main())
