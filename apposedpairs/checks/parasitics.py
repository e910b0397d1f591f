# ------------------------------------------------------------------
# checks/parasitics.py  Capacitance balance of matched nets
# ------------------------------------------------------------------
import argparse
import os
import re
import sys

from apposedpairs import files

CARD = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+([-+0-9.eE]+)\s*$", re.IGNORECASE)
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
CARD_NODES = {"c": 2, "r": 2, "d": 2, "m": 4}


class ParasiticError(ValueError):
    pass


def _value(text, line):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnu]?)", text, re.IGNORECASE)
    if not match:
        raise ParasiticError(f"unreadable capacitance {text!r} in: {line.strip()}")
    return float(match[1]) * UNITS.get(match[2].lower(), 1.0)


def couplings(text, cell):
    """Capacitance between each pair of nets of one subcircuit, in F."""
    return read_cell(text, cell)[0]


def read_cell(text, cell):
    """Couplings in F and every net named in one subcircuit."""
    inside, found, table, nets, last = False, False, {}, set(), ""
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            inside, found = True, True
            nets.update(words[2:])
            continue
        if keyword.startswith(".ends"):
            inside = False
            continue
        if not inside or keyword.startswith("*"):
            continue
        if keyword.startswith("+") and last.startswith("c"):
            raise ParasiticError(f"capacitor card continued on another line, which this reader does "
                                 f"not apply: {line.strip()}")
        nets.update(card_nodes(words, line))
        if keyword.startswith("c"):
            table_card(table, words, line)
        last = keyword
    if not found:
        raise ParasiticError(f"no subcircuit {cell} in the netlist")
    return table, nets


def card_nodes(words, line):
    """The nets a card joins; a card this reader cannot place is refused."""
    letter = words[0][0].lower()
    if letter == "+":
        if any("=" not in word for word in words[1:]):
            raise ParasiticError(f"continued card with nets this reader does not parse: {line.strip()}")
        return []
    if letter in CARD_NODES:
        return words[1:1 + CARD_NODES[letter]]
    if letter == "x":
        plain = [word for word in words[1:] if "=" not in word]
        return plain[:-1]
    raise ParasiticError(f"card this reader does not parse: {line.strip()}")


def table_card(table, words, line):
    """Add one capacitor card, which must be a bare value of at least zero."""
    if len(words) < 4:
        raise ParasiticError(f"capacitor card with too few fields: {line.strip()}")
    # Magic writes a bare value; a multiplier or any other parameter would
    # change the capacitance in a way this reader does not model.
    if len(words) > 4:
        raise ParasiticError(f"capacitor card with parameters this reader does not apply "
                             f"({' '.join(words[4:])}): {line.strip()}")
    value = _value(words[3], line)
    if value < 0:
        raise ParasiticError(f"negative capacitance in: {line.strip()}")
    key = tuple(sorted((words[1], words[2])))
    table[key] = table.get(key, 0.0) + value


def total(table, net):
    if not any(net in key for key in table):
        raise ParasiticError(f"net {net} has no capacitance in the netlist")
    return sum(value for key, value in table.items() if net in key and key[0] != key[1])


def imbalance(first, second):
    """Difference of two capacitances as a percentage of their mean."""
    mean = (first + second) / 2
    if mean <= 0:
        raise ParasiticError("both capacitances are zero")
    return 100 * abs(first - second) / mean


def figures(text, cell, first, second, first_gate, second_gate):
    table, nets = read_cell(text, cell)
    unknown = [net for net in (first, second, first_gate, second_gate) if net not in nets]
    if unknown:
        raise ParasiticError(f"subcircuit {cell} has no net {', '.join(unknown)}")
    drain_first, drain_second = total(table, first), total(table, second)
    own_first = table.get(tuple(sorted((first, first_gate))), 0.0)
    own_second = table.get(tuple(sorted((second, second_gate))), 0.0)
    cross_first = table.get(tuple(sorted((first, second_gate))), 0.0)
    cross_second = table.get(tuple(sorted((second, first_gate))), 0.0)
    return {
        "drain_cap_ff": (drain_first + drain_second) / 2 * 1e15,
        "drain_cap_imbalance_pct": imbalance(drain_first, drain_second),
        "miller_cap_imbalance_pct": imbalance(own_first, own_second) if own_first + own_second else 0.0,
        "cross_cap_imbalance_pct": imbalance(cross_first, cross_second) if cross_first + cross_second else 0.0,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Capacitance balance of the two sides of a pair.",
                                     allow_abbrev=False)
    parser.add_argument("netlist", nargs="?", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--cell", required=True)
    parser.add_argument("--nets", nargs=2, default=("DA", "DB"))
    parser.add_argument("--gates", nargs=2, default=("INP", "INN"))
    args = parser.parse_args(argv)
    return print_figures("parasitics", args.netlist, ParasiticError,
                         lambda text: figures(text, args.cell, *args.nets, *args.gates))


def print_figures(command, netlist, error, measure):
    """Print the figures that measure() reads from a netlist as name = value; 1 on an error."""
    try:
        if not netlist:
            raise error("no netlist given and SIGNOFF_NETLIST is not set")
        result = measure(files.read_text(netlist, "netlist", error))
    except error as failure:
        print(f"{command}: {failure}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.12g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
