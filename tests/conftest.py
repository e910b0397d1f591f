# ------------------------------------------------------------------
# tests/conftest.py  Shared layouts and flattened layer regions
# ------------------------------------------------------------------
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

# The package is not installed, so the checkout goes on the path
# for a bare pytest run as well as for python3 -m pytest.
ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

CASES = Path(__file__).resolve().parent / "cases"


def new_layout():
    layout = kdb.Layout()
    layout.dbu = 0.001
    return layout


def flatten(drawing, layer):
    """Every shape of a layer under a drawing, in its coordinates."""
    return kdb.Region(drawing.cell.begin_shapes_rec(drawing.layer(layer)))


def gate_region(drawing):
    """Gates as poly over diffusion, one polygon a finger."""
    return (flatten(drawing, "poly") & flatten(drawing, "diff")).merged()


@pytest.fixture
def layout():
    return new_layout()

