# ==============================================================================
# test_ref_loss.py : figures of the reference-loss bench
# ==============================================================================

import importlib.util
import os
import re

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = importlib.util.spec_from_file_location("ref_loss_bench", os.path.join(ROOT, "benches", "ref_loss.py"))
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

T = 4e-9
VDD = 0.7
STEP = 10e-12


# ------------------------------------------------------------------------------
# A synthetic record
# ------------------------------------------------------------------------------

def pulses(t, starts, width, edge=20e-12):
    """Pulses whose edges cross half the supply at each start and width later."""
    corners = [(-1.0, 0.0)]
    for start in sorted(starts):
        corners += [(start - edge / 2, 0.0), (start + edge / 2, VDD),
                    (start + width - edge / 2, VDD), (start + width + edge / 2, 0.0)]
    times, values = zip(*corners)
    return np.interp(t, times, values)


def stepped(t, changes, start=0):
    """A logic level that starts at start and toggles at each time in changes."""
    level = np.full_like(t, VDD * start)
    for index, moment in enumerate(sorted(changes)):
        level[t >= moment] = VDD * ((start + index + 1) % 2)
    return level


def record(gap=10, stop=15, tail=40, slow=4.1e-9, drop_rate=1e6, off_after=18e-9, held_slope=0.0,
           relock_after=30, errors=None, lock_falls=()):
    """Reference from 2 ns with gap edges missing from edge stop on, divider at slow during
    the gap, pumps off off_after the first missing edge, release four edges after the return."""
    n_edges = stop + gap + tail
    ref = 2e-9 + T * np.arange(n_edges)
    kept = np.concatenate((ref[:stop], ref[stop + gap:]))
    due, back = ref[stop], ref[stop + gap]
    release = back + 4 * T + 16e-12
    t = np.arange(0, ref[-1] + T / 2, STEP)

    # divider: 20 ps late before the stop, slow in the gap, then from the release
    before = ref[:stop] + 20e-12
    during = before[-1] + slow * np.arange(1, int((release - before[-1]) / slow))
    after_errors = np.asarray(errors if errors is not None else
                              [30e-12 * 0.7 ** k for k in range(tail - 5)])
    after = ref[stop + gap + 5:stop + gap + 5 + len(after_errors)] + after_errors
    div = np.concatenate((before, during, after))

    off = due + off_after
    vcoarse = np.full_like(t, 0.35)
    falling = (t > due) & (t <= off)
    vcoarse[falling] = 0.35 - drop_rate * (t[falling] - due)
    resting = t > off
    vcoarse[resting] = 0.35 - drop_rate * off_after + held_slope * (t[resting] - off)

    lock_on = ref[5] + 1e-12
    relock = back + relock_after * T + 1e-12
    wave = {
        "time": t,
        "v(xip.ref)": pulses(t, kept, T / 2),
        "v(xip.div)": pulses(t, div, T / 2),
        "v(xip.vcoarse)": vcoarse,
        "v(xip.vfine)": np.full_like(t, 0.35),
        "v(lock)": stepped(t, [lock_on, due + off_after - 1e-9, relock, *lock_falls]),
        "v(pfd_en)": stepped(t, [off, release], start=1),
        "v(pump_en)": stepped(t, [off, release], start=1),
        "v(coarse_en)": stepped(t, [off - 1e-9, release], start=1),
        "v(div_rst)": stepped(t, [back + T + 16e-12, release]),
        "v(gear)": stepped(t, [release]),
    }
    return wave, {"due": due, "back": back, "off": off, "release": release, "relock": relock}


# ------------------------------------------------------------------------------
# Deck and gap
# ------------------------------------------------------------------------------

def test_gate_closes_and_opens_in_the_low_half():
    card = bench.gate_source(1e-9, 61, 50)
    times = [float(value) for value in re.findall(r"([0-9.]+e[-+]\d+)", card)]
    close = 1e-9 + 60 * T + 3e-9
    assert times == pytest.approx([close, close + 100e-12, close + 50 * T, close + 50 * T + 100e-12])
    assert card.startswith("Vref_gate  ref_gate   0  pwl(0 1 ")


@pytest.mark.parametrize("first, gap", [(0, 50), (61, 0)])
def test_gate_without_a_gap_fails(first, gap):
    with pytest.raises(ValueError):
        bench.gate_source(1e-9, first, gap)


def test_gap_known_answer():
    edges = np.concatenate((2e-9 + T * np.arange(10), 2e-9 + T * np.arange(15, 20)))
    due, back, missing = bench.reference_gap(edges)
    assert due == pytest.approx(2e-9 + 10 * T)
    assert back == pytest.approx(2e-9 + 15 * T)
    assert missing == 5


@pytest.mark.parametrize("edges", [
    2e-9 + T * np.arange(20),
    2e-9 + T * np.array([0, 1, 2, 5, 6, 7, 10, 11]),
    2e-9 + T * np.array([0, 5, 6, 7]),
    [1e-9, 2e-9],
])
def test_no_gap_two_gaps_or_a_leading_gap_fail(edges):
    with pytest.raises(ValueError):
        bench.reference_gap(edges)


def test_ring_frequency_from_the_last_periods():
    edges = np.concatenate((np.arange(20) * 4e-9, 80e-9 + np.arange(1, 20) * 4.1e-9))
    assert bench.ring_frequency(edges, 200e-9) == pytest.approx(28 / 4.1e-9)
    assert bench.ring_frequency(edges, 79e-9) == pytest.approx(28 / 4e-9)
    with pytest.raises(ValueError):
        bench.ring_frequency(edges, 30e-9)


def test_first_edge_after_and_before():
    t = np.arange(0, 100e-9, STEP)
    level = stepped(t, [10e-9, 20e-9, 30e-9, 40e-9]) > VDD / 2
    assert bench.first_edge(t, level, 0, "rise") == pytest.approx(10e-9, abs=STEP)
    assert bench.first_edge(t, level, 15e-9, "rise") == pytest.approx(30e-9, abs=STEP)
    assert bench.first_edge(t, level, 15e-9, "fall") == pytest.approx(20e-9, abs=STEP)
    assert bench.first_edge(t, level, 45e-9, "rise") is None
    assert bench.first_edge(t, level, 15e-9, "rise", 25e-9) is None


# ------------------------------------------------------------------------------
# Figures of a whole record
# ------------------------------------------------------------------------------

def test_loss_figures_known_answers():
    wave, times = record()
    figures, failures = bench.loss_figures(wave, VDD, gap_cycles=10)
    assert failures == []
    assert figures["lock_at_stop"] == 1
    assert figures["pumps_off_ns"] == pytest.approx(18, abs=0.02)
    assert figures["lock_off_ns"] == pytest.approx(17, abs=0.02)
    assert figures["vcoarse_drop_mv"] == pytest.approx(18, abs=0.05)
    assert figures["vcoarse_held_mv"] == pytest.approx(0, abs=1e-9)
    assert figures["vcoarse_return_v"] == pytest.approx(0.332, abs=1e-5)
    assert figures["f_return_ghz"] == pytest.approx(28 / 4.1, rel=1e-4)
    assert figures["f_stop_ghz"] == pytest.approx(7.0, rel=1e-4)
    assert figures["release_cycles"] == 5
    assert figures["gear_at_release"] == 1
    assert figures["relock_flag_ns"] == pytest.approx(120, abs=0.02)
    assert figures["lock_falls_after"] == 0
    assert figures["first_error_ps"] == pytest.approx(30, abs=0.5)

    # 30 ps falling by 0.7 a cycle is within 10 ps from its fourth error on, the
    # first error lying six cycles after the return
    assert figures["relock_phase_ns"] == pytest.approx((5 + 4) * 4, abs=0.02)


def test_slow_pumps_and_a_drifting_coarse_node_fail():
    wave, _ = record(off_after=30e-9, held_slope=1e6)
    figures, failures = bench.loss_figures(wave, VDD, gap_cycles=10)
    assert figures["pumps_off_ns"] == pytest.approx(30, abs=0.02)
    assert any("pumps stopped" in text for text in failures)
    assert any("vcoarse moved" in text for text in failures)


def test_late_or_falling_lock_fails():
    wave, times = record(relock_after=300, tail=320)
    _, failures = bench.loss_figures(wave, VDD, gap_cycles=10)
    assert any("lock flag back" in text for text in failures)

    wave, times = record(lock_falls=(2e-9 + 52 * T, 2e-9 + 54 * T))
    _, failures = bench.loss_figures(wave, VDD, gap_cycles=10)
    assert any("fell 1 times" in text for text in failures)


def test_phase_error_still_moving_fails():
    wave, _ = record(errors=[30e-12] * 35)
    _, failures = bench.loss_figures(wave, VDD, gap_cycles=10)
    assert any("still outside" in text for text in failures)


def test_wrong_gap_or_missing_probe_fails():
    wave, _ = record()
    with pytest.raises(ValueError, match="not 50"):
        bench.loss_figures(wave, VDD, gap_cycles=50)
    del wave["v(gear)"]
    with pytest.raises(KeyError):
        bench.loss_figures(wave, VDD, gap_cycles=10)
