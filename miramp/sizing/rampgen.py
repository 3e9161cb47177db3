# ===========================================================================
# rampgen.py        Ramp generator sizing from the device tables
# ===========================================================================

import argparse
import dataclasses
import functools
import math
import sys

from miramp.sizing.comparator import AVT, DRAIN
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
    "gradient":         0.07,   # bow of one string: Ron gradient and gate current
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

# The switch at junction 8 takes a share of the source limit, and the
# string the rest. A larger share shrinks the switches on the bus, and the
# string with them, which leaves less room over 200 Ru.
TAP_SHARES = (0.40, 0.45, 0.50, 0.55, 0.60, 0.65, 0.70)

# ---------------------------------------------------------------------------
# Choices
# ---------------------------------------------------------------------------

ELEMENT_LENGTHS = (0.13, 0.2, 0.3, 0.5, 1, 2)
PMOS_RATIOS = (None, 0.25, 0.5, 1, 2, 3, 4, 6, 8)
SWITCH_LENGTH = 0.13
SWITCH_WIDTHS = (1.0, 200.0)
SWITCH_RATIOS = (None, 1, 2, 4)
SWITCH_PASSES = 20
WIDTH_STEP = 0.01
PLAN_UNIT = 15.0
UNIT_LENGTHS = (1.5, 2.0, 2.5, 3.0, 4.0)
# unit widths searched: both halves within the rppd table
UNIT_WIDTHS = (1.0, 80.0)
VOLTAGE_POINTS = 9
# The kit's MOS models lose their width scaling on single fingers wider
# than about 12 um (a 24 um PMOS finger in triode reads 77 % high), so no
# finger is drawn or modelled wider than this.
FINGER_WIDTH = 10.0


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


def finger_count(width):
    """Fingers of a device, none wider than FINGER_WIDTH; the sizing and the
    drawn cells both split by this."""
    return max(1, math.ceil(width / FINGER_WIDTH - 1e-9))


class Fingers:
    """Triode table with devices wider than its widest finger split into
    equal fingers in parallel, as the layout draws them."""

    def __init__(self, table):
        self.table = table
        self.resistance = functools.lru_cache(maxsize=None)(self._resistance)

    def gate_current(self, kind, corner, length, width, source, bulk):
        fingers = finger_count(width)
        return self.table.gate_current(kind, corner, length, width / fingers, source,
                                       bulk) * fingers

    def _resistance(self, kind, corner, length, width, source, bulk):
        fingers = finger_count(width)
        return self.table.resistance(kind, corner, length, width / fingers, source,
                                     bulk) / fingers


class Model:
    """Element, switch and unit resistance from the device tables."""

    def __init__(self, triode=None, resistor=None):
        self.triode = Fingers(triode or TriodeTable())
        self.resistor = resistor or ResistorTable()

    # triode elements of a segment, well at its top node
    def element(self, element, corner, voltage, segment):
        nmos = self.triode.resistance("nmos", corner, element.length, element.nmos_width,
                                      voltage, "ground")
        if element.pmos_width is None:
            return nmos
        pmos = self.well("pmos", corner, element.length, element.pmos_width, voltage, segment)
        return 1 / (1 / nmos + 1 / pmos)

    def gradient(self, element, corner, voltage, segment):
        """Relative change of the element resistance across one unit."""
        low = self.element(element, corner, voltage, segment)
        high = self.element(element, corner, voltage + UNIT_VOLTAGE, segment)
        return abs(high - low) / low

    def injection(self, element, corner, voltage, segment):
        """Net gate current one element puts into the string (A).

        The NMOS gate at VDD drives current into the channel and the PMOS
        gate at 0 draws it out.
        """
        nmos = self.triode.gate_current("nmos", corner, element.length, element.nmos_width,
                                        voltage, "ground")
        if element.pmos_width is None:
            return nmos
        top = RANGE[0] + (segment + 1) * SEGMENT_VOLTAGE
        bulk = "top" if top - voltage > SEGMENT_VOLTAGE / 2 else "source"
        pmos = self.triode.gate_current("pmos", corner, element.length, element.pmos_width,
                                        voltage, bulk)
        return nmos - pmos

    def bow(self, element, corner, voltage, segment):
        """Middle of a string off its end-point line, in steps.

        A resistance rising along the string by g puts the middle g / 8 of
        the unit below the line, and gate current I spread along it puts the
        middle I R / 8 above, so the two are taken with their signs.
        """
        low = self.element(element, corner, voltage, segment)
        high = self.element(element, corner, voltage + UNIT_VOLTAGE, segment)
        string = ELEMENTS * low
        leak = ELEMENTS * self.injection(element, corner, voltage, segment)
        gradient = (high - low) / low / 8 * STEPS_PER_UNIT
        return abs(leak * string / 8 / LSB - gradient)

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

    def well(self, kind, corner, length, width, voltage, segment):
        """PMOS resistance with its n-well on the segment's top node."""
        top = RANGE[0] + (segment + 1) * SEGMENT_VOLTAGE
        share = min(max((top - voltage) / SEGMENT_VOLTAGE, 0.0), 1.0)
        at_source = self.triode.resistance(kind, corner, length, width, voltage, "source")
        at_top = self.triode.resistance(kind, corner, length, width, voltage, "top")
        return at_source + (at_top - at_source) * share

    def switch(self, switch, corner, voltage, segment):
        """Transmission gate, NMOS gate at VDD and PMOS gate at 0.

        The PMOS of a fine ramp's switches shares the n-well of its
        sub-ladder, on the segment's top node; with the well at VDD the
        gate would be near cut-off in mid-range at ss_cold.
        """
        nmos = self.triode.resistance("nmos", corner, SWITCH_LENGTH, switch.nmos_width,
                                      voltage, "ground")
        if switch.pmos_width is None:
            return nmos
        pmos = self.well("pmos", corner, SWITCH_LENGTH, switch.pmos_width, voltage, segment)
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


def worst_bow(model, element, segment):
    return max(model.bow(element, corner, voltage, segment)
               for corner in CORNERS for voltage in voltages(segment))


def worst_element_sigma(model, element, segment):
    return max(model.element_sigma(element, corner, voltage)
               for corner in CORNERS for voltage in voltages(segment))


def string_limit(share):
    """Largest string resistance that lets junction 8 settle on 3.0 pF."""
    return 4 * SOURCE_LIMIT * (1 - share)


def fit_width(model, shape, segment, limit):
    """Scale an element shape so that its largest string just meets the limit."""
    spans = string_range(model, shape, segment)
    largest = max(high for _, high in spans.values())
    factor = largest / limit
    element = Element(shape.length, grid(shape.nmos_width * factor),
                      None if shape.pmos_width is None else grid(shape.pmos_width * factor))
    return element


def candidates(model, segment, limit):
    """Every element shape that meets the gradient and mismatch budgets,
    scaled so that its largest string just settles."""
    found = []
    for length in ELEMENT_LENGTHS:
        for ratio in PMOS_RATIOS:
            shape = Element(length, 1.0, None if ratio is None else float(ratio))
            try:
                element = fit_width(model, shape, segment, limit)
                bow = worst_bow(model, element, segment)
                sigma = worst_element_sigma(model, element, segment)
            except TableError:
                # narrower than the table's narrowest finger
                continue
            if bow > BUDGETS["gradient"]:
                continue
            if 2 * SIGMAS * sigma > BUDGETS["element_mismatch"]:
                continue
            found.append((element, string_range(model, element, segment)))
    if not found:
        raise SizingError(f"segment {segment}: no element length and PMOS ratio meets the "
                          f"gradient and mismatch budgets")
    return found


def gate_area(element):
    return element.length * (element.nmos_width + (element.pmos_width or 0.0))


def headroom(model, spans, width, length):
    """Smallest string over 200 units at any corner; below 1 there is no window."""
    return min(spans[corner][0] / (LOADING_RATIO * model.unit(corner, width, length))
               for corner in CORNERS)


def size_segment(model, segment, width, length, found):
    """The element of least gate area that leaves a window at this unit, or
    else the one that leaves the widest."""
    fitting = [(gate_area(element), element) for element, spans in found
               if headroom(model, spans, width, length) >= 1]
    if fitting:
        return min(fitting, key=lambda pair: pair[0])[1]
    return max(found, key=lambda pair: headroom(model, pair[1], width, length))[0]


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
        low, high = UNIT_WIDTHS
        for _ in range(60):
            width = (low + high) / 2
            if model.unit("tt", width, length) > resistance:
                low = width
            else:
                high = width
        width = grid(high, 0.01)
        if model.unit("tt", width, length) > resistance:
            continue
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
    tap_share: float = 0.0
    elements: tuple = ()
    taps: tuple = ()
    mains: tuple = ()


def design_at(model, share, unit=PLAN_UNIT):
    """Sizes at one split of the source limit, and the note on the unit."""
    limit = string_limit(share)
    found = [candidates(model, segment, limit) for segment in range(SEGMENTS)]

    # unit: the plan's value, or the largest that leaves every segment a window
    note = ""
    width, length = size_unit(model, unit)
    best = [max(headroom(model, spans, width, length) for _, spans in listed)
            for listed in found]
    if min(best) < 1:
        short = [segment for segment, value in enumerate(best) if value < 1]
        largest = math.floor(unit * min(best) * 100) / 100

        # the unit's corner spread moves a little with its length, so the
        # window is checked again at the unit drawn
        smaller = size_unit(model, largest)
        while min(max(headroom(model, spans, *smaller) for _, spans in listed)
                  for listed in found) < 1:
            largest = round(largest - 0.01, 2)
            if largest <= 0:
                raise SizingError("no unit leaves every segment a window")
            smaller = size_unit(model, largest)
        note = (f"No window for segment {', '.join(map(str, short))} at Ru = {unit:.2f} "
                f"ohm: the string that settles at junction 8 is under "
                f"{LOADING_RATIO:.0f} Ru at some corner. The least costly change is "
                f"Ru = {largest:.2f} ohm, with a ladder current of "
                f"{ladder_current(model, *smaller, 'tt') * 1e6:.0f} uA at tt, "
                f"and it is taken.")
        width, length = smaller
    elements = tuple(size_segment(model, segment, width, length, found[segment])
                     for segment in range(SEGMENTS))

    # switches of each fine ramp, by position
    switches = [size_switches(model, element, segment, width, length)
                for segment, element in enumerate(elements)]
    design = Design(width, length, share, elements, tuple(taps for taps, _ in switches),
                    tuple(main for _, main in switches))
    return design, note


def choose(model=None, unit=PLAN_UNIT, out=None):
    """The split of least ladder current among those whose switches settle."""
    model = model or Model()
    tried = []
    for share in TAP_SHARES:
        try:
            design, note = design_at(model, share, unit)
        except SizingError as error:
            tried.append((share, None, str(error)))
            continue
        tried.append((share, design, note))
    working = [(design, note) for _, design, note in tried if design is not None]
    if out:
        print("Split of the source limit at junction 8", file=out)
        for share, design, note in tried:
            if design is None:
                print(f"  switch {share:.2f}   {note}", file=out)
            else:
                current = ladder_current(model, design.unit_width, design.unit_length, "tt")
                unit = model.unit("tt", design.unit_width, design.unit_length)
                print(f"  switch {share:.2f}   Ru {unit:6.2f} ohm, ladder current "
                      f"{current * 1e6:5.0f} uA", file=out)
        print("", file=out)
    if not working:
        raise SizingError("no split of the source limit lets every switch settle")
    def cost(pair):
        design = pair[0]
        switches = sum(bus_capacitance(taps, main)
                       for taps, main in zip(design.taps, design.mains))
        return (-model.unit("tt", design.unit_width, design.unit_length), switches)

    design, note = min(working, key=cost)
    if out and note:
        print(note + "\n", file=out)
    return design


def ladder_current(model, width, length, corner):
    return (RANGE[1] - RANGE[0]) / (UNITS * model.unit(corner, width, length))


def string_source(model, element, corner, voltage, segment, junction):
    """Thevenin resistance of a junction; the main ladder is far lower."""
    each = model.element(element, corner, voltage, segment)
    return each * junction * (ELEMENTS - junction) / ELEMENTS


@dataclasses.dataclass(frozen=True)
class Switch:
    """Transmission gate of a fine bus; pmos_width None is an NMOS alone."""
    nmos_width: float
    pmos_width: float | None

    @property
    def width(self):
        return self.nmos_width + (self.pmos_width or 0.0)


def junction_sources(model, element, segment, junction):
    """(corner, voltage, Thevenin resistance) of a junction over the segment."""
    return [(corner, voltage,
             string_source(model, element, corner, voltage, segment, junction))
            for corner in CORNERS for voltage in voltages(segment)]


def main_source(model, width, length, corner, node):
    each = model.unit(corner, width, length)
    return each * node * (UNITS - node) / UNITS


def main_sources(model, width, length, segment):
    """(corner, voltage, Thevenin resistance) of the segment's main nodes."""
    listed = []
    for corner in CORNERS:
        for node in range(segment * UNITS_PER_SEGMENT, (segment + 1) * UNITS_PER_SEGMENT + 1):
            listed.append((corner, RANGE[0] + node * UNIT_VOLTAGE,
                           main_source(model, width, length, corner, node)))
    return listed


def narrowest(model, sources, segment, limit):
    """The gate of least total width that keeps every level within the limit."""
    best = None
    for ratio in SWITCH_RATIOS:
        def worst(width):
            switch = Switch(width, None if ratio is None else ratio * width)
            return max(source + model.switch(switch, corner, voltage, segment)
                       for corner, voltage, source in sources)
        low, high = SWITCH_WIDTHS
        try:
            if worst(high) > limit:
                continue
        except TableError:
            continue
        for _ in range(40):
            middle = (low + high) / 2
            if worst(middle) > limit:
                low = middle
            else:
                high = middle
        switch = Switch(grid(high), None if ratio is None else grid(ratio * high))
        if best is None or switch.width < best.width:
            best = switch
    return best


def bus_switches(taps, main):
    """Every switch on one fine bus: 15 junctions and nine main nodes."""
    junctions = list(taps) + list(taps[-2::-1])
    return junctions + [main] * (UNITS_PER_SEGMENT + 1)


def bus_capacitance(taps, main):
    return sum(switch.width for switch in bus_switches(taps, main)) * DRAIN


def size_switches(model, element, segment, width, length):
    """Switches of one fine ramp, sized against the bus load they add.

    Each switch's drain junction sits on the bus, so the load is 3.0 pF plus
    the switches, and the sizing repeats until the widths no longer move.
    """
    load = BUS_LOAD
    previous = None
    for _ in range(SWITCH_PASSES):
        limit = TAU / load
        taps = []
        for junction in range(1, ELEMENTS // 2 + 1):
            switch = narrowest(model, junction_sources(model, element, segment, junction),
                               segment, limit)
            if switch is None:
                raise SizingError(f"segment {segment}, junction {junction}: no switch up to "
                                  f"{SWITCH_WIDTHS[1]} um settles on {load * 1e12:.2f} pF")
            taps.append(switch)
        main = narrowest(model, main_sources(model, width, length, segment), segment, limit)
        if main is None:
            raise SizingError(f"segment {segment}: no main-node switch settles on "
                              f"{load * 1e12:.2f} pF")

        # done once a pass leaves every width where it was
        if (tuple(taps), main) == previous:
            return tuple(taps), main
        previous = (tuple(taps), main)
        load = BUS_LOAD + bus_capacitance(taps, main)
    raise SizingError(f"segment {segment}: switch widths and bus load do not settle in "
                      f"{SWITCH_PASSES} passes")


def tap_error(model, element, corner, bottom, segment):
    """Largest tap of a string across one unit off its end-point line, in steps.

    Each element takes the table's resistance at its own source voltage,
    found by walking up the string until the drops agree. Gate current is
    left out here; bow() takes both.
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
        loading = gradient = settling = mismatch = 0.0
        for segment, part in enumerate(design.elements):
            smallest, _ = string_range(model, part, segment)[corner]
            loading = max(loading, STEPS_PER_UNIT * unit / smallest)
            for voltage in voltages(segment):
                gradient = max(gradient, model.bow(part, corner, voltage, segment))
                mismatch = max(mismatch, 2 * SIGMAS * model.element_sigma(part, corner, voltage))
        for segment, element in enumerate(design.elements):
            taps, main = design.taps[segment], design.mains[segment]
            load = BUS_LOAD + bus_capacitance(taps, main)
            levels = [(switch, junction_sources(model, element, segment, junction))
                      for junction, switch in enumerate(taps, 1)]
            levels.append((main, main_sources(model, width, length, segment)))
            for switch, sources in levels:
                for where, voltage, source in sources:
                    if where != corner:
                        continue
                    total = source + model.switch(switch, corner, voltage, segment)
                    settling = max(settling, math.exp(-SAMPLE / (total * load)))
        sigma = model.resistor.mismatch(width / 2, length) / 100 / math.sqrt(2)
        middle = math.sqrt((UNITS / 2) * (UNITS / 2) / UNITS)
        table[corner] = {
            "loading": loading,
            "gradient": gradient,
            "settling": settling,
            "ladder_mismatch": SIGMAS * middle * STEPS_PER_UNIT * sigma,
            "element_mismatch": mismatch,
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
    lines.append(f"Sub-ladders ({ELEMENTS} elements; string limit "
                 f"{string_limit(design.tap_share):.0f} ohm, "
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
    lines.append(f"Tap switches, NMOS / PMOS width in um (L = {SWITCH_LENGTH} um, PMOS well "
                 f"on the segment top; bus load {BUS_LOAD * 1e12:.1f} pF and the switches at "
                 f"{DRAIN * 1e15:.1f} fF/um)")
    lines.append("  segment  " + "".join(f"{'j' + str(index):>12}" for index in range(1, 9))
                 + f"{'main':>12}{'bus (pF)':>10}")
    for segment in range(len(design.elements)):
        taps, main = design.taps[segment], design.mains[segment]
        cells = [f"{switch.nmos_width:.1f}/" + ("-" if switch.pmos_width is None
                                                 else f"{switch.pmos_width:.1f}")
                 for switch in list(taps) + [main]]
        load = BUS_LOAD + bus_capacitance(taps, main)
        lines.append(f"  {segment:<7}  " + "".join(f"{cell:>12}" for cell in cells)
                     + f"{load * 1e12:10.2f}")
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


# Written from the output of choose(); the tests hold it equal.
DESIGN = Design(
    unit_width  = 67.19,
    unit_length = 2.0,
    tap_share   = 0.45,
    elements = (
        Element(length=0.5 , nmos_width= 12.64, pmos_width=None),
        Element(length=0.5 , nmos_width= 16.52, pmos_width= 66.06),
        Element(length=0.5 , nmos_width= 18.32, pmos_width=109.87),
        Element(length=0.5 , nmos_width= 22.21, pmos_width= 88.83),
        Element(length=1   , nmos_width= 38.24, pmos_width=114.72),
        Element(length=1   , nmos_width= 40.13, pmos_width=120.38),
        Element(length=1   , nmos_width= 14.86, pmos_width=118.84),
        Element(length=0.5 , nmos_width=  6.66, pmos_width= 53.26),
    ),
    taps = (
        (Switch(2.34, None), Switch(2.56, None), Switch(2.78, None), Switch(3.0, None), Switch(3.19, None), Switch(3.35, None), Switch(3.46, None), Switch(3.5, None)),
        (Switch(4.04, None), Switch(4.36, None), Switch(4.69, None), Switch(5.01, None), Switch(5.3, None), Switch(5.52, None), Switch(5.67, None), Switch(5.72, None)),
        (Switch(11.14, None), Switch(11.98, None), Switch(12.84, None), Switch(13.66, None), Switch(14.4, None), Switch(14.99, None), Switch(15.37, None), Switch(15.51, None)),
        (Switch(27.12, 27.12), Switch(33.19, 33.19), Switch(37.96, 37.96), Switch(45.67, 45.67), Switch(53.81, 53.81), Switch(61.65, 61.65), Switch(65.87, 65.87), Switch(67.42, 67.42)),
        (Switch(18.58, 37.15), Switch(13.4, 53.6), Switch(15.34, 61.33), Switch(17.51, 70.01), Switch(20.73, 82.9), Switch(22.73, 90.92), Switch(24.43, 97.71), Switch(25.01, 100.01)),
        (Switch(3.39, 13.56), Switch(3.95, 15.77), Switch(4.56, 18.23), Switch(5.01, 20.01), Switch(5.51, 22.01), Switch(6.03, 24.11), Switch(6.39, 25.55), Switch(6.52, 26.07)),
        (Switch(1.64, 6.56), Switch(1.93, 7.69), Switch(2.25, 8.98), Switch(2.51, 10.01), Switch(2.75, 10.97), Switch(3.04, 12.15), Switch(3.25, 12.97), Switch(3.32, 13.27)),
        (Switch(1.01, 4.01), Switch(1.17, 4.68), Switch(1.37, 5.46), Switch(1.58, 6.31), Switch(1.79, 7.16), Switch(1.99, 7.93), Switch(2.12, 8.46), Switch(2.17, 8.66)),
    ),
    mains = (
        Switch(2.2, None),
        Switch(3.89, None),
        Switch(10.91, None),
        Switch(25.87, 25.87),
        Switch(17.8, 35.6),
        Switch(3.18, 12.69),
        Switch(1.49, 5.95),
        Switch(1.01, 4.01),
    ),
)

if __name__ == "__main__":
    sys.exit(main())
