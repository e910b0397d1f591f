# ------------------------------------------------------------------
# checks/guard_ring.py  Closed, contacted supply rings around matched groups
# ------------------------------------------------------------------
import argparse
import sys
from dataclasses import dataclass, field

import klayout.db as kdb

from apposedpairs import tech
from apposedpairs.checks.centroid import (KIND_NAMES, CheckError, Extraction, counted, interior,
                                          member_gates, read_design, subject, subject_of)
from apposedpairs.primitives.drawing import NM
from apposedpairs.primitives.guard_ring import CORNER_CLEAR

SIDES = ("left", "right", "bottom", "top")

# cut: layer below, layer above, width rule, space rule
ROWS = {
    "licon": ("tap", "li1",  "licon.w", "licon.space"),
    "mcon":  ("li1", "met1", "mcon.w",  "mcon.space"),
}


def with_article(kind):
    return f"an {KIND_NAMES[kind]}" if kind == "ntap" else f"a {KIND_NAMES[kind]}"


@dataclass(frozen=True)
class Gap:
    """A stretch of one side of a ring without cuts of one row."""
    side: str
    row: str
    axis: str              # x or y, along the side
    start: float           # um
    stop: float
    allowed: float         # widest gap allowed here, um
    whole: bool            # the row has no cut on this side

    def describe(self):
        length = self.stop - self.start
        size = "the whole side" if self.whole else f"a gap of {length:.3f} um"
        return (f"its {self.side} side lacks {self.row} cuts from {self.axis} = {self.start:.3f} "
                f"to {self.stop:.3f} um, {size}, where at most {self.allowed:.3f} um is allowed")


@dataclass
class Rows:
    """Cut rows along the four sides of one tap ring."""
    counts: dict = field(default_factory=dict)    # (side, row): cuts
    gaps: list = field(default_factory=list)
    shape: str | None = None                      # why the sides cannot be told, if so

    def problems(self):
        if self.shape:
            return [self.shape]
        return [gap.describe() for gap in self.gaps]

    def describe(self):
        return ", ".join(f"{row} " + " ".join(str(self.counts[side, row]) for side in SIDES)
                         for row in ROWS)


@dataclass
class Enclosure:
    """A closed tap ring whose hole holds a whole group."""
    box: tuple             # outer extent, um
    hole_area: float       # um^2
    net: str | None
    kind: str | None
    open_straps: list
    rows: Rows

    def problems(self, ring):
        found = [f"its {layer} strap is open" for layer in self.open_straps]
        if self.net is None:
            found.append("it carries no supply label")
        elif self.net != ring.supply:
            found.append(f"it is on {self.net}, not {ring.supply}")
        if self.kind != ring.kind:
            drawn = with_article(self.kind) if self.kind else "neither an n-tap nor a p-tap"
            found.append(f"it is {drawn} ring, not {with_article(ring.kind)} ring")
        return found + self.rows.problems()

    def describe(self):
        x1, y1, x2, y2 = self.box
        return f"({x1:.3f}, {y1:.3f}; {x2:.3f}, {y2:.3f}) um"


@dataclass
class RingResult:
    ring: object
    cell: str | None = None
    gates: int = 0
    nets: tuple = ()
    enclosures: list = field(default_factory=list)
    chosen: Enclosure | None = None
    failures: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.failures


# ------------------------------------------------------------------
# Rings
# ------------------------------------------------------------------

def holes(polygon):
    return [kdb.Polygon(list(polygon.each_point_hole(index))) for index in range(polygon.holes())]


def enclosing_hole(polygon, group):
    """The hole of a polygon that holds the whole group, or None."""
    for hole in holes(polygon):
        if (group - kdb.Region(hole)).is_empty():
            return hole
    return None


def tap_kind(extraction, tap):
    nwell = extraction.region("nwell")
    if (tap - extraction.region("nsdm")).is_empty() and (tap - nwell).is_empty():
        return "ntap"
    if (tap - extraction.region("psdm")).is_empty() and (tap & nwell).is_empty():
        return "ptap"
    return None


def open_straps(extraction, tap, group):
    """Strap layers, reached from the tap through its cuts, that do not close around the group."""
    licons = extraction.region("licon").overlapping(tap)
    li1 = extraction.region("li1").merged().interacting(licons)
    mcons = extraction.region("mcon").overlapping(li1)
    met1 = extraction.region("met1").merged().interacting(mcons)
    found = []
    for name, strap in (("li1", li1), ("met1", met1)):
        if not any(enclosing_hole(polygon, group) for polygon in strap.each()):
            found.append(name)
    return found


# ------------------------------------------------------------------
# Contact rows
# ------------------------------------------------------------------

def allowances(row, dbu):
    """Widest gap between two cuts of a row and from a side's end to its first cut, dbu.

    Between cuts the gap may reach the rule space plus one 5 nm grid step, that is a pitch
    of width plus space plus 5 nm.  At a side's end the generator keeps its cuts 0.1 um out
    of the corner and centres the row on the 5 nm grid, which leaves less than half a pitch
    more, so an end gap may reach 0.1 um plus half the pitch plus 5 nm (0.275 um for licon,
    0.285 um for mcon).
    """
    width, space = (round(tech.rule(name) / dbu) for name in ROWS[row][2:])
    grid = round(tech.GRID / dbu)
    corner = round(CORNER_CLEAR / NM / dbu)
    return space + grid, corner + (width + space) // 2 + grid


def row_gaps(spans, start, stop, between, end):
    """Stretches of [start, stop] that the spans leave open beyond their allowance."""
    gaps = []
    reached, allowed = start, end
    for low, high in sorted(spans):
        if low - reached > allowed:
            gaps.append((reached, low, allowed))
        reached, allowed = max(reached, high), between
    if stop - reached > end:
        gaps.append((reached, stop, end))
    return gaps


def frame(polygon):
    """Outer and inner boxes of a tap ring drawn as a rectangle with one rectangular hole."""
    if polygon.holes() != 1:
        return None
    hull = kdb.Polygon(list(polygon.each_point_hull()))
    hole = kdb.Polygon(list(polygon.each_point_hole(0)))
    if not (hull.is_box() and hole.is_box()):
        return None
    return hull.bbox(), hole.bbox()


def sides(outer, inner):
    """Each side between the corners: its box, the axis it runs along and its two ends (dbu)."""
    x1, y1, x2, y2 = inner.left, inner.bottom, inner.right, inner.top
    return {
        "left":   (kdb.Box(outer.left, y1, x1, y2),   "y", y1, y2),
        "right":  (kdb.Box(x2, y1, outer.right, y2),  "y", y1, y2),
        "bottom": (kdb.Box(x1, outer.bottom, x2, y1), "x", x1, x2),
        "top":    (kdb.Box(x1, y2, x2, outer.top),    "x", x1, x2),
    }


def contact_rows(layers, polygon, dbu):
    """The licon row on the tap and the mcon row on the li1 strap along every side of a ring.

    `layers` maps tap, li1, met1, licon and mcon to flat regions in the polygon's coordinates.
    """
    rows = Rows()
    found = frame(polygon)
    if found is None:
        rows.shape = ("its tap is not a rectangle with one rectangular hole, "
                      "so its sides are not defined")
        return rows
    outer, inner = found

    for row, (below, above, _, _) in ROWS.items():
        between, end = allowances(row, dbu)
        cuts = layers[row].merged()
        hosts = layers[below] & layers[above]
        for side, (band, axis, start, stop) in sides(outer, inner).items():
            placed = cuts.inside(hosts & kdb.Region(band))
            boxes = [cut.bbox() for cut in placed.each()]
            rows.counts[side, row] = len(boxes)
            if axis == "y":
                spans = [(box.bottom, box.top) for box in boxes]
            else:
                spans = [(box.left, box.right) for box in boxes]
            for low, high, allowed in row_gaps(spans, start, stop, between, end):
                rows.gaps.append(Gap(side, row, axis, low * dbu, high * dbu, allowed * dbu,
                                     not boxes))
    return rows


def judge(extraction, ring, group):
    """The innermost fitting ring around every gate of a group and of the ring's gate nets."""
    result = RingResult(ring, extraction.cell)
    where = ring.describe()
    enclosed = {}
    for member in group.members:
        found = member_gates(extraction.gates, member)
        if not found:
            result.failures.append(f"{where}: member {member.describe()} has no gate")
        enclosed.update((id(gate), gate) for gate in found)
    missing = []
    for net in ring.gates:
        found = [gate for gate in extraction.gates if gate.gate == net]
        if not found:
            missing.append(net)
        enclosed.update((id(gate), gate) for gate in found)
    if missing:
        result.failures.append(f"{where}: no gate on {', '.join(missing)}")
    if result.failures:
        return result
    gates = list(enclosed.values())
    result.gates = len(gates)
    result.nets = tuple(sorted({gate.gate for gate in gates}))

    um = extraction.dbu
    held = kdb.Region([gate.polygon for gate in gates])
    layers = {name: extraction.region(name) for name in ("tap", "li1", "met1", *ROWS)}
    taps = list(extraction.region("tap").merged().each())
    for polygon in taps:
        hole = enclosing_hole(polygon, held)
        if hole is None:
            continue
        tap = kdb.Region(polygon)
        box = polygon.bbox()
        result.enclosures.append(Enclosure(
            (box.left * um, box.bottom * um, box.right * um, box.top * um),
            hole.area() * um * um,
            extraction.net_name("tap", interior(polygon)),
            tap_kind(extraction, tap),
            open_straps(extraction, tap, held),
            contact_rows(layers, polygon, um)))
    result.enclosures.sort(key=lambda enclosure: enclosure.hole_area)

    if not result.enclosures:
        around = held.bbox()
        gap = any(around.inside(polygon.bbox()) for polygon in taps)
        result.failures.append(f"{where}: no closed tap ring encloses its "
                               f"{counted(len(gates), 'transistor')}"
                               + (", the tap around it is open" if gap else ""))
        return result

    for enclosure in result.enclosures:
        if not enclosure.problems(ring):
            result.chosen = enclosure
            return result
    for enclosure in result.enclosures:
        result.failures.append(f"{where}: the tap ring at {enclosure.describe()} "
                               f"encloses it, but {' and '.join(enclosure.problems(ring))}")
    return result


def check(gds, design):
    """Judge every [[ring]] of a design file against a GDS."""
    plan = read_design(design)
    if not plan.rings:
        raise CheckError(f"design {design} has no [[ring]]")
    extraction = Extraction(gds, plan.cell)
    for cut in ROWS:
        if extraction.region(cut).is_empty():
            raise CheckError(f"{gds}: cell {extraction.cell} has no {cut} {tech.LAYERS[cut]}, "
                             "so no ring has its contact rows")
    return [judge(extraction, ring, plan.group(ring.group)) for ring in plan.rings]


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Check that matched groups sit in closed, contacted supply rings.")
    parser.add_argument("gds")
    parser.add_argument("design")
    args = parser.parse_args(argv)
    try:
        results = check(args.gds, args.design)
    except CheckError as error:
        where = subject(*subject_of(args.gds, args.design,
                                    lambda plan: [ring.describe() for ring in plan.rings]),
                        "no ring read")
        print(f"guard_ring: {where}: {error}", file=sys.stderr)
        print(f"guard_ring: {where}: FAIL")
        return 1

    for result in results:
        ring = result.ring
        where = f"guard_ring: cell {result.cell}, {ring.describe()}"
        if result.chosen:
            print(f"{where}: {result.gates} gates on {', '.join(result.nets)} inside the "
                  f"{KIND_NAMES[ring.kind]} ring at {result.chosen.describe()}")
            print(f"{where}: cuts on the left, right, bottom and top sides: "
                  f"{result.chosen.rows.describe()}")
        for failure in result.failures:
            print(f"guard_ring: cell {result.cell}, {failure}")
        print(f"{where}: {'PASS' if result.passed else 'FAIL'}")
    return 0 if all(result.passed for result in results) else 1


if __name__ == "__main__":
    sys.exit(main())
