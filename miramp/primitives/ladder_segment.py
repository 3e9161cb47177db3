# ===========================================================================
# ladder_segment.py rppd ladder segment with end dummies
# ===========================================================================

from miramp import layout as lay
from miramp import netlist, pdk
from miramp.primitives.guard_ring import GuardRing

MODEL = "rppd"

# Stack geometry (um). The kit's rppd body runs from y = 0 to L, with its
# poly heads 0.43 um beyond either end and its SalBlock 0.2 um beyond the
# body's sides. Facing heads keep their contact bars 0.36 um apart
# (CntB.b1), which also holds each head 0.2 um off the next SalBlock (Sal.d).
HEAD              = 0.43
HEAD_GAP          = 0.25
HEAD_METAL        = (0.13, 0.43)
SALBLOCK_OVER     = 0.20
COLUMN_GAP        = 2.00
PLATE_INSET       = 0.02
TAP_WIDTH         = 1.00
END_PLATE         = 20.00
END_METAL         = 5
RING_CLEARANCE    = 0.60
RING_WIDTH        = 0.50


def check_size(width, length):
    half = width / 2
    if half < pdk.RULES["rppd_width_min"] - 1e-9:
        raise ValueError(f"unit width {width} um gives halves below the kit minimum "
                         f"{pdk.RULES['rppd_width_min']} um")
    if length < pdk.RULES["rppd_length_min"] - 1e-9:
        raise ValueError(f"unit length {length} um is below the kit minimum "
                         f"{pdk.RULES['rppd_length_min']} um")
    if abs(lay.snap(half) - half) > 1e-9 or abs(lay.snap(length) - length) > 1e-9:
        raise ValueError(f"half width {half} um and length {length} um must lie on the "
                         f"5 nm grid")


class LadderSegment:
    """Equal rppd units in series between N0 and Nk, in two rows.

    Every unit is drawn as two halves of half its width, one in each row,
    side by side, so a linear gradient across the rows cancels in every
    unit. The junction between two units is one Metal1 plate over both rows
    and the gap between them, through which the current passes straight.
    The tap of each node sits on its plate in that gap, where no current
    flows. The end dummies of each row are shorted by the end plate, which
    runs on past them for the end node's current to spread along.
    """

    def __init__(self, units=8, width=43.0, length=2.5, dummies=1):
        if units < 1 or int(units) != units:
            raise ValueError(f"a segment needs a whole number of units, not {units}")
        if dummies < 1 or int(dummies) != dummies:
            raise ValueError("a segment needs at least one whole dummy unit at each end")
        check_size(width, length)
        self.units = int(units)
        self.width = width
        self.length = length
        self.dummies = int(dummies)
        self.half = lay.snap(width / 2)

    @property
    def ports(self):
        return [f"N{index}" for index in range(self.units + 1)] + ["B"]

    @property
    def pitch(self):
        return lay.snap(self.length + 2 * HEAD + HEAD_GAP)

    def positions(self):
        """(name, bottom net, top net) of every position up the rows."""
        placed = []
        bottom_net, top_net = "N0", f"N{self.units}"
        for index in range(self.dummies):
            placed.append((f"DB{index}", bottom_net, bottom_net))
        for index in range(self.units):
            placed.append((f"U{index}", f"N{index}", f"N{index + 1}"))
        for index in range(self.dummies):
            placed.append((f"DT{index}", top_net, top_net))
        return placed

    # -----------------------------------------------------------------------
    # Netlist
    # -----------------------------------------------------------------------

    def subcircuit(self, name="ladder_segment"):
        spice = netlist.Subcircuit(name, self.ports)
        for position, bottom, top in self.positions():
            for side in ("A", "B"):
                spice.device(f"R{position}{side}", MODEL, (bottom, top, "B"),
                             w=self.half, l=self.length)
        return spice

    # -----------------------------------------------------------------------
    # Layout
    # -----------------------------------------------------------------------

    def layout(self, name="ladder_segment"):
        layout = lay.new_layout()
        cell = layout.create_cell(name)
        self.draw(cell)
        return layout, cell

    def draw(self, cell):
        layout = cell.layout()
        device = lay.pcell(layout, MODEL, w=f"{self.half}u", l=f"{self.length}u", b=0)
        columns = (0.0, lay.snap(self.half + COLUMN_GAP))
        right = columns[1] + self.half
        positions = self.positions()
        pitch = self.pitch

        for row in range(len(positions)):
            for x in columns:
                lay.place(cell, device, x, row * pitch)

        # plates between neighbours and over the end dummies
        plates = {}
        for row in range(len(positions) + 1):
            below = positions[row - 1] if row > 0 else None
            above = positions[row] if row < len(positions) else None
            net = below[2] if below else above[1]
            if below:
                low = (row - 1) * pitch + self.length + HEAD_METAL[0]
            else:
                low = -HEAD_METAL[1] - END_PLATE
            if above:
                high = row * pitch - HEAD_METAL[0]
            else:
                high = (row - 1) * pitch + self.length + HEAD_METAL[1] + END_PLATE
            span = plates.setdefault(net, [low, high])
            span[0] = min(span[0], low)
            span[1] = max(span[1], high)

        # The current of an end node enters at its tap and spreads sideways
        # to both rows, so the end plates are stacked up to Metal5 and run
        # on past the dummies to keep that drop off the end units.
        ends = ("N0", f"N{self.units}")
        for net, (low, high) in plates.items():
            if net in ends:
                lay.via_stack(cell, END_METAL, PLATE_INSET, low, right - PLATE_INSET, high)
            else:
                lay.rect(cell, "Metal1", PLATE_INSET, low, right - PLATE_INSET, high)

        # taps in the gap between the rows
        middle = lay.grid_centre(self.half, columns[1])
        for net, (low, high) in plates.items():
            centre = lay.grid_centre(low, high)
            half_tap = min(TAP_WIDTH, high - low) / 2
            lay.pin(cell, "Metal1", net, middle - half_tap, lay.snap(centre - half_tap / 2),
                    middle + half_tap, lay.snap(centre + half_tap / 2))

        # substrate ring
        top = (len(positions) - 1) * pitch + self.length + HEAD_METAL[1] + END_PLATE
        box = (-SALBLOCK_OVER - RING_CLEARANCE, -HEAD_METAL[1] - END_PLATE - RING_CLEARANCE,
               right + SALBLOCK_OVER + RING_CLEARANCE, top + RING_CLEARANCE)
        GuardRing(box, "p", RING_WIDTH, "B").draw(cell)
        return cell


def build(name="ladder_segment", **params):
    segment = LadderSegment(**params)
    layout, cell = segment.layout(name)
    return layout, cell, segment.subcircuit(name)
