# ==============================================================================
# noise.py : ring impulse sensitivity and block noise densities
# ==============================================================================

import os
import re

import numpy as np

from ermis import measure, spice

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RING_SP = os.path.join(ROOT, "spice", "ring.sp")
DIVIDER_SP = os.path.join(ROOT, "spice", "divider.sp")

F_REF = 250e6
F_TARGET = 7.0e9

# Kick run. A double kick must shift the phase twice as far as a single one, within
# LINEARITY_BOUND, or the kicks are too large for a linear ISF. Thirty kicks are enough
# because Γ is read between them on a periodic spline, and they shorten both ring runs
# by a third against fifty.
LINEARITY_BOUND = 0.05
KICK_CHARGE = 40e-18
KICKS = 30
KICK_WIDTH = 2e-12
KICK_SPACING = 3
KICK_NUDGE_S = 50e-15
SETTLE_S = 1.2e-9
STEP_S = 1e-12
BIAS_POINTS = 16
BIAS_STEP = 0.005

# Fine-input devices of ring_tune, whose noise is counted at vfine
ATTENUATOR = re.compile(r"^[rn]at\d*$")

# .noise sweep
NOISE_START = 1e3
NOISE_STOP = 20e9
NOISE_POINTS = 10


# ------------------------------------------------------------------------------
# Impulse sensitivity
# ------------------------------------------------------------------------------

def isf_from_kicks(kick_times, phase_shifts, period, charge, qmax=1.0, origin=0.0):
    """Phase in the cycle and dimensionless ISF, sorted by phase.

    phase_shifts are the times by which the kicked run's later edges lead the
    reference run's (s). origin holds a time at which the phase is zero, usually a
    rising crossing of the kicked node, for all kicks or for each.
    """
    times = np.asarray(kick_times, dtype=float)
    shifts = np.asarray(phase_shifts, dtype=float)
    if times.ndim != 1 or times.shape != shifts.shape or len(times) < 2:
        raise ValueError("kick times and phase shifts must be 1-D arrays of equal length, 2 or more")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(shifts))):
        raise ValueError("non-finite kick time or phase shift")
    if not (period > 0 and charge != 0 and qmax > 0):
        raise ValueError("period and qmax must be positive and charge non-zero")

    x = np.mod((times - np.asarray(origin, dtype=float)) / period, 1.0)
    gamma = 2 * np.pi * shifts / period * qmax / charge
    order = np.argsort(x)
    return x[order], gamma[order]


def kick_shifts(reference_edges, kicked_edges, kick_times, skip=0, window=2):
    """Lead of the kicked run's edges over the reference's, gained at each kick (s).

    Edges are the rising crossings of one node in two runs of the same deck. For
    each kick the lag of the kicked edges behind the reference edges is averaged
    over window edges more than a quarter period before the kick, and over window
    edges more than a quarter period after it, the first skip of those dropped.
    """
    reference = np.asarray(reference_edges, dtype=float)
    kicked = np.asarray(kicked_edges, dtype=float)
    kicks = np.asarray(kick_times, dtype=float)
    if len(reference) < 4 or len(kicked) < 4:
        raise ValueError("fewer than four edges in a run")

    # Pair each reference edge with the nearest kicked edge, so that a dropped or
    # extra edge stops the measurement instead of shifting it by a period.
    period = np.median(np.diff(reference))
    index = np.clip(np.searchsorted(kicked, reference), 1, len(kicked) - 1)
    nearer = np.where(np.abs(reference - kicked[index - 1]) < np.abs(reference - kicked[index]),
                      index - 1, index)
    lag = kicked[nearer] - reference
    if np.any(np.abs(lag) > 0.25 * period) or len(np.unique(nearer)) != len(nearer):
        raise ValueError("kicked and reference edges do not pair within a quarter period")

    shifts = []
    for kick in kicks:
        before = np.nonzero(reference < kick - 0.25 * period)[0][-window:]
        after = np.nonzero(reference > kick + 0.25 * period)[0][skip:skip + window]
        if len(before) < window or len(after) < window:
            raise ValueError(f"kick at {kick:.4e} s lacks {window} settled edges on either side")
        shifts.append(np.mean(lag[before]) - np.mean(lag[after]))
    return np.array(shifts)


def kick_origins(kicked_edges, kick_times, period):
    """Phase origin of each kick: the kicked run's last edge a quarter period before it.

    The kicked run's own edges carry the shift of the earlier kicks, so a kick's
    phase is read against them and not against the reference run.
    """
    kicked = np.asarray(kicked_edges, dtype=float)
    origins = []
    for kick in np.asarray(kick_times, dtype=float):
        earlier = kicked[kicked < kick - 0.25 * period]
        if len(earlier) == 0:
            raise ValueError(f"no edge before the kick at {kick:.4e} s")
        origins.append(earlier[-1])
    return np.array(origins)


def periodic_spline(x, values, grid):
    """Values at phases grid from a periodic cubic spline through the samples."""
    import scipy.interpolate

    x = np.asarray(x, dtype=float)
    values = np.asarray(values, dtype=float)
    if x.ndim != 1 or x.shape != values.shape:
        raise ValueError("phases and values must be 1-D arrays of equal length")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(values))):
        raise ValueError("non-finite phase or value")
    order = np.argsort(np.mod(x, 1.0))
    x, values = np.mod(x, 1.0)[order], values[order]
    if len(x) < 4 or np.any(np.diff(x) <= 0):
        raise ValueError("a periodic spline needs four or more distinct phases")
    spline = scipy.interpolate.CubicSpline(np.append(x, x[0] + 1.0), np.append(values, values[0]),
                                           bc_type="periodic", extrapolate="periodic")
    return spline(np.asarray(grid, dtype=float))


def check_linearity(ratio, bound=LINEARITY_BOUND):
    """Fail unless a double kick's shift over twice a single kick's lies within bound of 1."""
    if not abs(ratio - 1) <= bound:
        raise ValueError(f"double kick shifts the phase {ratio:.3f} times twice a single "
                         f"kick, outside 1 +/- {bound:g}")


def isf_figures(x, gamma, points=512):
    """Γ_rms and Γ_dc over a uniform phase grid."""
    grid = (np.arange(points) + 0.5) / points
    uniform = periodic_spline(x, gamma, grid)
    return float(np.sqrt(np.mean(uniform ** 2))), float(np.mean(uniform))


def phase_noise_from_isf(x, gamma, qmax, f_hz, white, flicker=None):
    """One-sided phase noise in rad^2/Hz from node noise currents and the ISF.

    x and gamma describe the ISF of the node. white has one row a source and one
    column a phase in x, in A^2/Hz. flicker, when given, has one more axis for f_hz.
    The white part folds through the mean of (Γ α)², and the flicker part, which is
    taken as correlated over the cycle, through the square of the mean of Γ α.
    """
    f = np.asarray(f_hz, dtype=float)
    x = np.asarray(x, dtype=float)
    gamma = np.asarray(gamma, dtype=float)
    white = np.atleast_2d(np.asarray(white, dtype=float))
    if np.any(f <= 0) or qmax <= 0:
        raise ValueError("frequencies and qmax must be positive")
    if white.shape[1] != len(x) or len(gamma) != len(x):
        raise ValueError("white noise must have one column a phase")
    if np.any(white < 0):
        raise ValueError("negative noise density")

    omega2 = (2 * np.pi * f) ** 2
    sensitivity = gamma / qmax
    s_phi = np.sum(np.mean(sensitivity ** 2 * white, axis=1)) / omega2

    if flicker is not None:
        flicker = np.asarray(flicker, dtype=float)
        if flicker.ndim == 2:
            flicker = flicker[np.newaxis]
        if flicker.shape[1:] != (len(x), len(f)):
            raise ValueError("flicker noise must have one row a phase and one column a frequency")
        if np.any(flicker < 0):
            raise ValueError("negative noise density")
        mean = np.mean(sensitivity[np.newaxis, :, np.newaxis] * np.sqrt(flicker), axis=1)
        s_phi = s_phi + np.sum(mean ** 2, axis=0) / omega2
    return s_phi


def frequency_to_phase(f_hz, s_frequency):
    """Phase noise in rad^2/Hz from frequency noise in Hz^2/Hz."""
    f = np.asarray(f_hz, dtype=float)
    if np.any(f <= 0):
        raise ValueError("frequencies must be positive")
    return np.asarray(s_frequency, dtype=float) / f ** 2


def slope_to_phase(s_voltage, slope, f_ref=F_REF):
    """Phase noise in rad^2/Hz of a cycle of f_ref from voltage noise at an edge."""
    if not (np.isfinite(slope) and slope != 0 and f_ref > 0):
        raise ValueError("edge slope must be finite and non-zero")
    return (2 * np.pi * f_ref) ** 2 * np.asarray(s_voltage, dtype=float) / slope ** 2


def loglog_interpolate(f_from, s_from, f_to):
    """A density moved onto another frequency grid, linear in log-log."""
    f_from = np.asarray(f_from, dtype=float)
    s_from = np.asarray(s_from, dtype=float)
    f_to = np.asarray(f_to, dtype=float)
    if np.any(f_to < f_from[0] * (1 - 1e-9)) or np.any(f_to > f_from[-1] * (1 + 1e-9)):
        raise ValueError("frequency grid reaches outside the .noise sweep")
    floor = np.maximum(s_from, 1e-300)
    return np.exp(np.interp(np.log(f_to), np.log(f_from), np.log(floor)))


def check_grid(f_hz):
    f = np.asarray(f_hz, dtype=float)
    if f.ndim != 1 or len(f) < 1 or np.any(~np.isfinite(f)) or np.any(f <= 0):
        raise ValueError("frequency grid must be a 1-D array of positive values")
    if np.any(np.diff(f) <= 0):
        raise ValueError("frequency grid must ascend")
    if f[0] < NOISE_START or f[-1] > NOISE_STOP:
        raise ValueError(f"frequency grid must lie within {NOISE_START:g} to {NOISE_STOP:g} Hz")
    return f


# ------------------------------------------------------------------------------
# Netlists and .noise output
# ------------------------------------------------------------------------------

def subcircuits(text):
    """Subcircuit name -> (ports, body lines) of a SPICE text, continuations joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    found, name = {}, None
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            name = fields[1].lower()
            found[name] = ([field for field in fields[2:] if "=" not in field], [])
        elif keyword == ".ends":
            name = None
        elif name is not None:
            found[name][1].append(line)
    return found


def noise_devices(library, subckt, path):
    """(vector name, device name) of every noisy device under one instance path."""
    if subckt not in library:
        raise ValueError(f"no subcircuit {subckt} in the netlist")
    devices = []
    for line in library[subckt][1]:
        fields = line.split()
        letter = fields[0][0].lower()
        if letter in "nr":
            devices.append((f"{letter}.{path}.{fields[0].lower()}", fields[0].lower()))
        elif letter == "x":
            nodes = [field for field in fields[1:] if "=" not in field]
            devices += noise_devices(library, nodes[-1].lower(), f"{path}.{fields[0].lower()}")
    return devices


INCLUDE = re.compile(r"""^\s*\.inc(?:lude)?\s+["']?([^"'\s]+)""", re.I)


def netlist_text(path, seen=()):
    """Text of a netlist with its .include lines replaced by the files they name.

    A relative include is taken from the including file's folder, as ngspice does.
    """
    path = os.path.abspath(path)
    if path in seen:
        raise ValueError(f"{path} includes itself")
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such netlist")
    with open(path) as handle:
        lines = handle.read().splitlines()
    text = []
    for line in lines:
        match = INCLUDE.match(line)
        if match:
            included = os.path.join(os.path.dirname(path), os.path.expanduser(match.group(1)))
            text.append(netlist_text(included, seen + (path,)))
        else:
            text.append(line)
    return "\n".join(text) + "\n"


def read_netlist(netlist, *more):
    return subcircuits("".join(netlist_text(path) for path in (netlist,) + more))


def noise_commands(output, source, files, vectors, plot, points=NOISE_POINTS):
    """Control lines of one .noise run writing each device's total and flicker density.

    Each noise command adds a spectrum plot and an integrated plot, so the k-th run
    (from 1) leaves its spectra in noise(2k-1).
    """
    lines = [f"noise {output} {source} dec {points} {NOISE_START:g} {NOISE_STOP:g} 1",
             f"setplot noise{2 * plot - 1}"]
    names = ["onoise_spectrum", "inoise_spectrum"]
    for vector in vectors:
        names += [f"onoise_{vector}", f"onoise_{vector}_1overf"]
    for index, start in enumerate(range(0, len(names), 24)):
        lines.append(f"wrdata {files}_{index}.txt " + " ".join(names[start:start + 24]))
    return lines, (len(names) + 23) // 24


def read_spectrum(path):
    """Columns of a wrdata file of a .noise run, whose first column is frequency."""
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such file")
    with open(path) as handle:
        rows = [line.split() for line in handle if line.strip()]
    if len(rows) < 2:
        raise ValueError(f"{path}: no data")
    names = rows[0]
    if names[0].lower() != "frequency" or len(set(names)) != len(names):
        raise ValueError(f"{path}: header does not start with frequency or repeats a name")
    try:
        values = np.array([[float(field) for field in row] for row in rows[1:]])
    except ValueError:
        raise ValueError(f"{path}: non-numeric field") from None
    if values.ndim != 2 or values.shape[1] != len(names):
        raise ValueError(f"{path}: rows and header differ in length")
    if not np.all(np.isfinite(values)) or np.any(np.diff(values[:, 0]) <= 0):
        raise ValueError(f"{path}: non-finite value or frequency not ascending")
    return {name.lower(): values[:, column] for column, name in enumerate(names)}


def read_noise(workdir, files, count):
    """Columns of the wrdata files of one .noise run, with the frequency checked."""
    columns, frequency = {}, None
    for index in range(count):
        data = read_spectrum(os.path.join(workdir, f"{files}_{index}.txt"))
        if frequency is None:
            frequency = data["frequency"]
        elif not np.array_equal(frequency, data["frequency"]):
            raise ValueError(f"{files}: frequency columns differ between files")
        columns.update(data)
    if np.any(np.concatenate([value for value in columns.values()]) < 0):
        raise ValueError(f"{files}: negative noise density")
    return columns


def device_density(columns, vector, files):
    total = columns.get(f"onoise_{vector}")
    flicker = columns.get(f"onoise_{vector}_1overf")
    if total is None or flicker is None:
        raise ValueError(f"{files}: no noise vector for {vector}")
    return total, np.minimum(flicker, total)


VALUE = re.compile(r"^\s*([a-z0-9_.#()]+)\s*=\s*([-+0-9.eE]+)", re.I | re.M)


def printed(log, names):
    """Values of ngspice print lines in a log, by lower-case name."""
    found = {match.group(1).lower(): float(match.group(2)) for match in VALUE.finditer(log)}
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise ValueError(f"log holds no printed value of {missing[0]}")
    return {name: found[name.lower()] for name in names}


# ------------------------------------------------------------------------------
# Ring decks
# ------------------------------------------------------------------------------

def probe_subckt(ring_sp=RING_SP):
    """The ring as ring_probe, with its stage outputs and bias lines brought out.

    The stages' bias inputs move to vbps and vbns, so that a source between them
    and vbp, vbn can offset the starving voltages.
    """
    with open(ring_sp) as handle:
        text = handle.read()
    match = re.search(r"(?ims)^\.subckt\s+ring\s+([^\n]*)\n(.*?)^\.ends", text)
    if not match:
        raise ValueError(f"{ring_sp}: no subcircuit ring")
    ports = match.group(1).split()
    lines = [".subckt ring_probe " + " ".join(ports + ["n1", "n2", "n3", "vbp", "vbn",
                                                         "vbps", "vbns"])]
    stages = 0
    for line in match.group(2).splitlines():
        fields = line.split()
        if fields and fields[0][0] in "xX" and fields[-1].lower() == "ring_stage":
            fields = [{"vbp": "vbps", "vbn": "vbns"}.get(field, field) for field in fields]
            line = " ".join(fields)
            stages += 1
        lines.append(line)
    if stages != 3 or not re.search(r"(?m)^X\S*\s.*\bring_tune\s*$", match.group(2), re.I):
        raise ValueError(f"{ring_sp}: expected three ring_stage instances and one ring_tune")
    lines.append(".ends ring_probe")
    return "\n".join(lines) + "\n", match.group(2)


def band_sources(band, vdd):
    if not 0 <= band < 32:
        raise ValueError(f"band {band} lies outside 0 to 31")
    ramp = f"pwl(0 0 50p {vdd:.4f})"
    return [f"Vb{bit} b{bit} 0 {ramp if band >> bit & 1 else '0'}" for bit in range(5)]


def ring_deck(header, netlist, band, vcoarse, vfine, vmid, vdd, tstop, wrfile, probe_path,
              kicks=(), offset_p=0.0, offset_n=0.0):
    """Transient of the ring with its divider input and output buffer loads.

    kicks lists (time, charge) pulses into n1. The run starts from a supply ramp
    with uic, because the operating point of the stopped ring does not always
    converge.
    """
    lines = [f"* ring kicks at band {band}, vcoarse {vcoarse:.4f} V",
             spice.header_lines(header, netlist, probe_path), ".option method=trap", "",
             f"Vdd     vdd     0 pwl(0 0 50p {vdd:.4f})",
             f"Vcoarse vcoarse 0 {vcoarse:.5f}",
             f"Vfine   vfine   0 {vfine:.5f}",
             f"Vmid    vmid    0 {vmid:.5f}",
             f"Ven     en      0 pwl(0 0 100p 0 120p {vdd:.4f})"]
    lines += band_sources(band, vdd)
    lines += [f"Vsp     vbps    vbp {offset_p:.6f}",
              f"Vsn     vbns    vbn {offset_n:.6f}", "",
              "Xring vdd 0 vcoarse vfine vmid b0 b1 b2 b3 b4 en clk n1 n2 n3 vbp vbn vbps vbns "
              "ring_probe",
              "Xdin  vdd 0 clk 0 clk1 div_in",
              "Cdin  clk1 0 1f",
              f"Xout  vdd 0 clk vdd clk_out outbuf",
              "Cload clk_out 0 20f"]

    # kick pulses
    for index, (time, charge) in enumerate(kicks):
        peak = 2 * charge / KICK_WIDTH
        lines.append(f"Ik{index:02d} 0 n1 pwl(0 0 {time - KICK_WIDTH / 2:.6e} 0 {time:.6e} "
                     f"{peak:.6e} {time + KICK_WIDTH / 2:.6e} 0)")

    saved = "v(n1) v(n2) v(n3) v(vbp) v(vbn) v(xring.xs1.xp) v(xring.xs1.xn) i(vdd)"
    lines += ["", f".save {saved}", ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {STEP_S / 4:.3e} {tstop:.6e} 0 {STEP_S:.3e} uic",
              f"wrdata {wrfile} {saved}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ring_run(header, netlist, workdir, name, band, vcoarse, vfine, vmid, vdd, tstop, **options):
    probe_path = os.path.join(workdir, "ring_probe.sp")
    with open(probe_path, "w") as handle:
        handle.write(probe_subckt()[0])
    wrfile = f"{name}.txt"
    deck = ring_deck(header, netlist, band, vcoarse, vfine, vmid, vdd, tstop, wrfile, probe_path,
                     **options)
    spice.run(deck, workdir, name, expect=[wrfile])
    return measure.read_wrdata(os.path.join(workdir, wrfile))


STALL = re.compile(r"Timestep too small; time = ([0-9.eE+-]+)")


def stalled_kick(times, log):
    """Index of the kick on whose pulse a run stopped with a too-small step, or None.

    ngspice now and then stalls on a breakpoint of a kick's pulse, and runs through with
    that kick moved by a few femtoseconds, so such a kick is moved by KICK_NUDGE_S and
    the run made again.
    """
    match = STALL.search(log)
    if not match:
        return None
    stalled = float(match.group(1))
    near = [index for index, time in enumerate(times) if abs(stalled - time) <= KICK_WIDTH]
    return near[0] if near else None


def settled_period(edges, t_from, tolerance=1e-3):
    """Mean period of the edges after t_from, which must have stopped drifting.

    The ring's bank bottom plates settle over nanoseconds, slowest at ss. A drift
    within tolerance only scales Γ by as much, and the kick shifts are read
    against a reference run that drifts alike.
    """
    edges = edges[edges >= t_from]
    if len(edges) < 7:
        raise ValueError(f"{len(edges)} edges after {t_from:.3e} s, need 7")
    periods = np.diff(edges)
    half = len(periods) // 2
    drift = abs(np.mean(periods[half:]) - np.mean(periods[:half])) / np.mean(periods)
    if drift > tolerance:
        raise ValueError(f"ring period still drifts by {drift:.2e} between halves of the run")
    return float(np.mean(periods))


# ------------------------------------------------------------------------------
# Ring impulse sensitivity
# ------------------------------------------------------------------------------

def ring_isf(header, netlist, workdir, band, vcoarse, vfine, vmid, vdd, kicks=KICKS,
             charge=KICK_CHARGE, f_expected=F_TARGET):
    """ISF of stage output n1 from kicks in one transient against a kick-free run.

    Returns the phase grid x (0 at the rising crossing of n1), Γ, the period,
    qmax, the linearity ratio of a double kick, the gains of the frequency against
    the starving voltages, and the ring's waveform at BIAS_POINTS phases.
    """
    if not 30 <= kicks <= 50:
        raise ValueError("kicks must lie within 30 to 50")
    workdir = os.path.abspath(workdir)
    os.makedirs(workdir, exist_ok=True)
    level = vdd / 2
    args = (header, netlist, workdir)
    point = (band, vcoarse, vfine, vmid, vdd)

    # Reference run
    cycles = (kicks + 3) * KICK_SPACING + 6
    tstop = SETTLE_S + 1.1 * cycles / f_expected
    reference = ring_run(*args, "ring_reference", *point, tstop)
    t = reference["time"]
    edges = measure.crossings(t, reference["v(n1)"], level, "rise")
    period = settled_period(edges, SETTLE_S)
    start = edges[edges >= SETTLE_S][1]
    available = int((edges[-1] - start) / period) - 2
    if available < (kicks + 3) * KICK_SPACING:
        raise ValueError(f"ring ran {available} cycles after settling, {kicks} kicks need "
                         f"{(kicks + 3) * KICK_SPACING}")

    # Kick schedule: kicks across the cycle, then a repeat and a double kick at phase 0
    times = [start + (index * KICK_SPACING + index / kicks) * period for index in range(kicks)]
    times += [start + (kicks + 1) * KICK_SPACING * period,
              start + (kicks + 2) * KICK_SPACING * period]
    charges = [charge] * (kicks + 1) + [2 * charge]
    for retry in range(3):
        try:
            kicked = ring_run(*args, "ring_kicked", *point, tstop, kicks=list(zip(times, charges)))
            break
        except spice.SpiceError:
            with open(os.path.join(workdir, "ring_kicked.log")) as handle:
                stalled = stalled_kick(times, handle.read())
            if retry == 2 or stalled is None:
                raise
            times[stalled] += KICK_NUDGE_S
    kicked_edges = measure.crossings(kicked["time"], kicked["v(n1)"], level, "rise")
    shifts = kick_shifts(edges, kicked_edges, times)
    origins = kick_origins(kicked_edges, times, period)

    # Bias waveform over the first whole cycle after settling
    cycle_start = start
    grid = (np.arange(BIAS_POINTS) + 0.5) / BIAS_POINTS
    sample_times = cycle_start + grid * period
    waveform = {name: np.interp(sample_times, t, reference[f"v({name})"])
                for name in ("n1", "n3", "xring.xs1.xp", "xring.xs1.xn")}
    window = (t >= start) & (t <= start + 4 * period)
    vbp = float(np.mean(reference["v(vbp)"][window]))
    vbn = float(np.mean(reference["v(vbn)"][window]))
    power = measure.power_mw(t, reference["i(vdd)"], vdd, start, start + 4 * period) * 1e-3

    # Frequency against the starving voltages, over the same edges as the reference
    # so that the early settling of the ring cancels
    short = SETTLE_S + 14 * period
    window_edges = edges[(edges >= SETTLE_S) & (edges <= short)]
    gains = {}
    for side, options in (("p", {"offset_p": BIAS_STEP}), ("n", {"offset_n": BIAS_STEP})):
        run = ring_run(*args, f"ring_offset_{side}", *point, short + period, **options)
        offset_edges = measure.crossings(run["time"], run["v(n1)"], level, "rise")
        first = np.argmin(np.abs(offset_edges - window_edges[0]))
        count = len(window_edges) - 1
        if first + count >= len(offset_edges):
            raise ValueError(f"offset run {side} ended before its window")
        f_offset = count / (offset_edges[first + count] - offset_edges[first])
        f_base = count / (window_edges[-1] - window_edges[0])
        gains[side] = (f_offset - f_base) / BIAS_STEP

    linearity = float(shifts[kicks + 1] / (2 * shifts[kicks]))
    check_linearity(linearity)
    result = {"period": period, "charge": charge, "repeat": float(shifts[kicks] / shifts[0]),
              "linearity": linearity,
              "kp": gains["p"], "kn": gains["n"], "vbp": vbp, "vbn": vbn, "power": power,
              "bias_x": grid, "waveform": waveform, "band": band, "vcoarse": vcoarse,
              "vfine": vfine, "vmid": vmid, "vdd": vdd}

    # Stage noise and node capacitance at the bias points
    frequency, white, flicker, capacitance, devices = stage_noise(header, netlist, workdir,
                                                                  result)
    qmax = capacitance * vdd
    x, gamma = isf_from_kicks(times[:kicks], shifts[:kicks], period, charge, qmax,
                              origins[:kicks])
    gamma_rms, gamma_dc = isf_figures(x, gamma)

    result.update({"x": x, "gamma": gamma, "qmax": qmax, "capacitance": capacitance,
                   "gamma_rms": gamma_rms, "gamma_dc": gamma_dc, "noise_frequency": frequency,
                   "white": white, "flicker": flicker, "devices": devices})
    return result


# ------------------------------------------------------------------------------
# Ring device noise
# ------------------------------------------------------------------------------

def instance(library, cell, name, nodes):
    """An instance of cell with its ports named by the cell's own subcircuit."""
    if cell not in library:
        raise ValueError(f"no subcircuit {cell} in the netlist")
    ports = library[cell][0]
    missing = [port for port in ports if port.lower() not in nodes]
    if missing:
        raise ValueError(f"{cell} port {missing[0]} has no node in the deck")
    return f"{name} " + " ".join(nodes[port.lower()] for port in ports) + f" {cell}"


def stage_deck(header, netlist, isf, point, files, options=()):
    """Stage 1 held at one bias point of the cycle.

    Its input and output are held by sources at the ring's voltages and its own
    internal nodes start from the ring's, because from a poor start the operating
    point can settle on a non-physical solution of the device model. The next
    stage loads the output for the capacitance reading only. Each point runs on
    its own, since one deck with a copy for every point grows to gigabytes over
    its noise runs. options holds the convergence lines of one attempt.
    """
    library = read_netlist(netlist)
    vdd = isf["vdd"]
    wave = isf["waveform"]
    names = {"vdd": "vdd", "vss": "0", "vbp": "vbp", "vbn": "vbn", "setp": "vdd", "setn": "0"}
    names.update({f"b{bit}": f"b{bit}" for bit in range(5)})
    lines = [f"* ring stage at bias point {point}", spice.header_lines(header, netlist), *options,
             "", f"Vdd vdd 0 {vdd:.4f}", f"Vbp vbp 0 {isf['vbp']:.6f}",
             f"Vbn vbn 0 {isf['vbn']:.6f}", "Vdummy dummy 0 dc 0 ac 1", "Rdummy dummy 0 1k"]
    lines += [f"Vb{bit} b{bit} 0 {vdd if isf['band'] >> bit & 1 else 0:.4f}" for bit in range(5)]
    lines += [f"Vin in 0 {wave['n3'][point]:.6f}",
              f"Vout hold 0 dc {wave['n1'][point]:.6f} ac 1",
              "Vsense hold out 0",
              "Hsense sense 0 Vsense 1",
              "Cw out 0 {cwire}",
              instance(library, "ring_stage", "Xstage", dict(names, **{"in": "in", "out": "out"})),
              instance(library, "ring_stage", "Xload", dict(names, **{"in": "out", "out": "load"})),
              f"Vload load 0 {vdd / 2:.4f}",
              f".nodeset v(xstage.xp)={wave['xring.xs1.xp'][point]:.6f} "
              f"v(xstage.xn)={wave['xring.xs1.xn'][point]:.6f}"]
    vectors = [vector for vector, _ in noise_devices(library, "ring_stage", "xstage")]

    commands, count = noise_commands("v(sense)", "vdummy", files, vectors, 1)
    f0 = 1 / isf["period"]
    control = [".control", "set sqrnoise", "set wr_singlescale", "set wr_vecnames", "op",
               "print " + " ".join(STAGE_CURRENTS)] + commands
    control += [f"ac lin 1 {f0:.6e} {f0:.6e}", "print imag(i(vout))", ".endc", ".end"]
    return "\n".join(lines + [""] + control) + "\n", vectors, count


# ------------------------------------------------------------------------------
# Stage operating point
# ------------------------------------------------------------------------------

# Every source of the stage deck. A non-physical solution shows as an absurd
# current in one of them, and not always in the held node's (at ss a point drew
# 4e7 A from vdd with i(vsense) at 1e-12 A).
STAGE_CURRENTS = ["i(vsense)", "i(vdd)", "i(vbp)", "i(vbn)", "i(vin)", "i(vload)"]
STAGE_CURRENT_LIMIT = 1e-3

# The load stage's xp node, its input high and its output held, can settle with
# the pmos model's internal drain at -2.6e4 V (tt, band 3). Source stepping from
# zero supply finds the physical point, and a 1 Gohm shunt on every node is the
# last resort. The shunt's noise is far below the stage's.
STAGE_CONVERGENCE = ([], [".option noopiter gminsteps=0"],
                     [".option noopiter gminsteps=0 rshunt=1e9"])


def stage_point_physical(values, limit=STAGE_CURRENT_LIMIT):
    """True when every source current of the stage deck is finite and below limit."""
    missing = [name for name in STAGE_CURRENTS if name not in values]
    if missing:
        raise ValueError(f"no value of {missing[0]} for the stage operating point")
    currents = np.array([values[name] for name in STAGE_CURRENTS], dtype=float)
    return bool(np.all(np.isfinite(currents)) and np.all(np.abs(currents) <= limit))


def stage_point_run(header, netlist, workdir, isf, point, files):
    """Log, device vectors and file count of the first attempt that converges."""
    failures = []
    for attempt, options in enumerate(STAGE_CONVERGENCE):
        deck, vectors, count = stage_deck(header, netlist, isf, point, files, options)
        try:
            log = spice.run(deck, workdir, f"ring_stage_point{point}_{attempt}",
                            expect=[f"{files}_{index}.txt" for index in range(count)])
            values = printed(log, STAGE_CURRENTS)
        except (ValueError, spice.SpiceError) as error:
            failures.append(str(error))
            continue
        if stage_point_physical(values):
            return log, vectors, count
        worst = max(STAGE_CURRENTS, key=lambda name: abs(values[name]))
        failures.append(f"{worst} = {values[worst]:.3e} A")
    raise ValueError(f"stage at bias point {point} settled on a non-physical operating point "
                     "at every attempt: " + "; ".join(failures))


def stage_noise(header, netlist, workdir, isf):
    """Short-circuit noise current of stage 1 into n1 at each bias point.

    Returns the .noise frequencies, white (device, point) in A^2/Hz read at the ring
    frequency, flicker (device, point, frequency) in A^2/Hz, the mean node
    capacitance over the cycle and the device names.
    """
    f0 = 1 / isf["period"]
    white = flicker = devices = None
    capacitance = []
    for point in range(BIAS_POINTS):
        files = f"stage_point{point}"
        log, vectors, count = stage_point_run(header, netlist, workdir, isf, point, files)
        susceptance = printed(log, ["imag(i(vout))"])["imag(i(vout))"]
        capacitance.append(abs(susceptance) / (2 * np.pi * f0))

        columns = read_noise(workdir, files, count)
        frequency = columns["frequency"]
        if devices is None:
            devices = [vector.split(".")[-1] for vector in vectors]
            white = np.zeros((len(devices), BIAS_POINTS))
            flicker = np.zeros((len(devices), BIAS_POINTS, len(frequency)))
        for row, vector in enumerate(vectors):
            total, one_over_f = device_density(columns, vector, files)
            white[row, point] = np.interp(np.log(f0), np.log(frequency), total - one_over_f)
            flicker[row, point] = one_over_f
    return frequency, white, flicker, float(np.mean(capacitance)), devices


# With its stage nodes held, the starving bias of the second-cut ring finds no operating
# point at ff. A 1 Gohm shunt on every node is tried next, as for the stage, and its
# noise is far below the bias devices'.
TUNE_CONVERGENCE = ([], [".option rshunt=1e9"])


def tune_deck(header, netlist, isf, probe_path, files, options=()):
    """The ring's starving bias with the stage nodes held at mid-supply.

    The output is the frequency deviation kp·vbp + kn·vbn, so each device's
    density at it is in Hz^2/Hz.
    """
    vdd = isf["vdd"]
    lines = [f"* ring bias noise at band {isf['band']}",
             spice.header_lines(header, netlist, probe_path), "",
             f"Vdd     vdd     0 {vdd:.4f}",
             f"Vcoarse vcoarse 0 {isf['vcoarse']:.5f}",
             f"Vfine   vfine   0 {isf['vfine']:.5f}",
             f"Vmid    vmid    0 {isf['vmid']:.5f}",
             f"Ven     en      0 {vdd:.4f}",
             "Vdummy  dummy   0 dc 0 ac 1", "Rdummy  dummy   0 1k"]
    lines += [f"Vb{bit} b{bit} 0 {vdd if isf['band'] >> bit & 1 else 0:.4f}" for bit in range(5)]
    lines += [f"Vn{node} n{node} 0 {vdd / 2:.4f}" for node in (1, 2, 3)]
    lines += ["Vsp vbps vbp 0", "Vsn vbns vbn 0",
              "Xring vdd 0 vcoarse vfine vmid b0 b1 b2 b3 b4 en clk n1 n2 n3 vbp vbn vbps vbns "
              "ring_probe",
              f"Ep fp 0 vbp 0 {isf['kp']:.6e}",
              f"En fs fp vbn 0 {isf['kn']:.6e}", *options]
    library = read_netlist(netlist)
    vectors = [(vector, name) for vector, name in noise_devices(library, "ring_tune", "xring.xtune")]
    commands, count = noise_commands("v(fs)", "vdummy", files, [vector for vector, _ in vectors], 1)
    control = [".control", "set sqrnoise", "set wr_singlescale", "set wr_vecnames"] + commands
    return "\n".join(lines + ["", *control, ".endc", ".end"]) + "\n", vectors, count


def tune_run(header, netlist, workdir, isf, probe_path, files):
    """Device vectors and file count of the first bias noise run that converges."""
    failures = []
    for attempt, options in enumerate(TUNE_CONVERGENCE):
        deck, vectors, count = tune_deck(header, netlist, isf, probe_path, files, options)
        name = f"ring_tune_noise_{attempt}" if attempt else "ring_tune_noise"
        try:
            spice.run(deck, workdir, name, expect=[f"{files}_0.txt"])
            return vectors, count
        except spice.SpiceError as error:
            failures.append(str(error))
    raise spice.SpiceError("ring bias noise failed at every attempt: " + "; ".join(failures))


def ring_noise_parts(header, netlist, workdir, band, vcoarse, vfine, vmid, vdd, f_hz, isf=None):
    """Ring phase noise by part: stages (white, flicker) and the starving bias, rad^2/Hz."""
    f = check_grid(f_hz)
    workdir = os.path.abspath(workdir)
    if isf is None:
        isf = ring_isf(header, netlist, workdir, band, vcoarse, vfine, vmid, vdd)

    # Stages, three alike with the ISF of n1
    grid = isf["bias_x"]
    gamma = periodic_spline(isf["x"], isf["gamma"], grid)
    frequency = isf["noise_frequency"]
    flicker = np.array([[loglog_interpolate(frequency, isf["flicker"][device, point], f)
                         for point in range(len(grid))] for device in range(len(isf["devices"]))])
    stages = len(re.findall(r"(?im)^X\S*\s.*\bring_stage\s*$", probe_subckt()[1]))
    white_part = stages * phase_noise_from_isf(grid, gamma, isf["qmax"], f, isf["white"])
    flicker_part = stages * (phase_noise_from_isf(grid, gamma, isf["qmax"], f, isf["white"],
                                                  flicker) - white_part / stages)

    # Starving bias, common to the stages
    probe_path = os.path.join(workdir, "ring_probe.sp")
    with open(probe_path, "w") as handle:
        handle.write(probe_subckt()[0])
    files = "tune_noise"
    vectors, count = tune_run(header, netlist, workdir, isf, probe_path, files)
    columns = read_noise(workdir, files, count)
    s_frequency = np.zeros(len(columns["frequency"]))
    for vector, name in vectors:
        if not ATTENUATOR.match(name):
            s_frequency += device_density(columns, vector, files)[0]
    tune = frequency_to_phase(f, loglog_interpolate(columns["frequency"], s_frequency, f))

    total = white_part + flicker_part + tune
    return {"total": total, "stage_white": white_part, "stage_flicker": flicker_part,
            "bias": tune, "isf": isf}


def ring_noise(header, netlist, workdir, band, vcoarse, vfine, vmid, vdd, f_hz, isf=None):
    """S_ring in rad^2/Hz of the free-running ring at its output, on the grid f_hz."""
    return ring_noise_parts(header, netlist, workdir, band, vcoarse, vfine, vmid, vdd, f_hz,
                            isf)["total"]


# ------------------------------------------------------------------------------
# Fine control node
# ------------------------------------------------------------------------------

def held_ring(vdd, band):
    """Sources and instance of the ring with its stage nodes held at mid-supply."""
    lines = [f"Vb{bit} b{bit} 0 {vdd if band >> bit & 1 else 0:.4f}" for bit in range(5)]
    lines += [f"Vn{node} n{node} 0 {vdd / 2:.4f}" for node in (1, 2, 3)]
    lines += ["Vsp vbps vbp 0", "Vsn vbns vbn 0"]
    return lines


def vfine_noise_parts(header, netlist, workdir, vdd, f_hz, band=16, vcoarse=0.35):
    """Noise at vfine in V^2/Hz from the filter, vmid, the idle pumps and the attenuator.

    Each device's noise at the ring's bias line is referred to vfine through the
    low-frequency gain from the ring's fine input to that line, which is the gain
    that Kf stands for. A zero-volt source between the filter and the fine input
    carries the AC drive that measures it.
    """
    f = check_grid(f_hz)
    workdir = os.path.abspath(workdir)
    os.makedirs(workdir, exist_ok=True)
    library = read_netlist(netlist)
    probe_path = os.path.join(workdir, "ring_probe.sp")
    with open(probe_path, "w") as handle:
        handle.write(probe_subckt()[0])

    on, off = f"{vdd:.4f}", "0"
    lines = ["* vfine noise with idle pumps", spice.header_lines(header, netlist, probe_path), "",
             f"Vdd vdd 0 {vdd:.4f}", f"Von on 0 {on}", f"Voff off 0 {off}",
             f"Vcoarse vcoarse 0 {vcoarse:.5f}", "Vinj vring vfine dc 0 ac 1"]
    lines += held_ring(vdd, band)
    lines += [
        instance(library, "bias", "Xbias", {"vdd": "vdd", "vss": "0", "en": "on", "gear": "off",
                                            "ibias_f": "ibias_f", "ibias_c": "ibias_c",
                                            "vmid": "vmid", "vcmid": "vcmid"}),
        instance(library, "cp_fine", "Xcpf", {"vdd": "vdd", "vss": "0", "up": "off", "dn": "off",
                                              "en": "on", "ibias": "ibias_f", "out": "vfine"}),
        instance(library, "cp_coarse", "Xcpc", {"vdd": "vdd", "vss": "0", "up": "off",
                                                "dn": "off", "en": "on", "preset": "off",
                                                "vcmid": "vcmid", "ibias": "ibias_c",
                                                "out": "vcoarse"}),
        instance(library, "filter", "Xfilter", {"vdd": "vdd", "vss": "0", "hold": "off",
                                                "preset": "off", "vmid": "vmid", "fine": "vfine",
                                                "coarse": "vcoarse"}),
        "Xring vdd 0 vcoarse vring vmid b0 b1 b2 b3 b4 on clk n1 n2 n3 vbp vbn vbps vbns "
        "ring_probe"]

    sources = []
    for cell, path in (("bias", "xbias"), ("cp_fine", "xcpf"), ("filter", "xfilter")):
        sources += noise_devices(library, cell, path)
    sources += [(vector, name) for vector, name in noise_devices(library, "ring_tune",
                                                                 "xring.xtune")
                if ATTENUATOR.match(name)]
    if not any(ATTENUATOR.match(name) for _, name in sources):
        raise ValueError("ring_tune holds no attenuator device")
    files = "vfine_noise"
    commands, count = noise_commands("v(vbp)", "vinj", files, [vector for vector, _ in sources], 1)
    control = [".control", "set sqrnoise", "set wr_singlescale", "set wr_vecnames"] + commands
    control += [f"ac lin 1 {NOISE_START:g} {NOISE_START:g}", "print mag(v(vbp)) mag(v(vring))"]
    deck = "\n".join(lines + ["", *control, ".endc", ".end"]) + "\n"
    log = spice.run(deck, workdir, "vfine_noise", expect=[f"{files}_0.txt"])

    columns = read_noise(workdir, files, count)
    frequency = columns["frequency"]
    gains = printed(log, ["mag(v(vbp))", "mag(v(vring))"])
    if not (gains["mag(v(vbp))"] > 0 and gains["mag(v(vring))"] > 0):
        raise ValueError("vfine noise run shows no gain from the fine input")
    gain2 = (gains["mag(v(vbp))"] / gains["mag(v(vring))"]) ** 2
    parts = {}
    for vector, name in sources:
        group = vector.split(".")[1] if not ATTENUATOR.match(name) else "attenuator"
        parts[group] = parts.get(group, 0) + device_density(columns, vector, files)[0] / gain2
    named = {"xbias": "vmid", "xcpf": "pump", "xfilter": "filter", "attenuator": "attenuator"}
    result = {named[group]: loglog_interpolate(frequency, value, f) for group, value in parts.items()}
    result["total"] = sum(result.values())
    for name in ("r1", "rd1", "rd2"):
        vector = f"r.xfilter.{name}"
        if vector in dict(sources):
            result[name] = loglog_interpolate(
                frequency, device_density(columns, vector, files)[0] / gain2, f)
    return result


def vfine_noise(header, netlist, workdir, vdd, f_hz, band=16, vcoarse=0.35):
    """S_vfine in V^2/Hz on the grid f_hz."""
    return vfine_noise_parts(header, netlist, workdir, vdd, f_hz, band, vcoarse)["total"]


# ------------------------------------------------------------------------------
# Pumps
# ------------------------------------------------------------------------------

# At ss and -40 C the pump deck with the coarse output held at 0.352 V finds no
# operating point, while 0.333 and 0.34 V converge. A 1 Gohm shunt on every node is
# tried next, as for the ring's bias, and its noise is far below the pumps'.
PUMP_CONVERGENCE = ([], [".option rshunt=1e9"])


def pump_noise_parts(header, netlist, workdir, vdd, f_hz, share, vcoarse=0.35):
    """Output current noise of each pump with up and down both on, times share, A^2/Hz."""
    f = check_grid(f_hz)
    if not 0 < share <= 1:
        raise ValueError("conducting share must lie in (0, 1]")
    workdir = os.path.abspath(workdir)
    os.makedirs(workdir, exist_ok=True)
    library = read_netlist(netlist)
    head = ["* pumps on with their outputs held", spice.header_lines(header, netlist), ""]
    lines = [f"Vdd vdd 0 {vdd:.4f}", f"Von on 0 {vdd:.4f}", "Voff off 0 0",
             "Vdummy dummy 0 dc 0 ac 1", "Rdummy dummy 0 1k",
             f"Vholdf holdf 0 {vdd / 2:.5f}", "Vsensef holdf outf 0", "Hsensef sensef 0 Vsensef 1",
             f"Vholdc holdc 0 {vcoarse:.5f}", "Vsensec holdc outc 0", "Hsensec sensec 0 Vsensec 1",
             instance(library, "bias", "Xbias", {"vdd": "vdd", "vss": "0", "en": "on",
                                                 "gear": "off",
                                                 "ibias_f": "ibias_f", "ibias_c": "ibias_c",
                                                 "vmid": "vmid", "vcmid": "vcmid"}),
             instance(library, "cp_fine", "Xcpf", {"vdd": "vdd", "vss": "0", "up": "on", "dn": "on",
                                                   "en": "on", "ibias": "ibias_f", "out": "outf"}),
             instance(library, "cp_coarse", "Xcpc", {"vdd": "vdd", "vss": "0", "up": "on",
                                                     "dn": "on", "en": "on", "preset": "off",
                                                     "vcmid": "vcmid", "ibias": "ibias_c",
                                                     "out": "outc"})]
    control = [".control", "set sqrnoise", "set wr_singlescale", "set wr_vecnames", "op",
               "print i(vsensef) i(vsensec)"]
    counts = {}
    for plot, name in enumerate(("fine", "coarse"), start=1):
        commands, counts[name] = noise_commands(f"v(sense{name[0]})", "vdummy", f"pump_{name}", [],
                                                plot)
        control += commands
    failures = []
    for attempt, options in enumerate(PUMP_CONVERGENCE):
        deck = "\n".join(head + options + lines + ["", *control, ".endc", ".end"]) + "\n"
        run_name = f"pump_noise_{attempt}" if attempt else "pump_noise"
        try:
            log = spice.run(deck, workdir, run_name, expect=["pump_fine_0.txt", "pump_coarse_0.txt"])
            break
        except spice.SpiceError as error:
            failures.append(str(error))
    else:
        raise spice.SpiceError("pump noise failed at every attempt: " + "; ".join(failures))
    currents = printed(log, ["i(vsensef)", "i(vsensec)"])
    if max(abs(value) for value in currents.values()) > 1e-3:
        raise ValueError("pump noise deck settled on a non-physical operating point")

    result = {}
    for name in ("fine", "coarse"):
        columns = read_noise(workdir, f"pump_{name}", counts[name])
        result[name] = share * loglog_interpolate(columns["frequency"],
                                                  columns["onoise_spectrum"], f)
    result["total"] = result["fine"] + result["coarse"]
    result["net_current"] = currents
    return result


# ------------------------------------------------------------------------------
# Edge noise of the reference buffer and the divider
# ------------------------------------------------------------------------------

# Gate loads standing for the PFD input and the first TSPC cell's clock input in the
# DC decks, where the PFD's and the cell's own state would stop the sweep converging
PFD_INPUT_FINS = 3
CELL_CLOCK_FINS = 10


def gate_load(name, node, fins):
    return [f"N{name}p {name.lower()} {node} vdd vdd pmos_rvt l=21n nfin={fins}",
            f"N{name}n {name.lower()} {node} 0 0 nmos_rvt l=21n nfin={fins}"]


def trip_point(t_or_v, v_out, level):
    """Input voltage at which a swept output crosses level, either way."""
    rising = measure.crossings(t_or_v, v_out, level, "rise")
    falling = measure.crossings(t_or_v, v_out, level, "fall")
    found = np.concatenate([rising, falling])
    if len(found) != 1:
        raise ValueError(f"swept output crosses {level:.3f} V {len(found)} times, not once")
    return float(found[0])


def edge_slope(t, v, level, edge="rise", skip=1):
    """Mean slope in V/s of v at level over its edges after the first skip."""
    times = measure.crossings(t, v, level, edge)[skip:]
    if len(times) < 1:
        raise ValueError(f"no {edge} edge at {level:.3f} V after skipping {skip}")
    slopes = []
    for time in times:
        index = np.searchsorted(t, time)
        span = slice(max(index - 2, 0), min(index + 2, len(t)))
        slopes.append(np.polyfit(t[span], v[span], 1)[0])
    return float(np.mean(slopes))


def sweep_trip(workdir, name, body, source, output, vdd, probes=()):
    """Trip input of source for output by a coarse and then two finer DC sweeps, and the
    probed node voltages there.

    Every sweep starts at mid-supply and runs outwards, both ways, as far as the window
    around the trip found so far. Started near a rail a gate with a pmos stack can land
    the device model on a non-physical solution (outputs near 1e37 V at ff and -40 C)
    that the sweep then keeps, started at the trip itself the operating point found no
    solution at ss and -40 C, and started 20 mV from it one side kept a non-physical
    solution at ss with R and C 20% low. A lone point off the rails is dropped, and
    more than a tenth of them fails.
    """
    columns = [f"v({output})"] + [f"v({node})" for node in probes if node != output]
    anchor = vdd / 2
    low, high, step = anchor - 0.3 * vdd, anchor + 0.3 * vdd, 1e-3
    for attempt in range(3):
        files = [f"{name}_{source}_up.txt", f"{name}_{source}_down.txt"]
        lines = []
        for stop, increment, file in ((max(high, anchor + step), step, files[0]),
                                      (min(low, anchor - step), -step, files[1])):
            lines += [f"dc {source} {anchor:.7f} {stop:.7f} {increment:.3e}",
                      f"wrdata {file} " + " ".join(columns)]
        deck = "\n".join([f"* {name} trip sweep of {source}"] + body + [
            ".control", "set wr_singlescale", "set wr_vecnames", *lines,
            ".endc", ".end"]) + "\n"
        spice.run(deck, workdir, f"{name}_{source}", expect=files)
        up, down = [np.loadtxt(os.path.join(workdir, file), skiprows=1, ndmin=2)
                    for file in files]
        if up.shape[1] != len(columns) + 1 or down.shape[1] != len(columns) + 1:
            raise ValueError(f"{name}: sweep output holds {up.shape[1]} columns, "
                             f"not {len(columns) + 1}")
        rows = np.concatenate([down[::-1], up[1:]])
        physical = (rows[:, 1] > -0.1 * vdd) & (rows[:, 1] < 1.1 * vdd)
        if np.mean(physical) < 0.9:
            raise ValueError(f"{name}: swept output leaves the supply range at "
                             f"{np.sum(~physical)} of {len(rows)} points")
        trip = trip_point(rows[physical, 0], rows[physical, 1], vdd / 2)
        low, high, step = trip - 20 * step, trip + 20 * step, step / 20
    levels = {column[2:-1]: float(np.interp(trip, rows[physical, 0], rows[physical, index + 1]))
              for index, column in enumerate(columns)}
    return trip, levels


def free_nodes(lines):
    """Nodes of the device, resistor and capacitor lines that no voltage source drives."""
    driven = {"0"}
    for line in lines:
        fields = line.split()
        if fields and fields[0][0] in "Vv":
            driven.add(fields[1].lower())
    nodes = []
    for line in lines:
        fields = line.split()
        count = {"n": 4, "r": 2, "c": 2}.get(fields[0][0].lower()) if fields else None
        for node in fields[1:1 + count] if count else []:
            if node.lower() not in driven and node.lower() not in nodes:
                nodes.append(node.lower())
    return nodes


def chain_nodes(library, cell, start, end):
    """Nodes from start to end of an inverting gate chain, by gate-to-drain steps."""
    body = library[cell][1]
    steps = {}
    for line in body:
        fields = line.split()
        if fields[0][0].lower() == "n":
            drain, gate = fields[1].lower(), fields[2].lower()
            if drain not in ("vdd", "vss"):
                steps.setdefault(gate, set()).add(drain)
    nodes = [start.lower()]
    while nodes[-1] != end.lower():
        following = steps.get(nodes[-1], set()) - set(nodes)
        if len(following) != 1:
            raise ValueError(f"{cell}: no single gate chain from {start} to {end}")
        nodes.append(following.pop())
    return nodes


def flatten(library, cell, suffix, nodes):
    """Body of cell at the top level, ports mapped by nodes and other names suffixed."""
    ports = [port.lower() for port in library[cell][0]]

    def rename(node):
        node = node.lower()
        if node in nodes:
            return nodes[node]
        if node in ports:
            raise ValueError(f"{cell} port {node} has no node")
        return "0" if node == "0" else f"{node}_{suffix}"

    lines = []
    for line in library[cell][1]:
        fields = line.split()
        count = {"n": 4, "r": 2, "c": 2}.get(fields[0][0].lower())
        if count is None:
            raise ValueError(f"{cell}: cannot flatten {fields[0]}")
        fields = ([f"{fields[0]}_{suffix}"] + [rename(node) for node in fields[1:1 + count]]
                  + fields[1 + count:])
        lines.append(" ".join(fields))
    return lines


def chain_noise(header, netlist, workdir, name, cell, start, end, ports, loads, vdd, source=None):
    """Output noise of each gate of a chain with its own input held at its trip point.

    ports maps the cell's other ports to nodes, loads holds extra deck lines on the
    end node, and source, when given, is a resistance in ohms between the held
    input of the first gate and the chain. Returns (chain nodes, per gate the .noise
    columns and the (vector, device) pairs on that gate's output).
    """
    library = read_netlist(netlist)
    chain = chain_nodes(library, cell, start, end)
    gates = list(zip(chain[:-1], chain[1:]))
    decks = []
    for index, (gate_in, gate_out) in enumerate(gates):
        suffix = f"g{index}"
        nodes = dict(ports)
        nodes.update({start.lower(): f"{start}_{suffix}", end.lower(): f"{end}_{suffix}"})
        body = flatten(library, cell, suffix, nodes)
        held = f"{gate_in}_{suffix}"
        if index == 0 and source is not None:
            body.append(f"Rsrc_{suffix} hold_{suffix} {held} {source}")
        else:
            body = [re.sub(rf"(?<=\s){re.escape(held)}(?=\s|$)", f"hold_{suffix}", line)
                    for line in body]
        vectors = [(line.split()[0].lower(), line.split()[0].lower()) for line in body
                   if line[0] in "NnRr"]
        body += [line.replace("@", f"{end}_{suffix}").replace("#", suffix) for line in loads]
        decks.append((suffix, f"{gate_out}_{suffix}", body, vectors))

    common = [spice.header_lines(header, netlist), f"Vdd vdd 0 {vdd:.4f}", f"Von on 0 {vdd:.4f}",
              "Voff off 0 0", "Vdummy dummy 0 dc 0 ac 1", "Rdummy dummy 0 1k"]
    results = []
    for suffix, output, body, vectors in decks:
        failures = []
        for option in CONVERGENCE:
            try:
                results.append(gate_noise(workdir, f"{name}_{suffix}", common + option, body,
                                          f"hold_{suffix}", output, vectors, vdd))
                break
            except (ValueError, spice.SpiceError) as error:
                failures.append(str(error))
        else:
            raise ValueError(f"{name} gate {suffix}: " + "; ".join(failures))
    return chain, results


# With a gate's pmos stack near the supply the device model can converge on a
# non-physical solution (outputs of 1e3 to 1e47 V), and a 1 Gohm shunt on every node
# avoids it at some corners and causes it at others. A gate is run without the
# shunt and then with it, and a run whose sweep or operating point leaves the
# supply range is not used. The shunt's noise is far below the gates'.
CONVERGENCE = ([], [".option rshunt=1e9"])


def gate_noise(workdir, name, common, body, held, output, vectors, vdd):
    """.noise columns of one gate's output with its input held at its trip point."""
    source = f"v{held}"
    sweep = common + body + [f"V{held} {held} 0 dc 0"]
    trip, levels = sweep_trip(workdir, name, sweep, source, output, vdd, free_nodes(sweep))

    # The operating point at the trip starts from the finest sweep's node voltages there,
    # because from a cold start it found no solution at ss and -40 C.
    nodeset = ".nodeset " + " ".join(f"v({node})={level:.6f}" for node, level in levels.items())
    deck = ([f"* {name} at its trip point"] + common + body
            + [f"V{held} {held} 0 dc {trip:.7f}", nodeset])
    commands, count = noise_commands(f"v({output})", "vdummy", f"{name}_noise",
                                     [vector for vector, _ in vectors], 1)
    control = [".control", "set sqrnoise", "set wr_singlescale", "set wr_vecnames", "op",
               f"print v({output})"] + commands + [".endc", ".end"]
    log = spice.run("\n".join(deck + control) + "\n", workdir, f"{name}_noise",
                    expect=[f"{name}_noise_0.txt"])
    level = printed(log, [f"v({output})"])[f"v({output})"]
    if abs(level - vdd / 2) > 0.1 * vdd:
        raise ValueError(f"{name} sits at {level:.3f} V, not at its trip point")
    return read_noise(workdir, f"{name}_noise", count), vectors


def chain_phase(chain, results, slopes, f, f_ref=F_REF, source_prefix="rsrc"):
    """Phase noise of the chain's last edge, each gate's noise over its own edge slope.

    slopes holds the edge slope at each chain node after the first. Returns the
    gates' sum and the part of the source resistance.
    """
    gates, source = 0, 0
    for index, (columns, vectors) in enumerate(results):
        own = sum(device_density(columns, vector, chain[index + 1])[0] for vector, name in vectors
                  if not name.startswith(source_prefix))
        resistor = sum(device_density(columns, vector, chain[index + 1])[0]
                       for vector, name in vectors if name.startswith(source_prefix))
        frequency = columns["frequency"]
        gates = gates + slope_to_phase(loglog_interpolate(frequency, own, f), slopes[index], f_ref)
        if np.any(resistor):
            source = source + slope_to_phase(loglog_interpolate(frequency, resistor, f),
                                             slopes[index], f_ref)
    return gates, source


def chain_slopes(wave, names, vdd, skip):
    """Slope at each named node of the edge that leads to a rising edge at the last."""
    slopes = []
    for position, name in enumerate(names):
        edge = "rise" if (len(names) - 1 - position) % 2 == 0 else "fall"
        slopes.append(abs(edge_slope(wave["time"], wave[name], vdd / 2, edge, skip)))
    return slopes


def refbuf_noise_parts(header, netlist, workdir, vdd, f_hz, f_ref=F_REF):
    """Phase noise of the PFD's reference edge from the buffer and from the 50 ohm source.

    Each gate of the buffer is held at its own trip point, because the whole
    chain's gain there is too high for a DC operating point to mean anything.
    """
    f = check_grid(f_hz)
    workdir = os.path.abspath(workdir)
    os.makedirs(workdir, exist_ok=True)
    library = read_netlist(netlist)
    loads = gate_load("Lref_#", "@", PFD_INPUT_FINS)
    chain, results = chain_noise(header, netlist, workdir, "refbuf", "refbuf", "in", "out",
                                 {"vdd": "vdd", "vss": "0"}, loads, vdd, source=50)

    # Edge slopes from 30 ps edges through the source resistance
    period = 1 / f_ref
    flat = flatten(library, "refbuf", "t", {"vdd": "vdd", "vss": "0", "in": "in_t", "out": "out_t"})
    tran = [f"* reference buffer edges", spice.header_lines(header, netlist),
            f"Vdd vdd 0 {vdd:.4f}", "Rsrc src in_t 50", *flat,
            *[line.replace("@", "out_t").replace("#", "t") for line in loads],
            f"Vsrc src 0 pulse(0 {vdd:.4f} 0.2n 30p 30p {period / 2 - 30e-12:.4e} {period:.4e})",
            ".option method=trap", ".control", "set wr_singlescale", "set wr_vecnames",
            f"tran 0.5p {0.2e-9 + 1.5 * period:.4e} 0 1p",
            "wrdata refbuf_edges.txt " + " ".join(f"v({node}_t)" for node in chain[1:]),
            ".endc", ".end"]
    spice.run("\n".join(tran) + "\n", workdir, "refbuf_edges", expect=["refbuf_edges.txt"])
    wave = measure.read_wrdata(os.path.join(workdir, "refbuf_edges.txt"))
    slopes = chain_slopes(wave, [f"v({node}_t)" for node in chain[1:]], vdd, 0)

    buffer, source = chain_phase(chain, results, slopes, f, f_ref)
    return {"refbuf": buffer, "reference": source, "slopes": slopes, "chain": chain}


def refbuf_noise(header, netlist, workdir, vdd, f_hz):
    """S_refbuf in rad^2/Hz of PFD-input phase."""
    return refbuf_noise_parts(header, netlist, workdir, vdd, f_hz)["refbuf"]


def reference_noise(header, netlist, workdir, vdd, f_hz):
    """S_reference in rad^2/Hz: the 50 ohm source's thermal noise through the buffer."""
    return refbuf_noise_parts(header, netlist, workdir, vdd, f_hz)["reference"]


def divider_noise_parts(header, netlist, workdir, vdd, ratio, f_hz, f_ref=F_REF):
    """Phase noise of the PFD's divider edge from the divider's input gate and output buffer.

    The TSPC cells retime each output edge to an input edge, and their own noise is
    not counted.
    """
    f = check_grid(f_hz)
    if not 16 <= ratio <= 31:
        raise ValueError(f"ratio {ratio} lies outside 16 to 31")
    workdir = os.path.abspath(workdir)
    os.makedirs(workdir, exist_ok=True)
    library = read_netlist(netlist)
    divider = read_netlist(DIVIDER_SP)["divider"][1]
    names = {}
    for line in divider:
        fields = line.split()
        if fields[0][0].lower() == "x":
            names[fields[-1].lower()] = (fields[0].lower(), fields[1:-1])
    if "div_in" not in names or "div_buf" not in names:
        raise ValueError("divider holds no div_in or no div_buf instance")

    # Gates at their trip points
    gate_in, gate_in_results = chain_noise(
        header, netlist, workdir, "divider_in", "div_in", "in", "clk",
        {"vdd": "vdd", "vss": "0", "rst": "off"}, gate_load("Lclk_#", "@", CELL_CLOCK_FINS), vdd)
    gate_out, gate_out_results = chain_noise(
        header, netlist, workdir, "divider_out", "div_buf", "in", "out",
        {"vdd": "vdd", "vss": "0"}, gate_load("Ldiv_#", "@", PFD_INPUT_FINS), vdd)

    # Edge slopes in the running divider, driven through the ring's own output buffer
    f_in = ratio * f_ref
    bits = ["on" if (ratio - 16) >> bit & 1 else "off" for bit in range(4)]

    def probe(cell, node):
        instance_name, connections = names[cell]
        ports = [port.lower() for port in library[cell][0]]
        if node in ports:
            inner = connections[ports.index(node)].lower()
            return "v(div)" if inner == "out" else f"v(xdiv.{inner})"
        return f"v(xdiv.{instance_name}.{node})"

    probes = ([probe("div_in", node) for node in gate_in[1:]]
              + [probe("div_buf", node) for node in gate_out[1:]])
    tran = [f"* divider edges at N = {ratio}", spice.header_lines(header, netlist, DIVIDER_SP),
            ".option method=trap", f"Vdd vdd 0 pwl(0 0 50p {vdd:.4f})",
            f"Von on 0 pwl(0 0 50p {vdd:.4f})", "Voff off 0 0",
            f"Vclk src 0 pulse(0 {vdd:.4f} 0.1n 20p 20p {0.5 / f_in - 20e-12:.4e} {1 / f_in:.4e})",
            instance(library, "ring_buf", "Xrbuf", {"vdd": "vdd", "vss": "0", "in": "src",
                                                    "out": "clk"}),
            "Xdiv vdd 0 clk " + " ".join(bits) + " off div divider",
            instance(library, "pfd", "Xpfd", {"vdd": "vdd", "vss": "0", "ref": "off", "div": "div",
                                              "en": "on", "up": "up", "dn": "dn", "slip": "slip"}),
            f".save {' '.join(sorted(set(probes)))}", ".control", "set wr_singlescale",
            "set wr_vecnames", f"tran 0.5p {0.1e-9 + (1.6 * ratio + 2) / f_in:.4e} 0 2p uic",
            f"wrdata divider_edges.txt {' '.join(sorted(set(probes)))}", ".endc", ".end"]
    spice.run("\n".join(tran) + "\n", workdir, "divider_edges", expect=["divider_edges.txt"])
    wave = measure.read_wrdata(os.path.join(workdir, "divider_edges.txt"))
    slopes_in = chain_slopes(wave, probes[:len(gate_in) - 1], vdd, 2)
    slopes_out = chain_slopes(wave, probes[len(gate_in) - 1:], vdd, 0)

    input_part, _ = chain_phase(gate_in, gate_in_results, slopes_in, f, f_ref)
    output_part, _ = chain_phase(gate_out, gate_out_results, slopes_out, f, f_ref)
    return {"input_gate": input_part, "output_buffer": output_part,
            "total": input_part + output_part, "slopes": slopes_in + slopes_out}


def divider_noise(header, netlist, workdir, vdd, ratio, f_hz):
    """S_divider in rad^2/Hz of PFD-input phase."""
    return divider_noise_parts(header, netlist, workdir, vdd, ratio, f_hz)["total"]


# ------------------------------------------------------------------------------
# All sources at one corner
# ------------------------------------------------------------------------------

def sources(header, netlist, workdir, band, vcoarse, vmid, vdd, ratio, f_hz, share):
    """Every source density that the model's output phase noise takes, and the ISF figures."""
    workdir = os.path.abspath(workdir)
    isf = ring_isf(header, netlist, workdir, band, vcoarse, vmid, vmid, vdd,
                   f_expected=ratio * F_REF)
    ring = ring_noise_parts(header, netlist, workdir, band, vcoarse, vmid, vmid, vdd, f_hz, isf)
    buffer = refbuf_noise_parts(header, netlist, workdir, vdd, f_hz)
    pumps = pump_noise_parts(header, netlist, workdir, vdd, f_hz, share, vcoarse)
    densities = {
        "reference":   buffer["reference"],
        "refbuf":      buffer["refbuf"],
        "divider":     divider_noise(header, netlist, workdir, vdd, ratio, f_hz),
        "pump_fine":   pumps["fine"],
        "pump_coarse": pumps["coarse"],
        "vfine":       vfine_noise(header, netlist, workdir, vdd, f_hz, band, vcoarse),
        "ring":        ring["total"],
    }
    figures = {"gamma_rms": isf["gamma_rms"], "gamma_dc": isf["gamma_dc"],
               "qmax": isf["qmax"], "period": isf["period"], "linearity": isf["linearity"],
               "repeat": isf["repeat"],
               "ring_bias": ring["bias"], "ring_stage_white": ring["stage_white"],
               "ring_stage_flicker": ring["stage_flicker"]}
    return densities, figures
