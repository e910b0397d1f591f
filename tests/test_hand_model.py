# ------------------------------------------------------------------
# tests/test_hand_model.py  Hand-model comparison and its decks
# ------------------------------------------------------------------
import statistics
from pathlib import Path

import pytest
from conftest import CASES

from apposedpairs.checks import hand_model
from apposedpairs.checks.hand_model import ComparisonError
from apposedpairs.sizing import gmid, opamp, spice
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


def fake_results(jobs, phase_low=0.3, progress=None):
    results = []
    for deck, folder in jobs:
        name = Path(folder).name
        if name.startswith("loop_"):
            assert "Cwire_" not in deck
            results.append({"ib_ua": 1.51, "gm1_us": 120.0, "phase_low": phase_low,
                            "ugb_mhz": 25.0, "pm_deg": 70.0})
        elif name.startswith("wired_"):
            # the allowance and plain resistors at the corner's R(T)
            assert "Cwire_fa fa VSS 8e-14" in deck and "\nRRc o1 cm " in deck
            results.append({"ib_ua": 1.40, "gm1_us": 110.0, "phase_low": phase_low,
                            "ugb_mhz": 27.0, "pm_deg": 63.0})
        elif name.startswith("p2_"):
            assert "RRc o1 cm" in deck
            results.append({"phase_low": 0.0, "p2_mhz": 44.0})
        else:
            results.append({"offset_mv": OFFSETS[int(name.split("_")[1]) - 1]})
    return results


@pytest.fixture
def fake_spice(monkeypatch):
    corners = {TT: {"name": TT, "process": "tt", "temp": 27, "params": {"vcm": 1.0}},
               FAST: {"name": FAST, "process": "ff", "temp": 125, "res": "low"}}
    monkeypatch.setattr(spice, "corners", lambda path=spice.LIMITS: corners)
    monkeypatch.setattr(spice, "header", lambda corner, seed=None: f"* header {corner['name']} {seed}")


def test_simulate_collects_figures(tmp_path, fake_spice, monkeypatch):
    monkeypatch.setattr(spice, "run_many", fake_results)
    simulated = hand_model.simulate(small_sizing(), SCHEMATIC.read_text(), tmp_path, samples=4)
    assert simulated["ib_ua"] == 1.51
    for corner in (TT, FAST):
        assert simulated[f"{corner}.p2_mhz"] == 44.0
        assert simulated[f"{corner}.pm_deg"] == 70.0
        assert simulated[f"{corner}.ugb_wired_mhz"] == 27.0
        assert simulated[f"{corner}.pm_wired_deg"] == 63.0
    assert simulated["offset_mv"] == pytest.approx(statistics.stdev(OFFSETS))


def test_simulate_wrong_probe_sense(tmp_path, fake_spice, monkeypatch):
    monkeypatch.setattr(spice, "run_many", lambda jobs, progress=None: fake_results(jobs, phase_low=180.0))
    with pytest.raises(ComparisonError, match="wrong sense"):
        hand_model.simulate(small_sizing(), SCHEMATIC.read_text(), tmp_path, samples=4)


def test_simulate_wired_wrong_probe_sense(tmp_path, fake_spice, monkeypatch):
    def results(jobs, progress=None):
        found = fake_results(jobs)
        for (_, folder), figures in zip(jobs, found):
            if Path(folder).name == f"wired_{FAST}":
                figures["phase_low"] = -179.0
        return found

    monkeypatch.setattr(spice, "run_many", results)
    with pytest.raises(ComparisonError, match=f"loop at {FAST} with the allowance .* wrong sense"):
        hand_model.simulate(small_sizing(), SCHEMATIC.read_text(), tmp_path, samples=4)


def test_simulate_wired_missing_measurement(tmp_path, fake_spice, monkeypatch):
    def results(jobs, progress=None):
        found = fake_results(jobs)
        for (_, folder), figures in zip(jobs, found):
            if Path(folder).name == f"wired_{TT}":
                del figures["pm_deg"]
        return found

    monkeypatch.setattr(spice, "run_many", results)
    with pytest.raises(spice.SpiceError, match=f"loop at {TT} with the allowance printed no pm_deg"):
        hand_model.simulate(small_sizing(), SCHEMATIC.read_text(), tmp_path, samples=4)


def test_simulate_missing_measurement(tmp_path, fake_spice, monkeypatch):
    def results(jobs, progress=None):
        found = fake_results(jobs)
        del found[0]["ugb_mhz"]
        return found

    monkeypatch.setattr(spice, "run_many", results)
    with pytest.raises(spice.SpiceError, match=f"loop at {TT} printed no ugb_mhz"):
        hand_model.simulate(small_sizing(), SCHEMATIC.read_text(), tmp_path, samples=4)


def test_simulate_counts_runs(tmp_path, fake_spice, monkeypatch, capsys):
    def results(jobs, progress=None):
        for done, (_, folder) in enumerate(jobs, 1):
            progress(done, len(jobs), Path(folder).name)
        return fake_results(jobs)

    monkeypatch.setattr(spice, "run_many", results)
    hand_model.simulate(small_sizing(), SCHEMATIC.read_text(), tmp_path, samples=4)
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == f"hand model: 1 of 10 runs done (loop_{TT})"
    assert lines[-1] == "hand model: 10 of 10 runs done (offset_4)"


@pytest.mark.parametrize("samples", [1, 0, -3])
def test_simulate_too_few_samples(tmp_path, fake_spice, monkeypatch, samples):
    monkeypatch.setattr(spice, "run_many", fake_results)
    with pytest.raises(ComparisonError, match="at least 2 samples"):
        hand_model.simulate(small_sizing(), SCHEMATIC.read_text(), tmp_path, samples=samples)


def test_simulate_two_samples(tmp_path, fake_spice, monkeypatch):
    monkeypatch.setattr(spice, "run_many", fake_results)
    simulated = hand_model.simulate(small_sizing(), SCHEMATIC.read_text(), tmp_path, samples=2)
    assert simulated["offset_mv"] == pytest.approx(statistics.stdev(OFFSETS[:2]))


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

@pytest.fixture
def no_sizing(monkeypatch):
    """The sizing must not be reached when an input is refused first."""
    def refuse(*args):
        raise AssertionError("the sizing was reached")
    monkeypatch.setattr(opamp, "size", refuse)


def run_main(capsys, *args):
    code = hand_model.main(list(args))
    captured = capsys.readouterr()
    return code, captured.out, captured.err


@pytest.mark.parametrize("case, message", [
    ("corners_no_tt.toml", f"has no corner {TT}"),
    ("corners_no_ff.toml", f"has no corner {FAST}"),
    ("corners_res_hi.toml", "res = 'hi'"),
    ("corners_temp_27c.toml", "temp = '27C', not a temperature"),
    ("corners_vdd_3300.toml", "vdd = 3300 V"),
    ("corners_binary.toml", "is not a text file"),
    ("corners_garbled.toml", "is not valid TOML"),
    ("corners_none.toml", "does not exist"),
])
def test_main_refuses_the_limits_file(capsys, no_sizing, case, message):
    code, out, err = run_main(capsys, "--limits", str(CASES / case), "--out", "/nonexistent")
    assert code == 1
    assert err.startswith("hand model: ") and message in err and case in err
    assert len(err.splitlines()) == 1 and "Traceback" not in err


def test_main_limits_file_is_a_directory(tmp_path, capsys, no_sizing):
    code, out, err = run_main(capsys, "--limits", str(tmp_path))
    assert code == 1
    assert err == f"hand model: limits file {tmp_path} is a directory\n"


@pytest.mark.parametrize("samples", ["1", "0", "-1"])
def test_main_too_few_samples(capsys, no_sizing, samples):
    code, out, err = run_main(capsys, "--samples", samples, "--limits", str(CASES / "corners_good.toml"))
    assert code == 1
    assert err == f"hand model: --samples = {int(samples)}; the offset sigma needs at least 2 samples\n"


@pytest.mark.parametrize("field, value", [("process", '"ss"'), ("temp", "85"), ("res", '"high"')])
def test_main_corner_unlike_the_sizing(tmp_path, capsys, no_sizing, field, value):
    text = (CASES / "corners_good.toml").read_text()
    start = text.index('name    = "ff_125_3v6"')
    line = next(line for line in text[start:].splitlines() if line.startswith(field))
    changed = text[:start] + text[start:].replace(line, f"{field:7s} = {value}", 1)
    if field == "res":
        changed = changed[:start] + changed[start:].replace('cap     = "low"', 'cap     = "high"', 1)
    limits = tmp_path / "limits.toml"
    limits.write_text(changed)
    code, out, err = run_main(capsys, "--limits", str(limits))
    assert code == 1
    assert f"corner {FAST} of {limits} gives" in err and "the sizing assumes ff, 125 and low" in err


def test_main_without_ngspice(tmp_path, capsys, monkeypatch):
    from apposedpairs.sizing import gmid
    monkeypatch.setattr(gmid, "NGSPICE", str(tmp_path / "bin" / "ngspice"))
    monkeypatch.setattr(gmid, "load", lambda folder: None)
    monkeypatch.setattr(opamp, "size", lambda tables: small_sizing())
    monkeypatch.setattr(opamp, "netlist", lambda sizing: SCHEMATIC.read_text())
    code, out, err = run_main(capsys, "--limits", str(CASES / "corners_good.toml"),
                              "--out", str(tmp_path / "out"), "--samples", "2")
    assert code == 1
    assert err == f"hand model: {tmp_path / 'bin' / 'ngspice'} is not installed\n"



def test_main_binary_tables(capsys):
    case = CASES / "corners_binary.toml"
    code, out, err = run_main(capsys, "--tables", str(case), "--limits", str(CASES / "corners_good.toml"))
    assert code == 1
    assert err.startswith("hand model: ") and str(case) in err and len(err.splitlines()) == 1


def test_unbracketed_root_in_the_sizing(tmp_path, capsys, monkeypatch):
    # macro raises a plain ValueError, which must end on one line, not a traceback
    def size(tables):
        raise ValueError("the function does not change sign between 1 and 2")

    monkeypatch.setattr(gmid, "load", lambda folder: None)
    monkeypatch.setattr(opamp, "size", size)
    code, out, err = run_main(capsys, "--out", str(tmp_path))
    assert (code, out) == (1, "")
    assert err == "hand model: the function does not change sign between 1 and 2\n"
