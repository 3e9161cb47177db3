# ===========================================================================
# layout.py         klayout.db drawing helpers
# ===========================================================================

import math

import klayout.db as db

from miramp import pdk

GRID = 0.005
DBU = 0.001


def snap(value):
    """Round a length in um onto the 5 nm manufacturing grid."""
    return round(round(value / GRID) * GRID, 6)


def grid_centre(low, high):
    """Middle of two grid edges, moved down onto the grid where it falls between."""
    return round(math.floor((low + high) / 2 / GRID + 1e-6) * GRID, 6)


def to_dbu(value):
    return int(round(snap(value) / DBU))


def new_layout(kit=pdk.KIT):
    pdk.load(kit)
    layout = db.Layout()
    layout.dbu = DBU
    layout.technology_name = pdk.TECHNOLOGY
    return layout


def layer(layout, name):
    number, datatype = pdk.LAYERS[name]
    return layout.layer(number, datatype)


def rect(cell, name, x1, y1, x2, y2):
    box = db.Box(to_dbu(min(x1, x2)), to_dbu(min(y1, y2)),
                 to_dbu(max(x1, x2)), to_dbu(max(y1, y2)))
    cell.shapes(layer(cell.layout(), name)).insert(box)
    return box


def pcell(layout, name, **params):
    """A variant of a SG13_dev PCell; values are passed as strings."""
    text = {key: (value if isinstance(value, str) else f"{value}")
            for key, value in params.items()}
    cell = layout.create_cell(name, pdk.PCELL_LIBRARY, text)
    if cell is None:
        raise pdk.KitError(f"{pdk.PCELL_LIBRARY} has no PCell '{name}'")
    return cell


def place(parent, child, x, y, mirror=False):
    """Insert child at (x, y) um; mirror flips it about its own y axis."""
    code = db.Trans.M90 if mirror else db.Trans.R0
    trans = db.Trans(code, to_dbu(x), to_dbu(y))
    parent.insert(db.CellInstArray(child.cell_index(), trans))
    return trans


def boxes(cell, name, trans=None):
    """Boxes of one layer of a cell and its children, in um."""
    layout = cell.layout()
    found = []
    iterator = cell.begin_shapes_rec(layer(layout, name))
    while not iterator.at_end():
        shape = iterator.shape()
        if not shape.is_text():
            box = shape.bbox().transformed(iterator.trans())
            if trans is not None:
                box = box.transformed(trans)
            found.append((box.left * DBU, box.bottom * DBU,
                          box.right * DBU, box.top * DBU))
        iterator.next()
    return found


def bbox(cell):
    box = cell.bbox()
    return (box.left * DBU, box.bottom * DBU, box.right * DBU, box.top * DBU)


# ---------------------------------------------------------------------------
# Vias and pins
# ---------------------------------------------------------------------------

def via1(cell, x, y):
    """Via1 centred on (x, y) with end-cap enclosure on both metals."""
    half = pdk.RULES["via1_size"] / 2
    pad = half + pdk.RULES["via_endcap"]
    rect(cell, "Via1", x - half, y - half, x + half, y + half)
    rect(cell, "Metal1", x - pad, y - pad, x + pad, y + pad)
    rect(cell, "Metal2", x - pad, y - pad, x + pad, y + pad)


def via_stack(cell, top, x1, y1, x2, y2):
    """Metal1 up to Metal<top> over a box, joined by via arrays.

    Arrays of more than three rows and columns need the wider array
    spacing (V1.b1 to V4.b1), which is kept in both directions.
    """
    size = pdk.RULES["via1_size"]
    space = pdk.RULES["via_array_space"]
    inset = pdk.RULES["via_endcap"]
    columns = max(1, int((x2 - x1 - 2 * inset + space) // (size + space)))
    rows = max(1, int((y2 - y1 - 2 * inset + space) // (size + space)))
    left = snap(x1 + (x2 - x1 - columns * size - (columns - 1) * space) / 2)
    bottom = snap(y1 + (y2 - y1 - rows * size - (rows - 1) * space) / 2)
    for level in range(1, top + 1):
        rect(cell, f"Metal{level}", x1, y1, x2, y2)
        if level == top:
            break
        for column in range(columns):
            for row in range(rows):
                x = snap(left + column * (size + space))
                y = snap(bottom + row * (size + space))
                rect(cell, f"Via{level}", x, y, x + size, y + size)
    return columns * rows


def contacts(cell, x1, y1, x2, y2):
    """Fill a box with the largest evenly spaced array of contacts."""
    size = pdk.RULES["cont_size"]
    space = pdk.RULES["cont_space"] + 0.02
    placed = 0
    columns = max(1, int((x2 - x1 + space) // (size + space)))
    rows = max(1, int((y2 - y1 + space) // (size + space)))
    width = columns * size + (columns - 1) * space
    height = rows * size + (rows - 1) * space
    left = snap(x1 + (x2 - x1 - width) / 2)
    bottom = snap(y1 + (y2 - y1 - height) / 2)
    for column in range(columns):
        for row in range(rows):
            x = left + column * (size + space)
            y = bottom + row * (size + space)
            rect(cell, "Cont", x, y, x + size, y + size)
            placed += 1
    return placed


def pin(cell, metal, net, x1, y1, x2, y2):
    """Port label on metal: a pin box and its text, in the top cell."""
    rect(cell, metal + ".pin", x1, y1, x2, y2)
    text = db.Text(net, db.Trans(to_dbu((x1 + x2) / 2), to_dbu((y1 + y2) / 2)))
    cell.shapes(layer(cell.layout(), metal + ".text")).insert(text)
