# ------------------------------------------------------------------
# tests/test_mim_array.py  MiM arrays: ports, wiring, pattern, schematic
# ------------------------------------------------------------------
import klayout.db as kdb
import pytest

from apposedpairs import tech
from apposedpairs.primitives import mim_array as mim
from apposedpairs.primitives.drawing import NM
from apposedpairs import build
from conftest import CASES, flatten, new_layout

CC = ("DDDD", "DAAD", "DAAD", "DDDD")
ONE = ("DDD", "DAD", "DDD")
PAIR = ("DDDDDD", "DABBAD", "DBAABD", "DDDDDD")

PATTERNS = [
    (10, CC),
    (10, ONE),
    (5, PAIR),
    (2, ("A",)),
    (3, ("AB", "BA")),
    (2.5, ("ABBA",)),
    (4.005, ("DDDDD", "DABAD", "DBABD", "DABAD", "DDDDD")),
    (2, ("DDDDD", "DAAAD", "DDDDD")),
]


def draw(side, pattern, **keys):
    return mim.mim_array(new_layout(), side, pattern, **keys)


def polygons(drawing, layer):
    return list(flatten(drawing, layer).merged().each())


class Nets:
    """Nets of the drawn metal: capm to met4 through via3 over it, met3 to met4 through via3 beside it."""

    def __init__(self, drawing):
        self.capm = polygons(drawing, "capm")
        self.met3 = polygons(drawing, "met3")
        self.met4 = polygons(drawing, "met4")
        capm, via3 = flatten(drawing, "capm"), flatten(drawing, "via3")
        on_capm, on_met3 = via3 & capm, via3 - capm
        self.parent = {}
        region = lambda polygon: kdb.Region(polygon)
        for index, polygon in enumerate(self.met4):
            cuts_up = on_capm.interacting(region(polygon))
            cuts_down = on_met3.interacting(region(polygon))
            for other, plate in enumerate(self.capm):
                if not cuts_up.interacting(region(plate)).is_empty():
                    self.join(("met4", index), ("capm", other))
            for other, plate in enumerate(self.met3):
                if not cuts_down.interacting(region(plate)).is_empty():
                    self.join(("met4", index), ("met3", other))
        assert (on_capm - capm).is_empty()
        assert (on_capm - flatten(drawing, "met4")).is_empty()

    def find(self, node):
        while self.parent.get(node, node) != node:
            node = self.parent[node]
        return node

    def join(self, one, other):
        self.parent[self.find(one)] = self.find(other)

    def at(self, layer, x, y):
        """Net of the shape of a layer that holds a point (nm)."""
        point = kdb.Region(kdb.Box(x - 1, y - 1, x + 1, y + 1))
        shapes = getattr(self, layer)
        hits = [index for index, polygon in enumerate(shapes)
                if not point.inside(kdb.Region(polygon)).is_empty()]
        assert len(hits) == 1, (layer, x, y, hits)
        return self.find((layer, hits[0]))

    def units(self):
        """(x centre, y centre, top net, bottom net) of each capm."""
        found = []
        for index, plate in enumerate(self.capm):
            box = plate.bbox()
            cx, cy = box.center().x, box.center().y
            found.append((cx, cy, self.find(("capm", index)), self.at("met3", cx, cy)))
        return found


def port_nets(drawing, nets):
    found = {}
    for port in drawing.ports:
        layer = port.layer
        net = nets.at(layer, port.box.cx, port.box.cy)
        assert found.setdefault(port.net, net) == net, port.net
    return found


def drawn_pattern(drawing):
    """Rows of letters, upper row first, read from the nets each capm reaches."""
    nets = Nets(drawing)
    ports = port_nets(drawing, nets)
    letters = {}
    for cx, cy, top, bottom in nets.units():
        names = [name for name, net in ports.items() if net == top]
        assert len(names) == 1, names
        if names[0] == drawing.sizes.dummy_net:
            assert bottom == top
            letters[(cx, cy)] = "D"
        else:
            letter = names[0][0]
            assert names[0] == f"{letter}T"
            assert ports[f"{letter}B"] == bottom
            letters[(cx, cy)] = letter
    rows = {}
    for (cx, cy), letter in sorted(letters.items()):
        rows.setdefault(cy, []).append(letter)
    return tuple("".join(rows[y]) for y in sorted(rows, reverse=True))


# ------------------------------------------------------------------
# Ports and nets
# ------------------------------------------------------------------

def test_ports_of_one_capacitor():
    drawing = draw(10, CC)
    assert [port.net for port in drawing.ports] == ["AT", "AB", "VSS"]
    assert {port.net: port.layer for port in drawing.ports} == {"AT": "met4", "AB": "met3", "VSS": "met3"}


def test_ports_of_a_pair():
    drawing = draw(5, PAIR, dummy_net="GND")
    assert [port.net for port in drawing.ports] == ["AT", "AB", "BT", "BB", "GND"]
    layers = {port.net: port.layer for port in drawing.ports}
    assert layers == {"AT": "met4", "BT": "met4", "AB": "met3", "BB": "met3", "GND": "met3"}


def test_no_dummy_port_without_dummies():
    assert [port.net for port in draw(3, ("AB", "BA")).ports] == ["AT", "AB", "BT", "BB"]


@pytest.mark.parametrize("side, pattern", PATTERNS)
def test_ports_apart(side, pattern):
    drawing = draw(side, pattern)
    nets = port_nets(drawing, Nets(drawing))
    assert len(set(nets.values())) == len(nets)


def test_ports_on_the_edges():
    drawing = draw(5, PAIR)
    body = drawing.bbox(["capm"])
    box = {port.net: port.box for port in drawing.ports}
    assert box["AT"].y1 > body.y2 and box["BT"].y2 < body.y1
    assert box["AB"].x2 < body.x1 and box["BB"].x1 > body.x2


# ------------------------------------------------------------------
# Units against the pattern, wired in parallel
# ------------------------------------------------------------------

@pytest.mark.parametrize("side, pattern", PATTERNS)
def test_units_wired_as_the_pattern(side, pattern):
    assert drawn_pattern(draw(side, pattern)) == pattern


@pytest.mark.parametrize("side, pattern", PATTERNS)
def test_unit_count_and_size(side, pattern):
    drawing = draw(side, pattern)
    plates = polygons(drawing, "capm")
    assert len(plates) == sum(len(row) for row in pattern)
    size = round(side * NM)
    assert {(p.bbox().width(), p.bbox().height()) for p in plates} == {(size, size)}
    assert all(p.is_box() for p in plates)


def test_quarter_and_one_unit_cc():
    for pattern, units in ((CC, 4), (ONE, 1)):
        drawing = draw(10, pattern)
        assert drawing.sizes.units("A") == units
        assert "".join(drawn_pattern(drawing)).count("A") == units


def test_plates_enclose_capm():
    drawing = draw(5, PAIR)
    grow = round(tech.rule("met3.enc_capm") * NM)
    capm, met3 = flatten(drawing, "capm"), flatten(drawing, "met3")
    assert (capm.sized(grow) - met3).is_empty()
    via3 = flatten(drawing, "via3")
    inner = capm.sized(-round(tech.rule("capm.enc_via3") * NM))
    assert ((via3 & capm) - inner).is_empty()


# ------------------------------------------------------------------
# Common centroid
# ------------------------------------------------------------------

def centroids(drawing):
    nets = Nets(drawing)
    ports = port_nets(drawing, nets)
    sums = {}
    for cx, cy, top, _ in nets.units():
        name = next(name for name, net in ports.items() if net == top)
        count, sx, sy = sums.get(name, (0, 0, 0))
        sums[name] = (count + 1, sx + cx, sy + cy)
    return {name: (sx / count, sy / count) for name, (count, sx, sy) in sums.items()}


def test_common_centroid():
    found = centroids(draw(5, PAIR))
    assert found["AT"] == pytest.approx(found["BT"], abs=1)
    assert found["AT"] == pytest.approx(found["VSS"], abs=1)


def test_interdigitated_row_is_not_common_centroid():
    found = centroids(draw(5, ("DDDDDD", "DABABD", "DABABD", "DDDDDD")))
    assert found["AT"][0] != pytest.approx(found["BT"][0], abs=1)


def test_pair_wiring_is_mirrored():
    drawing = draw(5, PAIR)
    body = drawing.bbox(["capm"])
    middle2 = body.x1 + body.x2
    for net in ("AT", "BT"):
        box = drawing.ports_of(net)[0].box
        assert box.x1 + box.x2 == middle2
    for net in ("AB", "BB"):
        box = drawing.ports_of(net)[0].box
        assert box.y1 + box.y2 == body.y1 + body.y2


# ------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------

@pytest.mark.parametrize("side, pattern, keys, message", [
    (10, ("DDDD", "DACD", "DDDD"), {}, "unknown letters C"),
    (10, ("DXD",), {}, "unknown letters X"),
    (10, ("DDDD", "DAD", "DDDD"), {}, "unequal length"),
    (10, ("DDD", "DBD", "DDD"), {}, "capacitor A has no unit"),
    (10, ("DDD", "DDD", "DDD"), {}, "no capacitor unit"),
    (10, (), {}, "non-empty row strings"),
    (10, ("AB", ""), {}, "non-empty row strings"),
    (10, "DDD", {}, "tuple of non-empty row strings"),
    (1.5, CC, {}, r"below 2\.0 um .*capm\.1"),
    (0.995, CC, {}, r"below 2\.0 um"),
    (10.003, CC, {}, r"off the 5 nm grid \(x\.1b\)"),
    (30.5, CC, {}, r"above 30\.0 um"),
    (30.005, CC, {}, r"side = 30\.005 um is above 30\.0 um"),
    (float("nan"), CC, {}, "side = nan is not a length"),
    (float("inf"), CC, {}, "side = inf is not a length"),
    (2, ("AB" * 10 + "A",) * 20, {}, r"pattern of 20 x 21 has 420 units, above 400 \(400 places of"),
    (2, ("AB" * 201,), {}, r"pattern of 1 x 402 has 402 units, above 400"),
    ("10", CC, {}, "not a length"),
    (10, ("DDDD", "DAAD", "AAAD", "DDDD"), {}, "whole outer ring"),
    (10, ("DDDDD", "DADAD", "DDDDD"), {}, "whole outer ring"),
    (10, ("DAD",), {}, "whole outer ring"),
    (10, CC, {"dummy_net": "AT"}, "apart from the capacitors' ports"),
])
def test_bad_input(side, pattern, keys, message):
    with pytest.raises(tech.RuleError, match=message):
        draw(side, pattern, **keys)
    with pytest.raises(tech.RuleError, match=message):
        mim.mim_netlist("bad", side, pattern, **keys)


@pytest.mark.parametrize("side, pattern", [
    (30, CC),
    (2, ("AB" * 10,) * 20),
    (2, ("AB" * 200,)),
])
def test_largest_sizes_pass(side, pattern):
    drawing = draw(side, pattern)
    assert flatten(drawing, "capm").count() == len(pattern) * len(pattern[0])
    assert flatten(drawing, "capm").bbox().width() >= side * NM


def test_bad_input_writes_nothing():
    layout = new_layout()
    with pytest.raises(tech.RuleError):
        mim.mim_array(layout, 1.5, CC, name="bad")
    assert layout.cells() == 0


# ------------------------------------------------------------------
# Determinism
# ------------------------------------------------------------------

def test_deterministic(tmp_path):
    for index in range(2):
        drawing = draw(5, PAIR, name="pair")
        drawing.write(tmp_path / f"pair{index}.gds")
    assert (tmp_path / "pair0.gds").read_bytes() == (tmp_path / "pair1.gds").read_bytes()
    assert mim.mim_netlist("pair", 5, PAIR) == mim.mim_netlist("pair", 5, PAIR)


def test_build_writes_both_views(tmp_path):
    assert build.build(CASES / "capacitors.toml", tmp_path) == ["cc_4u", "cap_pair_4u"]
    for name in ("cc_4u", "cap_pair_4u"):
        assert (tmp_path / "gds" / f"{name}.gds").stat().st_size > 0
        assert f".subckt {name} " in (tmp_path / "netlist" / f"{name}.spice").read_text()
    layout = kdb.Layout()
    layout.read(str(tmp_path / "gds" / "cc_4u.gds"))
    texts = {shape.text.string for shape in layout.top_cell().shapes(layout.layer(71, 5)).each()}
    assert texts == {"AT"}
    texts = {shape.text.string for shape in layout.top_cell().shapes(layout.layer(70, 5)).each()}
    assert texts == {"AB", "VSS"}


# ------------------------------------------------------------------
# Schematic and capacitance
# ------------------------------------------------------------------

def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_netlist_of_the_pair():
    text = mim.mim_netlist("cap_pair_4u", 5, PAIR)
    assert ".subckt cap_pair_4u AT AB BT BB VSS" in text
    lines = devices(text)
    assert len(lines) == 24
    assert [line[1:3] for line in lines if line[0].startswith("XCA_")] == [["AT", "AB"]] * 4
    assert [line[1:3] for line in lines if line[0].startswith("XCB_")] == [["BT", "BB"]] * 4
    assert [line[1:3] for line in lines if line[0].startswith("XCD_")] == [["VSS", "VSS"]] * 16
    assert {tuple(line[3:]) for line in lines} == {("sky130_fd_pr__cap_mim_m3_1", "w=5", "l=5")}
    assert len({line[0] for line in lines}) == 24
    assert not any("m=" in word for line in lines for word in line)


def test_netlist_of_one_unit():
    text = mim.mim_netlist("cc_1u", 10, ONE, dummy_net="VGND")
    assert ".subckt cc_1u AT AB VGND" in text
    lines = devices(text)
    assert lines[0] == ["XCA_1", "AT", "AB", "sky130_fd_pr__cap_mim_m3_1", "w=10", "l=10"]
    assert len(lines) == 9


def test_netlist_without_dummies():
    text = mim.mim_netlist("bare", 2.5, ("ABBA",))
    assert ".subckt bare AT AB BT BB\n" in text
    assert len(devices(text)) == 4


def test_capacitance_by_hand():
    # 2 fF/um2 on (10 + 0.15) um squared, four units
    assert mim.capacitance(10, 4) == pytest.approx(4 * 2e-15 * 10.15 * 10.15, rel=1e-12)
    assert mim.capacitance(10, 4) == pytest.approx(824.18e-15, rel=1e-6)
    assert mim.capacitance(5, 1) == pytest.approx(53.045e-15, rel=1e-6)
    assert mim.capacitance(5) == mim.capacitance(5, 1)
