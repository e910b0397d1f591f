# ------------------------------------------------------------------
# tests/test_spice.py  Locked corners and ngspice runs
# ------------------------------------------------------------------
import re
from pathlib import Path

import pytest
from conftest import CASES

from apposedpairs import tech
from apposedpairs.sizing import gmid, spice
from apposedpairs.sizing.spice import SpiceError

TYPICAL = {"name": "tt_27_3v3", "process": "tt", "vdd": 3.3, "temp": 27,
           "params": {"cl": "2p", "vcm": 1.0}}
SLOW = {"name": "ss_m40_3v0", "process": "ss", "vdd": 3.0, "temp": -40,
        "res": "high", "cap": "high"}
FAST = {"name": "ff_125_3v6", "process": "ff", "vdd": 3.6, "temp": 125,
        "res": "low", "cap": "low"}

LIMITS = """\
kind = "analog"

[[corner]]
name    = "tt_27_3v3"
process = "tt"
vdd     = 3.3
temp    = 27
params  = {cl = "2p", vcm = 1.0}

[[corner]]
name    = "ss_m40_3v0"
process = "ss"
vdd     = 3.0
temp    = -40
res     = "high"
cap     = "high"
"""


def write(path, text):
    path.write_text(text)
    return path


# ------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------

def test_corners_by_name(tmp_path):
    found = spice.corners(write(tmp_path / "limits.toml", LIMITS))
    assert list(found) == ["tt_27_3v3", "ss_m40_3v0"]
    assert found["ss_m40_3v0"]["temp"] == -40
    assert found["tt_27_3v3"]["params"]["vcm"] == 1.0


def test_corners_missing_file(tmp_path):
    with pytest.raises(SpiceError, match="does not exist"):
        spice.corners(tmp_path / "none.toml")


def test_corners_none_named(tmp_path):
    with pytest.raises(SpiceError, match="names no corner"):
        spice.corners(write(tmp_path / "limits.toml", 'kind = "analog"\n'))


def test_corners_garbled(tmp_path):
    with pytest.raises(SpiceError):
        spice.corners(write(tmp_path / "limits.toml", '[[corner]\nname = "tt_27_3v3"\n'))


def test_corner_without_name(tmp_path):
    with pytest.raises(SpiceError):
        spice.corners(write(tmp_path / "limits.toml", '[[corner]]\nprocess = "tt"\n'))


def test_corners_directory(tmp_path):
    with pytest.raises(SpiceError, match="is a directory"):
        spice.corners(tmp_path)


def test_corners_binary():
    with pytest.raises(SpiceError, match="corners_binary.toml is not a text file"):
        spice.corners(CASES / "corners_binary.toml")


@pytest.mark.parametrize("vdd, passed", [(5.0, True), (5.001, False), (1e-3, True), (0, False),
                                         (-3.3, False), (3300, False)])
def test_corner_supply_edges(tmp_path, vdd, passed):
    # the common mode is set to zero so that only the supply is judged
    text = LIMITS.replace("vdd     = 3.3", f"vdd     = {vdd}").replace("vcm = 1.0}", "vcm = 0.0}", 1)
    path = write(tmp_path / "limits.toml", text)
    if passed:
        assert spice.corners(path)["tt_27_3v3"]["vdd"] == vdd
    else:
        with pytest.raises(SpiceError, match=f"tt_27_3v3 of {path} gives vdd = {vdd:g} V; .* at most 5 V"):
            spice.corners(path)


@pytest.mark.parametrize("line, message", [
    ('vdd     = "3.3"', "vdd = '3.3', not a number of volts"),
    ("vdd     = true", "vdd = True, not a number of volts"),
    ("vdd     = nan", "vdd = nan, not a number of volts"),
    ('temp    = "27C"', "temp = '27C', not a temperature in C"),
    ("temp    = inf", "temp = inf, not a temperature in C"),
    ('process = 3', "process = 3, not a model section name"),
    ('params  = 2', "params = 2, not a table"),
    ('params  = {cl = "2p", vcm = [1.0]}', r"the parameter vcm = \[1.0\]"),
    ('params  = {cl = "", vcm = 1.0}', "the parameter cl = ''"),
])
def test_corner_garbled_value(tmp_path, line, message):
    key = line.split()[0]
    old = next(entry for entry in LIMITS.splitlines() if entry.startswith(key))
    path = write(tmp_path / "limits.toml", LIMITS.replace(old, line, 1))
    with pytest.raises(SpiceError, match=f"corner tt_27_3v3 of {path} gives {message}"):
        spice.corners(path)


@pytest.mark.parametrize("case, name, temp", [
    ("corners_temp_m100.toml",   "ss_m40_3v0", "-100"),
    ("corners_temp_m40p01.toml", "ss_m40_3v0", "-40.01"),
    ("corners_temp_150.toml",    "ff_125_3v6", "150"),
    ("corners_temp_200.toml",    "ff_125_3v6", "200"),
    ("corners_temp_125p01.toml", "ff_125_3v6", "125.01"),
])
def test_corner_outside_the_model_range(case, name, temp):
    message = (f"corner {name} of {CASES / case}: temp = {temp} C is outside -40 to 125 C "
               "(the span of the locked corners, as the kit's models give no range)")
    with pytest.raises(SpiceError, match=f"^{re.escape(message)}$"):
        spice.corners(CASES / case)


@pytest.mark.parametrize("line", ["temp    = -273.15", "temp    = -40.001", "temp    = 125.001"])
def test_corner_temperature_just_outside(tmp_path, line):
    path = write(tmp_path / "limits.toml", LIMITS.replace("temp    = 27", line, 1))
    with pytest.raises(SpiceError, match=f"corner tt_27_3v3 of {path}: temp = .* C is outside -40 to 125 C"):
        spice.corners(path)


@pytest.mark.parametrize("line", ["temp    = -40", "temp    = -39.999", "temp    = 124.999", "temp    = 125"])
def test_corner_temperature_inside(tmp_path, line):
    path = write(tmp_path / "limits.toml", LIMITS.replace("temp    = 27", line, 1))
    assert spice.corners(path)["tt_27_3v3"]["temp"] == float(line.split()[-1])


def test_good_corners_at_the_bounds():
    temps = [corner["temp"] for corner in spice.corners(CASES / "corners_good.toml").values()]
    assert (min(temps), max(temps)) == (-40, 125)


def test_plain_resistors_outside_the_model_range():
    schematic = (Path(spice.__file__).parent / "opamp.spice").read_text()
    assert spice.with_temperature(schematic, FAST).count("\nRRc ") == 1
    with pytest.raises(tech.RuleError, match=r"^temp_c = 150 C is outside -40 to 125 C"):
        spice.with_temperature(schematic, {**FAST, "temp": 150})


@pytest.mark.parametrize("vcm, refused", [(-0.001, True), (0, False), (3.3, False), (3.301, True),
                                          (100, True)])
def test_corner_common_mode_within_supply(tmp_path, vcm, refused):
    old = 'params  = {cl = "2p", vcm = 1.0}'
    path = write(tmp_path / "limits.toml", LIMITS.replace(old, f'params  = {{cl = "2p", vcm = {vcm}}}', 1))
    if refused:
        with pytest.raises(SpiceError, match=f"corner tt_27_3v3 of {path} gives vcm = {vcm:g} V, "
                                             "outside its supply of 0 to 3.3 V"):
            spice.corners(path)
    else:
        assert spice.corners(path)["tt_27_3v3"]["params"]["vcm"] == vcm


@pytest.mark.parametrize("res, cap", [("hi", "high"), ("high", "typ"), ("typ", "typ"), ("low", "")])
def test_corner_passive_names(tmp_path, res, cap):
    text = LIMITS.replace('res     = "high"', f'res     = "{res}"').replace('cap     = "high"', f'cap     = "{cap}"')
    with pytest.raises(SpiceError, match="the kit's corners are high and low"):
        spice.corners(write(tmp_path / "limits.toml", text))


@pytest.mark.parametrize("res, cap", [("high", "low"), ("low", "high"), ("low", "low")])
def test_corner_passive_pairs(tmp_path, res, cap):
    text = LIMITS.replace('res     = "high"', f'res     = "{res}"').replace('cap     = "high"', f'cap     = "{cap}"')
    found = spice.corners(write(tmp_path / "limits.toml", text))["ss_m40_3v0"]
    assert (found["res"], found["cap"]) == (res, cap)


@pytest.mark.parametrize("text", ['corner = 3\n', 'corner = [1, 2]\n', '[[corner]]\nname = "a b"\n'
                                  'process = "tt"\nvdd = 3.3\ntemp = 27\n'])
def test_corners_not_tables(tmp_path, text):
    with pytest.raises(SpiceError, match=str(tmp_path / "limits.toml")):
        spice.corners(write(tmp_path / "limits.toml", text))


SPEC = """
[[spec]]
name   = "iq"
figure = "dc.iq_ua"
max    = 500
unit   = "uA"
"""


def test_spec_row(tmp_path):
    row = spice.spec("iq", write(tmp_path / "limits.toml", LIMITS + SPEC))
    assert (row["max"], row["unit"]) == (500, "uA")


@pytest.mark.parametrize("text, message", [
    ("", "has no spec row iq"),
    (SPEC + SPEC, "repeats the spec row iq"),
    (SPEC.replace("max    = 500", ""), "gives neither min nor max"),
    (SPEC.replace("max    = 500", 'max    = "500"'), "gives max = '500', not a number"),
    (SPEC.replace('unit   = "uA"', ""), "gives no unit"),
    ("spec = 3\n", "gives spec as a value"),
])
def test_spec_row_refused(tmp_path, text, message):
    text = text + LIMITS if text.startswith("spec") else LIMITS + text
    with pytest.raises(SpiceError, match=message):
        spice.spec("iq", write(tmp_path / "limits.toml", text))


def test_locked_specification_reads():
    corners = spice.corners()
    assert len(corners) == 19
    assert all(0 < corner["vdd"] <= spice.VDD_MAX for corner in corners.values())
    assert spice.spec("iq")["max"] == 500


# ------------------------------------------------------------------
# Model cards
# ------------------------------------------------------------------

def included(text):
    return [Path(line.split()[1]) for line in text.splitlines() if line.startswith(".include")]


def test_typical_models():
    text = spice.models(TYPICAL)
    assert "parameters_res_nom.spice" in text
    assert "res_typical__cap_typical.spice" in text
    assert all(path.is_file() for path in included(text))
    assert not any(line.startswith(".lib") or line.startswith(".endl") for line in text.splitlines())


@pytest.mark.parametrize("corner", [SLOW, FAST, {**SLOW, "cap": "low"}, {**FAST, "cap": "high"}])
def test_passive_corner_swapped(corner):
    res, cap = corner["res"], corner["cap"]
    text = spice.models(corner)
    assert f"parameters_fet_{corner['process']}.spice" in text
    assert f"parameters_res_{res}.spice" in text
    assert f"parameters_cap_{cap}.spice" in text
    assert f"res_{res}__cap_{cap}.spice" in text
    assert "res_nom" not in text and "cap_nom" not in text and "typical" not in text
    assert all(path.is_file() for path in included(text))


def test_mismatch_section():
    text = spice.models(TYPICAL, mismatch=True)
    assert re.search(r"mc_mm_switch\s*=\s*1", text, re.IGNORECASE)
    assert not re.search(r"mc_mm_switch\s*=\s*1", spice.models(TYPICAL), re.IGNORECASE)


def test_unknown_process():
    with pytest.raises(SpiceError, match="no section xx"):
        spice.models({**TYPICAL, "process": "xx"})


def test_wrong_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(gmid.SweepError, match="does not exist"):
        spice.models(TYPICAL)


def test_header():
    text = spice.header(SLOW, seed=7)
    lines = text.splitlines()
    for line in (".temp -40", ".param vdd=3.0", spice.OPTIONS, ".option seed=7"):
        assert line in lines
    assert ".param cl=2p" in spice.header(TYPICAL).splitlines()
    assert ".option seed" not in spice.header(TYPICAL)


# ------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------

@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """Install a shell script as ngspice; the script checks that it runs in the deck's folder."""
    def install(body):
        script = tmp_path / "bin" / "ngspice"
        script.parent.mkdir(exist_ok=True)
        script.write_text(f'#!/bin/sh\n[ "$1 $2" = "-b deck.sp" ] && [ -f deck.sp ] || exit 9\n{body}\n')
        script.chmod(0o755)
        monkeypatch.setattr(gmid, "NGSPICE", str(script))
        return script
    return install


def test_run_reads_figures(tmp_path, fake_ngspice):
    fake_ngspice('cat deck.sp\necho "gm1_us = 1.184e+02" >&2')
    folder = tmp_path / "run"
    deck = "* test deck\nugb_mhz = 24.71\npm_deg =  -3.5\nphase_low = 1.2 deg\n"
    figures = spice.run(deck, folder)
    assert figures == {"ugb_mhz": 24.71, "pm_deg": -3.5, "gm1_us": 118.4}
    assert (folder / "deck.sp").read_text() == deck
    assert (folder / ".spiceinit").read_text() == gmid.SPICEINIT
    assert "gm1_us" in (folder / "run.log").read_text()


@pytest.mark.parametrize("log", [
    "Error: unknown subckt: x1 vdd vss inp inn out opamp",
    "meas ac ugb when mag=0 failed!",
    "doAnalyses: TRAN:  Timestep too small",
])
def test_run_error_lines(tmp_path, fake_ngspice, log):
    fake_ngspice(f'echo "x = 1.5"\necho "{log}"')
    with pytest.raises(SpiceError, match="failed: " + re.escape(log.split(":")[0])):
        spice.run("* deck\n", tmp_path / "run")


def test_run_same_figure_at_two_precisions(tmp_path, fake_ngspice):
    fake_ngspice('echo "phase_low = -4.843630e-02"\necho "phase_low = -0.0484363"')
    assert spice.run("* deck\n", tmp_path / "run") == {"phase_low": pytest.approx(-0.0484363)}


@pytest.mark.parametrize("first, second", [("1.5", "1.6"), ("1.6", "1.5")])
def test_run_figure_printed_twice_with_other_values(tmp_path, fake_ngspice, first, second):
    fake_ngspice(f'echo "x = {first}"\necho "x = {second}"')
    with pytest.raises(SpiceError, match="printed x twice"):
        spice.run("* deck\n", tmp_path / "run")


def test_run_exit_code(tmp_path, fake_ngspice):
    fake_ngspice('echo "x = 1.5"\nexit 1')
    with pytest.raises(SpiceError, match="exit code 1"):
        spice.run("* deck\n", tmp_path / "run")


@pytest.mark.parametrize("warning", [
    "Warning: Dynamic gmin stepping failed",
    "Warning: source stepping failed",
])
def test_run_stepping_warning_passes(tmp_path, fake_ngspice, warning):
    fake_ngspice(f'echo "{warning}"\necho "x = 1.5"')
    assert spice.run("* deck\n", tmp_path / "run") == {"x": 1.5}


def test_run_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setattr(gmid, "NGSPICE", str(tmp_path / "bin" / "ngspice"))
    with pytest.raises(SpiceError, match="is not installed"):
        spice.run("* deck\n", tmp_path / "run")


def test_run_ngspice_not_executable(tmp_path, monkeypatch):
    script = tmp_path / "ngspice"
    script.write_text("#!/bin/sh\n")
    script.chmod(0o644)
    monkeypatch.setattr(gmid, "NGSPICE", str(script))
    with pytest.raises(SpiceError, match=f"cannot start {script}: Permission denied"):
        spice.run("* deck\n", tmp_path / "run")


def test_run_time_out(tmp_path, fake_ngspice, monkeypatch):
    fake_ngspice("exec sleep 10")
    monkeypatch.setattr(spice, "TIMEOUT", 0.5)
    with pytest.raises(SpiceError, match="did not finish within 0.5 s"):
        spice.run("* deck\n", tmp_path / "run")


def test_run_folder_is_a_file(tmp_path, fake_ngspice):
    fake_ngspice("cat deck.sp")
    (tmp_path / "run").write_text("")
    with pytest.raises(SpiceError, match="cannot write the run folder"):
        spice.run("* deck\n", tmp_path / "run")


def test_run_binary_output(tmp_path, fake_ngspice):
    fake_ngspice("printf 'x = 1.5\\n\\377\\376\\n'")
    assert spice.run("* deck\n", tmp_path / "run") == {"x": 1.5}


def test_run_many_counts(tmp_path, fake_ngspice):
    fake_ngspice("cat deck.sp")
    jobs = [(f"index = {index}\n", tmp_path / f"run_{index}") for index in range(4)]
    seen = []
    spice.run_many(jobs, workers=2, progress=lambda done, total, name: seen.append((done, total, name)))
    assert [(done, total) for done, total, _ in seen] == [(1, 4), (2, 4), (3, 4), (4, 4)]
    assert sorted(name for _, _, name in seen) == [f"run_{index}" for index in range(4)]


def test_run_many_keeps_order(tmp_path, fake_ngspice):
    fake_ngspice("cat deck.sp")
    jobs = [(f"* deck {index}\nindex = {index}\n", tmp_path / f"run_{index}") for index in range(6)]
    results = spice.run_many(jobs, workers=3)
    assert [figures["index"] for figures in results] == list(range(6))


def test_run_many_stops_on_a_failure(tmp_path, fake_ngspice):
    fake_ngspice("cat deck.sp")
    jobs = [("x = 1\n", tmp_path / "good"), ("Error: no convergence\n", tmp_path / "bad")]
    with pytest.raises(SpiceError, match="no convergence"):
        spice.run_many(jobs, workers=2)


# ------------------------------------------------------------------
# Needed figures
# ------------------------------------------------------------------

def test_need():
    figures = {"ugb_mhz": 24.7, "pm_deg": 66.0}
    assert spice.need(figures, ("ugb_mhz", "pm_deg"), "loop") is figures
    with pytest.raises(SpiceError, match="loop at tt printed no gm1_us, p2_mhz"):
        spice.need(figures, ("ugb_mhz", "gm1_us", "p2_mhz"), "loop at tt")
