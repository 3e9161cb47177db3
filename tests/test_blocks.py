# ===========================================================================
# test_blocks.py    Comparator and bias cell netlists from the sizing
# ===========================================================================

import dataclasses
import re

import pytest

from miramp import netlist
from miramp.blocks import bias, comparator
from miramp.cells import CELLS
from miramp.sizing.comparator import Sizing


def devices(cell):
    """Instance name to (nodes, model, parameters) of one subcircuit."""
    found = {}
    for line in cell.lines:
        words = line.split()
        params = dict(word.split("=") for word in words if "=" in word)
        plain = [word for word in words[1:] if "=" not in word]
        found[words[0]] = (plain[:-1], plain[-1], params)
    return found


def test_comparator_ports():
    assert comparator.subcircuit().ports == ["INP", "INM", "OUT", "VBN", "VBP", "VBL",
                                             "VBC", "VBH", "VDD", "VSS"]


def test_bias_cell_ports():
    assert bias.subcircuit().ports == ["IREF", "VRB", "VRT", "VBN", "VBP", "VBL", "VBC",
                                       "VBH", "VDD", "VSS"]


def test_sizes_come_from_the_sizing():
    sizing = dataclasses.replace(Sizing(), tail_length=6.0, bleed_length=8.0)
    found = devices(comparator.subcircuit(sizing))
    assert found["XTAIL"][2]["l"] == "6u"
    assert found["XBLEED_P"][2] == {"w": "2u", "l": "8u", "ng": str(sizing.bleed_fingers)}
    assert found["XCROSSLOAD_P"][0] == ["preamp_p", "preamp_m", "VDD", "VDD"]


def test_cross_coupled_loads_left_out_at_zero():
    found = devices(comparator.subcircuit(dataclasses.replace(Sizing(), cross_ratio=0.0)))
    assert not any(name.startswith("XCROSSLOAD") for name in found)


def test_buffer_tail_is_self_biased_above_a_floor():
    found = devices(comparator.subcircuit())
    assert found["XBUFFER_TAIL"][0] == ["buffer_tail", "buffer_mirror", "VSS", "VSS"]
    assert found["XBUFFER_FLOOR"][0] == ["buffer_tail", "VBN", "VSS", "VSS"]


def test_gain_stage_load_from_vbn():
    found = devices(comparator.subcircuit())
    assert found["XSTAGE_P"][0] == ["stage_out", "buffer_out", "VDD", "VDD"]
    assert found["XSTAGE_N"][0] == ["stage_out", "VBN", "VSS", "VSS"]


def test_output_sense_follows_the_pair():
    # INP drives preamp_p and its mirror decide_p, which pulls the buffer's
    # mirror side; buffer_out then rises, the PMOS stage turns off, and the
    # inverter gives OUT high
    found = devices(comparator.subcircuit())
    pair = comparator.pair_cell(Sizing())
    assert found["XPAIR"][0][:4] == ["drain_p", "drain_m", "INP", "INM"]
    assert found["XPREAMP_CASCODE_P"][0] == ["preamp_p", "VBC", "drain_p", "VSS"]
    assert found["XBUFFER_P"][0][:2] == ["buffer_mirror", "decide_p"]
    assert found["XBUFFER_M"][0][:2] == ["buffer_out", "decide_m"]
    assert found["XSTAGE_P"][0][:2] == ["stage_out", "buffer_out"]
    assert found["XINVERT_N"][0][:2] == ["OUT", "stage_out"]
    assert pair.ports[:4] == ["D1", "D2", "G1", "G2"]


@pytest.mark.parametrize("fraction, fingers, diode", [(0.8, 2, 5), (0.75, 3, 8), (2 / 3, 2, 6)])
def test_bleed_replica_diode_sets_b(fraction, fingers, diode):
    sizing = dataclasses.replace(Sizing(), bleed_fraction=fraction, bleed_fingers=fingers)
    assert bias.replica_fingers(sizing) == diode
    found = devices(bias.subcircuit(sizing))
    assert found["XDIODE_BLEED"][2]["ng"] == str(diode)


def test_bleed_fraction_without_whole_replica_fails():
    sizing = dataclasses.replace(Sizing(), bleed_fraction=0.7, bleed_fingers=2)
    with pytest.raises(netlist.NetlistError, match="not a whole number of fingers"):
        bias.subcircuit(sizing)


def test_limit_diode_fed_by_a_tail_copy():
    found = devices(bias.subcircuit())
    assert found["XTAILS"][0] == ["IREF", "tail_bleed", "VBL", "steer_tail", "VSS", "VSS"]
    assert found["XDIODE_LIMIT"][0] == ["VBL", "VBL", "VDD", "VDD"]


def test_hold_devices_cross_to_the_other_pair_drain():
    found = devices(comparator.subcircuit())
    assert found["XHOLD_P"][0] == ["held_p", "VBH", "preamp_p", "VDD"]
    assert found["XHOLD_CASCODE_P"][0] == ["held_p", "VBC", "drain_m", "VSS"]
    assert found["XHOLD_M"][0] == ["held_m", "VBH", "preamp_m", "VDD"]
    assert found["XHOLD_CASCODE_M"][0] == ["held_m", "VBC", "drain_p", "VSS"]


def test_cascode_replica_sits_on_a_pair_finger_at_vrt():
    found = devices(bias.subcircuit())
    assert found["XPAIR_STEER"][0] == ["steer_drain", "VRT", "steer_tail", "VSS"]
    assert found["XDIODE_SHIFT"][0] == ["VBC", "VBC", "shift", "VSS"]
    assert found["XSHIFT"][0] == ["shift", "steer_tail", "VSS"]
    assert found["XFEED_SHIFT"][0] == ["VBC", "VBL", "VDD", "VDD"]


def test_hold_replica_at_vrb_sinks_through_a_pair_finger():
    sizing = Sizing()
    found = devices(bias.subcircuit(sizing))
    assert found["XSPLIT_HOLD"][0] == ["VBH", "VRB", "hold_tail", "VSS"]
    assert found["XPAIR_HOLD"][0] == ["hold_drain", "VRB", "hold_tail", "VSS"]
    assert found["XDIODE_HOLD"][0] == ["VBH", "VBH", "hold_out", "VDD"]
    assert found["XDIODE_HOLD"][2]["ng"] == str(sizing.hold_copy_fingers)


def test_mirror_ratio_sets_output_fingers():
    cell = comparator.load_cell(dataclasses.replace(Sizing(), mirror_ratio=2))
    assert sum(line.startswith("XMOUT") for line in cell.lines) == 2


def test_no_multiplier_on_own_cells():
    for cell in (comparator.subcircuit(), bias.subcircuit()):
        text = cell.text()
        names = {cell.name} | {child.name for child in cell.children}
        netlist.check_no_multiplier(text, names)
        assert not re.search(r"\bm=", text)


def test_primitive_cells_are_the_comparator_devices():
    sizing = Sizing()
    cells = {name: builder(name=name, **params)[2] for name, (builder, params) in CELLS.items()
             if name in ("diff_pair", "current_mirror", "current_mirror_n")}
    assert cells["diff_pair"].lines == comparator.pair_cell(sizing).lines
    assert cells["current_mirror"].lines == comparator.load_cell(sizing).lines
    tails = [child for child in bias.subcircuit(sizing).children if child.name.endswith("_tail")]
    assert cells["current_mirror_n"].lines == tails[0].lines


def test_bypass_avoids_inverted_nmos_above_vbn():
    # an NMOS in inversion on VBC, VBL or VBH leaks enough at ff_hot to move
    # the line, and a PMOS to VDD on VBN pushes the tail current up
    found = devices(bias.subcircuit())
    assert found["XBYPASS_VBN"][:2] == (["VSS", "VBN", "VSS", "VSS"], comparator.NMOS)
    assert found["XBYPASS_VBC"][:2] == (["VSS", "VBC", "VSS", "VSS"], comparator.PMOS)
    assert found["XBYPASS_VBP"][:2] == (["VDD", "VBP", "VDD", "VDD"], comparator.PMOS)
    assert found["XBYPASS_VBL"][:2] == (["VDD", "VBL", "VDD", "VDD"], comparator.PMOS)
    assert found["XBYPASS_VBH"][:2] == (["VDD", "VBH", "VDD", "VDD"], comparator.PMOS)


@pytest.mark.parametrize("line, model, rail", [("VBN", comparator.NMOS, "VSS"),
                                               ("VBC", comparator.PMOS, "VSS"),
                                               ("VBH", comparator.PMOS, "VDD"),
                                               ("VBL", comparator.NMOS, "VSS")])
def test_bypass_ties_drain_source_and_bulk_to_its_rail(monkeypatch, line, model, rail):
    monkeypatch.setitem(bias.BYPASS, line, (model, rail, 3))
    found = devices(bias.subcircuit())
    nodes, device, params = found[f"XBYPASS_{line}"]
    assert nodes == [rail, line, rail, rail]
    assert device == model
    assert params == {"w": netlist.format_value("w", 3 * bias.BYPASS_WIDTH),
                      "l": netlist.format_value("l", bias.BYPASS_LENGTH), "ng": "3"}


def test_bypass_left_out_at_zero_fingers(monkeypatch):
    for line, (model, rail, _) in list(bias.BYPASS.items()):
        monkeypatch.setitem(bias.BYPASS, line, (model, rail, 0))
    assert not any(name.startswith("XBYPASS") for name in devices(bias.subcircuit()))


def test_bypass_sizes_are_unequal_per_line(monkeypatch):
    monkeypatch.setitem(bias.BYPASS, "VBN", (comparator.NMOS, "VSS", 5))
    monkeypatch.setitem(bias.BYPASS, "VBC", (comparator.PMOS, "VSS", 2))
    found = devices(bias.subcircuit())
    assert found["XBYPASS_VBN"][2]["ng"] == "5"
    assert found["XBYPASS_VBC"][2]["ng"] == "2"


@pytest.mark.parametrize("line, value", [("VBX", (comparator.NMOS, "VSS", 1)),
                                         ("VDD", (comparator.PMOS, "VDD", 1)),
                                         ("VBN", ("rppd", "VSS", 1)),
                                         ("VBN", (comparator.NMOS, "VDD", 1)),
                                         ("VBN", (comparator.PMOS, "VBP", 1)),
                                         ("VBN", (comparator.NMOS, "VSS", -1)),
                                         ("VBN", (comparator.NMOS, "VSS", 1.5)),
                                         ("VBN", (comparator.NMOS, "VSS", "2")),
                                         ("VBN", (comparator.NMOS, "VSS", True))])
def test_garbled_bypass_fails(monkeypatch, line, value):
    monkeypatch.setitem(bias.BYPASS, line, value)
    with pytest.raises(netlist.NetlistError, match="bypass"):
        bias.subcircuit()
