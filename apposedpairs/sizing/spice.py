# ------------------------------------------------------------------
# sizing/spice.py  ngspice runs at the locked corners
# ------------------------------------------------------------------
import os
import re
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from apposedpairs.sizing import gmid

LIMITS = Path("signoff/opamp.limits.toml")
FIGURE = re.compile(r"^\s*([A-Za-z]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")

# Newton from all-zero can settle where the res_xhigh_po body has a
# negative resistance, far outside the rails; gear, a large shunt and the
# junction on the Rbias node keep the operating point on the powered one.
OPTIONS = ".option method=gear rshunt=1e12"


class SpiceError(RuntimeError):
    """An ngspice run that failed or printed no usable figure."""


def corners(path=LIMITS):
    try:
        table = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise SpiceError(f"limits file {path} does not exist") from None
    except tomllib.TOMLDecodeError as error:
        raise SpiceError(f"limits file {path} is not valid TOML: {error}") from None
    found = {}
    for entry in table.get("corner", []):
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in entry]
        if missing:
            raise SpiceError(f"a corner of {path} lacks {', '.join(missing)}")
        if ("res" in entry) != ("cap" in entry):
            raise SpiceError(f"corner {entry['name']} of {path} gives res and cap apart")
        if entry["name"] in found:
            raise SpiceError(f"limits file {path} repeats corner {entry['name']}")
        found[entry["name"]] = entry
    if not found:
        raise SpiceError(f"limits file {path} names no corner")
    return found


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


def run(deck, folder):
    """Run one deck in its own folder; return the figures it printed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(gmid.SPICEINIT)
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    try:
        result = subprocess.run([gmid.NGSPICE, "-b", "deck.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True)
    except FileNotFoundError:
        raise SpiceError(f"{gmid.NGSPICE} is not installed") from None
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


def run_many(jobs, workers=None):
    """Run (deck, folder) pairs, one ngspice thread each; results in order."""
    workers = workers or os.cpu_count() or 1
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda job: run(*job), jobs))


def need(figures, names, where):
    missing = [name for name in names if name not in figures]
    if missing:
        raise SpiceError(f"{where} printed no {', '.join(missing)}")
    return figures
