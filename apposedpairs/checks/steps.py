# ------------------------------------------------------------------
# checks/steps.py  Input-step and load-step figures of the follower
# ------------------------------------------------------------------
import argparse
import os
import sys
from dataclasses import dataclass

import numpy

from apposedpairs import files
from apposedpairs.checks import waveform

LOG_FILE = "run.log"
STEP_FILE = "step.txt"
STEP_COLUMNS = ("time", "v(inp)", "v(out)")
LOAD_FILE = "load.txt"
LOAD_COLUMNS = ("time", "i(vsense)", "v(out)")

# ------------------------------------------------------------------
# What the benches must apply
# ------------------------------------------------------------------

STEP_V = 0.5
STEP_TOLERANCE = 0.01
LOAD_A = 20e-6
LOAD_TOLERANCE = 0.01

# A follower's output moves by its input's step within its offset; more than
# this fraction away, the run did not step the loop it claims to measure.
SWING_TOLERANCE = 0.05

# An edge starts where its stimulus has left the previous level by this
# fraction of the step, about 10 ps into a 1 ns pwl edge.
START_FRACTION = 0.01

SLEW_LOW = 0.2
SLEW_HIGH = 0.8
SETTLE_FRACTION = 0.01
RECOVER_BAND_V = 1e-3

# Every edge must leave this much of its window inside its band, so that the
# final value it is judged against is a settled one.
QUIET_S = 250e-9

# Transient timepoints, 1.9 times the 2120 of every corner
STEP_CAP = 4000
LOAD_CAP = 4000


class StepError(ValueError):
    """A step or load-step run that cannot be read or did not exercise the follower."""


@dataclass(frozen=True)
class Edge:
    """An edge of the stimulus: its last sample at rest, its start and the end of its window."""
    rising: bool
    rest: float
    start: float
    end: float
    before: float
    after: float


@dataclass(frozen=True)
class StepEdge:
    name: str
    slew_vus: float
    settle_ns: float


@dataclass(frozen=True)
class LoadEdge:
    name: str
    droop_mv: float
    recover_ns: float


# ------------------------------------------------------------------
# Edges of the stimulus
# ------------------------------------------------------------------

def crossing(time, values, level, start=0):
    """Time of the first crossing of level at or after index start, linearly interpolated."""
    sign = numpy.sign(values[start:] - level)
    if sign[0] == 0:
        return float(time[start])
    change = numpy.flatnonzero(sign[1:] != sign[0])
    if len(change) == 0:
        return None
    index = start + int(change[0])
    low, high = values[index], values[index + 1]
    return float(time[index] + (level - low) / (high - low) * (time[index + 1] - time[index]))


def edges(time, stimulus, size, tolerance, what, unit, symbol):
    """The rising and then the falling edge of a stimulus of two levels, with their windows."""
    low, high = float(numpy.min(stimulus)), float(numpy.max(stimulus))
    if abs(high - low - size) > tolerance * size:
        raise StepError(f"{what} spans {(high - low) / unit:.4g} {symbol}, not a step of "
                        f"{size / unit:.4g} {symbol}")
    middle = (low + high) / 2
    above = stimulus > middle
    changes = numpy.flatnonzero(above[:-1] != above[1:])
    if len(changes) != 2 or above[0] or not above[changes[0] + 1]:
        raise StepError(f"{what} crosses its middle {len(changes)} times; the run must rise once "
                        "and then fall once")
    rests, starts = [], []
    for index, rising in zip(changes, (True, False)):
        level = low if rising else high
        previous = stimulus[:index + 1]
        resting = numpy.flatnonzero(numpy.abs(previous - level) <= START_FRACTION * size / 2)
        if len(resting) == 0:
            raise StepError(f"{what} never rests at its {'low' if rising else 'high'} level "
                            f"before its {'rising' if rising else 'falling'} edge")
        rests.append(int(resting[-1]))
        target = level + (START_FRACTION if rising else -START_FRACTION) * size
        starts.append(crossing(time, stimulus, target, rests[-1]))
    # each window ends where the stimulus last rests before the next edge
    ends = [float(time[rests[1]]), float(time[-1])]
    return [Edge(rising, float(time[rest]), start, end, *((low, high) if rising else (high, low)))
            for rising, rest, start, end in zip((True, False), rests, starts, ends)]


def window(time, values, edge):
    """Samples of one edge's window, from the last sample at rest before it to its end."""
    inside = (time >= edge.rest) & (time <= edge.end)
    return time[inside], values[inside]


def last_exit(times, values, final, band):
    """The time after which values stay within band of final, or None if they never leave it."""
    outside = numpy.flatnonzero(numpy.abs(values - final) > band)
    if len(outside) == 0:
        return None
    index = int(outside[-1])
    if index + 1 == len(values):
        return float(times[-1])
    level = final + band if values[index] > final else final - band
    low, high = values[index], values[index + 1]
    return float(times[index] + (level - low) / (high - low) * (times[index + 1] - times[index]))


def settled_in_time(edge, moment, name):
    if moment > edge.end - QUIET_S:
        raise StepError(f"the output is still outside its band on the {name} "
                        f"{(edge.end - moment) * 1e9:.0f} ns before its window ends; "
                        "it never settles")


# ------------------------------------------------------------------
# Input step: slew rate and settling
# ------------------------------------------------------------------

def step_edge(time, output, edge):
    name = "rising edge" if edge.rising else "falling edge"
    times, values = window(time, output, edge)
    initial, final = float(values[0]), float(values[-1])
    swing = final - initial
    step = edge.after - edge.before
    if abs(swing - step) > SWING_TOLERANCE * abs(step):
        raise StepError(f"the output moved {swing:+.4g} V on the {name} of a "
                        f"{step:+.4g} V input step; the follower did not follow")
    low = crossing(times, values, initial + SLEW_LOW * swing)
    high = crossing(times, values, initial + SLEW_HIGH * swing)
    if low is None or high is None or high <= low:
        raise StepError(f"the output of the {name} does not cross {SLEW_LOW:.0%} and "
                        f"then {SLEW_HIGH:.0%} of its swing")
    slew = (SLEW_HIGH - SLEW_LOW) * abs(swing) / (high - low) / 1e6
    settled = last_exit(times, values, final, SETTLE_FRACTION * abs(step))
    if settled is None:
        raise StepError(f"the output of the {name} never leaves its settling band")
    settled_in_time(edge, settled, name)
    return StepEdge(name.split()[0], slew, (settled - edge.start) * 1e9)


def step_figures(columns):
    time, stimulus, output = (columns[name] for name in STEP_COLUMNS)
    found = edges(time, stimulus, STEP_V, STEP_TOLERANCE, "the input", 1.0, "V")
    return [step_edge(time, output, edge) for edge in found]


def slower_and_later(edges_found):
    """The least slew rate and the longest settling time over the edges."""
    return (min(edge.slew_vus for edge in edges_found),
            max(edge.settle_ns for edge in edges_found))


# ------------------------------------------------------------------
# Load step: droop and recovery
# ------------------------------------------------------------------

def load_edge(time, output, edge):
    name = "applied load" if edge.rising else "removed load"
    times, values = window(time, output, edge)
    initial, final = float(values[0]), float(values[-1])
    excursion = values - initial
    index = int(numpy.argmax(numpy.abs(excursion)))
    droop = float(excursion[index])
    # a load applied pulls OUT down, a load removed lets it rise
    if (droop > 0) == edge.rising:
        raise StepError(f"the output's largest excursion on the {name} is {droop * 1e3:+.4g} mV, "
                        "in the wrong sense")
    settled = last_exit(times, values, final, RECOVER_BAND_V)
    if settled is None:
        raise StepError(f"the output never leaves {RECOVER_BAND_V * 1e3:g} mV of its final value "
                        f"on the {name}; the step did not load it")
    settled_in_time(edge, settled, name)
    return LoadEdge(name.split()[0], abs(droop) * 1e3,
                    (settled - edge.start) * 1e9)


def load_figures(columns):
    time, current, output = (columns[name] for name in LOAD_COLUMNS)
    if abs(float(current[0])) > LOAD_TOLERANCE * LOAD_A:
        raise StepError(f"the load draws {current[0] * 1e6:.4g} uA before its step, not 0")
    found = edges(time, current, LOAD_A, LOAD_TOLERANCE, "the load current", 1e-6, "uA")
    return [load_edge(time, output, edge) for edge in found]


def worse_load(edges_found):
    """The largest droop and the longest recovery over the edges."""
    return (max(edge.droop_mv for edge in edges_found),
            max(edge.recover_ns for edge in edges_found))


# ------------------------------------------------------------------
# Bench posts
# ------------------------------------------------------------------

BENCHES = {
    "tran": (STEP_FILE, STEP_COLUMNS, STEP_CAP, "step waveform"),
    "loadstep": (LOAD_FILE, LOAD_COLUMNS, LOAD_CAP, "load-step waveform"),
}


def figures(bench, data, log):
    """The printed figures of a bench from its wrdata file and run log."""
    _, columns, cap, what = BENCHES[bench]
    waveform.read_timepoints(log, 1, cap, StepError)
    table = waveform.read_columns(data, columns, StepError, what)
    if bench == "tran":
        slew, settle = slower_and_later(step_figures(table))
        return {"slew_vus": slew, "settle_ns": settle}
    droop, recover = worse_load(load_figures(table))
    return {"droop_mv": droop, "recover_ns": recover}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Slew, settling, droop and recovery of the "
                                                 "follower.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--data", help="wrdata file (default: the bench's file in $SIGNOFF_DIR)")
    parser.add_argument("--log", help=f"ngspice output (default $SIGNOFF_DIR/{LOG_FILE})")
    args = parser.parse_args(argv)
    data = files.run_file(args.data, BENCHES[args.bench][0])
    log = files.run_file(args.log, LOG_FILE)
    if data is None or log is None:
        print("steps: no waveform or run log given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    where = os.environ.get("SIGNOFF_CORNER") or str(data)
    try:
        found = figures(args.bench, data, log)
    except StepError as error:
        print(f"steps: {args.bench} at {where}: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
