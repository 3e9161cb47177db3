# ===========================================================================
# test_triode_subladder.py  Sub-ladder primitive and its tap-error bench
# ===========================================================================

import re

import klayout.db as db
import pytest

import stand_in
from miramp import layout as lay
from miramp import pdk
from miramp.cells import CELLS
from miramp.primitives import triode_subladder
from miramp.primitives.triode_subladder import TriodeSubladder
from miramp.sizing import sweep

FIGURE = re.compile(r"^\w+\s*=\s*\S+\s*$", re.M)
UNIT = 7.8125e-3
LEAST = UNIT / 10e6


# ---------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------

def test_two_elements_pass():
    assert TriodeSubladder(elements=2).elements == 2


@pytest.mark.parametrize("elements", [1, 0, 2.5, "3.5"])
def test_fewer_than_two_or_part_elements_fail(elements):
    with pytest.raises(ValueError, match="element"):
        TriodeSubladder(elements=elements)


@pytest.mark.parametrize("params, message", [
    (dict(nmos_width=0.145), "below the kit minimum"),
    (dict(nmos_length=0.125), "below the kit minimum"),
    (dict(pmos_width=0.145), "below the kit minimum"),
    (dict(nmos_width=0.155), "no source or drain contacts"),
    (dict(nmos_width=4.002), "grid"),
])
def test_sizes_past_the_kit_limits_fail(params, message):
    with pytest.raises(ValueError, match=message):
        TriodeSubladder(**params)


@pytest.mark.parametrize("params", [dict(nmos_width=0.15, nmos_length=0.13),
                                    dict(nmos_width=0.15, nmos_length=0.13, pmos_width=0.15)])
def test_sizes_at_the_kit_limits_pass(params):
    TriodeSubladder(**params)


@pytest.mark.parametrize("length", [0.505, 0.495])
def test_pmos_length_off_the_nmos_length_fails(length):
    with pytest.raises(ValueError, match="junction strap runs straight"):
        TriodeSubladder(nmos_length=0.5, pmos_width=8.0, pmos_length=length)


def test_pmos_length_equal_to_the_nmos_length_passes():
    ladder = TriodeSubladder(nmos_length=0.5, pmos_width=8.0, pmos_length=0.5)
    assert ladder.pmos_length == 0.5


def test_pmos_length_without_a_pmos_fails():
    with pytest.raises(ValueError, match="without a PMOS width"):
        TriodeSubladder(pmos_length=0.5)


@pytest.mark.parametrize("nmos_width, pmos_width", [(0.30, 0.29), (0.29, 0.30)])
def test_finger_widths_across_the_pitch_change_fail(nmos_width, pmos_width):
    with pytest.raises(ValueError, match="finger pitch"):
        TriodeSubladder(nmos_width=nmos_width, pmos_width=pmos_width, nmos_length=0.13)


@pytest.mark.parametrize("nmos_width, pmos_width", [(0.29, 0.29), (0.30, 0.30)])
def test_finger_widths_on_one_side_of_the_pitch_change_pass(nmos_width, pmos_width):
    TriodeSubladder(nmos_width=nmos_width, pmos_width=pmos_width, nmos_length=0.13)


# ---------------------------------------------------------------------------
# Ports and netlist
# ---------------------------------------------------------------------------

def test_ports_with_pmos():
    ladder = TriodeSubladder(elements=3, pmos_width=8.0)
    assert ladder.ports == ["N0", "N1", "N2", "N3", "GN", "GP", "NW", "B"]


def test_ports_without_pmos():
    assert TriodeSubladder(elements=2).ports == ["N0", "N1", "N2", "GN", "B"]


def devices(text, model):
    found = []
    for line in text.splitlines():
        words = line.split()
        if model in words:
            position = words.index(model)
            found.append((words[0], words[1:position], words[position + 1:]))
    return found


@pytest.mark.parametrize("pmos_width", [8.0, None])
def test_netlist_writes_every_element_out(pmos_width):
    ladder = TriodeSubladder(elements=16, nmos_width=4.0, nmos_length=0.5,
                             pmos_width=pmos_width)
    text = ladder.subcircuit().text()
    assert "m=" not in text
    nmos = devices(text, "sg13_lv_nmos")
    pmos = devices(text, "sg13_lv_pmos")
    assert len(nmos) == 16
    assert len(pmos) == (16 if pmos_width else 0)
    for index, (_, nodes, params) in enumerate(nmos):
        assert nodes == [f"N{index}", "GN", f"N{index + 1}", "B"]
        assert params == ["w=4u", "l=0.5u", "ng=1"]
    for index, (_, nodes, params) in enumerate(pmos):
        assert nodes == [f"N{index}", "GP", f"N{index + 1}", "NW"]
        assert params == ["w=8u", "l=0.5u", "ng=1"]


# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------

def labels(cell):
    """Text of every pin label in the top cell, with its layer."""
    found = []
    layout = cell.layout()
    for metal in ("Metal1", "Metal2", "Metal3"):
        for shape in cell.shapes(lay.layer(layout, metal + ".text")).each():
            found.append(shape.text.string)
    return found


@pytest.mark.parametrize("name", ["triode_subladder", "subladder_min_n", "subladder_min_p",
                                  "subladder_odd"])
def test_layout_pins_are_the_ports(name):
    builder, params = CELLS[name]
    _, cell, spice = builder(name=name, **params)
    found = labels(cell)
    assert sorted(found) == sorted(spice.ports)


@pytest.mark.parametrize("nmos_fingers, pmos_fingers", [(1, 1), (2, 3)])
def test_junction_straps_run_straight(nmos_fingers, pmos_fingers):
    """Each inner junction is one vertical Metal3 bar at its strips' x, which
    drops through a Via2 onto every row, NMOS and PMOS."""
    ladder = TriodeSubladder(elements=4, nmos_width=1.0, nmos_length=0.5, pmos_width=2.0,
                             nmos_fingers=nmos_fingers, pmos_fingers=pmos_fingers)
    _, cell = ladder.layout()
    layout = cell.layout()
    vias = {}
    for shape in cell.shapes(lay.layer(layout, "Via2")).each():
        centre = shape.bbox().center()
        vias.setdefault(centre.x, set()).add(centre.y)
    pins = [shape.bbox() for shape in cell.shapes(lay.layer(layout, "Metal3.pin")).each()]
    pad = round((pdk.RULES["via1_size"] / 2 + pdk.RULES["via_endcap"]) / lay.DBU)
    inner = 0
    for shape in cell.shapes(lay.layer(layout, "Metal3.text")).each():
        if not re.fullmatch(r"N[1-3]", shape.text.string):
            continue
        box = [pin for pin in pins if pin.contains(db.Point(shape.text.x, shape.text.y))][0]
        x = box.center().x
        assert box.width() == round(triode_subladder.STRAP_WIDTH / lay.DBU)
        rows = sorted(vias[x])
        assert len(rows) == nmos_fingers + pmos_fingers
        assert rows[0] - pad == box.bottom and rows[-1] + pad == box.top
        inner += 1
    assert inner == 3


@pytest.mark.parametrize("count", [0, 1.5, True])
def test_finger_count_not_whole_and_positive_fails(count):
    with pytest.raises(ValueError, match="finger count"):
        TriodeSubladder(nmos_fingers=count)


def test_netlist_repeats_every_element_for_each_finger():
    ladder = TriodeSubladder(elements=3, nmos_width=2.0, pmos_width=3.0, nmos_fingers=2,
                             pmos_fingers=3)
    lines = ladder.subcircuit().lines
    assert len([line for line in lines if "sg13_lv_nmos" in line]) == 6
    assert len([line for line in lines if "sg13_lv_pmos" in line]) == 9
    for index in range(3):
        parallel = [line for line in lines if line.startswith(f"XMP{index}_")]
        assert len(parallel) == 3
        assert all(line.split()[1:5] == [f"N{index}", "GP", f"N{index + 1}", "NW"]
                   for line in parallel)


def test_every_subladder_cell_builds():
    layout, cell, spice = triode_subladder.build()
    assert cell.bbox().width() > 0
    assert spice.lines


# ---------------------------------------------------------------------------
# Bench on stand-ins
# ---------------------------------------------------------------------------
# Element j of n equal elements made 1 + a times as large moves tap k by
# -a k / (n + a) steps up to k = j, and by a (n - k) / (n + a) steps above,
# so the error is |a| max(j, n - 1 - j) / (n + a).

def hand(element, offset, count=16):
    return abs(offset) * max(element, count - 1 - element) / (count + offset)


def offset_for(error, count=16):
    """The offset a of an end element that gives the error."""
    return count * error / (count - 1 - error)


def run_stub(tmp_path, stub="stub_subladder.spice", **changed):
    params = dict(stub_r=1000, stub_element=7, stub_a030=0, stub_a055=0, stub_a080=0,
                  stub_top=0, stub_bottom=0)
    params.update(changed)
    return stand_in.run(tmp_path, "subladder", stub, **params)


def bench_elements():
    found = re.findall(r"^\.param\s+elements\s*=\s*(\S+)\s*$", stand_in.bench("subladder"),
                       re.M)
    assert len(found) == 1, "subladder.sp needs exactly one .param elements"
    return int(found[0])


@pytest.mark.parametrize("string, cell", [("a", "triode_subladder_0"),
                                          ("b", "triode_subladder"),
                                          ("c", "triode_subladder_7")])
def test_bench_strings_are_those_of_the_signed_off_cells(string, cell):
    elements = CELLS[cell][1]["elements"]
    assert bench_elements() == elements
    instance = re.search(rf"^X{string}\s+(.*?)\s+{cell}\s*$", stand_in.bench("subladder"),
                         re.M)
    nodes = instance.group(1).split()
    assert nodes[:elements + 1] == [f"{string}{index}" for index in range(elements + 1)]
    assert len(nodes) == len(TriodeSubladder(**CELLS[cell][1]).ports)


def test_equal_elements_read_zero(tmp_path):
    figures, log = run_stub(tmp_path)
    assert figures["tap_error"] == pytest.approx(0, abs=1e-9)
    assert "not available" not in log


@pytest.mark.parametrize("element, offset", [(7, 0.02), (0, 0.05), (15, 0.05), (12, -0.03),
                                             (3, 0.1)])
def test_one_element_off_reads_its_hand_value(tmp_path, element, offset):
    figures, _ = run_stub(tmp_path, stub_element=element, stub_a030=offset,
                          stub_a055=offset, stub_a080=offset)
    assert figures["tap_error"] == pytest.approx(hand(element, offset), rel=1e-4)


@pytest.mark.parametrize("error", [0.151, 0.149])
@pytest.mark.parametrize("element", [0, 15])
def test_error_either_side_of_the_limit(tmp_path, error, element):
    offset = offset_for(error)
    figures, _ = run_stub(tmp_path, stub_element=element, stub_a030=offset,
                          stub_a055=offset, stub_a080=offset)
    assert figures["tap_error"] == pytest.approx(error, abs=2e-6)
    assert (figures["tap_error"] > 0.15) == (error > 0.15)


@pytest.mark.parametrize("offsets", [(0.02, 0.05, 0.0), (0.05, 0.02, 0.0), (0.0, 0.02, 0.05),
                                     (0.0, 0.05, 0.02), (0.05, 0.0, 0.02), (0.02, 0.0, 0.05)])
def test_worst_level_is_taken(tmp_path, offsets):
    a030, a055, a080 = offsets
    figures, log = run_stub(tmp_path, stub_element=4, stub_a030=a030, stub_a055=a055,
                            stub_a080=a080)
    assert figures["tap_error"] == pytest.approx(hand(4, max(offsets)), rel=1e-4)
    for level, offset in zip(("0.30", "0.55", "0.7921875"), offsets):
        found = re.search(rf"^subladder from {level} V: (\S+) step", log, re.M)
        assert float(found.group(1)) == pytest.approx(hand(4, offset), rel=1e-4, abs=1e-9)


@pytest.mark.parametrize("stub, tap", [("stub_subladder_open.spice", "N1"),
                                       ("stub_subladder_short.spice", "N5")])
def test_open_or_shorted_element_prints_no_figure(tmp_path, stub, tap):
    figures, log = stand_in.run(tmp_path, "subladder", stub)
    assert figures == {}
    assert (f"subladder: tap {tap} does not lie strictly between its neighbours from "
            "0.30 V; no figure") in log


@pytest.mark.parametrize("total, found", [(9.9e6, True), (10.1e6, False)])
def test_string_current_must_reach_a_unit_over_10_mohm(tmp_path, total, found):
    figures, log = run_stub(tmp_path, stub_r=total / 16)
    assert ("tap_error" in figures) == found
    if found:
        assert figures["tap_error"] == pytest.approx(0, abs=1e-6)
    else:
        assert "subladder: string current" in log and "from 0.30 V; no figure" in log


@pytest.mark.parametrize("end", ["stub_top", "stub_bottom"])
@pytest.mark.parametrize("left, found", [(0.86 * 1e-9, True), (0.70 * 1e-9, False)])
def test_string_current_is_held_at_both_ends(tmp_path, end, left, found):
    string = UNIT / 16e3
    figures, log = run_stub(tmp_path, **{end: string - left})
    assert ("tap_error" in figures) == found
    if not found:
        shortfall = float(re.search(r"string current (\S+) A below", log).group(1))
        assert shortfall == pytest.approx(left, rel=1e-3)
        assert left < LEAST


def test_cell_without_a_port_voids_the_run(tmp_path):
    with pytest.raises(sweep.SweepError):
        stand_in.run(tmp_path, "subladder", "stub_subladder_missing.spice")
    log = (tmp_path / "subladder.log").read_text()
    assert 'Too many parameters for subcircuit type "triode_subladder"' in log
    assert not FIGURE.findall(log)
