# ===========================================================================
# test_views.py     Layout and netlist drawn from the same sizes
# ===========================================================================

import re

import klayout.db as db
import pytest

from miramp import build
from miramp import layout as lay
from miramp.cells import CELLS


def drawn_gates(cell):
    """(W, L) of every gate: Activ under GatPoly, L along x."""
    layout = cell.layout()
    activ = db.Region(cell.begin_shapes_rec(lay.layer(layout, "Activ")))
    poly = db.Region(cell.begin_shapes_rec(lay.layer(layout, "GatPoly")))
    gates = []
    for polygon in (activ & poly).merged().each():
        box = polygon.bbox()
        gates.append((round(box.height() * lay.DBU, 3), round(box.width() * lay.DBU, 3)))
    return sorted(gates)


def drawn_resistors(cell):
    """(W, L) of every rppd body: current along y."""
    return sorted((round(x2 - x1, 3), round(y2 - y1, 3))
                  for x1, y1, x2, y2 in lay.boxes(cell, "PolyRes"))


def written_gates(spice, models=("sg13_lv_nmos", "sg13_lv_pmos")):
    gates = []
    for line in spice.lines:
        if not any(f" {model} " in line for model in models):
            continue
        width = float(re.search(r"\bw=([\d.]+)u", line).group(1))
        length = float(re.search(r"\bl=([\d.]+)u", line).group(1))
        gates.append((round(width, 3), round(length, 3)))
    return sorted(gates)


@pytest.mark.parametrize("name", sorted(CELLS))
def test_layout_and_netlist_share_sizes(name):
    builder, params = CELLS[name]
    _, cell, spice = builder(name=name, **params)
    assert drawn_gates(cell) == written_gates(spice)
    assert drawn_resistors(cell) == written_gates(spice, ("rppd",))


def test_halved_device_is_seen():
    from miramp.primitives.diff_pair import DiffPair
    pair = DiffPair(width=5.0, length=1.0)
    _, cell = pair.layout()
    spice = DiffPair(width=2.5, length=1.0).subcircuit()
    assert drawn_gates(cell) != written_gates(spice)


@pytest.mark.parametrize("name, source", [
    ("diff_pair", "miramp/primitives/diff_pair.py, sizes from miramp/cells.py"),
    ("guard_ring", "miramp/cells.py, sizes from miramp/cells.py"),
    ("comparator", "miramp/blocks/comparator.py, sizes from miramp/sizing/comparator.py"),
    ("comparator_bias", "miramp/blocks/bias.py, sizes from miramp/sizing/comparator.py"),
])
def test_spice_header_names_its_source(tmp_path, name, source):
    build.main(["--out", str(tmp_path), name])
    with open(tmp_path / "spice" / f"{name}.spice") as handle:
        assert handle.readline() == f"* {name}: written by miramp.build from {source}\n"
