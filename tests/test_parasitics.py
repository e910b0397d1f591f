# ------------------------------------------------------------------
# tests/test_parasitics.py  Capacitance balance of matched nets
# ------------------------------------------------------------------
import pytest

from apposedpairs.checks import parasitics
from apposedpairs.checks.parasitics import ParasiticError
from conftest import CASES

NETLIST = (CASES / "pair_parasitics.spice").read_text()


def test_hand_count():
    # DA: 1 + 3 + 2 + 0.5 + 0.2 = 6.7 fF; DB: 1 + 3.3 + 2 + 0.5 + 0.2 = 7.0 fF
    # imbalance 0.3 / 6.85 = 4.3796 percent; Miller 0.3 / 3.15 = 9.5238 percent
    result = parasitics.figures(NETLIST, "pair_small", "DA", "DB", "INP", "INN")
    assert result["drain_cap_ff"] == pytest.approx(6.85)
    assert result["drain_cap_imbalance_pct"] == pytest.approx(4.3796, abs=1e-4)
    assert result["miller_cap_imbalance_pct"] == pytest.approx(9.5238, abs=1e-4)
    assert result["cross_cap_imbalance_pct"] == 0


def test_sides_in_both_orders():
    forward = parasitics.figures(NETLIST, "pair_small", "DA", "DB", "INP", "INN")
    backward = parasitics.figures(NETLIST, "pair_small", "DB", "DA", "INN", "INP")
    assert forward == pytest.approx(backward)


def test_repeated_couplings_add():
    text = NETLIST.replace("Cw9 INP INN 4e-15", "Cw9 INP INN 4e-15\nCw10 DB DA 1e-15")
    table = parasitics.couplings(text, "pair_small")
    assert table[("DA", "DB")] == pytest.approx(2e-15)


@pytest.mark.parametrize("text, cell, message", [
    (NETLIST, "nokit_pair", "no subcircuit nokit_pair"),
    (NETLIST.replace("Cw3 DA S 2e-15", "Cw3 DA S two"), "pair_small", "unreadable capacitance"),
    (NETLIST.replace("Cw3 DA S 2e-15", "Cw3 DA S"), "pair_small", "too few fields"),
])
def test_bad_netlists(text, cell, message):
    with pytest.raises(ParasiticError, match=message):
        parasitics.figures(text, cell, "DA", "DB", "INP", "INN")


def test_net_without_capacitance():
    with pytest.raises(ParasiticError, match="net DC has no capacitance"):
        parasitics.figures(NETLIST, "pair_small", "DA", "DC", "INP", "INN")


def test_main_missing_file(tmp_path, capsys):
    assert parasitics.main([str(tmp_path / "none.spice"), "--cell", "pair_small"]) == 1
    assert "does not exist" in capsys.readouterr().err


def test_main_without_netlist(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert parasitics.main(["--cell", "pair_small"]) == 1
    assert "SIGNOFF_NETLIST is not set" in capsys.readouterr().err


def test_main_prints_figures(capsys):
    assert parasitics.main([str(CASES / "pair_parasitics.spice"), "--cell", "pair_small"]) == 0
    assert "drain_cap_imbalance_pct = 4.37956" in capsys.readouterr().out
