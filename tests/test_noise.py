# ------------------------------------------------------------------
# tests/test_noise.py  Input-referred noise density of the follower
# ------------------------------------------------------------------
import math
import re

import numpy
import pytest
from conftest import ROOT

from apposedpairs.checks import datasheet, noise
from apposedpairs.checks.noise import Group, NoiseError
from apposedpairs.sizing import gmid, opamp, spice

TABLES = ROOT / "build" / "gmid"
PAGE = ROOT / "doc" / "opamp_datasheet.rst"
DECK = ROOT / "benches" / "noise.sp"

PAIR = "onoise.m.x1.xm3a_1.msky130_fd_pr__pfet_g5v0d10v5"
SINK = "onoise.m.x1.xm7a_1.msky130_fd_pr__nfet_g5v0d10v5"
GENERATORS = (PAIR, PAIR + ".id", PAIR + ".1overf", SINK, SINK + ".id", SINK + ".1overf")


def spectrum(white_nv=20.0, corner_hz=50e3, gain=1.0, frequency=None):
    """Powers in V^2/Hz of a white floor with flicker below a corner frequency."""
    if frequency is None:
        frequency = numpy.logspace(1, 7, 61)
    white = (white_nv * 1e-9) ** 2
    pink = white * corner_hz / frequency
    columns = {"frequency": frequency, "inoise_spectrum": white + pink,
               "onoise_spectrum": (white + pink) * gain ** 2}
    # two devices share the output power, half thermal and half flicker
    for name in (PAIR, SINK):
        columns[name] = columns["onoise_spectrum"] / 2
        columns[name + ".id"] = numpy.full_like(frequency, white * gain ** 2 / 2)
        columns[name + ".1overf"] = pink * gain ** 2 / 2
    return columns


def write(path, columns):
    """A wrdata file as ngspice writes it for all vectors, the scale written twice."""
    names = ["frequency"] + list(columns)
    rows = [" ".join(f"{columns[name][index]:.10e}" for name in names)
            for index in range(len(columns["frequency"]))]
    path.write_text(" " + " ".join(names) + "\n" + "\n".join(rows) + "\n")
    return path


def figures(tmp_path, columns, where="test"):
    return noise.noise_figures(noise.read_noise(write(tmp_path / noise.NOISE_FILE, columns)), where)


# ------------------------------------------------------------------
# Densities
# ------------------------------------------------------------------

def test_density_at_each_frequency(tmp_path):
    found = figures(tmp_path, spectrum(white_nv=20.0, corner_hz=50e3))
    assert found.densities_nv["vn_10k_nv"] == pytest.approx(20.0 * math.sqrt(1 + 5.0), rel=1e-6)
    assert found.densities_nv["vn_1m_nv"] == pytest.approx(20.0 * math.sqrt(1 + 0.05), rel=1e-6)
    assert found.gain == pytest.approx(1.0, rel=1e-9)


def test_thermal_and_flicker_parts(tmp_path):
    found = figures(tmp_path, spectrum(white_nv=20.0, corner_hz=50e3, gain=0.95))
    assert found.thermal_nv == pytest.approx(20.0, rel=1e-6)
    assert found.flicker_nv == pytest.approx(20.0 * math.sqrt(5.0), rel=1e-6)


@pytest.mark.parametrize("white, above", [(50.01, True), (49.99, False)])
def test_just_past_the_limit(tmp_path, white, above):
    # a white density of 50.01 nV/rtHz reads above the 50 nV/rtHz row
    value = figures(tmp_path, spectrum(white_nv=white, corner_hz=1e-3)).densities_nv["vn_10k_nv"]
    assert (value > 50.0) == above
    assert value == pytest.approx(white, abs=1e-4)


@pytest.mark.parametrize("low, high", [(30.0, 45.0), (45.0, 30.0)])
def test_between_points_either_slope(tmp_path, low, high):
    # 8 kHz and 12.5 kHz around 10 kHz: log-log interpolation sits half way in log power
    frequency = numpy.array([1e3, 8e3, 12.5e3, 2e6])
    density = numpy.array([low, low, high, high]) * 1e-9
    columns = {"frequency": frequency, "inoise_spectrum": density ** 2, "onoise_spectrum": density ** 2,
               PAIR + ".id": density ** 2 / 2, PAIR + ".1overf": density ** 2 / 2}
    value = figures(tmp_path, columns).densities_nv["vn_10k_nv"]
    fraction = math.log10(10e3 / 8e3) / math.log10(12.5e3 / 8e3)
    expected = 10 ** (math.log10(low) + fraction * (math.log10(high) - math.log10(low)))
    assert value == pytest.approx(expected, rel=1e-9)
    assert min(low, high) < value < max(low, high)


# ------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [(-2e-18, -5e-18), (-5e-18, -2e-18)])
def test_negative_generators_lowest_named_either_order(tmp_path, first, second):
    columns = spectrum()
    columns[PAIR + ".id"] = numpy.full(61, first)
    columns[SINK + ".id"] = numpy.full(61, second)
    lowest = PAIR if first < second else SINK
    with pytest.raises(NoiseError, match=re.escape(f"2 noise generators have negative power, "
                                                   f"the lowest {lowest}.id with -5e-18 V^2/Hz")):
        figures(tmp_path, columns)


def test_one_negative_point_is_refused(tmp_path):
    columns = spectrum()
    columns[SINK + ".id"] = columns[SINK + ".id"].copy()
    columns[SINK + ".id"][40] = -1e-30
    with pytest.raises(NoiseError, match=r"1 noise generators .* at 1e\+05 Hz"):
        figures(tmp_path, columns)


@pytest.mark.parametrize("value, message", [
    (0.0,    "inoise_spectrum is 0 V^2/Hz"),
    (-1e-16, "inoise_spectrum is -1e-16 V^2/Hz"),
])
def test_total_not_above_zero(tmp_path, value, message):
    columns = spectrum()
    columns["inoise_spectrum"] = columns["inoise_spectrum"].copy()
    columns["inoise_spectrum"][30] = value
    with pytest.raises(NoiseError, match=re.escape(message)):
        figures(tmp_path, columns)


@pytest.mark.parametrize("gain, refused", [(0.899, True), (0.901, False), (1.099, False), (1.101, True),
                                           (0.001, True)])
def test_follower_gain(tmp_path, gain, refused):
    if refused:
        with pytest.raises(NoiseError, match="the follower is not working"):
            figures(tmp_path, spectrum(gain=gain))
    else:
        assert figures(tmp_path, spectrum(gain=gain)).gain == pytest.approx(gain, rel=1e-6)


def test_frequency_outside_the_sweep(tmp_path):
    with pytest.raises(NoiseError, match="not 1e\\+06 Hz"):
        figures(tmp_path, spectrum(frequency=numpy.logspace(1, 5, 41)))


def test_no_flicker_generator(tmp_path):
    columns = {name: value for name, value in spectrum().items() if not name.endswith(".1overf")}
    with pytest.raises(NoiseError, match=r"no generator ending in \.1overf"):
        figures(tmp_path, columns)


HEADER = "frequency frequency inoise_spectrum onoise_spectrum " + " ".join(GENERATORS)
ROW = " ".join(["1e4"] * 2 + ["1e-15"] * 8)


@pytest.mark.parametrize("text, message", [
    ("", "does not start with the columns"),
    ("time v(out)\n1 2\n", "does not start with the columns"),
    ("frequency frequency onoise_spectrum " + " ".join(GENERATORS) + "\n", "does not start with the columns"),
    ("frequency frequency inoise_spectrum onoise_spectrum\n" + "1e4 1e4 1e-15 1e-15\n" * 2,
     "holds no generator"),
    (HEADER + " " + PAIR + "\n", "repeats a column"),
    (HEADER + "\n" + ROW + "\n", "too few"),
    (HEADER + "\n" + ROW + "\n" + ROW.replace("1e-15", "nan", 1) + "\n", "is not 10 numbers"),
    (HEADER + "\n" + ROW + "\n" + ROW.rsplit(" ", 1)[0] + "\n", "is not 10 numbers"),
    (HEADER + "\n" + ROW + "\n" + ROW + "\n", "does not rise"),
    (HEADER + "\n" + ROW.replace("1e4", "0") + "\n" + ROW + "\n", "not above 0"),
])
def test_garbled_data_fails(tmp_path, text, message):
    path = tmp_path / noise.NOISE_FILE
    path.write_text(text)
    with pytest.raises(NoiseError, match=message):
        noise.read_noise(path)


def test_missing_data_fails(tmp_path):
    with pytest.raises(NoiseError, match="noise data .* does not exist"):
        noise.read_noise(tmp_path / noise.NOISE_FILE)


# ------------------------------------------------------------------
# Bench post
# ------------------------------------------------------------------

def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write(tmp_path / noise.NOISE_FILE, spectrum(white_nv=20.0, corner_hz=50e3))
    assert noise.main([]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["vn_10k_nv", "vn_1m_nv", "vn_thermal_10k_nv",
                                                        "vn_flicker_10k_nv", "gain_10k"]
    assert lines[0] == f"vn_10k_nv = {20.0 * math.sqrt(6.0):.4f}"


@pytest.mark.parametrize("text", [None, "", "\0\0"])
def test_main_fails_on_missing_or_garbled_data(tmp_path, monkeypatch, capsys, text):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    if text is not None:
        (tmp_path / noise.NOISE_FILE).write_text(text)
    assert noise.main([]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("noise: ") and captured.err.count("\n") == 1
    assert "=" not in captured.err


def test_main_without_data_or_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert noise.main([]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


# ------------------------------------------------------------------
# The deck on known circuits
# ------------------------------------------------------------------

# A 10 kohm resistor in the input of an ideal follower carries no current,
# so its whole 4kTR reaches the input.  An off nfet adds its generators.
RESISTOR = """
.subckt opamp VDD VSS INP INN OUT
Rn INP x 10k
E1 OUT 0 x INN 1e6
XMoff OUT VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=8
.ends opamp
"""

# A fully-on short nfet as the lower arm of a divider in the input, as in
# the kit's trap: its thermal noise reads negative
SWITCH = """
.subckt opamp VDD VSS INP INN OUT
Rin INP x 100k
XMsw x VDD y VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
Ry y VSS 100k
E1 OUT 0 x INN 1e6
.ends opamp
"""


def run_deck(tmp_path, circuit):
    corner = spice.corners(ROOT / spice.LIMITS)[opamp.TT]
    title, _, body = DECK.read_text().partition("\n")
    spice.run(f"{title}\n{spice.header(corner)}{circuit}{body}", tmp_path)
    return noise.read_noise(tmp_path / noise.NOISE_FILE)


def test_deck_reads_a_resistor(tmp_path):
    found = noise.noise_figures(run_deck(tmp_path, RESISTOR), "resistor")
    expected = math.sqrt(4 * noise.BOLTZMANN * 300.15 * 10e3) * 1e9
    assert found.densities_nv["vn_10k_nv"] == pytest.approx(expected, rel=1e-3)
    assert found.densities_nv["vn_1m_nv"] == pytest.approx(expected, rel=1e-3)


def test_deck_refuses_a_fully_on_short_nfet(tmp_path):
    with pytest.raises(NoiseError, match=r"negative power, the lowest onoise\.m\.x1\.xmsw\..*\.id"):
        noise.noise_figures(run_deck(tmp_path, SWITCH), "switch")


# ------------------------------------------------------------------
# Hand calculation against the committed datasheet page
# ------------------------------------------------------------------

def test_hand_thermal_is_the_textbook_sum():
    pair = Group("pfet_g5v0d10v5", 136e-6, 8e-6, 192e-6, 2e-6, 1.34)
    sinks = Group("nfet_g5v0d10v5", 118e-6, 18e-6, 36e-6, 8e-6, 1.42)
    mirror = Group("pfet_g5v0d10v5", 35e-6, 10e-6, 4.15e-6, 2e-6, 1.33)
    thermal, flicker = noise.hand_density(pair, sinks, mirror, 1e4)
    kt = noise.BOLTZMANN * 300.15
    assert thermal == pytest.approx(2 * 4 * kt * (2 / 3) / 136e-6 * (1 + 118 / 136 + 35 / 136), rel=1e-12)
    assert flicker > 0


def test_hand_flicker_falls_with_frequency():
    pair = Group("pfet_g5v0d10v5", 136e-6, 8e-6, 192e-6, 2e-6, 1.34)
    low = noise.hand_density(pair, pair, pair, 1e4)[1]
    high = noise.hand_density(pair, pair, pair, 1e6)[1]
    assert low / high == pytest.approx(100 ** noise.FLICKER["pfet_g5v0d10v5"].ef, rel=1e-9)


def hand_groups(tables):
    """Pair, sinks and mirror load of one side at tt_27_3v3, gm from the gm/ID tables."""
    sizing = opamp.size(tables)
    gm = opamp.corner_model(tables, sizing, opamp.TT)["gm"]
    groups = []
    for name, vds in (("M3", opamp.VDS["pair"]), ("M7", opamp.VDS["sink"]), ("M4", opamp.MIRROR[4])):
        device = sizing.devices[name]
        point = opamp.at_density(tables, device.model, opamp.TT, device.l, vds,
                                 device.current / device.width)
        groups.append(Group(device.model, gm[name], device.current, device.width * 1e-6,
                            device.l * 1e-6, 1 + point["gmb_gm"]))
    return groups


def test_hand_density_against_the_datasheet():
    # flicker of the mirror load and the sinks sets the 10 kHz figure, so
    # the comparison carries both parts
    thermal, flicker = noise.hand_density(*hand_groups(gmid.load(TABLES)), 10e3)
    hand = math.sqrt(thermal + flicker) * 1e9
    figure = datasheet.page_figure(PAGE, "noise_10k", opamp.TT)
    assert hand == pytest.approx(figure, rel=0.15)
