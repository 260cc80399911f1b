# ==============================================================================
# test_loop.py : preset choice of the loop bench
# ==============================================================================

import pytest

from ermis import loop


def ring(band, vcoarse):
    """A ring whose bands fall 5% a code and whose coarse gain is 1 /V about 0.35 V."""
    return 10e9 / (1.05 ** band) * (1 + (vcoarse - 0.35))


def test_band_is_the_nearest_to_target_at_mid_range():
    target = 7e9
    band = loop.choose_band(ring, target, 0.35)
    assert band == 7
    assert abs(ring(band, 0.35) - target) <= abs(ring(band + 1, 0.35) - target)
    assert abs(ring(band, 0.35) - target) <= abs(ring(band - 1, 0.35) - target)


def test_band_search_stops_at_the_ends():
    assert loop.choose_band(ring, 20e9, 0.35) == 0
    assert loop.choose_band(ring, 1e6, 0.35) == 31


def test_vcoarse_meets_the_target_to_tolerance():
    vcoarse, frequency = loop.solve_vcoarse(ring, 7, 7e9, 0.20, 0.50)
    assert abs(frequency / 7e9 - 1) < 2e-4
    assert vcoarse == pytest.approx(0.35 + 7e9 * 1.05 ** 7 / 10e9 - 1, abs=1e-3)


def test_band_that_misses_the_target_fails():
    with pytest.raises(ValueError, match="misses"):
        loop.solve_vcoarse(ring, 0, 7e9, 0.20, 0.50)


# ------------------------------------------------------------------------------
# Lock figures of a record
# ------------------------------------------------------------------------------

def square(t, period, delay, vdd):
    """A clock with 20 ps edges whose rising crossings of vdd/2 fall at delay + k period."""
    import numpy as np

    return vdd / 2 * (1 + np.tanh(20 * np.sin(2 * np.pi * (t - delay) / period)))


def record(lag, stop=320e-9, vdd=0.7, ripple=1e-3):
    import numpy as np

    t = np.arange(0.0, stop, 1e-12)
    return {
        "time": t,
        "v(xip.ref)": square(t, loop.T_REF, 10e-9, vdd),
        "v(xip.div)": square(t, loop.T_REF, 10e-9 + lag, vdd),
        "v(xip.vfine)": vdd / 2 + ripple * np.sin(2 * np.pi * loop.F_REF * t),
        "v(xip.vcoarse)": np.full_like(t, 0.35),
        "i(vdd)": np.full_like(t, -1e-3),
    }


@pytest.mark.parametrize("lag", [6e-12, -6e-12])
def test_figures_of_a_known_record(lag):
    import numpy as np

    results, lock = loop.figures(record(lag), 10e-9, 320e-9 - 1e-12, 0.7, 0.7e9)
    assert results["phase_error_ps"] == pytest.approx(6.0, abs=0.5)
    assert np.sign(lock[1][-1]) == np.sign(lag)
    assert results["power_mw"] == pytest.approx(0.7, rel=1e-3)
    expected = 20 * np.log10(0.7e9 * 1e-3 / (2 * loop.F_REF))
    assert results["spur_dbc"] == pytest.approx(expected, abs=0.5)


def test_record_that_stopped_early_fails():
    with pytest.raises(ValueError, match="stopped at"):
        loop.figures(record(5e-12, stop=200e-9), 10e-9, 320e-9, 0.7, 0.7e9)
