# ------------------------------------------------------------------
# tests/test_guard_ring_check.py  Guard-ring check on built pairs
# ------------------------------------------------------------------
import re
import shutil
import subprocess
import sys
import tomllib

import klayout.db as kdb
import pytest

from apposedpairs import tech
from apposedpairs.build import label_ports
from apposedpairs.checks.centroid import CheckError
from apposedpairs.checks.guard_ring import allowances, check, main, row_gaps
from apposedpairs.primitives.common_centroid import common_centroid_pair
from apposedpairs.primitives.drawing import Box, Drawing
from apposedpairs.primitives.guard_ring import RING_WIDTH, guard_ring, ring_around
from apposedpairs.primitives.interdigitated import current_mirror, interdigitated_array
from conftest import CASES, ROOT, new_layout

PFET = "pfet_g5v0d10v5"
NFET = "nfet_g5v0d10v5"
CELL = "pair_w2_l1_u4"
DESIGN = ROOT / "cells" / f"{CELL}.design.toml"
CHECKS = CASES / "checks"
GROUP = '''[[group]]
name    = "input_pair"
members = [
    {name = "A", gate = "INP", drain = "DA", fingers = 8},
    {name = "B", gate = "INN", drain = "DB", fingers = 8},
]
'''
RING = '[[ring]]\ngroup = "input_pair"\nsupply = "{supply}"\ngates = {gates}\n'
WHERE = f"guard_ring: cell {CELL}, ring of input_pair on VDD"


# ------------------------------------------------------------------
# Layouts
# ------------------------------------------------------------------

def pair(ring="nwell", net=None, labelled=True):
    """Labelled pair_w2_l1_u4 with a ring of a given kind and net, or none."""
    layout = new_layout()
    if ring == "nwell" and net is None:
        top = common_centroid_pair(layout, PFET, 2.0, 1.0, name=CELL)
    else:
        top = common_centroid_pair(layout, PFET, 2.0, 1.0, name=CELL, ring=False)
        if ring:
            placed = top.place(ring_around(layout, ring, top, f"{CELL}_ring", net=net))
            if labelled:
                top.ports += placed
    label_ports(top)
    return top


def nested(inner, first):
    """The pair in an inner ring of one kind and an outer ring of the other, placed in either order."""
    layout = new_layout()
    top = common_centroid_pair(layout, PFET, 2.0, 1.0, name=CELL, ring=False)
    body = top.bbox([layer for layer in ("diff", "poly", "li1", "met1", "met2")])
    inside = body.grown(500)
    # the outer ring clears the inner ring's well and implants
    outside = inside.grown(4000)
    outer = "psub" if inner == "nwell" else "nwell"
    rings = {"inner": guard_ring(layout, inner, inside, "inner_ring"),
             "outer": guard_ring(layout, outer, outside, "outer_ring")}
    second = "outer" if first == "inner" else "inner"
    top.ports += top.place(rings[first]) + top.place(rings[second])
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
    path.write_text(GROUP + RING.format(supply=supply, gates=gates) + extra)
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
    out = capsys.readouterr().out.splitlines()
    assert out[-1] == f"{WHERE}: PASS"
    assert out[0].startswith(f"{WHERE}: 16 gates on INN, INP inside the n-tap ring at ")
    assert out[1] == (f"{WHERE}: cuts on the left, right, bottom and top sides: "
                      "licon 25 25 48 48, mcon 23 23 45 45")


def test_gates_given(normal, tmp_path):
    result = only(check(normal, ring_design(tmp_path / "design.toml")))
    assert result.passed and result.gates == 16


def test_ring_elsewhere(tmp_path):
    drawing = pair(ring=None)
    far = guard_ring(drawing.layout, "nwell", Box(40000, 0, 50000, 10000), "far_ring")
    drawing.ports = drawing.place(far)
    label_ports(drawing)
    message = failure(written(drawing, tmp_path / "pair.gds"), DESIGN)
    assert message == "ring of input_pair on VDD: no closed tap ring encloses its 16 gates"


def test_group_partly_inside(tmp_path):
    layout = new_layout()
    top = Drawing(layout, "two")
    ringed = common_centroid_pair(layout, PFET, 2.0, 1.0, name="ringed")
    bare = common_centroid_pair(layout, PFET, 2.0, 1.0, name="bare", ring=False)
    top.ports = top.place(ringed) + top.place(bare, dx=30000, prefix="Q")
    label_ports(top)
    gds = written(top, tmp_path / "two.gds")
    assert only(check(gds, ring_design(tmp_path / "design.toml"))).passed
    path = ring_design(tmp_path / "design.toml", gates='["INP", "QINP"]')
    assert failure(gds, path) == "ring of input_pair on VDD: no closed tap ring encloses its 24 gates"


def test_no_ring(tmp_path):
    message = failure(written(pair(ring=None), tmp_path / "pair.gds"), DESIGN)
    assert message == "ring of input_pair on VDD: no closed tap ring encloses its 16 gates"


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
# Contact rows
# ------------------------------------------------------------------

ALLOWED = {
    # row: between two cuts, from a side's end (um)
    "licon": (0.175, 0.275),
    "mcon":  (0.195, 0.285),
}
AXIS = {"left": "y", "right": "y", "bottom": "x", "top": "x"}


def ring_boxes(drawing):
    """Outer and inner edges of the pair's ring tap, nm."""
    cell = drawing.layout.cell(f"{drawing.name}_ring")
    outer = kdb.Region(cell.shapes(drawing.layer("tap"))).bbox()
    return cell, outer, outer.enlarged(-RING_WIDTH, -RING_WIDTH)


def edit_row(drawing, row, side, change):
    """Replace the cuts of one row on one side of the pair's ring by change(cuts)."""
    cell, _, inner = ring_boxes(drawing)
    on_side = {"left":   lambda point: point.x < inner.left,
               "right":  lambda point: point.x > inner.right,
               "bottom": lambda point: point.y < inner.bottom,
               "top":    lambda point: point.y > inner.top}[side]
    shapes = cell.shapes(drawing.layer(row))
    boxes = [shape.box for shape in shapes.each()]
    cuts = sorted((box for box in boxes if on_side(box.center())),
                  key=lambda box: (box.left, box.bottom))
    assert len(cuts) > 4
    kept = [box for box in boxes if not on_side(box.center())]
    shapes.clear()
    for box in kept + list(change(cuts)):
        shapes.insert(box)
    return drawing


def along(box, side):
    return (box.bottom, box.top) if AXIS[side] == "y" else (box.left, box.right)


def shifted(box, side, distance):
    return box.moved(0, distance) if AXIS[side] == "y" else box.moved(distance, 0)


def lacks(side, row, start, stop, whole=False, end=False):
    """The problem of a row that is open from start to stop (nm)."""
    size = "the whole side" if whole else f"a gap of {(stop - start) / 1000:.3f} um"
    allowed = ALLOWED[row][1 if whole or end else 0]
    return (f"its {side} side lacks {row} cuts from {AXIS[side]} = {start / 1000:.3f} to "
            f"{stop / 1000:.3f} um, {size}, where at most {allowed:.3f} um is allowed")


def ring_failure(gds, *problems):
    """The check fails the pair's one ring for exactly these problems."""
    result = only(check(gds, DESIGN))
    box = result.enclosures[0].describe()
    assert result.failures == [f"ring of input_pair on VDD: the tap ring at {box} encloses it, but "
                               + " and ".join(problems)]


@pytest.mark.parametrize("row", ["licon", "mcon"])
def test_allowances(row):
    assert tuple(round(value * 0.001, 3) for value in allowances(row, 0.001)) == ALLOWED[row]


GAPS_FOUND = [
    # spans, open stretches beyond 50 between and 100 at the ends of 0 to 1000
    ([(100, 200), (250, 350), (400, 500), (550, 650), (700, 800), (850, 900)], []),
    ([(101, 200), (250, 350), (400, 500), (550, 650), (700, 800), (850, 900)], [(0, 101, 100)]),
    ([(100, 200), (250, 350), (400, 500), (550, 650), (700, 800), (850, 899)], [(899, 1000, 100)]),
    ([(100, 200), (251, 350), (400, 500), (550, 650), (700, 800), (850, 900)], [(200, 251, 50)]),
    ([(100, 200), (260, 350), (400, 500), (550, 650), (770, 800), (850, 900)],
     [(200, 260, 50), (650, 770, 50)]),
    ([(100, 200), (320, 350), (400, 500), (550, 650), (710, 800), (850, 900)],
     [(200, 320, 50), (650, 710, 50)]),
    ([(850, 900), (100, 200), (250, 350), (400, 500), (550, 650), (700, 800)], []),
    ([(100, 300), (200, 400), (450, 900)], []),
    ([], [(0, 1000, 100)]),
]


@pytest.mark.parametrize("spans, gaps", GAPS_FOUND)
def test_row_gaps(spans, gaps):
    assert row_gaps(spans, 0, 1000, 50, 100) == gaps


@pytest.mark.parametrize("side", ["left", "right", "bottom", "top"])
@pytest.mark.parametrize("row", ["licon", "mcon"])
def test_row_missing(tmp_path, capsys, row, side):
    drawing = edit_row(pair(), row, side, lambda cuts: [])
    gds = written(drawing, tmp_path / "pair.gds")
    _, _, inner = ring_boxes(drawing)
    start, stop = (inner.bottom, inner.top) if AXIS[side] == "y" else (inner.left, inner.right)
    ring_failure(gds, lacks(side, row, start, stop, whole=True))
    assert main([str(gds), str(DESIGN)]) == 1
    out = capsys.readouterr().out.splitlines()
    assert out[0].startswith(f"{WHERE}: the tap ring at ")
    assert out[0].endswith(lacks(side, row, start, stop, whole=True))
    assert out[-1] == f"{WHERE}: FAIL"


@pytest.mark.parametrize("side", ["right", "top"])
@pytest.mark.parametrize("row", ["licon", "mcon"])
def test_cut_missing_mid_row(tmp_path, row, side):
    removed = {}

    def change(cuts):
        middle = len(cuts) // 2
        removed["gap"] = (along(cuts[middle - 1], side)[1], along(cuts[middle + 1], side)[0])
        return cuts[:middle] + cuts[middle + 1:]

    gds = written(edit_row(pair(), row, side, change), tmp_path / "pair.gds")
    start, stop = removed["gap"]
    assert stop - start == {"licon": 510, "mcon": 550}[row]
    ring_failure(gds, lacks(side, row, start, stop))


@pytest.mark.parametrize("row", ["licon", "mcon"])
def test_first_cut_missing(tmp_path, row):
    ends = {}

    def change(cuts):
        ends["stop"] = cuts[1].bottom
        return cuts[1:]

    drawing = edit_row(pair(), row, "left", change)
    gds = written(drawing, tmp_path / "pair.gds")
    _, _, inner = ring_boxes(drawing)
    ring_failure(gds, lacks("left", row, inner.bottom, ends["stop"], end=True))


@pytest.mark.parametrize("side", ["right", "bottom"])
@pytest.mark.parametrize("row", ["licon", "mcon"])
@pytest.mark.parametrize("shift", [5, 10])
def test_gap_at_allowance(tmp_path, row, side, shift):
    # the upper half of the row moves away from the lower half by one or two grid steps
    cuts = []

    def change(drawn):
        middle = len(drawn) // 2
        cuts.extend(drawn[:middle] + [shifted(box, side, shift) for box in drawn[middle:]])
        return cuts

    drawing = edit_row(pair(), row, side, change)
    gds = written(drawing, tmp_path / "pair.gds")
    middle = len(cuts) // 2
    start, stop = along(cuts[middle - 1], side)[1], along(cuts[middle], side)[0]
    space = {"licon": 170, "mcon": 190}[row]
    assert stop - start == space + shift
    if shift == 5:
        assert only(check(gds, DESIGN)).passed
    else:
        ring_failure(gds, lacks(side, row, start, stop))


def test_gaps_on_two_sides_and_rows(tmp_path):
    drawing = edit_row(pair(), "mcon", "right", lambda cuts: [])
    drawing = edit_row(drawing, "licon", "bottom", lambda cuts: cuts[:3] + cuts[4:])
    gds = written(drawing, tmp_path / "pair.gds")
    message = failure(gds, DESIGN)
    assert "its bottom side lacks licon cuts from x = " in message
    assert "its right side lacks mcon cuts from y = " in message
    assert message.index("licon") < message.index("mcon")
    assert "left" not in message and "top" not in message


@pytest.mark.parametrize("layers", [("licon",), ("mcon",), ("licon", "mcon")])
def test_no_cuts(tmp_path, capsys, layers):
    drawing = pair()
    for cell in drawing.layout.each_cell():
        for layer in layers:
            cell.shapes(drawing.layer(layer)).clear()
    gds = written(drawing, tmp_path / "pair.gds")
    message = (f"cell {CELL} has no {layers[0]} {tech.LAYERS[layers[0]]}, "
               "so no ring has its contact rows")
    with pytest.raises(CheckError, match=re.escape(message)):
        check(gds, DESIGN)
    assert main([str(gds), str(DESIGN)]) == 1
    captured = capsys.readouterr()
    assert captured.err.startswith(f"{WHERE}: ") and len(captured.err.splitlines()) == 1
    assert captured.err.endswith(f"{message}\n")
    assert captured.out == f"{WHERE}: FAIL\n"


@pytest.mark.parametrize("stub", ["outside", "inside"])
def test_tap_not_a_frame(tmp_path, stub):
    drawing = pair()
    cell, outer, inner = ring_boxes(drawing)
    middle = outer.center().y
    if stub == "outside":
        box = kdb.Box(outer.right, middle - 200, outer.right + 100, middle + 200)
    else:
        box = kdb.Box(inner.right - 100, middle - 200, inner.right, middle + 200)
    cell.shapes(drawing.layer("tap")).insert(box)
    gds = written(drawing, tmp_path / "pair.gds")
    ring_failure(gds, "its tap is not a rectangle with one rectangular hole, "
                      "so its sides are not defined")


# ------------------------------------------------------------------
# The mcon_right fault on a copy of the project
# ------------------------------------------------------------------

RINGED = sorted(path.name.removesuffix(".design.toml")
                for path in (ROOT / "cells").glob("*.design.toml")
                if "ring" in tomllib.loads(path.read_text()))


def test_mcon_right_fault(tmp_path):
    copy = tmp_path / "tree"
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns("build", ".git", "__pycache__"))
    patch = ROOT / "tests" / "faults" / "mcon_right.patch"
    assert patch.read_text().startswith("Deliberate test bug: ")
    assert len(RINGED) == 5

    for stage in ("clean", "faulty"):
        if stage == "faulty":
            patched = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy,
                                     capture_output=True, text=True)
            assert patched.returncode == 0, patched.stdout + patched.stderr
        built = subprocess.run([sys.executable, "-m", "apposedpairs.build", "cells/primitives.toml",
                                "--out", "build"],
                               cwd=copy, capture_output=True, text=True, timeout=300)
        assert built.returncode == 0, built.stdout + built.stderr
        for cell in RINGED:
            done = subprocess.run([sys.executable, "-m", "apposedpairs.checks.guard_ring",
                                   f"build/gds/{cell}.gds", f"cells/{cell}.design.toml"],
                                  cwd=copy, capture_output=True, text=True, timeout=300)
            lines = done.stdout.splitlines()
            if stage == "clean":
                assert done.returncode == 0, done.stdout + done.stderr
                continue
            assert done.returncode == 1, done.stdout + done.stderr
            assert done.stderr == ""
            assert len(lines) == 2
            assert lines[-1].startswith(f"guard_ring: cell {cell}, ring of ")
            assert lines[-1].endswith(": FAIL")
            assert "encloses it, but its right side lacks mcon cuts from y = " in lines[0]
            assert "the whole side, where at most 0.285 um is allowed" in lines[0]
            assert "licon" not in lines[0]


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


# ------------------------------------------------------------------
# A ring inside a ring
# ------------------------------------------------------------------

@pytest.mark.parametrize("first", ["inner", "outer"])
@pytest.mark.parametrize("design", ["rings_vdd_first.toml", "rings_vss_first.toml"])
def test_n_ring_inside_p_ring(tmp_path, first, design):
    gds = written(nested("nwell", first), tmp_path / "pair.gds")
    results = check(gds, CHECKS / design)
    assert [result.ring.supply for result in results] == (
        ["VDD", "VSS"] if design == "rings_vdd_first.toml" else ["VSS", "VDD"])
    for result in results:
        assert result.passed
        assert [enclosure.net for enclosure in result.enclosures] == ["VDD", "VSS"]
        assert result.chosen.net == result.ring.supply
        assert result.chosen.kind == {"VDD": "ntap", "VSS": "ptap"}[result.ring.supply]


@pytest.mark.parametrize("first", ["inner", "outer"])
@pytest.mark.parametrize("design", ["rings_vdd_first.toml", "rings_vss_first.toml"])
def test_p_ring_inside_n_ring(tmp_path, first, design):
    # the n ring's well covers the inner p ring, so that one is neither kind
    gds = written(nested("psub", first), tmp_path / "pair.gds")
    results = {result.ring.supply: result for result in check(gds, CHECKS / design)}
    assert results["VDD"].passed
    assert [enclosure.net for enclosure in results["VDD"].enclosures] == ["VSS", "VDD"]
    assert results["VDD"].chosen.net == "VDD"
    assert not results["VSS"].passed
    assert results["VSS"].failures == [
        f"ring of input_pair on VSS: the tap ring at {enclosure.describe()} encloses it, but "
        + " and ".join(enclosure.problems(results["VSS"].ring))
        for enclosure in results["VSS"].enclosures]
    assert "neither an n-tap nor a p-tap" in results["VSS"].failures[0]
    assert "it is on VDD, not VSS" in results["VSS"].failures[1]


def test_nested_rings_one_asked(tmp_path):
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
# Mirrors
# ------------------------------------------------------------------

MIRRORS = [
    # cell, device, w, l, pattern, gates, ring
    ("mirror_n_1to2", NFET, 2.0, 2.0, "BABBAB", 12, "p-tap ring on VSS"),
    ("mirror_p_1to1", PFET, 2.0, 3.0, "ABBA",   8,  "n-tap ring on VDD"),
]


@pytest.mark.parametrize("cell, device, w, l, pattern, gates, ring", MIRRORS)
def test_mirror_in_its_ring(tmp_path, capsys, cell, device, w, l, pattern, gates, ring):
    top = current_mirror(new_layout(), device, w, l, pattern, name=cell)
    label_ports(top)
    gds = written(top, tmp_path / "mirror.gds")
    design = ROOT / "cells" / f"{cell}.design.toml"
    result = only(check(gds, design))
    assert result.passed and result.gates == gates
    assert main([str(gds), str(design)]) == 0
    supply = ring.split()[-1]
    assert capsys.readouterr().out.splitlines()[-1] == (
        f"guard_ring: cell {cell}, ring of mirror on {supply}: PASS")


@pytest.mark.parametrize("cell, device, w, l, pattern, gates, ring", MIRRORS)
def test_mirror_without_ring(tmp_path, cell, device, w, l, pattern, gates, ring):
    top = interdigitated_array(new_layout(), device, w, l, pattern, diode="A", name=cell, ring=False)
    label_ports(top)
    gds = written(top, tmp_path / "mirror.gds")
    supply = ring.split()[-1]
    assert failure(gds, ROOT / "cells" / f"{cell}.design.toml") == (
        f"ring of mirror on {supply}: no closed tap ring encloses its {gates} gates")


# ------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------

def test_unknown_group(normal, capsys):
    path = CHECKS / "ring_unknown_group.toml"
    with pytest.raises(CheckError, match="ring of no_such_group names a group that the file "
                                         "does not define"):
        check(normal, path)
    assert main([str(normal), str(path)]) == 1
    captured = capsys.readouterr()
    assert captured.err == (f"guard_ring: cell pair_w2_l1_u4, no ring read: design {path}: ring of "
                            "no_such_group names a group that the file does not define\n")
    assert captured.out == "guard_ring: cell pair_w2_l1_u4, no ring read: FAIL\n"


def test_group_without_gates(normal, capsys):
    path = CHECKS / "ring_group_without_gates.toml"
    result = only(check(normal, path))
    assert result.failures == [
        "ring of input_pair on VDD: member A (gate INP, drain DX) has no gate",
        "ring of input_pair on VDD: member B (gate INN, drain DY) has no gate"]
    assert main([str(normal), str(path)]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == (
        "guard_ring: cell pair_w2_l1_u4, ring of input_pair on VDD: FAIL")


def test_gate_net_missing(normal, tmp_path):
    path = ring_design(tmp_path / "design.toml", gates='["INP", "NOSUCHNET"]')
    assert failure(normal, path) == "ring of input_pair on VDD: no gate on NOSUCHNET"


RINGS = [
    # design text, message
    (GROUP, "has no [[ring]]"),
    ('[[ring]]\ngroup = "input_pair"\nsupply = "VDD"\ngates = ["INP"]\n',
     "ring of input_pair names a group that the file does not define"),
    (GROUP + '[[ring]]\ngroup = "input_pair"\nsupply = "VDD"\ngates = []\n', "needs gates as a list"),
    (GROUP + '[[ring]]\ngroup = "input_pair"\nsupply = "VDD"\ngates = "INP"\n', "needs gates as a list"),
    (GROUP + '[[ring]]\ngroup = "input_pair"\ngates = ["INP"]\n', "needs supply"),
    (GROUP + '[[ring]]\ngroup = "input_pair"\nsupply = "VDDA"\ngates = ["INP"]\n', "needs kind"),
    (GROUP + '[[ring]]\ngroup = "input_pair"\nsupply = "VDD"\ngates = ["INP"]\nkind = "nokit"\n',
     "needs kind"),
    (GROUP + '[[ring]]\ngroup = "input_pair"\nsupply = "VDD"\ngates = ["INP"]\nwidth = 3\n',
     "unknown keys: width"),
    (GROUP + '[[ring]]\nsupply = "VDD"\n', "needs group as a non-empty string"),
    ('[[ring]\ngroup = "input_pair"\n', "is not valid TOML"),
]


@pytest.mark.parametrize("text, message", RINGS)
def test_bad_design(normal, tmp_path, capsys, text, message):
    path = tmp_path / "design.toml"
    path.write_text(text)
    with pytest.raises(CheckError, match=message.replace("[", r"\[")):
        check(normal, path)
    assert main([str(normal), str(path)]) == 1
    captured = capsys.readouterr()
    assert len(captured.err.splitlines()) == 1 and message in captured.err
    assert captured.out.endswith(": FAIL\n")


def test_missing_design(normal, tmp_path):
    with pytest.raises(CheckError, match="does not exist"):
        check(normal, tmp_path / "none.toml")
    assert main([str(normal), str(tmp_path / "none.toml")]) == 1


@pytest.mark.parametrize("kind", ["directory", "binary"])
def test_design_not_a_text_file(normal, tmp_path, kind):
    path = tmp_path if kind == "directory" else CHECKS / "binary.bin"
    with pytest.raises(CheckError, match="is a directory|is not a text file"):
        check(normal, path)
    assert main([str(normal), str(path)]) == 1


def test_missing_gds(tmp_path):
    with pytest.raises(CheckError, match="does not exist"):
        check(tmp_path / "none.gds", DESIGN)
    assert main([str(tmp_path / "none.gds"), str(DESIGN)]) == 1


@pytest.mark.parametrize("cut", ["text", "truncated", "binary", "directory"])
def test_garbled_gds(normal, tmp_path, capsys, cut):
    path = tmp_path / "garbled.gds"
    if cut == "text":
        path.write_text("[[ring]]\n")
    elif cut == "truncated":
        whole = normal.read_bytes()
        path.write_bytes(whole[:len(whole) // 3])
    elif cut == "binary":
        path = CHECKS / "binary.bin"
    else:
        path = tmp_path
    with pytest.raises(CheckError, match="GDS|stream"):
        check(path, DESIGN)
    assert main([str(path), str(DESIGN)]) == 1
    captured = capsys.readouterr()
    assert captured.err.startswith(f"{WHERE}: ") and len(captured.err.splitlines()) == 1
    assert captured.out == f"{WHERE}: FAIL\n"


def test_no_hvi(tmp_path):
    drawing = pair()
    for cell in drawing.layout.each_cell():
        cell.shapes(drawing.layer("hvi")).clear()
    with pytest.raises(CheckError, match="no hvi"):
        check(written(drawing, tmp_path / "pair.gds"), DESIGN)
