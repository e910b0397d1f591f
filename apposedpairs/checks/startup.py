# ------------------------------------------------------------------
# checks/startup.py  Supply current settling after the power-up ramps
# ------------------------------------------------------------------
import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

from apposedpairs.checks import waveform

LOG_FILE = "run.log"
COLUMNS = ("time", "vdd_v", "supply_a")
BAND = 0.01

# a follower that draws less than this at the end of the run never started
SUPPLY_MIN_A = 10e-6

# The current must stay inside its band over the later half of the time
# after the ramp, so the value at the end of the run is taken as final.
HOLD_FRACTION = 0.5

# The largest counts over the 19 corners were 1269 on the 10 us ramp
# (ff_125_3v0) and 2997 on the 10 ms ramp (sf_125_3v6).
TIMEPOINTS_CAP = 5000


class StartupError(ValueError):
    """A power-up run that cannot be read or judged."""


@dataclass(frozen=True)
class Ramp:
    name: str
    seconds: float

    @property
    def file(self):
        return f"startup_{self.name}.txt"


RAMPS = (Ramp("10us", 10e-6), Ramp("10ms", 10e-3))


# ------------------------------------------------------------------
# Settling of one ramp
# ------------------------------------------------------------------

def check_ramp(time, vdd, ramp, where):
    """Refuse a run whose supply does not rise from zero to its final value over the ramp."""
    if time[0] > 0 or time[-1] <= ramp.seconds:
        raise StartupError(f"{where}: the run spans {time[0] * 1e6:g} to {time[-1] * 1e6:g} us, "
                           f"not from 0 to past the end of its {ramp.name} ramp")
    final = vdd[-1]
    if final <= 0 or abs(vdd[0]) > 0.01 * final:
        raise StartupError(f"{where}: VDD starts at {vdd[0]:.4g} V and ends at {final:.4g} V, "
                           "not a ramp up from zero")
    middle = numpy.interp(0.5 * ramp.seconds, time, vdd) / final
    end = numpy.interp(ramp.seconds, time, vdd) / final
    if not 0.45 <= middle <= 0.55 or end < 0.999:
        raise StartupError(f"{where}: VDD is {middle * 100:.1f} percent of final halfway through "
                           f"the {ramp.name} ramp and {end * 100:.1f} percent at its end; the "
                           "ramp is not the one named")


def settle_time(time, supply, ramp, where):
    """Seconds from the end of the ramp until the supply current stays within its band."""
    final = supply[-1]
    if final < SUPPLY_MIN_A:
        raise StartupError(f"{where}: the supply current at the end of the run is {final * 1e6:.4g} uA, "
                           f"below {SUPPLY_MIN_A * 1e6:g} uA; the bias never started")
    error = numpy.abs(supply - final) - BAND * final
    outside = numpy.flatnonzero(error > 0)
    if not outside.size:
        raise StartupError(f"{where}: the supply current never leaves its band, so the run did "
                           "not start from an unpowered follower")
    last = int(outside[-1])
    if last + 1 >= len(time):
        raise StartupError(f"{where}: the supply current is outside its band at the end of the run")

    # enters the band between the last sample outside and the next
    fraction = error[last] / (error[last] - error[last + 1])
    settled = time[last] + fraction * (time[last + 1] - time[last])

    hold = ramp.seconds + HOLD_FRACTION * (time[-1] - ramp.seconds)
    if settled > hold:
        raise StartupError(f"{where}: the supply current settles at {settled * 1e6:.4g} us, in the "
                           f"later half of the hold after the {ramp.name} ramp; it never settles "
                           "within the run")
    return max(0.0, settled - ramp.seconds)


def read_ramp(path, ramp, where):
    columns = waveform.read_columns(path, COLUMNS, StartupError, "power-up waveform")
    time, vdd, supply = (columns[name] for name in COLUMNS)
    check_ramp(time, vdd, ramp, where)
    return settle_time(time, supply, ramp, where)


def slower(settling):
    """The larger settling time of the ramps."""
    return max(settling.values())


def figures(folder, where):
    """Settling time of each ramp in seconds, after the run's step counts are checked."""
    folder = Path(folder)
    waveform.read_timepoints(folder / LOG_FILE, len(RAMPS), TIMEPOINTS_CAP, StartupError)
    return {ramp.name: read_ramp(folder / ramp.file, ramp, f"{where}, {ramp.file}") for ramp in RAMPS}


# ------------------------------------------------------------------
# Bench post
# ------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Settling of the supply current after power-up.")
    parser.add_argument("folder", nargs="?", help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("startup: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    where = os.environ.get("SIGNOFF_CORNER") or folder
    try:
        settle = slower(figures(folder, where))
    except StartupError as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    print(f"settle_us = {settle * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
