# ===========================================================================
# test_ladder_segment.py  Ladder segment primitive and its bench
# ===========================================================================

import re

import pytest

import stand_in
from miramp import layout as lay
from miramp import scan
from miramp.sizing import sweep
from miramp.cells import CELLS
from miramp.primitives import ladder_segment
from miramp.primitives.ladder_segment import LadderSegment

FIGURE = re.compile(r"^\w+\s*=\s*\S+\s*$", re.M)


# ---------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------

def test_half_width_at_kit_minimum_passes():
    LadderSegment(width=1.0, length=0.5)


def test_half_width_just_below_kit_minimum_fails():
    with pytest.raises(ValueError, match="below the kit minimum"):
        LadderSegment(width=0.99, length=0.5)


def test_length_just_below_kit_minimum_fails():
    with pytest.raises(ValueError, match="below the kit minimum"):
        LadderSegment(width=4.0, length=0.495)


def test_half_width_off_grid_fails():
    with pytest.raises(ValueError, match="grid"):
        LadderSegment(width=4.005, length=1.0)


@pytest.mark.parametrize("units", [0, 2.5])
def test_units_not_whole_and_positive_fail(units):
    with pytest.raises(ValueError, match="whole number of units"):
        LadderSegment(units=units)


def test_segment_without_dummies_fails():
    with pytest.raises(ValueError, match="dummy"):
        LadderSegment(dummies=0)


# ---------------------------------------------------------------------------
# Netlist and layout
# ---------------------------------------------------------------------------

def test_ports_run_from_n0_to_nk_then_body():
    assert LadderSegment(units=3).ports == ["N0", "N1", "N2", "N3", "B"]


def test_every_unit_is_two_halves_in_series_order():
    segment = LadderSegment(units=4, width=10.0, length=2.0, dummies=1)
    lines = segment.subcircuit().lines
    units = [line for line in lines if line.startswith("XRU")]
    assert len(units) == 8
    for index in range(4):
        halves = [line for line in units if line.startswith(f"XRU{index}")]
        assert len(halves) == 2
        for line in halves:
            assert line.split()[1:5] == [f"N{index}", f"N{index + 1}", "B", "rppd"]
            assert "w=5u" in line and "l=2u" in line


def test_dummies_are_shorted_to_their_end_nodes():
    lines = LadderSegment(units=4, dummies=2).subcircuit().lines
    bottom = [line for line in lines if line.startswith("XRDB")]
    top = [line for line in lines if line.startswith("XRDT")]
    assert len(bottom) == len(top) == 4
    assert all(line.split()[1:3] == ["N0", "N0"] for line in bottom)
    assert all(line.split()[1:3] == ["N4", "N4"] for line in top)


def test_no_multiplier_on_any_device():
    assert not any(" m=" in line for line in LadderSegment().subcircuit().lines)


def test_layout_has_a_pin_for_every_port():
    segment = LadderSegment(units=4, width=10.0, length=2.0)
    layout, cell = segment.layout()
    texts = set()
    for name in ("Metal1.text", "Metal2.text"):
        for shape in cell.shapes(lay.layer(layout, name)).each():
            texts.add(shape.text.string)
    assert texts == set(segment.ports)


def test_layout_draws_every_netlist_resistor():
    segment = LadderSegment(units=4, width=10.0, length=2.0, dummies=1)
    _, cell = segment.layout()
    bodies = [box for box in lay.boxes(cell, "PolyRes")]
    assert len(bodies) == len(segment.subcircuit().lines)
    for x1, y1, x2, y2 in bodies:
        assert (round(x2 - x1, 3), round(y2 - y1, 3)) == (5.0, 2.0)


def test_halves_of_a_unit_sit_side_by_side():
    segment = LadderSegment(units=4, width=10.0, length=2.0, dummies=1)
    _, cell = segment.layout()
    bodies = sorted(lay.boxes(cell, "PolyRes"), key=lambda box: (box[1], box[0]))
    rows = {}
    for box in bodies:
        rows.setdefault(round(box[1], 3), []).append(box)
    assert all(len(pair) == 2 for pair in rows.values())
    assert len(rows) == 4 + 2


def test_signed_off_cell_is_the_sized_unit():
    from miramp.sizing.rampgen import DESIGN
    params = CELLS["ladder_segment"][1]
    assert params["width"] == DESIGN.unit_width
    assert params["length"] == DESIGN.unit_length
    assert params["units"] == 8


def test_builder_returns_layout_and_netlist():
    layout, cell, spice = ladder_segment.build(units=2, width=4.0, length=1.0)
    assert cell.bbox().width() > 0
    assert len(spice.lines) == 2 * (2 + 2)


# ---------------------------------------------------------------------------
# Ladder bench on stand-ins
# ---------------------------------------------------------------------------
# Unit k of the stand-in is 16 ohm x (1 + e_k). With one unit off by e and
# the rest exact, the mean is 16 (1 + e/8), so that unit is off by
# (7e/8) / (1 + e/8) and each other by (e/8) / (1 + e/8).

def run_ladder(tmp_path, errors, stub="stub_ladder.spice"):
    params = {f"stub_error_{index}": repr(value) for index, value in enumerate(errors)}
    return stand_in.run(tmp_path, "ladder", stub, stub_unit=16.0, **params)


def one_off(error):
    return 100 * (7 * error / 8) / (1 + error / 8)


def test_equal_units_read_zero(tmp_path):
    figures, _ = run_ladder(tmp_path, [0.0] * 8)
    assert figures["unit_error"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("index", [0, 3, 7])
@pytest.mark.parametrize("error", [0.002, -0.002, 0.0023])
def test_one_unit_off_reads_its_share(tmp_path, index, error):
    errors = [0.0] * 8
    errors[index] = error
    figures, _ = run_ladder(tmp_path, errors)
    assert figures["unit_error"] == pytest.approx(abs(one_off(error)), rel=1e-5)


# The 0.2 % row lies between these two, each about 0.0005 % from it.
@pytest.mark.parametrize("error, above", [(0.002287, True), (0.002285, False)])
def test_figure_just_each_side_of_the_row(tmp_path, error, above):
    errors = [0.0] * 8
    errors[2] = error
    figures, _ = run_ladder(tmp_path, errors)
    assert (figures["unit_error"] > 0.2) == above


@pytest.mark.parametrize("errors", [
    [0.004, 0, 0, -0.001, 0, 0, 0, 0],
    [-0.001, 0, 0, 0.004, 0, 0, 0, 0],
    [0.001, 0, 0, -0.004, 0, 0, 0, 0],
    [-0.004, 0, 0, 0.001, 0, 0, 0, 0],
])
def test_worst_unit_is_taken_in_either_order(tmp_path, errors):
    mean = 1 + sum(errors) / 8
    expected = max(abs((1 + error) / mean - 1) for error in errors) * 100
    figures, _ = run_ladder(tmp_path, errors)
    assert figures["unit_error"] == pytest.approx(expected, rel=1e-5)


# A unit of (1 + e) against seven of 1 sits at (1 + e) / (1 + e / 8) of the
# mean: a quarter at e = -0.7742 and four times at e = 6.0 (on the edge).
@pytest.mark.parametrize("error, found", [(-0.76, True), (-0.79, False), (5.5, True),
                                          (6.5, False), (-1 + 1e-9, False), (1e9, False)])
def test_open_or_shorted_unit_prints_no_figure(tmp_path, error, found):
    errors = [0.0] * 8
    errors[5] = error
    figures, log = run_ladder(tmp_path, errors)
    assert ("unit_error" in figures) == found
    if not found:
        assert "ladder: a unit drops under a quarter or over four times the mean; no figure" \
            in log


def test_reversed_segment_prints_no_figure(tmp_path):
    figures, log = stand_in.run(tmp_path, "ladder", "stub_ladder.spice", stub_unit=-16.0,
                                **{f"stub_error_{index}": 0 for index in range(8)})
    assert "unit_error" not in figures
    assert "no figure" in log


def test_stand_in_missing_a_port_voids_the_run(tmp_path):
    with pytest.raises((scan.ScanError, sweep.SweepError)):
        stand_in.run(tmp_path, "ladder", "stub_ladder_missing.spice")
    log = (tmp_path / "ladder.log").read_text()
    assert not FIGURE.findall(log)


def test_bench_current_is_the_sized_ladder_current():
    from miramp.sizing import rampgen
    found = re.findall(r"^\.param\s+iladder\s*=\s*(\S+)u\s*$", stand_in.bench("ladder"), re.M)
    assert len(found) == 1, "ladder.sp needs exactly one .param iladder in uA"
    sized = rampgen.ladder_current(rampgen.Model(), rampgen.DESIGN.unit_width,
                                   rampgen.DESIGN.unit_length, "tt")
    assert float(found[0]) * 1e-6 == pytest.approx(sized, rel=0.01)
