# ------------------------------------------------------------------
# tests/test_route_benchmark.py  Pin drawer and table of the benchmark
# ------------------------------------------------------------------
import itertools

import pytest

from apposedpairs.primitives.drawing import Box, Drawing
from apposedpairs.route import Router
from apposedpairs.blocks.route_benchmark import Case, case_table, draw_pins, synthetic_case, synthetic_nets
from apposedpairs.route.grid import ACROSS, Grid


def test_pins_repeat_for_a_seed_and_keep_nets_off_each_others_tracks(layout):
    area = Box(0, 0, 40000, 40000)
    grid = Grid(area)
    nets = synthetic_nets(count=12, bias=3)
    first = draw_pins(grid, nets, seed=1)
    assert draw_pins(grid, nets, seed=1) == first
    assert draw_pins(grid, nets, seed=2).placed != first.placed
    assert first.draws >= len(first.placed)

    # same node, or neighbouring nodes along one track
    for (net_a, layer_a, column_a, row_a), (net_b, layer_b, column_b, row_b) in \
            itertools.combinations(first.placed, 2):
        if net_a == net_b or layer_a != layer_b:
            continue
        along, across = (column_a - column_b, row_a - row_b) if ACROSS[layer_a] == "y" \
            else (row_a - row_b, column_a - column_b)
        assert not (across == 0 and abs(along) <= max(grid.halo[layer_a], 1)), (net_a, net_b, layer_a)

    # the router takes every pin
    router = Router(Drawing(layout, "pins"), area)
    for net, layer, column, row in first.placed:
        router.pin(net, layer, grid.x(column) / 1000, grid.y(row) / 1000)


def test_draws_are_bounded_on_a_small_area():
    grid = Grid(Box(0, 0, 5000, 5000))
    with pytest.raises(ValueError, match=r"draws placed \d+ of \d+ pins on a 12 x 8 grid"):
        draw_pins(grid, synthetic_nets(count=20, bias=2), seed=1)
    with pytest.raises(ValueError, match=r"^7 draws placed"):
        draw_pins(grid, synthetic_nets(count=20, bias=2), seed=1, limit=7)


def test_table_has_one_row_a_case():
    tiny, _ = synthetic_case(side_um=30.0, count=4, bias=1, name="tiny")
    assert tiny.nets == 6 and not tiny.failed
    other = Case("other", 10, 5, 100, nets=2, routing_s=0.5)

    for cases in ([tiny], [tiny, other]):
        lines = case_table(cases).splitlines()
        rules = [index for index, line in enumerate(lines) if set(line) <= {"=", " "}]
        assert len(rules) == 3 and rules[-1] == len(lines) - 1
        body = lines[rules[1] + 1:rules[2]]
        assert [line.split()[0] for line in body] == [case.name for case in cases]
    assert "150" in case_table([other])      # 10 x 5 x 3 nodes
