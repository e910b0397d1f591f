# ------------------------------------------------------------------
# build.py  Layouts and schematics of a cell table
# ------------------------------------------------------------------
import argparse
import sys
import tomllib
from pathlib import Path

import klayout.db as kdb

from apposedpairs import netlist, tech
from apposedpairs.primitives.common_centroid import common_centroid_pair
from apposedpairs.primitives.drawing import Drawing
from apposedpairs.primitives.guard_ring import ring_around
from apposedpairs.primitives.interdigitated import interdigitated_array
from apposedpairs.primitives.mos import mos_finger
from apposedpairs.primitives import mim_array, resistor_array

RING_OF = {"n": "psub", "p": "nwell"}
MOS_KEYS = {"name", "device", "w", "l", "nf", "dummies", "gate"}
PAIR_KEYS = {"name", "device", "w", "l", "pattern"}
ARRAY_KEYS = {"name", "device", "w", "l", "pattern", "diode"}
RESISTOR_KEYS = {"name", "w", "l", "units", "connection", "dummies"}
CAPACITOR_KEYS = {"name", "side", "pattern", "dummy_net"}
KINDS = {"mos": MOS_KEYS, "pair": PAIR_KEYS, "array": ARRAY_KEYS, "resistor": RESISTOR_KEYS,
         "capacitor": CAPACITOR_KEYS}
REQUIRED_BY_KIND = {"mos": {"w", "l", "device", "nf"}, "pair": {"w", "l", "device", "pattern"},
                    "array": {"w", "l", "device", "pattern"}, "resistor": {"w", "l", "units", "connection"},
                    "capacitor": {"side", "pattern"}}
REQUIRED = {"name"}
NUMBERS = ("w", "l", "side")


def _layout():
    layout = kdb.Layout()
    layout.dbu = 0.001
    return layout


def label_ports(drawing):
    """One pin and text for each net, on its first port."""
    seen = set()
    for port in drawing.ports:
        if port.net not in seen:
            drawing.label(port)
            seen.add(port.net)


def mos_cell(entry):
    layout = _layout()
    name = entry["name"]
    top = Drawing(layout, name)
    device = mos_finger(layout, entry["device"], entry["w"], entry["l"], entry["nf"],
                        entry.get("dummies", 1), entry.get("gate", "top"), name=f"{name}_device")
    polarity = tech.device(entry["device"])["polarity"]
    ring = ring_around(layout, RING_OF[polarity], device, f"{name}_ring")
    top.ports = top.place(device) + top.place(ring)
    label_ports(top)
    return top


def pair_cell(entry):
    layout = _layout()
    top = common_centroid_pair(layout, entry["device"], entry["w"], entry["l"],
                               tuple(entry["pattern"]), name=entry["name"])
    label_ports(top)
    return top


def array_cell(entry):
    layout = _layout()
    top = interdigitated_array(layout, entry["device"], entry["w"], entry["l"], entry["pattern"],
                               entry.get("diode", ""), name=entry["name"])
    label_ports(top)
    return top


def resistor_cell(entry):
    layout = _layout()
    top = resistor_array.resistor_array(layout, entry["w"], entry["l"], entry["units"],
                                        entry["connection"], entry.get("dummies", 1), entry["name"])
    label_ports(top)
    return top


def resistor_netlist(entry):
    return resistor_array.schematic(entry["name"], entry["w"], entry["l"], entry["units"],
                                    entry["connection"])


def capacitor_cell(entry):
    layout = _layout()
    top = mim_array.mim_array(layout, entry["side"], tuple(entry["pattern"]), entry["name"],
                              entry.get("dummy_net", "VSS"))
    label_ports(top)
    return top


def capacitor_netlist(entry):
    return mim_array.mim_netlist(entry["name"], entry["side"], tuple(entry["pattern"]),
                                 entry.get("dummy_net", "VSS"))


def read_table(path):
    try:
        table = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise tech.RuleError(f"cell table {path} does not exist") from None
    except tomllib.TOMLDecodeError as error:
        raise tech.RuleError(f"cell table {path} is not valid TOML: {error}") from None
    unknown = set(table) - set(KINDS)
    if unknown:
        raise tech.RuleError(f"cell table {path} has unknown sections: {', '.join(sorted(unknown))}")
    for kind, keys in KINDS.items():
        for entry in table.get(kind, []):
            extra = set(entry) - keys
            if extra:
                raise tech.RuleError(f"{kind} entry {entry.get('name')!r} has unknown keys: "
                                     f"{', '.join(sorted(extra))}")
            missing = (REQUIRED | REQUIRED_BY_KIND[kind]) - set(entry)
            if missing:
                raise tech.RuleError(f"{kind} entry {entry.get('name')!r} lacks keys: "
                                     f"{', '.join(sorted(missing))}")
            for key in [key for key in NUMBERS if key in entry]:
                if isinstance(entry[key], bool) or not isinstance(entry[key], (int, float)):
                    raise tech.RuleError(f"{kind} entry {entry['name']!r}: {key} = {entry[key]!r} "
                                         "is not a number of um")
    names = [entry["name"] for kind in KINDS for entry in table.get(kind, [])]
    if len(names) != len(set(names)):
        raise tech.RuleError(f"cell table {path} repeats a cell name")
    return table


def build(table_path, out):
    """Draw and netlist every cell; nothing is written when one fails."""
    table = read_table(table_path)
    made = []
    for entry in table.get("mos", []):
        made.append((mos_cell(entry), netlist.mos(entry)))
    for entry in table.get("pair", []):
        made.append((pair_cell(entry), netlist.pair(entry)))
    for entry in table.get("array", []):
        made.append((array_cell(entry), netlist.array(entry)))
    for entry in table.get("resistor", []):
        made.append((resistor_cell(entry), resistor_netlist(entry)))
    for entry in table.get("capacitor", []):
        made.append((capacitor_cell(entry), capacitor_netlist(entry)))
    out = Path(out)
    (out / "gds").mkdir(parents=True, exist_ok=True)
    (out / "netlist").mkdir(parents=True, exist_ok=True)
    for drawing, text in made:
        drawing.write(out / "gds" / f"{drawing.name}.gds")
        (out / "netlist" / f"{drawing.name}.spice").write_text(text)
    return [drawing.name for drawing, _ in made]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw and netlist a cell table.")
    parser.add_argument("table")
    parser.add_argument("--out", default="build")
    args = parser.parse_args(argv)
    try:
        names = build(args.table, args.out)
    except tech.RuleError as error:
        print(f"build: {error}", file=sys.stderr)
        return 1
    print(f"build: {len(names)} cells in {args.out}: {' '.join(names)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
