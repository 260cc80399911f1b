# ==============================================================================
# test_blocks.py : block figures and fits of the model bench
# ==============================================================================

import math
import os
import re

import numpy as np
import pytest

from ermis import blocks, spice

VDD = 0.7
LEVEL = VDD / 2


# ------------------------------------------------------------------------------
# Synthetic waveforms
# ------------------------------------------------------------------------------

def square(t, edges, width, rise=10e-12):
    """High pulses of the given width starting at each edge, with linear edges."""
    v = np.zeros_like(t)
    for edge in edges:
        up = np.clip((t - edge) / rise + 0.5, 0, 1)
        down = np.clip((t - edge - width) / rise + 0.5, 0, 1)
        v += VDD * (up - down)
    return v


def clock_record(error, overlap=40e-12, i_up=100e-6, i_dn=100e-6, idle=0.0, slip=False):
    """One PFD cycle: reference edge at 0.53 ns, divider edge error later."""
    t = np.arange(0, 4.8e-9, 0.5e-12)
    ref_edge = 0.53e-9
    div_edge = ref_edge + error
    reset = max(ref_edge, div_edge) + overlap
    up = square(t, [ref_edge], reset - ref_edge)
    dn = square(t, [div_edge], reset - div_edge)
    current = (i_up * up - i_dn * dn) / VDD + idle
    return {
        "time": t,
        "v(in_ref)": square(t, [ref_edge - 30e-12], 2e-9),
        "v(ref)": square(t, [ref_edge], 2e-9),
        "v(div)": square(t, [div_edge], 2e-9),
        "v(up)": up,
        "v(dn)": dn,
        "v(slip)": np.full_like(t, VDD if slip else 0.0),
        "i(vfine)": current,
        "i(vcoarse)": current * 0.08,
    }


# ------------------------------------------------------------------------------
# Deck templates and logs
# ------------------------------------------------------------------------------

TEMPLATE_FIELDS = {
    "clock": ("header", "netlist", "first_edge", "vfine", "vcoarse", "runs"),
    "pump": ("header", "netlist", "vdd"),
    "filter": ("header", "netlist", "vcoarse"),
    "leak": ("header", "netlist", "ring", "temperature", "vcoarse", "vfine"),
    "divider": ("header", "netlist", "divider", "half_period", "period", "stop", "max_step",
                "p0", "p1", "p2", "p3"),
}


@pytest.mark.parametrize("name", sorted(TEMPLATE_FIELDS))
def test_every_template_fills_completely(name):
    fields = {field: f"FIELD_{field}" for field in TEMPLATE_FIELDS[name]}
    text = blocks.deck(name, **fields)
    assert "${" not in text
    assert text.startswith("* ERMIS model bench")
    for field in fields.values():
        assert field in text


@pytest.mark.parametrize("name", sorted(TEMPLATE_FIELDS))
def test_template_with_a_field_missing_fails(name):
    fields = {field: "x" for field in TEMPLATE_FIELDS[name][1:]}
    with pytest.raises(KeyError):
        blocks.deck(name, **fields)


def test_printed_value_read_once():
    log = "v(vmid) = 3.468855e-01\nv(vcmid) = 3.442099e-01\n"
    assert blocks.printed(log, "v(vmid)") == pytest.approx(0.3468855)
    assert blocks.printed(log, "v(vcmid)") == pytest.approx(0.3442099)


@pytest.mark.parametrize("log", ["", "v(vmid) = 1\nv(vmid) = 2\n", "v(vmid) = nothing\n"])
def test_printed_value_missing_or_repeated_fails(log):
    with pytest.raises(spice.SpiceError):
        blocks.printed(log, "v(vmid)")


def test_table_read_by_name(tmp_path):
    path = tmp_path / "sweep.dat"
    path.write_text(" v-sweep i(va) i(vb)\n 0.1 1 2\n 0.2 3 4\n 0.3 5 6\n")
    scale, (b, a) = blocks.read_table(str(path), ("i(vb)", "i(va)"))
    assert list(scale) == [0.1, 0.2, 0.3]
    assert list(a) == [1, 3, 5] and list(b) == [2, 4, 6]


@pytest.mark.parametrize("text", [
    " v-sweep i(va)\n 0.1 1\n",
    " v-sweep i(va)\n 0.1 1\n 0.2 x\n",
    " v-sweep i(va)\n 0.2 1\n 0.1 2\n",
    " v-sweep i(va)\n 0.1 1 5\n 0.2 2 6\n",
    " v-sweep i(vc)\n 0.1 1\n 0.2 2\n",
])
def test_garbled_or_short_table_fails(tmp_path, text):
    path = tmp_path / "sweep.dat"
    path.write_text(text)
    with pytest.raises(ValueError):
        blocks.read_table(str(path), ("i(va)",))


def test_missing_table_fails(tmp_path):
    with pytest.raises(ValueError):
        blocks.read_table(str(tmp_path / "none.dat"), ("i(va)",))


def test_value_outside_sweep_fails():
    with pytest.raises(ValueError):
        blocks.at(np.array([0.1, 0.5]), np.array([0.0, 1.0]), 0.6)


# ------------------------------------------------------------------------------
# Pulses, charge and zero-charge point
# ------------------------------------------------------------------------------

def test_pulse_width_known():
    t = np.arange(0, 2e-9, 0.5e-12)
    v = square(t, [0.5e-9], 70e-12)
    assert blocks.pulse_width(t, v, LEVEL, 0.4e-9, 0.6e-9) == pytest.approx(70e-12, abs=0.1e-12)


def test_no_whole_pulse_fails():
    t = np.arange(0, 2e-9, 0.5e-12)
    v = square(t, [0.5e-9], 5e-9)
    with pytest.raises(ValueError):
        blocks.pulse_width(t, v, LEVEL, 0.4e-9, 0.6e-9)


@pytest.mark.parametrize("first, second", [((0.5e-9, 100e-12), (0.55e-9, 100e-12)),
                                           ((0.55e-9, 100e-12), (0.5e-9, 100e-12))])
def test_overlap_known_in_either_order(first, second):
    t = np.arange(0, 2e-9, 0.5e-12)
    up = square(t, [first[0]], first[1])
    dn = square(t, [second[0]], second[1])
    assert blocks.overlap(t, up, dn, LEVEL, 0.3e-9, 1.5e-9) == pytest.approx(50e-12, abs=0.1e-12)


def test_overlap_of_disjoint_pulses_is_zero():
    t = np.arange(0, 2e-9, 0.5e-12)
    up = square(t, [0.5e-9], 50e-12)
    dn = square(t, [0.8e-9], 50e-12)
    assert blocks.overlap(t, up, dn, LEVEL, 0.3e-9, 1.5e-9) == pytest.approx(0.0, abs=1e-15)


def test_charge_of_a_step_current():
    t = np.linspace(0, 4e-9, 4001)
    i = np.where(t > 1e-9, 2e-6, 0.0)
    assert blocks.charge(t, i, 0.0, 4e-9) == pytest.approx(6e-15, rel=1e-3, abs=0)
    assert blocks.charge(t, i, 2e-9, 3e-9) == pytest.approx(2e-15, rel=1e-6, abs=0)


def test_charge_window_outside_record_fails():
    t = np.linspace(0, 4e-9, 11)
    with pytest.raises(ValueError):
        blocks.charge(t, np.ones_like(t), 1e-9, 5e-9)


def test_symmetric_charges_cross_at_zero():
    assert blocks.zero_crossing([-20, 0, 20], [-2.0, 0.0, 2.0]) == pytest.approx(0.0, abs=1e-9)


def test_offset_crossing_in_either_order():
    expected = 20 * 0.5 / 2.0
    assert blocks.zero_crossing([-20, 0, 20], [-2.5, -0.5, 1.5]) == pytest.approx(expected)
    assert blocks.zero_crossing([20, -20, 0], [1.5, -2.5, -0.5]) == pytest.approx(expected)


def test_crossing_outside_the_points_is_extrapolated():
    assert blocks.zero_crossing([-20, 0, 20], [0.34, 1.62, 3.11]) == pytest.approx(-25.31, abs=0.01)


@pytest.mark.parametrize("errors, charges", [
    ([-20, 0, 20], [2.0, 0.0, -2.0]),
    ([-20, -20, 20], [-1.0, -1.0, 1.0]),
    ([-20, 0, 20], [-1.0, float("nan"), 1.0]),
    ([0], [0.0]),
])
def test_swapped_or_garbled_charges_fail(errors, charges):
    with pytest.raises(ValueError):
        blocks.zero_crossing(errors, charges)


@pytest.mark.parametrize("values, expected", [([-3.0, 1.0, 2.0], -3.0), ([2.0, 1.0, -3.0], -3.0),
                                              ([1.0, 4.0, -3.0], 4.0), ([-3.0, 4.0, 1.0], 4.0)])
def test_signed_worst_in_any_order(values, expected):
    assert blocks.signed_worst(values) == expected


def test_signed_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        blocks.signed_worst([])


# ------------------------------------------------------------------------------
# Clock cycle
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("error", [-20e-12, 0.0, 20e-12])
def test_clock_cycle_known_charge(error):
    cycle = blocks.clock_cycle(clock_record(error, overlap=40e-12, i_up=100e-6, i_dn=90e-6), VDD)
    assert cycle["error"] == pytest.approx(error, abs=0.05e-12)
    up_time = 40e-12 + max(error, 0)
    dn_time = 40e-12 + max(-error, 0)
    assert cycle["q_fine"] == pytest.approx(100e-6 * up_time - 90e-6 * dn_time, abs=2e-18)
    assert cycle["q_coarse"] == pytest.approx(0.08 * cycle["q_fine"], abs=1e-19)
    assert cycle["overlap"] == pytest.approx(40e-12, abs=0.1e-12)
    assert cycle["refbuf_delay"] == pytest.approx(30e-12, abs=0.1e-12)
    assert not cycle["slip"]


def test_idle_current_counts_over_the_whole_period():
    busy = blocks.clock_cycle(clock_record(0.0), VDD)
    leaky = blocks.clock_cycle(clock_record(0.0, idle=1e-9), VDD)
    assert leaky["q_fine"] - busy["q_fine"] == pytest.approx(1e-9 * blocks.T_REF, rel=1e-3)


def test_zero_charge_point_of_a_mismatched_pump():
    # Up 10% strong over a 40 ps overlap moves the zero 4 ps early
    cycles = [blocks.clock_cycle(clock_record(error, i_up=110e-6, i_dn=100e-6), VDD)
              for error in blocks.SKEWS]
    assert blocks.pump_zero(cycles, "q_fine") == pytest.approx(-4e-12, abs=0.05e-12)


def test_slip_flag_read():
    assert blocks.clock_cycle(clock_record(0.0, slip=True), VDD)["slip"]
    assert blocks.slip_end(clock_record(0.0, slip=True), VDD)
    assert not blocks.slip_end(clock_record(0.0), VDD)


def test_clock_run_cut_short_fails():
    record = clock_record(0.0)
    keep = record["time"] < 3e-9
    with pytest.raises(ValueError):
        blocks.clock_cycle({name: values[keep] for name, values in record.items()}, VDD)


def test_clock_runs_move_the_divider_edge():
    lines = blocks.clock_runs([-20e-12, 20e-12], VDD, 4.6e-9, "clock").splitlines()
    delays = [float(re.search(r"\[ 0 \S+ (\S+)", line).group(1)) for line in lines if "alter" in line]
    assert delays == pytest.approx([blocks.FIRST_EDGE - 20e-12, blocks.FIRST_EDGE + 20e-12])
    assert [line.split()[1] for line in lines if line.startswith("wrdata")] == ["clock0.dat", "clock1.dat"]


# ------------------------------------------------------------------------------
# Slip window
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("sign, window", [(1, 47.3e-12), (-1, 61.8e-12)])
def test_bisection_finds_the_window(sign, window):
    calls = []

    def slipped(skew):
        calls.append(skew)
        return abs(skew) > window

    found = blocks.bisect_window(slipped, sign * 10e-12, sign * 200e-12)
    assert found == pytest.approx(window, abs=1e-12)
    assert all(np.sign(skew) == sign for skew in calls)
    assert len(calls) < 12


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("near, most", [(61.5e-12, 4), (61.9e-12, 4), (40e-12, 12),
                                        (150e-12, 12)])
def test_bisection_from_a_guess(sign, near, most):
    window = 61.8e-12
    calls = []

    def slipped(skew):
        calls.append(skew)
        return abs(skew) > window

    found = blocks.bisect_window(slipped, sign * 10e-12, sign * 200e-12, near=sign * near)
    assert found == pytest.approx(window, abs=0.5e-12)
    assert all(np.sign(skew) == sign for skew in calls)
    assert len(calls) <= most


def test_bisection_refuses_a_guess_on_the_other_side():
    with pytest.raises(ValueError):
        blocks.bisect_window(lambda skew: abs(skew) > 50e-12, 10e-12, 200e-12, near=-50e-12)


@pytest.mark.parametrize("threshold", [5e-12, 300e-12])
def test_unbracketed_window_fails(threshold):
    with pytest.raises(ValueError):
        blocks.bisect_window(lambda skew: abs(skew) > threshold, 10e-12, 200e-12)


def test_bisection_needs_both_skews_on_one_side():
    with pytest.raises(ValueError):
        blocks.bisect_window(lambda skew: abs(skew) > 50e-12, -10e-12, 200e-12)


# ------------------------------------------------------------------------------
# Divider delay
# ------------------------------------------------------------------------------

def ripple(delays, period=142.857e-12, cycles=40, level_flip=()):
    """A chain of halving stages, each switching delay after a rise of the node before."""
    t = np.arange(0, cycles * period, 0.25e-12)
    edges = np.arange(0, cycles) * period + 5e-12
    nodes = [square(t, edges, period / 2)]
    times = edges
    for index, delay in enumerate(delays):
        times = times[::2] + delay
        width = np.diff(times).mean() / 2 if len(times) > 1 else period
        nodes.append(square(t, times, width))
    return t, nodes


def test_chain_delay_sums_the_stages():
    delays = [12e-12, 25e-12, 30e-12, 28e-12]
    t, nodes = ripple(delays)
    end = blocks.measure.crossings(t, nodes[-1], LEVEL, "rise")[1]
    assert blocks.chain_delay(t, nodes, LEVEL, end) == pytest.approx(sum(delays), abs=0.1e-12)


def test_chain_with_no_earlier_edge_fails():
    t, nodes = ripple([12e-12, 25e-12])
    with pytest.raises(ValueError):
        blocks.chain_delay(t, nodes, LEVEL, 1e-12)


def test_divider_delay_skips_the_first_output_edge():
    delays = [13e-12, 20e-12, 22e-12, 24e-12, 26e-12, 16e-12]
    t, nodes = ripple(delays, cycles=200)
    data = {"time": t}
    data.update(dict(zip(blocks.DIVIDER_CHAIN, nodes)))
    assert blocks.divider_delay(data, VDD) == pytest.approx(sum(delays), abs=0.1e-12)


def test_divider_without_output_edges_fails():
    t, nodes = ripple([13e-12, 20e-12, 22e-12, 24e-12, 26e-12, 16e-12], cycles=40)
    data = {"time": t}
    data.update(dict(zip(blocks.DIVIDER_CHAIN, nodes)))
    data["v(div)"] = np.zeros_like(t)
    with pytest.raises(ValueError):
        blocks.divider_delay(data, VDD)


# ------------------------------------------------------------------------------
# Filter and coarse capacitor
# ------------------------------------------------------------------------------

FREQUENCIES = np.logspace(4, 10, 121)


@pytest.mark.parametrize("values", [
    {"r1": 22e3, "c1": 4.5e-12, "c2": 0.15e-12, "rp": 95e3},
    {"r1": 17.6e3, "c1": 3.6e-12, "c2": 0.13e-12, "rp": 76e3},
    {"r1": 22e3, "c1": 4.5e-15, "c2": 0.15e-12, "rp": 95e3},
])
def test_filter_fit_recovers_its_values(values):
    z = blocks.filter_impedance(FREQUENCIES, **values)
    fitted = blocks.fit_filter(FREQUENCIES, z)
    for name, value in values.items():
        assert fitted[name] == pytest.approx(value, rel=0.01), name


def test_filter_fit_of_a_plain_resistor_fails():
    with pytest.raises(ValueError):
        blocks.fit_filter(FREQUENCIES, np.full(len(FREQUENCIES), 1e5, dtype=complex) *
                          (1 + 0.2 * np.sin(np.arange(len(FREQUENCIES)))))


def test_filter_fit_of_too_few_points_fails():
    z = blocks.filter_impedance(FREQUENCIES[:5], 22e3, 4.5e-12, 0.15e-12, 95e3)
    with pytest.raises(ValueError):
        blocks.fit_filter(FREQUENCIES[:5], z)


def test_capacitance_known_with_a_leak():
    s = 2j * np.pi * FREQUENCIES
    z = 1 / (s * 20e-12 + 1e-7)
    assert blocks.fit_capacitance(FREQUENCIES, z) == pytest.approx(20e-12, rel=1e-6)


def test_capacitance_that_moves_with_frequency_fails():
    s = 2j * np.pi * FREQUENCIES
    z = 1 / (s * 20e-12) + 1e4
    with pytest.raises(ValueError):
        blocks.fit_capacitance(FREQUENCIES, z)


# ------------------------------------------------------------------------------
# Pumps, leakage and droop
# ------------------------------------------------------------------------------

SWEEP = np.linspace(0.1, 0.6, 101)


def test_pump_currents_and_mismatch_known():
    up = 100e-6 - 50e-6 * (SWEEP - 0.35)
    dn = -(90e-6 + 50e-6 * (SWEEP - 0.35))
    sourced, sunk = blocks.pump_current(SWEEP, up, dn, 0.35)
    assert sourced == pytest.approx(100e-6) and sunk == pytest.approx(90e-6)
    assert blocks.mismatch(sourced, sunk) == pytest.approx(10 / 95)
    assert blocks.mismatch(sunk, sourced) == pytest.approx(-10 / 95)


def test_pump_with_swapped_direction_fails():
    with pytest.raises(ValueError):
        blocks.pump_current(SWEEP, -np.full_like(SWEEP, 1e-4), -np.full_like(SWEEP, 1e-4), 0.35)


def geared_sweeps(gear_up=1.0):
    """Low gear 8 uA, pull-in gear 27.3 uA, the geared up side falling above 0.35 V."""
    up = np.full_like(SWEEP, 8.1e-6)
    dn = np.full_like(SWEEP, -7.9e-6)
    fall = np.clip(1 - 0.6 * (SWEEP - 0.35), None, 1.0)
    up_gear = 27.3e-6 * gear_up * fall
    dn_gear = np.full_like(SWEEP, -27.3e-6)
    return up, dn, up_gear, dn_gear


def test_coarse_gears_known():
    found = blocks.coarse_gears(SWEEP, *geared_sweeps(), 0.35)
    assert found["icp_c"] == pytest.approx(8.0e-6, rel=1e-9)
    assert found["icp_c_mismatch"] == pytest.approx(0.2 / 8.0, rel=1e-9)
    assert found["icp_c_gear"] == pytest.approx(27.3e-6, rel=1e-9)
    assert found["icp_c_gear_mismatch"] == pytest.approx(0.0, abs=1e-12)

    # at 0.50 V the geared up side gives 9% less
    found = blocks.coarse_gears(SWEEP, *geared_sweeps(), 0.50)
    assert found["icp_c_gear"] == pytest.approx(27.3e-6 * (1 - 0.045), rel=1e-9)
    assert found["icp_c_gear_mismatch"] == pytest.approx(2 * -0.09 / 1.91, rel=1e-9)
    assert found["icp_c"] == pytest.approx(8.0e-6, rel=1e-9)


def test_coarse_gears_keep_their_sides():
    up, dn, up_gear, dn_gear = geared_sweeps(gear_up=1.2)
    found = blocks.coarse_gears(SWEEP, up, dn, up_gear, dn_gear, 0.35)
    swapped = blocks.coarse_gears(SWEEP, -dn, -up, -dn_gear, -up_gear, 0.35)
    assert found["icp_c_gear_mismatch"] == pytest.approx(2 * 0.2 / 2.2, rel=1e-9)
    assert swapped["icp_c_gear_mismatch"] == pytest.approx(-found["icp_c_gear_mismatch"],
                                                           rel=1e-9)
    assert swapped["icp_c_gear"] == pytest.approx(found["icp_c_gear"], rel=1e-9)


def test_coarse_gears_fail_on_a_dead_or_reversed_gear_or_a_level_outside():
    up, dn, up_gear, dn_gear = geared_sweeps()
    with pytest.raises(ValueError):
        blocks.coarse_gears(SWEEP, up, dn, np.zeros_like(SWEEP), dn_gear, 0.35)
    with pytest.raises(ValueError):
        blocks.coarse_gears(SWEEP, up, dn, -up_gear, -dn_gear, 0.35)
    with pytest.raises(ValueError):
        blocks.coarse_gears(SWEEP, up, dn, up_gear, dn_gear, 0.65)


def test_slope_resistance_known():
    current = -(SWEEP - 0.35) / 2e3 + 1e-6
    assert blocks.slope_resistance(SWEEP, current, 0.35) == pytest.approx(2e3)
    assert blocks.slope_resistance(SWEEP, np.full_like(SWEEP, 1e-9), 0.35) == math.inf


def test_droop_known():
    assert blocks.droop(2e-9, 20e-12) == pytest.approx(1e-3)
    assert blocks.droop(-3e-9, 4.65e-12, 10e-6) == pytest.approx(-6.4516e-3, rel=1e-4)
    with pytest.raises(ValueError):
        blocks.droop(1e-9, 0.0)


def test_static_vfine_offset_known_and_signed():
    # 100 uA into 100 kOhm for 4 ps of every 4 ns is 10 mV
    assert blocks.static_vfine_offset(100e-6, 100e3, 3e-12, -1e-12) == pytest.approx(10e-3)
    assert blocks.static_vfine_offset(100e-6, 100e3, -1e-12, 3e-12) == pytest.approx(-10e-3)


def test_temperature_line_only_off_125c():
    assert blocks.temperature_line(125.0) == ""
    assert blocks.temperature_line(25.0) == ".temp 125"
    assert blocks.temperature_line(-40.0) == ".temp 125"


def test_temperature_of_the_run_checked():
    blocks.check_temperature("Doing analysis at TEMP = 125.000000 and TNOM = 27.000000\n" * 2)
    for log in ("", "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n",
                "Doing analysis at TEMP = 125.000000 and TNOM = 27.000000\n"
                "Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\n"):
        with pytest.raises(spice.SpiceError):
            blocks.check_temperature(log)


# ------------------------------------------------------------------------------
# Tuning
# ------------------------------------------------------------------------------

def band_frequencies(f0=11e9, k=0.15):
    return {band: f0 / (1 + k * band) for band in range(blocks.BANDS)}


@pytest.mark.parametrize("target", [4.0e9, 5.25e9, 7.0e9, 10.9e9])
def test_search_settles_on_the_slowest_band_above_target(target):
    frequencies = band_frequencies()
    band = blocks.search_band(frequencies.get, target)
    assert frequencies[band] >= target
    assert band == 31 or frequencies[band + 1] < target


def test_search_that_never_sets_a_bit_ends_at_band_zero():
    assert blocks.search_band(band_frequencies().get, 12e9) == 0


def visited(frequencies, targets):
    known = {}
    while True:
        needed = blocks.search_steps(known, targets)
        if not needed:
            return set(known)
        known.update({band: frequencies[band] for band in needed})


def test_search_ahead_with_true_guesses_runs_every_visit_at_once():
    frequencies = band_frequencies()
    targets = [ratio * blocks.F_REF for ratio in blocks.RATIOS]
    first = {16: frequencies[16]}
    ahead = blocks.search_ahead(first, frequencies.__getitem__, targets)
    assert set(ahead) == visited(frequencies, targets) - {16}
    assert not blocks.search_steps({**first, **{band: frequencies[band] for band in ahead}},
                                   targets)


@pytest.mark.parametrize("scale", [0.8, 1.25])
def test_search_ahead_with_poor_guesses_ends_on_the_same_bands(scale):
    frequencies = band_frequencies()
    targets = [ratio * blocks.F_REF for ratio in blocks.RATIOS]
    known = {16: frequencies[16]}
    rounds = 0
    while True:
        ahead = blocks.search_ahead(known, lambda band: scale * frequencies[band], targets)
        if not ahead:
            break
        assert not set(ahead) & set(known)
        known.update({band: frequencies[band] for band in ahead})
        rounds += 1
    assert 1 < rounds < 6
    for target in targets:
        assert blocks.search_band(known.__getitem__, target) == \
            blocks.search_band(frequencies.get, target)


def test_search_ahead_has_nothing_to_run_once_every_search_is_decided():
    frequencies = band_frequencies()
    assert blocks.search_ahead(dict(frequencies), lambda band: 1.0, [5e9, 6e9]) == []


def test_search_steps_reach_the_same_bands():
    frequencies = band_frequencies()
    targets = [ratio * blocks.F_REF for ratio in blocks.RATIOS]
    known = {}
    for _ in range(6):
        needed = blocks.search_steps(known, targets)
        if not needed:
            break
        known.update({band: frequencies[band] for band in needed})
    assert not blocks.search_steps(known, targets)
    for target in targets:
        assert blocks.search_band(known.__getitem__, target) == blocks.search_band(frequencies.get,
                                                                                  target)


def test_search_visits_every_band_each_search_compares():
    frequencies = band_frequencies()
    visits = blocks.search_visits(frequencies.get, [7.0e9])
    code, path = 0, []
    for bit in (16, 8, 4, 2, 1):
        path.append(code | bit)
        if frequencies[code | bit] >= 7.0e9:
            code |= bit
    assert visits == sorted(path)
    assert blocks.search_band(frequencies.get, 7.0e9) in visits or blocks.search_band(
        frequencies.get, 7.0e9) == 0
    both = blocks.search_visits(frequencies.get, [4.0e9, 7.0e9])
    assert set(visits) < set(both) and 16 in both


def test_guarded_search_lets_the_ring_decide_near_a_target():
    truth = band_frequencies()
    # a target 0.1% below band 5, which the map reads 0.3% slow, and one far from any band
    targets = [truth[5] * 0.999, (truth[12] + truth[13]) / 2]
    mapped = dict(truth)
    mapped[5] *= 0.997
    asked = []

    def ring(bands):
        asked.extend(bands)
        return {band: truth[band] for band in bands}

    bands, runs = blocks.guarded_search(mapped, targets, ring, 0.01)
    assert bands == [blocks.search_band(truth.get, target) for target in targets]
    assert blocks.search_band(mapped.get, targets[0]) == 4 and bands[0] == 5
    assert 5 in runs and len(asked) == len(set(asked))
    far = blocks.guarded_search(truth, [truth[9] * 0.95], ring, 0.01)
    assert far[1] == {}


def test_guarded_search_fails_on_a_ring_that_answers_other_bands():
    truth = band_frequencies()
    with pytest.raises(ValueError):
        blocks.guarded_search(truth, [truth[5] * 0.999], lambda bands: {0: truth[0]}, 0.01)


# A ring whose centre frequency bows with vcoarse, and whose fine curve bows too
KAPPA = 0.12
BOW = 0.4


def centre(vcoarse):
    return 7.0e9 * (1 + 2.0 * (vcoarse - 0.31) + 3.0 * (vcoarse - 0.31) ** 2)


def ring(vcoarse, vfine, vmid=0.35):
    offset = vfine - vmid
    return centre(vcoarse) * (1 + KAPPA * offset + BOW * KAPPA * offset ** 2)


def reading_at(vcoarse, target, vmid=0.35):
    points = blocks.lock_group(9, vcoarse, vmid)
    return blocks.lock_reading(*[ring(point[1], point[2], vmid) for point in points], vcoarse,
                               target)


def test_lock_group_points():
    points = blocks.lock_group(9, 0.30, 0.35)
    assert points == [(9, 0.30, 0.35 - blocks.FINE_STEP), (9, 0.30, 0.35 + blocks.FINE_STEP),
                      (9, 0.30 + blocks.LOCK_STEP, 0.35 + blocks.FINE_STEP)]


def test_lock_reading_known_answer():
    target = centre(0.31)
    found = reading_at(0.31, target)
    slope = 7.0e9 * 2.0
    bow = BOW * KAPPA * blocks.FINE_STEP ** 2
    assert found["f_hz"] == pytest.approx(target * (1 + bow), rel=1e-12)
    assert found["kappa"] == pytest.approx(KAPPA / (1 + bow), rel=1e-9)
    assert found["kf"] == pytest.approx(KAPPA * target, rel=1e-9)
    # read over the step above vcoarse, so half a step of the bow in the slope
    assert found["kc"] == pytest.approx(slope + 7.0e9 * 3.0 * blocks.LOCK_STEP, rel=2e-3)
    assert found["lock_error"] == pytest.approx(bow, rel=1e-9)


@pytest.mark.parametrize("start", [0.27, 0.35])
def test_lock_reading_moves_towards_the_target_from_either_side(start):
    target = centre(0.31)
    vcoarse = start
    for _ in range(3):
        vcoarse = reading_at(vcoarse, target)["next_vcoarse"]
    # the pair's mean carries the fine curve's bow, which moves the lock by 60 uV here
    assert vcoarse == pytest.approx(0.31, abs=2e-4)
    assert abs(reading_at(vcoarse, target)["lock_error"]) < 1e-5
    first = reading_at(start, target)
    assert np.sign(first["lock_error"]) == np.sign(start - 0.31)
    assert abs(first["next_vcoarse"] - 0.31) < abs(start - 0.31) / 5


def test_lock_reading_catches_swapped_runs():
    points = [ring(point[1], point[2]) for point in blocks.lock_group(9, 0.31, 0.35)]
    with pytest.raises(ValueError, match="vfine"):
        blocks.lock_reading(points[1], points[0], points[2], 0.31, 7e9)
    with pytest.raises(ValueError, match="vcoarse"):
        blocks.lock_reading(points[0], points[2], points[1], 0.31, 7e9)


@pytest.mark.parametrize("values", [(0.0, 7e9, 7.1e9), (float("nan"), 7e9, 7.1e9),
                                    (6.9e9, 7e9, float("inf"))])
def test_lock_reading_of_garbled_runs_fails(values):
    with pytest.raises(ValueError):
        blocks.lock_reading(*values, 0.31, 7e9)


@pytest.mark.parametrize("column, expected", [
    ({0: 10.0, 1: 9.0, 2: 8.5, 3: 8.0}, 1 / 9),
    ({3: 7.9, 2: 8.0, 1: 9.5, 0: 10.0}, 9.5 / 8 - 1),
    ({0: 10.0, 4: 5.0, 5: 4.9, 8: 4.0, 9: 3.8}, 4.0 / 3.8 - 1),
])
def test_largest_step_known(column, expected):
    assert blocks.largest_step(column) == pytest.approx(expected)


@pytest.mark.parametrize("column", [{0: 10.0}, {0: 10.0, 2: 8.0}, {0: 10.0, 1: 10.0},
                                    {0: 9.0, 1: 10.0}, {0: 10.0, 1: float("nan")}])
def test_bands_out_of_order_or_apart_fail(column):
    with pytest.raises(ValueError):
        blocks.largest_step(column)


def test_column_filled_linear_in_period():
    period = {band: 0.1e-9 + 0.01e-9 * band for band in range(blocks.BANDS)}
    run = {band: 1 / period[band] for band in (3, 4, 8, 12, 16)}
    filled = blocks.fill_column(run)
    assert sorted(filled) == list(range(blocks.BANDS))
    for band in range(blocks.BANDS):
        assert filled[band] == pytest.approx(1 / period[band], rel=1e-9)
    assert all(filled[band] == run[band] for band in run)


def test_column_of_one_band_fails():
    with pytest.raises(ValueError):
        blocks.fill_column({4: 1e10})


def test_grid_takes_vcmid_in_place_of_a_close_point():
    assert blocks.grid(0.3442) == [0.20, 0.25, 0.30, 0.3442, 0.40, 0.50]
    assert blocks.grid(0.3675) == [0.20, 0.25, 0.30, 0.3675, 0.40, 0.50]
    assert blocks.grid(0.3225) == [0.20, 0.25, 0.30, 0.3225, 0.35, 0.40, 0.50]


def test_table_keeps_measured_cells_and_scales_the_rest():
    vgrid = [0.20, 0.33, 0.35, 0.50]
    shapes = {4: np.array([0.80, 1.0, 1.03, 1.25]), 20: np.array([0.70, 1.0, 1.05, 1.35])}
    column = {band: 10e9 / (1 + 0.1 * band) for band in range(blocks.BANDS)}
    measured = {(band, 0.33): f_hz for band, f_hz in column.items()}
    for band, shape in shapes.items():
        for index, vcoarse in enumerate(vgrid):
            measured[(band, vcoarse)] = column[band] * shape[index]
    measured[(9, 0.20)] = column[9] * 0.75
    table, mask = blocks.fill_table(vgrid, measured, 0.33)
    assert mask[9, 0] and not mask[9, 3]
    assert table[9, 3] / column[9] == pytest.approx((shapes[4][3] * 11 + shapes[20][3] * 5) / 16)
    assert np.all(mask[:, 1]) and np.all(mask[4]) and np.all(mask[20]) and not mask[12, 0]
    for (band, vcoarse), f_hz in measured.items():
        assert table[band, vgrid.index(vcoarse)] == f_hz
    assert table[12] / column[12] == pytest.approx((shapes[4] + shapes[20]) / 2)
    assert table[0] / column[0] == pytest.approx(shapes[4])
    assert table[31] / column[31] == pytest.approx(shapes[20])


def test_table_without_vcmid_runs_fails():
    with pytest.raises(ValueError):
        blocks.fill_table([0.20, 0.35, 0.50], {(0, 0.35): 1e10}, 0.35)


def test_kappa_table_interpolates_and_holds():
    table = blocks.fill_kappa([0.20, 0.35, 0.50], [(4, 0.30, 0.10), (4, 0.34, 0.12), (10, 0.30, 0.08)])
    assert table[4] == pytest.approx([0.10, 0.12, 0.12])
    assert table[10] == pytest.approx([0.08, 0.08, 0.08])
    assert table[7] == pytest.approx((table[4] + table[10]) / 2)
    assert table[0] == pytest.approx(table[4]) and table[31] == pytest.approx(table[10])
