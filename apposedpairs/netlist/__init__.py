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
