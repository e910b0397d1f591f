# ------------------------------------------------------------------
# build.py  Layouts and schematics of a cell table
# ------------------------------------------------------------------
import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

import klayout.db as kdb

from apposedpairs import files, netlist, tech
from apposedpairs.blocks import routed_bias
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
ROUTED_KEYS = {"name", "length"}
KINDS = {"mos": MOS_KEYS, "pair": PAIR_KEYS, "array": ARRAY_KEYS, "resistor": RESISTOR_KEYS,
         "capacitor": CAPACITOR_KEYS, "routed": ROUTED_KEYS}
REQUIRED_BY_KIND = {"mos": {"w", "l", "device", "nf"}, "pair": {"w", "l", "device", "pattern"},
                    "array": {"w", "l", "device", "pattern"}, "resistor": {"w", "l", "units", "connection"},
                    "capacitor": {"side", "pattern"}, "routed": {"length"}}
REQUIRED = {"name"}
NUMBERS = ("w", "l", "side", "length")
WHOLE = ("nf", "units", "dummies")
NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")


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


def _check_entry(kind, entry):
    label = f"{kind} entry {entry.get('name')!r}"
    extra = set(entry) - KINDS[kind]
    if extra:
        raise tech.RuleError(f"{label} has unknown keys: {', '.join(sorted(extra))}")
    missing = (REQUIRED | REQUIRED_BY_KIND[kind]) - set(entry)
    if missing:
        raise tech.RuleError(f"{label} lacks keys: {', '.join(sorted(missing))}")
    name = entry["name"]
    if not isinstance(name, str) or not NAME.fullmatch(name):
        raise tech.RuleError(f"{label}: name must be letters, digits and underscores, "
                             "starting with a letter")
    for key, value in entry.items():
        if key in NUMBERS:
            if isinstance(value, bool) or not isinstance(value, (int, float)) \
                    or not math.isfinite(value):
                raise tech.RuleError(f"{label}: {key} = {value!r} is not a number of um")
        elif key in WHOLE:
            if isinstance(value, bool) or not isinstance(value, int):
                raise tech.RuleError(f"{label}: {key} = {value!r} is not a whole number")
        elif key == "pattern" and kind == "array":
            if not isinstance(value, str):
                raise tech.RuleError(f"{label}: pattern = {value!r} is not a string")
        elif key == "pattern":
            if not isinstance(value, list) or not all(isinstance(row, str) for row in value):
                raise tech.RuleError(f"{label}: pattern = {value!r} is not a list of strings")
        elif not isinstance(value, str):
            raise tech.RuleError(f"{label}: {key} = {value!r} is not a string")


def read_table(path):
    try:
        table = tomllib.loads(files.read_text(path, "cell table", tech.RuleError))
    except tomllib.TOMLDecodeError as error:
        raise tech.RuleError(f"cell table {path} is not valid TOML: {error}") from None
    unknown = set(table) - set(KINDS)
    if unknown:
        raise tech.RuleError(f"cell table {path} has unknown sections: {', '.join(sorted(unknown))}")
    for kind in table:
        entries = table[kind]
        if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
            raise tech.RuleError(f"cell table {path}: {kind} must be an array of tables, "
                                 f"each under [[{kind}]]")
        for entry in entries:
            _check_entry(kind, entry)
    names = [entry["name"] for kind in KINDS for entry in table.get(kind, [])]
    if not names:
        raise tech.RuleError(f"cell table {path} holds no cells")
    if len(names) != len(set(names)):
        raise tech.RuleError(f"cell table {path} repeats a cell name")
    return table


def routed_cell(entry):
    layout = _layout()
    top = routed_bias.routed_bias(layout, entry["name"], entry["length"])
    return top


def routed_netlist(entry):
    return routed_bias.schematic(entry["name"])


# ------------------------------------------------------------------
# Drawing and writing
# ------------------------------------------------------------------

MAKERS = {
    "mos":       (mos_cell, netlist.mos),
    "pair":      (pair_cell, netlist.pair),
    "array":     (array_cell, netlist.array),
    "resistor":  (resistor_cell, resistor_netlist),
    "capacitor": (capacitor_cell, capacitor_netlist),
    "routed":    (routed_cell, routed_netlist),
}


def draw(table_path):
    """Layout and schematic of every cell of a table, in memory."""
    table = read_table(table_path)
    made = []
    for kind, (cell, schematic) in MAKERS.items():
        for entry in table.get(kind, []):
            try:
                made.append((cell(entry), schematic(entry)))
            except (TypeError, ValueError) as error:
                raise tech.RuleError(f"{kind} entry {entry['name']!r}: {error}") from None
    return made


def write(made, out):
    """Replace the GDS and netlists of an earlier build; return how many stale files went."""
    out = Path(out)
    folders = {"gds": ".gds", "netlist": ".spice"}
    fresh = {(folder, f"{drawing.name}{suffix}")
             for drawing, _ in made for folder, suffix in folders.items()}
    removed = 0
    try:
        for folder, suffix in folders.items():
            (out / folder).mkdir(parents=True, exist_ok=True)
            for path in sorted((out / folder).iterdir()):
                if path.suffix == suffix and not path.is_dir():
                    path.unlink()
                    removed += (folder, path.name) not in fresh
        for drawing, text in made:
            drawing.write(out / "gds" / f"{drawing.name}.gds")
            (out / "netlist" / f"{drawing.name}.spice").write_text(text)
    except OSError as error:
        raise tech.RuleError(f"cannot write into {out}: {error.strerror}: "
                             f"{error.filename}") from None
    except RuntimeError as error:
        # klayout reports a GDS file it cannot open as a RuntimeError
        raise tech.RuleError(f"cannot write into {out}: {error}") from None
    return removed


def build(table_path, out):
    """Draw and netlist every cell; nothing is written when one fails."""
    made = draw(table_path)
    write(made, out)
    return [drawing.name for drawing, _ in made]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw and netlist a cell table.")
    parser.add_argument("table")
    parser.add_argument("--out", default="build")
    args = parser.parse_args(argv)
    try:
        made = draw(args.table)
        removed = write(made, args.out)
    except tech.RuleError as error:
        print(f"build: {error}", file=sys.stderr)
        return 1
    names = [drawing.name for drawing, _ in made]
    cells = f"{len(names)} cell" + ("s" if len(names) != 1 else "")
    stale = f"{removed} stale file" + ("s" if removed != 1 else "")
    print(f"build: {cells} in {args.out}, {stale} removed: {' '.join(names)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
