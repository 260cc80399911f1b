# ==============================================================================
# divider_check.py : divide-ratio count from divider waveforms
# ==============================================================================

import argparse
import sys
from collections import namedtuple

import numpy as np

from ermis.measure import crossings, read_wrdata

START_PERIODS = 1
MIN_PERIODS   = 3
RESIDUAL_MAX  = 0.3
SPREAD_MAX    = 0.01
STEP_MIN      = 0.01
LATENCY_MAX   = 500e-12
LATENCY_STEP  = 0.25e-12


# ------------------------------------------------------------------------------
# Counting
# ------------------------------------------------------------------------------

def period_counts(input_edges, output_edges, skip_periods=START_PERIODS):
    """Input rising edges in each whole output period (a, b], after the start-up periods."""
    input_edges = np.asarray(input_edges, dtype=float)
    output_edges = np.asarray(output_edges, dtype=float)[skip_periods:]
    ranks = np.searchsorted(input_edges, output_edges, side="right")
    return np.diff(ranks)


def window_counts(input_edges, output_edges, start, end):
    """Input edges in each whole output period (a, b] with start <= a and b <= end."""
    output_edges = np.asarray(output_edges, dtype=float)
    inside = output_edges[(output_edges >= start) & (output_edges <= end)]
    return period_counts(input_edges, inside, skip_periods=0)


def clearance(input_edges, output_edges):
    """Shortest time between any output edge and any input edge, inf when either is empty."""
    input_edges = np.asarray(input_edges, dtype=float)
    output_edges = np.asarray(output_edges, dtype=float)
    if len(input_edges) == 0 or len(output_edges) == 0:
        return np.inf
    return float(np.min(np.abs(output_edges[:, None] - input_edges[None, :])))


def clearer_edges(rises, falls, output_edges):
    """The rising or falling input edges, whichever keep farther from every output edge.

    An output edge that lands on an input edge can fall on either side of it from
    one period to the next, so a sub-picosecond shift would move a count by one.
    """
    return rises if clearance(rises, output_edges) >= clearance(falls, output_edges) else falls


def count_error(counts, ratio, min_periods=MIN_PERIODS):
    """True unless at least min_periods periods were counted and each holds exactly ratio edges."""
    counts = np.asarray(counts)
    return bool(len(counts) < min_periods or np.any(counts != ratio))


def input_phase(rises, times):
    """Input cycles elapsed at each time, interpolated between the rising edges around it.

    A time outside the span of the rising edges has no phase and raises ValueError.
    """
    rises = np.asarray(rises, dtype=float)
    times = np.asarray(times, dtype=float)
    if len(rises) < 2 or np.any(np.diff(rises) <= 0):
        raise ValueError("input rising edges are too few or not increasing")
    if len(times) and (times.min() < rises[0] or times.max() > rises[-1]):
        raise ValueError("a time lies outside the input's rising edges")
    index = np.minimum(np.searchsorted(rises, times, side="right") - 1, len(rises) - 2)
    return index + (times - rises[index]) / (rises[index + 1] - rises[index])


def local_frequency(rises, times):
    """Input frequency over the rising-edge interval that holds each time."""
    rises = np.asarray(rises, dtype=float)
    index = np.clip(np.searchsorted(rises, np.asarray(times, dtype=float), side="right") - 1,
                    0, len(rises) - 2)
    return 1.0 / (rises[index + 1] - rises[index])


def phase_counts(rises, output_edges):
    """Whole input cycles in each output period, and what is left over in cycles.

    The count is read from the input's phase, so an output edge that lands on an
    input edge cannot move it by one. Across a change of input frequency a period
    is left over by about the divider's delay times the change of frequency.
    """
    phase = input_phase(rises, output_edges)
    elapsed = np.diff(phase)
    counts = np.rint(elapsed).astype(int)
    return counts, elapsed - counts


def _latency_misfit(rises, output_edges, trials, step_min, longest):
    """Sum of squared left-over phase at each trial latency, or None when the record
    holds no change of frequency and so no trace of the latency."""
    rises = np.asarray(rises, dtype=float)
    output_edges = np.asarray(output_edges, dtype=float)
    output_edges = output_edges[output_edges - longest >= rises[0]] if len(rises) else output_edges
    if len(output_edges) < 2:
        return None
    frequency = local_frequency(rises, output_edges)
    if not np.any(np.abs(np.diff(frequency)) >= step_min * frequency[:-1]):
        return None
    shifted = output_edges[None, :] - trials[:, None]
    elapsed = np.diff(input_phase(rises, shifted.ravel()).reshape(shifted.shape), axis=1)
    return np.sum((elapsed - np.rint(elapsed)) ** 2, axis=1)


def joint_latency(records, step_min=STEP_MIN, longest=LATENCY_MAX, resolution=LATENCY_STEP):
    """One divider latency in s for several records of (rises, output edges).

    The latency from 0 to longest whose periods come nearest whole cycles over every
    record together is taken. A record with few periods across its steps can fit a
    latency several input cycles too long as well as the true one, with one count
    off, and the other records rule that out. It is 0 when no record changes its
    input frequency by step_min over a period.
    """
    trials = np.arange(0.0, longest, resolution)
    total = None
    for rises, output_edges in records:
        misfit = _latency_misfit(rises, output_edges, trials, step_min, longest)
        if misfit is not None:
            total = misfit if total is None else total + misfit
    if total is None:
        return 0.0
    return float(trials[int(np.argmin(total))])


def latency(rises, output_edges, step_min=STEP_MIN, longest=LATENCY_MAX,
            resolution=LATENCY_STEP):
    """Divider latency in s that leaves the least phase over across changes of frequency.

    Each output edge is read on the input's phase a trial latency before it, and the
    latency from 0 to longest whose periods come nearest whole cycles is taken. It is
    0 when the input frequency changes by less than step_min over every period,
    because the phase then holds no trace of the latency.
    """
    return joint_latency([(rises, output_edges)], step_min, longest, resolution)


SweepCount = namedtuple("SweepCount", "counts residuals errors gaps")


def sweep_count(rises, output_edges, start, stop, ratio, residual_max=RESIDUAL_MAX, delay=0.0):
    """Every output period between start and stop checked against ratio input cycles.

    A period is wrong when its count is not ratio or its left-over phase reaches
    residual_max. The stretches from start to the first output edge and from the last
    one to stop must each be shorter than ratio + residual_max cycles. A longer one
    means that output edges are missing, and it adds one error for each ratio cycles
    it holds. Each output edge is read on the input's phase delay seconds before it,
    which takes the divider's latency out of the periods across a change of frequency.
    """
    output_edges = np.asarray(output_edges, dtype=float)
    inside = output_edges[(output_edges >= start) & (output_edges <= stop)] - delay
    start, stop = start - delay, stop - delay
    counts, residuals = phase_counts(rises, inside)
    errors = int(np.sum((counts != ratio) | (np.abs(residuals) >= residual_max)))

    if len(inside):
        marks = input_phase(rises, [start, inside[0], inside[-1], stop])
        gaps = np.array([marks[1] - marks[0], marks[3] - marks[2]])
    else:
        marks = input_phase(rises, [start, stop])
        gaps = np.array([marks[1] - marks[0]])
    long_gaps = gaps[gaps >= ratio + residual_max]
    errors += int(np.sum((long_gaps + residual_max) // ratio))
    return SweepCount(counts, residuals, errors, gaps)


def steady_frequency(rises, start, stop, spread_max=SPREAD_MAX, min_periods=4):
    """Mean input frequency over the rising edges from start to stop.

    The input must hold its frequency there: a window with fewer than min_periods whole
    periods, or whose longest and shortest periods differ by spread_max of the mean or
    more, raises ValueError.
    """
    rises = np.asarray(rises, dtype=float)
    inside = rises[(rises >= start) & (rises <= stop)]
    if len(inside) - 1 < min_periods:
        raise ValueError(f"{max(len(inside) - 1, 0)} input periods from {start * 1e9:.3f} ns "
                         f"to {stop * 1e9:.3f} ns, need {min_periods}")
    periods = np.diff(inside)
    mean = (inside[-1] - inside[0]) / len(periods)
    if not (periods.max() - periods.min()) / mean < spread_max:
        raise ValueError(f"input period spreads by {(periods.max() - periods.min()) / mean:.2%} "
                         f"from {start * 1e9:.3f} ns to {stop * 1e9:.3f} ns")
    return 1.0 / mean


def whole_periods(output_edges, start, stop):
    """Output periods that begin and end between start and stop."""
    output_edges = np.asarray(output_edges, dtype=float)
    return max(int(np.sum((output_edges >= start) & (output_edges <= stop))) - 1, 0)


def waveform_counts(t, v_in, v_out, level, skip_periods=START_PERIODS):
    """Counts from sampled input and output waveforms, both judged at level."""
    return period_counts(crossings(t, v_in, level, "rise"),
                         crossings(t, v_out, level, "rise"), skip_periods)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Count input edges per divider output period.")
    parser.add_argument("wrdata", help="ngspice wrdata file with time, input and output")
    parser.add_argument("ratio", type=int, help="expected divide ratio")
    parser.add_argument("level", type=float, help="threshold in volts, usually vdd/2")
    parser.add_argument("--input", default="v(in)", help="input column name")
    parser.add_argument("--output", default="v(out)", help="output column name")
    args = parser.parse_args(argv)

    try:
        data = read_wrdata(args.wrdata)
        for name in (args.input, args.output):
            if name not in data:
                raise ValueError(f"{args.wrdata}: no column '{name}'")
        counts = waveform_counts(data["time"], data[args.input], data[args.output], args.level)
    except ValueError as error:
        print(f"divider_check: {error}", file=sys.stderr)
        return 1

    print("counts = " + " ".join(str(count) for count in counts))
    print(f"count_error = {int(count_error(counts, args.ratio))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
