# ==============================================================================
# sequence.py : ermis_ctrl RTL around the plant, through cocotb
# ==============================================================================

import json
import math
import os
import re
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


# ------------------------------------------------------------------------------
# Tool logs
# ------------------------------------------------------------------------------

def yosys_warnings(text):
    """Warnings in a Yosys log of read_slang and synth: slang's, Yosys's own and the check pass's.

    ABC's note that a network is combinational comes with every mapping and is
    not a Yosys warning, so only lines that Yosys itself marks are counted.
    """
    slang = re.findall(r"^Build succeeded: (\d+) errors, (\d+) warnings", text, re.MULTILINE)
    check = re.findall(r"^Found and reported (\d+) problems", text, re.MULTILINE)
    if len(slang) != 1 or not check:
        raise ValueError("yosys log: no slang summary or no check pass")
    own = len(re.findall(r"^Warning:", text, re.MULTILINE))
    return int(slang[0][1]) + own + int(check[-1])


def unknown_outputs(text):
    """The count that the reset testbench prints."""
    found = re.findall(r"^unknown_outputs = (\d+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise ValueError("reset test: no single unknown_outputs line")
    return int(found[0])


# ------------------------------------------------------------------------------
# Plant set-ups
# ------------------------------------------------------------------------------

def scaled_band(tuning, band, frequency, vcoarse):
    """A copy of the table with one band scaled to run at frequency at vcoarse and vmid."""
    import dataclasses

    import numpy as np

    now = tuning.frequency(band, vcoarse, tuning.vmid)
    if not now > 0:
        raise ValueError(f"band {band} does not run at {vcoarse} V")
    f_hz = np.array(tuning.f_hz, dtype=float)
    f_hz[band] *= frequency / now
    return dataclasses.replace(tuning, f_hz=f_hz)


def vcoarse_for(tuning, band, frequency, vfine, start, steps=4):
    """vcoarse at which the band runs at frequency with the given vfine, by Newton steps from start."""
    vcoarse = start
    for _ in range(steps):
        error = tuning.frequency(band, vcoarse, vfine) - frequency
        slope = tuning.kc(band, vcoarse) * (1 + tuning.kf(band, vcoarse) / tuning.frequency(
            band, vcoarse, tuning.vmid) * (vfine - tuning.vmid))
        if not slope > 0:
            raise ValueError(f"band {band} has no coarse gain at {vcoarse:.3f} V")
        vcoarse -= error / slope
    if abs(tuning.frequency(band, vcoarse, vfine) / frequency - 1) > 1e-6:
        raise ValueError(f"band {band} does not reach {frequency / 1e9:.4f} GHz with vfine at {vfine:.3f} V")
    return vcoarse


# ------------------------------------------------------------------------------
# Relock time
# ------------------------------------------------------------------------------

def relock_time(errors, start, tolerance=10e-12, hold_cycles=100):
    """Time from cycle start until the phase error stays within tolerance, in s.

    errors holds one phase error a reference cycle (None while the PFD is off).
    The record must stay within tolerance for hold_cycles at its end, or it is
    taken to be still drifting.
    """
    if not errors:
        raise ValueError("relock: empty record")
    if not 0 <= start < len(errors):
        raise ValueError(f"relock: start cycle {start} outside a record of {len(errors)}")
    last_out = start - 1
    for index in range(start, len(errors)):
        error = errors[index]
        if error is not None and not (isinstance(error, (int, float)) and math.isfinite(error)):
            raise ValueError(f"relock: garbled phase error {error!r} at cycle {index}")
        if error is None or abs(error) > tolerance:
            last_out = index
    settled = last_out + 1
    if len(errors) - settled < hold_cycles:
        raise ValueError(f"relock: phase error still outside {tolerance * 1e12:.0f} ps "
                         f"within {hold_cycles} cycles of the end of the record")
    return (settled - start) * T_REF


# ------------------------------------------------------------------------------
# Cases for the model bench
# ------------------------------------------------------------------------------

CASES = {
    "cold_start": {"residual"},
    "relock":     {"standby_us", "vfine_offset", "dv_coarse", "dv_fine"},
}


def run_case(case, p, tuning, workdir, **options):
    """Run ermis_ctrl around the plant for one case of the model bench and return its figures.

    cold_start gives lock_us (reset release to the lock flag, None if it never
    rose), band and cal_fail. relock gives relock_ns (bias on at the wake until
    the phase error stays within 10 ps) and lock_ns (bias on to the lock flag).
    """
    if case not in CASES:
        raise ValueError(f"unknown case '{case}'")
    unknown = sorted(set(options) - CASES[case])
    if unknown:
        raise ValueError(f"{case}: unknown option '{unknown[0]}'")
    workdir = os.path.abspath(workdir)
    os.makedirs(workdir, exist_ok=True)
    result_path = os.path.join(workdir, "result.json")
    if os.path.exists(result_path):
        os.remove(result_path)
    case_path = os.path.join(workdir, "case.json")
    with open(case_path, "w") as handle:
        json.dump({"case": case, "params": p.to_dict(), "tuning": tuning.to_dict(),
                   "options": options, "result": result_path}, handle)
    simulate(workdir, "sequence_tb", testcase=case, env={CASE_VARIABLE: case_path}, timeout=300)
    if not os.path.isfile(result_path):
        raise SimulationError(f"{case}: the cocotb case wrote no result")
    with open(result_path) as handle:
        return json.load(handle)


if __name__ == "__main__":
    _run_in_simulator(sys.argv[1], sys.argv[2], sys.argv[3] if len(sys.argv) > 3 else None)
