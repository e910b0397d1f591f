# ------------------------------------------------------------------
# tests/test_startup.py  Supply current settling after the power-up ramps
# ------------------------------------------------------------------
import math
import re

import numpy
import pytest
from conftest import ROOT

from apposedpairs.checks import startup
from apposedpairs.checks.startup import RAMPS, StartupError
from apposedpairs.sizing import spice

FAST, SLOW = RAMPS
VDD = 3.3
FINAL = 104e-6


def waveform(ramp, settle, final=FINAL, excess=0.02, hold=None, on=0.5):
    """VDD ramped over the ramp, the current off until on of it, then excess above final
    until settle after the ramp's end and final from there."""
    hold = hold or 5 * ramp.seconds
    end = ramp.seconds + hold
    edge = ramp.seconds + settle
    time = numpy.unique(numpy.concatenate([numpy.linspace(0, end, 4001), [ramp.seconds],
                                           edge + numpy.array([-1e-9, 0.0, 1e-9])]))
    time = time[(time >= 0) & (time <= end)]
    vdd = numpy.minimum(time / ramp.seconds, 1.0) * VDD
    supply = numpy.where(time < edge, final * (1 + excess), final)
    supply = numpy.where(time < on * ramp.seconds, 0.0, supply)
    return time, vdd, supply


def write(folder, ramp, columns):
    lines = [" " + " ".join(startup.COLUMNS)]
    lines += [" " + " ".join(repr(float(value)) for value in row) for row in zip(*columns)]
    path = folder / ramp.file
    path.write_text("\n".join(lines) + "\n")
    return path


def write_log(folder, counts=(1245, 1076)):
    text = "".join(f"No. of Data Rows : {count}\nTransient timepoints = {count}\n" for count in counts)
    (folder / startup.LOG_FILE).write_text(text)


def run_folder(folder, fast_settle, slow_settle):
    write(folder, FAST, waveform(FAST, fast_settle))
    write(folder, SLOW, waveform(SLOW, slow_settle))
    write_log(folder)
    return folder


# ------------------------------------------------------------------
# Settling time and its limit
# ------------------------------------------------------------------

def test_settling_after_the_ramp():
    time, vdd, supply = waveform(FAST, 2.5e-6)
    assert startup.settle_time(time, supply, FAST, "test") == pytest.approx(2.5e-6, abs=1e-9)


def test_just_past_the_limit_reads_above_it():
    # the row allows 10 us; settling 1 ns later must read above it
    time, vdd, supply = waveform(FAST, 10.001e-6)
    assert startup.settle_time(time, supply, FAST, "test") > 10e-6


def test_settled_before_the_ramp_ends_reads_zero():
    time, vdd, supply = waveform(SLOW, -1e-3)
    assert startup.settle_time(time, supply, SLOW, "test") == 0.0


def test_band_is_one_percent_of_the_final_current():
    time, vdd, supply = waveform(FAST, 3e-6, excess=0.0099)
    assert startup.settle_time(time, supply, FAST, "test") == 0.0
    time, vdd, supply = waveform(FAST, 3e-6, excess=0.0101)
    assert startup.settle_time(time, supply, FAST, "test") == pytest.approx(3e-6, abs=1e-9)


@pytest.mark.parametrize("fast, slow", [(2e-6, 5e-6), (5e-6, 2e-6)])
def test_slower_ramp_either_order(tmp_path, fast, slow):
    found = startup.figures(run_folder(tmp_path, fast, slow), "test")
    assert found == {"10us": pytest.approx(fast, abs=1e-8), "10ms": pytest.approx(slow, abs=1e-8)}
    assert startup.slower(found) == pytest.approx(5e-6, abs=1e-8)


# ------------------------------------------------------------------
# Runs that did not measure what they claim
# ------------------------------------------------------------------

def test_current_that_never_settles_is_refused():
    time, vdd, supply = waveform(FAST, 40e-6, hold=50e-6)
    with pytest.raises(StartupError, match="in the later half of the hold .* never settles within the run"):
        startup.settle_time(time, supply, FAST, "test")


def test_current_drifting_at_the_end_is_refused():
    time, vdd, supply = waveform(FAST, 2e-6)
    supply[-1] *= 1.05
    with pytest.raises(StartupError, match="outside its band at the end of the run|never settles"):
        startup.settle_time(time, supply, FAST, "test")


def test_dead_current_is_refused():
    time, vdd, supply = waveform(FAST, 2e-6, final=0.006e-6)
    with pytest.raises(StartupError, match="0.006 uA, below 10 uA; the bias never started"):
        startup.settle_time(time, supply, FAST, "test")


def test_current_that_never_leaves_its_band_is_refused():
    time, vdd, supply = waveform(FAST, 2e-6, on=0.0, excess=0.0)
    with pytest.raises(StartupError, match="never leaves its band"):
        startup.settle_time(time, supply, FAST, "test")


@pytest.mark.parametrize("change, message", [
    (lambda time, vdd: (time, numpy.full_like(vdd, VDD)), "VDD starts at 3.3 V .*not a ramp up from zero"),
    (lambda time, vdd: (time, numpy.minimum(time / 20e-6, 1.0) * VDD), "25.0 percent of final halfway"),
    (lambda time, vdd: (time, numpy.minimum(time / 5e-6, 1.0) * VDD), r"99\.9 percent of final halfway"),
    (lambda time, vdd: (time[time < 8e-6], vdd[time < 8e-6]), "not from 0 to past the end of its 10us ramp"),
])
def test_wrong_ramp_is_refused(change, message):
    time, vdd, supply = waveform(FAST, 2e-6)
    time, vdd = change(time, vdd)
    with pytest.raises(StartupError, match=message):
        startup.check_ramp(time, vdd, FAST, "test")


@pytest.mark.parametrize("text, message", [
    ("", "does not start with the columns time vdd_v supply_a"),
    (" time supply_a\n 0 0\n 1e-6 1e-4\n", "does not start with the columns"),
    (" time vdd_v supply_a\n 0 0 0\n 1e-6 3.3 nan\n", "is not 3 numbers"),
    (" time vdd_v supply_a\n 0 0 0\n", "holds 1 points, too few"),
    ("\0\0", "is not a text file"),
])
def test_garbled_waveform_fails(tmp_path, text, message):
    run_folder(tmp_path, 2e-6, 0.0)
    (tmp_path / FAST.file).write_text(text)
    with pytest.raises(StartupError, match=message):
        startup.figures(tmp_path, "test")


def test_missing_waveform_fails(tmp_path):
    run_folder(tmp_path, 2e-6, 0.0)
    (tmp_path / SLOW.file).unlink()
    with pytest.raises(StartupError, match="startup_10ms.txt does not exist"):
        startup.figures(tmp_path, "test")


# ------------------------------------------------------------------
# Step counts
# ------------------------------------------------------------------

@pytest.mark.parametrize("counts", [(startup.TIMEPOINTS_CAP + 1, 1000), (1000, startup.TIMEPOINTS_CAP + 1)])
def test_transient_over_its_cap_is_refused(tmp_path, counts):
    run_folder(tmp_path, 2e-6, 0.0)
    write_log(tmp_path, counts)
    with pytest.raises(StartupError, match=f"{startup.TIMEPOINTS_CAP + 1} timepoints, over its cap"):
        startup.figures(tmp_path, "test")


@pytest.mark.parametrize("counts, message", [((1245,), "of 1 transients, not 2"), ((), "of 0 transients, not 2")])
def test_missing_step_counts_are_refused(tmp_path, counts, message):
    run_folder(tmp_path, 2e-6, 0.0)
    write_log(tmp_path, counts)
    with pytest.raises(StartupError, match=message):
        startup.figures(tmp_path, "test")


# ------------------------------------------------------------------
# Bench post
# ------------------------------------------------------------------

def test_main_prints_the_slower_ramp(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    run_folder(tmp_path, 2.5e-6, 0.0)
    assert startup.main([]) == 0
    # the current steps between samples 1 ns apart, read half way
    assert capsys.readouterr().out == "settle_us = 2.4995\n"


@pytest.mark.parametrize("text", [None, "", "garbage\n"])
def test_main_fails_on_missing_or_garbled_waveform(tmp_path, monkeypatch, capsys, text):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    run_folder(tmp_path, 2e-6, 0.0)
    if text is None:
        (tmp_path / FAST.file).unlink()
    else:
        (tmp_path / FAST.file).write_text(text)
    assert startup.main([]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("startup: ") and captured.err.count("\n") == 1
    assert not re.search(r"\w\s*=\s*[-+\d.]", captured.err)


def test_main_without_a_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert startup.main([]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


# ------------------------------------------------------------------
# The deck on a load of known settling
# ------------------------------------------------------------------

TAU = 1e-6

# The load draws 30 uA per volt of a copy of VDD lagging by TAU, so after a
# ramp of T it is short by TAU / T (1 - exp(-T / TAU)) and settles into
# 1 percent TAU ln(100 TAU / T (1 - exp(-T / TAU))) after the ramp.
LAGGING_LOAD = f"""
.subckt opamp VDD VSS INP INN OUT
Ecopy copy VSS VDD VSS 1
Rlag copy lagged 1k
Clag lagged VSS {TAU / 1e3:g}
Bload VDD VSS i = 30e-6 * v(lagged)
Rout OUT INP 1
.ends opamp
"""


def test_deck_on_a_lagging_load(tmp_path):
    title, _, body = (ROOT / "benches" / "startup.sp").read_text().partition("\n")
    deck = f"{title}\n.param vdd={VDD}\n.param cl=2p\n.param vcm=1.0\n{LAGGING_LOAD}\n{body}"
    spice.run(deck, tmp_path)
    found = startup.figures(tmp_path, "lagging load")
    short = TAU / FAST.seconds * (1 - math.exp(-FAST.seconds / TAU))
    assert found["10us"] == pytest.approx(TAU * math.log(short / startup.BAND), abs=0.03e-6)
    assert found["10ms"] == 0.0
