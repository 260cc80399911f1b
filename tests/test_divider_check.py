# ==============================================================================
# test_divider_check.py : divide-ratio count on known edge trains
# ==============================================================================

import csv
import importlib.util
import os
import subprocess
import sys

import numpy as np
import pytest

from ermis import divider_check
from ermis.divider_check import (clearance, clearer_edges, count_error, input_phase, joint_latency, latency,
                                 local_frequency, period_counts, phase_counts, steady_frequency, sweep_count,
                                 waveform_counts, whole_periods, window_counts)

PERIOD = 1.0 / 7.7e9
DELAY = 85e-12
CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


# ------------------------------------------------------------------------------
# Edge trains
# ------------------------------------------------------------------------------

def divided_edges(ratios, delay=DELAY, start=10):
    """Input and output rising-edge times for a sequence of output periods."""
    input_edges = np.arange(start + sum(ratios) + 5) * PERIOD
    marks = start + np.concatenate(([0], np.cumsum(ratios)))
    return input_edges, input_edges[marks] + delay


def square_wave(t, edges, width):
    high = np.zeros_like(t, dtype=bool)
    for edge in edges:
        high |= (t >= edge) & (t < edge + width)
    return np.where(high, 0.7, 0.0)


@pytest.mark.parametrize("ratio", [16, 21, 28, 31])
def test_exact_ratio_counts(ratio):
    input_edges, output_edges = divided_edges([ratio] * 6)
    counts = period_counts(input_edges, output_edges)
    assert list(counts) == [ratio] * 5
    assert not count_error(counts, ratio)


def test_delay_longer_than_input_period():
    input_edges, output_edges = divided_edges([20] * 5, delay=3.4 * PERIOD)
    assert list(period_counts(input_edges, output_edges)) == [20] * 4


def test_start_up_period_skipped():
    input_edges, output_edges = divided_edges([13, 24, 24, 24, 24])
    counts = period_counts(input_edges, output_edges)
    assert list(counts) == [24] * 4
    assert not count_error(counts, 24)


def test_divide_by_two_caught():
    input_edges, output_edges = divided_edges([24, 24, 12, 12, 24, 24])
    counts = period_counts(input_edges, output_edges)
    assert 12 in counts
    assert count_error(counts, 24)


def test_single_wrong_period_caught():
    input_edges, output_edges = divided_edges([17, 17, 17, 18, 17])
    assert count_error(period_counts(input_edges, output_edges), 17)


def test_too_few_periods_is_an_error():
    input_edges, output_edges = divided_edges([16, 16, 16])
    counts = period_counts(input_edges, output_edges)
    assert len(counts) == 2
    assert count_error(counts, 16)


def test_stuck_output_is_an_error():
    input_edges = np.arange(200) * PERIOD
    counts = period_counts(input_edges, [])
    assert len(counts) == 0
    assert count_error(counts, 16)


def test_window_counts_whole_periods_inside():
    input_edges, output_edges = divided_edges([20] * 6)
    start, end = output_edges[1], output_edges[3]
    assert list(window_counts(input_edges, output_edges, start, end)) == [20, 20]
    # A period that runs past either end is left out.
    assert list(window_counts(input_edges, output_edges, start + 1e-12, end)) == [20]
    assert list(window_counts(input_edges, output_edges, start, end - 1e-12)) == [20]


def test_window_counts_one_short_fails():
    input_edges, output_edges = divided_edges([25, 25, 24, 25])
    counts = window_counts(input_edges, output_edges, output_edges[2], output_edges[3])
    assert list(counts) == [24]
    assert count_error(counts, 25, 1)


@pytest.mark.parametrize("ratios", [[17, 17, 16, 17], [17, 16, 17, 17]])
def test_window_counts_a_wrong_period_in_either_place(ratios):
    input_edges, output_edges = divided_edges(ratios)
    counts = window_counts(input_edges, output_edges, output_edges[1], output_edges[3])
    assert sorted(counts) == [16, 17]
    assert count_error(counts, 17, 1)


def test_window_counts_empty_window_fails():
    input_edges, output_edges = divided_edges([16] * 4)
    counts = window_counts(input_edges, output_edges, output_edges[1] + 1e-12,
                           output_edges[2] + 1e-12)
    assert len(counts) == 0
    assert count_error(counts, 16, 1)


def test_clearance_known_answer():
    assert clearance([0.0, 100e-12, 200e-12], [130e-12, 260e-12]) == pytest.approx(30e-12, rel=1e-9, abs=0)
    assert clearance([0.0, 100e-12], []) == np.inf
    assert clearance([], [130e-12]) == np.inf


@pytest.mark.parametrize("lag", [0.01e-12, PERIOD / 2 + 0.01e-12])
def test_clearer_edges_keep_off_the_output_edges(lag):
    rises = np.arange(100) * PERIOD
    falls = rises + PERIOD / 2
    output_edges = rises[[10, 30]] + lag
    chosen = clearer_edges(rises, falls, output_edges)
    assert chosen is (falls if lag < PERIOD / 4 else rises)


def coincident(ratios, jitter=0.05e-12):
    """Output edges one input period after their input edge, early and late in turn."""
    rises, output_edges = divided_edges(ratios, delay=PERIOD)
    output_edges = output_edges + jitter * (-1.0) ** np.arange(len(output_edges))
    return rises, rises + PERIOD / 2, output_edges


def test_coincident_output_edges_flip_a_rising_count():
    rises, falls, output_edges = coincident([24] * 4)
    assert list(period_counts(rises, output_edges, 0)) == [23, 25, 23, 25]
    chosen = clearer_edges(rises, falls, output_edges)
    assert chosen is falls
    assert list(window_counts(chosen, output_edges, 0.0, 1.0)) == [24] * 4


def test_coincident_output_edges_still_show_a_short_period():
    rises, falls, output_edges = coincident([24, 24, 23, 24])
    chosen = clearer_edges(rises, falls, output_edges)
    assert list(window_counts(chosen, output_edges, 0.0, 1.0)) == [24, 24, 23, 24]


def test_waveform_counts():
    ratio = 18
    input_edges, output_edges = divided_edges([ratio] * 5)
    t = np.arange(0, input_edges[-1], PERIOD / 40)
    v_in = square_wave(t, input_edges, PERIOD / 2)
    v_out = square_wave(t, output_edges, ratio * PERIOD / 2)
    counts = waveform_counts(t, v_in, v_out, 0.35)
    assert list(counts) == [ratio] * 4


# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------

def write_waveform(path, ratios):
    input_edges, output_edges = divided_edges(ratios)
    t = np.arange(0, input_edges[-1], PERIOD / 40)
    v_in = square_wave(t, input_edges, PERIOD / 2)
    v_out = square_wave(t, output_edges, 8 * PERIOD)
    with open(path, "w") as handle:
        handle.write("time v(in) v(out)\n")
        for row in zip(t, v_in, v_out):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_cli_good_file(tmp_path, capsys):
    path = tmp_path / "good.dat"
    write_waveform(path, [20] * 5)
    assert divider_check.main([str(path), "20", "0.35"]) == 0
    assert "count_error = 0" in capsys.readouterr().out


def test_cli_reports_wrong_ratio(tmp_path, capsys):
    path = tmp_path / "half.dat"
    write_waveform(path, [20, 20, 10, 10, 20])
    assert divider_check.main([str(path), "20", "0.35"]) == 0
    assert "count_error = 1" in capsys.readouterr().out


def test_cli_missing_file(tmp_path):
    assert divider_check.main([str(tmp_path / "absent.dat"), "16", "0.35"]) == 1


def test_cli_garbled_file(tmp_path):
    path = tmp_path / "garbled.dat"
    path.write_text("time v(in) v(out)\n0 0.1 zero\n1e-12 0.2\n")
    assert divider_check.main([str(path), "16", "0.35"]) == 1


def test_cli_missing_column(tmp_path):
    path = tmp_path / "columns.dat"
    path.write_text("time v(in)\n0 0\n1e-12 0.7\n")
    assert divider_check.main([str(path), "16", "0.35"]) == 1


# ------------------------------------------------------------------------------
# Divider bench
# ------------------------------------------------------------------------------

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = importlib.util.spec_from_file_location("divider_bench",
                                              os.path.join(ROOT, "benches", "divider.py"))
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)
VDD = 0.7
SAMPLE = 2e-12


def cycle_rises(plan):
    """Mid-supply rising edge of every input cycle, a quarter period after its bottom."""
    rises = []
    for index, frequency in enumerate(plan.frequencies):
        period = 1.0 / frequency
        for cycle in range(plan.cycles[index + 1] - plan.cycles[index]):
            rises.append(plan.bottoms[index] + (cycle + 0.25) * period)
    return np.array(rises)


def divided(plan, delay=110e-12, changed=None, jitter=0.0):
    """Input and output rising edges of a working divider run through the plan.

    Each period takes the ratio in force at its end. changed maps a ratio to a
    function of its period length, to plant a wrong count. A delay of None puts
    each output edge one input period after its input edge, late and early by
    jitter in turn.
    """
    rises = cycle_rises(plan)
    starts = np.array(plan.cycles[:-1])
    ratio_at = lambda cycle: plan.ratios[np.searchsorted(starts, cycle, side="right") - 1]
    marks = [int(np.ceil((bench.RELEASE + bench.EDGE) * plan.frequencies[0]))]
    while True:
        length = ratio_at(marks[-1] + ratio_at(marks[-1]))
        if changed and ratio_at(marks[-1]) in changed:
            length = changed[ratio_at(marks[-1])](length)
        if marks[-1] + length >= len(rises):
            break
        marks.append(marks[-1] + length)
    if delay is None:
        delay = np.diff(rises)[marks] + jitter * (-1.0) ** np.arange(len(marks))
    return rises, rises[marks] + delay


def pulse_train(t, edges, widths):
    high = np.zeros_like(t, dtype=bool)
    for edge, width in zip(edges, widths):
        high[np.searchsorted(t, edge):np.searchsorted(t, edge + width)] = True
    return np.where(high, VDD, 0.0)


def bench_waveform(plan, **options):
    """Record of a divider run with a supply current that ramps, so the power depends on its window."""
    input_edges, output_edges = divided(plan, **options)
    t = np.arange(0, plan.stop, SAMPLE)
    periods = np.diff(np.append(input_edges, input_edges[-1] + 200e-12))
    v_in = pulse_train(t, input_edges, periods / 2)
    v_out = pulse_train(t, output_edges, np.full(len(output_edges), 1e-9))
    current = -(1e-4 + 2e4 * t)
    return {"time": t, "v(in)": v_in, "v(out)": v_out, "i(vdiv)": current}, output_edges


def ramp_power(start, end):
    return VDD * (1e-4 + 2e4 * (start + end) / 2)


@pytest.mark.parametrize("group", [0, 1])
def test_schedule_leaves_one_whole_period_in_each_window(group):
    plan = bench.schedule(bench.GROUPS[group])
    input_edges, output_edges = divided(plan)
    for ratio, (start, end) in zip(plan.ratios, bench.windows(plan)):
        assert list(window_counts(input_edges, output_edges, start, end)) == [ratio]


def test_schedule_places_changes_mid_period():
    # A change lands at least a quarter period from every output edge, both ways.
    plan = bench.schedule(bench.GROUPS[1])
    _, output_edges = divided(plan, delay=0.0)
    quarter = 0.25 / (bench.OVERDRIVE * bench.REFERENCE)
    for change in plan.changes[1:]:
        assert np.min(np.abs(output_edges - change)) > quarter
    assert plan.stop - output_edges[-1] < 5 * bench.input_period(28)


def test_schedule_input_frequency_follows_the_ratio():
    plan = bench.schedule(bench.GROUPS[0])
    rises = cycle_rises(plan)
    for index, ratio in enumerate(plan.ratios):
        inside = rises[plan.cycles[index] + 1:plan.cycles[index + 1]]
        assert np.diff(inside) == pytest.approx(1 / (1.1 * ratio * 250e6), rel=1e-9)


def test_groups_cover_every_ratio_once():
    assert sorted(ratio for group in bench.GROUPS for ratio in group) == list(range(16, 29))


@pytest.mark.parametrize("group", [0, 1])
def test_bench_judge_all_right(group):
    plan = bench.schedule(bench.GROUPS[group])
    waveform, output_edges = bench_waveform(plan)
    results, power = bench.judge(waveform, plan, VDD)
    assert [(ratio, list(counts), wrong) for ratio, counts, wrong in results] == \
        [(ratio, [ratio], False) for ratio in plan.ratios]
    if 28 in plan.ratios:
        # power over the counted period of N = 28, between its own two output edges
        assert power == pytest.approx(ramp_power(output_edges[-2], output_edges[-1]), rel=1e-3)
    else:
        assert power is None


@pytest.mark.parametrize("ratio", [16, 19, 21])
def test_bench_judge_one_count_short(ratio):
    plan = bench.schedule(bench.GROUPS[0])
    waveform, _ = bench_waveform(plan, changed={ratio: lambda length: length - 1})
    results, _ = bench.judge(waveform, plan, VDD)
    wrong = {entry: counts for entry, counts, flag in results if flag}
    assert list(wrong) == [ratio]
    assert list(wrong[ratio]) == [ratio - 1]


def test_bench_judge_counts_a_divider_stuck_at_one_ratio():
    plan = bench.schedule(bench.GROUPS[1])
    waveform, _ = bench_waveform(plan, changed={ratio: lambda length: 22 for ratio in range(22, 29)})
    results, power = bench.judge(waveform, plan, VDD)
    assert [ratio for ratio, _, wrong in results if wrong] == list(range(23, 29))
    assert power is None


def test_bench_judge_a_missing_output_edge_is_wrong():
    # Twice the ratio leaves no whole period inside the window.
    plan = bench.schedule(bench.GROUPS[0])
    waveform, _ = bench_waveform(plan, changed={18: lambda length: 2 * length})
    results, _ = bench.judge(waveform, plan, VDD)
    assert [(ratio, len(counts)) for ratio, counts, wrong in results if wrong][0] == (18, 0)


def test_bench_judge_ignores_the_period_of_a_change():
    # An extra output edge just after 23 takes over splits that period into two
    # wrong ones, and neither is counted.
    plan = bench.schedule(bench.GROUPS[1])
    input_edges, output_edges = divided(plan)
    extra = plan.changes[1] + 2 * bench.input_period(23)
    output_edges = np.sort(np.append(output_edges, extra))
    assert 0 < np.min(np.abs(np.diff(np.searchsorted(input_edges, output_edges)))) < 22
    for ratio, (start, end) in zip(plan.ratios, bench.windows(plan)):
        assert list(window_counts(input_edges, output_edges, start, end)) == [ratio]


@pytest.mark.parametrize("changed, wrong", [(None, []), ({24: lambda length: length - 1}, [24])])
def test_bench_judge_output_on_an_input_edge(changed, wrong):
    # Output edges one input period after their input edge, 1.5 ps late and
    # early in turn, as at ss for N = 24.
    plan = bench.schedule(bench.GROUPS[1])
    waveform, _ = bench_waveform(plan, delay=None, jitter=1.5e-12, changed=changed)
    results, _ = bench.judge(waveform, plan, VDD)
    assert [ratio for ratio, _, flag in results if flag] == wrong
    assert all(list(counts) == [ratio - (ratio in wrong)] for ratio, counts, _ in results)


def test_bench_judge_level_follows_supply():
    plan = bench.schedule(bench.GROUPS[0])
    waveform, _ = bench_waveform(plan)
    low = dict(waveform, **{name: waveform[name] * 0.665 / VDD for name in ("v(in)", "v(out)")})
    results, _ = bench.judge(low, plan, 0.665)
    assert not any(wrong for _, _, wrong in results)
    results, _ = bench.judge(dict(waveform, **{"v(out)": waveform["v(out)"] * 0.45}), plan, VDD)
    assert all(wrong and len(counts) == 0 for _, counts, wrong in results)


@pytest.mark.parametrize("name", ["v(in)", "v(out)"])
@pytest.mark.parametrize("scale, wrong", [(0.3, True), (0.45, True), (0.55, False), (0.95, False)])
def test_bench_judge_reads_edges_at_mid_supply(name, scale, wrong):
    plan = bench.schedule(bench.GROUPS[1])
    waveform, _ = bench_waveform(plan)
    results, power = bench.judge(dict(waveform, **{name: waveform[name] * scale}), plan, VDD)
    assert all(flag is wrong for _, _, flag in results)
    assert (power is None) is wrong


def run_bench(monkeypatch, capsys, tmp_path, changed=None, groups=None, sweep=None):
    """bench.main on made-up records, with the band search's fastest input at TOP / 1.05.

    sweep maps a swept ratio to the options of its record, or to a function that
    spoils the record.
    """
    for name, value in (("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", "cells.spice"),
                        ("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_VDD", str(VDD))):
        monkeypatch.setenv(name, value)
    if groups is not None:
        monkeypatch.setattr(bench, "GROUPS", groups)
    monkeypatch.setattr(bench, "search_frequency",
                        lambda header, netlist, workdir: (TOP / 1.05, 0.35, 0.35))
    sweep = sweep or {}

    def simulate(plan, header, netlist, workdir, name=None):
        if len(set(plan.ratios)) == 1:
            options = sweep.get(plan.ratios[0], {})
            if callable(options):
                return options(sweep_waveform(plan), plan)
            return sweep_waveform(plan, **options)
        return bench_waveform(plan, changed=changed)[0]

    monkeypatch.setattr(bench, "simulate", simulate)
    status = bench.main()
    return status, capsys.readouterr().out


@pytest.mark.parametrize("groups", [(range(16, 22), range(22, 29)), (range(22, 29), range(16, 22))])
def test_bench_main_all_right(monkeypatch, capsys, tmp_path, groups):
    status, out = run_bench(monkeypatch, capsys, tmp_path, groups=groups)
    assert status == 0
    assert "count_errors = 0\n" in out
    plan = bench.schedule(range(22, 29))
    _, output_edges = bench_waveform(plan)
    value = float(out.split("power_uw_n28 = ")[1].split()[0])
    assert value == pytest.approx(ramp_power(output_edges[-2], output_edges[-1]) * 1e6, rel=1e-3)
    assert out.count("WRONG") == 0
    assert "N 16: counts 16\n" in out and "N 28: counts 28\n" in out


@pytest.mark.parametrize("ratio", [17, 25])
def test_bench_main_counts_a_wrong_ratio(monkeypatch, capsys, tmp_path, ratio):
    status, out = run_bench(monkeypatch, capsys, tmp_path, changed={ratio: lambda length: length + 1})
    assert status == 0
    assert "count_errors = 1\n" in out
    assert out.count("WRONG") == 1
    assert f"N {ratio}: counts {ratio + 1}  WRONG" in out


def test_bench_main_fails_without_power_ratio(monkeypatch, capsys, tmp_path):
    with pytest.raises(SystemExit) as exit_info:
        run_bench(monkeypatch, capsys, tmp_path, changed={28: lambda length: length // 2})
    assert exit_info.value.code == 1


def test_bench_main_refuses_groups_that_miss_a_ratio(monkeypatch, capsys, tmp_path):
    with pytest.raises(SystemExit) as exit_info:
        run_bench(monkeypatch, capsys, tmp_path, groups=(range(16, 21), range(22, 29)))
    assert exit_info.value.code == 1


def test_bench_main_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(SystemExit) as exit_info:
        bench.main()
    assert exit_info.value.code == 1


def bench_deck(monkeypatch, tmp_path, group):
    decks = {}

    def run(text, workdir, name, expect=()):
        decks[name] = text
        raise bench.spice.SpiceError("stopped")

    monkeypatch.setattr(bench.spice, "run", run)
    plan = bench.schedule(group)
    with pytest.raises(SystemExit):
        bench.simulate(plan, "header.spice", "cells.spice", str(tmp_path))
    (text,) = decks.values()
    return plan, {line.split()[0]: line.split()[1:] for line in text.splitlines()
                  if line.strip() and not line.startswith(("*", " "))}


def pwl(fields):
    """(time, value) pairs of a pwl source, with {vdd} read as VDD."""
    values = " ".join(fields).split("pwl(")[1].rstrip(")").split()
    numbers = [float(value.replace("p", "e-12").replace("{vdd}", str(VDD))) for value in values]
    return list(zip(numbers[::2], numbers[1::2]))


def value_at(points, time):
    times, values = zip(*points)
    return np.interp(time, times, values)


@pytest.mark.parametrize("group", [range(16, 22), range(22, 29)])
def test_bench_deck_bits_follow_the_ratio(monkeypatch, tmp_path, group):
    plan, deck = bench_deck(monkeypatch, tmp_path, group)
    assert deck["Xpfd"] == ["vdd", "0", "ref", "out", "en", "up", "dn", "slip", "pfd"]
    ends = plan.changes[1:] + [plan.stop]
    for ratio, start, end in zip(plan.ratios, plan.changes, ends):
        middle = (start + end) / 2
        code = 0
        for bit in range(4):
            fields = deck[f"Vp{bit}"][2:]
            level = value_at(pwl(fields), middle) if "pwl(" in fields[0] else \
                float(fields[0].replace("{vdd}", str(VDD)))
            code += (level > VDD / 2) << bit
        assert code == ratio - 16


@pytest.mark.parametrize("frequencies, step", [([3.6e9, 5.775e9], 3.4e-12),
                                               ([12.5e9, 9e9], 3.2e-12),
                                               ([11.0e9, 12.5e9], 3.2e-12)])
def test_bench_time_step_known_answer(frequencies, step):
    assert bench.time_step(frequencies) == pytest.approx(step, rel=1e-9)


@pytest.mark.parametrize("group, step", [(range(16, 22), 3.4e-12), (range(22, 29), 3.4e-12)])
def test_bench_deck_run_and_reset(monkeypatch, tmp_path, group, step):
    plan, deck = bench_deck(monkeypatch, tmp_path, group)
    tran = deck[".tran"]
    assert float(tran[1].replace("p", "e-12")) == pytest.approx(plan.stop, rel=1e-6)
    assert float(tran[3].replace("p", "e-12")) == pytest.approx(step, rel=1e-3, abs=0)
    assert [time for time, _ in pwl(deck["Vrst"][2:])][1:] == \
        pytest.approx([0.3e-9, 0.315e-9], rel=1e-4, abs=0)


def test_bench_deck_source_frequency_and_slope(monkeypatch, tmp_path):
    plan, deck = bench_deck(monkeypatch, tmp_path, range(16, 22))
    phase = pwl(deck["Vphase"][2:])
    assert phase[0] == (0.0, pytest.approx(-np.pi / 2))
    for ratio, (start, first), (end, last) in zip(plan.ratios, phase, phase[1:]):
        assert (last - first) / (end - start) == pytest.approx(2 * np.pi * 1.1 * ratio * 250e6,
                                                               rel=1e-6)
        # every change falls at the bottom of a cycle
        assert np.sin(last) == pytest.approx(-1.0)
    sharp = pwl(deck["Vsharp"][2:])
    for ratio, change in zip(plan.ratios, [0.0] + plan.changes[1:]):
        gain = value_at(sharp, change + 2e-12) if change else sharp[0][1]
        # mid-supply slope of the source against a 15 ps linear edge
        slope = VDD / 2 * gain / np.tanh(gain) * 2 * np.pi * 1.1 * ratio * 250e6
        assert slope == pytest.approx(VDD / 15e-12, rel=1e-4)


def fake_run(monkeypatch, columns, fraction=1.0):
    """spice.run that writes a record of the given columns up to a fraction of the stop time."""

    def run(text, workdir, name, expect=()):
        stop = float(next(line for line in text.splitlines()
                          if line.startswith(".tran")).split()[2].replace("p", "e-12"))
        t = np.linspace(0, fraction * stop, 50)
        with open(os.path.join(workdir, name + ".dat"), "w") as handle:
            handle.write(" ".join(["time"] + columns) + "\n")
            for value in t:
                handle.write(" ".join(f"{number:.9e}" for number in [value] + [0.0] * len(columns))
                             + "\n")
        return ""

    monkeypatch.setattr(bench.spice, "run", run)


def test_bench_simulate_reads_its_record(monkeypatch, tmp_path):
    fake_run(monkeypatch, ["v(in)", "v(out)", "i(vdiv)"], fraction=0.9995)
    waveform = bench.simulate(bench.schedule(range(16, 22)), "header.spice", "cells.spice",
                              str(tmp_path))
    assert set(waveform) == {"time", "v(in)", "v(out)", "i(vdiv)"}


@pytest.mark.parametrize("columns, fraction", [
    (["v(in)", "v(out)"], 1.0),
    (["v(in)", "i(vdiv)"], 1.0),
    (["v(in)", "v(out)", "i(vdiv)"], 0.998),
    (["v(in)", "v(out)", "i(vdiv)"], 0.5),
])
def test_bench_simulate_refuses_a_short_or_partial_record(monkeypatch, tmp_path, columns,
                                                           fraction):
    fake_run(monkeypatch, columns, fraction)
    with pytest.raises(SystemExit):
        bench.simulate(bench.schedule(range(16, 22)), "header.spice", "cells.spice", str(tmp_path))


def test_bench_simulate_refuses_a_garbled_record(monkeypatch, tmp_path):
    def run(text, workdir, name, expect=()):
        with open(os.path.join(workdir, name + ".dat"), "w") as handle:
            handle.write("time v(in) v(out) i(vdiv)\n0 0 0 zero\n")
        return ""

    monkeypatch.setattr(bench.spice, "run", run)
    with pytest.raises(SystemExit):
        bench.simulate(bench.schedule(range(16, 22)), "header.spice", "cells.spice", str(tmp_path))


# ------------------------------------------------------------------------------
# Boundaries
# ------------------------------------------------------------------------------

def test_exactly_three_periods_are_enough():
    input_edges, output_edges = divided_edges([19] * 4)
    counts = period_counts(input_edges, output_edges)
    assert list(counts) == [19] * 3
    assert not count_error(counts, 19)


@pytest.mark.parametrize("edges, length", [(0, 0), (1, 0), (2, 0), (3, 1)])
def test_counts_from_few_output_edges(edges, length):
    input_edges, output_edges = divided_edges([16] * 4)
    counts = period_counts(input_edges, output_edges[:edges])
    assert len(counts) == length
    assert counts.dtype.kind == "i"


def test_module_runs_as_a_command(tmp_path):
    path = tmp_path / "good.dat"
    write_waveform(path, [20] * 5)
    result = subprocess.run([sys.executable, "-m", "ermis.divider_check", str(path), "20", "0.35"],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0
    assert result.stdout.splitlines() == ["counts = 20 20 20 20", "count_error = 0"]


# ------------------------------------------------------------------------------
# Counts on the input's phase
# ------------------------------------------------------------------------------

def stepped_rises(periods):
    """Rising edges of an input that runs a number of cycles at each period in turn."""
    steps = np.concatenate([np.full(count, period) for count, period in periods])
    return np.concatenate(([0.0], np.cumsum(steps)))


def test_input_phase_known_answer():
    rises = [0.0, 100e-12, 300e-12, 400e-12]
    phase = input_phase(rises, [0.0, 50e-12, 150e-12, 300e-12, 400e-12])
    assert phase == pytest.approx([0.0, 0.5, 1.25, 2.0, 3.0], abs=1e-12)


@pytest.mark.parametrize("times", [[-1e-12], [401e-12]])
def test_input_phase_refuses_times_outside_the_input(times):
    with pytest.raises(ValueError):
        input_phase([0.0, 100e-12, 300e-12, 400e-12], times)


@pytest.mark.parametrize("rises", [[0.0], [0.0, 100e-12, 100e-12, 200e-12], [0.0, 2e-10, 1e-10]])
def test_input_phase_refuses_a_garbled_input(rises):
    with pytest.raises(ValueError):
        input_phase(rises, [50e-12])


def test_phase_counts_steady_input():
    input_edges, output_edges = divided_edges([16] * 5)
    counts, residuals = phase_counts(input_edges, output_edges)
    assert list(counts) == [16] * 5
    assert np.max(np.abs(residuals)) < 1e-9


@pytest.mark.parametrize("first, second", [(1 / 4e9, 1 / 5e9), (1 / 5e9, 1 / 4e9)])
def test_phase_counts_across_a_frequency_step(first, second):
    # Output edges a fixed 60 ps after every 20th rise. The period across the step is
    # left over by the delay times the change of frequency, with its sign.
    rises = stepped_rises([(50, first), (50, second)])
    output_edges = rises[[10, 30, 50, 70]] + 60e-12
    counts, residuals = phase_counts(rises, output_edges)
    assert list(counts) == [20, 20, 20]
    assert residuals == pytest.approx([0.0, 60e-12 / second - 60e-12 / first, 0.0], abs=1e-9)


def test_phase_counts_output_on_an_input_edge():
    # The same edges that flip a count on the rising edges read right on the phase.
    rises, _, output_edges = coincident([24] * 4)
    counts, residuals = phase_counts(rises, output_edges)
    assert list(counts) == [24] * 4
    assert np.max(np.abs(residuals)) < 0.01


@pytest.mark.parametrize("first, second", [(1 / 4e9, 1 / 5e9), (1 / 5e9, 1 / 4e9)])
@pytest.mark.parametrize("delay", [60e-12, 230e-12])
def test_latency_read_from_the_frequency_steps(first, second, delay):
    # The edges from rises 49 and 99 land after the next step once the delay is
    # longer than an input period.
    rises = stepped_rises([(50, first), (50, second), (50, first)])
    output_edges = rises[[9, 29, 49, 69, 89, 109, 129]] + delay
    assert latency(rises, output_edges) == pytest.approx(delay, abs=0.25e-12)
    result = sweep_count(rises, output_edges, output_edges[0], output_edges[-1], 20,
                         delay=latency(rises, output_edges))
    assert result.errors == 0
    assert np.max(np.abs(result.residuals)) < 1e-3


def test_latency_is_zero_without_a_step():
    input_edges, output_edges = divided_edges([16] * 5)
    assert latency(input_edges, output_edges) == 0.0
    assert latency(input_edges, output_edges[:1]) == 0.0


def test_local_frequency_known_answer():
    rises = stepped_rises([(3, 1 / 4e9), (3, 1 / 5e9)])
    assert local_frequency(rises, [0.1e-9, 0.76e-9, rises[-1]]) == pytest.approx([4e9, 5e9, 5e9])


def test_sweep_count_with_a_latency_finds_a_short_period():
    rises = stepped_rises([(60, 1 / 4e9), (60, 1 / 5e9)])
    marks = np.array([10, 30, 49, 69, 89, 109])
    output_edges = rises[marks] + 90e-12
    result = sweep_count(rises, output_edges, output_edges[0], output_edges[-1], 20,
                         delay=latency(rises, output_edges))
    assert list(result.counts) == [20, 19, 20, 20, 20]
    assert result.errors == 1


def test_sweep_count_all_right():
    input_edges, output_edges = divided_edges([20] * 6)
    result = sweep_count(input_edges, output_edges, output_edges[0] - 5 * PERIOD,
                         output_edges[-1] + 3 * PERIOD, 20)
    assert list(result.counts) == [20] * 6
    assert result.errors == 0
    assert result.gaps == pytest.approx([5.0, 3.0], abs=1e-9)


@pytest.mark.parametrize("ratios, errors", [
    ([20, 20, 19, 20, 20], 1),
    ([20, 20, 20, 20, 21], 1),
    ([20, 40, 20, 20], 1),
    ([20, 10, 10, 20, 20], 2),
    ([20, 20, 21, 19, 20], 2),
])
def test_sweep_count_wrong_periods(ratios, errors):
    input_edges, output_edges = divided_edges(ratios)
    result = sweep_count(input_edges, output_edges, output_edges[0], output_edges[-1], 20)
    assert result.errors == errors


@pytest.mark.parametrize("shift, errors", [(0.25, 0), (0.35, 2), (-0.35, 2)])
def test_sweep_count_left_over_phase(shift, errors):
    input_edges, output_edges = divided_edges([20] * 5)
    output_edges[2] += shift * PERIOD
    result = sweep_count(input_edges, output_edges, output_edges[0], output_edges[-1], 20)
    assert list(result.counts) == [20] * 5
    assert result.errors == errors


@pytest.mark.parametrize("kept, errors", [(slice(None, 3), 5), (slice(4, None), 4)])
def test_sweep_count_missing_output_edges(kept, errors):
    # A divider that stops, or starts late, leaves a stretch without output edges,
    # and each period missing there is an error.
    input_edges, output_edges = divided_edges([16] * 7)
    result = sweep_count(input_edges, output_edges[kept], output_edges[0], output_edges[-1], 16)
    assert list(result.counts) == [16] * (len(output_edges[kept]) - 1)
    assert result.errors == errors


def test_sweep_count_no_output_edges():
    input_edges = np.arange(200) * PERIOD
    result = sweep_count(input_edges, [], 0.0, 199 * PERIOD, 16)
    assert len(result.counts) == 0
    assert result.errors == 199 // 16


def test_steady_frequency_known_answer():
    rises = stepped_rises([(40, 1 / 4e9), (40, 1 / 5e9)])
    assert steady_frequency(rises, 0.0, rises[40]) == pytest.approx(4e9, rel=1e-9)
    assert steady_frequency(rises, rises[40], rises[-1]) == pytest.approx(5e9, rel=1e-9)


def test_steady_frequency_refuses_a_drifting_input():
    rises = stepped_rises([(40, 1 / 4e9), (40, 1 / 4.1e9)])
    with pytest.raises(ValueError):
        steady_frequency(rises, 0.0, rises[-1])
    chirp = np.cumsum(np.linspace(250e-12, 252.6e-12, 40))
    with pytest.raises(ValueError):
        steady_frequency(chirp, 0.0, chirp[-1])


def test_steady_frequency_refuses_too_few_edges():
    rises = stepped_rises([(3, 1 / 4e9)])
    with pytest.raises(ValueError):
        steady_frequency(rises, 0.0, rises[-1])


def test_whole_periods_known_answer():
    edges = [1.0, 2.0, 3.0, 4.0]
    assert whole_periods(edges, 1.0, 4.0) == 3
    assert whole_periods(edges, 1.5, 4.0) == 2
    assert whole_periods(edges, 1.5, 1.9) == 0


# ------------------------------------------------------------------------------
# Divider bench sweeps
# ------------------------------------------------------------------------------

TOP = 8.8e9


def sweep_edges(plan, wrong_step=None, delay=110e-12):
    """Input and output rising edges of a divider run through a sweep plan.

    wrong_step plants one period of ratio - 1 that begins in that step.
    """
    rises = cycle_rises(plan)
    ratio = plan.ratios[0]
    marks = [int(np.ceil((bench.RELEASE + bench.EDGE) * plan.frequencies[0]))]
    planted = False
    while True:
        step = np.searchsorted(plan.cycles, marks[-1], side="right") - 1
        length = ratio
        if step == wrong_step and not planted and rises[marks[-1]] > plan.changes[0] + 1.5e-9:
            length, planted = ratio - 1, True
        if marks[-1] + length >= len(rises):
            break
        marks.append(marks[-1] + length)
    assert wrong_step is None or planted
    return rises, rises[marks] + delay


def sweep_waveform(plan, **options):
    """Record with 6 ps linear edges, sampled at its corners, so crossings are exact."""
    rises, output_edges = sweep_edges(plan, **options)
    falls = rises + 0.5 / np.repeat(plan.frequencies, np.diff(plan.cycles))[:len(rises)]
    ramp = 3e-12

    def knots(ups, downs):
        times = np.concatenate([ups - ramp, ups + ramp, downs - ramp, downs + ramp])
        levels = np.concatenate([np.zeros(len(ups)), np.full(len(ups), VDD),
                                 np.full(len(downs), VDD), np.zeros(len(downs))])
        order = np.argsort(times)
        return times[order], levels[order]

    in_knots = knots(rises, falls)
    out_knots = knots(output_edges, output_edges + 0.4e-9)
    t = np.unique(np.concatenate([[0.0, plan.stop], in_knots[0], out_knots[0]]))
    return {"time": t, "v(in)": np.interp(t, *in_knots), "v(out)": np.interp(t, *out_knots),
            "i(vdiv)": np.full(len(t), -1e-4)}


def single(ratio, top=TOP):
    """A whole sweep as one transient, the slowest step held as in the bench."""
    return bench.sweep_schedule(ratio, bench.sweep_frequencies(ratio, top),
                                bench.LEAK_PERIODS if ratio == 16 else bench.SWEEP_PERIODS)


@pytest.mark.parametrize("ratio, top, first, count", [(16, 8.8e9, 3.6e9, 6), (28, 8.8e9, 6.3e9, 3),
                                                      (28, 6.0e9, 6.3e9, 1)])
def test_sweep_frequencies_step_up_to_the_top(ratio, top, first, count):
    frequencies = bench.sweep_frequencies(ratio, top)
    assert len(frequencies) == count
    assert frequencies[0] == pytest.approx(first, rel=1e-12)
    if count > 1:
        assert frequencies[-1] == pytest.approx(top, rel=1e-12)
        steps = np.diff(np.log(frequencies))
        assert np.all(steps > 0) and np.all(steps <= np.log(1.25) + 1e-12)
        assert steps == pytest.approx(steps[0], rel=1e-9)


def test_sweep_schedule_holds_each_frequency():
    frequencies = bench.sweep_frequencies(16, TOP)
    plan = bench.sweep_schedule(16, frequencies, 2)
    lengths = np.diff(plan.cycles)
    assert list(lengths[1:-1]) == [16 + 1] * (len(lengths) - 2)
    assert lengths[-1] == 2 * 16 + 1
    assert lengths[0] == 3 * 16 + 1 + 16 + int(np.ceil(315e-12 * 3.6e9))
    assert np.diff(plan.bottoms) == pytest.approx(lengths / np.array(plan.frequencies), rel=1e-12)
    assert plan.stop == plan.bottoms[-1]
    assert plan.ratios == [16] * len(plan.frequencies)


@pytest.mark.parametrize("ratio, first", [(16, 3 * 16 + 1), (28, 28 + 1)])
def test_sweep_plans_split_the_sweep_slower_half_first(ratio, first):
    plans = bench.sweep_plans(ratio, TOP)
    frequencies = bench.sweep_frequencies(ratio, TOP)
    assert len(plans) == 2
    assert [f for plan in plans for f in plan.frequencies] == frequencies
    assert max(plans[0].frequencies) < min(plans[1].frequencies)
    assert len(plans[0].frequencies) >= len(plans[1].frequencies)
    start = lambda plan: np.diff(plan.cycles)[0] - ratio - int(np.ceil(315e-12 * plan.frequencies[0]))
    # only the slowest step of N = 16 is held longer
    assert start(plans[0]) == first
    assert start(plans[1]) == ratio + 1 + (ratio if len(plans[1].frequencies) == 1 else 0)
    assert np.diff(plans[0].cycles)[-1] == 2 * ratio + 1


def test_sweep_plans_one_run_when_the_top_is_low():
    plans = bench.sweep_plans(28, 6.0e9)
    assert len(plans) == 1 and plans[0].frequencies == [pytest.approx(6.3e9)]


@pytest.mark.parametrize("ratio", [16, 28])
def test_bench_judge_sweep_all_right(ratio):
    plan = single(ratio)
    sweep = bench.judge_sweep(sweep_waveform(plan), plan, VDD)
    assert sweep.errors == 0
    # the 110 ps latency, read back, leaves nothing over across the steps
    assert sweep.delays == [pytest.approx(110e-12, rel=0.02)]
    assert sweep.residual < 0.005
    periods = [held for _, _, held, _ in sweep.segments]
    assert periods[0] >= (2 if ratio == 16 else 0)
    assert min(edges for _, _, _, edges in sweep.segments) >= 1
    assert sweep.counted >= len(plan.frequencies) + (2 if ratio == 16 else 0)
    assert [measured for _, measured, _, _ in sweep.segments] == \
        pytest.approx(plan.frequencies, rel=1e-6)
    assert bench.covered(sweep, max) == pytest.approx(TOP, rel=1e-6)
    assert bench.covered(sweep, min) == pytest.approx(0.9 * ratio * 250e6, rel=1e-6)


@pytest.mark.parametrize("ratio", [16, 28])
@pytest.mark.parametrize("step", [0, -1])
def test_bench_judge_sweep_miscount_at_either_end(ratio, step):
    plan = single(ratio)
    wrong_step = step % len(plan.frequencies)
    sweep = bench.judge_sweep(sweep_waveform(plan, wrong_step=wrong_step), plan, VDD)
    # the short period and the one after it, which starts an input cycle early
    assert sweep.errors == 1


def test_bench_judge_sweep_refuses_an_input_off_its_plan():
    plan = single(16)
    other = single(16, 0.97 * TOP)
    with pytest.raises(ValueError):
        bench.judge_sweep(sweep_waveform(other), plan, VDD)


def test_bench_judge_sweep_refuses_an_input_that_stops():
    plan = single(28)
    waveform = sweep_waveform(plan)
    late = waveform["time"] > plan.stop - 3e-9
    waveform["v(in)"][late] = 0.0
    with pytest.raises(ValueError):
        bench.judge_sweep(waveform, plan, VDD)


def test_bench_judge_sweep_stuck_output_counts_errors():
    plan = single(16)
    waveform = sweep_waveform(plan)
    waveform["v(out)"][waveform["time"] > plan.bottoms[3]] = 0.0
    sweep = bench.judge_sweep(waveform, plan, VDD)
    assert sweep.errors >= (plan.cycles[-1] - plan.cycles[3]) // 16 - 1
    assert bench.covered(sweep, max) < plan.frequencies[3]


@pytest.mark.parametrize("segments", [[(1, 4e9, 3, 4), (1, 5e9, 0, 1), (1, 6e9, 0, 0)],
                                      [(1, 6e9, 0, 0), (1, 5e9, 0, 1), (1, 4e9, 3, 4)]])
def test_bench_covered_picks_from_held_steps_in_either_order(segments):
    sweep = bench.Sweep(16, 10, 0, 0.0, segments, [0.0])
    assert bench.covered(sweep, max) == 5e9
    assert bench.covered(sweep, min) == 4e9
    assert bench.covered(bench.Sweep(16, 0, 3, 0.0, [(1, 4e9, 0, 0)], [0.0]), max) is None


@pytest.mark.parametrize("ratio, code", [(16, 0), (28, 12)])
@pytest.mark.parametrize("part", [0, 1])
def test_bench_deck_sweep(monkeypatch, tmp_path, ratio, code, part):
    decks = {}

    def run(text, workdir, name, expect=()):
        decks[name] = text
        raise bench.spice.SpiceError("stopped")

    monkeypatch.setattr(bench.spice, "run", run)
    plan = bench.sweep_plans(ratio, TOP)[part]
    with pytest.raises(SystemExit):
        bench.simulate(plan, "header.spice", "cells.spice", str(tmp_path), "sweep")
    (name, text), = decks.items()
    assert name == "sweep"
    deck = {line.split()[0]: line.split()[1:] for line in text.splitlines()
            if line.strip() and not line.startswith(("*", " "))}
    step = min(3.4e-12, 1 / (max(plan.frequencies) * 25))
    assert float(deck[".tran"][3].replace("p", "e-12")) == pytest.approx(step, rel=1e-3)
    levels = [float(deck[f"Vp{bit}"][2].replace("{vdd}", str(VDD))) for bit in range(4)]
    assert sum((level > VDD / 2) << bit for bit, level in enumerate(levels)) == code
    phase = pwl(deck["Vphase"][2:])
    assert len(phase) == len(plan.frequencies) + 1
    for frequency, (start, first), (end, last) in zip(plan.frequencies, phase, phase[1:]):
        assert (last - first) / (end - start) == pytest.approx(2 * np.pi * frequency, rel=1e-6)


BIAS_LOG = "v(vmid) = 3.51e-01\nv(vcmid) = 3.48e-01\n"


def test_bench_search_frequency(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(bench.spice, "run", lambda text, workdir, name, expect=(): BIAS_LOG)

    def ring(header, netlist, workdir, band, vcoarse, vfine, vmid):
        calls.append((band, vcoarse, vfine, vmid))
        return 8.1e9

    monkeypatch.setattr(bench.vco, "ring_frequency", ring)
    assert bench.search_frequency("h", "n", str(tmp_path)) == (8.1e9, 0.351, 0.348)
    assert calls == [(0, 0.348, 0.351, 0.351)]


@pytest.mark.parametrize("log", ["v(vmid) = 3.51e-01\n", BIAS_LOG + BIAS_LOG, ""])
def test_bench_search_frequency_needs_both_levels_once(monkeypatch, tmp_path, log):
    monkeypatch.setattr(bench.spice, "run", lambda text, workdir, name, expect=(): log)
    monkeypatch.setattr(bench.vco, "ring_frequency", lambda *args: 8.1e9)
    with pytest.raises(SystemExit):
        bench.search_frequency("h", "n", str(tmp_path))


def test_bench_main_prints_the_sweeps(monkeypatch, capsys, tmp_path):
    status, out = run_bench(monkeypatch, capsys, tmp_path)
    assert status == 0
    assert "count_errors = 0\n" in out
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    assert float(figures["search_ghz"]) == pytest.approx(TOP / 1.05e9, rel=1e-4)
    for ratio in (16, 28):
        plans = bench.sweep_plans(ratio, TOP)
        assert float(figures[f"highest_ghz_{ratio}"]) == pytest.approx(TOP / 1e9, rel=1e-4)
        assert float(figures[f"lowest_ghz_{ratio}"]) == pytest.approx(0.225 * ratio, rel=1e-4)
        counted = int(figures[f"sweep_periods_{ratio}"])
        assert counted == sum(bench.judge_sweep(sweep_waveform(plan), plan, VDD).counted
                              for plan in plans)
        assert counted >= sum(len(plan.frequencies) for plan in plans)


@pytest.mark.parametrize("ratio", [16, 28])
def test_bench_main_adds_sweep_errors(monkeypatch, capsys, tmp_path, ratio):
    # one short period planted in each of the sweep's two runs
    status, out = run_bench(monkeypatch, capsys, tmp_path, sweep={ratio: {"wrong_step": 0}},
                            changed={20: lambda length: length + 1})
    assert status == 0
    assert "count_errors = 3\n" in out
    assert f"N {ratio} sweep:" in out and out.count("WRONG") == 2


def spoil_input(waveform, plan):
    waveform["v(in)"][waveform["time"] > plan.bottoms[1]] *= 0.4
    return waveform


def slower_input(waveform, plan):
    return sweep_waveform(plan._replace(frequencies=[0.97 * f for f in plan.frequencies]))


@pytest.mark.parametrize("spoil", [spoil_input, slower_input])
def test_bench_main_fails_on_a_spoilt_sweep(monkeypatch, capsys, tmp_path, spoil):
    with pytest.raises(SystemExit) as exit_info:
        run_bench(monkeypatch, capsys, tmp_path, sweep={28: spoil})
    assert exit_info.value.code == 1


# ------------------------------------------------------------------------------
# One latency for several records
# ------------------------------------------------------------------------------

def recorded_sweeps(path=os.path.join(CASES, "divider_n28_ff_wire.csv")):
    """(rises, output edges) of each record in a case file, the edge out of reset dropped."""
    edges = {}
    with open(path) as handle:
        for record, kind, time in csv.reader(line for line in handle if not line.startswith("#")):
            edges.setdefault(int(record), {}).setdefault(kind, []).append(float(time))
    records = []
    for record in sorted(edges):
        rises, output_edges = np.array(edges[record]["in"]), np.array(edges[record]["out"])[1:]
        records.append((rises, output_edges[output_edges <= rises[-1]]))
    return records


def test_joint_latency_rules_out_an_alias_of_a_short_record():
    # The second run of N = 28 at ff with doubled wire loads holds three periods. Alone
    # it fits 426 ps, five input cycles past the true latency, with one count off.
    records = recorded_sweeps()
    alone = latency(*records[1])
    assert alone == pytest.approx(426e-12, abs=1e-12)
    assert sweep_count(*records[1], records[1][1][0], records[1][0][-1], 28, delay=alone).errors == 1
    delay = joint_latency(records)
    assert delay == pytest.approx(103e-12, abs=2e-12)
    for rises, output_edges in records:
        assert sweep_count(rises, output_edges, output_edges[0], rises[-1], 28, delay=delay).errors == 0
    # Either order of the records gives the same latency
    assert joint_latency(records[::-1]) == delay


def test_joint_latency_keeps_a_real_miscount():
    rises = stepped_rises([(60, 1 / 4e9), (60, 1 / 5e9)])
    right = rises[[10, 30, 50, 70, 90, 110]] + 90e-12
    wrong = rises[[10, 30, 49, 69, 89, 109]] + 90e-12
    delay = joint_latency([(rises, right), (rises, wrong)])
    assert delay == pytest.approx(90e-12, abs=0.5e-12)
    assert sweep_count(rises, wrong, wrong[0], wrong[-1], 20, delay=delay).errors == 1
    assert joint_latency([(rises[:50], rises[[10, 30]])]) == 0.0
