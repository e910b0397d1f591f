# ------------------------------------------------------------------
# primitives/mim_array.py  Arrays of MiM capacitor units
# ------------------------------------------------------------------
"""Square cap_mim_m3_1 units in a lettered grid: A and B capacitors, D dummies.

Dummies fill the whole outer ring or are absent.  Met3 keeps capm.11
(1.34 um) from every capm it does not surround, which sets the height of
the channels between rows.
"""
import math
from dataclasses import dataclass

import klayout.db as kdb

from apposedpairs import netlist, tech
from apposedpairs.primitives.drawing import Box, Drawing, cut_line, nm, rule_nm

MODEL = "sky130_fd_pr__cap_mim_m3_1"
CAPACITORS = "AB"
DUMMY = "D"

# Nominal model values (combined/continuous/parameters_cap_nom.spice):
# C = sw_cap_mim_ca * (w + sw_cap_mim_dw) * (l + sw_cap_mim_dw)
CA_F_PER_UM2 = 2e-15       # sw_cap_mim_ca
DW_UM = 0.15               # sw_cap_mim_dw

# ------------------------------------------------------------------
# Plan, in nm
# ------------------------------------------------------------------

TRACK = 500                                # width of a channel track
BUS = 1000                                 # width of an edge bus
STUB = 1000                                # height of a top plate's met4 stub
M3_SPACE = rule_nm("met3.space_wide")
M4_SPACE = rule_nm("met4.space_wide")
PLATE = rule_nm("met3.enc_capm")           # bottom plate around capm
CAPM_M3 = rule_nm("capm.met3_space")       # capm to met3 it does not surround
VIA3 = rule_nm("via3.w")
VIA3_SPACE = rule_nm("via3.space")
CAPM_VIA3 = rule_nm("capm.enc_via3")

# vertical channel between two columns: two met4 tracks
GAP_X = 3 * M4_SPACE + 2 * TRACK
# horizontal channel between two rows: two met3 tracks
GAP_Y = 2 * CAPM_M3 + 2 * TRACK + M3_SPACE
# an edge bus: off the outer capm by capm.11 and clear of the dummies' ties
EDGE = 1400
# a dummy's tie: a row of via3 beside its capm, met3 and met4 around it
TIE_VIA = rule_nm("capm.via3_space")
TIE_M3 = TIE_VIA + VIA3 + 110              # met3 past the via3 by 0.11 (via3.5: 0.09)
TIE_M4 = TIE_VIA + VIA3 + rule_nm("met4.enc_via3")
TIE_MARGIN = rule_nm("met4.enc_via3")      # via3 row kept inside the capm's span

assert GAP_X >= 2 * PLATE + rule_nm("capm.plate_space")
assert GAP_X - PLATE >= CAPM_M3
assert EDGE >= CAPM_M3 and EDGE >= TIE_M3 + M3_SPACE and EDGE >= TIE_M4 + M4_SPACE
assert EDGE >= TRACK + 2 * M4_SPACE


# ------------------------------------------------------------------
# Sizes and pattern
# ------------------------------------------------------------------

@dataclass(frozen=True)
class MimSizes:
    side: float
    pattern: tuple
    dummy_net: str = "VSS"

    def validate(self):
        if isinstance(self.side, bool) or not isinstance(self.side, (int, float)) \
                or not math.isfinite(self.side):
            raise tech.RuleError(f"side = {self.side!r} is not a length in um")
        tech.check_min("side", self.side, "capm.side_min")
        limit, source = tech.RULES["capm.side_max"]
        if self.side > limit + 1e-9:
            raise tech.RuleError(f"side = {self.side} um is above {limit} um ({source})")
        rows = self.pattern
        if not isinstance(rows, tuple) or not rows or any(not isinstance(row, str) or not row for row in rows):
            raise tech.RuleError(f"pattern {rows!r} must be a tuple of non-empty row strings")
        if len({len(row) for row in rows}) != 1:
            raise tech.RuleError(f"pattern {rows!r} has rows of unequal length")
        places = len(rows) * len(rows[0])
        limit, source = tech.COUNTS["capm.units_max"]
        if places > limit:
            raise tech.RuleError(f"pattern of {len(rows)} x {len(rows[0])} has {places} units, "
                                 f"above {limit} ({source})")
        letters = set("".join(rows))
        unknown = sorted(letters - set(CAPACITORS + DUMMY))
        if unknown:
            raise tech.RuleError(f"pattern {rows!r} holds unknown letters {', '.join(unknown)}; "
                                 f"it knows the capacitors {', '.join(CAPACITORS)} and the dummy {DUMMY}")
        used = [letter for letter in CAPACITORS if letter in letters]
        if not used:
            raise tech.RuleError(f"pattern {rows!r} has no capacitor unit")
        if used != list(CAPACITORS[:len(used)]):
            missing = next(letter for letter in CAPACITORS if letter not in letters)
            raise tech.RuleError(f"pattern {rows!r}: capacitor {missing} has no unit")
        if DUMMY in letters:
            count, width = len(rows), len(rows[0])
            ring = [(i, j) for i in range(count) for j in range(width)
                    if i in (0, count - 1) or j in (0, width - 1)]
            if count < 3 or width < 3 or any(rows[i][j] != DUMMY for i, j in ring) \
                    or any(DUMMY in row[1:-1] for row in rows[1:-1]):
                raise tech.RuleError(f"pattern {rows!r}: dummies must fill the whole outer ring "
                                     "of the pattern and nothing else, or be absent")
        if not isinstance(self.dummy_net, str) or not self.dummy_net \
                or self.dummy_net in self.ports(without_dummy=True):
            raise tech.RuleError(f"dummy net {self.dummy_net!r} must be a name apart from the "
                                 "capacitors' ports")

    @property
    def capacitors(self):
        letters = "".join(self.pattern)
        return [letter for letter in CAPACITORS if letter in letters]

    @property
    def has_dummies(self):
        return DUMMY in "".join(self.pattern)

    def units(self, letter):
        return "".join(self.pattern).count(letter)

    def ports(self, without_dummy=False):
        names = [f"{letter}{plate}" for letter in self.capacitors for plate in "TB"]
        if self.has_dummies and not without_dummy:
            names.append(self.dummy_net)
        return names


def _rows(pattern):
    """A pattern as a tuple of rows; a bare string stays one, which validate() refuses."""
    return pattern if isinstance(pattern, str) else tuple(pattern)


def capacitance(side, units=1):
    """Nominal capacitance in F of `units` square units of `side` um."""
    return units * CA_F_PER_UM2 * (side + DW_UM) ** 2


def default_name(sizes):
    text = f"{sizes.side:g}".replace(".", "p")
    counts = "_".join(f"{letter}{sizes.units(letter)}" for letter in sizes.capacitors)
    return f"mim_s{text}_{counts}_{len(sizes.pattern)}x{len(sizes.pattern[0])}"


# ------------------------------------------------------------------
# Unit cell
# ------------------------------------------------------------------

def _unit(layout, name, side_nm):
    """capm with its via3 array and met4 top plate, and the met3 bottom plate."""
    unit = Drawing(layout, name)
    capm = unit.box("capm", Box(0, 0, side_nm, side_nm))
    unit.box("met3", capm.grown(PLATE))
    unit.box("met4", capm)
    inner = capm.grown(-CAPM_VIA3)
    xs = cut_line(inner.x1, inner.x2, VIA3, VIA3_SPACE)
    ys = cut_line(inner.y1, inner.y2, VIA3, VIA3_SPACE)
    for x in xs:
        for y in ys:
            unit.box("via3", Box(x, y, x + VIA3, y + VIA3))
    return unit


# ------------------------------------------------------------------
# Array
# ------------------------------------------------------------------

def _column_side(column, columns, letter):
    """'L' or 'R': the vertical channel a unit's top plate goes to."""
    inner = 2 * column + 1 <= columns          # left half, or the middle column
    first = letter == CAPACITORS[0]
    return "L" if inner == first else "R"


def _row_side(level, levels, letter):
    """'D' or 'U': the horizontal channel a unit's bottom plate goes to (level 0 at the bottom)."""
    lower = 2 * level + 1 <= levels
    first = letter == CAPACITORS[0]
    return "D" if lower == first else "U"


def mim_array(layout, side, pattern, name=None, dummy_net="VSS"):
    """Array of cap_mim_m3_1 units of `side` um in the lettered `pattern`.

    Ports, each on metal: for each capacitor X, XT (top plate, met4 bus)
    and XB (bottom plate, met3 bus); the dummy net on the lower dummy
    row's met3 strip when there are dummies.
    """
    sizes = MimSizes(side, _rows(pattern), dummy_net)
    sizes.validate()
    name = name or default_name(sizes)
    side_nm = nm(side)
    rows = sizes.pattern
    levels, columns = len(rows), len(rows[0])
    pitch_x, pitch_y = side_nm + GAP_X, side_nm + GAP_Y

    top = Drawing(layout, name)
    unit = _unit(layout, f"{name}_unit", side_nm)

    def capm(level, column):
        x, y = column * pitch_x, level * pitch_y
        return Box(x, y, x + side_nm, y + side_nm)

    units = []                                  # (level, column, letter)
    for index, row in enumerate(rows):
        level = levels - 1 - index
        for column, letter in enumerate(row):
            box = capm(level, column)
            top.cell.insert(kdb.CellInstArray(unit.cell.cell_index(), kdb.Trans(box.x1, box.y1)))
            units.append((level, column, letter))
    first, last = capm(0, 0), capm(levels - 1, columns - 1)
    x0, y0, x1, y1 = first.x1, first.y1, last.x2, last.y2

    # -- which channel each plate goes to ----------------------------
    # vertical channel v lies left of column v; horizontal channel h below level h
    v_nets = {v: {"low": None, "high": None} for v in range(columns + 1)}
    h_nets = {h: {"low": None, "high": None} for h in range(levels + 1)}
    routed = [(level, column, letter) for level, column, letter in units if letter != DUMMY]
    for level, column, letter in routed:
        if _column_side(column, columns, letter) == "L":
            v_nets[column]["high"] = letter
        else:
            v_nets[column + 1]["low"] = letter
        if _row_side(level, levels, letter) == "D":
            h_nets[level]["high"] = letter
        else:
            h_nets[level + 1]["low"] = letter

    def channel_span(channel, pitch, gap, nets, space, letter):
        """Span of a letter's track in a channel, alone in its middle or beside the other."""
        low, high = channel * pitch - gap, channel * pitch
        if nets[channel]["low"] == nets[channel]["high"]:
            middle = (low + high) // 2
            return middle - TRACK // 2, middle + TRACK // 2
        if nets[channel]["low"] == letter:
            return low + space, low + space + TRACK
        return high - space - TRACK, high - space

    def v_track(v, letter):
        return channel_span(v, pitch_x, GAP_X, v_nets, M4_SPACE, letter)

    def h_track(h, letter):
        return channel_span(h, pitch_y, GAP_Y, h_nets, CAPM_M3, letter)

    # -- stubs ------------------------------------------------------
    v_stubs, h_stubs = {}, {}          # (channel, letter) -> [stub boxes]
    for level, column, letter in routed:
        box = capm(level, column)
        middle = box.cy - box.cy % 5
        if _column_side(column, columns, letter) == "L":
            t1, t2 = v_track(column, letter)
            stub = Box(t1, middle - STUB // 2, box.x1, middle + STUB // 2)
            v_stubs.setdefault((column, letter), []).append(stub)
        else:
            t1, t2 = v_track(column + 1, letter)
            stub = Box(box.x2, middle - STUB // 2, t2, middle + STUB // 2)
            v_stubs.setdefault((column + 1, letter), []).append(stub)
        top.box("met4", stub)
        plate = box.grown(PLATE)
        if _row_side(level, levels, letter) == "D":
            t1, t2 = h_track(level, letter)
            stub = Box(plate.x1, t1, plate.x2, plate.y1)
            h_stubs.setdefault((level, letter), []).append(stub)
        else:
            t1, t2 = h_track(level + 1, letter)
            stub = Box(plate.x1, plate.y2, plate.x2, t2)
            h_stubs.setdefault((level + 1, letter), []).append(stub)
        top.box("met3", stub)

    # -- edge buses ---------------------------------------------------
    # a track in the channel outside the array pushes the met4 bus past it
    def outer_track(h):
        return any(channel == h for channel, _ in h_stubs)

    above = EDGE if not outer_track(levels) else CAPM_M3 + TRACK + M4_SPACE
    below = EDGE if not outer_track(0) else CAPM_M3 + TRACK + M4_SPACE
    a_cap = CAPACITORS[0]
    tracks_of = {}
    for (v, letter), stubs in sorted(v_stubs.items()):
        tracks_of.setdefault(("T", letter), []).append((v, stubs))
    for (h, letter), stubs in sorted(h_stubs.items()):
        tracks_of.setdefault(("B", letter), []).append((h, stubs))

    for (plate, letter), tracks in sorted(tracks_of.items()):
        if plate == "T":
            spans = [v_track(v, letter) for v, _ in tracks]
            bx1, bx2 = min(s[0] for s in spans), max(s[1] for s in spans)
            if letter == a_cap:
                bus = Box(bx1, y1 + above, bx2, y1 + above + BUS)
            else:
                bus = Box(bx1, y0 - below - BUS, bx2, y0 - below)
            top.box("met4", bus)
            top.port(f"{letter}T", "met4", bus)
            for (v, stubs), (t1, t2) in zip(tracks, spans):
                if letter == a_cap:
                    track = Box(t1, min(s.y1 for s in stubs), t2, bus.y2)
                else:
                    track = Box(t1, bus.y1, t2, max(s.y2 for s in stubs))
                top.box("met4", track)
        else:
            spans = [h_track(h, letter) for h, _ in tracks]
            by1, by2 = min(s[0] for s in spans), max(s[1] for s in spans)
            if letter == a_cap:
                bus = Box(x0 - EDGE - BUS, by1, x0 - EDGE, by2)
            else:
                bus = Box(x1 + EDGE, by1, x1 + EDGE + BUS, by2)
            top.box("met3", bus)
            top.port(f"{letter}B", "met3", bus)
            for (h, stubs), (t1, t2) in zip(tracks, spans):
                if letter == a_cap:
                    track = Box(bus.x1, t1, max(s.x2 for s in stubs), t2)
                else:
                    track = Box(min(s.x1 for s in stubs), t1, bus.x2, t2)
                top.box("met3", track)

    # -- dummies --------------------------------------------------------
    if sizes.has_dummies:
        strips = []
        for level in (0, levels - 1):
            left, right = capm(level, 0).grown(PLATE), capm(level, columns - 1).grown(PLATE)
            strips.append(top.box("met3", left.union(right)))
        for column in (0, columns - 1):
            top.box("met4", capm(0, column).union(capm(levels - 1, column)))
        for level, column, letter in units:
            if letter == DUMMY:
                _tie(top, capm(level, column), _outside(level, column, levels, columns))
        top.port(dummy_net, "met3", strips[0])

    top.sizes = sizes
    top.ports = sorted(top.ports, key=lambda port: sizes.ports().index(port.net))
    return top


def _outside(level, column, levels, columns):
    if level == 0:
        return "below"
    if level == levels - 1:
        return "above"
    return "left" if column == 0 else "right"


def _tie(drawing, box, where):
    """A row of via3 beside a dummy's capm, on a met3 and a met4 tongue of its plates."""
    if where in ("above", "below"):
        xs = cut_line(box.x1 + TIE_MARGIN, box.x2 - TIE_MARGIN, VIA3, VIA3_SPACE)
        if where == "above":
            y = box.y2 + TIE_VIA
            m3 = Box(box.x1 - PLATE, box.y2, box.x2 + PLATE, box.y2 + TIE_M3)
            m4 = Box(box.x1, box.y2 - STUB // 2, box.x2, box.y2 + TIE_M4)
        else:
            y = box.y1 - TIE_VIA - VIA3
            m3 = Box(box.x1 - PLATE, box.y1 - TIE_M3, box.x2 + PLATE, box.y1)
            m4 = Box(box.x1, box.y1 - TIE_M4, box.x2, box.y1 + STUB // 2)
        cuts = [Box(x, y, x + VIA3, y + VIA3) for x in xs]
    else:
        ys = cut_line(box.y1 + TIE_MARGIN, box.y2 - TIE_MARGIN, VIA3, VIA3_SPACE)
        if where == "left":
            x = box.x1 - TIE_VIA - VIA3
            m3 = Box(box.x1 - TIE_M3, box.y1 - PLATE, box.x1, box.y2 + PLATE)
            m4 = Box(box.x1 - TIE_M4, box.y1, box.x1 + STUB // 2, box.y2)
        else:
            x = box.x2 + TIE_VIA
            m3 = Box(box.x2, box.y1 - PLATE, box.x2 + TIE_M3, box.y2 + PLATE)
            m4 = Box(box.x2 - STUB // 2, box.y1, box.x2 + TIE_M4, box.y2)
        cuts = [Box(x, y, x + VIA3, y + VIA3) for y in ys]
    drawing.box("met3", m3)
    drawing.box("met4", m4)
    for cut in cuts:
        drawing.box("via3", cut)


# ------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------

def mim_netlist(name, side, pattern, dummy_net="VSS"):
    """Schematic: one cap_mim_m3_1 line a unit, top plate first; dummies shorted on the dummy net."""
    sizes = MimSizes(side, _rows(pattern), dummy_net)
    sizes.validate()
    counts, units = {}, []
    for row in sizes.pattern:
        for letter in row:
            counts[letter] = counts.get(letter, 0) + 1
            if letter == DUMMY:
                top, bottom = dummy_net, dummy_net
            else:
                top, bottom = f"{letter}T", f"{letter}B"
            units.append({"letter": letter, "number": counts[letter], "top": top, "bottom": bottom})
    units.sort(key=lambda unit: (unit["letter"] == DUMMY, unit["letter"], unit["number"]))
    return netlist.render("mim_array.spice.j2", name=name, model=MODEL, side=f"{side:g}",
                          ports=sizes.ports(), units=units,
                          capacitors=[(letter, sizes.units(letter),
                                       f"{capacitance(side, sizes.units(letter)) * 1e15:.1f}")
                                      for letter in sizes.capacitors],
                          dummies=sizes.units(DUMMY))

