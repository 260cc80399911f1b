# ==============================================================================
# test_noise.py : impulse sensitivity and noise conversions
# ==============================================================================

import os
import re

import numpy as np
import pytest

from ermis import measure, noise

PERIOD = 1 / 7e9
OMEGA = 2 * np.pi / PERIOD
AMPLITUDE = 0.35
CAPACITANCE = 4e-15
QMAX = CAPACITANCE * AMPLITUDE


# ------------------------------------------------------------------------------
# Synthetic oscillators
# ------------------------------------------------------------------------------

def lc_waveform(kicks, charge, cycles=120, samples=400):
    """Harmonic oscillator voltage, kicked by charge at the given times.

    A charge q on the tank capacitor steps v by q/C and leaves the current alone,
    so the phase moves by (q/C/A)·cos(2πx), where x is the phase after the rising
    zero crossing, and Γ is cos(2πx) against qmax = C·A. The amplitude is restored
    after each kick, as an oscillator's limiting would restore it.
    """
    t = np.arange(cycles * samples) * PERIOD / samples
    v = np.empty_like(t)
    amplitude, phase, start = AMPLITUDE, -np.pi / 2, 0.0
    for kick in list(kicks) + [t[-1] + PERIOD]:
        span = (t >= start) & (t < kick)
        v[span] = amplitude * np.cos(phase + OMEGA * (t[span] - start))
        theta = phase + OMEGA * (kick - start)
        u = amplitude * np.cos(theta) + charge / CAPACITANCE
        w = amplitude * np.sin(theta)
        phase, start = np.arctan2(w, u), kick
    return t, v


def kick_schedule(count, spacing=noise.KICK_SPACING, first=5):
    return np.array([(first + index * spacing + index / count) * PERIOD for index in range(count)])


def sawtooth(x):
    return 2 * x - 1


# ------------------------------------------------------------------------------
# ISF extraction
# ------------------------------------------------------------------------------

def test_lc_tank_gives_cosine_isf():
    kicks = kick_schedule(30)
    charge = 0.01 * QMAX
    t, reference = lc_waveform([], charge)
    _, kicked = lc_waveform(kicks, charge)
    reference_edges = measure.crossings(t, reference, 0.0, "rise")
    kicked_edges = measure.crossings(t, kicked, 0.0, "rise")

    shifts = noise.kick_shifts(reference_edges, kicked_edges, kicks)
    origins = noise.kick_origins(kicked_edges, kicks, PERIOD)
    x, gamma = noise.isf_from_kicks(kicks, shifts, PERIOD, charge, QMAX, origins)

    assert len(x) == 30 and np.ptp(x) > 0.9
    assert np.max(np.abs(gamma - np.cos(2 * np.pi * x))) < 0.01
    gamma_rms, gamma_dc = noise.isf_figures(x, gamma)
    assert gamma_rms == pytest.approx(np.sqrt(0.5), rel=0.02)
    assert abs(gamma_dc) < 0.01


def test_negative_kick_flips_isf():
    kicks = kick_schedule(20)
    charge = -0.01 * QMAX
    t, reference = lc_waveform([], charge)
    _, kicked = lc_waveform(kicks, charge)
    kicked_edges = measure.crossings(t, kicked, 0.0)
    shifts = noise.kick_shifts(measure.crossings(t, reference, 0.0), kicked_edges, kicks)
    x, gamma = noise.isf_from_kicks(kicks, shifts, PERIOD, charge, QMAX,
                                    noise.kick_origins(kicked_edges, kicks, PERIOD))
    assert np.max(np.abs(gamma - np.cos(2 * np.pi * x))) < 0.01


def sawtooth_edges(kicks, charge, cycles=120):
    """Reference and kicked edge lists for a sawtooth ISF, with a common drift."""
    reference = np.cumsum(np.full(cycles, PERIOD) * (1 + 1e-4 * np.linspace(0, 1, cycles)))
    kicked = reference.copy()
    for kick in kicks:
        x = np.mod((kick - reference[reference <= kick][-1]) / PERIOD, 1.0)
        advance = sawtooth(x) * charge / QMAX / OMEGA
        kicked[reference > kick] -= advance
    return reference, kicked


def test_sawtooth_isf_from_edges():
    kicks = kick_schedule(24) + 0.3 * PERIOD
    reference, kicked = sawtooth_edges(kicks, 1e-18)
    shifts = noise.kick_shifts(reference, kicked, kicks)
    origins = noise.kick_origins(kicked, kicks, PERIOD)
    x, gamma = noise.isf_from_kicks(kicks, shifts, PERIOD, 1e-18, QMAX, origins)
    assert np.allclose(gamma, sawtooth(x), atol=2e-3)
    assert noise.isf_figures(x, gamma)[1] == pytest.approx(0.0, abs=0.05)


def test_isf_scales_with_qmax_and_charge():
    x, gamma = noise.isf_from_kicks([0.0, 0.5 * PERIOD], [1e-15, -1e-15], PERIOD, 2e-18, 4e-15)
    expected = 2 * np.pi * 1e-15 / PERIOD * 4e-15 / 2e-18
    assert gamma == pytest.approx([expected, -expected])
    assert x == pytest.approx([0.0, 0.5])


def test_dropped_edge_fails():
    kicks = kick_schedule(20)
    reference, kicked = sawtooth_edges(kicks, 1e-18)
    with pytest.raises(ValueError):
        noise.kick_shifts(reference, np.delete(kicked, 40), kicks)


def test_kick_without_settled_edges_fails():
    reference, kicked = sawtooth_edges([], 1e-18, cycles=20)
    with pytest.raises(ValueError):
        noise.kick_shifts(reference, kicked, [reference[-2]])


@pytest.mark.parametrize("times, shifts, period, charge", [
    ([0.0, 1e-12], [1e-15], PERIOD, 1e-18),
    ([0.0, 1e-12], [1e-15, np.nan], PERIOD, 1e-18),
    ([0.0, 1e-12], [1e-15, 1e-15], 0.0, 1e-18),
    ([0.0, 1e-12], [1e-15, 1e-15], PERIOD, 0.0),
])
def test_garbled_kicks_fail(times, shifts, period, charge):
    with pytest.raises(ValueError):
        noise.isf_from_kicks(times, shifts, period, charge)


def known_isf(x):
    return np.cos(2 * np.pi * x) + 0.3 * np.sin(4 * np.pi * x) + 0.1


def uneven_phases(count, seed=7):
    """count phases across one cycle, each moved by up to a third of its share."""
    jitter = np.random.default_rng(seed).uniform(-1 / 3, 1 / 3, count)
    return np.mod((np.arange(count) + 0.5 + jitter) / count + 0.37, 1.0)


def test_periodic_spline_follows_a_known_isf():
    # Through 30 uneven phases the spline holds the sine within 1e-3, where a straight
    # line between the samples misses by about 1e-2.
    x = uneven_phases(30)
    grid = np.linspace(0.0, 1.0, 1001)
    spline = noise.periodic_spline(x, known_isf(x), grid)
    assert np.max(np.abs(spline - known_isf(grid))) < 1e-3
    order = np.argsort(x)
    line = np.interp(grid, np.concatenate([x[order][-1:] - 1, x[order], x[order][:1] + 1]),
                     known_isf(np.concatenate([x[order][-1:], x[order], x[order][:1]])))
    assert np.max(np.abs(line - known_isf(grid))) > 3e-3


def test_periodic_spline_wraps_and_keeps_its_samples():
    x = uneven_phases(12)
    values = known_isf(x)
    assert noise.periodic_spline(x, values, x) == pytest.approx(values, abs=1e-12)
    assert noise.periodic_spline(x, values, x + 1.0) == pytest.approx(values, abs=1e-12)
    assert noise.periodic_spline(x, values, [0.0])[0] == pytest.approx(
        noise.periodic_spline(x, values, [1.0])[0], abs=1e-12)


def test_isf_figures_of_a_known_isf():
    x = uneven_phases(30)
    gamma_rms, gamma_dc = noise.isf_figures(x, known_isf(x))
    assert gamma_rms == pytest.approx(np.sqrt(0.5 + 0.045 + 0.01), rel=1e-3)
    assert gamma_dc == pytest.approx(0.1, abs=1e-3)


def test_periodic_spline_of_phases_outside_one_cycle():
    x = uneven_phases(30)
    grid = np.linspace(0.0, 1.0, 101)
    expected = noise.periodic_spline(x, known_isf(x), grid)
    for shift in (-1.0, 1.0, 2.0):
        assert noise.periodic_spline(x + shift, known_isf(x), grid) == pytest.approx(
            expected, abs=1e-12)


def test_periodic_spline_of_phases_from_two_cycles():
    x = uneven_phases(30)
    grid = np.linspace(0.0, 1.0, 101)
    mixed = x + np.arange(30) % 2
    assert noise.periodic_spline(mixed, known_isf(x), grid) == pytest.approx(
        noise.periodic_spline(x, known_isf(x), grid), abs=1e-12)


def test_periodic_spline_through_four_phases():
    x = np.array([0.0, 0.25, 0.5, 0.75])
    values = np.cos(2 * np.pi * x)
    assert noise.periodic_spline(x, values, [0.25])[0] == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("x, values, message", [
    ([0.1, 0.4, 0.9], [1.0, 4.0, 9.0], "four or more"),
    ([0.1, 0.4, 0.4, 0.9], [1.0, 4.0, 4.0, 9.0], "distinct"),
    ([0.1, 0.4, 0.6, 0.9], [1.0, np.nan, 4.0, 9.0], "non-finite"),
    ([0.1, np.inf, 0.6, 0.9], [1.0, 2.0, 4.0, 9.0], "non-finite"),
    ([0.1, 0.4, 0.6, 0.9], [1.0, 4.0, 9.0], "equal length"),
])
def test_garbled_spline_input_fails(x, values, message):
    with pytest.raises(ValueError, match=message):
        noise.periodic_spline(x, values, [0.5])


def test_double_kick_linearity_at_its_bound():
    noise.check_linearity(1.25, bound=0.25)
    noise.check_linearity(0.75, bound=0.25)
    with pytest.raises(ValueError, match="double kick"):
        noise.check_linearity(1.5, bound=0.25)


@pytest.mark.parametrize("ratio, passes", [(1.0, True), (0.96, True), (1.04, True),
                                           (0.9, False), (1.1, False), (0.5, False),
                                           (float("nan"), False)])
def test_double_kick_linearity_bound(ratio, passes):
    if passes:
        noise.check_linearity(ratio)
    else:
        with pytest.raises(ValueError, match="double kick"):
            noise.check_linearity(ratio)


# ------------------------------------------------------------------------------
# Phase noise from the ISF
# ------------------------------------------------------------------------------

GRID = (np.arange(256) + 0.5) / 256
F = np.array([1e4, 1e6, 1e8])


def test_white_noise_closed_form():
    gamma = np.cos(2 * np.pi * GRID) + 0.3
    white = np.full(len(GRID), 4e-24)
    s_phi = noise.phase_noise_from_isf(GRID, gamma, QMAX, F, white)
    expected = (0.5 + 0.09) * 4e-24 / (QMAX ** 2 * (2 * np.pi * F) ** 2)
    assert s_phi == pytest.approx(expected, rel=1e-6)


def test_flicker_noise_through_isf_mean():
    gamma = np.cos(2 * np.pi * GRID) + 0.3
    white = np.zeros(len(GRID))
    flicker = np.outer(np.ones(len(GRID)), 1e-18 / F)
    s_phi = noise.phase_noise_from_isf(GRID, gamma, QMAX, F, white, flicker)
    expected = 0.09 * 1e-18 / F / (QMAX ** 2 * (2 * np.pi * F) ** 2)
    assert s_phi == pytest.approx(expected, rel=1e-6)


def test_cyclostationary_noise_on_half_the_cycle():
    gamma = np.cos(2 * np.pi * GRID)
    on = (GRID < 0.25) | (GRID >= 0.75)
    white = np.where(on, 4e-24, 0.0)
    flicker = np.outer(np.where(on, 1.0, 0.0), 1e-18 / F)
    omega2 = (2 * np.pi * F) ** 2
    white_only = noise.phase_noise_from_isf(GRID, gamma, QMAX, F, white)
    both = noise.phase_noise_from_isf(GRID, gamma, QMAX, F, white, flicker)
    assert white_only == pytest.approx(0.25 * 4e-24 / (QMAX ** 2 * omega2), rel=1e-4)
    assert both - white_only == pytest.approx((1 / np.pi) ** 2 * 1e-18 / F
                                              / (QMAX ** 2 * omega2), rel=1e-3)


def test_hajimiri_thermal_example():
    # A constant-Γ node with 1e-24 A^2/Hz at 1 MHz: L = Γrms² i²/(2 qmax² Δω²).
    gamma = np.full(len(GRID), 0.5)
    s_phi = noise.phase_noise_from_isf(GRID, gamma, 1e-15, [1e6], np.full(len(GRID), 1e-24))
    level = 10 * np.log10(s_phi[0] / 2)
    assert level == pytest.approx(10 * np.log10(0.25 * 1e-24 / (2 * 1e-30 * (2 * np.pi * 1e6) ** 2)))


def test_devices_add_in_power():
    gamma = np.cos(2 * np.pi * GRID)
    one = noise.phase_noise_from_isf(GRID, gamma, QMAX, F, np.full(len(GRID), 1e-24))
    two = noise.phase_noise_from_isf(GRID, gamma, QMAX, F, np.full((2, len(GRID)), 1e-24))
    assert two == pytest.approx(2 * one)


def test_negative_density_fails():
    with pytest.raises(ValueError):
        noise.phase_noise_from_isf(GRID, np.ones(len(GRID)), QMAX, F, -np.ones(len(GRID)))


def test_wrong_shape_fails():
    with pytest.raises(ValueError):
        noise.phase_noise_from_isf(GRID, np.ones(len(GRID)), QMAX, F, np.ones(len(GRID) - 1))


# ------------------------------------------------------------------------------
# Conversions
# ------------------------------------------------------------------------------

def test_slope_conversion():
    s_phi = noise.slope_to_phase(np.array([1e-12]), 1e10)
    assert s_phi[0] == pytest.approx((2 * np.pi * 250e6) ** 2 * 1e-32)
    assert noise.slope_to_phase(np.array([1e-12]), -1e10) == pytest.approx(s_phi)
    assert noise.slope_to_phase(np.array([1e-12]), 2e10)[0] == pytest.approx(s_phi[0] / 4)


def test_zero_slope_fails():
    with pytest.raises(ValueError):
        noise.slope_to_phase(np.array([1e-12]), 0.0)


def test_frequency_to_phase():
    assert noise.frequency_to_phase([1e3, 1e4], [100.0, 100.0]) == pytest.approx([1e-4, 1e-6])


def test_loglog_interpolation_of_a_power_law():
    f = np.logspace(3, 10, 71)
    moved = noise.loglog_interpolate(f, 1e-10 / f, [2e5, 3.3e7])
    assert moved == pytest.approx(1e-10 / np.array([2e5, 3.3e7]), rel=1e-9)
    with pytest.raises(ValueError):
        noise.loglog_interpolate(f, 1e-10 / f, [1e11])


@pytest.mark.parametrize("grid", [[1e6, 1e5], [0.0, 1e6], [1e6, np.nan], [1e2, 1e6]])
def test_bad_grid_fails(grid):
    with pytest.raises(ValueError):
        noise.check_grid(grid)


def test_edge_slope_and_trip_point():
    t = np.linspace(0, 100e-12, 1001)
    v = np.clip((t - 20e-12) * 2e10, 0, 0.7)
    assert noise.edge_slope(t, v, 0.35, "rise", skip=0) == pytest.approx(2e10, rel=1e-6)
    sweep = np.linspace(0, 0.7, 141)
    assert noise.trip_point(sweep, 0.7 - sweep, 0.35) == pytest.approx(0.35)
    with pytest.raises(ValueError):
        noise.trip_point(sweep, 0.35 + 0.3 * np.sin(12 * sweep), 0.35)


def test_settled_period():
    edges = np.cumsum(np.full(40, PERIOD))
    assert noise.settled_period(edges, 0.0) == pytest.approx(PERIOD)
    drifting = np.cumsum(PERIOD * (1 + 0.01 * np.linspace(0, 1, 40)))
    with pytest.raises(ValueError):
        noise.settled_period(drifting, 0.0)


# ------------------------------------------------------------------------------
# Netlists and ngspice output
# ------------------------------------------------------------------------------

CHAIN = """
.subckt chain vdd vss in out
Np1 mid in vdd vdd pmos_rvt l=21n nfin=2
Nn1 mid in vss vss nmos_rvt l=21n nfin=2
Np2 out mid vdd vdd pmos_rvt
+ l=21n nfin=4
Nn2 out mid vss vss nmos_rvt l=21n nfin=4
C1 mid 0 {cwire}
.ends
.subckt pair vdd vss a b
X1 vdd vss a b chain
R1 a b 1k
.ends
"""


def test_chain_nodes_and_devices():
    library = noise.subcircuits(CHAIN)
    assert noise.chain_nodes(library, "chain", "in", "out") == ["in", "mid", "out"]
    assert library["chain"][1][2].endswith("l=21n nfin=4")
    devices = noise.noise_devices(library, "pair", "xp")
    assert ("n.xp.x1.np2", "np2") in devices and ("r.xp.r1", "r1") in devices
    assert len(devices) == 5


def test_chain_without_path_fails():
    with pytest.raises(ValueError):
        noise.chain_nodes(noise.subcircuits(CHAIN), "chain", "mid", "in")


def test_flatten_renames_inner_nodes():
    lines = noise.flatten(noise.subcircuits(CHAIN), "chain", "g0",
                          {"vdd": "vdd", "vss": "0", "in": "a", "out": "b"})
    assert lines[0] == "Np1_g0 mid_g0 a vdd vdd pmos_rvt l=21n nfin=2"
    assert lines[-1] == "C1_g0 mid_g0 0 {cwire}"


def test_probe_subckt_brings_out_bias_lines():
    text, _ = noise.probe_subckt()
    assert text.splitlines()[0].split()[-7:] == ["n1", "n2", "n3", "vbp", "vbn", "vbps", "vbns"]
    stages = [line for line in text.splitlines() if line.lower().endswith("ring_stage")]
    assert len(stages) == 3 and all(" vbps vbns " in line for line in stages)


def test_probe_of_a_two_stage_ring_fails(tmp_path):
    path = tmp_path / "ring.sp"
    path.write_text(".subckt ring vdd vss out\nXtune vdd vss vbp vbn ring_tune\n"
                    "Xs1 vdd vss a b vbp vbn ring_stage\nXs2 vdd vss b a vbp vbn ring_stage\n.ends\n")
    with pytest.raises(ValueError):
        noise.probe_subckt(str(path))


def test_noise_commands_pick_the_spectrum_plot():
    lines, count = noise.noise_commands("v(out)", "vdummy", "run", ["n.x1.n1"] * 20, 3)
    assert lines[1] == "setplot noise5"
    assert count == 2


def write_spectrum(path, text):
    path.write_text(text)
    return str(path)


def test_read_spectrum(tmp_path):
    path = write_spectrum(tmp_path / "s.txt", " frequency onoise_spectrum\n 1e3 2e-20\n 1e4 1e-20\n")
    columns = noise.read_spectrum(path)
    assert columns["onoise_spectrum"] == pytest.approx([2e-20, 1e-20])


@pytest.mark.parametrize("text", [
    "",
    " time onoise_spectrum\n 1e3 2e-20\n",
    " frequency onoise_spectrum\n 1e3 garbage\n",
    " frequency onoise_spectrum\n 1e3 2e-20\n 1e2 2e-20\n",
    " frequency a a\n 1e3 1 2\n",
    " frequency onoise_spectrum\n 1e3\n",
])
def test_garbled_spectrum_fails(tmp_path, text):
    with pytest.raises(ValueError):
        noise.read_spectrum(write_spectrum(tmp_path / "s.txt", text))


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(ValueError):
        noise.read_spectrum(str(tmp_path / "none.txt"))


def test_negative_spectrum_fails(tmp_path):
    write_spectrum(tmp_path / "run_0.txt", " frequency onoise_spectrum\n 1e3 -2e-20\n 1e4 1e-20\n")
    with pytest.raises(ValueError):
        noise.read_noise(str(tmp_path), "run", 1)


def test_printed_values():
    log = "i(vsense0) = 1.5e-05\nimag(i(vout0)) = -2.0e-04\n"
    assert noise.printed(log, ["i(vsense0)", "imag(i(vout0))"]) == {
        "i(vsense0)": 1.5e-05, "imag(i(vout0))": -2.0e-04}
    with pytest.raises(ValueError):
        noise.printed(log, ["i(vsense1)"])


# ------------------------------------------------------------------------------
# Stage operating point and netlist includes
# ------------------------------------------------------------------------------

def stage_currents(**changes):
    values = {name: 2.5e-5 for name in noise.STAGE_CURRENTS}
    values.update(changes)
    return values


def test_physical_stage_point_is_kept():
    assert noise.stage_point_physical(stage_currents())
    assert noise.stage_point_physical(stage_currents(**{"i(vload)": -1.1e-4}))


@pytest.mark.parametrize("name, value", [
    ("i(vsense)", -5.37e8),
    ("i(vdd)", -2.6e7),
    ("i(vbp)", 2.1e9),
    ("i(vload)", 2e-3),
    ("i(vsense)", float("nan")),
])
def test_absurd_current_calls_for_a_retry(name, value):
    assert not noise.stage_point_physical(stage_currents(**{name: value}))


def test_missing_stage_current_fails():
    values = stage_currents()
    del values["i(vdd)"]
    with pytest.raises(ValueError):
        noise.stage_point_physical(values)


def fake_stage_runs(monkeypatch, tmp_path, supply_currents):
    """spice.run replaced by one that prints the next supply current of the list."""
    attempts = []

    def run(deck, workdir, name, expect=()):
        attempts.append(deck)
        for path in expect:
            (tmp_path / path).write_text(" frequency onoise_spectrum\n 1e3 1e-20\n 1e4 1e-20\n")
        currents = stage_currents(**{"i(vdd)": supply_currents[len(attempts) - 1]})
        return "".join(f"{name} = {value:.6e}\n" for name, value in currents.items())

    monkeypatch.setattr(noise.spice, "run", run)
    monkeypatch.setattr(noise, "stage_deck",
                        lambda *args: ("\n".join(args[5]), ["n.xstage.nps"], 1))
    return attempts


def test_stage_retries_until_physical(monkeypatch, tmp_path):
    attempts = fake_stage_runs(monkeypatch, tmp_path, [-2.6e7, -2.5e-5, -2.5e-5])
    noise.stage_point_run("h", "n", str(tmp_path), {}, 3, "stage_point3")
    assert attempts == ["\n".join(options) for options in noise.STAGE_CONVERGENCE[:2]]


def test_stage_without_a_physical_attempt_fails(monkeypatch, tmp_path):
    attempts = fake_stage_runs(monkeypatch, tmp_path, [-2.6e7] * 3)
    with pytest.raises(ValueError, match="bias point 3"):
        noise.stage_point_run("h", "n", str(tmp_path), {}, 3, "stage_point3")
    assert len(attempts) == len(noise.STAGE_CONVERGENCE)


def test_read_netlist_follows_includes(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "inv.spice").write_text(
        ".subckt inv vdd vss a y\nNp y a vdd vdd pmos_rvt l=21n nfin=2\n"
        "Nn y a vss vss nmos_rvt l=21n nfin=2\n.ends\n")
    (tmp_path / "cells" / "buf.spice").write_text(
        ".subckt buf vdd vss a y\nX1 vdd vss a m inv\nX2 vdd vss m y inv\n.ends\n")
    (tmp_path / "top.spice").write_text(
        "* netlist\n.include cells/inv.spice\n.INCLUDE "
        f"'{tmp_path / 'cells' / 'buf.spice'}'\n")
    library = noise.read_netlist(str(tmp_path / "top.spice"))
    assert sorted(library) == ["buf", "inv"]
    assert library["inv"][0] == ["vdd", "vss", "a", "y"]
    assert len(noise.noise_devices(library, "buf", "xb")) == 4


def test_missing_include_fails(tmp_path):
    (tmp_path / "top.spice").write_text(".include cells/none.spice\n")
    with pytest.raises(ValueError, match="none.spice"):
        noise.read_netlist(str(tmp_path / "top.spice"))


def test_include_loop_fails(tmp_path):
    (tmp_path / "top.spice").write_text(".include top.spice\n")
    with pytest.raises(ValueError):
        noise.read_netlist(str(tmp_path / "top.spice"))


def test_stalled_kick_found_by_its_pulse():
    times = [1.0e-9, 2.0e-9, 14.70796e-9]
    log = "doAnalyses: TRAN:  Timestep too small; time = 1.4707e-08, timestep = 1.25e-24"
    assert noise.stalled_kick(times, log) == 2
    assert noise.stalled_kick(times, log.replace("1.4707e-08", "2.001e-09")) == 1
    assert noise.stalled_kick(times, log.replace("1.4707e-08", "5.0e-09")) is None
    assert noise.stalled_kick(times, "tran simulation(s) aborted") is None


# ------------------------------------------------------------------------------
# Trip sweep of a gate
# ------------------------------------------------------------------------------

GATE = ["Vdd vdd 0 0.7", "Vdummy dummy 0 dc 0 ac 1", "Rdummy dummy 0 1k",
        "Nn1 x1 in 0 0 nmos_rvt l=21n nfin=2", "Np1 x1 in vdd vdd pmos_rvt l=21n nfin=2",
        "Nn2 out x1 0 0 nmos_rvt l=21n nfin=2", "Np2 out x1 vdd vdd pmos_rvt l=21n nfin=2",
        "Rsrc hold in 50", "Cw x1 0 1f", "Vhold hold 0 dc 0"]


def test_free_nodes_leave_out_driven_nodes():
    assert noise.free_nodes(GATE) == ["x1", "in", "out"]


def test_free_nodes_at_every_terminal():
    lines = ["Vdd vdd 0 0.7", "", "* a comment line",
             "Nn1 drain gate source body nmos_rvt l=21n nfin=2",
             "Rm vdd rtop 1k", "Cw ctop cbottom 1f",
             "Np2 pdrain pgate vdd vdd pmos_rvt l=21n nfin=2 m=1 dtemp=0"]
    assert noise.free_nodes(lines) == ["drain", "gate", "source", "body", "rtop", "ctop",
                                       "cbottom", "pdrain", "pgate"]


def fake_sweeps(monkeypatch, trip=0.3412, gain=-40.0, curve=0.0, wild=(), wild_level=1e37):
    """spice.run replaced by a gate whose output crosses vdd/2 at trip, bending by curve,
    with the sweep points of index wild thrown to wild_level."""
    decks = []

    def run(deck, workdir, name, expect=()):
        decks.append(deck)
        sweeps = re.findall(r"^dc \S+ (\S+) (\S+) (\S+)$", deck, re.M)
        for (start, stop, step), path in zip(sweeps, expect):
            points = np.arange(float(start), float(stop) + 0.5 * float(step), float(step))
            out = np.clip(0.35 + gain * (points - trip) + curve * (points - trip) ** 2, 0.0, 0.7)
            out[[index for index in wild if index < len(out)]] = wild_level
            rows = [f"{x:.9e} {y:.9e} {2 * x:.9e} {0.7 - y:.9e}" for x, y in zip(points, out)]
            with open(os.path.join(workdir, path), "w") as handle:
                handle.write("v-sweep v(x1) v(in) v(out)\n" + "\n".join(rows) + "\n")
        return ""

    monkeypatch.setattr(noise.spice, "run", run)
    return decks


@pytest.mark.parametrize("trip", [0.3412, 0.3498, 0.3603])
def test_trip_sweep_starts_every_sweep_at_mid_supply(monkeypatch, tmp_path, trip):
    decks = fake_sweeps(monkeypatch, trip=trip)
    found, levels = noise.sweep_trip(str(tmp_path), "gate", GATE, "vhold", "x1", 0.7,
                                     noise.free_nodes(GATE))
    assert found == pytest.approx(trip, abs=1e-7)
    assert levels["x1"] == pytest.approx(0.35, abs=1e-5)
    assert levels["in"] == pytest.approx(2 * trip, abs=1e-6)
    assert levels["out"] == pytest.approx(0.35, abs=1e-5)

    # Each finer sweep starts at mid-supply and reaches past both sides of the trip
    assert len(decks) == 3
    for deck in decks:
        sweeps = [[float(value) for value in sweep]
                  for sweep in re.findall(r"^dc \S+ (\S+) (\S+) \S+$", deck, re.M)]
        assert [start for start, _ in sweeps] == [pytest.approx(0.35), pytest.approx(0.35)]
        assert max(stop for _, stop in sweeps) > trip > min(stop for _, stop in sweeps)


def test_trip_sweep_with_a_short_table_fails(monkeypatch, tmp_path):
    fake_sweeps(monkeypatch)
    with pytest.raises(ValueError, match="columns"):
        noise.sweep_trip(str(tmp_path), "gate", GATE, "vhold", "x1", 0.7,
                         noise.free_nodes(GATE) + ["x9"])


def test_trip_sweep_of_a_curved_gate_is_refined(monkeypatch, tmp_path):
    # The coarse sweep's chord misses the trip of this curve by about 6e-7 V
    fake_sweeps(monkeypatch, curve=-100.0)
    trip, _ = noise.sweep_trip(str(tmp_path), "gate", GATE, "vhold", "x1", 0.7,
                               noise.free_nodes(GATE))
    assert trip == pytest.approx(0.3412, abs=1e-8)


@pytest.mark.parametrize("level", [1e37, 0.78, -0.075])
def test_trip_sweep_drops_a_lone_wild_point(monkeypatch, tmp_path, level):
    # Just past 1.1 vdd or -0.1 vdd a point counts as off the rails, and kept it would
    # cross mid-supply twice more
    fake_sweeps(monkeypatch, wild=(150,), wild_level=level)
    trip, levels = noise.sweep_trip(str(tmp_path), "gate", GATE, "vhold", "x1", 0.7,
                                    noise.free_nodes(GATE))
    assert trip == pytest.approx(0.3412, abs=1e-6)
    assert levels["x1"] == pytest.approx(0.35, abs=1e-4)


def test_trip_sweep_with_many_wild_points_fails(monkeypatch, tmp_path):
    fake_sweeps(monkeypatch, wild=range(0, 400, 5))
    with pytest.raises(ValueError, match="supply range"):
        noise.sweep_trip(str(tmp_path), "gate", GATE, "vhold", "x1", 0.7, noise.free_nodes(GATE))
