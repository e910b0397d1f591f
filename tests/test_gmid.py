# ------------------------------------------------------------------
# tests/test_gmid.py  gm/ID sweeps, table files and lookups
# ------------------------------------------------------------------
import csv

import pytest

from apposedpairs.sizing import gmid
from conftest import CASES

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
    lines = SMALL.read_text().splitlines()
    return lines[0], lines[1], lines[2:]


def write_copy(path, header, rows):
    path.write_text("\n".join([header] + rows) + "\n")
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
    _, header, rows = small_rows()
    for device in sorted(gmid.tech.DEVICES):
        for corner in gmid.CORNERS:
            copy = [line.replace(f"{NFET},{TT},", f"{device},{corner},") for line in rows]
            write_copy(folder / gmid.table_name(device, corner), header, copy)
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


def test_missing_column(tmp_path):
    _, header, rows = small_rows()
    drop = header.split(",").index("cdd_w")
    cut = [",".join(field for index, field in enumerate(line.split(",")) if index != drop)
           for line in [header] + rows]
    with pytest.raises(ValueError, match="lacks columns: cdd_w"):
        gmid.load(write_copy(tmp_path / "table.csv", cut[0], cut[1:]))


@pytest.mark.parametrize("text", ["1.2.3e-6", "", "nan", "inf"])
def test_garbled_number(tmp_path, text):
    _, header, rows = small_rows()
    fields = rows[40].split(",")
    fields[header.split(",").index("id_w")] = text
    rows[40] = ",".join(fields)
    with pytest.raises(ValueError, match=rf"line 42: id_w = '{text}' is not a number"):
        gmid.load(write_copy(tmp_path / "table.csv", header, rows))


def test_repeated_point(tmp_path):
    _, header, rows = small_rows()
    with pytest.raises(ValueError, match="repeats the point"):
        gmid.load(write_copy(tmp_path / "table.csv", header, rows + rows[:1]))


def test_written_table_reads_back(tmp_path):
    rows = [dict(row) for row in gmid.load(SMALL).curve(NFET, TT, 1.0, 0.6)]
    gmid.write_table(tmp_path / "table.csv", rows, "test")
    with (tmp_path / "table.csv").open() as stream:
        assert next(stream) == "# generated by test; do not edit\n"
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


def test_zero_current_is_an_error():
    columns = {name: [1e-6] for name in ("sweep",) + gmid.PARAMETERS}
    columns["id"] = [0.0]
    with pytest.raises(gmid.SweepError, match="zero drain current"):
        gmid.table_rows(RUN, 0.6, columns)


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
