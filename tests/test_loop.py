# ==============================================================================
# test_loop.py : preset, deck, lock and check figures of the loop bench
# ==============================================================================

import inspect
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


def sweep(band, ring_at=curved_ring, kappa=0.1, vmid=0.35):
    """Frequencies of the sweep points of a ring whose fine gain is kappa of its frequency."""
    points = loop.sweep_points(vmid)
    return points, [ring_at(band, vcoarse) * (1 + kappa * (vfine - vmid))
                    for vcoarse, vfine in points]


def test_vcoarse_meets_the_target_on_a_curved_ring():
    points, f_hz = sweep(7)
    fit = loop.ring_fit(points, f_hz, 0.35)
    expected = 0.35 + np.log(7e9 * 1.05 ** 7 / 10e9) / 3
    assert fit["vcoarse"] == pytest.approx(expected, abs=2e-4)
    assert fit["kc"] == pytest.approx(3 * 7e9, rel=0.01)
    assert fit["kc2"] == pytest.approx(9 / 2 * 7e9, rel=0.1)
    assert fit["kf"] == pytest.approx(0.1 * 7e9, rel=1e-3)


def test_vcoarse_above_mid_range():
    points, f_hz = sweep(9)
    fit = loop.ring_fit(points, f_hz, 0.35)
    expected = 0.35 + np.log(7e9 * 1.05 ** 9 / 10e9) / 3
    assert fit["vcoarse"] == pytest.approx(expected, abs=2e-4)
    assert fit["vcoarse"] > 0.35


def test_coarse_curve_of_a_straight_ring():
    grid = [0.20, 0.25, 0.30, 0.35]
    vcoarse, kc, kc2 = loop.coarse_curve(grid, [6.0e9, 6.5e9, 7.0e9, 7.5e9], 6.8e9)
    assert vcoarse == pytest.approx(0.28, abs=1e-9)
    assert kc == pytest.approx(10e9)
    assert kc2 == pytest.approx(0.0, abs=1e3)


def test_coarse_curve_keeps_to_its_bracket():
    # A ring that flattens on both sides of 0.30 V, so a root taken outside the
    # bracket of grid points would leave it.
    grid = np.array([0.20, 0.25, 0.30, 0.35, 0.40])
    f_hz = 7e9 * (1 + 0.05 * np.tanh(12 * (grid - 0.30)))
    vcoarse, _, _ = loop.coarse_curve(grid, f_hz, 7.1e9)
    assert 0.30 < vcoarse < 0.35


def test_band_that_misses_the_target_fails():
    points, f_hz = sweep(0, ring)
    with pytest.raises(ValueError, match="misses"):
        loop.ring_fit(points, f_hz, 0.35)


def test_coarse_curve_that_falls_fails():
    with pytest.raises(ValueError, match="rise"):
        loop.coarse_curve([0.2, 0.3, 0.4], [7.2e9, 7.0e9, 6.8e9], 7.0e9)


def test_fine_share_is_interpolated_in_vcoarse():
    assert loop.fine_share(0.33, (0.30, 0.40), (0.10, 0.12)) == pytest.approx(0.106)
    assert loop.fine_share(0.45, (0.30, 0.40), (0.10, 0.12)) == pytest.approx(0.13)
    with pytest.raises(ValueError, match="positive"):
        loop.fine_share(0.33, (0.30, 0.40), (0.10, -0.12))


def test_fine_share_of_a_ring_with_a_sloped_share():
    vmid = 0.35
    points = loop.sweep_points(vmid)
    share = {0.30: 0.09, 0.40: 0.13}
    f_hz = [curved_ring(7, vcoarse) * (1 + share.get(round(vcoarse, 2), 0.1) * (vfine - vmid))
            for vcoarse, vfine in points]
    fit = loop.ring_fit(points, f_hz, vmid)
    expected = 0.09 + 0.04 * (fit["vcoarse"] - 0.30) / 0.10
    assert fit["kappa"] == pytest.approx(expected, rel=1e-3)


def test_sweep_with_a_missing_point_fails():
    points, f_hz = sweep(7)
    with pytest.raises(ValueError, match="frequencies"):
        loop.ring_fit(points[:-1], f_hz, 0.35)
    with pytest.raises(ValueError, match="no point"):
        loop.ring_fit(points[1:], f_hz[1:], 0.35)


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
    """Reference cycles whose edges lie inside a record that ends at stop."""
    return int((stop - FIRST) / loop.T_REF) + 1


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


def test_divider_that_stops_early_fails():
    # Settled at 5 ps, then the divider stops 120 ns before the end of the record
    wave = record([5e-12] * cycles())
    wave["v(xip.div)"][wave["time"] > STOP - 120e-9] = 0.0
    with pytest.raises(ValueError, match="before the record's end"):
        loop.figures(wave, FIRST, STOP - 1e-12, VDD, 0.7e9)


def test_no_paired_edge_fails():
    with pytest.raises(ValueError, match="no paired"):
        loop.paired_to_end(np.array([]), 1e-6)


@pytest.mark.parametrize("gap", [0.5, 0.99, 1.0, 1.01, 3.0])
def test_last_paired_edge_within_a_reference_period(gap):
    edges = np.array([0.0, loop.T_REF])
    end = edges[-1] + gap * loop.T_REF
    if gap <= 1:
        loop.paired_to_end(edges, end)
    else:
        with pytest.raises(ValueError, match="reference period"):
            loop.paired_to_end(edges, end)


def test_step_errors_start_at_the_aligned_edge():
    # Two reference edges before the aligned one are left out
    lags = [20e-12, 20e-12] + [-7e-12] * (cycles() - 2)
    wave = record(lags)
    ref_times, errors = loop.step_errors(wave, FIRST + 2 * loop.T_REF, VDD)
    assert ref_times[0] == pytest.approx(FIRST + 2 * loop.T_REF, abs=1e-13)
    assert errors[0] == pytest.approx(-7e-12, abs=0.05e-12)


def test_step_errors_of_a_divider_that_stops_early_fail():
    wave = record([5e-12] * cycles())
    wave["v(xip.div)"][wave["time"] > STOP - 20e-9] = 0.0
    with pytest.raises(ValueError, match="before the record's end"):
        loop.step_errors(wave, FIRST, VDD)
    ref_times, errors = loop.step_errors(record([-7e-12] * cycles()), FIRST, VDD)
    assert errors == pytest.approx(np.full(cycles(), -7e-12), abs=0.05e-12)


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


# ------------------------------------------------------------------------------
# Form of the check
# ------------------------------------------------------------------------------

def test_form_by_corner():
    assert loop.loop_form("tt")[0] == "two-run"
    assert loop.loop_form("ss")[0] == "two-run"
    assert loop.loop_form("ff")[0] == "whole"
    assert all(loop.loop_form(corner)[1] for corner in ("tt", "ss", "ff"))


def test_form_set_by_the_environment_overrides_the_corner():
    assert loop.loop_form("ss", "whole") == ("whole", "set by LOOP_FORM")
    assert loop.loop_form("tt", "two-run")[0] == "two-run"


def test_unknown_form_fails():
    with pytest.raises(ValueError, match="LOOP_FORM"):
        loop.loop_form("ss", "half")


def test_settling_step_by_corner():
    assert loop.settle_step("tt") == loop.MAX_STEP_S
    assert loop.settle_step("ss") == 5e-12
    assert loop.settle_step("ff") == loop.MAX_STEP_S
    assert loop.settle_step("nokit_corner") == loop.MAX_STEP_S


def test_frequency_step_runs_at_the_step_it_is_given(monkeypatch, tmp_path):
    steps = []

    def run(*args, max_step=None, **options):
        steps.append(max_step)
        return fake(*args, **options)

    fake_settling_run(monkeypatch, loop.FREQUENCY_STEP)
    fake = loop.settling_run
    monkeypatch.setattr(loop, "settling_run", run)
    loop.frequency_step("h", "n", str(tmp_path), VDD, 3, 0.33, STEP_RING, STEP_TRIM,
                        step_params(), loop.settle_step("ff"))
    assert steps == [loop.MAX_STEP_S]


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_frequency_step_takes_the_whole_loop_step_at_every_corner(monkeypatch, corner):
    steps = []

    def step(*args, max_step=None, corner=None):
        steps.append(max_step if max_step is not None else "default")
        corners.append(corner)
        return {"model_error_frequency_pct": 1.0}

    corners = []

    monkeypatch.setattr(loop, "lock_overlap", lambda *args: 50e-12)
    monkeypatch.setattr(loop, "model_params", lambda *args: (None, None))
    monkeypatch.setattr(loop, "start_state", lambda *args: {"vcoarse": 0.33, "vfine": 0.35})
    monkeypatch.setattr(loop, "compare_with_model", lambda *args: {
        "figures": {"model_error_phase_pct": 1.0, "settle_diff_pct": -6.8},
        "errors": np.zeros(3)})
    default = inspect.signature(loop.frequency_step).parameters["max_step"].default
    monkeypatch.setattr(loop, "frequency_step", step)
    monkeypatch.setattr(loop, "write_lock", lambda *args: None)
    loop.model_comparisons("h", "n", "w", VDD, corner, 3, 0.33, STEP_RING, STEP_TRIM, {},
                           {"time_s": np.zeros(3)})
    assert steps == ["default"]
    assert corners == [corner]
    assert default == loop.MAX_STEP_S == 3e-12


def test_corner_without_an_entry_takes_the_two_run_form():
    form, reason = loop.loop_form("nokit_corner")
    assert form == "two-run"
    assert "nokit_corner" in reason


# ------------------------------------------------------------------------------
# Fitted ring and divider of the settling run
# ------------------------------------------------------------------------------

TRIM = {"f_hz": 6.993e9, "vfine": 0.331, "vcoarse": 0.401, "first_div": 7.158e-9,
        "ring_rises": 3.031e-9 + np.arange(-19, 40) / 6.993e9,
        "t_div": 153.7e-12, "t_out": 22.7e-12}
RING = {"vcoarse": 0.399, "f_hz": 7.0e9, "kc": 7.7e9, "kc2": 2e9, "kappa": 0.0844}


def test_fitted_ring_runs_at_the_trimmed_frequency():
    fit = loop.behaviour(RING, TRIM, 0.3325, TRIM["first_div"])
    assert loop.ring_hz(fit, 0.401, 0.331) == pytest.approx(6.993e9)
    # Slope at the preset from the ring alone, scaled to the top
    scale = 6.993e9 / (7.0e9 + 7.7e9 * 0.002 + 2e9 * 0.002 ** 2)
    assert fit["kc"] == pytest.approx(scale * (7.7e9 + 2 * 2e9 * 0.002))
    assert fit["kc2"] == pytest.approx(scale * 2e9)
    assert fit["kf"] == pytest.approx(0.0844 * 6.993e9)
    assert loop.ring_hz(fit, 0.401, 0.341) > loop.ring_hz(fit, 0.401, 0.331)
    assert loop.ring_hz(fit, 0.411, 0.331) > loop.ring_hz(fit, 0.401, 0.331)


def test_fitted_ring_is_anchored_where_the_trim_run_read_it():
    # A supply ramp that lifts vcoarse moves the anchor with it
    lifted = loop.behaviour(RING, dict(TRIM, vcoarse=0.4012), 0.3325, TRIM["first_div"])
    fit = loop.behaviour(RING, TRIM, 0.3325, TRIM["first_div"])
    assert loop.ring_hz(lifted, 0.4012, 0.331) == pytest.approx(6.993e9, rel=1e-9)
    assert loop.ring_hz(fit, 0.4012, 0.331) - 6.993e9 == pytest.approx(0.0002 * fit["kc"],
                                                                        rel=0.01)


def test_start_state_is_read_before_the_first_edge():
    t = np.arange(0.0, 20e-9, 1e-12)
    wave = {"time": t, "v(xip.vcoarse)": 0.40 + 1e6 * t, "v(xip.vfine)": 0.35 - 2e5 * t}
    state = loop.start_state(wave, np.array([7e-9, 11e-9]))
    assert state["vcoarse"] == pytest.approx(0.40 + 1e6 * 6e-9)
    assert state["vfine"] == pytest.approx(0.35 - 2e5 * 6e-9)
    with pytest.raises(ValueError, match="quarter cycle"):
        loop.start_state(wave, np.array([0.5e-9, 4.5e-9]))


def test_model_starts_from_the_record_state(monkeypatch):
    starts = []

    def response(p, tuning, band, vcoarse, vfine, error0, cycles):
        starts.append((vcoarse, vfine, error0))
        return np.linspace(error0, 0.0, cycles)

    monkeypatch.setattr(loop.model, "step_response", response)
    lock = {"phase_error_s": np.linspace(100e-12, -1e-12, 40)}
    loop.compare_with_model(step_params(), None, 3, {"vcoarse": 0.3301, "vfine": 0.3492}, lock)
    assert starts == [(0.3301, 0.3492, 100e-12)]


def fitted_divider(fit, vfine, t):
    """Output of the fitted divider cells with the ring held at vfine from time zero."""
    f_hz = loop.ring_hz(fit, fit["vc0"], vfine)
    return loop.divider_level(fit, t, (f_hz - loop.TARGET_HZ) * t, f_hz, VDD)


@pytest.mark.parametrize("t_first", [7.158e-9, 6.5e-9])
def test_fitted_divider_rises_at_the_first_edge(t_first):
    fit = loop.behaviour(RING, TRIM, 0.3325, t_first)
    t = np.arange(t_first - 2.2e-9, t_first + 0.5e-9, 0.05e-12)
    level = fitted_divider(fit, 0.3325, t)
    rises = loop.measure.crossings(t, level, VDD / 2)
    # The divider cells' output rises div_buf's delay before the top's output
    assert rises[-1] == pytest.approx(t_first - TRIM["t_out"], abs=0.1e-12)
    assert len(rises) == 1
    falls = loop.measure.crossings(t, level, VDD / 2, "fall")
    assert rises[-1] - falls[-1] == pytest.approx(14 / loop.ring_hz(fit, 0.401, 0.3325),
                                                  rel=1e-6)


def test_fitted_divider_has_finite_edges():
    fit = loop.behaviour(RING, TRIM, 0.3325, TRIM["first_div"])
    t = np.arange(TRIM["first_div"] - 100e-12, TRIM["first_div"], 0.01e-12)
    level = fitted_divider(fit, 0.3325, t)
    low = loop.measure.crossings(t, level, 0.1 * VDD)[0]
    high = loop.measure.crossings(t, level, 0.9 * VDD)[0]
    assert high - low == pytest.approx(loop.DIVIDER_EDGE_S, rel=0.02)


def test_fitted_divider_delay_must_lie_inside_the_top():
    with pytest.raises(ValueError, match="delay"):
        loop.behaviour(RING, dict(TRIM, t_out=200e-12), 0.3325, TRIM["first_div"])


def test_settle_deck_fills_every_field():
    fit = loop.behaviour(RING, TRIM, 0.3325, TRIM["first_div"])
    deck = loop.settle_deck("h.spice", "n.spice", fit, 0.400, 0.3325, 1e-9, 3e-9, 50e-9,
                            loop.SETTLE_PROBES, "out.txt")
    assert not re.search(r"@[A-Z_0-9]+@", deck)
    assert deck.splitlines()[0].startswith("* ")
    assert f"{fit['phase0']:.9f}" in deck


def test_end_state_is_read_before_the_last_pulse():
    t = np.arange(0.0, 40e-9, 1e-12)
    wave = {"time": t, "v(xip.vcoarse)": 0.40 + 1e6 * t, "v(xip.vfine)": 0.33 + 0 * t,
            "v(xip.xfilter.zero)": 0.32 + 0 * t}
    state = loop.end_state(wave, np.array([30e-9, 34e-9]))
    assert state["vcoarse"] == pytest.approx(0.40 + 1e6 * 33e-9)
    assert state["vfine"] == pytest.approx(0.33)
    assert state["vzero"] == pytest.approx(0.32)


def test_first_edge_moves_with_the_ring():
    assert loop.first_edge(TRIM, TRIM["f_hz"]) == pytest.approx(TRIM["first_div"])
    later = loop.first_edge(TRIM, TRIM["f_hz"] * (1 - 1e-3))
    assert later - TRIM["first_div"] == pytest.approx((7.158e-9 - 0.2e-9) * 1e-3, rel=2e-3)


# ------------------------------------------------------------------------------
# Start of the settling run as the logic's own sequence gives it
# ------------------------------------------------------------------------------

def test_release_plan_of_a_known_ring():
    plan = loop.release_plan(TRIM)
    period = 1 / 6.993e9
    before = 3.031e-9 - period
    # The phase that gives 100 ps: the divider's delay and the 21 ps lead, less 100 ps
    assert plan["phase"] == pytest.approx(74.7e-12)
    assert plan["release"] == pytest.approx(before + 74.7e-12)
    assert plan["pull_in"] == pytest.approx(before + 74.7e-12 - 21e-12)
    assert plan["aligned"] == pytest.approx(plan["pull_in"] + 4e-9)
    assert plan["first_div"] == pytest.approx(before + 28 * period + 153.7e-12)
    assert plan["first_div"] - plan["aligned"] == pytest.approx(
        100e-12 + 28 * period - 4e-9, abs=1e-15)


@pytest.mark.parametrize("t_div, phase", [(60e-12, 25e-12), (250e-12, None)])
def test_release_phase_keeps_clear_of_the_ring_rises(t_div, phase):
    plan = loop.release_plan(dict(TRIM, t_div=t_div))
    period = 1 / 6.993e9
    expected = period - 50e-12 if phase is None else phase
    assert plan["phase"] == pytest.approx(expected)
    assert plan["first_div"] - plan["aligned"] == pytest.approx(
        t_div + 21e-12 - expected + 28 * period - 4e-9, abs=1e-15)


def test_release_plan_without_the_ring_rises_it_needs_fails():
    with pytest.raises(ValueError, match="ring rise"):
        loop.release_plan(dict(TRIM, ring_rises=TRIM["ring_rises"][20:]))
    with pytest.raises(ValueError, match="ring rise"):
        loop.release_plan(dict(TRIM, ring_rises=TRIM["ring_rises"][:40]))
    with pytest.raises(ValueError, match="no phase"):
        loop.release_plan(dict(TRIM, f_hz=14e9))


def test_hold_ends_a_quarter_into_the_first_count():
    assert loop.hold_until(7.148e-9, 7e9) == pytest.approx(7.148e-9 - 3e-9)
    assert loop.hold_until(7.148e-9, 7e9, 16) == pytest.approx(7.148e-9 - 12 / 7e9)


def released_divider(hold):
    """Fitted divider cells' output around the planned release, the ring held at vfine
    0.3325 V, and the times of its rising and falling edges."""
    plan = loop.release_plan(TRIM)
    fit = loop.behaviour(RING, TRIM, 0.3325, plan["first_div"])
    t = np.arange(2.5e-9, plan["first_div"] + 0.5e-9, 0.05e-12)
    rst = VDD * np.clip((plan["release"] + 5e-12 - t) / 10e-12, 0, 1)
    f_hz = loop.ring_hz(fit, fit["vc0"], 0.3325)
    out = loop.divider_level(fit, t, (f_hz - loop.TARGET_HZ) * t, f_hz, VDD,
                             hold_until=hold, div_rst=rst)
    return (plan, t, out, loop.measure.crossings(t, out, VDD / 2),
            loop.measure.crossings(t, out, VDD / 2, "fall"))


def test_fitted_divider_first_rises_a_whole_count_after_its_release():
    plan = loop.release_plan(TRIM)
    hold = loop.hold_until(plan["first_div"], TRIM["f_hz"])
    _, t, out, rises, falls = released_divider(hold)
    assert rises == pytest.approx([plan["first_div"] - TRIM["t_out"]], abs=0.1e-12)
    assert np.all(out[t < plan["release"] + 50e-12] > 0.99 * VDD) and out.max() <= VDD
    # The mask ends inside the high half, so it makes no edge of its own
    assert len(falls) == 1 and falls[0] > hold + 0.5e-9


def test_fitted_divider_without_its_mask_rises_just_after_the_release():
    plan, t, out, rises, _ = released_divider(0.0)
    assert plan["release"] < rises[0] < plan["release"] + 200e-12
    # div_rst alone holds it high, and never above the supply
    assert np.all(out[t < plan["release"] - 10e-12] == pytest.approx(VDD))
    assert out.max() <= VDD


def test_settle_deck_holds_the_fitted_divider_until_its_mask_ends():
    fit = loop.behaviour(RING, TRIM, 0.3325, TRIM["first_div"])
    held = loop.settle_deck("h.spice", "n.spice", fit, 0.400, 0.3325, 1e-9, 0.0, 50e-9,
                            loop.LOGIC_SETTLE_PROBES, "out.txt", hold_until=4.155e-9)
    free = loop.settle_deck("h.spice", "n.spice", fit, 0.400, 0.3325, 1e-9, 3e-9, 50e-9,
                            loop.SETTLE_PROBES, "out.txt")
    assert "u(4.155000e-09 - time)" in held
    assert "u(0.000000e+00 - time)" in free


def test_harness_enters_pull_in_on_the_reference_edge_after_the_handover(tmp_path):
    case = loop.os.path.join(loop.ROOT, "tests", "cases", "loop_logic_tb.sv")
    sources = [case, loop.HARNESS] + sorted(
        loop.os.path.join(loop.RTL_DIR, name) for name in loop.os.listdir(loop.RTL_DIR)
        if name.endswith(".sv"))
    found = {}
    for first in (3000, 1000):
        image = str(tmp_path / f"tb{first}.vvp")
        loop.subprocess.run(["iverilog", "-g2012", "-s", "loop_logic_tb",
                             "-P", f"loop_logic_tb.FIRST_REF_PS={first}", "-o", image]
                            + sources, check=True, capture_output=True)
        run = loop.subprocess.run(["vvp", "-n", image], check=True, capture_output=True,
                                  text=True)
        found[first] = dict(re.findall(r"^(\w+) = (-?[\d.]+)$", run.stdout, re.M))
    # The reference edge at 3 ns releases the divider and enables the PFD and pumps
    assert found[3000] == {"handed": "2.500", "pfd_en": "3.000", "div_rst": "3.000",
                           "pump_en": "3.000"}
    # A reference high at the handover keeps the fast clock, and nothing is enabled
    assert set(found[1000].values()) == {"-1.000"}


# ------------------------------------------------------------------------------
# First compared pair and its fine correction
# ------------------------------------------------------------------------------

PAIR_START, PAIR_END = 7.03e-9, 7.18e-9


def correction_trace(move, slope=0.0, stop=8e-9):
    """vfine at 0.35 V drifting at slope (V/s), stepping by move across the first pulses."""
    t = np.arange(0.0, stop, 1e-12)
    ramp = np.clip((t - PAIR_START) / (PAIR_END - 50e-12 - PAIR_START), 0, 1)
    return t, 0.35 + slope * t + move * ramp


def test_correction_of_a_known_move():
    t, vfine = correction_trace(20e-3)
    sign = loop.correction_sign(t, vfine, PAIR_START, PAIR_END, 100e-12)
    assert sign["moved"] == pytest.approx(20e-3, rel=1e-6)
    assert sign["drift"] == pytest.approx(0.0, abs=1e-9)
    assert sign["agrees"] == 1


@pytest.mark.parametrize("move, error, agrees", [
    (20e-3, 100e-12, 1), (-20e-3, 100e-12, 0), (20e-3, -100e-12, 0), (-20e-3, -100e-12, 1),
])
def test_correction_sign_against_the_error(move, error, agrees):
    t, vfine = correction_trace(move)
    assert loop.correction_sign(t, vfine, PAIR_START, PAIR_END, error)["agrees"] == agrees


def test_correction_drift_is_taken_from_the_quarter_cycle_before():
    span = PAIR_END + loop.wake.AFTER_S - (PAIR_START - loop.wake.QUIET_S)
    t, vfine = correction_trace(20e-3, slope=1.9e-3 / span)
    sign = loop.correction_sign(t, vfine, PAIR_START, PAIR_END, 100e-12)
    assert sign["drift"] == pytest.approx(1.9e-3, rel=1e-6)
    assert sign["moved"] == pytest.approx(21.9e-3, rel=1e-6)
    t, vfine = correction_trace(20e-3, slope=2.5e-3 / span)
    with pytest.raises(ValueError, match="drifts"):
        loop.correction_sign(t, vfine, PAIR_START, PAIR_END, 100e-12)


@pytest.mark.parametrize("move, error, start, stop, match", [
    (20e-3, 1e-12, 0.0, 8e-9, "too small"),
    (0.05e-3, 100e-12, 0.0, 8e-9, "less than"),
    (20e-3, 100e-12, 0.0, 7.2e-9, "span"),
    (20e-3, 100e-12, 6.5e-9, 8e-9, "span"),
])
def test_correction_that_cannot_be_judged_fails(move, error, start, stop, match):
    t, vfine = correction_trace(move, stop=stop)
    keep = t >= start
    with pytest.raises(ValueError, match=match):
        loop.correction_sign(t[keep], vfine[keep], PAIR_START, PAIR_END, error)


def test_correction_needs_only_the_quarter_cycle_before():
    t, vfine = correction_trace(20e-3)
    keep = t >= 6.0e-9
    assert loop.correction_sign(t[keep], vfine[keep], PAIR_START, PAIR_END, 100e-12)["agrees"]


def test_correction_of_a_garbled_record_fails():
    t, vfine = correction_trace(20e-3)
    vfine[7000:7300] = np.nan
    with pytest.raises(ValueError):
        loop.correction_sign(t, vfine, PAIR_START, PAIR_END, 100e-12)
    with pytest.raises(ValueError):
        loop.correction_sign(t[:-1], vfine, PAIR_START, PAIR_END, 100e-12)


def pair_record(move=20e-3, up=True, lone_dn=None, dn_stays=False, slope=0.0):
    """A start as the logic gives it: the reference edge at 3 ns launches the release at
    3.021 ns, the next reference edge at 7 ns raises up, the divider's first edge at
    7.1 ns raises dn, and both reset 50 ps later, with vfine moving by move."""
    t, vfine = correction_trace(move, slope, stop=12e-9)
    ref = clock(t, 3e-9 + np.arange(3) * loop.T_REF, loop.T_REF)
    div = clock(t, [7.1e-9, 11.1e-9], loop.T_REF)
    up_rises, up_falls = ([7.03e-9], [7.18e-9]) if up else ([11.03e-9], [11.1e-9])
    dn_rises, dn_falls = [7.13e-9], ([] if dn_stays else [7.18e-9])
    if lone_dn is not None:
        dn_rises, dn_falls = [lone_dn] + dn_rises, [lone_dn + 0.5e-9] + dn_falls
    wave = {"time": t, "v(xip.ref)": ref, "v(xip.div)": div, "v(xip.vfine)": vfine,
            "v(xip.up)": level(t, up_rises, up_falls), "v(xip.dn)": level(t, dn_rises, dn_falls)}
    release = {"launch_s": 3e-9, "release_s": 3.021e-9, "pfd_on_s": 3.016e-9,
               "aligned_s": 7e-9}
    return wave, release


def test_first_pair_of_a_known_start():
    wave, release = pair_record()
    start = loop.first_correction(wave, release, VDD)
    assert start["first_error_ps"] == pytest.approx(100.0, abs=0.01)
    # The pulses cross mid-supply halfway through their 10 ps edges
    assert start["pfd_start_ns"] == pytest.approx(4.035, abs=1e-4)
    assert start["first_count_ns"] == pytest.approx(4.079, abs=1e-4)
    assert start["first_correction_mv"] == pytest.approx(20.0, rel=1e-6)
    assert start["correction_agrees"] == 1
    wave, release = pair_record(move=-20e-3)
    assert loop.first_correction(wave, release, VDD)["correction_agrees"] == 0
    span = 7.185e-9 + loop.wake.AFTER_S - (7.035e-9 - loop.wake.QUIET_S)
    wave, release = pair_record(slope=1e-3 / span)
    assert loop.first_correction(wave, release, VDD)["correction_drift_mv"] == pytest.approx(
        1.0, rel=1e-6)


def test_first_pair_without_a_compared_reference_edge_fails():
    wave, release = pair_record()
    keep = wave["time"] < 6.9e-9
    wave = {name: values[keep] for name, values in wave.items()}
    with pytest.raises(ValueError):
        loop.first_correction(wave, release, VDD)


@pytest.mark.parametrize("garble, match", [
    ({"up": False, "dn_stays": True}, "does not follow"),
    ({"lone_dn": 3.1e-9}, "lone dn"),
])
def test_first_pair_that_is_not_whole_fails(garble, match):
    wave, release = pair_record(**garble)
    with pytest.raises(ValueError, match=match):
        loop.first_correction(wave, release, VDD)


def pair_plan(offset=0.0):
    """The plan of pair_record's start, its divider's count moved by offset."""
    return {"release": 3.021e-9, "first_div": 7.1e-9 + offset, "aligned": 7e-9,
            "pull_in": 3e-9, "phase": 50e-12}


@pytest.mark.parametrize("offset, passes", [(0.0, True), (30e-12, True), (-30e-12, True),
                                             (40e-12, False), (-40e-12, False)])
def test_report_start_judges_the_fitted_count(capsys, offset, passes):
    # The record's divider counts 4.079 ns from its release
    wave, release = pair_record()
    plan = pair_plan(offset)
    failure = loop.report_start(wave, release, plan, 1 / 7e9, VDD, fitted=True)
    assert (failure is None) == passes
    if not passes:
        assert "not the transistor divider's count" in failure
    assert loop.report_start(wave, release, plan, 1 / 7e9, VDD, fitted=False) is None
    printed = capsys.readouterr().out.splitlines()
    assert "correction_agrees = 1" in printed and "first_correction_mv = 20.0000" in printed
    assert f"planned_count_ns = {4.079 + offset * 1e9:.4f}" in printed
    assert f"planned_error_ps = {100 + offset * 1e12:.2f}" in printed
    assert "release_phase_ps = 50.00" in printed


def test_report_start_of_a_wrong_sign_prints_it_and_a_broken_pair_fails(capsys):
    wave, release = pair_record(move=-20e-3)
    assert loop.report_start(wave, release, pair_plan(), 1 / 7e9, VDD, fitted=True) is None
    assert "correction_agrees = 0" in capsys.readouterr().out.splitlines()
    wave, release = pair_record(up=False, dn_stays=True)
    assert "first compared pair" in loop.report_start(wave, release, pair_plan(), 1 / 7e9,
                                                      VDD, fitted=True)
    assert "correction_agrees" not in capsys.readouterr().out


# ------------------------------------------------------------------------------
# Count and sign of the check run
# ------------------------------------------------------------------------------

PERIOD = 1 / 7e9


def divided(steps, lag, jitter=None):
    """Ring edges and divider edges lag after every steps[k]-th ring edge."""
    clk = np.arange(sum(steps) + 60) * PERIOD
    index = 5 + np.concatenate(([0], np.cumsum(steps)))
    lags = lag + (np.zeros(len(index)) if jitter is None else jitter)
    return clk, clk[index] + lags


def test_every_divider_period_holds_the_ratio():
    clk, div = divided([28] * 10, 153.7e-12)
    counts = loop.ring_counts(clk, div)
    assert counts.tolist() == [28] * 10
    assert loop.count_errors(counts) == 0


def test_short_and_long_divider_periods_count_as_errors():
    clk, div = divided([28, 28, 27, 28, 29, 28], 153.7e-12)
    counts = loop.ring_counts(clk, div)
    assert counts.tolist() == [28, 28, 27, 28, 29, 28]
    assert loop.count_errors(counts) == 2


def test_count_holds_when_a_ring_edge_lies_on_the_divider_edge():
    # The divider lags a ring period and a picosecond, with 3 ps of jitter either way
    jitter = 3e-12 * np.array([1, -1, -1, 1, 1, -1, 1, -1, -1, 1, 1])
    clk, div = divided([28] * 10, PERIOD + 1e-12, jitter)
    assert loop.ring_counts(clk, div).tolist() == [28] * 10


def test_count_without_enough_edges_fails():
    clk, div = divided([28] * 3, 50e-12)
    with pytest.raises(ValueError, match="divider edges"):
        loop.ring_counts(clk, div[:1])
    with pytest.raises(ValueError, match="ring edge"):
        loop.ring_counts(clk[clk > div[0]], div)
    with pytest.raises(ValueError, match="no divider period"):
        loop.count_errors([])


@pytest.mark.parametrize("sign", [1, -1])
def test_correction_of_the_right_sign(sign):
    errors = sign * np.array([15, 12, 9, 7, 5]) * 1e-12
    result = loop.correction(errors, sign * 9e-3, sign * 0.1e-3)
    assert result["start_error_b_ps"] == pytest.approx(15 * sign)
    assert result["end_error_b_ps"] == pytest.approx(5 * sign)
    assert result["vfine_peak_b_mv"] == pytest.approx(9 * sign)


@pytest.mark.parametrize("sign", [1, -1])
def test_correction_of_the_wrong_sign_fails(sign):
    errors = sign * np.array([15, 12, 9, 7, 5]) * 1e-12
    with pytest.raises(ValueError, match="wrong sign"):
        loop.correction(errors, -sign * 9e-3, 0.0)


@pytest.mark.parametrize("dip", [1.0e-3, -1.0e-3])
def test_correction_before_the_dip_settles_fails(dip):
    errors = np.array([15, 12, 9, 7, 5]) * 1e-12
    with pytest.raises(ValueError, match="supply dip"):
        loop.correction(errors, 9e-3, dip)
    loop.correction(errors, 9e-3, 0.5 * dip)


def test_error_that_grows_fails():
    errors = np.array([15, 16, 18]) * 1e-12
    with pytest.raises(ValueError, match="grows"):
        loop.correction(errors, 9e-3, 0.0)
    with pytest.raises(ValueError, match="grows"):
        loop.correction(np.array([16, 12, -16]) * 1e-12, 9e-3, 0.0)


def test_dip_of_exactly_a_tenth_of_the_peak_passes():
    loop.correction(np.array([15, 5]) * 1e-12, 0.5, 0.05)


def test_correction_without_a_start_error_or_with_garbled_input_fails():
    with pytest.raises(ValueError, match="no phase error"):
        loop.correction([0.0, 1e-12], 9e-3, 0.0)
    with pytest.raises(ValueError, match="two phase errors"):
        loop.correction([15e-12], 9e-3, 0.0)


def dip_and_spike(t, edge, slope, spike, delay=60e-12, decay=3.3e-9):
    """vfine recovering at slope from a dip, with a spike at edge that rises over delay
    and then decays."""
    after = t - edge
    shape = np.where(after < 0, 0.0, np.where(after < delay, after / delay,
                                              np.exp(-(after - delay) / decay)))
    return 0.345 + slope * t + spike * shape


@pytest.mark.parametrize("spike", [8e-3, -3e-3])
def test_correction_peak_is_taken_against_the_level_before_the_edge(spike):
    t = np.arange(0.0, 12e-9, 1e-12)
    slope = 0.3e-3 / 1e-9
    peak, dip = loop.correction_peak(t, dip_and_spike(t, 7e-9, slope, spike), 7e-9)
    span = loop.PEAK_QUIET_S + 60e-12
    assert dip == pytest.approx(slope * span, rel=1e-3)
    assert peak == pytest.approx(spike + slope * span, rel=1e-3)


@pytest.mark.parametrize("start, stop, passes", [(5.97e-9, 9.01e-9, True),
                                                 (6.5e-9, 12e-9, False),
                                                 (0.0, 8.9e-9, False)])
def test_correction_peak_needs_the_cycle_around_its_edge(start, stop, passes):
    t = np.arange(start, stop, 1e-12)
    vfine = dip_and_spike(t, 7e-9, 0.0, 8e-3)
    if passes:
        assert loop.correction_peak(t, vfine, 7e-9)[0] == pytest.approx(8e-3, rel=1e-6)
    else:
        with pytest.raises(ValueError, match="cycle around"):
            loop.correction_peak(t, vfine, 7e-9)


def test_correction_peak_is_read_within_half_a_cycle():
    # The correction peaks 1.5 ns after the edge, and a larger excursion of the other
    # sign comes 2.5 ns after it, in the next half cycle
    t = np.arange(0.0, 14e-9, 1e-12)
    vfine = dip_and_spike(t, 7e-9, 0.0, 3e-3, delay=1.5e-9, decay=0.2e-9)
    vfine += dip_and_spike(t, 9.5e-9, 0.0, -6e-3, decay=0.2e-9) - 0.345
    peak, _ = loop.correction_peak(t, vfine, 7e-9)
    assert peak == pytest.approx(3e-3, rel=1e-3)


def check_record(lags, steps=None, vfine_step=0.5e-3, current=-1e-3):
    """A check-run record: reference edges every T_REF, the divider lags[k] after them,
    a ring of N periods in each divider period unless steps says otherwise, and vfine
    rising by vfine_step at every reference edge."""
    cycles_count = len(lags)
    # The record ends a quarter cycle after the last edge, as the check run does
    t = np.arange(0.0, FIRST + (cycles_count - 0.75) * loop.T_REF, 0.5e-12)
    rises = FIRST + np.arange(cycles_count) * loop.T_REF
    div_rises = rises + np.asarray(lags)
    steps = [loop.RATIO] * (cycles_count - 1) if steps is None else steps
    clk_rises = [div_rises[0] - 150e-12]
    for k, count in enumerate(steps):
        span = div_rises[k + 1] - div_rises[k]
        clk_rises += list(div_rises[k] - 150e-12 + span * np.arange(1, count + 1) / count)
    clk_rises = np.array(clk_rises)
    clk_rises = np.concatenate((clk_rises[0] - np.arange(40, 0, -1) * PERIOD, clk_rises,
                                clk_rises[-1] + np.arange(1, 200) * PERIOD))
    vfine = 0.33 + vfine_step * np.searchsorted(rises, t)
    return {"time": t, "v(xip.ref)": clock(t, rises, loop.T_REF),
            "v(xip.div)": clock(t, div_rises, loop.T_REF),
            "v(xip.clk)": clock(t, clk_rises[clk_rises < t[-1] - PERIOD], PERIOD),
            "v(xip.vfine)": vfine, "i(vdd)": np.full_like(t, current)}


def test_check_figures_of_a_known_record():
    lags = np.linspace(15e-12, 4e-12, 11)
    results, counts, failure = loop.check_figures(check_record(lags), FIRST, VDD)
    assert failure is None
    assert counts.tolist() == [28] * 10
    assert results["count_errors_b"] == 0
    assert results["start_error_b_ps"] == pytest.approx(15, abs=0.05)
    assert results["end_error_b_ps"] == pytest.approx(4, abs=0.05)
    assert results["vfine_peak_b_mv"] == pytest.approx(0.5, abs=1e-6)
    assert results["vfine_dip_b_mv"] == pytest.approx(0.0, abs=1e-9)
    assert results["power_mw"] == pytest.approx(0.7, rel=1e-3)


def test_check_record_with_a_wrong_count_fails():
    lags = np.linspace(15e-12, 4e-12, 11)
    steps = [28] * 4 + [27] + [28] * 5
    results, counts, failure = loop.check_figures(check_record(lags, steps), FIRST, VDD)
    assert results["count_errors_b"] == 1
    assert "27" not in failure and "other than 28" in failure


def test_check_record_with_a_wrong_sign_fails():
    lags = np.linspace(15e-12, 4e-12, 11)
    _, _, failure = loop.check_figures(check_record(lags, vfine_step=-0.5e-3), FIRST, VDD)
    assert "wrong sign" in failure


def test_check_record_whose_rise_is_the_dip_recovering_fails():
    # vfine, read a quarter cycle before each edge, rises by 0.35 mV over the run as it
    # recovers from the supply dip, while every correction pulls it down
    lags = np.linspace(15e-12, 4e-12, 11)
    wave = check_record(lags, vfine_step=0.0)
    t = wave["time"]
    rises = FIRST + np.arange(len(lags)) * loop.T_REF
    wave["v(xip.vfine)"] = 0.345 + 0.35e-3 * (t - FIRST) / (10 * loop.T_REF)
    for rise in rises:
        wave["v(xip.vfine)"] += dip_and_spike(t, rise, 0.0, -2e-3, decay=0.2e-9) - 0.345
    levels = np.interp(rises - loop.T_REF / 4, t, wave["v(xip.vfine)"])
    assert levels[-1] - levels[0] == pytest.approx(0.35e-3, rel=0.01)
    _, _, failure = loop.check_figures(wave, FIRST, VDD)
    assert "wrong sign" in failure


def test_check_record_too_short_fails():
    with pytest.raises(ValueError, match="paired edges"):
        loop.check_figures(check_record(np.linspace(15e-12, 4e-12, 6)), FIRST, VDD)


def test_check_record_whose_divider_stops_fails():
    lags = np.linspace(15e-12, 4e-12, 14)
    wave = check_record(lags)
    wave["v(xip.div)"][wave["time"] > FIRST + 11.5 * loop.T_REF] = 0.0
    with pytest.raises(ValueError, match="before the record's end"):
        loop.check_figures(wave, FIRST, VDD)


def test_check_power_is_the_mean_over_the_last_five_cycles():
    # 3 mA before the last five cycles and 1 mA in them
    lags = np.linspace(15e-12, 4e-12, 11)
    wave = check_record(lags)
    last = FIRST + 5 * loop.T_REF
    wave["i(vdd)"] = np.where(wave["time"] < last, -3e-3, -1e-3)
    results, _, _ = loop.check_figures(wave, FIRST, VDD)
    assert results["power_mw"] == pytest.approx(0.7, rel=2e-3)


# ------------------------------------------------------------------------------
# Frequency step
# ------------------------------------------------------------------------------

STEP_RING = {"vcoarse": 0.33, "f_hz": 7.0e9, "f_coarse": [6.72e9, 7.28e9], "kf": 0.7e9,
             "kc": 14e9, "kc2": 0.0, "kappa": 0.1}
STEP_TRIM = {"f_hz": 7.0e9, "vfine": 0.35, "vcoarse": 0.33, "first_div": 7e-9, "t_div": 110e-12,
             "t_out": 20e-12, "ref_delay": 16e-12, "vcmid": 0.35}


def step_params():
    tuning = loop.top_tuning(3, STEP_RING, 0.33, STEP_TRIM["f_hz"], 0.35)
    return loop.model.Params(ratio=28, kf=tuning.kf(3, 0.33), kc=tuning.kc(3, 0.33),
                             icp_f=100e-6, icp_c=8e-6, r1=22e3, c1=4.5e-12, c2=0.15e-12,
                             rd=100e3, cc=10e-12, vmid=0.35, vcmid=0.35, t_div=110e-12,
                             v_min=0.0, v_max=VDD)


def fake_settling_run(monkeypatch, share, first_lag=1.4e-12, short=0.0):
    """Settling runs replaced by a record of the model's own response to a ring share
    fast from a first lag, cut short by short, and a list of the calls."""
    calls = []

    def run(header, netlist, workdir, fit, vcoarse, vfine, trim, settle, name="settle",
            initial_error=loop.INITIAL_ERROR_S, **options):
        calls.append({"fit": fit, "trim": trim, "settle": settle, "name": name,
                      "initial_error": initial_error, "vfine": vfine})
        tuning = loop.top_tuning(3, STEP_RING, 0.33, STEP_TRIM["f_hz"] * (1 + share), 0.35)
        p = loop.dataclasses.replace(step_params(), kf=tuning.kf(3, 0.33),
                                     kc=tuning.kc(3, 0.33))
        count = int(settle / loop.T_REF) + 1
        lags = loop.model.step_response(p, tuning, 3, 0.33, 0.35, first_lag, count)
        aligned = trim["first_div"] - initial_error
        t_stop = trim["first_div"] + settle
        t = np.arange(0.0, t_stop - short, 1e-12)
        rises = aligned + np.arange(count) * loop.T_REF
        wave = {"time": t, "v(xip.ref)": clock(t, rises, loop.T_REF),
                "v(xip.div)": clock(t, rises + lags, loop.T_REF),
                "v(xip.vcoarse)": np.full_like(t, 0.33), "v(xip.vfine)": np.full_like(t, 0.35)}
        return wave, aligned, t_stop, (1.0, 2.5)

    monkeypatch.setattr(loop, "settling_run", run)
    return calls


def test_frequency_step_of_a_ring_that_runs_fast(monkeypatch, tmp_path):
    calls = fake_settling_run(monkeypatch, loop.FREQUENCY_STEP)
    figures = loop.frequency_step("h", "n", str(tmp_path), VDD, 3, 0.33, STEP_RING, STEP_TRIM,
                                  step_params(), corner="tt")
    assert calls[0]["initial_error"] == 0.0
    assert calls[0]["fit"]["f0"] == pytest.approx(7.0e9 * 1.002)
    assert [call["settle"] for call in calls] == [pytest.approx(30.5 * loop.T_REF)]
    assert calls[0]["vfine"] == pytest.approx(VDD / 2)
    expected = loop.behaviour(STEP_RING, dict(STEP_TRIM, f_hz=7.0e9 * 1.002), VDD / 2,
                              STEP_TRIM["first_div"])
    assert calls[0]["fit"] == pytest.approx(expected)
    assert figures["model_error_frequency_pct"] < 0.5
    assert figures["frequency_initial_error_ps"] == pytest.approx(1.4, abs=0.05)
    assert -40 < figures["frequency_peak_ps"] < -10
    assert figures["frequency_model_peak_ps"] == pytest.approx(figures["frequency_peak_ps"],
                                                               abs=0.1)
    assert figures["frequency_cpu_s"] == 2.5
    assert (tmp_path / "frequency.csv").exists()


def test_frequency_step_runs_again_longer_when_its_extremes_come_late(monkeypatch, tmp_path):
    calls = fake_settling_run(monkeypatch, loop.FREQUENCY_STEP)
    monkeypatch.setattr(loop, "FREQUENCY_GUARD_CYCLES", 25)
    figures = loop.frequency_step("h", "n", str(tmp_path), VDD, 3, 0.33, STEP_RING, STEP_TRIM,
                                  step_params(), corner="ff")
    assert [call["settle"] for call in calls] == [pytest.approx(30.5 * loop.T_REF),
                                                  pytest.approx(40.5 * loop.T_REF)]
    assert figures["frequency_cycles"] == 41
    assert figures["frequency_cpu_s"] == 5.0


@pytest.mark.parametrize("corner, cycles", [("tt", 30.5), ("ff", 30.5), ("ss", 40.5),
                                            ("hot", 40.5), (None, 40.5)])
def test_frequency_step_length_by_corner(monkeypatch, tmp_path, corner, cycles):
    calls = fake_settling_run(monkeypatch, loop.FREQUENCY_STEP)
    figures = loop.frequency_step("h", "n", str(tmp_path), VDD, 3, 0.33, STEP_RING, STEP_TRIM,
                                  step_params(), corner=corner)
    assert [call["settle"] for call in calls] == [pytest.approx(cycles * loop.T_REF)]
    assert figures["frequency_cycles"] == int(cycles) + 1


def test_step_extremes_take_the_latest():
    errors = np.array([0.0, -5.0, -9.0, -7.0, -3.0, -1.0]) * 1e-12
    model_errors = np.array([0.0, -4.0, -8.0, -8.5, -2.0, -1.0]) * 1e-12
    # transistor peak at 2, model peak at 3, largest difference (2.5) at 3
    assert loop.step_extremes(errors, model_errors) == 3
    late = errors.copy()
    late[5] = -12.0e-12
    assert loop.step_extremes(late, model_errors) == 5
    assert loop.step_extremes(model_errors, late) == 5


def test_step_extremes_catch_a_late_difference_alone():
    errors = np.array([0.0, -9.0, -6.0, -4.0, -2.0, -1.0]) * 1e-12
    model_errors = np.array([0.0, -8.0, -6.0, -4.0, -2.0, 2.0]) * 1e-12
    assert loop.step_extremes(errors, model_errors) == 5


def test_step_extremes_leave_out_a_rounding_difference():
    errors = np.array([0.0, -9.0, -6.0, -4.0, -2.0, -1.0]) * 1e-12
    rounded = errors.copy()
    rounded[5] += 1e-23
    assert loop.step_extremes(errors, rounded) == 1
    rounded[5] += 0.02e-12
    assert loop.step_extremes(errors, rounded) == 5


@pytest.mark.parametrize("errors, model_errors", [
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, np.nan, 2.0], [0.0, 1.0, 2.0]),
    ([1.0], [1.0]),
])
def test_step_extremes_of_garbled_responses_fail(errors, model_errors):
    with pytest.raises(ValueError):
        loop.step_extremes(errors, model_errors)


def test_frequency_step_that_stops_early_fails(monkeypatch, tmp_path):
    fake_settling_run(monkeypatch, loop.FREQUENCY_STEP, short=2e-12)
    with pytest.raises(ValueError, match="stopped"):
        loop.frequency_step("h", "n", str(tmp_path), VDD, 3, 0.33, STEP_RING, STEP_TRIM,
                            step_params())


@pytest.mark.parametrize("phase, frequency", [(4.6, 11.8), (11.8, 4.6)])
def test_model_error_is_the_worse_of_the_two_steps(monkeypatch, capsys, phase, frequency):
    monkeypatch.setattr(loop, "lock_overlap", lambda *args: 50e-12)
    monkeypatch.setattr(loop, "model_params", lambda *args: (None, None))
    monkeypatch.setattr(loop, "start_state", lambda *args: {"vcoarse": 0.33, "vfine": 0.35})
    monkeypatch.setattr(loop, "compare_with_model", lambda *args: {
        "figures": {"model_error_phase_pct": phase, "settle_diff_pct": -6.8},
        "errors": np.zeros(3)})
    monkeypatch.setattr(loop, "frequency_step",
                        lambda *args, **options: {"model_error_frequency_pct": frequency})
    monkeypatch.setattr(loop, "write_lock", lambda *args: None)
    loop.model_comparisons("h", "n", "w", VDD, "tt", 3, 0.33, STEP_RING, STEP_TRIM, {},
                           {"time_s": np.zeros(3)})
    assert "model_error_pct = 11.8000" in capsys.readouterr().out


def test_frequency_step_against_a_ring_that_runs_slow_fails_to_agree(monkeypatch, tmp_path):
    fake_settling_run(monkeypatch, -loop.FREQUENCY_STEP)
    figures = loop.frequency_step("h", "n", str(tmp_path), VDD, 3, 0.33, STEP_RING, STEP_TRIM,
                                  step_params())
    assert figures["frequency_peak_ps"] > 10
    assert figures["model_error_frequency_pct"] > 150


# ------------------------------------------------------------------------------
# Logic in the loop
# ------------------------------------------------------------------------------

LOCK_FIRST = 8e-9


def level(t, rises, falls=(), edge=10e-12):
    """A logic output as the dac_bridge drives it, rail to rail with linear edges."""
    out = np.zeros_like(t)
    for rise in rises:
        out += np.clip((t - rise) / edge, 0, 1)
    for fall in falls:
        out -= np.clip((t - fall) / edge, 0, 1)
    return VDD * out


def lock_record(rise_cycle, falls=(), stop_cycles=60):
    """A lock flag that rises 35 ps after the edge of rise_cycle, and for each pair in falls
    falls in its first cycle and rises again in its second, if that is not None."""
    t = np.arange(0.0, LOCK_FIRST + stop_cycles * loop.T_REF, 1e-12)
    ref_times = LOCK_FIRST + np.arange(stop_cycles) * loop.T_REF
    after = ref_times + 35e-12
    rises = [] if rise_cycle is None else [after[rise_cycle]]
    rises += [after[again] for _, again in falls if again is not None]
    return ref_times, t, level(t, rises, [after[fall] for fall, _ in falls])


def test_bridge_levels_follow_the_supply():
    assert loop.bridge_fields(0.7) == pytest.approx(
        {"in_low": 0.35, "in_high": 0.35, "out_low": 0.0, "out_high": 0.7, "out_undef": 0.35})
    assert loop.bridge_fields(0.665)["in_high"] == pytest.approx(0.3325)
    assert loop.bridge_fields(0.735)["out_high"] == pytest.approx(0.735)
    with pytest.raises(ValueError):
        loop.bridge_fields(0.0)


def test_logic_cards_set_every_delay_and_level():
    cards = loop.logic_controls(0.665, loop.WHOLE_DRIVEN)
    adc = next(line for line in cards.splitlines() if "adc_bridge" in line)
    dac = next(line for line in cards.splitlines() if "dac_bridge" in line)
    cosim = next(line for line in cards.splitlines() if line.startswith(".model logic "))
    assert "in_low=0.3325" in adc and "in_high=0.3325" in adc
    assert "rise_delay=5.000e-12" in adc and "fall_delay=5.000e-12" in adc
    assert "out_high=0.6650" in dac and "out_undef=0.3325" in dac and "out_low=0.0000" in dac
    assert "t_rise=1.000e-11" in dac and "t_fall=1.000e-11" in dac and "input_load=" in dac
    assert 'simulation="ivlng"' in cosim and "delay=1.000e-11" in cosim
    assert "Ain    [slip xip.div xip.ref] [slip_d div_d ref_d]" in cards
    assert "Alogic [slip_d div_d ref_d] [handed_d lock_d gear_d " in cards
    bridged = re.search(r"^Aout\s+\[(.*?)\] \[(.*?)\] logic_out$", cards, re.M).groups()
    assert [name + "_d" for name in bridged[1].split()] == bridged[0].split()
    assert set(bridged[1].split()) == set(loop.WHOLE_DRIVEN) | {"lock", "handed"}
    assert "Nd1p" not in cards and "logic_driver" not in cards


def test_logic_cards_drive_only_what_they_are_given():
    cards = loop.logic_controls(VDD, loop.SETTLE_DRIVEN)
    outputs = re.search(r"^Aout\s+\[.*?\] \[(.*?)\] logic_out$", cards, re.M).group(1).split()
    assert "b0" not in outputs and "p3" not in outputs and "gear" in outputs
    with pytest.raises(ValueError, match="no output"):
        loop.logic_controls(VDD, ("gear", "preset"))


def harness_bits():
    """Names of the harness's output bits, most significant first, through the wrapper."""
    with open(loop.HARNESS) as handle:
        harness = handle.read()
    with open(loop.os.path.join(loop.RTL_DIR, "ermis_ctrl_cosim.sv")) as handle:
        wrapper = handle.read()
    outputs = wrapper[wrapper.index("// outputs"):]
    names = {}
    for high, low, name in re.findall(r"// \[(\d+)(?::(\d+))?\]\s+(\w+)", outputs):
        low = high if low == "" else low
        for index in range(int(low), int(high) + 1):
            width = int(high) - int(low)
            names[index] = name if width == 0 else f"{name}{index - int(low)}"
    concat = re.search(r"assign outputs = \{(.*?)\};", harness, re.S).group(1)
    bits = []
    for part in (item.strip() for item in concat.split(",")):
        if part == "handed":
            bits.append("handed")
            continue
        high, low = re.fullmatch(r"ctrl_out\[(\d+)(?::(\d+))?\]", part).groups()
        low = high if low is None else low
        bits += [names[index] for index in range(int(high), int(low) - 1, -1)]
    return [{"band4": "b4", "band3": "b3", "band2": "b2", "band1": "b1",
             "band0": "b0"}.get(bit, bit) for bit in bits]


def test_harness_output_order_matches_the_bench():
    assert harness_bits() == list(loop.LOGIC_BITS)


def test_logic_compiles_into_the_run_folder(tmp_path):
    image = loop.compile_logic(str(tmp_path), 5, 2.48e-9)
    assert loop.os.path.getsize(image) > 0
    log = (tmp_path / "loop_logic.log").read_text()
    assert "loop_logic.BAND=5" in log and "loop_logic.HANDOVER_PS=2480" in log


def test_broken_logic_fails_to_compile(monkeypatch, tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module loop_logic (input logic a);\n  assign b = ;\nendmodule\n")
    monkeypatch.setattr(loop, "HARNESS", str(broken))
    with pytest.raises(ValueError, match="iverilog failed"):
        loop.compile_logic(str(tmp_path), 5, 3e-9)
    assert not (tmp_path / loop.LOGIC_IMAGE).exists()


def test_missing_compiler_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ValueError, match="iverilog"):
        loop.compile_logic(str(tmp_path), 5, 3e-9)


@pytest.mark.parametrize("cycle", [32, 37, 51])
def test_lock_cycle_of_a_known_record(cycle):
    ref_times, t, lock = lock_record(cycle)
    figures = loop.lock_cycle(ref_times, t, lock, VDD)
    assert figures["lock_cycle"] == cycle
    assert figures["lock_ns"] == pytest.approx(cycle * 4 + 0.04, abs=1e-3)
    assert figures["lock_falls"] == 0 and figures["lock_at_end"]


def test_lock_cycle_is_the_first_rise_and_counts_the_falls():
    ref_times, t, lock = lock_record(34, falls=[(40, None)])
    figures = loop.lock_cycle(ref_times, t, lock, VDD)
    assert figures["lock_cycle"] == 34 and figures["lock_falls"] == 1
    assert not figures["lock_at_end"]
    ref_times, t, lock = lock_record(34, falls=[(40, 45)])
    figures = loop.lock_cycle(ref_times, t, lock, VDD)
    assert figures["lock_cycle"] == 34 and figures["lock_falls"] == 1 and figures["lock_at_end"]
    ref_times, t, lock = lock_record(45, falls=[(50, 52)])
    assert loop.lock_cycle(ref_times, t, lock, VDD)["lock_cycle"] == 45


def test_lock_that_never_rises_fails():
    ref_times, t, lock = lock_record(None)
    with pytest.raises(ValueError, match="never rises"):
        loop.lock_cycle(ref_times, t, lock, VDD)


def test_lock_sooner_than_its_count_allows_fails():
    ref_times, t, lock = lock_record(31)
    with pytest.raises(ValueError, match="before 32 cycles"):
        loop.lock_cycle(ref_times, t, lock, VDD)


def test_lock_high_before_the_loop_closes_fails():
    ref_times, t, lock = lock_record(40)
    lock = lock + level(t, [1e-9], [3e-9])
    with pytest.raises(ValueError, match="before the loop closed"):
        loop.lock_cycle(ref_times, t, lock, VDD)


@pytest.mark.parametrize("garble", ["unknown", "nan", "backwards", "rails", "short"])
def test_garbled_lock_record_fails(garble):
    ref_times, t, lock = lock_record(40)
    if garble == "unknown":
        lock = np.where((t > 100e-9) & (t < 101e-9), VDD / 2, lock)
    elif garble == "nan":
        lock = lock.copy()
        lock[5000] = np.nan
    elif garble == "backwards":
        t = t.copy()
        t[5000] = t[4990]
    elif garble == "rails":
        lock = lock * 1.5
    else:
        t, lock = t[:1], lock[:1]
    with pytest.raises(ValueError):
        loop.lock_cycle(ref_times, t, lock, VDD)


def test_bridge_edge_passes_and_a_slow_edge_fails():
    ref_times, t, lock = lock_record(40)
    assert loop.logic_level(t, lock, VDD).sum() > 0
    slow = level(t, [ref_times[40] + 35e-12], edge=40e-12)
    with pytest.raises(ValueError, match="between levels"):
        loop.logic_level(t, slow, VDD)


def test_gear_schedule_from_the_record():
    ref_times, t, _ = lock_record(None)
    gear = level(t, [ref_times[0] - loop.T_REF + 35e-12], [ref_times[36] + 35e-12])
    gears, low = loop.gear_schedule(ref_times, t, gear, VDD, 50)
    assert low == 36
    assert list(gears[:36]) == [1] * 36 and list(gears[36:]) == [0] * 14
    gears, low = loop.gear_schedule(ref_times, t, level(t, [1e-9]), VDD, 50)
    assert low == 50 and gears.all()
    with pytest.raises(ValueError):
        loop.gear_schedule(ref_times, t, gear, VDD, 61)


def test_gear_of_a_last_edge_near_the_record_end():
    ref_times, t, _ = lock_record(None)
    gear = level(t, [ref_times[0] - loop.T_REF + 35e-12], [ref_times[36] + 25e-12])
    last = ref_times[-1]
    keep = t < last + 100e-12
    gears, low = loop.gear_schedule(ref_times, t[keep], gear[keep], VDD, len(ref_times))
    assert low == 36 and len(gears) == len(ref_times)
    keep = t < last + 40e-12
    with pytest.raises(ValueError, match="last cycle"):
        loop.gear_schedule(ref_times, t[keep], gear[keep], VDD, len(ref_times))


def release_record(delay=21e-12, releases=1, handed=True, first=3e-9, launch=3e-9):
    """The logic's release of the divider and the PFD delay after the reference edge at
    launch, the reference rising at first and every period after, and with releases of 3
    the divider held again and released once more."""
    t = np.arange(0.0, 24e-9, 1e-12)
    rises = first + np.arange(5) * loop.T_REF
    release = launch + delay
    falls = {0: [], 1: [release], 3: [release, release + 2e-9]}[releases]
    again = [release + 1e-9] if releases == 3 else []
    return {"time": t, "v(xip.ref)": clock(t, rises, loop.T_REF),
            "v(div_rst)": VDD - level(t, falls, again),
            "v(pfd_en)": level(t, [release - 5e-12]),
            "v(handed)": level(t, [0.14e-9] if handed else [])}, rises


@pytest.mark.parametrize("delay", [21e-12, 300e-12])
def test_release_edge_of_a_known_record(delay):
    wave, rises = release_record(delay)
    release = loop.release_edge(wave, VDD)
    assert release["launch_s"] == pytest.approx(rises[0], abs=1e-12)
    assert release["aligned_s"] == pytest.approx(rises[1], abs=1e-12)
    assert release["release_s"] == pytest.approx(3e-9 + delay + 5e-12, abs=1e-12)
    assert release["pfd_on_s"] == pytest.approx(3e-9 + delay, abs=1e-12)


def test_release_before_any_reference_edge_fails():
    # The harness's own pull-in edge, 60 ps before a reference edge
    wave, _ = release_record(first=3.02e-9, launch=2.9e-9)
    with pytest.raises(ValueError, match="0 reference edges reached the logic .* not 1"):
        loop.release_edge(wave, VDD)


def test_release_a_cycle_late_fails():
    wave, _ = release_record(delay=4.1e-9)
    with pytest.raises(ValueError, match="2 reference edges reached the logic .* not 1"):
        loop.release_edge(wave, VDD)


def test_pfd_enabled_a_cycle_after_the_release_fails():
    wave, _ = release_record()
    wave["v(pfd_en)"] = level(wave["time"], [7.03e-9])
    with pytest.raises(ValueError, match="2 reference edges"):
        loop.release_edge(wave, VDD)


def test_release_with_no_reference_edge_after_it_fails():
    wave, _ = release_record()
    keep = wave["time"] < 6.5e-9
    with pytest.raises(ValueError, match="no reference edge after"):
        loop.release_edge({name: values[keep] for name, values in wave.items()}, VDD)


def test_release_without_a_handover_or_twice_fails():
    with pytest.raises(ValueError, match="never handed"):
        loop.release_edge(release_record(handed=False)[0], VDD)
    with pytest.raises(ValueError, match="not once each"):
        loop.release_edge(release_record(releases=3)[0], VDD)
    with pytest.raises(ValueError, match="not once each"):
        loop.release_edge(release_record(releases=0)[0], VDD)


def test_geared_response_in_the_low_gear_is_the_step_response():
    p = step_params()
    tuning = loop.top_tuning(3, STEP_RING, 0.33, STEP_TRIM["f_hz"], 0.35)
    plain = loop.model.step_response(p, tuning, 3, 0.33, 0.35, 100e-12, 60)
    low = loop.geared_response(p, tuning, 3, 0.33, 0.35, 100e-12, np.zeros(60, int))
    geared = loop.geared_response(p, tuning, 3, 0.33, 0.35, 100e-12,
                                  np.r_[np.ones(30, int), np.zeros(30, int)])
    assert np.allclose(low, plain, atol=1e-16, equal_nan=True)
    assert np.nanmax(np.abs(geared - plain)) > 1e-12
    assert geared[0] == pytest.approx(plain[0])


def test_model_step_from_a_later_cycle_skips_the_first_pulse():
    p = step_params()
    tuning = loop.top_tuning(3, STEP_RING, 0.33, STEP_TRIM["f_hz"], 0.35)
    gears = np.r_[np.ones(34, int), np.zeros(26, int)]
    later = loop.geared_response(p, tuning, 3, 0.33, 0.36, 113e-12, gears[1:], vzero=0.355)
    errors = np.r_[103e-12, later]
    lock = {"phase_error_s": errors}
    start = {"vcoarse": 0.33, "vfine": 0.36, "vzero": 0.355}
    comparison = loop.compare_with_model(p, tuning, 3, start, lock, gears, first=1)
    assert np.isnan(comparison["errors"][0])
    assert comparison["errors"][1:] == pytest.approx(later, abs=1e-15)
    assert comparison["figures"]["model_error_phase_pct"] < 1e-3
    assert comparison["figures"]["settle_diff_pct"] == pytest.approx(0.0, abs=1e-3)
    shifted = loop.compare_with_model(p, tuning, 3, dict(start, vfine=0.35, vzero=0.35), lock,
                                      gears, first=1)
    assert shifted["figures"]["model_error_phase_pct"] > 5
    with pytest.raises(ValueError, match="gear"):
        loop.compare_with_model(p, tuning, 3, start, lock, None, first=1)
    with pytest.raises(ValueError, match="gear cycles"):
        loop.compare_with_model(p, tuning, 3, start, lock, gears[:-1], first=1)


def test_start_state_after_the_first_edge_holds_the_zero_node():
    t = np.linspace(0, 20e-9, 2001)
    wave = {"time": t, "v(xip.vcoarse)": 0.3 + t * 1e6, "v(xip.vfine)": 0.35 + t * 2e6,
            "v(xip.xfilter.zero)": 0.34 + t * 1e6}
    ref_times = np.array([5e-9, 9e-9, 13e-9])
    assert set(loop.start_state(wave, ref_times)) == {"vcoarse", "vfine"}
    state = loop.start_state(wave, ref_times, 1)
    assert state == pytest.approx({"vcoarse": 0.3 + 8e-3, "vfine": 0.35 + 16e-3,
                                   "vzero": 0.34 + 8e-3})


def test_logic_decks_keep_the_transistor_step_control():
    cards = loop.logic_controls(VDD, loop.WHOLE_DRIVEN)
    whole = loop.loop_deck("h.spice", "n.spice", 5, 0.34, 0.35, 1e-9, 0.0, 50e-9,
                           loop.WHOLE_PROBES, "out.txt", controls=cards)
    fit = loop.behaviour(RING, TRIM, 0.3325, TRIM["first_div"])
    settle = loop.settle_deck("h.spice", "n.spice", fit, 0.400, 0.3325, 1e-9, 0.0, 50e-9,
                              loop.LOGIC_SETTLE_PROBES, "out.txt",
                              controls=loop.logic_controls(VDD, loop.SETTLE_DRIVEN))
    for deck in (whole, settle):
        assert "d_cosim" in deck
        control = deck.split("\n.control\n")[1].split("\n.endc")[0].splitlines()
        commands = [line for line in control if not line.startswith("*")]
        assert "set xtrtol=7" in commands
        assert commands.index("set xtrtol=7") < commands.index("run")


# ------------------------------------------------------------------------------
# Trim run of the top
# ------------------------------------------------------------------------------

def trim_wave(stop, drift):
    """Probes of a trim run whose ring ends drift (a share) faster than it began."""
    t = np.linspace(0.0, stop, int(stop / 2e-12) + 1)
    frequency = 7e9 * (1 + drift * t / stop)
    phase = np.cumsum(frequency) * (t[1] - t[0])
    wave = {"time": t, "v(xip.clk)": 0.35 + 0.35 * np.sin(2 * np.pi * phase)}
    square = lambda period, delay: np.where(((t - delay) % period) < period / 2, 0.7, 0.0)
    wave["v(xip.div)"] = square(4e-9, 0.5e-9)
    wave["v(xip.ref)"] = square(4e-9, 0.4e-9)
    for probe in loop.TRIM_PROBES:
        wave.setdefault(probe, np.full_like(t, 0.35))
    return wave


@pytest.mark.parametrize("drifts, runs, settles", [
    ((0.0,), ["trim1"], True),
    ((0.02, 0.0), ["trim1", "trim1_longer"], True),
    ((0.02, 0.02), ["trim1", "trim1_longer"], False),
])
def test_trim_run_runs_a_drifting_ring_longer_once(monkeypatch, tmp_path, drifts, runs, settles):
    made = []

    def run(deck, workdir, name, expect=()):
        made.append(name)

    def read(path):
        stop = loop.TRIM_STOP_S * (loop.TRIM_LONGER if path.endswith("_longer.txt") else 1)
        return trim_wave(stop, drifts[len(made) - 1])

    monkeypatch.setattr(loop.spice, "run", run)
    monkeypatch.setattr(loop.measure, "read_wrdata", read)
    monkeypatch.setattr(loop, "loop_deck", lambda *args: "")
    from ermis import blocks
    monkeypatch.setattr(blocks, "chain_delay", lambda *args: 100e-12)
    if settles:
        trim = loop.trim_run("h", "n", str(tmp_path), "trim1", 5, 0.35, 0.35, 0.7)
        assert trim["f_hz"] == pytest.approx(7e9, rel=1e-3)
        assert abs(trim["drift"]) <= loop.SETTLED_DRIFT
    else:
        with pytest.raises(loop.Drifting):
            loop.trim_run("h", "n", str(tmp_path), "trim1", 5, 0.35, 0.35, 0.7)
    assert made == runs
