# ------------------------------------------------------------------
# primitives/mos.py  Thick-oxide MOS finger device
# ------------------------------------------------------------------
from dataclasses import dataclass

from apposedpairs import tech
from apposedpairs.primitives.drawing import Box, Drawing, cuts, nm, rule_nm

# ------------------------------------------------------------------
# Vertical plan, in nm from the diffusion's lower edge (0) and upper
# edge (W); the lower side is the mirror image of the upper one
# ------------------------------------------------------------------

LICON = rule_nm("licon.w")
BAR_LOW = rule_nm("poly.endcap")
CONTACT_LOW = rule_nm("licon.pdiff_space")
CONTACT_HIGH = CONTACT_LOW + LICON
BAR_HIGH = CONTACT_HIGH + rule_nm("licon.poly_enc")
PAD_LOW = CONTACT_LOW - rule_nm("met1.enc_mcon_dir")
PAD_HIGH = CONTACT_HIGH + rule_nm("met1.enc_mcon_dir")
BUS_LOW = PAD_HIGH + 40
BUS_VIA_LOW = BUS_LOW + rule_nm("met2.enc_via")
BUS_VIA_HIGH = BUS_VIA_LOW + rule_nm("via.w")
BUS_HIGH = BUS_VIA_HIGH + rule_nm("met2.enc_via")
SD_MCON_MARGIN = rule_nm("met1.space") + rule_nm("met1.enc_mcon_dir") - PAD_LOW

# ------------------------------------------------------------------
# Horizontal plan
# ------------------------------------------------------------------

HALF_LICON = LICON // 2
HALF_VIA = rule_nm("via.w") // 2
LI_ENC = rule_nm("li1.enc_licon_dir")
M1_MCON_DIR = rule_nm("met1.enc_mcon_dir")
M1_VIA_DIR = rule_nm("met1.enc_via_dir")
M2_VIA_DIR = rule_nm("met2.enc_via_dir")

SD_INNER = LICON + 2 * rule_nm("licon.gate_space")
SD_END = rule_nm("licon.diff_enc_dir") + LICON + rule_nm("licon.gate_space")
STRIP_HALF = (rule_nm("via.w") + 2 * rule_nm("met1.enc_via")) // 2

assert SD_END >= rule_nm("poly.diff_ext")


def check_gate(w, l):
    """Finger width and length inside the model bins, on the grid."""
    tech.check_size("w", w, "gate.w_min", "gate.w_max")
    tech.check_size("l", l, "gate.l_min", "gate.l_max")


def check_row(units):
    """Fingers of a row of two-finger units against the row limit."""
    limit, source = tech.COUNTS["row.fingers_max"]
    if 2 * units > limit:
        raise tech.RuleError(f"{units} units make {2 * units} fingers, above {limit} ({source})")


@dataclass(frozen=True)
class Sizes:
    device: str
    w: float
    l: float
    nf: int
    dummies: int = 1
    gate: str = "top"

    def validate(self):
        tech.device(self.device)
        check_gate(self.w, self.l)
        if isinstance(self.nf, bool) or not isinstance(self.nf, int) or self.nf < 1:
            raise tech.RuleError(f"nf = {self.nf!r} must be a whole number of fingers, at least 1")
        tech.check_count("nf", self.nf, "row.fingers_max", "fingers")
        if isinstance(self.dummies, bool) or not isinstance(self.dummies, int) \
                or self.dummies not in (0, 1, 2):
            raise tech.RuleError(f"dummies = {self.dummies!r} must be 0, 1 or 2 a side")
        if self.gate not in ("top", "both"):
            raise tech.RuleError(f"gate = {self.gate!r} must be 'top' or 'both'")


# ------------------------------------------------------------------
# Shared pieces
# ------------------------------------------------------------------

def finger_plan(count, l_nm):
    """x ranges of the diffusion strips and the poly fingers of one row."""
    pitch = l_nm + SD_INNER
    polys = [(SD_END + index * pitch, SD_END + index * pitch + l_nm) for index in range(count)]
    strips = [(0, SD_END)]
    for index in range(1, count):
        left = polys[index - 1][1]
        strips.append((left, left + SD_INNER))
    strips.append((polys[-1][1], polys[-1][1] + SD_END))
    return strips, polys


def strip_centre(strip, index, count):
    """Centre of the licon column of a strip."""
    offset = rule_nm("licon.gate_space") + LICON // 2
    if index == 0:
        return strip[1] - offset
    if index == count:
        return strip[0] + offset
    return (strip[0] + strip[1]) // 2


def sd_contacts(drawing, x_centre, w_nm):
    """licon, li1 and mcon column on one diffusion strip; returns the li1 box."""
    column = Box(x_centre - HALF_LICON, rule_nm("licon.diff_enc"), x_centre + HALF_LICON,
                 w_nm - rule_nm("licon.diff_enc"))
    licons = cuts(drawing, "licon", column, LICON, rule_nm("licon.space"))
    li_box = Box(x_centre - HALF_LICON, licons[0].y1 - LI_ENC,
                 x_centre + HALF_LICON, licons[-1].y2 + LI_ENC)
    drawing.box("li1", li_box)
    mcon_area = Box(x_centre - HALF_LICON, max(li_box.y1, SD_MCON_MARGIN),
                    x_centre + HALF_LICON, min(li_box.y2, w_nm - SD_MCON_MARGIN))
    mcons = cuts(drawing, "mcon", mcon_area, rule_nm("mcon.w"), rule_nm("mcon.space"))
    return li_box, mcons


def side_y(w_nm, low, high, side):
    """A band of the vertical plan on the upper or the lower side."""
    if side == "top":
        return w_nm + low, w_nm + high
    return -high, -low


def gate_contacts(drawing, fingers, w_nm, side):
    """Poly bar, licons and npc over a group of adjacent fingers."""
    y1, y2 = side_y(w_nm, BAR_LOW, BAR_HIGH, side)
    drawing.box("poly", Box(fingers[0][0], y1, fingers[-1][1], y2))
    c1, c2 = side_y(w_nm, CONTACT_LOW, CONTACT_HIGH, side)
    boxes = []
    for x1, x2 in fingers:
        centre = (x1 + x2) // 2
        centre -= centre % 5
        boxes.append(drawing.box("licon", Box(centre - HALF_LICON, c1, centre + HALF_LICON, c2)))
    return boxes


def npc_over(drawing, licons):
    grow = rule_nm("npc.enc_licon")
    drawing.box("npc", Box(min(b.x1 for b in licons) - grow, min(b.y1 for b in licons) - grow,
                           max(b.x2 for b in licons) + grow, max(b.y2 for b in licons) + grow))


def wells_and_implants(drawing, polarity, diff_box):
    enclosure = rule_nm("implant.enc_diff")
    drawing.box("nsdm" if polarity == "n" else "psdm", diff_box.grown(enclosure))
    if polarity == "n":
        grow = rule_nm("hvntm.enc_ndiff")
        drawing.box("hvntm", diff_box.grown(grow))
        drawing.box("hvi", diff_box.grown(rule_nm("hvi.enc_diff")))
    else:
        well = diff_box.grown(rule_nm("nwell.enc_pdiff_mv"))
        drawing.box("nwell", well)
        drawing.box("hvi", well)


def tie_dummy(drawing, li_box, licon, side):
    """li1 from a dummy's gate licon to the li1 of its outer strip."""
    if side == "top":
        drawing.box("li1", Box(li_box.x1, li_box.y2 - LICON, li_box.x2, licon.y2))
    else:
        drawing.box("li1", Box(li_box.x1, licon.y1, li_box.x2, li_box.y1 + LICON))
    drawing.box("li1", Box(min(li_box.x1, licon.x1), licon.y1 - LI_ENC,
                           max(li_box.x2, licon.x2), licon.y2 + LI_ENC))


def strip_to_bus(drawing, x_centre, w_nm, mcons, side):
    """met1 strip from a strip's mcons out to its bus via; returns the via box."""
    v1, v2 = side_y(w_nm, BUS_VIA_LOW, BUS_VIA_HIGH, side)
    via = drawing.box("via", Box(x_centre - HALF_VIA, v1, x_centre + HALF_VIA, v2))
    if side == "top":
        strip = Box(x_centre - STRIP_HALF, mcons[0].y1 - M1_MCON_DIR,
                    x_centre + STRIP_HALF, v2 + M1_VIA_DIR)
    else:
        strip = Box(x_centre - STRIP_HALF, v1 - M1_VIA_DIR,
                    x_centre + STRIP_HALF, mcons[-1].y2 + M1_MCON_DIR)
    drawing.box("met1", strip)
    return via


# ------------------------------------------------------------------
# Rows of two-finger units
# ------------------------------------------------------------------

@dataclass
class UnitRow:
    """A dummy, two-finger units around one drain each, and a dummy."""
    count: int
    strips: list
    polys: list
    centres: list
    width: int
    lis: list
    mcon_columns: list

    def unit_fingers(self, number):
        first = 1 + 2 * number
        return first, [self.polys[first], self.polys[first + 1]]

    @property
    def source_strips(self):
        return [0] + list(range(1, self.count + 1, 2)) + [self.count]


def unit_row(drawing, units, w_nm, l_nm, polarity):
    """Diffusion, implants and contacted strips of a row of units."""
    count = 2 * units + 2
    strips, polys = finger_plan(count, l_nm)
    centres = [strip_centre(strip, index, count) for index, strip in enumerate(strips)]
    width = strips[-1][1]
    diff_box = Box(0, 0, width, w_nm)
    drawing.box("diff", diff_box)
    wells_and_implants(drawing, polarity, diff_box)
    lis, mcon_columns = [], []
    for centre in centres:
        li_box, mcons = sd_contacts(drawing, centre, w_nm)
        lis.append(li_box)
        mcon_columns.append(mcons)
    return UnitRow(count, strips, polys, centres, width, lis, mcon_columns)


def source_vias(drawing, row, w_nm):
    """met1 and a via from every source strip to mid-height; returns the via row's y range."""
    via_w = rule_nm("via.w")
    low = (w_nm // 2 - HALF_VIA) - (w_nm // 2 - HALF_VIA) % 5
    for index in row.source_strips:
        centre = row.centres[index]
        via = drawing.box("via", Box(centre - HALF_VIA, low, centre + HALF_VIA, low + via_w))
        mcons = row.mcon_columns[index]
        drawing.box("met1", Box(centre - STRIP_HALF,
                                min(mcons[0].y1 - M1_MCON_DIR, via.y1 - M1_VIA_DIR),
                                centre + STRIP_HALF,
                                max(mcons[-1].y2 + M1_MCON_DIR, via.y2 + M1_VIA_DIR)))
    return low, low + via_w


def tie_end_dummies(drawing, row, w_nm):
    """End dummies, the left one contacted below and the right one above."""
    for index, side in ((0, "bottom"), (row.count - 1, "top")):
        x1, x2 = row.polys[index]
        low = -BAR_HIGH if side == "bottom" else -rule_nm("poly.endcap")
        high = w_nm + (BAR_HIGH if side == "top" else rule_nm("poly.endcap"))
        drawing.box("poly", Box(x1, low, x2, high))
        licon = gate_contacts(drawing, [row.polys[index]], w_nm, side)[0]
        npc_over(drawing, [licon])
        tie_dummy(drawing, row.lis[0 if index == 0 else row.count], licon, side)


def bus(drawing, vias, w_nm, side):
    y1, y2 = side_y(w_nm, BUS_LOW, BUS_HIGH, side)
    box = Box(min(v.x1 for v in vias) - M2_VIA_DIR, y1, max(v.x2 for v in vias) + M2_VIA_DIR, y2)
    return drawing.box("met2", box)


# ------------------------------------------------------------------
# MOS finger device
# ------------------------------------------------------------------

def mos_finger(layout, device, w, l, nf, dummies=1, gate="top", name=None):
    """n or p thick-oxide transistor of nf fingers; ports G, D and S.

    Sources and drains alternate from a source on the left.  Drains are
    gathered on a met2 bus above the device and sources on one below.
    Dummy fingers carry the net of the strip they stand beside on every
    terminal, so they conduct nothing.
    """
    sizes = Sizes(device, w, l, nf, dummies, gate)
    sizes.validate()
    polarity = tech.device(device)["polarity"]
    w_nm, l_nm = nm(w), nm(l)
    name = name or default_name(sizes)
    drawing = Drawing(layout, name)

    count = nf + 2 * dummies
    strips, polys = finger_plan(count, l_nm)
    active = list(range(dummies, dummies + nf))
    nets = []
    for index in range(count + 1):
        position = min(max(index, dummies), dummies + nf) - dummies
        nets.append("S" if position % 2 == 0 else "D")

    diff_box = Box(0, 0, strips[-1][1], w_nm)
    drawing.box("diff", diff_box)
    wells_and_implants(drawing, polarity, diff_box)

    # sources and drains
    centres = [strip_centre(strip, index, count) for index, strip in enumerate(strips)]
    lis, mcon_columns = [], []
    for centre in centres:
        li_box, mcons = sd_contacts(drawing, centre, w_nm)
        lis.append(li_box)
        mcon_columns.append(mcons)
    vias = {"S": [], "D": []}
    for index, centre in enumerate(centres):
        side = "top" if nets[index] == "D" else "bottom"
        vias[nets[index]].append(strip_to_bus(drawing, centre, w_nm, mcon_columns[index], side))
    drawing.port("D", "met2", bus(drawing, vias["D"], w_nm, "top"))
    drawing.port("S", "met2", bus(drawing, vias["S"], w_nm, "bottom"))

    # gates
    sides = ["top", "bottom"] if gate == "both" else ["top"]
    active_polys = [polys[index] for index in active]
    gate_licons = []
    for side in sides:
        licons = gate_contacts(drawing, active_polys, w_nm, side)
        gate_licons += licons
        # pads stand where no strip crosses the strap: sources above, drains below
        pad_net = "S" if side == "top" else "D"
        pad_strips = [i for i in range(dummies, dummies + nf + 1) if nets[i] == pad_net]
        c1, c2 = side_y(w_nm, CONTACT_LOW, CONTACT_HIGH, side)
        pads = [Box(centres[i] - HALF_LICON, c1, centres[i] + HALF_LICON, c2) for i in pad_strips]
        x1 = min([b.x1 - LI_ENC for b in licons] + [p.x1 for p in pads])
        x2 = max([b.x2 + LI_ENC for b in licons] + [p.x2 for p in pads])
        drawing.box("li1", Box(x1, c1, x2, c2))
        p1, p2 = side_y(w_nm, PAD_LOW, PAD_HIGH, side)
        for pad in pads:
            drawing.box("mcon", pad)
            metal = drawing.box("met1", Box(pad.x1 - M1_MCON_DIR, p1, pad.x2 + M1_MCON_DIR, p2))
            drawing.port("G", "met1", metal)
    for index in active:
        y1 = -BAR_HIGH if gate == "both" else -rule_nm("poly.endcap")
        drawing.box("poly", Box(polys[index][0], y1, polys[index][1], w_nm + BAR_HIGH))

    # dummies, tied to their outer strip above the diffusion
    dummy_licons = []
    for index in [i for i in range(count) if i not in active]:
        x1, x2 = polys[index]
        drawing.box("poly", Box(x1, -rule_nm("poly.endcap"), x2, w_nm + BAR_HIGH))
        licon = gate_contacts(drawing, [polys[index]], w_nm, "top")[0]
        dummy_licons.append(licon)
        outer = index if index < dummies else index + 1
        tie_dummy(drawing, lis[outer], licon, "top")
    npc_over(drawing, [b for b in gate_licons + dummy_licons if b.y1 > w_nm])
    bottom = [b for b in gate_licons if b.y2 < 0]
    if bottom:
        npc_over(drawing, bottom)
    return drawing


def default_name(sizes):
    def text(value):
        return f"{value:g}".replace(".", "p")
    kind = "nfet" if tech.device(sizes.device)["polarity"] == "n" else "pfet"
    return f"{kind}_w{text(sizes.w)}_l{text(sizes.l)}_nf{sizes.nf}"
