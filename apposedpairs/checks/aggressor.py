# ------------------------------------------------------------------
# checks/aggressor.py  Output and rail disturbance from the inverter bank
# ------------------------------------------------------------------
import argparse
import math
import os
import sys
from pathlib import Path

import numpy

from apposedpairs.checks import waveform

DATA_FILE = "aggressor.txt"
LOG_FILE = "run.log"
COLUMNS = ("time", "v(out)", "v(vdd)")

# ------------------------------------------------------------------
# Window
# ------------------------------------------------------------------

# The rail's ring decays with 2 L / R = 4 ns, five times in a period, and
# the follower's loop with 1 / (2 pi UGB) = 7 ns, so the first period is
# skipped and the next two, to the end of the 60 ns run, are read.
PERIOD = 20e-9
WINDOW_START = 20e-9
WINDOW_END = 60e-9
WINDOW_PERIODS = round((WINDOW_END - WINDOW_START) / PERIOD)

# The two periods of the window must repeat each other to within this
# fraction, or the run has not reached its periodic steady state.  The
# first period, from the operating point, differs from the next by 0.7 %.
STEADY_TOLERANCE = 0.001

# A bank that switches puts tens of mV on the rail; below this it did not.
VDD_PP_MIN_MV = 5.0

# The transient reached 644 or 645 timepoints at each of the 19 corners.
TIMEPOINT_CAP = 1200


class AggressorError(ValueError):
    """Bench output that cannot give the disturbance figures."""


# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------

def peak_to_peak(time, values, start, end):
    inside = (time >= start) & (time <= end)
    if numpy.count_nonzero(inside) < 2:
        raise AggressorError(f"the run holds {numpy.count_nonzero(inside)} points from "
                             f"{start * 1e9:g} to {end * 1e9:g} ns, too few")
    chosen = values[inside]
    return float(chosen.max() - chosen.min())


def disturbance(time, out, vdd):
    """(vout_pp_mv, vdd_pp_mv) over the window, refused outside steady state."""
    if time[0] > WINDOW_START or time[-1] < WINDOW_END:
        raise AggressorError(f"the run spans {time[0] * 1e9:g} to {time[-1] * 1e9:g} ns, which does "
                             f"not hold the window from {WINDOW_START * 1e9:g} to {WINDOW_END * 1e9:g} ns")

    vout_pp, vdd_pp = (peak_to_peak(time, values, WINDOW_START, WINDOW_END) * 1e3
                       for values in (out, vdd))
    if vdd_pp < VDD_PP_MIN_MV:
        raise AggressorError(f"the rail swings {vdd_pp:.4g} mV, below {VDD_PP_MIN_MV:g} mV; "
                             "the inverter bank did not switch")

    bounds = [WINDOW_START + index * PERIOD for index in range(WINDOW_PERIODS)] + [WINDOW_END]
    for name, values in (("OUT", out), ("VDD", vdd)):
        periods = [peak_to_peak(time, values, start, end) for start, end in zip(bounds, bounds[1:])]
        if max(periods) - min(periods) > STEADY_TOLERANCE * max(periods):
            swings = ", ".join(f"{swing * 1e3:.5g}" for swing in periods)
            raise AggressorError(f"{name} swings {swings} mV in the periods of the window, more than "
                                 f"{STEADY_TOLERANCE:.1%} apart; it has not reached its steady state")
    return vout_pp, vdd_pp


# ------------------------------------------------------------------
# Hand figure of the rail
# ------------------------------------------------------------------

def rail_ripple_mv(vdd, count=32, load=100e-15, edge=1e-9, inductance=1e-9,
                   resistance=0.5, decoupling=200e-12):
    """Peak-to-peak rail ripple of the supply tank driven by the bank's charging current.

    On a falling input every inverter draws load x vdd from the rail as a
    triangle of current as long as the input and output edges together
    (two edges).  The rail's response is that triangle convolved with the
    impulse response of L and R in series, shunted by the decoupling.
    """
    charge = count * load * vdd
    base = 2 * edge
    alpha = resistance / (2 * inductance)
    omega = math.sqrt(1 / (inductance * decoupling) - alpha ** 2)

    step = min(base / 400, 2 * math.pi / omega / 200)
    time = numpy.arange(0, base + 12 * inductance / resistance, step)
    impulse = -numpy.exp(-alpha * time) * (numpy.cos(omega * time)
                                           + alpha / omega * numpy.sin(omega * time)) / decoupling
    pulse = time[time <= base]
    current = numpy.interp(pulse, [0, base / 2, base], [0, 2 * charge / base, 0])

    # trapezoidal sum: the newest sample weighs half
    rail = numpy.convolve(current, impulse)[:len(time)]
    rail[:len(pulse)] -= current * impulse[0] / 2
    rail *= step
    return float(rail.max() - rail.min()) * 1e3


# ------------------------------------------------------------------
# Bench post
# ------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Peak-to-peak of OUT and VDD under the inverter bank.")
    parser.add_argument("folder", nargs="?", help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("aggressor: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    folder = Path(folder)
    try:
        waveform.read_timepoints(folder / LOG_FILE, 1, TIMEPOINT_CAP, AggressorError)
        columns = waveform.read_columns(folder / DATA_FILE, COLUMNS, AggressorError,
                                        "aggressor waveform")
        vout_pp, vdd_pp = disturbance(*(columns[name] for name in COLUMNS))
    except AggressorError as error:
        print(f"aggressor: {error}", file=sys.stderr)
        return 1
    print(f"vout_pp_mv = {vout_pp:.6g}")
    print(f"vdd_pp_mv = {vdd_pp:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
