# ------------------------------------------------------------------
# tests/test_build.py  Cell table builds and refusals
# ------------------------------------------------------------------
import struct
import tomllib

import klayout.db as kdb
import pytest

from apposedpairs import build, tech
from conftest import CASES

GOOD = CASES / "good.toml"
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
    assert not out.exists()


@pytest.mark.parametrize("table, message", BAD)
def test_bad_table_raises_rule_error(tmp_path, table, message):
    with pytest.raises(tech.RuleError, match=message):
        build.build(CASES / table, tmp_path)
    assert written(tmp_path) == []

