# ------------------------------------------------------------------
# blocks/route_benchmark.py  Routing time and grid size of the router
# ------------------------------------------------------------------
import contextlib
import importlib.metadata
import os
import platform
import random
import sys
import textwrap
import time
from dataclasses import dataclass, field

import klayout.db as kdb

from apposedpairs.blocks.routed_bias import routed_bias
from apposedpairs.primitives.drawing import Box, Drawing
from apposedpairs.route.grid import LAYERS, Grid
from apposedpairs.route.router import RouteError, Router, SUPPLIES

SEED = 1
SIDE_UM = 200.0
NET_COUNT = 50
BIAS_COUNT = 5
PINS = (2, 4)               # pins of a signal or bias net
SUPPLY_PINS = (1, 2)
CLEARANCE = 2               # nodes between pins, each way and on every layer
DRAWS_PER_PIN = 20
OPAMP = (170.0, 40)         # side in um, nets
WIDTH = 100


@dataclass
class Case:
    name: str
    columns: int
    rows: int
    edges: int
    nets: int = 0
    failed: list = field(default_factory=list)    # (net, message)
    setup_s: float = 0.0
    routing_s: float = 0.0
    finish_s: float = 0.0
    whole_s: float = 0.0

    @property
    def nodes(self):
        return self.columns * self.rows * len(LAYERS)

    @property
    def per_net_s(self):
        return self.routing_s / self.nets if self.nets else float("nan")


@dataclass
class Pins:
    placed: list            # (net, layer, column, row)
    draws: int


# ------------------------------------------------------------------
# Time spent inside the router
# ------------------------------------------------------------------

@contextlib.contextmanager
def stopwatch():
    """Seconds spent in Router.__init__, pin, route and finish, by method.

    The methods are wrapped on the class for the duration only, so a block
    that builds its own router is timed without being changed.
    """
    spent = {"__init__": 0.0, "pin": 0.0, "route": 0.0, "finish": 0.0}
    calls = {name: 0 for name in spent}
    originals = {name: getattr(Router, name) for name in spent}

    def timed(name, method):
        def wrapper(*args, **kwargs):
            start = time.perf_counter()
            try:
                return method(*args, **kwargs)
            finally:
                spent[name] += time.perf_counter() - start
                calls[name] += 1
        return wrapper

    for name, method in originals.items():
        setattr(Router, name, timed(name, method))
    try:
        yield spent, calls
    finally:
        for name, method in originals.items():
            setattr(Router, name, method)


def _layout():
    layout = kdb.Layout()
    layout.dbu = 0.001
    return layout


# ------------------------------------------------------------------
# Case 1: the routed_bias test cell
# ------------------------------------------------------------------

def bias_cell_case():
    layout = _layout()
    with stopwatch() as (spent, calls):
        start = time.perf_counter()
        top = routed_bias(layout, "routed_bias")
        whole = time.perf_counter() - start
    grid = top.router.grid
    return Case("routed_bias", grid.columns, grid.rows, len(top.router.edge_cost), nets=calls["route"],
                setup_s=spent["__init__"] + spent["pin"], routing_s=spent["route"],
                finish_s=spent["finish"], whole_s=whole)


# ------------------------------------------------------------------
# Case 2: synthetic nets on an empty square
# ------------------------------------------------------------------

def synthetic_nets(count=NET_COUNT, bias=BIAS_COUNT):
    """(name, kind, polarity) of every net, supplies last."""
    nets = [(f"B{index}", "bias", "np"[index % 2]) for index in range(bias)]
    nets += [(f"N{index}", "signal", "") for index in range(count - bias)]
    if bias:
        nets += [(SUPPLIES[polarity], "supply", "") for polarity in sorted(SUPPLIES)]
    return nets


def draw_pins(grid, nets, seed=SEED, clearance=CLEARANCE, limit=None):
    """Random pin nodes for each net, every pin clear of every other by a margin of nodes.

    A drawn node closer than the clearance to a pin already placed is
    drawn again.  The draws are bounded, so a grid too small for the pins
    fails instead of looping.
    """
    rng = random.Random(seed)
    wanted = []
    for name, kind, _ in nets:
        low, high = SUPPLY_PINS if kind == "supply" else PINS
        wanted += [name] * rng.randint(low, high)
    limit = DRAWS_PER_PIN * len(wanted) if limit is None else limit
    columns = range(clearance, grid.columns - clearance)
    rows = range(clearance, grid.rows - clearance)
    taken = set()
    placed = []
    draws = 0
    for name in wanted:
        while True:
            if draws >= limit:
                raise ValueError(f"{draws} draws placed {len(placed)} of {len(wanted)} pins on a "
                                 f"{grid.columns} x {grid.rows} grid with {clearance} nodes between pins")
            draws += 1
            if not columns or not rows:
                continue
            column, row = rng.choice(columns), rng.choice(rows)
            near = {(column + dx, row + dy) for dx in range(-clearance, clearance + 1)
                    for dy in range(-clearance, clearance + 1)}
            if near & taken:
                continue
            taken.add((column, row))
            placed.append((name, rng.choice(LAYERS), column, row))
            break
    return Pins(placed, draws)


def synthetic_case(side_um=SIDE_UM, count=NET_COUNT, bias=BIAS_COUNT, seed=SEED, name=None):
    """Route the synthetic nets one at a time; a net that fails is recorded, not raised."""
    nets = synthetic_nets(count, bias)
    area = Box(0, 0, round(side_um * 1000), round(side_um * 1000))
    pins = draw_pins(Grid(area), nets, seed)

    with stopwatch() as (spent, calls):
        start = time.perf_counter()
        router = Router(Drawing(_layout(), "synthetic"), area)
        grid = router.grid
        for net, layer, column, row in pins.placed:
            router.pin(net, layer, grid.x(column) / 1000, grid.y(row) / 1000)
        failed = []
        for net, kind, polarity in nets:
            try:
                router.route(net, kind, polarity)
            except RouteError as error:
                failed.append((net, str(error)))
        if not failed:
            router.finish()
        whole = time.perf_counter() - start

    label = name or f"{count} nets, {side_um:g} um square"
    case = Case(label, grid.columns, grid.rows, len(router.edge_cost), nets=calls["route"], failed=failed,
                setup_s=spent["__init__"] + spent["pin"], routing_s=spent["route"],
                finish_s=spent["finish"], whole_s=whole)
    return case, pins


# ------------------------------------------------------------------
# Output
# ------------------------------------------------------------------

HEADER = ("Case", "Grid", "Nodes", "Edges", "Nets", "Failed", "Set-up s", "Routing s", "Per net s",
          "Finish s", "Whole s")


def rst_table(header, rows):
    """A reStructuredText simple table."""
    cells = [list(header)] + [[str(value) for value in row] for row in rows]
    widths = [max(len(row[index]) for row in cells) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(value.ljust(width) for value, width in zip(row, widths)).rstrip()

    return "\n".join([rule, line(cells[0]), rule] + [line(row) for row in cells[1:]] + [rule])


def case_row(case):
    finish = f"{case.finish_s:.2f}" if case.finish_s or not case.failed else "skipped"
    return (case.name, f"{case.columns} x {case.rows} x {len(LAYERS)}", case.nodes, case.edges, case.nets,
            len(case.failed), f"{case.setup_s:.2f}", f"{case.routing_s:.2f}", f"{case.per_net_s:.3f}",
            finish, f"{case.whole_s:.2f}")


def case_table(cases):
    return rst_table(HEADER, [case_row(case) for case in cases])


def machine():
    cpu = "unknown"
    with contextlib.suppress(OSError):
        with open("/proc/cpuinfo") as info:
            cpu = next((line.split(":", 1)[1].strip() for line in info if line.startswith("model name")),
                       cpu)
    return [
        ("Python", platform.python_version()),
        ("NumPy", importlib.metadata.version("numpy")),
        ("SciPy", importlib.metadata.version("scipy")),
        ("KLayout", importlib.metadata.version("klayout")),
        ("CPU", cpu),
        ("os.cpu_count()", os.cpu_count()),
    ]


def per_node(cases):
    """Seconds per net per grid node, fitted through the origin."""
    points = [(case.nodes, case.per_net_s) for case in cases if case.nets]
    return sum(nodes * seconds for nodes, seconds in points) / sum(nodes * nodes for nodes, _ in points)


def prediction(cases, side_um=OPAMP[0], nets=OPAMP[1]):
    slope = per_node(cases)
    side = round(side_um * 1000)
    grid = Grid(Box(0, 0, side, side))
    per_net = slope * grid.size
    return (f"Time per net was fitted as proportional to the grid nodes, at {slope * 1e6:.3f} us per node. "
            f"A {side_um:g} um x {side_um:g} um op-amp grid holds {grid.columns} x {grid.rows} x "
            f"{len(LAYERS)} = {grid.size} nodes, so about {nets} nets are predicted to route in "
            f"{nets * per_net:.0f} s ({per_net:.2f} s a net). The rate of each case alone gives "
            + " and ".join(f"{nets * case.per_net_s / case.nodes * grid.size:.0f} s ({case.name})"
                           for case in cases if case.nets)
            + ".")


def main():
    cases = [bias_cell_case()]
    synthetic, pins = synthetic_case()
    cases.append(synthetic)

    print("Routing time by case. Set-up is the router's construction and its pins, Routing is every")
    print("route() call, Finish draws the routed nets and Whole is the complete call. For routed_bias")
    print("Whole also holds the placement of the arrays. The router runs on one core.")
    print()
    print(case_table(cases))
    print()
    print(textwrap.fill(f"The synthetic case has {NET_COUNT} nets ({BIAS_COUNT} of them bias nets) and their "
                        f"two supplies, with {len(pins.placed)} pins placed in {pins.draws} draws "
                        f"(seed {SEED}).", WIDTH))
    for net, message in synthetic.failed:
        print(textwrap.fill(f"Failed: {net}: {message}", WIDTH, subsequent_indent="  "))
    print()
    print(textwrap.fill(prediction(cases), WIDTH))
    print()
    print("Machine of the run.")
    print()
    print(rst_table(("Item", "Value"), machine()))
    return 1 if synthetic.failed else 0


if __name__ == "__main__":
    sys.exit(main())
