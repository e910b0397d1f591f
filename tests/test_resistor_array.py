# ------------------------------------------------------------------
# tests/test_resistor_array.py  Resistor strips, chains, values and checks
# ------------------------------------------------------------------
import math
import tomllib
from collections import Counter

import klayout.db as kdb
import pytest

from apposedpairs import tech
from apposedpairs.primitives.resistor_array import check, resistor_array, schematic
from apposedpairs.sizing.resistor import array_resistance
from conftest import ROOT, flatten, new_layout

# Hand figures of the kit's model at the typical corner
SHEET = 2000.0           # sw_sky130_fd_pr__res_xhigh_po_rs
LENGTH_OFFSET = 0.0592   # leff = l - 0.0592
WIDTH_OFFSET = 0.056     # weff = w - 0.056
HEAD = 188.2             # rhead0 = 188.2 / (weff + 1.41) for w >= 0.69

MODEL_1P41 = "sky130_fd_pr__res_xhigh_po_1p41"


def draw(w=1.41, l=9.32, units=4, connection="series", dummies=1, name="array", **options):
    return resistor_array(new_layout(), w, l, units, connection, dummies, name, **options)


# ------------------------------------------------------------------
# Connectivity traced from the drawn shapes
# ------------------------------------------------------------------

class Nets:
    """li1 and met1 polygons joined through mcon."""

    def __init__(self, drawing):
        self.polygons = {layer: list(flatten(drawing, layer).merged().each())
                         for layer in ("li1", "met1")}
        self.parent = {}
        for cut in flatten(drawing, "mcon").each():
            centre = cut.bbox().center()
            self.join(self.node("li1", centre), self.node("met1", centre))

    def node(self, layer, point):
        found = [index for index, polygon in enumerate(self.polygons[layer])
                 if polygon.inside(point)]
        assert len(found) == 1, f"{len(found)} {layer} polygons at {point}"
        return (layer, found[0])

    def find(self, node):
        while self.parent.get(node, node) != node:
            node = self.parent[node]
        return node

    def join(self, a, b):
        self.parent[self.find(a)] = self.find(b)

    def at(self, layer, point):
        return self.find(self.node(layer, point))


def strip_heads(drawing):
    """Net of the lower and the upper head of every strip, left to right."""
    nets = Nets(drawing)
    heads = (flatten(drawing, "poly") - flatten(drawing, "polyres")).merged()
    columns = {}
    for head in heads.each():
        box = head.bbox()
        columns.setdefault(box.left, []).append((box.bottom, nets.at("li1", box.center())))
    return nets, [tuple(net for _, net in sorted(column)) for _, column in sorted(columns.items())]


def port_net(nets, drawing, net):
    box = drawing.ports_of(net)[0].box
    return nets.at("met1", kdb.Point(box.cx, box.cy))


# ------------------------------------------------------------------
# Ports and strips
# ------------------------------------------------------------------

@pytest.mark.parametrize("connection", ["series", "parallel"])
def test_ports(connection):
    drawing = draw(connection=connection)
    assert drawing.nets() == ["N", "P", "VSS"]
    assert {port.layer for port in drawing.ports} == {"met1"}
    assert len(drawing.ports_of("P")) == len(drawing.ports_of("N")) == 1
    assert len(drawing.ports_of("VSS")) == 4


def test_body_net_override():
    drawing = draw(body_net="AVSS")
    assert drawing.nets() == ["AVSS", "N", "P"]


@pytest.mark.parametrize("net", ["P", "N", "chain2", "", None])
def test_body_net_refused(net):
    with pytest.raises(tech.RuleError, match="body_net"):
        draw(body_net=net)


@pytest.mark.parametrize("units, dummies", [(1, 0), (4, 1), (2, 1), (3, 2), (5, 0)])
def test_strip_count(units, dummies):
    drawing = draw(units=units, dummies=dummies)
    bodies = flatten(drawing, "polyres").merged()
    assert bodies.count() == units + 2 * dummies
    assert flatten(drawing, "poly").merged().count() == units + 2 * dummies


@pytest.mark.parametrize("w, l", [(1.41, 9.32), (0.35, 0.51), (0.69, 2.0), (2.85, 3.0)])
def test_body_is_w_by_l(w, l):
    drawing = draw(w=w, l=l, units=2, dummies=1)
    for body in flatten(drawing, "polyres").merged().each():
        box = body.bbox()
        assert (box.width(), box.height()) == (round(w * 1000), round(l * 1000))


def test_urpm_meets_its_width_on_one_narrow_strip():
    drawing = draw(w=0.35, l=0.51, units=1, dummies=0)
    marker = drawing.bbox(["urpm"])
    poly = drawing.bbox(["poly"])
    assert marker.width == round(tech.rule("urpm.w") * 1000)
    assert marker.height == poly.height + 2 * round(tech.rule("urpm.enc_xres") * 1000)
    assert marker.cx == poly.cx


# ------------------------------------------------------------------
# Connections
# ------------------------------------------------------------------

@pytest.mark.parametrize("units, dummies", [(1, 1), (2, 0), (3, 1), (4, 1), (5, 2)])
def test_series_chain(units, dummies):
    drawing = draw(units=units, dummies=dummies, connection="series")
    nets, heads = strip_heads(drawing)
    unit_heads = heads[dummies:dummies + units]
    reached = port_net(nets, drawing, "P")
    for lower, upper in unit_heads:
        assert reached in (lower, upper)
        reached = upper if reached == lower else lower
    assert reached == port_net(nets, drawing, "N")

    # P and N join one head each, every inner net exactly two
    joined = Counter(net for pair in unit_heads for net in pair)
    assert joined[port_net(nets, drawing, "P")] == 1
    assert joined[port_net(nets, drawing, "N")] == 1
    assert sorted(joined.values()) == [1, 1] + [2] * (units - 1)


@pytest.mark.parametrize("units", [1, 2, 5])
def test_parallel_ends(units):
    drawing = draw(units=units, connection="parallel")
    nets, heads = strip_heads(drawing)
    p, n = port_net(nets, drawing, "P"), port_net(nets, drawing, "N")
    assert p != n
    assert heads[1:-1] == [(p, n)] * units


@pytest.mark.parametrize("connection", ["series", "parallel"])
def test_dummies_tied_to_ring(connection):
    drawing = draw(units=3, dummies=2, connection=connection)
    nets, heads = strip_heads(drawing)
    ring = port_net(nets, drawing, "VSS")
    assert heads[:2] + heads[-2:] == [(ring, ring)] * 4
    assert all(ring not in pair for pair in heads[2:-2])


def test_deterministic(tmp_path):
    for index in range(2):
        draw(name="rbias_4s").write(tmp_path / f"copy{index}.gds")
    assert (tmp_path / "copy0.gds").read_bytes() == (tmp_path / "copy1.gds").read_bytes()


# ------------------------------------------------------------------
# Size checks
# ------------------------------------------------------------------

@pytest.mark.parametrize("change, message", [
    ({"w": 0.345},          r"w = 0\.345 um is below 0\.35 um \(poly\.1a"),
    ({"l": 0.505},          r"l = 0\.505 um is below 0\.51 um \(poly\.1a"),
    ({"w": 1.003},          r"w = 1\.003 um is off the 5 nm grid \(x\.1b\)"),
    ({"l": 9.322},          r"l = 9\.322 um is off the 5 nm grid \(x\.1b\)"),
    ({"w": "1"},            r"w = '1' is not a number of um"),
    ({"l": math.nan},       r"l = nan is not a number of um"),
    ({"w": True},           r"w = True is not a number of um"),
    ({"units": 0},          r"units = 0 must be a whole number of strips, at least 1"),
    ({"units": 2.0},        r"units = 2\.0 must be a whole number"),
    ({"units": None},       r"units = None must be a whole number"),
    ({"connection": "ladder"}, r"connection = 'ladder' is unknown; known connections: series, parallel"),
    ({"connection": None},  r"connection = None is unknown"),
    ({"dummies": -1},       r"dummies = -1 must be a whole number of strips a side"),
    ({"dummies": 1.0},      r"dummies = 1\.0 must be a whole number"),
    ({"w": 1.4},            r"w = 1\.4 um is not a fixed width of res_xhigh_po \(the kit models "
                            r"res_xhigh_po at 0\.35, 0\.69, 1\.41, 2\.85, 5\.73 um only\)"),
    ({"w": 1.42},           r"w = 1\.42 um is not a fixed width of res_xhigh_po"),
    ({"w": 1.0},            r"w = 1\.0 um is not a fixed width of res_xhigh_po"),
    ({"w": 1},              r"w = 1 um is not a fixed width of res_xhigh_po"),
    ({"w": 5.725},          r"w = 5\.725 um is not a fixed width of res_xhigh_po"),
    ({"w": 0.355},          r"w = 0\.355 um is not a fixed width of res_xhigh_po"),
    ({"w": None},           r"w = None is not a number of um"),
    ({"w": 5.735},          r"w = 5\.735 um is above 5\.73 um \(wmax of res_xhigh_po_5p73"),
    ({"w": 2000},           r"w = 2000 um is above 5\.73 um"),
    ({"l": 500.005},        r"l = 500\.005 um is above 500\.0 um \(longest body the op-amp sizing"),
    ({"l": math.inf},       r"l = inf is not a number of um"),
    ({"w": -math.inf},      r"w = -inf is not a number of um"),
    ({"units": 201},        r"units = 201 is above 200 strips \(200 strips of"),
    ({"units": True},       r"units = True must be a whole number"),
    ({"dummies": 3},        r"dummies = 3 is above 2 strips a side"),
    ({"dummies": True},     r"dummies = True must be a whole number"),
])
def test_bad_sizes(change, message):
    sizes = {"w": 1.41, "l": 9.32, "units": 4, "connection": "series", "dummies": 1, **change}
    with pytest.raises(tech.RuleError, match=message):
        draw(**sizes)
    if "dummies" not in change:
        with pytest.raises(tech.RuleError, match=message):
            array_resistance(sizes["w"], sizes["l"], sizes["units"], sizes["connection"])
        with pytest.raises(tech.RuleError, match=message):
            schematic("array", sizes["w"], sizes["l"], sizes["units"], sizes["connection"])


def test_least_sizes_pass():
    check(0.35, 0.51, 1, "parallel", 0)
    assert flatten(draw(w=0.35, l=0.51, units=1, dummies=0), "polyres").count() == 1


def test_drawing_and_model_share_the_length_rule(monkeypatch):
    monkeypatch.setitem(tech.RULES, "xres.l_min", (1.0, "nokit rule"))
    check(1.41, 1.0, 1, "series")
    for refuse in (lambda: check(1.41, 0.995, 1, "series"),
                   lambda: array_resistance(1.41, 0.995, 1, "series"),
                   lambda: draw(l=0.995)):
        with pytest.raises(tech.RuleError, match=r"l = 0\.995 um is below 1\.0 um \(nokit rule\)"):
            refuse()


def test_largest_sizes_pass():
    check(5.73, 500.0, 200, "series", 2)
    drawing = draw(w=5.73, l=500.0, units=200, dummies=2)
    assert flatten(drawing, "polyres").count() == 204
    assert flatten(drawing, "polyres").bbox().height() == 500_000


@pytest.mark.parametrize("w", [0.3, 1.0])
def test_nothing_drawn_on_refusal(w):
    layout = new_layout()
    with pytest.raises(tech.RuleError):
        resistor_array(layout, w, 9.32, 4, "series", 1, "array")
    assert not layout.has_cell("array")


@pytest.mark.parametrize("w", sorted(tech.XRES_MODELS))
def test_every_fixed_width_drawn(w):
    check(w, 2.0, 2, "series", 1)
    drawing = draw(w=w, l=2.0, units=2, dummies=1)
    widths = {body.bbox().width() for body in flatten(drawing, "polyres").merged().each()}
    assert widths == {round(w * 1000)}


# ------------------------------------------------------------------
# Value
# ------------------------------------------------------------------

def hand_unit(w, l):
    weff = w - WIDTH_OFFSET
    return SHEET * (l - LENGTH_OFFSET) / weff + 2 * HEAD / (weff + 1.41)


def test_value_by_hand():
    # body 2000 * 9.2608 / 1.354 = 13679.17, head 188.2 / 2.764 = 68.09
    unit = hand_unit(1.41, 9.32)
    assert unit == pytest.approx(13815.35, abs=0.01)
    assert array_resistance(1.41, 9.32, 1, "series") == pytest.approx(unit, rel=0.01)
    assert array_resistance(1.41, 9.32, 4, "series") == pytest.approx(4 * unit, rel=0.01)
    assert array_resistance(1.41, 9.32, 4, "parallel") == pytest.approx(unit / 4, rel=0.01)


def test_narrow_strip_crowding_by_hand():
    # below 0.69 um the model takes 0.0672 * (0.69 - w) more off weff
    weff = 0.35 - WIDTH_OFFSET - 0.0672 * (0.69 - 0.35)
    unit = SHEET * (2.0 - LENGTH_OFFSET) / weff + 2 * HEAD / (weff + 1.41)
    assert array_resistance(0.35, 2.0, 1, "series") == pytest.approx(unit, rel=0.01)


# The sign-off windows are the op-amp sizing's Rbias (55.28 kohm) and
# Rc (8.054 kohm) with 3 percent either side.

def test_cells_in_their_signoff_windows():
    cells = tomllib.loads((ROOT / "cells" / "primitives.toml").read_text())["resistor"]
    specs = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())["spec"]
    windows = {spec["cell"]: (spec["min"], spec["max"]) for spec in specs
               if spec["name"] in ("rbias_value", "rc_value")}
    assert sorted(windows) == ["rbias_4s", "rc_2p"]
    for entry in cells:
        low, high = windows[entry["name"]]
        value = array_resistance(entry["w"], entry["l"], entry["units"], entry["connection"]) / 1e3
        assert low < value < high, entry["name"]


@pytest.mark.parametrize("units, connection, l, value", [
    (4, "series",   9.32,  55265.0),
    (2, "parallel", 10.87, 8052.2),
])
def test_cell_lengths_nearest_on_the_grid(units, connection, l, value):
    # values of the cells as drawn at w = 1 um before the fixed widths
    error = abs(array_resistance(1.41, l, units, connection) - value)
    for neighbour in (l - tech.GRID, l + tech.GRID):
        assert error < abs(array_resistance(1.41, round(neighbour, 3), units, connection) - value)


def test_value_follows_corner():
    low, typ, high = (array_resistance(1.41, 9.32, 4, "series", corner) for corner in ("low", "typ", "high"))
    assert low < typ < high


def test_unknown_corner():
    with pytest.raises(ValueError, match="unknown corner 'nokit'"):
        array_resistance(1.41, 9.32, 4, "series", "nokit")


# ------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------

def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("XR")]


def test_series_schematic():
    text = schematic("rbias_4s", 1.41, 9.32, 4, "series")
    assert ".subckt rbias_4s P N VSS" in text
    assert text.rstrip().endswith(".ends rbias_4s")
    lines = devices(text)
    assert [line[1:3] for line in lines] == [["P", "chain1"], ["chain1", "chain2"],
                                              ["chain2", "chain3"], ["chain3", "N"]]
    assert {tuple(line[3:]) for line in lines} == {("VSS", MODEL_1P41, "l=9.32")}


def test_parallel_schematic():
    text = schematic("rc_2p", 1.41, 10.87, 2, "parallel", body_net="AVSS")
    assert ".subckt rc_2p P N AVSS" in text
    assert devices(text) == [["XR1", "P", "N", "AVSS", MODEL_1P41, "l=10.87"],
                             ["XR2", "P", "N", "AVSS", MODEL_1P41, "l=10.87"]]
    assert "m=" not in text


@pytest.mark.parametrize("w, suffix", [(0.35, "0p35"), (0.69, "0p69"), (1.41, "1p41"),
                                       (2.85, "2p85"), (5.73, "5p73")])
def test_schematic_names_the_width_specific_model(w, suffix):
    for line in devices(schematic("r2", w, 2.0, 2, "series")):
        assert line[4:] == [f"sky130_fd_pr__res_xhigh_po_{suffix}", "l=2"]


def test_one_unit_schematic():
    assert [line[1:3] for line in devices(schematic("r1", 0.35, 0.51, 1, "series"))] == [["P", "N"]]
