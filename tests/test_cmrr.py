# ------------------------------------------------------------------
# tests/test_cmrr.py  Common-mode rejection of the op-amp
# ------------------------------------------------------------------
import math
import re

import numpy
import pytest
from conftest import ROOT

from apposedpairs.checks import cmrr
from apposedpairs.checks.cmrr import CmrrError
from apposedpairs.sizing import opamp, spice

DECK = ROOT / "benches" / "cmrr.sp"


def gains(cmrr_db=100.0, adm_10k=1600.0, frequency=None, inn_dm=1e-12, inn_cm=1.0):
    """An integrator's differential gain and a common-mode gain cmrr_db below it."""
    if frequency is None:
        frequency = numpy.logspace(2, 7, 51)
    adm = adm_10k * 10e3 / frequency
    return {"frequency": frequency, "adm": adm, "acm": adm / 10 ** (cmrr_db / 20),
            "inn_dm": numpy.full_like(frequency, inn_dm), "inn_cm": numpy.full_like(frequency, inn_cm)}


def write(path, columns):
    rows = [" ".join(f"{columns[name][index]:.12e}" for name in cmrr.COLUMNS)
            for index in range(len(columns["frequency"]))]
    path.write_text(" " + " ".join(cmrr.COLUMNS) + "\n" + "\n".join(rows) + "\n")
    return path


def figures(tmp_path, columns):
    return cmrr.cmrr_figures(cmrr.read_cmrr(write(tmp_path / cmrr.CMRR_FILE, columns)), "test")


# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------

def test_reads_the_ratio(tmp_path):
    found = figures(tmp_path, gains(cmrr_db=103.76, adm_10k=1610.0))
    assert found.cmrr_db == pytest.approx(103.76, abs=1e-6)
    assert found.adm_db == pytest.approx(20 * math.log10(1610.0), abs=1e-6)
    assert found.acm_db == pytest.approx(20 * math.log10(1610.0) - 103.76, abs=1e-6)


@pytest.mark.parametrize("value, below", [(69.99, True), (70.01, False)])
def test_just_past_the_limit(tmp_path, value, below):
    found = figures(tmp_path, gains(cmrr_db=value))
    assert (found.cmrr_db < 70.0) == below
    assert found.cmrr_db == pytest.approx(value, abs=1e-6)


@pytest.mark.parametrize("low, high", [(80.0, 100.0), (100.0, 80.0)])
def test_between_points_either_slope(tmp_path, low, high):
    # points at 8 kHz and 12.5 kHz: the dB figures meet in proportion to log frequency
    frequency = numpy.array([100.0, 8e3, 12.5e3, 1e6])
    columns = gains(frequency=frequency)
    columns["acm"] = columns["adm"] / 10 ** (numpy.array([low, low, high, high]) / 20)
    fraction = math.log10(10e3 / 8e3) / math.log10(12.5e3 / 8e3)
    found = figures(tmp_path, columns)
    assert found.cmrr_db == pytest.approx(low + fraction * (high - low), abs=1e-9)


# ------------------------------------------------------------------
# A set-up that did not measure what it names
# ------------------------------------------------------------------

@pytest.mark.parametrize("adm, refused", [(99.9, True), (100.1, False), (1.0, True)])
def test_differential_gain_well_above_one(tmp_path, adm, refused):
    columns = gains(adm_10k=adm)
    if refused:
        with pytest.raises(CmrrError, match="the loop is not open for AC"):
            figures(tmp_path, columns)
    else:
        assert figures(tmp_path, columns).adm_db == pytest.approx(20 * math.log10(adm), abs=1e-6)


@pytest.mark.parametrize("inn_dm, refused", [(1.01e-3, True), (0.99e-3, False)])
def test_inn_held_at_ac_ground(tmp_path, inn_dm, refused):
    columns = gains(inn_dm=inn_dm)
    if refused:
        with pytest.raises(CmrrError, match="C1 does not hold it at AC ground"):
            figures(tmp_path, columns)
    else:
        figures(tmp_path, columns)


@pytest.mark.parametrize("inn_cm, refused", [(1.00101, True), (0.99899, True), (1.00099, False),
                                             (0.99901, False), (0.0, True)])
def test_inn_follows_the_common_mode(tmp_path, inn_cm, refused):
    columns = gains(inn_cm=inn_cm)
    if refused:
        with pytest.raises(CmrrError, match="the common mode is not applied"):
            figures(tmp_path, columns)
    else:
        figures(tmp_path, columns)


@pytest.mark.parametrize("name, value", [("acm", 0.0), ("acm", -1e-3), ("adm", 0.0)])
def test_gain_not_above_zero(tmp_path, name, value):
    columns = gains()
    columns[name] = columns[name].copy()
    columns[name][20] = value
    with pytest.raises(CmrrError, match=re.escape(f"{name} is {value:.4g} at 1e+04 Hz, not above zero")):
        figures(tmp_path, columns)


def test_sweep_without_10khz(tmp_path):
    with pytest.raises(CmrrError, match="not 1e\\+04 Hz"):
        figures(tmp_path, gains(frequency=numpy.logspace(4.1, 7, 30)))


HEADER = " ".join(cmrr.COLUMNS)


@pytest.mark.parametrize("text, message", [
    ("", "does not start with the columns"),
    ("frequency adm acm inn_dm\n1e4 1 1 0\n1e5 1 1 0\n", "does not start with the columns"),
    ("frequency acm adm inn_dm inn_cm\n1e4 1 1 0 1\n1e5 1 1 0 1\n", "does not start with the columns"),
    (HEADER + "\n1e4 1600 0.01 0 1\n", "too few"),
    (HEADER + "\n1e4 1600 0.01 0 1\n1e5 nan 0.01 0 1\n", "is not 5 numbers"),
    (HEADER + "\n1e4 1600 0.01 0 1\n1e5 160 0.01 0\n", "is not 5 numbers"),
    (HEADER + "\n1e4 1600 0.01 0 1\n1e5 160 x 0 1\n", "is not 5 numbers"),
    (HEADER + "\n1e5 1600 0.01 0 1\n1e4 160 0.01 0 1\n", "does not rise"),
    (HEADER + "\n0 1600 0.01 0 1\n1e5 160 0.01 0 1\n", "not above 0"),
])
def test_garbled_data_fails(tmp_path, text, message):
    path = tmp_path / cmrr.CMRR_FILE
    path.write_text(text)
    with pytest.raises(CmrrError, match=message):
        cmrr.read_cmrr(path)


def test_missing_data_fails(tmp_path):
    with pytest.raises(CmrrError, match="cmrr data .* does not exist"):
        cmrr.read_cmrr(tmp_path / cmrr.CMRR_FILE)


# ------------------------------------------------------------------
# Bench post
# ------------------------------------------------------------------

def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write(tmp_path / cmrr.CMRR_FILE, gains(cmrr_db=90.0, adm_10k=1000.0))
    assert cmrr.main([]) == 0
    assert capsys.readouterr().out == "cmrr_10k_db = 90.0000\nadm_10k_db = 60.0000\nacm_10k_db = -30.0000\n"


@pytest.mark.parametrize("text", [None, "", "\0\0"])
def test_main_fails_on_missing_or_garbled_data(tmp_path, monkeypatch, capsys, text):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    if text is not None:
        (tmp_path / cmrr.CMRR_FILE).write_text(text)
    assert cmrr.main([]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("cmrr: ") and captured.err.count("\n") == 1
    assert "=" not in captured.err


def test_main_without_data_or_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert cmrr.main([]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


# ------------------------------------------------------------------
# The deck on a known amplifier
# ------------------------------------------------------------------

# OUT = 1e4 (INP - INN) + 0.05 (INP + INN): Adm = 10000.05 and Acm = 0.1
AMPLIFIER = """
.subckt opamp VDD VSS INP INN OUT
E1 OUT a INP INN 1e4
E2 a b INP 0 0.05
E3 b 0 INN 0 0.05
.ends opamp
"""


def test_deck_reads_a_known_amplifier(tmp_path):
    corner = spice.corners(ROOT / spice.LIMITS)[opamp.TT]
    title, _, body = DECK.read_text().partition("\n")
    spice.run(f"{title}\n{spice.header(corner)}{AMPLIFIER}{body}", tmp_path)
    found = cmrr.cmrr_figures(cmrr.read_cmrr(tmp_path / cmrr.CMRR_FILE), "amplifier")
    assert found.cmrr_db == pytest.approx(20 * math.log10(10000.05 / 0.1), abs=1e-4)
    assert found.acm_db == pytest.approx(-20.0, abs=1e-4)
