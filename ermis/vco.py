# ==============================================================================
# vco.py : ring oscillator runs and band-table figures
# ==============================================================================

import itertools
import math
import os
import re

import numpy as np

from ermis import measure, model, spice

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RING_SP = os.path.join(ROOT, "spice", "ring.sp")

VCOARSE_LOW = 0.20
VCOARSE_MID = 0.35
VCOARSE_HIGH = 0.50
FINE_STEP = 0.05
BANDS = 32

# Run length. The open bits' bottom plates and the starving bias settle over a few
# nanoseconds, and an early reading is up to 0.3% fast, so the ring is timed only after
# STARTUP_S and only once its period has stopped drifting.
STARTUP_S       = 3.0e-9
RESETTLE_S      = 1.2e-9
WINDOW_S        = 2.5e-9
WINDOW_PERIODS  = 8
DRIFT_MAX       = 1e-4
EXTENSIONS      = 2
F_SLOWEST       = 1.0e9
STEPS_PER_CYCLE = 50
MAX_STEP_PS     = 2.0
SWEEP_STEP_PS   = 3.0
RAMP_S          = 20e-12

# Scans over several bands. A window at or above 50 steps a cycle needs about 24
# periods before the simulator's edge scatter stays well inside DRIFT_MAX.
BAND_SETTLE_S         = 2.0e-9
CONTROL_SETTLE_S      = 3.0e-9
SCAN_WINDOW_PERIODS   = 24
QUIET_STEPS_PER_CYCLE = 100
SCAN_STEP_PS          = 6.0
STEP_MARGIN           = 1.03
NUDGE_S               = 7e-12

# At the crossings a scan that opens on a fast band now and then stops with a
# too-small step on the ring's enable. Such a run is made again with a slower
# enable edge, the next of ENABLE_EDGES.
ENABLE_AT             = 100e-12
ENABLE_EDGES          = (20e-12, 60e-12, 150e-12)

# Loads: the divider's input cell with its first TSPC cell, and the output buffer into
# its clock-tree load. The later divider cells load only the first cell's output, and
# the first cell divides by two, so that its load on the ring repeats every two cycles.
LOAD_CAP = "20f"


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def header_param(header, name, default=None):
    """A value of a corner header, read from its .param line."""
    with open(header) as handle:
        for line in handle:
            match = re.match(rf"\s*\.param\s+{name}\s*=\s*([0-9.eE+-]+)\s*$", line, re.I)
            if match:
                return float(match.group(1))
    if default is None:
        raise ValueError(f"{header}: no .param {name} line")
    return default


def header_vdd(header):
    """The supply of a corner header."""
    return header_param(header, "vdd")


def settle_scale(header):
    """Stretch of the settling times at a corner.

    The open bottom plates settle through resistors, so their time constant follows
    rscale times cscale. It is kept within 1.0 and 1.5, because at the cold fast corner
    the ring still drifted after the shorter times that the resistors alone would allow.
    """
    product = header_param(header, "rscale", 1.0) * header_param(header, "cscale", 1.0)
    return min(max(product, 1.0), 1.5)


def level(value):
    """A source value: a constant, or (time, volts) knots stepped with RAMP_S ramps.

    Knots that do not change the value are left out, because every knot is a breakpoint
    and a scan with many coincident breakpoints now and then stops with a time step too
    small.
    """
    if np.isscalar(value):
        return f"{float(value):.5f}"
    knots = []
    for index, (time, volts) in enumerate(value):
        if index == 0:
            knots.append(f"{time * 1e9:.4f}n {volts:.5f}")
        elif volts != knots_value:
            knots.append(f"{time * 1e9:.4f}n {knots_value:.5f}")
            knots.append(f"{(time + RAMP_S) * 1e9:.4f}n {volts:.5f}")
        knots_value = volts
    if len(knots) == 1:
        return f"{float(value[0][1]):.5f}"
    return "pwl(" + " ".join(knots) + ")"


def bit_level(band, bit, vdd):
    """One band bit as a source for (time, band) knots, ramped up with the supply."""
    knots = [(time, vdd if code >> bit & 1 else 0.0) for time, code in band]
    if knots[0][1] == 0.0:
        return level(knots)
    source = level([(max(time, 50e-12), volts) for time, volts in knots])
    if not source.startswith("pwl("):
        return f"pwl(0 0 50p {vdd:.4f})"
    return "pwl(0 0 " + source[4:]


def ring_deck(header, netlist, band, vcoarse, vfine, vmid, vdd, tstop_ns, step_ps, wrfile,
              ring_sp=RING_SP, enable_edge=ENABLE_EDGES[0]):
    """A transient deck of the loaded ring at one band, enabled at 100 ps over enable_edge.

    vcoarse and vfine are volts, or (time, volts) steps for a sweep in one run.
    """
    codes = [band] if np.isscalar(band) else [code for _, code in band]
    if not all(0 <= code < BANDS for code in codes):
        raise ValueError(f"band {band} lies outside 0 to {BANDS - 1}")
    ramp = f"pwl(0 0 50p {vdd:.4f})"
    if np.isscalar(band):
        bits = [ramp if band >> bit & 1 else "0" for bit in range(5)]
    else:
        bits = [bit_level(band, bit, vdd) for bit in range(5)]
    lines = [
        f"* ring at band {band if np.isscalar(band) else ', '.join(map(str, codes))}",
        spice.header_lines(header, netlist, ring_sp),
        ".option method=trap klu",
        "",
        "* The supply ramps from zero because the stopped ring's operating point does not",
        "* always converge at the cold corner.",
        f"Vdd     vdd     0 {ramp}",
        f"Vload   vload   0 {ramp}",
        f"Vcoarse vcoarse 0 {level(vcoarse)}",
        f"Vfine   vfine   0 {level(vfine)}",
        f"Vmid    vmid    0 {vmid:.5f}",
        f"Ven     en      0 pwl(0 0 {ENABLE_AT * 1e12:g}p 0 "
        f"{(ENABLE_AT + enable_edge) * 1e12:g}p {vdd:.4f})",
        "Vrst    rst     0 0",
    ]
    lines += [f"Vb{bit}     b{bit}      0 {level}" for bit, level in enumerate(bits)]
    if not np.isscalar(band):
        lines.append("")
        for index, (time, code) in enumerate(band):
            coarse = vcoarse if np.isscalar(vcoarse) else vcoarse[index][1]
            fine = vfine if np.isscalar(vfine) else vfine[index][1]
            lines.append(f"* point {index:2d} from {time * 1e9:8.4f} ns: band {code:2d}, "
                         f"vcoarse {coarse:.4f} V, vfine {fine:.4f} V")
    lines += [
        "",
        "Xring vdd   0 vcoarse vfine vmid b0 b1 b2 b3 b4 en out ring",
        "Cwout out   0 {cwire}",
        "",
        "* Loads on their own supply, so that i(vdd) is the ring's alone",
        "Xin   vload 0 out rst clk1 div_in",
        "Xcell vload 0 clk1 vload 0 rst fo1 mod1 tspc_div23",
        "Xbuf  vload 0 out vload clk_out outbuf",
        f"Cout  clk_out 0 {{{LOAD_CAP}*cscale}}",
        "Cwclk clk1  0 {cwire}",
        "Cwfo  fo1   0 {cwire}",
        "Cwmod mod1  0 {cwire}",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(out) i(vdd)",
        f"tran {step_ps / 4:.3g}p {tstop_ns:.6g}n 0 {step_ps:.3g}p",
        f"wrdata {wrfile} v(out) i(vdd)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Settled frequency
# ------------------------------------------------------------------------------

END_ABORT = re.compile(r"Timestep too small; time = ([0-9.eE+-]+)")


class TooShort(ValueError):
    pass


class Unsettled(ValueError):
    pass


class Stalled(spice.SpiceError):
    """A scan that stopped on the step to its point index, however far the step moved."""

    def __init__(self, message, index):
        super().__init__(message)
        self.index = index


def settled_frequency(edges, start, drift_max=DRIFT_MAX, min_periods=WINDOW_PERIODS, stop=None):
    """Mean frequency over the rising edges from start (to stop), and the drift of the period.

    The drift is the change of the period from the middle of the window's first half to
    the middle of its second, as a share of the period, from a quadratic fit of the edge
    times. A window whose drift reaches drift_max raises Unsettled, and one with fewer
    than min_periods whole periods raises TooShort.
    """
    edges = np.asarray(edges, dtype=float)
    edges = edges[(edges >= start) & (edges <= (np.inf if stop is None else stop))]
    need = max(min_periods, 4)
    periods = len(edges) - 1
    if periods < need:
        raise TooShort(f"{max(periods, 0)} whole periods after {start * 1e9:.2f} ns, need {need}")
    if np.any(np.diff(edges) <= 0):
        raise ValueError("edge times are not increasing")

    # The fit carries an alternating term, because the first divider cell loads the
    # ring differently on alternate cycles. Fitting every edge weighs the simulator's
    # edge noise about half as much as a difference of two means does.
    half = max(periods // 4 * 2, 2)
    count = np.arange(-half, half + 1, dtype=float)
    basis = np.column_stack([np.ones_like(count), count, count ** 2, (-1.0) ** count])
    fit = np.linalg.lstsq(basis, edges[:2 * half + 1] - edges[half], rcond=None)[0]
    drift = 2 * fit[2] * half / fit[1]
    if not abs(drift) < drift_max:
        raise Unsettled(f"period drifts by {drift * 100:+.4f}% over the window from "
                        f"{start * 1e9:.2f} ns, limit {drift_max * 100:.4f}%")
    return 2 * half / (edges[2 * half] - edges[0]), drift


def run_length(f_expected=None):
    """Stop time in ns and largest step in ps for a window of WINDOW_PERIODS or more."""
    if f_expected is None:
        return round((STARTUP_S + WINDOW_S) * 1e9, 3), 1.0
    window = max(WINDOW_S, (WINDOW_PERIODS + 2.5) / f_expected)
    step_ps = min(MAX_STEP_PS, 1e12 / (STEPS_PER_CYCLE * f_expected))
    return round((STARTUP_S + window) * 1e9, 3), round(step_ps, 3)


# ------------------------------------------------------------------------------
# One run
# ------------------------------------------------------------------------------

def simulate(make_deck, tstop_ns, workdir, name, wrfile):
    """Run the deck that make_deck(tstop_ns) gives, and return the stop time that it ran to.

    ngspice sometimes fails with a too-small step exactly at its final time, and the same
    deck ends cleanly with the stop moved by a few picoseconds. Such a run is made again
    with the stop time moved on by 7 ps, at most twice, and any other failure stands.
    """
    for retry in range(3):
        try:
            spice.run(make_deck(tstop_ns), workdir, name, expect=[wrfile])
            return tstop_ns
        except spice.SpiceError:
            with open(os.path.join(workdir, f"{name}.log")) as handle:
                match = END_ABORT.search(handle.read())
            if retry == 2 or not match or abs(float(match.group(1)) * 1e9 - tstop_ns) > 1e-3:
                raise
            tstop_ns += 0.007


def ring_run(header, netlist, workdir, band, vcoarse, vfine, vmid, tstop_ns=None, step_ps=1.0,
             vdd=None, ring_sp=RING_SP):
    """Frequency in Hz and mean supply power in W of the settled ring.

    The ring is timed from STARTUP_S to the end of the run. A window with too few periods
    is lengthened from the frequency seen in it, and a window whose period still drifts
    is run again with its start-up and its length doubled, at most EXTENSIONS times.
    """
    if vdd is None:
        vdd = header_vdd(header)
    if tstop_ns is None:
        tstop_ns = run_length()[0]
    start = STARTUP_S * settle_scale(header)
    if not tstop_ns * 1e-9 > start:
        raise ValueError(f"stop time {tstop_ns} ns leaves no window after {start * 1e9:.1f} ns")
    workdir = os.path.abspath(workdir)
    os.makedirs(workdir, exist_ok=True)

    name = f"ring_b{band:02d}_c{vcoarse * 1e3:.0f}_f{vfine * 1e3:.0f}"
    wrfile = f"{name}.txt"
    extension = resized = 0
    while True:
        tstop_ns = simulate(lambda stop: ring_deck(header, netlist, band, vcoarse, vfine, vmid,
                                                   vdd, stop, step_ps, wrfile, ring_sp),
                            tstop_ns, workdir, name, wrfile)
        data = measure.read_wrdata(os.path.join(workdir, wrfile))
        t = data["time"]
        edges = measure.crossings(t, data["v(out)"], vdd / 2, "rise")
        window = edges[edges >= start]

        try:
            f_hz, _ = settled_frequency(edges, start)
        except TooShort as error:
            if resized == EXTENSIONS or len(window) < 2:
                raise TooShort(f"{name}: {error} in {tstop_ns:.3g} ns") from None
            f_seen = (len(window) - 1) / (window[-1] - window[0])
            tstop_ns = (start + (WINDOW_PERIODS + 2.5) / f_seen) * 1e9
            resized += 1
            continue
        except Unsettled as error:
            if extension == EXTENSIONS:
                raise Unsettled(f"{name}: {error}, after {EXTENSIONS} extensions") from None
            start, tstop_ns = 2 * start, 2 * tstop_ns
            extension += 1
            continue

        power_w = measure.power_mw(t, data["i(vdd)"], vdd, window[0], window[-1]) * 1e-3
        return f_hz, power_w


def ring_frequency(header, netlist, workdir, band, vcoarse, vfine, vmid, tstop_ns=None,
                   step_ps=1.0):
    """Frequency in Hz of the settled ring at one band and control setting."""
    return ring_run(header, netlist, workdir, band, vcoarse, vfine, vmid, tstop_ns, step_ps)[0]


# ------------------------------------------------------------------------------
# Scan over bands in one run
# ------------------------------------------------------------------------------

def scan_order(bands):
    """Bands in an order that opens as few bits as it can between neighbours.

    Each next band is the lowest that opens no bit of the one before, or failing that
    the lowest left.
    """
    left = sorted(set(bands))
    order = []
    while left:
        if order:
            gentle = [band for band in left if not order[-1] & ~band]
            pick = (gentle or left)[0]
        else:
            pick = left[0]
        order.append(pick)
        left.remove(pick)
    return order


def scan_arrange(points, indices, by_control=False):
    """indices of points put in scan order: by band in scan_order, and as given within
    a band.

    by_control groups the points by their (vcoarse, vfine) setting first, from the
    highest vcoarse down, so that the scan steps its controls once a group and moves
    between the group's bands at the shorter settling of a band step.
    """
    if not by_control:
        order = scan_order([points[index][0] for index in indices])
        return sorted(indices, key=lambda index: order.index(points[index][0]))
    groups = {}
    for index in indices:
        setting = (round(points[index][1], 6), round(points[index][2], 6))
        groups.setdefault(setting, []).append(index)
    arranged = []
    for setting in sorted(groups, reverse=True):
        arranged += scan_arrange(points, groups[setting])
    return arranged


def scan_split(points, f_expected, parts=2, by_control=False):
    """The points as up to parts scans, from the fastest to the slowest, cut where the
    longest scan in steps is shortest. Each scan is in scan order, grouped by control
    setting when by_control is set."""
    count = len(points)
    parts = max(1, min(parts, count))
    fastest = sorted(range(count), key=lambda index: -f_expected[index])

    steps = {}

    def length(first, last):
        if (first, last) not in steps:
            indices = fastest[first:last]
            ordered = scan_arrange(points, indices, by_control)
            windows, step_ps = scan_plan([points[index] for index in ordered],
                                         [f_expected[index] for index in ordered])
            steps[(first, last)] = windows[-1][1] / (step_ps * 1e-12)
        return steps[(first, last)]

    best = None
    for cuts in itertools.combinations(range(1, count), parts - 1):
        bounds = (0,) + cuts + (count,)
        lengths = [length(first, last) for first, last in zip(bounds, bounds[1:])]
        score = (max(lengths), sum(lengths))
        if best is None or score < best[0]:
            best = (score, bounds)
    bounds = best[1]
    return [scan_arrange(points, fastest[first:last], by_control)
            for first, last in zip(bounds, bounds[1:])]


def scan_settle(previous, point):
    """Settling time before a (band, vcoarse, vfine) point of a scan, from the point
    before it.

    A bit that opens leaves its bottom plate near ground, and the plate then charges
    through its keeper resistor for nanoseconds. A step of vcoarse or vfine kicks the
    fine pair's gate, which recovers through the attenuator with a time constant near
    half a nanosecond. A bit that closes settles as fast as the starving bias.
    """
    if previous is None:
        return STARTUP_S
    settle = BAND_SETTLE_S if previous[0] & ~point[0] else RESETTLE_S
    if abs(point[1] - previous[1]) > 1e-9 or abs(point[2] - previous[2]) > 1e-9:
        settle = max(settle, CONTROL_SETTLE_S)
    return settle


def scan_window(f_hz):
    """Timing window of one point: WINDOW_S, held within SCAN_WINDOW_PERIODS and
    WINDOW_PERIODS + 2.5 periods."""
    return max(min(WINDOW_S, SCAN_WINDOW_PERIODS / f_hz), (WINDOW_PERIODS + 2.5) / f_hz)


def scan_step(f_max):
    """Largest step in ps, rounded down, for a scan whose fastest point runs at f_max.

    STEPS_PER_CYCLE sets the step up to SWEEP_STEP_PS. A slow scan, whose windows are
    counted in periods, may step further as long as it keeps QUIET_STEPS_PER_CYCLE,
    because the edge times scatter steeply below that and the drift test then needs
    longer windows than the step saves.
    """
    step_ps = min(SWEEP_STEP_PS, 1e12 / (STEPS_PER_CYCLE * f_max))
    quiet_ps = min(SCAN_STEP_PS, 1e12 / (QUIET_STEPS_PER_CYCLE * f_max))
    return math.floor(max(step_ps, quiet_ps) * 1e3) / 1e3


def scan_plan(points, f_expected, extension=0, settle_scale=1.0, delays=None):
    """Start and stop of each timing window of a scan over (band, vcoarse, vfine) points,
    and the largest step in ps.

    Each extension doubles the windows and stretches the settling times by half. The
    step is sized for STEP_MARGIN above the fastest point, so that a point a little
    faster than its guess is not run again. delays holds a wait before each point's
    step, zero unless a run has stopped there.
    """
    windows = []
    t = 0.0
    previous = None
    delays = delays or [0.0] * len(points)
    for point, f_hz, delay in zip(points, f_expected, delays):
        t += delay
        start = t + 1.5 ** extension * settle_scale * scan_settle(previous, point)
        t = start + 2 ** extension * scan_window(f_hz)
        windows.append((start, t))
        previous = point
    return windows, scan_step(STEP_MARGIN * max(f_expected))


def scan_run(header, netlist, workdir, name, points, f_expected, vmid, vdd, extension, ring_sp):
    """One run of a scan, and its windows, step and wrdata file.

    ngspice now and then stops with a too-small step exactly on a step of the controls,
    and the same deck runs through with that step moved by a few picoseconds. Such a
    run is made again with a wait of NUDGE_S before that step, at most twice.
    """
    delays = [0.0] * len(points)
    retry = edges = 0
    while True:
        run_name = name + (f"_nudge{retry}" if retry else "") + (f"_edge{edges}" if edges else "")
        wrfile = f"{run_name}.txt"
        windows, step_ps = scan_plan(points, f_expected, extension, settle_scale(header),
                                     delays)
        knots = [0.0] + [stop + delay for (_, stop), delay in zip(windows[:-1], delays[1:])]
        band = [(t, point[0]) for t, point in zip(knots, points)]
        vcoarse = [(t, point[1]) for t, point in zip(knots, points)]
        vfine = [(t, point[2]) for t, point in zip(knots, points)]
        edge = ENABLE_EDGES[edges]
        try:
            simulate(lambda stop: ring_deck(header, netlist, band, vcoarse, vfine, vmid, vdd,
                                            stop, step_ps, wrfile, ring_sp, enable_edge=edge),
                     round(windows[-1][1] * 1e9 + 0.005, 3), workdir, run_name, wrfile)
            return windows, step_ps, wrfile
        except spice.SpiceError:
            with open(os.path.join(workdir, f"{run_name}.log")) as handle:
                match = END_ABORT.search(handle.read())
            stopped = float(match.group(1)) if match else None
            if (stopped is not None and ENABLE_AT <= stopped <= ENABLE_AT + edge + RAMP_S
                    and edges + 1 < len(ENABLE_EDGES)):
                edges += 1
                continue
            hit = [index for index, knot in enumerate(knots) if index and stopped is not None
                   and min(abs(stopped - knot), abs(stopped - knot - RAMP_S)) < 1e-13]
            if not hit:
                raise
            if retry == 2:
                raise Stalled(f"{run_name}: stopped on the step to point {hit[0]} after "
                              f"{retry} moves", hit[0]) from None
            delays[hit[0]] += NUDGE_S
            retry += 1


def ring_scan(header, netlist, workdir, name, points, vmid, f_expected, vdd=None,
              ring_sp=RING_SP):
    """Settled frequency in Hz at each (band, vcoarse, vfine) point, in one run if the
    drift test allows.

    The band and the controls step between points, and each point is timed over its own
    window once its period has stopped drifting. f_expected sizes the windows and the
    step. The points whose window was too short, or which ran with fewer than
    STEPS_PER_CYCLE steps a cycle, are run again in a scan of their own sized from what
    their window held, at most EXTENSIONS times. The points whose period still drifted
    are run again with longer windows and settling times (scan_plan), at most
    EXTENSIONS times.
    """
    if vdd is None:
        vdd = header_vdd(header)
    if len(points) != len(f_expected) or not points:
        raise ValueError("a scan needs one expected frequency for each of its points")
    if not all(f_hz > 0 for f_hz in f_expected):
        raise ValueError("expected frequencies must be positive")
    workdir = os.path.abspath(workdir)
    os.makedirs(workdir, exist_ok=True)

    found = [None] * len(points)
    expected = [float(f_hz) for f_hz in f_expected]
    todo = list(range(len(points)))
    extension = resized = 0
    for attempt in range(2 * EXTENSIONS + 1):
        scan = [points[index] for index in todo]
        run_name = f"{name}_{attempt}" if attempt else name
        try:
            windows, step_ps, wrfile = scan_run(header, netlist, workdir, run_name, scan,
                                                [expected[index] for index in todo], vmid, vdd,
                                                extension, ring_sp)
        except Stalled as stall:
            # A step that stalls wherever it is moved is left out: the points after it
            # run as a scan of their own, from a fresh start.
            for part, suffix in ((todo[:stall.index], "a"), (todo[stall.index:], "b")):
                found_part = ring_scan(header, netlist, workdir, f"{run_name}{suffix}",
                                       [points[index] for index in part], vmid,
                                       [expected[index] for index in part], vdd, ring_sp)
                for index, f_hz in zip(part, found_part):
                    found[index] = f_hz
            return found
        data = measure.read_wrdata(os.path.join(workdir, wrfile))
        edges = measure.crossings(data["time"], data["v(out)"], vdd / 2, "rise")

        short, drifting = [], []
        for index, (start, stop) in zip(todo, windows):
            try:
                found[index] = settled_frequency(edges, start, stop=stop)[0]
                coarse = found[index] * step_ps * 1e-12 * STEPS_PER_CYCLE > 1 + 1e-9
            except TooShort as error:
                inside = edges[(edges >= start) & (edges <= stop)]
                if len(inside) < 2:
                    raise TooShort(f"{run_name} point {index}: {error}") from None
                found[index] = (len(inside) - 1) / (inside[-1] - inside[0])
                coarse = True
            except Unsettled as error:
                if extension == EXTENSIONS:
                    raise Unsettled(f"{run_name} point {index}: {error}, "
                                    f"after {EXTENSIONS} extensions") from None
                drifting.append(index)
                continue
            if coarse:
                if resized == EXTENSIONS:
                    raise TooShort(f"{run_name} point {index}: window or step too coarse "
                                   f"for {found[index] / 1e9:.4f} GHz, after {EXTENSIONS} "
                                   f"resizes")
                expected[index] = found[index]
                short.append(index)
        if not short and not drifting:
            return found
        extension += bool(drifting)
        resized += bool(short)
        todo = sorted(short + drifting)
    raise Unsettled(f"{name}: points still unread after {2 * EXTENSIONS + 1} runs")


# ------------------------------------------------------------------------------
# Fine gain
# ------------------------------------------------------------------------------

def kappa(f_up, f_down, f_centre, step=FINE_STEP):
    """Fine gain as a share of frequency, per volt, from runs at vmid plus and minus step."""
    if not (f_up > 0 and f_down > 0 and f_centre > 0 and step > 0):
        raise ValueError("fine-gain runs need positive frequencies and step")
    return (f_up - f_down) / (2 * step) / f_centre


def coarse_share(f_low, f_high, v_low=VCOARSE_LOW, v_high=VCOARSE_HIGH):
    """Coarse gain share Kc/f per volt over the coarse range, about the geometric mean."""
    if not (f_low > 0 and f_high > 0 and v_high > v_low):
        raise ValueError("coarse share needs positive frequencies and an ordered range")
    return (f_high - f_low) / (v_high - v_low) / np.sqrt(f_low * f_high)


# ------------------------------------------------------------------------------
# Band map
# ------------------------------------------------------------------------------
# The bank follows f = f0 / (1 + k u), with u the band code's share of the bank's
# capacitance. The drawn capacitors alone leave the map off the ring by more than a
# count of the band search, because an open bit keeps part of its capacitance and the
# stage's delay is not wholly proportional to its load. The law is therefore fitted
# with each bit's share free and a second-order term in the code's share, as the period
#
#     1 / f = (1 + k0 b0 + k1 b1 + k2 b2 + k3 b3 + k4 b4 + q (code / 31)^2) / f0
#
# At another coarse setting the same shares hold, so there the period is fitted as a
# line in the reference fit's own share.

BANK_FULL = 7
BANK_CODES = 2 ** 5 - 1


def bank_terms(band):
    """The period's terms of a band code: one, each bit, and the square of its share."""
    if int(band) != band or not 0 <= band < BANDS:
        raise ValueError(f"band {band} lies outside 0 to {BANDS - 1}")
    band = int(band)
    return np.array([1.0] + [float(band >> bit & 1) for bit in range(5)]
                    + [(band / BANK_CODES) ** 2])


def _bank_inputs(frequencies):
    bands = sorted(frequencies)
    f_hz = np.array([float(frequencies[band]) for band in bands])
    if not np.all(np.isfinite(f_hz)) or np.any(f_hz <= 0):
        raise ValueError("a bank fit needs positive frequencies")
    return bands, f_hz


def _least_period(columns, f_hz):
    # Weighted so that every band's relative error counts alike
    fit, *_ = np.linalg.lstsq(columns * f_hz[:, None], np.ones_like(f_hz), rcond=None)
    return fit


class Bank:
    """The bank's law at one coarse setting, fitted to the ring's frequencies of a few bands.

    With no reference the full law is fitted, which needs BANK_FULL bands or more, and
    the bands must set every bit on its own against band 0. With a reference Bank, only
    f0 and k are fitted, with u the reference's own share, from two bands or more.
    """

    def __init__(self, frequencies, reference=None):
        bands, f_hz = _bank_inputs(frequencies)
        self.reference = reference
        if reference is None:
            if len(bands) < BANK_FULL + 1:
                raise ValueError(f"the full bank law needs {BANK_FULL + 1} bands or more, "
                                 f"so that one is left to check it")
            terms = np.array([bank_terms(band) for band in bands])
            if np.linalg.matrix_rank(terms) < BANK_FULL:
                raise ValueError("the bands do not set every bit apart")
            self.fit = _least_period(terms, f_hz)
        else:
            shares = np.array([reference.share(band) for band in bands])
            if len(np.unique(shares)) < 2:
                raise ValueError("a bank fit needs two bands or more of different capacitance")
            self.fit = _least_period(np.column_stack([np.ones_like(shares), shares]), f_hz)
        if not self.fit[0] > 0:
            raise ValueError("the fitted bank has no positive f0")
        codes = np.array([self.frequency(band) for band in range(BANDS)])
        if not np.all(codes > 0) or np.any(np.diff(codes) >= 0):
            raise ValueError("the fitted bank does not slow with every step of the band code")
        self.worst = float(max(abs(self.frequency(band) / f - 1) for band, f in zip(bands, f_hz)))

    def period(self, band):
        if self.reference is None:
            return float(bank_terms(band) @ self.fit)
        return float(self.fit[0] + self.fit[1] * self.reference.share(band))

    def frequency(self, band):
        return 1 / self.period(band)

    def share(self, band):
        """The band's added period over band 0's, which is k u of the bank's law."""
        return self.period(band) / self.period(0) - 1


# ------------------------------------------------------------------------------
# Supply pushing
# ------------------------------------------------------------------------------

# The ring runs at the band and vcoarse that give PUSH_TARGET_HZ within PUSH_TOLERANCE,
# found in at most PUSH_RUNS runs, and then with the supply stepped by PUSH_STEP of its
# value. vmid and vfine come from resistive dividers of the supply in the bias and the
# filter, so both follow it at half its value. vcoarse is held on a capacitor to ground
# and stays put.
PUSH_TARGET_HZ = 7.0e9
PUSH_STEP      = -0.05
PUSH_TOLERANCE = 5e-3
PUSH_RUNS      = 4


def pushing(f_nominal, f_stepped, vdd, vdd_stepped):
    """Supply pushing in percent of the nominal frequency per volt."""
    values = (f_nominal, f_stepped, vdd, vdd_stepped)
    if not all(np.isfinite(value) and value > 0 for value in values):
        raise ValueError(f"pushing needs positive frequencies and supplies, not {values}")
    if vdd_stepped == vdd:
        raise ValueError("pushing needs two different supplies")
    return (f_stepped - f_nominal) / f_nominal / (vdd_stepped - vdd) * 100


def coarse_at(ends, f_hz):
    """vcoarse at which a band runs at f_hz, with log f taken linear between its ends."""
    f_low, f_high = ends
    if not 0 < f_low < f_high:
        raise ValueError(f"band ends {f_low:.4g} and {f_high:.4g} Hz do not rise with vcoarse")
    return VCOARSE_LOW + ((VCOARSE_HIGH - VCOARSE_LOW) * np.log(f_hz / f_low)
                          / np.log(f_high / f_low))


def coarse_bowed(ends, bow, f_hz):
    """vcoarse at which a band runs at f_hz, with log f taken as the parabola through
    its ends that lies bow above their straight line at VCOARSE_MID, halfway between
    them."""
    f_low, f_high = ends
    if not 0 < f_low < f_high:
        raise ValueError(f"band ends {f_low:.4g} and {f_high:.4g} Hz do not rise with vcoarse")
    rise, level = np.log(f_high / f_low), np.log(f_hz / f_low)

    # log f - log f_low = rise u + 4 bow u (1 - u), with u from 0 to 1 along the range
    share = level / rise
    if abs(bow) > 1e-12:
        roots = [root.real for root in np.roots([-4 * bow, rise + 4 * bow, -level])
                 if abs(root.imag) < 1e-12 and rise + 4 * bow * (1 - 2 * root.real) > 0]
        if not roots:
            raise ValueError(f"bow {bow:.4f} leaves no rising crossing of {f_hz / 1e9:.3f} GHz")
        share = min(roots, key=lambda root: abs(root - share))
    return float(VCOARSE_LOW + (VCOARSE_HIGH - VCOARSE_LOW) * share)


def band_bow(table, fine):
    """Bow of log f at VCOARSE_MID on every band, from the bands with a fine pair there.

    The mean of a pair stands for the ring at vmid, and the bow is taken linear in band
    code between the bands that have one.
    """
    known = {}
    for (band, vcoarse), pair in fine.items():
        if abs(vcoarse - VCOARSE_MID) < 1e-6 and None not in pair and band in table:
            f_low, f_high = table[band]
            known[band] = float(np.log(0.5 * (pair[0] + pair[1])) - 0.5 * np.log(f_low * f_high))
    if not known:
        raise ValueError(f"no band has a fine pair at {VCOARSE_MID} V")
    codes = sorted(known)
    return {band: float(np.interp(band, codes, [known[code] for code in codes]))
            for band in range(BANDS)}


def lock_band(table, target=PUSH_TARGET_HZ, vcmid=VCOARSE_MID):
    """Band and a first vcoarse for target from {band: (f_low, f_high)}.

    The band is the logic's search at vcmid, with each band's frequency there read from
    its ends as coarse_at does. A band whose range misses the target gives way to the
    next band, then to the one before, as the model's lock point does.
    """
    missing = [band for band in range(BANDS) if band not in table]
    if missing:
        raise ValueError(f"band table lacks band {missing[0]}")

    def at_vcmid(band):
        f_low, f_high = table[band]
        share = (vcmid - VCOARSE_LOW) / (VCOARSE_HIGH - VCOARSE_LOW)
        return f_low * (f_high / f_low) ** share

    band = model.search_code(lambda code: at_vcmid(code) >= target)
    for candidate in (band, band + 1, band - 1):
        if 0 <= candidate < BANDS and table[candidate][0] <= target <= table[candidate][1]:
            return candidate, float(coarse_at(table[candidate], target))
    raise ValueError(f"no band near the search's band {band} reaches {target / 1e9:.3f} GHz "
                     f"within the coarse range")


def supply_pushing(header, netlist, workdir, band, vcoarse, ends, vdd, target=PUSH_TARGET_HZ,
                   step=PUSH_STEP, ring_sp=RING_SP):
    """Pushing at the band's lock point for target, with vfine at vmid.

    vcoarse is the first guess. A run that misses the target by PUSH_TOLERANCE or more
    moves it along the log slope through the last two runs, or for the first run along
    the slope between the band's ends, which can be half the local slope near the
    middle of the range. Every frequency is read by the scans' settling rule.
    """
    workdir = os.path.join(os.path.abspath(workdir), "push")

    def frequency(name, coarse, supply, expected):
        return ring_scan(header, netlist, workdir, name, [(band, coarse, supply / 2)],
                         supply / 2, [expected], supply, ring_sp)[0]

    f_low, f_high = ends
    slope = np.log(f_high / f_low) / (VCOARSE_HIGH - VCOARSE_LOW)
    previous = None
    for run in range(PUSH_RUNS):
        if not VCOARSE_LOW <= vcoarse <= VCOARSE_HIGH:
            raise ValueError(f"band {band} needs vcoarse {vcoarse:.4f} V for "
                             f"{target / 1e9:.3f} GHz, outside the coarse range")
        f_nominal = frequency(f"push_b{band:02d}_{run}", vcoarse, vdd, target)
        if abs(f_nominal / target - 1) < PUSH_TOLERANCE:
            break
        if previous is not None:
            local = np.log(f_nominal / previous[1]) / (vcoarse - previous[0])
            if np.isfinite(local) and local > 0:
                slope = local
        previous = (vcoarse, f_nominal)
        vcoarse = vcoarse + np.log(target / f_nominal) / slope
    else:
        raise ValueError(f"band {band} still {(f_nominal / target - 1) * 100:+.2f}% off "
                         f"{target / 1e9:.3f} GHz after {PUSH_RUNS} runs")

    vdd_stepped = vdd * (1 + step)
    f_stepped = frequency(f"push_b{band:02d}_supply", vcoarse, vdd_stepped, f_nominal)
    return {"push_pct_per_v": pushing(f_nominal, f_stepped, vdd, vdd_stepped),
            "push_band": band, "push_vcoarse_v": vcoarse, "push_f_ghz": f_nominal / 1e9,
            "push_f_stepped_ghz": f_stepped / 1e9, "push_vdd_v": vdd_stepped}


# ------------------------------------------------------------------------------
# Bench figures
# ------------------------------------------------------------------------------

FIGURES = ("f_low_ghz", "f_high_ghz", "overlap_min_pct", "step_max_pct", "span_min_pct",
           "kappa_min_per_v", "kappa_max_per_v", "kc_share_per_v")


def parse_rows(rows, vmid, fine_step=FINE_STEP):
    """Band ends {band: [f_low, f_high]} and fine pairs {(band, vcoarse): [f_up, f_down]}
    from (band, vcoarse, vfine, f_hz) rows.

    Band rows sit at vfine = vmid and vcoarse at either end of the coarse range. Fine rows
    sit at vmid plus and minus fine_step, and pair up by band and vcoarse.
    """
    table = {}
    fine = {}
    for row in rows:
        if len(row) != 4:
            raise ValueError(f"row {row!r} does not hold four fields")
        band, vcoarse, vfine, f_hz = int(row[0]), float(row[1]), float(row[2]), float(row[3])
        if not (np.isfinite(f_hz) and f_hz > 0):
            raise ValueError(f"band {band} has an invalid frequency {row[3]!r}")
        if abs(vfine - vmid) < 1e-6:
            if abs(vcoarse - VCOARSE_LOW) < 1e-6:
                end = 0
            elif abs(vcoarse - VCOARSE_HIGH) < 1e-6:
                end = 1
            else:
                continue
            table.setdefault(band, [None, None])
            if table[band][end] is not None:
                raise ValueError(f"band {band} at {vcoarse} V appears twice")
            table[band][end] = f_hz
        elif abs(abs(vfine - vmid) - fine_step) < 1e-6:
            side = 0 if vfine > vmid else 1
            pair = fine.setdefault((band, round(vcoarse, 6)), [None, None])
            if pair[side] is not None:
                raise ValueError(f"band {band} fine run at {vcoarse} V, {vfine} V appears twice")
            pair[side] = f_hz
        else:
            raise ValueError(f"row {row!r} has vfine off vmid by neither 0 nor {fine_step} V")

    for band, ends in table.items():
        if None in ends:
            raise ValueError(f"band {band} lacks a run at one end of the coarse range")
    return table, fine


def figures(rows, vmid, fine_step=FINE_STEP):
    """Bench figures from (band, vcoarse, vfine, f_hz) rows, as parse_rows reads them."""
    table, fine = parse_rows(rows, vmid, fine_step)
    band_rows = [(band, low, high, None) for band, (low, high) in table.items()]
    result = measure.band_figures(band_rows, BANDS)

    kappas = []
    for (band, vcoarse), (f_up, f_down) in sorted(fine.items()):
        if f_up is None or f_down is None:
            raise ValueError(f"band {band} at {vcoarse} V lacks one of its fine-gain runs")
        kappas.append(kappa(f_up, f_down, (f_up + f_down) / 2, fine_step))
    if not kappas:
        raise ValueError("no fine-gain runs")
    result["kappa_min_per_v"] = float(min(kappas))
    result["kappa_max_per_v"] = float(max(kappas))
    result["kc_share_per_v"] = float(np.mean([coarse_share(low, high)
                                              for low, high in table.values()]))
    return result
