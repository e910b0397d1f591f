# ------------------------------------------------------------------
# tests/test_route.py  Track grid and router on small drawings
# ------------------------------------------------------------------
import re
import tomllib

import klayout.db as kdb
import numpy as np
import pytest

from apposedpairs import tech
from apposedpairs.primitives.drawing import Box, Drawing, rule_nm
from apposedpairs.route import RouteError, Router
from apposedpairs.route.grid import ACROSS, LAYERS, VIAS, Grid, pitches
from conftest import CASES, flatten, new_layout

COLUMN, ROW = pitches()


def case(walls=(), ports=(), columns=20, rows=14):
    """A drawing with walls and ports, and a router over it."""
    drawing = Drawing(new_layout(), "route_case")
    for layer, box in walls:
        drawing.box(layer, box)
    for net, layer, box in ports:
        drawing.box(layer, box)
        drawing.port(net, layer, box)
    return drawing, Router(drawing, Box(0, 0, columns * COLUMN, rows * ROW))


def pin(router, net, layer, column, row):
    grid = router.grid
    return router.pin(net, layer, grid.x(column) / 1000, grid.y(row) / 1000)


def shape_count(drawing):
    return sum(drawing.cell.shapes(index).size() for index in drawing.layout.layer_indexes())


def ring(grid, columns, rows, width=400):
    """A closed wall on every routing layer between two columns and two rows."""
    x1, x2 = grid.x(columns[0]), grid.x(columns[1])
    y1, y2 = grid.y(rows[0]), grid.y(rows[1])
    sides = (Box(x1, y1, x2, y1 + width), Box(x1, y2 - width, x2, y2),
             Box(x1, y1, x1 + width, y2), Box(x2 - width, y1, x2, y2))
    return [(layer, side) for layer in LAYERS for side in sides]


def side_wire(grid, edge, step):
    """The wire one track away from a wire, or None past the grid."""
    layer, c1, r1 = grid.place(edge[0])
    _, c2, r2 = grid.place(edge[1])
    if ACROSS[layer] == "y":
        if not 0 <= r1 + step < grid.rows:
            return None
        pair = grid.node(layer, c1, r1 + step), grid.node(layer, c2, r2 + step)
    else:
        if not 0 <= c1 + step < grid.columns:
            return None
        pair = grid.node(layer, c1 + step, r1), grid.node(layer, c2 + step, r2)
    return tuple(sorted(pair))


def shield_counts(router, bias):
    """Per track of a bias net: its wires, and the supply's wires on each side."""
    grid = router.grid
    supply = router.nets[router.supplies[router.nets[bias].polarity]]
    counts = {}
    for edge in router.nets[bias].wires:
        layer, column, row = grid.place(edge[0])
        track = (layer, row if ACROSS[layer] == "y" else column)
        entry = counts.setdefault(track, [0, 0, 0])
        entry[0] += 1
        for side, step in ((1, 1), (2, -1)):
            entry[side] += side_wire(grid, edge, step) in supply.wires
    return counts


def cuts_at(drawing, cut, x, y):
    """Cut shapes of a layer that hold a point."""
    return [polygon for polygon in flatten(drawing, cut).each()
            if polygon.bbox().contains(x, y)]


# ------------------------------------------------------------------
# Grid
# ------------------------------------------------------------------

def test_pitches_hold_the_rules():
    grid = Grid(Box(0, 0, 10 * COLUMN, 10 * ROW))
    assert (grid.column_pitch, grid.row_pitch) == (COLUMN, ROW)
    across_pitch = {"x": COLUMN, "y": ROW}
    for layer in LAYERS:
        pad = grid.pads[layer]
        assert min(pad.across, pad.along) >= rule_nm(f"{layer}.w")
        assert pad.across + rule_nm(f"{layer}.space") <= across_pitch[ACROSS[layer]], layer
    enclosures = {("via", "met1"): ("met1.enc_via", "met1.enc_via_dir"),
                  ("via", "met2"): ("met2.enc_via", "met2.enc_via_dir"),
                  ("via2", "met2"): ("met2.enc_via2", "met2.enc_via2_dir"),
                  ("via2", "met3"): ("met3.enc_via2", "met3.enc_via2")}
    for (cut, metal), (side, end) in enclosures.items():
        pad = grid.pads[metal]
        assert pad.across >= rule_nm(f"{cut}.w") + 2 * rule_nm(side), (cut, metal)
        assert pad.along >= rule_nm(f"{cut}.w") + 2 * rule_nm(end), (cut, metal)
    for cut in VIAS.values():
        for pitch in (COLUMN, ROW):
            assert pitch - rule_nm(f"{cut}.w") >= rule_nm(f"{cut}.space"), cut


def test_nodes_from_origin():
    grid = Grid(Box(0, 0, 10 * COLUMN, 6 * ROW))
    assert (grid.columns, grid.rows) == (11, 7)
    assert (grid.x(3), grid.y(2)) == (3 * COLUMN, 2 * ROW)
    for layer in LAYERS:
        assert grid.place(grid.node(layer, 4, 5)) == (layer, 4, 5)
    assert grid.column_of(3 * COLUMN) == 3 and grid.column_of(3 * COLUMN + 5) is None
    assert grid.row_of(2 * ROW) == 2 and grid.row_of(20 * ROW) is None


def test_grid_refusals():
    with pytest.raises(tech.RuleError, match="holds no two tracks"):
        Grid(Box(0, 0, COLUMN // 2, 10 * ROW))
    with pytest.raises(tech.RuleError, match="off the 5 nm grid"):
        Grid(Box(0, 0, 10 * COLUMN, 10 * ROW), origin=(3, 0))


def test_halo_from_the_rules():
    grid = Grid(Box(0, 0, 10 * COLUMN, 10 * ROW))
    for layer in LAYERS:
        pitch, pad, space = grid.along_pitch(layer), grid.pads[layer].along, grid.space[layer]
        halo = grid.halo[layer]
        assert (halo + 1) * pitch - pad >= space, layer
        assert halo == 0 or halo * pitch - pad < space, layer
    assert grid.halo["met1"] >= 1 and grid.halo["met3"] >= 1


@pytest.mark.parametrize("layer, step, refused", [
    ("met1", 1, True),
    ("met3", 1, True),
    ("met3", 2, False),
    ("met2", 1, False),
])
def test_halo_along_a_track(layer, step, refused):
    _, router = case()
    pin(router, "A", layer, 6, 6)
    column, row = (6 + step, 6) if ACROSS[layer] == "y" else (6, 6 + step)
    if refused:
        with pytest.raises(RouteError, match=f"nets A and B are both asked onto one {layer} track"):
            pin(router, "B", layer, column, row)
    else:
        pin(router, "B", layer, column, row)


def test_lone_met3_pad_area_from_the_rule():
    grid = Grid(Box(0, 0, 10 * COLUMN, 10 * ROW))
    pad = grid.pads["met3"]
    assert pad.across * pad.along < tech.rule("met3.area") * 1e6
    assert grid.lone_along["met3"] * pad.across >= tech.rule("met3.area") * 1e6
    for layer in ("met1", "met2"):
        assert grid.lone_along[layer] * grid.pads[layer].across >= tech.rule(f"{layer}.area") * 1e6


def test_lone_met3_pin_grown_to_minimum_area():
    drawing, router = case()
    pin(router, "A", "met3", 4, 6)
    pin(router, "A", "met2", 4, 10)
    router.route("A")
    router.finish()
    pads = [polygon for polygon in flatten(drawing, "met3").merged().each()]
    assert len(pads) == 1
    assert pads[0].area() >= tech.rule("met3.area") * 1e6


def test_lone_met3_pins_two_columns_apart_keep_spacing():
    drawing, router = case()
    for net, column in (("A", 4), ("B", 6)):
        pin(router, net, "met3", column, 6)
        pin(router, net, "met2", column, 10)
        router.route(net)
    router.finish()
    assert flatten(drawing, "met3").merged().count() == 2
    assert flatten(drawing, "met3").space_check(rule_nm("met3.space")).is_empty()


# ------------------------------------------------------------------
# Errors draw nothing
# ------------------------------------------------------------------

@pytest.mark.parametrize("inside", ["pin", "port"])
def test_walled_in_terminal(inside):
    grid = Grid(Box(0, 0, 20 * COLUMN, 14 * ROW))
    walls = ring(grid, (6, 14), (2, 10))
    ports = []
    if inside == "port":
        box = Box(grid.x(10) - 140, grid.y(6) - 300, grid.x(10) + 140, grid.y(6) + 300)
        ports = [("A", "met2", box)]
    drawing, router = case(walls, ports)
    if inside == "pin":
        pin(router, "A", "met3", 10, 6)
    pin(router, "A", "met3", 2, 6)
    before = shape_count(drawing)
    with pytest.raises(RouteError) as error:
        router.route("A")
    message = str(error.value)
    assert message.startswith("net A: no route from ")
    inner = "port A on met2" if inside == "port" else f"pin A at ({grid.x(10) / 1000:g}, "
    assert inner in message
    assert f"pin A at ({grid.x(2) / 1000:g}, {grid.y(6) / 1000:g}) um on met3" in message
    assert shape_count(drawing) == before


@pytest.mark.parametrize("layer", LAYERS)
def test_two_nets_on_one_node(layer):
    drawing, router = case()
    pin(router, "A", layer, 5, 5)
    before = shape_count(drawing)
    grid = router.grid
    with pytest.raises(RouteError, match=re.escape(
            f"nets A and B are both asked onto one {layer} track at "
            f"({grid.x(5) / 1000:g}, {grid.y(5) / 1000:g}) um")):
        pin(router, "B", layer, 5, 5)
    assert shape_count(drawing) == before


@pytest.mark.parametrize("layer", ["met1", "met3"])
@pytest.mark.parametrize("step", [1, -1])
def test_two_nets_on_neighbouring_nodes(layer, step):
    drawing, router = case()
    pin(router, "A", layer, 5, 5)
    grid = router.grid
    with pytest.raises(RouteError, match=re.escape(
            f"nets A and B are both asked onto one {layer} track at "
            f"({grid.x(5 + step) / 1000:g}, {grid.y(5) / 1000:g}) um")):
        pin(router, "B", layer, 5 + step, 5)
    assert shape_count(drawing) == 0


def test_routed_net_keeps_the_halo_of_another_pin():
    drawing, router = case()
    pin(router, "B", "met3", 8, 6)
    pin(router, "A", "met3", 2, 6)
    pin(router, "A", "met3", 14, 6)
    router.route("A")
    grid = router.grid
    near = {grid.node("met3", column, 6) for column in (7, 8, 9)}
    assert not near & router.nets["A"].nodes


@pytest.mark.parametrize("dx, dy, column, row", [
    (0.1, 0, 5, 4),
    (0, 0.25, 5, 4),
    (0.25, -0.35, 6, 3),
])
def test_pin_off_the_grid(dx, dy, column, row):
    drawing, router = case()
    grid = router.grid
    x, y = grid.x(5) / 1000 + dx, grid.y(4) / 1000 + dy
    with pytest.raises(RouteError, match=re.escape(
            f"pin A at ({x:g}, {y:g}) um on met2 is off the grid; the nearest node is at "
            f"({grid.x(column) / 1000:g}, {grid.y(row) / 1000:g}) um")):
        router.pin("A", "met2", x, y)
    assert "A" not in router.nets or not router.nets["A"].pins
    assert shape_count(drawing) == 0


def test_pin_off_the_5nm_grid():
    _, router = case()
    grid = router.grid
    with pytest.raises(RouteError, match=re.escape(
            f"pin A at ({grid.x(3) / 1000 + 0.001:g}, {grid.y(6) / 1000:g}) um on met3 is off the grid; "
            f"the nearest node is at ({grid.x(3) / 1000:g}, {grid.y(6) / 1000:g}) um")):
        router.pin("A", "met3", grid.x(3) / 1000 + 0.001, grid.y(6) / 1000)


def test_pin_on_a_routed_net():
    _, router = case()
    pin(router, "A", "met3", 3, 3)
    pin(router, "A", "met3", 9, 3)
    router.route("A")
    with pytest.raises(RouteError, match="nets A and B are both asked onto one met3 track"):
        pin(router, "B", "met3", 6, 3)
    pin(router, "B", "met2", 6, 3)


def test_net_of_one_pin_keeps_its_pin():
    drawing, router = case()
    pin(router, "A", "met3", 3, 3)
    try:
        router.route("A")
        pins = router.finish()
    except RouteError as error:
        assert "net A" in str(error)
        assert shape_count(drawing) == 0
    else:
        # a pin alone on met3 is grown along its track to the minimum area
        grown = router.grid.pad_box("met3", 3, 3, router.grid.lone_along["met3"])
        assert [(port.net, port.box) for port in pins] == [("A", grown)]


def corridor(grid, row, gap):
    """Walls on every layer above and below a corridor around a row."""
    x1, x2 = grid.x(0), grid.x(grid.columns - 1)
    top = grid.y(row) + gap
    bottom = grid.y(row) - gap
    return [(layer, box) for layer in LAYERS
            for box in (Box(x1, top, x2, grid.y(grid.rows - 1)), Box(x1, grid.y(0), x2, bottom))]


def bias_fails(router, drawing):
    before = shape_count(drawing)
    with pytest.raises(RouteError) as error:
        router.route("NB", "bias", "n")
    message = str(error.value)
    assert "net NB" in message and "shield" in message
    assert "pin NB at" in message
    assert not router.nets["NB"].nodes and not router.shields
    with pytest.raises(RouteError, match="net NB has pins but is not routed"):
        router.finish()
    assert shape_count(drawing) == before


def test_bias_in_a_corridor_one_track_wide():
    grid = Grid(Box(0, 0, 20 * COLUMN, 14 * ROW))
    drawing, router = case(corridor(grid, 6, ROW - 130))
    pin(router, "NB", "met3", 2, 6)
    pin(router, "NB", "met3", 16, 6)
    pin(router, "VSS", "met3", 18, 6)
    bias_fails(router, drawing)


def test_same_corridor_takes_a_signal():
    grid = Grid(Box(0, 0, 20 * COLUMN, 14 * ROW))
    drawing, router = case(corridor(grid, 6, ROW - 130))
    pin(router, "A", "met3", 2, 6)
    pin(router, "A", "met3", 16, 6)
    router.route("A")
    assert {grid.place(node)[2] for node in router.nets["A"].nodes} == {6}


@pytest.mark.parametrize("kept_out", [True, False])
def test_bias_with_a_keep_out_beside_the_only_path(kept_out):
    grid = Grid(Box(0, 0, 20 * COLUMN, 14 * ROW))
    drawing, router = case(corridor(grid, 6, 2 * ROW - 130))
    if kept_out:
        beside = Box(grid.x(7), grid.y(7) - 50, grid.x(10), grid.y(7) + 50)
        for layer in LAYERS:
            router.keep_out(layer, beside)
    pin(router, "NB", "met3", 2, 6)
    pin(router, "NB", "met3", 16, 6)
    pin(router, "VSS", "met3", 18, 6)
    if kept_out:
        bias_fails(router, drawing)
    else:
        router.route("NB", "bias", "n")
        assert {grid.place(node)[2] for node in router.nets["NB"].nodes} == {6}


def test_untied_shield_draws_nothing():
    grid = Grid(Box(0, 0, 20 * COLUMN, 14 * ROW))
    drawing, router = case(ring(grid, (13, 19), (7, 13)))
    pin(router, "VSS", "met3", 16, 10)
    router.route("VSS", "supply")
    pin(router, "NB", "met3", 2, 4)
    pin(router, "NB", "met3", 10, 4)
    with pytest.raises(RouteError, match=r"shield of bias net NB cannot be tied to VSS at its end \("):
        router.route("NB", "bias", "n")
    with pytest.raises(RouteError, match="shields of bias net NB are not tied"):
        router.finish()
    assert shape_count(drawing) == len(ring(grid, (13, 19), (7, 13)))


def test_keep_out_off_the_routing_layers():
    _, router = case()
    with pytest.raises(RouteError, match="keep-out on li1"):
        router.keep_out("li1", Box(0, 0, 500, 500))


def test_unrouted_supply_fails_at_finish():
    drawing, router = case()
    pin(router, "NB", "met3", 2, 6)
    pin(router, "NB", "met3", 14, 6)
    pin(router, "VSS", "met3", 2, 2)
    router.route("NB", "bias", "n")
    before = shape_count(drawing)
    with pytest.raises(RouteError, match="shields of bias net NB are not tied: supply net VSS is not routed"):
        router.finish()
    assert shape_count(drawing) == before == 0


def test_port_on_li1_refused():
    box = Box(1000, 1000, 2000, 1200)
    drawing, router = case(ports=[("A", "li1", box)])
    pin(router, "A", "met3", 10, 6)
    with pytest.raises(RouteError, match=re.escape("port A on li1 is below the routing layers")):
        router.route("A")
    assert shape_count(drawing) == 1


def test_port_without_metal_refused():
    drawing = Drawing(new_layout(), "route_case")
    drawing.port("A", "met1", Box(1000, 1000, 2000, 1300))
    router = Router(drawing, Box(0, 0, 20 * COLUMN, 14 * ROW))
    pin(router, "A", "met3", 10, 6)
    with pytest.raises(RouteError, match="port A on met1 at .* has no metal under it"):
        router.route("A")


def test_ports_of_two_nets_on_one_piece():
    box = Box(1000, 1000, 3000, 1300)
    with pytest.raises(RouteError, match="ports of nets A and B share one piece of met1"):
        case(ports=[("A", "met1", box), ("B", "met1", box)])


@pytest.mark.parametrize("kind, polarity, message", [
    ("power",  "",  "net A: class 'power' is not one of signal, supply, bias"),
    ("bias",   "",  "bias net A needs a polarity, one of n, p"),
    ("bias",   "x", "bias net A needs a polarity, one of n, p"),
    ("signal", "n", "net A: only a bias net takes a polarity"),
    ("supply", "p", "net A: only a bias net takes a polarity"),
])
def test_class_and_polarity_refused(kind, polarity, message):
    _, router = case()
    pin(router, "A", "met3", 2, 6)
    pin(router, "A", "met3", 8, 6)
    with pytest.raises(RouteError, match=re.escape(message)):
        router.route("A", kind, polarity)


@pytest.mark.parametrize("supply", ["VSS", "VDD"])
def test_supply_routed_as_signal_refused(supply):
    _, router = case()
    pin(router, supply, "met3", 2, 6)
    pin(router, supply, "met3", 8, 6)
    with pytest.raises(RouteError, match=f"net {supply} feeds shields, so it must be routed as a supply"):
        router.route(supply)


def test_net_without_terminals_refused():
    _, router = case()
    with pytest.raises(RouteError, match="net A has no port and no pin"):
        router.route("A")


def test_routed_twice_refused():
    _, router = case()
    pin(router, "A", "met3", 2, 6)
    pin(router, "A", "met3", 8, 6)
    router.route("A")
    with pytest.raises(RouteError, match="net A is routed already"):
        router.route("A")
    with pytest.raises(RouteError, match="pin A comes after net A was routed"):
        pin(router, "A", "met3", 12, 6)


def test_pin_on_placed_metal_refused():
    grid = Grid(Box(0, 0, 20 * COLUMN, 14 * ROW))
    wall = Box(grid.x(5) - 500, grid.y(5) - 500, grid.x(5) + 500, grid.y(5) + 500)
    _, router = case([("met2", wall)])
    with pytest.raises(RouteError, match="pin A at .* on met2 lies on placed metal"):
        pin(router, "A", "met2", 5, 5)
    pin(router, "A", "met3", 5, 5)


# ------------------------------------------------------------------
# Routes
# ------------------------------------------------------------------

def test_route_around_a_wall():
    grid = Grid(Box(0, 0, 20 * COLUMN, 14 * ROW))
    wall = Box(grid.x(9), grid.y(3), grid.x(10), grid.y(9))
    drawing, router = case([(layer, wall) for layer in LAYERS])
    pin(router, "A", "met3", 3, 6)
    pin(router, "A", "met3", 16, 6)
    router.route("A")
    for node in router.nets["A"].nodes:
        layer, column, row = grid.place(node)
        pad = grid.pad_box(layer, column, row)
        keep = wall.grown(grid.space[layer])
        assert pad.x2 <= keep.x1 or pad.x1 >= keep.x2 or pad.y2 <= keep.y1 or pad.y1 >= keep.y2, \
            grid.place(node)
    straight = (grid.x(16) - grid.x(3)) / 1000
    assert router.length_um("A") > straight
    router.finish()
    area = wall.width * wall.height
    for layer in LAYERS:
        metal = flatten(drawing, layer).merged()
        assert [polygon.area() for polygon in metal.each() if polygon.bbox().overlaps(
            kdb.Box(wall.x1, wall.y1, wall.x2, wall.y2))] == [area], layer
        assert metal.space_check(grid.space[layer]).is_empty(), layer


@pytest.mark.parametrize("layer", LAYERS)
@pytest.mark.parametrize("closer", [0, 5])
def test_wall_beside_a_track_at_the_spacing(layer, closer):
    grid = Grid(Box(0, 0, 20 * COLUMN, 14 * ROW))
    reach = grid.pads[layer].across // 2 + grid.space[layer] - closer
    if ACROSS[layer] == "y":
        wall = Box(grid.x(5), grid.y(6) + reach, grid.x(12), grid.y(6) + reach + 400)
        ends = ((2, 6), (16, 6))
    else:
        wall = Box(grid.x(6) + reach, grid.y(4), grid.x(6) + reach + 400, grid.y(9))
        ends = ((6, 1), (6, 12))
    drawing, router = case([(layer, wall)])
    for column, row in ends:
        pin(router, "A", layer, column, row)
    router.route("A")
    straight = not router.nets["A"].vias and {grid.place(node)[0] for node in router.nets["A"].nodes} == {layer}
    assert straight == (closer == 0)
    router.finish()
    assert flatten(drawing, layer).space_check(grid.space[layer]).is_empty()


def test_pin_off_the_routing_layers():
    _, router = case()
    with pytest.raises(RouteError, match=re.escape("pin A is on met4, not on a routing layer (met1, met2, met3)")):
        router.pin("A", "met4", 0, 0)


def test_finish_returns_the_pins():
    drawing, router = case()
    pin(router, "A", "met3", 3, 6)
    pin(router, "A", "met3", 9, 6)
    router.route("A")
    grid = router.grid
    pins = router.finish()
    assert [(port.net, port.layer) for port in pins] == [("A", "met3")] * 2
    assert {port.box for port in pins} == {grid.pad_box("met3", 3, 6), grid.pad_box("met3", 9, 6)}


def test_signal_takes_the_straight_track():
    _, router = case()
    pin(router, "A", "met3", 3, 6)
    pin(router, "A", "met3", 16, 6)
    router.route("A")
    grid = router.grid
    assert router.length_um("A") == (grid.x(16) - grid.x(3)) / 1000
    assert not router.nets["A"].vias


def test_port_off_the_tracks_joined_by_a_stub():
    grid = Grid(Box(0, 0, 20 * COLUMN, 14 * ROW))
    port = Box(grid.x(4) - 100, grid.y(5) + 250, grid.x(8) + 100, grid.y(5) + 400)
    assert grid.row_of(port.cy) is None and not any(port.y1 <= grid.y(row) <= port.y2
                                                    for row in range(grid.rows))
    drawing, router = case(ports=[("A", "met1", port)])
    pin(router, "A", "met3", 16, 5)
    router.route("A")
    stubs = router.nets["A"].stubs
    assert len(stubs) == 1
    layer, stub = stubs[0]
    assert layer == "met1"
    assert stub.y1 <= port.y2 and stub.y2 >= port.y1 and port.x1 <= stub.x1 and stub.x2 <= port.x2
    ends = [node for node in router.nets["A"].nodes
            if grid.place(node)[0] == "met1"
            and stub.x1 <= grid.x(grid.place(node)[1]) <= stub.x2
            and stub.y1 <= grid.y(grid.place(node)[2]) <= stub.y2]
    assert ends
    router.finish()
    assert flatten(drawing, "met1").merged().count() == 1


def test_port_on_the_tracks_needs_no_stub():
    grid = Grid(Box(0, 0, 20 * COLUMN, 14 * ROW))
    port = Box(grid.x(4) - 100, grid.y(5) - 150, grid.x(8) + 100, grid.y(5) + 150)
    _, router = case(ports=[("A", "met1", port)])
    pin(router, "A", "met3", 16, 5)
    router.route("A")
    assert not router.nets["A"].stubs


# ------------------------------------------------------------------
# Shields
# ------------------------------------------------------------------

def shielded_case(polarity, supply_first, start=("met3", 2, 3)):
    """A bias line with a bend and its supply, routed in either order."""
    supply = {"n": "VSS", "p": "VDD"}[polarity]
    drawing, router = case()
    pin(router, "NB", *start)
    pin(router, "NB", "met3", 14, 9)
    pin(router, supply, "met3", 18, 1)
    if supply_first:
        router.route(supply, "supply")
    router.route("NB", "bias", polarity)
    if not supply_first:
        router.route(supply, "supply")
    return drawing, router, supply


@pytest.mark.parametrize("polarity", ["n", "p"])
@pytest.mark.parametrize("supply_first", [False, True])
def test_shield_supply_and_ties(polarity, supply_first):
    drawing, router, supply = shielded_case(polarity, supply_first)
    assert router.shields
    for shield in router.shields:
        assert (shield.bias, shield.supply) == ("NB", supply)
        assert shield.ends and shield.tied == len(shield.ends)
        assert shield.nodes <= router.nets[supply].nodes
        assert not shield.nodes & router.nets["NB"].nodes
    other = {"VSS": "VDD", "VDD": "VSS"}[supply]
    assert other not in router.nets
    router.finish()
    assert shape_count(drawing) > 0


@pytest.mark.parametrize("order", [("NB", "PB"), ("PB", "NB")])
@pytest.mark.parametrize("rows", [(3, 9), (5, 8)])
def test_n_and_p_bias_in_either_order(order, rows):
    drawing, router = case()
    for net, row in zip(("NB", "PB"), rows):
        pin(router, net, "met3", 2, row)
        pin(router, net, "met3", 14, row)
    pin(router, "VSS", "met3", 18, 1)
    pin(router, "VDD", "met3", 18, 12)
    polarity = {"NB": "n", "PB": "p"}
    for net in order:
        router.route(net, "bias", polarity[net])
    router.route("VDD", "supply")
    router.route("VSS", "supply")
    assert {(shield.bias, shield.supply) for shield in router.shields} == {("NB", "VSS"), ("PB", "VDD")}
    for shield in router.shields:
        assert shield.tied == len(shield.ends) > 0
        assert shield.nodes <= router.nets[shield.supply].nodes
    for net in order:
        for track, (wires, above, below) in shield_counts(router, net).items():
            assert above == below == wires, (net, track)
        assert foreign_beside(router, net) == [] and router.exposed(net) == []
        assert unshielded(router, net) == []
    assert not router.nets["VSS"].nodes & router.nets["VDD"].nodes
    router.finish()


@pytest.mark.parametrize("supply_first", [False, True])
def test_shields_on_both_sides_per_track(supply_first):
    _, router, _ = shielded_case("n", supply_first)
    counts = shield_counts(router, "NB")
    assert {layer for layer, _ in counts} == {"met2", "met3"}
    for track, (wires, above, below) in counts.items():
        assert wires and above == below == wires, track


def test_shield_ties_reach_the_supply_pin():
    _, router, _ = shielded_case("n", False)
    supply = router.nets["VSS"]
    edges = supply.wires | supply.vias
    start = router.nets["VSS"].pins[0]
    reached, todo = {start}, [start]
    while todo:
        node = todo.pop()
        for first, second in edges:
            for here, there in ((first, second), (second, first)):
                if here == node and there not in reached:
                    reached.add(there)
                    todo.append(there)
    assert supply.nodes <= reached


def test_custom_supplies():
    drawing = Drawing(new_layout(), "route_case")
    router = Router(drawing, Box(0, 0, 20 * COLUMN, 14 * ROW), supplies={"n": "GND"})
    pin(router, "NB", "met3", 2, 6)
    pin(router, "NB", "met3", 14, 6)
    pin(router, "GND", "met3", 18, 2)
    router.route("NB", "bias", "n")
    router.route("GND", "supply")
    assert {shield.supply for shield in router.shields} == {"GND"}
    with pytest.raises(RouteError, match="bias net NB2 needs a polarity, one of n"):
        router.route("NB2", "bias", "p")


# ------------------------------------------------------------------
# Via stacks
# ------------------------------------------------------------------

def test_cut_at_every_layer_change():
    drawing, router, _ = shielded_case("n", False)
    pin(router, "A", "met1", 4, 12)
    pin(router, "A", "met3", 16, 12)
    router.route("A")
    router.finish()
    grid = router.grid
    changes = 0
    for net in router.nets.values():
        for first, second in net.vias:
            lower, column, row = grid.place(first)
            upper, other_column, other_row = grid.place(second)
            assert (other_column, other_row) == (column, row)
            assert LAYERS.index(upper) == LAYERS.index(lower) + 1
            cut = VIAS[(lower, upper)]
            assert len(cuts_at(drawing, cut, grid.x(column), grid.y(row))) == 1, (net.name, cut)
            changes += 1
    assert changes >= 4
    drawn = sum(flatten(drawing, cut).count() for cut in set(VIAS.values()))
    assert drawn == changes
    for (lower, upper), cut in VIAS.items():
        cuts = flatten(drawing, cut)
        assert (cuts - flatten(drawing, lower)).is_empty() and (cuts - flatten(drawing, upper)).is_empty()


def test_met1_to_met3_stack():
    drawing, router = case()
    pin(router, "A", "met1", 6, 6)
    pin(router, "A", "met3", 6, 6)
    router.route("A")
    grid = router.grid
    assert router.nets["A"].nodes == {grid.node(layer, 6, 6) for layer in LAYERS}
    router.finish()
    for cut in ("via", "via2"):
        assert len(cuts_at(drawing, cut, grid.x(6), grid.y(6))) == 1, cut
    assert flatten(drawing, "met2").count() == 1


# ------------------------------------------------------------------
# Shields beside every node of a bias line
# ------------------------------------------------------------------

def neighbours(grid, node):
    """Nodes next to a node on its layer, the diagonals included, with their step along the track."""
    layer, column, row = grid.place(node)
    found = []
    for dc in (-1, 0, 1):
        for dr in (-1, 0, 1):
            if (dc or dr) and 0 <= column + dc < grid.columns and 0 <= row + dr < grid.rows:
                along = dc if ACROSS[layer] == "y" else dr
                across = dr if ACROSS[layer] == "y" else dc
                found.append((grid.node(layer, column + dc, row + dr), along, across))
    return found


def foreign_beside(router, name):
    """Nodes next to a bias net on its layer that another net than its shield supply has drawn."""
    net = router.nets[name]
    allowed = {name, router.supplies[net.polarity]}
    owners = {}
    for other in router.nets.values():
        if other.name not in allowed:
            for node in other.nodes:
                owners[node] = other.name
    found = set()
    for node in net.nodes:
        for other, _, _ in neighbours(router.grid, node):
            if other in owners:
                found.add((*router.grid.place(other), owners[other]))
    return sorted(found)


def unshielded(router, name):
    """Nodes beside a bias net, across its tracks or diagonal, off placed metal, that carry no shield."""
    grid = router.grid
    net = router.nets[name]
    supply = router.nets[router.supplies[net.polarity]]
    found = set()
    for node in net.nodes:
        layer = grid.place(node)[0]
        for other, along, across in neighbours(grid, node):
            if not across and grid.halo[layer]:
                continue
            if other in net.nodes or other in supply.nodes or router.node_count[other]:
                continue
            found.add(grid.place(other))
    return sorted(found)


def bends(router, name):
    """(column, row) of every via of a bias net where its line turns."""
    grid = router.grid
    net = router.nets[name]
    turns = []
    for first, second in net.vias:
        axes = set()
        for node in (first, second):
            for edge in net.wires:
                if node in edge:
                    axes.add(ACROSS[grid.place(node)[0]])
        if axes == {"x", "y"}:
            turns.append(grid.place(first)[1:])
    return turns


def stacked_case(polarity, supply_first):
    """A bias line from a met1 pin to a met3 pin, over a stack of both cuts."""
    return shielded_case(polarity, supply_first, start=("met1", 4, 6))


@pytest.mark.parametrize("make", [shielded_case, stacked_case])
@pytest.mark.parametrize("polarity", ["n", "p"])
@pytest.mark.parametrize("supply_first", [False, True])
def test_bias_line_shielded_at_every_node(make, polarity, supply_first):
    _, router, _ = make(polarity, supply_first)
    assert router.nets["NB"].vias
    assert foreign_beside(router, "NB") == []
    assert router.exposed("NB") == []
    assert unshielded(router, "NB") == []
    router.finish()


def test_outer_corner_of_a_bend_shielded():
    _, router, supply = shielded_case("n", False)
    grid = router.grid
    turns = bends(router, "NB")
    assert turns
    for column, row in turns:
        for layer in ("met2", "met3"):
            diagonals = [grid.node(layer, column + dc, row + dr) for dc in (-1, 1) for dr in (-1, 1)]
            assert all(node in router.nets[supply].nodes for node in diagonals), (layer, column, row)


def test_via_stack_ringed_on_the_middle_layer():
    _, router, supply = stacked_case("n", False)
    grid = router.grid
    middle = [node for node in router.nets["NB"].nodes if grid.place(node)[0] == "met2"]
    assert middle
    for node in middle:
        for other, _, _ in neighbours(grid, node):
            assert other in router.nets["NB"].nodes or other in router.nets[supply].nodes, grid.place(other)


def test_bias_of_only_a_via_is_shielded():
    drawing, router = case()
    pin(router, "NB", "met1", 6, 6)
    pin(router, "NB", "met3", 6, 6)
    pin(router, "VSS", "met3", 18, 1)
    router.route("NB", "bias", "n")
    router.route("VSS", "supply")
    assert not router.nets["NB"].wires and router.nets["NB"].vias
    assert router.shields and unshielded(router, "NB") == []
    router.finish()


def test_shield_node_taken_by_another_net_fails():
    drawing, router, supply = shielded_case("n", False)
    node = min(router.nets[supply].shields)
    intruder = router._net("A")
    router.owner[node] = intruder.number
    intruder.nodes.add(node)
    layer, column, row = router.grid.place(node)
    assert foreign_beside(router, "NB") == [(layer, column, row, "A")]
    assert router.exposed("NB") == [(layer, column, row, "A")]
    before = shape_count(drawing)
    with pytest.raises(RouteError, match=r"net NB: net A lies beside it at .* only its shield supply VSS "
                                         r"may be; terminals pin NB at"):
        router.finish()
    assert shape_count(drawing) == before


def test_line_past_another_net_refused_before_drawing(monkeypatch):
    # with the search's shield condition lifted, the line runs along row 6
    # past a pin of A on row 7, and the check before taking the path refuses it
    drawing, router = case()
    pin(router, "NB", "met3", 4, 6)
    pin(router, "NB", "met3", 14, 6)
    pin(router, "A", "met3", 9, 7)
    pin(router, "VSS", "met3", 18, 1)
    monkeypatch.setattr(router, "_shieldable", lambda *args: np.ones(router.grid.size, bool))
    monkeypatch.setattr(router, "_shielded", lambda *args: np.ones(router.wires, bool))
    with pytest.raises(RouteError, match=r"net NB: no shield can be placed at \(.*\) um on met3, which net A "
                                         r"takes; terminals pin NB at"):
        router.route("NB", "bias", "n")
    assert not router.nets["NB"].routed and not router.nets["NB"].nodes and not router.shields


def test_bias_pin_beside_another_pin_refused():
    drawing, router = case()
    pin(router, "NB", "met3", 4, 6)
    pin(router, "NB", "met3", 14, 6)
    pin(router, "A", "met3", 5, 7)
    pin(router, "VSS", "met3", 18, 1)
    bias_fails(router, drawing)


def test_exposed_of_a_plain_net_refused():
    _, router = case()
    pin(router, "A", "met3", 2, 2)
    pin(router, "A", "met3", 12, 2)
    router.route("A")
    with pytest.raises(RouteError, match="net A is not routed as a bias net"):
        router.exposed("A")


# ------------------------------------------------------------------
# Inputs refused with a message
# ------------------------------------------------------------------

INPUTS = tomllib.loads((CASES / "router_inputs.toml").read_text())


@pytest.mark.parametrize("entry", INPUTS["pin"], ids=lambda entry: entry["name"])
def test_pin_coordinates_refused(entry):
    drawing, router = case()
    with pytest.raises(RouteError, match=re.escape(entry["says"])):
        router.pin("NB", "met3", entry["x"], entry["y"])
    assert "NB" not in router.nets or not router.nets["NB"].pins


@pytest.mark.parametrize("entry", INPUTS["length"], ids=lambda entry: entry["name"])
def test_length_of_an_unknown_net_refused(entry):
    _, router = case()
    pin(router, "A", "met3", 2, 2)
    pin(router, "A", "met3", 12, 2)
    router.route("A")
    with pytest.raises(RouteError, match=re.escape(entry["says"])):
        router.length_um(entry["net"])
    assert router.length_um("A") == pytest.approx(10 * COLUMN / 1000)


@pytest.mark.parametrize("entry", INPUTS["bias"], ids=lambda entry: entry["name"])
def test_bias_of_one_terminal_refused(entry):
    drawing, router = case()
    for layer, column, row in entry["pins"]:
        pin(router, "NB", layer, column, row)
    pin(router, "VSS", "met3", 18, 1)
    with pytest.raises(RouteError, match=re.escape(entry["says"])):
        router.route("NB", "bias", "n")
    assert not router.nets["NB"].routed and not router.shields
