# ------------------------------------------------------------------
# tests/test_mos.py  MOS finger ports, finger counts and size checks
# ------------------------------------------------------------------
import math

import pytest

from apposedpairs import tech
from apposedpairs.primitives.mos import Sizes, finger_plan, mos_finger
from conftest import flatten, gate_region

NFET = "nfet_g5v0d10v5"
PFET = "pfet_g5v0d10v5"

SHAPES = [
    # device, w, l, nf, dummies, gate
    (NFET, 2.0,  1.0, 4, 1, "top"),
    (NFET, 5.0,  0.5, 1, 0, "both"),
    (PFET, 0.42, 0.5, 3, 1, "both"),
    (PFET, 4.0,  2.0, 6, 2, "top"),
    (NFET, 1.0,  0.5, 5, 2, "both"),
]


def draw(layout, device, w, l, nf, dummies=1, gate="top", name=None):
    return mos_finger(layout, device, w, l, nf, dummies, gate, name=name)


# ------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------

@pytest.mark.parametrize("shape", SHAPES)
def test_port_layers(layout, shape):
    drawing = draw(layout, *shape)
    assert drawing.nets() == ["D", "G", "S"]
    assert {port.layer for port in drawing.ports_of("G")} == {"met1"}
    assert [port.layer for port in drawing.ports_of("D")] == ["met2"]
    assert [port.layer for port in drawing.ports_of("S")] == ["met2"]


@pytest.mark.parametrize("shape", SHAPES)
def test_drain_above_source_below(layout, shape):
    drawing = draw(layout, *shape)
    diff = drawing.bbox(["diff"])
    drain = drawing.ports_of("D")[0].box
    source = drawing.ports_of("S")[0].box
    assert drain.y1 > diff.y2
    assert source.y2 < diff.y1


@pytest.mark.parametrize("shape", SHAPES)
def test_gate_pads_per_strip(layout, shape):
    device, w, l, nf, dummies, gate = shape
    drawing = draw(layout, *shape)
    diff = drawing.bbox(["diff"])
    pads = drawing.ports_of("G")
    sources = nf // 2 + 1
    drains = (nf + 1) // 2
    above = [pad for pad in pads if pad.box.y1 > diff.y2]
    below = [pad for pad in pads if pad.box.y2 < diff.y1]
    assert len(above) == sources
    assert len(below) == (drains if gate == "both" else 0)
    assert len(pads) == (sources + drains if gate == "both" else sources)


def test_gate_pads_hand_count(layout):
    top = draw(layout, NFET, 2.0, 1.0, 4, 1, "top", name="top")
    both = draw(layout, NFET, 2.0, 1.0, 4, 1, "both", name="both")
    assert len(top.ports_of("G")) == 3
    assert len(both.ports_of("G")) == 5


# ------------------------------------------------------------------
# Fingers
# ------------------------------------------------------------------

@pytest.mark.parametrize("shape", SHAPES)
def test_finger_count(layout, shape):
    device, w, l, nf, dummies, gate = shape
    drawing = draw(layout, *shape)
    assert gate_region(drawing).count() == nf + 2 * dummies


@pytest.mark.parametrize("shape", SHAPES)
def test_finger_size(layout, shape):
    device, w, l, nf, dummies, gate = shape
    drawing = draw(layout, *shape)
    boxes = [polygon.bbox() for polygon in gate_region(drawing).each()]
    assert {(box.width(), box.height()) for box in boxes} == {(round(l * 1000), round(w * 1000))}


def test_finger_plan():
    strips, polys = finger_plan(3, 500)
    assert len(strips) == 4 and len(polys) == 3
    assert [right - left for left, right in polys] == [500, 500, 500]
    for index, (left, right) in enumerate(polys):
        assert strips[index][1] == left and strips[index + 1][0] == right


def test_well_by_polarity(layout):
    nfet = draw(layout, NFET, 1.0, 0.5, 2)
    pfet = draw(layout, PFET, 1.0, 0.5, 2)
    assert flatten(nfet, "nwell").is_empty() and not flatten(nfet, "nsdm").is_empty()
    assert not flatten(pfet, "nwell").is_empty() and not flatten(pfet, "psdm").is_empty()


def test_default_name(layout):
    assert draw(layout, PFET, 0.42, 0.5, 3).name == "pfet_w0p42_l0p5_nf3"
    assert draw(layout, NFET, 2.0, 1.0, 4).name == "nfet_w2_l1_nf4"


# ------------------------------------------------------------------
# Size checks
# ------------------------------------------------------------------

@pytest.mark.parametrize("w", [0.42, 0.425, 1.0])
def test_width_at_limit_passes(layout, w):
    draw(layout, NFET, w, 0.5, 1)


@pytest.mark.parametrize("l", [0.5, 0.505, 2.0])
def test_length_at_limit_passes(layout, l):
    draw(layout, PFET, 1.0, l, 1)


@pytest.mark.parametrize("changes, message", [
    ({"w": 0.415},            r"w = 0\.415 um is below 0\.42 um \(model bin"),
    ({"w": 0.2},              r"model bin"),
    ({"l": 0.495},            r"l = 0\.495 um is below 0\.5 um \(poly\.1b\)"),
    ({"l": 0.15},             r"poly\.1b"),
    ({"w": 1.003},            r"w = 1\.003 .*x\.1b"),
    ({"l": 1.003},            r"l = 1\.003 .*x\.1b"),
    ({"device": "nokit_fet"}, r"unknown device 'nokit_fet'"),
    ({"nf": 0},               r"nf = 0 must be a whole number"),
    ({"nf": -2},              r"nf = -2 must be a whole number"),
    ({"nf": 2.5},             r"nf = 2\.5 must be a whole number"),
    ({"nf": 2.0},             r"nf = 2\.0 must be a whole number"),
    ({"dummies": 3},          r"dummies = 3 must be 0, 1 or 2"),
    ({"gate": "left"},        r"gate = 'left' must be 'top' or 'both'"),
    ({"w": 100.005},          r"w = 100\.005 um is above 100\.0 um \(wmax of the widest model bins"),
    ({"w": 2000},             r"w = 2000 um is above 100\.0 um"),
    ({"l": 100.005},          r"l = 100\.005 um is above 100\.0 um \(lmax of the longest model bins"),
    ({"w": math.nan},         r"w = nan is not a number of um"),
    ({"w": math.inf},         r"w = inf is not a number of um"),
    ({"l": -math.inf},        r"l = -inf is not a number of um"),
    ({"w": "2"},              r"w = '2' is not a number of um"),
    ({"l": None},             r"l = None is not a number of um"),
    ({"nf": 221},             r"nf = 221 is above 220 fingers \(in one diffusion row"),
    ({"nf": True},            r"nf = True must be a whole number"),
    ({"dummies": True},       r"dummies = True must be 0, 1 or 2"),
])
def test_bad_sizes_refused(layout, changes, message):
    sizes = {"device": NFET, "w": 1.0, "l": 0.5, "nf": 2, "dummies": 1, "gate": "top"} | changes
    with pytest.raises(tech.RuleError, match=message):
        mos_finger(layout, **sizes)
    with pytest.raises(tech.RuleError, match=message):
        Sizes(**sizes).validate()


def test_largest_sizes_pass(layout):
    drawing = draw(layout, NFET, 100.0, 100.0, 1, 0, name="widest")
    assert gate_region(drawing).area() == 100_000 * 100_000
    drawing = draw(layout, PFET, 0.42, 0.5, 220, 2, name="most_fingers")
    assert gate_region(drawing).count() == 220 + 4


def test_refusal_draws_nothing(layout):
    with pytest.raises(tech.RuleError):
        draw(layout, NFET, 0.415, 0.5, 1)
    assert layout.cells() == 0
