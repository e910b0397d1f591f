# ------------------------------------------------------------------
# primitives/common_centroid.py  Common-centroid differential pair
# ------------------------------------------------------------------
from dataclasses import dataclass

from apposedpairs import tech
from apposedpairs.primitives.drawing import Box, Drawing, cuts, nm, rule_nm
from apposedpairs.primitives.guard_ring import ring_around
from apposedpairs.primitives import mos

# column centres, outward from the row's diffusion edge (nm); the
# drain column clears the met1 of the outer strip by met1.space
FIRST_STRIP_METAL = mos.SD_END - rule_nm("licon.gate_space") - mos.HALF_LICON - mos.STRIP_HALF
COLUMN_PITCH = 2 * mos.STRIP_HALF + rule_nm("met1.space")
DRAIN_COLUMN = mos.STRIP_HALF + rule_nm("met1.space") - FIRST_STRIP_METAL
GATE_COLUMN = DRAIN_COLUMN + COLUMN_PITCH
SOURCE_COLUMN = GATE_COLUMN + COLUMN_PITCH
COLUMN_REACH = mos.HALF_VIA + mos.M2_VIA_DIR
ROW_GAP = 300          # met2 bus to met2 bus between the rows


@dataclass(frozen=True)
class PairSizes:
    device: str
    w: float
    l: float
    pattern: tuple = ("ABBA", "BAAB")

    def validate(self):
        info = tech.device(self.device)
        mos.check_gate(self.w, self.l)
        if info["polarity"] != "p":
            raise tech.RuleError(f"the pair is drawn in an n-well ring; {self.device} is not a pfet")
        rows = self.pattern
        if len(rows) != 2 or any(not isinstance(row, str) for row in rows):
            raise tech.RuleError(f"pattern {rows!r} must be two strings of A and B")
        if len(rows[0]) != len(rows[1]) or not rows[0]:
            raise tech.RuleError(f"pattern {rows!r} needs two rows of equal, non-zero length")
        letters = "".join(rows)
        if set(letters) - set("AB"):
            raise tech.RuleError(f"pattern {rows!r} may hold only A and B")
        if any(set(row) != set("AB") for row in rows):
            raise tech.RuleError(f"pattern {rows!r} needs both A and B in each row")
        if letters.count("A") != letters.count("B"):
            raise tech.RuleError(f"pattern {rows!r} gives A and B unequal unit counts")
        mos.check_row(len(rows[0]))

    @property
    def fingers_a_side(self):
        return 2 * "".join(self.pattern).count("A")


def _row(layout, name, sides, w_nm, l_nm, polarity):
    """One row: a dummy, two-finger units contacted on their side, a dummy.

    Top-side straps and buses run out to the left, bottom-side ones to
    the right, so that a copy turned by 180 degrees meets the same columns.
    """
    drawing = Drawing(layout, name)
    row = mos.unit_row(drawing, len(sides), w_nm, l_nm, polarity)
    width = row.width

    # sources: on a met2 track across the middle
    via_low, via_high = mos.source_vias(drawing, row, w_nm)
    m2_enc = rule_nm("met2.enc_via")
    track = Box(-SOURCE_COLUMN - COLUMN_REACH, via_low - m2_enc,
                width + SOURCE_COLUMN + COLUMN_REACH, via_high + m2_enc)
    drawing.box("met2", track)

    # units
    licons = {"top": [], "bottom": []}
    drain_vias = {"top": [], "bottom": []}
    for number, side in enumerate(sides):
        first, fingers = row.unit_fingers(number)
        licons[side] += mos.gate_contacts(drawing, fingers, w_nm, side)
        for x1, x2 in fingers:
            if side == "top":
                drawing.box("poly", Box(x1, -rule_nm("poly.endcap"), x2, w_nm + mos.BAR_HIGH))
            else:
                drawing.box("poly", Box(x1, -mos.BAR_HIGH, x2, w_nm + rule_nm("poly.endcap")))
        drain = first + 1
        drain_vias[side].append(mos.strip_to_bus(drawing, row.centres[drain], w_nm,
                                                 row.mcon_columns[drain], side))

    straps = {}
    buses = {}
    for side in ("top", "bottom"):
        if not licons[side]:
            continue
        c1, c2 = mos.side_y(w_nm, mos.CONTACT_LOW, mos.CONTACT_HIGH, side)
        b1, b2 = mos.side_y(w_nm, mos.BUS_LOW, mos.BUS_HIGH, side)
        last_licon = max(b.x2 for b in licons[side]) + mos.LI_ENC
        first_licon = min(b.x1 for b in licons[side]) - mos.LI_ENC
        last_via = max(v.x2 for v in drain_vias[side]) + mos.M2_VIA_DIR
        first_via = min(v.x1 for v in drain_vias[side]) - mos.M2_VIA_DIR
        if side == "top":
            strap = Box(-GATE_COLUMN - mos.HALF_LICON, c1, last_licon, c2)
            bus = Box(-DRAIN_COLUMN - COLUMN_REACH, b1, last_via, b2)
        else:
            strap = Box(first_licon, c1, width + GATE_COLUMN + mos.HALF_LICON, c2)
            bus = Box(first_via, b1, width + DRAIN_COLUMN + COLUMN_REACH, b2)
        straps[side] = drawing.box("li1", strap)
        buses[side] = drawing.box("met2", bus)
        mos.npc_over(drawing, licons[side])

    mos.tie_end_dummies(drawing, row, w_nm)

    drawing.track = track
    drawing.straps = straps
    drawing.buses = buses
    drawing.width = width
    return drawing


def _column(drawing, x_centre, y1, y2, net):
    box = drawing.box("met1", Box(x_centre - mos.STRIP_HALF, y1, x_centre + mos.STRIP_HALF, y2))
    drawing.port(net, "met1", box)
    return box


def _via_at(drawing, x_centre, feature):
    y = feature.cy - mos.HALF_VIA
    y -= y % 5
    drawing.box("via", Box(x_centre - mos.HALF_VIA, y, x_centre + mos.HALF_VIA, y + rule_nm("via.w")))


def _mcon_at(drawing, x_centre, strap):
    drawing.box("mcon", Box(x_centre - mos.HALF_LICON, strap.y1, x_centre + mos.HALF_LICON, strap.y2))


def common_centroid_pair(layout, device, w, l, pattern=("ABBA", "BAAB"), name=None, ring=True):
    """PMOS input pair in two rows inside an n-well ring.

    Each letter of the pattern is a unit of two fingers around one drain;
    A is the INP device with drain DA, B the INN device with drain DB.
    The lower row is the upper one turned by 180 degrees, so both sides
    see the same wiring when the pattern is point-symmetric.
    """
    sizes = PairSizes(device, w, l, tuple(pattern))
    sizes.validate()
    polarity = tech.device(device)["polarity"]
    w_nm, l_nm = nm(w), nm(l)
    name = name or default_name(sizes)
    top = Drawing(layout, name)
    core = Drawing(layout, f"{name}_core")

    # A units are contacted on the upper side of the upper row and, once
    # the lower row is turned, on the upper side of that row too
    upper_sides = ["top" if unit == "A" else "bottom" for unit in sizes.pattern[0]]
    lower_sides = ["bottom" if unit == "A" else "top" for unit in reversed(sizes.pattern[1])]
    upper = _row(layout, f"{name}_row0", upper_sides, w_nm, l_nm, polarity)
    lower = _row(layout, f"{name}_row1", lower_sides, w_nm, l_nm, polarity)
    width = upper.width

    reach = mos.BUS_HIGH
    lower_dy = 0
    upper_dy = reach + ROW_GAP + reach + w_nm
    core.place(upper, 0, upper_dy)
    core.place(lower, width, lower_dy + w_nm, rotate=True)

    def shifted(box, row):
        if row == "upper":
            return box.moved(0, upper_dy)
        return box.rotated180().moved(width, lower_dy + w_nm)

    # features of each net, in core coordinates
    inp = [shifted(upper.straps["top"], "upper"), shifted(lower.straps["bottom"], "lower")]
    inn = [shifted(upper.straps["bottom"], "upper"), shifted(lower.straps["top"], "lower")]
    da = [shifted(upper.buses["top"], "upper"), shifted(lower.buses["bottom"], "lower")]
    db = [shifted(upper.buses["bottom"], "upper"), shifted(lower.buses["top"], "lower")]
    tracks = [shifted(upper.track, "upper"), shifted(lower.track, "lower")]

    def span(features):
        return (min(f.y1 for f in features) - mos.M1_VIA_DIR,
                max(f.y2 for f in features) + mos.M1_VIA_DIR)

    for x, features, net, kind in ((-DRAIN_COLUMN, da, "DA", "via"),
                                   (width + DRAIN_COLUMN, db, "DB", "via"),
                                   (-GATE_COLUMN, inp, "INP", "mcon"),
                                   (width + GATE_COLUMN, inn, "INN", "mcon"),
                                   (-SOURCE_COLUMN, tracks, "S", "via"),
                                   (width + SOURCE_COLUMN, tracks, "S", "via")):
        y1, y2 = span(features)
        if kind == "mcon":
            y1 += mos.M1_VIA_DIR - mos.M1_MCON_DIR
            y2 -= mos.M1_VIA_DIR - mos.M1_MCON_DIR
        _column(core, x, y1, y2, net)
        for feature in features:
            if kind == "via":
                _via_at(core, x, feature)
            else:
                _mcon_at(core, x, feature)

    ports = top.place(core)
    if ring:
        guard = ring_around(layout, "nwell", core, f"{name}_ring")
        ports += top.place(guard)
    top.ports = ports
    top.sizes = sizes
    return top


def default_name(sizes):
    def text(value):
        return f"{value:g}".replace(".", "p")
    return f"pair_w{text(sizes.w)}_l{text(sizes.l)}_u{len(sizes.pattern[0])}"
