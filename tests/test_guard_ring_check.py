# ------------------------------------------------------------------
# tests/test_guard_ring_check.py  Guard-ring check on built pairs
# ------------------------------------------------------------------
import klayout.db as kdb
import pytest

from apposedpairs.build import label_ports
from apposedpairs.checks.centroid import CheckError
from apposedpairs.checks.guard_ring import check, main
from apposedpairs.primitives.common_centroid import common_centroid_pair
from apposedpairs.primitives.drawing import Box, Drawing
from apposedpairs.primitives.guard_ring import guard_ring, ring_around
from conftest import CASES, new_layout

PFET = "pfet_g5v0d10v5"
DESIGN = CASES / "pair_design.toml"
RING = '[[ring]]\ngroup = "input_pair"\nsupply = "{supply}"\ngates = {gates}\n'


# ------------------------------------------------------------------
# Layouts
# ------------------------------------------------------------------

def pair(ring="nwell", net=None, labelled=True):
    """Labelled pair_w2_l1_u4 with a ring of a given kind and net, or none."""
    layout = new_layout()
    if ring == "nwell" and net is None:
        top = common_centroid_pair(layout, PFET, 2.0, 1.0, name="pair")
    else:
        top = common_centroid_pair(layout, PFET, 2.0, 1.0, name="pair", ring=False)
        if ring:
            placed = top.place(ring_around(layout, ring, top, "pair_ring", net=net))
            if labelled:
                top.ports += placed
    label_ports(top)
    return top


def cut(drawing, layers, side="right"):
    """A 400 nm gap across one side of the ring cell, on the given layers."""
    cell = drawing.layout.cell(f"{drawing.name}_ring")
    tap = kdb.Region(cell.begin_shapes_rec(drawing.layer("tap"))).bbox()
    middle = tap.center()
    if side == "right":
        gap = kdb.Box(tap.right - 1000, middle.y - 200, tap.right + 1000, middle.y + 200)
    else:
        gap = kdb.Box(middle.x - 200, tap.top - 1000, middle.x + 200, tap.top + 1000)
    for layer in layers:
        index = drawing.layer(layer)
        kept = kdb.Region(cell.shapes(index)) - kdb.Region(gap)
        cell.shapes(index).clear()
        cell.shapes(index).insert(kept)
    return drawing


def written(drawing, path):
    drawing.write(path)
    return path


def ring_design(path, supply="VDD", gates='["INP", "INN"]', extra=""):
    path.write_text(RING.format(supply=supply, gates=gates) + extra)
    return path


def only(results):
    assert len(results) == 1
    return results[0]


def failure(gds, design):
    result = only(check(gds, design))
    assert not result.passed
    return " ".join(result.failures)


# ------------------------------------------------------------------
# Closed rings
# ------------------------------------------------------------------

@pytest.fixture(scope="module")
def normal(tmp_path_factory):
    return written(pair(), tmp_path_factory.mktemp("ring") / "pair.gds")


def test_pair_in_its_ring(normal, capsys):
    result = only(check(normal, DESIGN))
    assert result.passed
    assert result.gates == 16
    assert result.chosen.net == "VDD" and result.chosen.kind == "ntap"
    assert main([str(normal), str(DESIGN)]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "guard_ring: PASS"


def test_gates_from_group(normal, tmp_path):
    path = tmp_path / "design.toml"
    path.write_text(DESIGN.read_text().replace('gates  = ["INP", "INN"]\n', ""))
    assert "gates" not in path.read_text()
    result = only(check(normal, path))
    assert result.passed and result.gates == 16


def test_ring_elsewhere(tmp_path):
    drawing = pair(ring=None)
    far = guard_ring(drawing.layout, "nwell", Box(40000, 0, 50000, 10000), "far_ring")
    drawing.ports = drawing.place(far)
    label_ports(drawing)
    message = failure(written(drawing, tmp_path / "pair.gds"), DESIGN)
    assert message == "ring of input_pair: no closed tap ring encloses its 16 gates"


def test_group_partly_inside(tmp_path):
    layout = new_layout()
    top = Drawing(layout, "two")
    ringed = common_centroid_pair(layout, PFET, 2.0, 1.0, name="ringed")
    bare = common_centroid_pair(layout, PFET, 2.0, 1.0, name="bare", ring=False)
    top.ports = top.place(ringed) + top.place(bare, dx=30000, prefix="Q")
    label_ports(top)
    gds = written(top, tmp_path / "two.gds")
    assert only(check(gds, DESIGN)).passed
    path = ring_design(tmp_path / "design.toml", gates='["INP", "QINP"]')
    assert failure(gds, path) == "ring of input_pair: no closed tap ring encloses its 16 gates"


def test_no_ring(tmp_path):
    message = failure(written(pair(ring=None), tmp_path / "pair.gds"), DESIGN)
    assert message == "ring of input_pair: no closed tap ring encloses its 16 gates"


# ------------------------------------------------------------------
# Gaps
# ------------------------------------------------------------------

GAPS = [
    # layers cut, message
    (("tap", "li1", "met1"), "no closed tap ring encloses its 16 gates, the tap around it is open"),
    (("tap",),               "no closed tap ring encloses its 16 gates, the tap around it is open"),
    (("li1",),               "encloses it, but its li1 strap is open"),
    (("met1",),              "encloses it, but its met1 strap is open"),
    (("li1", "met1"),        "its li1 strap is open and its met1 strap is open"),
]


@pytest.mark.parametrize("side", ["right", "top"])
@pytest.mark.parametrize("layers, message", GAPS)
def test_gap(tmp_path, layers, message, side):
    gds = written(cut(pair(), layers, side), tmp_path / "pair.gds")
    assert message in failure(gds, DESIGN)
    assert main([str(gds), str(DESIGN)]) == 1


def test_implant_gap_leaves_no_kind(tmp_path):
    gds = written(cut(pair(), ["nsdm"], "right"), tmp_path / "pair.gds")
    message = failure(gds, DESIGN)
    assert "neither an n-tap nor a p-tap" in message


# ------------------------------------------------------------------
# Supply and kind
# ------------------------------------------------------------------

def test_wrong_supply(tmp_path):
    gds = written(pair("nwell", net="VSS"), tmp_path / "pair.gds")
    assert "but it is on VSS, not VDD" in failure(gds, DESIGN)


def test_wrong_kind(tmp_path):
    gds = written(pair("psub", net="VDD"), tmp_path / "pair.gds")
    assert "but it is a p-tap ring, not an n-tap ring" in failure(gds, DESIGN)


def test_wrong_supply_and_kind_asked(normal, tmp_path):
    message = failure(normal, ring_design(tmp_path / "design.toml", supply="VSS"))
    assert "it is on VDD, not VSS and it is an n-tap ring, not a p-tap ring" in message


def test_kind_given(normal, tmp_path):
    path = ring_design(tmp_path / "design.toml", supply="VDDA", extra='kind = "ntap"\n')
    assert "it is on VDD, not VDDA" in failure(normal, path)


def test_unlabelled_ring(tmp_path):
    gds = written(pair("nwell", net="VDDX", labelled=False), tmp_path / "pair.gds")
    assert "it carries no supply label" in failure(gds, DESIGN)


def test_nested_rings(tmp_path):
    drawing = pair("psub", net="VSS")
    outer = kdb.Region(drawing.cell.begin_shapes_rec(drawing.layer("psdm"))).bbox()
    inside = Box(outer.left - 1500, outer.bottom - 1500, outer.right + 1500, outer.top + 1500)
    drawing.ports = drawing.place(guard_ring(drawing.layout, "nwell", inside, "outer_ring"))
    label_ports(drawing)
    gds = written(drawing, tmp_path / "pair.gds")
    result = only(check(gds, DESIGN))
    assert result.passed
    assert [enclosure.net for enclosure in result.enclosures] == ["VSS", "VDD"]
    assert result.chosen.net == "VDD"


# ------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------

def test_gate_net_missing(normal, tmp_path):
    path = ring_design(tmp_path / "design.toml", gates='["INP", "NOSUCHNET"]')
    assert failure(normal, path) == "ring of input_pair: no gate on NOSUCHNET"


RINGS = [
    # design text, message
    ('[[group]]\nname = "g"\nmembers = [{name = "A", gate = "A"}, {name = "B", gate = "B"}]\n',
     "has no [[ring]]"),
    ('[[ring]]\ngroup = "input_pair"\nsupply = "VDD"\n', "needs gates as a list"),
    ('[[ring]]\ngroup = "input_pair"\nsupply = "VDD"\ngates = []\n', "needs gates as a list"),
    ('[[ring]]\ngroup = "input_pair"\nsupply = "VDD"\ngates = "INP"\n', "needs gates as a list"),
    ('[[ring]]\ngroup = "input_pair"\ngates = ["INP"]\n', "needs supply"),
    ('[[ring]]\ngroup = "input_pair"\nsupply = "VDDA"\ngates = ["INP"]\n', "needs kind"),
    ('[[ring]]\ngroup = "input_pair"\nsupply = "VDD"\ngates = ["INP"]\nkind = "nokit"\n',
     "needs kind"),
    ('[[ring]]\ngroup = "input_pair"\nsupply = "VDD"\ngates = ["INP"]\nwidth = 3\n',
     "unknown keys: width"),
    ('[[ring]\ngroup = "input_pair"\n', "is not valid TOML"),
]


@pytest.mark.parametrize("text, message", RINGS)
def test_bad_design(normal, tmp_path, text, message):
    path = tmp_path / "design.toml"
    path.write_text(text)
    with pytest.raises(CheckError, match=message.replace("[", r"\[")):
        check(normal, path)
    assert main([str(normal), str(path)]) == 1


def test_missing_design(normal, tmp_path):
    with pytest.raises(CheckError, match="does not exist"):
        check(normal, tmp_path / "none.toml")
    assert main([str(normal), str(tmp_path / "none.toml")]) == 1


def test_missing_gds(tmp_path):
    with pytest.raises(CheckError, match="does not exist"):
        check(tmp_path / "none.gds", DESIGN)
    assert main([str(tmp_path / "none.gds"), str(DESIGN)]) == 1


@pytest.mark.parametrize("cut", ["text", "truncated"])
def test_garbled_gds(normal, tmp_path, cut):
    path = tmp_path / "garbled.gds"
    if cut == "text":
        path.write_text("[[ring]]\n")
    else:
        whole = normal.read_bytes()
        path.write_bytes(whole[:len(whole) // 3])
    with pytest.raises(CheckError, match="GDS|stream"):
        check(path, DESIGN)
    assert main([str(path), str(DESIGN)]) == 1


def test_no_hvi(tmp_path):
    drawing = pair()
    for cell in drawing.layout.each_cell():
        cell.shapes(drawing.layer("hvi")).clear()
    with pytest.raises(CheckError, match="no hvi"):
        check(written(drawing, tmp_path / "pair.gds"), DESIGN)
