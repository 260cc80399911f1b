# ==============================================================================
# measure.py : waveform figures from ngspice wrdata output
# ==============================================================================

import argparse
import math
import os
import sys

import numpy as np


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def read_wrdata(path):
    """Return the columns of an ngspice wrdata file (wr_singlescale, wr_vecnames) by name."""
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty file")

    names = lines[0]
    if names[0].lower() != "time":
        raise ValueError(f"{path}: first column is '{names[0]}', not 'time'")
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: repeated column name in header")
    rows = lines[1:]
    if not rows:
        raise ValueError(f"{path}: header with no data")

    values = np.empty((len(rows), len(names)))
    for index, fields in enumerate(rows):
        if len(fields) != len(names):
            raise ValueError(f"{path}: line {index + 2} has {len(fields)} fields, "
                             f"header has {len(names)}")
        try:
            values[index] = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}: line {index + 2} holds a non-numeric field") from None
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{path}: non-finite value in data")
    if np.any(np.diff(values[:, 0]) < 0):
        raise ValueError(f"{path}: time is not monotonic")

    return {name: values[:, column].copy() for column, name in enumerate(names)}


def _pair(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise ValueError("time and signal must be 1-D arrays of equal length")
    if len(t) < 2:
        raise ValueError("fewer than two samples")
    return t, v


# ------------------------------------------------------------------------------
# Edges, frequency and phase
# ------------------------------------------------------------------------------

def crossings(t, v, level, edge="rise"):
    """Linearly interpolated times where v crosses level on the given edge."""
    t, v = _pair(t, v)
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not '{edge}'")

    # A sample exactly on the level counts as above, so a flat touch is one edge.
    above = v >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]

    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(t, v, level, skip_cycles=2):
    """Mean frequency in Hz over whole periods after skipping the first cycles."""
    edges = crossings(t, v, level, "rise")[skip_cycles:]
    periods = len(edges) - 1
    if periods < 3:
        raise ValueError(f"only {max(periods, 0)} whole periods after skipping "
                         f"{skip_cycles} cycles, need 3")
    return periods / (edges[-1] - edges[0])


def phase_errors(t, ref, div, level, times=False):
    """Divider minus reference rising-edge time in seconds, for each paired reference edge."""
    ref_edges = crossings(t, ref, level, "rise")
    div_edges = crossings(t, div, level, "rise")
    if len(ref_edges) < 2:
        raise ValueError(f"reference has {len(ref_edges)} rising edges, need 2")
    if len(div_edges) < 2:
        raise ValueError(f"divider has {len(div_edges)} rising edges, need 2")

    # Pair the edges in time order, each edge at most once. An edge that lies
    # nearer the other signal's next edge stays unpaired, so a divider off
    # frequency slips a cycle in either direction and the error stays within
    # half a period.
    paired, errors = [], []
    i = j = 0
    while i < len(ref_edges) and j < len(div_edges):
        edge, other = ref_edges[i], div_edges[j]
        if other <= edge:
            following = div_edges[j + 1] if j + 1 < len(div_edges) else math.inf
            if following - edge < edge - other:
                j += 1
                continue
        else:
            following = ref_edges[i + 1] if i + 1 < len(ref_edges) else math.inf
            if following - other < other - edge:
                i += 1
                continue
        paired.append(edge)
        errors.append(other - edge)
        i += 1
        j += 1

    if times:
        return np.array(paired), np.array(errors)
    return np.array(errors)


def settle_time(t, v, tolerance, target=None):
    """Last time at which v lies farther than tolerance from target, by default its final value.

    The signal must stay within tolerance of the target over the last tenth of the
    record at least; otherwise it has not settled there, or the record is too short.
    """
    t, v = _pair(t, v)
    if not tolerance > 0:
        raise ValueError("tolerance must be positive")
    target = v[-1] if target is None else float(target)
    if not np.isfinite(target):
        raise ValueError("target is not a finite value")
    error = np.abs(v - target)
    if error[-1] > tolerance:
        raise ValueError(f"signal ends {v[-1] - target:+.4g} from its target, "
                         f"outside the tolerance of {tolerance:.4g}")
    outside = np.nonzero(error > tolerance)[0]
    if len(outside) == 0:
        return float(t[0])
    last = outside[-1]
    e0, e1 = error[last], error[last + 1]
    settled = t[last] + (e0 - tolerance) * (t[last + 1] - t[last]) / (e0 - e1)
    if settled > t[0] + 0.9 * (t[-1] - t[0]):
        raise ValueError("signal has not settled before the last tenth of the record")
    return float(settled)


def worst_abs(values, last=20):
    """Largest magnitude among the last entries."""
    values = np.asarray(values, dtype=float)
    if last < 1:
        raise ValueError(f"last must be at least 1, not {last}")
    if len(values) < last:
        raise ValueError(f"{len(values)} values, need at least {last}")
    return float(np.max(np.abs(values[-last:])))


# ------------------------------------------------------------------------------
# Reference spur
# ------------------------------------------------------------------------------

SPUR_SAMPLES_PER_PERIOD = 2048
RIPPLE_FLOOR_V          = 1e-9


def ripple_amplitude(t, v, f_ref, settle_fraction=0.5):
    """Peak amplitude of the f_ref component of v over whole periods of the settled tail."""
    t, v = _pair(t, v)
    if f_ref <= 0:
        raise ValueError(f"reference frequency must be positive, not {f_ref}")
    if not 0 <= settle_fraction < 1:
        raise ValueError(f"settle_fraction must lie in [0, 1), not {settle_fraction}")

    period = 1.0 / f_ref
    start = t[0] + settle_fraction * (t[-1] - t[0])
    periods = int(math.floor((t[-1] - start) / period * (1 + 1e-9)))
    if periods < 4:
        raise ValueError(f"settled tail holds {periods} whole reference periods, need 4")

    # Take the whole periods that end at the last sample, on a uniform grid of
    # about 2 ps, so that the pump's narrow correction pulses keep their area.
    count = periods * SPUR_SAMPLES_PER_PERIOD
    grid = t[-1] - periods * period + np.arange(count) * (period / SPUR_SAMPLES_PER_PERIOD)
    samples = np.interp(grid, t, v)

    # Remove the linear trend first, because the slow centring drift of a
    # control voltage leaks into the reference bin.
    slope, offset = np.polyfit(grid - grid[0], samples, 1)
    samples = samples - (offset + slope * (grid - grid[0]))

    phasor = np.exp(-2j * np.pi * f_ref * (grid - grid[0]))
    return float(2.0 * abs(np.dot(samples, phasor)) / count)


def spur_dbc(t, vctrl, f_ref, kv_hz_per_v, settle_fraction=0.5):
    """Reference spur in dBc from control ripple, by narrowband FM."""
    if not kv_hz_per_v > 0:
        raise ValueError(f"oscillator gain must be positive, not {kv_hz_per_v}")
    amplitude = ripple_amplitude(t, vctrl, f_ref, settle_fraction)

    # Refuse a ripple under 1 nV rather than report a spur far below -150 dBc.
    # Such a flat control node is below the simulator's resolution and means
    # the waveform is not from a running loop.
    if amplitude < RIPPLE_FLOOR_V:
        raise ValueError(f"control voltage has no component at the reference frequency "
                         f"({amplitude:.3g} V peak)")
    return 20.0 * math.log10(kv_hz_per_v * amplitude / (2.0 * f_ref))


# ------------------------------------------------------------------------------
# Supply power
# ------------------------------------------------------------------------------

def power_mw(t, i_supply, vdd, t_from, t_to):
    """Mean vdd * (-i) in mW, because ngspice reports a supplying source's current as negative."""
    t, i_supply = _pair(t, i_supply)
    if not t_from < t_to:
        raise ValueError(f"window start {t_from} is not before its end {t_to}")
    if t_from < t[0] or t_to > t[-1]:
        raise ValueError(f"window {t_from} to {t_to} lies outside the record "
                         f"{t[0]} to {t[-1]}")

    inside = (t > t_from) & (t < t_to)
    times = np.concatenate(([t_from], t[inside], [t_to]))
    currents = np.interp(times, t, i_supply)
    charge = np.sum(0.5 * (currents[1:] + currents[:-1]) * np.diff(times))
    return float(-vdd * charge / (t_to - t_from) * 1e3)


# ------------------------------------------------------------------------------
# Runt pulses
# ------------------------------------------------------------------------------

def pulse_widths(t, v, vdd, low_frac=0.1, high_frac=0.9):
    """Widths at vdd/2 of the whole pulses, high and low, the count of short swings, and the
    time spent between the thresholds before the first and after the last settled sample.

    A short swing leaves one threshold and turns back before it reaches the other.
    """
    t, v = _pair(t, v)
    if not 0 < low_frac < high_frac < 1:
        raise ValueError(f"thresholds {low_frac} and {high_frac} are not ordered inside (0, 1)")
    low, high, middle = low_frac * vdd, high_frac * vdd, 0.5 * vdd

    # Zones: 0 below the low threshold, 2 above the high one, 1 between
    zone = np.where(v <= low, 0, np.where(v >= high, 2, 1))
    settled = np.nonzero(zone != 1)[0]
    if len(settled) == 0:
        raise ValueError("signal never reaches either threshold")

    short = 0
    edges = []
    for first, second in zip(settled[:-1], settled[1:]):
        if zone[first] == zone[second]:
            if second > first + 1:
                short += 1
            continue

        # Whole transition, timed where it first passes mid-supply
        segment = slice(first, second + 1)
        kind = "rise" if zone[second] == 2 else "fall"
        edges.append(crossings(t[segment], v[segment], middle, kind)[0])

    ends = (t[settled[0]] - t[0], t[-1] - t[settled[-1]])
    return np.diff(edges), short, ends


def runt_pulses(t, v, vdd, min_width, low_frac=0.1, high_frac=0.9):
    """Count whole pulses narrower than min_width at vdd/2 and swings short of a threshold."""
    if not min_width > 0:
        raise ValueError(f"minimum width must be positive, not {min_width}")
    widths, short, ends = pulse_widths(t, v, vdd, low_frac, high_frac)

    # A record that starts or ends between the thresholds for longer than a
    # whole pulse may take holds a pulse that never completed.
    stuck = sum(1 for length in ends if length > min_width)
    return short + stuck + int(np.count_nonzero(widths < min_width))


# ------------------------------------------------------------------------------
# Band table
# ------------------------------------------------------------------------------

def band_figures(rows, bands=32):
    """Range, overlap, step and span figures from (band, f_low, f_high, f_mid or None) rows."""
    table = {}
    for row in rows:
        if len(row) != 4:
            raise ValueError(f"row {row!r} does not hold four fields")
        band, f_low, f_high, f_mid = row
        band = int(band)
        if band in table:
            raise ValueError(f"band {band} appears twice")
        if not 0 <= band < bands:
            raise ValueError(f"band {band} lies outside 0 to {bands - 1}")
        if not (np.isfinite(f_low) and np.isfinite(f_high) and f_low > 0):
            raise ValueError(f"band {band} has an invalid frequency")
        if not f_high > f_low:
            raise ValueError(f"band {band} high end {f_high:.6g} Hz is not above "
                             f"its low end {f_low:.6g} Hz")
        if f_mid is None:
            f_mid = math.sqrt(f_low * f_high)
        elif not (np.isfinite(f_mid) and f_mid > 0):
            raise ValueError(f"band {band} has an invalid middle frequency")
        table[band] = (float(f_low), float(f_high), float(f_mid))

    missing = [band for band in range(bands) if band not in table]
    if missing:
        raise ValueError(f"band {missing[0]} is missing")

    low = np.array([table[band][0] for band in range(bands)])
    high = np.array([table[band][1] for band in range(bands)])
    mid = np.array([table[band][2] for band in range(bands)])

    rising = np.nonzero(mid[1:] >= mid[:-1])[0]
    if len(rising):
        band = int(rising[0]) + 1
        raise ValueError(f"band {band} is not slower than band {band - 1}")

    overlap = (high[1:] - low[:-1]) / low[:-1] * 100
    step = (mid[:-1] - mid[1:]) / mid[1:] * 100
    span = (high - low) / np.sqrt(high * low) * 100
    return {
        "f_low_ghz":       float(low.min() / 1e9),
        "f_high_ghz":      float(high.max() / 1e9),
        "overlap_min_pct": float(overlap.min()),
        "step_max_pct":    float(step.max()),
        "span_min_pct":    float(span.min()),
    }


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def _column(data, name, path):
    if name is None:
        signals = [key for key in data if key != "time"]
        if len(signals) != 1:
            raise ValueError(f"{path}: holds {len(signals)} signals, name one with --signal")
        name = signals[0]
    if name not in data:
        raise ValueError(f"{path}: no column '{name}'")
    return data[name]


def _run(arguments):
    data = read_wrdata(arguments.file)
    t = data["time"]

    if arguments.command == "frequency":
        v = _column(data, arguments.signal, arguments.file)
        return [("frequency_hz", frequency(t, v, arguments.level, arguments.skip))]

    if arguments.command == "runts":
        v = _column(data, arguments.signal, arguments.file)
        count = runt_pulses(t, v, arguments.vdd, arguments.min_width)
        return [("runt_pulses", count)]

    if arguments.command == "phase":
        ref = _column(data, arguments.ref, arguments.file)
        div = _column(data, arguments.div, arguments.file)
        errors = phase_errors(t, ref, div, arguments.level)
        return [("phase_error_ps", worst_abs(errors, arguments.last) * 1e12)]

    if arguments.command == "spur":
        v = _column(data, arguments.signal, arguments.file)
        return [("spur_dbc", spur_dbc(t, v, arguments.f_ref, arguments.kv, arguments.settle))]

    current = _column(data, arguments.signal, arguments.file)
    return [("power_mw", power_mw(t, current, arguments.vdd, arguments.start, arguments.stop))]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ermis.measure")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("frequency", help="mean frequency of a clock")
    command.add_argument("file")
    command.add_argument("--signal")
    command.add_argument("--level", type=float, required=True)
    command.add_argument("--skip", type=int, default=2)

    command = commands.add_parser("runts", help="runt pulses on a clock")
    command.add_argument("file")
    command.add_argument("--signal")
    command.add_argument("--vdd", type=float, required=True)
    command.add_argument("--min-width", type=float, required=True)

    command = commands.add_parser("phase", help="worst phase error at the PFD")
    command.add_argument("file")
    command.add_argument("--ref", required=True)
    command.add_argument("--div", required=True)
    command.add_argument("--level", type=float, required=True)
    command.add_argument("--last", type=int, default=20)

    command = commands.add_parser("spur", help="reference spur from control ripple")
    command.add_argument("file")
    command.add_argument("--signal")
    command.add_argument("--f-ref", type=float, default=250e6)
    command.add_argument("--kv", type=float, required=True)
    command.add_argument("--settle", type=float, default=0.5)

    command = commands.add_parser("power", help="mean supply power")
    command.add_argument("file")
    command.add_argument("--signal")
    command.add_argument("--vdd", type=float, required=True)
    command.add_argument("--start", type=float, required=True)
    command.add_argument("--stop", type=float, required=True)

    arguments = parser.parse_args(argv)
    try:
        figures = _run(arguments)
    except ValueError as error:
        print(f"measure {arguments.command}: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
