# ------------------------------------------------------------------
# tests/test_makefile.py  Rebuild rules of the gm/ID tables
# ------------------------------------------------------------------
import os
import shutil
import subprocess

import pytest

from conftest import ROOT

TABLES = [f"{device}_{corner}.csv" for device in ("nfet_g5v0d10v5", "pfet_g5v0d10v5")
          for corner in ("tt_27_3v3", "ss_m40_3v0", "ff_125_3v6")]
SWEEP = "apposedpairs.sizing.gmid --out build/gmid"


@pytest.fixture
def tree(tmp_path):
    shutil.copy(ROOT / "Makefile", tmp_path / "Makefile")
    source = tmp_path / "apposedpairs" / "sizing" / "gmid.py"
    source.parent.mkdir(parents=True)
    source.write_text("")
    os.utime(source, (1_000_000, 1_000_000))
    (tmp_path / "build" / "gmid").mkdir(parents=True)
    for name in TABLES:
        (tmp_path / "build" / "gmid" / name).write_text("")
        os.utime(tmp_path / "build" / "gmid" / name, (2_000_000, 2_000_000))
    return tmp_path


def planned(tree):
    result = subprocess.run(["make", "-n", "tables"], cwd=tree, capture_output=True, text=True,
                            check=True)
    return result.stdout


def test_tables_in_place(tree):
    assert SWEEP not in planned(tree)


@pytest.mark.parametrize("name", [TABLES[0], TABLES[-1]])
def test_deleted_table_is_swept_again(tree, name):
    # a stamp kept beside a deleted table once left make tables with nothing to do
    (tree / "build" / "gmid" / "stamp").write_text("")
    (tree / "build" / "gmid" / name).unlink()
    assert SWEEP in planned(tree)


def test_changed_sweep_is_run_again(tree):
    os.utime(tree / "apposedpairs" / "sizing" / "gmid.py", (3_000_000, 3_000_000))
    assert SWEEP in planned(tree)
