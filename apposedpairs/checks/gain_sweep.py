# ------------------------------------------------------------------
# checks/gain_sweep.py  Output swing and input range at 60 dB
# ------------------------------------------------------------------
import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

from apposedpairs.checks import waveform

GAIN_FLOOR_DB = 60.0

# The benches end their walks in 20 mV strides; a crossing is never
# interpolated over a wider gap than this.
BRACKET_MAX_V = 0.025

# The follower draws 77 to 156 uA at vcm over the corners, and less with
# OUT at a rail.  A point below this window has its bias core off and one
# above it has solved to a state outside the rails, so neither gain is
# the amplifier's.
SUPPLY_MIN_UA = 10.0
SUPPLY_MAX_UA = 1000.0

# Every working point of the walks read at least 4 dB over the corners of
# the sign-off run and both studies.  A false state outside the rails has
# read -345 dB while drawing a supply current inside the window above.
GAIN_MIN_DB = -40.0


class SweepError(ValueError):
    """A gain walk that cannot be read or judged."""


@dataclass(frozen=True)
class Walk:
    file: str
    column: str
    sense: int
    figure: str
    what: str

    @property
    def columns(self):
        return ("step", self.column, "gain_db", "supply_ua")


BENCHES = {
    "swing": (Walk("swing_up.txt", "out_v", 1, "vout_high_v", "output"),
              Walk("swing_down.txt", "out_v", -1, "vout_low_v", "output")),
    "icmr": (Walk("icmr.txt", "in_v", 1, "vcm_high_v", "input"),),
}


# ------------------------------------------------------------------
# Crossing of one walk
# ------------------------------------------------------------------

def crossing(level, gain_db, supply_ua, walk, where):
    """The level at which the gain first falls below the floor, walking away from the first point."""
    direction = "up" if walk.sense > 0 else "down"
    if gain_db[0] < GAIN_FLOOR_DB:
        raise SweepError(f"{where}: the gain is {gain_db[0]:.2f} dB at the first point "
                         f"({walk.what} {level[0]:.4f} V), already below {GAIN_FLOOR_DB:g} dB")
    moves = numpy.diff(level) * walk.sense
    if numpy.any(moves <= 0):
        index = int(numpy.argmax(moves <= 0)) + 1
        raise SweepError(f"{where}: the {walk.what} does not move {direction} at point {index} "
                         f"({level[index - 1]:.4f} V to {level[index]:.4f} V)")
    wrong = numpy.flatnonzero((supply_ua < SUPPLY_MIN_UA) | (supply_ua > SUPPLY_MAX_UA))
    if wrong.size:
        index = int(wrong[0])
        raise SweepError(f"{where}: the supply current is {supply_ua[index]:.4g} uA at point {index} "
                         f"({walk.what} {level[index]:.4f} V), outside {SUPPLY_MIN_UA:g} to "
                         f"{SUPPLY_MAX_UA:g} uA; the follower is not at a working point there")
    false = numpy.flatnonzero(gain_db < GAIN_MIN_DB)
    if false.size:
        index = int(false[0])
        raise SweepError(f"{where}: the gain is {gain_db[index]:.4g} dB at point {index} "
                         f"({walk.what} {level[index]:.4f} V), below {GAIN_MIN_DB:g} dB; the "
                         "follower is not at a working point there")
    below = numpy.flatnonzero(gain_db < GAIN_FLOOR_DB)
    if not below.size:
        raise SweepError(f"{where}: the gain never falls below {GAIN_FLOOR_DB:g} dB up to "
                         f"{walk.what} {level[-1]:.4f} V; the walk must reach the crossing")
    after = int(below[0])
    before = after - 1
    gap = abs(level[after] - level[before])
    if gap > BRACKET_MAX_V:
        raise SweepError(f"{where}: the gain crosses {GAIN_FLOOR_DB:g} dB between points "
                         f"{gap * 1e3:.1f} mV apart, more than {BRACKET_MAX_V * 1e3:g} mV")
    fraction = (gain_db[before] - GAIN_FLOOR_DB) / (gain_db[before] - gain_db[after])
    return float(level[before] + fraction * (level[after] - level[before]))


def read_walk(path, walk):
    columns = waveform.read_columns(path, walk.columns, SweepError, "gain walk")
    return columns[walk.column], columns["gain_db"], columns["supply_ua"]


def figures(bench, folder, where):
    """{figure: level} of every walk of a bench's run folder."""
    return {walk.figure: crossing(*read_walk(Path(folder) / walk.file, walk), walk, f"{where}, {walk.file}")
            for walk in BENCHES[bench]}


# ------------------------------------------------------------------
# Bench post
# ------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Highest and lowest levels with the gain above 60 dB.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("folder", nargs="?", help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("gain_sweep: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    where = os.environ.get("SIGNOFF_CORNER") or folder
    try:
        found = figures(args.bench, folder, where)
    except SweepError as error:
        print(f"gain_sweep: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
