# ==============================================================================
# test_flow.py : report reading of the logic's flow script
# ==============================================================================

import os
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "flow", "ermis_flow.tcl")
CASES = os.path.join(ROOT, "tests", "cases", "flow")

pytestmark = pytest.mark.skipif(shutil.which("tclsh") is None, reason="tclsh is not installed")


def read(drc, route, finish, slow, fast):
    paths = [os.path.join(CASES, name) for name in (drc, route, finish, slow, fast)]
    return subprocess.run(["tclsh", SCRIPT, "read"] + paths, capture_output=True, text=True, timeout=60)


def figures(*names):
    done = read(*names)
    assert done.returncode == 0, done.stderr
    result = {}
    for line in done.stdout.splitlines():
        name, value = line.split(" = ")
        result[name] = float(value)
    return result


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_clean_reports():
    result = figures("drc_clean.rpt", "route_clean.log", "finish_clean.rpt", "slow_setup_worst.log", "fast_hold_worst.log")
    assert result["violations"] == 0
    assert result["cells"] == 1604
    assert result["cell_area_um2"] == pytest.approx(197.81)


def test_violations_are_summed():
    result = figures("drc_two.rpt", "route_antennas.log", "finish_rules.rpt", "slow_setup_worst.log", "fast_hold_worst.log")
    assert result["routing_violations"] == 2
    assert result["antenna_violations"] == 3
    assert result["rule_violations"] == 7
    assert result["violations"] == 12


def test_worst_setup_slow_and_hold_fast():
    result = figures("drc_clean.rpt", "route_clean.log", "finish_clean.rpt", "slow_setup_worst.log", "fast_hold_worst.log")
    assert result["setup_slack_ps"] == pytest.approx(-12.5)
    assert result["hold_slack_ps"] == pytest.approx(8.25)
    assert result["setup_slack_slow_ps"] == pytest.approx(-12.5)
    assert result["setup_slack_fast_ps"] == pytest.approx(400.0)
    assert result["hold_slack_slow_ps"] == pytest.approx(30.0)
    assert result["hold_slack_fast_ps"] == pytest.approx(8.25)


def test_worst_setup_fast_and_hold_slow():
    result = figures("drc_clean.rpt", "route_clean.log", "finish_clean.rpt", "slow_hold_worst.log", "fast_setup_worst.log")
    assert result["setup_slack_ps"] == pytest.approx(20.0)
    assert result["hold_slack_ps"] == pytest.approx(5.0)
    assert result["cells"] == 1598


# ------------------------------------------------------------------------------
# Reports that must fail
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("names", [
    ("missing.rpt", "route_clean.log", "finish_clean.rpt", "slow_setup_worst.log", "fast_hold_worst.log"),
    ("drc_clean.rpt", "route_clean.log", "missing.rpt", "slow_setup_worst.log", "fast_hold_worst.log"),
    ("drc_clean.rpt", "route_clean.log", "finish_clean.rpt", "slow_setup_worst.log", "missing.log"),
    ("drc_garbled.rpt", "route_clean.log", "finish_clean.rpt", "slow_setup_worst.log", "fast_hold_worst.log"),
    ("drc_clean.rpt", "route_clean.log", "finish_no_cap.rpt", "slow_setup_worst.log", "fast_hold_worst.log"),
    ("drc_clean.rpt", "route_clean.log", "finish_garbled.rpt", "slow_setup_worst.log", "fast_hold_worst.log"),
    ("drc_clean.rpt", "route_clean.log", "finish_clean.rpt", "slow_setup_worst.log", "fast_garbled.log"),
    ("drc_clean.rpt", "route_clean.log", "finish_clean.rpt", "slow_setup_worst.log", "fast_twice.log"),
    ("drc_clean.rpt", "route_clean.log", "finish_clean.rpt", "slow_setup_worst.log", "fast_wrong_corner.log"),
    ("drc_clean.rpt", "missing.log", "finish_clean.rpt", "slow_setup_worst.log", "fast_hold_worst.log"),
    ("drc_clean.rpt", "route_no_check.log", "finish_clean.rpt", "slow_setup_worst.log", "fast_hold_worst.log"),
    ("drc_clean.rpt", "route_garbled.log", "finish_clean.rpt", "slow_setup_worst.log", "fast_hold_worst.log"),
])
def test_missing_or_garbled_reports_fail(names):
    done = read(*names)
    assert done.returncode != 0
    assert done.stdout == ""
