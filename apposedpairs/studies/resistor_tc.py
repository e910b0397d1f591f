# ------------------------------------------------------------------
# studies/resistor_tc.py  Benches rerun with R(T) on Rc and Rbias
# ------------------------------------------------------------------
import argparse
import json
import math
import re
import sys
from pathlib import Path

from apposedpairs import files
from apposedpairs.checks.datasheet import decimals, fixed, list_table, wrap
from apposedpairs.sizing import resistor
from apposedpairs.studies import figures
from apposedpairs.studies.figures import StudyError

COMMAND = "python3 -m apposedpairs.studies.resistor_tc"
SCHEMATIC = Path("apposedpairs/sizing/opamp.spice")
FOLDER = Path("build/studies/resistor")
NOMINAL_TEMP = 27

RESISTORS = ("Rbias", "Rc")
FORM = re.compile(r"^X(Rbias|Rc) (\S+) (\S+) (\S+) sky130_fd_pr__res_xhigh_po_(\d)p(\d\d) l=(\S+)$")
MODEL = "rxhigh_rt"
SHEET = resistor.SHEET
HEAD_FACTOR = resistor.HEAD_FACTOR

# Each configuration is written as VARIANT/opamp.toml, so that the open
# items of signoff/pending cover its run as they cover CI's.
CONFIG = "opamp.toml"
VARIANTS = {
    "modeled": ("opamp-modeled", False),
    "rt":      ("opamp-rt", True),
}


# ------------------------------------------------------------------
# Schematic with plain resistors
# ------------------------------------------------------------------

def kit_coefficients(directory=None):
    """tc1, tc2 and tnom of the kit's res_xhigh_po body, as the kit writes them."""
    path = resistor.kit_directory(directory) / resistor.MODELS
    try:
        terms = resistor._model_terms(resistor._subckt(path), resistor.BODY, path)
    except resistor.ModelError as error:
        raise StudyError(str(error)) from None
    missing = [name for name in ("tc1", "tc2", "tnom") if name not in terms]
    if missing:
        raise StudyError(f"{path} gives no {', '.join(missing)} for .model {resistor.BODY}")
    return terms


def value_terms(length, width, directory=None):
    """Squares of the body and ohms of one head at a head factor of 1, from the kit's model."""
    try:
        head, body = resistor.head_and_body(length, width, "typ", directory)
        sheet = resistor.sheet_resistance("typ", directory)
        factor = resistor._corner_parameters("typ", directory).evaluate(HEAD_FACTOR)
    except (resistor.ModelError, ValueError) as error:
        raise StudyError(str(error)) from None
    return body / sheet, head / factor


def plain_line(name, node_a, node_b, length, width, directory=None):
    squares, head = value_terms(length, width, directory)
    return f"R{name} {node_a} {node_b} {MODEL} r={{{squares:.10g}*{SHEET}+{2 * head:.10g}*{HEAD_FACTOR}}}"


def substitute(netlist, directory=None):
    """The netlist with Rc and Rbias as plain resistors that carry the kit's coefficients."""
    lines = netlist.splitlines()
    places = {name: [] for name in RESISTORS}
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0][0] in "xX" and words[0][1:].lower() in ("rbias", "rc"):
            places["Rbias" if words[0][1:].lower() == "rbias" else "Rc"].append(index)

    for name in RESISTORS:
        found = places[name]
        if not found:
            raise StudyError(f"the schematic has no line of X{name}")
        if len(found) > 1:
            shown = ", ".join(str(index + 1) for index in found)
            raise StudyError(f"the schematic places X{name} {len(found)} times (lines {shown})")
        index = found[0]
        line = lines[index]
        match = FORM.match(line)
        if not match or match[1] != name:
            raise StudyError(f"line {index + 1} of X{name} is not 'X{name} A B SUB "
                             f"sky130_fd_pr__res_xhigh_po_WpWW l=L': {line.strip()!r}")
        if index + 1 < len(lines) and lines[index + 1].lstrip().startswith("+"):
            raise StudyError(f"line {index + 1} of X{name} continues on the next line")
        try:
            length = float(match[7])
        except ValueError:
            raise StudyError(f"line {index + 1} of X{name} gives l={match[7]}, not a length in um") from None
        if not math.isfinite(length):
            raise StudyError(f"line {index + 1} of X{name} gives l={match[7]}, not a length in um")
        width = float(f"{match[5]}.{match[6]}")
        lines[index] = plain_line(name, match[2], match[3], length, width, directory)

    terms = kit_coefficients(directory)
    start = next((index for index, line in enumerate(lines) if line.lower().startswith(".subckt")), None)
    if start is None:
        raise StudyError("the schematic has no .subckt")
    card = [
        "* Rc and Rbias are plain resistors with the kit's body coefficients, because",
        "* ngspice drops them from the res_xhigh_po body.  tnom is the kit's.",
        f".model {MODEL} r tc1={terms['tc1']} tc2={terms['tc2']} tnom={terms['tnom']}",
    ]
    return "\n".join(lines[:start] + card + lines[start:]) + "\n"


# ------------------------------------------------------------------
# Configurations
# ------------------------------------------------------------------

def toml_value(value, where):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        if not math.isfinite(value):
            raise StudyError(f"{where} is {value}, which TOML cannot hold")
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item, where) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{toml_key(key)} = {toml_value(item, where)}" for key, item in value.items()) + "}"
    raise StudyError(f"{where} is a {type(value).__name__}, which the study cannot copy")


def toml_key(key):
    return key if re.fullmatch(r"[A-Za-z0-9_-]+", key) else json.dumps(key)


def table_lines(header, table, where):
    lines = [header]
    width = max(len(toml_key(key)) for key in table) if table else 0
    for key, value in table.items():
        lines.append(f"{toml_key(key):{width}} = {toml_value(value, f'{where}.{key}')}")
    return lines + [""]


def configuration(source, name, schematic, file_name):
    """A sign-off configuration of the source's benches, limits and settings on one schematic."""
    table = figures.read_toml(source, "configuration")
    figures.benches(source)
    include = table.get("include")
    if not isinstance(include, str) or not include:
        raise StudyError(f"configuration {source} includes no limits file")
    library = table.get("library")
    if not isinstance(library, dict) or not isinstance(library.get("cells"), list):
        raise StudyError(f"configuration {source} has no [library] with its cells")

    lines = [
        "# ------------------------------------------------------------------",
        f"# {file_name}  Resistor study run {name}, written by the study",
        "# ------------------------------------------------------------------",
        f"include = {toml_value(include, 'include')}",
        f"name    = {toml_value(name, 'name')}",
        "",
    ]
    lines += table_lines("[library]", {**library, "layout": "", "schematic": str(schematic)}, "library")
    for key, value in table.items():
        if key in ("include", "name", "library", "fault"):
            continue
        if isinstance(value, dict):
            lines += table_lines(f"[{toml_key(key)}]", value, key)
        elif isinstance(value, list) and value and all(isinstance(item, dict) for item in value):
            for item in value:
                lines += table_lines(f"[[{toml_key(key)}]]", item, key)
        else:
            lines += [f"{toml_key(key)} = {toml_value(value, key)}", ""]
    return "\n".join(lines).rstrip() + "\n"


def prepare(out=FOLDER, source=figures.SOURCE, schematic=SCHEMATIC, directory=None):
    """Write the substituted schematic and both configurations; return the configuration paths."""
    out = Path(out)
    text = files.read_text(schematic, "schematic", StudyError)
    changed = substitute(text, directory)
    written = {}
    try:
        for variant, (name, substituted) in VARIANTS.items():
            folder = out / variant
            folder.mkdir(parents=True, exist_ok=True)
            path = schematic
            if substituted:
                path = folder / "opamp.spice"
                path.write_text(changed)
            written[variant] = folder / CONFIG
            written[variant].write_text(configuration(source, name, path, f"{variant}/{CONFIG}"))
    except OSError as error:
        raise StudyError(f"cannot write the study folder {out}: {error.strerror}") from None
    return written


# ------------------------------------------------------------------
# Page
# ------------------------------------------------------------------

def resistor_table(schematic=SCHEMATIC, directory=None):
    """(name, length, width, {res: R0}) of Rc and Rbias in the committed schematic."""
    text = files.read_text(schematic, "schematic", StudyError)
    found = []
    for name in RESISTORS:
        match = next((FORM.match(line) for line in text.splitlines()
                      if FORM.match(line) and FORM.match(line)[1] == name), None)
        if match is None:
            raise StudyError(f"{schematic} has no line of X{name}")
        length, width = float(match[7]), float(f"{match[5]}.{match[6]}")
        values = {}
        for res in ("low", "typ", "high"):
            try:
                values[res] = sum_of(resistor.head_and_body(length, width, res, directory))
            except (resistor.ModelError, ValueError) as error:
                raise StudyError(str(error)) from None
        found.append((name, length, width, values))
    return found


def sum_of(head_and_body):
    head, body = head_and_body
    return 2 * head + body


def hand_resistance(r0, tc1, tc2, tnom, temp):
    """R(T) of a plain resistor as ngspice computes it."""
    step = temp - tnom
    return r0 * (1 + tc1 * step + tc2 * step ** 2)


def coefficient_rows(temps, directory=None):
    rows = []
    for res in ("low", "typ", "high"):
        try:
            sheet = resistor.sheet_resistance(res, directory)
            body = resistor.coefficients(resistor.BODY, sheet, directory)
        except resistor.ModelError as error:
            raise StudyError(str(error)) from None
        ratios = [hand_resistance(1.0, body.tc1, body.tc2, body.tnom, temp) for temp in temps]
        rows.append((res, sheet, body, ratios))
    return rows


def head_error(resistors, temps, directory=None):
    """Largest change of a resistor from the kit's split of head and body, with the place it falls."""
    found = []
    for name, length, width, values in resistors:
        for res in ("low", "typ", "high"):
            try:
                body = resistor.coefficients(resistor.BODY, resistor.sheet_resistance(res, directory), directory)
                split = [resistor.resistance(length, width, temp, res, directory) for temp in temps]
            except (resistor.ModelError, ValueError) as error:
                raise StudyError(str(error)) from None
            for temp, exact in zip(temps, split):
                plain = hand_resistance(values[res], body.tc1, body.tc2, body.tnom, temp)
                found.append((abs(plain / exact - 1), name, temp))
    return max(found)


def document(runs, study_corners, report, commit, cell_names, resistors, coefficients, temps):
    modeled, with_rt = runs["modeled"], runs["rt"]
    measured = [row for row in with_rt.rows if with_rt.measured(row)]
    places = {row.name: decimals(run.value(row, corner).value for run in (modeled, with_rt)
                                 for corner in study_corners) for row in measured}
    tnom = coefficients[0][2].tnom
    error, error_name, error_temp = head_error(resistors, temps)
    lines = [
        "==================================",
        "apposedpairs op-amp resistor study",
        "==================================",
        "",
        "1. Resistors with R(T)",
        "======================",
        "",
        *wrap("ngspice applies no temperature coefficient to the res_xhigh_po body, because the kit "
              "writes its value as an expression of the voltage across it. The bodies of Rc and Rbias "
              "therefore keep their 25 C value at every corner. This study runs every bench of the op-amp's sign-off "
              "configuration at each locked corner away from 27 C twice: once on the committed "
              "schematic (as modeled) and once with Rc and Rbias replaced by plain resistors that "
              "carry the kit's coefficients (with R(T))."),
        "",
        *wrap(f"A plain resistor takes R(T) = R0 (1 + tc1 (T - tnom) + tc2 (T - tnom)^2). R0 is the kit's "
              "value of the resistor at the corner's res setting, the body from the sheet resistance "
              "and two heads, which is what the kit's model gives at its tnom. tc1 and tc2 are those "
              f"of the kit's body model, and tnom is the kit's {tnom:g} C, set on the resistors' own "
              "model card because ngspice takes 27 C for a resistor without one. The body's "
              "coefficients are applied to the heads as well, which moves a resistor by at most "
              f"{100 * error:.2f} percent ({error_name} at {error_temp:g} C) from the value of head "
              "and body each with its own coefficients. The plain resistors leave out the kit's "
              "voltage coefficients and the poly-to-substrate capacitance of its model."),
        "",
        *wrap(f"This page is generated by ``{COMMAND}`` (``make resistor-study``) from the runs named in "
              "section 5 and is not edited. Every limit is the locked one. The study is not part of CI."),
        "",
        *wrap("The values of both resistors at the kit's res settings are listed below."),
        "",
    ]
    lines += list_table(["Resistor", "Length (um)", "Width (um)", "R0 low (kohm)", "R0 typical (kohm)",
                         "R0 high (kohm)"],
                        [[name, f"{length:g}", f"{width:g}", *(f"{values[res] / 1e3:.3f}"
                                                              for res in ("low", "typ", "high"))]
                         for name, length, width, values in resistors])
    lines += [*wrap("The body coefficients at each res setting, and the ratio R(T)/R0 that they give at "
                    "the corners' temperatures, are listed below."), ""]
    lines += list_table(["Res", "Sheet (ohm/sq)", "tc1 (1/K)", "tc2 (1/K2)",
                         *(f"R(T)/R0 at {temp:g} C" for temp in temps)],
                        [[res, f"{sheet:g}", f"{body.tc1:.4g}", f"{body.tc2:.3g}",
                          *(f"{ratio:.4f}" for ratio in ratios)]
                         for res, sheet, body, ratios in coefficients])

    lines += [
        "2. Rows at the hot and cold corners",
        "===================================",
        "",
        *wrap(f"Every row of the specification is listed below with its worst figure over the "
              f"{len(study_corners)} corners away from 27 C, as modeled and with R(T). The worst "
              "figure is the one with the least margin to a limit. Figures are rounded to four "
              "significant digits in the largest magnitude of their row. Rows judged over mismatch "
              "samples run only at the typical corner, and rows whose bench is not in the "
              "configuration yet have no figure."),
        "",
    ]
    body = []
    for row in with_rt.rows:
        mark = " (stretch)" if row.stretch else ""
        limit = figures.limit_text(row)
        if not with_rt.measured(row):
            body.append([row.name, limit, row.unit, "", "", "", "",
                         figures.unmeasured_text(row, cell_names) + mark])
            continue
        cells = [row.name, limit, row.unit]
        for run in (modeled, with_rt):
            corner, value = figures.worst(run, row, study_corners)
            cells += [fixed(value.value, places[row.name]), corner]
        missed = figures.misses(with_rt, row, study_corners)
        cells.append((f"missed at {len(missed)} of {len(study_corners)}" if missed
                      else "met at every corner") + " with R(T)" + mark)
        body.append(cells)
    lines += list_table(["Row", "Limit", "Unit", "Worst as modeled", "Corner", "Worst with R(T)",
                         "Corner", "Status"], body)

    lines += [
        "3. Figures at each corner",
        "=========================",
        "",
        *wrap("The figures of each measured row are listed below, corner by corner. The change is the "
              "figure with R(T) less the figure as modeled."),
        "",
    ]
    for row in measured:
        digits = places[row.name]
        lines += [*wrap(f"The figures of {row.name} ({row.about}, {row.unit}) are listed below."), ""]
        table = []
        for corner in study_corners:
            before, after = modeled.value(row, corner).value, with_rt.value(row, corner).value
            table.append([corner, fixed(before, digits), fixed(after, digits), fixed(after - before, digits)])
        lines += list_table(["Corner", "As modeled", "With R(T)", "Change"], table)

    lines += ["4. Misses", "=========", ""]
    missed = [(row, corner, label, value) for row in measured
              for label, run in (("as modeled", modeled), ("with R(T)", with_rt))
              for corner, value in figures.misses(run, row, study_corners)]
    if missed:
        lines += [*wrap("Each row missed at a hot or cold corner is listed below."), ""]
        lines += list_table(["Row", "Corner", "Run", "Figure", "Limit", "Unit", "Kind"],
                            [[row.name, corner, label, fixed(value.value, places[row.name]),
                              figures.limit_text(row), row.unit, "stretch" if row.stretch else "binding"]
                             for row, corner, label, value in missed])
    else:
        lines += [*wrap("No measured row is missed at a hot or cold corner, as modeled or with R(T)."), ""]

    lines += [
        "5. Runs",
        "=======",
        "",
        *wrap(f"The schematic with R(T) and both configurations are written by ``{COMMAND} prepare`` "
              f"into ``{FOLDER}``, and the figures come from ``signoff run {FOLDER}/modeled/{CONFIG} "
              f"--only spec`` and ``signoff run {FOLDER}/rt/{CONFIG} --only spec`` (signoff "
              f"{report.version}) on commit {commit}, the last commit that changed an input of the "
              f"runs. Both runs are on the schematic. The benches of the runs were "
              f"{_words(with_rt.benches)}."),
        "",
    ]
    return "\n".join(lines)


def _words(items):
    items = list(items)
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


# ------------------------------------------------------------------
# Command
# ------------------------------------------------------------------

def build(run_folders, limits=figures.LIMITS, source=figures.SOURCE, schematic=SCHEMATIC, root=".",
          directory=None):
    locked = figures.corners(limits)
    study_corners = [name for name, corner in locked.items() if corner["temp"] != NOMINAL_TEMP]
    if not study_corners:
        raise StudyError(f"{limits} has no corner away from {NOMINAL_TEMP} C")
    bench_names = [bench["name"] for bench in figures.benches(source)]
    row_list = figures.rows(limits)
    runs, reports = {}, {}
    inputs = [str(source), str(limits), str(schematic), "apposedpairs/sizing/resistor.py", *figures.CODE]
    for variant, folder in run_folders.items():
        folder = Path(folder)
        if not folder.is_dir():
            raise StudyError(f"run folder {folder} does not exist")
        expected = VARIANTS[variant][0]
        report = figures.read_report(folder / "report.json")
        if report.name != expected:
            raise StudyError(f"{folder / 'report.json'} is of the configuration {report.name}, not {expected}")
        runs[variant] = figures.read_values(folder / "spec" / "values.csv", row_list, list(locked), bench_names)
        reports[variant] = report
        inputs += report.inputs
    if runs["modeled"].netlist != runs["rt"].netlist:
        raise StudyError(f"the runs are on the {runs['modeled'].netlist} and on the {runs['rt'].netlist}")
    if reports["modeled"].version != reports["rt"].version:
        raise StudyError(f"the runs are of signoff {reports['modeled'].version} and "
                         f"{reports['rt'].version}")
    temps = sorted({locked[name]["temp"] for name in study_corners})
    text = document(runs, study_corners, reports["rt"], figures.commit(inputs, root), figures.cells(source),
                    resistor_table(schematic, directory), coefficient_rows(temps, directory), temps)
    return text, runs, study_corners


def main(argv=None):
    parser = argparse.ArgumentParser(description="Benches rerun with R(T) on Rc and Rbias.")
    commands = parser.add_subparsers(dest="command", required=True)
    prepared = commands.add_parser("prepare", help="write the schematic with R(T) and both configurations")
    prepared.add_argument("--out", default=str(FOLDER))
    page = commands.add_parser("page", help="write the study page from both runs")
    page.add_argument("--modeled", default="build/signoff/opamp-modeled")
    page.add_argument("--rt", default="build/signoff/opamp-rt")
    page.add_argument("--out", default="build/resistor_study.rst")
    args = parser.parse_args(argv)

    try:
        if args.command == "prepare":
            for path in prepare(args.out).values():
                print(f"resistor study: wrote {path}")
            return 0
        text, runs, study_corners = build({"modeled": args.modeled, "rt": args.rt})
    except StudyError as error:
        print(f"resistor study: {' '.join(str(error).split())}", file=sys.stderr)
        return 1

    try:
        out = Path(args.out)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text)
    except OSError as error:
        print(f"resistor study: cannot write {args.out}: {error.strerror}", file=sys.stderr)
        return 1
    missed = sum(len(figures.misses(run, row, study_corners)) for run in runs.values()
                 for row in run.rows if run.measured(row))
    print(f"resistor study: {len(study_corners)} corners, {missed} misses, written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
