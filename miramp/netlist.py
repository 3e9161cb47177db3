# ===========================================================================
# netlist.py        SPICE subcircuit writer
# ===========================================================================

KIT_DEVICES = {
    "sg13_lv_nmos": ("d", "g", "s", "b"),
    "sg13_lv_pmos": ("d", "g", "s", "b"),
    "rppd":         ("1", "2", "bn"),
}


class NetlistError(ValueError):
    pass


LENGTHS = ("w", "l")


def format_length(value):
    """A length in um, whole or not, becomes '2.5u' or '4u'; strings pass through."""
    if isinstance(value, str):
        return value
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise NetlistError(f"length {value!r} is not a number of um")
    text = f"{float(value):.4f}".rstrip("0").rstrip(".")
    return f"{text}u"


def format_value(name, value):
    """Widths and lengths in um; counts and strings as given."""
    if name in LENGTHS:
        return format_length(value)
    return str(value)


class Subcircuit:
    """One .subckt of the project: kit devices and instances of its own cells."""

    def __init__(self, name, ports):
        if len(set(ports)) != len(ports):
            raise NetlistError(f"{name}: repeated port in {ports}")
        self.name = name
        self.ports = list(ports)
        self.lines = []
        self.names = set()
        self.children = []

    def _claim(self, name):
        if name in self.names:
            raise NetlistError(f"{self.name}: instance name {name} used twice")
        self.names.add(name)

    def device(self, name, model, nodes, **params):
        """A kit device; lengths in um."""
        if model not in KIT_DEVICES:
            raise NetlistError(f"{self.name}: {model} is not a kit device")
        if len(nodes) != len(KIT_DEVICES[model]):
            raise NetlistError(f"{self.name}: {model} takes {len(KIT_DEVICES[model])} nodes")
        if "m" in params:
            raise NetlistError(f"{self.name}: write repeated devices, not m=")
        self._claim(name)
        text = " ".join(f"{key}={format_value(key, value)}" for key, value in params.items())
        self.lines.append(f"X{name} {' '.join(nodes)} {model} {text}".rstrip())

    def instance(self, name, child, nodes):
        """An instance of one of the project's own subcircuits."""
        if not isinstance(child, Subcircuit):
            raise NetlistError(f"{self.name}: {child!r} is not a project subcircuit")
        if len(nodes) != len(child.ports):
            raise NetlistError(f"{self.name}: {child.name} takes {len(child.ports)} nodes")
        self._claim(name)
        self.lines.append(f"X{name} {' '.join(nodes)} {child.name}")
        if child not in self.children:
            self.children.append(child)

    def text(self):
        """This subcircuit and, ahead of it, every one it uses."""
        done = []
        self._collect(done)
        blocks = []
        for sub in done:
            body = "\n".join(sub.lines)
            blocks.append(f".subckt {sub.name} {' '.join(sub.ports)}\n"
                          + (body + "\n" if body else "") + f".ends {sub.name}\n")
        return "\n".join(blocks)

    def _collect(self, done):
        for child in self.children:
            child._collect(done)
        if self not in done:
            done.append(self)


def check_no_multiplier(text, own_names):
    """Raise on an m= given to any instance of the project's own subcircuits."""
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        cells = [word for word in words[1:] if "=" not in word]
        if cells and cells[-1] in own_names and any(
                word.lower().startswith("m=") for word in words):
            raise NetlistError(f"line {number}: m= on own subcircuit {cells[-1]}")
