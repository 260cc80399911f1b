# ==============================================================================
# sweeps.py : wire-load and crossing tables from bench runs
# ==============================================================================

import argparse
import csv
import glob
import math
import os
import re
import sys
import tomllib
from collections import namedtuple

CONFIG = "signoff/ermis.toml"
LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
# A value that is a word (loop_form = whole) labels the run and is no figure
LABEL = re.compile(r"^[A-Za-z][A-Za-z0-9_-]*$")
NOT_FINITE = ("nan", "inf", "infinity")

Row = namedtuple("Row", "name about bench figure low high unit corners stretch at",
                 defaults=((),))

# Figures that no row reads but that the margins work follows
EXTRA = (
    ("model", "slip_window_ps", "ps", "PFD slip window, the narrower side"),
    ("model", "pm_gear_deg", "deg", "Least phase margin in the pull-in gear"),
    ("model", "kappa", "/V", "Fine gain share at the jitter ratio's lock point"),
    ("vco", "step_max_pct", "%", "Largest step between adjacent bands"),
    ("vco", "span_min_pct", "%", "Least coarse span of a band"),
)

# Crossings of the operating ranges, each against the CI corner it starts from. The
# Makefile's crossings target gives each its corner parameters.
CROSSINGS = (
    ("ss_cold", "ss", "ss, -40 C"),
    ("ff_hot_low", "ff", "ff, 0.665 V, 125 C"),
    ("ss_rc_low", "ss", "ss, R and C 20% low"),
    ("ff_rc_high", "ff", "ff, R and C 20% high"),
)


class SweepError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def read_rows(config=CONFIG):
    """Every [[spec]] row of the configuration and the files it includes, in order."""
    rows, seen = [], set()

    def load(path):
        if path in seen:
            return
        seen.add(path)
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
        for included in ([data["include"]] if isinstance(data.get("include"), str)
                         else data.get("include", [])):
            load(included)
        for spec in data.get("spec", []):
            bench, _, figure = spec["figure"].partition(".")
            if not figure:
                raise SweepError(f"row {spec['name']}: figure {spec['figure']} names no bench")
            rows.append(Row(spec["name"], spec.get("about", spec["name"]), bench, figure,
                            spec.get("min"), spec.get("max"), spec.get("unit", ""),
                            tuple(spec.get("corners", ("tt", "ss", "ff"))),
                            bool(spec.get("stretch", False)),
                            tuple(sorted(spec.get("at", {}).items()))))

    load(config)
    if not rows:
        raise SweepError(f"{config} holds no rows")
    return rows


def read_log(path, bench=None):
    """(figures, failure) of a bench's log: the figures that it printed as 'name = number',
    and the reason that it gave for failing, or None.

    A line whose value is a word is a label and is passed over. Any other value that
    does not read as a finite number fails. A bench fails with a line that starts with
    its name ('loop: ...' or 'divider bench: ...'), after which its figures are kept
    but its run counts as failed, and a log without figures has failed too.
    """
    if not os.path.isfile(path):
        raise SweepError(f"no bench log {path}")
    with open(path) as handle:
        lines = handle.read().splitlines()
    figures, failure = {}, None
    stop = re.compile(rf"^{re.escape(bench)}( bench)?: ") if bench else None
    for line in lines:
        if stop and stop.match(line):
            failure = line.strip()
        match = LINE.match(line)
        if not match:
            continue
        if LABEL.match(match.group(2)) and match.group(2).lower() not in NOT_FINITE:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise SweepError(f"{path}: unreadable figure line '{line.strip()}'") from None
        if not math.isfinite(value):
            raise SweepError(f"{path}: figure {match.group(1)} is {value}")
        figures[match.group(1)] = value
    if figures:
        return figures, failure
    reason = next((line.strip() for line in reversed(lines) if line.strip()), "empty log")
    return None, failure or reason


def read_runs(root, benches):
    """{(bench, corner): (figures, failure)} from ROOT/BENCH/CORNER*/command.log.

    A row with its own conditions (at = ...) runs its bench again in a folder named
    after them, beside the corner's own folder. Of a corner's folders the one with the
    fewest conditions in its name is kept, and two with as few fail.
    """
    runs = {}
    for bench in benches:
        folders = sorted(glob.glob(os.path.join(root, bench, "*", "command.log")))
        if not folders:
            raise SweepError(f"no run of bench {bench} under {root}")
        kept = {}
        for path in folders:
            name = os.path.basename(os.path.dirname(path))
            corner, conditions = name.split("_")[0], name.count("_") // 2
            if corner in kept and kept[corner][0] < conditions:
                continue
            if corner in kept and kept[corner][0] == conditions:
                raise SweepError(f"two runs of {bench} at {corner} under {root}")
            kept[corner] = (conditions, path)
        for corner, (_, path) in kept.items():
            runs[(bench, corner)] = read_log(path, bench)
    return runs


def read_values(path):
    """{(row, corner): value} from the values.csv that a signoff run or sim leaves."""
    if not os.path.isfile(path):
        raise SweepError(f"no values file {path}")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise SweepError(f"{path} has no row, where and value columns")
        values = {}
        for entry in reader:
            if not entry["value"]:
                continue
            try:
                value = float(entry["value"])
            except ValueError:
                raise SweepError(f"{path}: unreadable value '{entry['value']}' of "
                                 f"{entry['row']}") from None
            key = (entry["row"], entry["where"].split()[0])
            if key in values:
                raise SweepError(f"{path}: two values of {key[0]} at {key[1]}")
            values[key] = value
    return values


# ------------------------------------------------------------------------------
# Margins
# ------------------------------------------------------------------------------

def margin(row, value):
    """Distance from value to the nearer limit, positive when the row is met."""
    sides = []
    if row.low is not None:
        sides.append(value - row.low)
    if row.high is not None:
        sides.append(row.high - value)
    if not sides:
        raise SweepError(f"row {row.name} has no limit")
    return min(sides)


def limit_text(row):
    if row.low is not None and row.high is not None:
        return f"{row.low:g} to {row.high:g}"
    return f"at least {row.low:g}" if row.low is not None else f"at most {row.high:g}"


def cell(runs, bench, corner, figure):
    """(value, text) of one figure, with the failure as its text when the bench gave none."""
    if (bench, corner) not in runs:
        return None, "not run"
    figures, failure = runs[(bench, corner)]
    if figures is None or failure:
        return None, "failed"
    if figure not in figures:
        return None, "not printed"
    value = figures[figure]
    return value, f"{value:.4g}"


def value_cell(values, row, corner):
    value = values.get((row, corner))
    return (None, "not measured") if value is None else (value, f"{value:.4g}")


def compare(rows, before, after, pairs, benches):
    """Table lines and misses: each row at each (before corner, after corner) pair, from
    {(row, corner): value} maps."""
    lines, misses = [], []
    for row in rows:
        if row.bench not in benches:
            continue
        for base, moved in pairs:
            if base not in row.corners and (row.name, moved) not in after:
                continue
            old, old_text = value_cell(before, row.name, base)
            new, new_text = value_cell(after, row.name, moved)
            old_margin = "" if old is None else f"{margin(row, old):.4g}"
            new_margin = "" if new is None else f"{margin(row, new):.4g}"
            change = "" if old is None or new is None else f"{new - old:+.4g}"
            met = new is not None and margin(row, new) >= 0
            if not met and not row.stretch:
                misses.append(f"{row.name} at {moved}: {new_text}")
            status = "met" if met else ("missed" if new is not None else "not measured")
            if row.stretch:
                status += " (stretch)"
            lines.append([row.name, limit_text(row) + (f" {row.unit}" if row.unit else ""),
                          moved, old_text, new_text, change, old_margin, new_margin, status])
    return lines, misses


def extras(before, after, pairs, benches):
    lines = []
    for bench, figure, unit, about in EXTRA:
        if bench not in benches:
            continue
        for base, moved in pairs:
            old, old_text = cell(before, bench, base, figure)
            new, new_text = cell(after, bench, moved, figure)
            if old is None and new is None:
                continue
            change = "" if old is None or new is None else f"{new - old:+.4g}"
            lines.append([f"{bench}.{figure}", about, unit, moved, old_text, new_text, change])
    return lines


def failures(runs):
    return [f"{bench} at {corner}: {failure}" for (bench, corner), (figures, failure)
            in sorted(runs.items()) if failure]


def fill_values(rows, values, runs):
    """values with the figures of rows that signoff left unmeasured at a corner, read
    from that corner's bench log where its run ended well.

    signoff records no value of a row at any corner once one corner's run has failed.
    A row with conditions of its own (at = ...) is read from another folder and is not
    filled.
    """
    filled = dict(values)
    for row in rows:
        if row.at:
            continue
        for corner in row.corners:
            figures, failure = runs.get((row.bench, corner), (None, "not run"))
            if (row.name, corner) in filled or figures is None or failure:
                continue
            if row.figure in figures:
                filled[(row.name, corner)] = figures[row.figure]
    return filled


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

def list_table(header, lines, widths):
    out = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for line in [header] + lines:
        out.append(f"   * - {line[0]}")
        out += [f"     - {entry}" for entry in line[1:]]
    return "\n".join(out) + "\n"


def write(path, title, intro, header, lines, extra_header, extra_lines, broken, misses):
    text = [title, "=" * len(title), "", intro, ""]
    text.append(list_table(header, lines, [12, 12, 10, 9, 9, 9, 9, 9, 10]))
    if extra_lines:
        text += ["", "The figures below are printed by the benches and read by no row.", ""]
        text.append(list_table(extra_header, extra_lines, [16, 30, 6, 10, 10, 10, 10]))
    text += ["", "Runs that failed or gave no figures:", ""]
    text += [f"- {entry}" for entry in broken] or ["- none"]
    text += ["", "Rows missed:", ""]
    text += [f"- {entry}" for entry in misses] or ["- none"]
    with open(path, "w") as handle:
        handle.write("\n".join(text) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="wire-load and crossing tables")
    parser.add_argument("kind", choices=("wire-loads", "crossings"))
    parser.add_argument("normal", help="spec folder of the run with the CI corners")
    parser.add_argument("swept", help="spec folder of the sweep (wire loads) or the folder "
                                      "holding one spec folder a crossing")
    parser.add_argument("output")
    parser.add_argument("--benches", required=True, help="comma-separated benches swept")
    parser.add_argument("--source", required=True, help="commit and command of the sweep")
    parser.add_argument("--normal-source", required=True,
                        help="commit and command of the run at the CI corners")
    args = parser.parse_args(argv)

    benches = args.benches.split(",")
    rows = read_rows()
    normal = read_runs(args.normal, benches)
    normal_values = read_values(os.path.join(args.normal, "values.csv"))
    if args.kind == "wire-loads":
        swept = read_runs(args.swept, benches)
        swept_values = fill_values(rows, read_values(os.path.join(args.swept, "values.csv")),
                                   swept)
        normal_values = fill_values(rows, normal_values, normal)
        pairs = [(corner, corner) for corner in ("tt", "ss", "ff")]
        broken = failures(swept)
        title = "Doubled wire loads"
        moved_label = "cwire 0.30 fF"
    else:
        swept, swept_values, pairs, broken = {}, {}, [], []
        for name, base, label in CROSSINGS:
            folder = os.path.join(args.swept, name, "spec")
            runs = read_runs(folder, benches)
            for (bench, corner), result in runs.items():
                if corner != base:
                    raise SweepError(f"crossing {name} ran {bench} at {corner}, not {base}")
                swept[(bench, label)] = result
            for (row, corner), value in read_values(os.path.join(folder, "values.csv")).items():
                swept_values[(row, label)] = value
            pairs.append((base, label))
            broken += [f"{entry} ({label})" for entry in failures(runs)]
        title = "Crossings of the operating ranges"
        moved_label = "crossing"

    lines, misses = compare(rows, normal_values, swept_values, pairs, benches)
    extra_lines = extras(normal, swept, pairs, benches)
    intro = (f"This file is generated by ``python -m ermis.sweeps {args.kind}`` (the make "
             f"target of the same name) and is not edited by hand. The swept runs come from "
             f"{args.source}, and the CI corners' figures from {args.normal_source}. Each row gives the CI corner's figure, the figure with "
             f"{'every wire load doubled' if args.kind == 'wire-loads' else 'the crossing'}, "
             f"the change, and the margin to the nearer limit in the row's unit, positive "
             f"when met.")
    header = ["Row", "Limit", "Where", "CI corner", moved_label, "Change", "Margin before",
              "Margin after", "Status"]
    extra_header = ["Figure", "About", "Unit", "Where", "CI corner", moved_label, "Change"]
    write(args.output, title, intro, header, lines, extra_header, extra_lines, broken, misses)
    for entry in broken + misses:
        print(f"sweeps: {entry}", file=sys.stderr)
    print(f"sweeps: wrote {args.output}, {len(misses)} rows missed, {len(broken)} runs failed")
    return 1 if misses or broken else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SweepError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"sweeps: {error}")
