# ------------------------------------------------------------------
# tests/test_bias_corners.py  Bias corner report, limit and inputs
# ------------------------------------------------------------------
import math
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest
from conftest import CASES, ROOT

from apposedpairs.sizing import bias_corners, gmid, opamp, spice
from apposedpairs.sizing.bias_corners import LimitError
from apposedpairs.sizing.opamp import FAST, SLOW, TT, Device, Sizing

SCHEMATIC = Path(opamp.__file__).parent / "opamp.spice"
SIZES = Path(opamp.__file__).parent / "opamp.sizes.toml"
CORE_FINGERS = tomllib.loads(SIZES.read_text())["devices"]["MB1"]["fingers"]
DOCUMENT = ROOT / "doc" / "bias_corners.rst"
GOOD = CASES / "corners_good.toml"
COMMAND = "python3 -m apposedpairs.sizing.bias_corners"


def document_rows(path=DOCUMENT):
    """Rows of the committed report's table: name and six figures."""
    lines = path.read_text().splitlines()
    start = lines.index("     - M4b VSD (V)") + 1
    rows = []
    for index in range(start, len(lines), 7):
        if not lines[index].startswith("   * - "):
            break
        cells = [line.split("- ", 1)[1] for line in lines[index:index + 7]]
        rows.append((cells[0], *map(float, cells[1:])))
    return rows


# ------------------------------------------------------------------
# Stubbed sizing and ngspice
# ------------------------------------------------------------------

def small_sizing():
    return Sizing(devices={"MB1": Device(opamp.PFET, 6.0, 2.0, CORE_FINGERS)})


def row(name, iq_rt, iq=None, ib=1.5, vds=0.4, vsd=0.5):
    return (name, ib, iq_rt if iq is None else iq, ib, iq_rt, vds, vsd)


@pytest.fixture
def committed_sizing(monkeypatch):
    """Sizing and netlist from the committed views, without the gm/ID tables."""
    monkeypatch.setattr(gmid, "load", lambda folder: None)
    monkeypatch.setattr(opamp, "size", lambda tables: small_sizing())
    monkeypatch.setattr(opamp, "netlist", lambda sizing: SCHEMATIC.read_text())


@pytest.fixture
def stubbed(monkeypatch, committed_sizing):
    """ngspice replaced by a table of figures by corner."""
    figures = {}

    def run_many(jobs, progress=None):
        results = []
        for done, (deck, folder) in enumerate(jobs, 1):
            kind, name = Path(folder).name.split("_", 1)
            _, ib, iq, ib_rt, iq_rt, vds, vsd = figures[name]
            if kind == "rt":
                assert "RRbias VDD rb " in deck and "XRbias" not in deck
                results.append({"ib_ua": ib_rt, "iq_ua": iq_rt})
            else:
                assert "XRbias VDD rb " in deck
                results.append({"ib_ua": ib, "iq_ua": iq, "sink_vds": vds, "mirror_vsd": vsd})
            if progress:
                progress(done, len(jobs), Path(folder).name)
        return results

    monkeypatch.setattr(spice, "run_many", run_many)
    return figures


def run_main(capsys, tmp_path, limits=GOOD, *extra):
    out = tmp_path / "bias_corners.rst"
    code = bias_corners.main(["--limits", str(limits), "--runs", str(tmp_path / "runs"),
                              "--out", str(out), *extra])
    captured = capsys.readouterr()
    return code, captured.out, captured.err, out


def good_figures(figures, **changed):
    for name in (TT, SLOW, FAST):
        figures[name] = changed.get(name, row(name, 150.0))


# ------------------------------------------------------------------
# Report text
# ------------------------------------------------------------------

def test_report_text_unchanged(tmp_path, capsys, stubbed):
    """The committed table through document() gives the committed report."""
    for figures in document_rows():
        stubbed[figures[0]] = figures

    code, out, err, report = run_main(capsys, tmp_path, spice.LIMITS)
    assert (code, err) == (0, "")
    assert report.read_text() == DOCUMENT.read_text()
    assert len(document_rows()) == len(spice.corners())


def test_progress_lines(tmp_path, capsys, stubbed):
    good_figures(stubbed)
    code, out, err, _ = run_main(capsys, tmp_path)
    lines = out.splitlines()
    assert code == 0
    assert lines[0] == f"bias corners: 1 of 6 runs done (model_{TT})"
    assert lines[5] == f"bias corners: 6 of 6 runs done (rt_{FAST})"


@pytest.mark.parametrize("order", [1, -1])
def test_summary_picks_in_both_orders(order):
    table = [row(TT, 100.0), row(SLOW, 140.0, vds=0.31, vsd=0.52), row(FAST, 160.0, vds=0.33, vsd=0.47)]
    table = [table[0]] + table[1:][::order]
    text = bias_corners.document(table, COMMAND, 500)
    assert f"R(T) applied is 160.0 uA at {FAST}, against the limit of 500 uA." in text
    assert f"keeps at least 0.310 V ({SLOW}) and the mirror load at least 0.470 V" in text
    assert f"({FAST})." in text


def test_limit_read_from_the_spec_row(tmp_path, capsys, stubbed):
    good_figures(stubbed)
    limits = tmp_path / "limits.toml"
    limits.write_text(GOOD.read_text().replace("max    = 500", "max    = 600"))
    code, out, err, report = run_main(capsys, tmp_path, limits)
    assert code == 0
    assert "against the limit of 600 uA" in report.read_text()

    limits.write_text(GOOD.read_text().replace("max    = 500", "max    = 149.9"))
    code, out, err, report = run_main(capsys, tmp_path / "second", limits)
    assert code == 1
    assert "over the iq limit of 149.9 uA" in err


# ------------------------------------------------------------------
# Limit
# ------------------------------------------------------------------

@pytest.mark.parametrize("iq_rt, passed", [(499.999, True), (500.0, True), (500.001, False)])
def test_limit_edges(tmp_path, capsys, stubbed, iq_rt, passed):
    good_figures(stubbed, **{FAST: row(FAST, iq_rt, iq=300.0)})
    code, out, err, report = run_main(capsys, tmp_path)
    assert (code == 0) is passed
    assert report.exists() is passed
    if not passed:
        assert err == (f"bias corners: supply current with R(T) at {FAST} is 500.001 uA, over the "
                       "iq limit of 500 uA; no report written\n")


def test_limit_without_r_of_t(tmp_path, capsys, stubbed):
    good_figures(stubbed, **{SLOW: row(SLOW, 300.0, iq=500.001)})
    code, out, err, report = run_main(capsys, tmp_path)
    assert code == 1
    assert f"supply current at {SLOW} is 500.001 uA, over the iq limit of 500 uA" in err


@pytest.mark.parametrize("first, second", [(612.0, 571.0), (571.0, 612.0)])
def test_limit_names_the_highest(first, second):
    table = [row(TT, 100.0), row(SLOW, first, iq=300.0), row(FAST, second, iq=300.0)]
    worst = SLOW if first > second else FAST
    with pytest.raises(LimitError, match=rf"R\(T\) at {worst} is 612.000 uA, .* \(2 figures over\)"):
        bias_corners.check(table, 500)


@pytest.mark.parametrize("index, value", [(1, 0.0), (2, -101.6), (3, float("nan")), (4, 0.0)])
def test_current_not_positive(index, value):
    figures = list(row(SLOW, 150.0))
    figures[index] = value
    with pytest.raises(LimitError, match=f"at {SLOW} is .* uA, not a positive current"):
        bias_corners.check([row(TT, 100.0), tuple(figures)], 500)


def test_check_without_typical():
    with pytest.raises(LimitError, match=f"no corner {TT}"):
        bias_corners.check([row(SLOW, 100.0)], 500)


# ------------------------------------------------------------------
# Refused inputs
# ------------------------------------------------------------------

@pytest.mark.parametrize("case, message", [
    ("corners_vdd_3300.toml", f"corner {TT} of {{}} gives vdd = 3300 V; the g5v0d10v5 devices "
                              "take a supply above 0 V and at most 5 V"),
    ("corners_vdd_zero.toml", f"corner {SLOW} of {{}} gives vdd = 0 V"),
    ("corners_vdd_negative.toml", f"corner {FAST} of {{}} gives vdd = -3.3 V"),
    ("corners_vdd_5v01.toml", f"corner {FAST} of {{}} gives vdd = 5.01 V"),
    ("corners_res_hi.toml", f"corner {SLOW} of {{}} gives res = 'hi'; the kit's corners are high and low"),
    ("corners_temp_27c.toml", f"corner {TT} of {{}} gives temp = '27C', not a temperature in C"),
    ("corners_temp_m100.toml", f"corner {SLOW} of {{}}: temp = -100 C is outside -40 to 125 C"),
    ("corners_temp_m40p01.toml", f"corner {SLOW} of {{}}: temp = -40.01 C is outside -40 to 125 C"),
    ("corners_temp_150.toml", f"corner {FAST} of {{}}: temp = 150 C is outside -40 to 125 C"),
    ("corners_temp_200.toml", f"corner {FAST} of {{}}: temp = 200 C is outside -40 to 125 C"),
    ("corners_temp_125p01.toml", f"corner {FAST} of {{}}: temp = 125.01 C is outside -40 to 125 C"),
    ("corners_no_tt.toml", f"limits file {{}} has no corner {TT}, whose supply current the report quotes"),
    ("corners_no_iq.toml", "limits file {} has no spec row iq"),
    ("corners_iq_ma.toml", "spec row iq of {} is in mA, not uA"),
    ("corners_binary.toml", "limits file {} is not a text file"),
    ("corners_garbled.toml", "limits file {} is not valid TOML"),
    ("corners_none.toml", "limits file {} does not exist"),
])
def test_limits_file_refused(tmp_path, capsys, monkeypatch, case, message):
    def refuse(*args):
        raise AssertionError("the sizing was reached")

    monkeypatch.setattr(opamp, "size", refuse)
    code, out, err, report = run_main(capsys, tmp_path, CASES / case)
    assert code == 1
    assert err.startswith("bias corners: " + message.format(CASES / case))
    assert len(err.splitlines()) == 1 and "Traceback" not in err
    assert not report.exists()


@pytest.mark.parametrize("old, new, message", [
    ("max    = 500", "max    = 0", "gives no positive max"),
    ("max    = 500", "max    = -500", "gives no positive max"),
    ("max    = 500", "min    = 0", "gives no positive max"),
    ("max    = 500", 'max    = "500"', "gives max = '500', not a number"),
])
def test_supply_limit_refused(tmp_path, old, new, message):
    limits = tmp_path / "limits.toml"
    limits.write_text(GOOD.read_text().replace(old, new, 1))
    with pytest.raises(spice.SpiceError, match=f"spec row iq of {limits} {message}"):
        bias_corners.supply_limit(limits)


@pytest.mark.parametrize("case, name, temp", [("corners_temp_200.toml", FAST, 200),
                                             ("corners_temp_m100.toml", SLOW, -100)])
def test_command_refuses_a_corner_temperature(tmp_path, case, name, temp):
    limits = CASES / case
    result = subprocess.run([sys.executable, "-m", "apposedpairs.sizing.bias_corners", "--limits", str(limits),
                             "--tables", str(tmp_path / "gmid"), "--runs", str(tmp_path / "runs"),
                             "--out", str(tmp_path / "report.rst")],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert (result.returncode, result.stdout) == (1, "")
    assert result.stderr == (f"bias corners: corner {name} of {limits}: temp = {temp} C is outside -40 to "
                             "125 C (the span of the locked corners, as the kit's models give no range)\n")
    assert not (tmp_path / "runs").exists() and not (tmp_path / "report.rst").exists()


def test_corners_at_the_temperature_bounds(tmp_path, capsys, stubbed):
    good_figures(stubbed)
    temps = sorted(corner["temp"] for corner in spice.corners(GOOD).values())
    assert (temps[0], temps[-1]) == (-40, 125)
    code, out, err, report = run_main(capsys, tmp_path)
    assert (code, err) == (0, "")


def test_limits_file_is_a_directory(tmp_path, capsys):
    code, out, err, report = run_main(capsys, tmp_path, tmp_path)
    assert (code, err) == (1, f"bias corners: limits file {tmp_path} is a directory\n")


def test_supply_at_the_gate_rating(tmp_path, capsys, stubbed):
    good_figures(stubbed)
    assert spice.corners(CASES / "corners_vdd_5v0.toml")[FAST]["vdd"] == 5.0
    code, out, err, report = run_main(capsys, tmp_path, CASES / "corners_vdd_5v0.toml")
    assert (code, err) == (0, "")


def test_without_ngspice(tmp_path, capsys, committed_sizing, monkeypatch):
    monkeypatch.setattr(gmid, "NGSPICE", str(tmp_path / "bin" / "ngspice"))
    code, out, err, report = run_main(capsys, tmp_path)
    assert (code, err) == (1, f"bias corners: {tmp_path / 'bin' / 'ngspice'} is not installed\n")


def test_report_folder_missing(tmp_path, capsys, stubbed):
    good_figures(stubbed)
    out = tmp_path / "none" / "bias_corners.rst"
    code = bias_corners.main(["--limits", str(GOOD), "--runs", str(tmp_path / "runs"), "--out", str(out)])
    err = capsys.readouterr().err
    assert (code, err) == (1, f"bias corners: cannot write {out}: No such file or directory\n")


def test_runs_folder_is_a_file(tmp_path, capsys, committed_sizing):
    runs = tmp_path / "runs"
    runs.write_text("")
    code = bias_corners.main(["--limits", str(GOOD), "--runs", str(runs), "--out", str(tmp_path / "r.rst")])
    err = capsys.readouterr().err
    assert code == 1
    assert err.startswith(f"bias corners: cannot write the run folder {runs}/") and len(err.splitlines()) == 1


# ------------------------------------------------------------------
# Hand value of the core current
# ------------------------------------------------------------------

# In weak inversion the m = 4 core sets I Rbias = n UT ln(m).  MB1 and MB2
# sit in moderate inversion, so n is taken as 1 / (UT gm/ID) from the tt
# gm/ID table of pfet_g5v0d10v5 at L = 2 um and VDS = 1 V, at the densities
# of the committed size table (IB over 36 um and over 144 um), and averaged.
# The average in place of the integral over ln I and the table's VDS in
# place of the core's own leave about 3 percent, so 5 percent is allowed.
GM_ID_MB1 = 16.86      # /V
GM_ID_MB2 = 19.41      # /V
CORE_TOLERANCE = 0.05


def hand_core_current():
    sizes = tomllib.loads(SIZES.read_text())
    assert sizes["devices"]["MB1"]["fingers"] * 4 == sizes["devices"]["MB2"]["fingers"]
    rbias = sizes["passives"]["rbias_kohm"] * 1e3
    thermal = 1.380649e-23 * (27 + 273.15) / 1.602176634e-19
    slope = (1 / GM_ID_MB1 + 1 / GM_ID_MB2) / 2 / thermal
    return slope * thermal * math.log(4) / rbias * 1e6


def test_hand_core_current_against_the_report():
    typical = next(figures for figures in document_rows() if figures[0] == TT)
    hand = hand_core_current()
    assert typical[1] == pytest.approx(hand, rel=CORE_TOLERANCE)
    for factor in (2.0, 0.5):
        assert factor * typical[1] != pytest.approx(hand, rel=CORE_TOLERANCE)


def test_typical_corner_in_ngspice(tmp_path, capsys):
    """One corner through ngspice on the committed schematic gives the report's row."""
    corners = {TT: spice.corners()[TT]}
    sizing = Sizing(devices={"MB1": Device(opamp.PFET, 6.0, 2.0, CORE_FINGERS)})
    table = bias_corners.sweep(sizing, SCHEMATIC.read_text(), tmp_path, corners)
    lines = sorted(capsys.readouterr().out.splitlines())
    assert [line[:31] for line in lines] == ["bias corners: 1 of 2 runs done ", "bias corners: 2 of 2 runs done "]
    assert sorted(line[31:] for line in lines) == [f"(model_{TT})", f"(rt_{TT})"]
    name, *figures = table[0]
    expected = next(row for row in document_rows() if row[0] == TT)
    digits = (3, 1, 3, 1, 3, 3)
    assert name == TT
    assert [round(value, places) for value, places in zip(figures, digits)] == list(expected[1:])
    assert figures[0] == pytest.approx(hand_core_current(), rel=CORE_TOLERANCE)


def test_unbracketed_root_in_the_sizing(tmp_path, capsys, monkeypatch):
    # macro raises a plain ValueError, which must end on one line, not a traceback
    def size(tables):
        raise ValueError("the function does not change sign between 1 and 2")

    monkeypatch.setattr(gmid, "load", lambda folder: None)
    monkeypatch.setattr(opamp, "size", size)
    code, out, err, report = run_main(capsys, tmp_path)
    assert (code, out) == (1, "")
    assert err == "bias corners: the function does not change sign between 1 and 2\n"
    assert not report.exists()
