# ==============================================================================
# test_measure.py : known-answer tests of the waveform measures
# ==============================================================================

import math
import os
import subprocess
import sys

import numpy as np
import pytest

from ermis import measure

CASES = os.path.join(os.path.dirname(__file__), "cases")
SUPPLY_CLOCK = os.path.join(CASES, "supply_clock.txt")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

VDD = 0.7
F_REF = 250e6


# ------------------------------------------------------------------------------
# Signal makers
# ------------------------------------------------------------------------------

def uneven_time(stop, step, seed=1):
    """Time points with jittered spacing, as an adaptive simulator gives."""
    generator = np.random.default_rng(seed)
    steps = step * generator.uniform(0.5, 1.5, int(stop / step * 1.2))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= stop]


def clock(t, frequency, delay=0.0, rise=10e-12, duty=0.5):
    """Trapezoidal clock from 0 to VDD with linear edges."""
    period = 1.0 / frequency
    phase = np.mod(t - delay, period)
    high = duty * period
    v = np.where(phase < rise, phase / rise, 1.0)
    v = np.where(phase >= high, np.maximum(0.0, 1.0 - (phase - high) / rise), v)
    return VDD * v


def write_wrdata(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.8e}" for value in row) + "\n")


# ------------------------------------------------------------------------------
# read_wrdata
# ------------------------------------------------------------------------------

def test_read_wrdata_ngspice_file():
    data = measure.read_wrdata(SUPPLY_CLOCK)
    assert list(data) == ["time", "v(out)", "i(vsupply)"]
    assert len(data["time"]) == len(data["v(out)"]) > 100
    assert data["time"][0] == 0.0
    assert data["i(vsupply)"][0] == pytest.approx(-0.7e-3)


@pytest.mark.parametrize("text, reason", [
    ("",                                        "empty"),
    ("\n \n",                                   "empty"),
    ("time v(out)\n",                           "no data"),
    ("time v(out)\n0 0.1\n1e-12 high\n",        "non-numeric"),
    ("time v(out)\n0 0.1\n1e-12\n",             "fields"),
    ("time v(out)\n0 0.1 0.2\n",                "fields"),
    ("v(out) time\n0 0.1\n",                    "not 'time'"),
    ("time v(out)\n0 nan\n",                    "non-finite"),
    ("time v(out)\n1e-12 0.1\n0 0.2\n",         "monotonic"),
])
def test_read_wrdata_garbled(tmp_path, text, reason):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match=reason):
        measure.read_wrdata(str(path))


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        measure.read_wrdata(str(tmp_path / "absent.txt"))


# ------------------------------------------------------------------------------
# crossings and frequency
# ------------------------------------------------------------------------------

def test_crossings_sine_edges():
    frequency = 5e9
    delay = 37e-12
    t = uneven_time(2e-9, 0.5e-12)
    v = 0.35 + 0.3 * np.sin(2 * np.pi * frequency * (t - delay))
    rises = measure.crossings(t, v, 0.35, "rise")
    falls = measure.crossings(t, v, 0.35, "fall")
    assert len(rises) == 10 and len(falls) == 10
    assert rises == pytest.approx(delay + np.arange(10) / frequency, abs=1e-14)
    assert falls == pytest.approx(delay + (np.arange(10) + 0.5) / frequency, abs=1e-14)


def test_crossings_interpolate():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 0.0, 0.5])
    assert measure.crossings(t, v, 0.25, "rise") == pytest.approx([0.25, 2.5])
    assert measure.crossings(t, v, 0.25, "fall") == pytest.approx([1.75])


def test_crossings_bad_edge():
    with pytest.raises(ValueError):
        measure.crossings([0, 1], [0, 1], 0.5, "both")


def test_frequency_square():
    t = uneven_time(3e-9, 1e-12)
    v = clock(t, 5.3e9, delay=37e-12)
    assert measure.frequency(t, v, VDD / 2) == pytest.approx(5.3e9, rel=1e-6)


def test_frequency_skips_start():
    # Two slow cycles at 2 GHz, then 4 GHz from 1 ns on
    t = uneven_time(3e-9, 0.5e-12)
    v = np.where(t < 1e-9, clock(t, 2e9), clock(t, 4e9))
    assert measure.frequency(t, v, VDD / 2, skip_cycles=2) == pytest.approx(4e9, rel=1e-6)
    assert measure.frequency(t, v, VDD / 2, skip_cycles=0) < 3.9e9


def test_frequency_too_few_periods():
    t = uneven_time(1.1e-9, 1e-12)
    v = clock(t, 4e9, delay=0.1e-9)
    with pytest.raises(ValueError, match="periods"):
        measure.frequency(t, v, VDD / 2, skip_cycles=2)
    with pytest.raises(ValueError):
        measure.frequency(t, np.zeros_like(t), VDD / 2)


def test_frequency_ngspice_file():
    data = measure.read_wrdata(SUPPLY_CLOCK)
    assert measure.frequency(data["time"], data["v(out)"], VDD / 2) == pytest.approx(1e9, rel=1e-6)


# ------------------------------------------------------------------------------
# phase_errors and worst_abs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("offset", [30e-12, -45e-12, 1.2e-9, -1.2e-9])
def test_phase_errors_constant(offset):
    t = uneven_time(60e-9, 2e-12)
    ref = clock(t, F_REF, delay=2e-9)
    div = clock(t, F_REF, delay=2e-9 + offset)
    errors = measure.phase_errors(t, ref, div, VDD / 2)
    assert len(errors) >= 13
    assert errors == pytest.approx(np.full(len(errors), offset), abs=1e-14)


def test_phase_errors_through_zero():
    # The divider edge moves from 100 ps early to 100 ps late, one step a cycle.
    period = 1 / F_REF
    count = 21
    ref_edges = 1e-9 + np.arange(count) * period
    div_edges = ref_edges + np.linspace(-100e-12, 100e-12, count)
    t = np.arange(0, ref_edges[-1] + 2e-9, 1e-12)
    ref = sum(VDD * np.clip((t - edge) / 10e-12, 0, 1) * (t < edge + period / 2) for edge in ref_edges)
    div = sum(VDD * np.clip((t - edge) / 10e-12, 0, 1) * (t < edge + period / 2) for edge in div_edges)
    errors = measure.phase_errors(t, ref, div, VDD / 2)
    assert errors == pytest.approx(div_edges - ref_edges, abs=1e-14)


@pytest.mark.parametrize("ratio", [1.1, 0.9])
def test_phase_errors_one_to_one(ratio):
    # A divider off frequency slips cycles, and no edge may serve twice.
    t = uneven_time(100e-9, 2e-12)
    ref = clock(t, F_REF, delay=1e-9)
    div = clock(t, ratio * F_REF, delay=1e-9)
    ref_times, errors = measure.phase_errors(t, ref, div, VDD / 2, times=True)
    div_times = ref_times + errors
    assert len(errors) >= 20
    assert np.all(np.diff(ref_times) > 0)
    assert np.all(np.diff(div_times) > 0)
    assert np.all(np.abs(errors) <= 0.5 / min(ratio, 1) / F_REF + 1e-12)
    assert errors[0] == pytest.approx(0, abs=1e-14)
    assert np.sign(errors[1]) == (-1 if ratio > 1 else 1)
    assert np.min(errors) < -1.5e-9 and np.max(errors) > 1.5e-9


def test_phase_errors_partner_outside_record():
    # The divider lags by 30 ps and runs one cycle before the reference starts,
    # and the record ends before the divider answers the last reference edge.
    t = uneven_time(37.02e-9, 2e-12)
    ref = clock(t, F_REF, delay=1e-9) * (t > 4e-9)
    div = clock(t, F_REF, delay=1e-9 + 30e-12)
    ref_times, errors = measure.phase_errors(t, ref, div, VDD / 2, times=True)
    assert errors == pytest.approx(np.full(len(errors), 30e-12), abs=1e-14)
    assert ref_times[0] == pytest.approx(5.005e-9, abs=1e-14)
    assert len(errors) == len(measure.crossings(t, ref, VDD / 2)) - 1 == 8


def test_phase_errors_too_few_edges():
    t = uneven_time(20e-9, 2e-12)
    ref = clock(t, F_REF, delay=1e-9)
    with pytest.raises(ValueError, match="divider"):
        measure.phase_errors(t, ref, np.zeros_like(t), VDD / 2)
    with pytest.raises(ValueError, match="reference"):
        measure.phase_errors(t, np.zeros_like(t), ref, VDD / 2)


def test_worst_abs_orders():
    assert measure.worst_abs([9.0, -5.0, 1.0, 3.0], last=3) == 5.0
    assert measure.worst_abs([9.0, 3.0, 1.0, -5.0], last=3) == 5.0
    assert measure.worst_abs([9.0, -1.0, 4.0, 2.0], last=3) == 4.0
    assert measure.worst_abs(np.arange(30.0) * -1, last=20) == 29.0


def test_worst_abs_too_few():
    with pytest.raises(ValueError, match="need at least 20"):
        measure.worst_abs(np.ones(19))


# ------------------------------------------------------------------------------
# spur_dbc
# ------------------------------------------------------------------------------

def control_voltage(t, amplitude):
    """Control node with a start-up swing, drift, a harmonic and a ripple at F_REF."""
    settling = 0.2 * np.exp(-t / 10e-9) * np.cos(2 * np.pi * 40e6 * t)
    drift = 0.35 + 1e5 * t
    harmonic = 3 * amplitude * np.sin(2 * np.pi * 2 * F_REF * t + 0.3)
    return drift + settling + harmonic + amplitude * np.sin(2 * np.pi * F_REF * t + 1.1)


@pytest.mark.parametrize("amplitude", [1e-3, 2e-3, 50e-6])
def test_spur_known_ripple(amplitude):
    kv = 0.7e9
    t = uneven_time(200e-9, 2e-12)
    expected = 20 * math.log10(kv * amplitude / (2 * F_REF))
    spur = measure.spur_dbc(t, control_voltage(t, amplitude), F_REF, kv)
    assert spur == pytest.approx(expected, abs=0.1)


def test_spur_pulse_ripple():
    # Rectangular kicks of 30 ps and 2 mV a reference period have a fundamental
    # of (2 h / pi) sin(pi w / T).
    kv, height, width = 0.7e9, 2e-3, 30e-12
    t = uneven_time(100e-9, 1e-12)
    phase = np.mod(t - 0.3e-9, 1 / F_REF)
    v = 0.35 + height * np.clip(np.minimum(phase, width + 1e-12 - phase) / 1e-12, 0, 1)
    amplitude = 2 * height / np.pi * np.sin(np.pi * width * F_REF)
    expected = 20 * math.log10(kv * amplitude / (2 * F_REF))
    assert measure.spur_dbc(t, v, F_REF, kv) == pytest.approx(expected, abs=0.1)


def test_spur_doubles_with_gain():
    t = uneven_time(100e-9, 2e-12)
    v = control_voltage(t, 1e-3)
    low = measure.spur_dbc(t, v, F_REF, 0.35e9)
    high = measure.spur_dbc(t, v, F_REF, 0.70e9)
    assert high - low == pytest.approx(20 * math.log10(2), abs=0.01)


def test_spur_refuses():
    t = uneven_time(30e-9, 2e-12)
    v = control_voltage(t, 1e-3)
    with pytest.raises(ValueError, match="whole reference periods"):
        measure.spur_dbc(t, v, F_REF, 0.7e9)
    t = uneven_time(100e-9, 2e-12)
    v = control_voltage(t, 1e-3)
    with pytest.raises(ValueError, match="gain"):
        measure.spur_dbc(t, v, F_REF, 0.0)
    with pytest.raises(ValueError, match="gain"):
        measure.spur_dbc(t, v, F_REF, -0.7e9)
    with pytest.raises(ValueError, match="no component"):
        measure.spur_dbc(t, np.full_like(t, 0.35), F_REF, 0.7e9)


# ------------------------------------------------------------------------------
# power_mw
# ------------------------------------------------------------------------------

def test_power_sign_convention():
    t = np.linspace(0, 10e-9, 101)
    assert measure.power_mw(t, np.full_like(t, -1e-3), VDD, 0, 10e-9) == pytest.approx(0.7)
    assert measure.power_mw(t, np.full_like(t, 1e-3), VDD, 0, 10e-9) == pytest.approx(-0.7)


def test_power_window():
    t = np.linspace(0, 10e-9, 1001)
    current = np.where(t < 5e-9, -1e-3, -3e-3)
    assert measure.power_mw(t, current, VDD, 6e-9, 10e-9) == pytest.approx(2.1)
    assert measure.power_mw(t, current, VDD, 1e-9, 4e-9) == pytest.approx(0.7)
    assert measure.power_mw(t, current, VDD, 2.5e-9, 7.5e-9) == pytest.approx(1.4, rel=1e-3)


def test_power_bad_window():
    t = np.linspace(0, 10e-9, 11)
    current = np.full_like(t, -1e-3)
    with pytest.raises(ValueError, match="outside"):
        measure.power_mw(t, current, VDD, 5e-9, 11e-9)
    with pytest.raises(ValueError, match="not before"):
        measure.power_mw(t, current, VDD, 5e-9, 5e-9)


def test_power_ngspice_file():
    data = measure.read_wrdata(SUPPLY_CLOCK)
    power = measure.power_mw(data["time"], data["i(vsupply)"], VDD, 1e-9, 5e-9)
    assert power == pytest.approx(0.49, rel=1e-6)


# ------------------------------------------------------------------------------
# runt_pulses
# ------------------------------------------------------------------------------

def pulse_train(t, pulses):
    """Sum of trapezoidal pulses given as (start, width, height)."""
    v = np.zeros_like(t)
    for start, width, height in pulses:
        rise = np.clip((t - start) / 5e-12, 0, 1)
        fall = np.clip((t - start - width) / 5e-12, 0, 1)
        v += height * (rise - fall)
    return v


def test_runts_clean_clock():
    t = uneven_time(3e-9, 0.5e-12)
    v = clock(t, 5e9)
    assert measure.runt_pulses(t, v, VDD, 50e-12) == 0
    # Every whole pulse is 100 ps wide, so a 150 ps limit catches them all.
    assert measure.runt_pulses(t, v, VDD, 150e-12) == 2 * 15 - 1


@pytest.mark.parametrize("pulses, expected", [
    ([(0.1e-9, 100e-12, VDD), (0.3e-9, 100e-12, VDD)],                              0),
    ([(0.1e-9, 100e-12, VDD), (0.3e-9, 100e-12, 0.6 * VDD)],                        1),
    ([(0.1e-9, 100e-12, VDD), (0.3e-9, 20e-12, VDD)],                               1),
    ([(0.1e-9, 300e-12, VDD), (0.2e-9, 50e-12, -0.5 * VDD)],                        1),
    ([(0.1e-9, 300e-12, VDD), (0.2e-9, 20e-12, -VDD)],                              1),
    ([(0.1e-9, 100e-12, 0.6 * VDD), (0.3e-9, 20e-12, VDD),
      (0.5e-9, 300e-12, VDD), (0.6e-9, 50e-12, -0.5 * VDD)],                        3),
])
def test_runts_known(pulses, expected):
    t = uneven_time(1.2e-9, 0.5e-12)
    assert measure.runt_pulses(t, pulse_train(t, pulses), VDD, 50e-12) == expected


# ------------------------------------------------------------------------------
# band_figures
# ------------------------------------------------------------------------------

def band_table(step=1.05, half_span=1.1):
    rows = []
    for band in range(32):
        centre = 9e9 / step ** band
        rows.append([band, centre / half_span, centre * half_span, None])
    return rows


def test_bands_regular():
    figures = measure.band_figures(band_table())
    assert figures["f_high_ghz"] == pytest.approx(9.9)
    assert figures["f_low_ghz"] == pytest.approx(9 / 1.05 ** 31 / 1.1)
    assert figures["overlap_min_pct"] == pytest.approx((1.1 ** 2 / 1.05 - 1) * 100)
    assert figures["step_max_pct"] == pytest.approx(5.0)
    assert figures["span_min_pct"] == pytest.approx((1.1 - 1 / 1.1) * 100)


def test_bands_unordered_rows():
    rows = band_table()
    figures = measure.band_figures(rows[::-1])
    assert figures == measure.band_figures(rows)


@pytest.mark.parametrize("band", [2, 28])
def test_bands_overlap_min(band):
    # Band + 1 loses top end, so its overlap with band is the smallest.
    rows = band_table()
    low = rows[band][1]
    rows[band + 1][2] = low * 1.02
    rows[band + 1][3] = rows[band + 1][1] * 1.1
    figures = measure.band_figures(rows)
    assert figures["overlap_min_pct"] == pytest.approx(2.0)


@pytest.mark.parametrize("band", [1, 29])
def test_bands_step_max(band):
    rows = band_table()
    rows[band][3] = rows[band + 1][3] = None
    rows[band][3] = 9e9 / 1.05 ** band
    rows[band + 1][3] = rows[band][3] / 1.08
    figures = measure.band_figures(rows)
    assert figures["step_max_pct"] == pytest.approx(8.0)


@pytest.mark.parametrize("band", [0, 31])
def test_bands_span_min(band):
    rows = band_table()
    centre = 9e9 / 1.05 ** band
    rows[band][1] = centre / 1.05
    rows[band][2] = centre * 1.05
    figures = measure.band_figures(rows)
    assert figures["span_min_pct"] == pytest.approx((1.05 - 1 / 1.05) * 100)


def test_bands_refused():
    rows = band_table()
    with pytest.raises(ValueError, match="band 7 is missing"):
        measure.band_figures(rows[:7] + rows[8:])

    rows = band_table()
    rows[5], rows[6] = rows[6], rows[5]
    rows[5][0], rows[6][0] = 5, 6
    with pytest.raises(ValueError, match="band 6 is not slower"):
        measure.band_figures(rows)

    rows = band_table()
    rows[12][2] = rows[12][1]
    with pytest.raises(ValueError, match="band 12 high end"):
        measure.band_figures(rows)

    rows = band_table()
    rows.append(list(rows[3]))
    with pytest.raises(ValueError, match="band 3 appears twice"):
        measure.band_figures(rows)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def run_cli(*arguments):
    return subprocess.run([sys.executable, "-m", "ermis.measure", *arguments],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def test_cli_frequency():
    result = run_cli("frequency", SUPPLY_CLOCK, "--signal", "v(out)", "--level", "0.35")
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == "frequency_hz"
    assert float(value) == pytest.approx(1e9, rel=1e-5)


def test_cli_runts(tmp_path, capsys):
    t = uneven_time(1.2e-9, 0.5e-12)
    v = pulse_train(t, [(0.1e-9, 100e-12, 0.6 * VDD), (0.3e-9, 20e-12, VDD)])
    path = tmp_path / "runts.txt"
    write_wrdata(path, {"time": t, "v(clk_out)": v})
    status = measure.main(["runts", str(path), "--vdd", "0.7", "--min-width", "50e-12"])
    assert status == 0
    assert capsys.readouterr().out == "runt_pulses = 2\n"


def test_cli_other_figures(capsys):
    assert measure.main(["power", SUPPLY_CLOCK, "--signal", "i(vsupply)", "--vdd", "0.7",
                         "--start", "1e-9", "--stop", "5e-9"]) == 0
    assert capsys.readouterr().out == "power_mw = 0.49\n"


@pytest.mark.parametrize("text", [None, "", "time v(out)\n", "time v(out)\n0 0\n1e-12 x\n"])
def test_cli_bad_input(tmp_path, text):
    path = tmp_path / "input.txt"
    if text is not None:
        path.write_text(text)
    for command in (["frequency", str(path), "--level", "0.35"],
                    ["runts", str(path), "--vdd", "0.7", "--min-width", "50e-12"]):
        result = run_cli(*command)
        assert result.returncode == 1
        assert result.stdout == ""
        assert len(result.stderr.strip().splitlines()) == 1


def test_cli_missing_column(capsys):
    assert measure.main(["frequency", SUPPLY_CLOCK, "--signal", "v(in)", "--level", "0.35"]) != 0
    assert "no column 'v(in)'" in capsys.readouterr().err
    assert measure.main(["frequency", SUPPLY_CLOCK, "--level", "0.35"]) != 0


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def png_size(path):
    with open(path, "rb") as handle:
        header = handle.read(24)
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return int.from_bytes(header[16:20], "big"), int.from_bytes(header[20:24], "big")


def test_plots_smoke(tmp_path):
    pytest.importorskip("matplotlib", reason="matplotlib is not installed in this environment")
    from ermis import plots

    table = tmp_path / "tuning.csv"
    lines = ["band,vcoarse,vfine,f_hz"]
    for band in range(4):
        for vcoarse in (0.2, 0.35, 0.5):
            for vfine in (0.25, 0.35, 0.45):
                lines.append(f"{band},{vcoarse},{vfine},{(6 + 4 * vcoarse + vfine - band) * 1e9}")
    table.write_text("\n".join(lines) + "\n")
    tuning = tmp_path / "tuning.png"
    plots.tuning_curves(str(table), str(tuning))

    t = np.linspace(0, 300e-9, 76)
    lock = tmp_path / "lock.png"
    plots.lock_transient(t, 100e-12 * np.exp(-t / 50e-9), 0.35 + 0.01 * (1 - np.exp(-t / 100e-9)),
                         0.35 + 0.05 * np.exp(-t / 30e-9), str(lock))

    for path in (tuning, lock):
        width, height = png_size(path)
        assert width <= 640 and height <= 400
        assert path.stat().st_size < 60_000

    table.write_text("band,vcoarse,f_hz\n0,0.2,6e9\n")
    with pytest.raises(ValueError, match="vfine"):
        plots.tuning_curves(str(table), str(tmp_path / "bad.png"))


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

def test_settle_time_of_an_exponential():
    t = np.linspace(0, 1e-6, 20001)
    v = 0.35 * (1 - np.exp(-t / 50e-9))
    expected = 50e-9 * np.log(0.35 / 0.02)
    assert measure.settle_time(t, v, 0.02) == pytest.approx(expected, rel=2e-3)


def test_settle_time_from_above_and_below_agree():
    t = np.linspace(0, 1e-6, 20001)
    rising = 0.35 - 0.3 * np.exp(-t / 80e-9)
    falling = 0.35 + 0.3 * np.exp(-t / 40e-9)
    assert measure.settle_time(t, rising, 0.02) > measure.settle_time(t, falling, 0.02)
    assert measure.settle_time(t, falling, 0.02) == pytest.approx(40e-9 * np.log(15), rel=2e-3)


@pytest.mark.parametrize("v, tolerance", [
    (np.linspace(0, 1, 11), 0.01),
    (np.zeros(11), 0.0),
])
def test_settle_time_rejects_unsettled_or_bad_input(v, tolerance):
    with pytest.raises(ValueError):
        measure.settle_time(np.linspace(0, 1e-6, 11), v, tolerance)


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

def test_read_wrdata_repeated_name(tmp_path):
    path = tmp_path / "twice.txt"
    path.write_text("time v(out) v(out)\n0 0.1 0.2\n")
    with pytest.raises(ValueError, match="repeated"):
        measure.read_wrdata(str(path))


def test_read_wrdata_keeps_a_repeated_time(tmp_path):
    # ngspice writes a breakpoint twice when a source corner falls on it
    path = tmp_path / "repeat.txt"
    path.write_text("TIME v(out)\n0 0.1\n1e-12 0.2\n1e-12 0.3\n2e-12 0.4\n")
    data = measure.read_wrdata(str(path))
    assert list(data) == ["TIME", "v(out)"]
    assert data["v(out)"] == pytest.approx([0.1, 0.2, 0.3, 0.4])


@pytest.mark.parametrize("t, v", [
    (np.zeros((2, 3)), np.zeros((2, 3))),
    (np.arange(4.0), np.arange(3.0)),
    (np.array([0.0]), np.array([1.0])),
])
def test_measures_refuse_bad_arrays(t, v):
    with pytest.raises(ValueError):
        measure.crossings(t, v, 0.5)
    with pytest.raises(ValueError):
        measure.settle_time(t, v, 0.1)


# ------------------------------------------------------------------------------
# Edges at the level itself
# ------------------------------------------------------------------------------

def test_crossings_touch_is_one_edge_each_way():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 0.5, 0.0, 0.0])
    assert measure.crossings(t, v, 0.5, "rise") == pytest.approx([1.0])
    assert measure.crossings(t, v, 0.5, "fall") == pytest.approx([1.0 + 1e-300], abs=1e-12)


def test_crossings_default_edge_is_rise():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([1.0, 0.0, 1.0])
    assert measure.crossings(t, v, 0.25) == pytest.approx([1.25])


def test_frequency_takes_exactly_three_periods():
    t = np.arange(0, 1.1e-9, 0.5e-12)
    v = clock(t, 5e9, delay=50e-12)
    assert len(measure.crossings(t, v, VDD / 2)) == 6
    assert measure.frequency(t, v, VDD / 2, skip_cycles=2) == pytest.approx(5e9, rel=1e-6)
    with pytest.raises(ValueError, match="only 2 whole periods"):
        measure.frequency(t, v, VDD / 2, skip_cycles=3)


def test_frequency_default_skips_two_cycles():
    # The first two periods are short, and the rest run at 4 GHz.
    edges = np.concatenate(([0.1e-9, 0.2e-9], 0.3e-9 + np.arange(6) * 0.25e-9))
    t = np.arange(0, 2.0e-9, 0.25e-12)
    v = sum(VDD * ((t >= edge) & (t < edge + 50e-12)) for edge in edges)
    assert measure.frequency(t, v, VDD / 2) == pytest.approx(4e9, rel=1e-4)


def test_worst_abs_refuses_no_window():
    with pytest.raises(ValueError, match="at least 1"):
        measure.worst_abs([1.0, 2.0], last=0)
    assert measure.worst_abs([-3.0, 2.0], last=1) == 2.0


# ------------------------------------------------------------------------------
# Spur edge cases
# ------------------------------------------------------------------------------

def test_spur_takes_exactly_four_periods():
    # Ten periods, so the settled half holds exactly five, and a later start holds four.
    t = np.linspace(0, 10 / F_REF, 20001)
    v = 0.35 + 1e-3 * np.cos(2 * np.pi * F_REF * t)
    expected = 20 * math.log10(0.7e9 * 1e-3 / (2 * F_REF))
    assert measure.spur_dbc(t, v, F_REF, 0.7e9) == pytest.approx(expected, abs=0.05)
    assert measure.spur_dbc(t, v, F_REF, 0.7e9, settle_fraction=0.6) == pytest.approx(expected, abs=0.05)
    with pytest.raises(ValueError, match="holds 3 whole"):
        measure.spur_dbc(t, v, F_REF, 0.7e9, settle_fraction=0.65)


def test_spur_skips_the_unsettled_start():
    # A large ripple in the first half must not reach the figure.
    t = uneven_time(200e-9, 2e-12)
    amplitude = np.where(t < 100e-9, 20e-3, 1e-3)
    v = 0.35 + amplitude * np.sin(2 * np.pi * F_REF * t)
    expected = 20 * math.log10(0.7e9 * 1e-3 / (2 * F_REF))
    assert measure.spur_dbc(t, v, F_REF, 0.7e9) == pytest.approx(expected, abs=0.1)
    assert measure.spur_dbc(t, v, F_REF, 0.7e9, settle_fraction=0.25) > expected + 3


def test_spur_at_another_reference():
    t = uneven_time(200e-9, 2e-12)
    v = 0.35 + 1e-3 * np.sin(2 * np.pi * 100e6 * t) + 5e-3 * np.sin(2 * np.pi * F_REF * t)
    expected = 20 * math.log10(0.7e9 * 1e-3 / (2 * 100e6))
    assert measure.spur_dbc(t, v, 100e6, 0.7e9) == pytest.approx(expected, abs=0.1)


@pytest.mark.parametrize("amplitude, accepted", [(1.5e-9, True), (0.7e-9, False)])
def test_spur_floor_is_one_nanovolt(amplitude, accepted):
    t = np.linspace(0, 40 / F_REF, 40001)
    v = 0.35 + amplitude * np.sin(2 * np.pi * F_REF * t)
    if accepted:
        expected = 20 * math.log10(0.7e9 * amplitude / (2 * F_REF))
        assert measure.spur_dbc(t, v, F_REF, 0.7e9) == pytest.approx(expected, abs=0.1)
    else:
        with pytest.raises(ValueError, match="no component"):
            measure.spur_dbc(t, v, F_REF, 0.7e9)


@pytest.mark.parametrize("f_ref, fraction", [(0.0, 0.5), (-F_REF, 0.5), (F_REF, 1.0), (F_REF, -0.1)])
def test_ripple_refuses_bad_settings(f_ref, fraction):
    t = uneven_time(100e-9, 2e-12)
    with pytest.raises(ValueError):
        measure.ripple_amplitude(t, control_voltage(t, 1e-3), f_ref, fraction)


def test_ripple_from_the_record_start():
    t = np.linspace(0, 8 / F_REF, 8001)
    v = 0.35 + 2e-3 * np.cos(2 * np.pi * F_REF * t)
    assert measure.ripple_amplitude(t, v, F_REF, 0.0) == pytest.approx(2e-3, rel=1e-3)


# ------------------------------------------------------------------------------
# Runt edge cases
# ------------------------------------------------------------------------------

def test_runt_of_one_sample():
    t = np.arange(0, 1e-9, 1e-12)
    v = pulse_train(t, [(0.1e-9, 100e-12, VDD), (0.5e-9, 100e-12, VDD)])
    assert measure.runt_pulses(t, v, VDD, 50e-12) == 0
    v[350] = 0.5 * VDD
    assert measure.runt_pulses(t, v, VDD, 50e-12) == 1
    v[150] = 0.5 * VDD
    assert measure.runt_pulses(t, v, VDD, 50e-12) == 2


@pytest.mark.parametrize("height, runts", [(0.85, 1), (0.95, 0)])
def test_runt_high_threshold(height, runts):
    t = uneven_time(1.2e-9, 0.5e-12)
    v = pulse_train(t, [(0.1e-9, 100e-12, VDD), (0.4e-9, 100e-12, height * VDD),
                        (0.7e-9, 100e-12, VDD)])
    assert measure.runt_pulses(t, v, VDD, 50e-12) == runts


@pytest.mark.parametrize("depth, runts", [(0.85, 1), (0.95, 0)])
def test_runt_low_threshold(depth, runts):
    # A dip from high that stops above 0.1 VDD is a runt, one that passes it is a pulse.
    t = uneven_time(1.2e-9, 0.5e-12)
    v = pulse_train(t, [(0.1e-9, 800e-12, VDD), (0.4e-9, 100e-12, -depth * VDD)])
    assert measure.runt_pulses(t, v, VDD, 50e-12) == runts


def test_runt_widths_use_mid_supply():
    # A slow 0 to VDD ramp over 100 ps, high for 60 ps at the top: 160 ps wide at VDD/2
    t = np.arange(0, 1e-9, 0.5e-12)
    up = np.clip((t - 0.2e-9) / 100e-12, 0, 1)
    down = np.clip((t - 0.36e-9) / 100e-12, 0, 1)
    v = VDD * (up - down)
    assert measure.runt_pulses(t, v, VDD, 159e-12) == 0
    assert measure.runt_pulses(t, v, VDD, 161e-12) == 1


def test_pulse_widths_known():
    # 100 ps high, then 200 ps low, then 60 ps high, on 5 ps edges timed at mid-supply
    t = uneven_time(1.0e-9, 0.5e-12)
    v = pulse_train(t, [(0.1e-9, 100e-12, VDD), (0.4e-9, 60e-12, VDD), (0.6e-9, 100e-12, 0.5 * VDD)])
    widths, short, ends = measure.pulse_widths(t, v, VDD)
    assert widths == pytest.approx([100e-12, 200e-12, 60e-12], abs=0.5e-12)
    assert short == 1
    assert ends == (0.0, 0.0)


@pytest.mark.parametrize("start, runts", [(0.2e-9, 1), (0.97e-9, 0)])
def test_runt_stuck_between_thresholds_at_the_end(start, runts):
    # A record that ends on a rise halted at mid-supply, held for 0.8 ns or 30 ps
    t = np.arange(0, 1.0e-9, 1e-12)
    v = pulse_train(t, [(0.05e-9, 100e-12, VDD), (start, 1e-9, 0.5 * VDD)])
    assert measure.runt_pulses(t, v, VDD, 50e-12) == runts


def test_runt_stuck_between_thresholds_at_the_start():
    t = np.arange(0, 1.0e-9, 1e-12)
    v = np.where(t < 0.3e-9, 0.5 * VDD, 0.0)
    v = v + pulse_train(t, [(0.4e-9, 400e-12, VDD)])
    assert measure.runt_pulses(t, v, VDD, 50e-12) == 1
    assert measure.runt_pulses(t, v, VDD, 350e-12) == 0


def test_runts_of_a_signal_that_never_settles():
    t = np.linspace(0, 1e-9, 101)
    with pytest.raises(ValueError, match="never reaches"):
        measure.runt_pulses(t, np.full_like(t, 0.5 * VDD), VDD, 50e-12)


@pytest.mark.parametrize("width", [0.0, -50e-12])
def test_runt_width_must_be_positive(width):
    t = np.linspace(0, 1e-9, 101)
    with pytest.raises(ValueError, match="positive"):
        measure.runt_pulses(t, np.zeros_like(t), VDD, width)


def test_runt_thresholds_refused():
    t = np.linspace(0, 1e-9, 11)
    for low, high in ((0.8, 0.2), (0.0, 0.8), (0.2, 1.0), (0.5, 0.5)):
        with pytest.raises(ValueError):
            measure.runt_pulses(t, np.zeros_like(t), VDD, 50e-12, low, high)


# ------------------------------------------------------------------------------
# Band table edge cases
# ------------------------------------------------------------------------------

def test_bands_ends_not_at_the_end_bands():
    # Band 30 reaches lower than band 31, and band 1 higher than band 0.
    rows = band_table()
    rows[30][1] = rows[31][1] * 0.98
    rows[1][2] = rows[0][2] * 1.01
    figures = measure.band_figures(rows)
    assert figures["f_low_ghz"] == pytest.approx(rows[30][1] / 1e9)
    assert figures["f_high_ghz"] == pytest.approx(rows[1][2] / 1e9)


def test_bands_given_middle_is_used():
    rows = band_table()
    for row in rows:
        row[3] = math.sqrt(row[1] * row[2]) * 1.001
    rows[10][3] = rows[11][3] * 1.09
    assert measure.band_figures(rows)["step_max_pct"] == pytest.approx(9.0)


def test_bands_fewer_bands():
    rows = band_table()[:8]
    figures = measure.band_figures(rows, bands=8)
    assert figures["f_low_ghz"] == pytest.approx(9 / 1.05 ** 7 / 1.1)


@pytest.mark.parametrize("change, reason", [
    ((5, 3, None), "not slower"),
    ((5, 1, -1.0), "invalid frequency"),
    ((5, 1, 0.0), "invalid frequency"),
    ((5, 2, float("nan")), "invalid frequency"),
    ((5, 1, float("inf")), "invalid frequency"),
    ((5, 3, -1.0), "invalid middle"),
    ((5, 3, 0.0), "invalid middle"),
    ((5, 3, float("nan")), "invalid middle"),
    ((5, 0, 32), "outside"),
    ((5, 0, -1), "outside"),
])
def test_bands_refused_values(change, reason):
    rows = band_table()
    band, field, value = change
    if reason == "not slower":
        rows[band][3] = math.sqrt(rows[band - 1][1] * rows[band - 1][2])
    else:
        rows[band][field] = value
    with pytest.raises(ValueError, match=reason):
        measure.band_figures(rows)


def test_bands_row_of_three_refused():
    rows = band_table()
    rows[4] = rows[4][:3]
    with pytest.raises(ValueError, match="four fields"):
        measure.band_figures(rows)


# ------------------------------------------------------------------------------
# Command line, remaining figures
# ------------------------------------------------------------------------------

def test_cli_phase(tmp_path, capsys):
    # 25 cycles: the first at 80 ps, then 14 at -30 ps and 10 at 20 ps
    t = uneven_time(100e-9, 2e-12)
    ref = clock(t, F_REF, delay=1e-9)
    delay = np.where(t < 4e-9, 80e-12, np.where(t < 60e-9, -30e-12, 20e-12))
    div = clock(t - delay, F_REF, delay=1e-9)
    path = tmp_path / "phase.txt"
    write_wrdata(path, {"time": t, "v(ref)": ref, "v(div)": div})
    arguments = ["phase", str(path), "--ref", "v(ref)", "--div", "v(div)", "--level", "0.35"]
    for extra, expected in (([], 30), (["--last", "8"], 20), (["--last", "25"], 80)):
        assert measure.main(arguments + extra) == 0
        name, value = capsys.readouterr().out.split(" = ")
        assert name == "phase_error_ps"
        assert float(value) == pytest.approx(expected, abs=0.01)


def test_cli_spur(tmp_path, capsys):
    t = uneven_time(120e-9, 5e-12)
    path = tmp_path / "spur.txt"
    write_wrdata(path, {"time": t, "v(vfine)": control_voltage(t, 1e-3)})
    assert measure.main(["spur", str(path), "--kv", "0.7e9"]) == 0
    value = float(capsys.readouterr().out.split(" = ")[1])
    assert value == pytest.approx(20 * math.log10(0.7e9 * 1e-3 / (2 * F_REF)), abs=0.1)
    assert measure.main(["spur", str(path), "--kv", "0.7e9", "--f-ref", "125e6"]) == 0
    assert float(capsys.readouterr().out.split(" = ")[1]) < value - 20
    assert measure.main(["spur", str(path), "--kv", "0.7e9", "--settle", "0.8"]) == 0


def test_cli_frequency_skip(tmp_path, capsys):
    edges = np.concatenate(([0.1e-9, 0.2e-9], 0.3e-9 + np.arange(6) * 0.25e-9))
    t = np.arange(0, 2.0e-9, 0.25e-12)
    v = sum(VDD * ((t >= edge) & (t < edge + 50e-12)) for edge in edges)
    path = tmp_path / "clock.txt"
    write_wrdata(path, {"time": t, "v(clk)": v})
    assert measure.main(["frequency", str(path), "--level", "0.35"]) == 0
    assert float(capsys.readouterr().out.split(" = ")[1]) == pytest.approx(4e9, rel=1e-4)
    assert measure.main(["frequency", str(path), "--level", "0.35", "--skip", "0"]) == 0
    assert float(capsys.readouterr().out.split(" = ")[1]) > 4.2e9


# ------------------------------------------------------------------------------
# Further known answers
# ------------------------------------------------------------------------------

def test_read_wrdata_one_step_back(tmp_path):
    path = tmp_path / "back.txt"
    path.write_text("time v(out)\n0 0.1\n2e-12 0.2\n1e-12 0.3\n3e-12 0.4\n")
    with pytest.raises(ValueError, match="monotonic"):
        measure.read_wrdata(str(path))


def test_two_samples_are_enough():
    assert measure.crossings([0.0, 1.0], [0.0, 1.0], 0.25) == pytest.approx([0.25])
    assert measure.settle_time([0.0, 1.0], [0.5, 0.5], 0.1) == 0.0


def test_frequency_from_rising_edges_only():
    # Rising edges every 250 ps, the last pulse three times as wide as the others
    edges = 0.1e-9 + np.arange(8) * 0.25e-9
    widths = [50e-12] * 7 + [150e-12]
    t = np.arange(0, 2.3e-9, 0.25e-12)
    v = sum(VDD * ((t >= edge) & (t < edge + width)) for edge, width in zip(edges, widths))
    assert measure.frequency(t, v, VDD / 2) == pytest.approx(4e9, rel=1e-3)


def square(t, edges, width):
    return sum(np.where((t >= edge) & (t < edge + width), 1.0, 0.0) for edge in edges)


def phase_record(ref_edges, div_edges, stop):
    """Unit-step waveforms on an integer time grid, each edge crossing half a step before its time."""
    t = np.arange(0.0, stop + 1.0)
    return t, square(t, ref_edges, 1.0), square(t, div_edges, 1.0)


def test_phase_errors_exactly_two_edges():
    t, ref, div = phase_record([10, 50], [13, 52], 80)
    assert measure.phase_errors(t, ref, div, 0.5) == pytest.approx([3.0, 2.0])
    t, ref, div = phase_record([10], [13, 52], 80)
    with pytest.raises(ValueError, match="reference has 1"):
        measure.phase_errors(t, ref, div, 0.5)
    t, ref, div = phase_record([10, 50], [13], 80)
    with pytest.raises(ValueError, match="divider has 1"):
        measure.phase_errors(t, ref, div, 0.5)


def test_phase_errors_last_divider_edge_is_nearer():
    # Two divider edges before the last reference edge, the later one nearer
    t, ref, div = phase_record([2, 42, 82], [5, 45, 72, 81], 100)
    times, errors = measure.phase_errors(t, ref, div, 0.5, times=True)
    assert errors == pytest.approx([3.0, 3.0, -1.0])
    assert times == pytest.approx([1.5, 41.5, 81.5])


def test_phase_errors_last_reference_edge_is_nearer():
    t, ref, div = phase_record([2, 42, 72, 81], [5, 45, 82], 100)
    times, errors = measure.phase_errors(t, ref, div, 0.5, times=True)
    assert errors == pytest.approx([3.0, 3.0, 1.0])
    assert times == pytest.approx([1.5, 41.5, 80.5])


@pytest.mark.parametrize("ref_edges, div_edges, expected", [
    ([2, 42, 82], [2, 38, 46, 82], [0.0, -4.0, 0.0]),
    ([2, 38, 46, 82], [2, 42, 82], [0.0, 4.0, 0.0]),
])
def test_phase_errors_tie_pairs_the_earlier_edge(ref_edges, div_edges, expected):
    # An edge exactly halfway between two edges of the other signal pairs with the first.
    t, ref, div = phase_record(ref_edges, div_edges, 100)
    assert measure.phase_errors(t, ref, div, 0.5) == pytest.approx(expected)


def test_settle_time_of_a_ramp():
    # Linear, so the interpolation is exact: within 0.25 of 0 from 7.5 s on
    t = 1.0 + np.arange(0.0, 21.0)
    v = np.where(t < 11.0, (11.0 - t) / 10.0, 0.0)
    assert measure.settle_time(t, v, 0.25) == pytest.approx(8.5)
    assert measure.settle_time(t, -v, 0.25) == pytest.approx(8.5)
    assert measure.settle_time(t, v + 2.0, 0.25, target=2.1) == pytest.approx(7.5)


def test_settle_time_inside_from_the_start():
    t = 5.0 + np.arange(11.0)
    assert measure.settle_time(t, 0.3 + 0.01 * np.sin(t), 0.02) == 5.0


@pytest.mark.parametrize("corner, accepted", [(17.0, True), (19.0, True), (19.5, False)])
def test_settle_time_last_tenth(corner, accepted):
    # Record from 1 s to 21 s: the last tenth starts at 19 s.
    t = 1.0 + np.arange(0.0, 20.5, 0.5)
    v = np.where(t < corner, 1.0, 0.0)
    if accepted:
        assert measure.settle_time(t, v, 0.5) == pytest.approx(corner - 0.25)
    else:
        with pytest.raises(ValueError, match="last tenth"):
            measure.settle_time(t, v, 0.5)


@pytest.mark.parametrize("target", [0.3, float("nan")])
def test_settle_time_refuses_an_end_off_target(target):
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(ValueError):
        measure.settle_time(t, np.zeros_like(t), 0.1, target=target)


def test_worst_abs_exactly_last():
    assert measure.worst_abs(np.arange(20.0), last=20) == 19.0


def test_power_window_before_the_record():
    t = np.linspace(1e-9, 10e-9, 11)
    with pytest.raises(ValueError, match="outside"):
        measure.power_mw(t, np.full_like(t, -1e-3), VDD, 0.5e-9, 5e-9)
    assert measure.power_mw(t, np.full_like(t, -1e-3), VDD, 1e-9, 10e-9) == pytest.approx(0.7)


def test_settle_time_to_a_drifting_end():
    # Falls from 1 to 0 over 10 s, then creeps up to 0.05 by 20 s: 0.25 from the end value at 7 s
    t = np.arange(0.0, 21.0)
    v = np.where(t < 10.0, 1.0 - t / 10.0, (t - 10.0) * 0.005)
    assert measure.settle_time(t, v, 0.25) == pytest.approx(7.0)


def test_settle_time_refuses_a_last_sample_off_target():
    t = np.arange(0.0, 21.0)
    v = np.zeros_like(t)
    v[-1] = 0.5
    with pytest.raises(ValueError, match="ends"):
        measure.settle_time(t, v, 0.25, target=0.0)


def test_ripple_default_skips_the_first_half():
    t = uneven_time(200e-9, 2e-12)
    amplitude = np.where(t < 100e-9, 20e-3, 1e-3)
    v = 0.35 + amplitude * np.sin(2 * np.pi * F_REF * t)
    assert measure.ripple_amplitude(t, v, F_REF) == pytest.approx(1e-3, rel=0.02)


def test_spur_of_a_record_that_starts_late():
    # Ten periods from 1 us, so that the settled half holds exactly five
    t = 1e-6 + np.linspace(0, 10 / F_REF, 20001)
    v = 0.35 + 1e-3 * np.cos(2 * np.pi * F_REF * t)
    assert measure.ripple_amplitude(t, v, F_REF, 0.6) == pytest.approx(1e-3, rel=1e-3)
    with pytest.raises(ValueError, match="holds 3 whole"):
        measure.ripple_amplitude(t, v, F_REF, 0.65)


@pytest.mark.parametrize("level, runts", [(0.9, 0), (0.89, 1)])
def test_runt_reaching_exactly_the_high_threshold(level, runts):
    t = np.arange(0, 1.2e-9, 1e-12)
    v = pulse_train(t, [(0.1e-9, 100e-12, VDD), (0.4e-9, 100e-12, level * VDD),
                        (0.7e-9, 100e-12, VDD)])
    assert measure.runt_pulses(t, v, VDD, 50e-12) == runts


def test_runt_dip_to_exactly_the_low_threshold():
    # Reaching 0.1 VDD counts as a whole fall and rise, so the dip is a 40 ps low pulse.
    t = np.arange(0, 1.2e-9, 1e-12)
    v = pulse_train(t, [(0.1e-9, 800e-12, VDD)])
    dip = (t >= 0.4e-9) & (t < 0.44e-9)
    v = np.where(dip, 0.1 * VDD, v)
    assert measure.runt_pulses(t, v, VDD, 50e-12) == 1
    assert measure.runt_pulses(t, v, VDD, 30e-12) == 0


def test_runt_at_the_end_of_the_record():
    t = np.arange(0, 1.0e-9, 1e-12)
    v = pulse_train(t, [(0.1e-9, 100e-12, VDD), (0.8e-9, 100e-12, 0.5 * VDD)])
    assert measure.runt_pulses(t, v, VDD, 50e-12) == 1


def test_runt_widths_on_coarse_edges():
    # Three samples an edge, the middle one short of mid-supply on the way up
    t = np.arange(0, 16) * 10e-12
    v = VDD * np.array([0, 0, 0, 0.4, 0.9, 1, 1, 1, 1, 0.6, 0.1, 0, 0, 0, 0, 0])
    # Rising at 32 ps, falling at 92 ps: 60 ps wide
    assert measure.runt_pulses(t, v, VDD, 59e-12) == 0
    assert measure.runt_pulses(t, v, VDD, 61e-12) == 1


@pytest.mark.parametrize("arguments", [
    [],
    ["frequency", SUPPLY_CLOCK],
    ["runts", SUPPLY_CLOCK, "--vdd", "0.7"],
    ["runts", SUPPLY_CLOCK, "--min-width", "50e-12"],
    ["phase", SUPPLY_CLOCK, "--div", "v(out)", "--level", "0.35"],
    ["phase", SUPPLY_CLOCK, "--ref", "v(out)", "--level", "0.35"],
    ["phase", SUPPLY_CLOCK, "--ref", "v(out)", "--div", "v(out)"],
    ["spur", SUPPLY_CLOCK],
    ["power", SUPPLY_CLOCK, "--start", "1e-9", "--stop", "5e-9"],
    ["power", SUPPLY_CLOCK, "--vdd", "0.7", "--stop", "5e-9"],
    ["power", SUPPLY_CLOCK, "--vdd", "0.7", "--start", "1e-9"],
])
def test_cli_required_options(arguments):
    with pytest.raises(SystemExit) as exit_info:
        measure.main(arguments)
    assert exit_info.value.code == 2


def test_runt_as_the_last_excursion():
    # The record stops at the first sample back below 0.2 VDD after the runt.
    t = np.arange(0, 1.0e-9, 1e-12)
    v = pulse_train(t, [(0.1e-9, 100e-12, VDD), (0.8e-9, 50e-12, 0.5 * VDD)])
    end = np.nonzero((t > 0.85e-9) & (v <= 0.2 * VDD))[0][0] + 1
    assert measure.runt_pulses(t[:end], v[:end], VDD, 50e-12) == 1
