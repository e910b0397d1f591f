# ------------------------------------------------------------------
# tests/test_drawing.py  Boxes, ports, placement and cut arrays
# ------------------------------------------------------------------
import pytest

from apposedpairs import tech
from apposedpairs.primitives.drawing import Box, Drawing, Port, cut_count, cut_line, cuts, nm


def test_nm():
    assert nm(0.42) == 420
    assert nm(2.0) == 2000
    with pytest.raises(tech.RuleError, match=r"x\.1b"):
        nm(1.003)


def test_box_geometry():
    box = Box(0, 10, 100, 50)
    assert (box.width, box.height, box.cx, box.cy) == (100, 40, 50, 30)
    assert box.grown(5) == Box(-5, 5, 105, 55)
    assert box.moved(10, -10) == Box(10, 0, 110, 40)
    assert box.rotated180() == Box(-100, -50, 0, -10)
    assert box.union(Box(200, 0, 210, 5)) == Box(0, 0, 210, 50)
    assert box.um() == (0.0, 0.01, 0.1, 0.05)
    with pytest.raises(ValueError):
        Box(10, 0, 0, 10)


def test_drawing_refuses_bad_boxes(layout):
    drawing = Drawing(layout, "cell")
    with pytest.raises(tech.RuleError, match=r"x\.1b"):
        drawing.box("met1", Box(0, 0, 143, 200))
    with pytest.raises(ValueError):
        drawing.box("met1", Box(0, 0, 0, 200))
    with pytest.raises(ValueError):
        Drawing(layout, "cell")


def test_ports_and_nets(layout):
    drawing = Drawing(layout, "cell")
    drawing.port("B", "met1", Box(0, 0, 200, 200))
    drawing.port("A", "met2", Box(0, 0, 200, 200))
    drawing.port("A", "met1", Box(400, 0, 600, 200))
    assert drawing.nets() == ["A", "B"]
    assert [port.layer for port in drawing.ports_of("A")] == ["met2", "met1"]


def test_place_moves_and_turns_ports(layout):
    child = Drawing(layout, "child")
    child.box("met1", Box(0, 0, 300, 200))
    child.port("X", "met1", Box(0, 0, 300, 200))
    parent = Drawing(layout, "parent")

    moved = parent.place(child, 1000, 500, prefix="left_")
    turned = parent.place(child, 1000, 500, rotate=True)
    assert moved[0].net == "left_X" and moved[0].box == Box(1000, 500, 1300, 700)
    assert turned[0].net == "X" and turned[0].box == Box(700, 300, 1000, 500)
    assert parent.bbox(["met1"]) == Box(700, 300, 1300, 700)
    with pytest.raises(tech.RuleError, match=r"x\.1b"):
        parent.place(child, 3, 0)


def test_label_only_on_metal(layout):
    drawing = Drawing(layout, "cell")
    drawing.label(Port("G", "met1", Box(0, 0, 200, 200)))
    texts = list(drawing.cell.shapes(drawing.layer("met1.label")).each())
    assert [shape.text_string for shape in texts] == ["G"]
    assert drawing.cell.shapes(drawing.layer("met1.pin")).size() == 1
    with pytest.raises(tech.RuleError, match="not on metal"):
        drawing.label(Port("G", "poly", Box(0, 0, 200, 200)))


# ------------------------------------------------------------------
# Cut arrays
# ------------------------------------------------------------------

def test_cut_count():
    assert cut_count(100, 170, 170) == 0
    assert cut_count(170, 170, 170) == 1
    assert cut_count(1000, 170, 170) == 3


def test_cut_line_centred_on_grid():
    lines = cut_line(0, 1000, 170, 170)
    assert lines == [75, 415, 755]
    assert lines[0] - 0 == 1000 - (lines[-1] + 170)
    assert all(edge % 5 == 0 for edge in cut_line(3, 1007, 170, 170))
    assert cut_line(0, 100, 170, 170) == []


def test_cuts_fill_or_refuse(layout):
    drawing = Drawing(layout, "cell")
    boxes = cuts(drawing, "licon", Box(0, 0, 300, 1000), 170, 170)
    assert len(boxes) == 3
    assert all(box.width == box.height == 170 for box in boxes)
    across = cuts(drawing, "mcon", Box(0, 2000, 1000, 2300), 170, 190, along="x")
    assert len({box.y1 for box in across}) == 1 and len(across) == 3
    with pytest.raises(tech.RuleError, match="no licon cut fits"):
        cuts(drawing, "licon", Box(0, 0, 300, 100), 170, 170)


@pytest.mark.parametrize("gap, near", [(139, True), (140, False)])
def test_box_near_at_the_spacing(gap, near):
    first = Box(0, 0, 100, 100)
    for second in (Box(100 + gap, 0, 300, 100), Box(0, 100 + gap, 100, 300)):
        assert first.near(second, 140) is near
        assert second.near(first, 140) is near


def test_box_near_counts_overlap():
    assert Box(0, 0, 100, 100).near(Box(50, 50, 60, 60), 0)
    assert not Box(0, 0, 100, 100).near(Box(100, 0, 200, 100), 0)
