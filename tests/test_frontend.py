# ==============================================================================
# test_frontend.py : pump zero-crossing figure of the front-end bench
# ==============================================================================

import importlib.util
import os

import pytest

from ermis import spice

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


@pytest.fixture(scope="module")
def frontend():
    spec = importlib.util.spec_from_file_location("frontend", os.path.join(ROOT, "benches", "frontend.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_symmetric_charges_cross_at_zero(frontend):
    assert frontend.zero_crossing_ps([-20, 0, 20], [-2.0, 0.0, 2.0]) == pytest.approx(0.0, abs=1e-9)


def test_offset_crossing_in_either_order(frontend):
    expected = 20 * 0.5 / 2.0
    assert frontend.zero_crossing_ps([-20, 0, 20], [-2.5, -0.5, 1.5]) == pytest.approx(expected)
    assert frontend.zero_crossing_ps([20, -20, 0], [1.5, -2.5, -0.5]) == pytest.approx(expected)


def test_crossing_outside_the_points_is_extrapolated(frontend):
    assert frontend.zero_crossing_ps([-20, 0, 20], [0.34, 1.62, 3.11]) == pytest.approx(-25.31, abs=0.01)


@pytest.mark.parametrize("errors, charges", [
    ([-20, 0, 20], [2.0, 0.0, -2.0]),
    ([-20, -20, 20], [-1.0, -1.0, 1.0]),
    ([-20, 0, 20], [-1.0, float("nan"), 1.0]),
    ([0], [0.0]),
])
def test_swapped_or_garbled_charges_fail(frontend, errors, charges):
    with pytest.raises(spice.SpiceError):
        frontend.zero_crossing_ps(errors, charges)
