# ------------------------------------------------------------------
# tests/test_layers.py  Package layers import only those below them
# ------------------------------------------------------------------
import ast

import pytest

from conftest import ROOT

PACKAGE = ROOT / "apposedpairs"

# rank of each part of the package; a module may import parts of a lower
# rank or its own part, never a higher rank or a sibling of equal rank
RANKS = {
    "tech":       0,
    "files":      0,
    "netlist":    1,
    "primitives": 2,
    "sizing":     3,
    "route":      3,
    "blocks":     4,
    "checks":     5,
    "build":      5,
    "studies":    6,
}


def part_of(path):
    relative = path.relative_to(PACKAGE)
    return relative.parts[0].removesuffix(".py")


def imported_parts(path):
    parts = set()
    for node in ast.walk(ast.parse(path.read_text(), str(path))):
        if isinstance(node, ast.ImportFrom) and node.module and node.module.startswith("apposedpairs"):
            names = node.module.split(".")
            if len(names) > 1:
                parts.add(names[1])
            else:
                parts.update(alias.name for alias in node.names)
        elif isinstance(node, ast.Import):
            for alias in node.names:
                names = alias.name.split(".")
                if names[0] == "apposedpairs" and len(names) > 1:
                    parts.add(names[1])
    return parts


MODULES = sorted(path for path in PACKAGE.rglob("*.py") if path.name != "__init__.py" or path.parent != PACKAGE)


def test_every_part_has_a_rank():
    assert {part_of(path) for path in MODULES} == set(RANKS)


@pytest.mark.parametrize("path", MODULES, ids=lambda path: str(path.relative_to(PACKAGE)))
def test_no_import_of_a_higher_layer(path):
    own = part_of(path)
    wrong = sorted(part for part in imported_parts(path)
                   if part != own and RANKS.get(part, 99) >= RANKS[own])
    assert wrong == [], f"{path.relative_to(ROOT)} imports {', '.join(wrong)}"


def test_import_finder_sees_every_form(tmp_path):
    source = tmp_path / "module.py"
    source.write_text("from apposedpairs import tech, sizing\n"
                      "import apposedpairs.checks.allowance as allowance\n"
                      "def value():\n    from apposedpairs.blocks.routed_bias import routed_bias\n")
    assert imported_parts(source) == {"tech", "sizing", "checks", "blocks"}
