# ------------------------------------------------------------------
# tests/test_gmid.py  gm/ID sweeps, table files and lookups
# ------------------------------------------------------------------
import csv
import math
import os
import re
import shutil
import subprocess
import time

import numpy
import pytest

from apposedpairs.sizing import gmid
from conftest import CASES, ROOT

SMALL = CASES / "gmid_small.csv"
NFET = "nfet_g5v0d10v5"
TT = "tt_27_3v3"
RUN = gmid.Run(NFET, TT, 1.0, (0.6, 1.0), 0.05)

# q/kT at 27 C, in 1/V
WEAK_LIMIT = 1 / 0.025852

# Cox in F/um2 from the toxe (11.6 nm) of the kit's nhv models
COX = 3.9 * 8.854e-12 / 11.6e-9 * 1e-12


def near(value, rel=None, floor=0):
    """pytest.approx without its absolute floor, which would swallow a capacitance in F."""
    return pytest.approx(value, rel=rel, abs=floor)


@pytest.fixture(scope="module")
def tables():
    return gmid.load(SMALL)


def small_rows():
    """The small table's comment lines, column header and rows."""
    lines = SMALL.read_text().splitlines()
    return lines[:2], lines[2], lines[3:]


def write_copy(path, header, rows, preamble=None):
    preamble = small_rows()[0] if preamble is None else preamble
    path.write_text("\n".join(preamble + [header] + rows) + "\n")
    return path


def by_vgs(tables, l, vds):
    return {row["vgs"]: row for row in tables.curve(NFET, TT, l, vds)}


# ------------------------------------------------------------------
# Lookups
# ------------------------------------------------------------------

def test_lookup_on_a_swept_point(tables):
    row = by_vgs(tables, 1.0, 1.0)[1.0]
    found = tables.at(NFET, TT, 1.0, 1.0, row["gm_id"])
    for name in gmid.LOOKUP_COLUMNS:
        assert found[name] == near(row[name], rel=1e-9)


def test_lookup_between_swept_points(tables):
    # a quarter of the way from VGS = 1.0 V to 1.05 V, so a swapped weight shows
    upper, lower = by_vgs(tables, 2.0, 0.6)[1.0], by_vgs(tables, 2.0, 0.6)[1.05]
    gm_id = upper["gm_id"] + 0.25 * (lower["gm_id"] - upper["gm_id"])
    found = tables.at(NFET, TT, 2.0, 0.6, gm_id)
    assert found["vgs"] == near(1.0125, floor=1e-9)
    assert found["id_w"] == near(upper["id_w"] + 0.25 * (lower["id_w"] - upper["id_w"]), rel=1e-9)


@pytest.mark.parametrize("l, vds", [(1.0, 0.6), (1.0, 1.0), (2.0, 0.6), (2.0, 1.0)])
def test_lookup_on_every_row_of_the_branch(tables, l, vds):
    for row in tables.curves[(NFET, TT, l, vds)].branch:
        found = tables.at(NFET, TT, l, vds, row["gm_id"])
        assert found == {name: row[name] for name in gmid.LOOKUP_COLUMNS}
        assert all(type(value) is float for value in found.values())


@pytest.mark.parametrize("l, vds", [(1.0, 0.6), (2.0, 1.0)])
def test_lookup_midway_between_rows(tables, l, vds):
    branch = tables.curves[(NFET, TT, l, vds)].branch
    for upper, lower in zip(branch, branch[1:]):
        found = tables.at(NFET, TT, l, vds, (upper["gm_id"] + lower["gm_id"]) / 2)
        for name in gmid.LOOKUP_COLUMNS:
            assert found[name] == near((upper[name] + lower[name]) / 2, rel=1e-10)


@pytest.mark.parametrize("l, gm_id", [(1.0, 5), (1.0, 12), (2.0, 9)])
def test_lookup_midway_between_sweeps(tables, l, gm_id):
    low = tables.at(NFET, TT, l, 0.6, gm_id)
    high = tables.at(NFET, TT, l, 1.0, gm_id)
    found = tables.at(NFET, TT, l, 0.8, gm_id)
    for name in gmid.LOOKUP_COLUMNS:
        assert found[name] == near((low[name] + high[name]) / 2, rel=1e-10)
    assert found["gm_gds"] != near(low["gm_gds"], rel=1e-3)


@pytest.mark.parametrize("vds, swept", [(0.6 + 5e-10, 0.6), (0.6 - 5e-10, 0.6),
                                        (1.0 + 5e-10, 1.0), (1.0 - 5e-10, 1.0)])
def test_vds_within_tolerance_of_a_sweep(tables, vds, swept):
    assert tables.at(NFET, TT, 1.0, vds, 10) == tables.at(NFET, TT, 1.0, swept, 10)


def test_vds_just_off_a_sweep_is_interpolated(tables):
    found = tables.at(NFET, TT, 1.0, 0.6 + 2e-9, 10)
    low, high = tables.at(NFET, TT, 1.0, 0.6, 10), tables.at(NFET, TT, 1.0, 1.0, 10)
    weight = 2e-9 / 0.4
    for name in gmid.LOOKUP_COLUMNS:
        assert found[name] == near(low[name] + weight * (high[name] - low[name]), rel=1e-12)


@pytest.mark.parametrize("vds", [0.6 - 2e-9, 1.0 + 2e-9])
def test_vds_just_past_the_span(tables, vds):
    with pytest.raises(ValueError, match=rf"vds = {vds:g} V is outside the swept span 0\.6 to 1 V"):
        tables.at(NFET, TT, 1.0, vds, 10)


@pytest.mark.parametrize("arguments, message", [
    ((1.0, math.nan), r"^nfet_g5v0d10v5 at tt_27_3v3, l = 1 um, vds = 1 V: gm_id = nan /V is outside"),
    ((1.0, math.inf), r"gm_id = inf /V is outside the table's range"),
    ((0.8, math.nan), r"vds = 0\.8 V: gm_id = nan /V is outside the table's range"),
    ((math.nan, 10),  r"^vds = nan V is outside the swept span"),
    ((1.0, "10"),     r"^nfet_g5v0d10v5 at tt_27_3v3, l = 1 um, vds = 1 V: gm_id = '10' is not a number"),
    ((1.0, True),     r"gm_id = True is not a number"),
    (("1", 10),       r"^vds = '1' is not a number"),
    ((None, 10),      r"^vds = None is not a number"),
])
def test_lookup_of_a_garbled_point(tables, arguments, message):
    with pytest.raises(gmid.TableError, match=message):
        tables.at(NFET, TT, 1.0, *arguments)


@pytest.mark.parametrize("l", ["1", None, math.nan])
def test_lookup_of_a_garbled_length(tables, l):
    with pytest.raises(gmid.TableError, match=rf"^l = {l!r} "):
        tables.at(NFET, TT, l, 1.0, 10)


@pytest.mark.parametrize("l, low, high", [(1.0, 0.8e-6, 1.6e-6), (2.0, 0.3e-6, 0.8e-6)])
def test_current_density_at_gm_id_12(tables, l, low, high):
    found = tables.at(NFET, TT, l, 1.0, 12)
    assert low < found["id_w"] < high
    assert found["gm_gds"] > 100
    assert 0 < found["vdsat"] < found["vgs"]


def test_gm_id_range_edges(tables):
    top = tables.gm_id_max(NFET, TT, 1.0, 1.0)
    bottom = tables.curves[(NFET, TT, 1.0, 1.0)].low
    tables.at(NFET, TT, 1.0, 1.0, top - 1e-6)
    tables.at(NFET, TT, 1.0, 1.0, bottom + 1e-6)
    with pytest.raises(ValueError, match=r"gm_id = 18\.4"):
        tables.at(NFET, TT, 1.0, 1.0, top + 1e-6)
    with pytest.raises(ValueError, match="outside the table's range"):
        tables.at(NFET, TT, 1.0, 1.0, bottom - 1e-6)


def test_gm_id_max_between_sweeps_is_the_lower_peak(tables):
    top = min(tables.gm_id_max(NFET, TT, 1.0, vds) for vds in (0.6, 1.0))
    assert tables.gm_id_max(NFET, TT, 1.0, 0.8) == top
    tables.at(NFET, TT, 1.0, 0.8, top)


def test_branch_starts_above_weak_inversion(tables):
    # at L = 2 um the highest gm/ID is the off state at VGS = 0
    curve = tables.curves[(NFET, TT, 2.0, 1.0)]
    assert curve.rows[0]["gm_id"] > curve.high
    assert 0.5 < curve.branch[0]["vgs"] < 1.0
    assert curve.branch[-1]["vgs"] == 3.6


@pytest.mark.parametrize("arguments, message", [
    (("pfet_g5v0d10v5", TT, 1.0, 1.0, 10), "device 'pfet_g5v0d10v5'"),
    ((NFET, "ss_m40_3v0", 1.0, 1.0, 10), "corner 'ss_m40_3v0'"),
    ((NFET, TT, 1.5, 1.0, 10), r"l = 1\.5 um is not swept"),
    ((NFET, TT, 1.0, 0.55, 10), r"vds = 0\.55 V is outside"),
    ((NFET, TT, 1.0, 1.05, 10), r"vds = 1\.05 V is outside"),
])
def test_lookup_outside_the_sweep(tables, arguments, message):
    with pytest.raises(ValueError, match=message):
        tables.at(*arguments)


# ------------------------------------------------------------------
# VDS bracketing, whatever the order of the file's rows
# ------------------------------------------------------------------

@pytest.mark.parametrize("order", ["as written", "reversed", "vds 1.0 first"])
@pytest.mark.parametrize("vds, weight", [(0.7, 0.25), (0.9, 0.75)])
def test_vds_bracket(tmp_path, order, vds, weight):
    _, header, rows = small_rows()
    if order == "reversed":
        rows = rows[::-1]
    elif order == "vds 1.0 first":
        rows = sorted(rows, key=lambda line: -float(line.split(",")[3]))
    tables = gmid.load(write_copy(tmp_path / "table.csv", header, rows))
    low = tables.at(NFET, TT, 1.0, 0.6, 10)
    high = tables.at(NFET, TT, 1.0, 1.0, 10)
    found = tables.at(NFET, TT, 1.0, vds, 10)
    for name in ("id_w", "gm_gds", "cdd_w"):
        assert abs(high[name] - low[name]) > 1e-3 * abs(high[name])
        assert found[name] == near(low[name] + weight * (high[name] - low[name]), rel=1e-9)


# ------------------------------------------------------------------
# Model figures against a second calculation
# ------------------------------------------------------------------

def test_gm_against_finite_difference(tables):
    rows = by_vgs(tables, 1.0, 1.0)
    below, point, above = rows[0.95], rows[1.0], rows[1.05]
    slope = (above["id_w"] - below["id_w"]) / (above["vgs"] - below["vgs"])
    assert point["gm_id"] * point["id_w"] == near(slope, rel=0.02)


def test_gds_against_vds_difference(tables):
    # VGS = 1 V keeps both sweeps in saturation (vdsat about 0.17 V)
    low, high = by_vgs(tables, 2.0, 0.6)[1.0], by_vgs(tables, 2.0, 1.0)[1.0]
    slope = (high["id_w"] - low["id_w"]) / (high["vds"] - low["vds"])
    gds = [row["gm_id"] * row["id_w"] / row["gm_gds"] for row in (low, high)]
    assert slope == near((gds[0] * gds[1]) ** 0.5, rel=0.1)


def test_gate_capacitance_grows_with_length(tables):
    # in strong inversion the 1 um longer gate adds one Cox a um of width;
    # the overlap terms cancel in the difference
    added = by_vgs(tables, 2.0, 0.6)[3.6]["cgg_w"] - by_vgs(tables, 1.0, 0.6)[3.6]["cgg_w"]
    assert added == near(COX, rel=0.1)


def test_weak_inversion_below_thermal_limit(tables):
    every = [row["gm_id"] for curve in tables.curves.values() for row in curve.rows]
    assert 10 < max(every) < WEAK_LIMIT
    assert min(every) > 0


# ------------------------------------------------------------------
# Table files
# ------------------------------------------------------------------

def test_first_line_names_generator():
    assert SMALL.read_text().splitlines()[0] == \
        "# generated by tests/cases/make_gmid_small.py; do not edit"


def full_folder(folder):
    """One copy of the small table under every device and corner name."""
    preamble, header, rows = small_rows()
    for device in sorted(gmid.tech.DEVICES):
        for corner in gmid.CORNERS:
            named = f"device {device}, corner {corner},"
            plan = [line.replace(f"device {NFET}, corner {TT},", named) for line in preamble]
            copy = [line.replace(f"{NFET},{TT},", f"{device},{corner},") for line in rows]
            write_copy(folder / gmid.table_name(device, corner), header, copy, plan)
    return folder


def test_load_folder(tmp_path):
    tables = gmid.load(full_folder(tmp_path))
    assert len(tables.curves) == 6 * len(gmid.load(SMALL).curves)
    small = gmid.load(SMALL).at(NFET, TT, 2.0, 0.8, 9)
    assert tables.at("pfet_g5v0d10v5", "ff_125_3v6", 2.0, 0.8, 9) == small


def test_missing_file(tmp_path):
    with pytest.raises(ValueError, match="gmid do not exist"):
        gmid.load(tmp_path / "gmid")
    full_folder(tmp_path)
    (tmp_path / "pfet_g5v0d10v5_ss_m40_3v0.csv").unlink()
    with pytest.raises(ValueError, match="lacks pfet_g5v0d10v5_ss_m40_3v0.csv"):
        gmid.load(tmp_path)


def test_file_under_the_wrong_name(tmp_path):
    full_folder(tmp_path)
    (tmp_path / "nfet_g5v0d10v5_ss_m40_3v0.csv").write_text(SMALL.read_text())
    with pytest.raises(ValueError, match="holds nfet_g5v0d10v5 at tt_27_3v3, not nfet_g5v0d10v5 at "
                                         "ss_m40_3v0"):
        gmid.load(tmp_path)


@pytest.mark.parametrize("column", ["cdd_w", "cdg_w", "gmb_gm"])
def test_missing_column(tmp_path, column):
    _, header, rows = small_rows()
    drop = header.split(",").index(column)
    cut = [",".join(field for index, field in enumerate(line.split(",")) if index != drop)
           for line in [header] + rows]
    with pytest.raises(ValueError, match=f"lacks columns: {column}$"):
        gmid.load(write_copy(tmp_path / "table.csv", cut[0], cut[1:]))


@pytest.mark.parametrize("text", ["1.2.3e-6", "", "nan", "inf"])
def test_garbled_number(tmp_path, text):
    _, header, rows = small_rows()
    fields = rows[40].split(",")
    fields[header.split(",").index("id_w")] = text
    rows[40] = ",".join(fields)
    with pytest.raises(ValueError, match=rf"line 44: id_w = '{text}' is not a number"):
        gmid.load(write_copy(tmp_path / "table.csv", header, rows))


def test_repeated_point(tmp_path):
    _, header, rows = small_rows()
    with pytest.raises(ValueError, match="repeats the point"):
        gmid.load(write_copy(tmp_path / "table.csv", header, rows + rows[:1]))


def test_written_table_reads_back(tmp_path):
    rows = [dict(row) for row in gmid.load(SMALL).curve(NFET, TT, 1.0, 0.6)]
    plan = gmid.Plan(NFET, TT, (1.0,), (0.6,), 0.05)
    gmid.write_table(tmp_path / "table.csv", rows, "test", plan)
    with (tmp_path / "table.csv").open() as stream:
        assert next(stream) == "# generated by test; do not edit\n"
        assert next(stream) == "# plan: device nfet_g5v0d10v5, corner tt_27_3v3, l 1 um, " \
                               "vds 0.6 V, vgs 0 to 3.6 V by 0.05 V\n"
        assert tuple(next(csv.reader(stream))) == gmid.COLUMNS
    again = gmid.load(tmp_path / "table.csv").curve(NFET, TT, 1.0, 0.6)
    assert again == rows


# ------------------------------------------------------------------
# ngspice runs
# ------------------------------------------------------------------

def output(path, points, value="1e-06", header=None):
    header = header or ["v-sweep"] + gmid.vectors(NFET)
    line = " ".join(["0.5"] + [value] * len(gmid.PARAMETERS))
    path.write_text(" ".join(header) + "\n" + "\n".join([line] * points) + "\n")
    return path


def test_deck(tmp_path):
    text = gmid.deck(gmid.Run("pfet_g5v0d10v5", "ss_m40_3v0", 2.0), tmp_path / "lib.spice")
    lines = text.splitlines()
    assert lines[0].startswith("*")
    assert f'.lib "{tmp_path / "lib.spice"}" ss' in lines
    assert ".temp -40" in lines
    assert "XM1 d g 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2" in lines
    assert [line for line in lines if line.startswith("alter")] == \
        [f"alter vd dc = -{vds:g}" for vds in gmid.VDS]
    assert lines.count("dc vg 0 -3.6 -0.01") == len(gmid.VDS)


def test_output_reads(tmp_path):
    columns = gmid.read_output(RUN, output(tmp_path / "vds0.txt", RUN.points))
    assert len(columns["gm"]) == RUN.points == 73


@pytest.mark.parametrize("make, message", [
    (lambda path: path, "was not written"),
    (lambda path: output(path, 72), "holds 72 points of 73"),
    (lambda path: output(path, 73, value="-nan"), "gm = '-nan' is not a number"),
    (lambda path: output(path, 73, value="garbage"), "is not a number"),
    (lambda path: output(path, 73, header=["v-sweep", "gm"]), "does not have the columns"),
])
def test_bad_output(tmp_path, make, message):
    path = make(tmp_path / "vds0.txt")
    with pytest.raises(gmid.SweepError, match=message) as error:
        gmid.read_output(RUN, path)
    assert RUN.name in str(error.value)


@pytest.mark.parametrize("code, log, message", [
    (1, "", "exited with 1"),
    (0, "Circuit: x\nError: unknown subckt: xm1 d g 0 0 nokit\n", "reported 'Error: unknown subckt"),
    (0, "doAnalyses: DC:  simulation(s) aborted\n", "simulation\\(s\\) aborted"),
])
def test_bad_log(tmp_path, code, log, message):
    with pytest.raises(gmid.SweepError, match=message) as error:
        gmid.check_log(RUN, code, log, tmp_path / "ngspice.log")
    assert RUN.name in str(error.value)


@pytest.mark.parametrize("name", ["id", "gm", "gds"])
def test_zero_current_is_an_error(name):
    columns = {name: [1e-6] for name in ("sweep",) + gmid.PARAMETERS}
    columns[name] = [0.0]
    with pytest.raises(gmid.SweepError, match="zero drain current, gm or gds at VDS = 0.6 V"):
        gmid.table_rows(RUN, 0.6, columns)


def test_feed_and_body_columns_by_hand():
    # (1 fF + 2 fF) / 5 um and 30 uS / 100 uS; cgdo + cdg would give -0.2 fF/um
    columns = {name: [1e-6] for name in ("sweep",) + gmid.PARAMETERS}
    columns.update(cdg=[-2e-15], cgdo=[1e-15], gmbs=[30e-6], gm=[100e-6])
    row, = gmid.table_rows(RUN, 0.6, columns)
    assert row["cdg_w"] == near(0.6e-15, rel=1e-12)
    assert row["gmb_gm"] == near(0.3, rel=1e-12)


def test_failed_run_stops_build(tmp_path, monkeypatch, capsys):
    fake = tmp_path / "ngspice"
    fake.write_text("#!/bin/sh\necho 'Error: no such library'\n")
    fake.chmod(0o755)
    monkeypatch.setattr(gmid, "NGSPICE", str(fake))
    out = tmp_path / "gmid"
    assert gmid.main(["--out", str(out), "--workers", "2"]) == 1
    assert "run nfet_g5v0d10v5_tt_27_3v3_l0p5: ngspice reported 'Error: no such library'" \
        in capsys.readouterr().err
    assert list(out.glob("*.csv")) == []


def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(gmid.SweepError, match="PDK_ROOT is not set"):
        gmid.library()


def test_wrong_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(gmid.SweepError, match="nokit.* does not exist"):
        gmid.library()


def test_real_sweep_repeats_small_table(tmp_path):
    run = gmid.Run(NFET, TT, 1.0, (0.6,), 0.05)
    rows = gmid.sweep([run], tmp_path)
    assert (tmp_path / run.name / ".spiceinit").read_text().startswith("set num_threads=1")
    stored = gmid.load(SMALL).curve(NFET, TT, 1.0, 0.6)
    assert len(rows) == len(stored) == 73
    for fresh, kept in zip(sorted(rows, key=lambda row: row["vgs"]), stored):
        for name in gmid.NUMBER_COLUMNS:
            assert fresh[name] == near(kept[name], rel=1e-6)


# One operating point of the small table's plan, with the bulk at 0 V and
# moved 10 mV either way.  numdgt keeps enough digits of i(vd) for the
# difference, which is 3 percent of the current.
OP_POINT = (1.0, 1.0, 1.0)
OP_STEP  = 0.01
OP_PRINT = re.compile(r"^(\S+) = (\S+)$")


def op_deck(library_path, l, vds, vgs):
    device = gmid.instance(NFET)
    figures = " ".join(f"@{device}[{name}]" for name in ("cdg", "cgdo", "gmbs", "gm"))
    lines = [
        "* nfet_g5v0d10v5 operating point, bulk stepped",
        f'.lib "{library_path}" tt',
        ".temp 27",
        f"XM1 d g 0 b sky130_fd_pr__{NFET} w={gmid.W:g} l={l:g}",
        f"Vd d 0 {vds:g}",
        f"Vg g 0 {vgs:g}",
        "Vb b 0 0",
        ".control",
        "set numdgt=10",
        "op",
        f"print {figures} i(vd)",
    ]
    for vbs in (OP_STEP, -OP_STEP):
        lines += [f"alter vb dc = {vbs:g}", "op", "print i(vd)"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def test_feed_and_body_against_an_operating_point(tmp_path, tables):
    l, vds, vgs = OP_POINT
    (tmp_path / ".spiceinit").write_text(gmid.SPICEINIT)
    (tmp_path / "op.sp").write_text(op_deck(gmid.library(), l, vds, vgs))
    result = subprocess.run([gmid.NGSPICE, "-b", "op.sp"], cwd=tmp_path,
                            env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path)),
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    gmid.check_log(gmid.Run(NFET, TT, l), result.returncode, result.stdout, tmp_path / "op.log")

    printed = {}
    for line in result.stdout.splitlines():
        match = OP_PRINT.match(line.strip())
        if match:
            printed.setdefault(match[1], []).append(float(match[2]))
    device = gmid.instance(NFET)
    figures = {name: printed.get(f"@{device}[{name}]") for name in ("cdg", "cgdo", "gmbs", "gm")}
    assert all(values is not None and len(values) == 1 for values in figures.values()), printed
    cdg, cgdo, gmbs, gm = (figures[name][0] for name in ("cdg", "cgdo", "gmbs", "gm"))
    currents = [abs(value) for value in printed.get("i(vd)", [])]
    assert len(currents) == 3, printed

    row = by_vgs(tables, l, vds)[vgs]
    assert cdg < 0 < gmbs
    assert row["cdg_w"] == near((cgdo - cdg) / gmid.W, rel=0.01)
    assert row["gmb_gm"] == near(gmbs / gm, rel=0.01)

    # gmbs as the slope of the drain current against VBS
    _, above, below = currents
    assert above > currents[0] > below
    assert row["gmb_gm"] == near((above - below) / (2 * OP_STEP) / gm, rel=0.05)


# ------------------------------------------------------------------
# Plan lines and the grid they promise
# ------------------------------------------------------------------

SMALL_POINTS = 2 * 2 * 73


def small_copy(tmp_path, keep=None, plan=None, change=None):
    """The small table in tmp_path, with rows kept by keep(l, vds, vgs), its plan line
    replaced by plan and change(index, fields) applied to each row's fields."""
    preamble, header, rows = small_rows()
    if plan is not None:
        preamble = [preamble[0], plan] if plan else [preamble[0]]
    kept = []
    for index, line in enumerate(rows):
        fields = line.split(",")
        if keep and not keep(float(fields[2]), float(fields[3]), float(fields[4])):
            continue
        if change:
            change(index, fields)
        kept.append(",".join(fields))
    return write_copy(tmp_path / "table.csv", header, kept, preamble)


@pytest.mark.parametrize("plan", [
    gmid.Plan(NFET, TT),
    gmid.Plan("pfet_g5v0d10v5", "ss_m40_3v0", (1.0, 2.0), (0.6, 1.0), 0.05),
    gmid.Plan(NFET, "ff_125_3v6", (0.5,), (1.65,), 0.2, 3.0),
])
def test_plan_line_reads_back(plan):
    assert gmid.parse_plan(plan.line()) == plan


def test_small_table_is_read_against_its_own_plan():
    rows = gmid.read_table(SMALL)
    assert len(rows) == SMALL_POINTS
    assert SMALL.read_text().splitlines()[1] == \
        "# plan: device nfet_g5v0d10v5, corner tt_27_3v3, l 1 2 um, vds 0.6 1 V, " \
        "vgs 0 to 3.6 V by 0.05 V"


def test_table_cut_to_60_percent(tmp_path):
    preamble, header, rows = small_rows()
    kept = rows[:round(0.6 * len(rows))]
    path = write_copy(tmp_path / "table.csv", header, kept)
    with pytest.raises(gmid.TableError) as error:
        gmid.load(path)
    assert str(error.value) == (
        f"gm/ID table {path} lacks 117 of the 292 points of its plan for nfet_g5v0d10v5 at "
        "tt_27_3v3: l = 2 um, vds = 0.6 V, vgs 1.45 to 3.6 V; l = 2 um, vds = 1 V, vgs 0 to 3.6 V")


def test_sweep_cut_at_1p5_volt(tmp_path):
    path = small_copy(tmp_path, keep=lambda l, vds, vgs: l != 2.0 or vgs <= 1.5)
    with pytest.raises(ValueError, match=r"lacks 84 of the 292 points .*: "
                                         r"l = 2 um, vds = 0\.6, 1 V, vgs 1\.55 to 3\.6 V$"):
        gmid.load(path)


def test_every_vds_1_row_removed(tmp_path):
    path = small_copy(tmp_path, keep=lambda l, vds, vgs: vds != 1.0)
    with pytest.raises(ValueError, match=r"lacks 146 of the 292 points .*: "
                                         r"l = 1 um, vds = 1 V, vgs 0 to 3\.6 V; "
                                         r"l = 2 um, vds = 1 V, vgs 0 to 3\.6 V$"):
        gmid.load(path)


def test_scattered_rows_removed(tmp_path):
    gone = {0.5, 1.0, 1.05, 1.1, 3.6}
    path = small_copy(tmp_path, keep=lambda l, vds, vgs: (l, vds) != (1.0, 0.6) or vgs not in gone)
    with pytest.raises(ValueError, match=r"lacks 5 of .*: l = 1 um, vds = 0\.6 V, "
                                         r"vgs 0\.5 V, 1 to 1\.1 V, 3\.6 V$"):
        gmid.load(path)


def test_table_read_against_another_plan(tmp_path):
    # the rows of the small table lie on the build's grid, which has far more points
    path = small_copy(tmp_path, plan=gmid.Plan(NFET, TT).line())
    with pytest.raises(ValueError) as error:
        gmid.load(path)
    message = str(error.value)
    assert "lacks 8372 of the 8664 points of its plan" in message
    assert "l = 0.5 um, vds = 0.3, 0.6, 1, 1.65 V, vgs 0 to 3.6 V; " \
           "l = 1 um, vds = 0.3, 1.65 V, vgs 0 to 3.6 V; " \
           "l = 1 um, vds = 0.6, 1 V, vgs 0.01 to 0.04 V, 0.06 to 0.09 V, 0.11 to 0.14 V, " \
           "69 more spans; " in message
    assert message.endswith("; l = 3 um, vds = 0.3, 0.6, 1, 1.65 V, vgs 0 to 3.6 V; "
                            "and 2 more sweeps")
    assert len(message) < 600


@pytest.mark.parametrize("plan, message", [
    ("", "has no plan line"),
    ("# plan: device nfet_g5v0d10v5, corner tt_27_3v3, l 1 2 um, vds 0.6 1 V",
     "line 2: the plan line is not of the form"),
    ("# plan: device nokit, corner tt_27_3v3, l 1 2 um, vds 0.6 1 V, vgs 0 to 3.6 V by 0.05 V",
     "unknown device 'nokit'"),
    ("# plan: device nfet_g5v0d10v5, corner tt_0_0v0, l 1 2 um, vds 0.6 1 V, vgs 0 to 3.6 V by "
     "0.05 V", "unknown corner 'tt_0_0v0'"),
    ("# plan: device nfet_g5v0d10v5, corner tt_27_3v3, l 1 x um, vds 0.6 1 V, vgs 0 to 3.6 V by "
     "0.05 V", "gives l as '1 x', not positive numbers"),
    ("# plan: device nfet_g5v0d10v5, corner tt_27_3v3, l 1 2 um, vds 0 1 V, vgs 0 to 3.6 V by "
     "0.05 V", "gives vds as '0 1', not positive numbers"),
    ("# plan: device nfet_g5v0d10v5, corner tt_27_3v3, l 1 1 2 um, vds 0.6 1 V, vgs 0 to 3.6 V "
     "by 0.05 V", r"repeats a value of l \(1 1 2\)"),
    ("# plan: device nfet_g5v0d10v5, corner tt_27_3v3, l 1 2 um, vds 0.6 1 V, vgs 0 to 3.6 V by "
     "0.07 V", r"vgs step of 0\.07 V, which does not divide 3\.6 V"),
    ("# plan: device nfet_g5v0d10v5, corner tt_27_3v3, l 1 2 um, vds 0.6 1 V, vgs 0 to 3.6 V by "
     "-0.05 V", "gives the vgs step as '-0.05'"),
])
def test_bad_plan_line(tmp_path, plan, message):
    with pytest.raises(gmid.TableError, match=message):
        gmid.load(small_copy(tmp_path, plan=plan))


def test_two_plan_lines(tmp_path):
    preamble, header, rows = small_rows()
    path = write_copy(tmp_path / "table.csv", header, rows, preamble + [preamble[1]])
    with pytest.raises(ValueError, match="has 2 plan lines, at lines 2, 3"):
        gmid.load(path)


@pytest.mark.parametrize("column, text, message", [
    (2, "1.5", r"line 4: l = 1\.5 um is not in its plan \(1 2 um\)"),
    (3, "0.8", r"line 4: vds = 0\.8 V is not in its plan \(0\.6 1 V\)"),
    (4, "0.025", r"line 4: vgs = 0\.025 V is not on its plan's grid, 0 to 3\.6 V by 0\.05 V"),
    (4, "3.65", r"line 4: vgs = 3\.65 V is not on its plan's grid"),
    (4, "-0.05", r"line 4: vgs = -0\.05 V is not on its plan's grid"),
    (0, "pfet_g5v0d10v5", "line 4 holds pfet_g5v0d10v5 at tt_27_3v3, not nfet_g5v0d10v5 at "
                          "tt_27_3v3 of its plan"),
])
def test_row_off_the_plan(tmp_path, column, text, message):
    def change(index, fields):
        if index == 0:
            fields[column] = text
    with pytest.raises(gmid.TableError, match=message):
        gmid.load(small_copy(tmp_path, change=change))


# ------------------------------------------------------------------
# Plausible values
# ------------------------------------------------------------------

# Figures as the model gives them, so the windows are worked out a second way
KT_Q_TT   = 8.617333e-5 * 300.15                  # V at 27 C
COX_NHV   = 3.9 * 8.8541878e-12 / 11.6e-9 * 1e-12  # F/um2
OVERLAP   = (0.2754679 + 0.0449025) * 11.6 / 11.1 * 1e-15
CGDO_PHV  = 0.194171 * 11.6 / 12.1 * 1e-15
CJSWG_PHV = 0.147314 * (0.0007408 + 0.0000463) / 0.00073802 * 1e-15
U0_NHV    = 4.12945e-2 * 1e12                     # um2/Vs
VT_NFET   = 0.97
GAMMA_NHV = math.sqrt(2 * 1.602176634e-19 * 11.7 * 8.8541878e-14 * 1.7e17) / (COX_NHV * 1e8)


def ideal_saturated(l, vds, vgs):
    """Square-law current a um of width, slope factor 1, both ends of the channel inverted."""
    return U0_NHV * COX_NHV / (2 * l) * ((vgs - VT_NFET) ** 2 - (vgs - VT_NFET - vds) ** 2)


# (row: l, vds, vgs), the value of the edge from that row's fields
EDGES = {
    ("id_w", "low"):    ((2.0, 1.0, 3.6), lambda row: 0.2 * ideal_saturated(2.0, 1.0, 3.6)),
    ("id_w", "high"):   ((2.0, 1.0, 3.6), lambda row: COX_NHV * 1e11 * 3.6),
    ("gm_id", "low"):   ((1.0, 0.6, 3.6), lambda row: 1 / 7.2),
    ("gm_id", "high"):  ((1.0, 0.6, 0.0), lambda row: 1 / KT_Q_TT),
    ("gm_gds", "low"):  ((1.0, 0.6, 3.6), lambda row: 0.6 / 7.2),
    ("gm_gds", "high"): ((2.0, 1.0, 0.0), lambda row: row["gm_id"] * 150 * 2.0),
    ("vdsat", "low"):   ((2.0, 0.6, 0.0), lambda row: KT_Q_TT),
    ("vdsat", "high"):  ((2.0, 0.6, 3.6), lambda row: 3.6),
    ("cgg_w", "low"):   ((1.0, 1.0, 0.5), lambda row: 0.2 * COX_NHV * 1.0),
    ("cgg_w", "high"):  ((2.0, 1.0, 3.6), lambda row: COX_NHV * 2.0 + 2 * OVERLAP),
    ("cdd_w", "low"):   ((2.0, 1.0, 0.0), lambda row: CGDO_PHV),
    ("cdd_w", "high"):  ((1.0, 0.6, 3.6), lambda row: COX_NHV * 1.0 + OVERLAP + CJSWG_PHV),
    ("cdg_w", "low"):   ((2.0, 1.0, 0.0), lambda row: CGDO_PHV),
    ("cdg_w", "high"):  ((1.0, 1.0, 1.0), lambda row: COX_NHV * 1.0 + OVERLAP),
    ("gmb_gm", "low"):  ((1.0, 1.0, 1.0), lambda row: 0.25 * GAMMA_NHV / (2 * 0.819 ** 0.5)),
    ("gmb_gm", "high"): ((1.0, 0.6, 0.0), lambda row: 1.0),
}


def set_value(tmp_path, point, column, value):
    """The small table with one value of the row at point replaced; and that row's line."""
    _, header, rows = small_rows()
    names = header.split(",")
    where = {}

    def change(index, fields):
        if tuple(float(field) for field in fields[2:5]) == point:
            row = {name: float(fields[names.index(name)]) for name in gmid.NUMBER_COLUMNS}
            where.update(row=row, line=index + 4)
            fields[names.index(column)] = f"{value(row) if callable(value) else value:.10g}"
    path = small_copy(tmp_path, change=change)
    assert where, point
    return path, where["line"]


@pytest.mark.parametrize("column, edge", list(EDGES))
@pytest.mark.parametrize("side", ["just past", "just inside"])
def test_window_edge(tmp_path, monkeypatch, column, edge, side):
    # a value moved to an edge is often off its neighbours' line too, so only
    # the windows are judged here
    monkeypatch.setattr(gmid, "check_neighbours", lambda *arguments: None)
    point, value = EDGES[(column, edge)]
    outward = 1e-5 if edge == "high" else -1e-5
    factor = 1 + outward if side == "just past" else 1 - outward
    path, line = set_value(tmp_path, point, column, lambda row: value(row) * factor)
    if side == "just inside":
        gmid.load(path)
    else:
        with pytest.raises(gmid.TableError, match=rf"line {line}: {column} = .* is outside"):
            gmid.load(path)


@pytest.mark.parametrize("value", [0.0, -1e-12, 1e-30])
def test_current_below_its_floor(tmp_path, value):
    path, line = set_value(tmp_path, (2.0, 1.0, 0.0), "id_w", value)
    with pytest.raises(gmid.TableError, match=rf"line {line}: id_w = .* A/um is outside "
                                              r".* \(0\.2 of the ideal current with VT = 0\.97 V"):
        gmid.load(path)


@pytest.mark.parametrize("value", [0.0, -1e-6, -0.37, 1e-30])
def test_body_factor_below_its_floor(tmp_path, value):
    path, line = set_value(tmp_path, (1.0, 1.0, 1.0), "gmb_gm", value)
    with pytest.raises(gmid.TableError, match=rf"line {line}: gmb_gm = .* is outside 0\.1102 to 1 "):
        gmid.load(path)


def line_of(point):
    """The line of the small table's row at point (l, vds, vgs)."""
    fields = [tuple(float(field) for field in text.split(",")[2:5]) for text in small_rows()[2]]
    return fields.index(point) + 4


def scaled_sweep(tmp_path, l, vds, column, factor):
    """The small table with one column of one VGS sweep scaled, so its shape is kept."""
    names = small_rows()[1].split(",")

    def change(index, fields):
        if (float(fields[2]), float(fields[3])) == (l, vds):
            fields[names.index(column)] = f"{float(fields[names.index(column)]) * factor:.10g}"
    return small_copy(tmp_path, change=change)


@pytest.mark.parametrize("side", ["just past", "just inside"])
def test_current_floor_of_a_whole_sweep(tmp_path, side):
    # the top of the sweep is nearest the floor, 3.8 times above it
    top = by_vgs(gmid.load(SMALL), 2.0, 1.0)[3.6]
    factor = 0.2 * ideal_saturated(2.0, 1.0, 3.6) / top["id_w"]
    assert 0.2 < factor < 0.3
    path = scaled_sweep(tmp_path, 2.0, 1.0, "id_w", factor * (1 - 1e-5 if side == "just past"
                                                                else 1 + 1e-5))
    if side == "just inside":
        gmid.load(path)
    else:
        with pytest.raises(gmid.TableError, match=rf"line {line_of((2.0, 1.0, 3.6))}: id_w = "
                                                  r".* A/um is outside"):
            gmid.load(path)


@pytest.mark.parametrize("side", ["just past", "just inside"])
def test_body_floor_of_a_whole_sweep(tmp_path, side):
    lowest = min(gmid.load(SMALL).curve(NFET, TT, 1.0, 1.0), key=lambda row: row["gmb_gm"])
    factor = 0.25 * GAMMA_NHV / (2 * 0.819 ** 0.5) / lowest["gmb_gm"]
    path = scaled_sweep(tmp_path, 1.0, 1.0, "gmb_gm", factor * (1 - 1e-5 if side == "just past"
                                                                  else 1 + 1e-5))
    if side == "just inside":
        gmid.load(path)
    else:
        line = line_of((1.0, 1.0, lowest["vgs"]))
        with pytest.raises(gmid.TableError, match=rf"line {line}: gmb_gm = .* is outside 0\.1102"):
            gmid.load(path)


def test_negative_gate_capacitance(tmp_path):
    path, line = set_value(tmp_path, (1.0, 0.6, 1.0), "cgg_w", lambda row: -row["cgg_w"])
    message = rf"table {path} line {line}: cgg_w = -2\.5975e-15 F/um is outside " \
              r"5\.954e-16 F/um to 3\.646e-15 F/um"
    with pytest.raises(gmid.TableError, match=message):
        gmid.load(path)


def scaled(tmp_path, column, factor):
    names = small_rows()[1].split(",")

    def change(index, fields):
        fields[names.index(column)] = f"{float(fields[names.index(column)]) * factor:.7g}"
    return small_copy(tmp_path, change=change)


@pytest.mark.parametrize("column, factor", [
    ("id_w", 10), ("id_w", 1e6), ("id_w", 0),
    ("gm_id", 10), ("gm_id", 0.1), ("gm_id", 0),
    ("gm_gds", 10), ("gm_gds", 0.1), ("gm_gds", 1e6), ("gm_gds", 0),
    ("vdsat", 10), ("vdsat", 0.1), ("vdsat", 1e3), ("vdsat", 0),
    ("cgg_w", 10), ("cgg_w", 0.1), ("cgg_w", 1e6), ("cgg_w", 0), ("cgg_w", -1),
    ("cdd_w", 10), ("cdd_w", 0.1), ("cdd_w", 1e6), ("cdd_w", 0),
    ("cdg_w", 10), ("cdg_w", 0.1), ("cdg_w", 1e6), ("cdg_w", 0), ("cdg_w", -1),
    ("gmb_gm", 10), ("gmb_gm", 100), ("gmb_gm", 0), ("gmb_gm", -1),
])
def test_column_off_by_a_unit(tmp_path, column, factor):
    with pytest.raises(gmid.TableError, match=rf"line \d+: {column} = .* is outside"):
        gmid.load(scaled(tmp_path, column, factor))


@pytest.mark.parametrize("column", ["id_w", "gmb_gm"])
@pytest.mark.parametrize("factor", [0.1, 1e-6])
def test_column_too_small(tmp_path, column, factor):
    with pytest.raises(gmid.TableError, match=column):
        gmid.load(scaled(tmp_path, column, factor))


def test_one_value_doubled(tmp_path):
    names = small_rows()[1].split(",")
    column = names.index("cgg_w")

    def change(index, fields):
        # the off-state row at l = 1 um, 1.69 fF/um against a ceiling of 3.65 fF/um
        if fields[2] == "1" and fields[3] == "1" and fields[4] == "0":
            fields[column] = f"{float(fields[column]) * 2:.7g}"
    with pytest.raises(gmid.TableError, match=r"line 77: cgg_w = 3\.38058e-15 F/um of "
                                              r"nfet_g5v0d10v5 at tt_27_3v3, l = 1 um, vds = 1 V, "
                                              r"vgs = 0 V is 2\.01 times the line its neighbours "
                                              r"draw \(1\.682e-15 F/um\), beyond a factor of 1\.4$"):
        gmid.load(small_copy(tmp_path, change=change))


# ------------------------------------------------------------------
# Values against their neighbours along VGS
# ------------------------------------------------------------------

# column: a middle and an end VGS of the sweep l = 1 um, vds = 0.6 V where the
# value doubled and halved stays inside its window
OFF_LINE = {
    "id_w":   (1.5, 0.0),
    "gm_id":  (1.5, 0.0),
    "gm_gds": (1.5, 0.0),
    "vdsat":  (1.5, 3.6),
    "cgg_w":  (0.2, 0.0),
    "cdd_w":  (1.5, 3.6),
    "cdg_w":  (1.5, 3.6),
    "gmb_gm": (1.5, 3.6),
}


def edited(tmp_path, column, edits, l=1.0, vds=0.6):
    """The small table with edits[vgs](value) applied to column in one sweep; the line of
    each edited row by VGS."""
    names = small_rows()[1].split(",")
    lines = {}

    def change(index, fields):
        vgs = float(fields[4])
        if (float(fields[2]), float(fields[3])) == (l, vds) and vgs in edits:
            value = float(fields[names.index(column)])
            fields[names.index(column)] = f"{edits[vgs](value):.10g}"
            lines[vgs] = index + 4
    path = small_copy(tmp_path, change=change)
    assert sorted(lines) == sorted(edits)
    return path, lines


def off_line_error(path, column, vgs, l=1.0, vds=0.6):
    """The message of the neighbour check and the factor it gives."""
    with pytest.raises(gmid.TableError) as error:
        gmid.load(path)
    message = str(error.value)
    match = re.search(rf": {column} = \S+ \S* ?of nfet_g5v0d10v5 at tt_27_3v3, l = {l:g} um, "
                      rf"vds = {vds:g} V, vgs = {vgs:g} V is (\S+) times the line its neighbours "
                      r"draw \(.*\), beyond a factor of 1\.4$", message)
    assert match, message
    return message, float(match[1])


@pytest.mark.parametrize("column", list(OFF_LINE))
@pytest.mark.parametrize("position", ["middle", "end"])
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_value_off_its_neighbours(tmp_path, column, position, factor):
    vgs = OFF_LINE[column][position == "end"]
    row = dict(by_vgs(gmid.load(SMALL), 1.0, 0.6)[vgs])
    row[column] *= factor
    assert gmid.implausible(row, gmid.parse_plan(small_rows()[0][1])) is None
    path, lines = edited(tmp_path, column, {vgs: lambda value: value * factor})
    message, found = off_line_error(path, column, vgs)
    assert f"line {lines[vgs]}: " in message
    assert found == pytest.approx(factor, rel=0.15)


@pytest.mark.parametrize("vgs", [0.05, 3.55])
def test_value_next_to_an_end(tmp_path, vgs):
    # the end value's line is drawn through this one, so it moves twice as far
    path, lines = edited(tmp_path, "id_w", {vgs: lambda value: value * 2})
    message, found = off_line_error(path, "id_w", vgs)
    assert f"line {lines[vgs]}: " in message
    assert found == pytest.approx(2, rel=0.15)


@pytest.mark.parametrize("factors, named", [((2.0, 3.0), 2.0), ((3.0, 2.0), 1.0)])
def test_larger_of_two_values_off_the_line(tmp_path, factors, named):
    first, second = factors
    path, _ = edited(tmp_path, "gm_gds", {1.0: lambda value: value * first,
                                          2.0: lambda value: value * second})
    assert off_line_error(path, "gm_gds", named)[1] == pytest.approx(3, rel=0.15)


def on_the_line(rows, vgs, step=0.05):
    """The id_w that the neighbours' line gives at vgs, from the rows of one sweep by VGS."""
    if vgs + step > 3.6:
        return rows[round(vgs - step, 2)]["id_w"] ** 2 / rows[round(vgs - 2 * step, 2)]["id_w"]
    return (rows[round(vgs - step, 2)]["id_w"] * rows[round(vgs + step, 2)]["id_w"]) ** 0.5


@pytest.mark.parametrize("vgs", [1.5, 3.6])
@pytest.mark.parametrize("direction", [1, -1])
@pytest.mark.parametrize("side", ["just past", "just inside"])
def test_neighbour_limit(tmp_path, vgs, direction, side):
    expected = on_the_line(by_vgs(gmid.load(SMALL), 1.0, 0.6), vgs)
    power = direction * (1 + 1e-4 if side == "just past" else 1 - 1e-4)
    path, _ = edited(tmp_path, "id_w", {vgs: lambda value: expected * 1.4 ** power})
    if side == "just inside":
        gmid.load(path)
    else:
        assert off_line_error(path, "id_w", vgs)[1] == pytest.approx(1.4 ** direction, rel=1e-3)


def test_sweep_too_short_to_judge(tmp_path):
    plan = "# plan: device nfet_g5v0d10v5, corner tt_27_3v3, l 1 2 um, vds 0.6 1 V, " \
           "vgs 0 to 3.6 V by 3.6 V"
    path = small_copy(tmp_path, keep=lambda l, vds, vgs: vgs in (0.0, 3.6), plan=plan)
    with pytest.raises(gmid.TableError, match=r"gives 2 VGS points a sweep, too few to judge a "
                                              r"value against its neighbours \(3 needed\)"):
        gmid.load(path)


def test_built_tables_keep_their_margins():
    tables = gmid.load(ROOT / "build" / "gmid")
    departure, current, body = 0.0, math.inf, math.inf
    for (device, corner, l, vds), curve in tables.curves.items():
        plan = gmid.Plan(device, corner)
        for column in gmid.UNITS:
            logs = [math.log(row[column]) for row in curve.rows]
            departure = max(departure, max(abs(gmid.off_line(numpy.array(logs)))))
        for row in curve.rows:
            spans = gmid.windows(row, plan)
            current = min(current, row["id_w"] / spans["id_w"][0])
            body = min(body, row["gmb_gm"] / spans["gmb_gm"][0])
    assert len(tables.curves) == 144
    assert math.exp(departure) < 1.01
    assert current > 1.85
    assert body > 1.85


@pytest.mark.xfail(strict=True, reason="listed miss: the gm_gds window reaches gm_id times 150 V/um of l, "
                                        "which a short pfet (Early voltage below 15 V/um) stays under at ten "
                                        "times its gain, and a sweep scaled whole keeps its shape, so the "
                                        "neighbour check does not see it")
def test_short_pfet_gain_ten_times_too_large(tmp_path):
    for path in (ROOT / "build" / "gmid").glob("*.csv"):
        shutil.copy(path, tmp_path / path.name)
    table = tmp_path / "pfet_g5v0d10v5_tt_27_3v3.csv"
    lines = table.read_text().splitlines()
    names = lines[2].split(",")
    gain, length = names.index("gm_gds"), names.index("l")
    for index in range(3, len(lines)):
        fields = lines[index].split(",")
        if float(fields[length]) == 0.5:
            fields[gain] = f"{float(fields[gain]) * 10:.7g}"
        lines[index] = ",".join(fields)
    table.write_text("\n".join(lines) + "\n")
    with pytest.raises(gmid.TableError, match="gm_gds"):
        gmid.load(tmp_path)


# ------------------------------------------------------------------
# Inputs that are not tables
# ------------------------------------------------------------------

def test_binary_table(tmp_path):
    path = tmp_path / "table.csv"
    path.write_bytes(bytes(range(256)) * 8)
    with pytest.raises(gmid.TableError, match=f"gm/ID table {path} is not a text file"):
        gmid.load(path)


def test_table_with_a_nul(tmp_path):
    path = tmp_path / "table.csv"
    path.write_text(SMALL.read_text().replace(",1,0.6,0.5,", ",1,0.6,0.5\0,", 1))
    with pytest.raises(gmid.TableError, match="is not a text file"):
        gmid.load(path)


def test_comments_only(tmp_path):
    path = tmp_path / "table.csv"
    path.write_text("\n".join(small_rows()[0]) + "\n")
    with pytest.raises(gmid.TableError, match=f"gm/ID table {path} is empty"):
        gmid.load(path)


def test_folder_in_place_of_a_table(tmp_path):
    full_folder(tmp_path)
    (tmp_path / "nfet_g5v0d10v5_ff_125_3v6.csv").unlink()
    (tmp_path / "nfet_g5v0d10v5_ff_125_3v6.csv").mkdir()
    with pytest.raises(gmid.TableError, match="nfet_g5v0d10v5_ff_125_3v6.csv is a directory"):
        gmid.load(tmp_path)


def test_device_file_as_tables():
    with pytest.raises(gmid.TableError, match="/dev/null are neither a table file nor a folder"):
        gmid.load("/dev/null")


def test_every_missing_file_named(tmp_path):
    full_folder(tmp_path)
    (tmp_path / "nfet_g5v0d10v5_tt_27_3v3.csv").unlink()
    (tmp_path / "pfet_g5v0d10v5_ff_125_3v6.csv").unlink()
    with pytest.raises(gmid.TableError) as error:
        gmid.load(tmp_path)
    assert str(error.value) == (f"gm/ID table folder {tmp_path} lacks "
                                "nfet_g5v0d10v5_tt_27_3v3.csv, pfet_g5v0d10v5_ff_125_3v6.csv "
                                "(make tables writes them)")


# ------------------------------------------------------------------
# Workers and progress
# ------------------------------------------------------------------

@pytest.mark.parametrize("text", ["-1", "0", "2.5", "many", ""])
def test_bad_workers(tmp_path, monkeypatch, capsys, text):
    monkeypatch.setattr(gmid, "build", lambda *arguments: pytest.fail("build ran"))
    assert gmid.main(["--out", str(tmp_path / "gmid"), "--workers", text]) == 2
    err = capsys.readouterr().err
    assert err == f"gmid: --workers must be a whole number of at least 1, not {text!r}\n"


@pytest.mark.parametrize("workers", [0, -1, 2.5, True])
def test_sweep_refuses_workers(tmp_path, monkeypatch, workers):
    monkeypatch.setattr(gmid, "library", lambda: tmp_path / "lib.spice")
    with pytest.raises(gmid.SweepError, match="must be a whole number of at least 1"):
        gmid.sweep([RUN], tmp_path, workers)


def test_progress_lines(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(gmid, "library", lambda: tmp_path / "lib.spice")
    monkeypatch.setattr(gmid, "execute", lambda run, folder, library_path: [])
    assert gmid.main(["--out", str(tmp_path / "gmid"), "--workers", "3"]) == 0
    lines = capsys.readouterr().out.splitlines()
    runs = gmid.plan()
    assert len(runs) == 36
    assert [line.split(" (")[0] for line in lines[:-1]] == \
        [f"gmid: {done} of 36 runs done" for done in range(1, 37)]
    names = sorted(line.split(" (")[1] for line in lines[:-1])
    assert names == sorted(f"{run.name})" for run in runs)
    assert lines[-1] == f"gmid: 6 tables in {tmp_path / 'gmid'}"


@pytest.mark.parametrize("slow", ["earlier run", "later run"])
def test_first_failure_in_plan_order(tmp_path, monkeypatch, slow):
    runs = gmid.plan([NFET], [TT], (1.0, 2.0, 3.0, 4.0))
    failing = {runs[1].name: 0.3 if slow == "earlier run" else 0.0,
               runs[3].name: 0.3 if slow == "later run" else 0.0}

    def execute(run, folder, library_path):
        if run.name in failing:
            time.sleep(failing[run.name])
            raise gmid.SweepError(f"run {run.name}: failed")
        return []
    monkeypatch.setattr(gmid, "library", lambda: tmp_path / "lib.spice")
    monkeypatch.setattr(gmid, "execute", execute)
    with pytest.raises(gmid.SweepError, match=f"run {runs[1].name}: failed"):
        gmid.sweep(runs, tmp_path, workers=4)
