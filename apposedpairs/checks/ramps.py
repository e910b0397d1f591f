# ------------------------------------------------------------------
# checks/ramps.py  Worse of the two power-up ramps
# ------------------------------------------------------------------
import argparse
import math
import re
import sys

from apposedpairs import files
from apposedpairs.checks import waveform

RAMPS = ("10us", "10ms")
LOG_FILE = "run.log"
FIGURE = re.compile(r"^\s*(iq|vos)_(\w+?)_(ua|mv)\s*=\s*(\S+)\s*$")
UNITS = {"iq": "ua", "vos": "mv"}

# each ramp is a transient of its own after the reset; the 10 ms ramp at
# sf_125_3v0 took the most, 3716
TIMEPOINT_CAP = 6000


class RampError(ValueError):
    """A run log whose ramp figures are missing, repeated or garbled."""


def read_figures(path):
    """{(quantity, ramp): value} for the supply current and offset of each ramp."""
    text = files.read_text(path, "run log", RampError)
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = FIGURE.match(line)
        if not match:
            continue
        quantity, ramp, unit, word = match.groups()
        if ramp not in RAMPS or unit != UNITS[quantity]:
            continue
        try:
            value = float(word)
        except ValueError:
            raise RampError(f"{path}, line {number}: {quantity}_{ramp}_{unit} is {word!r}, "
                            "not a number") from None
        if not math.isfinite(value):
            raise RampError(f"{path}, line {number}: {quantity}_{ramp}_{unit} is {word}")
        key = (quantity, ramp)
        if key in found:
            raise RampError(f"{path} prints {quantity}_{ramp}_{unit} twice")
        found[key] = value
    missing = [f"{quantity}_{ramp}_{UNITS[quantity]}" for quantity in UNITS for ramp in RAMPS
               if (quantity, ramp) not in found]
    if missing:
        raise RampError(f"{path} prints no {', '.join(missing)}")
    for ramp in RAMPS:
        if found["iq", ramp] < 0:
            raise RampError(f"{path}: the supply current after the {ramp} ramp is "
                            f"{found['iq', ramp]:g} uA, flowing back into the supply")
    return found


def worse(figures):
    """The larger supply current and the offset of larger magnitude, the first ramp's on a tie."""
    iq = max(figures["iq", ramp] for ramp in RAMPS)
    vos = max((figures["vos", ramp] for ramp in RAMPS), key=abs)
    return iq, vos


def main(argv=None):
    parser = argparse.ArgumentParser(description="Supply current and offset, the worse of two ramps.")
    parser.add_argument("log", nargs="?", help=f"ngspice output (default $SIGNOFF_DIR/{LOG_FILE})")
    args = parser.parse_args(argv)
    path = files.run_file(args.log, LOG_FILE)
    if path is None:
        print("ramps: no run log given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        iq, vos = worse(read_figures(path))
        waveform.read_timepoints(path, len(RAMPS), TIMEPOINT_CAP, RampError)
    except RampError as error:
        print(f"ramps: {error}", file=sys.stderr)
        return 1
    print(f"iq_ua = {iq:.6g}")
    print(f"vos_mv = {vos:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
