# ------------------------------------------------------------------
# studies/figures.py  Study run figures against the locked rows
# ------------------------------------------------------------------
import json
import re
import subprocess
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from apposedpairs import files
from apposedpairs.checks import datasheet
from apposedpairs.sizing import spice

SOURCE = Path("signoff/opamp.toml")
LIMITS = spice.LIMITS
# the posts and the study's own code, which sign-off does not list as inputs
CODE = ("apposedpairs/checks", "apposedpairs/studies")
FIGURE = datasheet.FIGURE


class StudyError(ValueError):
    """A configuration, run folder or values file that a study table cannot be written from."""


# ------------------------------------------------------------------
# Configuration and limits
# ------------------------------------------------------------------

def read_toml(path, what):
    text = files.read_text(path, what, StudyError)
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise StudyError(f"{what} {path} is not valid TOML: {error}") from None


def benches(path=SOURCE):
    """The [[bench]] tables of a configuration, in its order, each with a plain name."""
    entries = read_toml(path, "configuration").get("bench", [])
    if not isinstance(entries, list) or not entries:
        raise StudyError(f"configuration {path} has no [[bench]] tables")
    names = []
    for entry in entries:
        name = entry.get("name") if isinstance(entry, dict) else None
        if not isinstance(name, str) or not re.fullmatch(r"\w+", name):
            raise StudyError(f"configuration {path} has a bench named {name!r}, not a plain word")
        if name in names:
            raise StudyError(f"configuration {path} repeats the bench {name}")
        names.append(name)
    return entries


def cells(path=SOURCE):
    library = read_toml(path, "configuration").get("library")
    if not isinstance(library, dict) or not isinstance(library.get("cells"), list):
        raise StudyError(f"configuration {path} has no [library] with its cells")
    return library["cells"]


def unmeasured_text(row, cell_names):
    """Why a row has no figure at the corners of a study run."""
    if row.statistic:
        return "mismatch samples at the typical corner only"
    if bench_of(row) in cell_names:
        return "layout figure, not a bench"
    return f"no {bench_of(row)} bench yet"


def rows(path=LIMITS):
    try:
        return datasheet.read_rows(path)
    except (datasheet.DatasheetError, spice.SpiceError) as error:
        raise StudyError(str(error)) from None


def corners(path):
    """The [[corner]] tables of one file, without those it includes."""
    try:
        return spice.corners(path)
    except spice.SpiceError as error:
        raise StudyError(str(error)) from None


def bench_of(row):
    return FIGURE.match(row.figure)[1]


# ------------------------------------------------------------------
# Values file
# ------------------------------------------------------------------

@dataclass
class Run:
    """Figures of a run by row name and corner, for the rows that a bench of the run measures."""
    rows: list
    benches: list
    netlist: str
    by_row: dict = field(default_factory=dict)

    def measured(self, row):
        return not row.statistic and bench_of(row) in self.benches

    def value(self, row, corner):
        return self.by_row[row.name][corner]


def read_values(path, row_list, corner_names, bench_names):
    """values.csv of a run; every row of a bench of the run must have a value at every corner."""
    try:
        sheet = datasheet.read_values(path, row_list, corner_names, netlist=None,
                                      corners_from="the corners of the run")
    except datasheet.DatasheetError as error:
        raise StudyError(str(error)) from None

    run = Run(row_list, list(bench_names), "")
    netlists = {figures.netlist for figures in sheet if figures.netlist}
    run.netlist = netlists.pop() if netlists else ""
    run.by_row = {figures.row.name: figures.by_corner if run.measured(figures.row) else {}
                  for figures in sheet}
    for row in row_list:
        if not run.measured(row):
            continue
        missing = [corner for corner in corner_names if corner not in run.by_row[row.name]]
        if missing:
            shown = ", ".join(missing[:3]) + (f" and {len(missing) - 3} more" if len(missing) > 3 else "")
            raise StudyError(f"{path} has no value of the row {row.name} at {shown} "
                             f"({len(corner_names) - len(missing)} of {len(corner_names)} corners); "
                             f"its bench {bench_of(row)} did not give one")
    return run


# ------------------------------------------------------------------
# Judgement
# ------------------------------------------------------------------

def worst(run, row, corner_names):
    """Corner and Value of least margin over the corners given; the first corner on a tie."""
    if not corner_names:
        raise StudyError(f"row {row.name} is judged over no corner")
    return min(((corner, run.value(row, corner)) for corner in corner_names),
               key=lambda item: row.margin(item[1].value))


def misses(run, row, corner_names):
    return [(corner, run.value(row, corner)) for corner in corner_names
            if not row.meets(run.value(row, corner).value)]


def limit_text(row):
    parts = []
    if row.low is not None:
        parts.append(f"at least {row.low:g}")
    if row.high is not None:
        parts.append(f"at most {row.high:g}")
    return " and ".join(parts)


# ------------------------------------------------------------------
# Run folder and its commit
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Report:
    name: str
    version: str
    inputs: tuple


def read_report(path):
    text = files.read_text(path, "report", StudyError)
    try:
        report = json.loads(text)
    except json.JSONDecodeError as error:
        raise StudyError(f"{path}, line {error.lineno}: not valid JSON ({error.msg})") from None
    if not isinstance(report, dict):
        raise StudyError(f"{path} holds no JSON object")
    for key in ("name", "version"):
        if not isinstance(report.get(key), str) or not report[key].strip():
            raise StudyError(f"{path} gives no {key}")
    inputs = report.get("inputs")
    if not isinstance(inputs, dict) or not inputs:
        raise StudyError(f"{path} lists no inputs")
    return Report(report["name"], report["version"], tuple(sorted(inputs)))


def commit(paths, root="."):
    """Short hash of the last commit that changed the tracked paths, marked when they differ from it."""
    def git(*words):
        try:
            result = subprocess.run(["git", *words], cwd=root, capture_output=True, text=True)
        except OSError as error:
            raise StudyError(f"cannot run git: {error.strerror}") from None
        if result.returncode:
            raise StudyError(f"git {' '.join(words[:2])} failed: {result.stderr.strip()}")
        return result.stdout

    tracked = [path for path in git("ls-files", "--", *paths).splitlines() if path]
    if not tracked:
        raise StudyError("no input of the run is tracked by git, so no commit can be named")
    found = git("log", "-1", "--format=%h", "--", *tracked).strip()
    if not found:
        raise StudyError("git gives no commit for the inputs of the run")
    changed = git("status", "--porcelain", "--", *tracked).strip()
    return f"{found} with uncommitted changes" if changed else found
