# ------------------------------------------------------------------
# route/grid.py  Track grid of met1, met2 and met3
# ------------------------------------------------------------------
import math
from dataclasses import dataclass

from apposedpairs import tech
from apposedpairs.primitives.drawing import Box, ceil5, rule_nm

LAYERS = ("met1", "met2", "met3")
ACROSS = {"met1": "y", "met2": "x", "met3": "y"}      # the axis across each layer's tracks
VIAS = {("met1", "met2"): "via", ("met2", "met3"): "via2"}

# enclosure rule names of each cut in the metal below and above it,
# as (all sides, the two sides along the track)
ENCLOSURE = {
    ("via", "met1"):  ("met1.enc_via", "met1.enc_via_dir"),
    ("via", "met2"):  ("met2.enc_via", "met2.enc_via_dir"),
    ("via2", "met2"): ("met2.enc_via2", "met2.enc_via2_dir"),
    ("via2", "met3"): ("met3.enc_via2", "met3.enc_via2"),
}


@dataclass(frozen=True)
class Pad:
    """Metal around a track node, in nm: width across the track, length along it."""
    across: int
    along: int


def _pad(layer):
    across = rule_nm(f"{layer}.w")
    along = across
    for (cut, metal), (side, end) in ENCLOSURE.items():
        if metal == layer:
            size = rule_nm(f"{cut}.w")
            across = max(across, size + 2 * rule_nm(side))
            along = max(along, size + 2 * rule_nm(end))
    return Pad(ceil5(across), ceil5(along))


def pitches():
    """(column pitch, row pitch) in nm: a pad beside the next track's pad at the layer's spacing."""
    pads = {layer: _pad(layer) for layer in LAYERS}
    space = {layer: rule_nm(f"{layer}.space") for layer in LAYERS}
    column = max(pads[layer].across + space[layer] for layer in LAYERS if ACROSS[layer] == "x")
    row = max(pads[layer].across + space[layer] for layer in LAYERS if ACROSS[layer] == "y")
    return column, row


class Grid:
    """Columns (met2 tracks) and rows (met1 and met3 tracks) over an area.

    Node (layer, column, row) sits at (x0 + column * column_pitch,
    y0 + row * row_pitch).  Every pitch holds a node's pad beside the
    next track's pad at the layer's spacing, so neighbouring tracks are
    always legal; along a track, nets of their own stay one node apart
    where two pads would come too close (the halo).
    """

    def __init__(self, area, origin=(0, 0)):
        self.pads = {layer: _pad(layer) for layer in LAYERS}
        self.space = {layer: rule_nm(f"{layer}.space") for layer in LAYERS}
        self.column_pitch, self.row_pitch = pitches()
        self._check_cuts()
        x0, y0 = origin
        if x0 % 5 or y0 % 5:
            raise tech.RuleError(f"grid origin {origin} nm is off the 5 nm grid (x.1b)")
        first = math.ceil((area.x1 - x0) / self.column_pitch)
        last = math.floor((area.x2 - x0) / self.column_pitch)
        bottom = math.ceil((area.y1 - y0) / self.row_pitch)
        top = math.floor((area.y2 - y0) / self.row_pitch)
        if last <= first or top <= bottom:
            raise tech.RuleError(f"routing area {area.um()} um holds no two tracks each way")
        self.x0 = x0 + first * self.column_pitch
        self.y0 = y0 + bottom * self.row_pitch
        self.columns = last - first + 1
        self.rows = top - bottom + 1
        self.halo = {layer: self._halo(layer) for layer in LAYERS}
        self.lone_along = {layer: self._lone_along(layer) for layer in LAYERS}

    # ------------------------------------------------------------------
    # Rules the pitches must hold
    # ------------------------------------------------------------------

    def _check_cuts(self):
        for cut in set(VIAS.values()):
            size, space = rule_nm(f"{cut}.w"), rule_nm(f"{cut}.space")
            for pitch in (self.column_pitch, self.row_pitch):
                if pitch - size < space:
                    raise tech.RuleError(f"track pitch {pitch} nm puts {cut} cuts closer than {cut}.space")

    def along_pitch(self, layer):
        return self.column_pitch if ACROSS[layer] == "y" else self.row_pitch

    def _halo(self, layer):
        """Nodes on each side, along a track, that another net may not take."""
        pitch, pad = self.along_pitch(layer), self.pads[layer].along
        halo = 0
        while (halo + 1) * pitch - pad < self.space[layer]:
            halo += 1
        return halo

    def _lone_along(self, layer):
        """Length along the track of a pad that stands alone, to meet the layer's minimum area."""
        pad = self.pads[layer]
        need = ceil5(tech.rule(f"{layer}.area") * 1e6 / pad.across)
        return max(pad.along, need + need % 10)

    # ------------------------------------------------------------------
    # Nodes and their shapes
    # ------------------------------------------------------------------

    @property
    def per_layer(self):
        return self.columns * self.rows

    @property
    def size(self):
        return len(LAYERS) * self.per_layer

    def node(self, layer, column, row):
        return (LAYERS.index(layer) * self.rows + row) * self.columns + column

    def place(self, node):
        """(layer, column, row) of a node number."""
        level, rest = divmod(node, self.per_layer)
        row, column = divmod(rest, self.columns)
        return LAYERS[level], column, row

    def x(self, column):
        return self.x0 + column * self.column_pitch

    def y(self, row):
        return self.y0 + row * self.row_pitch

    def column_of(self, x):
        """Column at x in nm, or None off the tracks."""
        offset = x - self.x0
        if offset % self.column_pitch or not 0 <= offset // self.column_pitch < self.columns:
            return None
        return offset // self.column_pitch

    def row_of(self, y):
        offset = y - self.y0
        if offset % self.row_pitch or not 0 <= offset // self.row_pitch < self.rows:
            return None
        return offset // self.row_pitch

    def pad_box(self, layer, column, row, along=None):
        pad = self.pads[layer]
        half_across, half_along = pad.across // 2, (along or pad.along) // 2
        x, y = self.x(column), self.y(row)
        if ACROSS[layer] == "y":
            return Box(x - half_along, y - half_across, x + half_along, y + half_across)
        return Box(x - half_across, y - half_along, x + half_across, y + half_along)

    def wire_box(self, layer, first, second):
        """Metal between two neighbouring nodes of one track, centre to centre."""
        _, c1, r1 = self.place(first)
        _, c2, r2 = self.place(second)
        half = self.pads[layer].across // 2
        if r1 == r2:
            x1, x2 = sorted((self.x(c1), self.x(c2)))
            return Box(x1, self.y(r1) - half, x2, self.y(r1) + half)
        y1, y2 = sorted((self.y(r1), self.y(r2)))
        return Box(self.x(c1) - half, y1, self.x(c1) + half, y2)

    def cut_box(self, cut, column, row):
        half = rule_nm(f"{cut}.w") // 2
        x, y = self.x(column), self.y(row)
        return Box(x - half, y - half, x + half, y + half)

    def area(self):
        return Box(self.x0, self.y0, self.x(self.columns - 1), self.y(self.rows - 1))
