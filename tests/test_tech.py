# ------------------------------------------------------------------
# tests/test_tech.py  Rule table, upper bounds, grid helpers and device lookup
# ------------------------------------------------------------------
import math
import os
import re
import tomllib
from pathlib import Path

import pytest

from apposedpairs import tech
from apposedpairs.sizing import opamp
from conftest import ROOT


def test_rule_values():
    assert tech.rule("gate.l_min") == 0.5
    assert tech.rule("gate.w_min") == 0.42
    assert tech.RULES["gate.l_min"][1] == "poly.1b"


def test_lengths_on_grid():
    # the m*.area rules are areas in um2, so they are left out
    lengths = {name: value for name, (value, _) in tech.RULES.items() if not name.endswith(".area")}
    assert [name for name, value in lengths.items() if not tech.on_grid(value)] == []


def test_error_is_value_error():
    assert issubclass(tech.RuleError, ValueError)


@pytest.mark.parametrize("value, snapped, rounded_up", [
    (1.0,   1.0,   1.0),
    (1.003, 1.005, 1.005),
    (1.001, 1.0,   1.005),
    (0.42,  0.42,  0.42),
])
def test_snap_and_up(value, snapped, rounded_up):
    assert tech.snap(value) == snapped
    assert tech.up(value) == rounded_up


@pytest.mark.parametrize("value, expected", [
    (0.42, True), (0.415, True), (0.5, True), (1.003, False), (0.0001, False),
])
def test_on_grid(value, expected):
    assert tech.on_grid(value) is expected


def test_check_grid_names_rule():
    tech.check_grid("w", 1.005)
    with pytest.raises(tech.RuleError, match=r"w = 1\.003 .*x\.1b"):
        tech.check_grid("w", 1.003)


def test_check_min_names_rule():
    tech.check_min("l", 0.5, "gate.l_min")
    with pytest.raises(tech.RuleError, match=r"l = 0\.495 um is below 0\.5 um \(poly\.1b\)"):
        tech.check_min("l", 0.495, "gate.l_min")


def test_device_lookup():
    assert tech.device("pfet_g5v0d10v5")["polarity"] == "p"
    assert tech.device("nfet_g5v0d10v5")["model"] == "sky130_fd_pr__nfet_g5v0d10v5"
    with pytest.raises(tech.RuleError, match="unknown device 'nokit_fet'.*known devices"):
        tech.device("nokit_fet")


# ------------------------------------------------------------------
# Upper bounds
# ------------------------------------------------------------------

def test_bound_values():
    assert tech.rule("gate.w_max") == 100.0 and tech.rule("gate.l_max") == 100.0
    assert tech.rule("xres.w_max") == 5.73 and tech.rule("xres.l_max") == 500.0
    assert tech.COUNTS["row.fingers_max"][0] == 220
    assert tech.COUNTS["xres.units_max"][0] == 200
    assert tech.COUNTS["xres.dummies_max"][0] == 2
    assert tech.COUNTS["capm.units_max"][0] == 400
    assert all(isinstance(value, int) and value > 0 and source
               for value, source in tech.COUNTS.values())


def test_check_max_names_rule():
    tech.check_max("w", 100.0, "gate.w_max")
    with pytest.raises(tech.RuleError, match=r"w = 100\.005 um is above 100\.0 um \(wmax of"):
        tech.check_max("w", 100.005, "gate.w_max")


@pytest.mark.parametrize("value", [0.42, 100.0, 1, 100])
def test_check_size_at_limits(value):
    tech.check_size("w", value, "gate.w_min", "gate.w_max")


@pytest.mark.parametrize("value, message", [
    (0.415,          r"w = 0\.415 um is below 0\.42 um"),
    (100.005,        r"w = 100\.005 um is above 100\.0 um"),
    (2000,           r"w = 2000 um is above 100\.0 um"),
    (1.003,          r"w = 1\.003 um is off the 5 nm grid"),
    (math.nan,       r"w = nan is not a number of um"),
    (math.inf,       r"w = inf is not a number of um"),
    (-math.inf,      r"w = -inf is not a number of um"),
    ("1",            r"w = '1' is not a number of um"),
    (True,           r"w = True is not a number of um"),
    (None,           r"w = None is not a number of um"),
])
def test_check_size_refuses(value, message):
    with pytest.raises(tech.RuleError, match=message):
        tech.check_size("w", value, "gate.w_min", "gate.w_max")


def test_check_count():
    tech.check_count("units", 200, "xres.units_max", "strips")
    with pytest.raises(tech.RuleError, match=r"units = 201 is above 200 strips \(200 strips of"):
        tech.check_count("units", 201, "xres.units_max", "strips")


def test_op_amp_fits_the_bounds():
    sizes = tomllib.loads((ROOT / "apposedpairs" / "sizing" / "opamp.sizes.toml").read_text())
    devices = sizes["devices"].values()
    assert max(device["w"] for device in devices) <= tech.rule("gate.w_max")
    assert max(device["l"] for device in devices) <= tech.rule("gate.l_max")
    assert max(device["fingers"] for device in devices) <= tech.COUNTS["row.fingers_max"][0]
    passives = sizes["passives"]
    assert max(passives["rc_length_um"], passives["rbias_length_um"]) <= tech.rule("xres.l_max")
    assert passives["cc_unit_um"] <= tech.rule("capm.side_max")
    assert opamp.RESISTOR_W <= tech.rule("xres.w_max")
    assert tech.xres_model(opamp.RESISTOR_W) in tech.XRES_MODELS.values()


def test_sizing_searches_up_to_the_longest_strip():
    longest = tech.rule("xres.l_max")
    value = opamp.resistor_value(longest)
    assert opamp.resistor_length(value * 0.999) <= longest
    with pytest.raises(opamp.SizingError, match=f"over {longest} um"):
        opamp.resistor_length(value * 1.001)


def test_test_cells_fit_the_counts():
    table = tomllib.loads((ROOT / "cells" / "primitives.toml").read_text())
    rbias = next(entry for entry in table["resistor"] if entry["name"] == "rbias_4s")
    assert rbias["units"] <= tech.COUNTS["xres.units_max"][0]
    places = max(len(entry["pattern"]) * len(entry["pattern"][0]) for entry in table["capacitor"])
    assert places <= tech.COUNTS["capm.units_max"][0]


# ------------------------------------------------------------------
# res_xhigh_po fixed widths
# ------------------------------------------------------------------

FIXED = "the kit models res_xhigh_po at 0.35, 0.69, 1.41, 2.85, 5.73 um only"


@pytest.mark.parametrize("w, model", [
    (0.35, "sky130_fd_pr__res_xhigh_po_0p35"),
    (0.69, "sky130_fd_pr__res_xhigh_po_0p69"),
    (1.41, "sky130_fd_pr__res_xhigh_po_1p41"),
    (2.85, "sky130_fd_pr__res_xhigh_po_2p85"),
    (5.73, "sky130_fd_pr__res_xhigh_po_5p73"),
])
def test_xres_model(w, model):
    assert tech.xres_model(w) == model
    assert tech.xres_model(w + 5e-10) == model
    assert tech.xres_model(w - 5e-10) == model


def test_xres_widths_inside_the_rules():
    widths = sorted(tech.XRES_MODELS)
    assert widths == [0.35, 0.69, 1.41, 2.85, 5.73]
    assert widths[0] == tech.rule("xres.w_min") and widths[-1] == tech.rule("xres.w_max")
    assert all(tech.on_grid(width) for width in widths)


def test_xres_models_in_the_kit():
    # each width-specific subcircuit calls the generic device at its width,
    # and Magic extracts a strip within 10 nm of that width as it
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech"
    library = (kit / "combined" / "rescap" / "sky130_fd_pr__model__res.model.spice").read_text()
    magic = " ".join((kit / "magic" / "sky130A.tech").read_text().replace("\\\n", " ").split())
    for width, model in tech.XRES_MODELS.items():
        body = re.search(rf"^\.subckt {model} r0 r1 sub mult=1 l=1\n(.*?)^\.ends {model}$",
                         library, re.M | re.S)
        assert body and body[1].split() == ["x0", "r0", "r1", "sub", "sky130_fd_pr__res_xhigh_po",
                                            "l=l", f"w={width:g}", "mult=mult"], model
        window = f"w>{width - 0.01:.2f} w<{width + 0.01:.2f}"
        assert f"device rsubcircuit {model} uhrpoly xpc nwell,pwell,space/w error {window}" in magic


@pytest.mark.parametrize("w", [1.40, 1.42, 1.0, 1, 0.0, -1.41, 1.41 + 2e-9, 1.41 - 2e-9, 141])
def test_xres_model_refuses_other_widths(w):
    message = f"w = {w} um is not a fixed width of res_xhigh_po ({FIXED})"
    with pytest.raises(tech.RuleError, match=f"^{re.escape(message)}$"):
        tech.xres_model(w)


def test_xres_refusal_names_w():
    with pytest.raises(tech.RuleError) as refusal:
        tech.xres_model(1.40)
    assert str(refusal.value) == ("w = 1.4 um is not a fixed width of res_xhigh_po "
                                  "(the kit models res_xhigh_po at 0.35, 0.69, 1.41, 2.85, 5.73 um only)")


@pytest.mark.parametrize("w, shown", [
    ("1.41",     "'1.41'"),
    (True,       "True"),
    (None,       "None"),
    (math.nan,   "nan"),
    (math.inf,   "inf"),
    (-math.inf,  "-inf"),
    ([1.41],     "[1.41]"),
])
def test_xres_model_refuses_garbled(w, shown):
    with pytest.raises(tech.RuleError, match=rf"^w = {re.escape(shown)} is not a number of um "
                                              rf"\({re.escape(FIXED)}\)$"):
        tech.xres_model(w)


# ------------------------------------------------------------------
# Model temperature range
# ------------------------------------------------------------------

def test_temperature_range_spans_the_locked_corners():
    low, high, source = tech.TEMPERATURE
    corners = tomllib.loads((ROOT / "signoff" / "opamp.limits.toml").read_text())["corner"]
    temps = [corner["temp"] for corner in corners]
    assert (min(temps), max(temps)) == (low, high) == (-40.0, 125.0)
    assert source


@pytest.mark.parametrize("value", [-40, -40.0, -39.99, 27, 124.99, 125, 125.0])
def test_check_temperature_inside(value):
    assert tech.check_temperature("temp", value) == value


@pytest.mark.parametrize("value, message", [
    (-40.01,     r"temp = -40\.01 C is outside -40 to 125 C \(the span of the locked corners"),
    (125.01,     r"temp = 125\.01 C is outside -40 to 125 C"),
    (150,        r"temp = 150 C is outside"),
    (-273.15,    r"temp = -273\.15 C is outside"),
    (math.nan,   r"temp = nan is not a temperature in C"),
    (math.inf,   r"temp = inf is not a temperature in C"),
    ("27",       r"temp = '27' is not a temperature in C"),
    (True,       r"temp = True is not a temperature in C"),
    (None,       r"temp = None is not a temperature in C"),
])
def test_check_temperature_refuses(value, message):
    with pytest.raises(tech.RuleError, match=f"^{message}"):
        tech.check_temperature("temp", value)


def test_check_range_off_the_grid():
    tech.check_range("l", 0.5123, "xres.l_min", "xres.l_max")
    with pytest.raises(tech.RuleError, match=r"l = 0\.5123 um is off the 5 nm grid"):
        tech.check_size("l", 0.5123, "xres.l_min", "xres.l_max")
    with pytest.raises(tech.RuleError, match=r"l = 0\.5099 um is below 0\.51 um"):
        tech.check_range("l", 0.5099, "xres.l_min", "xres.l_max")
