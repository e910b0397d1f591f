# ------------------------------------------------------------------
# tests/test_hand_model.py  Hand-model comparison and its decks
# ------------------------------------------------------------------
import statistics
from pathlib import Path

import pytest

from apposedpairs.checks import hand_model
from apposedpairs.checks.hand_model import ComparisonError
from apposedpairs.sizing import opamp, spice
from apposedpairs.sizing.opamp import FAST, TT, Device, Sizing

SCHEMATIC = Path(opamp.__file__).parent / "opamp.spice"

# figure, simulated value near the size table's, relative tolerance
FIGURES = [
    ("ib_ua",               1.5,   0.10),
    ("tt_27_3v3.gm1_us",    118.4, 0.10),
    ("ff_125_3v6.p2_mhz",   43.15, 0.30),
    ("tt_27_3v3.ugb_mhz",   24.71, 0.20),
    ("offset_mv",           1.748, 0.40),
]
PM = "ff_125_3v6.pm_deg"


# ------------------------------------------------------------------
# Tolerances
# ------------------------------------------------------------------

@pytest.mark.parametrize("figure, simulated, tolerance", FIGURES)
@pytest.mark.parametrize("sign", [1, -1])
def test_relative_tolerance_edges(figure, simulated, tolerance, sign):
    inside = hand_model.compare(figure, simulated * (1 + sign * 0.999 * tolerance), simulated)
    outside = hand_model.compare(figure, simulated * (1 + sign * 1.001 * tolerance), simulated)
    assert inside.passed
    assert not outside.passed
    assert inside.error == pytest.approx(sign * 0.999 * tolerance, rel=1e-9)


@pytest.mark.parametrize("hand, passed", [(75.9, True), (76.1, False), (56.1, True), (55.9, False)])
def test_phase_margin_tolerance_edges(hand, passed):
    row = hand_model.compare(PM, hand, 66.0)
    assert row.kind == "abs"
    assert row.error == pytest.approx(hand - 66.0)
    assert row.passed is passed


@pytest.mark.parametrize("figure, simulated", [(name, value) for name, value, _ in FIGURES])
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_factor_of_two_fails(figure, simulated, factor):
    assert not hand_model.compare(figure, factor * simulated, simulated).passed


@pytest.mark.parametrize("hand, simulated", [(64.0, 32.0), (32.0, 64.0), (16.0, 32.0)])
def test_phase_margin_factor_of_two_fails(hand, simulated):
    assert not hand_model.compare(PM, hand, simulated).passed


def test_negative_phase_margin_is_compared():
    assert hand_model.compare(PM, -3.0, -5.0).passed
    assert not hand_model.compare(PM, 6.0, -5.0).passed


@pytest.mark.parametrize("simulated", [0.0, -118.4])
def test_non_positive_simulation(simulated):
    with pytest.raises(ComparisonError, match="not a positive value"):
        hand_model.compare("tt_27_3v3.gm1_us", 118.4, simulated)


@pytest.mark.parametrize("hand, simulated", [(float("nan"), 118.4), (118.4, float("nan")),
                                             (118.4, float("inf"))])
def test_not_a_number_fails(hand, simulated):
    assert not hand_model.compare("tt_27_3v3.gm1_us", hand, simulated).passed


def test_unsimulated_figure():
    with pytest.raises(ComparisonError, match="was not simulated"):
        hand_model.compare("tt_27_3v3.ugb_mhz", 24.71, None)


@pytest.mark.parametrize("figure", ["tt_27_3v3.slew_vus", "gm1", "gm1_us.tt_27_3v3"])
def test_unknown_figure(figure):
    with pytest.raises(ComparisonError, match="no tolerance"):
        hand_model.compare(figure, 1.0, 1.0)


# ------------------------------------------------------------------
# Rows and report
# ------------------------------------------------------------------

HAND = {"ib_ua": 1.5, "offset_mv": 1.748, f"{TT}.gm1_us": 118.4, f"{TT}.pm_deg": 81.15}


def test_rows_in_figure_order():
    simulated = {**HAND, f"{TT}.gm1_us": 150.0, f"{FAST}.gm1_us": 138.1}
    table = hand_model.rows(HAND, simulated)
    assert [row.figure for row in table] == sorted(HAND)
    assert [row.passed for row in table] == [True, True, False, True]


def test_rows_with_a_figure_not_simulated():
    simulated = {name: value for name, value in HAND.items() if name != f"{TT}.pm_deg"}
    with pytest.raises(ComparisonError, match=f"not simulated: {TT}.pm_deg"):
        hand_model.rows(HAND, simulated)


def test_report():
    table = hand_model.rows(HAND, {**HAND, f"{TT}.gm1_us": 150.0})
    lines = hand_model.report(table).splitlines()
    assert len(lines) == len(HAND) + 1
    failed = next(line for line in lines if line.startswith(f"{TT}.gm1_us"))
    assert failed.endswith("FAIL")
    assert "-21.1%" in failed and "10%" in failed
    assert sum(line.endswith("pass") for line in lines) == 3


# ------------------------------------------------------------------
# Second-pole deck
# ------------------------------------------------------------------

def test_second_pole_netlist():
    text = SCHEMATIC.read_text()
    changed = hand_model._second_pole_netlist(text, 1 / 593e-6)
    assert ".subckt opamp VDD VSS INP INN OUT o1\n" in changed
    assert [line for line in changed.splitlines() if line.startswith("RRc")] == ["RRc o1 cm 1686.34"]
    assert "XRc" not in changed

    # every other line untouched
    before = [line for line in text.splitlines() if not line.startswith((".subckt", "XRc"))]
    after = [line for line in changed.splitlines() if not line.startswith((".subckt", "RRc"))]
    assert before == after


def test_second_pole_netlist_without_rc():
    text = "\n".join(line for line in SCHEMATIC.read_text().splitlines() if not line.startswith("XRc"))
    with pytest.raises(ComparisonError, match="no single Rc"):
        hand_model._second_pole_netlist(text, 1686.0)


def test_second_pole_netlist_with_two_rc():
    text = SCHEMATIC.read_text().replace("\nXRc ", "\nXRc o1 cm VSS r w=1 l=1\nXRc ", 1)
    with pytest.raises(ComparisonError, match="no single Rc"):
        hand_model._second_pole_netlist(text, 1686.0)


def test_second_pole_netlist_without_the_port_line():
    text = SCHEMATIC.read_text().replace(".subckt opamp VDD VSS INP INN OUT",
                                         ".subckt opamp VDD VSS INN INP OUT", 1)
    with pytest.raises(ComparisonError):
        hand_model._second_pole_netlist(text, 1686.0)


# ------------------------------------------------------------------
# Simulation through a fake ngspice
# ------------------------------------------------------------------

OFFSETS = [1.2, -0.4, 2.5, -1.9]


def small_sizing():
    devices = {"MB1": Device(opamp.PFET, 6.0, 2.0, 3), "M3": Device(opamp.PFET, 6.0, 2.0, 16)}
    figures = {f"model_{corner}": {"gm": {"M9": 593e-6}} for corner in (TT, FAST)}
    return Sizing(devices=devices, figures=figures)


def fake_results(jobs, phase_low=0.3):
    results = []
    for deck, folder in jobs:
        name = Path(folder).name
        if name.startswith("loop_"):
            results.append({"ib_ua": 1.51, "gm1_us": 120.0, "phase_low": phase_low,
                            "ugb_mhz": 25.0, "pm_deg": 70.0})
        elif name.startswith("p2_"):
            assert "RRc o1 cm" in deck
            results.append({"phase_low": 0.0, "p2_mhz": 44.0})
        else:
            results.append({"offset_mv": OFFSETS[int(name.split("_")[1]) - 1]})
    return results


@pytest.fixture
def fake_spice(monkeypatch):
    corners = {TT: {"name": TT, "params": {"vcm": 1.0}}, FAST: {"name": FAST}}
    monkeypatch.setattr(spice, "corners", lambda: corners)
    monkeypatch.setattr(spice, "header", lambda corner, seed=None: f"* header {corner['name']} {seed}")


def test_simulate_collects_figures(tmp_path, fake_spice, monkeypatch):
    monkeypatch.setattr(spice, "run_many", fake_results)
    simulated = hand_model.simulate(small_sizing(), SCHEMATIC.read_text(), tmp_path, samples=4)
    assert simulated["ib_ua"] == 1.51
    for corner in (TT, FAST):
        assert simulated[f"{corner}.p2_mhz"] == 44.0
        assert simulated[f"{corner}.pm_deg"] == 70.0
    assert simulated["offset_mv"] == pytest.approx(statistics.stdev(OFFSETS))


def test_simulate_wrong_probe_sense(tmp_path, fake_spice, monkeypatch):
    monkeypatch.setattr(spice, "run_many", lambda jobs: fake_results(jobs, phase_low=180.0))
    with pytest.raises(ComparisonError, match="wrong sense"):
        hand_model.simulate(small_sizing(), SCHEMATIC.read_text(), tmp_path, samples=4)


def test_simulate_missing_measurement(tmp_path, fake_spice, monkeypatch):
    def results(jobs):
        found = fake_results(jobs)
        del found[0]["ugb_mhz"]
        return found

    monkeypatch.setattr(spice, "run_many", results)
    with pytest.raises(spice.SpiceError, match=f"loop at {TT} printed no ugb_mhz"):
        hand_model.simulate(small_sizing(), SCHEMATIC.read_text(), tmp_path, samples=4)
