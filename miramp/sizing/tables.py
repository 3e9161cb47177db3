# ===========================================================================
# tables.py         Device tables of the kit, read and interpolated
# ===========================================================================

import bisect
import csv
import math
import os

from miramp.sizing.sweep import (CHARGE, CORNERS, GENERATOR, MOS_COLUMNS, MOS_VDS,
                                 OUTPUT_COLUMNS)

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

def read(path, columns):
    """Rows of one table as dicts; a missing, foreign or garbled file raises."""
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
            row = {"kind": fields[0], "corner": fields[1]}
            if row["kind"] not in ("nmos", "pmos") or row["corner"] not in TEMPERATURE:
                raise TableError(f"{path}:{number}: unknown kind or corner {fields[:2]}")
            for name, text in zip(columns[2:], fields[2:]):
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
