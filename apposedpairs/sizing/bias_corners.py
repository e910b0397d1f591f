# ------------------------------------------------------------------
# sizing/bias_corners.py  Bias core and supply current at every corner
# ------------------------------------------------------------------
import argparse
import re
import sys
from pathlib import Path

from apposedpairs.sizing import gmid, opamp, resistor, spice

DECK = """* bias_corners  core and supply current of the follower at its operating point
{header}
{netlist}
Vdd VDD 0 {{vdd}}
Vss VSS 0 0
Vin INP 0 dc {{vcm}}
X1 VDD VSS INP OUT OUT opamp
CL OUT 0 {{cl}}
.control
op
let ib_ua = @m.x1.xmb1_1.{pfet}[id] * {core_fingers} * 1e6
let iq_ua = -i(vdd) * 1e6
let sink_vds = v(x1.fb)
let mirror_vsd = v(vdd) - v(x1.pb)
print ib_ua iq_ua sink_vds mirror_vsd
.endc
.end
"""

RESISTORS = re.compile(r"^X(Rc|Rbias) (\S+) (\S+) \S+ sky130_fd_pr__res_xhigh_po w=(\S+) l=(\S+)$", re.M)


def with_temperature(netlist, corner):
    """Each res_xhigh_po as a plain resistor of its value with the kit's R(T) applied."""
    res = corner.get("res", "typ")

    def plain(match):
        value = resistor.resistance(float(match[5]), float(match[4]), corner["temp"], res)
        return f"R{match[1]} {match[2]} {match[3]} {value:.6g}"

    text, count = RESISTORS.subn(plain, netlist)
    if count != 2:
        raise spice.SpiceError(f"expected Rc and Rbias in the netlist, found {count} res_xhigh_po")
    return text


def progress(done, total, name):
    print(f"bias corners: {done} of {total} runs done ({name})", flush=True)


def sweep(sizing, netlist, out, corners):
    fill = {"pfet": "msky130_fd_pr__pfet_g5v0d10v5", "core_fingers": sizing.devices["MB1"].fingers}
    jobs = []
    for name, corner in corners.items():
        head = spice.header(corner)
        jobs.append((DECK.format(header=head, netlist=netlist, **fill), out / f"model_{name}"))
        jobs.append((DECK.format(header=head, netlist=with_temperature(netlist, corner), **fill),
                     out / f"rt_{name}"))
    results = spice.run_many(jobs, progress=progress)
    table = []
    for index, name in enumerate(corners):
        modeled, real = results[2 * index], results[2 * index + 1]
        spice.need(modeled, ("ib_ua", "iq_ua", "sink_vds", "mirror_vsd"), f"corner {name}")
        spice.need(real, ("ib_ua", "iq_ua"), f"corner {name} with R(T)")
        table.append((name, modeled["ib_ua"], modeled["iq_ua"], real["ib_ua"], real["iq_ua"],
                      modeled["sink_vds"], modeled["mirror_vsd"]))
    return table


# ------------------------------------------------------------------
# Limit
# ------------------------------------------------------------------

class LimitError(ValueError):
    """A corner over the supply current limit, or a figure that cannot be judged."""


def supply_limit(path=spice.LIMITS):
    """The max of the specification's iq row, in uA."""
    row = spice.spec("iq", path)
    if row["unit"] != "uA":
        raise spice.SpiceError(f"spec row iq of {path} is in {row['unit']}, not uA")
    if "max" not in row or row["max"] <= 0:
        raise spice.SpiceError(f"spec row iq of {path} gives no positive max")
    return row["max"]


def check(table, limit):
    """Every current positive and every supply current, with and without R(T), within limit."""
    if not any(row[0] == opamp.TT for row in table):
        raise LimitError(f"no corner {opamp.TT}, whose supply current the report quotes")
    columns = ("core current", "supply current", "core current with R(T)", "supply current with R(T)")
    over = []
    for row in table:
        for column, value in zip(columns, row[1:5]):
            if not value > 0:
                raise LimitError(f"{column} at {row[0]} is {value:g} uA, not a positive current")
            if column.startswith("supply") and value > limit:
                over.append((value, row[0], column))
    if over:
        value, name, column = max(over)
        others = f" ({len(over)} figures over)" if len(over) > 1 else ""
        raise LimitError(f"{column} at {name} is {value:.3f} uA, over the iq limit of "
                         f"{limit:g} uA{others}")


def document(table, command, limit):
    worst = max(table, key=lambda row: row[4])
    sink = min(table, key=lambda row: row[5])
    mirror = min(table, key=lambda row: row[6])
    typical = next(row for row in table if row[0] == opamp.TT)
    lines = [
        "===============================",
        "apposedpairs bias corner report",
        "===============================",
        "",
        "1. Bias core over corners",
        "=========================",
        "",
        "The constant-gm core of the sized op-amp sets every branch current, so the supply current",
        "follows the core current. Both were taken from the operating point of the unity-gain",
        "follower at vcm = 1.0 V with 2 pF, on the schematic of the committed size table, at each",
        "locked corner. The columns with R(T) repeat the run with Rc and Rbias replaced by plain",
        "resistors of the value that the kit's temperature coefficients give, because ngspice",
        "applies none to the res_xhigh_po body.",
        "",
        f"The table was generated by ``{command}``; it is not edited by hand.",
        "",
        "The currents at each corner are listed below, with the voltage across a folding sink",
        "(M7b) and across a mirror load device (M4b), which the magic batteries set.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Core (uA)",
        "     - Supply (uA)",
        "     - Core with R(T) (uA)",
        "     - Supply with R(T) (uA)",
        "     - M7b VDS (V)",
        "     - M4b VSD (V)",
    ]
    for name, ib, iq, ib_rt, iq_rt, vds, vsd in table:
        lines += [f"   * - {name}", f"     - {ib:.3f}", f"     - {iq:.1f}",
                  f"     - {ib_rt:.3f}", f"     - {iq_rt:.1f}", f"     - {vds:.3f}", f"     - {vsd:.3f}"]
    lines += [
        "",
        "2. Summary",
        "==========",
        "",
        f"The supply current is {typical[2]:.1f} uA at tt_27_3v3. The largest supply current with",
        f"R(T) applied is {worst[4]:.1f} uA at {worst[0]}, against the limit of {limit:g} uA. The sink",
        f"keeps at least {sink[5]:.3f} V ({sink[0]}) and the mirror load at least {mirror[6]:.3f} V",
        f"({mirror[0]}).",
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Bias core and supply current at every corner.")
    parser.add_argument("--tables", default="build/gmid")
    parser.add_argument("--runs", default="build/bias_corners")
    parser.add_argument("--out", default="build/bias_corners.rst")
    parser.add_argument("--limits", default=str(spice.LIMITS))
    args = parser.parse_args(argv)
    try:
        corners = spice.corners(args.limits)
        limit = supply_limit(args.limits)
        if opamp.TT not in corners:
            raise spice.SpiceError(f"limits file {args.limits} has no corner {opamp.TT}, "
                                   "whose supply current the report quotes")
        sizing = opamp.size(gmid.load(args.tables))
        table = sweep(sizing, opamp.netlist(sizing), Path(args.runs).resolve(), corners)
    except (spice.SpiceError, opamp.SizingError, gmid.TableError, gmid.SweepError,
            resistor.ModelError) as error:
        print(f"bias corners: {error}", file=sys.stderr)
        return 1

    for row in table:
        print(f"{row[0]:20s} core {row[1]:7.3f} uA  supply {row[2]:6.1f} uA  "
              f"with R(T) {row[3]:7.3f} uA  {row[4]:6.1f} uA  sink {row[5]:.3f} V  mirror {row[6]:.3f} V")
    try:
        check(table, limit)
    except LimitError as error:
        print(f"bias corners: {error}; no report written", file=sys.stderr)
        return 1

    try:
        Path(args.out).write_text(document(table, "python3 -m apposedpairs.sizing.bias_corners", limit))
    except OSError as error:
        print(f"bias corners: cannot write {args.out}: {error.strerror}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
