#!/usr/bin/env python3
# ==============================================================================
# mutate.py : single-token mutation run over measurement code
# ==============================================================================

import argparse
import ast
import concurrent.futures
import io
import os
import shutil
import subprocess
import sys
import tempfile
import tokenize

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
COPIED = ("ermis", "benches", "spice", "tests", "signoff")

# ------------------------------------------------------------------------------
# Mutation table
# ------------------------------------------------------------------------------

OPERATORS = {
    "+":  ["-"],         "-":  ["+"],         "*":  ["/"],         "/":  ["*"],
    "//": ["*"],         "**": ["*"],         "+=": ["-="],        "-=": ["+="],
    "<":  ["<=", ">"],   "<=": ["<", ">="],   ">":  [">=", "<"],   ">=": [">", "<="],
    "==": ["!="],        "!=": ["=="],
}

NAMES = {
    "and":    ["or"],     "or":     ["and"],    "not":    [""],
    "min":    ["max"],    "max":    ["min"],    "argmin": ["argmax"], "argmax": ["argmin"],
    "any":    ["all"],    "all":    ["any"],    "True":   ["False"],  "False":  ["True"],
    "if":     ["if False and", "if True or"],
    "elif":   ["elif False and", "elif True or"],
}

STRINGS = {
    '"rise"': ['"fall"'], '"fall"': ['"rise"'],
    "'rise'": ["'fall'"], "'fall'": ["'rise'"],
}


def number_mutants(text):
    value = ast.literal_eval(text)
    if isinstance(value, complex):
        return []
    if value == 0:
        return ["1"]
    if value == 1:
        return ["0", "2"]
    if isinstance(value, int):
        return [repr(value * 2), repr(value // 2)]
    return [repr(value * 2), repr(value / 2)]


# ------------------------------------------------------------------------------
# Mutant list
# ------------------------------------------------------------------------------

def function_lines(source, names):
    """Line numbers inside the named functions, or every line when no name is given."""
    if not names:
        return None
    lines = set()
    found = set()
    for node in ast.walk(ast.parse(source)):
        if isinstance(node, (ast.FunctionDef, ast.AsyncFunctionDef)) and node.name in names:
            found.add(node.name)
            lines.update(range(node.lineno, node.end_lineno + 1))
    missing = sorted(set(names) - found)
    if missing:
        raise SystemExit(f"mutate: no function {missing[0]} in the module")
    return lines


def colon_of(tokens, index):
    """Position of the colon that ends the statement whose keyword is tokens[index]."""
    depth = 0
    for token in tokens[index + 1:]:
        if token.type == tokenize.NEWLINE:
            break
        if token.type != tokenize.OP:
            continue
        if token.string in "([{":
            depth += 1
        elif token.string in ")]}":
            depth -= 1
        elif token.string == ":" and depth == 0:
            return token.start
    return None


def mutants(source, lines=None):
    """Every single-token mutant as (line, column, original, replacement, colon), in file order.

    colon is the position where a closing parenthesis goes, for an if or elif
    statement whose whole condition is wrapped, else None.
    """
    tokens = list(tokenize.generate_tokens(io.StringIO(source).readline))
    starts = (tokenize.NEWLINE, tokenize.NL, tokenize.INDENT, tokenize.DEDENT)
    found = []
    for index, token in enumerate(tokens):
        row, column = token.start
        if lines is not None and row not in lines:
            continue
        colon = None
        if token.type == tokenize.OP:
            replacements = OPERATORS.get(token.string, [])
        elif token.type == tokenize.NAME:
            replacements = NAMES.get(token.string, [])
            statement = index == 0 or tokens[index - 1].type in starts
            if token.string in ("if", "elif") and statement:
                colon = colon_of(tokens, index)
                replacements = [replacement + " (" for replacement in replacements]
        elif token.type == tokenize.NUMBER:
            replacements = number_mutants(token.string)
        elif token.type == tokenize.STRING:
            replacements = STRINGS.get(token.string, [])
        else:
            replacements = []
        for replacement in replacements:
            found.append((row, column, token.string, replacement, colon))
    return found


def apply(source, mutant):
    row, column, original, replacement, colon = mutant
    lines = source.splitlines(keepends=True)
    if colon is not None:
        colon_row, colon_column = colon
        line = lines[colon_row - 1]
        lines[colon_row - 1] = line[:colon_column] + ")" + line[colon_column:]
    line = lines[row - 1]
    assert line[column:column + len(original)] == original
    lines[row - 1] = line[:column] + replacement + line[column + len(original):]
    text = "".join(lines)
    try:
        compile(text, "mutant", "exec")
    except SyntaxError:
        return None
    return text


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def make_copy():
    folder = tempfile.mkdtemp(prefix="mutate_")
    for name in COPIED:
        shutil.copytree(os.path.join(ROOT, name), os.path.join(folder, name),
                        ignore=shutil.ignore_patterns("__pycache__", "*.pyc"))
    return folder


def run_tests(folder, tests, timeout):
    environment = dict(os.environ, PYTHONDONTWRITEBYTECODE="1")
    command = [sys.executable, "-m", "pytest", "-x", "-q", "-p", "no:cacheprovider", *tests]
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                                timeout=timeout, env=environment)
    except subprocess.TimeoutExpired:
        return "timeout"
    return "survived" if result.returncode == 0 else "killed"


def worker(module, source, tests, timeout, jobs):
    folder = make_copy()
    target = os.path.join(folder, module)
    try:
        results = []
        for index, mutant in jobs:
            text = apply(source, mutant)
            if text is None:
                results.append((index, "invalid"))
                continue
            with open(target, "w") as handle:
                handle.write(text)
            results.append((index, run_tests(folder, tests, timeout)))
        return results
    finally:
        shutil.rmtree(folder, ignore_errors=True)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="tests/mutate.py")
    parser.add_argument("module", help="file to mutate, relative to the project root")
    parser.add_argument("tests", nargs="+", help="test files that must kill every mutant")
    parser.add_argument("--function", action="append", default=[],
                        help="mutate only inside this function (repeatable)")
    parser.add_argument("--keyword", help="pytest -k expression that selects the tests")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--timeout", type=float, default=120.0)
    parser.add_argument("--list", action="store_true", help="list the mutants and run nothing")
    arguments = parser.parse_args(argv)

    with open(os.path.join(ROOT, arguments.module)) as handle:
        source = handle.read()
    found = mutants(source, function_lines(source, arguments.function))
    lines = source.splitlines()
    if arguments.list:
        for row, column, original, replacement, _ in found:
            print(f"{arguments.module}:{row}:{column + 1}  {original!r} -> {replacement!r}")
        return 0

    selection = list(arguments.tests)
    if arguments.keyword:
        selection += ["-k", arguments.keyword]

    # Unmutated baseline
    baseline = make_copy()
    try:
        status = run_tests(baseline, selection, arguments.timeout)
    finally:
        shutil.rmtree(baseline, ignore_errors=True)
    if status != "survived":
        print(f"mutate: the tests do not pass on the unmutated code ({status})", file=sys.stderr)
        return 2

    jobs = max(1, min(arguments.jobs, len(found)))
    shares = [[(index, mutant) for index, mutant in enumerate(found) if index % jobs == share]
              for share in range(jobs)]
    outcome = {}
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        for results in pool.map(lambda share: worker(arguments.module, source, selection,
                                                     arguments.timeout, share), shares):
            outcome.update(results)

    survivors = 0
    counts = {}
    for index, (row, column, original, replacement, _) in enumerate(found):
        status = outcome[index]
        counts[status] = counts.get(status, 0) + 1
        if status == "survived":
            survivors += 1
            print(f"SURVIVED {arguments.module}:{row}:{column + 1}  "
                  f"{original!r} -> {replacement!r}   {lines[row - 1].strip()}")
    summary = ", ".join(f"{counts[key]} {key}" for key in sorted(counts))
    print(f"{len(found)} mutants: {summary}")
    return 1 if survivors else 0


if __name__ == "__main__":
    sys.exit(main())
