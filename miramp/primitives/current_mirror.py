# ===========================================================================
# current_mirror.py Interdigitated current mirror with dummies
# ===========================================================================

from miramp.mosrow import MosRow, Slot, check_size


def whole(ratio):
    value = float(ratio)
    if value < 1 or abs(value - round(value)) > 1e-9:
        raise ValueError(f"mirror ratio {ratio} is not a whole number of at least 1")
    return int(round(value))


def interleave(counts):
    """Spread the fingers of each device evenly, then fold into a palindrome."""
    total = sum(counts.values())
    odd = [name for name, count in counts.items() if count % 2]
    if len(odd) > 1:
        halves = counts
    else:
        halves = {name: count // 2 for name, count in counts.items()}
    order = []
    placed = {name: 0 for name in halves}
    size = sum(halves.values())
    for _ in range(size):
        name = min((name for name in halves if placed[name] < halves[name]),
                   key=lambda name: ((placed[name] + 0.5) / halves[name], name))
        order.append(name)
        placed[name] += 1
    if len(odd) > 1:
        return order
    return order + odd + order[::-1] if odd else order + order[::-1]


class CurrentMirror:
    """IN diode and outputs OUT (or OUT1, OUT2 ...) sharing source S."""

    def __init__(self, kind="pmos", width=2.0, length=2.0, fingers=2, ratios=(1,), dummies=1):
        check_size(kind, width, length)
        if fingers < 1:
            raise ValueError("the input device needs at least one finger")
        if dummies < 1:
            raise ValueError("a mirror needs at least one dummy at each end")
        if not ratios:
            raise ValueError("a mirror needs at least one output")
        self.kind = kind
        self.width = width
        self.length = length
        self.fingers = fingers
        self.ratios = [whole(ratio) for ratio in ratios]
        self.dummies = dummies
        self.outputs = ["OUT"] if len(self.ratios) == 1 else [
            f"OUT{index + 1}" for index in range(len(self.ratios))]
        counts = {"IN": fingers}
        for output, ratio in zip(self.outputs, self.ratios):
            counts[output] = ratio * fingers
        self.order = interleave(counts)

    @property
    def ports(self):
        return ["IN"] + self.outputs + ["S", "B"]

    def slots(self):
        slots = [Slot(f"DL{index}", "B", "B", "B") for index in range(self.dummies)]
        count = {}
        half = len(self.order) // 2
        for position, drain in enumerate(self.order):
            count[drain] = count.get(drain, 0) + 1
            slots.append(Slot(f"M{drain}_{count[drain]}", "IN", "S", drain,
                              mirror=position >= half))
        slots += [Slot(f"DR{index}", "B", "B", "B", mirror=True) for index in range(self.dummies)]
        return slots

    def row(self):
        return MosRow(self.kind, self.width, self.length, self.slots(),
                      top_nets=["IN"] + self.outputs + ["S", "B"],
                      bottom_nets=["IN", "B"], bulk="B")

    def subcircuit(self, name="current_mirror"):
        return self.row().subcircuit(name, self.ports)

    def layout(self, name="current_mirror", ring=True):
        return self.row().layout(name, ring=ring)


def build(name="current_mirror", **params):
    mirror = CurrentMirror(**params)
    layout, cell = mirror.layout(name)
    return layout, cell, mirror.subcircuit(name)
