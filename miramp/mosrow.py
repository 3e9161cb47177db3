# ===========================================================================
# mosrow.py         One row of single-finger MOS devices
# ===========================================================================

import math
from dataclasses import dataclass

from miramp import layout as lay
from miramp import netlist, pdk
from miramp.primitives.guard_ring import GuardRing

MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
RING_KIND = {"nmos": "p", "pmos": "n"}

# Row geometry (um); y = 0 is the bottom edge of Activ
DEVICE_GAP        = 0.40
TRACK_WIDTH       = 0.30
TRACK_PITCH       = 0.70
FIRST_TOP_TRACK   = 0.60
FIRST_GATE_TRACK  = -0.95
RING_CLEARANCE    = 0.60
RING_WIDTH        = 0.50
STRAP_X           = -0.45

# Gate contact below Activ (y bottom, y top), held 0.14 um off Activ
GATE_POLY         = (-0.47, -0.10)
GATE_CONTACT      = (-0.40, -0.24)
GATE_METAL        = (-0.45, -0.19)
GATE_HEAD_MIN     = 0.30
PSD_OVER_ROW      = 0.30

# Below this finger width the kit's PCells place source and drain contacts
# only on a 10 nm multiple, and draw an unconnected device otherwise.
CONTACT_WIDTH     = 0.30
CONTACT_STEP      = 0.01


@dataclass
class Slot:
    """One finger: its name, gate, source and drain nets and orientation."""
    name: str
    gate: str
    source: str
    drain: str
    mirror: bool = False


def check_size(kind, width, length):
    if kind not in MODELS:
        raise ValueError(f"device type must be one of {tuple(MODELS)}, not '{kind}'")
    if width < pdk.RULES["mos_width_min"] - 1e-9:
        raise ValueError(f"finger width {width} um is below the kit minimum "
                         f"{pdk.RULES['mos_width_min']} um")
    if length < pdk.RULES["mos_length_min"] - 1e-9:
        raise ValueError(f"length {length} um is below the kit minimum "
                         f"{pdk.RULES['mos_length_min']} um")
    if abs(lay.snap(width) - width) > 1e-9 or abs(lay.snap(length) - length) > 1e-9:
        raise ValueError(f"width {width} um and length {length} um must lie on the 5 nm grid")
    steps = width / CONTACT_STEP
    if width < CONTACT_WIDTH - 1e-9 and abs(steps - round(steps)) > 1e-6:
        lower = max(math.floor(steps) * CONTACT_STEP, pdk.RULES["mos_width_min"])
        upper = math.ceil(steps) * CONTACT_STEP
        raise ValueError(f"finger width {width} um gets no source or drain contacts from the "
                         f"kit's PCell below {CONTACT_WIDTH} um unless it is a multiple of "
                         f"{CONTACT_STEP * 1000:.0f} nm; use {lower:.2f} um or {upper:.2f} um")


def gate_head(gx1, gx2):
    """Centre and edges of the gate head over a gate from gx1 to gx2.

    A gate an odd number of grid steps long has its middle between grid
    points, and edges taken as middle +/- half a width would each round on
    their own. The centre is therefore moved down onto the grid, and every
    edge is the gate's own or the centre plus a whole number of steps.
    """
    centre = lay.grid_centre(gx1, gx2)
    if gx2 - gx1 >= GATE_HEAD_MIN - 1e-9:
        return centre, (gx1, gx2)
    half = GATE_HEAD_MIN / 2
    return centre, (lay.snap(centre - half), lay.snap(centre + half))


class MosRow:
    """Fingers in one row, S/D tracks above, gate tracks below, in a ring."""

    def __init__(self, kind, width, length, slots, top_nets, bottom_nets, bulk):
        check_size(kind, width, length)
        self.kind = kind
        self.width = width
        self.length = length
        self.slots = slots
        self.top_nets = list(top_nets)
        self.bottom_nets = list(bottom_nets)
        self.bulk = bulk
        self.ring_width = RING_WIDTH
        for slot in slots:
            if slot.gate not in self.bottom_nets:
                raise ValueError(f"gate net {slot.gate} has no track")
            for net in (slot.source, slot.drain):
                if net not in self.top_nets:
                    raise ValueError(f"source or drain net {net} has no track")

    def devices(self):
        """(name, drain, gate, source, bulk) for the netlist, in drawn order."""
        return [(slot.name, slot.drain, slot.gate, slot.source, self.bulk)
                for slot in self.slots]

    def subcircuit(self, name, ports):
        spice = netlist.Subcircuit(name, ports)
        for device, drain, gate, source, bulk in self.devices():
            spice.device(device, MODELS[self.kind], (drain, gate, source, bulk),
                         w=self.width, l=self.length, ng=1)
        return spice

    def layout(self, name, ring=True):
        layout = lay.new_layout()
        cell = layout.create_cell(name)
        self.draw(cell, ring=ring)
        return layout, cell

    def draw(self, cell, ring=True, labels=True):
        layout = cell.layout()
        device = lay.pcell(layout, self.kind, w=f"{self.width}u", l=f"{self.length}u", ng="1")
        activ = lay.boxes(device, "Activ")
        ax1 = min(box[0] for box in activ)
        ax2 = max(box[2] for box in activ)
        strips = sorted(lay.boxes(device, "Metal1"), key=lambda box: box[0])
        gate = lay.boxes(device, "GatPoly")[0]
        implant = lay.boxes(device, "pSD")
        pitch = (ax2 - ax1) + DEVICE_GAP
        width = self.width

        top_y = {net: width + FIRST_TOP_TRACK + index * TRACK_PITCH
                 for index, net in enumerate(self.top_nets)}
        bottom_y = {net: FIRST_GATE_TRACK - index * TRACK_PITCH
                    for index, net in enumerate(self.bottom_nets)}
        top_end = max(top_y.values()) + TRACK_WIDTH / 2
        bottom_end = min(bottom_y.values()) - TRACK_WIDTH / 2

        for index, slot in enumerate(self.slots):
            x0 = index * pitch
            span = ax2 - ax1
            lay.place(cell, device, x0 + (span if slot.mirror else 0), 0, mirror=slot.mirror)

            def shifted(box):
                if slot.mirror:
                    return (x0 + span - box[2], box[1], x0 + span - box[0], box[3])
                return (x0 + box[0], box[1], x0 + box[2], box[3])

            left, right = shifted(strips[0]), shifted(strips[-1])
            if slot.mirror:
                left, right = right, left
            for strip, net in ((left, slot.source), (right, slot.drain)):
                lay.rect(cell, "Metal1", strip[0], width - 0.1, strip[2], top_end)
                lay.via1(cell, lay.grid_centre(strip[0], strip[2]), top_y[net])

            gx1, _, gx2, _ = shifted(gate)
            centre, (hx1, hx2) = gate_head(gx1, gx2)
            inset = pdk.RULES["cont_in_poly"]
            lay.rect(cell, "GatPoly", hx1, GATE_POLY[0], hx2, GATE_POLY[1])
            lay.contacts(cell, hx1 + inset, GATE_CONTACT[0], hx2 - inset, GATE_CONTACT[1])
            lay.rect(cell, "Metal1", hx1, GATE_METAL[0], hx2, GATE_METAL[1])
            lay.rect(cell, "Metal1", centre - TRACK_WIDTH / 2, bottom_end,
                     centre + TRACK_WIDTH / 2, GATE_METAL[1])
            lay.via1(cell, centre, bottom_y[slot.gate])

        row_x2 = (len(self.slots) - 1) * pitch + (ax2 - ax1)
        box = (STRAP_X - 0.15 - RING_CLEARANCE, bottom_end - RING_CLEARANCE,
               row_x2 + RING_CLEARANCE + 0.1, top_end + RING_CLEARANCE)
        guard = GuardRing(box, RING_KIND[self.kind], self.ring_width, self.bulk)
        track_x1 = box[0] - self.ring_width / 2
        track_x2 = box[2] + self.ring_width / 2

        straps = [net for net in top_y if net in bottom_y and net != self.bulk]
        for net in straps:
            lay.rect(cell, "Metal1", STRAP_X - 0.15, bottom_y[net] - 0.145,
                     STRAP_X + 0.15, top_y[net] + 0.145)
            lay.via1(cell, STRAP_X, bottom_y[net])
            lay.via1(cell, STRAP_X, top_y[net])

        for net, y in list(top_y.items()) + list(bottom_y.items()):
            on_ring = ring and net == self.bulk
            x1 = track_x1 if on_ring else (STRAP_X - 0.15 if net in straps else -0.2)
            x2 = track_x2 if on_ring else row_x2 + 0.2
            lay.rect(cell, "Metal2", x1, y - TRACK_WIDTH / 2, x2, y + TRACK_WIDTH / 2)
            if on_ring:
                lay.via1(cell, x1, y)
                lay.via1(cell, x2, y)
            elif labels:
                lay.pin(cell, "Metal2", net, x1, y - TRACK_WIDTH / 2, x2, y + TRACK_WIDTH / 2)

        if self.kind == "pmos":
            # One pSD over the row: the PCells' own pSD leave notches below
            # pSD.b between fingers.
            low = min([box[1] for box in implant] + [-PSD_OVER_ROW])
            high = max([box[3] for box in implant] + [width + PSD_OVER_ROW])
            lay.rect(cell, "pSD", -PSD_OVER_ROW, low, row_x2 + PSD_OVER_ROW, high)
            margin = pdk.RULES["nwell_over_pactiv"]
            lay.rect(cell, "NWell", box[0] - margin, box[1] - margin,
                     box[2] + margin, box[3] + margin)
        if ring:
            guard.draw(cell, label=labels)
        self.ring = guard
        self.tracks = {"top": top_y, "bottom": bottom_y}
        self.pitch = pitch
        return cell
