# ===========================================================================
# tables.py         Device tables of the kit, read and interpolated
# ===========================================================================

import bisect
import csv
import math
import os

from miramp.sizing.sweep import (BULKS, CHARGE, CORNERS, GENERATOR, MISMATCH_COLUMNS,
                                 MOS_COLUMNS, MOS_VDS, OUTPUT_COLUMNS, RPPD_COLUMNS,
                                 TRIODE_COLUMNS)

TABLES = os.path.join(os.path.dirname(__file__), "tables")
BOLTZMANN = 1.380649e-23
TEMPERATURE = {corner: float(temperature) for corner, (_, temperature) in CORNERS.items()}

TABLE_VDS = MOS_VDS[0]

# below the first row VGS is extended over four decades of current at most
BELOW = math.log(1e4)


class TableError(ValueError):
    pass


def thermal_voltage(corner):
    return BOLTZMANN * (TEMPERATURE[corner] + 273.15) / CHARGE


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

LABELS = {
    "kind":   tuple(BULKS),
    "corner": tuple(TEMPERATURE),
    "bulk":   tuple(bulk for bulks in BULKS.values() for bulk in bulks),
}


def either(names):
    return " or ".join(names) if len(names) < 3 else ", ".join(names[:-1]) + " or " + names[-1]


def read(path, columns, labels=("kind", "corner")):
    """Rows of one table as dicts; a missing, foreign or garbled file raises.

    The label columns come first and hold words; every other column a number.
    """
    if not os.path.isfile(path):
        raise TableError(f"{path}: device table missing; run {GENERATOR}")
    with open(path, newline="") as handle:
        first = handle.readline()
        if not first.startswith("#") or "miramp.sizing.sweep" not in first:
            raise TableError(f"{path}: first line does not name {GENERATOR}")
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None or tuple(header) != columns:
            raise TableError(f"{path}: header {header} is not {','.join(columns)}")
        rows = []
        for number, fields in enumerate(reader, 3):
            if len(fields) != len(columns):
                raise TableError(f"{path}:{number}: {len(fields)} fields, "
                                 f"expected {len(columns)}")
            count = len(labels)
            row = dict(zip(labels, fields))
            if any(row[name] not in LABELS[name] for name in labels):
                raise TableError(f"{path}:{number}: unknown {either(labels)} "
                                 f"{fields[:count]}")
            for name, text in zip(columns[count:], fields[count:]):
                try:
                    value = float(text)
                except ValueError:
                    raise TableError(f"{path}:{number}: {name} '{text}' is not a number")
                if not math.isfinite(value):
                    raise TableError(f"{path}:{number}: {name} is {text}")
                row[name] = value
            rows.append(row)
    if not rows:
        raise TableError(f"{path}: no rows")
    return rows


def interpolate(xs, ys, x):
    """Piecewise linear; beyond the ends the end segment is extended."""
    if len(xs) < 2:
        raise TableError("a curve needs two points to interpolate")
    index = min(max(bisect.bisect_left(xs, x), 1), len(xs) - 1)
    x0, x1 = xs[index - 1], xs[index]
    y0, y1 = ys[index - 1], ys[index]
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


class OperatingPoint:
    """One device at one current: small-signal values and noise."""

    def __init__(self, kind, corner, length, width, current, vsb, values):
        self.kind = kind
        self.corner = corner
        self.length = length
        self.width = width
        self.current = current
        self.vsb = vsb
        self.vgs = values["vgs"]
        self.gm_id = values["gm_id"]
        self.gm = values["gm_id"] * current
        self.gds = values["gds_id"] * current
        self.cgg = values["cgg_per_um"] * width
        # S(f) = white + flicker / f, from the two tabulated frequencies
        high = values["noise_1m"] * 2 * CHARGE * current
        low = values["noise_1k"] * 2 * CHARGE * current
        self.flicker = max(low - high, 0.0) / (1e-3 - 1e-6)
        self.white = max(high - self.flicker * 1e-6, 0.0)
        self.noise_ratio = self.white / (2 * CHARGE * current)

    def current_noise(self, low=1.0, high=1e7):
        """Drain current noise power (A^2) integrated from low to high."""
        return self.white * (high - low) + self.flicker * math.log(high / low)

    @property
    def inversion_slope(self):
        """n from gm/ID against its weak-inversion limit 1 / (n VT)."""
        return 1.0 / (self.gm_id * thermal_voltage(self.corner))


# ---------------------------------------------------------------------------
# Lookup
# ---------------------------------------------------------------------------

class DeviceTables:
    """Curves at a few widths; the kit's current per um changes with width."""

    def __init__(self, directory=TABLES):
        self.directory = directory
        self.curves = {}
        for row in read(os.path.join(directory, "mos.csv"), MOS_COLUMNS):
            key = (row["kind"], row["corner"], row["length_um"], row["width_um"], row["vsb"])
            self.curves.setdefault(key, []).append(row)
        self.outputs = {}
        for row in read(os.path.join(directory, "output.csv"), OUTPUT_COLUMNS):
            key = (row["kind"], row["corner"], row["length_um"], row["width_um"], row["vgs"])
            self.outputs.setdefault(key, []).append(row)
        for curve in list(self.curves.values()) + list(self.outputs.values()):
            curve.sort(key=lambda row: (row["vgs"], row["vds"]))
        for key, curve in self.curves.items():
            self._check_rising(key, [row["id_per_um"] for row in curve])

        # lookups run many thousand times per sizing, so their axes are kept
        self.grids = {}
        for table, name in ((self.curves, "curves"), (self.outputs, "outputs")):
            for key in table:
                for index in (3, 4):
                    axis = self.grids.setdefault((name, key[:3], index), set())
                    axis.add(key[index])
        self.grids = {key: sorted(axis) for key, axis in self.grids.items()}
        self.families = {}
        for key, curve in self.outputs.items():
            family = self.families.setdefault(key[:4], [])
            family.append((key[4], [row["vds"] for row in curve],
                           [math.log(row["id_per_um"]) for row in curve]))
        for family in self.families.values():
            family.sort()

    @staticmethod
    def _check_rising(key, currents):
        if len(currents) < 2 or any(b <= a for a, b in zip(currents, currents[1:])):
            raise TableError(f"{key}: drain current does not rise with vgs")

    def lengths(self, kind):
        return sorted({key[2] for key in self.curves if key[0] == kind})

    def _grid(self, table, kind, corner, length, index):
        name = "curves" if table is self.curves else "outputs"
        grid = self.grids.get((name, (kind, corner, float(length)), index))
        if not grid:
            raise TableError(f"no {kind} curve at {corner}, L = {length} um")
        return grid

    @staticmethod
    def _bracket(grid, value):
        """Two neighbouring grid points around value, or the end pair outside."""
        if len(grid) == 1:
            return [grid[0]]
        index = min(max(bisect.bisect_left(grid, value), 1), len(grid) - 1)
        return [grid[index - 1], grid[index]]

    def _curve(self, kind, corner, length, width, vsb):
        key = (kind, corner, float(length), float(width), float(vsb))
        if key not in self.curves:
            raise TableError(f"no {kind} curve at {corner}, L = {length} um, "
                             f"W = {width} um, vsb = {vsb} V")
        return self.curves[key]

    def _at_density(self, curve, density):
        logs = [math.log(row["id_per_um"]) for row in curve]
        target = math.log(density)
        if not logs[0] - BELOW <= target <= logs[-1]:
            raise TableError(f"current density {density:.3g} A/um outside the table "
                             f"({curve[0]['id_per_um']:.3g} to {curve[-1]['id_per_um']:.3g})")
        names = ("vgs", "gm_id", "gds_id", "cgg_per_um", "noise_1k", "noise_1m")
        if target < logs[0]:
            # deep weak inversion: the bottom row with VGS on its exponential
            bottom = dict((name, curve[0][name]) for name in names)
            bottom["vgs"] += (target - logs[0]) / curve[0]["gm_id"]
            return bottom
        return {name: interpolate(logs, [row[name] for row in curve], target)
                for name in names}

    def point(self, kind, corner, length, width, current, vsb=0.0, vds=TABLE_VDS):
        """Operating point of a saturated device at a drain current.

        The table holds |VDS| = 0.4 V; another VDS moves VGS along the output
        conductance (gds / gm per volt of VDS), which is what DIBL does.
        """
        if width <= 0 or current <= 0:
            raise TableError(f"width {width} and current {current} must be positive")
        density = current / width
        widths = self._bracket(self._grid(self.curves, kind, corner, length, 3), width)
        sources = self._bracket(self._grid(self.curves, kind, corner, length, 4), vsb)

        def at_width(grid_width):
            found = [self._at_density(self._curve(kind, corner, length, grid_width, bias),
                                      density) for bias in sources]
            if len(found) == 1:
                return found[0]
            return {name: interpolate(sources, [found[0][name], found[1][name]], vsb)
                    for name in found[0]}

        found = [at_width(grid_width) for grid_width in widths]
        if len(found) == 1:
            values = found[0]
        else:
            logs = [math.log(grid_width) for grid_width in widths]
            values = {name: interpolate(logs, [found[0][name], found[1][name]],
                                        math.log(width)) for name in found[0]}
        values["vgs"] -= values["gds_id"] / values["gm_id"] * (vds - TABLE_VDS)
        return OperatingPoint(kind, corner, length, width, current, vsb, values)

    def oxide(self, kind, corner, length):
        """Gate capacitance per um2 in strong inversion, from the top row."""
        widths = self._grid(self.curves, kind, corner, length, 3)
        curve = self._curve(kind, corner, length, widths[-1], 0.0)
        return curve[-1]["cgg_per_um"] / length

    def vgs(self, kind, corner, length, width, current, vsb=0.0, vds=None):
        return self.point(kind, corner, length, width, current, vsb,
                          TABLE_VDS if vds is None else vds).vgs

    def _output_log(self, kind, corner, length, grid_width, vgs, vds):
        family = self.families.get((kind, corner, float(length), float(grid_width)), [])
        if len(family) < 2:
            raise TableError(f"no {kind} output curves at {corner}, L = {length} um")
        gates = [gate for gate, _, _ in family]
        logs = []
        for _, drains, currents in family:
            logs.append(interpolate(drains, currents, min(max(vds, drains[0]), drains[-1])))
        if vgs <= gates[-1]:
            return interpolate(gates, logs, vgs), drains[0]

        # above the table a square law that keeps the slope of the last step
        slope = (logs[-1] - logs[-2]) / (gates[-1] - gates[-2])
        knee = 2.0 / slope
        return logs[-1] + 2 * math.log((vgs - gates[-1] + knee) / knee), drains[0]

    def drain_current(self, kind, corner, length, width, vgs, vds):
        """Drain current at any |VDS| from the output table (source at bulk)."""
        widths = self._bracket(self._grid(self.outputs, kind, corner, length, 3), width)
        found = [self._output_log(kind, corner, length, grid_width, vgs, vds)
                 for grid_width in widths]
        first_drain = found[0][1]
        if len(found) == 1:
            log_current = found[0][0]
        else:
            log_current = interpolate([math.log(w) for w in widths],
                                      [found[0][0], found[1][0]], math.log(width))
        # below the first drain point the channel is linear in VDS
        scale = max(vds, 0.0) / first_drain if vds < first_drain else 1.0
        return width * scale * math.exp(log_current)


# ---------------------------------------------------------------------------
# Triode resistance
# ---------------------------------------------------------------------------

def bracket(grid, value, name):
    """Neighbours of value on a grid and the log fraction between them."""
    tolerance = 1e-9 * grid[-1]
    if not grid[0] - tolerance <= value <= grid[-1] + tolerance:
        raise TableError(f"{name} {value:g} um outside the table "
                         f"({grid[0]:g} to {grid[-1]:g} um)")
    index = min(max(bisect.bisect_left(grid, value - tolerance), 0), len(grid) - 1)
    if abs(grid[index] - value) <= tolerance:
        return grid[index], grid[index], 0.0
    low, high = grid[index - 1], grid[index]
    return low, high, math.log(value / low) / math.log(high / low)


class TriodeTable:
    """Channel resistance with 0.5 mV across, drain above source.

    Between sizes R W / L is taken as a power law of W and of L, that is its
    logarithm is interpolated bilinearly in log W and log L. Along the source
    voltage R itself is interpolated linearly.
    """

    def __init__(self, directory=TABLES):
        path = os.path.join(directory, "triode.csv")
        self.curves = {}
        for row in read(path, TRIODE_COLUMNS, ("kind", "corner", "bulk")):
            kind, bulk = row["kind"], row["bulk"]
            if bulk not in BULKS[kind]:
                raise TableError(f"{path}: {kind} has no bulk '{bulk}'")
            if row["r_ohm"] <= 0:
                raise TableError(f"{path}: resistance {row['r_ohm']:g} ohm")
            key = (kind, row["corner"], bulk, row["length_um"], row["width_um"])
            if row["gate_a_per_um2"] < 0:
                raise TableError(f"{path}: gate current {row['gate_a_per_um2']:g} A/um2")
            curve = self.curves.setdefault(key, {})
            if row["source_v"] in curve:
                raise TableError(f"{path}: {key} repeats source {row['source_v']:g} V")
            curve[row["source_v"]] = (row["r_ohm"], row["gate_a_per_um2"])
        self.gates = {key: [curve[source][1] for source in sorted(curve)]
                      for key, curve in self.curves.items()}
        self.curves = {key: (sorted(curve), [curve[source][0] for source in sorted(curve)])
                       for key, curve in self.curves.items()}

        # every device family on a full grid of sizes
        self.grids = {}
        for key, (sources, _) in self.curves.items():
            if len(sources) < 2:
                raise TableError(f"{path}: {key} has a single source voltage")
            lengths, widths = self.grids.setdefault(key[:3], (set(), set()))
            lengths.add(key[3])
            widths.add(key[4])
        for family, (lengths, widths) in self.grids.items():
            missing = [(length, width) for length in lengths for width in widths
                       if family + (length, width) not in self.curves]
            if missing:
                raise TableError(f"{path}: {family} lacks sizes {missing}")
        self.grids = {family: (sorted(lengths), sorted(widths))
                      for family, (lengths, widths) in self.grids.items()}

    def _at_source(self, key, source_v):
        sources, resistances = self.curves[key]
        if not sources[0] - 1e-9 <= source_v <= sources[-1] + 1e-9:
            raise TableError(f"source {source_v:g} V outside the table "
                             f"({sources[0]:g} to {sources[-1]:g} V)")
        return interpolate(sources, resistances, source_v)

    def resistance(self, kind, corner, length, width, source_v, bulk=None):
        """Ohm at a source voltage; an NMOS may leave its bulk (ground) out."""
        if kind not in BULKS or corner not in TEMPERATURE:
            raise TableError(f"unknown kind or corner '{kind}', '{corner}'")
        if bulk is None and len(BULKS[kind]) == 1:
            bulk = BULKS[kind][0]
        if bulk is None:
            raise TableError(f"{kind} needs its bulk: {', '.join(BULKS[kind])}")
        if bulk not in BULKS[kind]:
            raise TableError(f"{kind} bulk '{bulk}' is not one of {', '.join(BULKS[kind])}")
        family = (kind, corner, bulk)
        if family not in self.grids:
            raise TableError(f"no {kind} curves at {corner} with bulk at {bulk}")
        lengths, widths = self.grids[family]
        short, long, along = bracket(lengths, length, "length")
        narrow, wide, across = bracket(widths, width, "width")

        # log of R W / L at the four sizes around
        def log_square(grid_length, grid_width):
            found = self._at_source(family + (grid_length, grid_width), source_v)
            return math.log(found * grid_width / grid_length)

        at_short = ((1 - across) * log_square(short, narrow)
                    + across * log_square(short, wide))
        at_long = ((1 - across) * log_square(long, narrow)
                   + across * log_square(long, wide))
        square = math.exp((1 - along) * at_short + along * at_long)
        return square * length / width

    def gate_current(self, kind, corner, length, width, source_v, bulk=None):
        """Gate tunnelling current (A) of one device, from the nearest size
        in the table scaled by gate area."""
        if kind not in BULKS or corner not in TEMPERATURE:
            raise TableError(f"unknown kind or corner '{kind}', '{corner}'")
        bulk = bulk or (BULKS[kind][0] if len(BULKS[kind]) == 1 else None)
        family = (kind, corner, bulk)
        if family not in self.grids:
            raise TableError(f"no {kind} curves at {corner} with bulk at {bulk}")
        lengths, widths = self.grids[family]
        bracket(lengths, length, "length")
        bracket(widths, width, "width")
        nearest = (min(lengths, key=lambda value: abs(math.log(value / length))),
                   min(widths, key=lambda value: abs(math.log(value / width))))
        sources, _ = self.curves[family + nearest]
        if not sources[0] - 1e-9 <= source_v <= sources[-1] + 1e-9:
            raise TableError(f"source {source_v:g} V outside the table "
                             f"({sources[0]:g} to {sources[-1]:g} V)")
        density = interpolate(sources, self.gates[family + nearest], source_v)
        return density * width * length


# ---------------------------------------------------------------------------
# rppd resistance and mismatch
# ---------------------------------------------------------------------------

def fit_two(first, second, target):
    """Least squares for a and b in a * first + b * second = target."""
    aa = sum(x * x for x in first)
    ab = sum(x * y for x, y in zip(first, second))
    bb = sum(y * y for y in second)
    at = sum(x * t for x, t in zip(first, target))
    bt = sum(y * t for y, t in zip(second, target))
    determinant = aa * bb - ab * ab
    if len(first) < 2 or determinant <= 1e-12 * aa * bb:
        raise TableError("the rows do not fix both terms of the fit")
    return (at * bb - bt * ab) / determinant, (bt * aa - at * ab) / determinant


class ResistorTable:
    """rppd (b=0) as R = sheet L / W + head / W, mismatch as A_R / sqrt(W L).

    Both fits minimize the squared relative error over the table rows, and the
    largest relative residual is kept in residual and mismatch_residual (%).
    Lookups stay within the widths and lengths of rppd.csv.

    On the tables of `make tables TABLES=triode,rppd PARALLEL=2` (2026-12-22)
    the resistance fit is within 1.7 % of every row at each corner. The kit
    draws the body as L / (W + 0.012 um) squares, which the 1 / W form leaves
    out, so the 0.5 um wide rows are the worst ones. The mismatch fit is within
    15 % of every row, worst at 10 x 2.5 um, where the kit's width and length
    terms fall below the area law. 200 instances leave each sigma itself about
    5 % uncertain.
    """

    def __init__(self, directory=TABLES):
        path = os.path.join(directory, "rppd.csv")
        rows = read(path, RPPD_COLUMNS, ("corner",))
        sizes = {}
        for row in rows:
            if min(row["width_um"], row["length_um"], row["r_ohm"]) <= 0:
                raise TableError(f"{path}: size or resistance not positive in {row}")
            key = (row["corner"], row["width_um"], row["length_um"])
            if key in sizes:
                raise TableError(f"{path}: {key} repeats")
            sizes[key] = row["r_ohm"]
        self.widths = (min(key[1] for key in sizes), max(key[1] for key in sizes))
        self.lengths = (min(key[2] for key in sizes), max(key[2] for key in sizes))

        # sheet and head of each corner
        self.fits = {}
        self.residual = {}
        for corner in sorted({key[0] for key in sizes}):
            found = [(width, length, resistance) for (name, width, length), resistance
                     in sizes.items() if name == corner]
            sheet, head = fit_two([length / width / r for width, length, r in found],
                                  [1 / width / r for width, length, r in found],
                                  [1.0] * len(found))
            if sheet <= 0 or head < 0:
                raise TableError(f"{path}: {corner} fits sheet {sheet:g}, head {head:g}")
            self.fits[corner] = (sheet, head)
            self.residual[corner] = 100 * max(
                abs((sheet * length + head) / width / r - 1) for width, length, r in found)

        # A_R over the mismatch rows
        path = os.path.join(directory, "rppd_mismatch.csv")
        mismatch = read(path, MISMATCH_COLUMNS, ())
        for row in mismatch:
            if min(row.values()) <= 0 or row["instances"] < 2:
                raise TableError(f"{path}: a value not positive or too few instances in {row}")
        inverse = [1 / math.sqrt(row["width_um"] * row["length_um"]) for row in mismatch]
        sigmas = [row["sigma_percent"] for row in mismatch]
        self.area_coefficient = (sum(x / s for x, s in zip(inverse, sigmas))
                                 / sum((x / s) ** 2 for x, s in zip(inverse, sigmas)))
        self.mismatch_residual = 100 * max(abs(self.area_coefficient * x / s - 1)
                                           for x, s in zip(inverse, sigmas))

    def _fit(self, corner):
        if corner not in self.fits:
            raise TableError(f"no rppd rows at corner '{corner}'")
        return self.fits[corner]

    def sheet(self, corner):
        """Ohm per square."""
        return self._fit(corner)[0]

    def head(self, corner):
        """Ohm um of both ends together."""
        return self._fit(corner)[1]

    def _check_size(self, width, length):
        for name, value, (low, high) in (("width", width, self.widths),
                                         ("length", length, self.lengths)):
            if not low <= value <= high:
                raise TableError(f"{name} {value:g} um outside the table "
                                 f"({low:g} to {high:g} um)")

    def resistance(self, corner, width, length):
        sheet, head = self._fit(corner)
        self._check_size(width, length)
        return (sheet * length + head) / width

    def mismatch(self, width, length):
        """Sigma of one resistor in %, at tt."""
        self._check_size(width, length)
        return self.area_coefficient / math.sqrt(width * length)
