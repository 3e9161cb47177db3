# ===========================================================================
# bias.py           Comparator bias cell shared by 64 columns
# ===========================================================================

from miramp.blocks.comparator import NMOS, PMOS, pair_cell, whole
from miramp.netlist import NetlistError, Subcircuit
from miramp.primitives.current_mirror import CurrentMirror
from miramp.sizing.comparator import SHIFT_WIDTH, Sizing

PORTS = ("IREF", "VRB", "VRT", "VBN", "VBP", "VBL", "VBC", "VBH", "VDD", "VSS")

# VBN reaches the columns through a series rppd, which with the tail gates
# filters the reference and keeps IREF and VBN apart as nets.
FILTER_WIDTH  = 0.5
FILTER_LENGTH = 10.0

# A flat image steps all 64 columns at once, and their tails, bleeds,
# cascodes and holds kick the bias lines through their gates (case D1).
# Each line can carry a bypass of kit MOS fingers with drain, source and
# bulk tied to a rail. VBC takes a PMOS in a well at VSS, held in
# accumulation, because an inverted NMOS at 1 V leaks enough gate current
# at ff_hot to pull the line down by tens of mV, and a PMOS to VDD on VBN
# would push it up the same way. The PMOS to VDD still leaks, and with the
# whole bypass VBP sits 7 mV higher at ff_hot and VBH, which sees about 2
# MOhm, moves by 2 mV to 3 mV. Neither is made larger than its kick needs.
# Fingers are 2 um long, because the kit's NQS model loses 10 % to 50 % of
# a 10 um finger between 30 MHz and 100 MHz, which the quasi-static benches
# do not show.
BYPASS_WIDTH  = 10.0
BYPASS_LENGTH = 2.0
BYPASS = {            # line: (device, rail, fingers)
    "VBN": (NMOS, "VSS", 1300),
    "VBP": (PMOS, "VDD", 300),
    "VBL": (PMOS, "VDD", 80),
    "VBC": (PMOS, "VSS", 80),
    "VBH": (PMOS, "VDD", 20),
}


def replica_fingers(sizing):
    """Fingers of the VBP diode: it carries both sides, each bleed b of one."""
    return whole(2 * sizing.bleed_fingers / sizing.bleed_fraction, "VBP diode fingers")


def subcircuit(sizing=None, name="comparator_bias"):
    s = sizing or Sizing()
    s.check()
    cell = Subcircuit(name, PORTS)
    pair = pair_cell(s, f"{name}_pair")
    tails = CurrentMirror("nmos", s.tail_width, s.tail_length, fingers=1, ratios=(1, 1, 1),
                          dummies=1).subcircuit(f"{name}_tail")
    finger = s.input_width / s.input_fingers

    # reference and its filter
    cell.instance("TAILS", tails, ("IREF", "tail_bleed", "VBL", "steer_tail", "VSS", "VSS"))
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

    # VBC replica: one pair finger at VRT carries half the tail, as the
    # steered column does, and the other half runs up the shift rppd to a
    # cascode diode, so that the column's pair drains sit one shift above
    # the steered tail node
    cell.device("PAIR_STEER", NMOS, ("steer_drain", "VRT", "steer_tail", "VSS"),
                w=finger, l=s.input_length, ng=1)
    cell.device("CASCODE_STEER", NMOS, ("VDD", "VBC", "steer_drain", "VSS"),
                w=s.preamp_cascode_width / 2, l=s.preamp_cascode_length, ng=1)
    cell.device("FEED_SHIFT", PMOS, ("VBC", "VBL", "VDD", "VDD"),
                w=s.limit_width / 2, l=s.limit_length, ng=1)
    cell.device("DIODE_SHIFT", NMOS, ("VBC", "VBC", "shift", "VSS"),
                w=s.shift_width, l=s.preamp_cascode_length, ng=1)
    cell.device("SHIFT", "rppd", ("shift", "steer_tail", "VSS"),
                w=SHIFT_WIDTH, l=s.shift_length)

    # VBH replica: one column half at VRB on half the tail; a narrow pair
    # finger beside it pulls a share of the side current through the hold
    # copy, whose gate and drain are VBH
    cell.device("TAIL_HOLD", NMOS, ("hold_tail", "IREF", "VSS", "VSS"),
                w=s.tail_width / 2, l=s.tail_length, ng=1)
    cell.device("PAIR_HOLD", NMOS, ("hold_drain", "VRB", "hold_tail", "VSS"),
                w=s.input_width, l=s.input_length, ng=s.input_fingers)
    cell.device("SPLIT_HOLD", NMOS, ("VBH", "VRB", "hold_tail", "VSS"),
                w=s.split_width, l=s.input_length, ng=1)
    cell.device("CASCODE_HOLD", NMOS, ("hold_out", "VBC", "hold_drain", "VSS"),
                w=s.preamp_cascode_width, l=s.preamp_cascode_length,
                ng=s.preamp_cascode_fingers)
    cell.device("LOAD_HOLD", PMOS, ("hold_out", "hold_out", "VDD", "VDD"),
                w=s.load_width * s.load_fingers, l=s.load_length, ng=s.load_fingers)
    cell.device("CROSS_HOLD", PMOS, ("hold_out", "hold_out", "VDD", "VDD"),
                w=s.load_width * s.load_fingers * s.cross_ratio, l=s.load_length,
                ng=s.load_fingers)
    cell.device("BLEED_HOLD", PMOS, ("hold_out", "VBP", "VDD", "VDD"),
                w=s.bleed_width, l=s.bleed_length, ng=s.bleed_fingers)
    cell.device("DIODE_HOLD", PMOS, ("VBH", "VBH", "hold_out", "VDD"),
                w=s.hold_width * s.hold_copy_fingers, l=s.hold_length, ng=s.hold_copy_fingers)

    # bypass
    for line, (model, rail, fingers) in BYPASS.items():
        if (line not in ("VBN", "VBP", "VBL", "VBC", "VBH") or model not in (NMOS, PMOS)
                or rail not in ("VSS", "VDD") or (model, rail) == (NMOS, "VDD")):
            raise NetlistError(f"{name}: no bypass {model} to {rail} on {line}")
        if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 0:
            raise NetlistError(f"{name}: bypass on {line} has {fingers!r} fingers")
        if fingers:
            cell.device(f"BYPASS_{line}", model, (rail, line, rail, rail),
                        w=BYPASS_WIDTH * fingers, l=BYPASS_LENGTH, ng=fingers)
    return cell
