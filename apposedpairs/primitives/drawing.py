# ------------------------------------------------------------------
# primitives/drawing.py  Cells with named ports on the 5 nm grid
# ------------------------------------------------------------------
import math
from dataclasses import dataclass

import klayout.db as kdb

from apposedpairs import tech

NM = 1000          # database units per um


def nm(value_um):
    """um to integer nm, refusing values off the 5 nm grid."""
    value = round(value_um * NM)
    if abs(value_um * NM - value) > 1e-6 or value % 5:
        raise tech.RuleError(f"{value_um} um is off the 5 nm grid (x.1b)")
    return value


def rule_nm(name):
    return round(tech.rule(name) * NM)


@dataclass(frozen=True)
class Box:
    """Rectangle in nm."""
    x1: int
    y1: int
    x2: int
    y2: int

    def __post_init__(self):
        if self.x2 < self.x1 or self.y2 < self.y1:
            raise ValueError(f"inverted box {self}")

    @property
    def width(self):
        return self.x2 - self.x1

    @property
    def height(self):
        return self.y2 - self.y1

    @property
    def cx(self):
        return (self.x1 + self.x2) // 2

    @property
    def cy(self):
        return (self.y1 + self.y2) // 2

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x1 - dx, self.y1 - dy, self.x2 + dx, self.y2 + dy)

    def moved(self, dx, dy):
        return Box(self.x1 + dx, self.y1 + dy, self.x2 + dx, self.y2 + dy)

    def rotated180(self):
        return Box(-self.x2, -self.y2, -self.x1, -self.y1)

    def near(self, other, space):
        """True when two boxes overlap or come closer than space."""
        return (self.x1 < other.x2 + space and self.x2 > other.x1 - space
                and self.y1 < other.y2 + space and self.y2 > other.y1 - space)

    def union(self, other):
        return Box(min(self.x1, other.x1), min(self.y1, other.y1),
                   max(self.x2, other.x2), max(self.y2, other.y2))

    def um(self):
        return tuple(v / NM for v in (self.x1, self.y1, self.x2, self.y2))


@dataclass(frozen=True)
class Port:
    """A net reached on one metal layer inside a box."""
    net: str
    layer: str
    box: Box


class Drawing:
    """One klayout.db cell with its ports."""

    def __init__(self, layout, name):
        if layout.has_cell(name):
            raise ValueError(f"cell {name} exists already")
        self.layout = layout
        self.name = name
        self.cell = layout.create_cell(name)
        self.ports = []

    def layer(self, name):
        number, datatype = tech.LAYERS[name]
        return self.layout.layer(number, datatype)

    def box(self, layer, box):
        for value in (box.x1, box.y1, box.x2, box.y2):
            if value % 5:
                raise tech.RuleError(f"{layer} box {box} is off the 5 nm grid (x.1b)")
        if box.width <= 0 or box.height <= 0:
            raise ValueError(f"empty {layer} box {box}")
        self.cell.shapes(self.layer(layer)).insert(kdb.Box(box.x1, box.y1, box.x2, box.y2))
        return box

    def port(self, net, layer, box):
        self.ports.append(Port(net, layer, box))

    def ports_of(self, net):
        return [port for port in self.ports if port.net == net]

    def nets(self):
        return sorted({port.net for port in self.ports})

    def bbox(self, layers=None):
        """Bounding box in nm over the given layers, or over all."""
        names = layers or list(tech.LAYERS)
        region = kdb.Region()
        for name in names:
            region.insert(kdb.Region(self.cell.begin_shapes_rec(self.layer(name))))
        if region.is_empty():
            raise ValueError(f"{self.name} has no shapes on {names}")
        box = region.bbox()
        return Box(box.left, box.bottom, box.right, box.top)

    def place(self, child, dx=0, dy=0, rotate=False, prefix=None):
        """Place a child drawing; return its ports as seen here."""
        if dx % 5 or dy % 5:
            raise tech.RuleError(f"placement ({dx}, {dy}) nm is off the 5 nm grid (x.1b)")
        rotation = 2 if rotate else 0
        self.cell.insert(kdb.CellInstArray(child.cell.cell_index(),
                                           kdb.Trans(rotation, False, dx, dy)))
        placed = []
        for port in child.ports:
            box = port.box.rotated180() if rotate else port.box
            net = f"{prefix}{port.net}" if prefix else port.net
            placed.append(Port(net, port.layer, box.moved(dx, dy)))
        return placed

    def label(self, port):
        """Pin shape and text for a port, on its metal layer."""
        if port.layer not in tech.METALS:
            raise tech.RuleError(f"port {port.net} is on {port.layer}, not on metal")
        box = port.box
        self.box(f"{port.layer}.pin", box)
        text = kdb.Text(port.net, kdb.Trans(box.cx - box.cx % 5, box.cy - box.cy % 5))
        self.cell.shapes(self.layer(f"{port.layer}.label")).insert(text)

    def write(self, path):
        options = kdb.SaveLayoutOptions()
        options.format = "GDS2"
        options.gds2_write_timestamps = False
        self.layout.write(str(path), options)


# ------------------------------------------------------------------
# Cut arrays
# ------------------------------------------------------------------

def cut_count(length, size, space):
    """How many cuts of a size and space fit in a length (all nm)."""
    if length < size:
        return 0
    return (length - size) // (size + space) + 1


def cut_line(start, stop, size, space):
    """Lower edges of cuts centred in [start, stop] on the 5 nm grid."""
    count = cut_count(stop - start, size, space)
    if count == 0:
        return []
    span = count * size + (count - 1) * space
    first = start + (stop - start - span) // 2
    first -= first % 5
    return [first + index * (size + space) for index in range(count)]


def cuts(drawing, layer, area, size, space, along="y"):
    """Fill a box with a line of square cuts; return the cut boxes."""
    boxes = []
    if along == "y":
        x = area.cx - size // 2
        x -= x % 5
        for y in cut_line(area.y1, area.y2, size, space):
            boxes.append(drawing.box(layer, Box(x, y, x + size, y + size)))
    else:
        y = area.cy - size // 2
        y -= y % 5
        for x in cut_line(area.x1, area.x2, size, space):
            boxes.append(drawing.box(layer, Box(x, y, x + size, y + size)))
    if not boxes:
        raise tech.RuleError(f"no {layer} cut fits in {area}")
    return boxes


def ceil5(value):
    return int(math.ceil(value / 5) * 5)
