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
