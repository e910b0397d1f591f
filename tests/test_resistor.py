# ------------------------------------------------------------------
# tests/test_resistor.py  res_xhigh_po temperature ratio and value
# ------------------------------------------------------------------
import shutil

import pytest

from apposedpairs import tech
from apposedpairs.sizing import resistor
from apposedpairs.sizing.resistor import ModelError

KIT_FILES = [resistor.MODELS, *resistor.PARAMETERS.values()]
BODY_TC1 = "tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs}"

# Hand figures of the body at the typical corner
TC1 = -1.47e-3 - 5e-7 * 2000      # -2.47e-3
TC2 = 2.7e-6
TNOM = 25


@pytest.fixture
def kit_copy(tmp_path):
    """The kit's resistor files, copied where a test may edit them."""
    directory = tmp_path / resistor.KIT_DIRECTORY
    directory.mkdir(parents=True)
    for name in KIT_FILES:
        shutil.copy(resistor.kit_directory() / name, directory / name)
    return tmp_path, directory


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# ------------------------------------------------------------------
# Coefficients
# ------------------------------------------------------------------

def test_body_ratio_hand_points():
    # 125 C: 1 - 2.47e-3 * 100 + 2.7e-6 * 100**2 = 1 - 0.247 + 0.027        = 0.780
    # -40 C: 1 + 2.47e-3 * 65  + 2.7e-6 * 65**2  = 1 + 0.16055 + 0.0114075 = 1.1719575
    hot = 1 + TC1 * (125 - TNOM) + TC2 * (125 - TNOM) ** 2
    cold = 1 + TC1 * (-40 - TNOM) + TC2 * (-40 - TNOM) ** 2
    assert hot == pytest.approx(0.780, abs=1e-9)
    assert cold == pytest.approx(1.1719575, abs=1e-9)
    assert resistor.ratio(125) == pytest.approx(hot, abs=1e-6)
    assert resistor.ratio(-40) == pytest.approx(cold, abs=1e-6)
    assert resistor.ratio(25) == 1


def test_kit_coefficients():
    body = resistor.coefficients(resistor.BODY)
    head = resistor.coefficients(resistor.HEAD)
    assert (body.tc1, body.tc2, body.tnom) == pytest.approx((TC1, TC2, TNOM))
    assert (head.tc1, head.tc2, head.tnom) == pytest.approx((-4.3e-4, -1.3e-5, 25))


@pytest.mark.parametrize("corner, rs, hot", [
    ("typ",  2000, 0.780),
    ("high", 2300, 1 - 2.62e-3 * 100 + 0.027),
    ("low",  1700, 1 - 2.32e-3 * 100 + 0.027),
])
def test_sheet_resistance_sets_tc1(corner, rs, hot):
    assert resistor.sheet_resistance(corner) == rs
    assert resistor.ratio(125, rs=rs) == pytest.approx(hot, abs=1e-9)


# ------------------------------------------------------------------
# Whole resistor
# ------------------------------------------------------------------

def test_against_ngspice():
    # ngspice 45 at tt, 1.41 x 10 um, 27 C: 14.820 kohm with 10 mV
    # across and 14.804 kohm with 1 V.  At -40 and 125 C it read 14.816
    # and 14.796 kohm with 10 mV, the heads' coefficients alone.
    head, body = resistor.head_and_body(10, 1.41)
    heads = resistor.coefficients(resistor.HEAD)
    assert 2 * head + body == pytest.approx(14.820e3, rel=0.001)
    assert 2 * head * heads.ratio(-40) + body == pytest.approx(14.816e3, rel=0.0002)
    assert 2 * head * heads.ratio(125) + body == pytest.approx(14.796e3, rel=0.0002)
    assert resistor.resistance(10, 1.41, 27) == pytest.approx(14.80e3, rel=0.02)


def test_resistance_at_temperature():
    head, body = resistor.head_and_body(10, 1.41)
    hot = resistor.resistance(10, 1.41, 125)
    head_hot = 1 - 4.3e-4 * 100 - 1.3e-5 * 100 ** 2
    assert hot == pytest.approx(2 * head * head_hot + 0.780 * body, rel=1e-9)
    assert hot / (2 * head + body) == pytest.approx(0.78, abs=0.005)


def test_high_corner_scales_heads():
    typical = resistor.head_and_body(10, 1.41, "typ")
    high = resistor.head_and_body(10, 1.41, "high")
    assert high[0] / typical[0] == pytest.approx(1.125)
    assert high[1] / typical[1] == pytest.approx(2300 / 2000)


def test_narrow_width_crowding():
    # weff = 0.35 - 0.056 - 0.0672 * (0.69 - 0.35) = 0.271152
    head, body = resistor.head_and_body(10, 0.35)
    assert body == pytest.approx(2000 * (10 - 0.0592) / 0.271152, rel=1e-9)


# ------------------------------------------------------------------
# Kit files
# ------------------------------------------------------------------

def test_copy_found_through_pdk_root(kit_copy, monkeypatch):
    root, directory = kit_copy
    edit(directory / resistor.MODELS, "tc2 = 2.7e-6", "tc2 = 0")
    monkeypatch.setenv("PDK_ROOT", str(root))
    assert resistor.ratio(125) == pytest.approx(1 + TC1 * 100, abs=1e-9)


def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ModelError, match="PDK_ROOT is not set"):
        resistor.ratio(125)


def test_missing_model_file(kit_copy):
    _, directory = kit_copy
    (directory / resistor.MODELS).unlink()
    with pytest.raises(ModelError, match="models_resistors.spice does not exist"):
        resistor.ratio(125, directory=directory)


def test_missing_parameter_file(kit_copy):
    _, directory = kit_copy
    (directory / "parameters_res_high.spice").unlink()
    with pytest.raises(ModelError, match="parameters_res_high.spice does not exist"):
        resistor.resistance(10, 1.41, 27, corner="high", directory=directory)


@pytest.mark.parametrize("garbled, message", [
    ("tc1 = {-1.47e-3-5e-7*}",                                   "cannot evaluate tc1 of resbody"),
    ("tc1 = {-1.47e-3-5e-7*sw_nokit_rs}",                         "sw_nokit_rs is not defined"),
    ("tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs",     "gives no tc1 for .model resbody"),
    ("tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs[0]}", "cannot evaluate tc1 of resbody"),
])
def test_garbled_coefficient(kit_copy, garbled, message):
    _, directory = kit_copy
    edit(directory / resistor.MODELS, BODY_TC1, garbled)
    with pytest.raises(ModelError, match=message):
        resistor.ratio(125, directory=directory)


def test_garbled_sheet_resistance(kit_copy):
    _, directory = kit_copy
    edit(directory / "parameters_res_nom.spice",
         "sw_sky130_fd_pr__res_xhigh_po_rs = {2000.0+corner_factor*0.0}",
         "sw_sky130_fd_pr__res_xhigh_po_rs = {2000.0+corner_factor*}")
    with pytest.raises(ModelError, match="cannot evaluate sw_sky130_fd_pr__res_xhigh_po_rs"):
        resistor.ratio(125, directory=directory)


def test_missing_subckt(kit_copy):
    _, directory = kit_copy
    edit(directory / resistor.MODELS, ".subckt  sky130_fd_pr__res_xhigh_po ",
         ".subckt  nokit_res_xhigh_po ")
    with pytest.raises(ModelError, match="no complete subckt sky130_fd_pr__res_xhigh_po"):
        resistor.head_and_body(10, 1.41, directory=directory)


# ------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------

@pytest.mark.parametrize("call, message", [
    (lambda: resistor.resistance(10, 1.41, 27, corner="nokit"), "unknown corner 'nokit'"),
    (lambda: resistor.resistance(0, 1.41, 27),                  "length = 0 um"),
    (lambda: resistor.resistance(10, -1, 27),                   "width = -1 um"),
    (lambda: resistor.ratio(float("nan")),                      "temp_c = nan"),
    (lambda: resistor.ratio(-300),                              "temp_c = -300"),
])
def test_bad_input(call, message):
    with pytest.raises(ValueError, match=message):
        call()


def test_no_body_left(kit_copy):
    _, directory = kit_copy
    edit(directory / resistor.MODELS, "leff = {l-0.0592}", "leff = {l-10}")
    with pytest.raises(ValueError, match="length = 1 um leaves no body"):
        resistor.head_and_body(1, 1.41, directory=directory)


# ------------------------------------------------------------------
# Temperature and length bounds
# ------------------------------------------------------------------

RANGE = r"is outside -40 to 125 C \(the span of the locked corners"


@pytest.mark.parametrize("temp", [1000, 300, 125.01, -40.01, -100])
def test_ratio_outside_the_model_range(temp):
    with pytest.raises(tech.RuleError, match=f"^temp_c = {temp:g} C {RANGE}"):
        resistor.ratio(temp)
    with pytest.raises(tech.RuleError, match=f"^temp_c = {temp:g} C {RANGE}"):
        resistor.resistance(10, 1.41, temp)


@pytest.mark.parametrize("temp", [125, -40, 124.99, -39.99])
def test_ratio_inside_the_model_range(temp):
    assert 0.7 < resistor.ratio(temp) < 1.2
    assert resistor.resistance(10, 1.41, temp) > 0


def test_temperature_range_from_the_technology_module(monkeypatch):
    monkeypatch.setattr(tech, "TEMPERATURE", (0.0, 100.0, "nokit range"))
    assert resistor.ratio(100) == pytest.approx(1 + TC1 * 75 + TC2 * 75 ** 2)
    with pytest.raises(tech.RuleError, match=r"temp_c = 100\.01 C is outside 0 to 100 C \(nokit range\)"):
        resistor.ratio(100.01)


@pytest.mark.parametrize("length, message", [
    (0.2,     r"length = 0\.2 um is below 0\.51 um \(poly\.1a for P\+ poly resistors"),
    (0.5,     r"length = 0\.5 um is below 0\.51 um"),
    (0.509,   r"length = 0\.509 um is below 0\.51 um"),
    (500.001, r"length = 500\.001 um is above 500\.0 um \(longest body"),
    (0.05,    r"length = 0\.05 um is below 0\.51 um"),
    (True,    r"length = True is not a number of um"),
])
def test_length_outside_the_rules(length, message):
    with pytest.raises(tech.RuleError, match=message):
        resistor.head_and_body(length, 1.41)
    with pytest.raises(tech.RuleError, match=message):
        resistor.resistance(length, 1.41, 27)


@pytest.mark.parametrize("length", [0.51, 0.5125, 500.0])
def test_length_inside_the_rules(length):
    head, body = resistor.head_and_body(length, 1.41)
    assert head > 0 and body > 0


def test_length_bound_from_the_technology_module(monkeypatch):
    monkeypatch.setitem(tech.RULES, "xres.l_min", (1.0, "nokit rule"))
    resistor.head_and_body(1.0, 1.41)
    with pytest.raises(tech.RuleError, match=r"length = 0\.99 um is below 1\.0 um \(nokit rule\)"):
        resistor.head_and_body(0.99, 1.41)
