# ------------------------------------------------------------------
# tests/test_interdigitated.py  Interdigitated arrays and current mirrors
# ------------------------------------------------------------------
import math

import klayout.db as kdb
import pytest

from apposedpairs import netlist, tech
from apposedpairs.primitives.interdigitated import current_mirror, interdigitated_array
from conftest import flatten, gate_region, new_layout

NFET = "nfet_g5v0d10v5"
PFET = "pfet_g5v0d10v5"


def test_array_ports():
    drawing = interdigitated_array(new_layout(), NFET, 3.0, 8.0, "ABBAABBAAB")
    assert drawing.nets() == ["DA", "DB", "G", "S", "VSS"]
    layers = {port.net: port.layer for port in drawing.ports}
    assert layers["G"] == "met1" and layers["S"] == "met2" and layers["DA"] == "met2"


def test_mirror_ports_tie_the_diode_to_the_gate():
    drawing = current_mirror(new_layout(), PFET, 2.0, 3.0, "ABBA")
    assert drawing.nets() == ["DB", "G", "S", "VDD"]


@pytest.mark.parametrize("pattern", ["ABBA", "BABBAB", "ABCCBA"])
def test_gate_count(pattern):
    drawing = interdigitated_array(new_layout(), NFET, 2.0, 2.0, pattern)
    assert len(list(gate_region(drawing).each())) == 2 * len(pattern) + 2


def test_drain_tracks_one_per_device():
    drawing = interdigitated_array(new_layout(), NFET, 2.0, 2.0, "ABCCBA")
    tracks = [port for port in drawing.ports if port.net.startswith("D")]
    assert sorted(port.net for port in tracks) == ["DA", "DB", "DC"]
    assert len({port.box.y1 for port in tracks}) == 3


def test_finger_counts_by_hand():
    # BABBAB: A has 2 units, B has 4, two fingers a unit
    text = netlist.array({"name": "m", "device": NFET, "w": 2.0, "l": 2.0,
                          "pattern": "BABBAB", "diode": "A"})
    lines = [line for line in text.splitlines() if line.startswith("X")]
    assert sum(line.startswith("XA") for line in lines) == 4
    assert sum(line.startswith("XB") for line in lines) == 8
    assert all(line.split()[1] == "G" for line in lines if line.startswith("XA"))
    assert ".subckt m G S DB VSS" in text


@pytest.mark.parametrize("pattern, diode, message", [
    ("", "", "non-empty"),
    ("AAAA", "", "at least two devices"),
    ("AbBA", "", "only capital letters"),
    ("ABBA", "C", "not a device"),
    ("AB" * 55 + "A", "", "111 units make 222 fingers, above 220 \\(in one diffusion row"),
    ("ABBA", 1, "diode 1 must be a device letter or empty"),
])
def test_bad_patterns(pattern, diode, message):
    with pytest.raises(tech.RuleError, match=message):
        interdigitated_array(new_layout(), NFET, 2.0, 2.0, pattern, diode=diode)


@pytest.mark.parametrize("w, l, message", [
    (0.415, 2.0, "model bin"),
    (2.0, 0.495, "poly.1b"),
    (2.003, 2.0, "x.1b"),
    (100.005, 2.0, r"w = 100\.005 um is above 100\.0 um"),
    (2.0, 100.005, r"l = 100\.005 um is above 100\.0 um"),
    (math.nan, 2.0, "w = nan is not a number of um"),
    (2.0, -math.inf, "l = -inf is not a number of um"),
])
def test_bad_sizes(w, l, message):
    with pytest.raises(tech.RuleError, match=message):
        interdigitated_array(new_layout(), NFET, w, l, "ABBA")


def test_longest_row_passes():
    drawing = interdigitated_array(new_layout(), NFET, 0.42, 0.5, "AB" * 55)
    assert len(list(gate_region(drawing).each())) == 220 + 2


def test_unknown_device():
    with pytest.raises(tech.RuleError, match="unknown device"):
        interdigitated_array(new_layout(), "nokit_fet", 2.0, 2.0, "ABBA")


def test_deterministic(tmp_path):
    paths = []
    for index in range(2):
        drawing = current_mirror(new_layout(), NFET, 2.0, 2.0, "BABBAB", name="m")
        path = tmp_path / f"m{index}.gds"
        drawing.write(path)
        paths.append(path)
    assert paths[0].read_bytes() == paths[1].read_bytes()


def test_ring_encloses_the_array():
    drawing = interdigitated_array(new_layout(), PFET, 2.0, 3.0, "ABBA")
    polygons = list(flatten(drawing, "tap").merged().each())
    assert len(polygons) == 1 and polygons[0].holes() == 1
    hole = kdb.Region(kdb.Polygon(list(polygons[0].each_point_hole(0))))
    assert gate_region(drawing).not_inside(hole).is_empty()


# ------------------------------------------------------------------
# Drains kept apart from the gate
# ------------------------------------------------------------------

def strip_licons(drawing, x):
    """licons inside the diffusion on the strip whose centre is x."""
    inside = flatten(drawing, "licon") & flatten(drawing, "diff")
    return [box for box in (polygon.bbox() for polygon in inside.each()) if box.left < x < box.right]


def drain_centres(drawing, net):
    """Centres of the drain strips whose via lands on a port's met2 track."""
    track = next(port.box for port in drawing.ports if port.net == net and port.layer == "met2")
    vias = flatten(drawing, "via").each()
    return sorted(box.center().x for box in (via.bbox() for via in vias)
                  if track.y1 <= box.bottom and box.top <= track.y2 and box.top < 0)


def test_output_drains_contacted_once_at_the_lower_end():
    drawing = current_mirror(new_layout(), NFET, 2.0, 2.0, "ABBA")
    centres = drain_centres(drawing, "DB")
    assert len(centres) == 2
    for x in centres:
        licons = strip_licons(drawing, x)
        assert len(licons) == 1 and licons[0].bottom == 40


def test_sources_keep_their_contact_column():
    drawing = current_mirror(new_layout(), NFET, 2.0, 2.0, "ABBA")
    source = next(port.box for port in drawing.ports if port.net == "S")
    vias = [box for box in (via.bbox() for via in flatten(drawing, "via").each())
            if source.y1 <= box.bottom and box.top <= source.y2]
    assert len(vias) == 7
    for via in vias:
        assert len(strip_licons(drawing, via.center().x)) == 6


def test_diode_drain_joins_the_gate_strap_in_li1():
    drawing = current_mirror(new_layout(), PFET, 2.0, 3.0, "ABBA")
    column = next(port.box for port in drawing.ports if port.net == "G")
    strap = flatten(drawing, "li1").merged().interacting(
        kdb.Region(kdb.Box(column.x1, column.y1, column.x2, column.y2)))
    diode_licons = (flatten(drawing, "licon") & flatten(drawing, "diff")).interacting(strap)
    # two A units, one drain contact each, and no output or source strip
    assert diode_licons.count() == 2
    assert not flatten(drawing, "mcon").interacting(diode_licons).count()


def test_source_track_between_the_gates_and_the_output_tracks():
    drawing = interdigitated_array(new_layout(), NFET, 2.0, 2.0, "ABCCBA", diode="C")
    met2 = [box for box in (p.bbox() for p in flatten(drawing, "met2").each()) if box.top < 0]
    tracks = {port.net: port.box for port in drawing.ports if port.net.startswith("D")}
    assert sorted(tracks) == ["DA", "DB"]
    shield = max(met2, key=lambda box: box.top)
    gates = gate_region(drawing).bbox()
    assert all(track.y2 < shield.bottom for track in tracks.values())
    # every unit's fingers lie over the shield; the end dummies need none
    units = sorted(gate_region(drawing).each(), key=lambda polygon: polygon.bbox().left)[1:-1]
    assert shield.left < units[0].bbox().left and units[-1].bbox().right < shield.right
    assert len(met2) == 3 and gates.bottom == 0
