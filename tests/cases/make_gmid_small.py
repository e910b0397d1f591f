#!/usr/bin/env python3
# ------------------------------------------------------------------
# tests/cases/make_gmid_small.py  Small gm/ID table for the tests
# ------------------------------------------------------------------
import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from apposedpairs.sizing import gmid  # noqa: E402

PLAN = gmid.Plan("nfet_g5v0d10v5", "tt_27_3v3", lengths=(1.0, 2.0), vds=(0.6, 1.0),
                 vgs_step=0.05)
TABLE = HERE / "gmid_small.csv"


def main():
    with tempfile.TemporaryDirectory() as folder:
        rows = gmid.sweep(PLAN.runs(), folder)
    gmid.write_table(TABLE, rows, "tests/cases/make_gmid_small.py", PLAN)
    gmid.read_table(TABLE)
    print(f"make_gmid_small: {len(rows)} rows in {TABLE}")


if __name__ == "__main__":
    main()
