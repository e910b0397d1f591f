# ------------------------------------------------------------------
# tests/test_guard_ring.py  Closed tap rings, their nets and sizes
# ------------------------------------------------------------------
import klayout.db as kdb
import pytest

from apposedpairs import tech
from apposedpairs.checks.guard_ring import allowances, contact_rows
from apposedpairs.primitives.drawing import Box
from apposedpairs.primitives.guard_ring import RING_WIDTH, guard_ring, ring_around
from apposedpairs.primitives.mos import mos_finger
from conftest import flatten, new_layout

INSIDE = Box(0, 0, 6000, 3000)


def holes(region):
    """Merged polygons and the hole boxes of each."""
    found = []
    for polygon in region.merged().each():
        found.append([kdb.Polygon(list(polygon.each_point_hole(index))).bbox()
                      for index in range(polygon.holes())])
    return found


@pytest.mark.parametrize("kind, net", [("psub", "VSS"), ("nwell", "VDD")])
def test_ports(layout, kind, net):
    ring = guard_ring(layout, kind, INSIDE, "ring")
    assert ring.nets() == [net]
    assert len(ring.ports) == 4
    assert {port.layer for port in ring.ports} == {"met1"}
    for port in ring.ports:
        assert port.box.width >= RING_WIDTH and port.box.height >= RING_WIDTH


def test_net_override(layout):
    ring = guard_ring(layout, "nwell", INSIDE, "ring", net="VDDA")
    assert ring.nets() == ["VDDA"]


@pytest.mark.parametrize("kind", ["psub", "nwell"])
def test_ring_closed_around_box(layout, kind):
    ring = guard_ring(layout, kind, INSIDE, "ring")
    tap = holes(flatten(ring, "tap"))
    assert len(tap) == 1 and len(tap[0]) == 1
    hole = tap[0][0]
    assert (hole.left, hole.bottom, hole.right, hole.top) == (0, 0, 6000, 3000)
    assert ring.outer == INSIDE.grown(RING_WIDTH)


@pytest.mark.parametrize("layer", ["li1", "met1"])
def test_straps_closed(layout, layer):
    ring = guard_ring(layout, "psub", INSIDE, "ring")
    strap = holes(flatten(ring, layer))
    assert len(strap) == 1 and len(strap[0]) == 1


def test_nwell_only_on_nwell_ring(layout):
    psub = guard_ring(layout, "psub", INSIDE, "psub_ring")
    nwell = guard_ring(layout, "nwell", INSIDE, "nwell_ring")
    assert flatten(psub, "nwell").is_empty()
    well = flatten(nwell, "nwell").bbox()
    assert well.left < -RING_WIDTH and well.right > 6000 + RING_WIDTH


@pytest.mark.parametrize("kind, device", [("psub", "nfet_g5v0d10v5"), ("nwell", "pfet_g5v0d10v5")])
def test_ring_around_device(layout, kind, device):
    content = mos_finger(layout, device, 2.0, 1.0, 4)
    ring = ring_around(layout, kind, content, "ring", clearance=500)
    body = content.bbox(["diff", "poly", "li1", "met1", "met2"])
    tap = holes(flatten(ring, "tap"))
    assert len(tap) == 1 and len(tap[0]) == 1
    hole = tap[0][0]
    assert (hole.left, hole.bottom, hole.right, hole.top) == \
        (body.x1 - 500, body.y1 - 500, body.x2 + 500, body.y2 + 500)


# ------------------------------------------------------------------
# Contact rows
# ------------------------------------------------------------------

CUT_LAYERS = ("tap", "li1", "met1", "licon", "mcon")


def rows_of(ring):
    layers = {name: flatten(ring, name) for name in CUT_LAYERS}
    polygon = next(layers["tap"].merged().each())
    return layers, contact_rows(layers, polygon, 0.001)


@pytest.mark.parametrize("kind", ["psub", "nwell"])
def test_rows_on_every_side(layout, kind):
    layers, rows = rows_of(guard_ring(layout, kind, INSIDE, "ring"))
    assert rows.problems() == []
    assert rows.counts == {
        ("left", "licon"): 8, ("right", "licon"): 8, ("bottom", "licon"): 17, ("top", "licon"): 17,
        ("left", "mcon"):  8, ("right", "mcon"):  8, ("bottom", "mcon"):  16, ("top", "mcon"):  16,
    }
    assert layers["licon"].count() == 2 * (8 + 17) and layers["mcon"].count() == 2 * (8 + 16)


def test_rows_over_sizes():
    # every interior from the smallest the generator takes up to two mcon pitches more
    widest = {"licon": 0, "mcon": 0}
    for size in range(370, 370 + 2 * 360 + 5, 5):
        # the regions read the ring's layout, which must live while they are used
        ring = guard_ring(new_layout(), "psub", Box(0, 0, size, size), "ring")
        layers, rows = rows_of(ring)
        assert rows.problems() == [], size
        for row in widest:
            bottom = [cut.bbox() for cut in layers[row].each() if cut.bbox().center().y < 0]
            ends = (min(box.left for box in bottom), size - max(box.right for box in bottom))
            widest[row] = max(widest[row], *ends)

    # the end allowance is at most one grid step above the generator's widest end gap
    for row, gap in widest.items():
        allowed = allowances(row, 0.001)[1]
        assert allowed - 5 <= gap <= allowed, row


def test_unknown_kind(layout):
    with pytest.raises(tech.RuleError, match="unknown ring kind 'deep'"):
        guard_ring(layout, "deep", INSIDE, "ring")


def test_interior_too_small(layout):
    with pytest.raises(tech.RuleError, match="too small"):
        guard_ring(layout, "psub", Box(0, 0, 300, 3000), "ring")
