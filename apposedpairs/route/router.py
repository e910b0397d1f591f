# ------------------------------------------------------------------
# route/router.py  Shortest-path router with shielded bias lines
# ------------------------------------------------------------------
import math
from dataclasses import dataclass, field

import klayout.db as kdb
import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.csgraph import dijkstra

from apposedpairs import tech
from apposedpairs.primitives.drawing import Box, Port, nm, rule_nm
from apposedpairs.route.grid import ACROSS, LAYERS, VIAS, Grid

KINDS = ("signal", "supply", "bias")
SUPPLIES = {"n": "VSS", "p": "VDD"}
VIA_COST_UM = 2.0

# other layers that keep routing metal away, with their rule
KEEP_OUT = {"met3": (("capm", "capm.met3_space"),)}


class RouteError(tech.RuleError):
    """A net that cannot be routed as asked; nothing is drawn."""


@dataclass
class Terminal:
    """Nodes that reach one piece of a net's metal: a port's piece or a pin."""
    name: str
    nodes: set
    stubs: dict = field(default_factory=dict)     # node -> (layer, Box)


@dataclass
class Net:
    name: str
    number: int
    kind: str = ""
    polarity: str = ""
    pins: list = field(default_factory=list)
    nodes: set = field(default_factory=set)       # drawn nodes
    tree: set = field(default_factory=set)        # nodes joined to the net's terminals
    access: set = field(default_factory=set)      # nodes on the net's port pieces
    wires: set = field(default_factory=set)
    vias: set = field(default_factory=set)
    stubs: list = field(default_factory=list)
    stub_at: dict = field(default_factory=dict)   # access node -> the stub that joins it to its port
    shields: set = field(default_factory=set)     # shield nodes this net carries
    terminals: list = field(default_factory=list) # names of the terminals it joins
    routed: bool = False


@dataclass
class Shield:
    """Shield tracks of one bias line that touch, tied to the supply at their two far ends."""
    bias: str
    supply: str
    nodes: set
    ends: list
    leaves: list
    tied: int = 0


def _path_to(before, node):
    """Nodes from a node back to the search's source, along the predecessors."""
    path = [int(node)]
    while before[path[-1]] >= 0:
        path.append(int(before[path[-1]]))
    return path


def _describe(layer, box):
    x1, y1, x2, y2 = box.um()
    return f"{layer} at ({x1:g}, {y1:g}) to ({x2:g}, {y2:g}) um"


def _shifted(plane, row_step, column_step, fill):
    """plane[row + row_step, column + column_step] at every node, fill past the edge."""
    rows, columns = plane.shape
    out = np.full_like(plane, fill)
    out[max(0, -row_step):rows - max(0, row_step), max(0, -column_step):columns - max(0, column_step)] = \
        plane[max(0, row_step):rows - max(0, -row_step), max(0, column_step):columns - max(0, -column_step)]
    return out


class Router:
    """Routes the nets of one drawing on a fixed track grid, one net at a time.

    The drawing's placed metal and its ports are read once.  Each net is
    found by a shortest-path search over the free nodes and drawn only by
    finish(), so a net that fails leaves the cell as it was.
    """

    def __init__(self, drawing, area, origin=(0, 0), supplies=None):
        self.drawing = drawing
        self.grid = Grid(area, origin)
        self.supplies = dict(SUPPLIES if supplies is None else supplies)
        self.nets = {}
        self.shields = []
        self.owner = np.full(self.grid.size, -1, np.int32)
        self._edges()
        self._obstacles = {layer: [] for layer in LAYERS}
        self.node_count = np.zeros(self.grid.size, np.int32)
        self.wire_count = np.zeros(self.wires, np.int32)
        self.ports = list(drawing.ports)
        self._read_metal()

    # ------------------------------------------------------------------
    # Graph of every possible wire and via
    # ------------------------------------------------------------------

    def _edges(self):
        grid = self.grid
        first, second, cost, offsets, shapes = [], [], [], {}, {}
        start = 0
        for level, layer in enumerate(LAYERS):
            nodes = np.arange(grid.per_layer).reshape(grid.rows, grid.columns) + level * grid.per_layer
            if ACROSS[layer] == "y":
                a, b, pitch = nodes[:, :-1], nodes[:, 1:], grid.column_pitch
            else:
                a, b, pitch = nodes[:-1, :], nodes[1:, :], grid.row_pitch
            offsets[layer], shapes[layer] = start, a.shape
            start += a.size
            first.append(a.ravel())
            second.append(b.ravel())
            cost.append(np.full(a.size, pitch / 1000.0))
        self.wire_offset, self.wire_shape = offsets, shapes
        wires = sum(len(part) for part in first)
        for level in range(len(LAYERS) - 1):
            a = np.arange(grid.per_layer) + level * grid.per_layer
            first.append(a)
            second.append(a + grid.per_layer)
            cost.append(np.full(a.size, VIA_COST_UM))
        self.edge_first = np.concatenate(first)
        self.edge_second = np.concatenate(second)
        self.edge_cost = np.concatenate(cost)
        self.wires = wires
        self._side_edges()

    def _wire_index(self, layer, column, row):
        """Index of the wire from a node to its next node along the track, or -1."""
        rows, columns = self.wire_shape[layer]
        if not (0 <= row < rows and 0 <= column < columns):
            return -1
        return self.wire_offset[layer] + row * columns + column

    def _side_edges(self):
        """For each wire, the nodes and wire one track away on each side."""
        grid = self.grid
        count = self.wires
        self.side_first = np.full((2, count), -1, np.int64)
        self.side_second = np.full((2, count), -1, np.int64)
        self.side_wire = np.full((2, count), -1, np.int64)
        for level, layer in enumerate(LAYERS):
            rows, columns = self.wire_shape[layer]
            offset = self.wire_offset[layer]
            row, column = np.divmod(np.arange(rows * columns), columns)
            horizontal = ACROSS[layer] == "y"
            for side, step in enumerate((1, -1)):
                if horizontal:
                    side_row, side_column = row + step, column
                    inside = (side_row >= 0) & (side_row < rows)
                    a = (level * grid.rows + side_row) * grid.columns + side_column
                    b = a + 1
                    wire = offset + side_row * columns + side_column
                else:
                    side_row, side_column = row, column + step
                    inside = (side_column >= 0) & (side_column < columns)
                    a = (level * grid.rows + side_row) * grid.columns + side_column
                    b = a + grid.columns
                    wire = offset + side_row * columns + side_column
                span = slice(offset, offset + rows * columns)
                self.side_first[side, span] = np.where(inside, a, -1)
                self.side_second[side, span] = np.where(inside, b, -1)
                self.side_wire[side, span] = np.where(inside, wire, -1)

    # ------------------------------------------------------------------
    # Placed metal
    # ------------------------------------------------------------------

    def _read_metal(self):
        drawing = self.drawing
        for layer in LAYERS:
            region = kdb.Region(drawing.cell.begin_shapes_rec(drawing.layer(layer))).merged()
            ports = [port for port in self.ports if port.layer == layer]
            for polygon in region.each():
                piece = kdb.Region(polygon)
                nets = set()
                for port in ports:
                    box = kdb.Box(port.box.x1, port.box.y1, port.box.x2, port.box.y2)
                    if polygon.bbox().touches(box) and not piece.interacting(kdb.Region(box)).is_empty():
                        nets.add(port.net)
                if len(nets) > 1:
                    raise RouteError(f"ports of nets {' and '.join(sorted(nets))} share one piece of "
                                     f"{layer} at {polygon.bbox()}")
                tag = nets.pop() if nets else None
                number = len(self._obstacles[layer])
                for part in polygon.decompose_trapezoids():
                    box = part.bbox()
                    self._add_obstacle(layer, Box(box.left, box.bottom, box.right, box.top),
                                       self.grid.space[layer], tag, (layer, number))
            for other, rule in KEEP_OUT.get(layer, ()):
                region = kdb.Region(drawing.cell.begin_shapes_rec(drawing.layer(other))).merged()
                for polygon in region.each():
                    box = polygon.bbox()
                    self._add_obstacle(layer, Box(box.left, box.bottom, box.right, box.top),
                                       rule_nm(rule), None, None)

    def keep_out(self, layer, box):
        """Metal of no net that routing keeps its spacing from."""
        if layer not in LAYERS:
            raise RouteError(f"keep-out on {layer}, which is not a routing layer")
        self._add_obstacle(layer, box, self.grid.space[layer], None, None)

    def _add_obstacle(self, layer, box, space, tag, piece):
        self._obstacles[layer].append((box, space, tag, piece))
        self._mark(layer, box, space, self.node_count, self.wire_count, 1)

    def _mark(self, layer, box, space, nodes, wires, step):
        grid = self.grid
        level = LAYERS.index(layer)
        pad = grid.pads[layer]
        horizontal = ACROSS[layer] == "y"
        half_x, half_y = (pad.along // 2, pad.across // 2) if horizontal else (pad.across // 2, pad.along // 2)

        def open_range(low, high, origin, pitch, count):
            first = (low - origin) // pitch + 1
            last = -((origin - high) // pitch) - 1
            return max(first, 0), min(last, count - 1)

        c1, c2 = open_range(box.x1 - space - half_x, box.x2 + space + half_x, grid.x0, grid.column_pitch,
                            grid.columns)
        r1, r2 = open_range(box.y1 - space - half_y, box.y2 + space + half_y, grid.y0, grid.row_pitch, grid.rows)
        if c1 <= c2 and r1 <= r2:
            view = nodes[level * grid.per_layer:(level + 1) * grid.per_layer].reshape(grid.rows, grid.columns)
            view[r1:r2 + 1, c1:c2 + 1] += step

        rows, columns = self.wire_shape[layer]
        half = pad.across // 2
        view = wires[self.wire_offset[layer]:self.wire_offset[layer] + rows * columns].reshape(rows, columns)
        if horizontal:
            c1 = (box.x1 - space - grid.x0) // grid.column_pitch
            c2 = -((grid.x0 - box.x2 - space) // grid.column_pitch) - 1
            r1, r2 = open_range(box.y1 - space - half, box.y2 + space + half, grid.y0, grid.row_pitch, rows)
            c1, c2 = max(c1, 0), min(c2, columns - 1)
        else:
            r1 = (box.y1 - space - grid.y0) // grid.row_pitch
            r2 = -((grid.y0 - box.y2 - space) // grid.row_pitch) - 1
            c1, c2 = open_range(box.x1 - space - half, box.x2 + space + half, grid.x0, grid.column_pitch,
                                columns)
            r1, r2 = max(r1, 0), min(r2, rows - 1)
        if c1 <= c2 and r1 <= r2:
            view[r1:r2 + 1, c1:c2 + 1] += step

    def _own_counts(self, name):
        nodes = np.zeros(self.grid.size, np.int32)
        wires = np.zeros(self.wires, np.int32)
        for layer in LAYERS:
            for box, space, tag, _ in self._obstacles[layer]:
                if tag == name:
                    self._mark(layer, box, space, nodes, wires, 1)
        return nodes, wires

    def _clear_of_metal(self, layer, box, piece):
        """True when a box keeps its spacing from every placed shape but its own piece."""
        for other, space, _, other_piece in self._obstacles[layer]:
            if (piece is None or other_piece != piece) and box.near(other, space):
                return False
        return True

    # ------------------------------------------------------------------
    # Nets and pins
    # ------------------------------------------------------------------

    def _net(self, name):
        if not isinstance(name, str) or not name:
            raise RouteError(f"net name {name!r} is not a name")
        if name not in self.nets:
            self.nets[name] = Net(name, len(self.nets))
        return self.nets[name]

    def pin(self, net, layer, x, y):
        """A pin of a net at a node, in um; returns its port once drawn."""
        if layer not in LAYERS:
            raise RouteError(f"pin {net} is on {layer}, not on a routing layer ({', '.join(LAYERS)})")
        for axis, value in (("x", x), ("y", y)):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise RouteError(f"pin {net} on {layer}: {axis} = {value!r} must be a finite number of um")
        grid = self.grid
        try:
            x_nm, y_nm = nm(x), nm(y)
            column, row = grid.column_of(x_nm), grid.row_of(y_nm)
        except tech.RuleError:
            column = row = None
        if column is None or row is None:
            near_column = min(max(round((x * 1000 - grid.x0) / grid.column_pitch), 0), grid.columns - 1)
            near_row = min(max(round((y * 1000 - grid.y0) / grid.row_pitch), 0), grid.rows - 1)
            raise RouteError(f"pin {net} at ({x:g}, {y:g}) um on {layer} is off the grid; the nearest "
                             f"node is at ({grid.x(near_column) / 1000:g}, {grid.y(near_row) / 1000:g}) um")
        node = grid.node(layer, column, row)
        record = self._net(net)
        if record.routed:
            raise RouteError(f"pin {net} comes after net {net} was routed")
        taker = self._taker(record, node)
        if taker is not None:
            raise RouteError(f"nets {self._name_of(taker)} and {net} are both asked onto one {layer} "
                             f"track at ({x:g}, {y:g}) um")
        pad = grid.pad_box(layer, column, row)
        if not self._clear_of_metal(layer, pad, None):
            raise RouteError(f"pin {net} at ({x:g}, {y:g}) um on {layer} lies on placed metal")
        self.owner[node] = record.number
        record.pins.append(node)
        return node

    def _halo_nodes(self, layer, column, row):
        grid = self.grid
        nodes = []
        for step in range(1, grid.halo[layer] + 1):
            for sign in (1, -1):
                c, r = (column + sign * step, row) if ACROSS[layer] == "y" else (column, row + sign * step)
                if 0 <= c < grid.columns and 0 <= r < grid.rows:
                    nodes.append(grid.node(layer, c, r))
        return nodes

    def _name_of(self, number):
        return next(net.name for net in self.nets.values() if net.number == number)

    # ------------------------------------------------------------------
    # Free nodes and wires for one net
    # ------------------------------------------------------------------

    def _halo_mask(self, number):
        """Nodes beside another net's node along a track."""
        grid = self.grid
        other = (self.owner >= 0) & (self.owner != number)
        mask = np.zeros(grid.size, bool)
        for level, layer in enumerate(LAYERS):
            span = slice(level * grid.per_layer, (level + 1) * grid.per_layer)
            taken = other[span].reshape(grid.rows, grid.columns)
            out = mask[span].reshape(grid.rows, grid.columns)
            for step in range(1, grid.halo[layer] + 1):
                if ACROSS[layer] == "y":
                    out[:, step:] |= taken[:, :-step]
                    out[:, :-step] |= taken[:, step:]
                else:
                    out[step:, :] |= taken[:-step, :]
                    out[:-step, :] |= taken[step:, :]
        return mask

    def _free(self, net, access, blocked=None):
        """Free nodes and usable edges for a net."""
        own_nodes, own_wires = self._own_counts(net.name)
        foreign = self.node_count - own_nodes > 0
        near_own = (own_nodes > 0) & ~access
        taken = (self.owner >= 0) & (self.owner != net.number)
        free = ~(foreign | near_own | taken | self._halo_mask(net.number))
        if blocked is not None:
            free &= ~blocked
        usable = free[self.edge_first] & free[self.edge_second]
        wire = slice(0, self.wires)
        touches_access = access[self.edge_first[wire]] | access[self.edge_second[wire]]
        clear = (self.wire_count - own_wires == 0) & ((own_wires == 0) | touches_access)
        usable[wire] &= clear
        return free, usable

    def _shield_free(self, supply):
        """Nodes and wires a shield of a supply may take."""
        number = supply.number
        free = ~((self.node_count > 0) | ((self.owner >= 0) & (self.owner != number))
                 | self._halo_mask(number))
        wire = free[self.edge_first[:self.wires]] & free[self.edge_second[:self.wires]] & (self.wire_count == 0)
        return free, wire

    def _graph(self, usable):
        size = self.grid.size
        return coo_matrix((self.edge_cost[usable], (self.edge_first[usable], self.edge_second[usable])),
                          shape=(size, size)).tocsr()

    # ------------------------------------------------------------------
    # Terminals
    # ------------------------------------------------------------------

    def _terminals(self, net):
        grid = self.grid
        pieces = {}
        for port in self.ports:
            if port.net != net.name:
                continue
            if port.layer not in LAYERS:
                raise RouteError(f"port {net.name} on {port.layer} is below the routing layers "
                                 f"({', '.join(LAYERS)})")
            piece = self._piece_of(port)
            pieces.setdefault(piece, []).append(port)
        terminals = []
        for piece, ports in pieces.items():
            name = f"port {net.name} on {_describe(ports[0].layer, ports[0].box)}"
            terminal = Terminal(name, set())
            for port in ports:
                self._access(net, port, piece, terminal)
            if not terminal.nodes:
                raise RouteError(f"net {net.name}: {name} reaches no free track, on it or by a short stub")
            terminals.append(terminal)
        for node in net.pins:
            layer, column, row = grid.place(node)
            terminals.append(Terminal(f"pin {net.name} at ({grid.x(column) / 1000:g}, "
                                      f"{grid.y(row) / 1000:g}) um on {layer}", {node}))
        return terminals

    def _piece_of(self, port):
        for box, _, tag, piece in self._obstacles[port.layer]:
            if tag == port.net and box.x1 <= port.box.x2 and box.x2 >= port.box.x1 \
                    and box.y1 <= port.box.y2 and box.y2 >= port.box.y1:
                return piece
        raise RouteError(f"port {port.net} on {_describe(port.layer, port.box)} has no metal under it")

    def _taker(self, net, node):
        """Another net that owns a node or its neighbour along the track, or None."""
        for other in [node] + self._halo_nodes(*self.grid.place(node)):
            owner = int(self.owner[other])
            if owner >= 0 and owner != net.number:
                return owner
        return None

    def _access(self, net, port, piece, terminal):
        """Nodes on a port's box, or the nearest ones joined to it by a stub."""
        grid, layer, box = self.grid, port.layer, port.box
        columns = [c for c in range(grid.columns) if box.x1 <= grid.x(c) <= box.x2]
        rows = [r for r in range(grid.rows) if box.y1 <= grid.y(r) <= box.y2]
        for column in columns:
            for row in rows:
                node = grid.node(layer, column, row)
                if self._taker(net, node) is None \
                        and self._clear_of_metal(layer, grid.pad_box(layer, column, row), piece):
                    terminal.nodes.add(node)
        if terminal.nodes:
            return
        stubs = []
        width = grid.pads[layer].across
        half = width // 2
        reach = 2
        inner_columns = [c for c in range(grid.columns) if box.x1 + half <= grid.x(c) <= box.x2 - half]
        inner_rows = [r for r in range(grid.rows) if box.y1 + half <= grid.y(r) <= box.y2 - half]
        below = [r for r in range(grid.rows) if grid.y(r) < box.y1][-reach:]
        above = [r for r in range(grid.rows) if grid.y(r) > box.y2][:reach]
        left = [c for c in range(grid.columns) if grid.x(c) < box.x1][-reach:]
        right = [c for c in range(grid.columns) if grid.x(c) > box.x2][:reach]
        for column in inner_columns:
            for row in below + above:
                y = grid.y(row)
                stub = Box(grid.x(column) - half, min(y, box.cy), grid.x(column) + half, max(y, box.cy))
                stubs.append((abs(y - box.cy), column, row, stub))
        for row in inner_rows:
            for column in left + right:
                x = grid.x(column)
                stub = Box(min(x, box.cx), grid.y(row) - half, max(x, box.cx), grid.y(row) + half)
                stubs.append((abs(x - box.cx), column, row, stub))
        for _, column, row, stub in sorted(stubs, key=lambda item: (item[0], item[1], item[2])):
            node = grid.node(layer, column, row)
            if node in terminal.nodes or self._taker(net, node) is not None:
                continue
            if self._clear_of_metal(layer, grid.pad_box(layer, column, row), piece) \
                    and self._clear_of_metal(layer, stub, piece) and self._clear_of_nets(net, layer, stub):
                terminal.nodes.add(node)
                terminal.stubs[node] = (layer, stub)

    def _clear_of_nets(self, net, layer, box):
        """True when a box keeps its spacing from the pads of other nets' nodes."""
        grid = self.grid
        space = grid.space[layer]
        pad = grid.pads[layer]
        reach = space + max(pad.across, pad.along)
        first = max((box.x1 - reach - grid.x0) // grid.column_pitch, 0)
        last = min((box.x2 + reach - grid.x0) // grid.column_pitch + 1, grid.columns - 1)
        low = max((box.y1 - reach - grid.y0) // grid.row_pitch, 0)
        high = min((box.y2 + reach - grid.y0) // grid.row_pitch + 1, grid.rows - 1)
        level = LAYERS.index(layer)
        owners = self.owner[level * grid.per_layer:(level + 1) * grid.per_layer].reshape(grid.rows, grid.columns)
        for row in range(low, high + 1):
            for column in range(first, last + 1):
                owner = owners[row, column]
                if owner < 0 or owner == net.number:
                    continue
                if box.near(grid.pad_box(layer, column, row), space):
                    return False
        return True

    # ------------------------------------------------------------------
    # Routing
    # ------------------------------------------------------------------

    def route(self, name, kind="signal", polarity=""):
        """Route one net through all its ports and pins."""
        if kind not in KINDS:
            raise RouteError(f"net {name}: class {kind!r} is not one of {', '.join(KINDS)}")
        if kind == "bias" and polarity not in self.supplies:
            raise RouteError(f"bias net {name} needs a polarity, one of {', '.join(sorted(self.supplies))}")
        if kind != "bias" and polarity:
            raise RouteError(f"net {name}: only a bias net takes a polarity")
        net = self._net(name)
        if net.routed:
            raise RouteError(f"net {name} is routed already")
        if name in self.supplies.values() and kind != "supply":
            raise RouteError(f"net {name} feeds shields, so it must be routed as a supply")
        net.kind, net.polarity = kind, polarity
        terminals = self._terminals(net)
        if not terminals:
            raise RouteError(f"net {name} has no port and no pin")
        net.terminals = [terminal.name for terminal in terminals]
        if kind == "bias" and len(terminals) < 2:
            raise RouteError(f"bias net {name} has one terminal ({terminals[0].name}); a bias line joins "
                             f"at least two")
        access = np.zeros(self.grid.size, bool)
        for terminal in terminals:
            access[list(terminal.nodes)] = True
        net.access = set(np.flatnonzero(access).tolist())
        net.stub_at = {node: stub for terminal in terminals for node, stub in terminal.stubs.items()}
        supply = self._net(self.supplies[polarity]) if kind == "bias" else None
        blocked = self._pending_shield_nodes() if kind == "supply" else None
        _, usable = self._free(net, access, blocked)
        if supply is not None:
            usable[:self.wires] &= self._shielded(supply)
            beside = self._shieldable(net, supply, access)
            usable &= beside[self.edge_first] & beside[self.edge_second]
        graph = self._graph(usable)
        paths = self._connect(net, terminals, graph)
        if supply is not None:
            self._check_beside(net, supply, set(net.pins).union(*paths))
        for path in paths:
            self._take_path(net, path)
        net.nodes |= set(net.pins)
        net.tree |= set(net.pins)
        net.routed = True
        self.owner[list(net.nodes)] = net.number
        if supply is not None:
            self._place_shields(net, supply)
        if kind == "supply":
            self._tie_all(net)
        return net

    def _beside_steps(self, layer):
        """(column, row) steps to the nodes that shield a node on its layer.

        Across the track and diagonally on both sides; along the track only
        where the halo leaves the next node free for another net, because
        elsewhere no other net may come that close anyway.
        """
        steps = []
        for across in (-1, 1):
            for along in (-1, 0, 1):
                steps.append((along, across) if ACROSS[layer] == "y" else (across, along))
        if not self.grid.halo[layer]:
            steps += [(1, 0), (-1, 0)] if ACROSS[layer] == "y" else [(0, 1), (0, -1)]
        return steps

    def _beside(self, node, steps=None):
        """Nodes next to a node on its layer, the diagonals included."""
        grid = self.grid
        layer, column, row = grid.place(node)
        around = steps if steps is not None else [(dc, dr) for dc in (-1, 0, 1) for dr in (-1, 0, 1)
                                                  if dc or dr]
        nodes = []
        for dc, dr in around:
            if 0 <= column + dc < grid.columns and 0 <= row + dr < grid.rows:
                nodes.append(grid.node(layer, column + dc, row + dr))
        return nodes

    def _shieldable(self, net, supply, access):
        """Nodes a bias net may take: every node beside them can carry its shield.

        Placed metal of the net itself or of its shield supply may stand
        beside it.  A node on the net's own port piece only needs its
        neighbours free of other routed nets, because the device's metal
        around it is the primitive's own.
        """
        grid = self.grid
        free, _ = self._shield_free(supply)
        own_nodes, _ = self._own_counts(net.name)
        supply_nodes, _ = self._own_counts(supply.name)
        placed = self.node_count > 0
        own_only = placed & (self.node_count - own_nodes - supply_nodes == 0)
        ok = free | own_only | (self.owner == net.number)
        others = (self.owner >= 0) & (self.owner != net.number) & (self.owner != supply.number)
        result = np.ones(grid.size, bool)
        for level, layer in enumerate(LAYERS):
            span = slice(level * grid.per_layer, (level + 1) * grid.per_layer)
            shape = (grid.rows, grid.columns)
            plane, taken, port = ok[span].reshape(shape), others[span].reshape(shape), access[span].reshape(shape)
            line = np.ones(shape, bool)
            entry = np.ones(shape, bool)
            for column_step, row_step in self._beside_steps(layer):
                line &= _shifted(plane, row_step, column_step, False)
                entry &= ~_shifted(taken, row_step, column_step, False)
            result[span] = np.where(port, entry, line).ravel()
        return result

    def _shielded(self, supply):
        """Wires that have free shield tracks on both sides."""
        free, wire = self._shield_free(supply)
        ok = np.ones(self.wires, bool)
        for side in range(2):
            first, second, side_wire = self.side_first[side], self.side_second[side], self.side_wire[side]
            inside = first >= 0
            side_ok = np.zeros(self.wires, bool)
            side_ok[inside] = free[first[inside]] & free[second[inside]] & wire[side_wire[inside]]
            ok &= side_ok
        return ok

    def _connect(self, net, terminals, graph):
        """Join the terminals one at a time to the nearest part of the tree."""
        tree = set(terminals[0].nodes)
        joined = [terminals[0]]
        left = terminals[1:]
        paths = []
        while left:
            distance, before, _ = dijkstra(graph, directed=False, indices=sorted(tree), min_only=True,
                                           return_predecessors=True)
            best = None
            for terminal in left:
                node = min(terminal.nodes, key=lambda item: (distance[item], item))
                if np.isfinite(distance[node]) and (best is None or distance[node] < best[0]):
                    best = (distance[node], node, terminal)
            if best is None:
                what = "with shield tracks on both sides " if net.kind == "bias" else ""
                raise RouteError(f"net {net.name}: no route {what}from {left[0].name} to "
                                 f"{' or '.join(t.name for t in joined)}")
            _, node, terminal = best
            path = _path_to(before, node)
            paths.append(path)
            tree |= set(path) | terminal.nodes
            joined.append(terminal)
            left.remove(terminal)
        net.tree |= tree
        return paths

    def _take_path(self, net, path):
        grid = self.grid
        for node in path:
            net.nodes.add(node)
            stub = net.stub_at.get(node)
            if stub is not None and stub not in net.stubs:
                layer, box = stub
                net.stubs.append(stub)
                self._add_obstacle(layer, box, grid.space[layer], net.name, None)
        for first, second in zip(path, path[1:]):
            edge = (min(first, second), max(first, second))
            if grid.place(first)[0] == grid.place(second)[0]:
                net.wires.add(edge)
            else:
                net.vias.add(edge)

    # ------------------------------------------------------------------
    # Shields
    # ------------------------------------------------------------------

    def _check_beside(self, bias, supply, line):
        """Refuse a bias line with another net's node beside it on its layer."""
        grid = self.grid
        for node in sorted(line):
            layer = grid.place(node)[0]
            for other in self._beside(node, self._beside_steps(layer)):
                owner = int(self.owner[other])
                if other not in line and owner >= 0 and owner not in (bias.number, supply.number):
                    _, column, row = grid.place(other)
                    raise RouteError(f"net {bias.name}: no shield can be placed at ({grid.x(column) / 1000:g}, "
                                     f"{grid.y(row) / 1000:g}) um on {layer}, which net {self._name_of(owner)} "
                                     f"takes; terminals {' and '.join(bias.terminals)}")

    def _place_shields(self, bias, supply):
        """Shield every node of a bias line on its layer, beside wires, via stacks and bends."""
        grid = self.grid
        free, wire_free = self._shield_free(supply)
        nodes = set()
        for node in bias.nodes:
            layer = grid.place(node)[0]
            nodes.update(other for other in self._beside(node, self._beside_steps(layer))
                         if other not in bias.nodes and free[other])
        wires, vias = set(), set()
        for node in nodes:
            layer, column, row = grid.place(node)
            following = (column + 1, row) if ACROSS[layer] == "y" else (column, row + 1)
            index = self._wire_index(layer, column, row)
            if 0 <= following[0] < grid.columns and 0 <= following[1] < grid.rows and index >= 0:
                nxt = grid.node(layer, *following)
                if nxt in nodes and wire_free[index]:
                    wires.add((node, nxt))
            level = LAYERS.index(layer)
            if level + 1 < len(LAYERS) and node + grid.per_layer in nodes:
                vias.add((node, node + grid.per_layer))
        self.owner[list(nodes)] = supply.number
        supply.nodes |= nodes
        supply.wires |= wires
        supply.vias |= vias
        supply.shields |= nodes
        for part in self._components(nodes, wires | vias):
            degree = {node: 0 for node in part}
            for first, second in wires | vias:
                if first in part:
                    degree[first] += 1
                    degree[second] += 1
            leaves = sorted(node for node, count in degree.items() if count <= 1) or [min(part)]
            self.shields.append(Shield(bias.name, supply.name, part, self._far_ends(leaves), leaves))
        if supply.routed:
            self._tie_all(supply)

    @staticmethod
    def _components(nodes, edges):
        parent = {node: node for node in nodes}

        def root(node):
            while parent[node] != node:
                parent[node] = parent[parent[node]]
                node = parent[node]
            return node

        for first, second in edges:
            parent[root(first)] = root(second)
        parts = {}
        for node in nodes:
            parts.setdefault(root(node), set()).add(node)
        return [parts[key] for key in sorted(parts, key=lambda key: min(parts[key]))]

    def _pending_shield_nodes(self):
        blocked = np.zeros(self.grid.size, bool)
        for shield in self.shields:
            if shield.tied < len(shield.ends):
                blocked[list(shield.nodes)] = True
        return blocked

    def _tie_all(self, supply):
        for shield in self.shields:
            if shield.supply == supply.name and shield.tied < len(shield.ends):
                self._tie(supply, shield)

    def _far_ends(self, leaves):
        """The two leaves of a shield farthest apart, or its one leaf."""
        if len(leaves) == 1:
            return list(leaves)
        places = {leaf: self.grid.place(leaf)[1:] for leaf in leaves}
        pairs = [(abs(places[a][0] - places[b][0]) + abs(places[a][1] - places[b][1]), a, b)
                 for index, a in enumerate(leaves) for b in leaves[index + 1:]]
        _, first, second = max(pairs, key=lambda pair: (pair[0], -pair[1], -pair[2]))
        return [first, second]

    def _tie(self, supply, shield):
        """Join each far end of a shield to the rest of its supply net.

        An end walled in by other nets is tied at the nearest other leaf
        of the shield instead.
        """
        grid = self.grid
        used = set()
        places = {leaf: grid.place(leaf)[1:] for leaf in shield.leaves}
        for end in shield.ends:
            column, row = places[end]
            tries = sorted((leaf for leaf in shield.leaves if leaf not in used and leaf not in shield.ends
                            or leaf == end),
                           key=lambda leaf: (abs(places[leaf][0] - column) + abs(places[leaf][1] - row), leaf))
            for leaf in tries:
                path = self._tie_path(supply, shield, leaf)
                if path:
                    break
            else:
                layer = grid.place(end)[0]
                raise RouteError(f"shield of bias net {shield.bias} cannot be tied to {supply.name} at its "
                                 f"end ({grid.x(column) / 1000:g}, {grid.y(row) / 1000:g}) um on {layer}")
            used.add(leaf)
            self._take_path(supply, path)
            supply.tree |= set(path)
            self.owner[path] = supply.number
            shield.tied += 1
        supply.tree |= shield.nodes

    def _tie_path(self, supply, shield, leaf):
        """Shortest path from one leaf of a shield to its supply, or None."""
        grid = self.grid
        blocked = self._pending_shield_nodes()
        blocked[list(shield.nodes - {leaf})] = True
        blocked[leaf] = False
        access = np.zeros(grid.size, bool)
        access[list(supply.access)] = True
        _, usable = self._free(supply, access, blocked)
        targets = np.array(sorted(supply.tree - shield.nodes), dtype=np.int64)
        if not len(targets):
            raise RouteError(f"shield of bias net {shield.bias} has no part of {supply.name} to tie to")
        distance, before = dijkstra(self._graph(usable), directed=False, indices=leaf,
                                    return_predecessors=True)
        best = targets[np.argmin(distance[targets])]
        if not np.isfinite(distance[best]):
            return None
        return _path_to(before, best)

    # ------------------------------------------------------------------
    # Shapes
    # ------------------------------------------------------------------

    def finish(self):
        """Draw every routed net into the drawing; returns the pins as ports."""
        grid = self.grid
        for shield in self.shields:
            if shield.tied < len(shield.ends):
                raise RouteError(f"shields of bias net {shield.bias} are not tied: supply net "
                                 f"{shield.supply} is not routed")
        for net in self.nets.values():
            if net.pins and not net.routed:
                raise RouteError(f"net {net.name} has pins but is not routed")
        for net in self.nets.values():
            if net.kind == "bias":
                for layer, column, row, other in self.exposed(net.name)[:1]:
                    raise RouteError(f"net {net.name}: net {other} lies beside it at ({grid.x(column) / 1000:g}, "
                                     f"{grid.y(row) / 1000:g}) um on {layer}, where only its shield supply "
                                     f"{self.supplies[net.polarity]} may be; terminals "
                                     f"{' and '.join(net.terminals)}")
        shapes, lone, pins = [], [], []
        for net in self.nets.values():
            alone = self._lone_nodes(net)
            for node in sorted(net.nodes):
                layer, column, row = grid.place(node)
                if node in alone and grid.lone_along[layer] > grid.pads[layer].along:
                    lone.append((net, node))
                    continue
                pad = grid.pad_box(layer, column, row)
                shapes.append((net.name, layer, pad))
                if node in net.pins:
                    pins.append(Port(net.name, layer, pad))
            for first, second in sorted(net.wires):
                layer = grid.place(first)[0]
                shapes.append((net.name, layer, grid.wire_box(layer, first, second)))
            for first, second in sorted(net.vias):
                lower, column, row = grid.place(first)
                cut = VIAS[(lower, grid.place(second)[0])]
                shapes.append((net.name, cut, grid.cut_box(cut, column, row)))
            shapes.extend((net.name, layer, box) for layer, box in net.stubs)
        for net, node in lone:
            layer = grid.place(node)[0]
            pad = self._grown_pad(net, node, shapes)
            shapes.append((net.name, layer, pad))
            if node in net.pins:
                pins.append(Port(net.name, layer, pad))
        for _, layer, box in shapes:
            self.drawing.box(layer, box)
        return pins

    def _grown_pad(self, net, node, shapes):
        """A lone pad grown along its track to the minimum area, away from other metal."""
        grid = self.grid
        layer, column, row = grid.place(node)
        pad = grid.pads[layer]
        length = grid.lone_along[layer]
        centre = grid.x(column) if ACROSS[layer] == "y" else grid.y(row)
        space = grid.space[layer]
        for start in (centre - length // 2, centre - pad.along // 2, centre + pad.along // 2 - length):
            if ACROSS[layer] == "y":
                box = Box(start, grid.y(row) - pad.across // 2, start + length, grid.y(row) + pad.across // 2)
            else:
                box = Box(grid.x(column) - pad.across // 2, start, grid.x(column) + pad.across // 2, start + length)
            if not self._clear_of_metal(layer, box, None):
                continue
            if all(self._apart(net.name, layer, box, space, *shape) for shape in shapes):
                return box
        raise RouteError(f"net {net.name}: the lone {layer} pad at ({grid.x(column) / 1000:g}, "
                         f"{grid.y(row) / 1000:g}) um cannot be grown to the minimum area")

    @staticmethod
    def _apart(name, layer, box, space, other_name, other_layer, other):
        """True when a shape keeps its spacing from another, or joins one of its own net."""
        if other_layer != layer:
            return True
        if other_name == name and box.near(other, 0):
            return True
        return not box.near(other, space)

    def _lone_nodes(self, net):
        """Drawn nodes with no wire on their layer and no port piece under them."""
        wired = {node for edge in net.wires for node in edge}
        return net.nodes - wired - (net.access - set(net.pins))

    # ------------------------------------------------------------------
    # Figures
    # ------------------------------------------------------------------

    def _known(self, name):
        if not isinstance(name, str) or name not in self.nets:
            raise RouteError(f"no net {name!r} in this router")
        return self.nets[name]

    def exposed(self, name):
        """(layer, column, row, net) of every node next to a bias net on its layer, diagonals
        included, that carries a net other than its own and its shield supply."""
        net = self._known(name)
        if net.kind != "bias":
            raise RouteError(f"net {name} is not routed as a bias net")
        allowed = {net.number}
        supply = self.nets.get(self.supplies[net.polarity])
        if supply is not None:
            allowed.add(supply.number)
        found = set()
        for node in net.nodes:
            for other in self._beside(node):
                owner = int(self.owner[other])
                if owner >= 0 and owner not in allowed:
                    found.add((*self.grid.place(other), self._name_of(owner)))
        return sorted(found)

    def length_um(self, name):
        """Wire length of a net in um, vias aside."""
        grid = self.grid
        net = self._known(name)
        total = 0
        for first, _ in net.wires:
            total += grid.along_pitch(grid.place(first)[0])
        return total / 1000
