# ------------------------------------------------------------------
# tests/test_aggressor.py  Disturbance from the inverter bank
# ------------------------------------------------------------------
import math
import re

import numpy
import pytest
from conftest import ROOT

from apposedpairs.checks import aggressor, datasheet
from apposedpairs.checks.aggressor import AggressorError

STEP = 0.05e-9
STOP = 60e-9
VDD = 3.3
VOUT = 1.0

# spike positions within a period, on points of the time grid
FALLING = 12.0e-9
RISING = 3.0e-9
WIDTH = 0.3e-9


def spikes(time, low, high, scales=(1.0, 1.0, 1.0)):
    """A dip at the falling input edge and a peak at the rising one, in every period."""
    wave = numpy.zeros_like(time)
    for index, scale in enumerate(scales):
        start = index * aggressor.PERIOD
        wave -= scale * low * numpy.exp(-((time - start - FALLING) / WIDTH) ** 2 / 2)
        wave += scale * high * numpy.exp(-((time - start - RISING) / WIDTH) ** 2 / 2)
    return wave


def grid(stop=STOP, start=0.0):
    return numpy.linspace(start, stop, round((stop - start) / STEP) + 1)


def run_folder(tmp_path, time=None, out=None, vdd=None, timepoints=644, text=None, log=None):
    """A run folder holding the waveform and run log the deck writes."""
    time = grid() if time is None else time
    out = VOUT + spikes(time, 2e-3, 2e-3) if out is None else out
    vdd = VDD + spikes(time, 20e-3, 25e-3) if vdd is None else vdd
    if text is None:
        lines = [" time              v(out)            v(vdd)           "]
        lines += [f" {t:.10e}  {o:.10e}  {v:.10e} " for t, o, v in zip(time, out, vdd)]
        text = "\n".join(lines) + "\n"
    (tmp_path / aggressor.DATA_FILE).write_text(text)
    if log is None:
        log = f"No. of Data Rows : {timepoints}\nTransient timepoints = {timepoints}\n"
    (tmp_path / aggressor.LOG_FILE).write_text(log)
    return tmp_path


def figures(capsys, folder):
    status = aggressor.main([str(folder)])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


# ------------------------------------------------------------------
# Figures of a steady run
# ------------------------------------------------------------------

def test_reads_both_figures(tmp_path, capsys):
    status, out, err = figures(capsys, run_folder(tmp_path))
    assert status == 0 and err == ""
    printed = dict(re.findall(r"^(\w+) = (\S+)$", out, re.M))
    assert list(printed) == ["vout_pp_mv", "vdd_pp_mv"]
    assert float(printed["vout_pp_mv"]) == pytest.approx(4.0, abs=1e-4)
    assert float(printed["vdd_pp_mv"]) == pytest.approx(45.0, abs=1e-4)


def test_output_just_over_the_limit_reads_over_it():
    time = grid()
    vout, _ = aggressor.disturbance(time, VOUT + spikes(time, 5.005e-3, 5.005e-3),
                                    VDD + spikes(time, 20e-3, 20e-3))
    assert vout == pytest.approx(10.01, abs=1e-6)
    assert vout > 10


@pytest.mark.parametrize("low, high", [(3e-3, 1e-3), (1e-3, 3e-3)])
def test_pick_spans_both_edges_either_larger(low, high):
    time = grid()
    vout, vdd = aggressor.disturbance(time, VOUT + spikes(time, low, high),
                                      VDD + spikes(time, high * 10, low * 10))
    assert vout == pytest.approx(4.0, abs=1e-6)
    assert vdd == pytest.approx(40.0, abs=1e-5)


@pytest.mark.parametrize("scales", [(1.0, 1.0005, 1.0), (1.0, 1.0, 1.0005)])
def test_pick_is_the_larger_period_either_order(scales):
    # both periods of the window, 0.05 % apart, within the steady tolerance
    time = grid()
    vout, vdd = aggressor.disturbance(time, VOUT + spikes(time, 2e-3, 2e-3, scales),
                                      VDD + spikes(time, 20e-3, 20e-3, scales))
    assert vout == pytest.approx(4.002, abs=1e-6)
    assert vdd == pytest.approx(40.02, abs=1e-5)


def test_first_period_is_outside_the_window():
    # the period from the operating point swings far more and is not read
    time = grid()
    vout, _ = aggressor.disturbance(time, VOUT + spikes(time, 2e-3, 2e-3, (5.0, 1.0, 1.0)),
                                    VDD + spikes(time, 20e-3, 20e-3))
    assert vout == pytest.approx(4.0, abs=1e-6)


# ------------------------------------------------------------------
# Runs that did not exercise the bench
# ------------------------------------------------------------------

@pytest.mark.parametrize("scales", [(1.0, 1.0011, 1.0), (1.0, 1.0, 1.0011)])
def test_unsettled_output_fails_either_order(scales):
    time = grid()
    with pytest.raises(AggressorError, match="OUT swings .* it has not reached its steady state"):
        aggressor.disturbance(time, VOUT + spikes(time, 2e-3, 2e-3, scales),
                              VDD + spikes(time, 20e-3, 20e-3))


@pytest.mark.parametrize("scales", [(1.0, 1.0011, 1.0), (1.0, 1.0, 1.0011)])
def test_unsettled_rail_fails_either_order(scales):
    time = grid()
    with pytest.raises(AggressorError, match="VDD swings .* it has not reached its steady state"):
        aggressor.disturbance(time, VOUT + spikes(time, 2e-3, 2e-3),
                              VDD + spikes(time, 20e-3, 20e-3, scales))


def test_periods_just_within_the_tolerance_pass():
    time = grid()
    vout, _ = aggressor.disturbance(time, VOUT + spikes(time, 2e-3, 2e-3, (1.0, 1.0, 1.0009)),
                                    VDD + spikes(time, 20e-3, 20e-3))
    assert vout == pytest.approx(4.0036, abs=1e-6)


@pytest.mark.parametrize("swing, passes", [(4.99e-3, False), (5.01e-3, True)])
def test_quiet_rail_is_refused(swing, passes):
    time = grid()
    out = VOUT + spikes(time, 1e-3, 1e-3)
    vdd = VDD + spikes(time, swing / 2, swing / 2)
    if passes:
        assert aggressor.disturbance(time, out, vdd)[1] == pytest.approx(5.01, abs=1e-6)
    else:
        with pytest.raises(AggressorError, match="rail swings 4.99 mV, below 5 mV; the inverter bank "
                                                 "did not switch"):
            aggressor.disturbance(time, out, vdd)


def test_flat_rail_is_refused():
    time = grid()
    with pytest.raises(AggressorError, match="did not switch"):
        aggressor.disturbance(time, numpy.full_like(time, VOUT), numpy.full_like(time, VDD))


@pytest.mark.parametrize("start, stop", [(0.0, STOP - 1e-12), (0.0, 40e-9), (20.05e-9, STOP)])
def test_window_outside_the_run_fails(start, stop):
    time = numpy.linspace(start, stop, 1001)
    with pytest.raises(AggressorError, match="does not hold the window from 20 to 60 ns"):
        aggressor.disturbance(time, VOUT + spikes(time, 2e-3, 2e-3), VDD + spikes(time, 20e-3, 20e-3))


def test_window_at_the_ends_of_the_run_passes():
    time = grid(STOP, 20e-9)
    vout, _ = aggressor.disturbance(time, VOUT + spikes(time, 2e-3, 2e-3),
                                    VDD + spikes(time, 20e-3, 20e-3))
    assert vout == pytest.approx(4.0, abs=1e-6)


def test_sparse_period_fails():
    time = numpy.array([0.0, 10e-9, 30e-9, 50e-9, STOP])
    vdd = numpy.array([VDD, VDD, VDD - 0.02, VDD + 0.02, VDD])
    with pytest.raises(AggressorError, match="holds 1 points from 20 to 40 ns, too few"):
        aggressor.disturbance(time, numpy.full(5, VOUT), vdd)


# ------------------------------------------------------------------
# Missing and garbled output
# ------------------------------------------------------------------

@pytest.mark.parametrize("timepoints, passes", [(aggressor.TIMEPOINT_CAP, True),
                                                (aggressor.TIMEPOINT_CAP + 1, False)])
def test_timepoint_cap(tmp_path, capsys, timepoints, passes):
    status, out, err = figures(capsys, run_folder(tmp_path, timepoints=timepoints))
    if passes:
        assert status == 0
    else:
        assert status == 1 and out == ""
        assert f"{timepoints} timepoints, over its cap of {aggressor.TIMEPOINT_CAP}" in err


@pytest.mark.parametrize("changes, message", [
    ({"log": "No. of Data Rows : 644\n"}, "timepoints of 0 transients, not 1"),
    ({"log": "Transient timepoints = 644\nTransient timepoints = 644\n"},
     "timepoints of 2 transients, not 1"),
    ({"text": ""}, "does not start with the columns time v(out) v(vdd)"),
    ({"text": " time v(vdd) v(out)\n 0 3.3 1.0\n 6e-08 3.3 1.0\n"},
     "does not start with the columns time v(out) v(vdd)"),
    ({"text": " time v(out) v(vdd)\n 0 1.0 3.3\n 3e-08 nan 3.3\n 6e-08 1.0 3.3\n"}, "is not 3 numbers"),
    ({"text": " time v(out) v(vdd)\n 0 1.0 3.3\n 3e-08 1.0\n 6e-08 1.0 3.3\n"}, "is not 3 numbers"),
])
def test_garbled_output_fails(tmp_path, capsys, changes, message):
    status, out, err = figures(capsys, run_folder(tmp_path, **changes))
    assert status == 1 and out == ""
    assert message in err and err.count("\n") == 1


@pytest.mark.parametrize("name", [aggressor.DATA_FILE, aggressor.LOG_FILE])
def test_missing_file_fails(tmp_path, capsys, name):
    (run_folder(tmp_path) / name).unlink()
    status, out, err = figures(capsys, tmp_path)
    assert status == 1 and out == ""
    assert "does not exist" in err


def test_run_folder_from_signoff(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(run_folder(tmp_path)))
    assert aggressor.main([]) == 0
    assert "vout_pp_mv = 4" in capsys.readouterr().out


def test_no_run_folder_fails(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert aggressor.main([]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


# ------------------------------------------------------------------
# Hand figures
# ------------------------------------------------------------------

L, R, C = 1e-9, 0.5, 200e-12
CHARGE = 32 * 100e-15 * VDD


def test_short_edge_gives_the_charge_over_the_decoupling():
    # an impulse dips the rail by Q/C and it rings back half a period later
    alpha = R / (2 * L)
    omega = math.sqrt(1 / (L * C) - alpha ** 2)
    rebound = math.exp(-alpha * math.pi / omega) * math.hypot(1, alpha / omega)
    assert aggressor.rail_ripple_mv(VDD, edge=5e-12) == pytest.approx(
        CHARGE / C * (1 + rebound) * 1e3, rel=0.02)


def test_slow_edge_gives_the_drop_on_the_inductor_and_resistance():
    # far slower than the tank, the rail follows R i + L di/dt, and the
    # slope turns from +di/dt to -di/dt at the peak current
    edge = 50e-9
    peak = CHARGE / edge
    assert aggressor.rail_ripple_mv(VDD, edge=edge) == pytest.approx(
        (R * peak + 2 * L * peak / edge) * 1e3, rel=0.01)


def test_hand_rail_ripple_against_the_run():
    # vdd_pp_mv is not a row of the datasheet page; the testbench document
    # lists it at each corner of the sign-off run
    run = datasheet.page_figure(ROOT / "doc" / "opamp_benches.rst", "vdd_pp_mv", "tt_27_3v3")
    assert aggressor.rail_ripple_mv(VDD) == pytest.approx(run, rel=0.15)


# Input pair M3b at tt_27_3v3 from the gm/ID table of pfet_g5v0d10v5,
# L = 2 um, VDS = 1 V, at its 41.7 nA/um: gmb/gm and Cgg per um of width.
PAIR_WIDTH = 32 * 6e-6
PAIR_GMB_GM = 0.338
PAIR_CGG_PER_UM = 2.96e-15
CL = 2e-12


@pytest.mark.xfail(strict=True, reason="the pair's gate divider with the source following the "
                   "n-well by gmb/(gm + gmb) gives 0.056 of the rail at OUT; the run's ratio at "
                   "tt_27_3v3 is 0.098, so the hand figure reads about half the run")
def test_hand_output_disturbance_against_the_datasheet():
    # OUT is INN; the ring is far above the UGB, so OUT follows the tail
    # through the pair's gate capacitance against CL
    gate = PAIR_CGG_PER_UM * PAIR_WIDTH * 1e6
    follows = PAIR_GMB_GM / (1 + PAIR_GMB_GM)
    hand = aggressor.rail_ripple_mv(VDD) * follows * gate / (gate + CL)
    run = datasheet.page_figure(ROOT / "doc" / "opamp_datasheet.rst", "aggressor", "tt_27_3v3")
    assert hand == pytest.approx(run, rel=0.3)
