# ===========================================================================
# comparator.py     Column comparator schematic from the sizing
# ===========================================================================

from miramp.netlist import NetlistError, Subcircuit
from miramp.primitives.current_mirror import CurrentMirror
from miramp.primitives.diff_pair import DiffPair
from miramp.sizing.comparator import Sizing

PORTS = ("INP", "INM", "OUT", "VBN", "VBP", "VBL", "VBC", "VBH", "VDD", "VSS")
NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"


def whole(value, what):
    count = round(value)
    if count < 1 or abs(value - count) > 1e-6:
        raise NetlistError(f"{what} = {value:.4g} is not a whole number of fingers")
    return int(count)


def pair_cell(sizing, name="comparator_pair"):
    return DiffPair("nmos", sizing.input_width / sizing.input_fingers, sizing.input_length,
                    fingers=sizing.input_fingers, dummies=1).subcircuit(name)


def load_cell(sizing, name="comparator_load"):
    """Diode load and its mirror of ratio k, one side."""
    ratio = whole(sizing.mirror_ratio, "mirror ratio")
    return CurrentMirror("pmos", sizing.load_width, sizing.load_length,
                         fingers=sizing.load_fingers,
                         ratios=(ratio,), dummies=1).subcircuit(name)


def inverter(cell, name, node_in, node_out, width_n, length_n, width_p, length_p):
    cell.device(f"{name}_N", NMOS, (node_out, node_in, "VSS", "VSS"),
                w=width_n, l=length_n, ng=1)
    cell.device(f"{name}_P", PMOS, (node_out, node_in, "VDD", "VDD"),
                w=width_p, l=length_p, ng=1)


def subcircuit(sizing=None, name="comparator"):
    s = sizing or Sizing()
    s.check()
    cell = Subcircuit(name, PORTS)
    pair = pair_cell(s)
    load = load_cell(s)
    fingers_a, fingers_b = s.decision_fingers
    width_a, width_b = s.decision_widths

    # preamplifier
    cell.device("TAIL", NMOS, ("tail", "VBN", "VSS", "VSS"),
                w=s.tail_width, l=s.tail_length, ng=1)
    cell.instance("PAIR", pair, ("drain_p", "drain_m", "INP", "INM", "tail", "VSS"))
    for side in ("p", "m"):
        cell.device(f"PREAMP_CASCODE_{side.upper()}", NMOS,
                    (f"preamp_{side}", "VBC", f"drain_{side}", "VSS"),
                    w=s.preamp_cascode_width, l=s.preamp_cascode_length,
                    ng=s.preamp_cascode_fingers)
        cell.device(f"BLEED_{side.upper()}", PMOS, (f"preamp_{side}", "VBP", "VDD", "VDD"),
                    w=s.bleed_width, l=s.bleed_length, ng=s.bleed_fingers)

    # cross-coupled loads, alpha of the diode
    if s.cross_ratio > 0:
        for side, other in (("p", "m"), ("m", "p")):
            cell.device(f"CROSSLOAD_{side.upper()}", PMOS,
                        (f"preamp_{side}", f"preamp_{other}", "VDD", "VDD"),
                        w=s.load_width * s.load_fingers * s.cross_ratio, l=s.load_length,
                        ng=s.load_fingers)

    # hold devices, each into the other side's pair drain through a cascode
    # beside that side's own, so that it takes at most a fixed share of the
    # conducting side's current
    for side, other in (("p", "m"), ("m", "p")):
        cell.device(f"HOLD_{side.upper()}", PMOS,
                    (f"held_{side}", "VBH", f"preamp_{side}", "VDD"),
                    w=s.hold_width, l=s.hold_length, ng=1)
        cell.device(f"HOLD_CASCODE_{side.upper()}", NMOS,
                    (f"held_{side}", "VBC", f"drain_{other}", "VSS"),
                    w=s.hold_cascode_width, l=s.preamp_cascode_length, ng=1)

    # mirrors and cascodes
    for side in ("p", "m"):
        cell.instance(f"LOAD_{side.upper()}", load,
                      (f"preamp_{side}", f"mirror_{side}", "VDD", "VDD"))
        cell.device(f"CASCODE_{side.upper()}", PMOS,
                    (f"decide_{side}", "VBL", f"mirror_{side}", "VDD"),
                    w=s.cascode_width, l=s.cascode_length, ng=1)

    # decision stage
    for side, other in (("p", "m"), ("m", "p")):
        cell.device(f"DIODE_{side.upper()}", NMOS,
                    (f"decide_{side}", f"decide_{side}", "common", "VSS"),
                    w=width_a, l=s.decision_length, ng=fingers_a)
        cell.device(f"CROSS_{side.upper()}", NMOS,
                    (f"decide_{side}", f"decide_{other}", "common", "VSS"),
                    w=width_b, l=s.decision_length, ng=fingers_b)
    cell.device("SOURCE", NMOS, ("common", "common", "VSS", "VSS"),
                w=s.source_width, l=s.source_length, ng=1)

    # self-biased buffer above a floor from VBN
    cell.device("BUFFER_P", NMOS, ("buffer_mirror", "decide_p", "buffer_tail", "VSS"),
                w=s.buffer_input_width, l=s.buffer_input_length, ng=1)
    cell.device("BUFFER_M", NMOS, ("buffer_out", "decide_m", "buffer_tail", "VSS"),
                w=s.buffer_input_width, l=s.buffer_input_length, ng=1)
    cell.device("BUFFER_LOAD_P", PMOS, ("buffer_mirror", "buffer_mirror", "VDD", "VDD"),
                w=s.buffer_load_width, l=s.buffer_load_length, ng=1)
    cell.device("BUFFER_LOAD_M", PMOS, ("buffer_out", "buffer_mirror", "VDD", "VDD"),
                w=s.buffer_load_width, l=s.buffer_load_length, ng=1)
    cell.device("BUFFER_TAIL", NMOS, ("buffer_tail", "buffer_mirror", "VSS", "VSS"),
                w=s.buffer_tail_width, l=s.buffer_tail_length, ng=1)
    cell.device("BUFFER_FLOOR", NMOS, ("buffer_tail", "VBN", "VSS", "VSS"),
                w=s.buffer_floor_width, l=s.buffer_floor_length, ng=1)

    # gain stage, so that the output inverter sees a rail near the trip point
    cell.device("STAGE_P", PMOS, ("stage_out", "buffer_out", "VDD", "VDD"),
                w=s.stage_width, l=s.stage_length, ng=1)
    cell.device("STAGE_N", NMOS, ("stage_out", "VBN", "VSS", "VSS"),
                w=s.stage_load_width, l=s.stage_load_length, ng=1)

    # output inverter
    inverter(cell, "INVERT", "stage_out", "OUT", s.inverter_width, s.inverter_length,
             s.inverter_width, s.inverter_length)
    return cell
