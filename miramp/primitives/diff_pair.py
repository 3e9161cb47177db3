# ===========================================================================
# diff_pair.py      Common-centroid differential pair with dummies
# ===========================================================================

from miramp.mosrow import MosRow, Slot, check_size

PORTS = ("D1", "D2", "G1", "G2", "S", "B")


def pattern(fingers):
    """ABBA repeated: both devices share one centroid in one row."""
    if fingers < 2 or fingers % 2:
        raise ValueError(f"{fingers} fingers a side cannot be common-centroid in one row; "
                         "use an even number of at least 2")
    return "ABBA" * (fingers // 2)


class DiffPair:

    def __init__(self, kind="nmos", width=5.0, length=1.0, fingers=2, dummies=1):
        check_size(kind, width, length)
        if dummies < 1:
            raise ValueError("a differential pair needs at least one dummy at each end")
        self.kind = kind
        self.width = width
        self.length = length
        self.fingers = fingers
        self.dummies = dummies
        self.order = pattern(fingers)

    def slots(self):
        slots = [Slot(f"DL{index}", "B", "B", "B") for index in range(self.dummies)]
        half = len(self.order) // 2
        count = {"A": 0, "B": 0}
        for position, side in enumerate(self.order):
            count[side] += 1
            number = "1" if side == "A" else "2"
            slots.append(Slot(f"M{number}_{count[side]}", f"G{number}", "S",
                              f"D{number}", mirror=position >= half))
        slots += [Slot(f"DR{index}", "B", "B", "B", mirror=True) for index in range(self.dummies)]
        return slots

    def row(self):
        return MosRow(self.kind, self.width, self.length, self.slots(),
                      top_nets=["D1", "D2", "S", "B"], bottom_nets=["G1", "G2", "B"], bulk="B")

    def subcircuit(self, name="diff_pair"):
        return self.row().subcircuit(name, PORTS)

    def layout(self, name="diff_pair", ring=True):
        return self.row().layout(name, ring=ring)


def build(name="diff_pair", **params):
    pair = DiffPair(**params)
    layout, cell = pair.layout(name)
    return layout, cell, pair.subcircuit(name)
