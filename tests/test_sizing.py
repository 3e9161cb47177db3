# ===========================================================================
# test_sizing.py    Comparator sizing: limits, worst corners, inputs
# ===========================================================================

import dataclasses
import math

import pytest

from miramp.sizing import comparator
from miramp.sizing.comparator import (BUDGETS, LIMITS, Point, Sizing, SizingError,
                                      budget_misses, misses, worst)


PARTS = {"pair": 1e-3, "bleed": 0.2e-3, "mirror": 0.2e-3, "decision": 0.5e-3}


def points_with(level=0.30, **figures):
    """A point at every corner and level, every figure well inside its limit."""
    found = {}
    for corner in comparator.CORNERS:
        for at in comparator.LEVELS:
            point = Point(corner, at, mirror=1e-6, steered_mirror=2e-6, offset=1.2e-3,
                          offset_parts=dict(PARTS), noise=100e-6, recovery=0.0,
                          decision=30e-9, output=5e-9, balanced_current=4e-6,
                          steered_current=4e-6, ratio_limit=0.9, bleed_headroom=0.1,
                          buffer=0.3e-6, input_capacitance=20e-15, systematic=20e-6)
            if at == level:
                for name, value in figures.get(corner, {}).items():
                    setattr(point, name, value)
            found[(corner, at)] = point
    return found


def missed(points, ratio=0.8):
    return [(name, corner) for name, corner, _, _ in misses(points, ratio)]


# ---------------------------------------------------------------------------
# Rows against their limits
# ---------------------------------------------------------------------------

def test_inside_every_limit_no_miss():
    assert missed(points_with()) == []


@pytest.mark.parametrize("attribute, limit, rows", [
    ("noise", LIMITS["noise"], ["noise_030"]),
    ("offset", LIMITS["offset"], ["offset_sigma_030"]),
    ("input_capacitance", 40e-15, ["input_cap"]),
])
def test_just_past_limit_is_a_miss(attribute, limit, rows):
    points = points_with(ss_cold={attribute: limit * 1.001})
    assert missed(points) == [(row, "ss_cold") for row in rows]


@pytest.mark.parametrize("attribute", ["steered_current", "balanced_current"])
def test_current_just_past_limit_misses_its_level_and_the_ramp(attribute):
    points = points_with(level=0.80, ff_hot={attribute: LIMITS["current"] * 1.001})
    assert missed(points) == [("current_080_low", "ff_hot"), ("current_080_high", "ff_hot"),
                              ("current_ramp", "ff_hot")]


@pytest.mark.parametrize("attribute, limit", [
    ("noise", LIMITS["noise"]), ("offset", LIMITS["offset"]),
    ("steered_current", LIMITS["current"]), ("input_capacitance", 40e-15),
])
def test_at_limit_is_no_miss(attribute, limit):
    assert missed(points_with(tt={attribute: limit})) == []


def test_delay_just_past_limit_misses_both_directions():
    points = points_with(level=0.55, ff_hot={"decision": LIMITS["delay"] - 5e-9 + 1e-12})
    assert missed(points) == [("delay_rise_055", "ff_hot"), ("delay_fall_055", "ff_hot")]


def test_ratio_past_latch_limit_misses_hysteresis():
    points = points_with(level=0.80, tt={"ratio_limit": 0.799})
    assert missed(points, ratio=0.8) == [("hysteresis_080", "tt")]


def test_spread_past_limit_is_a_stretch_miss():
    parts = dict(PARTS, decision=PARTS["decision"] + 0.2501e-3)
    points = points_with(level=0.80, tt={"offset_parts": parts})
    found = misses(points, 0.8)
    assert [(name, corner, stretch) for name, corner, _, stretch in found] == [
        ("offset_spread", "tt", True)]


def test_spread_at_limit_is_no_miss():
    parts = dict(PARTS, decision=PARTS["decision"] + 0.2499e-3)
    assert missed(points_with(level=0.80, tt={"offset_parts": parts})) == []


def test_missing_prediction_fails():
    with pytest.raises(SizingError, match="no prediction"):
        misses(points_with(tt={"noise": math.nan}))


# ---------------------------------------------------------------------------
# Systematic offset
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("value", [0.5001e-3, -0.5001e-3])
def test_systematic_offset_just_past_either_limit_misses(value):
    points = points_with(level=0.55, ss_cold={"systematic": value})
    assert missed(points) == [("offset_055", "ss_cold")]


@pytest.mark.parametrize("value", [0.5e-3, -0.5e-3])
def test_systematic_offset_at_either_limit_is_no_miss(value):
    assert missed(points_with(level=0.55, ss_cold={"systematic": value})) == []


def test_point_without_systematic_offset_fails():
    assert math.isnan(Point("ff_hot", 0.80).systematic)
    points = points_with(level=0.80, ff_hot={"systematic": math.nan})
    with pytest.raises(SizingError, match="offset_080 at ff_hot has no prediction"):
        misses(points)


def test_model_without_buffer_has_no_systematic_offset():
    point = comparator.Comparator().evaluate("tt", 0.55, with_buffer=False)
    assert math.isnan(point.systematic)


def test_gate_current_lowers_the_systematic_offset(monkeypatch):
    model = comparator.Comparator()
    leaky = model.evaluate("ff_hot", 0.80).systematic
    monkeypatch.setitem(comparator.GATE_CURRENT, "ff_hot", 0.0)
    tight = comparator.Comparator().evaluate("ff_hot", 0.80).systematic
    assert 0 < leaky < tight


def test_gate_current_rises_with_gate_voltage_and_area():
    model = comparator.Comparator()
    base = model.gate_current("tt", 0.8, 0.15, 16)
    assert model.gate_current("tt", 0.8 + comparator.GATE_EFOLD, 0.15, 16) == \
        pytest.approx(base * math.e)
    assert model.gate_current("tt", 0.8, 0.3, 16) == pytest.approx(2 * base)


def test_missing_level_fails():
    points = points_with()
    del points[("tt", 0.55)]
    with pytest.raises(SizingError, match="tt 0.55"):
        misses(points)


# ---------------------------------------------------------------------------
# Worst corner
# ---------------------------------------------------------------------------

def test_worst_picks_greatest_in_either_order():
    assert worst({"tt": 1.0, "ff_hot": 2.0}) == ("ff_hot", 2.0)
    assert worst({"ff_hot": 2.0, "tt": 1.0}) == ("ff_hot", 2.0)


def test_worst_of_nothing_fails():
    with pytest.raises(SizingError):
        worst({})


def test_worst_with_missing_value_fails():
    with pytest.raises(SizingError, match="ss_cold"):
        worst({"tt": 1.0, "ss_cold": math.nan})


# ---------------------------------------------------------------------------
# Budgets
# ---------------------------------------------------------------------------

class Stub:
    def __init__(self, ratio):
        self.sizing = Sizing()
        self.ratio = ratio

    def tail_ratio(self, corner):
        return self.ratio


def test_tail_ratio_just_below_budget_is_a_miss():
    found = budget_misses(Stub(BUDGETS["tail_ratio"] - 0.001), points_with())
    assert [name for name, *_ in found] == ["tail_ratio"]


def test_tail_ratio_at_budget_is_no_miss():
    assert budget_misses(Stub(BUDGETS["tail_ratio"]), points_with()) == []


def test_steered_current_past_budget_at_0_8_v_is_a_miss():
    points = points_with(level=0.80, tt={"steered_mirror": 2e-6 * BUDGETS["steered"] * 1.001})
    assert [name for name, *_ in budget_misses(Stub(0.9), points)] == ["steered"]


def test_steered_budget_holds_at_0_8_v_only():
    points = points_with(level=0.30, tt={"steered_mirror": 2e-6 * BUDGETS["steered"] * 1.5})
    assert budget_misses(Stub(0.9), points) == []


def test_latch_limit_below_ratio_is_a_miss():
    points = points_with(ss_cold={"ratio_limit": Sizing().ratio - 0.001})

    assert [name for name, *_ in budget_misses(Stub(0.9), points)] == ["latch"]


def test_offset_past_budget_is_a_miss():
    points = points_with(level=0.55, tt={"offset": BUDGETS["offset"] * 1.001})
    assert [name for name, *_ in budget_misses(Stub(0.9), points)] == ["offset"]


def test_bleed_out_of_saturation_is_a_miss():
    points = points_with(ff_hot={"bleed_headroom": -0.001})
    assert [name for name, *_ in budget_misses(Stub(0.9), points)] == ["bleed_headroom"]


def test_buffer_past_budget_at_ff_hot_is_a_miss():
    points = points_with(ff_hot={"buffer": BUDGETS["buffer"] * 1.001})
    assert [name for name, *_ in budget_misses(Stub(0.9), points)] == ["buffer"]


def test_buffer_budget_binds_at_ff_hot_only():
    assert budget_misses(Stub(0.9), points_with(tt={"buffer": 1e-6})) == []


# ---------------------------------------------------------------------------
# Choices
# ---------------------------------------------------------------------------

def test_shortest_tail_in_either_order():
    assert comparator.shortest_tail({8.0: 0.87, 2.0: 0.77, 4.0: 0.85}) == 4.0
    assert comparator.shortest_tail({2.0: 0.77, 4.0: 0.85, 8.0: 0.87}) == 4.0


def test_no_tail_long_enough_fails():
    with pytest.raises(SizingError, match="no tail length"):
        comparator.shortest_tail({2.0: 0.7, 4.0: 0.84})


def test_least_inside_budget_in_either_order():
    rows = [(140e-6, 4.9e-6, "a"), (130e-6, 4.5e-6, "b"), (120e-6, 5.1e-6, "c")]
    assert comparator.least_inside(rows, 5e-6, "point")[2] == "b"
    assert comparator.least_inside(rows[::-1], 5e-6, "point")[2] == "b"


def test_least_inside_just_past_budget_is_left_out():
    rows = [(120e-6, 5.0001e-6, "c"), (140e-6, 5e-6, "a")]
    assert comparator.least_inside(rows, 5e-6, "point")[2] == "a"


def test_least_inside_with_nothing_inside_fails():
    with pytest.raises(SizingError, match="no point within budget"):
        comparator.least_inside([(1.0, 6.0)], 5.0, "point")


def test_decision_ratio_stays_at_or_below_limit():
    assert comparator.decision_ratio(0.8) == (5, 4)
    fingers_a, fingers_b = comparator.decision_ratio(0.799)
    assert fingers_b / fingers_a <= 0.799


def test_decision_ratio_below_every_finger_ratio_fails():
    with pytest.raises(SizingError):
        comparator.decision_ratio(0.1, largest=4)


def test_bisect_without_root_fails():
    with pytest.raises(SizingError, match="no root"):
        comparator.bisect(lambda x: x + 1, 0.0, 1.0)


def test_bleed_fraction_of_one_fails():
    with pytest.raises(SizingError, match="bled fraction"):
        dataclasses.replace(Sizing(), bleed_fraction=1.0).check()


@pytest.mark.parametrize("ratio", [1.5, 0.5, 0])
def test_fractional_mirror_ratio_fails(ratio):
    with pytest.raises(SizingError, match="whole number"):
        dataclasses.replace(Sizing(), mirror_ratio=ratio).check()


# ---------------------------------------------------------------------------
# Kit tables
# ---------------------------------------------------------------------------

def test_missing_tables_fail_the_printout(tmp_path, capsys):
    assert comparator.main(["--tables", str(tmp_path), "--no-trade"]) == 2
    assert "missing" in capsys.readouterr().err


def test_printout_has_every_row_at_every_level(capsys):
    assert comparator.main(["--no-trade"]) == 0
    text = capsys.readouterr().out
    for row in ("noise", "offset_sigma", "offset", "hysteresis", "delay_rise", "delay_fall"):
        for level in ("030", "055", "080"):
            assert f"{row}_{level}" in text
    for level in ("030", "055", "080"):
        assert f"current_{level}_low" in text and f"current_{level}_high" in text
    for row in ("offset_spread", "current_ramp", "input_cap"):
        assert row in text
    for corner in comparator.CORNERS:
        assert corner in text


# ---------------------------------------------------------------------------
# Locked limits
# ---------------------------------------------------------------------------

def test_every_locked_row_has_a_prediction():
    names = [name for name, _ in comparator.predictions(points_with(), 0.8)]
    assert sorted(names) == sorted(comparator.LOCKED)


def test_limits_come_from_the_locked_file():
    assert LIMITS["noise"] == pytest.approx(150e-6)
    assert comparator.CORNERS == {"tt": 1.2, "ss_cold": 1.08, "ff_hot": 1.32}


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(SizingError, match="locked limits missing"):
        comparator.read_limits(str(tmp_path / "comparator.limits.toml"))


def test_row_in_unknown_unit_fails(tmp_path):
    text = open(comparator.LIMITS_FILE).read().replace('unit   = "uV"', 'unit   = "V"', 1)
    path = tmp_path / "comparator.limits.toml"
    path.write_text(text)
    with pytest.raises(SizingError, match="unit V"):
        comparator.read_limits(str(path))


def test_corner_foreign_to_the_tables_fails(tmp_path):
    text = open(comparator.LIMITS_FILE).read().replace("temp    = -40", "temp    = -55", 1)
    path = tmp_path / "comparator.limits.toml"
    path.write_text(text)
    with pytest.raises(SizingError, match="ss_cold does not match"):
        comparator.read_limits(str(path))


def test_garbled_limits_file_fails(tmp_path):
    path = tmp_path / "comparator.limits.toml"
    path.write_text("[[spec]\nname = 1\n")
    with pytest.raises(SizingError):
        comparator.read_limits(str(path))
