# ==============================================================================
# datasheet.py : datasheet result tables from a sign-off run
# ==============================================================================

import argparse
import csv
import glob
import json
import math
import os
import re
import sys
import tomllib
from collections import namedtuple

from ermis import sweeps

CONFIG  = "signoff/ermis.toml"
PENDING = "signoff/pending"
OUTPUT  = "doc/datasheet_results.rst"
CORNERS = ("tt", "ss", "ff")
ABSENT  = "not in this run"

README_BEGIN = "<!-- begin results written by python -m ermis.datasheet -->"
README_END   = "<!-- end of results written by python -m ermis.datasheet -->"

Run = namedtuple("Run", "figures failure labels")
Report = namedtuple("Report", "verdict not_run items stretch checks faults")
Line = namedtuple("Line", "row values margin worst share source status")

# What each bench simulates
BENCH_SOURCES = {
    "vco":      "transistors",
    "divider":  "transistors",
    "glitch":   "transistors",
    "preset":   "transistors",
    "mismatch": "transistors",
    "hold":     "transistors",
    "loop":     "transistors",
    "model":    "model, fitted to transistor block runs",
    "loopgain": "model, fitted to transistor block runs",
    "logic":    "RTL in Icarus",
    "flow":     "routed netlist",
}

# Loop figures that the two-run form takes from run B, ten cycles of the whole top
RUN_B_FIGURES = ("power_mw", "count_errors_b", "start_error_b_ps", "end_error_b_ps")

ESTIMATE = "model estimate from simulated sensitivities and device noise"

JITTER_SOURCES = (
    ("ring",        "Ring (stages and starving bias)"),
    ("vfine",       "Fine node (R1, divider, attenuator)"),
    ("pump_fine",   "Fine pump"),
    ("pump_coarse", "Coarse pump"),
    ("divider",     "Divider"),
    ("refbuf",      "Reference buffer"),
    ("reference",   "Reference source"),
)

HOLD_FIGURES = (
    ("release_cycles",           "cycles", "Ring restart to the divider's release"),
    ("pfd_start_ns",             "ns",     "Release edge to the PFD's first pulse"),
    ("first_error_ps",           "ps",     "First phase error after the release"),
    ("first_correction_mv",      "mV",     "First fine correction on vfine"),
    ("correction_agrees",        "",       "First correction takes the error's sign (1)"),
    ("wake_frequency_error_pct", "%",      "Ring frequency on wake against the held target"),
    ("wake_error_pct",           "%",      "Frequency after 10 us of standby"),
    ("hold_relock_ns",           "ns",     "Relock after the wake"),
    ("standby_uw",               "uW",     "Standby power of the whole IP"),
)

PUSH_FIGURES = (
    ("push_pct_per_v",     "%/V", "Supply pushing at the 7.0 GHz lock point"),
    ("push_band",          "",    "Band of the lock point"),
    ("push_vcoarse_v",     "V",   "vcoarse of the lock point"),
    ("push_f_ghz",         "GHz", "Frequency at the corner's supply"),
    ("push_vdd_v",         "V",   "Supply after the 5% drop"),
    ("push_f_stepped_ghz", "GHz", "Frequency after the 5% drop"),
)
STEP_V = 0.010


class DatasheetError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def read_report(path):
    """Verdict, spec items by name, stretch rows from the notes, checks and fault items."""
    if not os.path.isfile(path):
        raise DatasheetError(f"no report {path}")
    try:
        with open(path) as handle:
            data = json.load(handle)
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: not JSON ({error})") from None
    if not isinstance(data, dict) or not isinstance(data.get("checks"), dict) \
            or not isinstance(data.get("verdict"), str):
        raise DatasheetError(f"{path}: no verdict and checks")
    not_run = list(data.get("not_run", []))
    if "spec" in not_run or "spec" not in data["checks"]:
        raise DatasheetError(f"{path}: the run left out the spec check")

    spec = data["checks"]["spec"]
    items, stretch = {}, {}
    try:
        for item in spec["items"]:
            if not {"name", "status", "text"} <= set(item):
                raise DatasheetError(f"{path}: spec item without name, status and text")
            items[item["name"]] = item
        for note in spec.get("notes", []):
            match = re.match(r"^stretch row (\S+), ([a-z ]+): ", note)
            if match:
                stretch[match.group(1)] = {"status": match.group(2)}
        checks = {name: check.get("seconds") for name, check in data["checks"].items()}
        faults = {item["name"]: item for item in data["checks"].get("faults", {}).get("items", [])}
    except (KeyError, TypeError, AttributeError) as error:
        raise DatasheetError(f"{path}: garbled checks ({error})") from None
    return Report(data["verdict"], not_run, items, stretch, checks, faults)


def read_labels(path):
    """Words printed as 'name = word', which label a run (loop_form = whole)."""
    labels = {}
    if os.path.isfile(path):
        with open(path) as handle:
            for line in handle:
                match = sweeps.LINE.match(line)
                if match and sweeps.LABEL.match(match.group(2)) \
                        and match.group(2).lower() not in sweeps.NOT_FINITE:
                    labels[match.group(1)] = match.group(2)
    return labels


def plain_where(where):
    """where with each number written shortest, so that 'tt temp=125.0' is 'tt temp=125'.
    signoff run writes a condition as the configuration gives it, and signoff sim --at
    as a float."""
    corner, *pairs = where.split()
    words = [corner]
    for pair in pairs:
        name, _, value = pair.partition("=")
        try:
            value = f"{float(value):g}"
        except ValueError:
            pass
        words.append(f"{name}={value}")
    return " ".join(words)


def where_of(folder):
    """'tt temp=125' of a run folder named tt_temp_125, as values.csv writes it."""
    corner, *rest = folder.split("_")
    if len(rest) % 2:
        raise DatasheetError(f"run folder {folder} is not CORNER or CORNER_NAME_VALUE")
    pairs = [f"{rest[index]}={rest[index + 1]}" for index in range(0, len(rest), 2)]
    return plain_where(" ".join([corner] + pairs))


def read_runs(spec_dir):
    """{(bench, where): Run} of every bench folder that a run left, read from its log. A
    command bench's log is command.log, and a deck's is run.log."""
    runs = {}
    for folder in sorted(glob.glob(os.path.join(spec_dir, "*", "*", ""))):
        folder = os.path.dirname(folder)
        logs = [os.path.join(folder, name) for name in ("command.log", "run.log")
                if os.path.isfile(os.path.join(folder, name))]
        if not logs:
            continue
        bench = os.path.basename(os.path.dirname(folder))
        where = where_of(os.path.basename(folder))
        try:
            figures, failure = sweeps.read_log(logs[0], bench)
        except sweeps.SweepError as error:
            raise DatasheetError(str(error)) from None
        runs[(bench, where)] = Run(figures or {}, failure, read_labels(logs[0]))
    return runs


def read_values(path):
    """{(row, where): value} of values.csv, keyed by the whole where ('tt temp=125')."""
    if not os.path.isfile(path):
        raise DatasheetError(f"no values file {path}")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path} has no row, where and value columns")
        values = {}
        for entry in reader:
            if not entry["value"]:
                continue
            try:
                value = float(entry["value"])
            except ValueError:
                raise DatasheetError(f"{path}: unreadable value '{entry['value']}' of "
                                     f"{entry['row']}") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}: {entry['row']} is {value}")
            key = (entry["row"], plain_where(entry["where"]))
            if key in values:
                raise DatasheetError(f"{path}: two values of {key[0]} at {key[1]}")
            values[key] = value
    return values


def read_pending(path):
    """[(key, reason)] of the pending list, one row a line."""
    if not os.path.isfile(path):
        raise DatasheetError(f"no pending list {path}")
    entries = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip() or line.lstrip().startswith("#"):
                continue
            parts = line.split(None, 1)
            if len(parts) < 2:
                raise DatasheetError(f"{path}:{number}: a row without a reason")
            entries.append((parts[0], parts[1].strip()))
    return entries


def read_faults(config):
    """[(name, fails)] of the configuration's [[fault]] entries."""
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    return [(fault.get("name", os.path.basename(fault.get("patch", "?"))),
             fault.get("fails", fault.get("says", ""))) for fault in data.get("fault", [])]


def locked_names(config):
    """Names of the rows that the configuration's included limits files hold."""
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    included = data.get("include", [])
    names = set()
    for path in [included] if isinstance(included, str) else included:
        names |= {row.name for row in sweeps.read_rows(path)}
    return names


def read_time(path):
    """(user + system seconds, wall seconds) of GNU time's output, default or -v."""
    with open(path) as handle:
        text = handle.read()
    short = re.search(r"([\d.]+)user\s+([\d.]+)system\s+(?:(\d+):)?(\d+):([\d.]+)elapsed", text)
    if short:
        hours = float(short.group(3) or 0)
        wall = hours * 3600 + float(short.group(4)) * 60 + float(short.group(5))
        return float(short.group(1)) + float(short.group(2)), wall
    user = re.search(r"User time \(seconds\): ([\d.]+)", text)
    system = re.search(r"System time \(seconds\): ([\d.]+)", text)
    elapsed = re.search(r"Elapsed \(wall clock\) time \(h:mm:ss or m:ss\): "
                        r"(?:(\d+):)?(\d+):([\d.]+)", text)
    if not (user and system and elapsed):
        raise DatasheetError(f"{path}: no CPU and wall time of GNU time")
    wall = (float(elapsed.group(1) or 0) * 3600 + float(elapsed.group(2)) * 60
            + float(elapsed.group(3)))
    return float(user.group(1)) + float(system.group(1)), wall


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

def row_where(row, corner):
    return plain_where(" ".join([corner] + [f"{name}={value}" for name, value in row.at]))


def row_values(row, values):
    """{corner: value} of a row at the corners it reads, as signoff recorded them."""
    found = {}
    for corner in row.corners:
        where = row_where(row, corner)
        if (row.name, where) in values:
            found[corner] = values[(row.name, where)]
    return found


def failed_runs(report):
    """{(bench, where)} of the runs that the report's items name as failed."""
    failed = set()
    pattern = re.compile(r"at ([a-z]+(?: [A-Za-z_]+=[^\s,;:]+)*), the \w+ of bench (\w+)")
    for item in report.items.values():
        for where, bench in pattern.findall(item["text"]):
            failed.add((bench, where))
    return failed


def mark_failed(runs, report):
    """runs with every run that the report names as failed marked so, by its text."""
    marked = dict(runs)
    for key in failed_runs(report):
        if key in marked and not marked[key].failure:
            marked[key] = marked[key]._replace(failure="failed, as the report gives it")
    return marked


def nearer_limit(row, value):
    """The limit that value lies nearest to, by the margin's own rule."""
    sides = []
    if row.low is not None:
        sides.append((value - row.low, row.low))
    if row.high is not None:
        sides.append((row.high - value, row.high))
    if not sides:
        raise DatasheetError(f"row {row.name} has no limit")
    return min(sides)[1]


def least_margin(row, found):
    """(margin, corner, share) of the corner with the least margin, or Nones. The share
    is the margin over the limit that it is measured to, None where that limit is 0."""
    best = None
    for corner in CORNERS:
        if corner not in found:
            continue
        margin = sweeps.margin(row, found[corner])
        if best is None or margin < best[0]:
            best = (margin, corner)
    if best is None:
        return None, None, None
    limit = nearer_limit(row, found[best[1]])
    share = None if limit == 0 else best[0] / abs(limit)
    return best[0], best[1], share


def row_source(row, runs):
    """What a row's figure comes from, naming the loop bench's run at each corner."""
    if row.bench == "model" and row.figure.startswith("jitter"):
        return ESTIMATE
    if row.bench in ("model", "loopgain") and row.figure in ("relock_ns", "coldstart_us"):
        return "model around the RTL in Icarus"
    base = BENCH_SOURCES.get(row.bench, "not named")
    if row.bench != "loop" or not any((row.bench, row_where(row, corner)) in runs
                                      for corner in row.corners):
        return base
    forms = {}
    for corner in row.corners:
        run = runs.get((row.bench, row_where(row, corner)))
        form = run.labels.get("loop_form") if run else None
        if form == "two-run":
            form = "run B" if row.figure in RUN_B_FIGURES else "settling run"
        elif form == "whole":
            form = "whole loop"
        else:
            form = "form not printed"
        forms.setdefault(form, []).append(corner)
    parts = [f"{form} ({', '.join(corners)})" for form, corners in forms.items()]
    return f"{base}, {', '.join(parts)}"


def row_status(row, report, found):
    """Status words of a row from the report, with 'stretch' and 'pending' marked. The
    report holds every row, as check_coverage makes sure."""
    if report.verdict is None:
        return ABSENT + (", stretch" if row.stretch else "")
    if row.stretch:
        status = report.stretch[row.name]["status"]

        # The jitter estimate moves by up to 1% with its kick count and grid, so a
        # stretch row met by less is not reported as met.
        share = least_margin(row, found)[2]
        if status == "met" and row.figure == "jitter_ps" and share is not None \
                and share < 0.01:
            status = "within the estimate's resolution"
        return f"{status}, stretch"
    item = report.items[row.name]
    if not found:
        status = "not measured"
    else:
        status = {"pass": "met", "fail": "missed"}.get(item["status"], item["status"])
    return f"{status}, pending" if item.get("pending") else status


def row_lines(rows, report, values, runs):
    lines = []
    for row in rows:
        found = row_values(row, values)
        margin, worst, share = least_margin(row, found)
        lines.append(Line(row, found, margin, worst, share, row_source(row, runs),
                          row_status(row, report, found)))
    return lines


def check_coverage(rows, report):
    """Every row of the configuration is in the report, and the report holds no other."""
    names = {row.name for row in rows}
    missing = sorted(row.name for row in rows
                     if row.name not in report.items and row.name not in report.stretch)
    if missing:
        raise DatasheetError(f"rows missing from the report: {', '.join(missing)}")
    extra = sorted(name for name in report.items
                   if "/" not in name and name not in names)
    if extra:
        raise DatasheetError(f"report rows that the configuration lacks: {', '.join(extra)}")


# ------------------------------------------------------------------------------
# Formatting
# ------------------------------------------------------------------------------

def number(value):
    if value is None:
        return ABSENT
    if float(value).is_integer() and abs(value) < 1e6:
        return f"{value:.0f}"
    return f"{value:.4g}"


def conditions_text(pairs):
    """'125 C' of [('temp', 125)], '0.665 V, 125 C' of [('vdd', 0.665), ('temp', 125)]."""
    words = []
    for name, value in pairs:
        if name == "temp":
            words.append(f"{value} C")
        elif name == "vdd":
            words.append(f"{value} V")
        else:
            words.append(f"{name} {value}")
    return ", ".join(words)


def row_name(row):
    return f"{row.name} (at {conditions_text(row.at)})" if row.at else row.name


def limit_cell(row):
    return sweeps.limit_text(row) + (f" {row.unit}" if row.unit else "")


def margin_cell(line):
    if line.margin is None:
        return ABSENT
    text = f"{line.margin:.4g}" + (f" {line.row.unit}" if line.row.unit else "")
    if line.share is not None:
        text += f" ({100 * line.share:.1f}%)"
    return f"{text} at {line.worst}"


def corner_cells(line):
    return [number(line.values.get(corner)) if corner in line.row.corners else ""
            for corner in CORNERS]


def row_cells(line):
    return ([row_name(line.row), limit_cell(line.row)] + corner_cells(line)
            + [margin_cell(line), line.source, line.status])


ROW_HEADER = ["Row", "Limit", "tt", "ss", "ff", "Least margin", "Source", "Status"]


def simple_table(header, lines):
    """An rst simple table with its columns aligned. The first column is never empty."""
    table = [header] + [[str(cell) for cell in line] for line in lines]
    if any(not line[0] for line in table):
        raise DatasheetError("a table line with an empty first cell")

    # A cell that opens like a list item would be read as a bullet list
    marker = re.compile(r"^[-*+](\s|$)")
    bad = [cell for line in table for cell in line if marker.match(cell)]
    if bad:
        raise DatasheetError(f"table cell '{bad[0]}' reads as a list item")
    widths = [max(len(line[index]) for line in table) for index in range(len(header))]
    border = "  ".join("=" * width for width in widths)

    def text(line):
        return "  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip()

    return "\n".join([border, text(table[0]), border] + [text(line) for line in table[1:]]
                     + [border]) + "\n"


def markdown_table(header, lines):
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(str(cell) for cell in line) + " |" for line in lines]
    return "\n".join(out) + "\n"


def minutes(seconds):
    return ABSENT if seconds is None else f"{seconds / 60:.1f}"


# ------------------------------------------------------------------------------
# Parts
# ------------------------------------------------------------------------------

def run_part(report, source, lines, runs):
    if report.verdict is None:
        return (f"No sign-off run has been read into these tables, so every figure is "
                f"written as {ABSENT}. They are rewritten from the output of a whole "
                f"signoff run by python -m ermis.datasheet.\n")
    binding = [line for line in lines if not line.row.stretch]
    met = sum(1 for line in binding if line.status.split(",")[0] == "met")
    text = (f"Every figure in these tables comes from the sign-off run of {source}, and "
            f"signoff gave the verdict {report.verdict}. Of its {len(binding)} binding rows "
            f"{met} were met at every corner that they read. A margin is the distance "
            f"from the worst corner's figure to the nearer limit, in the row's unit and as a "
            f"share of that limit, and it is negative where the row is missed. A figure "
            f"that the run did not give is written as {ABSENT}, and the figures of a bench "
            f"run that failed are left out of every table.")
    broken = sorted(f"{bench} at {where}" for (bench, where), run in runs.items()
                    if run.failure)
    if broken:
        text += f" These bench runs failed: {', '.join(broken)}."
    return text + "\n"


def rows_part(lines, locked, own):
    chosen = [line for line in lines if (line.row.name in locked) != own]
    return simple_table(ROW_HEADER, [row_cells(line) for line in chosen])


def figure_at(runs, bench, where, name):
    """A figure that a run printed, or None where it printed none or failed."""
    run = runs.get((bench, where))
    if run is None or run.failure or name not in run.figures:
        return None
    return run.figures[name]


def standby_part(runs):
    wheres = [f"{corner} temp=125" for corner in CORNERS] + ["tt"]
    header = ["Figure", "Unit", "tt, 125 C", "ss, 125 C", "ff, 125 C", "tt, 25 C"]
    names = list(HOLD_FIGURES)
    extra = sorted({name for (bench, _), run in runs.items() if bench == "hold"
                    for name in run.figures
                    if name.startswith("wake_error_") and name != "wake_error_pct"})
    names += [(name, "%", "Frequency after standby, " + name[len("wake_error_"):-4]
               .replace("_", " ")) for name in extra]
    lines = [[about, unit or ""] + [number(figure_at(runs, "hold", where, name))
                                     for where in wheres]
             for name, unit, about in names]
    return simple_table(header, lines)


def power_part(runs):
    header = ["Block", "tt", "ss", "ff"]

    def at(bench, name, scale=1.0):
        return [None if figure_at(runs, bench, corner, name) is None
                else figure_at(runs, bench, corner, name) * scale for corner in CORNERS]

    whole = at("loop", "power_mw")
    divider = at("divider", "power_uw_n28", 1e-3)
    buffer = at("glitch", "power_uw", 1e-3)
    rest = [None if None in (total, div, buf) else total - div - buf
            for total, div, buf in zip(whole, divider, buffer)]
    clock = at("glitch", "clock_ghz")
    lines = [["Whole analog IP (mW)"] + [number(value) for value in whole],
             ["Divider at N = 28 (mW)"] + [number(value) for value in divider],
             ["Output buffer into 20 fF (mW)"] + [number(value) for value in buffer],
             ["Output buffer's clock (GHz)"] + [number(value) for value in clock],
             ["Ring, bias, pumps, PFD and reference buffer (mW)"]
             + [number(value) for value in rest],
             ["Standby, whole IP (uW)", number(figure_at(runs, "hold", "tt", "standby_uw")),
              "", ""]]
    return simple_table(header, lines)


def jitter_part(runs):
    header = ["Source (model estimate)", "tt (ps)", "ss (ps)", "ff (ps)"]
    lines = [[about] + [number(figure_at(runs, "model", corner, f"jitter_{name}_ps"))
                        for corner in CORNERS] for name, about in JITTER_SOURCES]
    lines.append(["Total"] + [number(figure_at(runs, "model", corner, "jitter_ps"))
                              for corner in CORNERS])
    return simple_table(header, lines)


def supply_part(runs):
    header = ["Figure", "Unit", "tt", "ss", "ff"]
    lines = [[about, unit or ""] + [number(figure_at(runs, "vco", corner, name))
                                     for corner in CORNERS] for name, unit, about in PUSH_FIGURES]
    pushing = [figure_at(runs, "vco", corner, "push_pct_per_v") for corner in CORNERS]
    lines.append([f"Frequency move for a {STEP_V * 1e3:.0f} mV step, from the pushing", "%"]
                 + [number(None if value is None else value * STEP_V) for value in pushing])
    loop_names = sorted({name for (bench, _), run in runs.items() if bench == "loop"
                         for name in run.figures
                         if name.startswith(("supply_", "push_"))})
    lines += [[f"Loop bench, {name}", ""] + [number(figure_at(runs, "loop", corner, name))
                                              for corner in CORNERS] for name in loop_names]
    return simple_table(header, lines)


def cpu_part(runs, fault_runs, report, whole_time):
    header = ["Run", "tt (min)", "ss (min)", "ff (min)", "In all (min)"]
    groups = {}
    for (bench, where), run in runs.items():
        corner, _, conditions = where.partition(" ")
        groups.setdefault((bench, conditions), {})[corner] = run.figures.get("bench_cpu_s")
    for (fault, bench, where), run in fault_runs.items():
        corner, _, conditions = where.partition(" ")
        label = f"fault {fault}, {bench}"
        groups.setdefault((label, conditions), {})[corner] = run.figures.get("bench_cpu_s")
    lines, total = [], 0.0
    for (name, conditions), corners in sorted(groups.items(),
                                              key=lambda item: item[0][0].startswith("fault")):
        pairs = [pair.split("=", 1) for pair in conditions.split()]
        label = name + (f" at {conditions_text(pairs)}" if pairs else "")
        cells = []
        for corner in CORNERS:
            if corner not in corners:
                cells.append("")
            elif corners[corner] is None:
                cells.append("not printed")
            else:
                cells.append(minutes(corners[corner]))
        printed = [seconds for seconds in corners.values() if seconds is not None]
        total += sum(printed)
        lines.append([label] + cells + [minutes(sum(printed)) if printed else "not printed"])
    lines.append(["Every bench that printed its time", "", "", "", minutes(total)])
    table = simple_table(header, lines)

    spec_s = report.checks.get("spec")
    fault_s = report.checks.get("faults")
    text = [f"The spec check took {minutes(spec_s)} minutes of wall time and the faults "
            f"check {minutes(fault_s)}, as signoff gave them."]
    if whole_time is None:
        text.append(f"The CPU and wall time of the whole run under GNU time are {ABSENT}.")
    else:
        text.append(f"The whole run took {whole_time[0] / 60:.1f} CPU-minutes and "
                    f"{whole_time[1] / 60:.1f} minutes of wall time under GNU time.")
    return table + "\n" + " ".join(text) + "\n"


def faults_part(faults, report):
    header = ["Fault", "Must fail", "Result"]
    lines = []
    for name, fails in faults:
        item = report.faults.get(name)
        result = ABSENT if item is None else {"pass": "caught", "fail": "not caught"}.get(
            item["status"], item["status"])
        lines.append([name, fails, result])
    return simple_table(header, lines)


def list_table(header, lines):
    """An rst list table, for cells too long to align."""
    out = [".. list-table::", "   :header-rows: 1", ""]
    for line in [header] + lines:
        out.append(f"   * - {line[0]}")
        out += [f"     - {cell}" for cell in line[1:]]
    return "\n".join(out) + "\n"


def pending_part(entries, report):
    header = ["Item", "In this run", "Reason"]
    lines = []
    for key, reason in entries:
        parts = key.split(":")
        state = ""
        if report.verdict is None:
            state = ABSENT
        elif len(parts) == 3 and parts[1] == "spec":
            item = report.items.get(parts[2])
            cleared = report.items.get(f"pending/{parts[2]}")
            if cleared is not None and cleared["status"] != "pass":
                state = "nothing fails under it"
            elif item is None:
                state = ABSENT
            else:
                state = "fails" if item["status"] != "pass" else "met"
        lines.append([key, state, reason])
    return list_table(header, lines)


def readme_block(lines, locked):
    header = ["Row", "Limit", "tt", "ss", "ff", "Least margin", "Source", "Status"]
    limits = [row_cells(line) for line in lines if line.row.name in locked]
    own = [row_cells(line) for line in lines if line.row.name not in locked]
    return ("The table gives each row of the limits file at each corner.\n\n"
            + markdown_table(header, limits)
            + "\nThe project's own rows are listed below.\n\n"
            + markdown_table(header, own))


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

def part(name, body):
    return f".. <part {name}>\n\n{body}\n.. </part {name}>\n"


def write_results(path, source, parts):
    origin = f"the sign-off run of\n   {source}" if source else "no sign-off run"
    head = (f".. This file is written by python -m ermis.datasheet from {origin}.\n"
            f"   It is not edited by hand.\n")
    with open(path, "w") as handle:
        handle.write(head + "\n" + "\n".join(part(name, body) for name, body in parts))


def rewrite_readme(path, block):
    with open(path) as handle:
        text = handle.read()
    if text.count(README_BEGIN) != 1 or text.count(README_END) != 1:
        raise DatasheetError(f"{path} holds no single pair of result markers")
    before, rest = text.split(README_BEGIN)
    _, after = rest.split(README_END)
    with open(path, "w") as handle:
        handle.write(before + README_BEGIN + "\n\n" + block + "\n" + README_END + after)


def fault_runs_of(run_dir):
    found = {}
    for folder in sorted(glob.glob(os.path.join(run_dir, "faults", "*", "run", "spec"))):
        fault = os.path.basename(os.path.dirname(os.path.dirname(folder)))
        for (bench, where), run in read_runs(folder).items():
            found[(fault, bench, where)] = run
    return found


def build(run_dir, source, config=CONFIG, pending=PENDING, time_path=None):
    """(parts, readme block, lines) of the datasheet from a sign-off run folder, or with
    every figure absent when run_dir is None."""
    rows = sweeps.read_rows(config)
    if run_dir is None:
        report, values, runs, fault_runs = Report(None, [], {}, {}, {}, {}), {}, {}, {}
    else:
        report = read_report(os.path.join(run_dir, "report.json"))
        check_coverage(rows, report)
        spec_dir = os.path.join(run_dir, "spec")
        values = read_values(os.path.join(spec_dir, "values.csv"))
        runs = mark_failed(read_runs(spec_dir), report)
        fault_runs = fault_runs_of(run_dir)
    locked = locked_names(config)
    lines = row_lines(rows, report, values, runs)
    whole_time = read_time(time_path) if time_path else None
    parts = [
        ("run",      run_part(report, source, lines, runs)),
        ("limits",   rows_part(lines, locked, own=False)),
        ("own",      rows_part(lines, locked, own=True)),
        ("standby",  standby_part(runs)),
        ("power",    power_part(runs)),
        ("jitter",   jitter_part(runs)),
        ("supply",   supply_part(runs)),
        ("cpu",      cpu_part(runs, fault_runs, report, whole_time)),
        ("faults",   faults_part(read_faults(config), report)),
        ("pending",  pending_part(read_pending(pending), report)),
    ]
    return parts, readme_block(lines, locked), lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet result tables from a sign-off run")
    parser.add_argument("run_dir", nargs="?",
                        help="output folder of signoff run, such as build/signoff/ermis")
    parser.add_argument("--source", help="the run's commit and command, as the tables should "
                                          "name them")
    parser.add_argument("--blank", action="store_true",
                        help="write the tables with no run, every figure absent")
    parser.add_argument("--output", default=OUTPUT)
    parser.add_argument("--readme", help="README whose results between the markers are rewritten")
    parser.add_argument("--time", help="GNU time's output for the whole run")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--pending", default=PENDING)
    args = parser.parse_args(argv)
    if args.blank == bool(args.run_dir) or bool(args.source) != bool(args.run_dir):
        parser.error("give a run folder and its --source, or --blank alone")

    parts, block, lines = build(args.run_dir, args.source, args.config, args.pending, args.time)
    write_results(args.output, args.source, parts)
    if args.readme:
        rewrite_readme(args.readme, block)
    absent = sum(1 for line in lines for corner in line.row.corners
                 if corner not in line.values)
    print(f"datasheet: wrote {args.output}, {len(lines)} rows, {absent} row figures "
          f"{ABSENT}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (DatasheetError, OSError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"datasheet: {error}")
