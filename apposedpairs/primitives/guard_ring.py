# ------------------------------------------------------------------
# primitives/guard_ring.py  Closed tap rings strapped in li1 and met1
# ------------------------------------------------------------------
from apposedpairs import tech
from apposedpairs.primitives.drawing import Box, Drawing, cut_line, rule_nm

RING_WIDTH = 340       # licon with 85 nm of tap on each side
CORNER_CLEAR = 100     # keeps cuts of two sides apart at a corner

KINDS = {
    "psub":  {"net": "VSS", "implant": "psdm", "well": False},
    "nwell": {"net": "VDD", "implant": "nsdm", "well": True},
}


def _frame(drawing, layer, outer, width):
    inner = outer.grown(-width)
    drawing.box(layer, Box(outer.x1, outer.y1, outer.x2, inner.y1))
    drawing.box(layer, Box(outer.x1, inner.y2, outer.x2, outer.y2))
    drawing.box(layer, Box(outer.x1, inner.y1, inner.x1, inner.y2))
    drawing.box(layer, Box(inner.x2, inner.y1, outer.x2, inner.y2))


def _side_cuts(drawing, layer, outer, size, space):
    inner = outer.grown(-RING_WIDTH)
    offset = (RING_WIDTH - size) // 2
    for x in cut_line(inner.x1 + CORNER_CLEAR, inner.x2 - CORNER_CLEAR, size, space):
        for y in (outer.y1 + offset, outer.y2 - offset - size):
            drawing.box(layer, Box(x, y, x + size, y + size))
    for y in cut_line(inner.y1 + CORNER_CLEAR, inner.y2 - CORNER_CLEAR, size, space):
        for x in (outer.x1 + offset, outer.x2 - offset - size):
            drawing.box(layer, Box(x, y, x + size, y + size))


def guard_ring(layout, kind, inside, name, net=None):
    """Closed tap ring whose inner edge is the box `inside` (nm)."""
    if kind not in KINDS:
        raise tech.RuleError(f"unknown ring kind {kind!r}; known kinds: psub, nwell")
    spec = KINDS[kind]
    net = net or spec["net"]
    span = 2 * CORNER_CLEAR + rule_nm("licon.w")
    if inside.width < span or inside.height < span:
        raise tech.RuleError(f"ring interior {inside} is too small for one contact a side")
    drawing = Drawing(layout, name)
    outer = inside.grown(RING_WIDTH)

    _frame(drawing, "tap", outer, RING_WIDTH)
    enclosure = rule_nm("implant.enc_diff")
    _frame(drawing, spec["implant"], outer.grown(enclosure), RING_WIDTH + 2 * enclosure)
    if spec["well"]:
        well = outer.grown(rule_nm("nwell.enc_ntap_mv"))
        drawing.box("nwell", well)
        drawing.box("hvi", well)
    else:
        drawing.box("hvi", outer.grown(rule_nm("hvi.enc_diff")))

    _side_cuts(drawing, "licon", outer, rule_nm("licon.w"), rule_nm("licon.space"))
    _frame(drawing, "li1", outer, RING_WIDTH)
    _side_cuts(drawing, "mcon", outer, rule_nm("mcon.w"), rule_nm("mcon.space"))
    _frame(drawing, "met1", outer, RING_WIDTH)

    inner = outer.grown(-RING_WIDTH)
    for box in (Box(outer.x1, outer.y1, outer.x2, inner.y1),
                Box(outer.x1, inner.y2, outer.x2, outer.y2),
                Box(outer.x1, outer.y1, inner.x1, outer.y2),
                Box(inner.x2, outer.y1, outer.x2, outer.y2)):
        drawing.port(net, "met1", box)
    drawing.outer = outer
    return drawing


def ring_around(layout, kind, content, name, clearance=500, net=None):
    """A ring around every shape of a drawing, `clearance` nm away."""
    body = content.bbox([layer for layer in tech.LAYERS
                         if layer not in ("nwell", "hvi", "hvntm", "nsdm", "psdm", "npc")])
    return guard_ring(layout, kind, body.grown(clearance), name, net)
