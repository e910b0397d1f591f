# ------------------------------------------------------------------
# sizing/macro.py  Two-stage op-amp macro model and phase budget
# ------------------------------------------------------------------
# Frequencies named ugb are in Hz; poles, zeros and wu are in rad/s;
# phases and losses are in degrees.
import argparse
import math
from dataclasses import dataclass, fields

import numpy
from scipy import optimize

LOSS_LIMIT = 30.0


def _positive(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{name} = {value!r} is not a number")
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} = {value!r} must be positive and finite")
    return float(value)


def _finite(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{name} = {value!r} is not a finite number")
    return float(value)


def from_db(gain_db):
    return 10 ** (gain_db / 20)


def to_db(gain):
    return 20 * math.log10(gain)


def _lag(wu, frequency):
    return math.degrees(math.atan(wu / frequency))


# ------------------------------------------------------------------
# Shared relations
# ------------------------------------------------------------------

def root(function, low, high, geometric=False):
    """x where function(x) changes sign, by Brent's method.

    The bounds may be given in either order.  geometric searches in
    log(x), for a span of several decades, and needs positive bounds.
    """
    low = _finite("low", low)
    high = _finite("high", high)
    if geometric:
        _positive("low", low)
        _positive("high", high)
    start, stop = (math.log(low), math.log(high)) if geometric else (low, high)

    # exp(log(x)) can miss x by a bit, which would lose a root on a bound
    def place(point):
        if point == start:
            return low
        if point == stop:
            return high
        return math.exp(point) if geometric else point

    def value(point):
        x = place(point)
        result = function(x)
        if isinstance(result, bool) or not isinstance(result, (int, float)) \
                or not math.isfinite(result):
            raise ValueError(f"the function is {result!r} at x = {x:g}, not a finite number")
        return result

    if value(start) * value(stop) > 0:
        raise ValueError(f"the function does not change sign between {low:g} and {high:g}")

    # A step in log(x) is a relative step in x, so the geometric search
    # sets an absolute tolerance.  A relative one would scale with |log(x)|.
    xtol, rtol = (1e-13, 4 * numpy.finfo(float).eps) if geometric else (1e-15, 1e-12)

    # brentq raises RuntimeError when it runs out of iterations.
    try:
        found = optimize.brentq(value, start, stop, xtol=xtol, rtol=rtol, maxiter=200)
    except RuntimeError:
        raise ValueError(f"no root found between {low:g} and {high:g} "
                         "within 200 iterations") from None
    return place(found)


def ugb_from(gm1, cc):
    """Unity-gain bandwidth in Hz of a Miller loop."""
    return _positive("gm1", gm1) / (2 * math.pi * _positive("cc", cc))


def dc_gain(gm1, r1, gm2, r2):
    """Loop gain at DC, in V/V."""
    return (_positive("gm1", gm1) * _positive("r1", r1)
            * _positive("gm2", gm2) * _positive("r2", r2))


def constant_gm_resistor(gm, m=4):
    """Rbias of a constant-gm core, from Gm = 2 (1 - 1/sqrt(m)) / Rbias."""
    _positive("gm", gm)
    if _positive("m", m) <= 1:
        raise ValueError(f"m = {m!r} must be above 1")
    return 2 * (1 - 1 / math.sqrt(m)) / gm


def bias_current(gm, gm_over_id):
    return _positive("gm", gm) / _positive("gm_over_id", gm_over_id)


# ------------------------------------------------------------------
# Reference route
# ------------------------------------------------------------------

@dataclass(frozen=True)
class ReferenceMacro:
    cc:         float
    ugb:        float
    ratio:      float
    c1:         float
    c2:         float
    gm1:        float
    gm2:        float
    rc:         float
    av1:        float
    av2:        float
    r1:         float
    r2:         float
    p1:         float
    p1_printed: float
    p2:         float
    p3:         float
    wc:         float
    pm:         float


def reference_route(cc, ugb, ratio, av1_db, av2_db, c1, c2, gm1=None):
    """The report's macro model, with Rc = 1/Gm2 and p2 = Gm2/C2.

    gm1 defaults to 2 pi UGB Cc.  When it is given, wc is gm1/Cc, the
    unity-gain frequency that gm1 really gives, rather than 2 pi UGB.
    """
    cc = _positive("cc", cc)
    ugb = _positive("ugb", ugb)
    ratio = _positive("ratio", ratio)
    c1 = _positive("c1", c1)
    c2 = _positive("c2", c2)
    av1 = from_db(_finite("av1_db", av1_db))
    av2 = from_db(_finite("av2_db", av2_db))
    gm1 = 2 * math.pi * ugb * cc if gm1 is None else _positive("gm1", gm1)

    gm2 = ratio * gm1
    rc = 1 / gm2
    r1 = av1 / gm1
    r2 = av2 / gm2

    # The report prints p1 as 1/(R2 C2), but its 106 krad/s is the
    # Miller pole, so both are kept.
    p1 = 1 / (r1 * gm2 * r2 * cc)
    p1_printed = 1 / (r2 * c2)
    p2 = gm2 / c2
    p3 = (1 / (rc * cc)) * (1 + cc / c1)

    wc = gm1 / cc
    pm = 90 - _lag(wc, p2) - _lag(wc, p3)
    return ReferenceMacro(cc, ugb, ratio, c1, c2, gm1, gm2, rc, av1, av2, r1, r2,
                          p1, p1_printed, p2, p3, wc, pm)


# ------------------------------------------------------------------
# Design model
# ------------------------------------------------------------------

def second_pole(gm2, cc, c1, c2):
    """Full p2, which falls to Gm2/C2 as C1 goes to zero."""
    gm2 = _positive("gm2", gm2)
    cc = _positive("cc", cc)
    c1 = _positive("c1", c1)
    c2 = _positive("c2", c2)
    return gm2 * cc / (c1 * c2 + cc * (c1 + c2))


def nulling_resistor(gm2, cc, c1, c2):
    """Rc that puts the left-half-plane zero on the full p2."""
    gm2 = _positive("gm2", gm2)
    cc = _positive("cc", cc)
    c1 = _positive("c1", c1)
    c2 = _positive("c2", c2)
    return (1 + (c1 + c2) / cc + c1 * c2 / cc ** 2) / gm2


def nulling_zero(gm2, cc, rc):
    """Zero of the Miller path, positive in the left half plane.

    A negative result is a right-half-plane zero, and Rc = 1/Gm2 gives
    infinity.
    """
    gm2 = _positive("gm2", gm2)
    cc = _positive("cc", cc)
    rc = _positive("rc", rc)
    excess = rc - 1 / gm2
    if excess == 0:
        return math.inf
    return 1 / (cc * excess)


def third_pole(rc, c1):
    return 1 / (_positive("rc", rc) * _positive("c1", c1))


def fold_pole(gm_fold, c_fold):
    return _positive("gm_fold", gm_fold) / _positive("c_fold", c_fold)


def mirror_pair(gm4, c_mirror):
    """Pole and zero of a simple current mirror, the zero an octave up."""
    pole = _positive("gm4", gm4) / _positive("c_mirror", c_mirror)
    return pole, 2 * pole


# ------------------------------------------------------------------
# Phase budget
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Losses:
    """Phase lost to each non-dominant term, in degrees; zeros give phase back."""

    p2:          float
    zero:        float
    p3:          float
    fold:        float
    pair_zero:   float
    mirror_pole: float
    mirror_zero: float

    @property
    def total(self):
        return sum(getattr(self, term.name) for term in fields(self))

    @property
    def margin(self):
        return 90 - self.total

    def worst(self):
        """Name and loss of the term that costs the most phase."""
        return max(((term.name, getattr(self, term.name)) for term in fields(self)),
                   key=lambda pair: pair[1])


def _positive_or_infinity(name, value):
    return value if value == math.inf else _positive(name, value)


def phase_losses(wu, p2, zero, p3, p_fold, p_mirror, z_mirror, z_pair=math.inf):
    """Loss of each term at wu; zero is signed as nulling_zero() returns it.

    z_pair is the input pair's right-half-plane zero, positive, or infinity.
    """
    wu = _positive("wu", wu)
    z_pair = _positive_or_infinity("z_pair", z_pair)
    p2 = _positive("p2", p2)
    p3 = _positive("p3", p3)
    p_fold = _positive("p_fold", p_fold)
    p_mirror = _positive("p_mirror", p_mirror)
    z_mirror = _positive("z_mirror", z_mirror)
    if isinstance(zero, bool) or not isinstance(zero, (int, float)) or math.isnan(zero) or zero == 0:
        raise ValueError(f"zero = {zero!r} must be a nonzero number or infinity")

    # atan is odd, so a right-half-plane zero (negative) adds lag here
    # with no separate case.
    return Losses(p2=_lag(wu, p2),
                  zero=-_lag(wu, zero),
                  p3=_lag(wu, p3),
                  fold=_lag(wu, p_fold),
                  pair_zero=_lag(wu, z_pair),
                  mirror_pole=_lag(wu, p_mirror),
                  mirror_zero=-_lag(wu, z_mirror))


def within_budget(losses, limit=LOSS_LIMIT):
    return losses.total <= limit


@dataclass(frozen=True)
class DesignMacro:
    wu:       float
    p2:       float
    rc:       float
    zero:     float
    p3:       float
    p_fold:   float
    p_mirror: float
    z_mirror: float
    z_pair:   float
    losses:   Losses


def crossover(gm1, cc, p2, zero, p3, p_fold, p_mirror, z_mirror, z_pair=math.inf):
    """Unity-gain frequency in rad/s with every non-dominant term's magnitude.

    A zero below p2 lifts the loop gain near the crossover, so the
    crossover lies above gm1/Cc; the mirror pair acts on half the signal.
    """
    z_pair = _positive_or_infinity("z_pair", z_pair)

    def gain(w):
        magnitude = gm1 / (w * cc)
        magnitude *= math.hypot(1, w / zero) if math.isfinite(zero) else 1
        magnitude *= math.hypot(1, w / z_pair)
        for pole in (p2, p3, p_fold):
            magnitude /= math.hypot(1, w / pole)
        mirror = complex(1, w / z_mirror) / complex(1, w / p_mirror)
        return magnitude * abs((1 + mirror) / 2)

    low, high = gm1 / cc / 100, gm1 / cc * 100
    if gain(low) < 1 or gain(high) > 1:
        raise ValueError("the loop gain does not cross unity within two decades of gm1/Cc")
    return root(lambda w: gain(w) - 1, low, high, geometric=True)


def design_model(gm1, gm2, cc, c1, c2, gm_fold, c_fold, gm4, c_mirror, rc=None, c_pair=None):
    """Poles, zeros and losses of the design; Rc defaults to the zero on p2.

    c_pair is the gate-to-drain feed of one input device (its overlap and
    -cdg), which puts a right-half-plane zero at gm1/c_pair; None leaves
    it out.
    """
    p2 = second_pole(gm2, cc, c1, c2)
    rc = nulling_resistor(gm2, cc, c1, c2) if rc is None else _positive("rc", rc)
    zero = nulling_zero(gm2, cc, rc)
    p3 = third_pole(rc, c1)
    p_fold = fold_pole(gm_fold, c_fold)
    p_mirror, z_mirror = mirror_pair(gm4, c_mirror)
    z_pair = math.inf if c_pair is None else _positive("gm1", gm1) / _positive("c_pair", c_pair)
    wu = crossover(_positive("gm1", gm1), _positive("cc", cc), p2, zero, p3, p_fold,
                   p_mirror, z_mirror, z_pair)
    losses = phase_losses(wu, p2, zero, p3, p_fold, p_mirror, z_mirror, z_pair)
    return DesignMacro(wu, p2, rc, zero, p3, p_fold, p_mirror, z_mirror, z_pair, losses)


# ------------------------------------------------------------------
# Reference study
# ------------------------------------------------------------------

# ECE 164 Project, pages 4 and 6.  The report does not state CL, so
# C2 is the project's own 2 pF load.
REFERENCE_INPUTS = {
    "cc":     1.6e-12,
    "ugb":    90e6,
    "ratio":  5,
    "av1_db": 52,
    "av2_db": 23,
    "c1":     100e-15,
    "c2":     2e-12,
}
REPORT_GM1 = 955.04e-6
REFERENCE_M = 4
REFERENCE_GM_OVER_ID = 10

# figure, unit, scale, report's value or None
REFERENCE_ROWS = [
    ("UGB from gm1",            "MHz",     1e-6,  90),
    ("gm1",                     "uS",      1e6,   955.04),
    ("Gm2",                     "mS",      1e3,   4.775),
    ("Rc = 1/Gm2",              "ohm",     1,     209.41),
    ("R1",                      "kohm",    1e-3,  417),
    ("R2",                      "kohm",    1e-3,  2.96),
    ("p1, 1/(R1 Gm2 R2 Cc)",    "krad/s",  1e-3,  106),
    ("p1, 1/(R2 C2)",           "krad/s",  1e-3,  106),
    ("p2 = Gm2/C2",             "Grad/s",  1e-9,  2.116),
    ("p3",                      "Grad/s",  1e-9,  50.7),
    ("PM",                      "deg",     1,     75.29),
    ("Loop gain",               "dB",      1,     None),
    ("Rbias, m = 4",            "kohm",    1e-3,  1.05),
    ("Bias current, gm/ID 10",  "uA",      1e6,   91),
    ("Full p2",                 "Grad/s",  1e-9,  None),
    ("Rc, zero on full p2",     "ohm",     1,     None),
    ("p3 = 1/(Rc C1)",          "Grad/s",  1e-9,  None),
    ("PM, p2, zero and p3",     "deg",     1,     None),
]


def reference_figures(gm1=None):
    """Every figure of the reference study, from one gm1, in SI units."""
    route = reference_route(**REFERENCE_INPUTS, gm1=gm1)
    cc, c1, c2 = route.cc, route.c1, route.c2
    p2_full = second_pole(route.gm2, cc, c1, c2)
    rc_full = nulling_resistor(route.gm2, cc, c1, c2)
    zero = nulling_zero(route.gm2, cc, rc_full)
    p3_full = third_pole(rc_full, c1)
    pm_full = 90 - _lag(route.wc, p2_full) + _lag(route.wc, zero) - _lag(route.wc, p3_full)
    rbias = constant_gm_resistor(route.gm1, REFERENCE_M)
    values = [
        ugb_from(route.gm1, cc),
        route.gm1,
        route.gm2,
        route.rc,
        route.r1,
        route.r2,
        route.p1,
        route.p1_printed,
        route.p2,
        route.p3,
        route.pm,
        to_db(dc_gain(route.gm1, route.r1, route.gm2, route.r2)),
        rbias,
        bias_current(route.gm1, REFERENCE_GM_OVER_ID),
        p2_full,
        rc_full,
        p3_full,
        pm_full,
    ]
    return dict(zip((row[0] for row in REFERENCE_ROWS), values))


def _number(value):
    if value is None:
        return "not given"
    return f"{value:.5g}" if abs(value) < 1e4 else f"{value:.0f}"


def reference_table():
    recomputed = reference_figures()
    reported = reference_figures(REPORT_GM1)
    header = ("Figure", "Unit", "Report", "From 955.04 uS", "From 2 pi 90 MHz 1.6 pF")
    rows = [header]
    for name, unit, scale, report in REFERENCE_ROWS:
        rows.append((name, unit, _number(report),
                     _number(reported[name] * scale), _number(recomputed[name] * scale)))
    widths = [max(len(row[column]) for row in rows) for column in range(len(header))]
    lines = ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    lines.insert(1, "  ".join("-" * width for width in widths))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m apposedpairs.sizing.macro",
                                     description="Macro model of the two-stage op-amp")
    parser.add_argument("--reference", action="store_true",
                        help="print the reference study table (ECE 164 Project, pages 4 to 6)")
    args = parser.parse_args(argv)
    if not args.reference:
        parser.print_help()
        return 2
    print(reference_table())
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
