# ------------------------------------------------------------------
# blocks/routed_bias.py  Router test cell with a shielded bias line
# ------------------------------------------------------------------
from apposedpairs import netlist, tech
from apposedpairs.primitives.drawing import Drawing, Port, nm
from apposedpairs.primitives.interdigitated import interdigitated_array
from apposedpairs.route import Router
from apposedpairs.route.grid import pitches

PMOS = {"device": "pfet_g5v0d10v5", "w": 2.0, "l": 3.0, "pattern": "ABBA", "diode": "A"}
NMOS = {"device": "nfet_g5v0d10v5", "w": 2.0, "l": 2.0, "pattern": "ABBA", "diode": "A"}
# copy, class of its bias line, rows from the line to the signal net
COPIES = (
    ("S", "bias",   2),
    ("U", "signal", 1),
)
COPY_ROWS = 32          # rows from one copy to the next
MARGIN = 3000           # nm from a ring to the pins beside it
LENGTH_RANGE = (20.0, 150.0)


def _ports(placed, names):
    return [Port(names.get(port.net, port.net), port.layer, port.box) for port in placed]


def _port(ports, net, layer):
    return next(port for port in ports if port.net == net and port.layer == layer)


def _copy(layout, top, name, copy, length_nm, base_row, grid_pitch):
    """Place the mirror and the sinks of one copy; return their ports and planned rows."""
    column_pitch, row_pitch = grid_pitch
    pmos = interdigitated_array(layout, name=f"{name}_p{copy.lower()}", **PMOS)
    nmos = interdigitated_array(layout, name=f"{name}_n{copy.lower()}", **NMOS)
    p_drain, n_gate = _port(pmos.ports, "DB", "met2"), _port(nmos.ports, "G", "met1")

    # the bias row runs through the middle of the sinks' gate column
    bias_y = base_row * row_pitch
    n_dy = bias_y - (n_gate.box.y1 + n_gate.box.y2) // 2
    n_dy -= n_dy % 5
    p_dy = bias_y - p_drain.box.cy

    # the gate column on a column track, the bias line about length_nm long
    gate_x = p_drain.box.x2 + length_nm
    gate_x -= gate_x % column_pitch
    n_dx = gate_x - n_gate.box.cx
    ports = _ports(top.place(pmos, 0, p_dy), {"G": f"PG_{copy}", "DB": f"NB_{copy}", "S": "VDD"})
    ports += _ports(top.place(nmos, n_dx, n_dy), {"G": f"NB_{copy}", "DB": f"OUT_{copy}", "S": "VSS"})
    return ports, pmos.bbox().moved(0, p_dy), nmos.bbox().moved(n_dx, n_dy), base_row


def routed_bias(layout, name="routed_bias", length=100.0):
    """Two copies of a bias line from a PMOS mirror to an NMOS sink array.

    In copy S the line is a bias net with shield tracks tied to VSS and a
    signal net on the next free track past the lower shield.  Copy U is
    the same line routed as a plain net, with its signal net on the
    track next to it.
    """
    if isinstance(length, bool) or not isinstance(length, (int, float)) \
            or not LENGTH_RANGE[0] <= length <= LENGTH_RANGE[1]:
        raise tech.RuleError(f"length = {length!r} must be a number of um from {LENGTH_RANGE[0]:g} "
                             f"to {LENGTH_RANGE[1]:g}")
    top = Drawing(layout, name)
    column_pitch, row_pitch = pitches()
    length_nm = nm(float(length))

    ports, boxes = [], {}
    for number, (copy, _, _) in enumerate(COPIES):
        placed, p_box, n_box, bias_row = _copy(layout, top, name, copy, length_nm,
                                               number * COPY_ROWS, (column_pitch, row_pitch))
        ports += placed
        boxes[copy] = (p_box, n_box, bias_row)
    top.ports = ports
    area = top.bbox().grown(4 * MARGIN)
    router = Router(top, area)
    grid = router.grid

    def column_near(x):
        return round((x - grid.x0) / grid.column_pitch)

    def row_near(y):
        return round((y - grid.y0) / grid.row_pitch)

    # pins: the signal between the rings, the mirror input and the sink output outside them
    for copy, _, offset in COPIES:
        p_box, n_box, bias_row = boxes[copy]
        signal_row = row_near(bias_row * row_pitch) - offset
        left = column_near(p_box.x2 + MARGIN)
        right = column_near(n_box.x1 - MARGIN)
        router.pin(f"SIG_{copy}", "met3", grid.x(left) / 1000, grid.y(signal_row) / 1000)
        router.pin(f"SIG_{copy}", "met3", grid.x(right) / 1000, grid.y(signal_row) / 1000)
        gate = _port(ports, f"PG_{copy}", "met1").box
        router.pin(f"PG_{copy}", "met3", grid.x(column_near(p_box.x1 - MARGIN)) / 1000,
                   grid.y(row_near(gate.cy)) / 1000)
        drain = _port(ports, f"OUT_{copy}", "met2").box
        router.pin(f"OUT_{copy}", "met3", grid.x(column_near(n_box.x2 + MARGIN)) / 1000,
                   grid.y(row_near(drain.cy)) / 1000)
    low = min(box[0].y1 for box in boxes.values())
    high = max(box[0].y2 for box in boxes.values())
    router.pin("VSS", "met3", grid.x(column_near(area.x1 + MARGIN)) / 1000,
               grid.y(row_near(low - MARGIN)) / 1000)
    router.pin("VDD", "met3", grid.x(column_near(area.x1 + MARGIN)) / 1000,
               grid.y(row_near(high + MARGIN)) / 1000)

    for copy, kind, _ in COPIES:
        router.route(f"NB_{copy}", kind, "n" if kind == "bias" else "")
    for copy, _, _ in COPIES:
        router.route(f"SIG_{copy}")
        router.route(f"PG_{copy}")
        router.route(f"OUT_{copy}")
    router.route("VDD", "supply")
    router.route("VSS", "supply")
    pins = router.finish()

    named = set()
    for port in pins:
        if port.net not in named:
            top.label(port)
            named.add(port.net)
    top.ports = list(pins)
    top.router = router
    return top


def schematic(name="routed_bias"):
    """Flat schematic of both copies, one instance a finger."""
    copies = []
    for copy, _, _ in COPIES:
        devices = []
        for role, sizes, gate, drains, bulk in (
                ("P", PMOS, f"PG_{copy}", {"A": f"PG_{copy}", "B": f"NB_{copy}"}, "VDD"),
                ("N", NMOS, f"NB_{copy}", {"A": f"NB_{copy}", "B": f"OUT_{copy}"}, "VSS")):
            model = tech.device(sizes["device"])["model"]
            for letter in sorted(set(sizes["pattern"])):
                for finger in range(2 * sizes["pattern"].count(letter)):
                    devices.append({"name": f"{role}{copy}{letter}{finger + 1}", "drain": drains[letter],
                                    "gate": gate, "source": bulk, "bulk": bulk, "model": model,
                                    "w": f"{sizes['w']:g}", "l": f"{sizes['l']:g}"})
        copies.append(devices)
    ports = ["VDD", "VSS"] + [f"{net}_{copy}" for copy, _, _ in COPIES for net in ("PG", "OUT", "SIG")]
    return netlist.render("routed_bias.spice.j2", name=name, ports=ports,
                          devices=[device for devices in copies for device in devices])
