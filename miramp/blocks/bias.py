# ===========================================================================
# bias.py           Comparator bias cell shared by 64 columns
# ===========================================================================

from miramp.blocks.comparator import PMOS, pair_cell, whole
from miramp.netlist import Subcircuit
from miramp.primitives.current_mirror import CurrentMirror
from miramp.sizing.comparator import Sizing

PORTS = ("IREF", "VRB", "VBN", "VBP", "VBL", "VDD", "VSS")

# VBN reaches the columns through a series rppd, which with the tail gates
# filters the reference and keeps IREF and VBN apart as nets.
FILTER_WIDTH  = 0.5
FILTER_LENGTH = 10.0


def replica_fingers(sizing):
    """Fingers of the VBP diode: it carries both sides, each bleed b of one."""
    return whole(2 * sizing.bleed_fingers / sizing.bleed_fraction, "VBP diode fingers")


def subcircuit(sizing=None, name="comparator_bias"):
    s = sizing or Sizing()
    s.check()
    cell = Subcircuit(name, PORTS)
    pair = pair_cell(s, f"{name}_pair")
    tails = CurrentMirror("nmos", s.tail_width, s.tail_length, fingers=1, ratios=(1, 1),
                          dummies=1).subcircuit(f"{name}_tail")

    # reference and its filter
    cell.instance("TAILS", tails, ("IREF", "tail_bleed", "VBL", "VSS", "VSS"))
    cell.device("FILTER", "rppd", ("IREF", "VBN", "VSS"),
                w=FILTER_WIDTH, l=FILTER_LENGTH)

    # bleed replica: pair at VRB into the VBP diode
    cell.instance("PAIR_BLEED", pair, ("VBP", "VBP", "VRB", "VRB", "tail_bleed", "VSS"))
    fingers = replica_fingers(s)
    cell.device("DIODE_BLEED", PMOS, ("VBP", "VBP", "VDD", "VDD"),
                w=s.bleed_width / s.bleed_fingers * fingers, l=s.bleed_length, ng=fingers)

    # VBL diode, fed by a tail copy
    cell.device("DIODE_LIMIT", PMOS, ("VBL", "VBL", "VDD", "VDD"),
                w=s.limit_width, l=s.limit_length, ng=1)
    return cell
