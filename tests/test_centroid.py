# ------------------------------------------------------------------
# tests/test_centroid.py  Centroid check on drawn and built layouts
# ------------------------------------------------------------------
import klayout.db as kdb
import pytest

from apposedpairs import tech
from apposedpairs.build import capacitor_cell, pair_cell
from apposedpairs.checks.centroid import CheckError, Extraction, check, main
from apposedpairs.primitives import mim_array, mos
from apposedpairs.primitives.common_centroid import ROW_GAP
from conftest import CASES, ROOT, new_layout

PFET = "pfet_g5v0d10v5"
NORMAL = ("ABBAABBA", "BAABBAAB")
SHIFTED = ("BABAABBA", "BAABBAAB")
SMALL = ROOT / "cells" / "pair_w2_l1_u4.design.toml"
LARGE = ROOT / "cells" / "pair_w6_l2_u8.design.toml"
CAPACITORS = ROOT / "cells" / "cap_pair_4u.design.toml"
BINARY = CASES / "checks" / "binary.bin"

LENGTH = 500           # finger length of the drawn rows, nm
WIDTH = 1000           # finger width, nm


# ------------------------------------------------------------------
# Layouts
# ------------------------------------------------------------------

def pair_gds(path, w, l, pattern, name="pair"):
    top = pair_cell({"name": name, "device": PFET, "w": w, "l": l, "pattern": list(pattern)})
    top.write(path)
    return path


def mim_gds(path, pattern, name="cap_pair_4u"):
    top = capacitor_cell({"name": name, "side": 5.0, "pattern": list(pattern)})
    top.write(path)
    return path


def fingers_gds(path, fingers, hvi=True, extra_labels=()):
    """Fingers (net, x, y1, y2) in nm, each net gathered on an li1 bar of its own.

    Each finger's poly runs up to its net's bar only, so it crosses the
    bars of the nets below it on poly alone and touches none of them.
    """
    layout = new_layout()
    cell = layout.create_cell("rows")

    def box(layer, x1, y1, x2, y2):
        cell.shapes(layout.layer(*tech.LAYERS[layer])).insert(kdb.Box(x1, y1, x2, y2))

    nets = list(dict.fromkeys(net for net, *_ in fingers))
    top = max(y2 for *_, y2 in fingers)
    bottom = min(y1 for _, _, y1, _ in fingers)
    bars = {net: top + 600 + 800 * index for index, net in enumerate(nets)}

    for net, x, y1, y2 in fingers:
        bar = bars[net]
        box("diff", x - 300, y1, x + LENGTH + 300, y2)
        box("poly", x, bottom - 200, x + LENGTH, bar + 300)
        box("licon", x + 165, bar + 65, x + 335, bar + 235)
    for net, bar in bars.items():
        xs = [x for name, x, *_ in fingers if name == net]
        box("li1", min(xs), bar, max(xs) + LENGTH, bar + 300)
        text = kdb.Text(net, kdb.Trans(min(xs) + 100, bar + 150))
        cell.shapes(layout.layer(*tech.LAYERS["li1.label"])).insert(text)
    for net, target in extra_labels:
        text = kdb.Text(net, kdb.Trans(min(x for name, x, *_ in fingers if name == target) + 200,
                                       bars[target] + 150))
        cell.shapes(layout.layer(*tech.LAYERS["li1.label"])).insert(text)
    if hvi:
        extent = cell.bbox()
        box("hvi", extent.left - 500, extent.bottom - 500, extent.right + 500, extent.top + 500)

    layout.write(str(path))
    return path


def without_gate_contacts(source, path, gates):
    """A copy of a GDS whose poly under the given gates has lost its licons, so those gates float."""
    layout = kdb.Layout()
    layout.read(str(source))
    cell = layout.top_cell()
    cell.flatten(-1, True)
    poly = kdb.Region(cell.shapes(layout.layer(*tech.LAYERS["poly"]))).merged()
    fingers = poly.interacting(kdb.Region([gate.polygon for gate in gates]))
    licons = cell.shapes(layout.layer(*tech.LAYERS["licon"]))
    for shape in list(licons.each()):
        if not (kdb.Region(shape.polygon) & fingers).is_empty():
            licons.erase(shape)
    layout.write(str(path))
    return path


def rows_of(gates):
    """Gates by row, bottom row first, each row left to right."""
    rows = {}
    for gate in gates:
        rows.setdefault(round(gate.y), []).append(gate)
    return [sorted(rows[y], key=lambda gate: gate.x) for y in sorted(rows)]


def design(path, members, name="group"):
    rows = ",\n    ".join(
        "{" + ", ".join(f"{key} = {value}" if isinstance(value, int) else f'{key} = "{value}"'
                        for key, value in member.items()) + "}"
        for member in members)
    path.write_text(f'[[group]]\nname = "{name}"\nmembers = [\n    {rows},\n]\n')
    return path


def two(a="A", b="B", fingers=2):
    return [{"name": a, "gate": a, "fingers": fingers}, {"name": b, "gate": b, "fingers": fingers}]


def abba(dx=0, dy=0, pitch=1000):
    """A at the ends and B in the middle of one row, B moved by (dx, dy)."""
    return [("A", 0, 0, WIDTH),
            ("B", pitch + dx, dy, WIDTH + dy),
            ("B", 2 * pitch + dx, dy, WIDTH + dy),
            ("A", 3 * pitch, 0, WIDTH)]


def only(results):
    assert len(results) == 1
    return results[0]


# ------------------------------------------------------------------
# Tolerance edge
# ------------------------------------------------------------------

@pytest.mark.parametrize("axis", ["x", "y"])
@pytest.mark.parametrize("limit, passed", [(0.101, True), (0.099, False)])
def test_explicit_tolerance_edge(tmp_path, axis, limit, passed):
    shift = {"dx": 100} if axis == "x" else {"dy": 100}
    gds = fingers_gds(tmp_path / "rows.gds", abba(**shift))
    result = only(check(gds, design(tmp_path / "design.toml", two()), tolerance=limit))
    dx, dy = result.worst[2:]
    assert (dx, dy) == pytest.approx((0.1, 0) if axis == "x" else (0, 0.1), abs=1e-9)
    assert result.tolerance == limit
    assert result.passed is passed


@pytest.mark.parametrize("shift, passed", [(245, True), (255, False)])
def test_default_tolerance_edge(tmp_path, shift, passed):
    gds = fingers_gds(tmp_path / "rows.gds", abba(dy=shift))
    result = only(check(gds, design(tmp_path / "design.toml", two())))
    assert result.pitch == pytest.approx(1.0)
    assert result.count == 2
    assert result.tolerance == pytest.approx(0.25)
    assert result.passed is passed


def test_cli_names_cell_group_members_and_offset(tmp_path, capsys):
    gds = fingers_gds(tmp_path / "rows.gds", abba(dx=100))
    path = design(tmp_path / "design.toml", two(), name="input_pair")
    assert main([str(gds), str(path), "--tolerance", "0.101"]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "centroid: cell rows, group input_pair: PASS"
    assert main([str(gds), str(path), "--tolerance", "0.099"]) == 1
    out = capsys.readouterr().out
    assert ("centroid: cell rows, group input_pair: members A and B are offset by +0.1000 um "
            "in x and +0.0000 um in y, beyond the tolerance of 0.0990 um") in out
    assert out.splitlines()[-1] == "centroid: cell rows, group input_pair: FAIL"
    assert all(line.startswith("centroid: cell rows, group input_pair: ") for line in out.splitlines())


# ------------------------------------------------------------------
# Tolerance limit: below one pitch over the fingers, finite
# ------------------------------------------------------------------

@pytest.mark.parametrize("limit, refused", [(0.5, True), (0.4999, False), (80, True)])
def test_tolerance_below_one_pitch_over_fingers(tmp_path, limit, refused):
    gds = fingers_gds(tmp_path / "rows.gds", abba())
    result = only(check(gds, design(tmp_path / "design.toml", two()), tolerance=limit))
    assert result.pitch == pytest.approx(1.0) and result.count == 2
    if refused:
        assert result.failures == [
            f"group group: tolerance {limit:.4f} um is not below one pitch over the gate count, "
            "1.0000 um / 2 = 0.5000 um (the tolerance is in um)"]
        assert result.worst is None
    else:
        assert result.passed


@pytest.mark.parametrize("value, message", [
    ("0",    "tolerance 0.0 um must be positive"),
    ("-0.1", "tolerance -0.1 um must be positive"),
    ("inf",  "tolerance inf um is not a finite number"),
    ("-inf", "tolerance -inf um is not a finite number"),
    ("nan",  "tolerance nan um is not a finite number"),
    ("80nm", "tolerance '80nm' is not a number of um"),
    ("",     "tolerance '' is not a number of um"),
])
def test_tolerance_refused(tmp_path, capsys, value, message):
    gds = fingers_gds(tmp_path / "rows.gds", abba())
    path = design(tmp_path / "design.toml", two())
    assert main([str(gds), str(path), f"--tolerance={value}"]) == 1
    captured = capsys.readouterr()
    assert captured.err == f"centroid: cell rows, group group: {message}\n"
    assert captured.out == "centroid: cell rows, group group: FAIL\n"


@pytest.mark.parametrize("value", [float("inf"), float("nan")])
def test_tolerance_not_finite_in_code(tmp_path, value):
    gds = fingers_gds(tmp_path / "rows.gds", abba())
    with pytest.raises(CheckError, match="is not a finite number"):
        check(gds, design(tmp_path / "design.toml", two()), tolerance=value)


# ------------------------------------------------------------------
# Worst pair and least pitch in either order
# ------------------------------------------------------------------

THREE = [("A", 0, 0, WIDTH), ("C", 800, 0, WIDTH), ("B", 2100, 0, WIDTH),
         ("B", 4100, 0, WIDTH), ("C", 4800, 0, WIDTH), ("A", 6000, 0, WIDTH)]


@pytest.mark.parametrize("order", ["ABC", "CBA", "BCA", "ACB"])
def test_worst_pair_in_any_order(tmp_path, order):
    gds = fingers_gds(tmp_path / "rows.gds", THREE)
    members = [{"name": name, "gate": name, "fingers": 2} for name in order]
    result = only(check(gds, design(tmp_path / "design.toml", members), tolerance=0.15))
    first, second, dx, dy = result.worst
    assert {first, second} == {"B", "C"}
    assert abs(dx) == pytest.approx(0.3) and dy == pytest.approx(0)
    assert len(result.failures) == 2
    assert "B and C" in result.failures[0] or "C and B" in result.failures[0]
    assert not any("A and B" in failure or "B and A" in failure for failure in result.failures)


@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_pair_in_both_orders(tmp_path, order):
    gds = pair_gds(tmp_path / "pair.gds", 6.0, 2.0, SHIFTED)
    members = {"A": {"name": "A", "gate": "INP", "drain": "DA", "fingers": 16},
               "B": {"name": "B", "gate": "INN", "drain": "DB", "fingers": 16}}
    result = only(check(gds, design(tmp_path / "design.toml", [members[name] for name in order])))
    assert result.worst[:2] == order
    assert abs(result.worst[2]) == pytest.approx(1.14)
    assert not result.passed


@pytest.mark.parametrize("xs", [(0, 1000, 2200, 3400), (0, 1200, 2400, 3400)])
def test_pitch_is_the_least_spacing(tmp_path, xs):
    fingers = [(net, x, 0, WIDTH) for net, x in zip("ABBA", xs)]
    result = only(check(fingers_gds(tmp_path / "rows.gds", fingers),
                        design(tmp_path / "design.toml", two())))
    assert result.pitch == pytest.approx(1.0)
    assert result.tolerance == pytest.approx(0.25)


# ------------------------------------------------------------------
# Centroids against hand figures
# ------------------------------------------------------------------

def test_area_weighted(tmp_path):
    fingers = [("A", 0, 0, 1000), ("A", 4000, 0, 3000), ("B", 2000, 0, 2000)]
    members = [{"name": "A", "gate": "A", "fingers": 2}, {"name": "B", "gate": "B", "fingers": 1}]
    result = only(check(fingers_gds(tmp_path / "rows.gds", fingers),
                        design(tmp_path / "design.toml", members)))
    a = result.centroids[0]
    # (1000 * 250 + 3000 * 4250) / 4000 and (1000 * 500 + 3000 * 1500) / 4000, in nm
    assert (a.x, a.y) == pytest.approx((3.25, 1.25), abs=1e-6)
    assert a.area == pytest.approx(2.0)


def row_gates(pattern_row, letter):
    """Poly indices of a letter's fingers in a row read left to right."""
    return [1 + 2 * unit + finger for unit, name in enumerate(pattern_row) if name == letter
            for finger in (0, 1)]


@pytest.mark.parametrize("pattern", [("ABBA", "BAAB"), ("ABAB", "ABAB")])
def test_pair_by_hand(tmp_path, pattern):
    w_nm, l_nm = 2000, 1000
    count = 2 * len(pattern[0]) + 2
    _, polys = mos.finger_plan(count, l_nm)
    lower_y = w_nm / 2
    upper_y = 2 * mos.BUS_HIGH + ROW_GAP + w_nm + w_nm / 2
    expected = {}
    for letter in "AB":
        xs = [(polys[i][0] + polys[i][1]) / 2 for row in pattern for i in row_gates(row, letter)]
        ys = [upper_y] * len(row_gates(pattern[0], letter))
        ys += [lower_y] * len(row_gates(pattern[1], letter))
        expected[letter] = (sum(xs) / len(xs) / 1000, sum(ys) / len(ys) / 1000)

    gds = pair_gds(tmp_path / "pair.gds", 2.0, 1.0, pattern, name="pair_w2_l1_u4")
    result = only(check(gds, SMALL))
    found = {item.member.name: (item.x, item.y) for item in result.centroids}
    for letter in "AB":
        assert found[letter] == pytest.approx(expected[letter], abs=0.001)
    if pattern == ("ABBA", "BAAB"):
        # pitch 1.28 um, first finger centre 0.785 um, rows 3.830 um apart
        assert found["A"] == pytest.approx((6.545, 2.915), abs=0.001)
        assert result.passed
    else:
        assert found["A"] == pytest.approx((5.265, 2.915), abs=0.001)
        assert found["B"] == pytest.approx((7.825, 2.915), abs=0.001)
        assert not result.passed


# ------------------------------------------------------------------
# finger_shift on pair_w6_l2_u8
# ------------------------------------------------------------------

@pytest.fixture(scope="module")
def pair_w6(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pair_w6")
    return {"normal": pair_gds(folder / "normal.gds", 6.0, 2.0, NORMAL, "pair_w6_l2_u8"),
            "shifted": pair_gds(folder / "shifted.gds", 6.0, 2.0, SHIFTED, "pair_w6_l2_u8")}


def test_normal_pattern_passes(pair_w6):
    result = only(check(pair_w6["normal"], LARGE))
    assert result.passed
    assert [item.found for item in result.centroids] == [16, 16]
    assert result.worst[2:] == pytest.approx((0, 0), abs=1e-6)
    # pitch l + 2 * licon.gate_space + licon.w over 16 fingers a side, halved
    assert result.pitch == pytest.approx(2.28)
    assert result.tolerance == pytest.approx(0.07125)


def test_finger_shift_fails(pair_w6):
    result = only(check(pair_w6["shifted"], LARGE))
    assert not result.passed
    dx, dy = result.worst[2:]
    assert dx == pytest.approx(-1.14) and dy == pytest.approx(0, abs=1e-6)
    assert "members A and B are offset by -1.1400 um in x" in result.failures[0]
    assert "beyond the tolerance" in result.failures[0]


@pytest.mark.parametrize("limit, refused", [(0.1425, True), (0.1424, False)])
def test_large_pair_tolerance_limit(pair_w6, limit, refused):
    normal = only(check(pair_w6["normal"], LARGE, tolerance=limit))
    shifted = only(check(pair_w6["shifted"], LARGE, tolerance=limit))
    if refused:
        message = "is not below one pitch over the gate count, 2.2800 um / 16 = 0.1425 um"
        assert message in " ".join(normal.failures) and message in " ".join(shifted.failures)
    else:
        assert normal.passed
        assert "beyond the tolerance of 0.1424 um" in shifted.failures[0]


def test_drain_selects_member(pair_w6, tmp_path):
    members = [{"name": "A", "gate": "INP", "drain": "DB", "fingers": 16},
               {"name": "B", "gate": "INN", "fingers": 16}]
    result = only(check(pair_w6["normal"], design(tmp_path / "design.toml", members)))
    assert not result.passed
    assert result.failures == [
        "group group: member A (gate INP, drain DB) has no gate, the design gives 16"]


# ------------------------------------------------------------------
# Gate counts against the design
# ------------------------------------------------------------------

@pytest.mark.parametrize("member", ["A", "B"])
@pytest.mark.parametrize("given, found", [(2, None), (3, "has 2 gates, the design gives 3"),
                                          (1, "has 2 gates, the design gives 1")])
def test_gate_count(tmp_path, member, given, found):
    gds = fingers_gds(tmp_path / "rows.gds", abba())
    members = two()
    members["AB".index(member)]["fingers"] = given
    result = only(check(gds, design(tmp_path / "design.toml", members)))
    if found is None:
        assert result.passed
    else:
        assert result.failures == [f"group group: member {member} (gate {member}) {found}"]
        assert result.worst is None


@pytest.fixture(scope="module")
def symmetric_open(pair_w6, tmp_path_factory):
    """The middle four A gates of each row float: a point-symmetric half of A."""
    gates = [gate for gate in Extraction(pair_w6["normal"]).gates if gate.gate == "INP"]
    dropped = [gate for row in rows_of(gates) for gate in row[2:6]]
    assert len(dropped) == 8
    return without_gate_contacts(pair_w6["normal"], tmp_path_factory.mktemp("open") / "open.gds",
                                 dropped)


def test_symmetric_open_fails_on_count(symmetric_open, capsys):
    result = only(check(symmetric_open, LARGE))
    a, b = result.centroids
    # the centroids alone cannot see this open
    assert (a.x, a.y) == pytest.approx((b.x, b.y), abs=1e-6)
    assert (a.found, b.found) == (8, 16)
    assert result.failures == [
        "group input_pair: member A (gate INP, drain DA) has 8 gates, the design gives 16"]
    assert main([str(symmetric_open), str(LARGE)]) == 1
    out = capsys.readouterr().out
    assert "has 8 gates, the design gives 16" in out and "offset" not in out


def test_strap_cut_names_the_count(pair_w6, tmp_path):
    gates = [gate for gate in Extraction(pair_w6["normal"]).gates if gate.gate == "INP"]
    lower = rows_of(gates)[0]
    gds = without_gate_contacts(pair_w6["normal"], tmp_path / "cut.gds", lower)
    result = only(check(gds, LARGE))
    assert result.failures == [
        "group input_pair: member A (gate INP, drain DA) has 8 gates, the design gives 16"]


# ------------------------------------------------------------------
# MiM capacitor pair
# ------------------------------------------------------------------

CAP_NORMAL = ("DDDDDD", "DABBAD", "DBAABD", "DDDDDD")
CAP_SHIFTED = ("DDDDDD", "DAABBD", "DAABBD", "DDDDDD")


@pytest.fixture(scope="module")
def capacitors(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mim")
    return {"normal": mim_gds(folder / "normal.gds", CAP_NORMAL),
            "shifted": mim_gds(folder / "shifted.gds", CAP_SHIFTED)}


def test_capacitor_pair_passes(capacitors):
    result = only(check(capacitors["normal"], CAPACITORS))
    assert result.passed
    assert [item.found for item in result.centroids] == [4, 4]
    assert result.worst[2:] == pytest.approx((0, 0), abs=1e-6)
    pitch = 5.0 + min(mim_array.GAP_X, mim_array.GAP_Y) / 1000
    assert result.pitch == pytest.approx(pitch)
    assert result.tolerance == pytest.approx(pitch / 8)


@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_capacitor_offset(capacitors, tmp_path, order):
    members = {"A": {"name": "A", "top": "AT", "bottom": "AB", "units": 4},
               "B": {"name": "B", "top": "BT", "bottom": "BB", "units": 4}}
    path = design(tmp_path / "design.toml", [members[name] for name in order], "cap_pair")
    result = only(check(capacitors["shifted"], path))
    assert result.worst[:2] == order
    # two unit pitches in x: 2 * (5 um + GAP_X)
    step = 2 * (5.0 + mim_array.GAP_X / 1000)
    assert abs(result.worst[2]) == pytest.approx(step) and result.worst[3] == pytest.approx(0)
    assert "beyond the tolerance" in result.failures[0]


def test_capacitor_area_weighted(tmp_path):
    # units of equal area, so the centroid is the mean of the unit centres
    gds = mim_gds(tmp_path / "mim.gds", CAP_NORMAL)
    units = [unit for unit in Extraction(gds).units if unit.top == "AT"]
    result = only(check(gds, CAPACITORS))
    assert result.centroids[0].x == pytest.approx(sum(unit.x for unit in units) / 4 / 1000)
    assert result.centroids[0].area == pytest.approx(4 * 25.0)


@pytest.mark.parametrize("member", ["A", "B"])
@pytest.mark.parametrize("units, found", [(3, "has 4 units, the design gives 3"),
                                          (5, "has 4 units, the design gives 5")])
def test_capacitor_unit_count(capacitors, tmp_path, member, units, found):
    text = CAPACITORS.read_text()
    path = tmp_path / "design.toml"
    path.write_text(text.replace(f'top = "{member}T", bottom = "{member}B", units = 4',
                                 f'top = "{member}T", bottom = "{member}B", units = {units}'))
    assert path.read_text() != text
    result = only(check(capacitors["normal"], path))
    assert result.failures == [f"group cap_pair: member {member} (top {member}T, bottom "
                               f"{member}B) {found}"]


def test_capacitor_plates_select_units(capacitors, tmp_path):
    path = tmp_path / "design.toml"
    path.write_text(CAPACITORS.read_text().replace('bottom = "AB"', 'bottom = "BB"'))
    result = only(check(capacitors["normal"], path))
    assert result.failures == [
        "group cap_pair: member A (top AT, bottom BB) has no unit, the design gives 4"]


def smaller_units(source, path, top, shrink):
    """A copy of a MiM GDS whose units on one top plate net have capm shrunk on every side (nm)."""
    chosen = kdb.Region([unit.polygon for unit in Extraction(source).units if unit.top == top])
    layout = kdb.Layout()
    layout.read(str(source))
    cell = layout.top_cell()
    cell.flatten(-1, True)
    capm = cell.shapes(layout.layer(*tech.LAYERS["capm"]))
    kept = (kdb.Region(capm) - chosen) + chosen.sized(-shrink)
    capm.clear()
    capm.insert(kept)
    # via3 left off the shrunk capm would join the plates
    vias = cell.shapes(layout.layer(*tech.LAYERS["via3"]))
    border = chosen - chosen.sized(-shrink)
    for shape in list(vias.each()):
        if not (kdb.Region(shape.polygon) & border).is_empty():
            vias.erase(shape)
    layout.write(str(path))
    return path


def test_capacitor_smaller_units(capacitors, tmp_path):
    gds = smaller_units(capacitors["normal"], tmp_path / "small.gds", "AT", 500)
    result = only(check(gds, CAPACITORS))
    a, b = result.centroids
    assert a.area == pytest.approx(4 * 4.0 * 4.0) and b.area == pytest.approx(4 * 25.0)
    assert not result.passed
    assert any("unit areas differ, 16.0000 um2 in A and 25.0000 um2 in B" in failure
               for failure in result.failures)


def test_capacitor_smaller_units_other_member(capacitors, tmp_path):
    gds = smaller_units(capacitors["normal"], tmp_path / "small.gds", "BT", 500)
    result = only(check(gds, CAPACITORS))
    assert any("unit areas differ, 16.0000 um2 in B and 25.0000 um2 in A" in failure
               for failure in result.failures)


@pytest.mark.parametrize("shrink, passed", [(1, True), (5, False)])
def test_capacitor_area_spread_edge(capacitors, tmp_path, shrink, passed):
    # a 5 um unit shrunk 1 nm a side loses 0.08 percent, 5 nm a side 0.4 percent
    gds = smaller_units(capacitors["normal"], tmp_path / "small.gds", "AT", shrink)
    result = only(check(gds, CAPACITORS))
    assert result.passed is passed


@pytest.mark.parametrize("limit, refused", [(1.8, True), (1.7999, False)])
def test_capacitor_tolerance_limit(capacitors, limit, refused):
    result = only(check(capacitors["normal"], CAPACITORS, tolerance=limit))
    assert result.passed is not refused


def test_capacitor_design_on_transistors(pair_w6, tmp_path):
    path = tmp_path / "design.toml"
    path.write_text(CAPACITORS.read_text().replace('cell = "cap_pair_4u"', ""))
    with pytest.raises(CheckError, match="has no capm"):
        check(pair_w6["normal"], path)


# ------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------

def test_member_without_gates(tmp_path):
    gds = fingers_gds(tmp_path / "rows.gds", abba())
    members = [{"name": "A", "gate": "A", "fingers": 2}, {"name": "X", "gate": "NOSUCHNET", "fingers": 2}]
    result = only(check(gds, design(tmp_path / "design.toml", members)))
    assert not result.passed
    assert "member X (gate NOSUCHNET) has no gate, the design gives 2" in result.failures[0]
    assert main([str(gds), str(tmp_path / "design.toml")]) == 1


def test_member_in_two_members(tmp_path):
    gds = fingers_gds(tmp_path / "rows.gds", abba())
    members = two() + [{"name": "C", "gate": "A", "fingers": 2}]
    result = only(check(gds, design(tmp_path / "design.toml", members)))
    assert result.failures == ["group group: 2 gates belong to both A and C"]


def test_no_hvi(tmp_path):
    gds = fingers_gds(tmp_path / "rows.gds", abba(), hvi=False)
    with pytest.raises(CheckError, match="no hvi"):
        check(gds, design(tmp_path / "design.toml", two()))
    assert main([str(gds), str(tmp_path / "design.toml")]) == 1


def test_two_labels_on_one_net(tmp_path):
    gds = fingers_gds(tmp_path / "rows.gds", abba(), extra_labels=[("B", "A")])
    with pytest.raises(CheckError, match="labels A and B are on one net"):
        check(gds, design(tmp_path / "design.toml", two()))


def test_no_pitch_without_shared_diffusion(tmp_path):
    fingers = [("A", 0, 0, WIDTH), ("B", 5000, 0, WIDTH)]
    gds = fingers_gds(tmp_path / "rows.gds", fingers)
    path = design(tmp_path / "design.toml", two(fingers=1))
    message = ("group group: no two gates share a diffusion, so there is no pitch to set "
               "or bound the tolerance")
    assert only(check(gds, path)).failures == [message]
    assert only(check(gds, path, tolerance=10)).failures == [message]


MEMBERS = '{name = "A", gate = "A", fingers = 2}, {name = "B", gate = "B", fingers = 2}'
GROUPS = [
    # design text, message
    ('[[group]]\nname = "g"\nmembers = [{name = "A", gate = "A", fingers = 2}]\n',
     "at least two members"),
    ('[[group]]\nname = "g"\nmembers = []\n', "at least two members"),
    ('[[group]]\nname = "g"\n', "at least two members"),
    ('[[group]]\nname = "g"\nmembers = [{name = "A", gate = "A", fingers = 2}, '
     '{name = "A", gate = "B", fingers = 2}]\n', "repeats a member name"),
    ('[[group]]\nname = "g"\nmembers = [{name = "A", fingers = 2}, '
     '{name = "B", gate = "B", fingers = 2}]\n', "needs gate as a non-empty string"),
    ('[[group]]\nname = "g"\nmembers = [{name = "A", gate = "A", fingers = 2, width = 2}, '
     '{name = "B", gate = "B", fingers = 2}]\n', "unknown keys: width"),
    ('[[group]]\nname = "g"\nmembers = [{name = "A", gate = "A", units = 2}, '
     '{name = "B", gate = "B", fingers = 2}]\n', "unknown keys: units"),
    ('[[group]]\nname = "g"\nmembers = [{name = "A", gate = "A"}, {name = "B", gate = "B"}]\n',
     "member 1 of group g needs fingers as a whole number of at least 1"),
    ('[[group]]\nname = "g"\nmembers = [{name = "A", gate = "A", fingers = 0}, '
     '{name = "B", gate = "B", fingers = 2}]\n', "needs fingers as a whole number"),
    ('[[group]]\nname = "g"\nmembers = [{name = "A", gate = "A", fingers = 2.5}, '
     '{name = "B", gate = "B", fingers = 2}]\n', "needs fingers as a whole number"),
    ('[[group]]\nname = "g"\nmembers = [{name = "A", gate = "A", fingers = true}, '
     '{name = "B", gate = "B", fingers = 2}]\n', "needs fingers as a whole number"),
    ('[[group]]\nname = "g"\nmembers = [{name = "A", gate = "A", fingers = "2"}, '
     '{name = "B", gate = "B", fingers = 2}]\n', "needs fingers as a whole number"),
    ('[[group]]\nname = "g"\nmembers = [{name = "A", top = "AT"}, '
     '{name = "B", top = "BT", units = 4}]\n', "needs units as a whole number"),
    ('[[group]]\nname = "g"\nmembers = [{name = "A", gate = "A", top = "AT", fingers = 2}, '
     '{name = "B", gate = "B", fingers = 2}]\n', "has both gate and top"),
    ('[[group]]\nname = "g"\nmembers = [{name = "A", gate = "A", fingers = 2}, '
     '{name = "B", top = "BT", units = 4}]\n', "group g mixes transistors and capacitors"),
    ('[[group]]\nname = "g"\nmembers = [{name = "A", top = "AT", drain = "D", units = 4}, '
     '{name = "B", top = "BT", units = 4}]\n', "unknown keys: drain"),
    ('[[ring]]\ngroup = "g"\nsupply = "VDD"\ngates = ["A"]\n',
     "ring of g names a group that the file does not define"),
    ('[[group]]\nname = "g"\nmembers = [{name = "A", top = "AT", units = 4}, '
     '{name = "B", top = "BT", units = 4}]\n[[ring]]\ngroup = "g"\nsupply = "VSS"\n',
     "ring of g is around capacitors"),
    ('cell = "rows"\n', "has no [[group]]"),
    ('cell = 3\n', "needs cell as a non-empty string"),
    ('group = "g"\n', "array of tables"),
    ('[[groups]]\nname = "g"\n', "unknown keys: groups"),
    ('[[group\nname = "g"\n', "is not valid TOML"),
    ("\x00\x01 garbage", "is not a text file"),
    ("group = [1, 2]\n", "group 1 is not a table"),
    (f'[[group]]\nname = "g"\nmembers = [3, {MEMBERS}]\n', "member 1 of group g is not a table"),
]


@pytest.mark.parametrize("text, message", GROUPS)
def test_bad_design(tmp_path, capsys, text, message):
    gds = fingers_gds(tmp_path / "rows.gds", abba())
    path = tmp_path / "design.toml"
    path.write_text(text)
    with pytest.raises(CheckError, match=message.replace("[", r"\[")):
        check(gds, path)
    assert main([str(gds), str(path)]) == 1
    captured = capsys.readouterr()
    assert len(captured.err.splitlines()) == 1 and message in captured.err
    assert captured.out.startswith("centroid: cell rows, ") and captured.out.endswith(": FAIL\n")


def test_missing_design(tmp_path):
    gds = fingers_gds(tmp_path / "rows.gds", abba())
    with pytest.raises(CheckError, match="does not exist"):
        check(gds, tmp_path / "none.toml")


@pytest.mark.parametrize("kind", ["directory", "binary"])
def test_design_not_a_text_file(tmp_path, capsys, kind):
    gds = fingers_gds(tmp_path / "rows.gds", abba())
    path = tmp_path if kind == "directory" else BINARY
    message = "is a directory" if kind == "directory" else "is not a text file"
    with pytest.raises(CheckError, match=message):
        check(gds, path)
    assert main([str(gds), str(path)]) == 1
    err = capsys.readouterr().err
    assert err == f"centroid: cell rows, no group read: design {path} {message}\n"


def test_missing_gds(tmp_path):
    with pytest.raises(CheckError, match="does not exist"):
        check(tmp_path / "none.gds", SMALL)
    assert main([str(tmp_path / "none.gds"), str(SMALL)]) == 1


@pytest.mark.parametrize("cut", ["text", "truncated", "empty", "binary", "directory",
                                 "header only", "design"])
def test_garbled_gds(tmp_path, capsys, cut):
    path = tmp_path / "garbled.gds"
    if cut == "text":
        path.write_text("not a stream\n")
    elif cut == "truncated":
        whole = fingers_gds(tmp_path / "rows.gds", abba()).read_bytes()
        path.write_bytes(whole[:len(whole) // 2])
    elif cut == "empty":
        path.write_bytes(b"")
    elif cut == "binary":
        path = BINARY
    elif cut == "directory":
        path = tmp_path
    elif cut == "header only":
        path.write_bytes(b"\x00\x06\x00\x02\x02\x58")
    else:
        path = SMALL
    with pytest.raises(CheckError, match="GDS|stream"):
        check(path, SMALL)
    assert main([str(path), str(SMALL)]) == 1
    captured = capsys.readouterr()
    assert captured.err.startswith("centroid: cell pair_w2_l1_u4, group input_pair: ")
    assert len(captured.err.splitlines()) == 1 and str(path) in captured.err
    assert captured.out == "centroid: cell pair_w2_l1_u4, group input_pair: FAIL\n"


def test_unknown_cell(tmp_path):
    gds = fingers_gds(tmp_path / "rows.gds", abba())
    path = tmp_path / "design.toml"
    design(path, two())
    path.write_text('cell = "nosuchcell"\n' + path.read_text())
    with pytest.raises(CheckError, match="has no cell nosuchcell"):
        check(gds, path)


def test_wrong_cell_for_design(pair_w6):
    with pytest.raises(CheckError, match="has no cell pair_w2_l1_u4"):
        check(pair_w6["normal"], SMALL)


def test_two_top_cells(tmp_path):
    layout = kdb.Layout()
    layout.read(str(fingers_gds(tmp_path / "rows.gds", abba())))
    layout.create_cell("stray")
    layout.write(str(tmp_path / "two.gds"))
    path = design(tmp_path / "design.toml", two())
    with pytest.raises(CheckError, match="2 top cells"):
        check(tmp_path / "two.gds", path)
    path.write_text('cell = "rows"\n' + path.read_text())
    assert only(check(tmp_path / "two.gds", path)).passed
