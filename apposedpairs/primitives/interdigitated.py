# ------------------------------------------------------------------
# primitives/interdigitated.py  Interdigitated arrays and current mirrors
# ------------------------------------------------------------------
from dataclasses import dataclass

from apposedpairs import tech
from apposedpairs.primitives import mos
from apposedpairs.primitives.drawing import Box, Drawing, nm, rule_nm
from apposedpairs.primitives.guard_ring import ring_around

TRACK_PITCH = 2 * (mos.HALF_VIA + rule_nm("met2.enc_via")) + rule_nm("met2.space")
GATE_COLUMN = 655          # gate column centre, left of the diffusion (nm)
COLUMN_REACH = mos.HALF_VIA + mos.M2_VIA_DIR
RING_OF = {"n": "psub", "p": "nwell"}


@dataclass(frozen=True)
class ArraySizes:
    device: str
    w: float
    l: float
    pattern: str
    diode: str = ""

    def validate(self):
        tech.device(self.device)
        mos.check_gate(self.w, self.l)
        if not isinstance(self.pattern, str) or not self.pattern:
            raise tech.RuleError(f"pattern {self.pattern!r} must be a non-empty string of letters")
        if not all("A" <= letter <= "Z" for letter in self.pattern):
            raise tech.RuleError(f"pattern {self.pattern!r} may hold only capital letters")
        if len(set(self.pattern)) < 2:
            raise tech.RuleError(f"pattern {self.pattern!r} needs at least two devices")
        mos.check_row(len(self.pattern))
        if not isinstance(self.diode, str):
            raise tech.RuleError(f"diode {self.diode!r} must be a device letter or empty")
        if self.diode and self.diode not in self.pattern:
            raise tech.RuleError(f"diode {self.diode!r} is not a device of pattern {self.pattern!r}")

    @property
    def devices(self):
        return sorted(set(self.pattern))

    def fingers(self, letter):
        return 2 * self.pattern.count(letter)


def drain_net(letter, sizes):
    return "G" if letter == sizes.diode else f"D{letter}"


def _track_via(drawing, x_centre, track):
    """Via onto the numbered met2 track below the row, track 0 the nearest."""
    y = -(mos.BUS_VIA_HIGH + track * TRACK_PITCH)
    return drawing.box("via", Box(x_centre - mos.HALF_VIA, y, x_centre + mos.HALF_VIA, y + rule_nm("via.w")))


def _strip(drawing, x_centre, y1, y2):
    return drawing.box("met1", Box(x_centre - mos.STRIP_HALF, y1, x_centre + mos.STRIP_HALF, y2))


def _drain_contact(drawing, x_centre, w_nm, side):
    """One licon at the end of a drain strip, under an li1 pad and an mcon; returns both."""
    edge = rule_nm("licon.diff_enc")
    y1 = edge if side == "bottom" else w_nm - edge - mos.LICON
    cut = Box(x_centre - mos.HALF_LICON, y1, x_centre + mos.HALF_LICON, y1 + mos.LICON)
    drawing.box("licon", cut)
    # 5 nm over li1.area, which the plain enclosure meets only exactly
    pad = drawing.box("li1", Box(cut.x1, cut.y1 - mos.LI_ENC, cut.x2, cut.y2 + mos.LI_ENC + 5))
    return pad, [drawing.box("mcon", cut)] if side == "bottom" else []


def contact_row(drawing, pattern, diode, w_nm, l_nm, polarity):
    """mos.unit_row with each drain contacted once, at the end facing its wiring.

    Sources keep their full contact column.  A full drain column beside the
    unit's own gate fingers was most of an output's coupling to G after
    extraction, so an output drain has one contact at its lower end and
    the diode's drain one at its upper end, below the gate strap.
    """
    count = 2 * len(pattern) + 2
    strips, polys = mos.finger_plan(count, l_nm)
    centres = [mos.strip_centre(strip, index, count) for index, strip in enumerate(strips)]
    width = strips[-1][1]
    diff_box = Box(0, 0, width, w_nm)
    drawing.box("diff", diff_box)
    mos.wells_and_implants(drawing, polarity, diff_box)
    lis, mcon_columns = [], []
    for index, centre in enumerate(centres):
        if index % 2 == 0 and 0 < index < count:
            side = "top" if pattern[index // 2 - 1] == diode else "bottom"
            li_box, mcons = _drain_contact(drawing, centre, w_nm, side)
        else:
            li_box, mcons = mos.sd_contacts(drawing, centre, w_nm)
        lis.append(li_box)
        mcon_columns.append(mcons)
    return mos.UnitRow(count, strips, polys, centres, width, lis, mcon_columns)


def interdigitated_array(layout, device, w, l, pattern, diode="", name=None, ring=True):
    """Devices of a common gate G and source S interleaved along one row.

    Each letter of the pattern is a unit of two fingers around one drain,
    so a device's finger count is twice its letters.  Below the row lie a
    source track and then one met2 drain track for each output device.
    The diode device, when named, has its drains taken up to the gate
    strap instead, so no output drain runs beside or across a gate net.
    """
    sizes = ArraySizes(device, w, l, pattern, diode)
    sizes.validate()
    polarity = tech.device(device)["polarity"]
    w_nm, l_nm = nm(w), nm(l)
    name = name or f"array_{pattern.lower()}"
    top = Drawing(layout, name)
    core = Drawing(layout, f"{name}_core")

    row = contact_row(core, pattern, diode, w_nm, l_nm, polarity)
    width = row.width

    # sources on a met2 track across the middle
    m2_enc = rule_nm("met2.enc_via")
    via_low, via_high = mos.source_vias(core, row, w_nm)
    source = core.box("met2", Box(row.centres[0] - mos.HALF_VIA - mos.M2_VIA_DIR, via_low - m2_enc,
                                  width + COLUMN_REACH, via_high + m2_enc))
    core.port("S", "met2", source)

    # units: gates above, output drains down to their tracks
    outputs = [letter for letter in sizes.devices if letter != diode]
    tracks = {letter: index + 1 for index, letter in enumerate(outputs)}
    licons, diode_drains = [], []
    drain_vias = {letter: [] for letter in outputs}
    for number, letter in enumerate(pattern):
        first, fingers = row.unit_fingers(number)
        licons += mos.gate_contacts(core, fingers, w_nm, "top")
        for x1, x2 in fingers:
            core.box("poly", Box(x1, -rule_nm("poly.endcap"), x2, w_nm + mos.BAR_HIGH))
        drain = first + 1
        if letter == diode:
            diode_drains.append(drain)
            continue
        via = _track_via(core, row.centres[drain], tracks[letter])
        _strip(core, row.centres[drain], via.y1 - mos.M1_VIA_DIR,
               row.mcon_columns[drain][-1].y2 + mos.M1_MCON_DIR)
        drain_vias[letter].append(via)

    c1, c2 = mos.side_y(w_nm, mos.CONTACT_LOW, mos.CONTACT_HIGH, "top")
    strap = core.box("li1", Box(-GATE_COLUMN - mos.HALF_LICON, c1,
                                max(b.x2 for b in licons) + mos.LI_ENC, c2))
    mos.npc_over(core, licons)

    # diode drains up to the gate strap
    for drain in diode_drains:
        pad = row.lis[drain]
        core.box("li1", Box(pad.x1, pad.y1, pad.x2, strap.y2))

    # source track under the units, between their gates and the output tracks
    # It ends at the outer source strips of the units and leaves the dummies
    # free, so a router can still land on the drain tracks past the row.
    ends = []
    for index in (1, row.count - 1):
        centre = row.centres[index]
        via = _track_via(core, centre, 0)
        _strip(core, centre, via.y1 - mos.M1_VIA_DIR, row.mcon_columns[index][-1].y2 + mos.M1_MCON_DIR)
        ends.append(via)
    core.box("met2", Box(ends[0].x1 - mos.M2_VIA_DIR, ends[0].y1 - m2_enc,
                         ends[1].x2 + mos.M2_VIA_DIR, ends[0].y2 + m2_enc))

    # output drain tracks, out to the right edge
    for letter in outputs:
        vias = drain_vias[letter]
        track = core.box("met2", Box(min(v.x1 for v in vias) - mos.M2_VIA_DIR, vias[0].y1 - m2_enc,
                                     width + COLUMN_REACH, vias[0].y2 + m2_enc))
        core.port(drain_net(letter, sizes), "met2", track)

    # gate column
    # It runs down to the source track's level, so a router always finds
    # several of its rows on the port; a column of met1.area alone can fall
    # between two rows.
    core.box("mcon", Box(-GATE_COLUMN - mos.HALF_LICON, strap.y1, -GATE_COLUMN + mos.HALF_LICON,
                         strap.y2))
    column = core.box("met1", Box(-GATE_COLUMN - mos.STRIP_HALF, ends[0].y1 - mos.M1_VIA_DIR,
                                  -GATE_COLUMN + mos.STRIP_HALF, strap.y2 + mos.M1_MCON_DIR))
    core.port("G", "met1", column)

    mos.tie_end_dummies(core, row, w_nm)

    ports = top.place(core)
    if ring:
        guard = ring_around(layout, RING_OF[polarity], core, f"{name}_ring")
        ports += top.place(guard)
    top.ports = ports
    top.sizes = sizes
    return top


def current_mirror(layout, device, w, l, pattern, reference="A", name=None):
    """A current mirror: the reference device diode-connected, the others its outputs."""
    return interdigitated_array(layout, device, w, l, pattern, diode=reference, name=name)
