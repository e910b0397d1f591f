# ------------------------------------------------------------------
# tests/test_common_centroid.py  Pair ports, symmetry, pattern and area
# ------------------------------------------------------------------
import math
import tomllib

import klayout.db as kdb
import pytest

from apposedpairs import tech
from apposedpairs.primitives.common_centroid import PairSizes, common_centroid_pair
from conftest import ROOT, flatten, gate_region, new_layout

PFET = "pfet_g5v0d10v5"

PATTERNS = [
    ("ABBA", "BAAB"),
    ("BAAB", "ABBA"),
    ("BABA", "ABAB"),
    ("AB", "BA"),
    ("ABBAABBA", "BAABBAAB"),
]


def draw(pattern=("ABBA", "BAAB"), w=2.0, l=1.0):
    return common_centroid_pair(new_layout(), PFET, w, l, pattern)


def trace_gates(drawing, net):
    """Gates reached from a net's met1 column through mcon, li1 and licon."""
    column = drawing.ports_of(net)[0].box
    reached = kdb.Region(kdb.Box(column.x1, column.y1, column.x2, column.y2))
    reached = flatten(drawing, "met1").merged().interacting(reached)
    for cut, layer in (("mcon", "li1"), ("licon", "poly")):
        reached = flatten(drawing, layer).merged().interacting(
            flatten(drawing, cut).interacting(reached))
    return (reached & flatten(drawing, "diff")).merged()


def corners(region):
    return {(polygon.bbox().left, polygon.bbox().bottom) for polygon in region.each()}


def read_pattern(drawing):
    """Rows of the drawn pattern, upper row first, from the gates each input reaches."""
    letters = {}
    for net, letter in (("INP", "A"), ("INN", "B")):
        for corner in corners(trace_gates(drawing, net)):
            letters[corner] = letter
    rows = {}
    for corner in sorted(corners(gate_region(drawing))):
        rows.setdefault(corner[1], []).append(letters.get(corner, "-"))
    drawn = []
    for y in sorted(rows, reverse=True):
        fingers = "".join(rows[y]).strip("-")
        units = [fingers[index:index + 2] for index in range(0, len(fingers), 2)]
        assert all(unit in ("AA", "BB") for unit in units), fingers
        drawn.append("".join(unit[0] for unit in units))
    return tuple(drawn)


# ------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------

@pytest.fixture(scope="module")
def pair():
    return draw()


def test_nets(pair):
    assert pair.nets() == ["DA", "DB", "INN", "INP", "S", "VDD"]
    assert {port.layer for port in pair.ports} == {"met1"}
    assert len(pair.ports_of("VDD")) == 4
    assert len(pair.ports_of("S")) == 2


def test_columns_left_and_right(pair):
    diff = pair.bbox(["diff"])
    for net in ("INP", "DA"):
        assert all(port.box.x2 < diff.x1 for port in pair.ports_of(net))
    for net in ("INN", "DB"):
        assert all(port.box.x1 > diff.x2 for port in pair.ports_of(net))
    left, right = sorted(pair.ports_of("S"), key=lambda port: port.box.x1)
    assert left.box.x2 < diff.x1 and right.box.x1 > diff.x2


@pytest.mark.parametrize("left, right", [("INP", "INN"), ("DA", "DB")])
def test_columns_mirrored(pair, left, right):
    diff = pair.bbox(["diff"])
    a = pair.ports_of(left)[0].box
    b = pair.ports_of(right)[0].box
    assert (a.x1 + a.x2) + (b.x1 + b.x2) == 2 * (diff.x1 + diff.x2)
    assert a.width == b.width and a.height == b.height


def test_source_columns_mirrored(pair):
    diff = pair.bbox(["diff"])
    left, right = (port.box for port in pair.ports_of("S"))
    assert left.x1 + right.x2 == diff.x1 + diff.x2


def test_ring_closed(pair):
    tap = flatten(pair, "tap").merged()
    assert tap.count() == 1
    ring = next(tap.each())
    assert ring.holes() == 1

    # the ring's own li1 and met1 are left out of the core's extent
    hole = kdb.Polygon(list(ring.each_point_hole(0))).bbox()
    core = pair.bbox(["diff", "poly", "met2"])
    for port in pair.ports:
        if port.net != "VDD":
            core = core.union(port.box)
    assert hole.left < core.x1 and hole.bottom < core.y1
    assert hole.right > core.x2 and hole.top > core.y2


def test_without_ring():
    drawing = common_centroid_pair(new_layout(), PFET, 1.0, 0.5, ("AB", "BA"), ring=False)
    assert flatten(drawing, "tap").is_empty()
    assert "VDD" not in drawing.nets()


def test_default_name(pair):
    assert pair.name == "pair_w2_l1_u4"


# ------------------------------------------------------------------
# Fingers and pattern
# ------------------------------------------------------------------

@pytest.mark.parametrize("pattern", PATTERNS)
def test_fingers_per_row(pattern):
    drawing = draw(pattern)
    rows = {}
    for polygon in gate_region(drawing).each():
        rows[polygon.bbox().bottom] = rows.get(polygon.bbox().bottom, 0) + 1
    assert sorted(rows.values()) == [2 * len(row) + 2 for row in pattern]


@pytest.mark.parametrize("pattern", PATTERNS)
def test_fingers_per_side(pattern):
    drawing = draw(pattern)
    letters = "".join(pattern)
    assert trace_gates(drawing, "INP").count() == 2 * letters.count("A")
    assert trace_gates(drawing, "INN").count() == 2 * letters.count("B")
    assert (trace_gates(drawing, "INP") & trace_gates(drawing, "INN")).is_empty()


@pytest.mark.parametrize("pattern", PATTERNS)
def test_drawn_pattern_reads_back(pattern):
    assert read_pattern(draw(pattern)) == pattern


@pytest.mark.parametrize("first, second", [
    (("ABBA", "BAAB"), ("BAAB", "ABBA")),
    (("ABBA", "BAAB"), ("BABA", "ABAB")),
])
def test_pattern_moves_inputs(first, second):
    one = corners(trace_gates(draw(first), "INP"))
    other = corners(trace_gates(draw(second), "INP"))
    assert one != other
    assert len(one) == len(other)


@pytest.mark.parametrize("pattern, message", [
    (("ABCA", "BAAB"),       r"only A and B"),
    (("ABBA", "BAB"),        r"equal, non-zero length"),
    (("", ""),               r"equal, non-zero length"),
    (("ABAA", "BAAB"),       r"unequal unit counts"),
    (("AAAA", "BBBB"),       r"both A and B in each row"),
    (("ABBA",),              r"must be two strings"),
    (("AB", "BA", "AB"),     r"must be two strings"),
    (("abba", "baab"),       r"only A and B"),
    (("AB" * 55 + "A", "BA" * 55 + "B"), r"111 units make 222 fingers, above 220 \(in one diffusion row"),
])
def test_bad_pattern_refused(pattern, message):
    with pytest.raises(tech.RuleError, match=message):
        draw(pattern)


@pytest.mark.parametrize("device, w, l, message", [
    ("nfet_g5v0d10v5", 2.0, 1.0,   r"not a pfet"),
    ("nokit_fet",      2.0, 1.0,   r"unknown device 'nokit_fet'"),
    (PFET,             0.415, 1.0, r"model bin"),
    (PFET,             2.0, 0.495, r"poly\.1b"),
    (PFET,             1.003, 1.0, r"x\.1b"),
    (PFET,             100.005, 1.0, r"w = 100\.005 um is above 100\.0 um"),
    (PFET,             2.0, 100.005, r"l = 100\.005 um is above 100\.0 um"),
    (PFET,             math.nan, 1.0, r"w = nan is not a number of um"),
    (PFET,             2.0, math.inf, r"l = inf is not a number of um"),
])
def test_bad_sizes_refused(device, w, l, message):
    with pytest.raises(tech.RuleError, match=message):
        common_centroid_pair(new_layout(), device, w, l)


def test_smallest_pair_passes():
    common_centroid_pair(new_layout(), PFET, 0.42, 0.5, ("AB", "BA"))


def test_longest_rows_pass():
    drawing = common_centroid_pair(new_layout(), PFET, 0.42, 0.5, ("AB" * 55, "BA" * 55))
    assert drawing.sizes.fingers_a_side == 220


# ------------------------------------------------------------------
# Gate area by hand
# ------------------------------------------------------------------

def test_gate_area_w6_l2_u8():
    table = tomllib.loads((ROOT / "cells" / "primitives.toml").read_text())
    entry = next(entry for entry in table["pair"] if entry["name"] == "pair_w6_l2_u8")
    drawing = common_centroid_pair(new_layout(), entry["device"], entry["w"], entry["l"],
                                   tuple(entry["pattern"]))
    assert PairSizes(PFET, 6.0, 2.0, tuple(entry["pattern"])).fingers_a_side == 16

    # 16 fingers * 6 um * 2 um = 192 um2 a side, in nm2
    hand = 192 * 1000 * 1000
    assert trace_gates(drawing, "INP").area() == hand
    assert trace_gates(drawing, "INN").area() == hand

    # two dummies a row of 6 um * 2 um each
    dummies = 4 * 6 * 2 * 1000 * 1000
    assert (gate_region(drawing).area() - dummies) / 2 == hand
