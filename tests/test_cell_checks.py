# ------------------------------------------------------------------
# tests/test_cell_checks.py  Layout checks on the built cell table
# ------------------------------------------------------------------
import re
import shlex
import shutil
import subprocess
import sys
import tomllib

import pytest

from apposedpairs.checks import centroid, guard_ring
from conftest import ROOT

DESIGNS = {path.name.removesuffix(".design.toml"): path
           for path in sorted((ROOT / "cells").glob("*.design.toml"))}
RINGED = [cell for cell, path in DESIGNS.items() if "ring" in tomllib.loads(path.read_text())]
FAULTS = {fault["name"]: fault
          for fault in tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())["fault"]}


def run(command, folder):
    return subprocess.run(shlex.split(command.replace("python3", shlex.quote(sys.executable), 1)),
                          cwd=folder, capture_output=True, text=True, timeout=300)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cells")
    done = run(f"python3 -m apposedpairs.build cells/primitives.toml --out {folder}", ROOT)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder / "gds"


def test_every_design_names_its_cell():
    assert set(DESIGNS) == {"pair_w2_l1_u4", "pair_w6_l2_u8", "sinks_n_w3_l8",
                            "mirror_n_1to2", "mirror_p_1to1", "cap_pair_4u"}
    for cell, path in DESIGNS.items():
        assert tomllib.loads(path.read_text())["cell"] == cell
    assert set(RINGED) == set(DESIGNS) - {"cap_pair_4u"}


def test_make_checks_runs_every_design():
    text = (ROOT / "Makefile").read_text()
    recipe = re.search(r"^checks:.*\n((?:\t.*\n)+)", text, re.MULTILINE).group(1)
    loops = re.findall(r"for cell in ([\w ]+); do \\\n\s+\$\(PYTHON\) -m apposedpairs\.checks\.(\w+) "
                       r"build/gds/\$\$cell\.gds cells/\$\$cell\.design\.toml", recipe)
    cells = {tool: set(names.split()) for names, tool in loops}
    assert cells == {"centroid": set(DESIGNS), "guard_ring": set(RINGED)}


@pytest.mark.parametrize("cell", sorted(DESIGNS))
def test_centroid_on_built_cell(built, capsys, cell):
    assert centroid.main([str(built / f"{cell}.gds"), str(DESIGNS[cell])]) == 0
    captured = capsys.readouterr()
    groups = [group["name"] for group in tomllib.loads(DESIGNS[cell].read_text())["group"]]
    lines = captured.out.splitlines() + captured.err.splitlines()
    assert lines
    for line in lines:
        assert any(line.startswith(f"centroid: cell {cell}, group {group}: ") for group in groups), line
    assert lines[-1].endswith(": PASS")


@pytest.mark.parametrize("cell", RINGED)
def test_guard_ring_on_built_cell(built, capsys, cell):
    assert guard_ring.main([str(built / f"{cell}.gds"), str(DESIGNS[cell])]) == 0
    captured = capsys.readouterr()
    rings = [f"ring of {ring['group']} on {ring['supply']}"
             for ring in tomllib.loads(DESIGNS[cell].read_text())["ring"]]
    lines = captured.out.splitlines() + captured.err.splitlines()
    assert lines
    for line in lines:
        assert any(line.startswith(f"guard_ring: cell {cell}, {ring}: ") for ring in rings), line
    assert lines[-1].endswith(": PASS")


# ------------------------------------------------------------------
# Sign-off faults on a copy of the tree
# ------------------------------------------------------------------

@pytest.mark.parametrize("name", ["finger_shift", "ring_open"])
def test_fault_command(tmp_path, name):
    fault = FAULTS[name]
    copy = tmp_path / "tree"
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns("build", ".git", "__pycache__"))
    for stage in ("clean", "faulty"):
        if stage == "faulty":
            patched = subprocess.run(["patch", "-p1", "-i", str(ROOT / fault["patch"])],
                                     cwd=copy, capture_output=True, text=True)
            assert patched.returncode == 0, patched.stdout + patched.stderr
        done = run(fault["build"], copy)
        assert done.returncode == 0, done.stdout + done.stderr
        done = run(fault["command"], copy)
        output = done.stdout + done.stderr
        if stage == "clean":
            assert done.returncode == 0, output
            assert fault["says"] not in output
        else:
            assert done.returncode == 1, output
            assert fault["says"] in output
            assert "Traceback" not in output
