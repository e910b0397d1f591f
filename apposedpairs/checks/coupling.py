# ------------------------------------------------------------------
# checks/coupling.py  Coupling between nets read from an extracted netlist
# ------------------------------------------------------------------
import argparse
import math
import os
import sys

from apposedpairs import tech
from apposedpairs.checks import parasitics


class CouplingError(parasitics.ParasiticError):
    pass


def _names(nets):
    """Net names by their lower case, refusing two that differ only in case."""
    names = {}
    for net in nets:
        key = net.lower()
        if key in names and names[key] != net:
            raise CouplingError(f"nets {names[key]} and {net} differ only in case")
        names[key] = net
    return names


def coupling(pairs, names, first, second):
    """Capacitance in F between two nets, from the capacitance of each pair of nets."""
    missing = [net for net in (first, second) if net.lower() not in names]
    if missing:
        raise CouplingError(f"the subcircuit has no net {', '.join(missing)}")
    if first.lower() == second.lower():
        raise CouplingError(f"net {first} is given twice")
    return pairs.get(frozenset((first.lower(), second.lower())), 0.0)


def read_pairs(text, cell, nets):
    """Capacitance of each pair of nets by lower-case name, and the names of the nets.

    A named net that is in the subcircuit but has no card at all is refused,
    because a zero read from it would mean nothing.
    """
    table, found = parasitics.read_cell(text, cell)
    names = _names(found)
    pairs = {}
    for key, value in table.items():
        pair = frozenset(name.lower() for name in key)
        pairs[pair] = pairs.get(pair, 0.0) + value
    for net in nets:
        if net.lower() in names and not any(net.lower() in pair for pair in pairs):
            raise CouplingError(f"net {net} has no capacitance in the netlist")
    return pairs, names


def figures(text, cell, shielded, unshielded):
    """Coupling of each bias line to its signal net, and their ratio."""
    pairs, names = read_pairs(text, cell, (*shielded, *unshielded))
    near = coupling(pairs, names, *shielded)
    far = coupling(pairs, names, *unshielded)
    if far <= 0:
        raise CouplingError(f"nets {unshielded[0]} and {unshielded[1]} have no coupling in the netlist, "
                            "so the ratio has no meaning")
    return {
        "shielded_ff": near * 1e15,
        "unshielded_ff": far * 1e15,
        "shield_ratio": near / far,
    }


def pair_name(first, second):
    return f"{first}_{second}_ff".lower()


def pair_figures(text, cell, asked):
    """Coupling in fF of each asked pair of nets, named after the pair."""
    pairs, names = read_pairs(text, cell, [net for pair in asked for net in pair])
    result, seen = {}, set()
    for first, second in asked:
        value = coupling(pairs, names, first, second)
        key = frozenset((first.lower(), second.lower()))
        if key in seen:
            raise CouplingError(f"pair {first} {second} is given twice")
        seen.add(key)
        result[pair_name(first, second)] = value * 1e15
    return result


def parallel_wire_ff(layer, length_um, spacing_um):
    """Sidewall coupling of two parallel wires from the kit's per-length figure."""
    if layer not in tech.SIDEWALL:
        raise CouplingError(f"no sidewall figure for {layer}")
    if not (0 < length_um < math.inf and 0 < spacing_um < math.inf):
        raise CouplingError(f"length {length_um} um and spacing {spacing_um} um must be above zero and finite")
    per_um, offset, _ = tech.SIDEWALL[layer]
    return per_um * length_um / (spacing_um + offset) * 1e-3


def main(argv=None):
    parser = argparse.ArgumentParser(description="Coupling of a shielded and an unshielded bias line "
                                                 "to their signal nets, or between named pairs of nets.",
                                     allow_abbrev=False)
    parser.add_argument("netlist", nargs="?", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--cell", required=True)
    parser.add_argument("--shielded", nargs=2, metavar=("BIAS", "SIGNAL"))
    parser.add_argument("--unshielded", nargs=2, metavar=("BIAS", "SIGNAL"))
    parser.add_argument("--pair", nargs=2, action="append", default=[], metavar=("NET", "NET"))
    args = parser.parse_args(argv)

    lines = (args.shielded, args.unshielded)
    if any(lines) and not all(lines):
        print("coupling: --shielded and --unshielded must be given together", file=sys.stderr)
        return 1
    if not any(lines) and not args.pair:
        print("coupling: give --shielded and --unshielded, or at least one --pair", file=sys.stderr)
        return 1

    def measure(text):
        result = figures(text, args.cell, *lines) if all(lines) else {}
        result.update(pair_figures(text, args.cell, args.pair))
        return result

    return parasitics.print_figures("coupling", args.netlist, parasitics.ParasiticError, measure)


if __name__ == "__main__":
    sys.exit(main())
