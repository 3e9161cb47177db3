# ===========================================================================
# test_primitives.py  Parameter checks and placement of the primitives
# ===========================================================================

import pytest

from miramp import cells
from miramp.primitives import current_mirror, diff_pair
from miramp.primitives.current_mirror import CurrentMirror, interleave
from miramp.primitives.diff_pair import DiffPair
from miramp.primitives.guard_ring import GuardRing


# ---------------------------------------------------------------------------
# Kit limits on device size
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("maker", [DiffPair, CurrentMirror])
def test_width_at_kit_minimum_passes(maker):
    maker(width=0.15, length=1.0)


@pytest.mark.parametrize("maker", [DiffPair, CurrentMirror])
def test_width_just_below_kit_minimum_fails(maker):
    with pytest.raises(ValueError, match="below the kit minimum"):
        maker(width=0.145, length=1.0)


@pytest.mark.parametrize("maker", [DiffPair, CurrentMirror])
def test_length_at_kit_minimum_passes(maker):
    maker(width=1.0, length=0.13)


@pytest.mark.parametrize("maker", [DiffPair, CurrentMirror])
def test_length_just_below_kit_minimum_fails(maker):
    with pytest.raises(ValueError, match="below the kit minimum"):
        maker(width=1.0, length=0.125)


def test_off_grid_width_fails():
    with pytest.raises(ValueError, match="grid"):
        DiffPair(width=1.002)


def test_unknown_device_type_fails():
    with pytest.raises(ValueError, match="device type"):
        DiffPair(kind="nokind")


# ---------------------------------------------------------------------------
# Differential pair
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("fingers", [0, 1, 3])
def test_pair_fingers_not_common_centroid_fail(fingers):
    with pytest.raises(ValueError, match="common-centroid"):
        DiffPair(fingers=fingers)


@pytest.mark.parametrize("fingers", [2, 4, 6])
def test_pair_centroids_coincide(fingers):
    order = DiffPair(fingers=fingers).order
    first = [index for index, side in enumerate(order) if side == "A"]
    second = [index for index, side in enumerate(order) if side == "B"]
    assert len(first) == len(second) == fingers
    assert sum(first) / fingers == sum(second) / fingers


def test_pair_needs_a_dummy_at_each_end():
    with pytest.raises(ValueError, match="dummy"):
        DiffPair(dummies=0)
    slots = DiffPair(dummies=1).slots()
    assert slots[0].name.startswith("DL") and slots[-1].name.startswith("DR")


# ---------------------------------------------------------------------------
# Current mirror
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("ratio", [1.5, 0, 0.5, "2.01"])
def test_mirror_ratio_not_whole_fails(ratio):
    with pytest.raises(ValueError, match="whole number"):
        CurrentMirror(ratios=(ratio,))


def test_mirror_whole_ratio_given_as_float_passes():
    assert CurrentMirror(ratios=(3.0,)).ratios == [3]


def test_mirror_finger_counts_follow_ratio():
    mirror = CurrentMirror(fingers=2, ratios=(1, 3))
    order = mirror.order
    assert order.count("IN") == 2
    assert order.count("OUT1") == 2
    assert order.count("OUT2") == 6
    assert mirror.ports == ["IN", "OUT1", "OUT2", "S", "B"]


@pytest.mark.parametrize("counts", [{"IN": 2, "OUT": 2}, {"IN": 1, "OUT": 4}, {"IN": 2, "OUT": 6}])
def test_mirror_order_is_symmetric(counts):
    order = interleave(counts)
    assert order == order[::-1]


def test_mirror_without_outputs_fails():
    with pytest.raises(ValueError, match="output"):
        CurrentMirror(ratios=())


# ---------------------------------------------------------------------------
# Guard ring
# ---------------------------------------------------------------------------

def test_ring_width_at_minimum_passes():
    GuardRing((0, 0, 4, 4), "p", 0.30)


def test_ring_width_just_below_minimum_fails():
    with pytest.raises(ValueError, match="width"):
        GuardRing((0, 0, 4, 4), "p", 0.295)


def test_ring_unknown_kind_fails():
    with pytest.raises(ValueError, match="kind"):
        GuardRing((0, 0, 4, 4), "x", 0.5)


def test_ring_cell_unknown_kind_fails():
    with pytest.raises(ValueError, match="guard ring kind must be one of"):
        cells.guard_ring_cell(kind="x")


def test_ring_box_too_small_fails():
    with pytest.raises(ValueError, match="too small"):
        GuardRing((0, 0, 0.4, 4), "p", 0.5)


def test_ring_outer_edge():
    assert GuardRing((0, 0, 4, 4), "n", 0.5).outer == (-0.5, -0.5, 4.5, 4.5)


@pytest.mark.parametrize("builder", [diff_pair.build, current_mirror.build,
                                     cells.guard_ring_cell])
def test_every_primitive_builds(builder):
    layout, cell, spice = builder()
    assert cell.bbox().width() > 0
    assert spice.lines
