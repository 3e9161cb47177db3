# ===========================================================================
# test_mosrow.py    Finger shapes of the row drawer on the grid
# ===========================================================================

import pytest

from miramp import layout as lay
from miramp import mosrow
from miramp.primitives.current_mirror import CurrentMirror
from miramp.primitives.diff_pair import DiffPair

VIA = 0.19
CONTACT = 0.16
POLY_OVER_CONTACT = 0.07


def sizes(boxes):
    return sorted({(round(x2 - x1, 4), round(y2 - y1, 4)) for x1, y1, x2, y2 in boxes})


def heads(cell):
    """Gate-head poly boxes, which lie wholly below Activ."""
    return [box for box in lay.boxes(cell, "GatPoly") if box[3] <= 0]


def gates(cell):
    return [box for box in lay.boxes(cell, "GatPoly") if box[3] > 0]


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
@pytest.mark.parametrize("length", [0.135, 0.185, 0.335, 0.675, 7.995])
def test_finger_shapes_keep_their_width(kind, length):
    layout, cell = DiffPair(kind, 0.7, length, fingers=2).layout()
    assert sizes(lay.boxes(cell, "Via1")) == [(VIA, VIA)]
    assert sizes(lay.boxes(cell, "Cont")) == [(CONTACT, CONTACT)]

    head = max(length, mosrow.GATE_HEAD_MIN)
    assert {round(x2 - x1, 4) for x1, _, x2, _ in heads(cell)} == {round(head, 4)}
    for x1, _, x2, _ in gates(cell):
        assert any(hx1 <= x1 + 1e-9 and x2 <= hx2 + 1e-9 for hx1, _, hx2, _ in heads(cell))
    low, high = mosrow.GATE_CONTACT
    on_heads = [box for box in lay.boxes(cell, "Cont") if low <= box[1] and box[3] <= high]
    for hx1, _, hx2, _ in heads(cell):
        assert any(hx1 < box[2] and box[0] < hx2 for box in on_heads)
    for cx1, _, cx2, _ in on_heads:
        hx1, _, hx2, _ = next(h for h in heads(cell) if h[0] < cx2 and cx1 < h[2])
        assert min(cx1 - hx1, hx2 - cx2) >= POLY_OVER_CONTACT - 1e-9


def test_grid_centre_moves_down_between_grid_points():
    assert lay.grid_centre(1.0, 1.185) == pytest.approx(1.09)
    assert lay.grid_centre(1.0, 1.19) == pytest.approx(1.095)
    assert lay.grid_centre(-1.185, -1.0) == pytest.approx(-1.095)


@pytest.mark.parametrize("length", [0.185, 0.295])
def test_short_gate_head_covers_the_gate(length):
    centre, (x1, x2) = mosrow.gate_head(2.0, 2.0 + length)
    assert x1 <= 2.0 and 2.0 + length <= x2
    assert x2 - x1 == pytest.approx(mosrow.GATE_HEAD_MIN)
    assert lay.snap(centre) == pytest.approx(centre)


# ---------------------------------------------------------------------------
# Widths the kit's PCells contact
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("width, nearest", [(0.155, "0.15 um or 0.16 um"),
                                            (0.295, "0.29 um or 0.30 um"),
                                            (0.245, "0.24 um or 0.25 um")])
def test_width_without_contacts_is_refused(width, nearest):
    with pytest.raises(ValueError, match=f"finger width {width} um.*{nearest}"):
        DiffPair(width=width, length=1.0)


@pytest.mark.parametrize("width", [0.15, 0.16, 0.29, 0.30, 0.305])
def test_width_with_contacts_passes(width):
    CurrentMirror(width=width, length=1.0)


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
@pytest.mark.parametrize("width", [0.16, 0.305])
def test_accepted_width_has_contacts(kind, width):
    layout, cell = CurrentMirror(kind, width, 0.13, fingers=1).layout()
    diffusion = [box for box in lay.boxes(cell, "Cont") if 0 < (box[1] + box[3]) / 2 < width]
    assert len(diffusion) >= 2 * 4
