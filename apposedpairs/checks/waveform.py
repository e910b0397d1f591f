# ------------------------------------------------------------------
# checks/waveform.py  Bench waveforms and transient step counts
# ------------------------------------------------------------------
import math
import re

import numpy

from apposedpairs import files

# "Transient timepoints = N", printed by ngspice's rusage tranpoints
TIMEPOINTS = re.compile(r"^\s*Transient timepoints\s*=\s*(\S+)\s*$")


class WaveformError(ValueError):
    """Bench output that cannot be read, or a transient over its step count."""


def read_columns(path, names, error=WaveformError, what="waveform"):
    """{name: array} from an ngspice wrdata file written with wr_vecnames and wr_singlescale.

    The header must hold exactly the names given, the first being the scale
    (time or frequency), which must rise from point to point.
    """
    text = files.read_text(path, what, error)
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines or tuple(lines[0].split()) != tuple(names):
        raise error(f"{what} {path} does not start with the columns {' '.join(names)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            values = []
        if len(values) != len(names) or not all(math.isfinite(value) for value in values):
            raise error(f"{what} {path}, line {number}: {line.strip()[:60]!r} is not "
                        f"{len(names)} numbers")
        rows.append(values)
    if len(rows) < 2:
        raise error(f"{what} {path} holds {len(rows)} points, too few")
    data = numpy.array(rows)
    if numpy.any(numpy.diff(data[:, 0]) <= 0):
        raise error(f"{what} {path}: its {names[0]} does not rise from point to point")
    return {name: data[:, column] for column, name in enumerate(names)}


def read_timepoints(path, count, cap, error=WaveformError):
    """The timepoints printed after each of count transients, refused when one is over cap.

    ngspice adds the timepoints of every transient since the last reset, so a
    bench without a reset between its transients is held to one cap in all.
    """
    text = files.read_text(path, "run log", error)
    points = []
    for number, line in enumerate(text.splitlines(), 1):
        match = TIMEPOINTS.match(line)
        if not match:
            continue
        try:
            points.append(int(match.group(1)))
        except ValueError:
            raise error(f"{path}, line {number}: transient timepoints {match.group(1)!r} "
                        "is not a count") from None
    if len(points) != count:
        raise error(f"{path} prints the timepoints of {len(points)} transients, not {count}; "
                    "each transient must be followed by rusage tranpoints")
    for index, value in enumerate(points, 1):
        if value > cap:
            raise error(f"{path}: transient {index} reached {value} timepoints, over its cap of {cap}")
    return points
