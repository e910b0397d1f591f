# ------------------------------------------------------------------
# sizing/spice.py  ngspice runs at the locked corners
# ------------------------------------------------------------------
import math
import os
import re
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from apposedpairs import files, tech
from apposedpairs.sizing import gmid, resistor

LIMITS = Path("signoff/opamp.limits.toml")
FIGURE = re.compile(r"^\s*([A-Za-z]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
PARAMETER = re.compile(r"^[A-Za-z]\w*$")

# The g5v0d10v5 devices take 5 V from gate to source and 10.5 V from drain
# to source (XSCHEM Device symbols for the Google-Skywater SKY130 Process
# Design Kit, Device list).  A gate of the op-amp can swing the whole
# supply, so the gate rating bounds vdd.
VDD_MAX = 5.0

# The kit pairs res and cap corners as high or low (its rescap models);
# a corner that gives neither runs both typical.
PASSIVE_CORNERS = ("high", "low")

# Newton from all-zero can settle where the res_xhigh_po body has a
# negative resistance, far outside the rails; gear, a large shunt and the
# junction on the Rbias node keep the operating point on the powered one.
OPTIONS = ".option method=gear rshunt=1e12 noopiter"

# seconds a single ngspice run may take before it counts as failed
TIMEOUT = 600


class SpiceError(RuntimeError):
    """An ngspice run that failed or printed no usable figure."""


# ------------------------------------------------------------------
# Limits file
# ------------------------------------------------------------------

def limits(path=LIMITS):
    """The limits file as a table."""
    text = files.read_text(path, "limits file", SpiceError)
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SpiceError(f"limits file {path} is not valid TOML: {error}") from None


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _check_corner(entry, path):
    if not isinstance(entry, dict):
        raise SpiceError(f"limits file {path} has a corner that is not a table")
    missing = [key for key in ("name", "process", "vdd", "temp") if key not in entry]
    if missing:
        raise SpiceError(f"a corner of {path} lacks {', '.join(missing)}")
    name = entry["name"]
    if not isinstance(name, str) or not PARAMETER.match(name):
        raise SpiceError(f"limits file {path} names a corner {name!r}, not a plain word")
    where = f"corner {name} of {path}"
    if not isinstance(entry["process"], str) or not PARAMETER.match(entry["process"]):
        raise SpiceError(f"{where} gives process = {entry['process']!r}, not a model section name")

    vdd = entry["vdd"]
    if not _number(vdd):
        raise SpiceError(f"{where} gives vdd = {vdd!r}, not a number of volts")
    if not 0 < vdd <= VDD_MAX:
        raise SpiceError(f"{where} gives vdd = {vdd:g} V; the g5v0d10v5 devices take a supply "
                         f"above 0 V and at most {VDD_MAX:g} V")
    temp = entry["temp"]
    if not _number(temp):
        raise SpiceError(f"{where} gives temp = {temp!r}, not a temperature in C")
    try:
        tech.check_temperature("temp", temp)
    except tech.RuleError as error:
        raise SpiceError(f"{where}: {error}") from None

    if ("res" in entry) != ("cap" in entry):
        raise SpiceError(f"corner {name} of {path} gives res and cap apart")
    for key in ("res", "cap"):
        if key in entry and entry[key] not in PASSIVE_CORNERS:
            raise SpiceError(f"{where} gives {key} = {entry[key]!r}; the kit's corners are "
                             f"{' and '.join(PASSIVE_CORNERS)}, typical when res and cap are left out")

    params = entry.get("params", {})
    if not isinstance(params, dict):
        raise SpiceError(f"{where} gives params = {params!r}, not a table")
    for key, value in params.items():
        if not PARAMETER.match(key) or not (_number(value) or isinstance(value, str) and value.strip()):
            raise SpiceError(f"{where} gives the parameter {key} = {value!r}, "
                             "not a number or a SPICE value")
    vcm = params.get("vcm")
    if _number(vcm) and not 0 <= vcm <= vdd:
        raise SpiceError(f"{where} gives vcm = {vcm:g} V, outside its supply of 0 to {vdd:g} V")


def corners(path=LIMITS):
    table = limits(path)
    entries = table.get("corner", [])
    if not isinstance(entries, list):
        raise SpiceError(f"limits file {path} gives corner as a value, not as [[corner]] tables")
    found = {}
    for entry in entries:
        _check_corner(entry, path)
        if entry["name"] in found:
            raise SpiceError(f"limits file {path} repeats corner {entry['name']}")
        found[entry["name"]] = entry
    if not found:
        raise SpiceError(f"limits file {path} names no corner")
    return found


def spec(name, path=LIMITS):
    """The [[spec]] row of a name, with at least one finite bound."""
    rows = limits(path).get("spec", [])
    if not isinstance(rows, list):
        raise SpiceError(f"limits file {path} gives spec as a value, not as [[spec]] tables")
    chosen = [row for row in rows if isinstance(row, dict) and row.get("name") == name]
    if not chosen:
        raise SpiceError(f"limits file {path} has no spec row {name}")
    if len(chosen) > 1:
        raise SpiceError(f"limits file {path} repeats the spec row {name}")
    row = chosen[0]
    bounds = [key for key in ("min", "max") if key in row]
    if not bounds:
        raise SpiceError(f"spec row {name} of {path} gives neither min nor max")
    for key in bounds:
        if not _number(row[key]):
            raise SpiceError(f"spec row {name} of {path} gives {key} = {row[key]!r}, not a number")
    if not isinstance(row.get("unit"), str):
        raise SpiceError(f"spec row {name} of {path} gives no unit")
    return row


# ------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------

def _section(library, name):
    text = library.read_text()
    match = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not match:
        raise SpiceError(f"{library} has no section {name}")
    lines = []
    for line in match[1].splitlines():
        words = line.split()
        if line.startswith(".include"):
            lines.append(f".include {library.parent / words[1]}")
        elif line.startswith("."):
            lines.append(line)
    return lines


def models(corner, mismatch=False):
    """Model cards of a corner, with its passives swapped in as the kit pairs them."""
    library = gmid.library()
    text = "\n".join(_section(library, corner["process"] + ("_mm" if mismatch else "")))
    res = corner.get("res", "typ")
    if res != "typ":
        cap = corner["cap"]
        text = text.replace("res_nom", f"res_{res}").replace("cap_nom", f"cap_{cap}")
        text = text.replace("res_typical__cap_typical", f"res_{res}__cap_{cap}")
    return text


def header(corner, seed=None):
    lines = [models(corner, seed is not None), f".temp {corner['temp']}",
             f".param vdd={corner['vdd']}", OPTIONS]
    params = corner.get("params", {})
    lines += [f".param {name}={value}" for name, value in params.items()]
    if seed is not None:
        lines.append(f".option seed={seed}")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------
# Netlist variants
# ------------------------------------------------------------------

RESISTORS = re.compile(r"^X(Rc|Rbias) (\S+) (\S+) \S+ sky130_fd_pr__res_xhigh_po_(\d)p(\d\d) l=(\S+)$", re.M)


def with_temperature(netlist, corner):
    """Rc and Rbias as plain resistors of the value that the kit's R(T) gives at the corner."""
    res = corner.get("res", "typ")

    def plain(match):
        width = float(f"{match[4]}.{match[5]}")
        value = resistor.resistance(float(match[6]), width, corner["temp"], res)
        return f"R{match[1]} {match[2]} {match[3]} {value:.6g}"

    found = sorted(match[0] for match in RESISTORS.findall(netlist))
    if found != ["Rbias", "Rc"]:
        raise SpiceError(f"expected Rc and Rbias once each in the netlist, found "
                         f"{', '.join(found) or 'neither'}")
    return RESISTORS.sub(plain, netlist)


# ------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------

def run(deck, folder):
    """Run one deck in its own folder; return the figures it printed."""
    folder = Path(folder)
    try:
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(gmid.SPICEINIT)
        (folder / "deck.sp").write_text(deck)
    except OSError as error:
        raise SpiceError(f"cannot write the run folder {folder}: {error.strerror}") from None
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    try:
        result = subprocess.run([gmid.NGSPICE, "-b", "deck.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True, errors="replace", timeout=TIMEOUT)
    except FileNotFoundError:
        raise SpiceError(f"{gmid.NGSPICE} is not installed") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice run in {folder} did not finish within {TIMEOUT:g} s") from None
    except OSError as error:
        raise SpiceError(f"cannot start {gmid.NGSPICE}: {error.strerror}") from None
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    # a failed gmin or source stepping is followed by the next method, so
    # only errors and failed measurements end a run
    errors = [line for line in log.splitlines()
              if gmid.NGSPICE_ERROR.search(line)
              or ("failed" in line.lower() and "stepping failed" not in line.lower())]
    if result.returncode or errors:
        first = errors[0] if errors else f"exit code {result.returncode}"
        raise SpiceError(f"ngspice run in {folder} failed: {first.strip()}")
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            value = float(match[2])
            # meas and print give the same value at different precision
            if match[1] in figures and abs(figures[match[1]] - value) > 1e-4 * abs(value):
                raise SpiceError(f"ngspice run in {folder} printed {match[1]} twice, "
                                 f"{figures[match[1]]:g} and {match[2]}")
            figures[match[1]] = value
    return figures


def run_many(jobs, workers=None, progress=None):
    """Run (deck, folder) pairs, one ngspice thread each; results in order.

    progress, if given, is called in this thread as progress(done, total,
    folder name) when each run finishes.  The first failure cancels the
    runs not yet started.
    """
    jobs = list(jobs)
    workers = workers or len(os.sched_getaffinity(0))
    results = [None] * len(jobs)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(run, *job): index for index, job in enumerate(jobs)}
        try:
            for done, future in enumerate(as_completed(futures), 1):
                index = futures[future]
                results[index] = future.result()
                if progress:
                    progress(done, len(jobs), Path(jobs[index][1]).name)
        except BaseException:
            for future in futures:
                future.cancel()
            raise
    return results


def need(figures, names, where):
    missing = [name for name in names if name not in figures]
    if missing:
        raise SpiceError(f"{where} printed no {', '.join(missing)}")
    return figures
