# ------------------------------------------------------------------
# primitives/resistor_array.py  Row of res_xhigh_po strips
# ------------------------------------------------------------------
import re

from apposedpairs import netlist, tech
from apposedpairs.primitives.drawing import Box, Drawing, cut_line, cuts, nm, rule_nm
from apposedpairs.primitives.guard_ring import RING_WIDTH, guard_ring

CONNECTIONS = ("series", "parallel")
TERMINALS = ("P", "N")

# ------------------------------------------------------------------
# Strip plan, in nm along the strip from the body's ends
# ------------------------------------------------------------------
# The body (l) runs between the inner edges of the two contact slots,
# which is where Magic's GDS output ends the 66/13 marker and what its
# extraction reports as l.  Magic reads each head as an xpc contact
# that reaches CONTACT_ENC into the body, so li1 is drawn to match.

CONTACT_W = rule_nm("xres.contact_w")
CONTACT_L = rule_nm("xres.contact_l")
CONTACT_ENC = rule_nm("xres.contact_enc")
CONTACT_SPACE = rule_nm("xres.contact_space")
HEAD = CONTACT_L + CONTACT_ENC
SPACE = rule_nm("xres.space")
M1_MCON_DIR = rule_nm("met1.enc_mcon_dir")

# Ring clearance from the strips: poly.9 to the tap, and psdm.1
# between the array's implant and the ring's
CLEARANCE = max(rule_nm("xres.diff_space"),
                rule_nm("psdm.enc_xres") + rule_nm("implant.space") + rule_nm("implant.enc_diff"))


# ------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------

def check(w, l, units, connection, dummies=0):
    """Refuse sizes the kit or the drawing does not allow."""
    tech.check_size("w", w, "xres.w_min", "xres.w_max")
    tech.xres_model(w)
    tech.check_size("l", l, "xres.l_min", "xres.l_max")
    if isinstance(units, bool) or not isinstance(units, int) or units < 1:
        raise tech.RuleError(f"units = {units!r} must be a whole number of strips, at least 1")
    tech.check_count("units", units, "xres.units_max", "strips")
    if not isinstance(connection, str) or connection not in CONNECTIONS:
        raise tech.RuleError(f"connection = {connection!r} is unknown; "
                             f"known connections: {', '.join(CONNECTIONS)}")
    if isinstance(dummies, bool) or not isinstance(dummies, int) or dummies < 0:
        raise tech.RuleError(f"dummies = {dummies!r} must be a whole number of strips a side, "
                             "0 or more")
    tech.check_count("dummies", dummies, "xres.dummies_max", "strips a side")


def _check_net(body_net):
    if not isinstance(body_net, str) or not body_net or body_net in TERMINALS \
            or re.fullmatch(r"chain\d+", body_net):
        raise tech.RuleError(f"body_net = {body_net!r} must be a net name other than P, N "
                             "and the chain nets")


# ------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------

def _number(value):
    return f"{value:g}"


def schematic(name, w, l, units, connection, body_net="VSS"):
    """Subcircuit with ports P, N and the body net, one instance a unit.

    Each unit is the kit's width-specific subcircuit, which takes l
    alone.  Dummy strips are left out, because LVS drops a resistor
    whose ends are shorted.
    """
    check(w, l, units, connection)
    _check_net(body_net)
    if connection == "series":
        nets = ["P", *[f"chain{index}" for index in range(1, units)], "N"]
        ends = list(zip(nets, nets[1:]))
    else:
        ends = [("P", "N")] * units
    return netlist.render("resistor_array.spice.j2", name=name, model=tech.xres_model(w),
                          w=_number(w), l=_number(l), connection=connection, body=body_net,
                          ends=ends)


# ------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------

def _strip(drawing, body):
    """Poly, marker, contact slots and li1 of one strip; returns the two head li1 boxes."""
    drawing.box("poly", Box(body.x1, body.y1 - HEAD, body.x2, body.y2 + HEAD))
    drawing.box("polyres", body)
    slots = cut_line(body.x1 + CONTACT_ENC, body.x2 - CONTACT_ENC, CONTACT_W, CONTACT_SPACE)
    if not slots:
        raise tech.RuleError(f"no resistor contact fits across a {body.width} nm strip (licon.1b)")
    heads = []
    for y1, y2 in ((body.y1 - CONTACT_L, body.y1), (body.y2, body.y2 + CONTACT_L)):
        for x in slots:
            drawing.box("licon", Box(x, y1, x + CONTACT_W, y2))
        heads.append(drawing.box("li1", Box(body.x1, y1 - CONTACT_ENC, body.x2, y2 + CONTACT_ENC)))
    return heads


def _pad(drawing, head):
    """mcon column and met1 pad over a head; returns the pad."""
    area = head.grown(0, -M1_MCON_DIR)
    mcons = cuts(drawing, "mcon", area, rule_nm("mcon.w"), rule_nm("mcon.space"))
    return drawing.box("met1", Box(head.x1, mcons[0].y1 - M1_MCON_DIR,
                                   head.x2, mcons[-1].y2 + M1_MCON_DIR))


def _implants(drawing, poly):
    """One psdm, npc and urpm box over the whole row."""
    drawing.box("psdm", poly.grown(rule_nm("psdm.enc_xres")))
    drawing.box("npc", poly.grown(rule_nm("npc.enc_xres")))
    marker = poly.grown(rule_nm("urpm.enc_xres"))
    least = rule_nm("urpm.w")
    dx = max(0, least - marker.width)
    dy = max(0, least - marker.height)
    dx += dx % 10
    dy += dy % 10
    drawing.box("urpm", Box(marker.x1 - dx // 2, marker.y1 - dy // 2,
                            marker.x2 + dx // 2, marker.y2 + dy // 2))


def resistor_array(layout, w, l, units, connection, dummies, name, body_net="VSS"):
    """Row of res_xhigh_po strips in a p-tap ring; ports P, N and body_net.

    Strips stand side by side, `dummies` of them at each end of the row.
    Series units are chained by met1 at alternating ends from P at the
    bottom of the first unit.  Parallel units have every bottom head on
    P and every top head on N.  Both heads of every dummy are tied by
    li1 to the ring, which taps the substrate (the resistor's third
    terminal) for body_net.
    """
    check(w, l, units, connection, dummies)
    _check_net(body_net)
    drawing = Drawing(layout, name)
    width, length = nm(w), nm(l)
    count = units + 2 * dummies
    bodies = [Box(index * (width + SPACE), 0, index * (width + SPACE) + width, length)
              for index in range(count)]
    heads = [_strip(drawing, body) for body in bodies]
    poly = Box(bodies[0].x1, -HEAD, bodies[-1].x2, length + HEAD)
    _implants(drawing, poly)

    # units
    active = range(dummies, dummies + units)
    pads = {index: [_pad(drawing, head) for head in heads[index]] for index in active}
    first, last = dummies, dummies + units - 1
    if connection == "series":
        for index in range(first, last):
            end = 1 if (index - first) % 2 == 0 else 0
            left, right = pads[index][end], pads[index + 1][end]
            drawing.box("met1", Box(left.x1, left.y1, right.x2, left.y2))
        drawing.port("P", "met1", pads[first][0])
        drawing.port("N", "met1", pads[last][1 if units % 2 else 0])
    else:
        for end, net in ((0, "P"), (1, "N")):
            left, right = pads[first][end], pads[last][end]
            drawing.port(net, "met1", drawing.box("met1", Box(left.x1, left.y1, right.x2, left.y2)))

    # substrate ring and dummy ties
    inside = poly.grown(CLEARANCE)
    ring = guard_ring(layout, "psub", inside, f"{name}_ring", net=body_net)
    drawing.ports += drawing.place(ring)
    reach = RING_WIDTH // 2
    if dummies:
        for end in (0, 1):
            low, high = heads[dummies - 1][end], heads[count - dummies][end]
            drawing.box("li1", Box(inside.x1 - reach, low.y1, low.x2, low.y2))
            drawing.box("li1", Box(high.x1, high.y1, inside.x2 + reach, high.y2))
    return drawing
