# ------------------------------------------------------------------
# checks/noise.py  Input-referred noise density of the follower
# ------------------------------------------------------------------
import argparse
import math
import os
import sys
from dataclasses import dataclass

import numpy

from apposedpairs import files
from apposedpairs.checks.waveform import read_columns

NOISE_FILE = "noise.txt"
SCALE = "frequency"
INPUT = "inoise_spectrum"
OUTPUT = "onoise_spectrum"

# figures and their frequencies, Hz
FIGURES = (("vn_10k_nv", 10e3), ("vn_1m_nv", 1e6))

# The follower's gain at 10 kHz reads 0.99995 to 0.99999 over the
# corners.  A gain far from 1 is an op-amp that is not following (a dead
# bias or a false operating point), whose noise would be referred to the
# input through a small gain.
GAIN_MIN = 0.9
GAIN_MAX = 1.1

# generator names of a MOS channel's thermal and flicker noise
THERMAL_SUFFIX = ".id"
FLICKER_SUFFIX = ".1overf"


class NoiseError(ValueError):
    """Noise data that cannot be read or judged."""


@dataclass(frozen=True)
class Noise:
    densities_nv: dict
    gain: float
    thermal_nv: float
    flicker_nv: float


# ------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------

def read_noise(path):
    """{name: array} of every vector of the noise plot, in V^2/Hz."""
    text = files.read_text(path, "noise data", NoiseError)
    first = next((line for line in text.splitlines() if line.strip()), "")
    names = tuple(first.split())
    if not names or names[0] != SCALE or INPUT not in names or OUTPUT not in names:
        raise NoiseError(f"noise data {path} does not start with the columns {SCALE}, "
                         f"{INPUT} and {OUTPUT}")
    # wrdata of all vectors writes the scale again as the first vector
    body = names[2:] if names[1:2] == (SCALE,) else names[1:]
    if len(set(body)) != len(body) or SCALE in body:
        raise NoiseError(f"noise data {path} repeats a column")
    if len(body) == 2:
        raise NoiseError(f"noise data {path} holds no generator of any device; "
                         "the noise analysis was run without its summary")
    columns = read_columns(path, names, NoiseError, "noise data")
    if columns[SCALE][0] <= 0:
        raise NoiseError(f"noise data {path} starts at {columns[SCALE][0]:g} Hz, not above 0")
    return columns


def generators(columns):
    return [name for name in columns if name not in (SCALE, INPUT, OUTPUT)]


# ------------------------------------------------------------------
# Judging
# ------------------------------------------------------------------

def check_powers(columns):
    """Refuse any generator of negative power and any total that is not above zero."""
    frequency = columns[SCALE]
    for name in (INPUT, OUTPUT):
        low = int(numpy.argmin(columns[name]))
        if columns[name][low] <= 0:
            raise NoiseError(f"{name} is {columns[name][low]:.4g} V^2/Hz at {frequency[low]:.4g} Hz, "
                             "not above zero")
    negative = [(float(columns[name].min()), name) for name in generators(columns)
                if columns[name].min() < 0]
    if negative:
        value, name = min(negative)
        where = frequency[int(numpy.argmin(columns[name]))]
        raise NoiseError(f"{len(negative)} noise generators have negative power, the lowest {name} "
                         f"with {value:.4g} V^2/Hz at {where:.4g} Hz; a fully-on device's thermal "
                         "noise in the kit's model lowers the total")


def at(columns, name, frequency):
    """A power density at a frequency, interpolated in log-log."""
    scale = columns[SCALE]
    if not scale[0] <= frequency <= scale[-1]:
        raise NoiseError(f"noise data spans {scale[0]:.4g} to {scale[-1]:.4g} Hz, "
                         f"not {frequency:.4g} Hz")
    return float(10 ** numpy.interp(math.log10(frequency), numpy.log10(scale),
                                    numpy.log10(columns[name])))


def share(columns, suffix, frequency):
    """Output power of every generator with the suffix, interpolated over log frequency."""
    names = [name for name in generators(columns) if name.endswith(suffix)]
    if not names:
        raise NoiseError(f"noise data has no generator ending in {suffix}")
    total = sum(columns[name] for name in names)
    return float(numpy.interp(math.log10(frequency), numpy.log10(columns[SCALE]), total))


def noise_figures(columns, where):
    check_powers(columns)
    frequency = FIGURES[0][1]
    gain = math.sqrt(at(columns, OUTPUT, frequency) / at(columns, INPUT, frequency))
    if not GAIN_MIN <= gain <= GAIN_MAX:
        raise NoiseError(f"gain from INP to OUT at {where} is {gain:.4g} at {frequency:g} Hz, "
                         f"outside {GAIN_MIN:g} to {GAIN_MAX:g}; the follower is not working")
    densities = {name: math.sqrt(at(columns, INPUT, hertz)) * 1e9 for name, hertz in FIGURES}

    # channel thermal and flicker parts, referred to the input by the gain
    thermal = share(columns, THERMAL_SUFFIX, frequency)
    flicker = share(columns, FLICKER_SUFFIX, frequency)
    return Noise(densities, gain, math.sqrt(thermal) / gain * 1e9, math.sqrt(flicker) / gain * 1e9)


# ------------------------------------------------------------------
# Hand calculation
# ------------------------------------------------------------------

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
EPSILON_OX = 3.9 * 8.8541878128e-12          # F/m
GAMMA = 2.0 / 3.0


@dataclass(frozen=True)
class Flicker:
    noia: float
    noib: float
    noic: float
    ef: float
    toxe: float


# Flicker parameters (fnoimod = 1) and oxide thickness, the same in every
# bin of nhv_model and phv_model of the SKY130 ngspice device models
FLICKER = {
    "nfet_g5v0d10v5": Flicker(noia=2.6e41, noib=0.0, noic=0.0, ef=0.89, toxe=11.6e-9),
    "pfet_g5v0d10v5": Flicker(noia=3.0e40, noib=8.53e24, noic=8.4e7, ef=0.88, toxe=11.75e-9),
}


@dataclass(frozen=True)
class Group:
    """One side of a noisy group: all fingers as one device."""
    model: str
    gm: float            # S
    current: float       # A
    width: float         # m, every finger
    length: float        # m
    slope: float         # 1 + gmb/gm


def drain_noise(group, frequency, celsius):
    """Thermal and flicker drain current noise in A^2/Hz.

    The flicker part is the unified flicker noise model of the BSIM4 user's
    manual (Noise Modeling), taken in strong inversion with the drain end
    pinched off and the overdrive 2 ID/gm of the square law, and combined
    with its weak-inversion term as the model does.
    """
    kt = BOLTZMANN * (celsius + 273.15)
    card = FLICKER[group.model]
    cox = EPSILON_OX / card.toxe
    overdrive = 2 * group.current / group.gm
    n0 = cox * overdrive / CHARGE
    nstar = group.slope * kt * cox / CHARGE ** 2
    traps = card.noia * math.log(1 + n0 / nstar) + card.noib * n0 + card.noic * n0 ** 2 / 2
    area = group.width * group.length
    # the 1e10 is part of the model's own expressions for noia, noib and noic
    scale = frequency ** card.ef * 1e10
    strong = kt * CHARGE ** 2 * traps * group.gm ** 2 / (2 * cox ** 2 * area * scale)
    weak = card.noia * kt * group.current ** 2 / (area * scale * nstar ** 2)
    return 4 * kt * GAMMA * group.gm, strong * weak / (strong + weak)


def hand_density(pair, sinks, mirror, frequency, celsius=27.0):
    """Input-referred thermal and flicker power in V^2/Hz, both sides of each group."""
    thermal = flicker = 0.0
    for group in (pair, sinks, mirror):
        white, pink = drain_noise(group, frequency, celsius)
        thermal += 2 * white / pair.gm ** 2
        flicker += 2 * pink / pair.gm ** 2
    return thermal, flicker


# ------------------------------------------------------------------
# Bench post
# ------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Input-referred noise density of the follower.")
    parser.add_argument("noise", nargs="?", help=f"wrdata file (default $SIGNOFF_DIR/{NOISE_FILE})")
    args = parser.parse_args(argv)
    path = files.run_file(args.noise, NOISE_FILE)
    if path is None:
        print("noise: no noise file given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    where = os.environ.get("SIGNOFF_CORNER") or str(path)
    try:
        noise = noise_figures(read_noise(path), where)
    except NoiseError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    for name, value in noise.densities_nv.items():
        print(f"{name} = {value:.4f}")
    print(f"vn_thermal_10k_nv = {noise.thermal_nv:.4f}")
    print(f"vn_flicker_10k_nv = {noise.flicker_nv:.4f}")
    print(f"gain_10k = {noise.gain:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
