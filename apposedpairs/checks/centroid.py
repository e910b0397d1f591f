# ------------------------------------------------------------------
# checks/centroid.py  Centroids of matched gate groups in a GDS
# ------------------------------------------------------------------
import argparse
import itertools
import math
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from apposedpairs import tech

FRACTION = 0.5         # default tolerance as a share of pitch over fingers
GDS_HEADER = b"\x00\x06\x00\x02"

DRAWN = ("nwell", "diff", "tap", "poly", "licon", "li1", "mcon", "met1", "via",
         "met2", "via2", "met3", "hvi", "nsdm", "psdm")
CONDUCTORS = ("poly", "sd", "tap", "li1", "met1", "met2", "met3")
CUTS = (
    ("licon", ("poly", "sd", "tap"), "li1"),
    ("mcon",  ("li1",),              "met1"),
    ("via",   ("met1",),             "met2"),
    ("via2",  ("met2",),             "met3"),
)
TEXTS = {metal: (f"{metal}.label", f"{metal}.pin") for metal in tech.METALS}

SUPPLY_KINDS = {"VDD": "ntap", "VSS": "ptap"}
KIND_NAMES = {"ntap": "n-tap", "ptap": "p-tap"}


class CheckError(Exception):
    """An input that is missing, garbled or cannot be judged."""


# ------------------------------------------------------------------
# Design file
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Member:
    name: str
    gate: str
    drain: str | None = None

    def describe(self):
        if self.drain:
            return f"{self.name} (gate {self.gate}, drain {self.drain})"
        return f"{self.name} (gate {self.gate})"


@dataclass(frozen=True)
class Group:
    name: str
    members: tuple


@dataclass(frozen=True)
class Ring:
    group: str
    supply: str
    gates: tuple
    kind: str


@dataclass(frozen=True)
class Design:
    path: str
    cell: str | None
    groups: tuple
    rings: tuple


def _text(path, where, entry, key, required=True):
    value = entry.get(key)
    if value is None and not required:
        return None
    if not isinstance(value, str) or not value.strip():
        raise CheckError(f"design {path}: {where} needs {key} as a non-empty string")
    return value


def _keys(path, where, entry, allowed):
    if not isinstance(entry, dict):
        raise CheckError(f"design {path}: {where} is not a table")
    extra = set(entry) - allowed
    if extra:
        raise CheckError(f"design {path}: {where} has unknown keys: {', '.join(sorted(extra))}")


def _group(path, index, entry):
    _keys(path, f"group {index + 1}", entry, {"name", "members"})
    name = _text(path, f"group {index + 1}", entry, "name")
    members = entry.get("members")
    if not isinstance(members, list) or len(members) < 2:
        raise CheckError(f"design {path}: group {name} needs at least two members")
    parsed = []
    for number, member in enumerate(members):
        where = f"member {number + 1} of group {name}"
        _keys(path, where, member, {"name", "gate", "drain"})
        parsed.append(Member(_text(path, where, member, "name"),
                             _text(path, where, member, "gate"),
                             _text(path, where, member, "drain", required=False)))
    names = [member.name for member in parsed]
    if len(set(names)) != len(names):
        raise CheckError(f"design {path}: group {name} repeats a member name")
    return Group(name, tuple(parsed))


def _ring(path, index, entry, groups):
    where = f"ring {index + 1}"
    _keys(path, where, entry, {"group", "supply", "gates", "kind"})
    group = _text(path, where, entry, "group")
    supply = _text(path, where, entry, "supply")
    gates = entry.get("gates")
    if gates is None and group in groups:
        gates = sorted({member.gate for member in groups[group].members})
    if (not isinstance(gates, list) or not gates
            or any(not isinstance(net, str) or not net.strip() for net in gates)):
        raise CheckError(f"design {path}: ring of {group} needs gates as a list of net names")
    kind = entry.get("kind", SUPPLY_KINDS.get(supply))
    if kind not in KIND_NAMES:
        raise CheckError(f"design {path}: ring of {group} needs kind = \"ntap\" or \"ptap\" "
                         f"for supply {supply}")
    return Ring(group, supply, tuple(gates), kind)


def read_design(path):
    """Groups and rings of a design file, checked for shape."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise CheckError(f"design {path} does not exist") from None
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"design {path} cannot be read: {error}") from None
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise CheckError(f"design {path} is not valid TOML: {error}") from None

    extra = set(table) - {"cell", "group", "ring"}
    if extra:
        raise CheckError(f"design {path} has unknown keys: {', '.join(sorted(extra))}")
    cell = _text(path, "the file", table, "cell", required=False)
    for key in ("group", "ring"):
        if not isinstance(table.get(key, []), list):
            raise CheckError(f"design {path}: {key} must be an array of tables ([[{key}]])")

    groups = [_group(path, index, entry) for index, entry in enumerate(table.get("group", []))]
    names = [group.name for group in groups]
    if len(set(names)) != len(names):
        raise CheckError(f"design {path} repeats a group name")
    by_name = {group.name: group for group in groups}
    rings = [_ring(path, index, entry, by_name) for index, entry in enumerate(table.get("ring", []))]
    return Design(str(path), cell, tuple(groups), tuple(rings))


# ------------------------------------------------------------------
# Layout, nets and gates
# ------------------------------------------------------------------

@dataclass
class Gate:
    polygon: kdb.Polygon
    area: float            # dbu^2
    x: float               # area centroid, dbu
    y: float
    gate: str | None
    diffusion: tuple       # net names of the touching source and drain regions
    strips: tuple          # indices of those regions


def moments(polygon):
    """Area and area centroid of a polygon with holes, in dbu."""
    area = moment_x = moment_y = 0
    contours = [list(polygon.each_point_hull())]
    contours += [list(polygon.each_point_hole(index)) for index in range(polygon.holes())]
    for number, points in enumerate(contours):
        twice, mx, my = 0, 0, 0
        for p, q in zip(points, points[1:] + points[:1]):
            cross = p.x * q.y - q.x * p.y
            twice += cross
            mx += (p.x + q.x) * cross
            my += (p.y + q.y) * cross
        if twice == 0:
            continue
        sign = (1 if number == 0 else -1) * (1 if twice > 0 else -1)
        area += sign * twice / 2
        moment_x += sign * mx / 6
        moment_y += sign * my / 6
    if area <= 0:
        raise CheckError(f"polygon {polygon} has no area")
    return area, moment_x / area, moment_y / area


def interior(polygon):
    """A point inside a polygon: the vertex mean of its first trapezoid."""
    piece = polygon.decompose_trapezoids()[0]
    points = list(piece.each_point())
    return (sum(p.x for p in points) / len(points), sum(p.y for p in points) / len(points))


class Extraction:
    """Flat nets of one cell, named by the texts of its own label layers."""

    def __init__(self, path, cell=None):
        self.path = str(path)
        self.layout = _read_gds(path)
        self.top = _top_cell(self.layout, path, cell)
        self.dbu = self.layout.dbu

        # labels count in the top cell only, so they are read before the flattening
        texts = self._texts()
        self.top.flatten(-1, True)
        iterator = kdb.RecursiveShapeIterator(self.layout, self.top, [])
        self.l2n = kdb.LayoutToNetlist(iterator)
        self.regions = {}
        for name in DRAWN:
            number, datatype = tech.LAYERS[name]
            self.regions[name] = self.l2n.make_layer(self.layout.layer(number, datatype), name)
        self.regions["sd"] = self.regions["diff"] - self.regions["poly"]
        self.l2n.register(self.regions["sd"], "sd")

        for name in CONDUCTORS:
            self.l2n.connect(self.regions[name])
        for cut, lower, upper in CUTS:
            self.l2n.connect(self.regions[cut])
            for name in lower + (upper,):
                self.l2n.connect(self.regions[cut], self.regions[name])
        self.l2n.extract_netlist()

        self.names = self._names(texts)
        self._gates = None

    def _texts(self):
        found = []
        for metal, layers in TEXTS.items():
            for layer in layers:
                index = self.layout.find_layer(*tech.LAYERS[layer])
                if index is None:
                    continue
                for shape in self.top.shapes(index).each(kdb.Shapes.STexts):
                    found.append((metal, shape.text.string, shape.text.x, shape.text.y))
        return found

    def _names(self, texts):
        names = {}
        for metal, string, x, y in texts:
            net = self.l2n.probe_net(self.regions[metal], kdb.DPoint(x * self.dbu, y * self.dbu))
            if net is not None:
                names.setdefault(net.cluster_id, set()).add(string)
        for labels in names.values():
            if len(labels) > 1:
                raise CheckError(f"{self.path}: labels {' and '.join(sorted(labels))} "
                                 f"are on one net of {self.top.name}")
        return {key: labels.pop() for key, labels in names.items()}

    def net_name(self, layer, point):
        """Label of the net under a point (dbu) of a layer, or None."""
        net = self.l2n.probe_net(self.regions[layer],
                                 kdb.DPoint(point[0] * self.dbu, point[1] * self.dbu))
        if net is None:
            return None
        return self.names.get(net.cluster_id)

    def region(self, name):
        return self.regions[name]

    @property
    def gates(self):
        """Thick-oxide gates: poly over diffusion, wholly inside hvi."""
        if self._gates is not None:
            return self._gates
        hvi = self.regions["hvi"].merged()
        if hvi.is_empty():
            raise CheckError(f"{self.path}: cell {self.top.name} has no hvi "
                             f"{tech.LAYERS['hvi']}, so it has no thick-oxide gate")
        channels = (self.regions["poly"] & self.regions["diff"]).merged().inside(hvi)

        strips = list(self.regions["sd"].merged().each())
        index_of = {polygon: index for index, polygon in enumerate(strips)}
        strip_nets = [self.net_name("sd", interior(polygon)) for polygon in strips]
        # raw polygons, so that the strips found below are the listed ones
        raw_strips = kdb.Region(strips)
        raw_strips.merged_semantics = False

        gates = []
        for polygon in channels.each():
            area, x, y = moments(polygon)
            channel = kdb.Region(polygon)
            edges = channel.edges()
            touching = []
            for strip in raw_strips.interacting(channel).each():
                if (kdb.Region(strip).edges() & edges).length() > 0:
                    touching.append(index_of[strip])
            touching.sort()
            gates.append(Gate(polygon, area, x, y, self.net_name("poly", interior(polygon)),
                              tuple(strip_nets[index] for index in touching), tuple(touching)))
        self._gates = gates
        return gates


def _read_gds(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"GDS {path} does not exist")
    with path.open("rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise CheckError(f"{path} is not a GDS stream")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"GDS {path} cannot be read: {error}") from None
    return layout


def _top_cell(layout, path, name):
    if name is not None:
        cell = layout.cell(name)
        if cell is None:
            raise CheckError(f"GDS {path} has no cell {name}")
        return cell
    tops = list(layout.top_cells())
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise CheckError(f"GDS {path} has {len(tops)} top cells ({names}); "
                         "name one with cell = ... in the design")
    return tops[0]


# ------------------------------------------------------------------
# Centroids
# ------------------------------------------------------------------

@dataclass
class Centroid:
    member: Member
    fingers: int
    area: float            # um^2
    x: float               # um
    y: float


@dataclass
class GroupResult:
    group: Group
    centroids: list = field(default_factory=list)
    tolerance: float | None = None     # um
    pitch: float | None = None         # um
    fingers: int | None = None
    worst: tuple | None = None         # member, member, dx, dy in um
    failures: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.failures


def member_gates(gates, member):
    return [gate for gate in gates
            if gate.gate == member.gate and (member.drain is None or member.drain in gate.diffusion)]


def centroid(gates):
    """Area-weighted centroid of gates: area and (x, y), in dbu."""
    area = sum(gate.area for gate in gates)
    return (area, sum(gate.area * gate.x for gate in gates) / area,
            sum(gate.area * gate.y for gate in gates) / area)


def pitch(all_gates, gates):
    """Least centre distance (dbu) from a gate to one sharing a diffusion region with it."""
    by_strip = {}
    for gate in all_gates:
        for strip in gate.strips:
            by_strip.setdefault(strip, []).append(gate)
    distances = [math.hypot(other.x - gate.x, other.y - gate.y)
                 for gate in gates for strip in gate.strips for other in by_strip[strip]
                 if other is not gate]
    distances = [distance for distance in distances if distance > 0]
    return min(distances) if distances else None


def judge(extraction, group, tolerance=None):
    """Centroids of one group's members and their worst pair."""
    result = GroupResult(group)
    found = {}
    for member in group.members:
        gates = member_gates(extraction.gates, member)
        if not gates:
            result.failures.append(f"group {group.name}: member {member.describe()} has no gate")
        found[member] = gates
    if result.failures:
        return result

    for first, second in itertools.combinations(group.members, 2):
        shared = {id(gate) for gate in found[first]} & {id(gate) for gate in found[second]}
        if shared:
            result.failures.append(f"group {group.name}: {len(shared)} gates belong to both "
                                   f"{first.name} and {second.name}")
    if result.failures:
        return result

    um = extraction.dbu
    for member in group.members:
        area, x, y = centroid(found[member])
        result.centroids.append(Centroid(member, len(found[member]), area * um * um, x * um, y * um))

    result.fingers = max(len(gates) for gates in found.values())
    spacing = pitch(extraction.gates, [gate for gates in found.values() for gate in gates])
    if spacing is not None:
        result.pitch = spacing * um
    if tolerance is not None:
        result.tolerance = tolerance
    elif result.pitch is not None:
        result.tolerance = FRACTION * result.pitch / result.fingers
    else:
        result.failures.append(f"group {group.name}: no two gates share a diffusion, so there is "
                               "no pitch for a default tolerance; give --tolerance")
        return result

    offsets = []
    for first, second in itertools.combinations(result.centroids, 2):
        dx, dy = second.x - first.x, second.y - first.y
        offsets.append((max(abs(dx), abs(dy)), first.member.name, second.member.name, dx, dy))
    offsets.sort(key=lambda offset: -offset[0])
    result.worst = offsets[0][1:]

    # a nanometre of slack absorbs float rounding of um values
    slack = 1e-6
    for size, first, second, dx, dy in offsets:
        if size > result.tolerance + slack:
            result.failures.append(
                f"group {group.name}: members {first} and {second} are offset by "
                f"{dx:+.4f} um in x and {dy:+.4f} um in y, beyond the tolerance of "
                f"{result.tolerance:.4f} um")
    return result


def check(gds, design, tolerance=None):
    """Judge every [[group]] of a design file against a GDS."""
    if tolerance is not None and not tolerance > 0:
        raise CheckError(f"tolerance {tolerance} um must be positive")
    plan = read_design(design)
    if not plan.groups:
        raise CheckError(f"design {design} has no [[group]]")
    extraction = Extraction(gds, plan.cell)
    return [judge(extraction, group, tolerance) for group in plan.groups]


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

def report(result):
    lines = [f"group {result.group.name}"]
    if result.tolerance is not None:
        basis = ""
        if result.pitch is not None:
            basis = f" (pitch {result.pitch:.4f} um, {result.fingers} fingers)"
        lines.append(f"  tolerance {result.tolerance:.4f} um{basis}")
    for item in result.centroids:
        lines.append(f"  {item.member.name:<8} {item.fingers:>4} gates  "
                     f"x {item.x:10.4f}  y {item.y:10.4f} um")
    if result.worst:
        first, second, dx, dy = result.worst
        lines.append(f"  worst    {first}-{second}  dx {dx:+.4f}  dy {dy:+.4f} um")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the gate centroids of matched groups.")
    parser.add_argument("gds")
    parser.add_argument("design")
    parser.add_argument("--tolerance", type=float, metavar="UM",
                        help="largest offset in x or y, um (default: half a pitch over the fingers)")
    args = parser.parse_args(argv)
    try:
        results = check(args.gds, args.design, args.tolerance)
    except CheckError as error:
        print(f"centroid: {error}", file=sys.stderr)
        print("centroid: FAIL")
        return 1

    for result in results:
        print("\n".join(report(result)))
    failures = [failure for result in results for failure in result.failures]
    for failure in failures:
        print(f"centroid: {failure}")
    print("centroid: FAIL" if failures else "centroid: PASS")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
