# ------------------------------------------------------------------
# checks/datasheet.py  Op-amp datasheet page from a sign-off run
# ------------------------------------------------------------------
import argparse
import csv
import decimal
import json
import math
import re
import statistics
import sys
import textwrap
from dataclasses import dataclass, field
from pathlib import Path

from apposedpairs import files
from apposedpairs.sizing import spice

COMMAND = "python3 -m apposedpairs.checks.datasheet"
HEADER = ["row", "where", "value", "unit", "netlist"]
NETLIST = "schematic"
FIGURE = re.compile(r"^(\w+)\.(\w+)$")
SIGMA_WHERE = re.compile(r"^(\w+), sigma of (\d+) samples$")
SAMPLE = re.compile(r"^(\w+)_sample_(\d+)$")
SEED = re.compile(r"^\s*\.option\s+seed\s*=\s*(\S+)\s*$", re.I)
STATISTICS = ("sigma",)
SIGNIFICANT = 4
WIDTH = 95


# fault patches are inputs of the faults check, not of the figures
FAULTS = "tests/faults/"


class DatasheetError(ValueError):
    """A sign-off run or limits file that the datasheet cannot be written from."""


# ------------------------------------------------------------------
# Limits file
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Row:
    name: str
    about: str
    unit: str
    low: float | None
    high: float | None
    figure: str
    stretch: bool = False
    statistic: str | None = None
    samples: int | None = None

    def meets(self, value):
        return (self.low is None or value >= self.low) and (self.high is None or value <= self.high)

    def margin(self, value):
        """Distance to the nearer limit, negative outside."""
        margins = []
        if self.low is not None:
            margins.append(value - self.low)
        if self.high is not None:
            margins.append(self.high - value)
        return min(margins)


def read_rows(path):
    """Every [[spec]] row of the limits file, in its order."""
    entries = spice.limits(path).get("spec", [])
    if not isinstance(entries, list) or not entries:
        raise DatasheetError(f"limits file {path} has no [[spec]] rows")
    rows = []
    for entry in entries:
        if not isinstance(entry, dict) or not isinstance(entry.get("name"), str):
            raise DatasheetError(f"limits file {path} has a spec row without a name")
        name = entry["name"]
        checked = spice.spec(name, path)
        where = f"spec row {name} of {path}"
        figure = checked.get("figure")
        if not isinstance(figure, str) or not FIGURE.match(figure):
            raise DatasheetError(f"{where} gives figure = {figure!r}, not bench.name")
        statistic = checked.get("statistic")
        samples = checked.get("samples")
        if statistic is not None:
            if statistic not in STATISTICS:
                raise DatasheetError(f"{where} gives statistic = {statistic!r}, which this page "
                                     f"cannot check (only {', '.join(STATISTICS)})")
            if isinstance(samples, bool) or not isinstance(samples, int) or samples < 2:
                raise DatasheetError(f"{where} gives samples = {samples!r}, not a count of at least 2")
        rows.append(Row(name, str(checked.get("about", name)), checked["unit"], checked.get("min"),
                        checked.get("max"), figure, checked.get("stretch") is True, statistic, samples))
    return rows


# ------------------------------------------------------------------
# Values of the run
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Value:
    value: float
    text: str
    line: int


@dataclass
class Figures:
    """Values of one spec row by corner; a statistic row holds one corner."""
    row: Row
    by_corner: dict = field(default_factory=dict)
    count: int | None = None
    netlist: str | None = None

    @property
    def measured(self):
        return bool(self.by_corner)


def parse_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text!r} is not a finite number")
    return value


def split_line(line, where):
    # one line at a time, so an open quote cannot swallow the lines after it
    try:
        return next(csv.reader([line], strict=True), [])
    except csv.Error as error:
        raise DatasheetError(f"{where}: {error}") from None


def read_values(path, rows, corners, netlist=NETLIST, corners_from="the limits file"):
    """values.csv as Figures by row name, every binding row complete.

    Every line must be on the netlist named, or with None on that of the first line.
    """
    text = files.read_text(path, "values file", DatasheetError)
    first = None
    by_name = {row.name: Figures(row) for row in rows}
    seen = set()
    lines = text.splitlines()
    if not lines or split_line(lines[0], f"{path}, line 1") != HEADER:
        raise DatasheetError(f"{path}, line 1: header is not {','.join(HEADER)}")

    for number, line in enumerate(lines[1:], 2):
        where = f"{path}, line {number}"
        cells = split_line(line, where)
        if len(cells) != len(HEADER):
            raise DatasheetError(f"{where}: {len(cells)} fields, not {len(HEADER)}")
        name, place, word, unit, line_netlist = cells
        if name not in by_name:
            raise DatasheetError(f"{where}: row {name!r} is not in the limits file")
        figures = by_name[name]
        row = figures.row
        if unit != row.unit:
            raise DatasheetError(f"{where}: {name} is in {unit!r}, the limits file gives {row.unit}")
        if netlist is not None and line_netlist != netlist:
            raise DatasheetError(f"{where}: netlist {line_netlist!r}; this page is written from "
                                 f"{netlist} figures only")
        if not line_netlist:
            raise DatasheetError(f"{where}: {name} names no netlist")
        if first is not None and line_netlist != first:
            raise DatasheetError(f"{where}: {name} is on the {line_netlist}, the lines before on "
                                 f"the {first}")
        first = line_netlist
        figures.netlist = line_netlist

        corner = place
        if row.statistic:
            match = SIGMA_WHERE.match(place)
            if not match:
                raise DatasheetError(f"{where}: {name} is given at {place!r}, not "
                                     "'CORNER, sigma of N samples'")
            corner, count = match[1], int(match[2])
            if count != row.samples:
                raise DatasheetError(f"{where}: {name} is a sigma of {count} samples, the limits "
                                     f"file asks for {row.samples}")
            figures.count = count
            if figures.by_corner and corner not in figures.by_corner:
                raise DatasheetError(f"{where}: {name} is given at a second corner, {corner}")
        if corner not in corners:
            raise DatasheetError(f"{where}: corner {corner!r} is not in {corners_from}")
        if (name, corner) in seen:
            raise DatasheetError(f"{where}: {name} at {corner} is repeated")
        seen.add((name, corner))
        figures.by_corner[corner] = Value(parse_number(word, f"{where}: {name} at {corner}"),
                                          word, number)

    for figures in by_name.values():
        row = figures.row
        if row.statistic:
            if not figures.measured and not row.stretch:
                raise DatasheetError(f"{path} has no value of the row {row.name}")
            continue
        missing = [corner for corner in corners if corner not in figures.by_corner]
        if not missing or (row.stretch and len(missing) == len(corners)):
            continue
        shown = ", ".join(missing[:3]) + (f" and {len(missing) - 3} more" if len(missing) > 3 else "")
        raise DatasheetError(f"{path} has no value of the row {row.name} at {shown} "
                             f"({len(corners) - len(missing)} of {len(corners)} corners)")
    return [by_name[row.name] for row in rows]


def worst(figures):
    """Corner and Value of least margin; the first corner on a tie."""
    if not figures.by_corner:
        raise DatasheetError(f"row {figures.row.name} has no value")
    return min(figures.by_corner.items(), key=lambda item: figures.row.margin(item[1].value))


def agrees(value, text):
    """True when value lies within half a unit of the last digit printed in text.

    One ulp is added because a figure printed at full float precision
    leaves no room for a different summation order.
    """
    try:
        exponent = decimal.Decimal(text.strip()).as_tuple().exponent
    except decimal.InvalidOperation:
        return False
    printed = float(text)
    return abs(value - printed) <= 0.5 * 10.0 ** exponent + math.ulp(printed)


# ------------------------------------------------------------------
# Report of the run
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Report:
    name: str
    version: str
    verdict: str
    layout: bool
    inputs: dict


def read_report(path, sheet):
    """Version, verdict and layout state, with each worst figure checked against values.csv."""
    text = files.read_text(path, "report", DatasheetError)
    try:
        report = json.loads(text)
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}, line {error.lineno}: not valid JSON ({error.msg})") from None
    if not isinstance(report, dict):
        raise DatasheetError(f"{path} holds no JSON object")
    for key in ("name", "version", "verdict"):
        if not isinstance(report.get(key), str) or not report[key].strip():
            raise DatasheetError(f"{path} gives no {key}")
    checks, found = report.get("checks"), report.get("figures")
    if not isinstance(checks, dict) or not isinstance(checks.get("drc"), dict):
        raise DatasheetError(f"{path} has no drc check")
    if not isinstance(found, dict):
        raise DatasheetError(f"{path} has no figures")
    inputs = report.get("inputs")
    if not isinstance(inputs, dict) or not inputs:
        raise DatasheetError(f"{path} lists no inputs")
    for name, digest in inputs.items():
        if not isinstance(digest, str) or not re.fullmatch(r"[0-9a-f]{64}", digest):
            raise DatasheetError(f"{path} gives input {name} the digest {digest!r}, not a SHA-256")

    for figures in sheet:
        key = f"spec.{figures.row.name}.{NETLIST}"
        if not figures.measured:
            if key in found:
                raise DatasheetError(f"{path} gives {key} = {found[key]!r}, but values.csv "
                                     f"has no value of {figures.row.name}")
            continue
        corner, value = worst(figures)
        if key not in found:
            raise DatasheetError(f"{path} gives no {key}")
        reported = found[key]
        if isinstance(reported, bool) or not isinstance(reported, (int, float)):
            raise DatasheetError(f"{path} gives {key} = {reported!r}, not a number")
        if not agrees(reported, value.text):
            raise DatasheetError(f"{path} gives {key} = {reported!r}, values.csv line "
                                 f"{value.line} gives the worst as {value.text} at {corner}")
    return Report(report["name"], report["version"], report["verdict"],
                  checks["drc"].get("status") != "n/a", inputs)


# ------------------------------------------------------------------
# Monte Carlo samples
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Sample:
    number: int
    seed: int
    value: float


@dataclass(frozen=True)
class MonteCarlo:
    row: Row
    corner: str
    samples: tuple
    mean: float
    sigma: float
    printed: str

    @property
    def least(self):
        return min(self.samples, key=lambda sample: sample.value)

    @property
    def greatest(self):
        return max(self.samples, key=lambda sample: sample.value)


def read_post(path, name):
    text = files.read_text(path, "post log", DatasheetError)
    pattern = re.compile(rf"^\s*{name}\b(.*)$")
    found = None
    for number, line in enumerate(text.splitlines(), 1):
        match = pattern.match(line)
        if not match:
            continue
        where = f"{path}, line {number}"
        rest = match[1].strip()
        if not rest.startswith("="):
            raise DatasheetError(f"{where}: {name} is not followed by '='")
        if found is not None:
            raise DatasheetError(f"{where}: {name} is printed twice")
        found = parse_number(rest[1:].strip(), f"{where}: {name}")
    if found is None:
        raise DatasheetError(f"{path} prints no {name}")
    return found


def read_seed(path):
    text = files.read_text(path, "sample deck", DatasheetError)
    seeds = []
    for number, line in enumerate(text.splitlines(), 1):
        match = SEED.match(line)
        if match:
            if not re.fullmatch(r"\d+", match[1]):
                raise DatasheetError(f"{path}, line {number}: seed {match[1]!r} is not a whole number")
            seeds.append(int(match[1]))
    if len(seeds) != 1:
        raise DatasheetError(f"{path} sets {'no' if not seeds else len(seeds)} seeds, not one")
    return seeds[0]


def read_samples(run, figures):
    """The Monte Carlo of a sigma row from its sample folders, checked against values.csv."""
    row = figures.row
    bench, name = FIGURE.match(row.figure).groups()
    (corner, printed), = figures.by_corner.items()
    folder = run / "spec" / bench
    if not folder.is_dir():
        raise DatasheetError(f"sample folder {folder} does not exist")
    numbers = sorted(int(match[2]) for match in map(SAMPLE.match, (path.name for path in folder.iterdir()))
                     if match and match[1] == corner)
    if len(numbers) != row.samples:
        raise DatasheetError(f"{folder} holds {len(numbers)} samples at {corner}, the row "
                             f"{row.name} asks for {row.samples}")

    samples, seeds = [], {}
    for number in numbers:
        sample_folder = folder / f"{corner}_sample_{number}"
        seed = read_seed(sample_folder / "run.sp")
        if seed in seeds:
            raise DatasheetError(f"{sample_folder / 'run.sp'} repeats seed {seed} of sample {seeds[seed]}")
        seeds[seed] = number
        samples.append(Sample(number, seed, read_post(sample_folder / "post.log", name)))

    values = [sample.value for sample in samples]
    sigma = statistics.stdev(values)
    if not agrees(sigma, printed.text):
        raise DatasheetError(f"sigma of the {len(values)} samples in {folder} is {sigma!r} {row.unit}, "
                             f"values.csv line {printed.line} gives {printed.text}")
    return MonteCarlo(row, corner, tuple(samples), statistics.fmean(values), sigma, printed.text)


# ------------------------------------------------------------------
# Document
# ------------------------------------------------------------------

def decimals(values):
    """Decimal places that leave four significant digits in the largest magnitude."""
    largest = max(abs(value) for value in values)
    if largest == 0:
        return SIGNIFICANT - 1
    return max(0, SIGNIFICANT - 1 - math.floor(math.log10(largest)))


def fixed(value, places):
    text = f"{value:.{places}f}"
    return text[1:] if text.startswith("-") and float(text) == 0 else text


def bound(value):
    return "" if value is None else f"{value:g}"


def span(values):
    values = sorted(set(values))
    return f"{values[0]:g}" if len(values) == 1 else f"{values[0]:g} to {values[-1]:g}"


def seed_range(seeds):
    seeds = sorted(seeds)
    if seeds == list(range(seeds[0], seeds[-1] + 1)):
        return f"{seeds[0]} to {seeds[-1]}"
    return ", ".join(str(seed) for seed in seeds)


def words(items):
    items = list(items)
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def mismatch(sheet):
    """The sentence that names the Monte Carlo rows, the only figures with mismatch."""
    names = [figures.row.name for figures in sheet if figures.row.statistic]
    if not names:
        return f"Every figure is of the {NETLIST} without mismatch."
    return f"Every figure except {words(names)} is of the {NETLIST} without mismatch."


def conditions(corners):
    """cl and vcm as the corners give them, one value or a list of values."""
    parts = []
    for name, text in (("cl", "the output loaded by cl = {} to ground"),
                       ("vcm", "the input at vcm = {} V")):
        found = []
        for corner in corners.values():
            value = corner.get("params", {}).get(name)
            if value is None:
                raise DatasheetError(f"corner {corner['name']} gives no {name}")
            if str(value) not in found:
                found.append(str(value))
        parts.append(text.format(" or ".join(found)))
    return parts


def wrap(text):
    return textwrap.wrap(text, WIDTH, break_on_hyphens=False)


def list_table(header, body):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header, *body]:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" if cell != "" else "     -" for cell in cells[1:]]
    return lines + [""]


def document(sheet, corners, monte_carlo, report, command=COMMAND):
    places = {figures.row.name: decimals(value.value for value in figures.by_corner.values())
              for figures in sheet if figures.measured}
    load, common_mode = conditions(corners)
    processes = list(dict.fromkeys(corner["process"] for corner in corners.values()))
    lines = [
        "=============================",
        "apposedpairs op-amp datasheet",
        "=============================",
        "",
        "1. Specification",
        "================",
        "",
        *wrap("The op-amp (cell ``opamp``) is a two-stage amplifier on the 3.3 V supply, a PMOS-input "
              "folded cascode with a PMOS cascode mirror load followed by an NMOS common-source "
              "stage, Miller compensated through the nulling resistor Rc. A constant-gm core with "
              "a static start-up sets every branch current."),
        "",
        *wrap(f"Every figure is taken with the op-amp as a unity-gain follower, {load} and {common_mode}, "
              f"at each of the {len(corners)} corners of the specification. The corners cover the "
              f"{words(processes)} processes from {span(c['temp'] for c in corners.values())} C "
              f"and {span(c['vdd'] for c in corners.values())} V. ngspice applies no temperature "
              "coefficient to the res_xhigh_po body, so Rc and Rbias keep their 25 C values in these "
              "figures, and the op-amp resistor study gives every row with the kit's R(T). "
              f"{mismatch(sheet)}"),
        "",
        *wrap(f"This page is generated by ``{command}`` (``make datasheet``) from the sign-off run "
              "named in section 4. It is regenerated whenever the run changes and is not edited."),
        "",
        *wrap("Every row of the specification is listed below with the worst figure over the "
              "corners and the corner where it falls. The worst figure is the one with the least "
              "margin to a limit. Figures on this page are rounded to the decimal place that leaves "
              "four significant digits in the largest magnitude of their row."),
        "",
    ]
    body = []
    for figures in sheet:
        row = figures.row
        mark = " (stretch)" if row.stretch else ""
        if not figures.measured:
            body.append([row.name, row.about, bound(row.low), bound(row.high), row.unit, "", "",
                         f"not measured yet{mark}"])
            continue
        corner, value = worst(figures)
        if row.statistic:
            corner = f"{corner} ({figures.count} samples)"
        state = "met" if row.meets(value.value) else "missed"
        body.append([row.name, row.about, bound(row.low), bound(row.high), row.unit,
                     fixed(value.value, places[row.name]), corner, f"{state} on the {NETLIST}{mark}"])
    lines += list_table(["Row", "Parameter", "Min", "Max", "Unit", "Worst", "Corner", "Status"], body)

    lines += [
        "2. Figures at each corner",
        "=========================",
        "",
    ]
    for stretch, kind in ((False, "binding"), (True, "stretch")):
        columns = [figures for figures in sheet
                   if figures.measured and not figures.row.statistic and figures.row.stretch == stretch]
        if not columns:
            lines += [f"No {kind} row is measured at each corner yet.", ""]
            continue
        lines += [*wrap(f"The figures of every {kind} row measured at each corner are listed below, "
                        "in the order of the specification."), ""]
        body = [[name] + [fixed(figures.by_corner[name].value, places[figures.row.name])
                          for figures in columns]
                for name in corners]
        lines += list_table(["Corner"] + [f"{figures.row.name} ({figures.row.unit})" for figures in columns],
                            body)

    lines += ["3. Offset Monte Carlo", "=====================", ""]
    if not monte_carlo:
        lines += ["No Monte Carlo row is measured yet.", ""]
    for carlo in monte_carlo:
        row = carlo.row
        unit = row.unit
        bench, name = FIGURE.match(row.figure).groups()
        digits = decimals(sample.value for sample in carlo.samples)
        least, greatest = carlo.least, carlo.greatest
        state = "met" if row.meets(carlo.sigma) else "missed"
        lines += [
            *wrap(f"The row {row.name} is judged on {len(carlo.samples)} mismatch samples of the "
                  f"{bench} bench at {carlo.corner}. Sign-off runs them with fixed seeds, which are "
                  f"read here from the ``.option seed`` line of each sample deck. The figure of a sample is the "
                  f"{name} in its post.log, the offset of larger magnitude after the two power-up "
                  "ramps. Sigma is the sample standard "
                  f"deviation, with n - 1 in the denominator, which reproduces the {row.name} figure "
                  f"of the run ({carlo.printed} {unit}). The generator fails when the two differ by "
                  "more than half a unit in the last printed digit."),
            "",
            "The statistics of the samples are listed below.",
            "",
        ]
        limit = " and ".join(part for part in (
            f"at least {row.low:g}" if row.low is not None else "",
            f"at most {row.high:g}" if row.high is not None else "") if part)
        lines += list_table(["Quantity", "Value", "Unit"], [
            ["Samples", str(len(carlo.samples)), ""],
            ["Seeds", seed_range(sample.seed for sample in carlo.samples), ""],
            ["Mean", fixed(carlo.mean, digits), unit],
            ["Sigma", fixed(carlo.sigma, digits), unit],
            ["Least", f"{fixed(least.value, digits)} (seed {least.seed})", unit],
            ["Greatest", f"{fixed(greatest.value, digits)} (seed {greatest.seed})", unit],
            ["Limit on sigma", limit, unit],
            ["Status", f"{state} on the {NETLIST}", ""],
        ])

    layout = ("The op-amp has no layout yet, so every figure is from its schematic and DRC, LVS "
              "and extraction did not apply." if not report.layout else
              f"Every figure on this page is from the {NETLIST}.")
    lines += [
        "4. Sign-off run",
        "===============",
        "",
        *wrap(f"The figures come from ``signoff run signoff/{report.name}.toml`` (signoff "
              f"{report.version}), whose verdict was {report.verdict}. {layout}"),
        "",
        *wrap("The inputs that the figures rest on are listed below with the first 12 digits of "
              "their SHA-256 digests. The fault patches, which the run also read, are left out."),
        "",
        *list_table(["Input", "SHA-256"], [[f"``{name}``", digest[:12]]
                                           for name, digest in sorted(report.inputs.items())
                                           if not name.startswith(FAULTS)]),
    ]
    return "\n".join(lines)


# ------------------------------------------------------------------
# Committed page
# ------------------------------------------------------------------

def page_tables(text):
    """The rows of every list-table in a page, each row a list of its cells."""
    tables, rows = [], None
    for line in text.splitlines():
        if line.startswith(".. list-table::"):
            rows = []
            tables.append(rows)
        elif rows is not None and line.startswith("   * - "):
            rows.append([line[len("   * - "):].strip()])
        elif rows is not None and rows and line.startswith("     -"):
            rows[-1].append(line[len("     -"):].strip())
        elif rows is not None and line and not line.startswith("   "):
            rows = None
    return tables


def page_figure(path, row, corner):
    """The figure of a row at a corner from the per-corner tables of a datasheet page."""
    text = files.read_text(path, "datasheet page", DatasheetError)
    for table in page_tables(text):
        if not table or table[0][0] != "Corner":
            continue
        header = [cell.split(" (")[0] for cell in table[0]]
        if row not in header:
            continue
        column = header.index(row)
        for cells in table[1:]:
            if cells[0] == corner:
                if len(cells) != len(header):
                    raise DatasheetError(f"{path}: the line of {corner} has {len(cells)} cells, "
                                         f"not {len(header)}")
                return parse_number(cells[column], f"{path}, {row} at {corner}")
        raise DatasheetError(f"{path} has no figure of {row} at {corner}")
    raise DatasheetError(f"{path} has no column {row} in a table of figures at each corner")


# ------------------------------------------------------------------
# Command
# ------------------------------------------------------------------

def build(run, limits):
    """The document text of a run folder, or DatasheetError."""
    run = Path(run)
    if not run.is_dir():
        raise DatasheetError(f"run folder {run} does not exist")
    corners = spice.corners(limits)
    rows = read_rows(limits)
    sheet = read_values(run / "spec" / "values.csv", rows, corners)
    report = read_report(run / "report.json", sheet)
    monte_carlo = [read_samples(run, figures) for figures in sheet
                   if figures.row.statistic and figures.measured]
    return document(sheet, corners, monte_carlo, report), sheet, monte_carlo


def main(argv=None):
    parser = argparse.ArgumentParser(description="Op-amp datasheet page from a sign-off run.")
    parser.add_argument("--run", default="build/signoff/opamp")
    parser.add_argument("--limits", default=str(spice.LIMITS))
    parser.add_argument("--out", default="build/opamp_datasheet.rst")
    args = parser.parse_args(argv)
    try:
        text, sheet, monte_carlo = build(args.run, args.limits)
    except (DatasheetError, spice.SpiceError) as error:
        message = " ".join(str(error).split())
        print(f"datasheet: {message}", file=sys.stderr)
        return 1

    try:
        out = Path(args.out)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text)
    except OSError as error:
        print(f"datasheet: cannot write {args.out}: {error.strerror}", file=sys.stderr)
        return 1
    measured = sum(figures.measured for figures in sheet)
    print(f"datasheet: {measured} of {len(sheet)} rows measured, {len(monte_carlo)} Monte Carlo "
          f"rows, written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
