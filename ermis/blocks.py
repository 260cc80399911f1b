# ==============================================================================
# blocks.py : block decks and fitted loop parameters
# ==============================================================================

import math
import os
import re
import string

import numpy as np

from ermis import measure, model, spice

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches")

F_REF = 250e6
T_REF = 1.0 / F_REF
BANDS = 32
RATIOS = tuple(range(16, 29))
VCOARSE_GRID = (0.20, 0.35, 0.50)
TUNING_GRID = (0.20, 0.25, 0.30, 0.35, 0.40, 0.50)
FINE_STEP = 0.05
LOCK_STEP = 0.01
HOLD_TIME = 10e-6
HOLD_TEMP = 125.0


# ------------------------------------------------------------------------------
# Deck templates
# ------------------------------------------------------------------------------

def deck(name, **fields):
    """benches/model_NAME.sp with every $field filled; a field left over raises KeyError."""
    path = os.path.join(BENCHES, f"model_{name}.sp")
    with open(path) as handle:
        text = handle.read()
    return string.Template(text).substitute(fields)


def printed(log, name):
    """Value of an ngspice 'print' line 'name = value', which must appear exactly once."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", re.M)
    found = pattern.findall(log)
    if len(found) != 1:
        raise spice.SpiceError(f"'{name}' printed {len(found)} times, expected once")
    return float(found[0])


def read_table(path, columns):
    """Columns of a wrdata file whose first column is a sweep or frequency scale."""
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such file")
    with open(path) as handle:
        names = handle.readline().split()
        try:
            values = np.loadtxt(handle, ndmin=2)
        except ValueError:
            raise ValueError(f"{path}: garbled table") from None
    if len(names) < 2 or values.shape[0] < 2 or values.shape[1] != len(names):
        raise ValueError(f"{path}: garbled table")
    if not np.all(np.isfinite(values)) or np.any(np.diff(values[:, 0]) <= 0):
        raise ValueError(f"{path}: non-finite values or a scale that does not ascend")
    data = {name: values[:, index] for index, name in enumerate(names)}
    missing = [name for name in columns if name not in data]
    if missing:
        raise ValueError(f"{path}: no column {missing[0]}")
    return values[:, 0], [data[name] for name in columns]


def at(scale, values, level):
    """values at level on an ascending scale, which must cover it."""
    if not scale[0] <= level <= scale[-1]:
        raise ValueError(f"{level:.4f} lies outside the sweep {scale[0]:.3f} to {scale[-1]:.3f}")
    return float(np.interp(level, scale, values))


# ------------------------------------------------------------------------------
# Pulses and charge
# ------------------------------------------------------------------------------

def pulse_width(t, v, level, t_from, t_to):
    """Width of the first whole high pulse that starts inside the window."""
    rises = measure.crossings(t, v, level, "rise")
    falls = measure.crossings(t, v, level, "fall")
    for rise in rises[(rises >= t_from) & (rises < t_to)]:
        after = falls[falls > rise]
        if len(after):
            return float(after[0] - rise)
    raise ValueError(f"no whole pulse between {t_from * 1e9:.3f} and {t_to * 1e9:.3f} ns")


def overlap(t, up, dn, level, t_from, t_to):
    """Time inside the window for which up and dn are both above level."""
    t, up = measure._pair(t, up)
    dn = np.asarray(dn, dtype=float)
    if dn.shape != t.shape:
        raise ValueError("up and dn must have the same samples")

    # Break the window at every crossing, so each piece is wholly on or off
    cuts = [t_from, t_to]
    for signal in (up, dn):
        for edge in ("rise", "fall"):
            cuts.extend(measure.crossings(t, signal, level, edge))
    cuts = np.unique(np.clip(cuts, t_from, t_to))
    middle = 0.5 * (cuts[:-1] + cuts[1:])
    both = (np.interp(middle, t, up) > level) & (np.interp(middle, t, dn) > level)
    return float(np.sum(np.diff(cuts)[both]))


def charge(t, i, t_from, t_to):
    """Integral of i over the window, with the ends interpolated."""
    t, i = measure._pair(t, i)
    if not t[0] <= t_from < t_to <= t[-1]:
        raise ValueError("charge window lies outside the record")
    inside = (t > t_from) & (t < t_to)
    times = np.concatenate(([t_from], t[inside], [t_to]))
    values = np.interp(times, t, i)
    return float(np.trapezoid(values, times))


def zero_crossing(errors, charges):
    """Phase error at which the net charge per cycle crosses zero, by linear interpolation.

    A crossing outside the errors given is extrapolated from the nearest pair. A charge
    that does not rise with the error is a swapped or dead pump and raises ValueError.
    """
    order = np.argsort(errors)
    x = np.asarray(errors, dtype=float)[order]
    y = np.asarray(charges, dtype=float)[order]
    if len(x) < 2 or len(np.unique(x)) != len(x) or not np.all(np.isfinite(y)):
        raise ValueError("zero crossing needs two or more distinct finite points")
    if np.any(np.diff(y) <= 0):
        raise ValueError("pump charge does not rise with the phase error")
    pair = next((k for k in range(len(x) - 1) if y[k] <= 0 <= y[k + 1]), None)
    if pair is None:
        pair = 0 if y[0] > 0 else len(x) - 2
    return float(x[pair] - y[pair] * (x[pair + 1] - x[pair]) / (y[pair + 1] - y[pair]))


def signed_worst(values):
    """The value of largest magnitude, with its sign."""
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise ValueError("signed worst needs finite values")
    return max(values, key=abs)


# ------------------------------------------------------------------------------
# Clock runs: PFD and pumps
# ------------------------------------------------------------------------------

SKEWS = (-20e-12, 0.0, 20e-12)
FIRST_EDGE = 0.5e-9
CLOCK_STEP = 2e-12
WINDOW_BEFORE = 0.15e-9
CLOCK_PROBES = "v(in_ref) v(ref) v(div) v(up) v(dn) v(slip) i(vfine) i(vcoarse)"


def clock_runs(skews, vdd, stop, prefix):
    """Control lines that rerun the transient once for each divider skew."""
    lines = []
    for index, skew in enumerate(skews):
        lines += [f"alter @vdiv[pulse] = [ 0 {vdd:.4f} {FIRST_EDGE + skew:.5e} 30p 30p 1.97n 4n ]",
                  f"tran 10p {stop:.4e} 0 {CLOCK_STEP:.1e}",
                  f"wrdata {prefix}{index}.dat {CLOCK_PROBES}"]
    return "\n".join(lines)


def clock_cycle(data, vdd):
    """Figures of the first reference cycle after the PFD is enabled.

    The phase error is read at the PFD inputs, and the pump charges over one whole
    reference period, so that the pumps' idle currents count as well.
    """
    level = vdd / 2
    t = data["time"]
    ref = measure.crossings(t, data["v(ref)"], level, "rise")
    div = measure.crossings(t, data["v(div)"], level, "rise")
    source = measure.crossings(t, data["v(in_ref)"], level, "rise")
    if len(ref) < 1 or len(div) < 1 or len(source) < 1:
        raise ValueError("clock run shows no reference or divider edge")
    edge = ref[0]
    t_from, t_to = edge - WINDOW_BEFORE, edge - WINDOW_BEFORE + T_REF
    if t[-1] < t_to:
        raise ValueError(f"clock run stops at {t[-1] * 1e9:.3f} ns, before the cycle ends")

    late = t > t_to - 0.2e-9
    return {
        "error": float(div[0] - edge),
        "q_fine": charge(t, data["i(vfine)"], t_from, t_to),
        "q_coarse": charge(t, data["i(vcoarse)"], t_from, t_to),
        "up_width": pulse_width(t, data["v(up)"], level, t_from, t_to),
        "dn_width": pulse_width(t, data["v(dn)"], level, t_from, t_to),
        "overlap": overlap(t, data["v(up)"], data["v(dn)"], level, t_from, t_to),
        "slip": bool(np.max(data["v(slip)"][late]) > level),
        "refbuf_delay": float(edge - source[0]),
    }


def pump_zero(cycles, which):
    """Zero-charge phase error of one pump from the cycles of a skew sweep."""
    return zero_crossing([cycle["error"] for cycle in cycles], [cycle[which] for cycle in cycles])


def slip_end(data, vdd):
    """Whether the slip flag stands high at the end of a short run."""
    return bool(data["v(slip)"][-1] > vdd / 2)


def bisect_window(slipped, inside, outside, resolution=1e-12, near=None):
    """Largest |skew| that leaves the slip flag low, by bisection between two skews.

    slipped(skew) runs the PFD at that skew. The flag must be low at inside and high
    at outside, or the window is not bracketed and ValueError is raised. near, on the
    same side, is a guess of the edge: the skews half a resolution either side of it
    are tried first, and the bisection goes on from whatever bracket they leave.
    """
    if abs(inside) >= abs(outside) or inside * outside < 0:
        raise ValueError("inside must lie nearer zero than outside, on the same side")
    if near is not None and near * outside <= 0:
        raise ValueError("the guess must lie on the side of the window being found")
    if slipped(inside):
        raise ValueError(f"slip flag raised at {inside * 1e12:.1f} ps, inside the window")
    if not slipped(outside):
        raise ValueError(f"slip flag still low at {outside * 1e12:.1f} ps")

    def narrow(skew):
        nonlocal inside, outside
        if slipped(skew):
            outside = skew
        else:
            inside = skew

    limit = resolution * (1 + 1e-9)
    if near is not None:
        half = np.sign(outside) * 0.5 * resolution
        for skew in (near - half, near + half):
            if abs(outside - inside) > limit and abs(inside) < abs(skew) < abs(outside):
                narrow(skew)
    while abs(outside - inside) > limit:
        narrow(0.5 * (inside + outside))
    return abs(0.5 * (inside + outside))


# ------------------------------------------------------------------------------
# Divider delay
# ------------------------------------------------------------------------------

DIVIDER_CHAIN = ("v(clk)", "v(xdivider.clk1)", "v(xdivider.fo1)", "v(xdivider.fo2)",
                 "v(xdivider.fo3)", "v(xdivider.fo4)", "v(div)")


def chain_delay(t, chain, level, end_time):
    """Delay from the input edge that starts a ripple to its output edge at end_time.

    Each node's edge is traced back to the latest edge of either sense on the node
    before it. Every stage must switch within half a period of its own input.
    """
    if len(chain) < 2:
        raise ValueError("a chain needs two nodes or more")
    moment = end_time
    for signal in reversed(chain[:-1]):
        edges = np.concatenate([measure.crossings(t, signal, level, "rise"),
                                measure.crossings(t, signal, level, "fall")])
        earlier = edges[edges < moment]
        if len(earlier) == 0:
            raise ValueError(f"no edge before {moment * 1e9:.4f} ns to trace back to")
        moment = float(np.max(earlier))
    return float(end_time - moment)


def divider_delay(data, vdd, count=2):
    """Divider delay at the count-th output rise after reset."""
    level = vdd / 2
    t = data["time"]
    rises = measure.crossings(t, data["v(div)"], level, "rise")
    if len(rises) < count:
        raise ValueError(f"divider made {len(rises)} output edges, need {count}")
    return chain_delay(t, [data[name] for name in DIVIDER_CHAIN], level, rises[count - 1])


# ------------------------------------------------------------------------------
# Filter and coarse capacitor
# ------------------------------------------------------------------------------

def filter_impedance(f_hz, r1, c1, c2, rp):
    """Impedance of C2 and Rp in parallel with the R1 C1 branch."""
    s = 2j * np.pi * np.asarray(f_hz, dtype=float)
    return 1 / (s * c2 + 1 / rp + 1 / (r1 + 1 / (s * c1)))


def fit_filter(f_hz, z, f_max=1e9):
    """R1, C1, C2 and Rp from the impedance at vfine, fitted on log magnitude and phase."""
    import scipy.optimize

    f_hz = np.asarray(f_hz, dtype=float)
    z = np.asarray(z, dtype=complex)
    keep = f_hz <= f_max
    f_hz, z = f_hz[keep], z[keep]
    if len(f_hz) < 8 or not np.all(np.isfinite(z)) or np.any(z == 0):
        raise ValueError("filter fit needs eight or more finite points")

    # Start from the asymptotes: Rp at DC, C2 well above the zero, C1 from the
    # mid-band resistance and the low-frequency roll-off.
    omega = 2 * np.pi * f_hz
    rp0 = abs(z[0])
    c2_0 = 1 / (omega[-1] * abs(z[-1]))
    r1_0 = max(np.min(np.abs(z)), rp0 * 1e-3)
    c1_0 = max(1 / (omega[0] * rp0) * 10, c2_0)
    start = np.log([r1_0, c1_0, c2_0, rp0])

    def residual(logs):
        fitted = filter_impedance(f_hz, *np.exp(logs))
        ratio = np.log(fitted / z)
        return np.concatenate([ratio.real, ratio.imag])

    best = None
    for scale in (1.0, 0.3, 3.0):
        trial = start + np.log([1.0, scale, 1.0, 1.0])
        result = scipy.optimize.least_squares(residual, trial, method="lm", xtol=1e-12,
                                              ftol=1e-12, max_nfev=4000)
        if best is None or result.cost < best.cost:
            best = result
    r1, c1, c2, rp = np.exp(best.x)
    worst = float(np.max(np.abs(residual(best.x))))
    if worst > 0.05:
        raise ValueError(f"filter fit misses the impedance by {100 * worst:.1f}%")
    return {"r1": float(r1), "c1": float(c1), "c2": float(c2), "rp": float(rp)}


def fit_capacitance(f_hz, z, f_low=1e5, f_high=1e8):
    """Capacitance to ground from the imaginary part of the admittance, with its spread."""
    f_hz = np.asarray(f_hz, dtype=float)
    z = np.asarray(z, dtype=complex)
    band = (f_hz >= f_low) & (f_hz <= f_high)
    if np.count_nonzero(band) < 3 or not np.all(np.isfinite(z[band])):
        raise ValueError("capacitance fit needs three or more finite points in its band")
    values = (1 / z[band]).imag / (2 * np.pi * f_hz[band])
    if np.any(values <= 0):
        raise ValueError("node is not capacitive in the fitted band")
    spread = (values.max() - values.min()) / values.mean()
    if spread > 0.02:
        raise ValueError(f"capacitance varies by {100 * spread:.1f}% over its band")
    return float(values.mean())


# ------------------------------------------------------------------------------
# Pump currents, leakage and droop
# ------------------------------------------------------------------------------

def pump_current(scale, up_current, dn_current, level):
    """Sourced and sunk current at one output level, both positive for a working pump."""
    sourced = at(scale, up_current, level)
    sunk = -at(scale, dn_current, level)
    if sourced <= 0 or sunk <= 0:
        raise ValueError(f"pump at {level:.3f} V sources {sourced * 1e6:.2f} uA "
                         f"and sinks {sunk * 1e6:.2f} uA")
    return sourced, sunk


def mismatch(sourced, sunk):
    """(up - down) / mean."""
    return 2 * (sourced - sunk) / (sourced + sunk)


def coarse_gears(scale, up, down, up_gear, down_gear, level):
    """Coarse pump current and mismatch at level in the low gear and the pull-in gear.

    up and down are the currents into the output with each switch held on, the sweep
    of each gear on the same scale.
    """
    sourced, sunk = pump_current(scale, up, down, level)
    sourced_gear, sunk_gear = pump_current(scale, up_gear, down_gear, level)
    return {"icp_c":               0.5 * (sourced + sunk),
            "icp_c_mismatch":      mismatch(sourced, sunk),
            "icp_c_gear":          0.5 * (sourced_gear + sunk_gear),
            "icp_c_gear_mismatch": mismatch(sourced_gear, sunk_gear)}


def slope_resistance(scale, current, level, span=0.02):
    """Small-signal resistance to ground at level, from the current drawn into a source."""
    low, high = level - span, level + span
    di = at(scale, current, high) - at(scale, current, low)
    if di == 0:
        return math.inf
    return float((high - low) / -di)


def droop(leak, capacitance, duration=HOLD_TIME):
    """Voltage change of a held node charged by leak for duration."""
    if not capacitance > 0:
        raise ValueError("droop needs a positive capacitance")
    return leak * duration / capacitance


def static_vfine_offset(icp_f, rd, t_zero_c, t_zero_f, f_ref=F_REF):
    """vfine - vmid once the coarse path has centred the loop.

    The coarse pump holds the phase error at its own zero-charge point, and the fine
    pump's net charge there can only leave through rd.
    """
    return icp_f * rd * (t_zero_c - t_zero_f) * f_ref


def temperature_line(corner_temp):
    """A .temp line for the leakage run, empty when the corner already runs at 125 C."""
    if abs(corner_temp - HOLD_TEMP) < 1e-6:
        return ""
    return f".temp {HOLD_TEMP:g}"


def check_temperature(log, temp=HOLD_TEMP):
    """Fail unless every analysis of a run was made at temp."""
    found = [float(value) for value in re.findall(r"analysis at TEMP = ([-+0-9.eE]+)", log)]
    if not found or any(abs(value - temp) > 1e-6 for value in found):
        raise spice.SpiceError(f"leakage run not made at {temp:g} C (log gives {found})")


# ------------------------------------------------------------------------------
# Tuning: band search, lock points and gains
# ------------------------------------------------------------------------------

def search_band(frequency_at, target):
    """Band that the logic's binary search settles on, MSB first.

    A bit is kept when the band's count reaches 64 in 64 reference cycles, that is
    when its frequency at vcmid is at least the target.
    """
    return model.search_code(lambda band: frequency_at(band) >= target)


def search_steps(frequencies, targets):
    """Bands that each level of the search needs, given the frequencies known so far.

    frequencies maps band to frequency at vcmid. Returns the bands still to measure,
    empty when every search is decided.
    """
    needed = set()
    for target in targets:
        code = 0
        for bit in (16, 8, 4, 2, 1):
            trial = code | bit
            if trial not in frequencies:
                needed.add(trial)
                break
            if frequencies[trial] >= target:
                code = trial
    return sorted(needed)


def search_ahead(column, guess, targets):
    """Bands still to run for the searches of targets: those each search visits, with
    the bands not yet run taken at guess(band)."""
    ahead = dict(column)
    while True:
        needed = search_steps(ahead, targets)
        if not needed:
            return sorted(set(ahead) - set(column))
        ahead.update({band: guess(band) for band in needed})


def search_visits(frequency_at, targets):
    """Bands that the searches for targets visit at vcmid, each MSB first."""
    visited = set()
    for target in targets:
        code = 0
        for bit in (16, 8, 4, 2, 1):
            visited.add(code | bit)
            if frequency_at(code | bit) >= target:
                code |= bit
    return sorted(visited)


def guarded_search(column, targets, ring, guard):
    """Band of each target by the search on a mapped column, and the ring's frequencies
    that decided it.

    Where the map puts a band that decides a search (the band found, or the next slower)
    within guard of the target, ring(bands) runs those bands and its frequencies replace
    the map's, and the searches are made again.
    """
    runs = {}
    for _ in range(BANDS):
        known = {**column, **runs}
        bands = [search_band(known.__getitem__, target) for target in targets]
        near = sorted({band for found, target in zip(bands, targets)
                       for band in (found, found + 1)
                       if band < BANDS and band not in runs
                       and abs(column[band] / target - 1) < guard})
        if not near:
            return bands, runs
        found = ring(near)
        if sorted(found) != near:
            raise ValueError("the ring's runs do not answer the bands asked for")
        runs.update(found)
    raise ValueError("the guarded search did not settle")


def lock_group(band, vcoarse, vmid, step=FINE_STEP, coarse_step=LOCK_STEP):
    """The three ring points that give the centre frequency and both gains at vcoarse: the
    fine pair, and its upper point again one coarse step higher."""
    return [(band, vcoarse, vmid - step), (band, vcoarse, vmid + step),
            (band, vcoarse + coarse_step, vmid + step)]


def lock_reading(f_down, f_up, f_raised, vcoarse, target, step=FINE_STEP,
                 coarse_step=LOCK_STEP):
    """Centre frequency, gains and lock error at vcoarse from the runs of lock_group, and
    the vcoarse that the coarse gain puts the target at.

    The pair's mean stands for the ring at vmid. The coarse gain compares two runs at the
    same vfine, so that the bow of the fine curve does not enter it, and it is read over
    the coarse step above vcoarse.
    """
    values = (f_down, f_up, f_raised, target)
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise ValueError(f"lock runs need positive frequencies, not {values}")
    if not f_up > f_down:
        raise ValueError("the ring does not speed up with vfine")
    if not f_raised > f_up:
        raise ValueError("the ring does not speed up with vcoarse")
    centre = 0.5 * (f_up + f_down)
    kf = (f_up - f_down) / (2 * step)
    kc = centre * (f_raised / f_up - 1) / coarse_step
    return {"vcoarse": float(vcoarse), "f_hz": centre, "kf": kf, "kc": kc,
            "kappa": kf / centre, "lock_error": centre / target - 1,
            "next_vcoarse": float(vcoarse + (target - centre) / kc)}


def largest_step(column):
    """Largest step between neighbouring bands that were both run, as a share of the slower.

    column maps band to frequency at vcmid.
    """
    pairs = [(band, column[band], column[band + 1]) for band in sorted(column)
             if band + 1 in column]
    if not pairs:
        raise ValueError("no two neighbouring bands were run")
    for band, fast, slow in pairs:
        if not (math.isfinite(fast) and math.isfinite(slow) and fast > slow > 0):
            raise ValueError(f"band {band + 1} is not slower than band {band}")
    return max(fast / slow - 1 for _, fast, slow in pairs)


def fill_column(column):
    """Frequency at vcmid on every band, the bands not run taken linear in 1/f by band code.

    The bank adds capacitance in binary steps, so the period is close to linear in the
    code. Bands beyond the ends of those run take the nearest two's trend.
    """
    bands = sorted(column)
    if len(bands) < 2:
        raise ValueError("filling the band column needs two bands or more")
    periods = np.array([1 / column[band] for band in bands])
    if not np.all(np.isfinite(periods)) or np.any(periods <= 0):
        raise ValueError("band column holds a frequency that is not positive")
    filled = {}
    for band in range(BANDS):
        if band in column:
            filled[band] = float(column[band])
            continue
        if band < bands[0]:
            pair = bands[:2]
        elif band > bands[-1]:
            pair = bands[-2:]
        else:
            index = int(np.searchsorted(bands, band))
            pair = bands[index - 1:index + 1]
        slope = (1 / column[pair[1]] - 1 / column[pair[0]]) / (pair[1] - pair[0])
        period = 1 / column[pair[0]] + slope * (band - pair[0])
        if not period > 0:
            raise ValueError(f"band {band} lies too far beyond the bands run")
        filled[band] = float(1 / period)
    return filled


def grid(vcmid, merge=0.02):
    """Coarse grid of the tuning table: the planned points, with vcmid in place of any
    planned point nearer to it than merge."""
    points = [point for point in TUNING_GRID if abs(point - vcmid) >= merge]
    return sorted(points + [round(vcmid, 4)])


def fill_table(vgrid, measured, vcmid):
    """Frequency table over every band, and the mask of the cells measured.

    measured maps (band, vcoarse) to frequency. Every band must be measured at vcmid.
    A band measured only there takes the shape of frequency against vcoarse from the
    nearest bands measured across the whole grid, interpolated in band code.
    """
    vgrid = np.asarray(vgrid, dtype=float)
    column = int(np.argmin(np.abs(vgrid - vcmid)))
    if abs(vgrid[column] - vcmid) > 1e-3:
        raise ValueError("vcmid is not a point of the grid")
    table = np.full((BANDS, len(vgrid)), np.nan)
    for (band, vcoarse), f_hz in measured.items():
        index = int(np.argmin(np.abs(vgrid - vcoarse)))
        if abs(vgrid[index] - vcoarse) < 1e-6:
            table[band, index] = f_hz
    mask = np.isfinite(table)
    if not np.all(mask[:, column]):
        missing = int(np.nonzero(~mask[:, column])[0][0])
        raise ValueError(f"band {missing} has no run at vcmid")

    full = [band for band in range(BANDS) if np.all(mask[band])]
    if not full:
        raise ValueError("no band is measured over the whole grid")
    shapes = np.array([table[band] / table[band, column] for band in full])
    for band in range(BANDS):
        if band in full:
            continue
        shape = [np.interp(band, full, shapes[:, index]) for index in range(len(vgrid))]
        table[band] = np.where(mask[band], table[band], table[band, column] * np.array(shape))
    return table, mask


def fill_kappa(vgrid, points):
    """Fine gain share over every band and grid point from (band, vcoarse, kappa) points.

    A band's share is interpolated in vcoarse between its own points and held beyond
    them; a band with no point takes the share of the nearest bands, by band code.
    """
    if not points:
        raise ValueError("no fine-gain points")
    vgrid = np.asarray(vgrid, dtype=float)
    rows = {}
    for band in sorted({point[0] for point in points}):
        own = sorted((vcoarse, value) for b, vcoarse, value in points if b == band)
        rows[band] = np.interp(vgrid, [p[0] for p in own], [p[1] for p in own])
    bands = sorted(rows)
    stack = np.array([rows[band] for band in bands])
    table = np.empty((BANDS, len(vgrid)))
    for band in range(BANDS):
        table[band] = rows.get(band, [np.interp(band, bands, stack[:, k]) for k in range(len(vgrid))])
    return table
