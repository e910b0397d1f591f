# ------------------------------------------------------------------
# netlist/__init__.py  Schematic netlists from the size tables
# ------------------------------------------------------------------
from pathlib import Path

import jinja2

from apposedpairs import tech

_ENVIRONMENT = jinja2.Environment(
    loader=jinja2.FileSystemLoader(Path(__file__).parent / "templates"),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
)

BULK = {"n": "VSS", "p": "VDD"}


def render(template, **values):
    return _ENVIRONMENT.get_template(template).render(**values)


def _number(value):
    return f"{value:g}"


def mos(entry):
    """Schematic of a MOS test instance: the device with its ring's supply as bulk."""
    info = tech.device(entry["device"])
    text = _ENVIRONMENT.get_template("mos.spice.j2").render(
        name=entry["name"], model=info["model"], w=_number(entry["w"]), l=_number(entry["l"]),
        nf=entry["nf"], bulk=BULK[info["polarity"]])
    return text


def pair(entry):
    """Schematic of a common-centroid pair: one instance a finger."""
    info = tech.device(entry["device"])
    fingers = 2 * "".join(entry["pattern"]).count("A")
    return _ENVIRONMENT.get_template("pair.spice.j2").render(
        name=entry["name"], model=info["model"], w=_number(entry["w"]), l=_number(entry["l"]),
        fingers=fingers)


def array(entry):
    """Schematic of an interdigitated array or current mirror: one instance a finger."""
    info = tech.device(entry["device"])
    diode = entry.get("diode", "")
    letters = sorted(set(entry["pattern"]))
    drains = {letter: "G" if letter == diode else f"D{letter}" for letter in letters}
    devices = [(letter, 2 * entry["pattern"].count(letter), drains[letter]) for letter in letters]
    bulk = BULK[info["polarity"]]
    ports = ["G", "S"] + [drains[letter] for letter in letters if letter != diode] + [bulk]
    return _ENVIRONMENT.get_template("array.spice.j2").render(
        name=entry["name"], model=info["model"], w=_number(entry["w"]), l=_number(entry["l"]),
        diode=diode, devices=devices, bulk=bulk, ports=ports)
