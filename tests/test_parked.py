# ==============================================================================
# test_parked.py : wake from the parked logic, records, deck and harness
# ==============================================================================

import os
import re

import numpy as np
import pytest

from ermis import measure, parked, wake

VDD = 0.7
CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")

T_REF = 4e-9
REF_FIRST = 0.53e-9
EDGE = 20e-12
STEP = 2e-12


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


def record(error=30e-12, correction=2e-3, ring_hz=7.0035e9, ring_edge=3, release_edge=13,
           pfd_edge=None, lone=None, valid=1.0, states=(0, 6, 4), ring_early=False,
           chirp=0.0, vfine_slope=0.0, stop_edge=15.25):
    """A wake record as the bench reads it. The buffered reference rises at REF_FIRST
    and every T_REF after, ring_en follows edge ring_edge, and the divider, PFD and pumps
    follow edge release_edge. The divider's first edge comes error after the next
    reference edge, each edge gives its PFD pulse 50 ps later, both reset 25 ps after the
    later of the two, and vfine moves by correction across the pair."""
    t_stop = REF_FIRST + stop_edge * T_REF
    t = np.arange(0.0, t_stop, STEP)
    delay = 23e-12
    wave = {"time": t}

    # Harness and logic
    handed = 0.1e-9
    wave["v(handed)"] = step_at(t, handed, 0.0, 1.0)
    wave["v(valid)"] = step_at(t, handed, 0.0, valid)
    wake_at, track_at = ref_edge(2) + delay, ref_edge(release_edge) + delay
    codes = list(states)
    moments = [wake_at, track_at] if len(codes) == 3 else \
        list(np.linspace(wake_at, track_at, len(codes) - 1))
    for bit in range(4):
        level = np.full_like(t, float(codes[0] >> bit & 1))
        for moment, code in zip(moments, codes[1:]):
            level = np.where(t >= moment, float(code >> bit & 1), level)
        wave[f"v(state{bit})"] = level
    wave["v(lock)"] = np.zeros_like(t)
    wave["v(bias_en)"] = step_at(t, wake_at, 0.0, VDD)

    # Reference
    count = int(stop_edge) + 2
    wave["v(xip.ref)"] = square(t, [ref_edge(k) for k in range(count)],
                                [ref_edge(k) + T_REF / 2 for k in range(count)])

    # Ring
    t_enable = ref_edge(ring_edge) + delay
    wave["v(ring_en)"] = step_at(t, t_enable, 0.0, VDD)
    start = t_enable + 0.25e-9
    rises, moment, period = [], start, 1.0 / ring_hz
    while moment < t_stop:
        rises.append(moment)
        grown = 1.0 + chirp * (moment - start) / (t_stop - start)
        moment += period / grown
    if ring_early:
        rises = [ref_edge(1) + 0.3e-9] + rises
    wave["v(xip.clk)"] = square(t, rises, [rise + period / 2 for rise in rises])

    # Release
    t_release = ref_edge(release_edge) + delay
    t_pfd = t_release if pfd_edge is None else ref_edge(pfd_edge) + delay
    wave["v(div_rst)"] = step_at(t, t_release, VDD, 0.0)
    wave["v(pfd_en)"] = step_at(t, t_pfd, 0.0, VDD)
    wave["v(pump_en)"] = step_at(t, t_release, 0.0, VDD)

    # Divider and PFD
    first_ref = ref_edge(release_edge + 1)
    div_rises = [first_ref + error + k * T_REF for k in range(3)]
    div_rises = [rise for rise in div_rises if rise < t_stop]
    up_rises = [edge + 50e-12 for edge in [ref_edge(k) for k in range(release_edge + 1, count)]]
    dn_rises = [rise + 50e-12 for rise in div_rises]
    resets = [max(up, dn) + 25e-12 for up, dn in zip(up_rises, dn_rises)]
    up_rises, dn_rises = up_rises[:len(resets)], dn_rises[:len(resets)]
    if lone == "dn":
        div_rises = [t_release + 0.1e-9] + div_rises
        dn_rises = [t_release + 0.15e-9] + dn_rises
        resets_dn = [first_ref + 75e-12] + resets
    else:
        resets_dn = resets
    if lone == "up":
        up_rises = [t_release + 0.05e-9] + up_rises
        resets_up = [t_release + 0.3e-9] + resets
    else:
        resets_up = resets
    wave["v(xip.div)"] = square(t, div_rises, [rise + T_REF / 2 for rise in div_rises])
    wave["v(xip.up)"] = square(t, up_rises, resets_up)
    wave["v(xip.dn)"] = square(t, dn_rises, resets_dn)

    # Tuning nodes
    vfine = np.full_like(t, 0.35)
    if resets:
        pair_start, pair_end = min(up_rises[0], dn_rises[0]), resets[0]
        vfine = np.interp(t, [0.0, pair_start, pair_end, t[-1] + 1.0],
                          [0.35, 0.35, 0.35 + correction, 0.35 + correction])
    wave["v(xip.vfine)"] = vfine + vfine_slope * (t - t[0])
    wave["v(xip.vcoarse)"] = np.full_like(t, 0.349)
    return wave


def failure(wave):
    with pytest.raises(ValueError) as raised:
        parked.figures(wave, VDD)
    return raised.value.args[0]


# ------------------------------------------------------------------------------
# Wake figures
# ------------------------------------------------------------------------------

def test_known_wake_gives_its_figures():
    found = parked.figures(record(), VDD)
    assert found["wake_valid"] == 1
    assert found["wake_states"] == "PARKED-WAKE-TRACK"
    assert found["ring_en_ns"] == pytest.approx((ref_edge(3) + 23e-12) * 1e9, abs=1e-3)
    assert found["ring_start_ns"] == pytest.approx(found["ring_en_ns"] + 0.25, abs=1e-3)
    assert found["release_cycles"] == 10
    assert found["release_edge_ns"] == pytest.approx(ref_edge(13) * 1e9, abs=1e-3)
    assert found["first_ref_ns"] == pytest.approx(ref_edge(14) * 1e9, abs=1e-3)
    assert found["first_error_ps"] == pytest.approx(30.0, abs=0.05)
    assert found["first_correction_mv"] == pytest.approx(2.0, abs=0.01)
    assert found["pfd_start_ns"] == pytest.approx(4.05, abs=1e-3)
    assert found["expected_sign"] == found["correction_sign"] == 1
    assert found["correction_agrees"] == 1
    assert found["wake_frequency_error_pct"] == pytest.approx(0.05, abs=0.002)


def test_leading_divider_needs_vfine_to_fall():
    found = parked.figures(record(error=-40e-12, correction=-1.5e-3, ring_hz=6.993e9), VDD)
    assert found["first_error_ps"] == pytest.approx(-40.0, abs=0.05)
    assert found["first_correction_mv"] == pytest.approx(-1.5, abs=0.01)
    assert found["pfd_start_ns"] == pytest.approx(4.01, abs=1e-3)
    assert found["expected_sign"] == found["correction_sign"] == -1
    assert found["correction_agrees"] == 1
    assert found["wake_frequency_error_pct"] == pytest.approx(-0.1, abs=0.002)


@pytest.mark.parametrize("error, correction", [(30e-12, -2e-3), (-30e-12, 2e-3)])
def test_correction_of_the_wrong_sign_fails(error, correction):
    assert "wrong sign" in failure(record(error=error, correction=correction))


@pytest.mark.parametrize("error, correction", [(30e-12, -2e-3), (-30e-12, 2e-3)])
def test_correction_of_the_wrong_sign_leaves_no_agreement(error, correction):
    with pytest.raises(ValueError) as raised:
        parked.figures(record(error=error, correction=correction), VDD)
    assert "correction_agrees" not in raised.value.args[1]


def test_error_too_small_for_a_sign_fails():
    assert "too small" in failure(record(error=1e-12))


def test_correction_too_small_fails():
    assert "less than 0.1 mV" in failure(record(correction=0.05e-3))


def test_correction_masked_by_drift_fails():
    # 0.5 mV/ns over the span of about 0.15 ns is a third of a 0.2 mV move
    assert "vfine drifts" in failure(record(correction=0.2e-3, vfine_slope=0.5e-3 / 1e-9))


@pytest.mark.parametrize("pulse", ["dn", "up"])
def test_lone_pulse_on_the_release_edge_fails(pulse):
    message = failure(record(lone=pulse))
    assert f"lone {pulse} pulse" in message


def test_lone_pulse_keeps_the_figures_found_before_it():
    with pytest.raises(ValueError) as raised:
        parked.figures(record(lone="dn"), VDD)
    found = raised.value.args[1]
    assert found["release_cycles"] == 10
    assert "first_error_ps" not in found


def test_release_nine_cycles_after_the_ring_fails():
    assert "fewer than 10" in failure(record(ring_edge=4))


def test_release_eleven_cycles_after_the_ring_passes():
    assert parked.figures(record(ring_edge=2), VDD)["release_cycles"] == 11


def test_pfd_released_on_a_later_edge_fails():
    assert "different reference edges" in failure(record(pfd_edge=14, stop_edge=16.25))


def test_ring_running_before_ring_en_fails():
    assert "before ring_en" in failure(record(ring_early=True))


def test_invalid_standby_fails():
    assert "not in a valid standby" in failure(record(valid=0.0))


def test_wake_that_reruns_the_search_fails():
    assert "BIAS" in failure(record(states=(0, 1, 2, 3, 4)))


def test_ring_still_drifting_before_the_release_fails():
    assert "period drifts" in failure(record(chirp=0.01))


def test_short_record_ends_at_the_frequency():
    found = parked.figures(record(ring_hz=6.93e9, stop_edge=13.5), VDD, short=True)
    assert found["wake_f_ghz"] == pytest.approx(6.93, abs=1e-3)
    assert "first_error_ps" not in found


def test_record_cut_before_the_first_pair_fails():
    assert "no reference or no divider edge" in failure(record(stop_edge=13.5))


def test_divider_that_never_pairs_fails():
    assert "does not pair" in failure(record(error=2.5e-9))


def test_record_without_a_column_fails():
    wave = record()
    del wave["v(pfd_en)"]
    assert "no column v(pfd_en)" in failure(wave)


def test_garbled_record_fails():
    with pytest.raises(ValueError, match="non-numeric"):
        measure.read_wrdata(os.path.join(CASES, "wake_garbled.txt"))


# ------------------------------------------------------------------------------
# Deck and harness
# ------------------------------------------------------------------------------

def test_deck_sets_every_delay_and_maps_the_vectors_msb_first(tmp_path):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("")
    deck = parked.wake_deck(str(tmp_path / "header.spice"), str(tmp_path / "cells.spice"),
                          "hold_logic.vvp", 0.349, 0.35, VDD, "wake.txt")
    cosim = re.search(r"^\.model ctrl d_cosim (.*)$", deck, re.M).group(1)
    assert 'simulation="ivlng"' in cosim and "delay=1.0e-11" in cosim
    adc = re.search(r"^\.model to_logic adc_bridge (.*)$", deck, re.M).group(1)
    assert "rise_delay=1.0e-12" in adc and "fall_delay=1.0e-12" in adc
    dac = re.search(r"^\.model to_analog dac_bridge (.*)$", deck, re.M).group(1)
    assert "t_rise=6.0e-11" in dac and "t_fall=6.0e-11" in dac
    instance = re.search(r"^actrl \[(.*?)\] \[(.*?)\] ctrl$", deck, re.M)
    assert instance.group(1).split() == ["d_slip", "d_div", "d_ref"]
    outputs = instance.group(2).split()
    assert outputs[0] == "o30" and outputs[-1] == "o0" and len(outputs) == 31
    assert "v(xip.vcoarse)=0.349000" in deck and "v(xip.vfine)=0.350000" in deck
    bridged = re.search(r"^adac \[(.*?)\] \[(.*?)\]", deck, re.M)
    pins = dict(zip(bridged.group(2).split(), bridged.group(1).split()))
    assert pins["u_ring_en"] == "o22" and pins["u_div_rst"] == "o23"
    assert pins["u_pfd_en"] == "o19" and pins["handed"] == "o29"


def test_harness_builds_for_a_band(tmp_path):
    image = parked.build_harness(str(tmp_path), 5)
    assert os.path.isfile(image)
    with pytest.raises(ValueError, match="outside"):
        parked.build_harness(str(tmp_path), 32)
