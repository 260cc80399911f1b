# ==============================================================================
# test_loop.py : preset, deck and lock figures of the loop bench
# ==============================================================================

import re

import numpy as np
import pytest

from ermis import loop

VDD = 0.7


def ring(band, vcoarse):
    """A ring whose bands fall 5% a code and whose coarse gain is 1 /V about 0.35 V."""
    return 10e9 / (1.05 ** band) * (1 + (vcoarse - 0.35))


def curved_ring(band, vcoarse):
    """A ring whose frequency grows exponentially with vcoarse, 3 /V."""
    return 10e9 / (1.05 ** band) * np.exp(3 * (vcoarse - 0.35))


# ------------------------------------------------------------------------------
# Preset
# ------------------------------------------------------------------------------

def test_band_is_the_slowest_that_reaches_the_target():
    assert loop.choose_band(ring, 7e9, 0.35) == 7
    assert ring(7, 0.35) >= 7e9 > ring(8, 0.35)


def test_band_keeps_the_bit_when_the_next_band_lies_nearer():
    # Band 8 runs 6.77 GHz, nearer 6.8 GHz than band 7 at 7.11 GHz, but falls short.
    assert loop.choose_band(ring, 6.8e9, 0.35) == 7


def test_band_search_stops_at_the_ends():
    assert loop.choose_band(ring, 20e9, 0.35) == 0
    assert loop.choose_band(ring, 1e6, 0.35) == 31


def test_vcoarse_meets_the_target_on_a_curved_ring():
    vcoarse, frequency = loop.solve_vcoarse(curved_ring, 7, 7e9, 0.20, 0.50)
    assert abs(frequency / 7e9 - 1) < 2e-4
    expected = 0.35 + np.log(7e9 * 1.05 ** 7 / 10e9) / 3
    assert vcoarse == pytest.approx(expected, abs=1e-4)


def test_vcoarse_search_keeps_its_bracket():
    # A ring that flattens at both ends, so a search that drops its bracket
    # extrapolates along a plateau and leaves the coarse range.
    def saturating_ring(band, vcoarse):
        if not 0.20 <= vcoarse <= 0.50:
            raise ValueError(f"vcoarse {vcoarse} outside the coarse range")
        return 7e9 * (1 + 0.05 * np.tanh(12 * (vcoarse - 0.30)))

    vcoarse, frequency = loop.solve_vcoarse(saturating_ring, 0, 7e9, 0.20, 0.50)
    assert vcoarse == pytest.approx(0.30, abs=1e-4)


def test_vcoarse_below_mid_range():
    vcoarse, _ = loop.solve_vcoarse(curved_ring, 9, 7e9, 0.20, 0.50)
    expected = 0.35 + np.log(7e9 * 1.05 ** 9 / 10e9) / 3
    assert vcoarse == pytest.approx(expected, abs=1e-4)
    assert vcoarse > 0.35


def test_band_that_misses_the_target_fails():
    with pytest.raises(ValueError, match="misses"):
        loop.solve_vcoarse(ring, 0, 7e9, 0.20, 0.50)


def test_trim_step_raises_vcoarse_for_a_slow_ring():
    assert loop.trim_step(6.98e9, 7.0e9, 10e9) == pytest.approx(2e-3)
    assert loop.trim_step(7.03e9, 7.0e9, 10e9) == pytest.approx(-3e-3)


def test_trim_step_needs_a_positive_gain():
    with pytest.raises(ValueError):
        loop.trim_step(6.98e9, 7.0e9, -10e9)


def top(gain):
    """A ring in the top that runs 0.4% slow at 0.32 V."""
    runs = []

    def run_top(run, vcoarse):
        runs.append(vcoarse)
        return {"f_hz": 7e9 * (1 - 4e-3) + gain * (vcoarse - 0.32)}
    return run_top, runs


def test_trim_corrects_vcoarse():
    run_top, runs = top(14e9)
    vcoarse, trim, count = loop.trim_preset(run_top, 0.32, 14e9)
    assert count == 2
    assert abs(trim["f_hz"] / 7e9 - 1) <= loop.TRIM_TOLERANCE
    assert vcoarse == pytest.approx(0.32 + 28e6 / 14e9, abs=1e-6)


def test_trim_with_a_gain_error_takes_another_run():
    run_top, runs = top(12.5e9)
    vcoarse, trim, count = loop.trim_preset(run_top, 0.32, 14e9)
    assert count == 3
    assert vcoarse == pytest.approx(0.32 + 28e6 / 12.5e9, abs=3e-5)


def test_trim_that_does_not_converge_fails():
    # The top's coarse gain is a fifth of the fitted one, so each step falls short.
    run_top, runs = top(2.8e9)
    with pytest.raises(ValueError, match="trim runs"):
        loop.trim_preset(run_top, 0.32, 14e9)
    assert len(runs) == loop.TRIM_RUNS


def test_settled_ring_frequency():
    edges = np.arange(200) / 6.9e9
    frequency, drift = loop.settled_frequency(edges, 28)
    assert frequency == pytest.approx(6.9e9, rel=1e-9)
    assert abs(drift) < 1e-9


def test_divider_pattern_does_not_read_as_drift():
    # Every 28th period is 1% long, as a divider edge might make it
    periods = np.full(196, 1 / 6.9e9)
    periods[::28] *= 1.01
    edges = np.concatenate(([0.0], np.cumsum(periods)))
    frequency, drift = loop.settled_frequency(edges, 28)
    assert frequency == pytest.approx(28 / (27 + 1.01) * 6.9e9, rel=1e-9)
    assert abs(drift) < 1e-9


def test_ring_drift_has_the_sign_of_its_change():
    # Period shrinking 0.003% over the two spans, within the limit
    periods = 1 / 6.9e9 * (1 - 2e-4 * np.linspace(0, 1, 200))
    edges = np.concatenate(([0.0], np.cumsum(periods)))
    _, drift = loop.settled_frequency(edges, 28)
    assert 1e-5 < drift < 1e-4


def test_ring_still_settling_fails():
    # Period shrinking 0.07% over the two spans
    periods = 1 / 6.9e9 * (1 - 5e-3 * np.linspace(0, 1, 200))
    edges = np.concatenate(([0.0], np.cumsum(periods)))
    with pytest.raises(ValueError, match="drifts"):
        loop.settled_frequency(edges, 28)


def test_ring_with_too_few_edges_fails():
    with pytest.raises(ValueError, match="edges"):
        loop.settled_frequency(np.arange(50) / 6.9e9, 28)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def test_fill_replaces_every_field():
    assert loop.fill("V1 a 0 @LEVEL@\n.tran @STEP@", {"LEVEL": 0.35, "STEP": "2p"}) \
        == "V1 a 0 0.35\n.tran 2p"


def test_fill_with_a_field_left_over_fails():
    with pytest.raises(ValueError, match="@STEP@"):
        loop.fill("V1 a 0 @LEVEL@\n.tran @STEP@", {"LEVEL": 0.35})


def test_fill_with_an_unknown_field_fails():
    with pytest.raises(ValueError, match="@STOP@"):
        loop.fill("V1 a 0 @LEVEL@", {"LEVEL": 0.35, "STOP": 1})


def test_loop_deck_sets_band_and_ratio_codes():
    deck = loop.loop_deck("h.spice", "n.spice", 5, 0.34, 0.35, 1e-9, 3e-9, 50e-9,
                          loop.LOOP_PROBES, "out.txt")
    assert not re.search(r"@[A-Z_0-9]+@", deck)
    codes = {name: float(deck.split(f"\nV{name} ")[1].split("{")[1].split("*")[0])
             for name in ("b0", "b1", "b2", "b3", "b4", "p0", "p1", "p2", "p3")}
    assert [codes[f"b{bit}"] for bit in range(5)] == [1, 0, 1, 0, 0]
    assert [codes[f"p{bit}"] for bit in range(4)] == [0, 0, 1, 1]
    assert deck.splitlines()[0].startswith("* ")


# ------------------------------------------------------------------------------
# Lock figures of a record
# ------------------------------------------------------------------------------

STOP = 320e-9
FIRST = 10e-9


def clock(t, rises, period):
    """A clock with 20 ps edges, rising through vdd/2 at each of rises, high half a period."""
    level = np.zeros_like(t)
    for rise in rises:
        level += np.clip((t - rise) / 20e-12 + 0.5, 0, 1) - np.clip(
            (t - rise - period / 2) / 20e-12 + 0.5, 0, 1)
    return VDD * level


def record(lags, ripple=1e-3, current=-1e-3, stop=STOP):
    """A lock record whose divider trails the reference by lags[k] at reference edge k."""
    t = np.arange(0.0, stop, 1e-12)
    rises = FIRST + np.arange(len(lags)) * loop.T_REF
    return {
        "time": t,
        "v(xip.ref)": clock(t, rises, loop.T_REF),
        "v(xip.div)": clock(t, rises + np.asarray(lags), loop.T_REF),
        "v(xip.vfine)": VDD / 2 + ripple * np.sin(2 * np.pi * loop.F_REF * t),
        "v(xip.vcoarse)": np.full_like(t, 0.35),
        "i(vdd)": np.full_like(t, current) if np.isscalar(current) else current,
    }


def cycles(stop=STOP):
    return int((stop - FIRST) / loop.T_REF)


@pytest.mark.parametrize("lag", [6e-12, -6e-12])
def test_figures_of_a_known_record(lag):
    results, lock = loop.figures(record([lag] * cycles()), FIRST, STOP - 1e-12, VDD, 0.7e9)
    assert results["phase_error_ps"] == pytest.approx(6.0, abs=0.05)
    assert np.sign(lock["phase_error_s"][-1]) == np.sign(lag)
    assert results["phase_drift_ps"] < 0.05
    assert results["initial_error_ps"] == pytest.approx(lag * 1e12, abs=0.05)
    assert results["power_mw"] == pytest.approx(0.7, rel=1e-3)
    expected = 20 * np.log10(0.7e9 * 1e-3 / (2 * loop.F_REF))
    assert results["spur_dbc"] == pytest.approx(expected, abs=0.1)


def test_phase_error_is_the_worst_of_the_last_twenty_cycles():
    # 6.8 ps fifteen cycles from the end, 6.0 ps after it, 9 ps before the window
    lags = np.full(cycles(), 6.0e-12)
    lags[:-20] = 9e-12
    lags[-15] = 6.8e-12
    results, _ = loop.figures(record(lags), FIRST, STOP - 1e-12, VDD, 0.7e9)
    assert results["phase_error_ps"] == pytest.approx(6.8, abs=0.05)
    assert results["phase_drift_ps"] == pytest.approx(0.8, abs=0.05)


def test_negative_worst_counts_by_magnitude():
    lags = np.full(cycles(), 6.0e-12)
    lags[-20:] = -5.8e-12
    lags[-12] = -6.5e-12
    results, _ = loop.figures(record(lags), FIRST, STOP - 1e-12, VDD, 0.7e9)
    assert results["phase_error_ps"] == pytest.approx(6.5, abs=0.05)


def test_drifting_lock_record_fails():
    lags = np.full(cycles(), 5e-12)
    lags[-20:] = np.linspace(5e-12, 7e-12, 20)
    with pytest.raises(loop.NotSettled, match="still moves") as failure:
        loop.figures(record(lags), FIRST, STOP - 1e-12, VDD, 0.7e9)
    assert failure.value.results["phase_error_ps"] == pytest.approx(7.0, abs=0.05)


def test_settled_lock_record_passes():
    lags = np.full(cycles(), 5e-12)
    lags[:-20] = np.linspace(40e-12, 5e-12, cycles() - 20)
    lags[-20:] = np.linspace(5.0e-12, 5.8e-12, 20)
    results, _ = loop.figures(record(lags), FIRST, STOP - 1e-12, VDD, 0.7e9)
    assert results["phase_drift_ps"] == pytest.approx(0.8, abs=0.05)
    assert results["initial_error_ps"] == pytest.approx(40.0, abs=0.05)


def test_power_is_the_mean_over_the_last_hundred_nanoseconds():
    # 10 mA before the window, 1 mA in its first 80 ns and 3 mA in its last 20 ns
    t = np.arange(0.0, STOP, 1e-12)
    current = np.where(t < STOP - 100e-9, -10e-3, np.where(t < STOP - 20e-9, -1e-3, -3e-3))
    results, _ = loop.figures(record([5e-12] * cycles(), current=current), FIRST,
                              STOP - 1e-12, VDD, 0.7e9)
    assert results["power_mw"] == pytest.approx(VDD * 1.4, rel=2e-3)


def test_spur_is_taken_over_the_last_hundred_nanoseconds():
    # 10 mV of ripple before the window, 1 mV in its first 80 ns and 3 mV in its last 20 ns
    wave = record([5e-12] * cycles())
    t = wave["time"]
    amplitude = np.where(t < STOP - 100e-9, 10e-3, np.where(t < STOP - 20e-9, 1e-3, 3e-3))
    wave["v(xip.vfine)"] = VDD / 2 + amplitude * np.sin(2 * np.pi * loop.F_REF * t)
    results, _ = loop.figures(wave, FIRST, STOP - 1e-12, VDD, 0.7e9)
    expected = 20 * np.log10(0.7e9 * 1.4e-3 / (2 * loop.F_REF))
    assert results["spur_dbc"] == pytest.approx(expected, abs=0.2)


def test_record_that_stopped_early_fails():
    with pytest.raises(ValueError, match="stopped at"):
        loop.figures(record([5e-12] * cycles(200e-9), stop=200e-9), FIRST, STOP, VDD, 0.7e9)


def test_record_shorter_than_the_window_fails():
    stop = 90e-9
    with pytest.raises(ValueError, match="window"):
        loop.figures(record([5e-12] * cycles(stop), stop=stop), FIRST, stop - 1e-12, VDD, 0.7e9)


def test_record_without_divider_edges_fails():
    wave = record([5e-12] * cycles())
    wave["v(xip.div)"] = np.zeros_like(wave["time"])
    with pytest.raises(ValueError, match="divider"):
        loop.figures(wave, FIRST, STOP - 1e-12, VDD, 0.7e9)


# ------------------------------------------------------------------------------
# Model comparison inputs
# ------------------------------------------------------------------------------

def test_overlap_in_lock_is_per_cycle():
    # up on for 60 ps and dn for 40 ps from each reference edge, so both are on for 40 ps
    t = np.arange(0.0, 130e-9, 1e-12)
    rises = FIRST + np.arange(28) * loop.T_REF
    up = np.zeros_like(t)
    dn = up.copy()
    for rise in rises:
        up += VDD * ((t >= rise) & (t < rise + 60e-12))
        dn += VDD * ((t >= rise + 20e-12) & (t < rise + 60e-12))
    wave = {"time": t, "v(xip.up)": up, "v(xip.dn)": dn}
    assert loop.lock_overlap(wave, rises, VDD) == pytest.approx(40e-12, abs=1e-12)


def test_overlap_needs_enough_cycles():
    t = np.arange(0.0, 20e-9, 1e-12)
    wave = {"time": t, "v(xip.up)": np.zeros_like(t), "v(xip.dn)": np.zeros_like(t)}
    with pytest.raises(ValueError, match="reference edges"):
        loop.lock_overlap(wave, FIRST + np.arange(3) * loop.T_REF, VDD)


def test_band_tuning_reproduces_the_measured_band():
    tuning = loop.band_tuning(4, [0.30, 0.32, 0.34], [6.8e9, 7.0e9, 7.3e9], 0.1, 0.349)
    assert tuning.frequency(4, 0.32, 0.349) == pytest.approx(7.0e9)
    assert tuning.frequency(4, 0.32, 0.359) == pytest.approx(7.0e9 * 1.001)
    assert tuning.kc(4, 0.325) == pytest.approx(0.3e9 / 0.02)
    assert tuning.kc(4, 0.315) == pytest.approx(0.2e9 / 0.02)


def test_top_tuning_runs_at_the_top_frequency():
    ring_alone = {"vcoarse": 0.32, "f_hz": 7.0e9, "f_coarse": [6.8e9, 7.2e9], "kf": 0.7e9}
    tuning = loop.top_tuning(3, ring_alone, 0.322, 6.99e9, 0.349)
    scale = 6.99e9 / 7.02e9
    assert tuning.frequency(3, 0.322, 0.349) == pytest.approx(6.99e9)
    assert tuning.kc(3, 0.322) == pytest.approx(scale * 0.2e9 / 0.02)
    assert tuning.kf(3, 0.322) == pytest.approx(0.1 * 6.99e9)
