#!/usr/bin/env python3
# ==============================================================================
# logic.py : cocotb bench, reset test and Yosys read of ermis_ctrl
# ==============================================================================

import json
import os
import re
import shutil
import subprocess
import sys

sys.path.insert(0, os.getcwd())

from ermis import sequence  # noqa: E402

TOOLS = ("iverilog", "vvp", "yosys")
YOSYS_SCRIPT = "read_slang rtl/*.sv --top ermis_ctrl; synth -top ermis_ctrl"


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Yosys read and synthesis
# ------------------------------------------------------------------------------

def yosys_warnings(workdir):
    log_path = os.path.join(workdir, "yosys.log")
    with open(log_path, "w") as log:
        done = subprocess.run(["yosys", "-p", YOSYS_SCRIPT], cwd=sequence.ROOT, stdout=log,
                              stderr=subprocess.STDOUT, timeout=300)
    if done.returncode != 0:
        raise BenchError(f"yosys exited with {done.returncode} (see {log_path})")
    with open(log_path) as log:
        return sequence.yosys_warnings(log.read())


# ------------------------------------------------------------------------------
# Reset test
# ------------------------------------------------------------------------------

def reset_errors(text):
    """Resets that did not act at once or left reset on the wrong edge, from the testbench's log."""
    found = re.findall(r"^reset_errors = (\d+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise ValueError("reset test: no single reset_errors line")
    return int(found[0])


def reset_test(workdir):
    """Unknown outputs and reset errors of the reset testbench."""
    commands = os.path.join(workdir, "reset.f")
    with open(commands, "w") as handle:
        handle.write("+timescale+{}/{}\n".format(*sequence.TIMESCALE))
    image = os.path.join(workdir, "reset.vvp")
    bench = os.path.join(sequence.TESTS, "reset_tb.sv")
    log_path = os.path.join(workdir, "reset.log")
    with open(log_path, "w") as log:
        built = subprocess.run(["iverilog", "-g2012", "-f", commands, "-o", image, "-s", "reset_tb",
                                bench] + sequence.rtl_sources(),
                               stdout=log, stderr=subprocess.STDOUT, timeout=120)
        if built.returncode != 0:
            raise BenchError(f"reset test did not build (see {log_path})")
        done = subprocess.run(["vvp", "-n", image], cwd=workdir, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, timeout=120)
        log.write(done.stdout)
    if done.returncode != 0:
        raise BenchError(f"reset test exited with {done.returncode} (see {log_path})")
    for line in done.stdout.splitlines():
        if line.startswith("release "):
            print(f"reset_tb: {line}", file=sys.stderr)
    return sequence.unknown_outputs(done.stdout), reset_errors(done.stdout)


# ------------------------------------------------------------------------------
# d_cosim wrapper
# ------------------------------------------------------------------------------

def build_cosim(workdir):
    """Compile the d_cosim wrapper in Icarus as the ngspice flow will; it is not run here."""
    log_path = os.path.join(workdir, "cosim.log")
    sources = [os.path.join(sequence.RTL, "ermis_ctrl_cosim.sv")] + sequence.rtl_sources()
    with open(log_path, "w") as log:
        done = subprocess.run(["iverilog", "-g2012", "-o", os.path.join(workdir, "cosim.vvp"),
                               "-s", "ermis_ctrl_cosim"] + sources,
                              stdout=log, stderr=subprocess.STDOUT, timeout=120)
    if done.returncode != 0:
        raise BenchError(f"d_cosim wrapper did not build (see {log_path})")


# ------------------------------------------------------------------------------
# Self-checking cocotb bench
# ------------------------------------------------------------------------------

def cocotb_failures(workdir):
    results = os.path.join(workdir, "cases.jsonl")
    if os.path.exists(results):
        os.remove(results)
    tests = sequence.simulate(workdir, "logic_tb", env={"ERMIS_LOGIC_RESULTS": results}, timeout=270)
    with open(results) as handle:
        cases = [json.loads(line) for line in handle if line.strip()]
    if len(cases) != tests:
        raise BenchError(f"{tests} cocotb tests ran but {len(cases)} reported their checks")
    for case in cases:
        for message in case["messages"]:
            print(f"{case['case']}: {message}", file=sys.stderr)
    return sum(case["failures"] for case in cases), sum(case["checks"] for case in cases), len(cases)


def main():
    workdir = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else None)
    if not workdir:
        raise BenchError("no work folder: set SIGNOFF_DIR or give one")
    workdir = os.path.abspath(workdir)
    os.makedirs(workdir, exist_ok=True)
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise BenchError(f"not on PATH: {', '.join(missing)}")

    warnings = yosys_warnings(workdir)
    unknown, late = reset_test(workdir)
    build_cosim(workdir)
    failures, checks, cases = cocotb_failures(os.path.join(workdir, "cocotb"))

    print(f"cases = {cases}")
    print(f"checks = {checks}")
    print(f"yosys_warnings = {warnings}")
    print(f"reset_errors = {late}")
    print(f"failures = {failures + warnings + late}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, sequence.SimulationError, OSError, subprocess.TimeoutExpired,
            json.JSONDecodeError, KeyError, ValueError) as error:
        sys.exit(f"logic: {error}")
