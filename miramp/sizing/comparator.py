# ===========================================================================
# comparator.py     Column comparator sizing from the device tables
# ===========================================================================

import argparse
import dataclasses
import math
import os
import sys
import tomllib

from miramp.sizing.tables import (CHARGE, TEMPERATURE, DeviceTables, ResistorTable,
                                  TableError, thermal_voltage)

LEVELS = (0.30, 0.55, 0.80)
RANGE = (0.30, 0.80)


class SizingError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Locked limits and corners
# ---------------------------------------------------------------------------

LIMITS_FILE = os.path.join(os.path.dirname(__file__), os.pardir, os.pardir,
                           "signoff", "comparator.limits.toml")
SCALES = {"uV": 1e6, "mV": 1e3, "ns": 1e9, "uA": 1e6, "fF": 1e15}


def locked(path=LIMITS_FILE):
    """The locked limits file as read by tomllib."""
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise SizingError(f"{path}: locked limits missing") from None
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: {error}") from None


def read_limits(path=LIMITS_FILE):
    """Rows as {name: (unit, scale, min, max, stretch)} and corners as {name: vdd}."""
    data = locked(path)
    corners = {}
    for corner in data.get("corner", []):
        name = corner.get("name")
        if name not in TEMPERATURE or corner.get("temp") != TEMPERATURE[name]:
            raise SizingError(f"{path}: corner {name} does not match the device tables")
        corners[name] = float(corner["vdd"])
    rows = {}
    for row in data.get("spec", []):
        unit = row.get("unit")
        if unit not in SCALES or "max" not in row:
            raise SizingError(f"{path}: row {row.get('name')} has unit {unit} "
                              f"or no max")
        rows[row["name"]] = (unit, SCALES[unit], row.get("min"), row["max"],
                             bool(row.get("stretch", False)))
    if not corners or not rows:
        raise SizingError(f"{path}: no corners or no rows")
    return rows, corners


LOCKED, CORNERS = read_limits()

# binding limits in SI, for the budgets and the tests
LIMITS = {key: LOCKED[row][3] / LOCKED[row][1] for key, row in (
    ("noise", "noise_030"), ("offset", "offset_sigma_030"),
    ("delay", "delay_rise_030"), ("current", "current_080_high"))}

# ---------------------------------------------------------------------------
# Budgets
# ---------------------------------------------------------------------------
# The budgets are the plan's shares of the limits and are held by this code,
# not by sign-off.

BUDGETS = {
    "offset":        2.3e-3,   # V, sigma, against the 3 mV row
    "tail_ratio":    0.85,     # I(0.3 V) / I(0.8 V) at ff_hot
    "steered":       1.10,     # steered over balanced mirror current at 0.8 V
    "buffer":        0.5e-6,   # A at ff_hot
    "current":       4.75e-6,  # A, worst settled or steered, against 5 uA
    "buffer_delay":  15e-9,    # s, buffer and inverter share of the delay
    "latch_sigma":   5.0,      # margin on the summed threshold mismatch
}

OVERDRIVE = 250e-6
LOAD = 20e-15
NOISE_BAND = (1.0, 1e7)

# Threshold mismatch of a pair of devices (V um), from 40-sample runs of
# diode-connected pairs on the kit's mismatch models at tt
AVT = {"nmos": 3.9e-3, "pmos": 3.0e-3}

# Gate current of the buffer's self-biased tail (A per um2 of drawn gate) at
# VGS = 1.0 V, and the VGS step of one e-fold, from op runs of one
# sg13_lv_nmos 0.15/16 at VDS = 0.15 V on 2026-12-22 (the deck of
# tests/test_sizing_bench.py). A 1/1 device carries about half as much per
# um2, so the figures hold for narrow, long devices only.
GATE_CURRENT = {"tt": 2.49e-10, "ss_cold": 3.5e-11, "ff_hot": 1.39e-9}
GATE_EFOLD = 0.18

# PMOS VSG rise per volt of source below the bulk, from op runs of one
# sg13_lv_pmos 1/0.5 at 15 nA and 1 uA with the source 0 to 0.3 V below the
# bulk (2026-12-22). The device tables hold the PMOS at VSB = 0 only, and the
# hold devices and their copy in the bias cell sit 0.1 V to 0.35 V below VDD.
PMOS_BODY = {"tt": 0.18, "ss_cold": 0.17, "ff_hot": 0.19}

# Gate-drain overlap of the input device (F per um of width), from op runs
# of the pair at balance on the three corners (cgdol 2.90 fF to 3.09 fF for
# a 5 um finger, 2026-12-22). The device tables hold the intrinsic cgg only.
# The gate-source overlap is left out, because the source follows the step
# by about 0.4 and takes about as much off the intrinsic gate-source part.
OVERLAP = 0.6e-15
CIN_WINDOW = 20e-9

# Width of the VBC replica's rppd in um; the bias cell draws it from here.
SHIFT_WIDTH = 0.5

WIRE = 3e-15
DRAIN = 0.8e-15     # F per um of device width, drain junction and overlap


# ---------------------------------------------------------------------------
# Sizes
# ---------------------------------------------------------------------------

@dataclasses.dataclass
class Sizing:
    """Every device of the comparator in um, the tail current in A."""

    tail_current:   float = 3.20e-6    # tail at its own diode reference
    tail_width:     float = 10.0
    tail_length:    float = 8.0
    input_width:    float = 10.0
    input_length:   float = 1.0
    input_fingers:  int = 2
    bleed_fraction: float = 0.80       # of the side current at 0.3 V
    bleed_width:    float = 2.0
    bleed_length:   float = 6.0
    bleed_fingers:  int = 2
    preamp_cascode_width:   float = 4.0    # NMOS on each pair drain, gate at VBC
    preamp_cascode_length:  float = 0.5
    preamp_cascode_fingers: int = 1
    hold_width:     float = 1.0        # output to the other pair drain, gate at VBH
    hold_length:    float = 0.5
    hold_cascode_width: float = 2.0    # limits the hold to a share of the other side
    load_width:     float = 2.0        # diode load, one mirror finger
    load_fingers:   int = 1
    load_length:    float = 0.5
    mirror_ratio:   int = 1
    cross_ratio:    float = 0.75       # cross-coupled PMOS beside each diode load
    cascode_width:  float = 2.0
    cascode_length: float = 1.0
    limit_width:    float = 6.0        # VBL diode of the bias cell
    limit_length:   float = 1.0
    shift_length:   float = 55.0       # VBC replica rppd, 0.5 um wide
    shift_width:    float = 0.5        # VBC replica cascode diode
    split_width:    float = 1.0        # VBH replica pair finger into the hold diode
    hold_copy_fingers: int = 4         # VBH replica hold diode, fingers of the hold
    diode_width:    float = 1.8        # decision diode, beta A
    decision_fingers: tuple = (6, 3)   # A and B fingers of one unit
    decision_length: float = 1.0
    source_width:   float = 2.0        # common-source diode
    source_length:  float = 2.0
    buffer_input_width:  float = 1.0   # NMOS pair of the buffer
    buffer_input_length: float = 1.0
    buffer_load_width:   float = 0.5   # PMOS mirror load
    buffer_load_length:  float = 1.0
    buffer_tail_width:   float = 0.15  # self-biased tail, gate on the mirror diode
    buffer_tail_length:  float = 16.0
    buffer_floor_width:  float = 0.9   # floor tail from VBN
    buffer_floor_length: float = 8.0
    stage_width:    float = 0.3        # PMOS gain stage on the buffer output
    stage_length:   float = 0.5
    stage_load_width:  float = 0.6     # its NMOS load from VBN
    stage_load_length: float = 8.0
    inverter_width: float = 0.5
    inverter_length: float = 0.13

    @property
    def ratio(self):
        return self.decision_fingers[1] / self.decision_fingers[0]

    @property
    def decision_widths(self):
        unit = self.diode_width / self.decision_fingers[0]
        return unit * self.decision_fingers[0], unit * self.decision_fingers[1]

    def check(self):
        if not 0.0 <= self.bleed_fraction < 1.0:
            raise SizingError(f"bled fraction {self.bleed_fraction} outside 0 to 1")
        if int(self.mirror_ratio) != self.mirror_ratio or self.mirror_ratio < 1:
            raise SizingError(f"mirror ratio {self.mirror_ratio} is not a whole number")
        if not 0.0 < self.ratio < 1.0:
            raise SizingError(f"beta B / beta A = {self.ratio:.3f} must lie below 1")


# ---------------------------------------------------------------------------
# Solvers
# ---------------------------------------------------------------------------

def bisect(function, low, high, steps=60):
    """Root of a function that rises from low to high."""
    f_low, f_high = function(low), function(high)
    if f_low > 0 or f_high < 0:
        raise SizingError(f"no root between {low:.4g} and {high:.4g} "
                          f"({f_low:.3g}, {f_high:.3g})")
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if function(middle) > 0:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def worst(values, key=None):
    """(corner, value) of the greatest value; ties keep the first corner."""
    if not values:
        raise SizingError("no values to pick the worst from")
    pick = None
    for corner, value in values.items():
        measure = value if key is None else key(value)
        if measure is None or isinstance(measure, float) and math.isnan(measure):
            raise SizingError(f"{corner}: no value")
        if pick is None or measure > pick[2]:
            pick = (corner, value, measure)
    return pick[0], pick[1]


# ---------------------------------------------------------------------------
# Model
# ---------------------------------------------------------------------------

@dataclasses.dataclass
class Point:
    corner: str
    level: float
    side: float = 0.0
    tail_node: float = 0.0
    bleed: float = 0.0
    bled: float = 0.0
    diode: float = 0.0
    mirror: float = 0.0
    steered_diode: float = 0.0
    drain: float = 0.0
    preamp: float = 0.0
    hold: float = 0.0
    idle: float = 0.0
    steered_hold: float = 0.0
    steered_mirror: float = 0.0
    steered_tail: float = 0.0
    gain: float = 0.0
    boost: float = 1.0
    buffer: float = 0.0
    stage: float = 0.0
    balanced_current: float = 0.0
    steered_current: float = 0.0
    white: float = 0.0
    flicker: float = 0.0
    noise: float = 0.0
    factor: float = 0.0
    offset: float = 0.0
    offset_parts: dict = dataclasses.field(default_factory=dict)
    systematic: float = math.nan
    node: float = 0.0
    input_capacitance: float = 0.0
    drain_gain: float = 0.0
    preamp_gain: float = 0.0
    preamp_tau: float = 0.0
    output_capacitance: float = 0.0
    node_capacitance: float = 0.0
    ratio_limit: float = 0.0
    bleed_headroom: float = 0.0
    final: float = 0.0
    recovery: float = 0.0
    decision: float = 0.0
    output: float = 0.0

    @property
    def current(self):
        return max(self.balanced_current, self.steered_current)

    @property
    def delay(self):
        return self.recovery + self.decision + self.output


def fingered(tables, kind, corner, length, width, fingers, current, vsb=0.0):
    """Operating point of a device drawn in equal fingers, as totals."""
    point = tables.point(kind, corner, length, width / fingers, current / fingers, vsb)
    for name in ("current", "width", "gm", "gds", "cgg", "white", "flicker"):
        setattr(point, name, getattr(point, name) * fingers)
    return point


class Comparator:

    def __init__(self, sizing=None, tables=None):
        self.sizing = sizing or Sizing()
        self.sizing.check()
        self.tables = tables or DeviceTables()
        self._cache = {}

    # tail and pair

    def bias_gate(self, corner):
        s = self.sizing
        return bisect(lambda vgs: self.tables.drain_current(
            "nmos", corner, s.tail_length, s.tail_width, vgs, vgs) - s.tail_current, 0.02, 1.0)

    def tail(self, corner, level):
        """Side current and tail node with both gates at one level."""
        key = ("tail", corner, level)
        if key in self._cache:
            return self._cache[key]
        s = self.sizing
        gate = self.bias_gate(corner)

        def current(node):
            return self.tables.drain_current("nmos", corner, s.tail_length, s.tail_width,
                                             gate, node)

        def balance(node):
            side = current(node) / 2
            drain = self.pair_drain(corner, side)
            vgs = self.tables.vgs("nmos", corner, s.input_length,
                                  s.input_width / s.input_fingers, side / s.input_fingers,
                                  node, drain - node)
            return node + vgs - level

        node = bisect(balance, 1e-3, level, steps=40)
        self._cache[key] = (current(node) / 2, node)
        return self._cache[key]

    def pair_drain(self, corner, current, gate=None, width=None):
        """Source of an NMOS cascode at VBC carrying a current: the pair drain."""
        s = self.sizing
        gate = self.cascode_gate(corner) if gate is None else gate
        width = s.preamp_cascode_width if width is None else width
        drain = gate - 0.5
        for _ in range(5):
            drain = gate - self.tables.vgs("nmos", corner, s.preamp_cascode_length, width,
                                           current, max(drain, 0.0))
        return drain

    def tail_ratio(self, corner):
        return self.tail(corner, 0.30)[0] / self.tail(corner, 0.80)[0]

    # bias cell replicas

    def diode_vsg(self, corner, current, widths, length):
        """VSG of diode-connected PMOS of the given widths sharing one gate."""
        def excess(vsg):
            return sum(self.tables.drain_current("pmos", corner, length, width, vsg, vsg)
                       for width in widths) - current
        return bisect(excess, 0.02, CORNERS[corner], steps=30)

    def nmos_current(self, corner, length, width, gate, source, drain):
        """Drain current of an NMOS whose source sits above the bulk, by Newton
        steps on the log of the current."""
        target = gate - source
        low = math.log(1e-11 * width)
        if self.tables.vgs("nmos", corner, length, width, math.exp(low), source,
                           drain - source) >= target:
            return 0.0
        log_current = math.log(1e-7 * width)
        for _ in range(30):
            point = self.tables.point("nmos", corner, length, width, math.exp(log_current),
                                      source, drain - source)
            step = (target - point.vgs) * point.gm_id
            log_current = min(max(log_current + max(min(step, 2.0), -2.0), low),
                              math.log(5e-5 * width))
            if abs(step) < 1e-6:
                return math.exp(log_current)
        raise SizingError(f"{corner}: no NMOS current at VGS {target:.3f} V")

    def shift_resistance(self, corner):
        """The VBC replica's rppd, from the fit of the resistor table. The
        strip is longer than the table's, which the fit's length term covers."""
        if "resistors" not in self._cache:
            self._cache["resistors"] = ResistorTable(self.tables.directory)
        resistors = self._cache["resistors"]
        return (resistors.sheet(corner) * self.sizing.shift_length
                + resistors.head(corner)) / SHIFT_WIDTH

    def cascode_gate(self, corner):
        """VBC: one pair finger at VRT on half the tail, as in the steered
        column, under the shift rppd and a cascode diode fed from VBL."""
        key = ("vbc", corner)
        if key in self._cache:
            return self._cache[key]
        s = self.sizing
        vdd = CORNERS[corner]
        tables = self.tables
        gate = self.bias_gate(corner)
        limit = vdd - self.limit_voltage(corner)
        finger = s.input_width / s.input_fingers
        resistance = self.shift_resistance(corner)
        reference = tables.drain_current("pmos", corner, s.limit_length, s.limit_width,
                                         limit, limit)
        vbc, drain = 1.0, 0.6
        for _ in range(12):
            feed = s.tail_current * tables.drain_current(
                "pmos", corner, s.limit_length, s.limit_width / 2, limit, vdd - vbc) / reference

            def balance(node):
                steer = tables.drain_current("nmos", corner, s.tail_length, s.tail_width,
                                             gate, node) - feed
                if steer <= 1e-9:
                    return node - RANGE[1]
                return node + tables.vgs("nmos", corner, s.input_length, finger,
                                         steer, node, drain - node) - RANGE[1]

            node = bisect(balance, 1e-3, RANGE[1], steps=30)
            steer = tables.drain_current("nmos", corner, s.tail_length, s.tail_width,
                                         gate, node) - feed
            drain = self.pair_drain(corner, steer, vbc, s.preamp_cascode_width / 2)
            shift = node + resistance * feed
            vbc = shift + tables.vgs("nmos", corner, s.preamp_cascode_length, s.shift_width,
                                     feed, shift, vbc - shift)
        self._cache[key] = vbc
        return vbc

    def hold_gate(self, corner):
        """VBH: a column half at VRB, whose narrow pair finger draws its share
        through the hold copy, one hold VSG below the replica's output."""
        key = ("vbh", corner)
        if key in self._cache:
            return self._cache[key]
        s = self.sizing
        vdd = CORNERS[corner]
        finger = s.input_width / s.input_fingers
        gate = self.bias_gate(corner)
        vbh, drain = vdd / 2, self.pair_drain(corner, self.tail(corner, RANGE[0])[0])
        output = vdd - 0.3

        def currents(node):
            pair = s.input_fingers * self.nmos_current(corner, s.input_length, finger,
                                                       RANGE[0], node, drain)
            split = self.nmos_current(corner, s.input_length, s.split_width, RANGE[0], node,
                                      max(vbh, node + 0.05))
            return pair, split

        for _ in range(3):
            node = bisect(lambda node: self.tables.drain_current(
                "nmos", corner, s.tail_length, s.tail_width / 2, gate, node)
                - sum(currents(node)), 1e-3, RANGE[0], steps=30)
            pair, split = currents(node)
            drain = self.pair_drain(corner, pair)
            loads = pair + split - self.bleed_current(corner, vdd - output)
            output = vdd - self.diode_vsg(corner, loads, self.load_widths(), s.load_length)
            vbh = output - self.diode_vsg(corner, split / s.hold_copy_fingers,
                                          (s.hold_width,), s.hold_length) \
                - PMOS_BODY[corner] * (vdd - output)
        self._cache[key] = (vbh, output, split)
        return self._cache[key]

    def bleed_current(self, corner, drop):
        """Bleed current with a given drop from VDD to its drain. Its gate comes
        from the VBP diode, which carries the whole replica at VRB with its drain
        on its gate, so a bleed at a smaller drop carries a little less than b
        of the side current."""
        s = self.sizing
        finger = s.bleed_width / s.bleed_fingers
        key = ("vbp", corner)
        if key not in self._cache:
            fingers = 2 * s.bleed_fingers / s.bleed_fraction
            replica = 2 * self.tail(corner, RANGE[0])[0]
            self._cache[key] = self.diode_vsg(corner, replica / fingers, (finger,),
                                              s.bleed_length)
        vsg = self._cache[key]
        return s.bleed_fingers * self.tables.drain_current("pmos", corner, s.bleed_length,
                                                           finger, vsg, drop)

    def load_widths(self):
        """Diode load and cross-coupled load of one side; at balance both
        carry the diode's VSG."""
        s = self.sizing
        return (s.load_width * s.load_fingers, s.load_width * s.load_fingers * s.cross_ratio)

    # loads and mirrors

    def mirror_current(self, corner, diode, vbl):
        """Mirror output through the cascode, given the diode current."""
        s = self.sizing
        vdd = CORNERS[corner]
        load = self.tables.point("pmos", corner, s.load_length, s.load_width, diode)
        width = s.load_width * s.mirror_ratio
        reference = self.tables.drain_current("pmos", corner, s.load_length, width,
                                              load.vgs, load.vgs)
        wanted = diode * s.mirror_ratio

        def model(current):
            cascode = self.tables.vgs("pmos", corner, s.cascode_length, s.cascode_width,
                                      current)
            vsd = vdd - vbl - cascode
            if vsd <= 0:
                return 0.0
            return wanted * self.tables.drain_current(
                "pmos", corner, s.load_length, width, load.vgs, vsd) / reference

        high = wanted * self.tables.drain_current(
            "pmos", corner, s.load_length, width, load.vgs, vdd) / reference
        return bisect(lambda current: current - model(current), wanted * 1e-4, high)

    def limit_voltage(self, corner):
        """VBL from the bias cell, whose diode carries the tail reference current."""
        s = self.sizing
        return CORNERS[corner] - self.tables.vgs("pmos", corner, s.limit_length, s.limit_width,
                                                 s.tail_current)

    def boost(self, corner, level, point, load, cross, bleed, preamp_cascode, hold):
        """Differential gain of the cross-coupled loads: diode gm over the net
        conductance of the preamplifier output. The pair's drain conductance
        reaches the output divided by the cascode's gain, and each hold draws
        its source current from one output and returns it into the other
        side's pair drain, which counts twice in the difference."""
        s = self.sizing
        vds = max(point.drain - point.tail_node, 5e-3)
        finger = s.input_width / s.input_fingers
        gate = level - point.tail_node

        def current(drain):
            return self.tables.drain_current("nmos", corner, s.input_length, finger, gate, drain)

        step = min(5e-3, vds / 2)
        pair = (current(vds + step) - current(vds - step)) / (2 * step) \
            * point.side / current(vds)
        device, body = preamp_cascode
        pair *= device.gds / (device.gm + body + device.gds + pair)
        holds = 2 * (hold.gm * (1 + PMOS_BODY[corner]) + hold.gds) if hold else 0.0
        outputs = pair + bleed.gds + load.gds + (cross.gds if cross else 0.0) + holds
        return load.gm / (load.gm - (cross.gm if cross else 0.0) + outputs)

    def preamp_cascode(self, corner, current, drain, output):
        """Operating point of one preamplifier cascode and its body gm."""
        s = self.sizing
        device = self.tables.point("nmos", corner, s.preamp_cascode_length,
                                   s.preamp_cascode_width, current, drain, output - drain)
        step = 0.02
        slope = (self.tables.vgs("nmos", corner, s.preamp_cascode_length,
                                 s.preamp_cascode_width, current, drain + step, output - drain)
                 - self.tables.vgs("nmos", corner, s.preamp_cascode_length,
                                   s.preamp_cascode_width, current, drain - step,
                                   output - drain)) / (2 * step)
        return device, device.gm * slope

    def steered(self, corner, tail):
        """Idle output, its hold current and the conducting diode with one side
        carrying the whole tail. The idle output rises until its hold takes
        its bleed and its cross-coupled load into the other pair drain, or
        until the bleed leaves saturation where the hold cascode caps it."""
        key = ("steered", corner, tail)
        if key in self._cache:
            return self._cache[key]
        s = self.sizing
        vdd = CORNERS[corner]
        tables = self.tables
        vbh = self.hold_gate(corner)[0]
        drain = self.pair_drain(corner, tail)
        load_width, cross_width = self.load_widths()

        # the hold cascode shares gate and source with the conducting side's
        # own, so the hold takes at most its width's share of the tail
        share = s.hold_cascode_width / (s.hold_cascode_width + s.preamp_cascode_width)

        def hold(idle):
            return min(share * tail, tables.drain_current(
                "pmos", corner, s.hold_length, s.hold_width,
                idle - vbh - PMOS_BODY[corner] * (vdd - idle), idle - drain))

        def conducting(idle):
            # the conducting output's own cross-coupled load has its gate on the idle one
            wanted = tail - hold(idle)

            def excess(vsg):
                return (tables.drain_current("pmos", corner, s.load_length, load_width, vsg, vsg)
                        + tables.drain_current("pmos", corner, s.load_length, cross_width,
                                               vdd - idle, vsg)
                        + self.bleed_current(corner, vsg) - wanted)

            return 0.02 if excess(0.02) > 0 else bisect(excess, 0.02, vdd, steps=30)

        def excess(idle):
            drop = vdd - idle
            return (hold(idle) - self.bleed_current(corner, drop)
                    - tables.drain_current("pmos", corner, s.load_length, cross_width,
                                           conducting(idle), drop)
                    - tables.drain_current("pmos", corner, s.load_length, load_width,
                                           drop, drop))

        idle = bisect(excess, vbh, vdd - 1e-3, steps=30)
        vsg = conducting(idle)
        self._cache[key] = (idle, hold(idle), tables.drain_current(
            "pmos", corner, s.load_length, load_width, vsg, vsg))
        return self._cache[key]

    def mirror_gain(self, corner, diode, mirror, vbl):
        """Small-signal current gain from diode to cascode output, and the share of
        the cascode's own noise that reaches the output."""
        s = self.sizing
        width = s.load_width * s.mirror_ratio
        load = self.tables.point("pmos", corner, s.load_length, s.load_width, diode)
        cascode = self.tables.point("pmos", corner, s.cascode_length, s.cascode_width, mirror)
        vsd = max(CORNERS[corner] - vbl - cascode.vgs, 2e-3)
        reference = self.tables.drain_current("pmos", corner, s.load_length, width,
                                              load.vgs, load.vgs)
        scale = diode * s.mirror_ratio / reference
        step = 1e-3

        def current(vgs, vds):
            return scale * self.tables.drain_current("pmos", corner, s.load_length, width,
                                                     vgs, vds)

        gm = (current(load.vgs + step, vsd) - current(load.vgs - step, vsd)) / (2 * step)
        gds = (current(load.vgs, vsd + step) - current(load.vgs, vsd - step / 2)) / (1.5 * step)
        gm_diode = (current(load.vgs + step, load.vgs) - current(load.vgs - step, load.vgs)) \
            / (2 * step) / s.mirror_ratio
        division = cascode.gm / (cascode.gm + gds)
        # channel noise of a device with little drain voltage, over its saturated value
        excess = 1 / math.tanh(vsd / (2 * thermal_voltage(corner)))
        return gm / gm_diode * division, division, cascode, excess

    # decision stage

    def decision_points(self, corner, node_current):
        s = self.sizing
        width_a, width_b = s.decision_widths
        source = self.tables.point("nmos", corner, s.source_length, s.source_width,
                                   2 * node_current)
        # both loads see one gate voltage at balance, so they split by width
        share_a = node_current * width_a / (width_a + width_b)
        share_b = node_current - share_a
        device_a = self.tables.point("nmos", corner, s.decision_length, width_a, share_a,
                                     source.vgs)
        device_b = self.tables.point("nmos", corner, s.decision_length, width_b, share_b,
                                     source.vgs)
        return source, device_a, device_b

    # output buffer

    def buffer(self, corner, node):
        """Buffer at balance with its inputs at the decision-node level: current,
        and its input noise (V^2/Hz, white and flicker coefficient). The tail is
        the floor from VBN and the self-biased device on the mirror diode."""
        s = self.sizing
        vdd = CORNERS[corner]
        tables = self.tables
        reference = self.bias_gate(corner)

        def excess(current):
            half = current / 2
            try:
                gate = vdd - tables.vgs("pmos", corner, s.buffer_load_length,
                                        s.buffer_load_width, half)
                source = node - tables.vgs("nmos", corner, s.buffer_input_length,
                                           s.buffer_input_width, half)
            except TableError:
                # past the table the load or the input cannot carry it
                return current
            if source <= 0 or gate <= 0:
                return current
            return current - tables.drain_current("nmos", corner, s.buffer_tail_length,
                                                  s.buffer_tail_width, gate, source) \
                - tables.drain_current("nmos", corner, s.buffer_floor_length,
                                       s.buffer_floor_width, reference, source)

        current = bisect(excess, 1e-11, 5e-6, steps=50)
        half = current / 2
        device = tables.point("nmos", corner, s.buffer_input_length, s.buffer_input_width, half)
        load = tables.point("pmos", corner, s.buffer_load_length, s.buffer_load_width, half)
        refer = 2.0 / device.gm ** 2
        white = refer * (device.white + load.white)
        flicker = refer * (device.flicker + load.flicker)
        return current, white, flicker, device

    def gate_current(self, corner, vgs, width, length):
        """Gate current of a narrow, long NMOS."""
        return GATE_CURRENT[corner] * width * length * math.exp((vgs - 1.0) / GATE_EFOLD)

    def systematic_offset(self, corner, point, device, front):
        """Input difference at which the output trips in the nominal circuit.

        The balanced buffer output sits one load VSG below VDD, while the gain
        stage holds the inverter at its trip (taken at half the supply) with its
        gate one stage VSG below VDD. The self-biased tail's gate current, drawn
        through the mirror diode and copied into the output, covers part of that
        gap without any input. The rest is referred to the input through the
        buffer pair and the gain to the decision nodes.
        """
        s = self.sizing
        vdd = CORNERS[corner]
        tables = self.tables
        half = point.buffer / 2
        vsg = tables.vgs("pmos", corner, s.buffer_load_length, s.buffer_load_width, half)
        load = tables.point("pmos", corner, s.buffer_load_length, s.buffer_load_width, half,
                            vds=vsg)
        trip = vdd / 2
        stage = tables.drain_current("nmos", corner, s.stage_load_length, s.stage_load_width,
                                     self.bias_gate(corner), trip)
        stage_vsg = tables.vgs("pmos", corner, s.stage_length, s.stage_width, stage,
                               vds=vdd - trip)
        leakage = self.gate_current(corner, vdd - load.vgs, s.buffer_tail_width,
                                    s.buffer_tail_length)
        needed = (load.vgs - stage_vsg) * (device.gds + load.gds) - leakage
        return needed / device.gm / front

    def stage_current(self, corner):
        """Load of the gain stage from VBN, drawn while its output is high."""
        s = self.sizing
        vdd = CORNERS[corner]
        return self.tables.drain_current("nmos", corner, s.stage_load_length,
                                         s.stage_load_width, self.bias_gate(corner), vdd)

    def inverter_drive(self, corner):
        s = self.sizing
        vdd = CORNERS[corner]
        return min(self.tables.drain_current(kind, corner, 1.0, s.inverter_width
                                             / s.inverter_length, vdd, vdd / 2)
                   for kind in ("nmos", "pmos"))

    def output_chain(self, corner, point, device):
        """Buffer output from the decision crossing to the gain stage's trip,
        then the stage and the inverter, for a rising output.

        The buffer output heads for its balanced level plus its gain times the
        decision nodes' final difference, and the gain stage trips one stage
        VSG below VDD, which lies above the balanced level (the same gap as in
        the systematic offset). At the decision crossing the buffer output is
        taken two thirds of the way up from its rail to its balanced level, as
        in transient runs of the delay bench's cases at 0.30 V and 0.55 V on
        every corner (0.61 to 0.77 of it, 2026-12-22). The stage load then
        pulls the inverter input down by half the supply.
        """
        s = self.sizing
        vdd = CORNERS[corner]
        tables = self.tables
        half = point.buffer / 2
        load = tables.point("pmos", corner, s.buffer_load_length, s.buffer_load_width, half)
        stage_vsg = tables.vgs("pmos", corner, s.stage_length, s.stage_width, point.stage,
                               vds=vdd / 2)
        conductance = device.gds + load.gds
        stage_gate = s.stage_width * s.stage_length * tables.oxide(
            "pmos", corner, s.stage_length) + WIRE
        balanced = vdd - load.vgs
        rise = min(device.gm * point.final, half) / conductance
        gap = load.vgs - stage_vsg
        if rise <= gap:
            return math.inf
        buffer = stage_gate / conductance * math.log((balanced / 3 + rise) / (rise - gap))
        inverter = s.inverter_width * s.inverter_length * (
            tables.oxide("nmos", corner, 0.5) + tables.oxide("pmos", corner, 0.5)) + WIRE
        return (buffer + inverter * vdd / 2 / max(point.stage, 1e-12)
                + LOAD * vdd / 2 / self.inverter_drive(corner))

    # one corner and level

    def evaluate(self, corner, level, with_buffer=True):
        s = self.sizing
        vdd = CORNERS[corner]
        point = Point(corner, level)
        tables = self.tables

        # preamplifier at balance
        point.side, point.tail_node = self.tail(corner, level)
        point.bleed = s.bleed_fraction * self.tail(corner, RANGE[0])[0]
        for _ in range(3):
            point.preamp = vdd - self.diode_vsg(corner, point.side - point.bleed,
                                                self.load_widths(), s.load_length)
            point.bleed = self.bleed_current(corner, vdd - point.preamp)
        point.bled = point.bleed / point.side
        point.diode = (point.side - point.bleed) / (1 + s.cross_ratio)
        if point.diode <= 0:
            raise SizingError(f"{corner} {level:.2f} V: the bleed takes the whole side current")
        point.drain = self.pair_drain(corner, point.side)
        pair = fingered(tables, "nmos", corner, s.input_length, s.input_width,
                        s.input_fingers, point.side, point.tail_node)
        load = tables.point("pmos", corner, s.load_length, s.load_width, point.diode)
        cross = None
        if s.cross_ratio > 0:
            cross = tables.point("pmos", corner, s.load_length, s.load_width * s.cross_ratio,
                                 point.diode * s.cross_ratio)
        bleed = fingered(tables, "pmos", corner, s.bleed_length, s.bleed_width,
                         s.bleed_fingers, point.bleed)
        point.bleed_headroom = load.vgs - 2.0 / bleed.gm_id
        preamp_cascode = self.preamp_cascode(corner, point.side, point.drain, point.preamp)

        # hold devices at balance
        vbh = self.hold_gate(corner)[0]
        point.hold = tables.drain_current(
            "pmos", corner, s.hold_length, s.hold_width,
            point.preamp - vbh - PMOS_BODY[corner] * (vdd - point.preamp),
            point.preamp - point.drain)
        hold = tables.point("pmos", corner, s.hold_length, s.hold_width, point.hold)

        # mirrors through the cascodes
        vbl = self.limit_voltage(corner)
        point.mirror = self.mirror_current(corner, point.diode, vbl)
        gain, division, cascode, excess = self.mirror_gain(corner, point.diode, point.mirror,
                                                           vbl)
        point.gain = gain
        mirror = tables.point("pmos", corner, s.load_length,
                              s.load_width * s.mirror_ratio, point.mirror)

        # ramp at the far end of the range
        far = max(level, RANGE[1] if level <= 0.55 else RANGE[0])
        steered_side = self.tail(corner, far)[0]
        point.steered_tail = 2 * steered_side
        point.idle, point.steered_hold, point.steered_diode = self.steered(
            corner, point.steered_tail)
        point.steered_mirror = self.mirror_current(corner, point.steered_diode, vbl)

        # decision stage
        source, device_a, device_b = self.decision_points(corner, point.mirror)
        point.node = source.vgs + device_a.vgs
        width_a, width_b = s.decision_widths
        point.ratio_limit = math.exp(
            -0.5 * BUDGETS["latch_sigma"] * AVT["nmos"]
            * math.sqrt(1 / (width_a * s.decision_length) + 1 / (width_b * s.decision_length))
            * device_a.gm_id)

        # output buffer
        buffer_white, buffer_flicker = 0.0, 0.0
        if with_buffer:
            point.buffer, buffer_white, buffer_flicker, buffer_pair = self.buffer(corner,
                                                                                  point.node)
            point.stage = self.stage_current(corner)
        point.balanced_current = 2 * point.side + 2 * point.mirror + point.buffer + point.stage
        point.steered_current = (point.steered_tail + point.steered_mirror + point.buffer
                                 + point.stage)

        # input noise; the buffer's differential input noise is taken as a
        # current at each decision node, half of it a side
        at_output = [pair, load, bleed] + ([cross] if cross else []) + [hold] * 4
        point.boost = self.boost(corner, level, point, load, cross, bleed, preamp_cascode,
                                 hold)
        boost = point.boost
        point.output_capacitance = (load.cgg + mirror.cgg + (2 * cross.cgg if cross else 0.0)
                                    + DRAIN * (s.preamp_cascode_width + s.bleed_width
                                               + s.load_width * s.load_fingers
                                               + s.load_width * s.load_fingers * s.cross_ratio
                                               + s.hold_width)
                                    + WIRE)
        point.preamp_gain = pair.gm * boost / load.gm
        point.preamp_tau = point.output_capacitance * boost / load.gm

        # input capacitance; a ramp step moves the pair drain by the pair's
        # current over the cascode's source conductance and by the cascode's
        # drain conductance times what the output has moved by the end of the
        # bench's window
        device, body = preamp_cascode
        moved = point.preamp_gain / 2 * (1 - math.exp(-CIN_WINDOW / point.preamp_tau))
        point.drain_gain = (pair.gm / 2 + device.gds * moved) / (device.gm + body + device.gds)
        point.input_capacitance = pair.cgg + OVERLAP * s.input_width * (1 + point.drain_gain)

        effective = device_a.gm - device_b.gm
        node_white = (mirror.white * excess * division ** 2 + cascode.white * (1 - division) ** 2
                      + device_a.white + device_b.white
                      + buffer_white * effective ** 2 / 2)
        node_flicker = (mirror.flicker * division ** 2
                        + cascode.flicker * (1 - division) ** 2
                        + device_a.flicker + device_b.flicker
                        + buffer_flicker * effective ** 2 / 2)
        # the pair's drain conductance lets a little cascode noise out
        device, body = preamp_cascode
        share = (pair.gds / (device.gm + body + pair.gds)) ** 2
        white = (sum(d.white for d in at_output) + device.white * share
                 + node_white / (gain * boost) ** 2)
        flicker = (sum(d.flicker for d in at_output) + device.flicker * share
                   + node_flicker / (gain * boost) ** 2)
        low, high = NOISE_BAND
        refer = 2.0 / pair.gm ** 2
        point.white = math.sqrt(refer * white * (high - low))
        point.flicker = math.sqrt(refer * flicker * math.log(high / low))
        point.noise = math.hypot(point.white, point.flicker)
        point.factor = white / (2 * CHARGE * point.side)

        # input offset, sigma
        area = lambda width, length: width * length
        parts = {
            "pair": AVT["nmos"] / math.sqrt(area(s.input_width, s.input_length)),
            "bleed": bleed.gm * AVT["pmos"] / math.sqrt(area(s.bleed_width, s.bleed_length))
                     / pair.gm,
            "mirror": math.sqrt(2) * load.gm_id * AVT["pmos"] * math.sqrt(
                0.5 / area(s.load_width, s.load_length)
                + 0.5 / area(s.load_width * s.mirror_ratio, s.load_length))
                * point.diode / (boost * pair.gm),
            # a hold's current returns into the other side, so it counts twice
            "hold": 2 * hold.gm * AVT["pmos"] / math.sqrt(area(s.hold_width, s.hold_length))
                    / pair.gm,
            "cross": 0.0 if cross is None else math.sqrt(2) * cross.gm * AVT["pmos"]
                / math.sqrt(area(s.load_width * s.cross_ratio, s.load_length)) / pair.gm,
            "decision": math.hypot(
                device_a.gm * AVT["nmos"] / math.sqrt(area(width_a, s.decision_length)),
                device_b.gm * AVT["nmos"] / math.sqrt(area(width_b, s.decision_length)))
                / (gain * boost * pair.gm),
            # the buffer pair over the voltage gain to the decision nodes
            "buffer": AVT["nmos"] / math.sqrt(area(s.buffer_input_width, s.buffer_input_length))
                * max(device_a.gm - device_b.gm, 1e-12) / (gain * boost * pair.gm),
        }
        point.offset_parts = parts
        point.offset = math.sqrt(sum(value ** 2 for value in parts.values()))

        # systematic offset, through the gain to the decision nodes
        if with_buffer:
            front = gain * boost * pair.gm / max(device_a.gm - device_b.gm, 1e-12)
            point.systematic = self.systematic_offset(corner, point, buffer_pair, front)

        # delay: recovery, decision and output chain, split as the delay bench
        # splits it at the crossings of the preamplifier and decision nodes
        buffer_gates = 2 / 3 * s.buffer_input_width * s.buffer_input_length * tables.oxide(
            "nmos", corner, s.buffer_input_length)
        point.node_capacitance = device_a.cgg + device_b.cgg + buffer_gates + WIRE
        effective = device_a.gm - device_b.gm
        if effective <= 0:
            point.decision = math.inf
        else:
            # Every start of 10 mV or more takes the idle output up to its hold
            # and the decision nodes through a full swing, so the starts give
            # about the same delay. The idle output comes down on the diode's
            # share, helped at first by its own hold, whose current falls one
            # e-fold for each n VT / (1 + body) of the fall.
            near = tables.point("pmos", corner, s.hold_length, s.hold_width, point.diode)
            fold = 1 / (near.gm_id * (1 + PMOS_BODY[corner]))
            swing = max(point.idle - point.preamp
                        - fold * math.log(1 + point.steered_hold / point.diode), 0.0)
            slew = point.output_capacitance * swing / point.diode
            settle = point.preamp_tau * math.log(
                max(1.0, 2 / load.gm_id / (point.preamp_gain * OVERDRIVE)))
            point.recovery = slew + settle

            # the decision nodes start back once the mirrors carry their balanced
            # current; the idle node climbs one diode VGS on what its cross-coupled
            # device leaves, and the difference then settles past the final value
            tau = point.node_capacitance / effective
            point.final = gain * boost * pair.gm * OVERDRIVE / effective
            climb = point.node_capacitance * device_a.vgs / ((1 - s.ratio) * point.mirror)
            point.decision = max(tau * math.log(1 + device_a.vgs / point.final), climb - settle)
        if with_buffer:
            point.output = self.output_chain(corner, point, buffer_pair)
        return point

    def all_points(self):
        return {(corner, level): self.evaluate(corner, level)
                for corner in CORNERS for level in LEVELS}


# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------

def level_name(level):
    return f"{round(level * 100):03d}"


def predictions(points, ratio):
    """Every locked comparator row as (name, {corner: value in SI})."""
    def at(level, figure):
        values = {}
        for corner in CORNERS:
            if (corner, level) not in points:
                raise SizingError(f"no prediction at {corner} {level:.2f} V")
            values[corner] = figure(points[(corner, level)])
        return values

    rows = []
    for level in LEVELS:
        rows.append((f"noise_{level_name(level)}", at(level, lambda p: p.noise)))
    for level in LEVELS:
        rows.append((f"offset_sigma_{level_name(level)}", at(level, lambda p: p.offset)))
    for level in LEVELS:
        rows.append((f"offset_{level_name(level)}", at(level, lambda p: p.systematic)))
    # below the latch limit the loop has no hysteresis; above it the row is
    # failed outright
    for level in LEVELS:
        rows.append((f"hysteresis_{level_name(level)}",
                     at(level, lambda p: 0.0 if ratio <= p.ratio_limit else math.inf)))
    low, high = min(LEVELS), max(LEVELS)
    spread = {}
    for corner in CORNERS:
        first, last = points[(corner, low)].offset_parts, points[(corner, high)].offset_parts
        if set(first) != set(last):
            raise SizingError(f"{corner}: offset parts differ between levels")
        spread[corner] = math.sqrt(sum((last[name] - first[name]) ** 2 for name in first))
    rows.append(("offset_spread", spread))
    for direction in ("rise", "fall"):
        for level in LEVELS:
            rows.append((f"delay_{direction}_{level_name(level)}",
                         at(level, lambda p: p.delay)))
    for level in LEVELS:
        for state in ("low", "high"):
            rows.append((f"current_{level_name(level)}_{state}",
                         at(level, lambda p: p.current)))
    # a ramp passes through every settled state, so the largest bounds it
    rows.append(("current_ramp",
                 {corner: max(points[(corner, level)].current for level in LEVELS)
                  for corner in CORNERS}))
    rows.append(("input_cap",
                 {corner: max(points[(corner, level)].input_capacitance for level in LEVELS)
                  for corner in CORNERS}))
    return rows


def misses(points, ratio=None):
    """Rows whose prediction passes its limit, as (row, corner, value in row units)."""
    ratio = Sizing().ratio if ratio is None else ratio
    found = []
    for name, values in predictions(points, ratio):
        if name not in LOCKED:
            raise SizingError(f"{name} is not a locked comparator row")
        _, scale, low, high, stretch = LOCKED[name]
        for corner, value in values.items():
            if value is None or isinstance(value, float) and math.isnan(value):
                raise SizingError(f"{name} at {corner} has no prediction")
            scaled = value * scale
            if high is not None and scaled > high or low is not None and scaled < low:
                found.append((name, corner, scaled, stretch))
    return found


def budget_misses(comparator, points):
    """Plan budgets the chosen sizes break."""
    s = comparator.sizing
    found = []
    ratio = comparator.tail_ratio("ff_hot")
    if ratio < BUDGETS["tail_ratio"]:
        found.append(("tail_ratio", "ff_hot", ratio))
    for (corner, level), point in sorted(points.items()):
        steered = point.steered_mirror / (2 * point.mirror)
        if level == max(LEVELS) and steered > BUDGETS["steered"]:
            found.append(("steered", f"{corner} {level:.2f}", steered))
        if s.ratio > point.ratio_limit:
            found.append(("latch", f"{corner} {level:.2f}", point.ratio_limit))
        if point.offset > BUDGETS["offset"]:
            found.append(("offset", f"{corner} {level:.2f}", point.offset))
        if point.bleed_headroom < 0:
            found.append(("bleed_headroom", f"{corner} {level:.2f}", point.bleed_headroom))
    buffer = max(point.buffer for (corner, _), point in points.items() if corner == "ff_hot")
    if buffer > BUDGETS["buffer"]:
        found.append(("buffer", "ff_hot", buffer))
    return found


# ---------------------------------------------------------------------------
# Choices
# ---------------------------------------------------------------------------

def tail_lengths(tables, sizing, corner="ff_hot"):
    """I(0.3 V) / I(0.8 V) for each tabulated tail length."""
    ratios = {}
    for length in tables.lengths("nmos"):
        if length < 1:
            continue
        trial = dataclasses.replace(sizing, tail_length=length)
        ratios[length] = Comparator(trial, tables).tail_ratio(corner)
    return ratios


def shortest_tail(ratios, target=BUDGETS["tail_ratio"]):
    for length in sorted(ratios):
        if ratios[length] >= target:
            return length
    raise SizingError(f"no tail length reaches I(0.3 V) / I(0.8 V) = {target}")


def decision_ratio(limit, largest=5):
    """Largest finger ratio B / A at or below the latch limit."""
    best = None
    for fingers_a in range(2, largest + 1):
        for fingers_b in range(1, fingers_a):
            ratio = fingers_b / fingers_a
            if ratio <= limit and (best is None or ratio > best[1] / best[0]):
                best = (fingers_a, fingers_b)
    if best is None:
        raise SizingError(f"no finger ratio at or below {limit:.3f}")
    return best


def least_inside(rows, budget, what):
    """Row with the least first figure among those whose second is within budget."""
    inside = [row for row in rows if row[1] <= budget]
    if not inside:
        raise SizingError(f"no {what} within budget")
    return min(inside, key=lambda row: row[0])


def choose_once(tables, sizing, log):
    """The choices this model makes: the decision ratio against latching. The
    tail current, alpha and the VBL diode come from schematic runs (miramp/scan.py),
    because this model reads the noise 10 % to 20 % low."""
    limit = min(point.ratio_limit for point in Comparator(sizing, tables).all_points().values())
    fingers = decision_ratio(limit)
    sizing = dataclasses.replace(sizing, decision_fingers=fingers)
    log(f"beta B / beta A {fingers[1]}/{fingers[0]} against a 5 sigma limit of {limit:.3f}")
    return sizing


def choose(tables, sizing=None, log=print, rounds=4):
    """Choices repeated from the given sizes until they no longer change."""
    sizing = sizing or Sizing()
    for number in range(1, rounds + 1):
        log(f"round {number}")
        chosen = choose_once(tables, sizing, log)
        if chosen == sizing:
            return chosen
        sizing = chosen
    raise SizingError(f"the choices still change after {rounds} rounds")


def trade(tables, sizing, fractions=(0.6, 0.7, 0.8, 0.85, 0.9), ratios=(1, 2, 3, 4),
          corners=("ff_hot", "ss_cold")):
    """Current at 0.8 V against noise at 0.3 V over b and k (buffer left out)."""
    rows = []
    for corner in corners:
        for fraction in fractions:
            for ratio in ratios:
                trial = dataclasses.replace(sizing, bleed_fraction=fraction,
                                            mirror_ratio=ratio)
                model = Comparator(trial, tables)
                try:
                    noise = model.evaluate(corner, 0.30, with_buffer=False).noise
                    current = model.evaluate(corner, 0.80, with_buffer=False).current
                except SizingError:
                    noise = current = math.nan
                rows.append((corner, fraction, ratio, current, noise))
    return rows


# ---------------------------------------------------------------------------
# Printout
# ---------------------------------------------------------------------------

def table(lines, header):
    widths = [max(len(str(row[i])) for row in [header] + lines) for i in range(len(header))]
    out = ["  ".join(str(cell).rjust(width) for cell, width in zip(header, widths))]
    out.append("  ".join("-" * width for width in widths))
    out += ["  ".join(str(cell).rjust(width) for cell, width in zip(row, widths))
            for row in lines]
    return "\n".join(out)


def report(comparator, with_trade=True):
    s = comparator.sizing
    tables = comparator.tables
    text = []

    text.append("Sizes (um, A)")
    text.append(table([(name, value) for name, value in dataclasses.asdict(s).items()],
                      ("size", "value")))

    ratios = tail_lengths(tables, s)
    text.append("\nTail length at ff_hot")
    text.append(table([(f"{length:g}", f"{ratio:.3f}") for length, ratio in ratios.items()],
                      ("L um", "I(0.3)/I(0.8)")))
    try:
        text.append(f"shortest tail at {BUDGETS['tail_ratio']}: {shortest_tail(ratios):g} um")
    except SizingError as error:
        text.append(f"miss: {error}")

    points = comparator.all_points()
    lines = []
    for (corner, level), p in points.items():
        lines.append((corner, f"{level:.2f}", f"{p.side * 1e6:.3f}", f"{p.bled:.3f}",
                      f"{p.diode * 1e6:.3f}", f"{p.mirror * 1e6:.3f}",
                      f"{p.steered_mirror * 1e6:.3f}", f"{p.buffer * 1e6:.3f}",
                      f"{p.balanced_current * 1e6:.2f}", f"{p.steered_current * 1e6:.2f}"))
    text.append("\nCurrents (uA)")
    text.append(table(lines, ("corner", "level", "side", "b", "diode", "mirror",
                              "steered", "buffer", "balanced", "steered_total")))

    text.append("\nBias cell replicas (V)")
    text.append(table([(corner, f"{comparator.cascode_gate(corner):.3f}",
                        f"{comparator.hold_gate(corner)[0]:.3f}") for corner in CORNERS],
                      ("corner", "VBC", "VBH")))

    lines = []
    for (corner, level), p in points.items():
        lines.append((corner, f"{level:.2f}", f"{p.drain:.3f}", f"{p.preamp:.3f}",
                      f"{p.hold * 1e9:.2f}", f"{100 * p.hold / p.diode:.2f}",
                      f"{p.idle:.3f}", f"{(p.idle - p.preamp) * 1e3:.0f}",
                      f"{p.steered_hold * 1e6:.3f}", f"{p.preamp_gain:.1f}",
                      f"{p.drain_gain:.2f}", f"{p.input_capacitance * 1e15:.1f}"))
    text.append("\nPreamplifier: balanced, steered and input capacitance (V, nA, %, mV, uA, fF)")
    text.append(table(lines, ("corner", "level", "drain", "output", "hold", "of diode",
                              "idle", "above", "idle hold", "gain", "drain gain", "Cin")))

    lines = []
    for (corner, level), p in points.items():
        lines.append((corner, f"{level:.2f}", f"{p.factor:.2f}", f"{p.white * 1e6:.1f}",
                      f"{p.flicker * 1e6:.1f}", f"{p.noise * 1e6:.1f}",
                      f"{p.offset * 1e3:.2f}",
                      " ".join(f"{k}={v * 1e3:.2f}" for k, v in p.offset_parts.items())))
    text.append("\nNoise (uV rms, 1 Hz to 10 MHz) and offset (mV sigma)")
    text.append(table(lines, ("corner", "level", "F", "white", "flicker", "noise",
                              "offset", "offset parts")))

    lines = []
    for (corner, level), p in points.items():
        lines.append((corner, f"{level:.2f}", f"{p.node:.3f}",
                      f"{p.node_capacitance * 1e15:.1f}", f"{p.ratio_limit:.3f}",
                      f"{p.bleed_headroom:.3f}", f"{p.recovery * 1e9:.1f}",
                      f"{p.decision * 1e9:.1f}", f"{p.output * 1e9:.1f}",
                      f"{p.delay * 1e9:.1f}"))
    text.append("\nDecision stage and delay (V, fF, ns)")
    text.append(table(lines, ("corner", "level", "node", "C", "r_max", "headroom",
                              "recovery", "decision", "buffer", "delay")))

    lines = []
    for name, values in predictions(points, s.ratio):
        unit, scale, low, high, stretch = LOCKED[name]
        corner, value = worst(values, key=lambda v: abs(v) if low is not None else v)
        limit = f"{low:g} to {high:g}" if low is not None else f"{high:g}"
        verdict = "miss" if value * scale > high or low is not None and value * scale < low \
            else "meets"
        lines.append((name, *(f"{values[c] * scale:.2f}" for c in CORNERS), corner,
                      limit, unit, verdict + (" (stretch)" if stretch else "")))
    text.append("\nRows: prediction at every corner, worst corner and limit")
    text.append(table(lines, ("row", *CORNERS, "worst", "limit", "unit", "")))

    budget = budget_misses(comparator, points)
    text.append("\nBudgets missed: " + (", ".join(f"{n} {w} {v:.3g}" for n, w, v in budget)
                                         if budget else "none"))

    if with_trade:
        lines = [(corner, f"{b:.2f}", k, f"{current * 1e6:.2f}", f"{noise * 1e6:.1f}")
                 for corner, b, k, current, noise in trade(tables, s)]
        text.append("\nTrade, without buffer: current at 0.8 V against noise at 0.3 V")
        text.append(table(lines, ("corner", "b", "k", "current uA", "noise uV")))
    return "\n".join(text), points


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m miramp.sizing.comparator")
    parser.add_argument("--tables", help="folder of mos.csv and output.csv")
    parser.add_argument("--no-trade", action="store_true")
    parser.add_argument("--choose", action="store_true",
                        help="recompute every choice and compare it with the sizes in use")
    args = parser.parse_args(argv)
    try:
        tables = DeviceTables(args.tables) if args.tables else DeviceTables()
        if args.choose:
            chosen = choose(tables)
            print("chosen sizes are a fixed point of the choices")
            if chosen != Sizing():
                print("sizes in use differ from the choice:")
                for name, value in dataclasses.asdict(chosen).items():
                    if value != getattr(Sizing(), name):
                        print(f"  {name}: chosen {value}, in use {getattr(Sizing(), name)}")
            print()
        text, points = report(Comparator(Sizing(), tables), not args.no_trade)
    except (TableError, SizingError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 2
    print(text)
    found = misses(points, Sizing().ratio)
    print("\nRow misses: " + (", ".join(f"{n} at {c}" + (" (stretch)" if stretch else "")
                                        for n, c, _, stretch in found) if found else "none"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
