# ===========================================================================
# test_offset.py    Offset and hysteresis search on stand-in cells
# ===========================================================================

import math

import pytest

import stand_in

STUB = "stub_latch.spice"
LEVELS = ("030", "055", "080")
STEP = 5e-3          # mV, the fine step of the search
SLOPE = 2e-6         # V, the stand-in's logistic width


def run(tmp_path, offset=0.0, hysteresis=0.0, slope=0.0, stub=STUB):
    return stand_in.run(tmp_path, "offset", stub, stub_offset=repr(offset),
                        stub_hysteresis=repr(hysteresis), stub_slope=repr(slope))


def true_hysteresis(feedback):
    """Distance in mV between the folds of the stand-in's transfer curve."""
    if feedback <= 4 * SLOPE:
        return 0.0
    low = (1 - math.sqrt(1 - 4 * SLOPE / feedback)) / 2
    fold = feedback * (0.5 - low) - SLOPE * math.log((1 - low) / low)
    return 2 * fold * 1e3


# ---------------------------------------------------------------------------
# Trip point and hysteresis
# ---------------------------------------------------------------------------

# the +/-50 mV cases stand for a half-width input device, 23 mV to
# 43 mV, with mismatch on top

@pytest.mark.parametrize("offset", [1.2013e-3, -0.7013e-3, 50.2013e-3, -50.2013e-3])
def test_offset_of_a_cell_without_hysteresis(tmp_path, offset):
    figures, _ = run(tmp_path, offset=offset)
    for level in LEVELS:
        assert figures[f"vos_{level}"] == pytest.approx(offset * 1e3, abs=3e-3)
        assert figures[f"hys_{level}"] == 0.0


def test_hysteresis_of_a_latch_within_one_step(tmp_path):
    figures, _ = run(tmp_path, offset=0.3013e-3, hysteresis=300e-6)
    expected = true_hysteresis(300e-6)
    for level in LEVELS:
        assert abs(figures[f"hys_{level}"] - expected) <= STEP
        assert figures[f"vos_{level}"] == pytest.approx(0.3013, abs=STEP)


def test_hysteresis_just_past_the_step_is_seen(tmp_path):
    feedback = 20e-6
    assert STEP < true_hysteresis(feedback) < 2 * STEP
    figures, _ = run(tmp_path, offset=0.1013e-3, hysteresis=feedback)
    for level in LEVELS:
        assert STEP <= figures[f"hys_{level}"] <= 2 * STEP + 1e-9


def test_hysteresis_below_the_step_reads_at_most_one_step(tmp_path):
    feedback = 12e-6
    assert true_hysteresis(feedback) < STEP
    figures, _ = run(tmp_path, offset=0.1013e-3, hysteresis=feedback)
    for level in LEVELS:
        assert figures[f"hys_{level}"] in (0.0, pytest.approx(STEP))


@pytest.mark.parametrize("slope", [2e-3, -1e-3])
def test_spread_keeps_its_sign(tmp_path, slope):
    figures, _ = run(tmp_path, offset=0.2013e-3, slope=slope)
    # offset at each level: stub_offset + slope * (level - 0.55 V)
    assert figures["vos_030"] == pytest.approx(0.2013 - slope * 0.25e3, abs=3e-3)
    assert figures["vos_080"] == pytest.approx(0.2013 + slope * 0.25e3, abs=3e-3)
    assert figures["vos_spread"] == pytest.approx(slope * 0.5e3, abs=5e-3)


# ---------------------------------------------------------------------------
# Search windows
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("offset, found", [
    (63.8013e-3, True), (64.2013e-3, False), (-63.8013e-3, True), (-64.2013e-3, False),
])
def test_trip_just_inside_and_past_the_coarse_window(tmp_path, offset, found):
    figures, log = run(tmp_path, offset=offset)
    assert ("vos_055" in figures) == found
    if found:
        assert figures["vos_055"] == pytest.approx(offset * 1e3, abs=3e-3)
    else:
        assert "no single trip within +/-64 mV" in log
        assert not any(name.startswith(("vos", "hys")) for name in figures)


def feedback_for(hysteresis):
    """Stand-in feedback that gives a hysteresis in mV, by bisection."""
    low, high = 4 * SLOPE, 10e-3
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if true_hysteresis(middle) < hysteresis else (low, middle)
    return (low + high) / 2


@pytest.mark.parametrize("hysteresis, found", [(0.9, True), (1.1, False)])
def test_hysteresis_just_inside_and_past_the_fine_window(tmp_path, hysteresis, found):
    figures, log = run(tmp_path, offset=0.1013e-3, hysteresis=feedback_for(hysteresis))
    assert ("hys_055" in figures) == found
    if found:
        assert abs(figures["hys_055"] - hysteresis) <= STEP
    else:
        assert "no single downward trip within 1 mV" in log


# The upward trip 1.3 uV above a coarse point puts the coarse trip 199 uV
# above it, so the fine sweeps reach 801 uV below it.

@pytest.mark.parametrize("hysteresis, found", [(0.78, True), (0.82, False)])
def test_hysteresis_at_the_worst_coarse_alignment(tmp_path, hysteresis, found):
    upward = 0.4013e-3
    figures, log = run(tmp_path, offset=upward - hysteresis * 1e-3 / 2,
                       hysteresis=feedback_for(hysteresis))
    assert ("hys_055" in figures) == found
    if found:
        assert abs(figures["hys_055"] - hysteresis) <= STEP
    else:
        assert "no single downward trip within 1 mV" in log


# ---------------------------------------------------------------------------
# Cells that do not work
# ---------------------------------------------------------------------------

# stand-in: OUT high from the rise to the fall of input difference and above the return

@pytest.mark.parametrize("rise, fall, back, message", [
    ("0.3013m", "10.3013m", "1", "no single trip within +/-64 mV"),
    ("0.3013m", "0.4513m", "0.5513m", "no single upward trip within 1 mV"),
    ("-1", "0.3013m", "1", "no single trip within +/-64 mV"),
], ids=["twice", "dip", "inverted"])
def test_output_without_one_rising_crossing_prints_no_figure(tmp_path, rise, fall, back,
                                                             message):
    figures, log = stand_in.run(tmp_path, "offset", "stub_band.spice",
                                stub_rise=rise, stub_fall=fall, stub_return=back)
    assert not any(name.startswith(("vos", "hys")) for name in figures)
    assert message in log and "no figures" in log


def test_output_that_never_trips_prints_no_figure(tmp_path):
    figures, log = run(tmp_path, stub="stub_supply_stuck.spice")
    assert not any(name.startswith(("vos", "hys")) for name in figures)
    assert "sweeps without a single trip; no figures" in log
