# ------------------------------------------------------------------
# primitives/interdigitated.py  Interdigitated arrays and current mirrors
# ------------------------------------------------------------------
from dataclasses import dataclass

from apposedpairs import tech
from apposedpairs.primitives import mos
from apposedpairs.primitives.drawing import Box, Drawing, ceil5, nm, rule_nm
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


def interdigitated_array(layout, device, w, l, pattern, diode="", name=None, ring=True):
    """Devices of a common gate G and source S interleaved along one row.

    Each letter of the pattern is a unit of two fingers around one drain,
    so a device's finger count is twice its letters.  Each drain runs on
    its own met2 track below the row; the diode device, when named, has
    its drain tied to G.
    """
    sizes = ArraySizes(device, w, l, pattern, diode)
    sizes.validate()
    polarity = tech.device(device)["polarity"]
    w_nm, l_nm = nm(w), nm(l)
    name = name or f"array_{pattern.lower()}"
    top = Drawing(layout, name)
    core = Drawing(layout, f"{name}_core")

    row = mos.unit_row(core, len(pattern), w_nm, l_nm, polarity)
    width = row.width

    # sources on a met2 track across the middle
    via_w, m2_enc = rule_nm("via.w"), rule_nm("met2.enc_via")
    via_low, via_high = mos.source_vias(core, row, w_nm)
    source = core.box("met2", Box(row.centres[0] - mos.HALF_VIA - mos.M2_VIA_DIR, via_low - m2_enc,
                                  width + COLUMN_REACH, via_high + m2_enc))
    core.port("S", "met2", source)

    # units: gates above, drains down to their device's track
    tracks = {letter: index for index, letter in enumerate(sizes.devices)}
    licons, drain_vias = [], {letter: [] for letter in sizes.devices}
    for number, letter in enumerate(pattern):
        first, fingers = row.unit_fingers(number)
        licons += mos.gate_contacts(core, fingers, w_nm, "top")
        for x1, x2 in fingers:
            core.box("poly", Box(x1, -rule_nm("poly.endcap"), x2, w_nm + mos.BAR_HIGH))
        drain = first + 1
        offset = tracks[letter] * TRACK_PITCH
        via_y = -(mos.BUS_VIA_HIGH + offset)
        centre = row.centres[drain]
        via = core.box("via", Box(centre - mos.HALF_VIA, via_y, centre + mos.HALF_VIA, via_y + via_w))
        core.box("met1", Box(centre - mos.STRIP_HALF, via.y1 - mos.M1_VIA_DIR,
                             centre + mos.STRIP_HALF, row.mcon_columns[drain][-1].y2 + mos.M1_MCON_DIR))
        drain_vias[letter].append(via)

    c1, c2 = mos.side_y(w_nm, mos.CONTACT_LOW, mos.CONTACT_HIGH, "top")
    strap = core.box("li1", Box(-GATE_COLUMN - mos.HALF_LICON, c1,
                                max(b.x2 for b in licons) + mos.LI_ENC, c2))
    mos.npc_over(core, licons)

    # gate column, with the diode's drain track brought to it
    lowest = strap.y1
    for letter in sizes.devices:
        vias = drain_vias[letter]
        y1, y2 = vias[0].y1 - m2_enc, vias[0].y2 + m2_enc
        if letter == diode:
            track = core.box("met2", Box(-GATE_COLUMN - COLUMN_REACH, y1,
                                         max(v.x2 for v in vias) + mos.M2_VIA_DIR, y2))
            core.box("via", Box(-GATE_COLUMN - mos.HALF_VIA, vias[0].y1,
                                -GATE_COLUMN + mos.HALF_VIA, vias[0].y2))
            lowest = vias[0].y1 - mos.M1_VIA_DIR
        else:
            track = core.box("met2", Box(min(v.x1 for v in vias) - mos.M2_VIA_DIR, y1,
                                         width + COLUMN_REACH, y2))
            core.port(drain_net(letter, sizes), "met2", track)
    core.box("mcon", Box(-GATE_COLUMN - mos.HALF_LICON, strap.y1, -GATE_COLUMN + mos.HALF_LICON,
                         strap.y2))
    # the column reaches down at least far enough to meet met1.area
    height = ceil5(tech.rule("met1.area") * 1e6 / (2 * mos.STRIP_HALF)) + 5
    least = strap.y2 + mos.M1_MCON_DIR - height
    column = core.box("met1", Box(-GATE_COLUMN - mos.STRIP_HALF, min(lowest, least, strap.y1 - mos.M1_MCON_DIR),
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
