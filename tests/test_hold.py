# ==============================================================================
# test_hold.py : hold bench records, locked range, deck and harness
# ==============================================================================

import os
import re

import numpy as np
import pytest

from ermis import measure, wake

VDD = 0.7
CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")

T_REF = 4e-9
REF_FIRST = 0.53e-9
EDGE = 20e-12
STEP = 2e-12
ENTRY_EDGE = 5
STANDBY_EDGES = 30
WAKE_EDGE = ENTRY_EDGE + 2 + STANDBY_EDGES
HOLD_TIME = STANDBY_EDGES * T_REF - 1e-9
POWER_SETTLE = 8e-9


# ------------------------------------------------------------------------------
# Synthetic wake records
# ------------------------------------------------------------------------------

def ref_edge(index):
    return REF_FIRST + index * T_REF


def square(t, rises, falls, high=VDD, low=0.0):
    """A waveform with linear EDGE ramps centred on each rise and fall time."""
    knots_t, knots_v = [0.0], [low]
    events = sorted([(time, high) for time in rises] + [(time, low) for time in falls])
    level = low
    for time, target in events:
        knots_t += [time - EDGE / 2, time + EDGE / 2]
        knots_v += [level, target]
        level = target
    knots_t.append(t[-1] + 1.0)
    knots_v.append(level)
    return np.interp(t, knots_t, knots_v)


def step_at(t, moment, before, after, ramp=EDGE):
    return np.interp(t, [0.0, moment - ramp / 2, moment + ramp / 2, t[-1] + 1.0],
                     [before, before, after, after])


def record(error=30e-12, correction=2e-3, f_before=7.0e9, f_after=7.0035e9, ring_edge=None,
           release_edge=None, pfd_edge=None, lone=None, states=(4, 5, 0, 6, 4),
           ring_early=False, chirp=0.0, lock_chirp=0.0, vfine_slope=0.0, stop_after=2.25,
           power=20e-6, power_drift=0.0, droop=-0.5e-3, entry_order=None, stop_edge=None):
    """A hold record as the bench reads it, with a standby of STANDBY_EDGES reference
    cycles. The buffered reference rises at REF_FIRST and every T_REF after. The harness
    hands over before edge 2, entry starts on edge ENTRY_EDGE (the gate closes, the pumps
    stop two edges later, the ring three and the bias four), the bias returns on edge
    WAKE_EDGE, ring_en follows on ring_edge and the divider, PFD and pumps on
    release_edge. The ring runs at f_before until it stops and at f_after from 0.25 ns
    after ring_en. The divider's first edge after the release comes error after the next
    reference edge, each edge gives its PFD pulse 50 ps later, both reset 25 ps after the
    later of the two, and vfine moves by correction across the pair. The supply delivers
    power in standby, and vcoarse moves by droop over it."""
    ring_edge = WAKE_EDGE + 1 if ring_edge is None else ring_edge
    release_edge = ring_edge + 10 if release_edge is None else release_edge
    t_stop = ref_edge(release_edge + stop_after if stop_edge is None else stop_edge)
    t = np.arange(0.0, t_stop, STEP)
    delay = 23e-12
    wave = {"time": t}

    # Harness and logic
    handed = ref_edge(2) - T_REF / 4
    entry = ref_edge(ENTRY_EDGE) + delay
    moments = {"gate": entry, "pumps": ref_edge(ENTRY_EDGE + 2) + delay,
               "ring": ref_edge(ENTRY_EDGE + 3) + delay, "bias": ref_edge(ENTRY_EDGE + 4) + delay}
    if entry_order:
        first, then = entry_order
        moments[first], moments[then] = moments[then], moments[first]
    wake_at = ref_edge(WAKE_EDGE) + delay
    t_enable = ref_edge(ring_edge) + delay
    t_release = ref_edge(release_edge) + delay
    wave["v(handed)"] = step_at(t, handed, 0.0, 1.0)
    wave["v(valid)"] = step_at(t, ref_edge(WAKE_EDGE - 3), 0.0, 1.0)
    wave["v(request)"] = np.interp(t, [0, ref_edge(4), ref_edge(4) + EDGE, ref_edge(WAKE_EDGE - 3),
                                       ref_edge(WAKE_EDGE - 3) + EDGE, t[-1] + 1.0],
                                   [0, 0, 1, 1, 0, 0])
    wave["v(lock)"] = np.interp(t, [0, entry, entry + EDGE, t[-1] + 1.0], [1, 1, 0, 0])
    codes = list(states)
    times = [moments["gate"], moments["bias"], wake_at, t_release][:len(codes) - 1]
    if len(codes) - 1 > len(times):
        times = list(np.linspace(moments["gate"], t_release, len(codes) - 1))
    for bit in range(4):
        level = np.full_like(t, float(codes[0] >> bit & 1))
        for moment, code in zip(times, codes[1:]):
            level = np.where(t >= moment, float(code >> bit & 1), level)
        wave[f"v(state{bit})"] = level
    wave["v(out_en)"] = step_at(t, moments["gate"], VDD, 0.0)
    wave["v(hold)"] = step_at(t, moments["pumps"], 0.0, VDD)
    wave["v(bias_en)"] = np.where(t < wake_at - EDGE, step_at(t, moments["bias"], VDD, 0.0),
                                  step_at(t, wake_at, 0.0, VDD))
    wave["v(ring_en)"] = np.where(t < t_enable - EDGE, step_at(t, moments["ring"], VDD, 0.0),
                                  step_at(t, t_enable, 0.0, VDD))
    wave["v(pump_en)"] = np.where(t < t_release - EDGE, step_at(t, moments["pumps"], VDD, 0.0),
                                  step_at(t, t_release, 0.0, VDD))

    # Reference
    count = release_edge + 4
    wave["v(xip.ref)"] = square(t, [ref_edge(k) for k in range(count)],
                                [ref_edge(k) + T_REF / 2 for k in range(count)])
    wave["v(u_ref)"] = wave["v(xip.ref)"] / VDD

    # Ring, before entry and after the wake
    def ring_rises(start, stop, f_hz, grow):
        rises, moment = [], start
        while moment < stop:
            rises.append(moment)
            moment += 1.0 / (f_hz * (1.0 + grow * (moment - start) / (stop - start)))
        return rises

    before = ring_rises(0.2e-9, moments["ring"] + 0.1e-9, f_before, lock_chirp)
    after = ring_rises(t_enable + 0.25e-9, t_stop, f_after, chirp)
    if ring_early:
        after = [moments["bias"] + 2e-9] + after
    rises = before + after
    periods = [1 / f_before] * len(before) + [1 / f_after] * len(after)
    wave["v(xip.clk)"] = square(t, rises, [rise + period / 2 for rise, period in zip(rises, periods)])

    # Release
    t_pfd = t_release if pfd_edge is None else ref_edge(pfd_edge) + delay
    wave["v(div_rst)"] = np.where(t < t_release - EDGE, step_at(t, moments["ring"], 0.0, VDD),
                                  step_at(t, t_release, VDD, 0.0))
    wave["v(pfd_en)"] = np.where(t < t_pfd - EDGE, step_at(t, moments["pumps"], VDD, 0.0),
                                 step_at(t, t_pfd, 0.0, VDD))

    # Divider and PFD: the divider follows the reference in lock and pairs after the release
    first_ref = ref_edge(release_edge + 1)
    locked = [ref_edge(k) for k in range(2, ENTRY_EDGE + 3)]
    div_rises = [first_ref + error + k * T_REF for k in range(3)]
    div_rises = [rise for rise in div_rises if rise < t_stop]
    up_rises = [ref_edge(k) + 50e-12 for k in range(release_edge + 1, count)]
    dn_rises = [rise + 50e-12 for rise in div_rises]
    resets = [max(up, dn) + 25e-12 for up, dn in zip(up_rises, dn_rises)]
    up_rises, dn_rises = up_rises[:len(resets)], dn_rises[:len(resets)]
    resets_up, resets_dn = resets, resets
    if lone == "dn":
        div_rises = [t_release + 0.1e-9] + div_rises
        dn_rises = [t_release + 0.15e-9] + dn_rises
        resets_dn = [first_ref + 75e-12] + resets
    if lone == "up":
        up_rises = [t_release + 0.05e-9] + up_rises
        resets_up = [t_release + 0.3e-9] + resets
    div_all = locked + div_rises
    wave["v(xip.div)"] = square(t, div_all, [rise + T_REF / 2 for rise in div_all])
    wave["v(xip.up)"] = square(t, up_rises, resets_up)
    wave["v(xip.dn)"] = square(t, dn_rises, resets_dn)

    # Tuning nodes
    vfine = np.full_like(t, 0.35)
    if resets:
        pair_start, pair_end = min(up_rises[0], dn_rises[0]), resets[0]
        vfine = np.interp(t, [0.0, pair_start, pair_end, t[-1] + 1.0],
                          [0.35, 0.35, 0.35 + correction, 0.35 + correction])
    wave["v(xip.vfine)"] = vfine + vfine_slope * (t - t[0])
    wave["v(xip.vcoarse)"] = np.interp(t, [0.0, moments["pumps"], wake_at, t[-1] + 1.0],
                                       [0.349, 0.349, 0.349 + droop, 0.349 + droop])

    # Supply: 1 mA while running, power in standby with a drift across it
    standby = (t > moments["bias"] + EDGE) & (t < wake_at - EDGE)
    share = np.clip((t - moments["bias"]) / (wake_at - moments["bias"]), 0.0, 1.0)
    wave["i(vdd)"] = np.where(standby, -power * (1 + power_drift * (share - 0.5)) / VDD, -1e-3)
    return wave


def failure(wave, **options):
    settings = {"hold_time": HOLD_TIME, "power_settle": POWER_SETTLE, **options}
    with pytest.raises(ValueError) as raised:
        wake.figures(wave, VDD, **settings)
    return raised.value.args[0]


def figures(wave, **options):
    return wake.figures(wave, VDD, hold_time=HOLD_TIME, power_settle=POWER_SETTLE, **options)


# ------------------------------------------------------------------------------
# Wake figures
# ------------------------------------------------------------------------------

def test_known_hold_gives_its_figures():
    found = figures(record())
    assert found["hold_states"] == "TRACK-ENTRY-PARKED-WAKE-TRACK"
    assert found["entry_gate_ns"] == pytest.approx((ref_edge(ENTRY_EDGE) + 23e-12) * 1e9, abs=1e-3)
    assert found["entry_f_ghz"] == pytest.approx(7.0, abs=1e-4)
    assert found["wake_f_ghz"] == pytest.approx(7.0035, abs=1e-4)
    assert found["wake_error_pct"] == pytest.approx(0.05, abs=0.002)
    assert found["standby_uw"] == pytest.approx(20.0, rel=0.01)
    assert found["vcoarse_droop_mv"] == pytest.approx(-0.5, abs=0.01)
    assert found["ring_start_ns"] == pytest.approx(found["ring_en_ns"] + 0.25, abs=1e-3)
    assert found["release_cycles"] == 10
    assert found["first_ref_ns"] == pytest.approx(ref_edge(WAKE_EDGE + 12) * 1e9, abs=1e-3)
    assert found["first_error_ps"] == pytest.approx(30.0, abs=0.05)
    assert found["first_correction_mv"] == pytest.approx(2.0, abs=0.01)
    assert found["pfd_start_ns"] == pytest.approx(4.05, abs=1e-3)
    assert found["correction_agrees"] == 1


def test_slow_wake_gives_a_negative_error():
    found = figures(record(f_before=7.0e9, f_after=6.993e9, error=-40e-12, correction=-1.5e-3))
    assert found["wake_error_pct"] == pytest.approx(-0.1, abs=0.002)
    assert found["expected_sign"] == found["correction_sign"] == -1


def test_error_is_read_against_the_frequency_before_entry():
    found = figures(record(f_before=6.3e9, f_after=6.3063e9), mode="short")
    assert found["wake_error_pct"] == pytest.approx(0.1, abs=0.002)
    assert "first_error_ps" not in found


def test_power_record_ends_in_standby():
    found = figures(record(power=12e-6, stop_edge=WAKE_EDGE - 1.5), mode="power")
    assert found["standby_uw"] == pytest.approx(12.0, rel=0.01)
    assert "wake_error_pct" not in found


@pytest.mark.parametrize("error, correction", [(30e-12, -2e-3), (-30e-12, 2e-3)])
def test_correction_of_the_wrong_sign_fails(error, correction):
    assert "wrong sign" in failure(record(error=error, correction=correction))


def test_correction_too_small_fails():
    assert "less than 0.1 mV" in failure(record(correction=0.05e-3))


@pytest.mark.parametrize("pulse", ["dn", "up"])
def test_lone_pulse_on_the_release_edge_fails(pulse):
    assert f"lone {pulse} pulse" in failure(record(lone=pulse))


def test_release_nine_cycles_after_the_ring_fails():
    assert "fewer than 10" in failure(record(release_edge=WAKE_EDGE + 10))


def test_pfd_released_on_a_later_edge_fails():
    assert "different reference edges" in failure(
        record(pfd_edge=WAKE_EDGE + 12, stop_after=3.25))


def test_ring_running_in_standby_fails():
    assert "before ring_en" in failure(record(ring_early=True))


def test_wake_that_reruns_the_search_fails():
    assert "BIAS" in failure(record(states=(4, 5, 0, 1, 2, 3, 4)))


def test_entry_out_of_order_fails():
    assert "before the" in failure(record(entry_order=("pumps", "ring")))


def test_ring_still_drifting_before_entry_fails():
    assert "period drifts" in failure(record(lock_chirp=0.01))


def test_ring_still_drifting_before_the_release_fails():
    assert "period drifts" in failure(record(chirp=0.01))


def test_standby_shorter_than_the_hold_fails():
    assert "less than" in failure(record(), hold_time=STANDBY_EDGES * T_REF + 1e-9)


def test_standby_power_still_moving_fails():
    assert "standby power moves" in failure(record(power_drift=0.2))


def test_record_cut_before_the_first_pair_fails():
    assert "no reference or no divider edge" in failure(record(stop_after=0.5))


def test_record_without_a_column_fails():
    wave = record()
    del wave["i(vdd)"]
    assert "no column i(vdd)" in failure(wave)


def test_garbled_record_fails():
    with pytest.raises(ValueError, match="non-numeric"):
        measure.read_wrdata(os.path.join(CASES, "wake_garbled.txt"))


# ------------------------------------------------------------------------------
# Wake error, worst end and standby power
# ------------------------------------------------------------------------------

def test_wake_error_known_answer():
    assert wake.wake_error(7.0e9, 7.014e9) == pytest.approx(0.2)
    assert wake.wake_error(7.0e9, 6.986e9) == pytest.approx(-0.2)


@pytest.mark.parametrize("before, after", [(0.0, 7e9), (7e9, float("nan")), (-7e9, 7e9)])
def test_wake_error_of_a_missing_frequency_fails(before, after):
    with pytest.raises(ValueError):
        wake.wake_error(before, after)


@pytest.mark.parametrize("errors, name, value", [
    ({"low": 0.10, "high": -0.20}, "high", -0.20),
    ({"high": -0.20, "low": 0.10}, "high", -0.20),
    ({"low": -0.05, "high": 0.04}, "low", -0.05),
    ({"high": 0.04, "low": -0.05}, "low", -0.05),
    ({"low": 0.12, "high": 0.03}, "low", 0.12),
    ({"high": 0.03, "low": 0.12}, "low", 0.12),
])
def test_worst_end_keeps_the_larger_magnitude_and_its_sign(errors, name, value):
    assert wake.worst_error(errors) == (name, value)


@pytest.mark.parametrize("errors", [{}, {"low": 0.1, "high": float("nan")}])
def test_worst_end_of_missing_errors_fails(errors):
    with pytest.raises(ValueError):
        wake.worst_error(errors)


def power_record(current, cycles=10, step=1e-12):
    t = np.arange(0.0, (cycles + 1) * T_REF, step)
    return t, current(t), np.arange(cycles + 1) * T_REF + 0.5e-9


def test_mean_power_of_a_steady_current():
    t, current, edges = power_record(lambda t: np.full_like(t, -30e-6))
    power, change = wake.mean_power(t, current, VDD, edges, 0.0, t[-1])
    assert power == pytest.approx(21e-6, rel=1e-6)
    assert change == pytest.approx(0.0, abs=1e-9)


def test_mean_power_counts_each_cycle_pulse():
    # a 100 uA pulse 40 ps long in each cycle adds 1 mA x 1 ps... 100e-6 x 40e-12 / 4e-9 = 1 uA
    def current(t):
        phase = np.mod(t - 1e-9, T_REF)
        return np.where(phase < 40e-12, -100e-6, 0.0) - 10e-6

    t, values, edges = power_record(current)
    power, _ = wake.mean_power(t, values, VDD, edges, 0.0, t[-1])
    assert power == pytest.approx(VDD * 11e-6, rel=0.01)


def test_mean_power_of_a_drifting_current_shows_its_change():
    t, current, edges = power_record(lambda t: -20e-6 * (1 + t / t[-1]))
    _, change = wake.mean_power(t, current, VDD, edges, 0.0, t[-1])
    assert change > 0.2


def test_mean_power_needs_two_cycles():
    t, current, edges = power_record(lambda t: np.full_like(t, -30e-6))
    with pytest.raises(ValueError, match="whole reference cycles"):
        wake.mean_power(t, current, VDD, edges, 0.0, 1.2 * T_REF)


def test_mean_power_of_a_sinking_supply_fails():
    t, current, edges = power_record(lambda t: np.full_like(t, 30e-6))
    with pytest.raises(ValueError, match="not a positive power"):
        wake.mean_power(t, current, VDD, edges, 0.0, t[-1])


# ------------------------------------------------------------------------------
# Held point
# ------------------------------------------------------------------------------

def ring(band, vcoarse):
    """Bands 6% apart, 10 GHz at band 0 and vcmid, 1.2 of the frequency a volt."""
    return 10e9 / 1.06 ** band * (1 + 1.2 * (vcoarse - 0.35))


def test_held_point_takes_the_searched_band_and_meets_the_target():
    asked = []

    def frequency_at(band, vcoarse):
        asked.append((band, vcoarse))
        return ring(band, vcoarse)

    held = wake.held_point(frequency_at, 7e9, 0.35)
    assert held["band"] == 6
    assert ring(6, 0.35) >= 7e9 > ring(7, 0.35)
    assert ring(6, held["vcoarse"]) == pytest.approx(7e9, rel=1e-9)
    assert held["vcoarse"] < 0.35
    assert len(asked) == len(set(asked)) == 6


def test_held_point_steps_up_when_the_band_is_slow():
    held = wake.held_point(lambda band, vcoarse: ring(31, vcoarse), 7e9, 0.35)
    assert held["band"] == 0
    assert held["vcoarse"] > 0.35
    assert ring(31, held["vcoarse"]) == pytest.approx(7e9, rel=1e-9)


def test_held_point_fails_on_a_ring_that_slows_with_vcoarse():
    with pytest.raises(ValueError, match="does not speed up"):
        wake.held_point(lambda band, vcoarse: ring(band, 0.7 - vcoarse), 7e9, 0.35)


# ------------------------------------------------------------------------------
# Deck and harness
# ------------------------------------------------------------------------------

def test_deck_sets_every_delay_and_maps_the_vectors_msb_first(tmp_path):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("")
    deck = wake.hold_deck(str(tmp_path / "header.spice"), str(tmp_path / "cells.spice"),
                          "hold_logic.vvp", 0.349, 0.35, VDD, 4.001e-9, "hold.txt", 11e-6)
    cosim = re.search(r"^\.model ctrl d_cosim (.*)$", deck, re.M).group(1)
    assert 'simulation="ivlng"' in cosim and "delay=1.0e-11" in cosim
    adc = re.search(r"^\.model to_logic adc_bridge (.*)$", deck, re.M).group(1)
    assert "rise_delay=1.0e-12" in adc and "fall_delay=1.0e-12" in adc
    dac = re.search(r"^\.model to_analog dac_bridge (.*)$", deck, re.M).group(1)
    assert "t_rise=6.0e-11" in dac and "t_fall=6.0e-11" in dac
    reference = re.search(r"^\.model ref_edges dac_bridge (.*)$", deck, re.M).group(1)
    assert "t_rise=3.0e-11" in reference and "t_fall=3.0e-11" in reference
    assert re.search(r"^aref +\[o31\] \[u_ref\] ref_edges$", deck, re.M)
    instance = re.search(r"^actrl \[(.*?)\] \[(.*?)\] ctrl$", deck, re.M)
    assert instance.group(1).split() == ["d_slip", "d_div", "d_ref"]
    outputs = instance.group(2).split()
    assert outputs[0] == "o31" and outputs[-1] == "o0" and len(outputs) == 32
    assert "v(xip.vcoarse)=0.349000" in deck and "v(xip.vfine)=0.350000" in deck
    bridged = re.search(r"^adac \[(.*?)\] \[(.*?)\]", deck, re.M)
    pins = dict(zip(bridged.group(2).split(), bridged.group(1).split()))
    assert pins["u_ring_en"] == "o22" and pins["u_div_rst"] == "o23"
    assert pins["u_pfd_en"] == "o19" and pins["handed"] == "o29" and pins["request"] == "o0"


def test_deck_takes_large_steps_only_in_standby(tmp_path):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("")
    deck = wake.hold_deck(str(tmp_path / "header.spice"), str(tmp_path / "cells.spice"),
                          "hold_logic.vvp", 0.349, 0.35, VDD, 4e-9, "hold.txt", 11e-6,
                          wake_edges=15.5)
    # no largest step on the .tran line, so the first step is the largest
    assert re.search(r"^\.tran 3\.000e-12 1\.100000e-05 0 uic$", deck, re.M)
    control = deck[deck.index(".control"):].splitlines()
    saved = len(re.search(r"^\.save (.*)$", deck, re.M).group(1).split())
    assert control.index("alter vsel dc = 1") < control.index("set nostepsizelimit")
    assert control.index("set nostepsizelimit") > control.index("stop when time > $&quiet")
    assert control.index("unset nostepsizelimit") > control.index("stop when time > $&wake_pause")
    assert control.index("unset nostepsizelimit") < control.index("stop when v(request) < 0.5")
    assert [line for line in control if line.startswith("delete")] == [
        f"delete {saved + number}" for number in range(1, wake.PAUSES)]
    assert sum(line == "resume" for line in control) + 1 == wake.PAUSES
    assert f"request_rise + {(wake.HOLD_CYCLES - 2) * 4e-9:.6e}" in deck
    assert "6.200000e-08" in deck


def test_harness_builds_for_a_band(tmp_path):
    image = wake.build_harness(str(tmp_path), 5, 4e-9)
    assert os.path.isfile(image)
    with pytest.raises(ValueError, match="outside"):
        wake.build_harness(str(tmp_path), 32, 4e-9)
    with pytest.raises(ValueError, match="outside"):
        wake.build_harness(str(tmp_path), 5, 4e-9, ratio=29)
    with pytest.raises(ValueError, match="within 10%"):
        wake.build_harness(str(tmp_path), 5, 4.5e-9)


# ------------------------------------------------------------------------------
# Locked range and its ends
# ------------------------------------------------------------------------------

def test_locked_range_known_answer():
    low, high = wake.locked_range(0.35, 1.25, 0.06)
    assert low == pytest.approx(0.35 - np.log(1.06 + 1 / 64) / 1.25)
    assert high == pytest.approx(0.35 - np.log(1 - 1 / 64) / 1.25)
    assert low == pytest.approx(0.2917, abs=1e-4) and high == pytest.approx(0.3626, abs=1e-4)


@pytest.mark.parametrize("share, step", [(-1.25, 0.06), (1.25, 0.0), (float("nan"), 0.06)])
def test_locked_range_of_a_bad_gain_or_step_fails(share, step):
    with pytest.raises(ValueError):
        wake.locked_range(0.35, share, step)


def test_nearest_lock_takes_the_band_and_ratio_closest_to_each_end():
    bands = {5: 7.3e9, 6: 6.9e9}
    share = 1.25
    for goal in (0.29, 0.37):
        band, ratio, vcoarse = wake.nearest_lock(goal, bands, 0.35, share)
        every = [0.35 + np.log(n * 250e6 / f) / share for f in bands.values() for n in range(16, 29)]
        every = [v for v in every if 0.2 <= v <= 0.5]
        assert abs(vcoarse - goal) == pytest.approx(min(abs(v - goal) for v in every))
        assert vcoarse == pytest.approx(0.35 + np.log(ratio * 250e6 / bands[band]) / share)


def test_nearest_lock_outside_the_coarse_range_fails():
    with pytest.raises(ValueError, match="no band and ratio"):
        wake.nearest_lock(0.3, {0: 30e9}, 0.35, 1.25)


def test_locked_ends_put_each_lock_on_its_ratio():
    asked = []

    def frequency_at(band, vcoarse):
        asked.append((band, vcoarse))
        return ring(band, vcoarse)

    held = wake.held_point(frequency_at, 7e9, 0.35)
    ends = wake.locked_ends(held, frequency_at, 0.35)
    low, high = ends["range"]
    assert ends["step"] == pytest.approx(0.06, rel=1e-6)
    assert low < 0.35 < high
    names = [end["name"] for end in ends["ends"]]
    assert names == ["low", "high"]
    for end in ends["ends"]:
        assert end["f_hz"] == pytest.approx(ring(end["band"], end["vcoarse"]))
        assert end["ref_period"] == pytest.approx(end["ratio"] / end["f_hz"])
        assert end["ref_period"] == pytest.approx(4e-9, rel=0.005)
    assert ends["ends"][0]["vcoarse"] < ends["ends"][1]["vcoarse"]


# ------------------------------------------------------------------------------
# Entry record
# ------------------------------------------------------------------------------

def entry_record(**options):
    wave = record(stop_edge=ENTRY_EDGE + 6, **options)
    wave["v(xip.xfilter.zero)"] = np.full_like(wave["time"], 0.347)
    return wave


def test_entry_record_gives_the_held_nodes_at_its_end():
    wave = entry_record(f_before=6.9e9)
    found = figures(wave, mode="entry")
    assert found["entry_f_ghz"] == pytest.approx(6.9, abs=1e-4)
    assert found["end_xip_vcoarse_v"] == pytest.approx(wave["v(xip.vcoarse)"][-1], abs=1e-9)
    assert found["end_xip_vcoarse_v"] < 0.349 - 1e-5
    assert found["end_xip_vfine_v"] == pytest.approx(0.35, abs=1e-6)
    assert found["end_xip_xfilter_zero_v"] == pytest.approx(0.347, abs=1e-6)
    assert "standby_uw" not in found


def test_entry_record_without_the_zero_node_fails():
    wave = entry_record()
    del wave["v(xip.xfilter.zero)"]
    assert "no column v(xip.xfilter.zero)" in failure(wave, mode="entry")


def test_entry_record_with_a_drifting_lock_fails():
    assert "drifts" in failure(entry_record(lock_chirp=0.01), mode="entry")
