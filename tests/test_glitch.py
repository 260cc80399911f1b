# ==============================================================================
# test_glitch.py : glitch bench analysis on synthetic waveforms
# ==============================================================================

import importlib.util
import os

import numpy as np
import pytest

from ermis import measure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = importlib.util.spec_from_file_location("glitch", os.path.join(ROOT, "benches", "glitch.py"))
glitch = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(glitch)

VDD = 0.7
PERIOD = 142.86e-12
STEP = 0.5e-12
EDGE = 10e-12


# ------------------------------------------------------------------------------
# Synthetic waveforms
# ------------------------------------------------------------------------------

def trapezoid(t, starts, widths, edge=EDGE, height=VDD):
    """Sum of trapezoidal pulses, each timed from the start of its rise."""
    v = np.zeros_like(t)
    for start, width in zip(starts, widths):
        rise = np.clip((t - start) / edge, 0, 1)
        fall = np.clip((t - start - width) / edge, 0, 1)
        v += height * (rise - fall)
    return v


def record(pulses=8, extra=()):
    """Clock, enable and a clean gated output, plus any extra (start, width, height) pulses."""
    t = np.arange(0, (pulses + 4) * PERIOD, STEP)
    starts = np.arange(pulses + 4) * PERIOD
    clock = trapezoid(t, starts, [PERIOD / 2 - EDGE] * len(starts))
    enable = trapezoid(t, [0.5 * PERIOD], [pulses * PERIOD])
    out_starts = starts[2:pulses + 2] + 20e-12
    out = trapezoid(t, out_starts, [PERIOD / 2 - EDGE] * len(out_starts))
    for start, width, height in extra:
        out += trapezoid(t, [start], [width], edge=2e-12, height=height)
    return {"time": t, "v(clock)": clock, "v(en)": enable, "v(out)": out}


def write_wrdata(path, data):
    names = list(data)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(data[name] for name in names)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


# ------------------------------------------------------------------------------
# Runt count
# ------------------------------------------------------------------------------

def test_clean_train_has_no_runts(tmp_path):
    path = tmp_path / "clean.txt"
    write_wrdata(path, record())
    result = glitch.analyse(measure.read_wrdata(str(path)), VDD, 0.0)
    assert result["runt_pulses"] == 0
    assert result["enable_toggles"] == 2
    assert result["output_bursts"] == 1


@pytest.mark.parametrize("width, runts", [(18e-12, 1), (40e-12, 0)])
def test_pulse_width_threshold(width, runts):
    # The threshold is 40 percent of the half period, 28.6 ps here.
    result = glitch.analyse(record(extra=[(11 * PERIOD, width, VDD)]), VDD, 0.0)
    assert result["runt_pulses"] == runts


def test_low_pulse_is_one_runt():
    result = glitch.analyse(record(extra=[(11 * PERIOD, 40e-12, 0.5 * VDD)]), VDD, 0.0)
    assert result["runt_pulses"] == 1


def test_runts_before_count_start_are_ignored():
    data = record(extra=[(0.1 * PERIOD, 10e-12, VDD)])
    assert glitch.analyse(data, VDD, 0.0)["runt_pulses"] == 1
    assert glitch.analyse(data, VDD, 0.4 * PERIOD)["runt_pulses"] == 0


def test_empty_waveform_fails(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(ValueError):
        measure.read_wrdata(str(path))


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("time v(clock) v(en) v(out)\n0 0 0 0\n1e-12 0.1 x 0\n")
    with pytest.raises(ValueError):
        measure.read_wrdata(str(path))


def test_missing_column_fails():
    data = record()
    del data["v(out)"]
    with pytest.raises(KeyError):
        glitch.analyse(data, VDD, 0.0)


# ------------------------------------------------------------------------------
# Enable placement and coverage
# ------------------------------------------------------------------------------

def test_offsets_keep_their_sign():
    t = np.arange(0, 6 * PERIOD, STEP)
    clock = trapezoid(t, np.arange(6) * PERIOD, [PERIOD / 2 - EDGE] * 6)
    clock_mid = EDGE / 2
    enable = trapezoid(t, [2 * PERIOD + clock_mid + 7e-12 - EDGE / 2],
                       [2 * PERIOD - 12e-12])
    table = glitch.enable_offsets(t, clock, enable, VDD)
    assert table[("rise", True)][0] == pytest.approx(7.0, abs=0.05)
    assert table[("rise", False)][0] == pytest.approx(-5.0, abs=0.05)
    # The clock is high for half a period less one edge, between mid-supply crossings.
    high = PERIOD / 2 - EDGE
    assert table[("fall", True)][0] == pytest.approx(7.0 - high * 1e12, abs=0.05)


def test_full_sweep_has_unit_gap():
    assert glitch.coverage_gap_ps(np.arange(-21.0, 21.5, 1.0)) == pytest.approx(1.0)


def test_missing_offset_doubles_gap():
    offsets = np.array([x for x in np.arange(-21.0, 21.5, 1.0) if x != 3.0])
    assert glitch.coverage_gap_ps(offsets) == pytest.approx(2.0)


def test_short_sweep_leaves_end_gap():
    assert glitch.coverage_gap_ps(np.arange(-21.0, 15.5, 1.0)) == pytest.approx(5.0)


def test_enable_source_polarity():
    points = glitch.enable_source([(1e-9, True), (2e-9, False)], VDD, 3e-9)
    levels = [level for _, level in points]
    assert levels[0] == VDD
    assert levels[2] == 0.0
    assert levels[-1] == VDD
    times = [time for time, _ in points]
    assert times == sorted(times)


def test_transition_of_known_ramp():
    t = np.arange(0, 4 * PERIOD, 0.1e-12)
    v = trapezoid(t, np.arange(4) * PERIOD, [50e-12] * 4, edge=20e-12)
    assert glitch.transition_ps(t, v, VDD) == pytest.approx(12.0, abs=0.2)


# ------------------------------------------------------------------------------
# Sweep plan
# ------------------------------------------------------------------------------

def test_edge_time_extrapolates_at_settled_period():
    settled = glitch.SETTLED_CYCLES + 4
    edges = np.concatenate((np.arange(5) * 100e-12, 500e-12 + np.arange(1, settled) * 140e-12))
    assert glitch.edge_time(edges, 3) == pytest.approx(300e-12)
    assert glitch.edge_time(edges, len(edges) + 4) == pytest.approx(edges[-1] + 5 * 140e-12)


def test_plan_lands_on_recorded_edges():
    rises = np.arange(40) * PERIOD + 3e-12
    clock = {"rise": rises, "fall": rises + 0.45 * PERIOD}
    delays = {True: 8e-12, False: 6e-12}
    edges, stop = glitch.plan(clock, delays, 2.5 * PERIOD)
    sweep = len(glitch.offsets_ps())
    assert len(edges) == 2 * len(glitch.CENTRES) * sweep + 1
    assert edges[0][1] and not edges[1][1]
    assert edges[0][0] == pytest.approx(rises[3] - 21e-12 - 8e-12)
    assert edges[1][0] == pytest.approx(rises[3 + glitch.CYCLES_PER_EDGE] - 21e-12 - 6e-12)
    first_fall = 3 + 2 * sweep * glitch.CYCLES_PER_EDGE
    expected = rises[-1] + (first_fall - 39) * PERIOD + 0.45 * PERIOD - 21e-12 - 8e-12
    assert edges[2 * sweep][0] == pytest.approx(expected)
    assert stop > edges[-1][0]
