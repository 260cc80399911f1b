# ==============================================================================
# test_divider_check.py : divide-ratio count on known edge trains
# ==============================================================================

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
