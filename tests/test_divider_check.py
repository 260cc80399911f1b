# ==============================================================================
# test_divider_check.py : divide-ratio count on known edge trains
# ==============================================================================

import importlib.util
import os
import subprocess
import sys

import numpy as np
import pytest

from ermis import divider_check
from ermis.divider_check import count_error, period_counts, waveform_counts

PERIOD = 1.0 / 7.7e9
DELAY = 85e-12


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


def bench_waveform(ratios, vdd=VDD):
    """Input, output and a supply current that ramps, so the power depends on its window."""
    input_edges, output_edges = divided_edges(ratios)
    t = np.arange(0, input_edges[-1], PERIOD / 40)
    v_in = square_wave(t, input_edges, PERIOD / 2) * vdd / 0.7
    v_out = square_wave(t, output_edges, 3 * PERIOD) * vdd / 0.7
    current = -(1e-4 + 2e4 * t)
    return {"time": t, "v(in)": v_in, "v(out)": v_out, "i(vdiv)": current}, output_edges


def ramp_power(start, end, vdd=VDD):
    return vdd * (1e-4 + 2e4 * (start + end) / 2)


@pytest.mark.parametrize("ratio", [16, 27])
def test_bench_judge_known_power(ratio):
    waveform, output_edges = bench_waveform([ratio] * 5)
    counts, wrong, power = bench.judge(waveform, ratio, VDD)
    assert list(counts) == [ratio] * 4
    assert not wrong
    first, last = output_edges[1], output_edges[-1]
    assert power == pytest.approx(ramp_power(first, last), rel=1e-3)


def test_bench_judge_level_follows_supply():
    waveform, _ = bench_waveform([20] * 5, vdd=0.665)
    counts, wrong, _ = bench.judge(waveform, 20, 0.665)
    assert list(counts) == [20] * 4 and not wrong
    waveform, _ = bench_waveform([20] * 5, vdd=0.3)
    counts, wrong, power = bench.judge(waveform, 20, 0.665)
    assert wrong and power is None and len(counts) == 0


def test_bench_judge_wrong_count():
    waveform, _ = bench_waveform([21, 21, 21, 22, 21])
    counts, wrong, power = bench.judge(waveform, 21, VDD)
    assert wrong
    assert power is None
    assert 22 in counts


def run_bench(monkeypatch, capsys, tmp_path, wrong_ratio=None):
    for name, value in (("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", "cells.spice"),
                        ("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_VDD", str(VDD))):
        monkeypatch.setenv(name, value)

    def simulate(ratio, header, netlist, workdir):
        ratios = [ratio] * 5
        if ratio == wrong_ratio:
            ratios[2] = ratio // 2
        return bench_waveform(ratios)[0]

    monkeypatch.setattr(bench, "simulate", simulate)
    status = bench.main()
    return status, capsys.readouterr().out


def test_bench_main_all_right(monkeypatch, capsys, tmp_path):
    status, out = run_bench(monkeypatch, capsys, tmp_path)
    assert status == 0
    assert "count_errors = 0\n" in out
    _, output_edges = bench_waveform([28] * 5)
    power = ramp_power(output_edges[1], output_edges[-1])
    value = float(out.split("power_uw_n28 = ")[1].split()[0])
    assert value == pytest.approx(power * 1e6, rel=1e-3)
    assert out.count("WRONG") == 0
    assert "N 16: counts 16 16 16 16\n" in out


@pytest.mark.parametrize("ratio", [16, 22])
def test_bench_main_counts_a_wrong_ratio(monkeypatch, capsys, tmp_path, ratio):
    status, out = run_bench(monkeypatch, capsys, tmp_path, wrong_ratio=ratio)
    assert status == 0
    assert "count_errors = 1\n" in out
    assert out.count("WRONG") == 1
    assert f"N {ratio}: counts" in out.split("WRONG")[0].splitlines()[-1]


def test_bench_main_fails_without_power_ratio(monkeypatch, capsys, tmp_path):
    with pytest.raises(SystemExit) as exit_info:
        run_bench(monkeypatch, capsys, tmp_path, wrong_ratio=28)
    assert exit_info.value.code == 1


def test_bench_main_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(SystemExit) as exit_info:
        bench.main()
    assert exit_info.value.code == 1


def bench_deck(monkeypatch, tmp_path, ratio):
    decks = {}

    def run(text, workdir, name, expect=()):
        decks[name] = text
        raise bench.spice.SpiceError("stopped")

    monkeypatch.setattr(bench.spice, "run", run)
    with pytest.raises(SystemExit):
        bench.simulate(ratio, "header.spice", "cells.spice", str(tmp_path))
    return {line.split()[0]: line.split()[1:] for line in decks[f"divider_n{ratio}"].splitlines()
            if line.strip() and not line.startswith(("*", " "))}


@pytest.mark.parametrize("ratio, high", [(28, {"Vp2", "Vp3"}), (21, {"Vp0", "Vp2"}),
                                         (16, set()), (23, {"Vp0", "Vp1", "Vp2"})])
def test_bench_deck(monkeypatch, tmp_path, ratio, high):
    deck = bench_deck(monkeypatch, tmp_path, ratio)
    assert deck["Xpfd"] == ["vdd", "0", "ref", "out", "en", "up", "dn", "slip", "pfd"]
    for name in ("Vp0", "Vp1", "Vp2", "Vp3"):
        assert deck[name][-1] == ("{vdd}" if name in high else "0")

    # Input at 10 % above N times the reference, high for half a period between 15 ps edges
    period = 1 / (1.1 * ratio * 250e6)
    pulse = " ".join(deck["Vsrc"][2:]).replace("pulse(", "").replace(")", "").split()
    assert [float(value.replace("p", "e-12").replace("{vdd}", "0.7")) for value in pulse] == \
        pytest.approx([0, 0.7, 0, 15e-12, 15e-12, period / 2 - 15e-12, period], rel=1e-5)

    # Reset released over 15 ps from 0.3 ns
    reset = " ".join(deck["Vrst"][2:]).replace("pwl(", "").replace(")", "").split()
    assert [float(value) for value in reset[2::2]] == pytest.approx([0.3e-9, 0.315e-9])

    tran = deck[".tran"]
    assert float(tran[1]) == pytest.approx(0.3e-9 + 4.3 * ratio * period, rel=1e-5)
    assert float(tran[3]) == pytest.approx(2.6e-12, rel=1e-5)


def fake_run(monkeypatch, columns, fraction=1.0):
    """spice.run that writes a record of the given columns up to a fraction of the stop time."""

    def run(text, workdir, name, expect=()):
        stop = float(next(line for line in text.splitlines() if line.startswith(".tran")).split()[2])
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
    waveform = bench.simulate(20, "header.spice", "cells.spice", str(tmp_path))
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
        bench.simulate(20, "header.spice", "cells.spice", str(tmp_path))


def test_bench_judge_needs_mid_supply():
    # An input that stops short of mid-supply gives no count, and one that reaches
    # 95 % of the supply counts in full.
    waveform, _ = bench_waveform([20] * 5)
    for scale, wrong in ((0.45, True), (0.95, False)):
        partial = dict(waveform, **{"v(in)": waveform["v(in)"] * scale})
        assert bench.judge(partial, 20, VDD)[1] is wrong
    for scale, wrong in ((0.45, True), (0.95, False)):
        partial = dict(waveform, **{"v(out)": waveform["v(out)"] * scale})
        assert bench.judge(partial, 20, VDD)[1] is wrong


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
