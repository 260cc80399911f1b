# ==============================================================================
# test_model.py : known answers of the phase-domain model
# ==============================================================================

import dataclasses
import math

import numpy as np
import pytest
import scipy.linalg

from ermis import model

T_REF = 1 / model.F_REF


def locked(ratio=28):
    p, tuning = model.nominal(ratio)
    band, vcoarse = model.lock_point(tuning, ratio * model.F_REF, p.vcmid)
    return p, tuning, band, vcoarse


# ------------------------------------------------------------------------------
# Tuning table
# ------------------------------------------------------------------------------

GRID = [0.20, 0.35, 0.50]
BAND_ZERO = [4.0e9, 5.5e9, 6.1e9]


def small_tuning():
    scale = 1 / (1 + 0.1 * np.arange(model.BANDS))[:, None]
    f_hz = np.array(BAND_ZERO)[None, :] * scale
    kappa = np.tile([0.08, 0.10, 0.12], (model.BANDS, 1))
    return model.Tuning(vcoarse=GRID, f_hz=f_hz, kappa=kappa, vmid=0.35)


def test_tuning_interpolates_and_extrapolates():
    tuning = small_tuning()
    assert tuning.frequency(0, 0.275, 0.35) == pytest.approx(4.75e9)
    assert tuning.frequency(0, 0.60, 0.35) == pytest.approx(6.5e9)
    assert tuning.frequency(0, 0.10, 0.35) == pytest.approx(3.0e9)
    assert tuning.frequency(10, 0.35, 0.35) == pytest.approx(2.75e9)
    assert tuning.frequency(0, 0.35, 0.45) == pytest.approx(5.5e9 * 1.01)
    assert tuning.frequency(0, 0.35, 0.25) == pytest.approx(5.5e9 * 0.99)
    assert tuning.frequency(0, 0.60, 0.45) == pytest.approx(6.5e9 * 1.012)
    assert tuning.frequency(0, 0.10, 0.45) == pytest.approx(3.0e9 * 1.008)
    assert tuning.frequency(0, -0.5, 0.35) == 0.0


def test_tuning_gains():
    tuning = small_tuning()
    assert tuning.kc(0, 0.30) == pytest.approx(10e9)
    assert tuning.kc(0, 0.45) == pytest.approx(4e9)
    assert tuning.kc(0, 0.60) == pytest.approx(4e9)
    assert tuning.kf(0, 0.35) == pytest.approx(0.55e9)
    assert tuning.kf(1, 0.275) == pytest.approx(0.09 * 4.75e9 / 1.1)


def test_tuning_lock_vcoarse():
    tuning = small_tuning()
    assert tuning.lock_vcoarse(0, 5.8e9) == pytest.approx(0.425)
    assert tuning.lock_vcoarse(0, 4.6e9) == pytest.approx(0.26)
    assert tuning.lock_vcoarse(0, 7.0e9) is None
    assert tuning.lock_vcoarse(0, 3.9e9) is None


def test_tuning_round_trip():
    tuning = small_tuning()
    again = model.Tuning.from_dict(tuning.to_dict())
    assert again.frequency(3, 0.41, 0.37) == tuning.frequency(3, 0.41, 0.37)


def garbled_tables():
    good = small_tuning().to_dict()
    short = dict(good, f_hz=good["f_hz"][:31])
    descending = dict(good, vcoarse=[0.5, 0.35, 0.2])
    text = dict(good, kappa=[["x"] * 3] * model.BANDS)
    missing = {key: value for key, value in good.items() if key != "kappa"}
    hole = dict(good, f_hz=[row[:] for row in good["f_hz"]])
    hole["f_hz"][4][1] = float("nan")
    ragged = dict(good, f_hz=[row[:2] for row in good["f_hz"]])
    return [short, descending, text, missing, hole, ragged]


@pytest.mark.parametrize("table", garbled_tables())
def test_garbled_tuning_fails(table):
    with pytest.raises(ValueError):
        model.Tuning.from_dict(table)


def test_tuning_rejects_a_band_outside_the_bank():
    with pytest.raises(ValueError):
        small_tuning().frequency(32, 0.35, 0.35)


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

def test_params_round_trip_and_missing_key():
    p, _ = model.nominal(20)
    data = p.to_dict()
    assert model.Params.from_dict(data) == p
    del data["cc"]
    with pytest.raises(ValueError, match="cc"):
        model.Params.from_dict(data)


@pytest.mark.parametrize("key,value", [("r1", "22k"), ("ratio", 28.0), ("c1", float("nan")),
                                       ("resistance", 1.0)])
def test_params_garbled_value_fails(key, value):
    data = model.nominal(20)[0].to_dict()
    data[key] = value
    with pytest.raises(ValueError):
        model.Params.from_dict(data)


@pytest.mark.parametrize("band", [-1, 32])
def test_plant_rejects_a_band_outside_the_bank(band):
    p, tuning = model.nominal()
    with pytest.raises(ValueError):
        model.Plant(p, tuning, band, 0.35, 0.35)


def test_nominal_search_lands_near_vcmid_for_every_ratio():
    for ratio in range(16, 29):
        p, tuning = model.nominal(ratio)
        band, vcoarse = model.lock_point(tuning, ratio * model.F_REF, p.vcmid)
        assert 0.25 < vcoarse <= p.vcmid
        assert p.kf == pytest.approx(0.10 * ratio * model.F_REF)
        assert p.kc / (ratio * model.F_REF) == pytest.approx(1.4 / (1 + 1.4 * (vcoarse - 0.35)))


# ------------------------------------------------------------------------------
# Frequency domain
# ------------------------------------------------------------------------------

def test_second_order_loop_has_its_closed_form():
    p, _ = model.nominal(24)
    plain = dataclasses.replace(p, icp_c=0.0, c2=0.0, rd=math.inf)
    bandwidth, margin = model.bandwidth_margin(plain, delay=0.0)

    # |G| = K (1 + w^2 tau^2)^1/2 / (w^2 C1) with K = Icp Kf / N
    k = p.icp_f * p.kf / p.ratio
    tau = p.r1 * p.c1
    omega = math.sqrt((k * k * tau * tau + math.sqrt(k ** 4 * tau ** 4 + 4 * k * k * p.c1 ** 2))
                      / (2 * p.c1 ** 2))
    assert bandwidth == pytest.approx(omega / (2 * math.pi), rel=1e-6)
    assert margin == pytest.approx(math.degrees(math.atan(omega * tau)), abs=1e-6)


def test_coarse_path_alone_is_a_double_integrator():
    p, _ = model.nominal(24)
    coarse = dataclasses.replace(p, kf=0.0)
    bandwidth, margin = model.bandwidth_margin(coarse)
    omega = math.sqrt(p.icp_c * p.kc / (p.ratio * p.cc))
    assert bandwidth == pytest.approx(omega / (2 * math.pi), rel=1e-6)
    assert margin == pytest.approx(-math.degrees(omega * model.loop_delay(p)), rel=1e-6)


def test_gain_polynomials_match_the_gain():
    p, _ = model.nominal(20)
    f_hz = np.array([3e4, 1e6, 7e6, 4e7])
    numerator, denominator = model.gain_polynomials(p, scale=1 / p.f_ref)
    sigma = 2j * np.pi * f_hz / p.f_ref
    expected = numerator(sigma) / denominator(sigma) * np.exp(-2j * np.pi * f_hz * 1e-9)
    assert model.open_loop_gain(p, f_hz, delay=1e-9) == pytest.approx(expected, rel=1e-9)


def test_loop_delay_costs_its_phase():
    p, _ = model.nominal(24)
    bandwidth, margin = model.bandwidth_margin(p)
    no_delay = model.bandwidth_margin(p, delay=0.0)[1]
    delay = 0.5 * T_REF + p.t_div
    assert no_delay - margin == pytest.approx(360 * bandwidth * delay, rel=1e-6)


def test_no_crossover_fails():
    p, _ = model.nominal(24)
    with pytest.raises(ValueError):
        model.bandwidth_margin(dataclasses.replace(p, icp_f=1e-12, icp_c=0.0), f_low=1e5)


# ------------------------------------------------------------------------------
# Filter
# ------------------------------------------------------------------------------

def test_filter_shares_charge_between_its_capacitors():
    p, _ = model.nominal()
    network = model.FineFilter(p, math.inf)
    v0, vz0, t = 0.45, 0.35, 2e-9
    final = (p.c2 * v0 + p.c1 * vz0) / (p.c1 + p.c2)
    tau = p.r1 * p.c1 * p.c2 / (p.c1 + p.c2)
    vfine, vzero, integral = network.advance(v0, vz0, 0.0, t)
    assert vfine == pytest.approx(final + (v0 - final) * math.exp(-t / tau), abs=1e-12)
    assert vzero == pytest.approx(final + (vz0 - final) * math.exp(-t / tau), abs=1e-12)
    assert integral == pytest.approx(final * t + (v0 - final) * tau * (1 - math.exp(-t / tau)),
                                     rel=1e-9, abs=0)


def test_filter_matches_the_matrix_exponential():
    p, _ = model.nominal()
    current, duration = 37e-6, 1.3e-9
    network = model.FineFilter(p, p.rd)
    g1, gd = 1 / p.r1, 1 / p.rd
    augmented = np.array([
        [-(g1 + gd) / p.c2, g1 / p.c2, 0, (gd * p.vmid + current) / p.c2],
        [g1 / p.c1, -g1 / p.c1, 0, 0],
        [1, 0, 0, 0],
        [0, 0, 0, 0]])
    expected = scipy.linalg.expm(augmented * duration) @ np.array([0.31, 0.36, 0.0, 1.0])
    assert network.advance(0.31, 0.36, current, duration) == pytest.approx(
        tuple(expected[:3]), rel=1e-9, abs=0)


def test_filter_settles_at_the_divider():
    p, _ = model.nominal()
    vfine, vzero, _ = model.FineFilter(p, p.rd).advance(0.2, 0.5, 10e-6, 1e-3)
    assert vfine == pytest.approx(p.vmid + 10e-6 * p.rd, abs=1e-9)
    assert vzero == pytest.approx(vfine, abs=1e-9)


# ------------------------------------------------------------------------------
# PFD and pumps
# ------------------------------------------------------------------------------

def flat_tuning(f_hz):
    """A ring that runs at f_hz whatever its controls, so that the error stays put."""
    return model.Tuning(vcoarse=[0.2, 0.5], f_hz=np.full((model.BANDS, 2), f_hz),
                        kappa=np.zeros((model.BANDS, 2)), vmid=0.35)


def coarse_charge(p, error):
    """Net coarse pump charge over the second cycle, the ring held on frequency."""
    plant = model.Plant(p, flat_tuning(p.ratio * p.f_ref), 3, 0.35, p.vmid, error=error)
    controls = model.Controls(band=3, ratio=p.ratio, pump_en=0)
    plant.step(controls)
    start = plant.vcoarse
    cycle = plant.step(controls)
    return (plant.vcoarse - start) * p.cc, cycle


@pytest.mark.parametrize("error", [-30e-12, -4e-12, 0.0, 25e-12])
def test_pump_charge_with_mismatch_over_the_overlap(error):
    p = dataclasses.replace(model.nominal()[0], icp_c_mismatch=0.2)
    charge, cycle = coarse_charge(p, error)
    up, down = p.icp_c * 1.1, p.icp_c * 0.9
    expected = up * (max(error, 0) + p.t_overlap) - down * (max(-error, 0) + p.t_overlap)
    assert charge == pytest.approx(expected, rel=1e-6, abs=1e-22)
    assert cycle.error == pytest.approx(error, abs=1e-16)


@pytest.mark.parametrize("t_zero", [-3e-12, 5e-12])
@pytest.mark.parametrize("offset", [-20e-12, 20e-12])
def test_pump_zero_charge_offset(t_zero, offset):
    p = dataclasses.replace(model.nominal()[0], t_zero_c=t_zero)
    charge, _ = coarse_charge(p, t_zero + offset)
    assert charge == pytest.approx(p.icp_c * offset, rel=1e-6, abs=1e-22)


def test_slip_window():
    p = model.nominal()[0]
    assert not coarse_charge(p, 45e-12)[1].slip
    assert not coarse_charge(p, -45e-12)[1].slip
    assert coarse_charge(p, 55e-12)[1].slip
    assert coarse_charge(p, -55e-12)[1].slip


def test_a_fast_ring_slips_whole_cycles():
    p, tuning, band, vcoarse = locked()
    plant = model.Plant(p, tuning, band - 1, vcoarse, p.vmid)
    controls = model.Controls(band=band - 1, ratio=p.ratio, pump_en=0, coarse_en=0)
    cycles = [plant.step(controls) for _ in range(40)]
    edges = sum(len(cycle.div_edges) for cycle in cycles)
    fast = tuning.frequency(band - 1, vcoarse, p.vmid) / tuning.frequency(band, vcoarse, p.vmid)
    assert edges == pytest.approx(40 * fast, abs=1)
    assert sum(cycle.slip for cycle in cycles) >= 30
    errors = [cycle.error for cycle in cycles[1:] if cycle.error is not None]
    assert min(errors) < -0.8 * T_REF and max(errors) < 0


# ------------------------------------------------------------------------------
# Divider, ring and switches
# ------------------------------------------------------------------------------

def test_divider_restarts_a_whole_count_after_release():
    p, tuning, band, vcoarse = locked()
    plant = model.Plant(p, tuning, band, vcoarse, p.vmid)
    held = model.Controls(band=band, ratio=p.ratio, div_rst=1, pfd_en=0)
    plant.step(held)
    for _ in range(5):
        assert plant.step(held).div_edges == []
    released = model.Controls(band=band, ratio=p.ratio, pump_en=0, coarse_en=0)
    first = plant.step(released)
    second = plant.step(released)
    assert first.div_edges == [] and first.error is None
    assert second.div_edges == [pytest.approx(p.t_div, abs=1e-15)]
    assert second.error == pytest.approx(p.t_div, abs=1e-15)


def test_divider_counts_the_ratio():
    p, tuning, band, vcoarse = locked()
    target = 22.5 * model.F_REF
    vcoarse = tuning.lock_vcoarse(band + 2, target)
    plant = model.Plant(p, tuning, band + 2, vcoarse, p.vmid)
    controls = model.Controls(band=band + 2, ratio=18, pfd_en=0)
    count = sum(len(plant.step(controls).div_edges) for _ in range(72))
    assert count == pytest.approx(72 * 22.5 / 18, abs=1)


def test_stopped_ring_gives_no_edges():
    p, tuning, band, vcoarse = locked()
    plant = model.Plant(p, tuning, band, vcoarse, p.vmid)
    controls = model.Controls(band=band, ratio=p.ratio, ring_en=0, pump_en=0, coarse_en=0)
    plant.step(controls)
    cycle = plant.step(controls)
    assert cycle.div_edges == [] and cycle.f_hz == 0.0


def test_preset_ties_both_nodes():
    p, tuning, band, _ = locked()
    plant = model.Plant(p, tuning, band, 0.0, 0.0, vzero=0.0)
    controls = model.Controls(band=band, ratio=p.ratio, preset=1, pfd_en=0, div_rst=1)
    for _ in range(25):
        plant.step(controls)
    assert plant.vfine == p.vmid and plant.vcoarse == p.vcmid
    expected = p.vmid * (1 - math.exp(-25 * T_REF / (p.r1 * p.c1)))
    assert plant.vzero == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_pumps_stop_at_the_supply(sign):
    # A ring held 5% off its target makes both pumps push one way every cycle
    p = model.nominal()[0]
    tuning = flat_tuning(p.ratio * p.f_ref * (1 - 0.05 * sign))
    railed = model.Plant(p, tuning, 3, 0.35, p.vmid)
    free = model.Plant(dataclasses.replace(p, v_min=-math.inf, v_max=math.inf), tuning, 3,
                       0.35, p.vmid)
    controls = model.Controls(band=3, ratio=p.ratio, gear=1)
    for _ in range(300):
        railed.step(controls)
        free.step(controls)
    rail = p.v_max if sign > 0 else p.v_min
    assert railed.vfine == rail and railed.vzero == rail and railed.vcoarse == rail
    assert sign * (free.vfine - rail) > 0.1 and sign * (free.vcoarse - rail) > 0.1


def test_hold_keeps_vfine_against_the_divider():
    p, tuning, band, vcoarse = locked()
    p = dataclasses.replace(p, leak_fine=1e-9)
    standby = dict(band=band, ratio=p.ratio, pfd_en=0, pump_en=0, coarse_en=0, ring_en=0,
                   div_rst=1, bias_en=0)
    held = model.Plant(p, tuning, band, vcoarse, 0.40)
    loose = model.Plant(p, tuning, band, vcoarse, 0.40)
    for _ in range(2500):
        held.step(model.Controls(hold=1, **standby))
        loose.step(model.Controls(hold=0, **standby))
    droop = 1e-9 * 2500 * T_REF / (p.c1 + p.c2)
    share = p.c1 / (p.c1 + p.c2)
    assert held.vfine == pytest.approx(0.40 + droop + 1e-9 * p.r1 * share ** 2, abs=1e-9)
    assert loose.vfine == pytest.approx(p.vmid + 1e-9 * p.rd, abs=1e-6)


def test_coarse_leakage_in_standby():
    p, tuning, band, vcoarse = locked()
    p = dataclasses.replace(p, leak_coarse=-2e-9)
    plant = model.Plant(p, tuning, band, vcoarse, p.vmid)
    controls = model.Controls(band=band, ratio=p.ratio, hold=1, pfd_en=0, pump_en=0,
                              coarse_en=0, ring_en=0, div_rst=1, bias_en=0)
    for _ in range(2500):
        plant.step(controls)
    assert plant.vcoarse - vcoarse == pytest.approx(-2e-9 * 1e-5 / p.cc, rel=1e-9, abs=0)


# ------------------------------------------------------------------------------
# Time-step loop against the frequency domain
# ------------------------------------------------------------------------------

def slower(p, factor):
    """The same loop with every time constant stretched by factor, G(s) -> G(factor s)."""
    return dataclasses.replace(p, c1=p.c1 * factor, c2=p.c2 * factor, cc=p.cc * factor,
                               icp_f=p.icp_f / factor, icp_c=p.icp_c / factor)


@pytest.mark.parametrize("factor,tolerance", [(1, 0.025), (4, 0.005)])
def test_time_step_loop_follows_the_continuous_loop(factor, tolerance):
    p, tuning, band, vcoarse = locked()
    p = slower(p, factor)
    cycles = 250 * factor
    errors = model.step_response(p, tuning, band, vcoarse, p.vmid, 20e-12, cycles)

    # The pumps deliver each cycle's charge at its reference edge, so the
    # sampled loop acts as G with the divider delay alone, and its samples
    # sit half a cycle late against a continuous step at t = 0.
    fine = np.arange(4 * cycles + 8) * T_REF / 4
    continuous = model.continuous_step(p, fine, 20e-12, delay=p.t_div)
    expected = np.interp(np.arange(cycles) * T_REF + T_REF / 2, fine, continuous)
    assert np.max(np.abs(errors - expected)[1:]) < tolerance * 20e-12
    assert np.min(errors) < -0.05 * 20e-12


def test_static_error_from_the_coarse_pump():
    p, tuning, band, vcoarse = locked()
    p = dataclasses.replace(p, icp_c_mismatch=0.1, t_zero_c=2e-12, leak_coarse=1e-9,
                            icp_f_mismatch=-0.05)
    errors = model.step_response(p, tuning, band, vcoarse, p.vmid, 0.0, 4000)
    expected = 2e-12 - 0.1 * p.t_overlap / 0.95 - 1e-9 * T_REF / p.icp_c
    assert np.mean(errors[-50:]) == pytest.approx(expected, abs=0.05e-12)


# ------------------------------------------------------------------------------
# Settling and agreement
# ------------------------------------------------------------------------------

def test_settle_cycles():
    errors = [100e-12, -40e-12, 12e-12, 8e-12, -11e-12, 9e-12, 3e-12, 1e-12]
    assert model.settle_cycles(errors) == 5
    assert model.settle_cycles([5e-12, 1e-12]) == 0
    with pytest.raises(ValueError):
        model.settle_cycles([100e-12, 5e-12, 20e-12])


def ramp(cycles, length):
    """100 ps falling to zero over length cycles, which crosses 10 ps at 0.9 length."""
    return 100e-12 * np.clip(1 - np.arange(cycles) / length, 0, None)


def test_agreement_known_answer():
    transistor = ramp(200, 52)
    shifted = transistor.copy()
    shifted[7] += 5e-12
    result = model.agreement(shifted[:150], transistor)
    assert result["model_error_pct"] == pytest.approx(5.0)
    assert result["settle_diff_pct"] == pytest.approx(0.0, abs=1e-9)

    slow = ramp(200, 64)
    result = model.agreement(slow, transistor)
    assert result["model_error_pct"] == pytest.approx(100 * (1 - 52 / 64), rel=1e-6)
    assert result["settle_diff_pct"] == pytest.approx((57.6 - 46.8) / 46.8 * 100, rel=1e-9)
    assert model.agreement(transistor, slow)["settle_diff_pct"] == pytest.approx(
        (46.8 - 57.6) / 57.6 * 100, rel=1e-9)


def frequency_step(peak, first, cycles=120, at=9):
    """A response that starts near zero error and swings to peak at cycle at."""
    k = np.arange(cycles)
    return first + (peak - first) * (k / at) * np.exp(1 - k / at)


@pytest.mark.parametrize("sign", [1, -1])
def test_agreement_of_a_step_from_zero_error_is_taken_against_its_peak(sign):
    # The held-out case of the second review: a first error of 1.42 ps, a peak of
    # -33.4 ps and responses 3.94 ps apart, 11.8% of the peak and 277% of the first.
    transistor = sign * frequency_step(-33.4e-12, 1.42e-12)
    close = transistor.copy()
    close[30] += 3.94e-12
    assert model.largest_difference_pct(close, transistor) == pytest.approx(
        100 * 3.94 / 33.4, rel=1e-6)
    assert model.largest_difference_pct(transistor, close) == pytest.approx(
        100 * 3.94 / 33.4, rel=1e-2)


def test_agreement_divides_by_the_transistor_response_alone():
    transistor = frequency_step(-20e-12, 0.0)
    larger = 2 * transistor
    assert model.largest_difference_pct(larger, transistor) == pytest.approx(100.0, rel=1e-6)
    assert model.largest_difference_pct(transistor, larger) == pytest.approx(50.0, rel=1e-6)


def test_agreement_without_a_transistor_error_fails():
    with pytest.raises(ValueError, match="no phase error"):
        model.largest_difference_pct(np.ones(10) * 1e-12, np.zeros(10))


def test_settling_difference_is_read_at_ten_picoseconds():
    # A response three cycles late crosses 10 ps at 49.8 cycles against 46.8, and
    # would cross 20 ps at 44.6 against 41.6.
    transistor = ramp(200, 52)
    late = np.concatenate([np.full(3, 100e-12), transistor[:-3]])
    result = model.agreement(late, transistor)
    assert result["settle_diff_pct"] == pytest.approx(3 / 46.8 * 100, rel=1e-6)


def test_agreement_of_a_response_that_starts_settled_fails():
    settled = np.full(50, 4e-12)
    with pytest.raises(ValueError, match="within the tolerance"):
        model.agreement(ramp(50, 20), settled)


@pytest.mark.parametrize("model_errors, transistor_errors", [
    (np.ones((5, 5)) * 1e-12, np.ones(5) * 1e-12),
    (np.ones(5) * 1e-12, np.ones((5, 5)) * 1e-12),
    (np.ones(1) * 1e-12, np.ones(5) * 1e-12),
])
def test_agreement_of_garbled_responses_fails(model_errors, transistor_errors):
    with pytest.raises(ValueError):
        model.largest_difference_pct(model_errors, transistor_errors)


def test_agreement_of_a_response_that_settles_within_a_cycle():
    # |error| crosses 10 ps half a cycle in: 15 ps, then 5 ps and less
    transistor = np.array([15e-12, 5e-12, 2e-12, 1e-12, 0.0])
    result = model.agreement(transistor * 2, transistor)
    assert result["settle_diff_pct"] == pytest.approx(100.0)


def test_agreement_over_two_cycles():
    assert model.largest_difference_pct([1e-12, 3e-12], [2e-12, 4e-12]) == pytest.approx(25.0)


def test_agreement_rejects_a_gap():
    transistor = 100e-12 * np.exp(-np.arange(100) / 10)
    model_errors = transistor.copy()
    model_errors[3] = np.nan
    with pytest.raises(ValueError):
        model.agreement(model_errors, transistor)
    with pytest.raises(ValueError):
        model.largest_difference_pct(model_errors, transistor)


def test_settling_time_catches_a_forty_percent_gain_error():
    p, tuning, band, vcoarse = locked()
    strong = dataclasses.replace(p, icp_f=1.4 * p.icp_f, icp_c=1.4 * p.icp_c)
    true = model.step_response(p, tuning, band, vcoarse, p.vmid, 100e-12, 300)
    wrong = model.step_response(strong, tuning, band, vcoarse, p.vmid, 100e-12, 300)
    result = model.agreement(wrong, true)
    assert result["model_error_pct"] < 20
    assert abs(result["settle_diff_pct"]) > 20


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def test_jitter_of_a_flat_density():
    f_hz = np.logspace(3, 9, 61)
    sigma = model.integrated_jitter(f_hz, np.full_like(f_hz, 1e-14), 7e9)
    assert sigma == pytest.approx(math.sqrt(1e-14 * (125e6 - 10e3)) / (2 * math.pi * 7e9),
                                  rel=1e-9, abs=0)


def test_jitter_of_a_falling_density():
    f_hz = np.logspace(3, 9, 25)
    density = 1e-1 / f_hz ** 2
    sigma = model.integrated_jitter(f_hz, density, 7e9, f_low=1e5, f_high=1e8)
    assert sigma == pytest.approx(math.sqrt(1e-1 * (1 / 1e5 - 1 / 1e8)) / (2 * math.pi * 7e9),
                                  rel=1e-9, abs=0)


def test_jitter_grid_must_cover_the_band():
    f_hz = np.logspace(5, 9, 20)
    with pytest.raises(ValueError):
        model.integrated_jitter(f_hz, np.ones_like(f_hz), 7e9)
    with pytest.raises(ValueError):
        model.integrated_jitter(f_hz[::-1], np.ones_like(f_hz), 7e9, f_low=1e6)


def sources(f_hz, **given):
    """A full source table, zero except the densities given."""
    table = {name: np.zeros(len(f_hz)) for name in model.SOURCES}
    table.update(given)
    return table


def test_noise_shaping_at_the_two_ends():
    p, _ = model.nominal(28)
    f_hz = np.array([1e3, 2e9])
    flat = np.ones(2)
    shaped = model.output_phase_noise(p, f_hz, sources(f_hz, reference=flat, ring=flat))
    assert shaped["reference"][0] == pytest.approx(28 ** 2, rel=1e-3)
    assert shaped["reference"][1] < 0.01 * 28 ** 2
    assert shaped["ring"][1] == pytest.approx(1.0, rel=0.02)
    assert shaped["ring"][0] < 1e-6

    shaped = model.output_phase_noise(p, f_hz, sources(f_hz, pump_fine=flat, vfine=flat))
    assert shaped["pump_fine"][0] < 1e-3 * (28 * 2 * math.pi / p.icp_f) ** 2
    assert shaped["vfine"][1] == pytest.approx((p.kf / 2e9) ** 2, rel=0.02)
    assert shaped["vfine"][0] < 1e-3 * (p.kf / 1e3) ** 2


def test_transfers_of_the_second_order_loop_at_its_crossover():
    # With C2, Rd and the coarse path taken out, |G| = K (1 + w^2 tau^2)^1/2 / (w^2 C1)
    # with K = Icp Kf / N, and at the crossover |1 + G|^2 = 2 - 2 cos(margin).
    p, _ = model.nominal(24)
    plain = dataclasses.replace(p, icp_c=1e-15, c2=0.0, rd=math.inf)
    k = p.icp_f * p.kf / p.ratio
    tau = p.r1 * p.c1
    omega = math.sqrt((k * k * tau * tau + math.sqrt(k ** 4 * tau ** 4 + 4 * k * k * p.c1 ** 2))
                      / (2 * p.c1 ** 2))
    delay = 0.5 * T_REF + p.t_div
    margin = math.atan(omega * tau) - omega * delay
    error = 1 / (2 - 2 * math.cos(margin))
    f_c = omega / (2 * math.pi)

    transfers = model.noise_transfers(plain, np.array([f_c]))
    assert transfers["ring"][0] == pytest.approx(error, rel=1e-6)
    for name in model.PHASE_SOURCES:
        assert transfers[name][0] == pytest.approx(p.ratio ** 2 * error, rel=1e-6)
    assert transfers["pump_fine"][0] == pytest.approx(
        (p.ratio * 2 * math.pi / p.icp_f) ** 2 * error, rel=1e-6)
    assert transfers["vfine"][0] == pytest.approx((p.kf / f_c) ** 2 * error, rel=1e-6)

    # The coarse pump's path, N G_c (2pi/Icp_c) = 2pi Kc / (Cc w^2), through the same 1 + G
    assert transfers["pump_coarse"][0] == pytest.approx(
        (2 * math.pi * p.kc / (p.cc * omega ** 2)) ** 2 * error, rel=1e-6)


@pytest.mark.parametrize("share", [0.1, 0.5, 3.0, 20.0])
def test_transfers_of_the_second_order_loop_off_its_crossover(share):
    # G = -K (1 + j w tau) exp(-j w Td) / (w^2 C1) of the same loop, at a share of
    # the crossover, where |G| is far from 1 and the loop's gain and error part
    p, _ = model.nominal(24)
    plain = dataclasses.replace(p, icp_c=1e-15, c2=0.0, rd=math.inf)
    f_c = model.bandwidth_margin(plain)[0]
    omega = 2 * math.pi * f_c * share
    k = p.icp_f * p.kf / p.ratio
    delay = 0.5 * T_REF + p.t_div
    gain = -k * (1 + 1j * omega * p.r1 * p.c1) * np.exp(-1j * omega * delay) / (omega ** 2 * p.c1)

    transfers = model.noise_transfers(plain, np.array([omega / (2 * math.pi)]))
    assert transfers["ring"][0] == pytest.approx(abs(1 / (1 + gain)) ** 2, rel=1e-6)
    assert transfers["reference"][0] == pytest.approx(
        abs(p.ratio * gain / (1 + gain)) ** 2, rel=1e-6)
    assert transfers["pump_fine"][0] == pytest.approx(
        abs(p.ratio * gain / (1 + gain)) ** 2 * (2 * math.pi / p.icp_f) ** 2, rel=1e-6)
    assert transfers["vfine"][0] == pytest.approx(
        abs(2 * math.pi * p.kf / (1j * omega) / (1 + gain)) ** 2, rel=1e-6)


@pytest.mark.parametrize("f_hz", [np.array([1e3, 3e5, 8e6, 2e7, 1e8])])
def test_transfers_follow_the_loop_equations(f_hz):
    # G = G_f + G_c with both paths, the filter with C2 and Rd, and the loop delay
    p, _ = model.nominal(20)
    s = 2j * np.pi * f_hz
    delay = np.exp(-s * (0.5 * T_REF + p.t_div))
    filter_z = 1 / (s * p.c2 + 1 / p.rd + 1 / (p.r1 + 1 / (s * p.c1)))
    fine = p.icp_f * filter_z * p.kf * delay / (p.ratio * s)
    coarse = p.icp_c * p.kc * delay / (p.ratio * p.cc * s * s)
    gain = fine + coarse
    transfers = model.noise_transfers(p, f_hz)
    n = p.ratio
    assert transfers["divider"] == pytest.approx(np.abs(n * gain / (1 + gain)) ** 2, rel=1e-9)
    assert transfers["ring"] == pytest.approx(np.abs(1 / (1 + gain)) ** 2, rel=1e-9)
    assert transfers["pump_fine"] == pytest.approx(
        np.abs(n * fine / (1 + gain) * 2 * np.pi / p.icp_f) ** 2, rel=1e-9)
    assert transfers["pump_coarse"] == pytest.approx(
        np.abs(n * coarse / (1 + gain) * 2 * np.pi / p.icp_c) ** 2, rel=1e-9)
    assert transfers["vfine"] == pytest.approx(
        np.abs(2 * np.pi * p.kf / s / (1 + gain)) ** 2, rel=1e-9)


def test_noise_on_a_grid_below_one_hertz():
    p, _ = model.nominal(28)
    f_hz = np.array([0.5, 1e6])
    shaped = model.output_phase_noise(p, f_hz, sources(f_hz, ring=np.ones(2)))
    assert shaped["ring"][1] > 0


@pytest.mark.parametrize("f_hz", [np.array([0.0, 1e6]), np.array([-1e6, 1e6]),
                                  np.array([np.nan, 1e6]), np.array([]),
                                  np.array([[1e5, 1e6]])])
def test_noise_on_a_garbled_grid_fails(f_hz):
    p, _ = model.nominal(28)
    table = {name: np.ones(f_hz.shape) for name in model.SOURCES}
    with pytest.raises(ValueError, match="grid"):
        model.output_phase_noise(p, f_hz, table)


@pytest.mark.parametrize("density", [np.ones(3), np.array([1.0, -1e-20]),
                                     np.array([1.0, np.nan]), np.array([1.0, np.inf])])
def test_noise_with_a_garbled_density_fails(density):
    p, _ = model.nominal(28)
    f_hz = np.array([1e5, 1e6])
    table = sources(f_hz, ring=density)
    with pytest.raises(ValueError, match="ring"):
        model.output_phase_noise(p, f_hz, table)


def test_coarse_pump_is_shaped_through_its_own_path():
    # At 10 kHz the loop gain is near 4e4 and the coarse path carries all but a tenth
    # of it, so the coarse pump's density reaches the output as (N 2pi/Icp_c)^2 times
    # its own within 5%. Through the fine path it would be (Icp_c/Icp_f)^2 of that.
    p, _ = model.nominal(28)
    f_hz = np.array([1e4, 1e8])
    current = np.array([1e-22, 1e-22])
    shaped = model.output_phase_noise(p, f_hz, sources(f_hz, pump_coarse=current))
    expected = (p.ratio * 2 * math.pi / p.icp_c) ** 2 * 1e-22
    assert shaped["pump_coarse"][0] == pytest.approx(expected, rel=0.05)
    assert shaped["pump_coarse"][1] < 1e-3 * expected
    assert not np.any(shaped["pump_fine"])


def test_noise_rejects_an_unknown_source():
    p, _ = model.nominal(28)
    f_hz = np.array([1e6])
    with pytest.raises(ValueError, match="unknown"):
        model.output_phase_noise(p, f_hz, sources(f_hz, vcoarse=np.ones(1)))


@pytest.mark.parametrize("dropped", model.SOURCES)
def test_noise_rejects_a_table_without_a_source(dropped):
    p, _ = model.nominal(28)
    f_hz = np.array([1e6])
    table = sources(f_hz)
    del table[dropped]
    with pytest.raises(ValueError, match=dropped):
        model.output_phase_noise(p, f_hz, table)


# ------------------------------------------------------------------------------
# Pull-in gear
# ------------------------------------------------------------------------------

def test_geared_loop_runs_three_times_the_coarse_current_by_default():
    p, _ = model.nominal(24)
    assert p.icp_c_gear is None
    assert model.geared(p).icp_c == pytest.approx(3 * p.icp_c, rel=1e-12)
    assert model.geared(p).icp_c_mismatch == p.icp_c_mismatch
    assert model.geared(p).icp_f == p.icp_f


def test_geared_loop_takes_the_measured_current_and_mismatch():
    p = dataclasses.replace(model.nominal(24)[0], icp_c_gear=27.3e-6, icp_c_gear_mismatch=-0.106,
                            icp_c_mismatch=0.004)
    gear = model.geared(p)
    assert gear.icp_c == 27.3e-6
    assert gear.icp_c_mismatch == -0.106
    assert gear.icp_f == p.icp_f and gear.kc == p.kc and gear.cc == p.cc

    # a geared loop stays in its gear
    assert model.geared(gear) == gear
    assert gear.coarse_current(0) == gear.coarse_current(1) == 27.3e-6


def test_geared_margin_has_its_closed_form_with_the_measured_current():
    # Fine path a plain R1 and the coarse path in parallel, no delay:
    # G = A / s + B / s^2 with A = Icp_f R1 Kf / N and B = Icp_c Kc / (N Cc).
    base = dataclasses.replace(model.nominal(24)[0], c1=1.0, c2=0.0, rd=math.inf)
    for current in (20e-6, 32e-6, 60e-6):
        p = dataclasses.replace(base, icp_c_gear=current)
        bandwidth, margin = model.bandwidth_margin(model.geared(p), delay=0.0)
        a = p.icp_f * p.r1 * p.kf / p.ratio
        b = current * p.kc / (p.ratio * p.cc)
        omega = math.sqrt((a * a + math.sqrt(a ** 4 + 4 * b * b)) / 2)
        assert bandwidth == pytest.approx(omega / (2 * math.pi), rel=1e-6)
        assert margin == pytest.approx(math.degrees(math.atan(a * omega / b)), abs=1e-4)


def test_geared_coarse_path_alone_crosses_at_the_measured_current():
    p = dataclasses.replace(model.nominal(24)[0], kf=0.0, icp_c_gear=27.3e-6)
    bandwidth, margin = model.bandwidth_margin(model.geared(p))
    omega = math.sqrt(27.3e-6 * p.kc / (p.ratio * p.cc))
    assert bandwidth == pytest.approx(omega / (2 * math.pi), rel=1e-6)
    assert margin == pytest.approx(-math.degrees(omega * model.loop_delay(p)), rel=1e-6)


def test_gear_costs_margin():
    p, _ = model.nominal(24)
    assert model.bandwidth_margin(model.geared(p))[1] < model.bandwidth_margin(p)[1] - 1
    smaller = dataclasses.replace(p, icp_c_gear=2 * p.icp_c)
    assert (model.bandwidth_margin(model.geared(p))[1]
            < model.bandwidth_margin(model.geared(smaller))[1] - 0.5)


@pytest.mark.parametrize("current", [0.0, -8e-6, float("nan"), "32u"])
def test_garbled_geared_current_fails(current):
    p = dataclasses.replace(model.nominal(24)[0], icp_c_gear=current)
    with pytest.raises(ValueError):
        model.geared(p)


@pytest.mark.parametrize("mismatch", [float("nan"), "1%"])
def test_garbled_geared_mismatch_fails(mismatch):
    p = dataclasses.replace(model.nominal(24)[0], icp_c_gear=30e-6, icp_c_gear_mismatch=mismatch)
    with pytest.raises(ValueError):
        model.geared(p)


# ------------------------------------------------------------------------------
# Filter capacitor against the first loop's gains
# ------------------------------------------------------------------------------

# Measured in the first transistor loop, from the ERMIS architecture, section 1:
# fine pump current and the corner's rscale and cscale, the range of the fine
# and coarse gain shares over every corner, and the divider delay.
FIRST_LOOP = {
    "tt": (99e-6, 1.0, 1.0),
    "ss": (81e-6, 1.2, 1.2),
    "ff": (129e-6, 0.8, 0.8),
}
KAPPA_RANGE    = (0.081, 0.125)
KC_SHARE_RANGE = (1.23, 1.44)
FIRST_T_DIV    = 60e-12


def first_loop(corner, ratio, kappa, kc_share, c1):
    # Cc scales with cscale like every ideal capacitor, and Icp_c is taken to
    # follow Icp_f over corners, which is the worse case for the margin at ff.
    icp_f, rscale, cscale = FIRST_LOOP[corner]
    p, _ = model.nominal(ratio)
    f_out = ratio * model.F_REF
    return dataclasses.replace(
        p, kf=kappa * f_out, kc=kc_share * f_out, icp_f=icp_f, icp_c=8e-6 * icp_f / 99e-6,
        r1=22e3 * rscale, rd=100e3 * rscale, c1=c1 * cscale, c2=0.15e-12 * cscale,
        cc=20e-12 * cscale, t_div=FIRST_T_DIV)


def corner_figures(c1):
    figures = {}
    for corner in FIRST_LOOP:
        results = [model.bandwidth_margin(first_loop(corner, ratio, kappa, share, c1))
                   for ratio in range(16, 29) for kappa in KAPPA_RANGE
                   for share in KC_SHARE_RANGE]
        figures[corner] = (min(r[0] for r in results), max(r[0] for r in results),
                           min(r[1] for r in results))
    return figures


def test_c1_of_4p5_pf_keeps_the_margin_at_every_corner():
    for corner, (bw_low, bw_high, margin) in corner_figures(4.5e-12).items():
        assert 5e6 <= bw_low and bw_high <= 15e6, corner
        assert margin >= 55, corner


def test_c1_of_3_pf_loses_the_margin_at_ff():
    assert corner_figures(3.0e-12)["ff"][2] < 55
