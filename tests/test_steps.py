# ------------------------------------------------------------------
# tests/test_steps.py  Input-step and load-step figures of the follower
# ------------------------------------------------------------------
import math
import re

import numpy
import pytest
from conftest import ROOT

from apposedpairs.checks import datasheet, steps
from apposedpairs.checks.steps import StepError
from apposedpairs.sizing import spice

NS = 1e-9
RISE = 100 * NS
FALL = 1100 * NS
STOP = 2100 * NS
EDGE = 1 * NS
VCM = 1.0


def grid(*corners):
    """A 1 ns time grid holding every corner of the shapes, so that they interpolate exactly."""
    points = numpy.concatenate((numpy.arange(0, STOP + NS / 2, NS), numpy.array(corners)))
    return numpy.unique(numpy.round(points / 1e-15)) * 1e-15


def pwl(time, points):
    times, values = zip(*points)
    return numpy.interp(time, times, values)


def input_points(step=0.5, low=VCM - 0.25):
    return [(0, low), (RISE, low), (RISE + EDGE, low + step), (FALL, low + step),
            (FALL + EDGE, low), (STOP, low)]


def ramp(start, initial, final, length):
    """A response that moves linearly from initial to final over length, from start."""
    return [(start, initial), (start + length, final)]


def step_output(time, rise_ns=100.0, fall_ns=100.0, low=VCM - 0.25, swing=0.5):
    # a straight ramp over T reads a slew of swing/T and settles to 1 percent at 0.99 T
    points = ([(0, low)] + ramp(RISE, low, low + swing, rise_ns * NS)
              + ramp(FALL, low + swing, low, fall_ns * NS) + [(STOP, low)])
    return pwl(time, points)


def write_step(tmp_path, time, vin, vout, timepoints=2120):
    data = tmp_path / steps.STEP_FILE
    rows = "\n".join(f" {t:.15e} {a:.15e} {b:.15e}" for t, a, b in zip(time, vin, vout))
    data.write_text(" time v(inp) v(out)\n" + rows + "\n")
    log = tmp_path / steps.LOG_FILE
    log.write_text(f"Initial Transient Solution\nTransient timepoints = {timepoints}\n")
    return data, log


def step_files(tmp_path, rise_ns=100.0, fall_ns=100.0, **changes):
    time = grid(RISE, RISE + EDGE, FALL, FALL + EDGE, RISE + rise_ns * NS, FALL + fall_ns * NS)
    vin = pwl(time, input_points())
    return write_step(tmp_path, time, vin, step_output(time, rise_ns, fall_ns), **changes)


def load_points(load=20e-6):
    return [(0, 0), (RISE, 0), (RISE + EDGE, load), (FALL, load), (FALL + EDGE, 0), (STOP, 0)]


def load_output(time, droop_mv=(20.0, 20.0), peak_ns=5.0, recover_ns=(50.0, 50.0), senses=(-1, 1)):
    # the output leaves VCM by the droop at the peak and returns linearly, so it
    # enters 1 mV of its final value at peak + (recover - peak)
    points = [(0, VCM)]
    for start, droop, recover, sense in zip((RISE, FALL), droop_mv, recover_ns, senses):
        peak = start + peak_ns * NS
        back = return_time(start, droop, recover, peak_ns)
        points += [(start, VCM), (peak, VCM + sense * droop * 1e-3), (back, VCM)]
    points.append((STOP, VCM))
    return pwl(time, points)


def return_time(start, droop, recover, peak_ns):
    if droop <= 1.0:
        return start + (peak_ns + 50) * NS
    return start + peak_ns * NS + (recover - peak_ns) * NS * droop / (droop - 1.0)


def load_corners(peak_ns=5.0, recover_ns=(50.0, 50.0), droop_mv=(20.0, 20.0)):
    corners = [RISE, RISE + EDGE, FALL, FALL + EDGE]
    for start, droop, recover in zip((RISE, FALL), droop_mv, recover_ns):
        corners += [start + peak_ns * NS, return_time(start, droop, recover, peak_ns)]
    return corners


def write_load(tmp_path, time, current, vout, timepoints=2120):
    data = tmp_path / steps.LOAD_FILE
    rows = "\n".join(f" {t:.15e} {a:.15e} {b:.15e}" for t, a, b in zip(time, current, vout))
    data.write_text(" time i(vsense) v(out)\n" + rows + "\n")
    log = tmp_path / steps.LOG_FILE
    log.write_text(f"Transient timepoints = {timepoints}\n")
    return data, log


def load_files(tmp_path, load=20e-6, timepoints=2120, **shape):
    time = grid(*load_corners(**{key: value for key, value in shape.items() if key != "senses"}))
    return write_load(tmp_path, time, pwl(time, load_points(load)), load_output(time, **shape),
                      timepoints)


# ------------------------------------------------------------------
# Input step
# ------------------------------------------------------------------

def test_straight_ramps_read_their_slew_and_settling(tmp_path):
    found = steps.figures("tran", *step_files(tmp_path, rise_ns=50.0, fall_ns=40.0))
    # 0.5 V in 50 ns is 10 V/us; 1 percent is left 0.5 ns before the ramp ends,
    # counted from the input's 1 percent point 10 ps into its edge
    assert found["slew_vus"] == pytest.approx(10.0, rel=1e-6)
    assert found["settle_ns"] == pytest.approx(49.5 - 0.01, abs=1e-6)


def test_settling_just_past_its_limit_reads_above_it(tmp_path):
    # settles at 201 ns after the input's corner, 200.99 ns after its 1 percent point
    found = steps.figures("tran", *step_files(tmp_path, rise_ns=201.0 / 0.99))
    assert found["settle_ns"] > 200
    assert found["settle_ns"] == pytest.approx(200.99, abs=1e-6)


def test_slew_just_past_its_limit_reads_below_it(tmp_path):
    found = steps.figures("tran", *step_files(tmp_path, rise_ns=40.0, fall_ns=0.5 / 9.99e6 / NS))
    assert found["slew_vus"] < 10
    assert found["slew_vus"] == pytest.approx(9.99, rel=1e-6)


@pytest.mark.parametrize("rise_ns, fall_ns", [(40.0, 60.0), (60.0, 40.0)])
def test_slower_edge_and_later_settling_in_either_order(tmp_path, rise_ns, fall_ns):
    found = steps.figures("tran", *step_files(tmp_path, rise_ns=rise_ns, fall_ns=fall_ns))
    assert found["slew_vus"] == pytest.approx(0.5 / 60e-9 / 1e6, rel=1e-6)
    assert found["settle_ns"] == pytest.approx(0.99 * 60 - 0.01, abs=1e-6)


@pytest.mark.parametrize("rising, falling", [
    (steps.StepEdge("rising", 12.0, 70.0), steps.StepEdge("falling", 15.0, 90.0)),
    (steps.StepEdge("rising", 15.0, 90.0), steps.StepEdge("falling", 12.0, 70.0)),
])
def test_pick_over_edges(rising, falling):
    assert steps.slower_and_later([rising, falling]) == (12.0, 90.0)


def test_ringing_settles_at_its_last_exit(tmp_path):
    time = grid(RISE, RISE + EDGE, FALL, FALL + EDGE)
    vin = pwl(time, input_points())
    vout = pwl(time, input_points())
    # a decaying ring after the rising edge, leaving the 5 mV band for the last time at 150 ns
    after = (time > RISE + 20 * NS) & (time < FALL)
    ring = 0.05 * numpy.exp(-(time - RISE - 20 * NS) / (30 * NS)) * numpy.cos(
        2 * math.pi * (time - RISE) / (20 * NS))
    vout = vout + numpy.where(after, ring, 0)
    found = steps.step_figures(steps.waveform.read_columns(
        write_step(tmp_path, time, vin, vout)[0], steps.STEP_COLUMNS))
    # the last exit lies on the ring's last peak above the band, within a period of the envelope
    envelope = 20 + 30 * math.log(0.05 / 0.005)
    assert envelope - 20 < found[0].settle_ns <= envelope + 0.1


@pytest.mark.parametrize("make, message", [
    (lambda time: (pwl(time, input_points(step=0.4)), step_output(time)), "not a step of 0.5"),
    (lambda time: (numpy.full(len(time), VCM), step_output(time)), "not a step of 0.5"),
    (lambda time: (pwl(time, [(0, 1.25), (RISE, 1.25), (RISE + EDGE, 0.75), (FALL, 0.75),
                              (FALL + EDGE, 1.25), (STOP, 1.25)]), step_output(time)),
     "must rise once and then fall once"),
    (lambda time: (pwl(time, input_points()[:-2] + [(FALL + EDGE, 0.75), (1500 * NS, 0.75),
                                                   (1500 * NS + EDGE, 1.25), (STOP, 1.25)]),
                   step_output(time)), "crosses its middle 3 times"),
    (lambda time: (pwl(time, input_points()), numpy.full(len(time), 0.75)), "did not follow"),
    (lambda time: (pwl(time, input_points()), step_output(time, swing=0.4)), "did not follow"),
    (lambda time: (pwl(time, input_points()), step_output(time, rise_ns=800.0)), "never settles"),
    (lambda time: (pwl(time, input_points()), step_output(time, fall_ns=1200.0)), "did not follow"),
])
def test_runs_that_did_not_step_the_follower_fail(tmp_path, make, message):
    time = grid(RISE, RISE + EDGE, FALL, FALL + EDGE)
    vin, vout = make(time)
    with pytest.raises(StepError, match=message):
        steps.figures("tran", *write_step(tmp_path, time, vin, vout))


def test_step_still_moving_at_the_window_end_fails(tmp_path):
    # settles 900 ns after the rising edge, inside its window but not in its quiet stretch
    with pytest.raises(StepError, match="outside its band on the rising edge .* never settles"):
        steps.figures("tran", *step_files(tmp_path, rise_ns=900.0 / 0.99))


# ------------------------------------------------------------------
# Load step
# ------------------------------------------------------------------

def test_linear_droop_and_recovery(tmp_path):
    found = steps.figures("loadstep", *load_files(tmp_path, droop_mv=(22.0, 21.0),
                                                   recover_ns=(48.0, 45.0)))
    assert found["droop_mv"] == pytest.approx(22.0, rel=1e-6)
    assert found["recover_ns"] == pytest.approx(48.0 - 0.01, abs=1e-6)


def test_droop_just_past_its_limit_reads_above_it(tmp_path):
    found = steps.figures("loadstep", *load_files(tmp_path, droop_mv=(20.0, 50.01)))
    assert found["droop_mv"] > 50
    assert found["droop_mv"] == pytest.approx(50.01, rel=1e-6)


def test_recovery_just_past_its_limit_reads_above_it(tmp_path):
    found = steps.figures("loadstep", *load_files(tmp_path, recover_ns=(501.0, 50.0)))
    assert found["recover_ns"] > 500
    assert found["recover_ns"] == pytest.approx(500.99, abs=1e-6)


@pytest.mark.parametrize("droop_mv, recover_ns", [
    ((22.0, 25.0), (60.0, 45.0)),
    ((25.0, 22.0), (45.0, 60.0)),
])
def test_worse_edge_in_either_order(tmp_path, droop_mv, recover_ns):
    files = load_files(tmp_path, droop_mv=droop_mv, recover_ns=recover_ns)
    found = steps.figures("loadstep", *files)
    assert found["droop_mv"] == pytest.approx(25.0, rel=1e-6)
    assert found["recover_ns"] == pytest.approx(59.99, abs=1e-6)


@pytest.mark.parametrize("applied, removed", [
    (steps.LoadEdge("applied", 22.0, 60.0), steps.LoadEdge("removed", 25.0, 45.0)),
    (steps.LoadEdge("applied", 25.0, 45.0), steps.LoadEdge("removed", 22.0, 60.0)),
])
def test_pick_over_load_edges(applied, removed):
    assert steps.worse_load([applied, removed]) == (25.0, 60.0)


@pytest.mark.parametrize("shape, message", [
    ({"load": 10e-6}, "not a step of 20 uA"),
    ({"load": 0.0}, "not a step of 20 uA"),
    ({"load": -20e-6}, "draws -20 uA before its step"),
    ({"senses": (1, 1)}, "applied load is \\+20 mV, in the wrong sense"),
    ({"senses": (-1, -1)}, "removed load is -20 mV, in the wrong sense"),
    ({"droop_mv": (0.9, 20.0)}, "never leaves 1 mV of its final value on the applied load"),
    ({"recover_ns": (50.0, 800.0)}, "outside its band on the removed load .* never settles"),
])
def test_load_runs_that_did_not_load_the_follower_fail(tmp_path, shape, message):
    if shape.get("load") == -20e-6:
        time = grid(*load_corners())
        current = pwl(time, [(0, -20e-6), (RISE, -20e-6), (RISE + EDGE, 0), (FALL, 0),
                             (FALL + EDGE, -20e-6), (STOP, -20e-6)])
        files = write_load(tmp_path, time, current, load_output(time))
    else:
        files = load_files(tmp_path, **shape)
    with pytest.raises(StepError, match=message):
        steps.figures("loadstep", *files)


# ------------------------------------------------------------------
# Missing and garbled runs
# ------------------------------------------------------------------

@pytest.mark.parametrize("bench, text, message", [
    ("tran", "", "does not start with the columns time v\\(inp\\) v\\(out\\)"),
    ("tran", " time v(out) v(inp)\n 0 1 1\n 1e-9 1 1\n", "does not start with the columns"),
    ("tran", " time v(inp) v(out)\n 0 1 1\n 1e-9 nan 1\n", "is not 3 numbers"),
    ("tran", " time v(inp) v(out)\n 0 1 1\n", "too few"),
    ("loadstep", " time v(out)\n 0 1\n 1e-9 1\n", "does not start with the columns"),
    ("loadstep", " time i(vsense) v(out)\n 0 0 1\n 1e-9 0 1.0x\n", "is not 3 numbers"),
])
def test_garbled_waveforms_fail(tmp_path, bench, text, message):
    data = tmp_path / "data.txt"
    data.write_text(text)
    log = tmp_path / steps.LOG_FILE
    log.write_text("Transient timepoints = 100\n")
    with pytest.raises(StepError, match=message):
        steps.figures(bench, data, log)


@pytest.mark.parametrize("bench", ["tran", "loadstep"])
def test_missing_waveform_fails(tmp_path, bench):
    log = tmp_path / steps.LOG_FILE
    log.write_text("Transient timepoints = 100\n")
    with pytest.raises(StepError, match="does not exist"):
        steps.figures(bench, tmp_path / "absent.txt", log)


@pytest.mark.parametrize("text, message", [
    ("", "of 0 transients, not 1"),
    ("Transient timepoints = 2120\nTransient timepoints = 2120\n", "of 2 transients, not 1"),
    ("Transient timepoints = many\n", "is not a count"),
    (f"Transient timepoints = {steps.STEP_CAP + 1}\n", f"over its cap of {steps.STEP_CAP}"),
])
def test_bad_step_counts_fail(tmp_path, text, message):
    data, log = step_files(tmp_path)
    log.write_text(text)
    with pytest.raises(StepError, match=message):
        steps.figures("tran", data, log)


def test_count_at_the_cap_passes(tmp_path):
    steps.figures("tran", *step_files(tmp_path, timepoints=steps.STEP_CAP))
    steps.figures("loadstep", *load_files(tmp_path, timepoints=steps.LOAD_CAP))


def test_load_count_over_its_cap_fails(tmp_path):
    with pytest.raises(StepError, match=f"over its cap of {steps.LOAD_CAP}"):
        steps.figures("loadstep", *load_files(tmp_path, timepoints=steps.LOAD_CAP + 1))


def test_missing_log_fails(tmp_path):
    data, log = step_files(tmp_path)
    log.unlink()
    with pytest.raises(StepError, match="run log .* does not exist"):
        steps.figures("tran", data, log)


# ------------------------------------------------------------------
# Bench post
# ------------------------------------------------------------------

def test_main_prints_the_two_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    step_files(tmp_path, rise_ns=50.0, fall_ns=40.0)
    assert steps.main(["tran"]) == 0
    assert capsys.readouterr().out == "slew_vus = 10.0000\nsettle_ns = 49.4900\n"


def test_main_prints_the_load_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    load_files(tmp_path, droop_mv=(22.0, 21.0), recover_ns=(48.0, 45.0))
    assert steps.main(["loadstep"]) == 0
    assert capsys.readouterr().out == "droop_mv = 22.0000\nrecover_ns = 47.9900\n"


@pytest.mark.parametrize("bench", ["tran", "loadstep"])
def test_main_fails_with_one_line_and_no_figure(tmp_path, monkeypatch, capsys, bench):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt_27_3v3")
    (tmp_path / steps.LOG_FILE).write_text("Transient timepoints = 100\n")
    assert steps.main([bench]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith(f"steps: {bench} at tt_27_3v3: ")
    assert captured.err.count("\n") == 1
    assert not re.search(r"\w\s*=\s*\S", captured.err)


def test_main_without_files_or_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert steps.main(["tran"]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_main_reads_named_files(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    data, log = step_files(tmp_path)
    assert steps.main(["tran", "--data", str(data), "--log", str(log)]) == 0
    assert capsys.readouterr().out.startswith("slew_vus = 5.0000\n")


def test_main_refuses_an_unknown_bench(capsys):
    with pytest.raises(SystemExit):
        steps.main(["ramp"])


# ------------------------------------------------------------------
# Hand calculations against the datasheet page
# ------------------------------------------------------------------

PAGE = ROOT / "doc" / "opamp_datasheet.rst"
CORNER = "tt_27_3v3"
PAIR_FINGERS = 64
MOS = "@m.x1.x{}.msky130_fd_pr__{}_g5v0d10v5[{}]"
OPERATING_POINT = {
    "tail_a":      (7, MOS.format("m1_1", "pfet", "id")),
    "m8_a":        (24, MOS.format("m8_1", "pfet", "id")),
    "gm1_s":       (32, MOS.format("m3a_1", "pfet", "gm")),
    "gm9_s":       (3, MOS.format("m9_1", "nfet", "gm")),
    "junction_f":  (PAIR_FINGERS, MOS.format("m3a_1", "pfet", "cbs")),
    "cc_f":        (4, "@c.x1.xcc_1.c1[capacitance]"),
}


def slew_hand(tail_a, cc_f, cl_f, junction_f, m8_a):
    """Slew rate of the rising and the falling edge, V/us.

    Stage 1 drives its tail current into Cc on both edges.  On the rising edge
    the tail follows INN up and charges the pair's source junctions as well,
    and M8 must also carry CL and Cc.
    """
    rising = min(tail_a / (cc_f + junction_f), m8_a / (cl_f + cc_f))
    falling = tail_a / cc_f
    return rising / 1e6, falling / 1e6


def settle_hand(slew_vus, cc_f, gm1_s, step_v=0.5, band_v=0.005):
    """Slewing until the error is SR tau, then a pole of tau = Cc/gm1 down to the band, ns."""
    tau = cc_f / gm1_s
    slew = slew_vus * 1e6
    linear = slew * tau
    if linear >= step_v:
        return tau * math.log(step_v / band_v) * 1e9
    return ((step_v - linear) / slew + tau * math.log(linear / band_v)) * 1e9


def output_tank(gm1_s, gm9_s, cc_f, cl_f):
    """The closed follower's output as a parallel G, L and CL: G = gm9 - gm1, L = Cc/(gm1 gm9)."""
    conductance = gm9_s - gm1_s
    inductance = cc_f / (gm1_s * gm9_s)
    alpha = conductance / (2 * cl_f)
    omega = math.sqrt(1 / (inductance * cl_f) - alpha ** 2)
    return alpha, omega


def droop_hand(load_a, gm1_s, gm9_s, cc_f, cl_f):
    """Peak of the tank's response to a load step, mV."""
    alpha, omega = output_tank(gm1_s, gm9_s, cc_f, cl_f)
    peak = math.atan(omega / alpha) / omega
    return load_a / (cl_f * omega) * math.exp(-alpha * peak) * math.sin(omega * peak) * 1e3


def recover_hand(load_a, gm1_s, gm9_s, cc_f, cl_f, band_v=1e-3):
    """Time for the envelope of the tank's response to fall to the band, ns."""
    alpha, omega = output_tank(gm1_s, gm9_s, cc_f, cl_f)
    return math.log(load_a / (cl_f * omega * band_v)) / alpha * 1e9


def operating_point(corner_name, folder):
    """Inputs of the hand calculations from an operating point of the follower at a corner."""
    corner = spice.corners(ROOT / spice.LIMITS)[corner_name]
    assert corner["params"]["cl"] == "2p"
    deck = ("* follower at vcm\n" + spice.header(corner)
            + (ROOT / "apposedpairs" / "sizing" / "opamp.spice").read_text()
            + "Vdd VDD 0 {vdd}\nVss VSS 0 0\nVin INP 0 dc {vcm}\nX1 VDD VSS INP OUT OUT opamp\n"
            + "CL OUT 0 {cl}\n.control\nsave all "
            + " ".join(vector for _, vector in OPERATING_POINT.values()) + "\nop\n"
            + "\n".join(f"let {name} = abs({count} * {vector})"
                        for name, (count, vector) in OPERATING_POINT.items())
            + "\nprint " + " ".join(OPERATING_POINT) + "\n.endc\n.end\n")
    found = spice.need(spice.run(deck, folder), list(OPERATING_POINT),
                       f"operating point at {corner_name}")
    found["cl_f"] = 2e-12
    return found


@pytest.fixture(scope="module")
def operating_points(tmp_path_factory):
    found = {}

    def at(corner_name):
        if corner_name not in found:
            found[corner_name] = operating_point(corner_name, tmp_path_factory.mktemp(corner_name))
        return found[corner_name]
    return at


def test_operating_point_of_the_hand_inputs(operating_points):
    # the size table's tail and second-stage currents, Cc and M9 near its gm/ID of 11
    point = operating_points(CORNER)
    assert point["cc_f"] == pytest.approx(1.26e-12, rel=0.01)
    assert point["tail_a"] == pytest.approx(15.75e-6, rel=0.05)
    assert point["m8_a"] == pytest.approx(54e-6, rel=0.1)
    assert point["gm9_s"] / point["m8_a"] == pytest.approx(11, rel=0.1)
    assert point["gm1_s"] == pytest.approx(134.2e-6, rel=0.05)
    assert 0 < point["junction_f"] < 0.2 * point["cc_f"]


def test_hand_slew_against_the_page(operating_points):
    point = operating_points(CORNER)
    rising, falling = slew_hand(point["tail_a"], point["cc_f"], point["cl_f"], point["junction_f"],
                                point["m8_a"])
    page = datasheet.page_figure(PAGE, "slew", CORNER)
    # stage 1, not M8, sets the rising edge, and the falling edge is the faster one; the
    # run's falling edge, 13 percent above the hand figure, would fail the comparison
    assert rising == pytest.approx(point["tail_a"] / (point["cc_f"] + point["junction_f"]) / 1e6)
    assert rising < falling
    assert rising == pytest.approx(page, rel=0.06)


def test_hand_settling_against_the_page(operating_points):
    point = operating_points(CORNER)
    rising, _ = slew_hand(point["tail_a"], point["cc_f"], point["cl_f"], point["junction_f"],
                          point["m8_a"])
    expected = settle_hand(rising, point["cc_f"], point["gm1_s"])
    assert expected == pytest.approx(datasheet.page_figure(PAGE, "settle", CORNER), rel=0.2)


def test_hand_droop_against_the_page(operating_points):
    point = operating_points(CORNER)
    expected = droop_hand(20e-6, point["gm1_s"], point["gm9_s"], point["cc_f"], point["cl_f"])
    assert expected == pytest.approx(datasheet.page_figure(PAGE, "load_droop", CORNER), rel=0.25)


def test_hand_recovery_against_the_page(operating_points):
    point = operating_points(CORNER)
    expected = recover_hand(20e-6, point["gm1_s"], point["gm9_s"], point["cc_f"], point["cl_f"])
    assert expected == pytest.approx(datasheet.page_figure(PAGE, "load_recover", CORNER), rel=0.3)


def test_hand_slew_where_the_row_is_missed(operating_points):
    # the constant-gm tail falls with Rbias high and cold, and Cc is at its high corner
    point = operating_points("ss_m40_3v0")
    rising, falling = slew_hand(point["tail_a"], point["cc_f"], point["cl_f"], point["junction_f"],
                                point["m8_a"])
    page = datasheet.page_figure(PAGE, "slew", "ss_m40_3v0")
    assert rising < falling < 10
    assert rising == pytest.approx(page, rel=0.06)


@pytest.mark.parametrize("function, arguments, expected", [
    # 15.75 uA into 1.26 pF is 12.5 V/us; 0.14 pF of junctions take it to 11.25 V/us
    (slew_hand, (15.75e-6, 1.26e-12, 2e-12, 0.14e-12, 100e-6), (11.25, 12.5)),
    # 40 uA from M8 into 3.26 pF is 12.27 V/us, below the tail's 12.5
    (slew_hand, (15.75e-6, 1.26e-12, 2e-12, 0.0, 40e-6), (40 / 3.26, 12.5)),
    # tau of 10 ns: 10 V/us slews 0.4 V in 40 ns, then 10 ns ln(0.1/0.005)
    (settle_hand, (10.0, 1e-12, 100e-6), (40 + 10 * math.log(20),)),
    (settle_hand, (100.0, 1e-12, 100e-6), (10 * math.log(100),)),
])
def test_hand_functions_on_round_numbers(function, arguments, expected):
    found = function(*arguments)
    found = found if isinstance(found, tuple) else (found,)
    assert found == pytest.approx(expected, rel=1e-9)


def test_tank_against_its_step_response():
    # the tank's peak and envelope against a fine integration of the same circuit
    gm1, gm9, cc, cl, load = 134e-6, 600e-6, 1.26e-12, 2e-12, 20e-6
    conductance, inductance = gm9 - gm1, cc / (gm1 * gm9)
    step = 1e-12
    voltage = current = 0.0
    trace = []
    for _ in range(200000):
        current += voltage / inductance * step
        voltage += (-load - conductance * voltage - current) / cl * step
        trace.append(voltage)
    trace = numpy.abs(numpy.array(trace))
    assert trace.max() * 1e3 == pytest.approx(droop_hand(load, gm1, gm9, cc, cl), rel=1e-3)
    last = numpy.flatnonzero(trace > 1e-3)[-1] * step * 1e9
    assert last <= recover_hand(load, gm1, gm9, cc, cl)
    half_period = math.pi / output_tank(gm1, gm9, cc, cl)[1] * 1e9
    assert last > recover_hand(load, gm1, gm9, cc, cl) - half_period
