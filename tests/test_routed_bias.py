# ------------------------------------------------------------------
# tests/test_routed_bias.py  Router test cell and its fault
# ------------------------------------------------------------------
import re
import shutil
import subprocess
import sys
import tomllib
from collections import Counter

import pytest

from apposedpairs import build, tech
from apposedpairs.blocks import routed_bias
from apposedpairs.checks import coupling
from apposedpairs.route.grid import ACROSS
from conftest import CASES, ROOT, new_layout

PATCH = ROOT / "tests" / "faults" / "shield_removed.patch"


@pytest.fixture(scope="module")
def router():
    return routed_bias.routed_bias(new_layout()).router


def rows_on(router, name, layer):
    grid = router.grid
    return Counter(grid.place(node)[2] for node in router.nets[name].nodes if grid.place(node)[0] == layer)


def columns_on(router, name, layer):
    grid = router.grid
    return {grid.place(node)[1] for node in router.nets[name].nodes if grid.place(node)[0] == layer}


def bias_row(router, name):
    return rows_on(router, name, "met3").most_common(1)[0][0]


# ------------------------------------------------------------------
# Built cell
# ------------------------------------------------------------------

@pytest.mark.parametrize("copy, kind, apart", [("S", "bias", 2), ("U", "signal", 1)])
def test_signal_beside_the_bias_line(router, copy, kind, apart):
    grid = router.grid
    signal, line = router.nets[f"SIG_{copy}"], router.nets[f"NB_{copy}"]
    assert line.kind == kind
    assert not signal.vias
    assert {grid.place(node)[0] for node in signal.nodes} == {"met3"}
    assert set(rows_on(router, f"SIG_{copy}", "met3")) == {bias_row(router, f"NB_{copy}") - apart}
    line_columns = columns_on(router, f"NB_{copy}", "met3")
    assert columns_on(router, f"SIG_{copy}", "met3") <= line_columns
    assert router.length_um(f"SIG_{copy}") > 0.8 * router.length_um(f"NB_{copy}")


# Figure of the unshielded pair in apposedpairs routing, section 4, read from the
# routed_coupling bench of signoff run signoff/primitives.toml (tt_27_3v3)
EXTRACTED_UNSHIELDED_FF = 9.71409


def test_hand_coupling_of_the_unshielded_pair(router):
    # SIG_U runs beside NB_U over its whole met3 track and its two end pads:
    # 218 column pitches of 0.42 um plus 0.33 um, at 0.63 - 0.33 = 0.30 um,
    # which gives 74 aF/um * 91.89 um / (0.30 + 0.40) um = 9.714 fF
    grid = router.grid
    columns = columns_on(router, "SIG_U", "met3")
    pad = grid.pads["met3"]
    length = ((max(columns) - min(columns)) * grid.column_pitch + pad.along) / 1000
    spacing = (grid.row_pitch - pad.across) / 1000
    hand = coupling.parallel_wire_ff("met3", length, spacing)
    assert hand == pytest.approx(9.714, abs=0.001)
    assert 1 / 1.2 < EXTRACTED_UNSHIELDED_FF / hand < 1.2


def test_line_length(router):
    for copy in ("S", "U"):
        assert router.length_um(f"NB_{copy}") == pytest.approx(100.0, abs=1.0)


def test_shields_of_the_bias_line_tied_to_vss(router):
    shields = [shield for shield in router.shields if shield.bias == "NB_S"]
    assert shields
    vss = router.nets["VSS"]
    for shield in shields:
        assert shield.supply == "VSS"
        assert shield.ends and shield.tied == len(shield.ends)
        assert shield.nodes <= vss.nodes
    assert not [shield for shield in router.shields if shield.bias == "NB_U"]


def test_nothing_but_vss_beside_the_bias_line(router):
    grid = router.grid
    line = router.nets["NB_S"]
    others = {node: net.name for net in router.nets.values() if net.name not in ("NB_S", "VSS")
              for node in net.nodes}
    beside = set()
    for node in line.nodes:
        layer, column, row = grid.place(node)
        for dc in (-1, 0, 1):
            for dr in (-1, 0, 1):
                if 0 <= column + dc < grid.columns and 0 <= row + dr < grid.rows:
                    beside.add(grid.node(layer, column + dc, row + dr))
    assert len(beside - line.nodes) > 400
    assert sorted(others[node] for node in beside if node in others) == []
    assert router.exposed("NB_S") == []


def test_shields_at_the_line_ends(router):
    # the via stacks at both ends are ringed by VSS on every layer they
    # touch, wherever no device metal of the line or of VSS stands
    grid = router.grid
    line, vss = router.nets["NB_S"], router.nets["VSS"]
    for first, second in line.vias:
        for node in (first, second):
            layer, column, row = grid.place(node)
            for dc in (-1, 1):
                for dr in (-1, 1):
                    other = grid.node(layer, column + dc, row + dr)
                    assert other in vss.nodes or router.node_count[other], (layer, column + dc, row + dr)


def test_shields_along_every_wire_of_the_line(router):
    grid = router.grid
    vss = router.nets["VSS"]
    counts = Counter()
    for first, second in router.nets["NB_S"].wires:
        layer, c1, r1 = grid.place(first)
        _, c2, r2 = grid.place(second)
        assert ACROSS[layer] == "y" and r1 == r2
        counts["line"] += 1
        for step in (1, -1):
            side = tuple(sorted((grid.node(layer, c1, r1 + step), grid.node(layer, c2, r2 + step))))
            counts[step] += side in vss.wires
    assert counts["line"] > 200 and counts[1] == counts[-1] == counts["line"]


def test_supply_nets_apart(router):
    vdd, vss = router.nets["VDD"].nodes, router.nets["VSS"].nodes
    assert vdd and vss and not vdd & vss


# ------------------------------------------------------------------
# Length limits
# ------------------------------------------------------------------

@pytest.mark.parametrize("length", [20, 150.0])
def test_length_at_the_limits(length):
    router = routed_bias.routed_bias(new_layout(), length=length).router
    assert router.length_um("NB_S") == pytest.approx(length, abs=1.0)


@pytest.mark.parametrize("length", [19.99, 150.01, 0, -100.0, True, "100", None, float("nan")])
def test_length_out_of_range(length):
    with pytest.raises(tech.RuleError, match=re.escape(f"length = {length!r} must be a number of um "
                                                       "from 20 to 150")):
        routed_bias.routed_bias(new_layout(), length=length)


# ------------------------------------------------------------------
# Cell table
# ------------------------------------------------------------------

def test_cell_table_entry():
    table = build.read_table(ROOT / "cells" / "primitives.toml")
    assert table["routed"] == [{"name": "routed_bias", "length": 100.0}]


@pytest.mark.parametrize("table, message", [
    ("build_routed_unknown_key.toml", "routed entry 'routed_bias' has unknown keys: pitch"),
    ("build_routed_text_length.toml", "routed entry 'routed_bias': length = '100' is not a number of um"),
    ("build_routed_no_length.toml",   "routed entry 'routed_bias' lacks keys: length"),
])
def test_cell_table_refusals(table, message):
    with pytest.raises(tech.RuleError, match=re.escape(message)):
        build.read_table(CASES / table)


def test_schematic_ports():
    text = routed_bias.schematic()
    ports = ["VDD", "VSS"] + [f"{net}_{copy}" for copy in ("S", "U") for net in ("PG", "OUT", "SIG")]
    assert re.search(r"^\.subckt routed_bias " + " ".join(ports) + r"\s*$", text, re.MULTILINE | re.IGNORECASE)


# ------------------------------------------------------------------
# Shield fault
# ------------------------------------------------------------------

def test_fault_patch_says_it_is_deliberate():
    lines = PATCH.read_text().splitlines()
    assert lines[0].startswith("Deliberate test bug: the shield_removed fault.")
    assert "no shield tracks" in " ".join(lines[:4])
    fault = next(entry for entry in tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())["fault"]
                 if entry["name"] == "shield_removed")
    assert ROOT / fault["patch"] == PATCH


def test_fault_patch_removes_every_shield(tmp_path):
    copy = tmp_path / "tree"
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns("build", ".git", "__pycache__"))
    patched = subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=copy, capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    script = ("import sys, klayout.db as kdb\n"
              "sys.path.insert(0, '.')\n"
              "from apposedpairs.blocks import routed_bias\n"
              "layout = kdb.Layout()\n"
              "layout.dbu = 0.001\n"
              "router = routed_bias.routed_bias(layout).router\n"
              "print(routed_bias.__file__)\n"
              "print(len(router.shields), router.nets['NB_S'].kind)\n")
    done = subprocess.run([sys.executable, "-c", script], cwd=copy, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    source, figures = done.stdout.splitlines()
    assert source.startswith(str(copy))
    assert figures == "0 signal"
