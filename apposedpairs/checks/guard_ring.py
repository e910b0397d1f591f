# ------------------------------------------------------------------
# checks/guard_ring.py  Closed supply rings around matched groups
# ------------------------------------------------------------------
import argparse
import sys
from dataclasses import dataclass, field

import klayout.db as kdb

from apposedpairs.checks.centroid import (KIND_NAMES, CheckError, Extraction, counted, interior,
                                          member_gates, read_design, subject, subject_of)


def with_article(kind):
    return f"an {KIND_NAMES[kind]}" if kind == "ntap" else f"a {KIND_NAMES[kind]}"


@dataclass
class Enclosure:
    """A closed tap ring whose hole holds a whole group."""
    box: tuple             # outer extent, um
    hole_area: float       # um^2
    net: str | None
    kind: str | None
    open_straps: list

    def problems(self, ring):
        found = [f"its {layer} strap is open" for layer in self.open_straps]
        if self.net is None:
            found.append("it carries no supply label")
        elif self.net != ring.supply:
            found.append(f"it is on {self.net}, not {ring.supply}")
        if self.kind != ring.kind:
            drawn = with_article(self.kind) if self.kind else "neither an n-tap nor a p-tap"
            found.append(f"it is {drawn} ring, not {with_article(ring.kind)} ring")
        return found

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
            open_straps(extraction, tap, held)))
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
    return [judge(extraction, ring, plan.group(ring.group)) for ring in plan.rings]


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Check that matched groups sit in closed supply rings.")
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
        for failure in result.failures:
            print(f"guard_ring: cell {result.cell}, {failure}")
        print(f"{where}: {'PASS' if result.passed else 'FAIL'}")
    return 0 if all(result.passed for result in results) else 1


if __name__ == "__main__":
    sys.exit(main())
