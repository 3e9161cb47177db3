# ===========================================================================
# triode_subladder.py  Series string of triode NMOS and PMOS
# ===========================================================================

from miramp import layout as lay
from miramp import netlist, pdk
from miramp.mosrow import (CONTACT_WIDTH, FIRST_GATE_TRACK, GATE_CONTACT, GATE_METAL,
                           GATE_POLY, MODELS, TRACK_WIDTH, check_size, gate_head)
from miramp.primitives.guard_ring import GuardRing

# String geometry (um), from the Activ edge of each string
STRIP_VIA         = 0.35
STRAP_WIDTH       = 0.20
END_STRAP         = 0.90
RING_CLEARANCE    = 0.50
RING_WIDTH        = 0.50
RING_GAP          = 0.70
ROW_GAP           = 0.60
RAIL_CLEARANCE    = 0.40
PAD_AREA          = 0.144


def fingers(count, kind):
    if isinstance(count, bool) or float(count) != int(float(count)) or int(count) < 1:
        raise ValueError(f"{kind} finger count {count} is not a whole number of at least 1")
    return int(count)


def whole(elements):
    if isinstance(elements, bool) or float(elements) != int(float(elements)):
        raise ValueError(f"element count {elements} is not a whole number")
    count = int(float(elements))
    if count < 2:
        raise ValueError(f"a sub-ladder needs at least 2 elements, not {count}")
    return count


class TriodeSubladder:
    """Equal triode elements in series from N0 to N<elements>.

    An element wider than one finger is drawn as that many strings in
    parallel, one row each, whose junctions the straps join; the straps then
    carry no current, because the rows are equal.
    """

    def __init__(self, elements=16, nmos_width=4.0, nmos_length=0.5, pmos_width=None,
                 pmos_length=None, nmos_fingers=1, pmos_fingers=1):
        self.elements = whole(elements)
        self.nmos_fingers = fingers(nmos_fingers, "NMOS")
        self.pmos_fingers = fingers(pmos_fingers, "PMOS")
        check_size("nmos", nmos_width, nmos_length)
        self.nmos_width = nmos_width
        self.nmos_length = nmos_length
        self.pmos_width = pmos_width
        if pmos_width is None:
            if pmos_length is not None:
                raise ValueError("a PMOS length is given without a PMOS width")
            return
        if pmos_length is not None and abs(pmos_length - nmos_length) > 1e-9:
            raise ValueError(f"PMOS length {pmos_length} um differs from NMOS length "
                             f"{nmos_length} um; equal lengths give both strings one finger "
                             "pitch, so every junction strap runs straight")
        check_size("pmos", pmos_width, nmos_length)

        # The PCells put narrow fingers, whose contacts sit in wider pads, at
        # a larger pitch than wide ones of the same length.
        if (nmos_width < CONTACT_WIDTH - 1e-9) != (pmos_width < CONTACT_WIDTH - 1e-9):
            raise ValueError(f"NMOS finger width {nmos_width} um and PMOS finger width "
                             f"{pmos_width} um lie on either side of {CONTACT_WIDTH} um, where "
                             "the kit's PCells change the finger pitch, so the junction "
                             "straps could not run straight")

    @property
    def pmos_length(self):
        return None if self.pmos_width is None else self.nmos_length

    @property
    def nodes(self):
        return [f"N{index}" for index in range(self.elements + 1)]

    @property
    def ports(self):
        gates = ["GN"] if self.pmos_width is None else ["GN", "GP", "NW"]
        return self.nodes + gates + ["B"]

    def devices(self):
        """(name, model, drain, gate, source, bulk, width, length) of every element."""
        nodes = self.nodes
        found = []
        for row in range(self.nmos_fingers):
            for index in range(self.elements):
                found.append((f"MN{index}_{row}", MODELS["nmos"], nodes[index], "GN",
                              nodes[index + 1], "B", self.nmos_width, self.nmos_length))
        if self.pmos_width is not None:
            for row in range(self.pmos_fingers):
                for index in range(self.elements):
                    found.append((f"MP{index}_{row}", MODELS["pmos"], nodes[index], "GP",
                                  nodes[index + 1], "NW", self.pmos_width, self.nmos_length))
        return found

    def subcircuit(self, name="triode_subladder"):
        spice = netlist.Subcircuit(name, self.ports)
        for device, model, drain, gate, source, bulk, width, length in self.devices():
            spice.device(device, model, (drain, gate, source, bulk), w=width, l=length, ng=1)
        return spice

    # -----------------------------------------------------------------------
    # Layout
    # -----------------------------------------------------------------------

    def layout(self, name="triode_subladder"):
        layout = lay.new_layout()
        cell = layout.create_cell(name)
        self.draw(cell)
        return layout, cell

    def draw(self, cell):
        pad = pdk.RULES["via1_size"] / 2 + pdk.RULES["via_endcap"]

        # Rows after the first run their gate rails out past the end straps,
        # NMOS to the left and PMOS to the right, where a Metal2 bar joins them.
        strip_x = strip_centres(cell.layout(), "nmos", self.nmos_width, self.nmos_length,
                                self.elements)
        outer = (strip_x[0] + pad - END_STRAP - RAIL_CLEARANCE - TRACK_WIDTH / 2,
                 strip_x[-1] - pad + END_STRAP + RAIL_CLEARANCE + TRACK_WIDTH / 2)
        reach = {"nmos": outer[0], "pmos": outer[1]} if max(
            self.nmos_fingers, self.pmos_fingers) > 1 else {"nmos": None, "pmos": None}
        rows = place_rows(cell, "nmos", self.nmos_width, self.nmos_length, self.elements,
                          0.0, self.nmos_fingers, reach["nmos"])
        left = min(min(row["content"][0] for row in rows), strip_x[0] + pad - END_STRAP)
        right = max(max(row["content"][2] for row in rows), strip_x[-1] - pad + END_STRAP)
        p_box = (left - RING_CLEARANCE, rows[0]["content"][1] - RING_CLEARANCE,
                 right + RING_CLEARANCE, rows[-1]["content"][3] + RING_CLEARANCE)
        n_box = None

        # PMOS rows, heads up, above the NMOS ring
        if self.pmos_width is not None:
            n_outer = p_box[3] + RING_WIDTH + RING_GAP
            start = n_outer + RING_WIDTH + RING_CLEARANCE + pad + STRIP_VIA
            pmos_rows = place_rows(cell, "pmos", self.pmos_width, self.nmos_length,
                                   self.elements, start, self.pmos_fingers, reach["pmos"])
            for row in pmos_rows:
                if any(abs(a - b) > 1e-6 for a, b in zip(strip_x, row["strips"])):
                    raise pdk.KitError("the kit's nmos and pmos PCells placed their strips "
                                       "at different x; the junction straps cannot run "
                                       "straight")
            left = min(left, min(row["content"][0] for row in pmos_rows))
            right = max(right, max(row["content"][2] for row in pmos_rows))
            p_box = (left - RING_CLEARANCE, p_box[1], right + RING_CLEARANCE, p_box[3])
            n_box = (p_box[0], pmos_rows[0]["content"][1] - RING_CLEARANCE, p_box[2],
                     pmos_rows[-1]["content"][3] + RING_CLEARANCE)
            rows += pmos_rows

        # Junction straps on Metal3 over every row, wide at the ends. A strap
        # drops to each row through the row's strip via.
        half = STRAP_WIDTH / 2
        last = len(strip_x) - 1
        low = min(row["via_y"] for row in rows)
        high = max(row["via_y"] for row in rows)
        bottom = min(row["far"] for row in rows)
        top = max(row["far"] for row in rows)
        for index, (net, x) in enumerate(zip(self.nodes, strip_x)):
            for row in rows:
                via2(cell, x, row["via_y"])
            if index == 0:
                box = (x + pad - END_STRAP, min(bottom, low - pad), x + pad,
                       max(top, high + pad))
            elif index == last:
                box = (x - pad, min(bottom, low - pad), x - pad + END_STRAP,
                       max(top, high + pad))
            else:
                box = (x - half, low - pad, x + half, high + pad)
            lay.rect(cell, "Metal3", *box)
            lay.pin(cell, "Metal3", net, *box)

        # The end strips carry the string current, so each row's end strip
        # joins its strap through vias along its whole length.
        for row in rows:
            for x, span in row["columns"]:
                for y in span:
                    via2(cell, x, y)

        # rings
        GuardRing(p_box, "p", RING_WIDTH, "B").draw(cell)
        if n_box is not None:
            GuardRing(n_box, "n", RING_WIDTH, "NW").draw(cell)
        return cell


def strip_centres(layout, kind, finger_width, length, elements):
    """x of the middle of every diffusion strip the kit's PCell draws."""
    total = round(finger_width * elements, 4)
    device = lay.pcell(layout, kind, w=f"{total}u", l=f"{length}u", ng=str(elements))
    return [lay.grid_centre(x1, x2) for x1, _, x2, _ in sorted(set(lay.boxes(device, "Metal1")))]


def place_rows(cell, kind, finger_width, length, elements, y, count, reach):
    """Equal strings stacked up from y, NMOS heads down and PMOS heads up,
    their gate rails joined at x = reach and labelled once."""
    rows = []
    for index in range(count):
        row = place_string(cell, kind, finger_width, length, elements, y,
                           heads_up=kind == "pmos", gate_net="GN" if kind == "nmos" else "GP",
                           label=index == 0, reach=reach)
        rows.append(row)
        y = row["content"][3] + ROW_GAP + (y - row["content"][1])
    join_rails(cell, rows, reach)
    return rows


def join_rails(cell, rows, x):
    """A vertical Metal2 bar at x over the gate rails of a group of rows."""
    if x is None or len(rows) < 2:
        return
    low = min(row["rail_y"] for row in rows) - TRACK_WIDTH / 2
    high = max(row["rail_y"] for row in rows) + TRACK_WIDTH / 2
    lay.rect(cell, "Metal2", x - TRACK_WIDTH / 2, low, x + TRACK_WIDTH / 2, high)


def via2(cell, x, y):
    """Via2 centred on (x, y), with Metal2 and Metal3 end caps run out along
    y to the metals' least area (M2.d, M3.d)."""
    half = pdk.RULES["via1_size"] / 2
    pad = half + pdk.RULES["via_endcap"]
    along = lay.snap(PAD_AREA / (2 * pad) / 2 + 0.0025)
    lay.rect(cell, "Via2", x - half, y - half, x + half, y + half)
    lay.rect(cell, "Metal2", x - pad, y - along, x + pad, y + along)
    lay.rect(cell, "Metal3", x - pad, y - along, x + pad, y + along)


def place_string(cell, kind, finger_width, length, elements, y, heads_up, gate_net,
                 label=True, reach=None):
    """One PCell of elements fingers with its Activ bottom at y, vias on every
    strip on the side away from the gate heads, and the heads on a rail that
    runs out to x = reach when given."""
    layout = cell.layout()
    total = round(finger_width * elements, 4)
    device = lay.pcell(layout, kind, w=f"{total}u", l=f"{length}u", ng=str(elements))
    lay.place(cell, device, 0, y)

    activ = lay.boxes(device, "Activ")
    low = y + min(box[1] for box in activ)
    high = y + max(box[3] for box in activ)
    strips = sorted(set(lay.boxes(device, "Metal1")))
    gates = sorted(set(lay.boxes(device, "GatPoly")))
    if len(strips) != elements + 1 or len(gates) != elements:
        raise pdk.KitError(f"the kit's {kind} PCell drew {len(strips)} strips and "
                           f"{len(gates)} gates for {elements} fingers")

    # strip vias
    sign = -1 if heads_up else 1
    edge = low if heads_up else high
    far = high if heads_up else low
    via_y = edge + sign * STRIP_VIA
    pad = pdk.RULES["via1_size"] / 2 + pdk.RULES["via_endcap"]
    pitch = pdk.RULES["via1_size"] + pdk.RULES["via1_space"]
    centres = []
    columns = []
    for index, (x1, y1, x2, y2) in enumerate(strips):
        end = y + (y1 if heads_up else y2)
        lay.rect(cell, "Metal1", x1, end - sign * 0.1, x2, via_y)
        centre = lay.grid_centre(x1, x2)
        lay.via1(cell, centre, via_y)
        centres.append(centre)

        # The end strips carry the string current, so each gets vias along
        # its whole length to keep the wire out of the end elements.
        if index in (0, elements):
            count = int((sign * (via_y - far) - pad) / pitch + 1e-6)
            if count > 0:
                lay.rect(cell, "Metal1", centre - pad, far, centre + pad, via_y)
                lay.rect(cell, "Metal2", centre - pad, far, centre + pad, via_y)
                for step in range(1, count + 1):
                    lay.via1(cell, centre, via_y - sign * step * pitch)
                columns.append((centre, [via_y - sign * step * pitch
                                         for step in range(1, count + 1)]))

    # gate heads
    head_edge = high if heads_up else low
    rail_y = head_edge + sign * FIRST_GATE_TRACK
    rail_end = rail_y - sign * TRACK_WIDTH / 2

    def across(span):
        return sorted(head_edge + sign * value for value in span)

    heads = []
    inset = pdk.RULES["cont_in_poly"]
    for gx1, _, gx2, _ in gates:
        centre, (hx1, hx2) = gate_head(gx1, gx2)
        poly = across(GATE_POLY)
        contact = across(GATE_CONTACT)
        metal = across(GATE_METAL)
        lay.rect(cell, "GatPoly", hx1, poly[0], hx2, poly[1])
        lay.contacts(cell, hx1 + inset, contact[0], hx2 - inset, contact[1])
        lay.rect(cell, "Metal1", hx1, metal[0], hx2, metal[1])
        lay.rect(cell, "Metal1", centre - TRACK_WIDTH / 2, rail_end,
                 centre + TRACK_WIDTH / 2, metal[0] if heads_up else metal[1])
        lay.via1(cell, centre, rail_y)
        heads.append((hx1, hx2))

    # gate rail
    rail_x1 = heads[0][0] - 0.1 if reach is None else min(reach, heads[0][0] - 0.1)
    rail_x2 = heads[-1][1] + 0.1 if reach is None else max(reach, heads[-1][1] + 0.1)
    lay.rect(cell, "Metal2", rail_x1, rail_y - TRACK_WIDTH / 2, rail_x2, rail_y + TRACK_WIDTH / 2)
    if label:
        lay.pin(cell, "Metal2", gate_net, rail_x1, rail_y - TRACK_WIDTH / 2, rail_x2,
                rail_y + TRACK_WIDTH / 2)

    x1 = min(strips[0][0], centres[0] - pad, heads[0][0], rail_x1)
    x2 = max(strips[-1][2], centres[-1] + pad, heads[-1][1], rail_x2)
    ends = sorted((via_y + sign * pad, rail_end))
    return {"strips": centres, "via_y": via_y, "far": far, "columns": columns,
            "rail_y": rail_y, "content": (x1, ends[0], x2, ends[1])}


def build(name="triode_subladder", **params):
    ladder = TriodeSubladder(**params)
    layout, cell = ladder.layout(name)
    return layout, cell, ladder.subcircuit(name)
