# ------------------------------------------------------------------
# tests/test_centroid.py  Centroid check on drawn and built layouts
# ------------------------------------------------------------------
import klayout.db as kdb
import pytest

from apposedpairs import tech
from apposedpairs.build import pair_cell
from apposedpairs.checks.centroid import CheckError, check, main
from apposedpairs.primitives import mos
from apposedpairs.primitives.common_centroid import ROW_GAP
from conftest import CASES, new_layout

PFET = "pfet_g5v0d10v5"
DESIGN = CASES / "pair_design.toml"
NORMAL = ("ABBAABBA", "BAABBAAB")
SHIFTED = ("BABAABBA", "BAABBAAB")

LENGTH = 500           # finger length of the drawn rows, nm
WIDTH = 1000           # finger width, nm


# ------------------------------------------------------------------
# Layouts
# ------------------------------------------------------------------

def pair_gds(path, w, l, pattern):
    top = pair_cell({"name": "pair", "device": PFET, "w": w, "l": l, "pattern": list(pattern)})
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


def design(path, members, name="group"):
    rows = ",\n    ".join(
        "{" + ", ".join(f'{key} = "{value}"' for key, value in member.items()) + "}"
        for member in members)
    path.write_text(f'[[group]]\nname = "{name}"\nmembers = [\n    {rows},\n]\n')
    return path


def two(a="A", b="B"):
    return [{"name": a, "gate": a}, {"name": b, "gate": b}]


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
    assert result.fingers == 2
    assert result.tolerance == pytest.approx(0.25)
    assert result.passed is passed


def test_cli_names_group_members_and_offset(tmp_path, capsys):
    gds = fingers_gds(tmp_path / "rows.gds", abba(dx=100))
    path = design(tmp_path / "design.toml", two(), name="input_pair")
    assert main([str(gds), str(path), "--tolerance", "0.101"]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "centroid: PASS"
    assert main([str(gds), str(path), "--tolerance", "0.099"]) == 1
    out = capsys.readouterr().out
    assert "group input_pair: members A and B are offset by +0.1000 um in x" in out
    assert "tolerance of 0.0990 um" in out
    assert out.splitlines()[-1] == "centroid: FAIL"


@pytest.mark.parametrize("value", ["0", "-0.1"])
def test_tolerance_must_be_positive(tmp_path, value):
    gds = fingers_gds(tmp_path / "rows.gds", abba())
    assert main([str(gds), str(design(tmp_path / "design.toml", two())), "--tolerance", value]) == 1


# ------------------------------------------------------------------
# Worst pair in either order
# ------------------------------------------------------------------

THREE = [("A", 0, 0, WIDTH), ("C", 800, 0, WIDTH), ("B", 2100, 0, WIDTH),
         ("B", 4100, 0, WIDTH), ("C", 4800, 0, WIDTH), ("A", 6000, 0, WIDTH)]


@pytest.mark.parametrize("order", ["ABC", "CBA", "BCA", "ACB"])
def test_worst_pair_in_any_order(tmp_path, order):
    gds = fingers_gds(tmp_path / "rows.gds", THREE)
    members = [{"name": name, "gate": name} for name in order]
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
    members = {"A": {"name": "A", "gate": "INP", "drain": "DA"},
               "B": {"name": "B", "gate": "INN", "drain": "DB"}}
    result = only(check(gds, design(tmp_path / "design.toml", [members[name] for name in order])))
    assert result.worst[:2] == order
    assert abs(result.worst[2]) == pytest.approx(1.14)
    assert not result.passed


# ------------------------------------------------------------------
# Centroids against hand figures
# ------------------------------------------------------------------

def test_area_weighted(tmp_path):
    fingers = [("A", 0, 0, 1000), ("A", 4000, 0, 3000), ("B", 2000, 0, 2000)]
    result = only(check(fingers_gds(tmp_path / "rows.gds", fingers),
                        design(tmp_path / "design.toml", two()), tolerance=10))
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

    gds = pair_gds(tmp_path / "pair.gds", 2.0, 1.0, pattern)
    result = only(check(gds, DESIGN, tolerance=10))
    found = {item.member.name: (item.x, item.y) for item in result.centroids}
    for letter in "AB":
        assert found[letter] == pytest.approx(expected[letter], abs=0.001)
    if pattern == ("ABBA", "BAAB"):
        # pitch 1.28 um, first finger centre 0.785 um, rows 3.830 um apart
        assert found["A"] == pytest.approx((6.545, 2.915), abs=0.001)
    else:
        assert found["A"] == pytest.approx((5.265, 2.915), abs=0.001)
        assert found["B"] == pytest.approx((7.825, 2.915), abs=0.001)


# ------------------------------------------------------------------
# finger_shift on pair_w6_l2_u8
# ------------------------------------------------------------------

@pytest.fixture(scope="module")
def pair_w6(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pair_w6")
    return {"normal": pair_gds(folder / "normal.gds", 6.0, 2.0, NORMAL),
            "shifted": pair_gds(folder / "shifted.gds", 6.0, 2.0, SHIFTED)}


def test_normal_pattern_passes(pair_w6):
    result = only(check(pair_w6["normal"], DESIGN))
    assert result.passed
    assert [item.fingers for item in result.centroids] == [16, 16]
    assert result.worst[2:] == pytest.approx((0, 0), abs=1e-6)
    # pitch l + 2 * licon.gate_space + licon.w over 16 fingers a side, halved
    assert result.pitch == pytest.approx(2.28)
    assert result.tolerance == pytest.approx(0.07125)


def test_finger_shift_fails(pair_w6):
    result = only(check(pair_w6["shifted"], DESIGN))
    assert not result.passed
    dx, dy = result.worst[2:]
    assert dx == pytest.approx(-1.14) and dy == pytest.approx(0, abs=1e-6)
    assert "members A and B are offset by -1.1400 um in x" in result.failures[0]


def test_drain_selects_member(pair_w6, tmp_path):
    members = [{"name": "A", "gate": "INP", "drain": "DB"}, {"name": "B", "gate": "INN"}]
    result = only(check(pair_w6["normal"], design(tmp_path / "design.toml", members)))
    assert not result.passed
    assert result.failures == ["group group: member A (gate INP, drain DB) has no gate"]


# ------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------

def test_member_without_gates(tmp_path):
    gds = fingers_gds(tmp_path / "rows.gds", abba())
    members = [{"name": "A", "gate": "A"}, {"name": "X", "gate": "NOSUCHNET"}]
    result = only(check(gds, design(tmp_path / "design.toml", members)))
    assert not result.passed
    assert "member X (gate NOSUCHNET) has no gate" in result.failures[0]
    assert main([str(gds), str(tmp_path / "design.toml")]) == 1


def test_member_in_two_members(tmp_path):
    gds = fingers_gds(tmp_path / "rows.gds", abba())
    members = [{"name": "A", "gate": "A"}, {"name": "B", "gate": "B"}, {"name": "C", "gate": "A"}]
    result = only(check(gds, design(tmp_path / "design.toml", members)))
    assert "belong to both A and C" in result.failures[0]


def test_no_hvi(tmp_path):
    gds = fingers_gds(tmp_path / "rows.gds", abba(), hvi=False)
    with pytest.raises(CheckError, match="no hvi"):
        check(gds, design(tmp_path / "design.toml", two()))
    assert main([str(gds), str(tmp_path / "design.toml")]) == 1


def test_two_labels_on_one_net(tmp_path):
    gds = fingers_gds(tmp_path / "rows.gds", abba(), extra_labels=[("B", "A")])
    with pytest.raises(CheckError, match="labels A and B are on one net"):
        check(gds, design(tmp_path / "design.toml", two()))


def test_no_default_without_shared_diffusion(tmp_path):
    fingers = [("A", 0, 0, WIDTH), ("B", 5000, 0, WIDTH)]
    gds = fingers_gds(tmp_path / "rows.gds", fingers)
    result = only(check(gds, design(tmp_path / "design.toml", two())))
    assert "give --tolerance" in result.failures[0]
    assert only(check(gds, tmp_path / "design.toml", tolerance=10)).passed


GROUPS = [
    # design text, message
    ('[[group]]\nname = "g"\nmembers = [{name = "A", gate = "A"}]\n', "at least two members"),
    ('[[group]]\nname = "g"\nmembers = []\n', "at least two members"),
    ('[[group]]\nname = "g"\n', "at least two members"),
    ('[[group]]\nname = "g"\nmembers = [{name = "A", gate = "A"}, {name = "A", gate = "B"}]\n',
     "repeats a member name"),
    ('[[group]]\nname = "g"\nmembers = [{name = "A"}, {name = "B", gate = "B"}]\n',
     "needs gate as a non-empty string"),
    ('[[group]]\nname = "g"\nmembers = [{name = "A", gate = "A", fingers = 2}, '
     '{name = "B", gate = "B"}]\n', "unknown keys: fingers"),
    ('[[ring]]\ngroup = "g"\nsupply = "VDD"\ngates = ["A"]\n', "has no [[group]]"),
    ('group = "g"\n', "array of tables"),
    ('[[groups]]\nname = "g"\n', "unknown keys: groups"),
    ('[[group\nname = "g"\n', "is not valid TOML"),
    ("\x00\x01 garbage", "is not valid TOML"),
]


@pytest.mark.parametrize("text, message", GROUPS)
def test_bad_design(tmp_path, text, message):
    gds = fingers_gds(tmp_path / "rows.gds", abba())
    path = tmp_path / "design.toml"
    path.write_text(text)
    with pytest.raises(CheckError, match=message.replace("[", r"\[")):
        check(gds, path)
    assert main([str(gds), str(path)]) == 1


def test_missing_design(tmp_path):
    gds = fingers_gds(tmp_path / "rows.gds", abba())
    with pytest.raises(CheckError, match="does not exist"):
        check(gds, tmp_path / "none.toml")


def test_missing_gds(tmp_path):
    with pytest.raises(CheckError, match="does not exist"):
        check(tmp_path / "none.gds", DESIGN)
    assert main([str(tmp_path / "none.gds"), str(DESIGN)]) == 1


@pytest.mark.parametrize("cut", ["text", "truncated", "empty"])
def test_garbled_gds(tmp_path, cut):
    path = tmp_path / "garbled.gds"
    if cut == "text":
        path.write_text("not a stream\n")
    elif cut == "truncated":
        whole = fingers_gds(tmp_path / "rows.gds", abba()).read_bytes()
        path.write_bytes(whole[:len(whole) // 2])
    else:
        path.write_bytes(b"")
    with pytest.raises(CheckError, match="GDS|stream"):
        check(path, design(tmp_path / "design.toml", two()))
    assert main([str(path), str(tmp_path / "design.toml")]) == 1


def test_unknown_cell(tmp_path):
    gds = fingers_gds(tmp_path / "rows.gds", abba())
    path = tmp_path / "design.toml"
    design(path, two())
    path.write_text('cell = "nosuchcell"\n' + path.read_text())
    with pytest.raises(CheckError, match="has no cell nosuchcell"):
        check(gds, path)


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
