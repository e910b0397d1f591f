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
    text = "\n".join(line for line in NETLIST.splitlines() if not line.startswith("Cw") or " DB " not in line)
    with pytest.raises(ParasiticError, match="net DB has no capacitance"):
        parasitics.figures(text, "pair_small", "DA", "DB", "INP", "INN")


@pytest.mark.parametrize("nets", [("DA", "DC", "INP", "INN"), ("DA", "DB", "INP", "INX"),
                                  ("DX", "DB", "INP", "INN"), ("DA", "DB", "INQ", "INN")])
def test_misspelled_net(nets):
    # a gate name that is not in the cell would read as zero Miller capacitance
    with pytest.raises(ParasiticError, match="subcircuit pair_small has no net"):
        parasitics.figures(NETLIST, "pair_small", *nets)


def test_negative_capacitance():
    text = NETLIST.replace("Cw3 DA S 2e-15", "Cw3 DA S -1e-18")
    with pytest.raises(ParasiticError, match="negative capacitance"):
        parasitics.figures(text, "pair_small", "DA", "DB", "INP", "INN")


def test_zero_capacitance_is_read():
    # the edge of the negative refusal: a zero card adds nothing
    text = NETLIST.replace("Cw3 DA S 2e-15", "Cw3 DA S 0")
    result = parasitics.figures(text, "pair_small", "DA", "DB", "INP", "INN")
    assert result["drain_cap_ff"] == pytest.approx((4.7 + 7.0) / 2)


@pytest.mark.parametrize("extra", ["m=2", "M=2", "mult=2", "m = 2", "$ comment"])
def test_card_parameters_refused(extra):
    text = NETLIST.replace("Cw3 DA S 2e-15", f"Cw3 DA S 2e-15 {extra}")
    with pytest.raises(ParasiticError, match="parameters this reader does not apply"):
        parasitics.figures(text, "pair_small", "DA", "DB", "INP", "INN")


def test_imbalance_at_the_row_edge():
    # DA is 6.7 fF; 1 percent of the mean needs DB - 6.7 = 0.005 (6.7 + DB),
    # so DB = 6.7335 / 0.995 = 6.767337 fF and Cw4 drops from 2 to 1.767337 fF
    text = NETLIST.replace("Cw4 DB S 2e-15", "Cw4 DB S 1.767337e-15")
    result = parasitics.figures(text, "pair_small", "DA", "DB", "INP", "INN")
    assert result["drain_cap_imbalance_pct"] == pytest.approx(1.0, abs=1e-5)


def test_empty_netlist():
    with pytest.raises(ParasiticError, match="no subcircuit pair_small"):
        parasitics.figures("", "pair_small", "DA", "DB", "INP", "INN")


def test_main_empty_file(tmp_path, capsys):
    path = tmp_path / "empty.spice"
    path.write_text("")
    assert parasitics.main([str(path), "--cell", "pair_small"]) == 1
    assert "no subcircuit pair_small" in capsys.readouterr().err


def test_main_directory(tmp_path, capsys):
    assert parasitics.main([str(tmp_path), "--cell", "pair_small"]) == 1
    assert "is a directory" in capsys.readouterr().err


def test_main_binary(capsys):
    assert parasitics.main([str(CASES / "binary.bin"), "--cell", "pair_small"]) == 1
    assert "is not a text file" in capsys.readouterr().err


@pytest.mark.parametrize("option", ["--gate", "--net", "--cel"])
def test_main_misspelled_option(option, capsys):
    with pytest.raises(SystemExit) as stop:
        parasitics.main([str(CASES / "pair_parasitics.spice"), "--cell", "pair_small",
                         option, "INP", "INN"])
    assert stop.value.code == 2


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


@pytest.mark.parametrize("card, message", [
    ("Q1 c b e npn", "card this reader does not parse"),
    (".param w=2", "card this reader does not parse"),
    ("X2 DA DB model\n+ DA DB", "continued card with nets"),
    ("C2 DA DB 1f\n+ m=2", "capacitor card continued"),
])
def test_unknown_cards_refused(card, message):
    text = f".subckt cell DA DB\nC1 DA DB 1f\n{card}\n.ends cell\n"
    with pytest.raises(ParasiticError, match=message):
        parasitics.read_cell(text, "cell")


def test_nets_are_card_nodes_only():
    text = (".subckt cell DA DB\nX1 DA G S VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1\n"
            "+ ad=0.5\nM2 DB G S VSS nmodel w=2\nR1 DA n1 10\nC1 DA DB 1f\n.ends cell\n")
    _, nets = parasitics.read_cell(text, "cell")
    assert nets == {"DA", "DB", "G", "S", "VSS", "n1"}
