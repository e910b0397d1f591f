# ------------------------------------------------------------------
# tests/test_coupling.py  Coupling between nets from an extracted netlist
# ------------------------------------------------------------------
import math
import os
import subprocess
import sys
import tomllib

import pytest

from apposedpairs.checks import coupling
from apposedpairs.checks.coupling import CouplingError
from conftest import CASES, ROOT

ROUTED = CASES / "coupling_routed.spice"
OVER = CASES / "coupling_over_tenth.spice"
UNDER = CASES / "coupling_under_tenth.spice"
SHIELDED = ["--shielded", "NB_S", "SIG_S"]
UNSHIELDED = ["--unshielded", "NB_U", "SIG_U"]
LINES = ["--cell", "routed_bias", *SHIELDED, *UNSHIELDED]
PAIR_OVER = CASES / "coupling_pair_over.spice"
PAIR_UNDER = CASES / "coupling_pair_under.spice"
PAIRS = ["--cell", "routed_bias", "--pair", "OUT_S", "NB_S", "--pair", "PG_S", "NB_S"]


def run(capsys, *argv):
    code = coupling.main([str(word) for word in argv])
    out, err = capsys.readouterr()
    return code, out, err


def printed(out):
    return {name: float(value) for name, value in (line.split(" = ") for line in out.splitlines())}


def variant(tmp_path, text):
    path = tmp_path / "variant.spice"
    path.write_text(text)
    return path


def refused(capsys, argv, message):
    code, out, err = run(capsys, *argv)
    assert code == 1
    assert err.startswith("coupling: ")
    assert message in err
    assert "Traceback" not in err
    assert out == ""


# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------

def test_hand_count(capsys):
    # shielded: Cw10 + Cw11 = 0.31 + 0.12 = 0.43 fF
    # unshielded: Cw14 + Cw15 = 9.71409 + 2.85591 = 12.57 fF
    # ratio 0.43 / 12.57 = 0.0342084
    code, out, err = run(capsys, ROUTED, *LINES)
    assert code == 0 and err == ""
    assert printed(out) == pytest.approx({"shielded_ff": 0.43, "unshielded_ff": 12.57,
                                          "shield_ratio": 0.0342084}, rel=1e-6)


def test_just_past_the_tenth(capsys):
    # 0.97150 / 9.71409 = 0.1000094
    code, out, _ = run(capsys, OVER, *LINES)
    assert code == 0
    assert printed(out)["shield_ratio"] > 0.1


def test_just_under_the_tenth(capsys):
    # 0.97130 / 9.71409 = 0.0999888
    code, out, _ = run(capsys, UNDER, *LINES)
    assert code == 0
    assert printed(out)["shield_ratio"] < 0.1


def test_seventh_figure_under_the_tenth(tmp_path, capsys):
    # 0.971408 / 9.71409 = 0.0999999
    text = OVER.read_text().replace("9.7150e-16", "9.71408e-16")
    code, out, _ = run(capsys, variant(tmp_path, text), *LINES)
    assert code == 0
    assert printed(out)["shield_ratio"] < 0.1


def test_seventh_figure_past_the_tenth(tmp_path, capsys):
    # Magic writes six figures, so two such cards can sit this close.
    # 0.971410 / 9.71409 = 0.1000001
    text = OVER.read_text().replace("9.7150e-16", "9.71410e-16")
    code, out, _ = run(capsys, variant(tmp_path, text), *LINES)
    assert code == 0
    assert printed(out)["shield_ratio"] > 0.1


def test_screened_line(capsys):
    code, out, _ = run(capsys, CASES / "coupling_screened.spice", *LINES)
    assert code == 0
    assert printed(out) == {"shielded_ff": 0, "unshielded_ff": pytest.approx(9.71409), "shield_ratio": 0}


def test_netlist_from_environment(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(ROUTED))
    code, out, _ = run(capsys, *LINES)
    assert code == 0
    assert printed(out)["shield_ratio"] == pytest.approx(0.0342084, rel=1e-6)


# ------------------------------------------------------------------
# Orders
# ------------------------------------------------------------------

def test_lines_swapped(capsys):
    _, forward, _ = run(capsys, ROUTED, *LINES)
    code, backward, _ = run(capsys, ROUTED, "--cell", "routed_bias",
                            "--shielded", "NB_U", "SIG_U", "--unshielded", "NB_S", "SIG_S")
    forward, backward = printed(forward), printed(backward)
    assert code == 0
    assert backward["shielded_ff"] == forward["unshielded_ff"]
    assert backward["unshielded_ff"] == forward["shielded_ff"]
    assert backward["shield_ratio"] == pytest.approx(29.2326, abs=1e-4)
    assert backward["shield_ratio"] == pytest.approx(1 / forward["shield_ratio"], rel=1e-5)


@pytest.mark.parametrize("shielded, unshielded", [
    (("SIG_S", "NB_S"), ("NB_U", "SIG_U")),
    (("NB_S", "SIG_S"), ("SIG_U", "NB_U")),
    (("SIG_S", "NB_S"), ("SIG_U", "NB_U")),
])
def test_nets_in_either_order(shielded, unshielded, capsys):
    _, reference, _ = run(capsys, ROUTED, *LINES)
    code, out, _ = run(capsys, ROUTED, "--cell", "routed_bias",
                       "--shielded", *shielded, "--unshielded", *unshielded)
    assert code == 0
    assert out == reference


def test_cards_in_either_order(tmp_path, capsys):
    _, reference, _ = run(capsys, ROUTED, *LINES)
    text = (ROUTED.read_text()
            .replace("Cw11 SIG_S nb_s", "Cw11 nb_s SIG_S")
            .replace("Cw14 SIG_U nb_u", "Cw14 nb_u SIG_U"))
    code, out, _ = run(capsys, variant(tmp_path, text), *LINES)
    assert code == 0
    assert out == reference


# ------------------------------------------------------------------
# Sums
# ------------------------------------------------------------------

def test_repeated_cards_add(tmp_path, capsys):
    text = ROUTED.read_text().replace("Cw11 SIG_S nb_s 1.2e-16", "Cw11 SIG_S nb_s 1.2e-16\nCw16 nb_s SIG_S 1e-16")
    code, out, _ = run(capsys, variant(tmp_path, text), *LINES)
    assert code == 0
    assert printed(out)["shielded_ff"] == pytest.approx(0.53)


def test_other_nets_not_counted(tmp_path, capsys):
    # only the four cards between the pairs are left
    _, reference, _ = run(capsys, ROUTED, *LINES)
    kept = ("Cw10 ", "Cw11 ", "Cw14 ", "Cw15 ")
    text = "\n".join(line for line in ROUTED.read_text().splitlines()
                     if not line.startswith("Cw") or line.startswith(kept))
    code, out, _ = run(capsys, variant(tmp_path, text), *LINES)
    assert code == 0
    assert out == reference


# ------------------------------------------------------------------
# Case of net names
# ------------------------------------------------------------------

@pytest.mark.parametrize("shielded, unshielded", [
    (("nb_s", "sig_s"), ("nb_u", "sig_u")),
    (("Nb_S", "Sig_S"), ("nB_u", "siG_u")),
])
def test_names_match_in_any_case(shielded, unshielded, capsys):
    _, reference, _ = run(capsys, ROUTED, *LINES)
    code, out, _ = run(capsys, ROUTED, "--cell", "routed_bias",
                       "--shielded", *shielded, "--unshielded", *unshielded)
    assert code == 0
    assert out == reference


def test_nets_apart_only_by_case(capsys):
    refused(capsys, [CASES / "coupling_case_clash.spice", *LINES], "differ only in case")


def test_exponent_in_either_case(tmp_path, capsys):
    _, reference, _ = run(capsys, ROUTED, *LINES)
    text = (ROUTED.read_text()
            .replace("Cw4 nb_s VDD 0.41f", "Cw4 nb_s VDD 4.1e-16")
            .replace("Cw5 nb_u VDD 0.39f", "Cw5 nb_u VDD 4.1E-16"))
    code, out, _ = run(capsys, variant(tmp_path, text), *LINES)
    assert code == 0
    assert out == reference


# ------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------

@pytest.mark.parametrize("old, new, message", [
    ("Cw14 SIG_U nb_u 9.71409e-15", "Cw14 SIG_U nb_u nine", "unreadable capacitance"),
    ("Cw14 SIG_U nb_u 9.71409e-15", "Cw14 SIG_U nb_u 9.71409e-15x", "unreadable capacitance"),
    ("Cw4 nb_s VDD 0.41f", "Cw4 nb_s VDD 0.41ff", "unreadable capacitance"),
    ("Cw14 SIG_U nb_u 9.71409e-15", "Cw14 SIG_U nb_u", "too few fields"),
    ("Cw14 SIG_U nb_u 9.71409e-15", "Cw14 SIG_U nb_u 9.71409e-15 m=2", "parameters this reader does not apply"),
    ("Cw10 nb_s SIG_S 3.1e-16", "Cw10 nb_s SIG_S -3.1e-16", "negative capacitance"),
], ids=["word", "suffix", "double_unit", "few_fields", "multiplier", "negative"])
def test_garbled_card(old, new, message, tmp_path, capsys):
    text = ROUTED.read_text()
    assert old in text
    refused(capsys, [variant(tmp_path, text.replace(old, new)), *LINES], message)


def test_missing_file(tmp_path, capsys):
    refused(capsys, [tmp_path / "none.spice", *LINES], "does not exist")


def test_empty_file(capsys):
    refused(capsys, [CASES / "coupling_empty.spice", *LINES], "no subcircuit routed_bias")


def test_directory(tmp_path, capsys):
    refused(capsys, [tmp_path, *LINES], "is a directory")


def test_missing_subcircuit(capsys):
    refused(capsys, [ROUTED, "--cell", "bias_ring", *SHIELDED, *UNSHIELDED], "no subcircuit bias_ring")


@pytest.mark.parametrize("shielded, unshielded, message", [
    (("NB_X", "SIG_S"), ("NB_U", "SIG_U"), "no net NB_X"),
    (("NB_S", "SIG_S"), ("NB_U", "SIG_X"), "no net SIG_X"),
    (("NB_S", "OUT"), ("NB_U", "SIG_U"), "no net OUT"),
])
def test_net_not_in_subcircuit(shielded, unshielded, message, capsys):
    refused(capsys, [ROUTED, "--cell", "routed_bias", "--shielded", *shielded, "--unshielded", *unshielded],
            message)


@pytest.mark.parametrize("signal", ["sky130_fd_pr__nfet_g5v0d10v5", "3.1e-16"])
def test_word_that_is_not_a_net(signal, capsys):
    refused(capsys, [ROUTED, "--cell", "routed_bias", "--shielded", "NB_S", signal, *UNSHIELDED],
            f"no net {signal}")


@pytest.mark.parametrize("shielded, unshielded, message", [
    (("NB_S", "nb_s"), ("NB_U", "SIG_U"), "given twice"),
    (("NB_S", "SIG_S"), ("SIG_U", "SIG_U"), "given twice"),
])
def test_net_given_twice(shielded, unshielded, message, capsys):
    refused(capsys, [ROUTED, "--cell", "routed_bias", "--shielded", *shielded, "--unshielded", *unshielded],
            message)


@pytest.mark.parametrize("value", [None, ""])
def test_without_netlist(value, monkeypatch, capsys):
    if value is None:
        monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_NETLIST", value)
    refused(capsys, LINES, "SIGNOFF_NETLIST is not set")


@pytest.mark.parametrize("card", ["", "Cw14 SIG_U nb_u 0"], ids=["removed", "zero"])
def test_unshielded_without_coupling(card, tmp_path, capsys):
    # nb_u keeps its other cards, so the net is present with nothing to SIG_U
    text = (ROUTED.read_text()
            .replace("Cw14 SIG_U nb_u 9.71409e-15", card)
            .replace("Cw15 nb_u SIG_U 2.85591e-15", ""))
    refused(capsys, [variant(tmp_path, text), *LINES], "no coupling")


# ------------------------------------------------------------------
# Pairs of nets
# ------------------------------------------------------------------

def test_pairs_by_hand(capsys):
    # Cw1 and Cw3 of the case, in fF
    code, out, err = run(capsys, PAIR_OVER, *PAIRS)
    assert code == 0 and err == ""
    assert printed(out) == pytest.approx({"out_s_nb_s_ff": 0.18601, "pg_s_nb_s_ff": 0.15998}, rel=1e-9)


def test_pair_just_past_the_sink_limit(capsys):
    code, out, _ = run(capsys, PAIR_OVER, *PAIRS)
    assert code == 0
    assert printed(out)["out_s_nb_s_ff"] > 0.186


def test_pair_just_inside_the_sink_limit(capsys):
    code, out, _ = run(capsys, PAIR_UNDER, *PAIRS)
    assert code == 0
    assert printed(out)["out_s_nb_s_ff"] < 0.186


def test_pair_in_either_order(capsys):
    _, forward, _ = run(capsys, PAIR_OVER, "--cell", "routed_bias", "--pair", "OUT_S", "NB_S")
    code, backward, _ = run(capsys, PAIR_OVER, "--cell", "routed_bias", "--pair", "nb_s", "out_s")
    assert code == 0
    assert printed(forward) == {"out_s_nb_s_ff": pytest.approx(0.18601)}
    assert printed(backward) == {"nb_s_out_s_ff": printed(forward)["out_s_nb_s_ff"]}


def test_pair_cards_add(tmp_path, capsys):
    text = PAIR_OVER.read_text().replace("Cw5 SIG_S VSS", "Cw6 nb_s OUT_S 1e-17\nCw5 SIG_S VSS")
    code, out, _ = run(capsys, variant(tmp_path, text), *PAIRS)
    assert code == 0
    assert printed(out)["out_s_nb_s_ff"] == pytest.approx(0.19601)


def test_pair_without_a_card_between(tmp_path, capsys):
    # both nets keep other cards, so the pair reads as screened
    text = PAIR_OVER.read_text().replace("Cw1 OUT_S nb_s 1.8601e-16\n", "")
    code, out, _ = run(capsys, variant(tmp_path, text), *PAIRS)
    assert code == 0
    assert printed(out)["out_s_nb_s_ff"] == 0


def test_pairs_beside_the_lines(capsys):
    code, out, _ = run(capsys, ROUTED, *LINES, "--pair", "PG_S", "NB_S")
    assert code == 0
    assert printed(out) == pytest.approx({"shielded_ff": 0.43, "unshielded_ff": 12.57,
                                          "shield_ratio": 0.0342084, "pg_s_nb_s_ff": 0.23}, rel=1e-6)


@pytest.mark.parametrize("first, second, message", [
    ("OUT_X", "NB_S", "no net OUT_X"),
    ("OUT_S", "NB_U", "no net NB_U"),
    ("OUT_S", "OUT_S", "given twice"),
    ("NB_S", "nb_s", "given twice"),
])
def test_pair_refused(first, second, message, capsys):
    refused(capsys, [PAIR_OVER, "--cell", "routed_bias", "--pair", first, second], message)


def test_pair_asked_twice(capsys):
    refused(capsys, [PAIR_OVER, *PAIRS, "--pair", "NB_S", "OUT_S"], "pair NB_S OUT_S is given twice")


def test_pair_net_without_capacitance(tmp_path, capsys):
    text = "\n".join(line for line in PAIR_OVER.read_text().splitlines()
                     if not (line.startswith("C") and " OUT_S " in f" {line} "))
    refused(capsys, [variant(tmp_path, text + "\n"), *PAIRS], "net OUT_S has no capacitance")


@pytest.mark.parametrize("old, new, message", [
    ("Cw1 OUT_S nb_s 1.8601e-16", "Cw1 OUT_S nb_s 1.8601e-16x", "unreadable capacitance"),
    ("Cw1 OUT_S nb_s 1.8601e-16", "Cw1 OUT_S nb_s", "too few fields"),
    ("Cw1 OUT_S nb_s 1.8601e-16", "Cw1 OUT_S nb_s -1.8601e-16", "negative capacitance"),
    ("Cw1 OUT_S nb_s 1.8601e-16", "Cw1 OUT_S nb_s 1.8601e-16\n+ 2e-16", "continued"),
    (".ends routed_bias", "", "no subcircuit routed_bias"),
], ids=["suffix", "few_fields", "negative", "continued", "other_cell"])
def test_pair_garbled_netlist(old, new, message, tmp_path, capsys):
    text = PAIR_OVER.read_text()
    if old == ".ends routed_bias":
        text = text.replace(".subckt routed_bias", ".subckt routed")
    else:
        text = text.replace(old, new)
    refused(capsys, [variant(tmp_path, text), *PAIRS], message)


@pytest.mark.parametrize("argv, message", [
    ([], "give --shielded and --unshielded, or at least one --pair"),
    ([*SHIELDED], "must be given together"),
    ([*UNSHIELDED, "--pair", "OUT_S", "NB_S"], "must be given together"),
])
def test_nothing_or_half_asked(argv, message, capsys):
    refused(capsys, [PAIR_OVER, "--cell", "routed_bias", *argv], message)


def test_pair_missing_netlist(tmp_path, capsys):
    refused(capsys, [tmp_path / "none.spice", *PAIRS], "does not exist")


def test_pair_empty_netlist(capsys):
    refused(capsys, [CASES / "coupling_empty.spice", *PAIRS], "no subcircuit routed_bias")


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

def command(*argv):
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_NETLIST"}
    return subprocess.run([sys.executable, "-m", "apposedpairs.checks.coupling", *map(str, argv)],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)


def test_command_line():
    result = command(ROUTED, *LINES)
    assert result.returncode == 0, result.stderr
    assert printed(result.stdout) == pytest.approx({"shielded_ff": 0.43, "unshielded_ff": 12.57,
                                                    "shield_ratio": 0.0342084}, rel=1e-6)


def test_bench_command_of_the_configuration():
    # the routed_pairs bench's own command line, run on a case
    configuration = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    bench = next(entry for entry in configuration["bench"] if entry["name"] == "routed_pairs")
    row = next(entry for entry in configuration["spec"] if entry["name"] == "routed_sink_coupling")
    words = bench["command"].split()
    assert words[:3] == ["python3", "-m", "apposedpairs.checks.coupling"]
    result = command(PAIR_OVER, *words[3:])
    assert result.returncode == 0, result.stderr
    assert set(printed(result.stdout)) == {"out_s_nb_s_ff", "pg_s_nb_s_ff"}
    assert row["figure"] == "routed_pairs.out_s_nb_s_ff"


def test_command_line_refusal():
    result = command(*LINES)
    assert result.returncode == 1
    assert result.stderr.startswith("coupling: ") and "Traceback" not in result.stderr
    assert result.stdout == ""


# ------------------------------------------------------------------
# Hand calculation
# ------------------------------------------------------------------

def test_parallel_wires_by_hand():
    # met3, 100 um side by side at 0.30 um:
    # 74 aF/um / (0.30 + 0.40) um * 100 um = 10571.4 aF = 10.5714 fF
    assert coupling.parallel_wire_ff("met3", 100, 0.30) == pytest.approx(10.5714, rel=1e-5)
    # met1, 50 um at 0.50 um: 44 / (0.50 + 0.25) * 50 = 2933.33 aF = 2.93333 fF
    assert coupling.parallel_wire_ff("met1", 50, 0.50) == pytest.approx(2.93333, rel=1e-5)


@pytest.mark.parametrize("layer, length, spacing, message", [
    ("met9", 100, 0.30, "no sidewall figure for met9"),
    ("nokit_met3", 100, 0.30, "no sidewall figure"),
    ("met3", 0, 0.30, "must be above zero"),
    ("met3", -100, 0.30, "must be above zero"),
    ("met3", 100, 0, "must be above zero"),
    ("met3", 100, -0.30, "must be above zero"),
    ("met3", math.nan, 0.30, "must be above zero"),
    ("met3", 100, math.nan, "must be above zero"),
])
def test_parallel_wires_refused(layer, length, spacing, message):
    with pytest.raises(CouplingError, match=message):
        coupling.parallel_wire_ff(layer, length, spacing)


@pytest.mark.parametrize("length, spacing", [(math.inf, 0.30), (100, math.inf)])
def test_parallel_wires_infinite(length, spacing):
    with pytest.raises(CouplingError):
        coupling.parallel_wire_ff("met3", length, spacing)


def test_net_without_capacitance(tmp_path, capsys):
    # SIG_S stays a port of the subcircuit but loses every card
    text = "\n".join(line for line in ROUTED.read_text().splitlines()
                     if not (line.startswith("C") and " SIG_S " in f" {line} "))
    refused(capsys, [variant(tmp_path, text + "\n"), *LINES], "net SIG_S has no capacitance")
