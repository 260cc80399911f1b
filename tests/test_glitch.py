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


@pytest.mark.parametrize("width, runts", [(50e-12, 1), (62e-12, 0)])
def test_pulse_width_threshold(width, runts):
    # The threshold is 80 percent of the half period, 57.1 ps here.
    result = glitch.analyse(record(extra=[(11 * PERIOD, width, VDD)]), VDD, 0.0)
    assert result["runt_pulses"] == runts


def test_low_pulse_is_one_runt():
    result = glitch.analyse(record(extra=[(11 * PERIOD, 65e-12, 0.5 * VDD)]), VDD, 0.0)
    assert result["runt_pulses"] == 1


def one_sample_runt(data, at):
    """A single sample at mid-supply in the output."""
    out = data["v(out)"].copy()
    out[np.searchsorted(data["time"], at)] = 0.5 * VDD
    return dict(data, **{"v(out)": out})


@pytest.mark.parametrize("extra, one_sample, runts", [
    ([],                                                         False, 0),
    ([(11 * PERIOD, 50e-12, VDD)],                               False, 1),
    ([(11 * PERIOD, 65e-12, 0.85 * VDD)],                        False, 1),
    ([],                                                         True,  1),
    ([(10.2 * PERIOD, 50e-12, VDD), (11 * PERIOD, 65e-12, 0.85 * VDD)], True,  3),
])
def test_runts_known_record(extra, one_sample, runts):
    # A 50 ps pulse is narrow, one to 85 % of the supply is short of swing, and
    # one sample in the gap before the gate opens is a runt of its own.
    data = record(extra=extra)
    if one_sample:
        data = one_sample_runt(data, 1.2 * PERIOD)
    result = glitch.analyse(data, VDD, 0.0)
    assert result["runt_pulses"] == runts


def test_narrowest_pulse_ratio():
    # The clean pulses are high for half a period less one edge.
    clean = glitch.analyse(record(), VDD, 0.0)
    assert clean["narrowest"] == pytest.approx((PERIOD / 2 - EDGE) / (PERIOD / 2), abs=0.01)
    narrow = glitch.analyse(record(extra=[(11 * PERIOD, 40e-12, VDD)]), VDD, 0.0)
    assert narrow["narrowest"] == pytest.approx(40e-12 / (PERIOD / 2), abs=0.01)


def test_narrow_notch_in_a_pulse_is_a_runt():
    data = record()
    t, out = data["time"], data["v(out)"].copy()
    notch = (t > 4 * PERIOD + 25e-12) & (t < 4 * PERIOD + 35e-12)
    out[notch] = 0.0
    data["v(out)"] = out
    assert glitch.analyse(data, VDD, 0.0)["runt_pulses"] == 2


def test_output_that_never_swings_fails():
    data = record()
    data["v(out)"] = np.full_like(data["time"], 0.5 * VDD)
    with pytest.raises(ValueError, match="never reaches"):
        glitch.analyse(data, VDD, 0.0)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        measure.read_wrdata(str(tmp_path / "missing.txt"))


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


def test_enable_source_points():
    edge = glitch.ENABLE_EDGE
    points = glitch.enable_source([(2e-9, False), (1e-9, True)], VDD, 3e-9)
    assert points == [(0.0, VDD),
                      (1e-9 - edge / 2, VDD), (1e-9 + edge / 2, 0.0),
                      (2e-9 - edge / 2, 0.0), (2e-9 + edge / 2, VDD),
                      (3e-9, VDD)]


def test_offsets_cover_the_sweep():
    offsets = glitch.offsets_ps()
    assert offsets[0] == -glitch.SWEEP_PS and offsets[-1] == glitch.SWEEP_PS
    assert np.all(np.diff(offsets) == glitch.STEP_PS)
    assert len(offsets) == 2 * glitch.SWEEP_PS + 1


# ------------------------------------------------------------------------------
# Clock edges
# ------------------------------------------------------------------------------

def ring_clock(cycles, first=3e-12, duty=0.45):
    t = np.arange(0, (cycles + 1) * PERIOD, STEP)
    starts = first + np.arange(cycles) * PERIOD
    return t, trapezoid(t, starts, [duty * PERIOD - EDGE] * cycles), starts + EDGE / 2


def test_clock_edges_pair_falls_after_rises():
    # The record starts high, so its first falling edge has no rise before it.
    t, clock, rises = ring_clock(glitch.SETTLED_CYCLES + 3)
    clock = np.maximum(clock, VDD * (t < 20e-12))
    edges = glitch.clock_edges(t, clock, VDD)
    assert edges["rise"] == pytest.approx(rises[1:], abs=1e-13)
    assert edges["fall"][0] > edges["rise"][0]
    assert edges["fall"] == pytest.approx(rises[1:] + 0.45 * PERIOD - EDGE, abs=1e-13)


def test_clock_edges_refuse_a_short_record():
    t, clock, _ = ring_clock(glitch.SETTLED_CYCLES + 2)
    assert len(glitch.clock_edges(t, clock, VDD)["rise"]) == glitch.SETTLED_CYCLES + 2
    t, clock, _ = ring_clock(glitch.SETTLED_CYCLES + 1)
    with pytest.raises(glitch.BenchError, match="rising edges"):
        glitch.clock_edges(t, clock, VDD)


def test_edge_time_uses_the_last_settled_cycles():
    # Periods shrink by 1 ps a cycle, so the mean of the last 16 is known.
    periods = 150e-12 - np.arange(30) * 1e-12
    edges = np.concatenate(([0.0], np.cumsum(periods)))
    settled = np.mean(periods[-glitch.SETTLED_CYCLES:])
    assert glitch.edge_time(edges, len(edges)) == pytest.approx(edges[-1] + settled)
    assert glitch.edge_time(edges, len(edges) - 1) == edges[-1]


# ------------------------------------------------------------------------------
# Bursts, transitions and offsets
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("gap, expected", [(1.4, 1), (1.6, 2)])
def test_bursts_split_on_one_and_a_half_periods(gap, expected):
    t = np.arange(0, 20 * PERIOD, STEP)
    starts = list(np.arange(3) * PERIOD) + list(2 * PERIOD + gap * PERIOD + np.arange(3) * PERIOD)
    out = trapezoid(t, starts, [PERIOD / 2 - EDGE] * 6)
    assert glitch.bursts(t, out, VDD, PERIOD) == expected


def test_bursts_of_a_silent_output():
    t = np.arange(0, 10 * PERIOD, STEP)
    assert glitch.bursts(t, np.zeros_like(t), VDD, PERIOD) == 0


@pytest.mark.parametrize("rise, fall", [(20e-12, 10e-12), (10e-12, 20e-12)])
def test_transition_takes_the_slower_edge(rise, fall):
    t = np.arange(0, 4 * PERIOD, 0.1e-12)
    v = np.zeros_like(t)
    for start in np.arange(4) * PERIOD:
        up = np.clip((t - start) / rise, 0, 1)
        down = np.clip((t - start - 60e-12) / fall, 0, 1)
        v += VDD * (up - down)
    assert glitch.transition_ps(t, v, VDD) == pytest.approx(0.6 * max(rise, fall) * 1e12, abs=0.2)


def test_transition_needs_both_edges():
    t = np.arange(0, 2 * PERIOD, 0.1e-12)
    with pytest.raises(ValueError, match="full"):
        glitch.transition_ps(t, VDD * np.clip((t - 50e-12) / 20e-12, 0, 1), VDD)


def test_offsets_of_both_enable_edges_around_both_clock_edges():
    t, clock, rises = ring_clock(8, duty=0.5)
    falls = rises + 0.5 * PERIOD - EDGE
    enable = trapezoid(t, [rises[3] - 4e-12 - EDGE / 2], [falls[5] + 9e-12 - rises[3] + 4e-12])
    table = glitch.enable_offsets(t, clock, enable, VDD)
    assert table[("rise", True)] == pytest.approx([-4.0], abs=0.05)
    assert table[("fall", False)] == pytest.approx([9.0], abs=0.05)
    assert table[("fall", True)] == pytest.approx([(rises[3] - 4e-12 - falls[3]) * 1e12], abs=0.05)
    assert table[("rise", False)] == pytest.approx([(falls[5] + 9e-12 - rises[5]) * 1e12], abs=0.05)


def test_offsets_need_a_running_clock():
    t = np.arange(0, 3 * PERIOD, STEP)
    clock = trapezoid(t, [0.2 * PERIOD, 1.2 * PERIOD], [PERIOD / 2 - EDGE] * 2)
    with pytest.raises(ValueError, match="clock has 2"):
        glitch.enable_offsets(t, clock, np.zeros_like(t), VDD)


def test_gap_ignores_offsets_outside_the_aperture():
    offsets = np.concatenate((np.arange(-20.0, 20.5, 1.0), [-30.0, 35.0]))
    assert glitch.coverage_gap_ps(offsets) == pytest.approx(1.0)
    assert glitch.coverage_gap_ps(np.arange(-17.0, 17.5, 0.5)) == pytest.approx(3.0)


# ------------------------------------------------------------------------------
# Analysis of a whole record
# ------------------------------------------------------------------------------

def test_analyse_counts_toggles_and_period():
    result = glitch.analyse(record(pulses=10), VDD, 0.0)
    assert result["period"] == pytest.approx(PERIOD, rel=1e-6)
    assert result["enable_toggles"] == 2
    assert set(result["gaps"]) == {(name, rising) for name in glitch.CENTRES
                                   for rising in (True, False)}


def test_analyse_one_sample_runt():
    data = record()
    # A spike of one sample that reaches half the supply between two pulses
    index = int(round(10.75 * PERIOD / STEP))
    data["v(out)"] = data["v(out)"].copy()
    data["v(out)"][index] = 0.5 * VDD
    assert glitch.analyse(data, VDD, 0.0)["runt_pulses"] == 1


# ------------------------------------------------------------------------------
# Band choice
# ------------------------------------------------------------------------------

class FakeBench(glitch.Bench):
    """Bands up to the given code reach the target at mid control, and every band at the top."""

    def __init__(self, fastest_reaching, high_reaches=True):
        super().__init__("", VDD, "")
        self.fastest_reaching = fastest_reaching
        self.high_reaches = high_reaches
        self.asked = []

    def reaches_target(self, band, vcoarse):
        self.asked.append((band, vcoarse))
        if vcoarse == glitch.VCOARSE_HIGH:
            return self.high_reaches
        return band <= self.fastest_reaching


@pytest.mark.parametrize("band", [0, 1, 13, 16, 30, 31])
def test_pick_band_is_the_slowest_reaching(band):
    bench = FakeBench(band)
    assert bench.pick_band() == (band, glitch.VCOARSE_MID)
    assert bench.asked[0] == (16, glitch.VCOARSE_MID)


def test_pick_band_falls_back_to_high_control():
    assert FakeBench(-1).pick_band() == (0, glitch.VCOARSE_HIGH)


class ProbeBench(glitch.Bench):
    """Probe runs that return a clock of a set frequency, or a stopped ring."""

    def __init__(self, frequency):
        super().__init__("", VDD, "")
        self.frequency = frequency

    def simulate(self, band, vcoarse, edges, stop, columns):
        self.runs += 1
        t = np.arange(0, stop, 0.5e-12)
        if self.frequency is None:
            return {"time": t, "v(clock)": np.zeros_like(t)}
        # A fast start-up burst before the counted window
        period = 1 / self.frequency
        start = glitch.RING_START + 0.8e-9
        fast = np.mod(t, period / 2) < period / 4
        slow = np.mod(t - start, period) < period / 2
        return {"time": t, "v(clock)": 0.95 * VDD * np.where(t < start, fast, slow)}


@pytest.mark.parametrize("frequency, expected", [(7.1e9, True), (6.9e9, False), (None, False)])
def test_reaches_target(frequency, expected):
    bench = ProbeBench(frequency)
    assert bool(bench.reaches_target(3, glitch.VCOARSE_MID)) is expected
    assert bool(bench.reaches_target(3, glitch.VCOARSE_MID)) is expected
    assert bench.runs == 1


# ------------------------------------------------------------------------------
# Power and edges of the last enabled window
# ------------------------------------------------------------------------------

def enabled_record():
    """40 clock cycles with the buffer current and output edges changed outside cycles 29 to 37."""
    t = np.arange(0, 40 * PERIOD, 0.1e-12)
    starts = np.arange(40) * PERIOD
    clock = trapezoid(t, starts, [PERIOD / 2 - EDGE] * 40)
    inner = (t > 28.5 * PERIOD) & (t < 37.5 * PERIOD)
    current = np.where(inner, -1e-3, -3e-3)
    out = np.zeros_like(t)
    for start in starts:
        rise = 20e-12 if 28 < start / PERIOD < 38 else 40e-12
        up = np.clip((t - start) / rise, 0, 1)
        down = np.clip((t - start - 60e-12) / 10e-12, 0, 1)
        out += VDD * (up - down)
    return {"time": t, "v(clock)": clock, "v(out)": out, "i(vbuf)": current}


def test_enabled_figures_known_window():
    power, edge = glitch.enabled_figures(enabled_record(), VDD, 40 * PERIOD, PERIOD)
    assert power == pytest.approx(0.7, rel=1e-6)
    assert edge == pytest.approx(12.0, abs=0.2)


def test_enabled_figures_need_whole_window():
    with pytest.raises(glitch.BenchError, match="too few"):
        glitch.enabled_figures(enabled_record(), VDD, 43 * PERIOD, PERIOD)


# ------------------------------------------------------------------------------
# Enable driver calibration
# ------------------------------------------------------------------------------

class CalibrationBench(glitch.Bench):
    """A probe whose enable pin follows the inverted driver input 8 ps up and 6 ps down."""

    def __init__(self, extra_toggle=False):
        super().__init__("", VDD, "")
        self.extra_toggle = extra_toggle
        self.requests = []

    def simulate(self, band, vcoarse, edges, stop, columns):
        self.requests.append((band, vcoarse, edges, stop, columns))
        t = np.arange(0, stop, 0.5e-12)
        cycles = int(stop / PERIOD)
        clock = trapezoid(t, 3e-12 + np.arange(cycles) * PERIOD, [PERIOD / 2 - EDGE] * cycles)
        points = glitch.enable_source(edges, VDD, stop)
        drive = np.interp(t, *zip(*points))
        times = [time for time, _ in edges]
        pin_edges = [(times[0] + 8e-12, times[1] + 6e-12 - times[0] - 8e-12)]
        if self.extra_toggle:
            pin_edges.append((times[1] + 100e-12, 50e-12))
        starts, widths = zip(*pin_edges)
        enable = trapezoid(t, np.array(starts) - glitch.ENABLE_EDGE / 2, widths,
                           edge=glitch.ENABLE_EDGE)
        return {"time": t, "v(clock)": clock, "v(en)": enable, "v(enable_drive)": drive}


def test_calibrate_reads_both_driver_delays():
    bench = CalibrationBench()
    clock, delays = bench.calibrate(5, 0.35)
    assert delays[True] == pytest.approx(8e-12, abs=0.1e-12)
    assert delays[False] == pytest.approx(6e-12, abs=0.1e-12)
    band, vcoarse, edges, stop, columns = bench.requests[0]
    assert (band, vcoarse) == (5, 0.35)
    assert [rising for _, rising in edges] == [True, False]
    assert stop == glitch.CALIBRATE_STOP
    assert clock["rise"][0] == pytest.approx(3e-12 + EDGE / 2, abs=0.1e-12)


def test_calibrate_refuses_extra_enable_edges():
    with pytest.raises(glitch.BenchError, match="one edge each way"):
        CalibrationBench(extra_toggle=True).calibrate(5, 0.35)


# ------------------------------------------------------------------------------
# Whole bench on a synthetic ring
# ------------------------------------------------------------------------------

RING_PERIOD = 140e-12
RING_FIRST = 0.3e-9


def ring_wave(t):
    """Clock from RING_FIRST on, its rising edge crossing mid-supply at RING_FIRST + k periods."""
    phase = np.mod(t - RING_FIRST + EDGE / 2, RING_PERIOD)
    high = RING_PERIOD / 2
    v = np.where(phase < EDGE, phase / EDGE, 1.0)
    v = np.where(phase >= high, np.maximum(0.0, 1.0 - (phase - high) / EDGE), v)
    return 0.95 * VDD * v * (t >= RING_FIRST - EDGE / 2)


class SyntheticBench:
    """Stands in for the simulator: an ideal gate passes whole clock pulses while enabled."""

    delays = {True: 8e-12, False: 6e-12}

    def __init__(self, includes, vdd, workdir, skip_toggle=False, merge=False, shift=0.0,
                 shifted_runs=1, leak=0, early_stop=False):
        self.skip_toggle = skip_toggle
        self.merge = merge
        self.shift = shift
        self.shifted_runs = shifted_runs
        self.leak = leak
        self.early_stop = early_stop
        self.runs = 0
        self.ring_requests = []
        self.steps = []
        SyntheticBench.last = self

    def pick_band(self):
        return 9, glitch.VCOARSE_MID

    def calibrate(self, band, vcoarse):
        t = np.arange(0, glitch.CALIBRATE_STOP, 0.5e-12)
        return glitch.clock_edges(t, ring_wave(t), VDD), dict(self.delays)

    def simulate(self, band, vcoarse, edges, stop, columns, ring_edges=((glitch.RING_START, True),),
                 step=None):
        self.runs += 1
        self.ring_requests.append(list(ring_edges))
        self.steps.append(step)
        t = np.arange(0, stop, 0.5e-12)
        cycle = np.floor((t - RING_FIRST + EDGE / 2) / RING_PERIOD).astype(int)
        rises = RING_FIRST + np.arange(cycle.max() + 1) * RING_PERIOD

        # The ring runs whole cycles that start while its enable is high.
        ring = sorted(ring_edges)
        if self.early_stop and len(ring) > 1:
            ring[1] = (edges[1][0] + 5 * RING_PERIOD, False)
        on = np.zeros(len(rises), dtype=bool)
        for time, rising in ring:
            on[rises >= time] = rising
        running = on[np.clip(cycle, 0, None)] & (cycle >= 0)
        clock = ring_wave(t) * running
        # A shift moves the rising enable edges only, so that the other gaps stay closed.
        shift = self.shift if self.runs <= self.shifted_runs else 0.0
        pin = [(time + self.delays[rising] + shift * rising, rising) for time, rising in edges]
        if self.skip_toggle:
            pin = pin[:5] + pin[7:]
        enable = np.zeros_like(t)
        for time, rising in pin:
            ramp = 0.95 * VDD * np.clip((t - time) / glitch.ENABLE_EDGE + 0.5, 0, 1)
            enable += ramp if rising else -ramp

        # Pulses pass when the enable is high at the rising edge that starts them.
        allowed = np.interp(rises, t, enable) > 0.5 * VDD
        for time, rising in ring[2:3] if self.leak else ():
            restart = np.searchsorted(rises, time)
            allowed[restart:restart + self.leak] = True
        if self.merge:
            step = glitch.CYCLES_PER_EDGE
            allowed[:] = allowed | np.roll(allowed, -step) | np.roll(allowed, step)
        out = clock * allowed[np.clip(cycle, 0, None)] * (cycle >= 0)
        return {"time": t, "v(clock)": clock, "v(en)": enable, "v(out)": out,
                "i(vbuf)": np.full_like(t, -1e-4)}


STANDBY_CASE = os.path.join(ROOT, "tests", "cases", "standby_sequence.log")


def recorded(workdir):
    with open(STANDBY_CASE) as handle:
        return handle.read()


def run_main(monkeypatch, capsys, tmp_path, sequence=recorded, **options):
    for name, value in (("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", "cells.spice"),
                        ("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_VDD", str(VDD))):
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(glitch, "record_sequence", sequence)
    monkeypatch.setattr(glitch, "Bench",
                        lambda includes, vdd, workdir: SyntheticBench(includes, vdd, workdir,
                                                                      **options))
    ring = os.path.join(ROOT, "spice", "ring.sp")
    try:
        glitch.main(ring)
    finally:
        out = capsys.readouterr().out
    return dict(line.split(" = ") for line in out.splitlines())


def test_main_on_a_clean_gate(monkeypatch, capsys, tmp_path):
    figures = run_main(monkeypatch, capsys, tmp_path)
    sweep = len(glitch.offsets_ps())
    planned = 2 * len(glitch.CENTRES) * sweep + 1
    assert figures["runt_pulses"] == "0"
    assert figures["enable_toggles"] == str(planned)
    assert figures["output_bursts"] == str(planned // 2 + 1)
    assert figures["sweep_runs"] == "1"
    assert float(figures["clock_ghz"]) == pytest.approx(1e-9 / RING_PERIOD, rel=1e-4)
    for name in ("rise", "fall"):
        for way in ("up", "down"):
            assert float(figures[f"gap_{name}_{way}_ps"]) == pytest.approx(1.0, abs=0.01)
    assert float(figures["power_uw"]) == pytest.approx(70.0, abs=0.05)
    # 20 to 80 % of the supply on a 10 ps edge that swings 95 % of it
    assert float(figures["edge_max_ps"]) == pytest.approx(6.0 / 0.95, abs=0.1)
    assert (figures["band"], figures["vcoarse_v"]) == ("9", "0.350")
    assert figures["sweep_runt_pulses"] == figures["standby_runt_pulses"] == "0"
    assert (figures["standby_entries"], figures["standby_exits"]) == ("1", "1")
    assert (figures["entry_ref_cycles"], figures["exit_ref_cycles"]) == ("3", "44")
    assert int(figures["closed_before_stop_cycles"]) == 3 * glitch.RATIO
    assert figures["exit_run_ref_cycles"] == str(glitch.EXIT_WAIT)
    assert int(figures["running_before_open_cycles"]) == glitch.EXIT_WAIT * glitch.RATIO
    # A 95 % swing crosses mid-supply a little late on the way up and early on the way down.
    narrowest = 1 - (1 / 0.95 - 1) * EDGE / (RING_PERIOD / 2)
    assert float(figures["narrowest_pulse_ratio"]) == pytest.approx(narrowest, abs=0.002)


def test_main_drives_the_recorded_standby(monkeypatch, capsys, tmp_path):
    run_main(monkeypatch, capsys, tmp_path)
    ring = SyntheticBench.last.ring_requests[-1]
    reference = glitch.RATIO * RING_PERIOD
    assert [rising for _, rising in ring] == [True, False, True]
    assert ring[1][0] - glitch.ENTRY_AT == pytest.approx(3 * reference)
    assert ring[2][0] - ring[1][0] == pytest.approx(glitch.STOPPED)


def test_main_steps_the_standby_run_at_a_25th_of_the_clock(monkeypatch, capsys, tmp_path):
    run_main(monkeypatch, capsys, tmp_path)
    assert SyntheticBench.last.steps == [None, RING_PERIOD / 25]


def test_simulate_refuses_a_record_that_stops_early(monkeypatch, tmp_path):
    # ngspice can give up part way and still exit 0 with a clean log.
    bench = glitch.Bench("", VDD, str(tmp_path))
    monkeypatch.setattr(glitch.spice, "run", lambda *args, **kwargs: "")
    t = np.arange(0, 0.8e-9, 1e-12)
    monkeypatch.setattr(glitch.measure, "read_wrdata",
                        lambda path: {"time": t, "v(clock)": np.zeros_like(t)})
    with pytest.raises(glitch.BenchError, match="before its stop"):
        bench.simulate(3, 0.35, [], 1e-9, ["v(clock)"])
    assert bench.simulate(3, 0.35, [], 0.8e-9, ["v(clock)"])["time"][-1] == t[-1]


def test_main_refuses_a_gate_open_on_restart(monkeypatch, capsys, tmp_path):
    with pytest.raises(glitch.BenchError, match="0 exits"):
        run_main(monkeypatch, capsys, tmp_path, leak=3)


def test_main_refuses_a_ring_stopped_with_the_gate(monkeypatch, capsys, tmp_path):
    with pytest.raises(glitch.BenchError, match="0 entries"):
        run_main(monkeypatch, capsys, tmp_path, early_stop=True)


def test_main_needs_the_recording(monkeypatch, capsys, tmp_path):
    record = glitch.record_sequence

    def missing(workdir):
        return record(workdir, str(tmp_path / "none.sv"))
    with pytest.raises(glitch.BenchError, match="no standby testbench"):
        run_main(monkeypatch, capsys, tmp_path, sequence=missing)
    assert SyntheticBench.last.runs == 0


def test_main_replans_a_sweep_that_missed(monkeypatch, capsys, tmp_path):
    # The first run lands 10 ps late, so the aperture's early end is uncovered.
    figures = run_main(monkeypatch, capsys, tmp_path, shift=10e-12)
    assert figures["sweep_runs"] == "2"
    assert float(figures["gap_rise_up_ps"]) == pytest.approx(1.0, abs=0.01)


def test_main_refuses_a_sweep_that_never_lands(monkeypatch, capsys, tmp_path):
    with pytest.raises(glitch.BenchError, match="gap"):
        run_main(monkeypatch, capsys, tmp_path, shift=10e-12, shifted_runs=5)
    assert SyntheticBench.last.runs == 2


def test_main_refuses_a_lost_toggle(monkeypatch, capsys, tmp_path):
    with pytest.raises(glitch.BenchError, match="planned"):
        run_main(monkeypatch, capsys, tmp_path, skip_toggle=True)


def test_main_refuses_merged_bursts(monkeypatch, capsys, tmp_path):
    with pytest.raises(glitch.BenchError, match="output bursts"):
        run_main(monkeypatch, capsys, tmp_path, merge=True)


def test_main_needs_signoff(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.setenv(name, "0.7")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(glitch.BenchError, match="SIGNOFF_DIR"):
        glitch.main(os.path.join(ROOT, "spice", "ring.sp"))


def test_main_needs_the_ring(monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.setenv(name, "0.7")
    with pytest.raises(glitch.BenchError, match="no ring"):
        glitch.main(str(tmp_path / "ring.sp"))


# ------------------------------------------------------------------------------
# Boundaries of the plan and the analysis
# ------------------------------------------------------------------------------

def test_plan_counts_from_the_next_rising_edge():
    # Start between a rising and a falling edge, and check the closing window.
    rises = np.arange(40) * PERIOD + 3e-12
    clock = {"rise": rises, "fall": rises + 0.45 * PERIOD}
    delays = {True: 8e-12, False: 6e-12}
    edges, stop = glitch.plan(clock, delays, 2.2 * PERIOD)
    assert edges[0][0] == pytest.approx(rises[3] - 21e-12 - 8e-12)

    closing = 3 + 2 * len(glitch.CENTRES) * len(glitch.offsets_ps()) * glitch.CYCLES_PER_EDGE
    assert edges[-1] == (pytest.approx(3e-12 + closing * PERIOD - 8e-12), True)
    assert stop == pytest.approx(3e-12 + (closing + glitch.POWER_CYCLES + 6) * PERIOD)


def test_offsets_from_three_clock_edges():
    t = np.arange(0, 4 * PERIOD, STEP)
    clock = trapezoid(t, [0.2 * PERIOD, 1.2 * PERIOD, 2.2 * PERIOD], [PERIOD / 2 - EDGE] * 3)
    enable = trapezoid(t, [1.2 * PERIOD + 3e-12], [PERIOD])
    table = glitch.enable_offsets(t, clock, enable, VDD)
    assert table[("rise", True)] == pytest.approx([3.0], abs=0.05)


def test_transition_of_a_single_pulse():
    t = np.arange(0, 2 * PERIOD, 0.1e-12)
    v = trapezoid(t, [20e-12], [50e-12], edge=20e-12)
    assert glitch.transition_ps(t, v, VDD) == pytest.approx(12.0, abs=0.2)


def test_transition_refuses_a_rise_that_stops_halfway():
    t = np.arange(0, 2 * PERIOD, 0.1e-12)
    v = trapezoid(t, [20e-12], [50e-12], edge=20e-12, height=0.5 * VDD)
    with pytest.raises(ValueError, match="no full rise"):
        glitch.transition_ps(t, v, VDD)


@pytest.mark.parametrize("slow", [0, 2])
def test_transition_finds_one_slow_edge(slow):
    t = np.arange(0, 4 * PERIOD, 0.1e-12)
    v = np.zeros_like(t)
    for index, start in enumerate(np.arange(3) * PERIOD + 10e-12):
        rise = 30e-12 if index == slow else 10e-12
        v += VDD * (np.clip((t - start) / rise, 0, 1) - np.clip((t - start - 60e-12) / 10e-12, 0, 1))
    assert glitch.transition_ps(t, v, VDD) == pytest.approx(18.0, abs=0.2)


@pytest.mark.parametrize("slow_cycle", [29, 36])
def test_enabled_figures_window_ends(slow_cycle):
    # One slow falling edge in the first or the last whole cycle of the window, and a
    # current that ramps, so that the window's two ends both count.
    data = enabled_record()
    t = data["time"]
    start = slow_cycle * PERIOD
    data["v(out)"] = data["v(out)"] + VDD * (np.clip((t - start - 60e-12) / 10e-12, 0, 1)
                                             - np.clip((t - start - 60e-12) / 30e-12, 0, 1))
    data["i(vbuf)"] = -1e-3 * (1 + (t - 29 * PERIOD) / PERIOD)
    power, edge = glitch.enabled_figures(data, VDD, 40 * PERIOD, PERIOD)
    first, last = 29 * PERIOD + EDGE / 2, 37 * PERIOD + EDGE / 2
    middle = ((first + last) / 2 - 29 * PERIOD) / PERIOD
    assert power == pytest.approx(0.7 * (1 + middle), rel=1e-6)
    assert edge == pytest.approx(18.0, abs=0.2)


def test_sweep_that_starts_late_leaves_start_gap():
    assert glitch.coverage_gap_ps(np.arange(-16.0, 21.5, 1.0)) == pytest.approx(4.0)


# ------------------------------------------------------------------------------
# Time step
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("period, step", [(140e-12, glitch.MAX_STEP), (100e-12, 2.0e-12)])
def test_main_steps_a_50th_of_the_clock_at_most(monkeypatch, capsys, tmp_path, period, step):
    monkeypatch.setitem(globals(), "RING_PERIOD", period)
    run_main(monkeypatch, capsys, tmp_path)
    assert SyntheticBench.last.step == pytest.approx(step, rel=1e-3, abs=0)


def test_deck_carries_the_step():
    text = glitch.deck("", 3, 0.35, [(0.0, VDD), (1e-9, VDD)], 1e-9, 2.345e-12, ["v(clock)"],
                       "out.txt", [(0.0, VDD), (1e-9, 0.0)])
    tran = next(line for line in text.splitlines() if line.startswith("tran")).split()
    assert float(tran[1]) == float(tran[4]) == pytest.approx(2.345e-12, rel=1e-4, abs=0)
    assert float(tran[2]) == pytest.approx(1e-9, rel=1e-4, abs=0)


# ------------------------------------------------------------------------------
# Standby sequence from the RTL
# ------------------------------------------------------------------------------

def test_recording_of_the_rtl(tmp_path):
    text = glitch.record_sequence(str(tmp_path), os.path.join(ROOT, glitch.STANDBY_TB))
    steps = glitch.standby_steps(glitch.read_sequence(text))
    # pumps off two cycles after the gate closes, the ring one cycle later
    assert steps["entry"] == 3
    assert glitch.RESTART_CYCLES <= steps["exit"] <= 60
    assert os.path.isfile(tmp_path / "standby.log")


def test_recorded_case_steps():
    steps = glitch.standby_steps(glitch.read_sequence(recorded("")))
    assert steps == {"entry": 3, "parked": 68, "exit": 44}


def edit_case(old, new):
    text = recorded("")
    assert old in text
    return text.replace(old, new)


@pytest.mark.parametrize("old, new, message", [
    ("done 4686", "", "did not finish"),
    ("edge ring_en 1 4635\n", "", "no exit"),
    ("edge out_en 1 4679\n", "", "no exit"),
    ("edge ring_en 0 4567\n", "", "no entry"),
    ("edge out_en 0 4564\n", "", "no entry"),
    ("edge ring_en 0 4567", "edge ring_en 0 4564", "ring stops at cycle 4564"),
    ("edge out_en 1 4679", "edge out_en 1 4635", "gate opens at cycle 4635"),
    ("edge out_en 1 468\n", "", "no entry"),
    ("edge ring_en 1 53\n", "", "no gate opening"),
    ("edge ring_en 0 4567", "edge ring_en 0 45x7", "unreadable"),
    ("edge ring_en 0 4567", "edge ring_en 2 4567", "unreadable"),
    ("done 4686", "timeout out_en 1 after 1000 cycles", "timeout"),
])
def test_broken_recording_fails(old, new, message):
    with pytest.raises(glitch.BenchError, match=message):
        glitch.standby_steps(glitch.read_sequence(edit_case(old, new)))


def test_empty_recording_fails():
    with pytest.raises(glitch.BenchError, match="did not finish"):
        glitch.read_sequence("")


def test_recording_needs_its_testbench(tmp_path):
    with pytest.raises(glitch.BenchError, match="no standby testbench"):
        glitch.record_sequence(str(tmp_path), str(tmp_path / "none.sv"))


def test_standby_plan_keeps_the_ring_cycles():
    period = 150e-12
    enable, ring, stop = glitch.standby_plan({"entry": 3, "parked": 68, "exit": 44}, period)
    reference = glitch.RATIO * period
    assert [rising for _, rising in enable] == [True, False, True]
    assert [rising for _, rising in ring] == [True, False, True]
    assert ring[1][0] - enable[1][0] == pytest.approx(3 * reference)
    assert ring[2][0] - ring[1][0] == pytest.approx(glitch.STOPPED)
    assert enable[2][0] - ring[2][0] == pytest.approx(glitch.EXIT_WAIT * reference)
    assert stop - enable[2][0] == pytest.approx(glitch.TAIL_CYCLES * period)


def test_standby_plan_keeps_a_short_exit():
    period = 150e-12
    enable, ring, _ = glitch.standby_plan({"entry": 3, "parked": 68, "exit": 2}, period)
    assert enable[2][0] - ring[2][0] == pytest.approx(2 * glitch.RATIO * period)


# ------------------------------------------------------------------------------
# Standby analysis
# ------------------------------------------------------------------------------

def standby_record(closed=84, parked=10, running=300, after=16, before=10, late_pulse=None):
    """Gated clock: pulses, the gate closed for some cycles, a stop, a restart and pulses again."""
    t = np.arange(0, (before + closed + parked + running + after + 4) * PERIOD, STEP)
    run_first = before + closed
    restart = run_first + parked
    cycles = [k for k in range(run_first)] + [k for k in range(restart, restart + running + after)]
    starts = np.array(cycles) * PERIOD
    clock = trapezoid(t, starts, [PERIOD / 2 - EDGE] * len(starts))
    passed = [k for k in cycles if k < before or k >= restart + running]
    if late_pulse is not None:
        passed.append(late_pulse)
    out_starts = np.array(passed) * PERIOD + 20e-12
    out = trapezoid(t, out_starts, [PERIOD / 2 - EDGE] * len(out_starts))
    return t, clock, out


def test_standby_events_known():
    t, clock, out = standby_record()
    events = glitch.standby_events(t, clock, out, VDD, PERIOD)
    assert (events["stops"], events["entries"], events["exits"]) == (1, 1, 1)
    assert events["quiet_before"] == [84]
    # The rising edge that launches the first pulse after the restart counts.
    assert events["quiet_after"] == [301]


@pytest.mark.parametrize("options, entries, exits", [
    ({"closed": 20}, 0, 1),
    ({"running": 80}, 1, 0),
    ({"after": 8}, 1, 0),
    ({"late_pulse": 103}, 0, 0),
])
def test_standby_events_refused(options, entries, exits):
    # A gate closed too late, a restart too short, too few pulses after it, a pulse while stopped
    t, clock, out = standby_record(**options)
    events = glitch.standby_events(t, clock, out, VDD, PERIOD)
    assert events["stops"] == 1
    assert (events["entries"], events["exits"]) == (entries, exits)


def test_standby_events_need_a_clock():
    t = np.arange(0, 10 * PERIOD, STEP)
    with pytest.raises(ValueError, match="rising edges"):
        glitch.standby_events(t, np.zeros_like(t), np.zeros_like(t), VDD, PERIOD)


# ------------------------------------------------------------------------------
# Standby testbench on the RTL as it stands
# ------------------------------------------------------------------------------

def test_standby_testbench_builds_and_runs_on_the_rtl(tmp_path):
    steps = glitch.standby_steps(glitch.read_sequence(glitch.record_sequence(str(tmp_path))))
    assert steps == {"entry": 3, "parked": 68, "exit": 44}
