# ===========================================================================
# test_rampgen_sizing.py  Ramp generator sizing: budgets, choices, inputs
# ===========================================================================

import math

import pytest

from miramp.sizing import rampgen
from miramp.sizing.rampgen import (BUDGETS, CORNERS, DESIGN, ELEMENTS, Element, Model,
                                   SizingError, Switch)
from miramp.sizing.tables import TableError


class Flat:
    """Triode stand-in: R = r0 L / W (1 + slope (V - 0.3)), gate current
    leak per um2, the same for either kind and bulk."""

    def __init__(self, r0=4000.0, slope=0.0, leak=0.0, pmos=None):
        self.r0 = r0
        self.slope = slope
        self.leak = leak
        self.pmos = pmos

    def resistance(self, kind, corner, length, width, source, bulk=None):
        if kind == "pmos" and self.pmos is not None:
            return self.pmos * length / width
        return self.r0 * length / width * (1 + self.slope * (source - 0.3))

    def gate_current(self, kind, corner, length, width, source, bulk=None):
        return self.leak * width * length if kind == "nmos" else 0.0


class Sheet:
    """rppd stand-in: 260 ohm/sq and 70 ohm um of head, 1.5 % um mismatch."""

    def resistance(self, corner, width, length):
        return 260 * length / width + 70 / width

    def mismatch(self, width, length):
        return 1.5 / math.sqrt(width * length)


def model(**params):
    return Model(Flat(**params), Sheet())


# ---------------------------------------------------------------------------
# Budget arithmetic against hand values
# ---------------------------------------------------------------------------

def test_settling_sets_the_source_limit():
    # 20 ns over ln(1 / 0.05) = 6.676 ns on 3.0 pF
    assert rampgen.TAU == pytest.approx(6.676e-9, rel=1e-3)
    assert rampgen.SOURCE_LIMIT == pytest.approx(2225.5, rel=1e-3)


def test_loading_ratio_is_200_units():
    assert rampgen.LOADING_RATIO == pytest.approx(200)


def test_unit_sigma_limit_by_hand():
    # 0.30 LSB over 3 sigma, 4 unit sigmas at the middle node, 16 LSB a unit
    assert rampgen.unit_sigma_limit() == pytest.approx(0.30 / (3 * 4 * 16))


def test_junction_source_by_hand():
    element = Element(1.0, 1.0, None)
    flat = model(r0=100.0)
    # junction 4 of 16 elements of 100 ohm: 400 || 1200 = 300 ohm
    assert rampgen.string_source(flat, element, "tt", 0.3, 0, 4) == pytest.approx(300.0)


# ---------------------------------------------------------------------------
# Bow of one string
# ---------------------------------------------------------------------------

def test_flat_string_has_no_bow():
    element = Element(1.0, 1.0, None)
    assert model().bow(element, "tt", 0.4, 1) == pytest.approx(0.0, abs=1e-12)


def test_gradient_bow_is_an_eighth_of_the_change():
    # 10 % per volt over 7.8125 mV is g = 7.8125e-4, so g / 8 x 16 steps
    element = Element(1.0, 1.0, None)
    change = 0.1 * rampgen.UNIT_VOLTAGE / (1 + 0.1 * 0.1)
    assert model(slope=0.1).bow(element, "tt", 0.4, 1) == pytest.approx(
        change / 8 * 16, rel=1e-6)


def test_gate_current_bow_is_i_r_over_8():
    element = Element(1.0, 10.0, None)
    flat = model(leak=1e-9)
    string = ELEMENTS * 4000 / 10
    current = ELEMENTS * 10e-9
    assert flat.bow(element, "tt", 0.4, 1) == pytest.approx(
        current * string / 8 / rampgen.LSB, rel=1e-6)


@pytest.mark.parametrize("leak, slope", [(1e-9, 2.0), (2e-9, 2.0), (1e-9, 4.0)])
def test_gradient_and_gate_current_bows_take_their_signs(leak, slope):
    element = Element(1.0, 10.0, None)
    both = model(leak=leak, slope=slope).bow(element, "tt", 0.3, 0)
    leak_only = model(leak=leak).bow(element, "tt", 0.3, 0)
    slope_only = model(slope=slope).bow(element, "tt", 0.3, 0)
    assert both == pytest.approx(abs(leak_only - slope_only), rel=1e-3)


def test_tap_error_of_a_flat_string_is_zero():
    element = Element(1.0, 1.0, None)
    assert rampgen.tap_error(model(), element, "tt", 0.3, 0) == pytest.approx(0, abs=1e-9)


def test_tap_error_of_a_gradient_matches_the_bow():
    element = Element(1.0, 1.0, None)
    sloped = model(slope=2.0)
    assert rampgen.tap_error(sloped, element, "tt", 0.3, 0) == pytest.approx(
        sloped.bow(element, "tt", 0.3, 0), rel=0.02)


# ---------------------------------------------------------------------------
# Choices
# ---------------------------------------------------------------------------

def test_window_just_short_takes_the_widest():
    found = [(Element(1.0, 1.0, None), {corner: (1999.0, 2500.0) for corner in CORNERS}),
             (Element(1.0, 2.0, None), {corner: (1990.0, 2500.0) for corner in CORNERS})]
    sheet = model()
    width, length = 10.0, 1.0
    unit = sheet.unit("tt", width, length)
    assert rampgen.headroom(sheet, found[0][1], width, length) == pytest.approx(
        1999.0 / (200 * unit))
    chosen = rampgen.size_segment(sheet, 0, width, length, found)
    assert chosen == found[0][0]
    reversed_choice = rampgen.size_segment(sheet, 0, width, length, found[::-1])
    assert reversed_choice == found[0][0]


@pytest.mark.parametrize("order", [1, -1])
def test_least_gate_area_wins_among_fitting(order):
    spans = {corner: (10000.0, 12000.0) for corner in CORNERS}
    found = [(Element(1.0, 4.0, None), spans), (Element(0.5, 4.0, None), spans)][::order]
    chosen = rampgen.size_segment(model(), 0, 10.0, 1.0, found)
    assert chosen == Element(0.5, 4.0, None)


def test_narrowest_switch_meets_the_limit_just():
    flat = model(r0=20000.0)
    sources = [("tt", 0.4, 500.0)]
    switch = rampgen.narrowest(flat, sources, 0, 1000.0)
    resistance = 500.0 + flat.switch(switch, "tt", 0.4, 0)
    assert resistance <= 1000.0
    narrower = Switch(switch.nmos_width - 0.02, switch.pmos_width and switch.pmos_width - 0.02)
    assert switch.nmos_width > rampgen.SWITCH_WIDTHS[0]
    assert 500.0 + flat.switch(narrower, "tt", 0.4, 0) > 1000.0


def test_no_switch_is_none():
    assert rampgen.narrowest(model(r0=1e9), [("tt", 0.4, 500.0)], 0, 1000.0) is None


def test_segment_without_a_candidate_fails():
    with pytest.raises(SizingError, match="segment 0"):
        rampgen.candidates(model(slope=50.0), 0, 4000.0)


def test_unit_without_a_size_fails():
    with pytest.raises(SizingError, match="no unit"):
        rampgen.size_unit(Model(Flat(), Sheet()), 0.01)


def test_missing_table_fails(tmp_path):
    with pytest.raises(TableError, match="missing"):
        rampgen.Model(rampgen.TriodeTable(str(tmp_path)))


# ---------------------------------------------------------------------------
# Sizes in use
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def kit():
    return Model()


def test_sizes_in_use_are_the_choice_at_their_split(kit):
    design, _ = rampgen.design_at(kit, DESIGN.tap_share)
    assert design == DESIGN


def test_sizes_in_use_meet_every_budget(kit):
    assert rampgen.misses(kit, DESIGN) == []


def test_budget_table_has_every_contributor_at_every_corner(kit):
    table = rampgen.contributions(kit, DESIGN)
    assert set(table) == set(CORNERS)
    for corner in CORNERS:
        assert set(table[corner]) == set(BUDGETS)
        assert all(value > 0 for value in table[corner].values())


def test_no_finger_is_modelled_wider_than_drawn():
    from miramp.cells import CELLS
    for name, (_, params) in CELLS.items():
        if name.startswith("triode_subladder"):
            assert params["nmos_width"] <= rampgen.FINGER_WIDTH
            assert params.get("pmos_width", 0) <= rampgen.FINGER_WIDTH
