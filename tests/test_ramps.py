# ------------------------------------------------------------------
# tests/test_ramps.py  Worse of the two power-up ramps
# ------------------------------------------------------------------
import re

import pytest

from apposedpairs.checks import ramps
from apposedpairs.checks.ramps import RampError

LOG = """\
No. of Data Rows : 2217
Transient timepoints = {points_10us}
iq_10us_a           =  -1.040661e-04 from=  1.000000e-04 to=  1.100000e-04
iq_10us_ua = {iq_10us}
vos_10us_mv = {vos_10us}
Reset re-loads circuit * run at tt, 3.3 v, 27 c
Transient timepoints = {points_10ms}
iq_10ms_ua = {iq_10ms}
vos_10ms_mv = {vos_10ms}
Note: Simulation executed from .control section
"""


def log(tmp_path, iq_10us="1.0406610000e+02", vos_10us="-9.1600000000e-02",
        iq_10ms="1.0406620000e+02", vos_10ms="-9.1700000000e-02", text=None,
        points_10us="2217", points_10ms="1960"):
    path = tmp_path / ramps.LOG_FILE
    path.write_text(text if text is not None else
                    LOG.format(iq_10us=iq_10us, vos_10us=vos_10us, iq_10ms=iq_10ms, vos_10ms=vos_10ms,
                               points_10us=points_10us, points_10ms=points_10ms))
    return path


def test_reads_both_ramps(tmp_path):
    figures = ramps.read_figures(log(tmp_path))
    assert figures == {("iq", "10us"): 104.0661, ("vos", "10us"): -0.0916,
                       ("iq", "10ms"): 104.0662, ("vos", "10ms"): -0.0917}


# ------------------------------------------------------------------
# The pick, with the ramps' figures in both orders
# ------------------------------------------------------------------

@pytest.mark.parametrize("fast, slow", [(100.0, 250.0), (250.0, 100.0)])
def test_larger_current_either_order(fast, slow):
    figures = {("iq", "10us"): fast, ("iq", "10ms"): slow, ("vos", "10us"): 0.1, ("vos", "10ms"): 0.1}
    assert ramps.worse(figures)[0] == 250.0


@pytest.mark.parametrize("fast, slow, expected", [
    (0.1, -1.5, -1.5), (-1.5, 0.1, -1.5),
    (0.3, 900.0, 900.0), (900.0, 0.3, 900.0),
    (-0.2, 0.3, 0.3), (0.3, -0.2, 0.3),
])
def test_offset_of_larger_magnitude_either_order(fast, slow, expected):
    figures = {("iq", "10us"): 100.0, ("iq", "10ms"): 100.0, ("vos", "10us"): fast, ("vos", "10ms"): slow}
    assert ramps.worse(figures)[1] == expected


def test_dead_start_on_the_slow_ramp_is_reported():
    # the bias alive after the fast ramp and dead after the slow one
    figures = {("iq", "10us"): 104.1, ("iq", "10ms"): 0.0004, ("vos", "10us"): -0.09, ("vos", "10ms"): -998.0}
    assert ramps.worse(figures) == (104.1, -998.0)


# ------------------------------------------------------------------
# Missing and garbled logs
# ------------------------------------------------------------------

@pytest.mark.parametrize("changes, message", [
    ({"vos_10ms": "nan"},        "vos_10ms_mv is nan"),
    ({"iq_10us": "inf"},         "iq_10us_ua is inf"),
    ({"iq_10ms": "1.0e+02x"},    "iq_10ms_ua is '1.0e+02x', not a number"),
    ({"iq_10us": "-3.0e+00"},    "after the 10us ramp is -3 uA, flowing back into the supply"),
])
def test_garbled_values(tmp_path, changes, message):
    with pytest.raises(RampError, match=re.escape(message)):
        ramps.read_figures(log(tmp_path, **changes))


@pytest.mark.parametrize("dropped, message", [
    ("iq_10us_ua",  "prints no iq_10us_ua"),
    ("vos_10ms_mv", "prints no vos_10ms_mv"),
])
def test_missing_value(tmp_path, dropped, message):
    text = "\n".join(line for line in LOG.splitlines() if not line.startswith(dropped))
    path = log(tmp_path, text=text.format(iq_10us="104", vos_10us="0.1", iq_10ms="104", vos_10ms="0.1",
                                           points_10us="2217", points_10ms="1960"))
    with pytest.raises(RampError, match=message):
        ramps.read_figures(path)


def test_repeated_value(tmp_path):
    text = LOG.format(iq_10us="104", vos_10us="0.1", iq_10ms="104", vos_10ms="0.1", points_10us="2217",
                      points_10ms="1960") + "vos_10us_mv = 0.2\n"
    with pytest.raises(RampError, match="prints vos_10us_mv twice"):
        ramps.read_figures(log(tmp_path, text=text))


def test_failed_run_log(tmp_path):
    text = ("Error: measure  iq_10ms_a  avg(TRIG) : out of interval\n"
            "iq_10us_ua = 104\nvos_10us_mv = 0.1\n")
    with pytest.raises(RampError, match="prints no iq_10ms_ua, vos_10ms_mv"):
        ramps.read_figures(log(tmp_path, text=text))


def test_missing_log(tmp_path):
    with pytest.raises(RampError, match="run log .* does not exist"):
        ramps.read_figures(tmp_path / ramps.LOG_FILE)


# ------------------------------------------------------------------
# Bench post
# ------------------------------------------------------------------

def test_main_prints_the_worse(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    log(tmp_path, iq_10us="120", vos_10us="0.5", iq_10ms="110", vos_10ms="-0.7")
    assert ramps.main([]) == 0
    assert capsys.readouterr().out == "iq_ua = 120\nvos_mv = -0.7\n"


def test_main_reads_a_named_log(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    path = log(tmp_path)
    assert ramps.main([str(path)]) == 0
    assert capsys.readouterr().out == "iq_ua = 104.066\nvos_mv = -0.0917\n"


@pytest.mark.parametrize("text", [None, "", "\0\0\0"])
def test_main_fails_on_missing_or_garbled_log(tmp_path, monkeypatch, capsys, text):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    if text is not None:
        (tmp_path / ramps.LOG_FILE).write_text(text)
    assert ramps.main([]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("ramps: ")


@pytest.mark.parametrize("points_10us, points_10ms", [("6001", "1960"), ("2217", "6001")])
def test_main_fails_on_a_ramp_over_the_step_cap(tmp_path, monkeypatch, capsys, points_10us, points_10ms):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    log(tmp_path, points_10us=points_10us, points_10ms=points_10ms)
    assert ramps.main([]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "6001 timepoints, over its cap of 6000" in captured.err


def test_main_passes_at_the_step_cap(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    log(tmp_path, points_10us="6000", points_10ms="6000")
    assert ramps.main([]) == 0


@pytest.mark.parametrize("points", ["", "x"])
def test_main_fails_on_a_missing_or_garbled_step_count(tmp_path, monkeypatch, capsys, points):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    path = log(tmp_path)
    text = path.read_text().replace("Transient timepoints = 1960", f"Transient timepoints = {points}"
                                    if points else "")
    path.write_text(text)
    assert ramps.main([]) == 1
    assert "transient" in capsys.readouterr().err


def test_main_without_a_log_or_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert ramps.main([]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err
