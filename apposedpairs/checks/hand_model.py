# ------------------------------------------------------------------
# checks/hand_model.py  Hand-model figures against ngspice
# ------------------------------------------------------------------
import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

from apposedpairs.checks import allowance
from apposedpairs.sizing import gmid, opamp, spice

CORNERS = (opamp.TT, opamp.FAST)
SAMPLES = 80
PFET_PARAMETER = "msky130_fd_pr__pfet_g5v0d10v5"

# figure, tolerance, kind: "rel" as a fraction of the simulated value, "abs" in its unit
TOLERANCES = {
    "ib_ua":     (0.10, "rel"),
    "gm1_us":    (0.10, "rel"),
    "p2_mhz":    (0.30, "rel"),
    "ugb_mhz":   (0.20, "rel"),
    "pm_deg":    (10.0, "abs"),
    "ugb_wired_mhz": (0.20, "rel"),
    "pm_wired_deg":  (10.0, "abs"),
    "offset_mv": (0.40, "rel"),
}

LOOP = """* hand_model  loop gain of the follower, broken for AC by L1 and C1
{header}
{netlist}
""" + allowance.FOLLOWER + """.control
op
let ib_ua = @m.x1.xbias.xmb1_1.{pfet}[id] * {core_fingers} * 1e6
let gm1_us = @m.x1.xm3a_1.{pfet}[gm] * {pair_fingers} * 1e6
print ib_ua gm1_us
ac dec 40 0.1 1g
let mag = db(v(out))
let phase = 180 / pi * cph(v(out))
meas ac phase_low find phase at=0.1
meas ac ugb when mag=0
meas ac phase_u find phase when mag=0
let ugb_mhz = ugb / 1e6
let pm_deg = 180 + phase_u
print phase_low ugb_mhz pm_deg
.endc
.end
"""

# Rc is replaced by 1/Gm2, which sends the Miller zero to infinity, so the
# transimpedance from o1 shows p1 and p2 alone.
SECOND_POLE = """* hand_model  second pole from the transimpedance of the second stage
{header}
{netlist}
Vdd VDD 0 {{vdd}}
Vss VSS 0 0
Vin INP 0 dc {{vcm}}
X1 VDD VSS INP INN OUT O1 opamp
L1 OUT INN 1G
C1 INN 0 1
CL OUT 0 {{cl}}
Iin 0 O1 dc 0 ac 1
.control
ac dec 100 0.01 10g
let phase = 180 / pi * cph(v(out))
meas ac phase_low find phase at=0.01
let lag = phase_low - phase
meas ac p2 when lag=135
let p2_mhz = p2 / 1e6
print phase_low p2_mhz
.endc
.end
"""

OFFSET = """* hand_model  follower offset after a 10 us VDD ramp, one mismatch sample
{header}
{netlist}
Vdd VDD 0 pwl(0 0 10u {{vdd}})
Vss VSS 0 0
Vin INP 0 dc {{vcm}}
X1 VDD VSS INP OUT OUT opamp
CL OUT 0 {{cl}}
.control
tran 20n 40u
meas tran vout find v(out) at=39u
let offset_mv = (vout - {vcm}) * 1e3
print offset_mv
.endc
.end
"""


class ComparisonError(RuntimeError):
    pass


@dataclass(frozen=True)
class Row:
    figure: str
    hand: float
    simulated: float
    tolerance: float
    kind: str

    @property
    def error(self):
        if self.kind == "abs":
            return self.hand - self.simulated
        return (self.hand - self.simulated) / self.simulated

    @property
    def passed(self):
        return abs(self.error) <= self.tolerance


def compare(figure, hand, simulated):
    """One figure against its tolerance; a missing or non-positive simulation fails."""
    base = figure.split(".")[-1]
    if base not in TOLERANCES:
        raise ComparisonError(f"no tolerance for figure {figure}")
    tolerance, kind = TOLERANCES[base]
    if simulated is None:
        raise ComparisonError(f"{figure} was not simulated")
    if kind == "rel" and simulated <= 0:
        raise ComparisonError(f"{figure} simulated as {simulated:g}, not a positive value")
    return Row(figure, hand, simulated, tolerance, kind)


def _second_pole_netlist(text, rc):
    text, ports = re.subn(r"^\.subckt opamp VDD VSS INP INN OUT$", ".subckt opamp VDD VSS INP INN OUT o1",
                          text, flags=re.M)
    if ports != 1:
        raise ComparisonError("the netlist has no single .subckt opamp VDD VSS INP INN OUT line")
    text, count = re.subn(r"^XRc o1 cm .*$", f"RRc o1 cm {rc:.6g}", text, flags=re.M)
    if count != 1:
        raise ComparisonError("the netlist has no single Rc to replace")
    return text


def check_corners(corners, path):
    """The hand model's corners must be in the limits file as the sizing assumes them."""
    for name in CORNERS:
        if name not in corners:
            raise ComparisonError(f"limits file {path} has no corner {name}, at which the hand "
                                  "model is compared")
        corner = corners[name]
        process, temp = gmid.CORNERS[name]
        res = opamp.CORNER_RES[name][0]
        found = (corner["process"], corner["temp"], corner.get("res", "typ"))
        if found != (process, temp, res):
            raise ComparisonError(f"corner {name} of {path} gives process {found[0]}, temp {found[1]:g} "
                                  f"and res {found[2]}; the sizing assumes {process}, {temp:g} and {res}")


def check_samples(samples):
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 2:
        raise ComparisonError(f"--samples = {samples!r}; the offset sigma needs at least 2 samples")
    return samples


def progress(done, total, name):
    print(f"hand model: {done} of {total} runs done ({name})", flush=True)


def simulate(sizing, netlist_text, out, samples=SAMPLES, limits=spice.LIMITS):
    check_samples(samples)
    corners = spice.corners(limits)
    check_corners(corners, limits)
    devices = sizing.devices
    fill = {"pfet": PFET_PARAMETER, "core_fingers": devices["MB1"].fingers,
            "pair_fingers": devices["M3"].fingers}
    jobs, labels = [], []
    for name in CORNERS:
        corner = corners[name]
        head = spice.header(corner)
        gm2 = sizing.figures[f"model_{name}"]["gm"]["M9"]
        jobs.append((LOOP.format(header=head, netlist=netlist_text, **fill), out / f"loop_{name}"))
        labels.append(("loop", name))
        wired = allowance.variant(netlist_text, corner, "wired", opamp.WIRING)
        jobs.append((LOOP.format(header=head, netlist=wired, **fill), out / f"wired_{name}"))
        labels.append(("wired", name))
        jobs.append((SECOND_POLE.format(header=head, netlist=_second_pole_netlist(netlist_text, 1 / gm2)),
                     out / f"p2_{name}"))
        labels.append(("p2", name))
    typical = corners[opamp.TT]
    vcm = typical.get("params", {}).get("vcm", 1.0)
    for seed in range(1, samples + 1):
        jobs.append((OFFSET.format(header=spice.header(typical, seed), netlist=netlist_text, vcm=vcm),
                     out / f"offset_{seed}"))
        labels.append(("offset", seed))
    results = spice.run_many(jobs, progress=progress)

    simulated, offsets = {}, []
    for (kind, key), figures in zip(labels, results):
        if kind in ("loop", "wired"):
            where = f"loop at {key}" + (" with the allowance" if kind == "wired" else "")
            spice.need(figures, ("ib_ua", "gm1_us", "phase_low", "ugb_mhz", "pm_deg"), where)
            if abs(figures["phase_low"]) > 5:
                raise ComparisonError(f"{where} starts at {figures['phase_low']:.1f} deg, "
                                      "not near 0; the probe has the wrong sense")
            if kind == "wired":
                simulated[f"{key}.ugb_wired_mhz"] = figures["ugb_mhz"]
                simulated[f"{key}.pm_wired_deg"] = figures["pm_deg"]
                continue
            if key == opamp.TT:
                simulated["ib_ua"] = figures["ib_ua"]
            for name in ("gm1_us", "ugb_mhz", "pm_deg"):
                simulated[f"{key}.{name}"] = figures[name]
        elif kind == "p2":
            spice.need(figures, ("p2_mhz",), f"second pole at {key}")
            simulated[f"{key}.p2_mhz"] = figures["p2_mhz"]
        else:
            spice.need(figures, ("offset_mv",), f"offset sample {key}")
            offsets.append(figures["offset_mv"])
    simulated["offset_mv"] = float(numpy.std(offsets, ddof=1))
    return simulated


def rows(hand, simulated):
    missing = sorted(set(hand) - set(simulated))
    if missing:
        raise ComparisonError(f"not simulated: {', '.join(missing)}")
    return [compare(figure, hand[figure], simulated[figure]) for figure in sorted(hand)]


def report(table):
    lines = [f"{'figure':24s} {'hand':>10s} {'ngspice':>10s} {'error':>9s} {'limit':>7s}  verdict"]
    for row in table:
        error = f"{row.error:+.2f}" if row.kind == "abs" else f"{row.error * 100:+.1f}%"
        limit = f"{row.tolerance:g}" if row.kind == "abs" else f"{row.tolerance * 100:g}%"
        lines.append(f"{row.figure:24s} {row.hand:10.4g} {row.simulated:10.4g} {error:>9s} "
                     f"{limit:>7s}  {'pass' if row.passed else 'FAIL'}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the sizing's hand model with ngspice.")
    parser.add_argument("--tables", default="build/gmid")
    parser.add_argument("--out", default="build/hand_model")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--limits", default=str(spice.LIMITS))
    args = parser.parse_args(argv)
    try:
        check_samples(args.samples)
        check_corners(spice.corners(args.limits), args.limits)
        sizing = opamp.size(gmid.load(args.tables))
        simulated = simulate(sizing, opamp.netlist(sizing), Path(args.out).resolve(), args.samples,
                             args.limits)
        table = rows(opamp.hand_figures(sizing), simulated)
    except (ValueError, ComparisonError, spice.SpiceError, gmid.SweepError) as error:
        print(f"hand model: {error}", file=sys.stderr)
        return 1
    text = report(table)
    try:
        Path(args.out, "report.txt").write_text(text + "\n")
    except OSError as error:
        print(f"hand model: cannot write {Path(args.out, 'report.txt')}: {error.strerror}",
              file=sys.stderr)
        return 1
    print(text)
    failed = [row.figure for row in table if not row.passed]
    if failed:
        print(f"hand model: {len(failed)} figures outside their tolerance: {', '.join(failed)}")
        return 1
    print(f"hand model: {len(table)} figures within their tolerances")
    return 0


if __name__ == "__main__":
    sys.exit(main())
