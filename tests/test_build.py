# ------------------------------------------------------------------
# tests/test_build.py  Cell table builds and refusals
# ------------------------------------------------------------------
import re
import struct
import tomllib

import klayout.db as kdb
import pytest

from apposedpairs import build, tech
from conftest import CASES

GOOD = CASES / "good.toml"
SHORT = CASES / "build_short.toml"
ENTRIES = tomllib.loads(GOOD.read_text())

BAD = [
    # table, message
    ("missing.toml",         "does not exist"),
    ("garbled.toml",         "is not valid TOML"),
    ("unknown_key.toml",     "unknown keys: fingers"),
    ("unknown_section.toml", "unknown sections: mirror"),
    ("repeated_name.toml",   "repeats a cell name"),
    ("one_bad_cell.toml",    "model bin"),
    ("missing_key.toml",     "lacks keys: l"),
    ("text_width.toml",      "is not a number of um"),
    ("build_empty.toml",     "build_empty.toml holds no cells"),
    ("build_comments.toml",  "build_comments.toml holds no cells"),
    ("build_no_entries.toml", "build_no_entries.toml holds no cells"),
    ("build_binary.bin",     "build_binary.bin is not a text file"),
    ("build_single_table.toml", "mos must be an array of tables, each under [[mos]]"),
    ("build_width_in_nm.toml", "mos entry 'nfet_w2_l1_nf2': w = 2000 um is above 100.0 um"),
    ("build_nan_width.toml", "mos entry 'nfet_nan_w': w = nan is not a number of um"),
    ("build_inf_length.toml", "pair entry 'pair_inf_l': l = inf is not a number of um"),
    ("build_inf_side.toml",  "capacitor entry 'cc_inf': side = -inf is not a number of um"),
    ("build_name_path.toml", "name must be letters, digits and underscores"),
    ("build_number_pattern.toml", "pair entry 'pair_w2_l1': pattern = 4 is not a list of strings"),
    ("build_number_diode.toml", "array entry 'mirror_n': diode = 1 is not a string"),
    ("build_true_dummies.toml", "mos entry 'nfet_w1_l0p5_nf2': dummies = True is not a whole number"),
    ("build_xres_width.toml", "resistor entry 'rbias_w1': w = 1.0 um is not a fixed width of res_xhigh_po "
                              "(the kit models res_xhigh_po at 0.35, 0.69, 1.41, 2.85, 5.73 um only)"),
]


def written(out):
    return sorted(path.relative_to(out) for path in out.rglob("*") if path.is_file())


def labels(path):
    """Top cell name and the label texts of a GDS file."""
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    texts = set()
    for info in layout.layer_infos():
        if info.datatype == 5:
            shapes = top.begin_shapes_rec(layout.layer(info))
            while not shapes.at_end():
                texts.add(shapes.shape().text_string)
                shapes.next()
    return top.name, texts


def dates(path):
    """Date fields of the BGNLIB and BGNSTR records of a GDS file."""
    data = path.read_bytes()
    found = []
    offset = 0
    while offset < len(data):
        length, record = struct.unpack(">HH", data[offset:offset + 4])
        if length == 0:
            break
        if record in (0x0102, 0x0502):
            found.append(data[offset + 4:offset + length])
        offset += length
    return found


# ------------------------------------------------------------------
# Good table
# ------------------------------------------------------------------

def test_good_table(tmp_path, capsys):
    assert build.main([str(GOOD), "--out", str(tmp_path)]) == 0
    names = [entry["name"] for kind in ("mos", "pair") for entry in ENTRIES[kind]]
    assert written(tmp_path) == sorted(
        [tmp_path.joinpath("gds", f"{name}.gds").relative_to(tmp_path) for name in names]
        + [tmp_path.joinpath("netlist", f"{name}.spice").relative_to(tmp_path) for name in names])
    assert f"{len(names)} cells" in capsys.readouterr().out


def test_labels_in_gds(tmp_path):
    build.build(GOOD, tmp_path)
    for entry in ENTRIES["mos"]:
        bulk = "VSS" if entry["device"].startswith("nfet") else "VDD"
        assert labels(tmp_path / "gds" / f"{entry['name']}.gds") == \
            (entry["name"], {"D", "G", "S", bulk})
    for entry in ENTRIES["pair"]:
        assert labels(tmp_path / "gds" / f"{entry['name']}.gds") == \
            (entry["name"], {"INP", "INN", "DA", "DB", "S", "VDD"})


def test_resistors_at_fixed_widths(tmp_path):
    assert build.main([str(CASES / "build_xres_fixed.toml"), "--out", str(tmp_path)]) == 0
    for name, model, count in (("rbias_4s", "sky130_fd_pr__res_xhigh_po_1p41 l=9.32", 4),
                               ("r_narrow_2p", "sky130_fd_pr__res_xhigh_po_0p35 l=2", 2)):
        text = (tmp_path / "netlist" / f"{name}.spice").read_text()
        lines = [line for line in text.splitlines() if line.startswith("XR")]
        assert len(lines) == count and all(line.endswith(f" VSS {model}") for line in lines)
        assert labels(tmp_path / "gds" / f"{name}.gds") == (name, {"P", "N", "VSS"})


def test_mos_cell_in_ring():
    entry = ENTRIES["mos"][0]
    cell = build.mos_cell(entry)
    assert cell.nets() == ["D", "G", "S", "VSS"]
    tap = kdb.Region(cell.cell.begin_shapes_rec(cell.layer("tap"))).merged()
    assert tap.count() == 1 and next(tap.each()).holes() == 1


def test_same_entry_twice(tmp_path):
    first, second = tmp_path / "first", tmp_path / "second"
    build.build(GOOD, first)
    build.build(GOOD, second)
    files = written(first)
    assert files == written(second) and files
    for name in files:
        assert (first / name).read_bytes() == (second / name).read_bytes(), name


def test_no_timestamps(tmp_path):
    # two builds within one second match even with timestamps on, so the dates are read
    build.build(GOOD, tmp_path)
    for path in (tmp_path / "gds").glob("*.gds"):
        stamps = dates(path)
        assert len(stamps) >= 2
        assert all(stamp == bytes(24) for stamp in stamps), path.name


# ------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------

@pytest.mark.parametrize("table, message", BAD)
def test_bad_table_writes_nothing(tmp_path, capsys, table, message):
    out = tmp_path / "out"
    assert build.main([str(CASES / table), "--out", str(out)]) == 1
    error = capsys.readouterr().err
    assert error.startswith("build: ") and message in error
    assert error.count("\n") == 1
    assert not out.exists()


@pytest.mark.parametrize("table, message", BAD)
def test_bad_table_raises_rule_error(tmp_path, table, message):
    with pytest.raises(tech.RuleError, match=re.escape(message)):
        build.build(CASES / table, tmp_path)
    assert written(tmp_path) == []



def test_directory_refused(tmp_path, capsys):
    out = tmp_path / "out"
    assert build.main([str(CASES), "--out", str(out)]) == 1
    assert capsys.readouterr().err == f"build: cell table {CASES} is a directory\n"
    assert not out.exists()


def test_crash_names_the_entry(tmp_path, capsys, monkeypatch):
    def broken(entry):
        raise TypeError("unsupported operand")
    monkeypatch.setitem(build.MAKERS, "pair", (broken, build.netlist.pair))
    assert build.main([str(GOOD), "--out", str(tmp_path)]) == 1
    assert capsys.readouterr().err == "build: pair entry 'pair_w1_l0p5_u2': unsupported operand\n"
    assert written(tmp_path) == []


def test_out_is_a_file(tmp_path, capsys):
    out = tmp_path / "out"
    out.write_text("")
    assert build.main([str(GOOD), "--out", str(out)]) == 1
    error = capsys.readouterr().err
    assert error.startswith(f"build: cannot write into {out}: ") and error.count("\n") == 1


# ------------------------------------------------------------------
# Earlier builds in the same folder
# ------------------------------------------------------------------

def cells_in(out):
    return sorted(path.name for folder in ("gds", "netlist") for path in (out / folder).iterdir())


def test_shorter_table_leaves_no_stale_cell(tmp_path, capsys):
    # files outside the cell views are kept, inside gds/ and netlist/ too
    for kept in ("gmid/stamp", "gds/notes.txt", "netlist/notes.txt"):
        (tmp_path / kept).parent.mkdir(exist_ok=True)
        (tmp_path / kept).write_text("kept")
    assert build.main([str(GOOD), "--out", str(tmp_path)]) == 0
    assert "0 stale files removed" in capsys.readouterr().out

    assert build.main([str(SHORT), "--out", str(tmp_path)]) == 0
    assert f"1 cell in {tmp_path}, 4 stale files removed: nfet_w1_l0p5_nf2" in capsys.readouterr().out
    assert cells_in(tmp_path) == ["nfet_w1_l0p5_nf2.gds", "nfet_w1_l0p5_nf2.spice",
                                  "notes.txt", "notes.txt"]
    assert all((tmp_path / kept).read_text() == "kept"
               for kept in ("gmid/stamp", "gds/notes.txt", "netlist/notes.txt"))


def test_same_table_again_removes_nothing(tmp_path, capsys):
    build.main([str(GOOD), "--out", str(tmp_path)])
    before = {name: (tmp_path / name).read_bytes() for name in written(tmp_path)}
    capsys.readouterr()
    assert build.main([str(GOOD), "--out", str(tmp_path)]) == 0
    assert f"3 cells in {tmp_path}, 0 stale files removed: " in capsys.readouterr().out
    assert {name: (tmp_path / name).read_bytes() for name in written(tmp_path)} == before


def test_failed_build_keeps_the_earlier_one(tmp_path):
    build.build(GOOD, tmp_path)
    before = written(tmp_path)
    for table in ("build_empty.toml", "one_bad_cell.toml"):
        assert build.main([str(CASES / table), "--out", str(tmp_path)]) == 1
        assert written(tmp_path) == before
