# ------------------------------------------------------------------
# checks/cmrr.py  Common-mode rejection of the op-amp
# ------------------------------------------------------------------
import argparse
import math
import os
import sys
from dataclasses import dataclass

import numpy

from apposedpairs import files
from apposedpairs.checks.waveform import read_columns

CMRR_FILE = "cmrr.txt"
COLUMNS = ("frequency", "adm", "acm", "inn_dm", "inn_cm")
FREQUENCY = 10e3

# The open loop reads 1250 to 2220 at 10 kHz over the corners.  A loop
# left closed reads about 1, so a differential gain below 100 is a
# broken set-up.
ADM_MIN = 100.0

# INN must sit at AC ground while INP alone is driven, and follow the
# drive when both are.
INN_DM_MAX = 1e-3
INN_CM_ERROR_MAX = 1e-3


class CmrrError(ValueError):
    """CMRR data that cannot be read or judged."""


@dataclass(frozen=True)
class Cmrr:
    cmrr_db: float
    adm_db: float
    acm_db: float


def read_cmrr(path):
    columns = read_columns(path, COLUMNS, CmrrError, "cmrr data")
    if columns["frequency"][0] <= 0:
        raise CmrrError(f"cmrr data {path} starts at {columns['frequency'][0]:g} Hz, not above 0")
    return columns


def at(columns, name, frequency=FREQUENCY, decibels=True):
    """A magnitude at a frequency, interpolated over log frequency (in dB for a gain)."""
    scale = columns["frequency"]
    if not scale[0] <= frequency <= scale[-1]:
        raise CmrrError(f"cmrr data spans {scale[0]:.4g} to {scale[-1]:.4g} Hz, "
                        f"not {frequency:.4g} Hz")
    values = columns[name]
    position = math.log10(frequency)
    if not decibels:
        return float(numpy.interp(position, numpy.log10(scale), values))
    low = int(numpy.argmin(values))
    if values[low] <= 0:
        raise CmrrError(f"{name} is {values[low]:.4g} at {scale[low]:.4g} Hz, not above zero")
    return float(10 ** numpy.interp(position, numpy.log10(scale), numpy.log10(values)))


def cmrr_figures(columns, where):
    adm = at(columns, "adm")
    if adm < ADM_MIN:
        raise CmrrError(f"differential gain at {where} is {adm:.4g} at {FREQUENCY:g} Hz, below "
                        f"{ADM_MIN:g}; the loop is not open for AC")
    inn_dm = at(columns, "inn_dm", decibels=False)
    if inn_dm > INN_DM_MAX:
        raise CmrrError(f"INN moves by {inn_dm:.4g} of the drive at {where} in the differential "
                        f"run, more than {INN_DM_MAX:g}; C1 does not hold it at AC ground")
    inn_cm = at(columns, "inn_cm", decibels=False)
    if abs(inn_cm - 1) > INN_CM_ERROR_MAX:
        raise CmrrError(f"INN moves by {inn_cm:.6g} of the drive at {where} in the common-mode "
                        f"run, not within {INN_CM_ERROR_MAX:g} of 1; the common mode is not applied")
    acm = at(columns, "acm")
    return Cmrr(20 * math.log10(adm / acm), 20 * math.log10(adm), 20 * math.log10(acm))


# ------------------------------------------------------------------
# Bench post
# ------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="CMRR of the op-amp at 10 kHz.")
    parser.add_argument("cmrr", nargs="?", help=f"wrdata file (default $SIGNOFF_DIR/{CMRR_FILE})")
    args = parser.parse_args(argv)
    path = files.run_file(args.cmrr, CMRR_FILE)
    if path is None:
        print("cmrr: no cmrr file given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    where = os.environ.get("SIGNOFF_CORNER") or str(path)
    try:
        cmrr = cmrr_figures(read_cmrr(path), where)
    except CmrrError as error:
        print(f"cmrr: {error}", file=sys.stderr)
        return 1
    print(f"cmrr_10k_db = {cmrr.cmrr_db:.4f}")
    print(f"adm_10k_db = {cmrr.adm_db:.4f}")
    print(f"acm_10k_db = {cmrr.acm_db:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
