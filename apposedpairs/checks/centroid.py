# ------------------------------------------------------------------
# checks/centroid.py  Centroids of matched groups in a GDS
# ------------------------------------------------------------------
import argparse
import itertools
import math
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from apposedpairs import files, tech

FRACTION = 0.5         # default tolerance as a share of pitch over fingers
SLACK = 1e-6           # um, absorbs float rounding of um values
AREA_SPREAD = 0.001    # largest relative difference of two gates or units of a group
GDS_HEADER = b"\x00\x06\x00\x02"

DRAWN = ("nwell", "diff", "tap", "poly", "licon", "li1", "mcon", "met1", "via",
         "met2", "via2", "met3", "via3", "met4", "capm", "hvi", "nsdm", "psdm")
CONDUCTORS = ("poly", "sd", "tap", "li1", "met1", "met2", "met3", "met4", "capm")
# via3 over capm lands on the top plate, elsewhere on met3
CUTS = (
    ("licon",      ("poly", "sd", "tap"), "li1"),
    ("mcon",       ("li1",),              "met1"),
    ("via",        ("met1",),             "met2"),
    ("via2",       ("met2",),             "met3"),
    ("via3_metal", ("met3",),             "met4"),
    ("via3_plate", ("capm",),             "met4"),
)
TEXTS = {metal: (f"{metal}.label", f"{metal}.pin") for metal in tech.METALS}

SUPPLY_KINDS = {"VDD": "ntap", "VSS": "ptap"}
KIND_NAMES = {"ntap": "n-tap", "ptap": "p-tap"}

# member kind: net key, second net key, count key, counted thing and its plural
MEMBER_KINDS = {
    "transistor": ("gate", "drain",  "fingers", "gate", "gates"),
    "capacitor":  ("top",  "bottom", "units",   "unit", "units"),
}


class CheckError(Exception):
    """An input that is missing, garbled or cannot be judged."""


def counted(number, kind):
    singular, plural = MEMBER_KINDS[kind][3:]
    return f"{number} {singular if number == 1 else plural}"


# ------------------------------------------------------------------
# Design file
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Member:
    name: str
    kind: str
    net: str               # gate, or top plate
    side: str | None       # drain, or bottom plate
    count: int             # fingers, or capm units

    def describe(self):
        net_key, side_key = MEMBER_KINDS[self.kind][:2]
        nets = f"{net_key} {self.net}"
        if self.side:
            nets += f", {side_key} {self.side}"
        return f"{self.name} ({nets})"


@dataclass(frozen=True)
class Group:
    name: str
    members: tuple

    @property
    def kind(self):
        return self.members[0].kind


@dataclass(frozen=True)
class Ring:
    group: str
    supply: str
    gates: tuple
    kind: str

    def describe(self):
        return f"ring of {self.group} on {self.supply}"


@dataclass(frozen=True)
class Design:
    path: str
    cell: str | None
    groups: tuple
    rings: tuple

    def group(self, name):
        return next(group for group in self.groups if group.name == name)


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


def _member(path, where, entry):
    every = {"name"} | {key for keys in MEMBER_KINDS.values() for key in keys[:3]}
    _keys(path, where, entry, every)
    kinds = [kind for kind, keys in MEMBER_KINDS.items() if keys[0] in entry]
    if len(kinds) > 1:
        raise CheckError(f"design {path}: {where} has both gate and top, "
                         "but a member is either a transistor or a capacitor")
    kind = kinds[0] if kinds else "transistor"
    net_key, side_key, count_key = MEMBER_KINDS[kind][:3]
    _keys(path, where, entry, {"name", net_key, side_key, count_key})
    name = _text(path, where, entry, "name")
    net = _text(path, where, entry, net_key)
    side = _text(path, where, entry, side_key, required=False)
    count = entry.get(count_key)
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise CheckError(f"design {path}: {where} needs {count_key} as a whole number "
                         "of at least 1")
    return Member(name, kind, net, side, count)


def _group(path, index, entry):
    _keys(path, f"group {index + 1}", entry, {"name", "members"})
    name = _text(path, f"group {index + 1}", entry, "name")
    members = entry.get("members")
    if not isinstance(members, list) or len(members) < 2:
        raise CheckError(f"design {path}: group {name} needs at least two members")
    parsed = [_member(path, f"member {number + 1} of group {name}", member)
              for number, member in enumerate(members)]
    names = [member.name for member in parsed]
    if len(set(names)) != len(names):
        raise CheckError(f"design {path}: group {name} repeats a member name")
    if len({member.kind for member in parsed}) > 1:
        raise CheckError(f"design {path}: group {name} mixes transistors and capacitors")
    return Group(name, tuple(parsed))


def _ring(path, index, entry, groups):
    where = f"ring {index + 1}"
    _keys(path, where, entry, {"group", "supply", "gates", "kind"})
    group = _text(path, where, entry, "group")
    if group not in groups:
        raise CheckError(f"design {path}: ring of {group} names a group that the file "
                         "does not define")
    if groups[group].kind != "transistor":
        raise CheckError(f"design {path}: ring of {group} is around capacitors, "
                         "but a ring check needs transistor gates")
    supply = _text(path, where, entry, "supply")
    gates = entry.get("gates")
    if gates is None:
        gates = sorted({member.net for member in groups[group].members})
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
    text = files.read_text(path, "design", CheckError)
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
# Layout, nets, gates and capacitor units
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


@dataclass
class Unit:
    polygon: kdb.Polygon   # capm
    area: float            # dbu^2
    x: float               # area centroid, dbu
    y: float
    top: str | None
    bottom: str | None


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
        self.regions["via3_plate"] = self.regions["via3"] & self.regions["capm"]
        self.regions["via3_metal"] = self.regions["via3"] - self.regions["capm"]
        for name in ("sd", "via3_plate", "via3_metal"):
            self.l2n.register(self.regions[name], name)

        for name in CONDUCTORS:
            self.l2n.connect(self.regions[name])
        for cut, lower, upper in CUTS:
            self.l2n.connect(self.regions[cut])
            for name in lower + (upper,):
                self.l2n.connect(self.regions[cut], self.regions[name])
        self.l2n.extract_netlist()

        self.names = self._names(texts)
        self._gates = None
        self._units = None

    @property
    def cell(self):
        return self.top.name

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

    @property
    def units(self):
        """MiM units: each capm shape, with its top plate net and the met3 net under it."""
        if self._units is not None:
            return self._units
        capm = self.regions["capm"].merged()
        if capm.is_empty():
            raise CheckError(f"{self.path}: cell {self.top.name} has no capm "
                             f"{tech.LAYERS['capm']}, so it has no MiM unit")
        units = []
        for polygon in capm.each():
            area, x, y = moments(polygon)
            point = interior(polygon)
            units.append(Unit(polygon, area, x, y, self.net_name("capm", point),
                              self.net_name("met3", point)))
        self._units = units
        return units


def _read_gds(path):
    path = Path(path)
    if path.is_dir():
        raise CheckError(f"GDS {path} is a directory, not a GDS file")
    if not path.exists():
        raise CheckError(f"GDS {path} does not exist")
    if not path.is_file():
        raise CheckError(f"GDS {path} is not a regular file")
    try:
        with path.open("rb") as stream:
            header = stream.read(4)
    except OSError as error:
        raise CheckError(f"GDS {path} cannot be read: {error.strerror}") from None
    if header != GDS_HEADER:
        raise CheckError(f"{path} is not a GDS stream")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"GDS {path} cannot be read: {_first_line(error)}") from None
    return layout


def _first_line(error):
    """klayout's reason alone, without the file name and method it appends."""
    text = str(error).strip()
    text = text.split(", in file:")[0].split(" in Layout.read")[0].strip()
    return text.splitlines()[0] if text else type(error).__name__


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
    found: int             # gates or units in the layout
    area: float            # um^2
    x: float               # um
    y: float


@dataclass
class GroupResult:
    group: Group
    cell: str | None = None
    centroids: list = field(default_factory=list)
    tolerance: float | None = None     # um
    pitch: float | None = None         # um
    count: int | None = None           # largest member count of the design
    worst: tuple | None = None         # member, member, dx, dy in um
    failures: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.failures


def member_gates(gates, member):
    return [gate for gate in gates
            if gate.gate == member.net and (member.side is None or member.side in gate.diffusion)]


def member_units(units, member):
    return [unit for unit in units
            if unit.top == member.net and (member.side is None or unit.bottom == member.side)]


def centroid(items):
    """Area-weighted centroid of gates or units: area and (x, y), in dbu."""
    area = sum(item.area for item in items)
    return (area, sum(item.area * item.x for item in items) / area,
            sum(item.area * item.y for item in items) / area)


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


def unit_pitch(all_units, units):
    """Least centre distance (dbu) from a unit to any other capm unit."""
    distances = [math.hypot(other.x - unit.x, other.y - unit.y)
                 for unit in units for other in all_units if other is not unit]
    distances = [distance for distance in distances if distance > 0]
    return min(distances) if distances else None


def judge(extraction, group, tolerance=None):
    """Counts and centroids of one group's members, and their worst pair."""
    result = GroupResult(group, extraction.cell)
    kind = group.kind
    if kind == "capacitor":
        everything = extraction.units
        found = {member: member_units(everything, member) for member in group.members}
    else:
        everything = extraction.gates
        found = {member: member_gates(everything, member) for member in group.members}

    # counts against the design
    for member in group.members:
        number = len(found[member])
        if number != member.count:
            have = f"has {counted(number, kind)}" if number else f"has no {MEMBER_KINDS[kind][3]}"
            result.failures.append(f"group {group.name}: member {member.describe()} {have}, "
                                   f"the design gives {member.count}")
    for first, second in itertools.combinations(group.members, 2):
        shared = {id(item) for item in found[first]} & {id(item) for item in found[second]}
        if shared:
            result.failures.append(f"group {group.name}: {counted(len(shared), kind)} belong "
                                   f"to both {first.name} and {second.name}")

    # every gate or unit of a group alike
    sized = [(item.area, member.name) for member in group.members for item in found[member]]
    if sized:
        (least, small), (most, large) = min(sized), max(sized)
        if most > least * (1 + AREA_SPREAD):
            square = extraction.dbu ** 2
            result.failures.append(f"group {group.name}: {MEMBER_KINDS[kind][3]} areas differ, "
                                   f"{least * square:.4f} um2 in {small} and "
                                   f"{most * square:.4f} um2 in {large}")

    um = extraction.dbu
    for member in group.members:
        if found[member]:
            area, x, y = centroid(found[member])
            result.centroids.append(Centroid(member, len(found[member]), area * um * um,
                                             x * um, y * um))
    if result.failures:
        return result

    # tolerance, bounded by one pitch over the count
    result.count = max(member.count for member in group.members)
    held = [item for items in found.values() for item in items]
    if kind == "capacitor":
        spacing = unit_pitch(everything, held)
        apart = "no two units are apart"
    else:
        spacing = pitch(everything, held)
        apart = "no two gates share a diffusion"
    singular = MEMBER_KINDS[kind][3]
    if spacing is None:
        result.failures.append(f"group {group.name}: {apart}, so there is no pitch to set or "
                               "bound the tolerance")
        return result
    result.pitch = spacing * um
    limit = result.pitch / result.count
    if tolerance is None:
        result.tolerance = FRACTION * limit
    else:
        result.tolerance = tolerance
        if tolerance >= limit - SLACK:
            result.failures.append(
                f"group {group.name}: tolerance {tolerance:.4f} um is not below one pitch over "
                f"the {singular} count, {result.pitch:.4f} um / {result.count} = {limit:.4f} um "
                "(the tolerance is in um)")
            return result

    offsets = []
    for first, second in itertools.combinations(result.centroids, 2):
        dx, dy = second.x - first.x, second.y - first.y
        offsets.append((max(abs(dx), abs(dy)), first.member.name, second.member.name, dx, dy))
    offsets.sort(key=lambda offset: -offset[0])
    result.worst = offsets[0][1:]

    for size, first, second, dx, dy in offsets:
        if size > result.tolerance + SLACK:
            result.failures.append(
                f"group {group.name}: members {first} and {second} are offset by "
                f"{dx:+.4f} um in x and {dy:+.4f} um in y, beyond the tolerance of "
                f"{result.tolerance:.4f} um")
    return result


def check_tolerance(tolerance):
    if tolerance is None:
        return
    if not math.isfinite(tolerance):
        raise CheckError(f"tolerance {tolerance} um is not a finite number")
    if not tolerance > 0:
        raise CheckError(f"tolerance {tolerance} um must be positive")


def check(gds, design, tolerance=None):
    """Judge every [[group]] of a design file against a GDS."""
    check_tolerance(tolerance)
    plan = read_design(design)
    if not plan.groups:
        raise CheckError(f"design {design} has no [[group]]")
    extraction = Extraction(gds, plan.cell)
    return [judge(extraction, group, tolerance) for group in plan.groups]


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

def subject(cell, labels, empty):
    """The cell and the groups or rings that a printed line is about."""
    return f"cell {cell}, {', '.join(labels) if labels else empty}"


def subject_of(gds, design, labels_of):
    """Cell and labels for the lines of a run that stopped, as far as the inputs tell."""
    try:
        plan = read_design(design)
        cell, labels = plan.cell, labels_of(plan)
    except CheckError:
        cell, labels = None, []
    if cell is None:
        try:
            layout = _read_gds(gds)
            tops = [top.name for top in layout.top_cells()]
            cell = tops[0] if len(tops) == 1 else None
        except CheckError:
            pass
    return cell or Path(gds).stem, labels


def report(result):
    kind = result.group.kind
    lines = []
    if result.tolerance is not None:
        lines.append(f"tolerance {result.tolerance:.4f} um, pitch {result.pitch:.4f} um "
                     f"over {counted(result.count, kind)}")
    for item in result.centroids:
        expected = counted(item.member.count, kind)
        lines.append(f"{item.member.name:<9} {item.found:>3} of {expected:<9}"
                     f"  x {item.x:10.4f}  y {item.y:10.4f} um")
    if result.worst:
        first, second, dx, dy = result.worst
        lines.append(f"worst     {first}-{second}  dx {dx:+.4f}  dy {dy:+.4f} um")
    return lines


def read_tolerance(text):
    if text is None:
        return None
    try:
        return float(text)
    except ValueError:
        raise CheckError(f"tolerance {text!r} is not a number of um") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the centroids of matched groups.")
    parser.add_argument("gds")
    parser.add_argument("design")
    parser.add_argument("--tolerance", metavar="UM",
                        help="largest offset in x or y, um (default: half a pitch over the "
                             "fingers; it must stay below one pitch over the fingers)")
    args = parser.parse_args(argv)
    try:
        results = check(args.gds, args.design, read_tolerance(args.tolerance))
    except CheckError as error:
        where = subject(*subject_of(args.gds, args.design,
                                    lambda plan: [f"group {group.name}" for group in plan.groups]),
                        "no group read")
        print(f"centroid: {where}: {error}", file=sys.stderr)
        print(f"centroid: {where}: FAIL")
        return 1

    for result in results:
        where = f"centroid: cell {result.cell}, "
        for line in report(result):
            print(f"{where}group {result.group.name}: {line}")
        for failure in result.failures:
            print(f"{where}{failure}")
        print(f"{where}group {result.group.name}: {'PASS' if result.passed else 'FAIL'}")
    return 0 if all(result.passed for result in results) else 1


if __name__ == "__main__":
    sys.exit(main())
