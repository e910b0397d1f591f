# ------------------------------------------------------------------
# tests/test_tech.py  Rule table, grid helpers and device lookup
# ------------------------------------------------------------------
import pytest

from apposedpairs import tech


def test_rule_values():
    assert tech.rule("gate.l_min") == 0.5
    assert tech.rule("gate.w_min") == 0.42
    assert tech.RULES["gate.l_min"][1] == "poly.1b"


def test_lengths_on_grid():
    # the m*.area rules are areas in um2, so they are left out
    lengths = {name: value for name, (value, _) in tech.RULES.items() if not name.endswith(".area")}
    assert [name for name, value in lengths.items() if not tech.on_grid(value)] == []


def test_error_is_value_error():
    assert issubclass(tech.RuleError, ValueError)


@pytest.mark.parametrize("value, snapped, rounded_up", [
    (1.0,   1.0,   1.0),
    (1.003, 1.005, 1.005),
    (1.001, 1.0,   1.005),
    (0.42,  0.42,  0.42),
])
def test_snap_and_up(value, snapped, rounded_up):
    assert tech.snap(value) == snapped
    assert tech.up(value) == rounded_up


@pytest.mark.parametrize("value, expected", [
    (0.42, True), (0.415, True), (0.5, True), (1.003, False), (0.0001, False),
])
def test_on_grid(value, expected):
    assert tech.on_grid(value) is expected


def test_check_grid_names_rule():
    tech.check_grid("w", 1.005)
    with pytest.raises(tech.RuleError, match=r"w = 1\.003 .*x\.1b"):
        tech.check_grid("w", 1.003)


def test_check_min_names_rule():
    tech.check_min("l", 0.5, "gate.l_min")
    with pytest.raises(tech.RuleError, match=r"l = 0\.495 um is below 0\.5 um \(poly\.1b\)"):
        tech.check_min("l", 0.495, "gate.l_min")


def test_device_lookup():
    assert tech.device("pfet_g5v0d10v5")["polarity"] == "p"
    assert tech.device("nfet_g5v0d10v5")["model"] == "sky130_fd_pr__nfet_g5v0d10v5"
    with pytest.raises(tech.RuleError, match="unknown device 'nokit_fet'.*known devices"):
        tech.device("nokit_fet")
