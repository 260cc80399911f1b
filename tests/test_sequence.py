# ==============================================================================
# test_sequence.py : relock time, plant set-ups and logic tool logs
# ==============================================================================

import dataclasses

import numpy as np
import pytest

from ermis import sequence
from ermis.model import nominal

T = 4e-9


# ------------------------------------------------------------------------------
# Relock time
# ------------------------------------------------------------------------------

def decay(first, ratio, count):
    return [first * ratio ** k for k in range(count)]


def test_relock_known_answer():
    # 11 cycles with the PFD off, then 100 ps falling 20% a cycle: 0.8^11 is the
    # first power below 0.1, so the error is within 10 ps from cycle 22 on
    errors = [None] * 11 + decay(100e-12, 0.8, 200)
    assert sequence.relock_time(errors, 0) == pytest.approx(22 * T)
    assert sequence.relock_time(errors, 5) == pytest.approx(17 * T)


def test_relock_tolerance_sets_the_answer():
    errors = [None] * 11 + decay(100e-12, 0.8, 200)
    assert sequence.relock_time(errors, 0, tolerance=20e-12) == pytest.approx(19 * T)
    assert sequence.relock_time(errors, 0, tolerance=5e-12) == pytest.approx(25 * T)


def test_relock_counts_negative_errors():
    errors = [None] * 11 + decay(-100e-12, 0.8, 200)
    assert sequence.relock_time(errors, 0) == pytest.approx(22 * T)


def test_relock_takes_the_last_excursion():
    errors = [None] * 5 + [1e-12] * 20 + [-12e-12] + [2e-12] * 150
    assert sequence.relock_time(errors, 0) == pytest.approx(26 * T)


def test_relock_still_drifting_fails():
    slow = [None] * 11 + decay(100e-12, 0.99, 300)
    with pytest.raises(ValueError, match="still"):
        sequence.relock_time(slow, 0)
    late = [None] * 11 + [50e-12] * 200 + [1e-12] * 50
    with pytest.raises(ValueError, match="still"):
        sequence.relock_time(late, 0)


@pytest.mark.parametrize("errors, start", [
    ([], 0),
    ([None, 1e-12, float("nan")] + [0.0] * 200, 0),
    ([None, "5e-12"] + [0.0] * 200, 0),
    ([0.0] * 200, 200),
    ([0.0] * 200, -1),
])
def test_relock_garbled_record_fails(errors, start):
    with pytest.raises(ValueError):
        sequence.relock_time(errors, start)


# ------------------------------------------------------------------------------
# Plant set-ups
# ------------------------------------------------------------------------------

def test_scaled_band_runs_at_the_request():
    p, tuning = nominal(28)
    scaled = sequence.scaled_band(tuning, 4, 7.77e9, p.vcmid)
    assert scaled.frequency(4, p.vcmid, tuning.vmid) == pytest.approx(7.77e9, rel=1e-9)
    assert scaled.frequency(5, p.vcmid, tuning.vmid) == tuning.frequency(5, p.vcmid, tuning.vmid)
    assert tuning.frequency(4, p.vcmid, tuning.vmid) != pytest.approx(7.77e9, rel=1e-3)


def test_vcoarse_for_holds_the_frequency():
    p, tuning = nominal(28)
    band = 4
    start = 0.36
    frequency = tuning.frequency(band, start, tuning.vmid)
    higher = sequence.vcoarse_for(tuning, band, frequency, tuning.vmid + 0.02, start)
    lower = sequence.vcoarse_for(tuning, band, frequency, tuning.vmid - 0.02, start)
    assert tuning.frequency(band, higher, tuning.vmid + 0.02) == pytest.approx(frequency, rel=1e-7)
    assert higher < start < lower

    # 20 mV of vfine is 0.2% at 0.1 /V, which 1.4 /V of coarse share takes back
    assert start - higher == pytest.approx(0.002 / 1.4, rel=0.05)


def test_vcoarse_for_flat_band_fails():
    p, tuning = nominal(28)
    f_hz = np.array(tuning.f_hz)
    f_hz[4] = 6.9e9
    flat = dataclasses.replace(tuning, f_hz=f_hz)
    with pytest.raises(ValueError):
        sequence.vcoarse_for(flat, 4, 7.0e9, tuning.vmid, 0.35)


# ------------------------------------------------------------------------------
# Tool logs
# ------------------------------------------------------------------------------

CLEAN = """Build succeeded: 0 errors, 0 warnings
ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").
Found and reported 0 problems.
"""


def test_clean_yosys_log_has_no_warnings():
    assert sequence.yosys_warnings(CLEAN) == 0


def test_yosys_warnings_add_up():
    text = ("Build succeeded: 0 errors, 2 warnings\n"
            "Warning: Replacing memory \\mem with list of registers.\n"
            "Warning: wire '\\x' is assigned in a block.\n"
            "Found and reported 1 problems.\n")
    assert sequence.yosys_warnings(text) == 5


@pytest.mark.parametrize("text", ["", "Found and reported 0 problems.\n",
                                  "Build succeeded: 0 errors, 0 warnings\n"])
def test_truncated_yosys_log_fails(text):
    with pytest.raises(ValueError):
        sequence.yosys_warnings(text)


def test_reset_count():
    assert sequence.unknown_outputs("unknown output bit 3\nunknown_outputs = 1\n") == 1
    with pytest.raises(ValueError):
        sequence.unknown_outputs("reset_tb.sv:64: $finish called\n")


def test_results_file(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text('<testsuites><testsuite><testcase name="a"/>'
                    '<testcase name="b"><failure/></testcase></testsuite></testsuites>')
    assert sequence.read_results(str(path)) == (2, ["b"])
    path.write_text("<testsuites><testsuite>")
    with pytest.raises(sequence.SimulationError):
        sequence.read_results(str(path))
    with pytest.raises(sequence.SimulationError):
        sequence.read_results(str(tmp_path / "none.xml"))


def test_unknown_case_fails(tmp_path):
    p, tuning = nominal(28)
    with pytest.raises(ValueError):
        sequence.run_case("warm_start", p, tuning, str(tmp_path))
    with pytest.raises(ValueError):
        sequence.run_case("relock", p, tuning, str(tmp_path), droop=0.01)
