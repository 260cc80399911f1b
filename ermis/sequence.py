# ==============================================================================
# sequence.py : ermis_ctrl RTL around the plant, through cocotb
# ==============================================================================

import json
import math
import os
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TESTS = os.path.join(ROOT, "benches", "logic")
RTL = os.path.join(ROOT, "rtl")
TOP = "ermis_ctrl"
TIMESCALE = ("1ns", "1ps")
CASE_VARIABLE = "ERMIS_SEQUENCE_CASE"
T_REF = 4e-9


class SimulationError(RuntimeError):
    pass


def rtl_sources():
    """The RTL of ermis_ctrl, without the d_cosim wrapper."""
    names = sorted(name for name in os.listdir(RTL)
                   if name.endswith(".sv") and name != "ermis_ctrl_cosim.sv")
    if "ermis_ctrl.sv" not in names:
        raise SimulationError(f"{RTL}: no ermis_ctrl.sv")
    return [os.path.join(RTL, name) for name in names]


# ------------------------------------------------------------------------------
# Building and running a cocotb module
# ------------------------------------------------------------------------------

def _run_in_simulator(workdir, module, testcase):
    from cocotb_tools.runner import get_runner

    sys.path[:0] = [ROOT, TESTS]
    build_dir = os.path.join(workdir, "sim_build")
    runner = get_runner("icarus")
    runner.build(sources=rtl_sources(), hdl_toplevel=TOP, build_dir=build_dir,
                 timescale=TIMESCALE, always=True,
                 log_file=os.path.join(workdir, "build.log"))
    runner.test(test_module=module, hdl_toplevel=TOP, build_dir=build_dir,
                test_dir=workdir, testcase=testcase,
                results_xml=os.path.join(workdir, "results.xml"),
                log_file=os.path.join(workdir, "sim.log"))


def read_results(path):
    """Number of cocotb tests and of those that failed, from its xUnit file."""
    if not os.path.isfile(path):
        raise SimulationError(f"{path}: no results file")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise SimulationError(f"{path}: {error}") from error
    cases = list(tree.iter("testcase"))
    failed = [case.get("name") for case in cases
              if case.find("failure") is not None or case.find("error") is not None]
    if not cases:
        raise SimulationError(f"{path}: no test ran")
    return len(cases), failed


def simulate(workdir, module, testcase=None, env=None, timeout=600):
    """Build the RTL and run a cocotb module from benches/logic in a child process."""
    os.makedirs(workdir, exist_ok=True)
    results = os.path.join(workdir, "results.xml")
    if os.path.exists(results):
        os.remove(results)
    command = [sys.executable, "-m", "ermis.sequence", os.path.abspath(workdir), module]
    if testcase:
        command.append(testcase)
    child_env = dict(os.environ)
    child_env.update(env or {})
    child_env["PYTHONPATH"] = os.pathsep.join([ROOT, TESTS] + [
        part for part in child_env.get("PYTHONPATH", "").split(os.pathsep) if part])
    with open(os.path.join(workdir, "runner.log"), "w") as log:
        try:
            done = subprocess.run(command, cwd=ROOT, env=child_env, stdout=log,
                                  stderr=subprocess.STDOUT, timeout=timeout)
        except subprocess.TimeoutExpired as error:
            raise SimulationError(f"{module}: no result after {timeout} s") from error
    if done.returncode != 0:
        raise SimulationError(f"{module}: runner exited with {done.returncode} "
                              f"(see {workdir}/runner.log and sim.log)")
    count, failed = read_results(results)
    if failed:
        raise SimulationError(f"{module}: cocotb tests failed to complete: {', '.join(failed)}")
    return count


if __name__ == "__main__":
    _run_in_simulator(sys.argv[1], sys.argv[2], sys.argv[3] if len(sys.argv) > 3 else None)
