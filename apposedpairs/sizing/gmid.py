# ------------------------------------------------------------------
# sizing/gmid.py  gm/ID sweeps and lookup tables
# ------------------------------------------------------------------
import argparse
import bisect
import csv
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from apposedpairs import tech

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
           "id_w", "gm_id", "gm_gds", "vdsat", "cgg_w", "cdd_w")
NUMBER_COLUMNS = COLUMNS[2:]
LOOKUP_COLUMNS = ("id_w", "gm_gds", "vdsat", "cgg_w", "cdd_w", "vgs")
PARAMETERS = ("gm", "gds", "id", "vdsat", "cgg", "cgso", "cgdo", "cgbo", "cdd", "capbd")

LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"
NGSPICE = "ngspice"
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
NGSPICE_ERROR = re.compile(r"\berror\b|\baborted\b|timestep too small", re.IGNORECASE)
TOLERANCE = 1e-9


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
        if current == 0 or value["gds"] == 0:
            raise SweepError(f"run {run.name}: zero drain current or gds at VDS = {vds:g} V, "
                             f"VGS = {abs(vgs):g} V")
        # The model's cgg and cdd are intrinsic only, so the overlap and
        # junction terms are added to give the capacitance seen at the pin.
        gate = value["cgg"] + value["cgso"] + value["cgdo"] + value["cgbo"]
        drain = value["cdd"] + value["cgdo"] + value["capbd"]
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
        })
    return rows


def sweep(runs, folder, workers=None):
    """Run every deck, one ngspice process a run, and return all rows in run order."""
    library_path = library()
    folder = Path(folder)
    workers = workers or os.cpu_count() or 1
    rows = []
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(execute, run, folder / run.name, library_path) for run in runs]
        try:
            for future in futures:
                rows += future.result()
        except BaseException:
            for future in futures:
                future.cancel()
            raise
    return rows


def plan(devices=None, corners=None, lengths=LENGTHS, vds=VDS, vgs_step=VGS_STEP):
    devices = devices or sorted(tech.DEVICES)
    corners = corners or list(CORNERS)
    return [Run(device, corner, l, tuple(vds), vgs_step)
            for device in devices for corner in corners for l in lengths]


# ------------------------------------------------------------------
# Table files
# ------------------------------------------------------------------

def format_value(value):
    if isinstance(value, str):
        return value
    return f"{value:.7g}"


def write_table(path, rows, source):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as stream:
        stream.write(f"# generated by {source}; do not edit\n")
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([format_value(row[column]) for column in COLUMNS])


def table_name(device, corner):
    return f"{device}_{corner}.csv"


def build(out, workers=None):
    """Sweep every device and corner; no table is written when a run fails."""
    out = Path(out)
    rows = sweep(plan(), out / "runs", workers)
    written = []
    for device in sorted(tech.DEVICES):
        for corner in CORNERS:
            path = out / table_name(device, corner)
            chosen = [row for row in rows if row["device"] == device and row["corner"] == corner]
            write_table(path, chosen, "python -m apposedpairs.sizing.gmid")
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
        # negated for bisect, which wants a rising list
        self.keys = [-row["gm_id"] for row in self.branch]

    @property
    def high(self):
        return self.branch[0]["gm_id"]

    @property
    def low(self):
        return self.branch[-1]["gm_id"]

    def at(self, gm_id):
        if len(self.branch) < 2 or not self.low <= gm_id <= self.high:
            raise TableError(f"gm_id = {gm_id:g} /V is outside the table's range "
                             f"{self.low:.4g} to {self.high:.4g} /V")
        index = min(bisect.bisect_left(self.keys, -gm_id), len(self.branch) - 1)
        if index == 0:
            return {name: self.branch[0][name] for name in LOOKUP_COLUMNS}
        upper, lower = self.branch[index - 1], self.branch[index]
        fraction = (upper["gm_id"] - gm_id) / (upper["gm_id"] - lower["gm_id"])
        return {name: upper[name] + fraction * (lower[name] - upper[name])
                for name in LOOKUP_COLUMNS}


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
        match = [length for length in lengths if abs(length - l) < TOLERANCE]
        if not match:
            raise TableError(f"l = {l:g} um is not swept for {device} at {corner}; "
                             f"swept: {', '.join(f'{length:g}' for length in lengths)} um")
        return match[0]

    def _bracket(self, device, corner, l, vds):
        """The curves of the swept VDS around vds and the weight of the upper one."""
        l = self._pick(device, corner, l)
        swept = self._swept(device, corner, l)
        if not swept[0] - TOLERANCE <= vds <= swept[-1] + TOLERANCE:
            raise TableError(f"vds = {vds:g} V is outside the swept span {swept[0]:g} to "
                             f"{swept[-1]:g} V of {device} at {corner}, l = {l:g} um")
        for value in swept:
            if abs(value - vds) < TOLERANCE:
                curve = self.curves[(device, corner, l, value)]
                return curve, curve, 0.0
        index = bisect.bisect_left(swept, vds)
        lower, upper = swept[index - 1], swept[index]
        return (self.curves[(device, corner, l, lower)], self.curves[(device, corner, l, upper)],
                (vds - lower) / (upper - lower))

    def at(self, device, corner, l, vds, gm_id):
        """id_w, gm_gds, vdsat, cgg_w, cdd_w and vgs at one gm/ID."""
        lower, upper, weight = self._bracket(device, corner, l, vds)
        try:
            low = lower.at(gm_id)
            high = upper.at(gm_id)
        except TableError as error:
            raise TableError(f"{device} at {corner}, l = {l:g} um, vds = {vds:g} V: "
                             f"{error}") from None
        return {name: low[name] + weight * (high[name] - low[name]) for name in LOOKUP_COLUMNS}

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


def read_table(path, rows, seen, sweep=None):
    """Rows of one table file, which must all be of sweep (device, corner) when given."""
    with path.open(newline="") as stream:
        lines = [(number, line) for number, line in enumerate(stream, start=1)
                 if line.strip() and not line.startswith("#")]
    if not lines:
        raise TableError(f"gm/ID table {path} is empty")
    reader = csv.reader([line for _, line in lines])
    header = next(reader)
    missing = [column for column in COLUMNS if column not in header]
    if missing:
        raise TableError(f"gm/ID table {path} lacks columns: {', '.join(missing)}")
    position = {column: header.index(column) for column in COLUMNS}
    for (number, _), fields in zip(lines[1:], reader):
        if len(fields) != len(header):
            raise TableError(f"gm/ID table {path} line {number} has {len(fields)} fields "
                             f"of {len(header)}")
        row = {"device": fields[position["device"]], "corner": fields[position["corner"]]}
        if row["device"] not in tech.DEVICES:
            raise TableError(f"gm/ID table {path} line {number}: unknown device {row['device']!r}")
        if row["corner"] not in CORNERS:
            raise TableError(f"gm/ID table {path} line {number}: unknown corner {row['corner']!r}")
        if sweep and (row["device"], row["corner"]) != sweep:
            raise TableError(f"gm/ID table {path} line {number} holds {row['device']} at "
                             f"{row['corner']}, not {sweep[0]} at {sweep[1]}")
        for column in NUMBER_COLUMNS:
            text = fields[position[column]]
            row[column] = finite(text)
            if row[column] is None:
                raise TableError(f"gm/ID table {path} line {number}: {column} = {text!r} "
                                 "is not a number")
        key = tuple(row[column] for column in ("device", "corner", "l", "vds", "vgs"))
        if key in seen:
            raise TableError(f"gm/ID table {path} line {number} repeats the point {key}")
        seen.add(key)
        rows.append(row)


def load(folder):
    """Every table of a folder written by build(), or a single table file."""
    folder = Path(folder)
    if folder.is_file():
        files = {folder: None}
    elif folder.is_dir():
        files = {folder / table_name(device, corner): (device, corner)
                 for device in sorted(tech.DEVICES) for corner in CORNERS}
        missing = [path.name for path in files if not path.is_file()]
        if missing:
            raise TableError(f"gm/ID table folder {folder} lacks {', '.join(missing)} "
                             "(make tables writes them)")
    else:
        raise TableError(f"gm/ID tables {folder} do not exist")
    rows, seen = [], set()
    for path, sweep in files.items():
        read_table(path, rows, seen, sweep)
    tables = Tables(rows)
    for key, curve in tables.curves.items():
        if len(curve.branch) < 2:
            raise TableError(f"gm/ID tables {folder}: the sweep {key} has no falling gm/ID")
    return tables


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Sweep the thick-oxide devices into gm/ID tables.")
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--workers", type=int, default=None)
    args = parser.parse_args(argv)
    try:
        written = build(args.out, args.workers)
    except SweepError as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 1
    print(f"gmid: {len(written)} tables in {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
