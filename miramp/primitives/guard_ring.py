# ===========================================================================
# guard_ring.py     p+ or n+ guard ring around a box
# ===========================================================================

from miramp import layout as lay
from miramp import pdk

KINDS = ("p", "n")


def check_kind(kind):
    if kind not in KINDS:
        raise ValueError(f"guard ring kind must be one of {KINDS}, not '{kind}'")
    return kind


class GuardRing:
    """A closed tap ring whose inner Activ edge is the given box."""

    def __init__(self, box, kind="p", width=0.5, net="RING"):
        x1, y1, x2, y2 = box
        check_kind(kind)
        minimum = pdk.RULES["cont_size"] + 2 * pdk.RULES["cont_in_activ"]
        if width < minimum - 1e-9:
            raise ValueError(f"guard ring width {width} um is below {minimum:.2f} um")
        if x2 - x1 < 2 * pdk.RULES["activ_space"] or y2 - y1 < 2 * pdk.RULES["activ_space"]:
            raise ValueError("guard ring box is too small to enclose anything")
        self.box = tuple(lay.snap(value) for value in box)
        self.kind = kind
        self.width = lay.snap(width)
        self.net = net

    @property
    def outer(self):
        x1, y1, x2, y2 = self.box
        w = self.width
        return (x1 - w, y1 - w, x2 + w, y2 + w)

    def sides(self):
        """Left, right, bottom and top Activ boxes of the ring."""
        x1, y1, x2, y2 = self.box
        w = self.width
        return {
            "bottom": (x1 - w, y1 - w, x2 + w, y1),
            "top":    (x1 - w, y2, x2 + w, y2 + w),
            "left":   (x1 - w, y1, x1, y2),
            "right":  (x2, y1, x2 + w, y2),
        }

    def draw(self, cell, label=True):
        sides = self.sides()
        inset = pdk.RULES["cont_in_activ"]
        corner = self.width + pdk.RULES["cont_space"] - inset

        for name, (x1, y1, x2, y2) in sides.items():
            lay.rect(cell, "Activ", x1, y1, x2, y2)
            lay.rect(cell, "Metal1", x1, y1, x2, y2)
            if name in ("left", "right"):
                lay.contacts(cell, x1 + inset, y1 - self.width + corner,
                             x2 - inset, y2 + self.width - corner)
            else:
                lay.contacts(cell, x1 + inset, y1 + inset, x2 - inset, y2 - inset)

        ox1, oy1, ox2, oy2 = self.outer
        if self.kind == "p":
            margin = 0.05
            ix1, iy1, ix2, iy2 = self.box
            for x1, y1, x2, y2 in (
                    (ox1 - margin, oy1 - margin, ox2 + margin, iy1 + margin),
                    (ox1 - margin, iy2 - margin, ox2 + margin, oy2 + margin),
                    (ox1 - margin, iy1, ix1 + margin, iy2),
                    (ix2 - margin, iy1, ox2 + margin, iy2)):
                lay.rect(cell, "pSD", x1, y1, x2, y2)
        else:
            margin = pdk.RULES["nwell_over_pactiv"]
            lay.rect(cell, "NWell", ox1 - margin, oy1 - margin, ox2 + margin, oy2 + margin)

        if label:
            x1, y1, x2, y2 = sides["left"]
            lay.pin(cell, "Metal1", self.net, x1, y1, x2, y2)
        return cell
