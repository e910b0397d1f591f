# ------------------------------------------------------------------
# tests/test_datasheet.py  Op-amp datasheet page from a sign-off run
# ------------------------------------------------------------------
import json
import os
import math
import shutil
import statistics
import subprocess
from dataclasses import replace

import pytest
from conftest import CASES, ROOT

from apposedpairs.checks import datasheet
from apposedpairs.checks.datasheet import DatasheetError, Figures, Row, Value

LIMITS = CASES / "datasheet_limits.toml"
CORNERS = ("tt_27_3v3", "ss_m40_3v0", "ff_125_3v6")
VALUES = {
    "iq":         ("104.066", "77.0102", "156.082", "uA"),
    "gain":       ("105.3998", "107.6109", "90.6061", "dB"),
    "offset_sys": ("-0.0916", "-0.0465", "-0.2048", "mV"),
    "psrr_1m":    ("63.51975", "58.66688", "67.17965", "dB"),
}
WORST = {"iq": 156.082, "gain": 90.6061, "offset_sigma": 2.6457513, "offset_sys": -0.2048,
         "psrr_1m": 58.66688}

# 1, 2 and 6 mV: mean 3, squared deviations 4 + 1 + 9 = 14,
# sigma sqrt(14 / 2) = sqrt(7) = 2.6457513 with n - 1,
# sqrt(14 / 3) = 2.1602469 over n
SAMPLES = ("1.0", "2.0", "6.0")
SIGMA = "2.6457513"
POPULATION_SIGMA = "2.1602469"


def value_lines(sigma=SIGMA, samples=3):
    lines = ["row,where,value,unit,netlist"]
    for name in ("iq", "gain"):
        *texts, unit = VALUES[name]
        lines += [f"{name},{corner},{text},{unit},schematic" for corner, text in zip(CORNERS, texts)]
    lines.append(f'offset_sigma,"tt_27_3v3, sigma of {samples} samples",{sigma},mV,schematic')
    for name in ("offset_sys", "psrr_1m"):
        *texts, unit = VALUES[name]
        lines += [f"{name},{corner},{text},{unit},schematic" for corner, text in zip(CORNERS, texts)]
    return lines


def report_table(**figures):
    found = {f"spec.{name}.schematic": value for name, value in {**WORST, **figures}.items()}
    return {
        "version": "1.6c", "name": "opamp", "verdict": "OPEN",
        "figures": {key: value for key, value in found.items() if value is not None},
        "checks": {"drc": {"status": "n/a"}},
        "inputs": {"apposedpairs/sizing/opamp.spice": "a" * 64, "benches/dc.sp": "0123456789" * 6 + "abcd"},
    }


def write_values(run, lines):
    (run / "spec" / "values.csv").write_text("\n".join(lines) + "\n")


def write_report(run, table):
    (run / "report.json").write_text(json.dumps(table, indent=1))


def write_sample(run, number, value, seed=None):
    folder = run / "spec" / "dc" / f"tt_27_3v3_sample_{number}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(f"* run at tt, 3.3 V, 27 C\n.option seed={number if seed is None else seed} \n"
                                   ".temp 27\n")
    (folder / "post.log").write_text(f"iq_ua = 104.1\nvos_mv = {value}\n")
    return folder


@pytest.fixture
def run(tmp_path):
    """A sign-off run of three corners and three offset samples."""
    folder = tmp_path / "signoff" / "opamp"
    (folder / "spec").mkdir(parents=True)
    write_values(folder, value_lines())
    write_report(folder, report_table())
    for number, value in enumerate(SAMPLES, 1):
        write_sample(folder, number, value)
    return folder


def main(capsys, run, limits=LIMITS, out=None):
    out = out or run.parent / "sheet.rst"
    code = datasheet.main(["--run", str(run), "--limits", str(limits), "--out", str(out)])
    captured = capsys.readouterr()
    return code, captured.out, captured.err, out


def refused(capsys, run, limits=LIMITS):
    code, out, err, sheet = main(capsys, run, limits)
    assert code == 1 and out == ""
    assert len(err.splitlines()) == 1 and err.startswith("datasheet: ") and "Traceback" not in err
    assert not sheet.exists()
    return err.removeprefix("datasheet: ").rstrip("\n")


def table_row(text, first):
    """Cells of a list-table row by its first cell."""
    lines = text.splitlines()
    start = lines.index(f"   * - {first}")
    cells = [first]
    for line in lines[start + 1:]:
        if not line.startswith("     -"):
            break
        cells.append(line[len("     -"):].strip())
    return cells


# ------------------------------------------------------------------
# Page of a good run
# ------------------------------------------------------------------

def test_page_of_a_good_run(capsys, run):
    code, out, err, sheet = main(capsys, run)
    assert (code, err) == (0, "")
    assert out == f"datasheet: 5 of 6 rows measured, 1 Monte Carlo rows, written to {sheet}\n"
    text = sheet.read_text()
    assert f"``{datasheet.COMMAND}`` (``make datasheet``)" in text
    assert table_row(text, "iq") == ["iq", "Quiescent supply current", "", "500", "uA", "156.1",
                                     "ff_125_3v6", "met on the schematic"]
    assert table_row(text, "gain")[5:] == ["90.6", "ff_125_3v6", "met on the schematic"]
    assert table_row(text, "offset_sigma")[5:] == ["2.646", "tt_27_3v3 (3 samples)", "met on the schematic"]
    assert table_row(text, "offset_sys")[2:] == ["-2", "2", "mV", "-0.2048", "ff_125_3v6",
                                                 "met on the schematic"]
    assert table_row(text, "psrr_1m")[5:] == ["58.67", "ss_m40_3v0", "met on the schematic (stretch)"]
    assert table_row(text, "slew")[5:] == ["", "", "not measured yet (stretch)"]


def test_corner_tables(capsys, run):
    code, out, err, sheet = main(capsys, run)
    tables = [table for table in datasheet.page_tables(sheet.read_text()) if table[0][0] == "Corner"]
    binding, stretch = tables
    assert binding[0] == ["Corner", "iq (uA)", "gain (dB)", "offset_sys (mV)"]
    assert binding[1] == ["tt_27_3v3", "104.1", "105.4", "-0.0916"]
    assert ["ss_m40_3v0", "77.0", "107.6", "-0.0465"] in binding
    assert ["ff_125_3v6", "156.1", "90.6", "-0.2048"] in binding
    assert stretch[0] == ["Corner", "psrr_1m (dB)"]
    assert stretch[1] == ["tt_27_3v3", "63.52"]
    assert ["ff_125_3v6", "67.18"] in stretch


def test_monte_carlo_against_a_hand_calculation(capsys, run):
    code, out, err, sheet = main(capsys, run)
    text = sheet.read_text()
    assert table_row(text, "Samples")[1] == "3"
    assert table_row(text, "Seeds")[1] == "1 to 3"
    assert table_row(text, "Mean")[1:] == ["3.000", "mV"]
    assert table_row(text, "Sigma")[1:] == ["2.646", "mV"]
    assert table_row(text, "Least")[1:] == ["1.000 (seed 1)", "mV"]
    assert table_row(text, "Greatest")[1:] == ["6.000 (seed 3)", "mV"]
    assert table_row(text, "Limit on sigma")[1:] == ["at most 3", "mV"]

    rows = datasheet.read_rows(LIMITS)
    sheet_figures = datasheet.read_values(run / "spec" / "values.csv", rows, dict.fromkeys(CORNERS))
    carlo = datasheet.read_samples(run, next(figures for figures in sheet_figures if figures.row.statistic))
    assert carlo.mean == 3.0
    assert carlo.sigma == pytest.approx(math.sqrt(7), rel=1e-15)


def test_population_sigma_refused(capsys, run):
    # signoff's offset_sigma of its own run is the n - 1 figure; sigma over n must not pass
    write_values(run, value_lines(sigma=POPULATION_SIGMA))
    write_report(run, report_table(offset_sigma=float(POPULATION_SIGMA)))
    message = refused(capsys, run)
    assert message == (f"sigma of the 3 samples in {run / 'spec' / 'dc'} is {math.sqrt(7)!r} mV, "
                       f"values.csv line 8 gives {POPULATION_SIGMA}")


def test_sign_off_section(capsys, run):
    code, out, err, sheet = main(capsys, run)
    text = " ".join(sheet.read_text().split())
    assert "``signoff run signoff/opamp.toml`` (signoff 1.6c), whose verdict was OPEN" in text
    assert "no layout yet" in text
    assert table_row(sheet.read_text(), "``benches/dc.sp``")[1] == "012345678901"


def test_conditions_of_the_figures(capsys, run):
    code, out, err, sheet = main(capsys, run)
    text = " ".join(sheet.read_text().split())
    assert ("processes from -40 to 125 C and 3 to 3.6 V. ngspice applies no temperature coefficient to "
            "the res_xhigh_po body, so Rc and Rbias keep their 25 C values in these figures, and the "
            "op-amp resistor study gives every row with the kit's R(T). Every figure except offset_sigma "
            "is of the schematic without mismatch.") in text


def test_fault_patches_left_out_of_the_inputs(capsys, run):
    table = report_table()
    table["inputs"]["tests/faults/cc_quarter.patch"] = "b" * 64
    write_report(run, table)
    code, out, err, sheet = main(capsys, run)
    assert code == 0
    text = sheet.read_text()
    assert "cc_quarter" not in text and "bbbbbbbbbbbb" not in text
    assert table_row(text, "``apposedpairs/sizing/opamp.spice``")[1] == "a" * 12


def test_seeds_out_of_order(capsys, run):
    for number, seed in ((1, 7), (2, 3), (3, 5)):
        write_sample(run, number, SAMPLES[number - 1], seed)
    code, out, err, sheet = main(capsys, run)
    assert code == 0
    assert table_row(sheet.read_text(), "Seeds")[1] == "3, 5, 7"


def test_generated_twice_alike(capsys, run, tmp_path):
    first = main(capsys, run, out=tmp_path / "first.rst")[3].read_text()
    second = main(capsys, run, out=tmp_path / "second.rst")[3].read_text()
    assert first == second and first.endswith("\n") and not first.endswith("\n\n")


# ------------------------------------------------------------------
# Worst, least and greatest in both orders
# ------------------------------------------------------------------

def figures_of(row, first, second):
    return Figures(row, {"a": Value(first, str(first), 2), "b": Value(second, str(second), 3)})


MAX_ROW = Row("iq", "", "uA", None, 500.0, "dc.iq_ua")
MIN_ROW = Row("gain", "", "dB", 70.0, None, "ac.gain_db")
RANGE_ROW = Row("offset_sys", "", "mV", -2.0, 2.0, "dc.vos_mv")


@pytest.mark.parametrize("row, first, second, expected", [
    (MAX_ROW, 100.0, 150.0, ("b", 150.0)), (MAX_ROW, 150.0, 100.0, ("a", 150.0)),
    (MIN_ROW, 90.0, 80.0, ("b", 80.0)), (MIN_ROW, 80.0, 90.0, ("a", 80.0)),
    (RANGE_ROW, -0.2, 0.1, ("a", -0.2)), (RANGE_ROW, 0.1, -0.2, ("b", -0.2)),
    (RANGE_ROW, -0.1, 0.3, ("b", 0.3)), (RANGE_ROW, 0.3, -0.1, ("a", 0.3)),
    (MAX_ROW, 600.0, 100.0, ("a", 600.0)), (MIN_ROW, 90.0, 60.0, ("b", 60.0)),
])
def test_worst_in_both_orders(row, first, second, expected):
    corner, value = datasheet.worst(figures_of(row, first, second))
    assert (corner, value.value) == expected


def test_worst_tie_picks_first():
    assert datasheet.worst(figures_of(MAX_ROW, 150.0, 150.0))[0] == "a"


# ------------------------------------------------------------------
# Mismatch sentence of section 1
# ------------------------------------------------------------------

SIGMA_ROW = Row("offset_sigma", "", "mV", None, 3.0, "dc.vos_mv", statistic="sigma", samples=3)


@pytest.mark.parametrize("rows, sentence", [
    ((MAX_ROW, MIN_ROW), "Every figure is of the schematic without mismatch."),
    ((MAX_ROW, SIGMA_ROW), "Every figure except offset_sigma is of the schematic without mismatch."),
    ((SIGMA_ROW, MAX_ROW, replace(SIGMA_ROW, name="iq_sigma")),
     "Every figure except offset_sigma and iq_sigma is of the schematic without mismatch."),
])
def test_mismatch_sentence_names_each_monte_carlo_row(rows, sentence):
    assert datasheet.mismatch([Figures(row, {}) for row in rows]) == sentence


@pytest.mark.parametrize("high, status", [("500", "met"), ("156.08", "missed")])
def test_missed_row(capsys, run, tmp_path, high, status):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS.read_text().replace("max    = 500", f"max    = {high}", 1))
    code, out, err, sheet = main(capsys, run, limits)
    assert code == 0
    assert table_row(sheet.read_text(), "iq")[7] == f"{status} on the schematic"


@pytest.mark.parametrize("values, least, greatest", [
    (("1.0", "2.0", "6.0"), 1, 3), (("6.0", "2.0", "1.0"), 3, 1), (("2.0", "-6.0", "1.0"), 2, 1),
])
def test_least_and_greatest_in_both_orders(run, values, least, greatest):
    for number, value in enumerate(values, 1):
        write_sample(run, number, value)
    write_values(run, value_lines(sigma=repr(statistics.stdev(map(float, values)))))
    rows = datasheet.read_rows(LIMITS)
    figures = datasheet.read_values(run / "spec" / "values.csv", rows, dict.fromkeys(CORNERS))
    carlo = datasheet.read_samples(run, next(item for item in figures if item.row.statistic))
    assert (carlo.least.number, carlo.greatest.number) == (least, greatest)


# ------------------------------------------------------------------
# Rounding
# ------------------------------------------------------------------

@pytest.mark.parametrize("values, places", [
    ((104.066, 156.082), 1), ((9.999, 1.0), 3), ((10.0, 1.0), 2), ((-0.206, -0.0344), 4),
    ((30000.0,), 0), ((123456.0,), 0), ((0.0, 0.0), 3),
])
def test_decimals(values, places):
    assert datasheet.decimals(values) == places


def test_no_negative_zero():
    assert datasheet.fixed(-0.00004, 4) == "0.0000"
    assert datasheet.fixed(-0.00006, 4) == "-0.0001"


# ------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------

def test_run_folder_missing(capsys, tmp_path):
    assert refused(capsys, tmp_path / "none") == f"run folder {tmp_path / 'none'} does not exist"


@pytest.mark.parametrize("name, message", [
    ("spec/values.csv", "values file {} does not exist"),
    ("report.json", "report {} does not exist"),
])
def test_file_missing(capsys, run, name, message):
    (run / name).unlink()
    assert refused(capsys, run) == message.format(run / name)


def test_limits_file_missing(capsys, run, tmp_path):
    assert refused(capsys, run, tmp_path / "none.toml") == f"limits file {tmp_path / 'none.toml'} does not exist"


def edited(lines, number, text):
    """values.csv lines with line number replaced, or dropped when text is None."""
    lines = list(lines)
    if text is None:
        del lines[number - 1]
    else:
        lines[number - 1] = text
    return lines


@pytest.mark.parametrize("number, text, message", [
    (1, "row,where,value,unit", "line 1: header is not row,where,value,unit,netlist"),
    (2, "iq,tt_27_3v3,104.066,uA", "line 2: 4 fields, not 5"),
    (2, "", "line 2: 0 fields, not 5"),
    (8, 'offset_sigma,"tt_27_3v3, sigma of 3 samples,2.6457513,mV,schematic', "line 8: unexpected end of data"),
    (2, "iq,tt_27_3v4,104.066,uA,schematic", "line 2: corner 'tt_27_3v4' is not in the limits file"),
    (2, "iq,TT_27_3V3,104.066,uA,schematic", "line 2: corner 'TT_27_3V3' is not in the limits file"),
    (2, "iq_total,tt_27_3v3,104.066,uA,schematic", "line 2: row 'iq_total' is not in the limits file"),
    (2, "iq,tt_27_3v3,nan,uA,schematic", "line 2: iq at tt_27_3v3: 'nan' is not a finite number"),
    (2, "iq,tt_27_3v3,inf,uA,schematic", "line 2: iq at tt_27_3v3: 'inf' is not a finite number"),
    (2, "iq,tt_27_3v3,-inf,uA,schematic", "line 2: iq at tt_27_3v3: '-inf' is not a finite number"),
    (2, "iq,tt_27_3v3,104.0.6,uA,schematic", "line 2: iq at tt_27_3v3: '104.0.6' is not a number"),
    (2, "iq,tt_27_3v3,,uA,schematic", "line 2: iq at tt_27_3v3: '' is not a number"),
    (2, "iq,tt_27_3v3,104.066,mA,schematic", "line 2: iq is in 'mA', the limits file gives uA"),
    (2, "iq,tt_27_3v3,104.066,uA,extracted", "line 2: netlist 'extracted'; this page is written from "
                                             "schematic figures only"),
    (3, "iq,tt_27_3v3,77.0102,uA,schematic", "line 3: iq at tt_27_3v3 is repeated"),
    (8, 'offset_sigma,tt_27_3v3,2.6457513,mV,schematic', "line 8: offset_sigma is given at 'tt_27_3v3', "
                                                        "not 'CORNER, sigma of N samples'"),
    (8, 'offset_sigma,"tt_27_3v3, sigma of 4 samples",2.6457513,mV,schematic',
     "line 8: offset_sigma is a sigma of 4 samples, the limits file asks for 3"),
    (8, 'offset_sigma,"tt_27_3v3, sigma of 2 samples",2.6457513,mV,schematic',
     "line 8: offset_sigma is a sigma of 2 samples, the limits file asks for 3"),
    (8, 'offset_sigma,"tt_27_3v4, sigma of 3 samples",2.6457513,mV,schematic',
     "line 8: corner 'tt_27_3v4' is not in the limits file"),
    (8, 'offset_sigma,"tt_27_3v3, sigma of 3 samples",nan,mV,schematic',
     "line 8: offset_sigma at tt_27_3v3: 'nan' is not a finite number"),
])
def test_values_refused(capsys, run, number, text, message):
    write_values(run, edited(value_lines(), number, text))
    assert refused(capsys, run) == f"{run / 'spec' / 'values.csv'}, {message}"


def test_values_not_text(capsys, run):
    shutil.copy(CASES / "binary.bin", run / "spec" / "values.csv")
    assert refused(capsys, run) == f"values file {run / 'spec' / 'values.csv'} is not a text file"


def test_second_sigma_corner(capsys, run):
    lines = value_lines()
    lines.insert(8, 'offset_sigma,"ss_m40_3v0, sigma of 3 samples",2.6457513,mV,schematic')
    write_values(run, lines)
    assert refused(capsys, run) == (f"{run / 'spec' / 'values.csv'}, line 9: offset_sigma is given at a "
                                    "second corner, ss_m40_3v0")


@pytest.mark.parametrize("number, message", [
    (3, "has no value of the row iq at ss_m40_3v0 (2 of 3 corners)"),
    (7, "has no value of the row gain at ff_125_3v6 (2 of 3 corners)"),
    (8, "has no value of the row offset_sigma"),
    (9, "has no value of the row offset_sys at tt_27_3v3 (2 of 3 corners)"),
    (13, "has no value of the row psrr_1m at ss_m40_3v0 (2 of 3 corners)"),
])
def test_row_one_corner_short(capsys, run, number, message):
    write_values(run, edited(value_lines(), number, None))
    assert refused(capsys, run) == f"{run / 'spec' / 'values.csv'} {message}"


def test_binding_row_without_any_value(capsys, run):
    write_values(run, [line for line in value_lines() if not line.startswith("gain,")])
    write_report(run, report_table(gain=None))
    assert refused(capsys, run) == (f"{run / 'spec' / 'values.csv'} has no value of the row gain at "
                                    "tt_27_3v3, ss_m40_3v0, ff_125_3v6 (0 of 3 corners)")


def test_stretch_row_without_any_value_is_not_measured(capsys, run):
    write_values(run, [line for line in value_lines() if not line.startswith("psrr_1m,")])
    write_report(run, report_table(psrr_1m=None))
    code, out, err, sheet = main(capsys, run)
    assert (code, err) == (0, "")
    assert table_row(sheet.read_text(), "psrr_1m")[5:] == ["", "", "not measured yet (stretch)"]


# ------------------------------------------------------------------
# Samples
# ------------------------------------------------------------------

def sample_path(run, number, name):
    return run / "spec" / "dc" / f"tt_27_3v3_sample_{number}" / name


def test_samples_one_short(capsys, run):
    shutil.rmtree(sample_path(run, 3, ""))
    assert refused(capsys, run) == (f"{run / 'spec' / 'dc'} holds 2 samples at tt_27_3v3, the row "
                                    "offset_sigma asks for 3")


def test_samples_one_over(capsys, run):
    write_sample(run, 4, "3.0")
    assert refused(capsys, run) == (f"{run / 'spec' / 'dc'} holds 4 samples at tt_27_3v3, the row "
                                    "offset_sigma asks for 3")


def test_samples_of_another_corner_not_counted(capsys, run):
    other = run / "spec" / "dc" / "ss_m40_3v0_sample_1"
    shutil.copytree(sample_path(run, 1, ""), other)
    assert main(capsys, run)[0] == 0


def test_sample_folder_missing(capsys, run):
    shutil.rmtree(run / "spec" / "dc")
    assert refused(capsys, run) == f"sample folder {run / 'spec' / 'dc'} does not exist"


@pytest.mark.parametrize("text, message", [
    ("iq_ua = 104.1\n", "{} prints no vos_mv"),
    ("", "{} prints no vos_mv"),
    ("iq_ua = 104.1\nvos_mv = 1.0x\n", "{}, line 2: vos_mv: '1.0x' is not a number"),
    ("iq_ua = 104.1\nvos_mv = \n", "{}, line 2: vos_mv: '' is not a number"),
    ("iq_ua = 104.1\nvos_mv = nan\n", "{}, line 2: vos_mv: 'nan' is not a finite number"),
    ("iq_ua = 104.1\nvos_mv 1.0\n", "{}, line 2: vos_mv is not followed by '='"),
    ("vos_mv = 1.0\nvos_mv = 1.0\n", "{}, line 2: vos_mv is printed twice"),
])
def test_post_log_refused(capsys, run, text, message):
    path = sample_path(run, 2, "post.log")
    path.write_text(text)
    assert refused(capsys, run) == message.format(path)


def test_post_log_missing(capsys, run):
    path = sample_path(run, 1, "post.log")
    path.unlink()
    assert refused(capsys, run) == f"post log {path} does not exist"


@pytest.mark.parametrize("text, message", [
    (".temp 27\n", "{} sets no seeds, not one"),
    (".option seed=2\n.option seed=3\n", "{} sets 2 seeds, not one"),
    (".option seed=two\n", "{}, line 1: seed 'two' is not a whole number"),
])
def test_seed_refused(capsys, run, text, message):
    path = sample_path(run, 2, "run.sp")
    path.write_text(text)
    assert refused(capsys, run) == message.format(path)


def test_seed_repeated(capsys, run):
    write_sample(run, 3, "6.0", seed=1)
    assert refused(capsys, run) == f"{sample_path(run, 3, 'run.sp')} repeats seed 1 of sample 1"


# ------------------------------------------------------------------
# Sigma and report against values.csv
# ------------------------------------------------------------------

# Samples -x, 0 and x have a sigma of exactly x with n - 1, so x just
# inside and just outside half a unit of the printed 2.0611 tests the bound.
@pytest.mark.parametrize("x, passed", [
    (2.06114999, True), (2.06115001, False), (2.06105001, True), (2.06104999, False),
])
def test_sigma_at_its_printed_precision(capsys, run, x, passed):
    for number, value in enumerate((-x, 0.0, x), 1):
        write_sample(run, number, repr(value))
    write_values(run, value_lines(sigma="2.0611"))
    write_report(run, report_table(offset_sigma=2.0611))
    if passed:
        assert main(capsys, run)[0] == 0
    else:
        assert refused(capsys, run).startswith(f"sigma of the 3 samples in {run / 'spec' / 'dc'} is ")


@pytest.mark.parametrize("reported, passed", [
    (156.0825 - 1e-9, True), (156.0825 + 1e-9, False), (156.0815 + 1e-9, True), (156.0815 - 1e-9, False),
])
def test_report_figure_at_the_printed_precision(capsys, run, reported, passed):
    write_report(run, report_table(iq=reported))
    if passed:
        assert main(capsys, run)[0] == 0
    else:
        assert refused(capsys, run) == (f"{run / 'report.json'} gives spec.iq.schematic = {reported!r}, "
                                        "values.csv line 4 gives the worst as 156.082 at ff_125_3v6")


def test_report_names_the_other_corner(capsys, run):
    # the least iq, 77.0102 at ss_m40_3v0, where the worst is the greatest
    write_report(run, report_table(iq=77.0102))
    assert "values.csv line 4 gives the worst as 156.082 at ff_125_3v6" in refused(capsys, run)


def test_report_refused_text(capsys, run):
    (run / "report.json").write_text('{"version": "1.6c",\n "name": }')
    assert refused(capsys, run) == f"{run / 'report.json'}, line 2: not valid JSON (Expecting value)"


@pytest.mark.parametrize("change, message", [
    (lambda table: table.pop("version"), "gives no version"),
    (lambda table: table.update(version=""), "gives no version"),
    (lambda table: table.pop("verdict"), "gives no verdict"),
    (lambda table: table.pop("checks"), "has no drc check"),
    (lambda table: table.pop("figures"), "has no figures"),
    (lambda table: table.pop("inputs"), "lists no inputs"),
    (lambda table: table["inputs"].update({"benches/dc.sp": "abc"}),
     "gives input benches/dc.sp the digest 'abc', not a SHA-256"),
    (lambda table: table["figures"].pop("spec.gain.schematic"), "gives no spec.gain.schematic"),
    (lambda table: table["figures"].update({"spec.gain.schematic": "90.6061"}),
     "gives spec.gain.schematic = '90.6061', not a number"),
    (lambda table: table["figures"].update({"spec.slew.schematic": 12.0}),
     "gives spec.slew.schematic = 12.0, but values.csv has no value of slew"),
])
def test_report_refused(capsys, run, change, message):
    table = report_table()
    change(table)
    write_report(run, table)
    assert refused(capsys, run) == f"{run / 'report.json'} {message}"


def test_report_not_an_object(capsys, run):
    (run / "report.json").write_text("[]")
    assert refused(capsys, run) == f"{run / 'report.json'} holds no JSON object"


# ------------------------------------------------------------------
# Limits file
# ------------------------------------------------------------------

@pytest.mark.parametrize("old, new, message", [
    ('statistic = "sigma"', 'statistic = "mean"',
     "gives statistic = 'mean', which this page cannot check (only sigma)"),
    ("samples   = 3", "samples   = 1", "gives samples = 1, not a count of at least 2"),
    ("samples   = 3", 'samples   = "3"', "gives samples = '3', not a count of at least 2"),
])
def test_limits_row_refused(capsys, run, tmp_path, old, new, message):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS.read_text().replace(old, new, 1))
    assert refused(capsys, run, limits) == f"spec row offset_sigma of {limits} {message}"


def test_limits_figure_refused(capsys, run, tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS.read_text().replace('figure = "dc.iq_ua"', 'figure = "iq_ua"', 1))
    assert refused(capsys, run, limits) == f"spec row iq of {limits} gives figure = 'iq_ua', not bench.name"


def test_limits_without_a_corner_of_the_run(capsys, run, tmp_path):
    limits = tmp_path / "limits.toml"
    text = LIMITS.read_text()
    start = text.index('[[corner]]\nname    = "ff_125_3v6"')
    limits.write_text(text[:start] + text[text.index("# ---", start):])
    assert refused(capsys, run, limits) == (f"{run / 'spec' / 'values.csv'}, line 4: corner 'ff_125_3v6' "
                                            "is not in the limits file")


# ------------------------------------------------------------------
# Make target
# ------------------------------------------------------------------

def test_make_target_does_not_start_sign_off(tmp_path):
    shutil.copy(ROOT / "Makefile", tmp_path / "Makefile")
    # a make that runs these tests passes its flags down through the environment
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    result = subprocess.run(["make", "--no-print-directory", "-n", "datasheet"], cwd=tmp_path,
                            env=environment, capture_output=True, text=True, check=True)
    lines = result.stdout.splitlines()
    assert len(lines) == 2
    assert lines[0].endswith(" -m apposedpairs.checks.datasheet --run build/signoff/opamp "
                             "--limits signoff/opamp.limits.toml --out build/opamp_datasheet.rst")
    assert lines[1] == "cmp build/opamp_datasheet.rst doc/opamp_datasheet.rst"

# ------------------------------------------------------------------
# Figures read back from a committed page
# ------------------------------------------------------------------

PAGE = """\
1. Specification
================

.. list-table::
   :header-rows: 1

   * - Row
     - Worst
   * - ugb
     - 18.26

2. Figures at each corner
=========================

.. list-table::
   :header-rows: 1

   * - Corner
     - iq (uA)
     - ugb (MHz)
   * - tt_27_3v3
     - 104.1
     - 22.63
   * - ss_125_3v0
     - 111.9
     - {ugb_slow}

.. list-table::
   :header-rows: 1

   * - Corner
     - slew (V/us)
   * - tt_27_3v3
     - 12.5
"""


def page(tmp_path, ugb_slow="18.26"):
    path = tmp_path / "page.rst"
    path.write_text(PAGE.format(ugb_slow=ugb_slow))
    return path


def test_page_figure_of_each_table(tmp_path):
    path = page(tmp_path)
    assert datasheet.page_figure(path, "ugb", "tt_27_3v3") == 22.63
    assert datasheet.page_figure(path, "ugb", "ss_125_3v0") == 18.26
    assert datasheet.page_figure(path, "iq", "ss_125_3v0") == 111.9
    assert datasheet.page_figure(path, "slew", "tt_27_3v3") == 12.5


def test_page_figure_of_the_committed_page():
    assert datasheet.page_figure(ROOT / "doc" / "opamp_datasheet.rst", "iq", "tt_27_3v3") > 0


@pytest.mark.parametrize("row, corner, message", [
    ("noise_10k", "tt_27_3v3", "no column noise_10k"),
    ("slew", "ss_125_3v0", "no figure of slew at ss_125_3v0"),
    ("Worst", "ugb", "no column Worst"),
])
def test_page_figure_absent_fails(tmp_path, row, corner, message):
    with pytest.raises(DatasheetError, match=message):
        datasheet.page_figure(page(tmp_path), row, corner)


@pytest.mark.parametrize("text, message", [("", "not a number"), ("nan", "not a finite number"),
                                           ("18.2x", "not a number")])
def test_page_figure_garbled_fails(tmp_path, text, message):
    with pytest.raises(DatasheetError, match=message):
        datasheet.page_figure(page(tmp_path, ugb_slow=text), "ugb", "ss_125_3v0")


def test_page_figure_short_line_fails(tmp_path):
    path = tmp_path / "page.rst"
    path.write_text(PAGE.format(ugb_slow="18.26").replace("     - 111.9\n", ""))
    with pytest.raises(DatasheetError, match="has 2 cells, not 3"):
        datasheet.page_figure(path, "ugb", "ss_125_3v0")


def test_page_figure_missing_page_fails(tmp_path):
    with pytest.raises(DatasheetError, match="does not exist"):
        datasheet.page_figure(tmp_path / "absent.rst", "ugb", "tt_27_3v3")


# ------------------------------------------------------------------
# Values read on any one netlist, as the studies do
# ------------------------------------------------------------------

ONE_ROW_VALUES = "row,where,value,unit,netlist\niq,tt_27_3v3,104.066,uA,{first}\niq,ss_m40_3v0,77.0,uA,{second}\n"


def iq_rows():
    return [Row("iq", "Quiescent supply current", "uA", None, 500.0, "dc.iq_ua")]


def test_values_on_one_netlist_of_any_name(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(ONE_ROW_VALUES.format(first="extracted", second="extracted"))
    (figures,) = datasheet.read_values(path, iq_rows(), ["tt_27_3v3", "ss_m40_3v0"], netlist=None)
    assert figures.netlist == "extracted"
    assert figures.by_corner["ss_m40_3v0"].value == 77.0


@pytest.mark.parametrize("first, second, message", [
    ("schematic", "extracted", "line 3: iq is on the extracted, the lines before on the schematic"),
    ("extracted", "schematic", "line 3: iq is on the schematic, the lines before on the extracted"),
    ("", "schematic", "line 2: iq names no netlist"),
])
def test_values_on_two_netlists_or_none_fail(tmp_path, first, second, message):
    path = tmp_path / "values.csv"
    path.write_text(ONE_ROW_VALUES.format(first=first, second=second))
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_values(path, iq_rows(), ["tt_27_3v3", "ss_m40_3v0"], netlist=None)


def test_values_at_a_corner_outside_those_given(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(ONE_ROW_VALUES.format(first="schematic", second="schematic"))
    with pytest.raises(DatasheetError, match="corner 'ss_m40_3v0' is not in the corners of the run"):
        datasheet.read_values(path, iq_rows(), ["tt_27_3v3"], corners_from="the corners of the run")
