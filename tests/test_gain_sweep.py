# ------------------------------------------------------------------
# tests/test_gain_sweep.py  Output swing and input range at 60 dB
# ------------------------------------------------------------------
import math
import re
import tomllib

import numpy
import pytest
from conftest import ROOT

from apposedpairs.checks import datasheet, gain_sweep
from apposedpairs.checks.gain_sweep import BENCHES, SweepError
from apposedpairs.sizing import spice

UP, DOWN = BENCHES["swing"]
ICMR = BENCHES["icmr"][0]
PAGE = ROOT / "doc" / "opamp_datasheet.rst"
CORNER = "tt_27_3v3"


def write_walk(folder, walk, levels, gains, supplies=None):
    supplies = supplies or [104.0] * len(levels)
    lines = [" " + " ".join(walk.columns)]
    lines += [f" {step} {level:.10e} {gain:.10e} {supply:.10e}"
              for step, (level, gain, supply) in enumerate(zip(levels, gains, supplies))]
    path = folder / walk.file
    path.write_text("\n".join(lines) + "\n")
    return path


def cross(walk, levels, gains, supplies=None):
    supplies = supplies or [104.0] * len(levels)
    return gain_sweep.crossing(numpy.array(levels), numpy.array(gains), numpy.array(supplies),
                               walk, "test")


def ending_at(level, gain_before=70.0, stride=0.02, sense=1):
    """Last two points of a walk whose 60 dB crossing falls exactly at level."""
    gain_after = gain_before - (gain_before - 60.0) / 0.5
    before = level - sense * stride / 2
    return [before, before + sense * stride], [gain_before, gain_after]


# ------------------------------------------------------------------
# Interpolation and limits
# ------------------------------------------------------------------

def test_crossing_is_interpolated_in_db():
    assert cross(UP, [1.0, 3.20, 3.22, 3.24], [105.0, 80.0, 64.0, 56.0]) == pytest.approx(3.23)


def test_crossing_walking_down():
    assert cross(DOWN, [1.0, 0.10, 0.08, 0.06], [105.0, 75.0, 62.0, 58.0]) == pytest.approx(0.07)


@pytest.mark.parametrize("walk, level, limit, passes", [
    (UP,   2.599, 2.6, lambda value, limit: value >= limit),
    (DOWN, 0.301, 0.3, lambda value, limit: value <= limit),
    (ICMR, 1.499, 1.5, lambda value, limit: value >= limit),
])
def test_just_past_each_limit(walk, level, limit, passes):
    tail, gains = ending_at(level, sense=walk.sense)
    value = cross(walk, [1.0] + tail, [105.0] + gains)
    assert value == pytest.approx(level, abs=1e-9)
    assert not passes(value, limit)


def test_limits_match_the_locked_rows():
    rows = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "opamp.limits.toml").read_text())["spec"]}
    assert rows["swing_high"]["min"] == 2.6 and rows["swing_high"]["figure"] == "swing.vout_high_v"
    assert rows["swing_low"]["max"] == 0.3 and rows["swing_low"]["figure"] == "swing.vout_low_v"
    assert rows["icmr_high"]["min"] == 1.5 and rows["icmr_high"]["figure"] == "icmr.vcm_high_v"


# ------------------------------------------------------------------
# The walk's pick
# ------------------------------------------------------------------

LEVELS = [1.0, 2.00, 2.02, 2.04, 3.00, 3.02]


@pytest.mark.parametrize("walk, gains, expected", [
    # two crossings, the nearer one shallow and then deep: the nearer one is read either way
    (UP, [105.0, 70.0, 55.0, 70.0, 70.0, 30.0], 2.00 + 0.02 * 10 / 15),
    (UP, [105.0, 70.0, 30.0, 70.0, 70.0, 55.0], 2.00 + 0.02 * 10 / 40),
    (ICMR, [105.0, 70.0, 55.0, 70.0, 70.0, 30.0], 2.00 + 0.02 * 10 / 15),
    (ICMR, [105.0, 70.0, 30.0, 70.0, 70.0, 55.0], 2.00 + 0.02 * 10 / 40),
])
def test_first_crossing_from_vcm_either_order(walk, gains, expected):
    assert cross(walk, LEVELS, gains) == pytest.approx(expected)


@pytest.mark.parametrize("near, far", [(55.0, 30.0), (30.0, 55.0)])
def test_first_crossing_walking_down_either_order(near, far):
    levels = [1.0, 0.50, 0.48, 0.46, 0.10, 0.08]
    gains = [105.0, 70.0, near, 70.0, 70.0, far]
    assert cross(DOWN, levels, gains) == pytest.approx(0.50 - 0.02 * 10 / (70.0 - near))


@pytest.mark.parametrize("high, low", [(3.25, 0.05), (1.40, 0.90), (3.25, 0.90), (1.40, 0.05)])
def test_each_side_gives_its_own_figure(tmp_path, high, low):
    # the two crossings at unequal distances from vcm, in both orders
    tail_up, gains_up = ending_at(high)
    tail_down, gains_down = ending_at(low, sense=-1)
    write_walk(tmp_path, UP, [1.0] + tail_up, [105.0] + gains_up)
    write_walk(tmp_path, DOWN, [1.0] + tail_down, [105.0] + gains_down)
    found = gain_sweep.figures("swing", tmp_path, "test")
    assert found == {"vout_high_v": pytest.approx(high), "vout_low_v": pytest.approx(low)}


def test_swapped_sides_are_refused(tmp_path):
    tail_up, gains_up = ending_at(3.25)
    tail_down, gains_down = ending_at(0.05, sense=-1)
    write_walk(tmp_path, UP, [1.0] + tail_down, [105.0] + gains_down)
    write_walk(tmp_path, DOWN, [1.0] + tail_up, [105.0] + gains_up)
    with pytest.raises(SweepError, match="swing_up.txt: the output does not move up at point 1"):
        gain_sweep.figures("swing", tmp_path, "test")


# ------------------------------------------------------------------
# Walks that did not measure what they claim
# ------------------------------------------------------------------

@pytest.mark.parametrize("walk, levels, gains, supplies, message", [
    (ICMR, [1.0, 1.02], [59.9, 40.0], None, "59.90 dB at the first point .*already below 60 dB"),
    (ICMR, [1.0, 2.0, 3.3], [105.0, 90.0, 61.0], None,
     "never falls below 60 dB up to input 3.3000 V; the walk must reach the crossing"),
    (UP, [1.0, 3.20, 3.23], [105.0, 70.0, 50.0], None, "between points 30.0 mV apart, more than 25 mV"),
    (UP, [1.0, 1.32, 1.32], [105.0, 104.0, 50.0], None, "does not move up at point 2"),
    (DOWN, [1.0, 0.5, 0.48], [105.0, 80.0, 50.0], [104.0, 0.004, 104.0],
     "supply current is 0.004 uA at point 1 .*outside 10 to 1000 uA"),
    # a point solved far outside the rails, as ff_125_3v0 once did without the shunt
    (UP, [1.0, 2.66, 2.68], [105.0, 82.7, -279.2], [153.8, 146.6, -1.061e5],
     "supply current is -1.061e[+]05 uA at point 2 .*not at a working point"),
    (UP, [1.0, 2.66, 2.68], [105.0, 82.7, 50.0], [153.8, 146.6, 1001.0],
     "supply current is 1001 uA at point 2"),
    # a false state that drew a supply current inside the window, as the icmr walk once did
    # at ff_m40_3v0_rchigh
    (ICMR, [1.0, 2.04, 2.06], [105.7, 72.98, -345.4], [75.8, 73.2, 24.1],
     "gain is -345.4 dB at point 2 .*below -40 dB; the follower is not at a working point"),
    (ICMR, [1.0, 2.04, 2.06], [105.7, 72.98, -40.01], [75.8, 73.2, 72.0], "below -40 dB"),
])
def test_refused_walks(walk, levels, gains, supplies, message):
    with pytest.raises(SweepError, match=message):
        cross(walk, levels, gains, supplies)


def test_gain_at_the_false_state_bound_is_a_working_point():
    assert cross(ICMR, [1.0, 2.04, 2.06], [105.7, 72.98, -40.0], [75.8, 73.2, 72.0]) == \
        pytest.approx(2.04 + 0.02 * 12.98 / 112.98)


def test_exactly_at_the_floor_is_above():
    assert cross(ICMR, [1.0, 2.0, 2.02], [105.0, 60.0, 50.0]) == pytest.approx(2.0)


@pytest.mark.parametrize("text, message", [
    ("", "does not start with the columns step in_v gain_db supply_ua"),
    (" step out_v gain_db supply_ua\n 0 1 105 104\n 1 2 50 104\n", "does not start with the columns"),
    (" step in_v gain_db supply_ua\n 0 1 105 104\n", "holds 1 points, too few"),
    (" step in_v gain_db supply_ua\n 0 1 105 104\n 1 2 nan 104\n", "is not 4 numbers"),
    (" step in_v gain_db supply_ua\n 0 1 105 104\n 1 2 50\n", "is not 4 numbers"),
    ("\0\0", "is not a text file"),
])
def test_garbled_walk_fails(tmp_path, text, message):
    (tmp_path / ICMR.file).write_text(text)
    with pytest.raises(SweepError, match=message):
        gain_sweep.figures("icmr", tmp_path, "test")


def test_missing_walk_fails(tmp_path):
    tail, gains = ending_at(3.25)
    write_walk(tmp_path, UP, [1.0] + tail, [105.0] + gains)
    with pytest.raises(SweepError, match="swing_down.txt does not exist"):
        gain_sweep.figures("swing", tmp_path, "test")


# ------------------------------------------------------------------
# Bench post
# ------------------------------------------------------------------

def test_main_prints_both_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    tail_up, gains_up = ending_at(3.25)
    tail_down, gains_down = ending_at(0.05, sense=-1)
    write_walk(tmp_path, UP, [1.0] + tail_up, [105.0] + gains_up)
    write_walk(tmp_path, DOWN, [1.0] + tail_down, [105.0] + gains_down)
    assert gain_sweep.main(["swing"]) == 0
    assert capsys.readouterr().out == "vout_high_v = 3.2500\nvout_low_v = 0.0500\n"


@pytest.mark.parametrize("text", [None, "", "garbage\n"])
def test_main_fails_on_missing_or_garbled_walk(tmp_path, monkeypatch, capsys, text):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    if text is not None:
        (tmp_path / ICMR.file).write_text(text)
    assert gain_sweep.main(["icmr"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("gain_sweep: ") and captured.err.count("\n") == 1
    assert not re.search(r"\w\s*=\s*[-+\d.]", captured.err)


def test_main_without_a_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert gain_sweep.main(["swing"]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


# ------------------------------------------------------------------
# The decks' walks on an amplifier of known gain
# ------------------------------------------------------------------

GAIN = 1e5
HALF = 1.65

# The output is half + half tanh(A vid / half), so the gain at an output
# level is A (1 - ((out - half) / half)^2).  A resistor draws the supply.
TANH_AMPLIFIER = f"""
.subckt opamp VDD VSS INP INN OUT
Bout OUT VSS v = {HALF} + {HALF} * tanh({GAIN:g} * (v(INP) - v(INN)) / {HALF})
Rsupply VDD VSS 33k
.ends opamp
"""

# A gain of 1 + A (1 - v(INP) / 2.5) that falls with the input common mode
RANGE_AMPLIFIER = f"""
.subckt opamp VDD VSS INP INN OUT
Bout OUT VSS v = v(INP) + {GAIN:g} * max(1 - v(INP) / 2.5, 0) * (v(INP) - v(INN))
Rsupply VDD VSS 33k
.ends opamp
"""


# The synthetic amplifiers swing their whole output for tens of uV at the
# input, far inside ngspice's default tolerances, so they are solved to
# tighter ones.  The op-amp's walk reads the same gains to 0.001 dB with
# these tolerances and with the defaults.
TOLERANCES = ".option reltol=1e-9 vntol=1e-13"


def run_deck(bench, amplifier, folder):
    title, _, body = (ROOT / "benches" / f"{bench}.sp").read_text().partition("\n")
    deck = f"{title}\n.param vdd=3.3\n.param cl=2p\n.param vcm=1.0\n{TOLERANCES}\n{amplifier}\n{body}"
    spice.run(deck, folder)
    return gain_sweep.figures(bench, folder, "synthetic")


def tanh_gain_db(level):
    return 20 * numpy.log10(GAIN * (1 - ((level - HALF) / HALF) ** 2))


def test_swing_deck_walks_to_the_known_crossings(tmp_path):
    # 60 dB where (out - half)^2 / half^2 = 1 - 1000 / A
    offset = HALF * math.sqrt(1 - 1e3 / GAIN)
    found = run_deck("swing", TANH_AMPLIFIER, tmp_path)
    for walk, crossing in ((UP, HALF + offset), (DOWN, HALF - offset)):
        levels, gains, _ = gain_sweep.read_walk(tmp_path / walk.file, walk)
        assert gains == pytest.approx(tanh_gain_db(levels), abs=0.01)
        assert (levels[-2] - crossing) * (levels[-1] - crossing) < 0
        assert abs(levels[-1] - levels[-2]) == pytest.approx(0.02, abs=1e-3)
        # a straight line in dB between the two points around the crossing
        before, after = tanh_gain_db(levels[-2:])
        line = levels[-2] + (before - 60) / (before - after) * (levels[-1] - levels[-2])
        assert found[walk.figure] == pytest.approx(line, abs=1e-4)

    # strides of 320, 80 and 20 mV from vcm
    levels, _, _ = gain_sweep.read_walk(tmp_path / UP.file, UP)
    assert levels[:6] == pytest.approx([1.0, 1.32, 1.64, 1.96, 2.28, 2.60], abs=1e-4)


def test_icmr_deck_walks_to_the_known_crossing(tmp_path):
    # 1 + A (1 - v / 2.5) = 1000
    expected = 2.5 * (1 - 999 / GAIN)
    found = run_deck("icmr", RANGE_AMPLIFIER, tmp_path)
    assert found["vcm_high_v"] == pytest.approx(expected, abs=2e-3)


def test_decks_end_in_strides_the_post_accepts():
    for bench in BENCHES:
        text = (ROOT / "benches" / f"{bench}.sp").read_text()
        strides = [float(word) for word in re.search(r"compose strides values (.*)", text)[1].split()]
        assert strides == sorted(strides, reverse=True)
        assert strides[-1] <= gain_sweep.BRACKET_MAX_V
        for walk in BENCHES[bench]:
            assert f"wrdata {walk.file} {' '.join(walk.columns[1:])}" in text


# ------------------------------------------------------------------
# Hand calculations against the datasheet page at tt_27_3v3
# ------------------------------------------------------------------

DEVICE = "@m.x1.x{name}_1.msky130_fd_pr__{kind}_g5v0d10v5[{parameter}]"
QUANTITIES = {
    "vsd_sat_m8": ("m8", "pfet", "vdsat"), "gm_m9": ("m9", "nfet", "gm"), "id_m9": ("m9", "nfet", "id"),
    "gds_m8": ("m8", "pfet", "gds"), "gds_m9": ("m9", "nfet", "gds"), "vds_sat_m9": ("m9", "nfet", "vdsat"),
    "vsd_sat_m1": ("m1", "pfet", "vdsat"), "vsg_m3": ("m3a", "pfet", "vgs"), "vth_m3": ("m3a", "pfet", "vth"),
    "vth_m1": ("m1", "pfet", "vth"), "gm_m3": ("m3a", "pfet", "gm"), "id_m3": ("m3a", "pfet", "id"),
}


def excess(gain_db):
    """How many times the gain at vcm exceeds the 60 dB floor."""
    return 10 ** ((gain_db - gain_sweep.GAIN_FLOOR_DB) / 20)


def swing_high_hand(vdd, second_stage_gain, gm_over_id_m9, times):
    """M8 deep in triode is a resistor R8 carrying VSD / R8 through M9, so the second
    stage's gain gm9 R8 falls to VSD (gm/ID)9, and the crossing is where it has lost times."""
    return vdd - second_stage_gain / (times * gm_over_id_m9)


def swing_low_hand(vds_sat_m9, second_stage_gain, times):
    """M9 in triode carries the fixed current of M8 at a gain of 2 (VDS / VDS,sat)^2."""
    return vds_sat_m9 * math.sqrt(second_stage_gain / (2 * times))


def icmr_high_hand(vdd, vsd_sat_m1, vsg_m3, body_shift_m3, id_over_gm_m3, times):
    """M1 in triode lets the tail current, and with it gm3, fall by times; M3 then needs a
    gate drive smaller by its body shift and by ID/gm ln(times)."""
    vsg = vsg_m3 - body_shift_m3 - id_over_gm_m3 * math.log(times)
    return vdd - vsd_sat_m1 / (2 * times) - vsg


@pytest.fixture(scope="module")
def operating_point(tmp_path_factory):
    corner = spice.corners(ROOT / "signoff" / "opamp.limits.toml")[CORNER]
    schematic = (ROOT / "apposedpairs" / "sizing" / "opamp.spice").read_text()
    lets = "\n".join(f"let {name} = " + DEVICE.format(name=device, kind=kind, parameter=parameter)
                     for name, (device, kind, parameter) in QUANTITIES.items())
    deck = (f"* operating point of the follower\n{spice.header(corner)}\n{schematic}\n"
            "Vdd VDD 0 {vdd}\nVss VSS 0 0\nVin INP 0 dc {vcm}\nX1 VDD VSS INP OUT OUT opamp\n"
            f"CL OUT 0 {{cl}}\n.control\nop\n{lets}\nprint {' '.join(QUANTITIES)}\n.endc\n.end\n")
    figures = spice.run(deck, tmp_path_factory.mktemp("operating_point"))
    sizes = tomllib.loads((ROOT / "apposedpairs" / "sizing" / "opamp.sizes.toml").read_text())["devices"]
    point = spice.need(figures, list(QUANTITIES), "operating point")
    fingers_m8, fingers_m9 = sizes["M8"]["fingers"], sizes["M9"]["fingers"]
    point["second_stage_gain"] = (fingers_m9 * point["gm_m9"]
                                  / (fingers_m8 * point["gds_m8"] + fingers_m9 * point["gds_m9"]))
    point["vdd"] = corner["vdd"]
    point["times"] = excess(datasheet.page_figure(PAGE, "gain", CORNER))
    return point


def test_swing_high_against_hand(operating_point):
    point = operating_point
    figure = datasheet.page_figure(PAGE, "swing_high", CORNER)
    hand = swing_high_hand(point["vdd"], point["second_stage_gain"], point["gm_m9"] / point["id_m9"],
                           point["times"])
    # beyond the edge of saturation of M8, and within the headroom the triode model leaves
    assert point["vdd"] - point["vsd_sat_m8"] < figure < point["vdd"]
    assert 0.75 < (point["vdd"] - figure) / (point["vdd"] - hand) < 1.6


def test_swing_low_against_hand(operating_point):
    point = operating_point
    figure = datasheet.page_figure(PAGE, "swing_low", CORNER)
    hand = swing_low_hand(point["vds_sat_m9"], point["second_stage_gain"], point["times"])
    assert 0 < figure < point["vds_sat_m9"]
    assert 0.75 < figure / hand < 1.6


def test_icmr_high_against_hand(operating_point):
    point = operating_point
    figure = datasheet.page_figure(PAGE, "icmr_high", CORNER)
    # the tail climbs to VDD, so M3 loses the body shift that it has at vcm
    body_shift = point["vth_m3"] - point["vth_m1"]
    hand = icmr_high_hand(point["vdd"], point["vsd_sat_m1"], point["vsg_m3"], body_shift,
                          point["id_m3"] / point["gm_m3"], point["times"])
    edge = point["vdd"] - point["vsd_sat_m1"] - point["vsg_m3"]
    assert edge < figure < point["vdd"]
    assert 0.8 < (point["vdd"] - figure) / (point["vdd"] - hand) < 1.25
