# ===========================================================================
# cells.py          Primitive cells at the sizes the blocks use
# ===========================================================================

import math

from miramp.mosrow import MosRow, Slot
from miramp.primitives import current_mirror, diff_pair, ladder_segment
from miramp.primitives import triode_subladder
from miramp.primitives.guard_ring import check_kind
from miramp.sizing.comparator import Sizing
from miramp.sizing.rampgen import DESIGN, ELEMENTS, UNITS_PER_SEGMENT, finger_count

RING_DEVICE = {"p": "nmos", "n": "pmos"}


def guard_ring_cell(name="guard_ring", kind="p", width=0.5, device_width=1.0,
                    device_length=1.0):
    """A ring around one device whose body it ties.

    A ring alone holds no device, so LVS has nothing to match; the enclosed
    device makes the ring's connection to the body a checked net.
    """
    row = MosRow(RING_DEVICE[check_kind(kind)], device_width, device_length,
                 [Slot("M1", "G", "S", "D")], top_nets=["D", "S"], bottom_nets=["G"],
                 bulk="RING")
    row.ring_width = width
    layout, cell = row.layout(name)
    return layout, cell, row.subcircuit(name, ["D", "G", "S", "RING"])


# The cells in use take the comparator's sizes: its input pair, its PMOS
# load with the mirror of ratio k, and the bias cell's NMOS tail mirror with
# its two outputs. The PMOS pair is drawn for its checks only. The ladder
# segment and the sub-ladders take the ramp generator's sizes; the
# sub-ladder signed off by name is that of segment 4, from 0.55 V, and the
# others follow as triode_subladder_0 to triode_subladder_7.

SIZING = Sizing()
SIGNED_SEGMENT = 4


def split(width):
    """Finger count and finger width of a device no finger of which is
    wider than the sizing allows."""
    count = finger_count(width)
    return count, math.ceil(width / count / 0.005 - 1e-6) * 0.005


def subladder(segment):
    element = DESIGN.elements[segment]
    nmos_fingers, nmos_width = split(element.nmos_width)
    params = dict(elements=ELEMENTS, nmos_width=round(nmos_width, 3),
                  nmos_length=element.length, nmos_fingers=nmos_fingers)
    if element.pmos_width is not None:
        pmos_fingers, pmos_width = split(element.pmos_width)
        params.update(pmos_width=round(pmos_width, 3), pmos_fingers=pmos_fingers)
    return params


PRIMITIVES = {
    "diff_pair": (diff_pair.build, dict(kind="nmos",
                                        width=SIZING.input_width / SIZING.input_fingers,
                                        length=SIZING.input_length,
                                        fingers=SIZING.input_fingers, dummies=1)),
    "current_mirror": (current_mirror.build, dict(kind="pmos", width=SIZING.load_width,
                                                  length=SIZING.load_length,
                                                  fingers=SIZING.load_fingers,
                                                  ratios=(SIZING.mirror_ratio,), dummies=1)),
    "current_mirror_n": (current_mirror.build, dict(kind="nmos", width=SIZING.tail_width,
                                                    length=SIZING.tail_length, fingers=1,
                                                    ratios=(1, 1, 1), dummies=1)),
    "diff_pair_p": (diff_pair.build, dict(kind="pmos", width=5.0, length=1.0,
                                          fingers=2, dummies=1)),
    "guard_ring": (guard_ring_cell, dict(kind="p", width=0.5)),
    "guard_ring_n": (guard_ring_cell, dict(kind="n", width=0.5)),
    "ladder_segment": (ladder_segment.build, dict(units=UNITS_PER_SEGMENT,
                                                  width=DESIGN.unit_width,
                                                  length=DESIGN.unit_length, dummies=1)),
    "triode_subladder": (triode_subladder.build, subladder(SIGNED_SEGMENT)),
}
PRIMITIVES.update({f"triode_subladder_{segment}": (triode_subladder.build, subladder(segment))
                   for segment in range(len(DESIGN.elements)) if segment != SIGNED_SEGMENT})

# Generator extremes, held clean in DRC and LVS beside the cells in use,
# because some rules bind only at small sizes (the pSD notch of a narrow
# PMOS row).

EXTREMES = {
    "pair_min_n": (diff_pair.build, dict(kind="nmos", width=0.15, length=0.13, fingers=2)),
    "pair_min_p": (diff_pair.build, dict(kind="pmos", width=0.15, length=0.13, fingers=4)),
    "mirror_min_n": (current_mirror.build, dict(kind="nmos", width=0.3, length=0.13,
                                                fingers=1, ratios=(2, 3))),
    "mirror_long_p": (current_mirror.build, dict(kind="pmos", width=10.0, length=8.0,
                                                 fingers=1, ratios=(4,))),
    "ring_min_n": (guard_ring_cell, dict(kind="n", width=0.3, device_width=0.15,
                                          device_length=0.13)),
    "subladder_min_n": (triode_subladder.build, dict(elements=2, nmos_width=0.15,
                                                     nmos_length=0.13)),
    "subladder_min_p": (triode_subladder.build, dict(elements=2, nmos_width=0.15,
                                                     nmos_length=0.13, pmos_width=0.15)),
}

# Lengths an odd number of grid steps long put the middle of a gate between
# grid points, which once cost the gate via 5 nm of width.

ODD = {
    "pair_odd_n": (diff_pair.build, dict(kind="nmos", width=0.7, length=0.185, fingers=2)),
    "mirror_odd_p": (current_mirror.build, dict(kind="pmos", width=0.16, length=7.995,
                                                fingers=1, ratios=(4,))),
    "subladder_odd": (triode_subladder.build, dict(elements=3, nmos_width=0.7,
                                                   nmos_length=0.185, pmos_width=1.4)),
}

# Whole-number sizes, given as int, must reach the netlist in um and not in
# metres, which ngspice and LVS would read from a bare 'l=4'.

WHOLE = {
    "pair_whole_n": (diff_pair.build, dict(kind="nmos", width=2, length=4, fingers=2)),
    "mirror_whole_p": (current_mirror.build, dict(kind="pmos", width=4, length=4,
                                                  fingers=1, ratios=(1,))),
}

CELLS = {**PRIMITIVES, **EXTREMES, **ODD, **WHOLE}
