# ==============================================================================
# divider_check.py : divide-ratio count from divider waveforms
# ==============================================================================

import argparse
import sys

import numpy as np

from ermis.measure import crossings, read_wrdata

START_PERIODS = 1
MIN_PERIODS = 3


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
