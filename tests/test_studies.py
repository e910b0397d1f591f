# ------------------------------------------------------------------
# tests/test_studies.py  Crossing and resistor study generators
# ------------------------------------------------------------------
import json
import os
import re
import shutil
import subprocess
import tomllib

import pytest
from conftest import CASES, ROOT

from apposedpairs.sizing import resistor, spice
from apposedpairs.studies import crossings, figures, resistor_tc
from apposedpairs.studies.figures import StudyError

LIMITS = ROOT / "signoff" / "opamp.limits.toml"
SOURCE = ROOT / "signoff" / "opamp.toml"
CONFIG = ROOT / "studies" / "crossings" / "opamp.toml"
SCHEMATIC = ROOT / "apposedpairs" / "sizing" / "opamp.spice"
BENCHES = tuple(bench["name"] for bench in tomllib.loads(SOURCE.read_text())["bench"])
SIGMA_ROW = 'offset_sigma,"tt_27_3v3, sigma of 40 samples",2.06,mV,schematic'

LOCKED = list(spice.corners(LIMITS))
ADDED = list(spice.corners(CONFIG))
STUDY = [name for name, corner in spice.corners(LIMITS).items() if corner["temp"] != 27]


# ------------------------------------------------------------------
# Run folders made in the test
# ------------------------------------------------------------------

def good_value(row):
    if row.low is not None and row.high is not None:
        return (row.low + row.high) / 4
    if row.low is not None:
        return row.low + 20
    return row.high / 5


def bench_rows(benches=BENCHES):
    return [row for row in figures.rows(LIMITS)
            if not row.statistic and figures.bench_of(row) in benches]


def values_text(corner_names, changed=None, benches=BENCHES):
    changed = changed or {}
    lines = ["row,where,value,unit,netlist"]
    for row in bench_rows(benches):
        for corner in corner_names:
            value = changed.get((row.name, corner), good_value(row))
            lines.append(f"{row.name},{corner},{value},{row.unit},schematic")
    lines.append(SIGMA_ROW)
    return "\n".join(lines) + "\n"


def make_run(folder, name, corner_names, changed=None, text=None, benches=BENCHES):
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text(
        text if text is not None else values_text(corner_names, changed, benches))
    report = {"name": name, "version": "1.6c", "verdict": "PARTIAL",
              "inputs": {"benches/dc.sp": "0" * 64, "apposedpairs/sizing/opamp.spice": "1" * 64}}
    (folder / "report.json").write_text(json.dumps(report))
    return folder


@pytest.fixture(autouse=True)
def fixed_commit(monkeypatch):
    monkeypatch.setattr(figures, "commit", lambda paths, root=".": "abc1234")


def crossing_page(tmp_path, changed=None, text=None):
    run = make_run(tmp_path / "run", crossings.NAME, LOCKED + ADDED, changed, text)
    page, _, _ = crossings.build(run, CONFIG, LIMITS, SOURCE, ROOT)
    return page


def page_table(page, title):
    """Rows of the first list-table after a section title, each a list of cells."""
    lines = page.splitlines()
    start = lines.index(title)
    rows = []
    for line in lines[lines.index(".. list-table::", start):]:
        if line.startswith("   * - "):
            rows.append([line[7:]])
        elif line.startswith("     -"):
            rows[-1].append(line[6:].strip())
        elif rows and line and not line.startswith("   "):
            break
    return rows


def summary(page, title, row_name):
    return next(cells for cells in page_table(page, title) if cells[0] == row_name)


# ------------------------------------------------------------------
# Crossing corners
# ------------------------------------------------------------------

def test_committed_crossings_are_the_missing_pairings():
    locked, added = crossings.added_corners(CONFIG, LIMITS)
    pairs = {(corner["process"], corner["res"]) for corner in added.values()}
    assert pairs == {("ss", "low"), ("ff", "high"), ("sf", "low"), ("sf", "high"),
                     ("fs", "low"), ("fs", "high"), ("tt", "low"), ("tt", "high")}
    assert len(added) == 24
    assert not set(added) & set(locked)
    assert tomllib.loads(CONFIG.read_text())["include"] == "signoff/opamp.toml"


@pytest.mark.parametrize("entry, message", [
    ('name = "ss_m40_3v0_rclow"\nprocess = "ss"\nvdd = 3.0\ntemp = -40\nres = "low"\ncap = "low"',
     "locked corner"),
    ('name = "ss_m40_3v0_rclow2"\nprocess = "ss"\nvdd = 3.0\ntemp = -40\nres = "low"\ncap = "low"',
     "named apart"),
    ('name = "sf_m40_3v0_rclow"\nprocess = "sf"\nvdd = 3.0\ntemp = -40\nres = "low"\ncap = "high"',
     "both low or both high"),
    ('name = "sf_m40_3v0_rclow"\nprocess = "sf"\nvdd = 3.0\ntemp = -40\nres = "low"\ncap = "low"\n'
     'params = {cl = "4p", vcm = 1.0}', "params"),
])
def test_wrong_crossing_corner_fails(tmp_path, entry, message):
    if "params" not in entry:
        entry += '\nparams = {cl = "2p", vcm = 1.0}'
    config = tmp_path / "opamp.toml"
    config.write_text(f'include = "signoff/opamp.toml"\n\n[[corner]]\n{entry}\n')
    with pytest.raises(StudyError, match=message):
        crossings.added_corners(config, LIMITS)


# ------------------------------------------------------------------
# Crossing page
# ------------------------------------------------------------------

def source_without(tmp_path, bench):
    """A copy of the op-amp configuration with one [[bench]] table left out."""
    parts = SOURCE.read_text().split("[[bench]]")
    kept = [part for part in parts[1:] if f'name = "{bench}"' not in part]
    assert len(kept) == len(parts) - 2
    path = tmp_path / "opamp.toml"
    path.write_text("[[bench]]".join([parts[0], *kept]))
    return path


def test_page_of_a_run_that_meets_every_row(tmp_path):
    page = crossing_page(tmp_path)
    assert "No measured row is missed at an added corner." in page
    assert summary(page, "2. Rows at the added corners", "iq")[-1] == "met at every added corner"
    assert "layout figure" in summary(page, "2. Rows at the added corners", "area")[-1]


def test_row_of_a_bench_not_built_is_named(tmp_path):
    source = source_without(tmp_path, "tran")
    benches = tuple(bench for bench in BENCHES if bench != "tran")
    run = make_run(tmp_path / "run", crossings.NAME, LOCKED + ADDED, benches=benches)
    page, _, _ = crossings.build(run, CONFIG, LIMITS, source, ROOT)
    assert "no tran bench yet (stretch)" in page


def test_row_just_past_its_limit_at_one_added_corner_is_listed(tmp_path):
    page = crossing_page(tmp_path, {("iq", "sf_125_3v0_rclow"): 500.01})
    assert summary(page, "2. Rows at the added corners", "iq")[-1] == "missed at 1 of 24"
    misses = page_table(page, "4. Misses")
    assert misses[1:] == [["iq", "sf_125_3v0_rclow", "500.0", "at most 500", "uA", "binding"]]


def test_row_at_its_limit_is_met(tmp_path):
    page = crossing_page(tmp_path, {("iq", "sf_125_3v0_rclow"): 500})
    assert summary(page, "2. Rows at the added corners", "iq")[-1] == "met at every added corner"


def test_miss_at_a_locked_corner_is_not_an_added_miss(tmp_path):
    page = crossing_page(tmp_path, {("ugb", "ss_125_3v0"): 14.9})
    cells = summary(page, "2. Rows at the added corners", "ugb")
    assert cells[5:8] == ["14.90", "ss_125_3v0", "met at every added corner"]


def test_stretch_miss_is_listed_as_stretch(tmp_path):
    page = crossing_page(tmp_path, {("psrr_vss_10k", "tt_27_3v3_rchigh"): 59.99})
    assert page_table(page, "4. Misses")[1][-1] == "stretch"


@pytest.mark.parametrize("first, second", [(15.5, 16.5), (16.5, 15.5)])
def test_least_ugb_is_worst_in_both_orders(tmp_path, first, second):
    page = crossing_page(tmp_path, {("ugb", "ff_m40_3v0_rchigh"): first,
                                    ("ugb", "fs_125_3v6_rclow"): second})
    expected = "ff_m40_3v0_rchigh" if first < second else "fs_125_3v6_rclow"
    assert summary(page, "2. Rows at the added corners", "ugb")[3:5] == [f"{min(first, second):.2f}", expected]


@pytest.mark.parametrize("first, second", [(-1.9, 1.8), (1.8, -1.9)])
def test_offset_of_least_margin_is_worst_in_both_orders(tmp_path, first, second):
    page = crossing_page(tmp_path, {("offset_sys", "sf_m40_3v6_rchigh"): first,
                                    ("offset_sys", "fs_m40_3v6_rclow"): second})
    expected = "sf_m40_3v6_rchigh" if first == -1.9 else "fs_m40_3v6_rclow"
    assert summary(page, "2. Rows at the added corners", "offset_sys")[3:5] == ["-1.900", expected]


def edit_line(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


GOOD = values_text(LOCKED + ADDED)
FIRST = next(line for line in GOOD.splitlines() if line.startswith("iq,"))


@pytest.mark.parametrize("text, message", [
    ("", "header"),
    (GOOD.replace("row,where", "name,where", 1), "header"),
    (edit_line(GOOD, FIRST, FIRST.replace(",uA,", ",mA,")), "limits file gives uA"),
    (edit_line(GOOD, FIRST, FIRST.replace("100.0", "1OO")), "not a number"),
    (edit_line(GOOD, FIRST, FIRST.replace("100.0", "nan")), "not a finite number"),
    (edit_line(GOOD, FIRST, FIRST + ",extra"), "6 fields"),
    (edit_line(GOOD, FIRST, FIRST.replace("iq,", "iq_total,")), "not in the limits file"),
    (edit_line(GOOD, FIRST, FIRST.replace("tt_27_3v3", "tt_27_3v3_rcmid")), "not in the corners of the run"),
    (edit_line(GOOD, FIRST + "\n", ""), "no value of the row iq at tt_27_3v3"),
    (GOOD + FIRST + "\n", "repeated"),
    (edit_line(GOOD, FIRST, FIRST.replace("schematic", "extracted")), "on the extracted"),
    (edit_line(GOOD, SIGMA_ROW, SIGMA_ROW.replace(", sigma of 40 samples", "")), "sigma of N samples"),
    (edit_line(GOOD, FIRST, FIRST.replace("100.0", '"100.0')), "line"),
])
def test_garbled_values_file_fails(tmp_path, text, message):
    with pytest.raises(StudyError, match=message):
        crossing_page(tmp_path, text=text)


def test_missing_values_file_fails(tmp_path):
    run = make_run(tmp_path / "run", crossings.NAME, LOCKED + ADDED)
    (run / "spec" / "values.csv").unlink()
    with pytest.raises(StudyError, match="does not exist"):
        crossings.build(run, CONFIG, LIMITS, SOURCE, ROOT)


def test_missing_report_fails(tmp_path):
    run = make_run(tmp_path / "run", crossings.NAME, LOCKED + ADDED)
    (run / "report.json").write_text("{")
    with pytest.raises(StudyError, match="not valid JSON"):
        crossings.build(run, CONFIG, LIMITS, SOURCE, ROOT)


def test_run_of_another_configuration_fails(tmp_path):
    run = make_run(tmp_path / "run", "opamp", LOCKED + ADDED)
    with pytest.raises(StudyError, match="not opamp-crossings"):
        crossings.build(run, CONFIG, LIMITS, SOURCE, ROOT)


def test_run_folder_missing_fails(tmp_path):
    with pytest.raises(StudyError, match="does not exist"):
        crossings.build(tmp_path / "none", CONFIG, LIMITS, SOURCE, ROOT)


def test_new_bench_is_picked_up_and_must_give_values(tmp_path):
    benches = tuple(bench for bench in BENCHES if bench != "tran")
    run = make_run(tmp_path / "run", crossings.NAME, LOCKED + ADDED, benches=benches)
    with pytest.raises(StudyError, match="no value of the row slew .* bench tran"):
        crossings.build(run, CONFIG, LIMITS, SOURCE, ROOT)


def test_commit_names_the_last_change_of_the_inputs(monkeypatch):
    monkeypatch.undo()
    found = figures.commit(["signoff/opamp.limits.toml"], ROOT)
    assert re.fullmatch(r"[0-9a-f]{7,}( with uncommitted changes)?", found)
    with pytest.raises(StudyError, match="no input of the run is tracked"):
        figures.commit(["build/none.csv"], ROOT)


# ------------------------------------------------------------------
# Resistor substitution
# ------------------------------------------------------------------

RBIAS = "XRbias VDD rb VSS sky130_fd_pr__res_xhigh_po_1p41 l=34.365"
RC = "XRc o1 cm VSS sky130_fd_pr__res_xhigh_po_1p41 l=6.07"
COMMITTED = SCHEMATIC.read_text()


def test_substitution_replaces_both_resistors():
    text = resistor_tc.substitute(COMMITTED)
    assert RBIAS not in text and RC not in text
    assert len(re.findall(r"^RRbias VDD rb rxhigh_rt r=\{", text, re.M)) == 1
    assert len(re.findall(r"^RRc o1 cm rxhigh_rt r=\{", text, re.M)) == 1
    model = re.findall(r"^\.model rxhigh_rt r (.*)$", text, re.M)
    assert model == ["tc1={-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tc2=2.7e-6 tnom=25"]
    assert text.index(".model rxhigh_rt") < text.index(".subckt")
    assert text.replace(resistor_tc.plain_line("Rbias", "VDD", "rb", 34.365, 1.41), RBIAS) \
        .replace(resistor_tc.plain_line("Rc", "o1", "cm", 6.07, 1.41), RC).count("\n") \
        == COMMITTED.count("\n") + 3


@pytest.mark.parametrize("old, new, message", [
    (RBIAS, "", "no line of XRbias"),
    (RC, "", "no line of XRc"),
    (RC, RC + "\n" + RC, "places XRc 2 times"),
    (RBIAS, RBIAS + "\n" + RBIAS.lower(), "places XRbias 2 times"),
    (RC, RC.replace("l=6.07", "l=6.07u"), "not a length"),
    (RC, RC.replace("l=6.07", "l=inf"), "not a length"),
    (RC, RC.replace(" VSS ", " "), "is not 'XRc"),
    (RC, RC.replace("xhigh_po_1p41", "high_po_1p41"), "is not 'XRc"),
    (RBIAS, RBIAS + " mult=2", "is not 'XRbias"),
    (RBIAS, RBIAS.replace(" l=34.365", "\n+ l=34.365"), "is not 'XRbias"),
    (RBIAS, RBIAS + "\n+ mult=2", "continues"),
])
def test_wrong_resistor_line_fails(old, new, message):
    with pytest.raises(StudyError, match=message):
        resistor_tc.substitute(edit_line(COMMITTED, old, new))


@pytest.mark.parametrize("res", ["low", "typ", "high"])
@pytest.mark.parametrize("length", [34.365, 6.07])
def test_value_expression_is_the_kit_value_at_each_res_setting(res, length):
    line = resistor_tc.plain_line("Rbias", "VDD", "rb", length, 1.41)
    squares, head = map(float, re.fullmatch(
        r"RRbias VDD rb rxhigh_rt r=\{(\S+)\*sw_sky130_fd_pr__res_xhigh_po_rs\+(\S+)\*sw_poly_head_res\}",
        line).groups())
    factor = {"low": 0.875, "typ": 1.0, "high": 1.125}[res]
    value = squares * resistor.sheet_resistance(res) + head * factor
    assert value == pytest.approx(resistor_tc.sum_of(resistor.head_and_body(length, 1.41, res)), rel=1e-9)


# ------------------------------------------------------------------
# Resistor study configurations
# ------------------------------------------------------------------

def test_configurations_copy_every_bench(tmp_path):
    source = CASES / "studies_source.toml"
    written = resistor_tc.prepare(tmp_path, source, SCHEMATIC)
    original = tomllib.loads(source.read_text())
    for variant, path in written.items():
        assert path == tmp_path / variant / "opamp.toml"
        table = tomllib.loads(path.read_text())
        assert table["bench"] == original["bench"]
        assert table["spice"] == original["spice"]
        assert table["include"] == original["include"]
        assert table["name"] == f"opamp-{variant}"
        assert table["library"]["layout"] == ""
        assert "fault" not in table
    assert tomllib.loads(written["modeled"].read_text())["library"]["schematic"] == str(SCHEMATIC)
    copy = tmp_path / "rt" / "opamp.spice"
    assert tomllib.loads(written["rt"].read_text())["library"]["schematic"] == str(copy)
    assert copy.read_text() == resistor_tc.substitute(COMMITTED)


def test_configuration_of_a_source_without_benches_fails(tmp_path):
    source = tmp_path / "opamp.toml"
    source.write_text('include = "signoff/opamp.limits.toml"\n[library]\ncells = ["opamp"]\n')
    with pytest.raises(StudyError, match="no \\[\\[bench\\]\\]"):
        resistor_tc.prepare(tmp_path / "out", source, SCHEMATIC)


def test_configuration_of_a_schematic_without_resistors_fails(tmp_path):
    schematic = tmp_path / "opamp.spice"
    schematic.write_text(edit_line(COMMITTED, RC, ""))
    with pytest.raises(StudyError, match="no line of XRc"):
        resistor_tc.prepare(tmp_path / "out", SOURCE, schematic)
    assert not (tmp_path / "out").exists()


# ------------------------------------------------------------------
# Resistor study page
# ------------------------------------------------------------------

def resistor_page(tmp_path, modeled=None, with_rt=None, names=("opamp-modeled", "opamp-rt"), text=None):
    folders = {}
    for (variant, changed), name in zip((("modeled", modeled), ("rt", with_rt)), names):
        folders[variant] = make_run(tmp_path / variant, name, LOCKED, changed,
                                    text if variant == "rt" else None)
    page, _, _ = resistor_tc.build(folders, LIMITS, SOURCE, SCHEMATIC, ROOT)
    return page


def test_resistor_page_covers_the_hot_and_cold_corners(tmp_path):
    page = resistor_page(tmp_path)
    assert len(STUDY) == 18 and "tt_27_3v3" not in STUDY
    assert "No measured row is missed at a hot or cold corner" in page
    figures_of_iq = page_table(page, "3. Figures at each corner")
    assert [cells[0] for cells in figures_of_iq[1:]] == STUDY


def test_miss_with_rt_only_is_listed_with_its_run(tmp_path):
    page = resistor_page(tmp_path, with_rt={("pm", "ff_125_3v6"): 54.99})
    assert summary(page, "2. Rows at the hot and cold corners", "pm")[-1] == "missed at 1 of 18 with R(T)"
    assert page_table(page, "4. Misses")[1:] == [
        ["pm", "ff_125_3v6", "with R(T)", "54.99", "at least 55", "deg", "binding"]]


def test_miss_at_the_typical_corner_is_not_a_study_miss(tmp_path):
    page = resistor_page(tmp_path, with_rt={("pm", "tt_27_3v3"): 50})
    assert "No measured row is missed" in page


@pytest.mark.parametrize("first, second", [(120.0, 130.0), (130.0, 120.0)])
def test_greatest_iq_is_worst_in_both_orders_and_runs(tmp_path, first, second):
    changed = {("iq", "ss_125_3v0"): first, ("iq", "ff_125_3v6"): second}
    swapped = {("iq", "ss_125_3v0"): second, ("iq", "ff_125_3v6"): first}
    cells = summary(resistor_page(tmp_path, changed, swapped), "2. Rows at the hot and cold corners", "iq")
    worse = "ff_125_3v6" if second > first else "ss_125_3v0"
    other = "ss_125_3v0" if worse == "ff_125_3v6" else "ff_125_3v6"
    assert cells[3:7] == ["130.0", worse, "130.0", other]


def test_resistor_runs_swapped_fail(tmp_path):
    with pytest.raises(StudyError, match="not opamp-modeled"):
        resistor_page(tmp_path, names=("opamp-rt", "opamp-modeled"))


def test_resistor_run_with_a_missing_corner_fails(tmp_path):
    text = "\n".join(line for line in values_text(LOCKED).splitlines() if ",ff_m40_3v6," not in line)
    with pytest.raises(StudyError, match="no value of the row iq at ff_m40_3v6"):
        resistor_page(tmp_path, text=text + "\n")


# ------------------------------------------------------------------
# R(T) by hand against ngspice
# ------------------------------------------------------------------

# Rbias (l = 34.365 um, w = 1.41 um) at ss_125_3v0, res high, from the kit's
# model file: the body is rs leff / weff and each head 188.2 / (weff + 1.41)
# ohm, scaled by sw_poly_head_res.
HAND_RS = 2300.0
HAND_HEAD_FACTOR = 1.125
HAND_TC1 = -1.47e-3 - 5e-7 * HAND_RS
HAND_TC2 = 2.7e-6
HAND_TNOM = 25.0
HAND_TEMP = 125.0
HAND_R0 = HAND_RS * (34.365 - 0.0592) / (1.41 - 0.056) + 2 * 188.2 / (1.41 - 0.056 + 1.41) * HAND_HEAD_FACTOR

DECK = """* rbias_rt  R(T) of the plain Rbias at ss_125_3v0
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include {kit}/parameters_res_high.spice
{model}
{line}
Vrb rb 0 0
I1 0 VDD 1u
.temp {temp}
.control
op
let r_ohm = v(vdd) / 1e-6
print r_ohm
.endc
.end
"""


def test_hand_figures_are_the_kit_values():
    assert resistor.sheet_resistance("high") == HAND_RS
    body = resistor.coefficients(resistor.BODY, HAND_RS)
    assert (body.tc1, body.tc2, body.tnom) == pytest.approx((HAND_TC1, HAND_TC2, HAND_TNOM), rel=1e-12)
    assert resistor_tc.sum_of(resistor.head_and_body(34.365, 1.41, "high")) == pytest.approx(HAND_R0, rel=1e-9)


def test_plain_rbias_in_ngspice_follows_the_hand_r_of_t(tmp_path):
    # ngspice takes tnom from the resistor's model card, the kit's 25 C,
    # and 27 C only for a resistor without one.
    text = resistor_tc.substitute(COMMITTED)
    model = re.search(r"^\.model rxhigh_rt .*$", text, re.M)[0]
    line = re.search(r"^RRbias .*$", text, re.M)[0]
    figures_printed = spice.run(DECK.format(kit=resistor.kit_directory(), model=model, line=line, temp=HAND_TEMP), tmp_path)
    simulated = figures_printed["r_ohm"]

    hand = resistor_tc.hand_resistance(HAND_R0, HAND_TC1, HAND_TC2, HAND_TNOM, HAND_TEMP)
    assert simulated == pytest.approx(hand, rel=1e-4)

    # a tnom of 27 C or a tc1 of the wrong sign lies far outside the tolerance
    assert abs(resistor_tc.hand_resistance(HAND_R0, HAND_TC1, HAND_TC2, 27.0, HAND_TEMP) / hand - 1) > 4e-3
    assert abs(resistor_tc.hand_resistance(HAND_R0, -HAND_TC1, HAND_TC2, HAND_TNOM, HAND_TEMP) / hand - 1) > 0.5
    assert hand / HAND_R0 == pytest.approx(0.765, abs=1e-3)


# ------------------------------------------------------------------
# Make targets
# ------------------------------------------------------------------

def planned(tmp_path, target):
    shutil.copy(ROOT / "Makefile", tmp_path / "Makefile")
    # a make that runs these tests passes its flags down through the environment
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    result = subprocess.run(["make", "--no-print-directory", "-n", target], cwd=tmp_path,
                            env=environment, capture_output=True, text=True, check=True)
    return result.stdout


def test_crossings_target_runs_the_study_and_compares_its_page(tmp_path):
    plan = planned(tmp_path, "crossings")
    assert "rm -rf build/signoff/opamp-crossings" in plan
    assert "signoff run studies/crossings/opamp.toml --only spec" in plan
    # its log is written into build, which a fresh clone does not have yet
    assert plan.index("mkdir -p build") < plan.index("signoff run")
    assert plan.rstrip().endswith("cmp build/crossings.rst doc/crossings.rst")


def test_resistor_target_runs_both_variants_and_compares_its_page(tmp_path):
    plan = planned(tmp_path, "resistor-study")
    assert "apposedpairs.studies.resistor_tc prepare --out build/studies/resistor" in plan
    assert "signoff run build/studies/resistor/$variant/opamp.toml --only spec" in plan
    assert "for variant in modeled rt" in plan
    assert plan.rstrip().endswith("cmp build/resistor_study.rst doc/resistor_study.rst")


def test_studies_stay_out_of_the_default_target():
    goals = next(line for line in (ROOT / "Makefile").read_text().splitlines() if line.startswith("all:"))
    assert "crossings" not in goals.split() and "resistor-study" not in goals.split()
    ci = (ROOT / ".ci" / "run").read_text()
    assert "crossings" not in ci and "resistor-study" not in ci
