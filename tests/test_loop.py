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
