# ===========================================================================
# rampgen.py        Ramp generator sizing from the device tables
# ===========================================================================

import argparse
import dataclasses
import math
import sys

from miramp.sizing.comparator import AVT
from miramp.sizing.tables import ResistorTable, TableError, TriodeTable


class SizingError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Ladder and conversion
# ---------------------------------------------------------------------------

RANGE = (0.30, 0.80)
UNITS = 64
SEGMENTS = 8
UNITS_PER_SEGMENT = UNITS // SEGMENTS
ELEMENTS = 16
LSB = (RANGE[1] - RANGE[0]) / 1024
UNIT_VOLTAGE = (RANGE[1] - RANGE[0]) / UNITS
SEGMENT_VOLTAGE = UNIT_VOLTAGE * UNITS_PER_SEGMENT
STEPS_PER_UNIT = round(UNIT_VOLTAGE / LSB)

CORNERS = ("tt", "ss_cold", "ff_hot")
VDD = {"tt": 1.2, "ss_cold": 1.08, "ff_hot": 1.32}

# ---------------------------------------------------------------------------
# Budgets (LSB)
# ---------------------------------------------------------------------------
# Shares of the 0.5 LSB rows held by this code, not by sign-off.

BUDGETS = {
    "loading":          0.08,   # sub-ladder across a unit, 16 LSB x Ru / Rsub
    "gradient":         0.07,   # bow of the Ron gradient along one string
    "settling":         0.05,   # lag of a 1 LSB step at the sampling instant
    "ladder_mismatch":  0.30,   # 3 sigma, 64 x unit sigma
    "element_mismatch": 0.10,   # 3 sigma, 2 x element sigma
}

BUS_LOAD = 3.0e-12
SAMPLE = 20e-9
SIGMAS = 3

# The settling budget sets the time constant of every fine level, and so
# its source resistance on the bus load.
TAU = SAMPLE / math.log(1 / BUDGETS["settling"])
SOURCE_LIMIT = TAU / BUS_LOAD
LOADING_RATIO = STEPS_PER_UNIT / BUDGETS["loading"]

# The switch at junction 8 takes this share of the source limit, and the
# string the rest. A larger share shrinks the switches on the bus and the
# string with them.
TAP_SHARE = 0.25

# ---------------------------------------------------------------------------
# Choices
# ---------------------------------------------------------------------------

ELEMENT_LENGTHS = (0.13, 0.2, 0.3, 0.5, 1, 2)
PMOS_RATIOS = (None, 0.25, 0.5, 1, 2, 3, 4, 6, 8)
SWITCH_LENGTH = 0.13
WIDTH_STEP = 0.01
PLAN_UNIT = 15.0
UNIT_LENGTHS = (1.5, 2.0, 2.5, 3.0, 4.0)
VOLTAGE_POINTS = 9


def grid(value, step=WIDTH_STEP):
    """Round up onto a step, so that a resistance never rises by rounding."""
    return round(math.ceil(value / step - 1e-9) * step, 6)


def segment_span(segment):
    """Lowest and highest element source voltage of a segment's units."""
    low = RANGE[0] + segment * SEGMENT_VOLTAGE
    return low, low + SEGMENT_VOLTAGE - UNIT_VOLTAGE / ELEMENTS


def voltages(segment):
    low, high = segment_span(segment)
    return [low + (high - low) * index / (VOLTAGE_POINTS - 1)
            for index in range(VOLTAGE_POINTS)]


@dataclasses.dataclass(frozen=True)
class Element:
    """One triode element: NMOS, and a parallel PMOS or none."""
    length: float
    nmos_width: float
    pmos_width: float | None

    def scaled(self, factor):
        pmos = None if self.pmos_width is None else self.pmos_width * factor
        return Element(self.length, self.nmos_width * factor, pmos)


class Model:
    """Element, switch and unit resistance from the device tables."""

    def __init__(self, triode=None, resistor=None):
        self.triode = triode or TriodeTable()
        self.resistor = resistor or ResistorTable()

    # triode elements of a segment, well at its top node
    def element(self, element, corner, voltage, segment):
        nmos = self.triode.resistance("nmos", corner, element.length, element.nmos_width,
                                      voltage, "ground")
        if element.pmos_width is None:
            return nmos
        top = RANGE[0] + (segment + 1) * SEGMENT_VOLTAGE
        share = min(max((top - voltage) / SEGMENT_VOLTAGE, 0.0), 1.0)
        at_source = self.triode.resistance("pmos", corner, element.length,
                                           element.pmos_width, voltage, "source")
        at_top = self.triode.resistance("pmos", corner, element.length,
                                        element.pmos_width, voltage, "top")
        pmos = at_source + (at_top - at_source) * share
        return 1 / (1 / nmos + 1 / pmos)

    def gradient(self, element, corner, voltage, segment):
        """Relative change of the element resistance across one unit."""
        low = self.element(element, corner, voltage, segment)
        high = self.element(element, corner, voltage + UNIT_VOLTAGE, segment)
        return abs(high - low) / low

    def overdrive(self, kind, element, corner, voltage):
        """R / |dR/dV| of one device, the overdrive less its body factor."""
        width = element.nmos_width if kind == "nmos" else element.pmos_width
        bulk = "ground" if kind == "nmos" else "source"
        step = 0.01
        low = self.triode.resistance(kind, corner, element.length, width, voltage - step, bulk)
        high = self.triode.resistance(kind, corner, element.length, width, voltage + step, bulk)
        centre = self.triode.resistance(kind, corner, element.length, width, voltage, bulk)
        slope = abs(high - low) / (2 * step)
        return centre / slope if slope > 0 else math.inf

    def element_sigma(self, element, corner, voltage):
        """Relative sigma of the element resistance from threshold mismatch.

        The overdrive is read from the slope against the source voltage,
        which carries the body factor as well, so it is read low and the
        sigma high.
        """
        parts = []
        total = 0.0
        for kind, width in (("nmos", element.nmos_width), ("pmos", element.pmos_width)):
            if width is None:
                continue
            bulk = "ground" if kind == "nmos" else "source"
            conductance = 1 / self.triode.resistance(kind, corner, element.length, width,
                                                     voltage, bulk)
            sigma = AVT[kind] / math.sqrt(width * element.length) / self.overdrive(
                kind, element, corner, voltage)
            parts.append(conductance * sigma)
            total += conductance
        return math.sqrt(sum(part * part for part in parts)) / total

    def switch(self, nmos_width, corner, voltage):
        """Transmission gate: NMOS gate at VDD, PMOS gate at 0, its well at VDD."""
        nmos = self.triode.resistance("nmos", corner, SWITCH_LENGTH, nmos_width, voltage,
                                      "ground")
        pmos = self.triode.resistance("pmos", corner, SWITCH_LENGTH, 2 * nmos_width, voltage,
                                      "supply")
        return 1 / (1 / nmos + 1 / pmos)

    def unit(self, corner, width, length):
        """Main ladder unit drawn as two halves in parallel."""
        return self.resistor.resistance(corner, width / 2, length) / 2


# ---------------------------------------------------------------------------
# Sub-ladder of one segment
# ---------------------------------------------------------------------------

def string_range(model, element, segment):
    """Smallest and largest string resistance of a segment, per corner."""
    spans = {}
    for corner in CORNERS:
        values = [ELEMENTS * model.element(element, corner, voltage, segment)
                  for voltage in voltages(segment)]
        spans[corner] = (min(values), max(values))
    return spans


def worst_gradient(model, element, segment):
    return max(model.gradient(element, corner, voltage, segment)
               for corner in CORNERS for voltage in voltages(segment))


def worst_element_sigma(model, element, segment):
    return max(model.element_sigma(element, corner, voltage)
               for corner in CORNERS for voltage in voltages(segment))


def string_limit():
    """Largest string resistance that lets junction 8 settle."""
    return 4 * SOURCE_LIMIT * (1 - TAP_SHARE)


def fit_width(model, shape, segment, limit):
    """Scale an element shape so that its largest string just meets the limit."""
    spans = string_range(model, shape, segment)
    largest = max(high for _, high in spans.values())
    factor = largest / limit
    element = Element(shape.length, grid(shape.nmos_width * factor),
                      None if shape.pmos_width is None else grid(shape.pmos_width * factor))
    return element


def size_segment(model, segment, limit=None):
    """The element of least resistance spread that meets gradient and mismatch."""
    limit = limit or string_limit()
    best = None
    refused = []
    for length in ELEMENT_LENGTHS:
        for ratio in PMOS_RATIOS:
            shape = Element(length, 1.0, None if ratio is None else float(ratio))
            try:
                element = fit_width(model, shape, segment, limit)
                spans = string_range(model, element, segment)
            except TableError as error:
                refused.append((length, ratio, str(error)))
                continue
            if element.nmos_width < 0.15 or (element.pmos_width or 1) < 0.15:
                continue
            gradient = worst_gradient(model, element, segment)
            sigma = worst_element_sigma(model, element, segment)
            if 2 * gradient * STEPS_PER_UNIT / ELEMENTS > BUDGETS["gradient"]:
                continue
            if 2 * SIGMAS * sigma > BUDGETS["element_mismatch"]:
                continue
            smallest = min(low for low, _ in spans.values())
            largest = max(high for _, high in spans.values())
            key = (largest / smallest, (element.pmos_width or 0) + element.nmos_width)
            if best is None or key < best[0]:
                best = (key, element)
    if best is None:
        raise SizingError(f"segment {segment}: no element length and PMOS ratio meets the "
                          f"gradient and mismatch budgets within the tables")
    return best[1]


# ---------------------------------------------------------------------------
# Main unit
# ---------------------------------------------------------------------------

def unit_sigma_limit():
    """Relative sigma of one unit that keeps 3 sigma of the mid node in budget.

    The middle node of 64 units moves by sqrt(32 x 32 / 64) = 4 unit sigmas,
    and one unit is 16 LSB, so the node sigma is 64 unit sigmas in LSB.
    """
    middle = math.sqrt((UNITS / 2) * (UNITS / 2) / UNITS)
    return BUDGETS["ladder_mismatch"] / (SIGMAS * middle * STEPS_PER_UNIT)


def size_unit(model, resistance):
    """Width and length of the unit of the least area that meets its sigma.

    The unit's two halves in parallel match as one device of their summed
    area.
    """
    limit = unit_sigma_limit() * 100
    best = None
    for length in UNIT_LENGTHS:
        low, high = 1.0, 400.0
        for _ in range(60):
            width = (low + high) / 2
            if model.unit("tt", width, length) > resistance:
                low = width
            else:
                high = width
        width = grid(high, 0.01)
        if model.resistor.mismatch(width / 2, length) / math.sqrt(2) > limit:
            continue
        if best is None or width * length < best[0] * best[1]:
            best = (width, length)
    if best is None:
        raise SizingError(f"no unit of {resistance:.2f} ohm meets {limit:.3f} % sigma "
                          f"with lengths {UNIT_LENGTHS}")
    return best


# ---------------------------------------------------------------------------
# Design
# ---------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Design:
    """Chosen sizes; the tests hold them equal to what choose() gives."""
    unit_width: float = 0.0
    unit_length: float = 0.0
    elements: tuple = ()
    tap_widths: tuple = ()
    main_tap_width: float = 0.0


def window(model, elements, width, length):
    """Smallest string over 200 units, per segment, at the corner where it binds."""
    ratios = []
    for segment, element in enumerate(elements):
        spans = string_range(model, element, segment)
        ratios.append(min(spans[corner][0] / (LOADING_RATIO * model.unit(corner, width, length))
                          for corner in CORNERS))
    return ratios


def choose(model=None, unit=PLAN_UNIT, out=None):
    model = model or Model()
    limit = string_limit()
    elements = tuple(size_segment(model, segment, limit) for segment in range(SEGMENTS))

    # unit: the plan's value, or the largest that leaves every segment a window
    width, length = size_unit(model, unit)
    ratios = window(model, elements, width, length)
    if min(ratios) < 1:
        short = [segment for segment, ratio in enumerate(ratios) if ratio < 1]
        largest = unit * min(ratios)
        if out:
            print(f"no window for segment(s) {', '.join(map(str, short))} at Ru = {unit:.2f} "
                  f"ohm: the string that settles is under {LOADING_RATIO:.0f} Ru; the least "
                  f"costly change is Ru = {largest:.2f} ohm, ladder current "
                  f"{ladder_current(model, *size_unit(model, largest), 'tt') * 1e6:.0f} uA at "
                  f"tt, which is taken", file=out)
        unit = math.floor(largest * 100) / 100
        width, length = size_unit(model, unit)

    # tap switches by position, each level at the source limit
    taps = []
    for junction in range(1, ELEMENTS // 2 + 1):
        taps.append(size_tap(model, elements, junction))
    main = size_main_tap(model, width, length)
    return Design(width, length, elements, tuple(taps), main)


def ladder_current(model, width, length, corner):
    return (RANGE[1] - RANGE[0]) / (UNITS * model.unit(corner, width, length))


def string_source(model, element, corner, voltage, segment, junction):
    """Thevenin resistance of a junction; the main ladder is far lower."""
    each = model.element(element, corner, voltage, segment)
    return each * junction * (ELEMENTS - junction) / ELEMENTS


def level_source(model, elements, corner, junction, width):
    """Largest source resistance of a junction level over segments and units."""
    worst = 0.0
    for segment, element in enumerate(elements):
        for voltage in voltages(segment):
            worst = max(worst, string_source(model, element, corner, voltage, segment,
                                             junction)
                        + model.switch(width, corner, voltage))
    return worst


def size_tap(model, elements, junction):
    """Narrowest switch that brings a junction level to the source limit."""
    low, high = 0.15, 200.0
    worst = lambda width: max(level_source(model, elements, corner, junction, width)
                              for corner in CORNERS)
    if worst(high) > SOURCE_LIMIT:
        raise SizingError(f"junction {junction}: no switch up to {high} um settles")
    for _ in range(40):
        middle = (low + high) / 2
        if worst(middle) > SOURCE_LIMIT:
            low = middle
        else:
            high = middle
    return grid(high)


def main_source(model, width, length, corner, node):
    each = model.unit(corner, width, length)
    return each * node * (UNITS - node) / UNITS


def size_main_tap(model, width, length):
    """Main-node switch at the ladder's middle, where the ladder is highest."""
    def worst(switch):
        return max(main_source(model, width, length, corner, node)
                   + model.switch(switch, corner, RANGE[0] + node * UNIT_VOLTAGE)
                   for corner in CORNERS for node in range(UNITS + 1))
    low, high = 0.15, 200.0
    if worst(high) > SOURCE_LIMIT:
        raise SizingError("no main-node switch up to 200 um settles")
    for _ in range(40):
        middle = (low + high) / 2
        if worst(middle) > SOURCE_LIMIT:
            low = middle
        else:
            high = middle
    return grid(high)


def tap_error(model, element, corner, bottom, segment):
    """Largest tap of a string across one unit off its end-point line, in steps.

    Each element takes the table's resistance at its own source voltage,
    found by walking up the string until the drops agree, which is what the
    subladder bench measures on the extracted string.
    """
    drops = [UNIT_VOLTAGE / ELEMENTS] * ELEMENTS
    for _ in range(20):
        sources = [bottom + sum(drops[:index]) for index in range(ELEMENTS)]
        values = [model.element(element, corner, source, segment) for source in sources]
        total = sum(values)
        drops = [UNIT_VOLTAGE * value / total for value in values]
    worst = 0.0
    for tap in range(1, ELEMENTS):
        worst = max(worst, abs(sum(drops[:tap]) / UNIT_VOLTAGE - tap / ELEMENTS))
    return worst * ELEMENTS


# ---------------------------------------------------------------------------
# Budget table
# ---------------------------------------------------------------------------

def contributions(model, design):
    """Each budget row's worst figure in LSB, per corner."""
    width, length = design.unit_width, design.unit_length
    table = {}
    for corner in CORNERS:
        unit = model.unit(corner, width, length)
        loading = gradient = settling = element = 0.0
        for segment, part in enumerate(design.elements):
            smallest, _ = string_range(model, part, segment)[corner]
            loading = max(loading, STEPS_PER_UNIT * unit / smallest)
            for voltage in voltages(segment):
                gradient = max(gradient, 2 * model.gradient(part, corner, voltage, segment)
                               * STEPS_PER_UNIT / ELEMENTS)
                element = max(element, 2 * SIGMAS * model.element_sigma(part, corner, voltage))
        for junction, switch in enumerate(design.tap_widths, 1):
            source = level_source(model, design.elements, corner, junction, switch)
            settling = max(settling, math.exp(-SAMPLE / (source * BUS_LOAD)))
        main = max(main_source(model, width, length, corner, node)
                   + model.switch(design.main_tap_width, corner,
                                  RANGE[0] + node * UNIT_VOLTAGE)
                   for node in range(UNITS + 1))
        settling = max(settling, math.exp(-SAMPLE / (main * BUS_LOAD)))
        sigma = model.resistor.mismatch(width / 2, length) / 100 / math.sqrt(2)
        middle = math.sqrt((UNITS / 2) * (UNITS / 2) / UNITS)
        table[corner] = {
            "loading": loading,
            "gradient": gradient,
            "settling": settling,
            "ladder_mismatch": SIGMAS * middle * STEPS_PER_UNIT * sigma,
            "element_mismatch": element,
        }
    return table


def report(model, design):
    lines = []
    width, length = design.unit_width, design.unit_length
    lines.append("Main ladder unit (two halves in parallel)")
    lines.append(f"  W x L         {width:.2f} um x {length:.2f} um, "
                 f"halves {width / 2:.3f} um wide, {width * length:.1f} um2")
    for corner in CORNERS:
        lines.append(f"  {corner:<13} Ru {model.unit(corner, width, length):7.3f} ohm   "
                     f"ladder current {ladder_current(model, width, length, corner) * 1e6:6.1f} uA")
    lines.append(f"  sigma         {model.resistor.mismatch(width / 2, length) / math.sqrt(2):.3f} %"
                 f" (limit {unit_sigma_limit() * 100:.3f} %)")
    lines.append("")
    lines.append(f"Sub-ladders ({ELEMENTS} elements; string limit {string_limit():.0f} ohm, "
                 f"{LOADING_RATIO:.0f} Ru)")
    lines.append("  segment  L (um)  NMOS W  PMOS W   Rsub ss_cold (ohm)   Rsub ff_hot (ohm)"
                 "   Rsub tt (ohm)")
    for segment, element in enumerate(design.elements):
        spans = string_range(model, element, segment)
        pmos = "none" if element.pmos_width is None else f"{element.pmos_width:6.2f}"
        lines.append(f"  {segment:<7}  {element.length:<6}  {element.nmos_width:6.2f}  "
                     f"{pmos:>6}   {spans['ss_cold'][0]:7.0f} .. {spans['ss_cold'][1]:7.0f}"
                     f"   {spans['ff_hot'][0]:7.0f} .. {spans['ff_hot'][1]:7.0f}"
                     f"   {spans['tt'][0]:6.0f} .. {spans['tt'][1]:6.0f}")
    lines.append("")
    lines.append(f"Tap switches (L = {SWITCH_LENGTH} um, PMOS twice the NMOS width; source "
                 f"limit {SOURCE_LIMIT:.0f} ohm)")
    for junction, switch in enumerate(design.tap_widths, 1):
        mirror = ELEMENTS - junction
        name = f"junction {junction}" + (f" and {mirror}" if mirror != junction else "")
        lines.append(f"  {name:<22} NMOS {switch:6.2f} um")
    lines.append(f"  {'main node':<22} NMOS {design.main_tap_width:6.2f} um")
    lines.append("")
    table = contributions(model, design)
    lines.append("Budget (LSB)")
    lines.append(f"  {'contributor':<18}" + "".join(f"{corner:>10}" for corner in CORNERS)
                 + f"{'budget':>10}")
    for name, budget in BUDGETS.items():
        lines.append(f"  {name:<18}" + "".join(f"{table[corner][name]:10.3f}"
                                              for corner in CORNERS) + f"{budget:10.3f}")
    return "\n".join(lines)


def misses(model, design):
    table = contributions(model, design)
    return [(name, corner) for corner in CORNERS for name, budget in BUDGETS.items()
            if table[corner][name] > budget + 1e-12]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m miramp.sizing.rampgen")
    parser.add_argument("--choose", action="store_true",
                        help="recompute the sizes from the tables and compare")
    args = parser.parse_args(argv)
    try:
        model = Model()
        design = choose(model, out=sys.stdout) if args.choose else DESIGN
        text = report(model, design)
    except (SizingError, TableError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    print(text)
    if args.choose and design != DESIGN:
        print("\nsizes in use differ from the choice")
        return 1
    missed = misses(model, design)
    if missed:
        print("\nBudget misses: " + ", ".join(f"{name} at {corner}" for name, corner in missed))
        return 1
    return 0


DESIGN = Design()

if __name__ == "__main__":
    sys.exit(main())
