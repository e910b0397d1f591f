# ------------------------------------------------------------------
# sizing/gmid.py  gm/ID sweeps and lookup tables
# ------------------------------------------------------------------
import argparse
import csv
import math
import numbers
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy

from apposedpairs import files, tech

# ------------------------------------------------------------------
# Sweep plan
# ------------------------------------------------------------------

# one finger, sizes in um and voltages in V (magnitudes for the pfet)
W        = 5.0
LENGTHS  = (0.5, 1.0, 2.0, 3.0, 4.0, 8.0)
VDS      = (0.3, 0.6, 1.0, 1.65)
VGS_MAX  = 3.6
VGS_STEP = 0.01

# Model section and temperature in C of each corner.  The supply in the
# corner's name is not used, because VGS is swept to 3.6 V at every corner.
CORNERS = {
    "tt_27_3v3":  ("tt", 27),
    "ss_m40_3v0": ("ss", -40),
    "ff_125_3v6": ("ff", 125),
}

COLUMNS = ("device", "corner", "l", "vds", "vgs",
           "id_w", "gm_id", "gm_gds", "vdsat", "cgg_w", "cdd_w", "cdg_w", "gmb_gm")
NUMBER_COLUMNS = COLUMNS[2:]
LOOKUP_COLUMNS = ("id_w", "gm_gds", "vdsat", "cgg_w", "cdd_w", "cdg_w", "gmb_gm", "vgs")
PARAMETERS = ("gm", "gds", "id", "vdsat", "cgg", "cgso", "cgdo", "cgbo", "cdd", "capbd", "cdg", "gmbs")

LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"
NGSPICE = "ngspice"
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
NGSPICE_ERROR = re.compile(r"\berror\b|\baborted\b|timestep too small", re.IGNORECASE)
TOLERANCE = 1e-9

# Every table carries the plan that wrote it, and is read against it.
# Rows keep VGS to 6 decimals, so a row is on the grid within 1 uV.
PLAN_FORM = "# plan: device D, corner C, l L1 L2 .. um, vds V1 V2 .. V, vgs 0 to MAX V by STEP V"
PLAN_LINE = re.compile(r"# plan: device (\S+), corner (\S+), l ([^,]+) um, vds ([^,]+) V, "
                       r"vgs 0 to (\S+) V by (\S+) V")
GRID_TOLERANCE = 1e-6
GAPS_SHOWN     = 6
SPANS_SHOWN    = 3

# ------------------------------------------------------------------
# Plausible values
# ------------------------------------------------------------------
# Every measured value of a table must lie in a window set by the device
# physics, so a column in the wrong unit or a column of zeros is refused.
# Kit figures are from the SKY130 ngspice device models (nhv_model of
# nfet_g5v0d10v5, phv_model of pfet_g5v0d10v5, and the fet corner
# parameters).  Lengths in um, capacitances in F a um of width.

THERMAL      = 8.617333e-5                                  # k/q, V/K
EPSILON_OX   = 3.9 * 8.8541878e-18                          # F/um, SiO2
COX          = EPSILON_OX / 11.6e-3                         # F/um2, 2.98 fF/um2
VSAT         = 1e11                                         # um/s, electrons in silicon
OVERLAP_HIGH = (0.2754679 + 0.0449025) * 11.6 / 11.1 * 1e-15  # F/um, 0.335 fF/um
OVERLAP_LOW  = 0.194171 * 11.6 / 12.1 * 1e-15                 # F/um, 0.186 fF/um
JUNCTION     = 0.147314 * 0.7871 / 0.73802 * 1e-15            # F/um, 0.157 fF/um
CGG_FLOOR    = 0.2                                          # of COX l
DEGRADED     = 0.5                                          # of the ideal linear region
VA_PER_L     = 150.0                                        # V/um of channel length
EPSILON_SI   = 11.7 * 8.8541878e-18                         # F/um
CHARGE       = 1.602176634e-19                              # C
NDEP         = 1.7e5                                        # /um3, 1.7e17 cm-3
GAMMA        = math.sqrt(2 * CHARGE * EPSILON_SI * NDEP) / COX
SURFACE      = 0.819                                        # V, 2 phi_F of BSIM4
BODY         = GAMMA / (2 * math.sqrt(SURFACE))             # 0.441 with GAMMA 0.798
BODY_FLOOR   = 0.25                                         # of BODY
ID_FLOOR     = 0.2                                          # of the ideal current

# highest threshold in V and low-field mobility in um2/Vs
THRESHOLD = {"nfet_g5v0d10v5": 0.97,       "pfet_g5v0d10v5": 1.19}
MOBILITY  = {"nfet_g5v0d10v5": 4.12945e10, "pfet_g5v0d10v5": 2.18988e10}

# COX is from toxe 11.6 nm of nhv (phv has 11.75 nm).  VSAT is the electron
# saturation velocity in silicon, 1e7 cm/s, so Cox vsat VGS bounds the
# current a um of width.  OVERLAP_HIGH is cgso + cgsl of nhv in fF/um on
# the 11.1 nm oxide of the ff corner (sw_tox_hv_corner), and OVERLAP_LOW
# is cgdo of phv on the 12.1 nm oxide of ss.  The deck gives the drain no
# area or perimeter, so its only junction is the gate-edge sidewall, and
# JUNCTION is cjswgs of phv in fF/um at zero bias, scaled by the ss bottom
# junction of 0.7871 fF/um2 against the nominal 0.7380 fF/um2.
#
# CGG_FLOOR: the widest depletion under ndep = 1.7e17 cm-3 (both models) is
# 81 nm, 1.28 fF/um2, which in series with COX leaves 0.30 COX.  At
# L = 0.5 um only 74 percent of the drawn length is active (dlc 66 nm a
# side), hence 0.2.
#
# DEGRADED: at the top of the sweep gm/ID falls to 1 / (VGS - VT) under
# velocity saturation and in the linear region, where gm/gds also falls to
# VDS / (VGS - VT - VDS).  Both are above their value with VT = 0, and
# mobility degradation and the source resistance lower them by less than
# half.
#
# VA_PER_L: gm/gds is gm/ID times the Early voltage.  Channel-length
# modulation and DIBL give tens of V a um of length.  The built tables
# reach 78 V/um (nfet_g5v0d10v5 at ss_m40_3v0, L = 1 um, weak inversion),
# and the bound is twice that.
#
# ID_FLOOR: id_w must reach a fifth of the EKV current of an ideal
# device, id = Is (F(VGS - VT) - F(VGS - VT - VDS)) with F(v) =
# ln^2(1 + exp(v / 2UT)) and Is = 2 mu Cox UT^2 / L, taken with slope
# factor 1, the highest threshold and the low-field mobility.  Below VT the
# ideal slope q/kT is the steepest any device has, so the ideal current
# lies under the real one there by orders of magnitude.  Above VT the slope
# factor, mobility degradation and the source resistance lower the real
# current, and the built tables reach 0.38 of the ideal figure
# (pfet_g5v0d10v5 at ff_125_3v6, L = 8 um, VDS = 1.65 V, VGS = 3.6 V).
# THRESHOLD is the highest operating-point vth of the kit's models over the
# three corners and the swept lengths at VDS = 0.1 V, VGS = 1 V (0.962 V for
# nfet_g5v0d10v5 at ss_m40_3v0, L = 0.5 um; 1.181 V for pfet_g5v0d10v5 at
# ss_m40_3v0, L = 2 um), rounded up.  MOBILITY is u0 of the long-channel
# bin of nhv and phv at W = 5 um.
#
# BODY_FLOOR: gmb/gm at VSB = 0 is the slope of VT against VSB,
# gamma / (2 sqrt(2 phi_F)).  GAMMA is from ndep and the nhv oxide, which
# is the thinner one and gives the smaller gamma.  SURFACE is the BSIM4
# surface potential 0.4 V + (kT/q) ln(ndep/ni) at tnom = 30 C.  Charge
# sharing at short L and the high-field mobility terms lower the ratio in
# strong inversion, and the built tables reach 0.47 of BODY
# (nfet_g5v0d10v5 at tt_27_3v3, L = 0.5 um, VDS = 1.65 V, VGS = 3.33 V),
# so the floor is a quarter.

# NEIGHBOUR_FACTOR: on a log scale every value must lie within this factor
# of the line through its two neighbours along VGS, and an end value within
# it of the line through the next two, so one value doubled or halved is
# refused.  The built tables (make tables, 0.01 V steps) depart from the
# line by at most a factor of 1.0073 (nfet_g5v0d10v5 at tt_27_3v3,
# L = 2 um, VDS = 1.65 V, id_w at VGS = 0 V), 1/46 of the limit on a log
# scale.  The small test table with 0.05 V steps reaches 1.187 at its
# VGS = 0 V end, where the off-state current bends into the subthreshold
# slope.
NEIGHBOUR_FACTOR  = 1.4
NEIGHBOURS_NEEDED = 3

UNITS = {"id_w": " A/um", "gm_id": " /V", "gm_gds": "", "vdsat": " V",
         "cgg_w": " F/um", "cdd_w": " F/um", "cdg_w": " F/um",
         "gmb_gm": ""}


class SweepError(RuntimeError):
    """An ngspice run that failed or gave no usable data."""


class TableError(ValueError):
    """A gm/ID table that cannot be read or a lookup outside it."""


# ------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Run:
    device: str
    corner: str
    l: float
    vds: tuple = VDS
    vgs_step: float = VGS_STEP

    @property
    def name(self):
        return f"{self.device}_{self.corner}_l{self.l:g}".replace(".", "p")

    @property
    def points(self):
        return round(VGS_MAX / self.vgs_step) + 1


@dataclass(frozen=True)
class Plan:
    """The grid of one table: one device at one corner, every length by every VDS by VGS."""
    device: str
    corner: str
    lengths: tuple = LENGTHS
    vds: tuple = VDS
    vgs_step: float = VGS_STEP
    vgs_max: float = VGS_MAX

    @property
    def steps(self):
        return round(self.vgs_max / self.vgs_step)

    @property
    def points(self):
        return len(self.lengths) * len(self.vds) * (self.steps + 1)

    def runs(self):
        return [Run(self.device, self.corner, l, tuple(self.vds), self.vgs_step)
                for l in self.lengths]

    def line(self):
        return (f"# plan: device {self.device}, corner {self.corner}, l {spaced(self.lengths)} um, "
                f"vds {spaced(self.vds)} V, vgs 0 to {self.vgs_max:g} V by {self.vgs_step:g} V")

    def vgs(self, step):
        return round(step * self.vgs_step, 6)

    def place(self, row):
        """Grid indices (length, vds, vgs step) of a row; ValueError when it is off the grid."""
        length = nearest(self.lengths, row["l"])
        if length is None:
            raise ValueError(f"l = {row['l']:g} um is not in its plan ({spaced(self.lengths)} um)")
        vds = nearest(self.vds, row["vds"])
        if vds is None:
            raise ValueError(f"vds = {row['vds']:g} V is not in its plan ({spaced(self.vds)} V)")
        step = round(row["vgs"] / self.vgs_step)
        if not 0 <= step <= self.steps or abs(row["vgs"] - step * self.vgs_step) > GRID_TOLERANCE:
            raise ValueError(f"vgs = {row['vgs']:g} V is not on its plan's grid, 0 to "
                             f"{self.vgs_max:g} V by {self.vgs_step:g} V")
        return length, vds, step


def spaced(values, separator=" "):
    return separator.join(f"{value:g}" for value in values)


def nearest(values, value):
    for index, candidate in enumerate(values):
        if abs(candidate - value) <= GRID_TOLERANCE:
            return index
    return None


def plan_values(text, name):
    """Positive numbers of one field of a plan line, none repeated."""
    values = [finite(field) for field in text.split()]
    if not values or any(value is None or value <= 0 for value in values):
        raise ValueError(f"gives {name} as {text.strip()!r}, not positive numbers")
    if len({round(value, 6) for value in values}) != len(values):
        raise ValueError(f"repeats a value of {name} ({text.strip()})")
    return tuple(values)


def parse_plan(text):
    """The Plan of a table's plan line; ValueError naming the fault when garbled."""
    match = PLAN_LINE.fullmatch(text.strip())
    if not match:
        raise ValueError(f"is not of the form '{PLAN_FORM}'")
    device, corner = match[1], match[2]
    if device not in tech.DEVICES:
        raise ValueError(f"names the unknown device {device!r}")
    if corner not in CORNERS:
        raise ValueError(f"names the unknown corner {corner!r}")
    lengths = plan_values(match[3], "l")
    vds = plan_values(match[4], "vds")
    vgs_max, = plan_values(match[5], "the vgs maximum")
    vgs_step, = plan_values(match[6], "the vgs step")
    steps = vgs_max / vgs_step
    if abs(steps - round(steps)) > 1e-6 * steps:
        raise ValueError(f"has a vgs step of {vgs_step:g} V, which does not divide {vgs_max:g} V")
    return Plan(device, corner, lengths, vds, vgs_step, vgs_max)


def library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SweepError("PDK_ROOT is not set; it must name the folder that holds sky130A")
    path = Path(root) / LIBRARY
    if not path.is_file():
        raise SweepError(f"model library {path} does not exist (PDK_ROOT = {root})")
    return path


def instance(device):
    return f"m.xm1.m{tech.device(device)['model']}"


def vectors(device):
    return [f"@{instance(device)}[{parameter}]" for parameter in PARAMETERS]


def deck(run, library_path):
    info = tech.device(run.device)
    section, temperature = CORNERS[run.corner]
    sign = -1 if info["polarity"] == "p" else 1
    saved = " ".join(vectors(run.device))
    lines = [
        f"* gm/ID sweep {run.name}",
        f'.lib "{library_path}" {section}',
        f".temp {temperature}",
        f"XM1 d g 0 0 {info['model']} w={W:g} l={run.l:g}",
        "Vd d 0 0",
        "Vg g 0 0",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {saved}",
    ]
    for index, vds in enumerate(run.vds):
        lines += [
            f"alter vd dc = {sign * vds:g}",
            f"dc vg 0 {sign * VGS_MAX:g} {sign * run.vgs_step:g}",
            f"wrdata {output_name(index)} {saved}",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def output_name(index):
    return f"vds{index}.txt"


# ------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------

def execute(run, folder, library_path):
    """Run one deck in its own folder and return its table rows."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for index in range(len(run.vds)):
        (folder / output_name(index)).unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "sweep.sp").write_text(deck(run, library_path))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    try:
        result = subprocess.run([NGSPICE, "-b", "sweep.sp"], cwd=folder, env=environment,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise SweepError(f"run {run.name}: cannot start {NGSPICE}: {error}") from None
    (folder / "ngspice.log").write_text(result.stdout)
    check_log(run, result.returncode, result.stdout, folder / "ngspice.log")
    rows = []
    for index, vds in enumerate(run.vds):
        rows += table_rows(run, vds, read_output(run, folder / output_name(index)))
    return rows


def check_log(run, returncode, log, log_path):
    # ngspice ends a batch run with 0 when a command of the control block
    # fails (no such vector, for one), so its output is searched as well.
    if returncode != 0:
        raise SweepError(f"run {run.name}: ngspice exited with {returncode}; see {log_path}")
    for line in log.splitlines():
        if NGSPICE_ERROR.search(line):
            raise SweepError(f"run {run.name}: ngspice reported {line.strip()!r}; see {log_path}")


def finite(text):
    """A finite number from text, or None."""
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def read_output(run, path):
    """Columns of one wrdata file, by parameter name, with the sweep as 'sweep'."""
    if not path.is_file():
        raise SweepError(f"run {run.name}: output {path} was not written")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]

    # ngspice drops an instance parameter it does not know from save and
    # wrdata without a word, so the header must name every one.
    expected = ["v-sweep"] + vectors(run.device)
    if not lines or lines[0] != expected:
        raise SweepError(f"run {run.name}: output {path} does not have the columns "
                         f"{' '.join(expected)}")
    if len(lines) - 1 != run.points:
        raise SweepError(f"run {run.name}: output {path} holds {len(lines) - 1} points "
                         f"of {run.points}")
    names = ("sweep",) + PARAMETERS
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise SweepError(f"run {run.name}: {path} line {number} has {len(fields)} fields "
                             f"of {len(names)}")
        for name, field in zip(names, fields):
            value = finite(field)
            if value is None:
                raise SweepError(f"run {run.name}: {path} line {number}: {name} = {field!r} "
                                 "is not a number")
            columns[name].append(value)
    return columns


def table_rows(run, vds, columns):
    rows = []
    for index, vgs in enumerate(columns["sweep"]):
        value = {name: columns[name][index] for name in PARAMETERS}
        current = abs(value["id"])
        if current == 0 or value["gds"] == 0 or value["gm"] == 0:
            raise SweepError(f"run {run.name}: zero drain current, gm or gds at VDS = {vds:g} V, "
                             f"VGS = {abs(vgs):g} V")
        # The model's cgg and cdd are intrinsic only, so the overlap and
        # junction terms are added to give the capacitance seen at the pin.
        gate = value["cgg"] + value["cgso"] + value["cgdo"] + value["cgbo"]
        drain = value["cdd"] + value["cgdo"] + value["capbd"]
        # The drain charge falls as the gate rises (cdg < 0 for both types),
        # so the gate feeds current into the drain against gm.  With the
        # overlap this sets the right-half-plane zero gm/cdg of a device.
        feed = value["cgdo"] - value["cdg"]
        rows.append({
            "device": run.device,
            "corner": run.corner,
            "l": run.l,
            "vds": vds,
            "vgs": round(abs(vgs), 6),
            "id_w": current / W,
            "gm_id": value["gm"] / current,
            "gm_gds": value["gm"] / value["gds"],
            "vdsat": abs(value["vdsat"]),
            "cgg_w": gate / W,
            "cdd_w": drain / W,
            "cdg_w": feed / W,
            "gmb_gm": value["gmbs"] / value["gm"],
        })
    return rows


def worker_count(workers):
    if workers is None:
        return len(os.sched_getaffinity(0))
    if isinstance(workers, bool) or not isinstance(workers, int) or workers < 1:
        raise SweepError(f"workers = {workers!r} must be a whole number of at least 1")
    return workers


def sweep(runs, folder, workers=None, progress=None):
    """Run every deck, one ngspice process a run, and return all rows in run order.

    progress, if given, is called as progress(done, total, run) as each run
    finishes.  A failure cancels the runs not yet started; the first failed
    run in plan order is the one raised, whichever finished first.
    """
    library_path = library()
    folder = Path(folder)
    workers = worker_count(workers)
    runs = list(runs)
    results = [[] for _ in runs]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(execute, run, folder / run.name, library_path): index
                   for index, run in enumerate(runs)}
        try:
            for done, future in enumerate(as_completed(futures), start=1):
                if future.exception() is not None:
                    break
                index = futures[future]
                results[index] = future.result()
                if progress:
                    progress(done, len(runs), runs[index])
        finally:
            for future in futures:
                future.cancel()
    for future in futures:
        if not future.cancelled() and future.exception() is not None:
            raise future.exception()
    return [row for rows in results for row in rows]


def plans(devices=None, corners=None, lengths=LENGTHS, vds=VDS, vgs_step=VGS_STEP):
    """One Plan a table, devices by corners."""
    devices = devices or sorted(tech.DEVICES)
    corners = corners or list(CORNERS)
    return [Plan(device, corner, tuple(lengths), tuple(vds), vgs_step)
            for device in devices for corner in corners]


def plan(devices=None, corners=None, lengths=LENGTHS, vds=VDS, vgs_step=VGS_STEP):
    return [run for table in plans(devices, corners, lengths, vds, vgs_step)
            for run in table.runs()]


# ------------------------------------------------------------------
# Table files
# ------------------------------------------------------------------

def format_value(value):
    if isinstance(value, str):
        return value
    return f"{value:.7g}"


def write_table(path, rows, source, table_plan):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as stream:
        stream.write(f"# generated by {source}; do not edit\n")
        stream.write(table_plan.line() + "\n")
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([format_value(row[column]) for column in COLUMNS])


def table_name(device, corner):
    return f"{device}_{corner}.csv"


def build(out, workers=None, progress=None):
    """Sweep every device and corner; no table is written when a run fails."""
    out = Path(out)
    tables = plans()
    rows = sweep([run for table in tables for run in table.runs()], out / "runs", workers,
                 progress)
    written = []
    for table in tables:
        path = out / table_name(table.device, table.corner)
        chosen = [row for row in rows
                  if row["device"] == table.device and row["corner"] == table.corner]
        write_table(path, chosen, "python -m apposedpairs.sizing.gmid", table)
        written.append(path)
    return written


# ------------------------------------------------------------------
# Lookup
# ------------------------------------------------------------------

class Curve:
    """One VGS sweep, of which the lookup uses the falling gm/ID above the last peak."""

    def __init__(self, rows):
        rows = sorted(rows, key=lambda row: row["vgs"])
        # The branch is grown down from the top of the sweep, not up from the
        # highest gm/ID, because at long L the off-state current near VGS = 0
        # gives a spurious maximum far below the weak-inversion peak.
        start = len(rows) - 1
        while start > 0 and rows[start - 1]["gm_id"] > rows[start]["gm_id"]:
            start -= 1
        self.rows = rows
        self.branch = rows[start:]

        # reversed for numpy.interp, which wants gm/ID rising
        rising = self.branch[::-1]
        self.gm_ids = numpy.array([row["gm_id"] for row in rising])
        self.columns = {name: numpy.array([row[name] for row in rising])
                        for name in LOOKUP_COLUMNS}

    @property
    def high(self):
        return self.branch[0]["gm_id"]

    @property
    def low(self):
        return self.branch[-1]["gm_id"]

    def at(self, gm_id):
        if isinstance(gm_id, bool) or not isinstance(gm_id, numbers.Real):
            raise TableError(f"gm_id = {gm_id!r} is not a number")
        if len(self.branch) < 2 or not self.low <= gm_id <= self.high:
            raise TableError(f"gm_id = {gm_id:g} /V is outside the table's range "
                             f"{self.low:.4g} to {self.high:.4g} /V")
        return {name: float(numpy.interp(gm_id, self.gm_ids, values))
                for name, values in self.columns.items()}


class Tables:
    def __init__(self, rows):
        grouped = {}
        for row in rows:
            key = (row["device"], row["corner"], row["l"], row["vds"])
            grouped.setdefault(key, []).append(row)
        self.curves = {key: Curve(group) for key, group in grouped.items()}

    def _swept(self, *fixed):
        """Swept values of the next key field after the fixed leading ones."""
        return sorted({key[len(fixed)] for key in self.curves if key[:len(fixed)] == fixed})

    def _pick(self, device, corner, l):
        devices = self._swept()
        if device not in devices:
            raise TableError(f"device {device!r} is not in the tables; swept: {', '.join(devices)}")
        corners = self._swept(device)
        if corner not in corners:
            raise TableError(f"corner {corner!r} is not swept for {device}; "
                             f"swept: {', '.join(corners)}")
        lengths = self._swept(device, corner)
        if isinstance(l, bool) or not isinstance(l, numbers.Real):
            raise TableError(f"l = {l!r} is not a number")
        match = [length for length in lengths if abs(length - l) < TOLERANCE]
        if not match:
            raise TableError(f"l = {l:g} um is not swept for {device} at {corner}; "
                             f"swept: {', '.join(f'{length:g}' for length in lengths)} um")
        return match[0]

    def _bracket(self, device, corner, l, vds):
        """The curves of the swept VDS around vds and their two VDS values."""
        l = self._pick(device, corner, l)
        swept = self._swept(device, corner, l)
        if isinstance(vds, bool) or not isinstance(vds, numbers.Real):
            raise TableError(f"vds = {vds!r} is not a number")
        if not swept[0] - TOLERANCE <= vds <= swept[-1] + TOLERANCE:
            raise TableError(f"vds = {vds:g} V is outside the swept span {swept[0]:g} to "
                             f"{swept[-1]:g} V of {device} at {corner}, l = {l:g} um")
        for value in swept:
            if abs(value - vds) < TOLERANCE:
                curve = self.curves[(device, corner, l, value)]
                return curve, curve, (value, value)
        index = int(numpy.searchsorted(swept, vds))
        lower, upper = swept[index - 1], swept[index]
        return (self.curves[(device, corner, l, lower)], self.curves[(device, corner, l, upper)],
                (lower, upper))

    def at(self, device, corner, l, vds, gm_id):
        """id_w, gm_gds, vdsat, cgg_w, cdd_w, cdg_w, gmb_gm and vgs at one gm/ID."""
        lower, upper, span = self._bracket(device, corner, l, vds)
        try:
            low = lower.at(gm_id)
            high = upper.at(gm_id)
        except TableError as error:
            raise TableError(f"{device} at {corner}, l = {l:g} um, vds = {vds:g} V: "
                             f"{error}") from None
        if lower is upper:
            return low
        return {name: float(numpy.interp(vds, span, (low[name], high[name])))
                for name in LOOKUP_COLUMNS}

    def gm_id_max(self, device, corner, l, vds):
        """Highest gm/ID that at() accepts, the lower peak of the two bracketing sweeps."""
        lower, upper, _ = self._bracket(device, corner, l, vds)
        return min(lower.high, upper.high)

    def gm_id_min(self, device, corner, l, vds):
        """Lowest gm/ID that at() accepts, the higher end of the two bracketing sweeps."""
        lower, upper, _ = self._bracket(device, corner, l, vds)
        return max(lower.low, upper.low)

    def curve(self, device, corner, l, vds):
        """Every row of one swept VDS, by rising VGS."""
        lower, upper, _ = self._bracket(device, corner, l, vds)
        if lower is not upper:
            raise TableError(f"vds = {vds:g} V is not a swept value")
        return list(lower.rows)


# ------------------------------------------------------------------
# Table reading
# ------------------------------------------------------------------

def softplus(value):
    return max(value, 0.0) + math.log1p(math.exp(-abs(value)))


def ideal_current(device, celsius, l, vds, vgs):
    """EKV drain current a um of width of an ideal device (slope factor 1, low-field mobility)."""
    thermal = THERMAL * (celsius + 273.15)
    specific = 2 * MOBILITY[device] * COX * thermal ** 2 / l
    forward = (vgs - THRESHOLD[device]) / (2 * thermal)
    reverse = forward - vds / (2 * thermal)
    return specific * (softplus(forward) ** 2 - softplus(reverse) ** 2)


def windows(row, table_plan):
    """Plausible (low, high, figure) of each measured column of one row."""
    celsius = CORNERS[table_plan.corner][1]
    thermal = THERMAL * (celsius + 273.15)
    vgs, l = table_plan.vgs_max, row["l"]
    current = ID_FLOOR * ideal_current(table_plan.device, celsius, l, row["vds"], row["vgs"])
    return {
        "id_w":   (current, COX * VSAT * vgs,
                   f"{ID_FLOOR:g} of the ideal current with VT = "
                   f"{THRESHOLD[table_plan.device]:g} V to Cox vsat VGS at VGS = {vgs:g} V"),
        "gm_id":  (DEGRADED / vgs, 1 / thermal,
                   f"1/(2 VGS) at VGS = {vgs:g} V to q/kT at {celsius} C"),
        "gm_gds": (DEGRADED * row["vds"] / vgs, row["gm_id"] * VA_PER_L * l,
                   f"VDS/(2 VGS) to gm_id times {VA_PER_L:g} V/um of l, "
                   f"VDS = {row['vds']:g} V, gm_id = {row['gm_id']:.4g} /V, l = {l:g} um"),
        "vdsat":  (thermal, vgs, f"kT/q at {celsius} C to VGS = {vgs:g} V"),
        "cgg_w":  (CGG_FLOOR * COX * l, COX * l + 2 * OVERLAP_HIGH,
                   f"a depleted gate to Cox l and both overlaps at l = {l:g} um"),
        "cdd_w":  (OVERLAP_LOW, COX * l + OVERLAP_HIGH + JUNCTION,
                   f"the drain overlap to Cox l, overlap and junction at l = {l:g} um"),
        "cdg_w":  (OVERLAP_LOW, COX * l + OVERLAP_HIGH,
                   f"the drain overlap to Cox l and overlap at l = {l:g} um"),
        "gmb_gm": (BODY_FLOOR * BODY, 1.0,
                   f"{BODY_FLOOR:g} of the body factor {BODY:.3g} at VSB = 0 to 1"),
    }


def implausible(row, table_plan, columns=UNITS):
    """Message for the first measured value of columns outside its window, or None."""
    spans = windows(row, table_plan)
    for column in columns:
        low, high, figure = spans[column]
        value = row[column]
        if not low <= value <= high:
            unit = UNITS[column]
            return (f"{column} = {value:.6g}{unit} is outside {low:.4g}{unit} to "
                    f"{high:.4g}{unit} ({figure})")
    return None


def check_values(path, table_plan, numbered):
    """Every (line number, row) of a table in its windows, column by column.

    The gm_gds window scales with gm_id, so a gm_id column too small would
    otherwise be reported as gm_gds in the first weak-inversion row.
    """
    for column in UNITS:
        for number, row in numbered:
            fault = implausible(row, table_plan, (column,))
            if fault:
                raise TableError(f"gm/ID table {path} line {number}: {fault}")


def off_line(logs):
    """Each log value less the line through its neighbours, or at an end through the next two."""
    line = numpy.empty_like(logs)
    line[1:-1] = (logs[:-2] + logs[2:]) / 2
    line[0] = 2 * logs[1] - logs[2]
    line[-1] = 2 * logs[-2] - logs[-3]
    return logs - line


def outlier(logs, limit):
    """Index of the value most likely off its neighbours' line; None when all are within limit."""
    departure = off_line(logs)
    flagged = numpy.flatnonzero(numpy.abs(departure) > limit)
    if not flagged.size:
        return None

    # A value off the line also moves its neighbours' lines, by half as much
    # or twice as much next to an end, so each flagged value is put back in
    # turn and the one that leaves the sweep smoothest is named.
    def left(index):
        trial = logs.copy()
        trial[index] -= departure[index]
        return numpy.abs(off_line(trial)).max()
    return int(min(flagged, key=lambda index: (left(index), index)))


def check_neighbours(path, table_plan, found):
    """Every value of each VGS sweep of found, (number, row) by grid point, near its neighbours."""
    points = table_plan.steps + 1
    if points < NEIGHBOURS_NEEDED:
        raise TableError(f"gm/ID table {path}: its plan gives {points} VGS points a sweep, too "
                         f"few to judge a value against its neighbours ({NEIGHBOURS_NEEDED} "
                         "needed)")
    limit = math.log(NEIGHBOUR_FACTOR)
    for length, l in enumerate(table_plan.lengths):
        for index, vds in enumerate(table_plan.vds):
            entries = [found[(length, index, step)] for step in range(points)]
            for column, unit in UNITS.items():
                # the windows come first, so every value is above zero here
                logs = numpy.log([row[column] for _, row in entries])
                worst = outlier(logs, limit)
                if worst is None:
                    continue
                number, row = entries[worst]
                departure = off_line(logs)[worst]
                raise TableError(
                    f"gm/ID table {path} line {number}: {column} = {row[column]:.6g}{unit} of "
                    f"{table_plan.device} at {table_plan.corner}, l = {l:g} um, vds = {vds:g} V, "
                    f"vgs = {row['vgs']:g} V is {math.exp(departure):.3g} times the line its "
                    f"neighbours draw ({math.exp(logs[worst] - departure):.4g}{unit}), beyond "
                    f"a factor of {NEIGHBOUR_FACTOR:g}")


def spans_missing(steps, last):
    """(first, last) runs of the steps 0 to last that are not in the sorted steps."""
    spans, expected = [], 0
    for step in steps + [last + 1]:
        if step > expected:
            spans.append((expected, step - 1))
        expected = step + 1
    return spans


def describe_spans(spans, table_plan):
    parts = [f"{table_plan.vgs(first):g} V" if first == last else
             f"{table_plan.vgs(first):g} to {table_plan.vgs(last):g} V"
             for first, last in spans[:SPANS_SHOWN]]
    if len(spans) > SPANS_SHOWN:
        parts.append(f"{len(spans) - SPANS_SHOWN} more spans")
    return ", ".join(parts)


def check_grid(path, table_plan, found):
    """Every point of the plan must be among found, the grid indices of the rows read."""
    present = {}
    for length, vds, step in found:
        present.setdefault((length, vds), []).append(step)
    gaps, count = [], 0
    for length, l in enumerate(table_plan.lengths):
        alike = {}
        for index, vds in enumerate(table_plan.vds):
            steps = sorted(present.get((length, index), []))
            count += table_plan.steps + 1 - len(steps)
            spans = spans_missing(steps, table_plan.steps)
            if spans:
                alike.setdefault(tuple(spans), []).append(vds)
        for spans, values in alike.items():
            gaps.append(f"l = {l:g} um, vds = {spaced(values, ', ')} V, "
                        f"vgs {describe_spans(list(spans), table_plan)}")
    if gaps:
        shown = "; ".join(gaps[:GAPS_SHOWN])
        if len(gaps) > GAPS_SHOWN:
            shown += f"; and {len(gaps) - GAPS_SHOWN} more sweeps"
        raise TableError(f"gm/ID table {path} lacks {count} of the {table_plan.points} points "
                         f"of its plan for {table_plan.device} at {table_plan.corner}: {shown}")


def table_lines(path):
    """Numbered non-blank lines of a table file."""
    text = files.read_text(path, "gm/ID table", TableError)
    return [(number, line) for number, line in enumerate(text.splitlines(), start=1)
            if line.strip()]


def table_plan_of(path, lines, sweep):
    """The Plan of the one plan line of a table."""
    found = [(number, line) for number, line in lines if line.startswith("# plan")]
    if not found:
        raise TableError(f"gm/ID table {path} has no plan line ('{PLAN_FORM}'); "
                         "make tables writes the tables with one")
    if len(found) > 1:
        raise TableError(f"gm/ID table {path} has {len(found)} plan lines, at lines "
                         f"{', '.join(str(number) for number, _ in found)}")
    number, line = found[0]
    try:
        table_plan = parse_plan(line)
    except ValueError as error:
        raise TableError(f"gm/ID table {path} line {number}: the plan line {error}") from None
    if sweep and (table_plan.device, table_plan.corner) != sweep:
        raise TableError(f"gm/ID table {path} line {number}: the plan holds {table_plan.device} "
                         f"at {table_plan.corner}, not {sweep[0]} at {sweep[1]}")
    return table_plan


def read_table(path, sweep=None):
    """Rows of one table file, read against its plan line, which must be of sweep when given."""
    path = Path(path)
    lines = table_lines(path)
    data = [(number, line) for number, line in lines if not line.startswith("#")]
    if not data:
        raise TableError(f"gm/ID table {path} is empty")
    table_plan = table_plan_of(path, lines, sweep)
    try:
        fields_list = list(csv.reader([line for _, line in data]))
    except csv.Error as error:
        raise TableError(f"gm/ID table {path} is not CSV: {error}") from None
    header = fields_list[0]
    missing = [column for column in COLUMNS if column not in header]
    if missing:
        raise TableError(f"gm/ID table {path} lacks columns: {', '.join(missing)}")
    position = {column: header.index(column) for column in COLUMNS}
    numbered, found = [], {}
    for (number, _), fields in zip(data[1:], fields_list[1:]):
        where = f"gm/ID table {path} line {number}"
        if len(fields) != len(header):
            raise TableError(f"{where} has {len(fields)} fields of {len(header)}")
        row = {"device": fields[position["device"]], "corner": fields[position["corner"]]}
        if row["device"] not in tech.DEVICES:
            raise TableError(f"{where}: unknown device {row['device']!r}")
        if row["corner"] not in CORNERS:
            raise TableError(f"{where}: unknown corner {row['corner']!r}")
        if (row["device"], row["corner"]) != (table_plan.device, table_plan.corner):
            raise TableError(f"{where} holds {row['device']} at {row['corner']}, not "
                             f"{table_plan.device} at {table_plan.corner} of its plan")
        for column in NUMBER_COLUMNS:
            text = fields[position[column]]
            row[column] = finite(text)
            if row[column] is None:
                raise TableError(f"{where}: {column} = {text!r} is not a number")
        try:
            point = table_plan.place(row)
        except ValueError as error:
            raise TableError(f"{where}: {error}") from None
        if point in found:
            raise TableError(f"{where} repeats the point l = {row['l']:g} um, "
                             f"vds = {row['vds']:g} V, vgs = {row['vgs']:g} V")
        found[point] = (number, row)
        numbered.append((number, row))
    check_values(path, table_plan, numbered)
    check_grid(path, table_plan, found)
    check_neighbours(path, table_plan, found)
    return [row for _, row in numbered]


def load(folder):
    """Every table of a folder written by build(), or a single table file."""
    folder = Path(folder)
    if folder.is_dir():
        files = {folder / table_name(device, corner): (device, corner)
                 for device in sorted(tech.DEVICES) for corner in CORNERS}
        missing = [path.name for path in files if not path.exists()]
        if missing:
            raise TableError(f"gm/ID table folder {folder} lacks {', '.join(missing)} "
                             "(make tables writes them)")
    elif folder.is_file():
        files = {folder: None}
    elif folder.exists():
        raise TableError(f"gm/ID tables {folder} are neither a table file nor a folder")
    else:
        raise TableError(f"gm/ID tables {folder} do not exist")
    rows = []
    for path, sweep in files.items():
        rows += read_table(path, sweep)
    tables = Tables(rows)
    for key, curve in tables.curves.items():
        if len(curve.branch) < 2:
            raise TableError(f"gm/ID tables {folder}: the sweep {key} has no falling gm/ID")
    return tables


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

def report(done, total, run):
    print(f"gmid: {done} of {total} runs done ({run.name})", flush=True)


def workers_option(text):
    """The --workers value, or None when it is not a whole number of at least 1."""
    try:
        value = int(text)
    except ValueError:
        return None
    return value if value >= 1 else None


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sweep the thick-oxide devices into gm/ID tables.")
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--workers", default=None,
                        help="ngspice runs at once, a whole number of at least 1")
    args = parser.parse_args(argv)
    workers = None
    if args.workers is not None:
        workers = workers_option(args.workers)
        if workers is None:
            print(f"gmid: --workers must be a whole number of at least 1, not {args.workers!r}",
                  file=sys.stderr)
            return 2
    try:
        written = build(args.out, workers, report)
    except (SweepError, OSError) as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 1
    print(f"gmid: {len(written)} tables in {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
