# ------------------------------------------------------------------
# tests/test_netlist.py  Schematic netlists of devices and pairs
# ------------------------------------------------------------------
import tomllib

import jinja2
import pytest

from apposedpairs import netlist, tech
from conftest import CASES, ROOT

TABLES = [tomllib.loads(path.read_text())
          for path in (ROOT / "cells" / "primitives.toml", CASES / "good.toml")]
MOS = [entry for table in TABLES for entry in table.get("mos", [])]
PAIRS = [entry for table in TABLES for entry in table.get("pair", [])]


def devices(text, prefix):
    return [line.split() for line in text.splitlines() if line.startswith(prefix)]


def subckt(text):
    return next(line.split() for line in text.splitlines() if line.startswith(".subckt"))


@pytest.mark.parametrize("entry", MOS, ids=lambda entry: entry["name"])
def test_mos(entry):
    text = netlist.mos(entry)
    bulk = "VSS" if entry["device"].startswith("nfet") else "VDD"
    model = tech.device(entry["device"])["model"]
    assert subckt(text) == [".subckt", entry["name"], "D", "G", "S", bulk]
    lines = devices(text, "X")
    assert len(lines) == entry["nf"]
    for line in lines:
        assert line[1:6] == ["D", "G", "S", bulk, model]
        assert float(line[6].removeprefix("w=")) == entry["w"]
        assert float(line[7].removeprefix("l=")) == entry["l"]
    assert len({line[0] for line in lines}) == len(lines)
    assert text.rstrip().splitlines()[-1] == f".ends {entry['name']}"


@pytest.mark.parametrize("entry", PAIRS, ids=lambda entry: entry["name"])
def test_pair(entry):
    text = netlist.pair(entry)
    model = tech.device(entry["device"])["model"]
    fingers = 2 * "".join(entry["pattern"]).count("A")
    assert subckt(text) == [".subckt", entry["name"], "INP", "INN", "DA", "DB", "S", "VDD"]
    side_a = devices(text, "XA")
    side_b = devices(text, "XB")
    assert len(side_a) == len(side_b) == fingers
    assert all(line[1:6] == ["DA", "INP", "S", "VDD", model] for line in side_a)
    assert all(line[1:6] == ["DB", "INN", "S", "VDD", model] for line in side_b)
    for line in side_a + side_b:
        assert float(line[6].removeprefix("w=")) == entry["w"]
        assert float(line[7].removeprefix("l=")) == entry["l"]


@pytest.mark.parametrize("entry, render", [(MOS[0], netlist.mos), (PAIRS[0], netlist.pair)])
def test_header(entry, render):
    first = render(entry).splitlines()[0]
    assert first.startswith(f"* {entry['name']}")
    assert "generated" in first


def test_pair_w6_l2_u8_fingers():
    entry = next(entry for entry in PAIRS if entry["name"] == "pair_w6_l2_u8")
    text = netlist.pair(entry)
    assert len(devices(text, "XA")) == 16
    assert "16 fingers a side" in text


def test_number_format():
    entry = {"name": "cell", "device": "pfet_g5v0d10v5", "w": 0.42, "l": 2.0, "nf": 1}
    assert devices(netlist.mos(entry), "X")[0][6:] == ["w=0.42", "l=2"]


def test_unknown_device():
    entry = {"name": "cell", "device": "nokit_fet", "w": 1.0, "l": 0.5, "nf": 1}
    with pytest.raises(tech.RuleError, match="unknown device 'nokit_fet'"):
        netlist.mos(entry)


def test_missing_value():
    entry = {"name": "cell", "device": "nfet_g5v0d10v5", "w": 1.0, "l": 0.5}
    with pytest.raises((KeyError, jinja2.UndefinedError)):
        netlist.mos(entry)
