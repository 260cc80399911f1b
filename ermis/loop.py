# ==============================================================================
# loop.py : closed-loop runs and lock figures of the loop bench
# ==============================================================================

import csv
import dataclasses
import json
import os
import re
import resource
import subprocess
import sys
import time

import numpy as np

from ermis import measure, model, spice, vco, wake

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TEMPLATE = os.path.join(ROOT, "benches", "loop.sp")
SETTLE_TEMPLATE = os.path.join(ROOT, "benches", "loop_settle.sp")

F_REF = 250e6
T_REF = 1.0 / F_REF
RATIO = 28
TARGET_HZ = RATIO * F_REF

# Start of the run
INITIAL_ERROR_S = 100e-12
T_RELEASE_S     = 3e-9
EDGE_S          = 20e-12

# Closed-loop length after the first divider edge at each corner, and the largest step
# of every run of the top. On the second cut the phase error first stops moving by 1 ps
# over 20 cycles 388 ns after the step at tt and 448 ns at ss (settling runs), and
# 236 ns at ff (whole loop). The tt and ff lengths add 8 cycles to that, and ss adds
# 13, where the error still moves 0.8 ps after 8. At a 3 ps step the top costs about
# 4.7 CPU-seconds a simulated nanosecond at ff.
SETTLE_S   = {"tt": 420e-9, "ss": 500e-9, "ff": 270e-9}
MAX_STEP_S = 3e-12

# Form of the closed-loop check at each corner, and its reason. A corner not listed
# takes the two-run form. LOOP_FORM in the environment overrides the table, and
# `make loop-whole` runs the whole loop at any corner outside CI.
FORMS = {
    "tt": ("two-run", "needs 420 ns of closed loop, and 310 ns took 32.6 minutes in CI"),
    "ss": ("two-run", "needs 500 ns of closed loop, and 420 ns took 32.7 minutes alone"),
    "ff": ("whole",   "needs 270 ns of closed loop, and 290 ns took 23.1 minutes on a "
                      "busy machine"),
}
FORM_NAMES = ("whole", "two-run")

# Two-run form. The settling run steps at most SETTLE_STEP_S between reference edges,
# because a 10 ps step fails to converge on the reference buffer's input edge at tt and
# ff, and 15 ps at ss. At ff 5 ps failed there too, 19 ns into the frequency step, and
# at tt 157 ns into the settling run once the bias block's gear leg was resized, so tt,
# ff and any corner not listed take the whole loop's MAX_STEP_S. The frequency step
# takes MAX_STEP_S at every corner, because at tt it stopped 25 ns in at 5 ps. At a
# 10 ps step against 3 ps at ss the phase error moved by 1.7 ps at most while settling
# and 0.2 ps over the last 20 cycles, and the spur read 4.6 dB higher. The settling run
# lasts SETTLE_S, as the whole run would. The check run starts in lock with the
# reference CHECK_ERROR_S ahead of the divider, so its pumps must raise vfine, and runs
# CHECK_CYCLES reference cycles.
SETTLE_STEP_S  = {"tt": MAX_STEP_S, "ss": 5e-12, "ff": MAX_STEP_S}
DIVIDER_EDGE_S = 20e-12
CHECK_ERROR_S  = 15e-12
CHECK_CYCLES   = 10

# The check run's correction is read as vfine's peak after the first compared edge,
# against its level PEAK_QUIET_S before the edge. vfine is still recovering from the
# supply ramp's dip then (1.3 mV a cycle at tt against a 9.8 mV peak), so that recovery,
# taken over the same span, may make at most DIP_SHARE of the peak.
PEAK_QUIET_S = 20e-12
DIP_SHARE    = 0.1
POWER_CYCLES   = 5
RING_START_S   = 0.2e-9

# Frequency step, run at every corner in the settling run's form. Its error peaks at
# cycle 11 at tt and 7 at ff, where the largest difference from the model comes at
# cycles 14 and 11. At ss it peaks at cycle 16 and the
# largest difference comes at cycle 22, so ss and any corner not listed run 40
# cycles. A shorter step runs again for FREQUENCY_LENGTH_S when the transistor peak,
# the model's peak or their largest difference comes within FREQUENCY_GUARD_CYCLES of
# its end, because a later cycle might then hold a larger one. The record ends half a
# cycle after an edge so that the last edge pairs.
FREQUENCY_STEP         = 2e-3
FREQUENCY_LENGTH_S     = 40.5 * T_REF
FREQUENCY_FIRST_S      = {"tt": 30.5 * T_REF, "ff": 30.5 * T_REF}
FREQUENCY_GUARD_CYCLES = 10
FREQUENCY_FLOOR_S      = 0.01e-12

# Lock figures
WINDOW_CYCLES = 20
DRIFT_LIMIT_S = 1e-12
TAIL_S        = 100e-9

# Preset trim on the analog top
TRIM_RUNS      = 3
TRIM_TOLERANCE = 1e-4
TRIM_STOP_S    = 12e-9
TRIM_LONGER    = 2
TRIM_WINDOW_S  = 6e-9
SETTLED_DRIFT  = 1e-4
COARSE_STEP_V  = 0.02
FINE_STEP_V    = 0.05

# Ring fits: the coarse curve of the chosen band and its fine gain, in one sweep.
# The search only compares each band with the target at vcmid, so its runs take a
# 3 ps step, which reads the ring about 0.1% slow, and a window that holds eight
# periods of the slowest band that it tries.
COARSE_GRID_V   = (0.20, 0.25, 0.30, 0.35, 0.40, 0.45, 0.50)
FINE_AT_V       = (0.30, 0.40)
SEARCH_STEP_PS  = 3.0
SEARCH_WINDOW_S = 3.0e-9

DIVIDER_CHAIN = ("v(xip.clk)", "v(xip.xdivider.clk1)", "v(xip.xdivider.fo1)",
                 "v(xip.xdivider.fo2)", "v(xip.xdivider.fo3)", "v(xip.xdivider.fo4)",
                 "v(xip.div)")
TRIM_PROBES = DIVIDER_CHAIN + ("v(xip.ref)", "v(xip.vfine)", "v(xip.vcoarse)", "v(xip.vmid)",
                               "v(xip.vcmid)")
LOOP_PROBES = ("v(xip.ref)", "v(xip.div)", "v(xip.up)", "v(xip.dn)", "v(xip.vfine)",
               "v(xip.vcoarse)", "i(vdd)")
SETTLE_PROBES = ("v(xip.ref)", "v(xip.div)", "v(xip.up)", "v(xip.dn)", "v(xip.vfine)",
                 "v(xip.vcoarse)", "v(xip.xfilter.zero)", "v(xip.fring)")
CHECK_PROBES = LOOP_PROBES + ("v(xip.clk)",)


# Logic in the loop. The harness runs the RTL around the wrapper, and its output
# vector holds these bits, most significant first, as d_cosim lists them. Every
# bridge delay is set, because XSPICE bridges default to 1 ns. In both forms a
# reference edge takes the logic into pull-in, as in its own sequence, so the
# divider is released and the PFD and pumps enabled a reference period before the
# first compared pair (failure notes 20.5 and 26.1). The output bridge drives each
# control directly, because a pair of kit inverters on each line made the whole loop
# 19% dearer (failure note 20.4). A control reaches its block about RELEASE_DELAY_S
# after a logic edge (d_cosim 10 ps and half the bridge edge), and both forms use it
# to place the divider's release on the ring's phase (release_plan).
HARNESS        = os.path.join(ROOT, "benches", "loop_logic.sv")
RTL_DIR        = os.path.join(ROOT, "rtl")
LOGIC_IMAGE    = "loop_logic.vvp"
LOGIC_BITS     = ("handed", "lock", "gear", "hold", "coarse_en", "pump_en", "pfd_en",
                  "div_rst", "p3", "p2", "p1", "p0", "b4", "b3", "b2", "b1", "b0")
LOGIC_INPUTS   = ("slip", "xip.div", "xip.ref")
WHOLE_DRIVEN   = ("gear", "hold", "coarse_en", "pump_en", "pfd_en", "div_rst",
                  "p3", "p2", "p1", "p0", "b4", "b3", "b2", "b1", "b0")
SETTLE_DRIVEN  = ("gear", "hold", "coarse_en", "pump_en", "pfd_en", "div_rst")
LOGIC_PROBES   = ("v(lock)", "v(handed)", "v(gear)", "v(div_rst)", "v(pfd_en)")
BRIDGE_IN_S    = 5e-12
COSIM_DELAY_S  = 10e-12
BRIDGE_OUT_S   = 10e-12
BRIDGE_LOAD_F  = 1e-15
RELEASE_DELAY_S = 16e-12
LOCK_CYCLES    = 32

# The harness hands ref_clk over this long before the reference edge that takes the
# logic into pull-in, while the reference is low.
HANDOVER_S     = 0.5e-9

# The settling run's fitted divider is held high, as the transistor divider is, until
# HOLD_SHARE of a count after its release, inside the high half of the first count. Its
# first edge must come within COUNT_SHARE of a ring period of the count that
# release_plan gives the transistor divider, so that the first pair is the top's.
HOLD_SHARE     = 0.25
COUNT_SHARE    = 0.25

# The divider's release is placed at least PHASE_GUARD_S from a ring rise, and its input
# gate opens up to GATE_S after the control's mid-point (15 ps at ff with junctions). A
# gate that opens within a few picoseconds of a ring rise may or may not count it, which
# gave the whole loop at ff a first error of -9.6 ps (failure note 26.2).
PHASE_GUARD_S  = 25e-12
GATE_S         = 25e-12

# The gear changes only on a reference edge, and its line has settled about 25 ps
# after the edge (input bridge, d_cosim and the output edge). A run ends about
# 100 ps after its last paired edge, so each cycle's gear is read soon after its edge
# rather than in the middle of the cycle.
GEAR_READ_S    = 60e-12

# With the logic acting, the model's phase step starts at the second compared edge,
# from the record's vcoarse, vfine and filter zero node there. That start was chosen
# while the fine pump's first pulse took the wrong sign (failure note 20.2), and it is
# kept now that the first pair corrects the right way (26.1), so that model_agreement
# and model_settling are measured as before.
MODEL_FROM_CYCLE = 1
WHOLE_PROBES        = LOOP_PROBES + LOGIC_PROBES + ("v(xip.xfilter.zero)",)
LOGIC_SETTLE_PROBES = SETTLE_PROBES + LOGIC_PROBES


# ------------------------------------------------------------------------------
# Preset codes and voltages
# ------------------------------------------------------------------------------

def choose_band(frequency_at, target, vcmid):
    """Band by the logic's search: MSB first, a bit stays set while the ring at vcmid
    still reaches the target (a count of at least 64 in 64 reference cycles)."""
    return model.search_code(lambda band: frequency_at(band, vcmid) >= target)


def sweep_points(vmid):
    """(vcoarse, vfine) points of the ring sweep: the coarse grid at vmid, except where a
    fine pair stands in for it, then a pair at vmid plus and minus FINE_STEP_V at each of
    FINE_AT_V."""
    points = [(vcoarse, vmid) for vcoarse in COARSE_GRID_V if vcoarse not in FINE_AT_V]
    for vcoarse in FINE_AT_V:
        points += [(vcoarse, vmid + FINE_STEP_V), (vcoarse, vmid - FINE_STEP_V)]
    return points


def coarse_curve(grid, f_hz, target):
    """vcoarse at which the band runs at target, by a quadratic through the three grid
    points around it, with the curve's slope and curvature there (Hz/V, Hz/V^2)."""
    grid, f_hz = np.asarray(grid, dtype=float), np.asarray(f_hz, dtype=float)
    if grid.ndim != 1 or grid.shape != f_hz.shape or len(grid) < 3:
        raise ValueError("coarse curve needs three grid points or more, one frequency each")
    if np.any(np.diff(grid) <= 0) or np.any(np.diff(f_hz) <= 0):
        raise ValueError("ring frequency does not rise with vcoarse over the grid")
    if not f_hz[0] <= target <= f_hz[-1]:
        raise ValueError(f"band spans {f_hz[0] / 1e9:.3f} to {f_hz[-1] / 1e9:.3f} GHz "
                         f"and misses {target / 1e9:.3f} GHz")

    upper = max(int(np.searchsorted(f_hz, target)), 1)
    centre = int(np.clip(np.argmin(np.abs(f_hz - target)), 1, len(grid) - 2))
    pick = slice(centre - 1, centre + 2)
    curvature, slope, offset = np.polyfit(grid[pick] - grid[centre], f_hz[pick], 2)

    # Root of the quadratic inside the bracket of grid points around the target
    low, high = grid[upper - 1] - grid[centre], grid[upper] - grid[centre]
    if abs(curvature) * (high - low) < 1e-6 * abs(slope):
        roots = [(target - offset) / slope]
    else:
        roots = np.roots([curvature, slope, offset - target])
    inside = [float(np.real(root)) for root in np.atleast_1d(roots)
              if abs(np.imag(root)) < 1e-12 and low - 1e-9 <= np.real(root) <= high + 1e-9]
    if len(inside) != 1:
        raise ValueError(f"coarse curve holds {len(inside)} roots for the target between "
                         f"{grid[upper - 1]:.3f} and {grid[upper]:.3f} V")
    x = inside[0]
    return grid[centre] + x, float(slope + 2 * curvature * x), float(curvature)


def fine_share(vcoarse, at, kappas):
    """Fine gain share at vcoarse, linear in vcoarse through the shares measured at."""
    at, kappas = np.asarray(at, dtype=float), np.asarray(kappas, dtype=float)
    if at.shape != kappas.shape or len(at) != 2 or at[1] == at[0]:
        raise ValueError("fine share needs two shares at two distinct vcoarse")
    if not np.all(kappas > 0):
        raise ValueError(f"fine gain shares must be positive, not {kappas.tolist()}")
    return float(kappas[0] + (kappas[1] - kappas[0]) * (vcoarse - at[0]) / (at[1] - at[0]))


def ring_fit(points, f_hz, vmid, target=TARGET_HZ):
    """Preset vcoarse and the ring's gains there, from the frequencies of sweep_points."""
    if len(points) != len(f_hz):
        raise ValueError(f"{len(f_hz)} frequencies for {len(points)} sweep points")
    table = {(round(vcoarse, 6), round(vfine - vmid, 6)): f
             for (vcoarse, vfine), f in zip(points, f_hz)}
    # A fine pair's mean stands for its vcoarse at vmid, as in the vco bench
    try:
        pairs = {v: (table[(round(v, 6), FINE_STEP_V)], table[(round(v, 6), -FINE_STEP_V)])
                 for v in FINE_AT_V}
        coarse = [0.5 * sum(pairs[v]) if v in pairs else table[(round(v, 6), 0.0)]
                  for v in COARSE_GRID_V]
    except KeyError as missing:
        raise ValueError(f"sweep holds no point at {missing}") from None

    vcoarse, kc, kc2 = coarse_curve(COARSE_GRID_V, coarse, target)
    kappas = [vco.kappa(up, down, 0.5 * (up + down), FINE_STEP_V)
              for up, down in pairs.values()]
    kappa = fine_share(vcoarse, FINE_AT_V, kappas)
    f_near = [target + kc * sign * COARSE_STEP_V + kc2 * COARSE_STEP_V ** 2
              for sign in (-1, 1)]
    return {"vcoarse": vcoarse, "f_hz": target, "kc": kc, "kc2": kc2, "kappa": kappa,
            "kf": kappa * target, "f_coarse": f_near}


def trim_step(f_measured, target, kc):
    """Change of vcoarse that moves the ring from f_measured to target at coarse gain kc."""
    if not kc > 0:
        raise ValueError(f"coarse gain must be positive, not {kc}")
    return (target - f_measured) / kc


class Drifting(ValueError):
    pass


def settled_frequency(edges, periods=RATIO, drift_limit=SETTLED_DRIFT):
    """Mean frequency over the last two spans of periods rising edges, and the drift from
    the first span to the second as a share. A ring still drifting beyond drift_limit fails.

    The divider loads the ring in a pattern that repeats every RATIO periods, so each
    span holds whole divider cycles, or the pattern reads as drift.
    """
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 2 * periods + 1:
        raise ValueError(f"{len(edges)} ring edges, need {2 * periods + 1}")
    last = edges[-2 * periods - 1:]
    early = periods / (last[periods] - last[0])
    late = periods / (last[-1] - last[periods])
    drift = late / early - 1
    if abs(drift) > drift_limit:
        raise Drifting(f"ring inside the top still drifts by {drift * 100:.3f}% "
                         f"over {(last[-1] - last[0]) * 1e9:.1f} ns")
    return 2 * periods / (last[-1] - last[0]), drift


def trim_preset(run_top, vcoarse, kc, target=TARGET_HZ):
    """Correct vcoarse until the ring in the top meets target, at most TRIM_RUNS runs."""
    for run in range(1, TRIM_RUNS + 1):
        trim = run_top(run, vcoarse)
        error = trim["f_hz"] / target - 1
        print(f"trim run {run}: vcoarse {vcoarse:.5f} V, ring in the top "
              f"{trim['f_hz'] / 1e9:.5f} GHz ({error * 100:+.4f}%)")
        if abs(error) <= TRIM_TOLERANCE:
            return vcoarse, trim, run
        vcoarse += trim_step(trim["f_hz"], target, kc)
    raise ValueError(f"preset still {error * 100:+.4f}% off after {TRIM_RUNS} trim runs")


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def fill(template, fields):
    """Template text with every @NAME@ replaced; a field left over or unused fails."""
    wanted = set(re.findall(r"@([A-Z_0-9]+)@", template))
    missing = wanted - set(fields)
    if missing:
        raise ValueError(f"deck field @{sorted(missing)[0]}@ has no value")
    unused = set(fields) - wanted
    if unused:
        raise ValueError(f"deck has no field @{sorted(unused)[0]}@")
    return re.sub(r"@([A-Z_0-9]+)@", lambda match: str(fields[match.group(1)]), template)


def source(name, value):
    return f"V{name:<10} {name:<10} 0  {value}"


def fixed_controls(t_pfd, band=None):
    """Controls as fixed sources: the PFD enabled at t_pfd, and with band the codes of the
    top and the divider released at T_RELEASE_S, else the fitted divider never held."""
    lines = []
    if band is not None:
        lines += [source(f"b{bit}", f"{{{(band >> bit) & 1}*vdd}}") for bit in range(5)]
        lines += [source(f"p{bit}", f"{{{((RATIO - 16) >> bit) & 1}*vdd}}") for bit in range(4)]
        release = (f"pwl(0 {{vdd}} {T_RELEASE_S:.6e} {{vdd}} "
                   f"{T_RELEASE_S + EDGE_S:.6e} 0)")
    else:
        release = "0"
    lines += [source("pump_en", "{vdd}"), source("coarse_en", "{vdd}"), source("gear", "0"),
              source("hold", "0"), source("div_rst", release),
              source("pfd_en", f"pwl(0 0 {t_pfd:.6e} 0 {t_pfd + EDGE_S:.6e} {{vdd}})")]
    return "\n".join(lines)


def bridge_fields(vdd):
    """Levels of the bridges: inputs switch at half the supply with no unknown band between,
    and outputs swing rail to rail, an unknown bit sitting at half the supply."""
    if not vdd > 0:
        raise ValueError(f"supply must be positive, not {vdd}")
    return {"in_low": 0.5 * vdd, "in_high": 0.5 * vdd,
            "out_low": 0.0, "out_high": vdd, "out_undef": 0.5 * vdd}


def logic_controls(vdd, driven, image=LOGIC_IMAGE):
    """d_cosim cards of the logic and its bridges, the output bridge driving every control
    in driven directly."""
    unknown = set(driven) - set(LOGIC_BITS)
    if unknown:
        raise ValueError(f"the logic has no output {sorted(unknown)[0]}")
    levels = bridge_fields(vdd)
    digital = [f"{name}_d" for name in LOGIC_BITS]
    probes = ("lock", "handed")
    outputs = [name for name in LOGIC_BITS if name in driven or name in probes]
    lines = [
        "* Logic through d_cosim: the bench harness around rtl/ and its wrapper,",
        "* compiled by the bench into the run folder.",
        f".model logic_in  adc_bridge in_low={levels['in_low']:.4f} "
        f"in_high={levels['in_high']:.4f} rise_delay={BRIDGE_IN_S:.3e} "
        f"fall_delay={BRIDGE_IN_S:.3e}",
        f".model logic_out dac_bridge out_low={levels['out_low']:.4f} "
        f"out_high={levels['out_high']:.4f} out_undef={levels['out_undef']:.4f} "
        f"input_load={BRIDGE_LOAD_F:.3e} t_rise={BRIDGE_OUT_S:.3e} t_fall={BRIDGE_OUT_S:.3e}",
        f'.model logic d_cosim simulation="ivlng" sim_args=["{image}"] '
        f"delay={COSIM_DELAY_S:.3e}",
        "",
        f"Ain    [{' '.join(LOGIC_INPUTS)}] [{' '.join(n.split('.')[-1] + '_d' for n in LOGIC_INPUTS)}]"
        " logic_in",
        f"Alogic [{' '.join(n.split('.')[-1] + '_d' for n in LOGIC_INPUTS)}] [{' '.join(digital)}]"
        " logic",
        f"Aout   [{' '.join(name + '_d' for name in outputs)}] "
        f"[{' '.join(outputs)}] logic_out",
    ]
    return "\n".join(lines)


def compile_logic(workdir, band, handover, ratio=RATIO):
    """Compile the harness and the RTL with Icarus into the run folder, the harness handing
    ref_clk over at handover (s), so that the next reference edge takes the logic into
    pull-in; any failure raises."""
    sources = [HARNESS] + sorted(os.path.join(RTL_DIR, name) for name in os.listdir(RTL_DIR)
                                 if name.endswith(".sv"))
    image = os.path.join(workdir, LOGIC_IMAGE)
    if os.path.exists(image):
        os.remove(image)
    command = ["iverilog", "-g2012", "-s", "loop_logic", "-P", f"loop_logic.BAND={band}",
               "-P", f"loop_logic.RATIO={ratio}",
               "-P", f"loop_logic.HANDOVER_PS={round(handover * 1e12)}", "-o", image] + sources
    try:
        result = subprocess.run(command, cwd=workdir, capture_output=True, text=True)
    except OSError as error:
        raise ValueError(f"logic: iverilog did not start ({error})") from None
    log = result.stdout + result.stderr
    with open(os.path.join(workdir, "loop_logic.log"), "w") as handle:
        handle.write(" ".join(command) + "\n" + log)
    if result.returncode != 0 or not os.path.isfile(image) or os.path.getsize(image) == 0:
        first = log.strip().splitlines()[0] if log.strip() else f"exit code {result.returncode}"
        raise ValueError(f"logic: iverilog failed: {first}")
    return image


def loop_deck(header, netlist, band, vcoarse, vfine, t_ref, t_pfd, t_stop, probes, output,
              max_step=MAX_STEP_S, template=TEMPLATE, vzero=None, controls=None):
    if not 0 <= band < vco.BANDS:
        raise ValueError(f"band {band} lies outside 0 to {vco.BANDS - 1}")
    fields = {
        "HEADER": os.path.abspath(header),
        "NETLIST": os.path.abspath(netlist),
        "ROOT": ROOT,
        "T_REF": f"{t_ref:.6e}",
        "CONTROLS": fixed_controls(t_pfd, band) if controls is None else controls,
        "VCOARSE": f"{vcoarse:.6f}",
        "VFINE": f"{vfine:.6f}",
        "VZERO": f"{vfine if vzero is None else vzero:.6f}",
        "PROBES": " ".join(probes),
        "MAX_STEP": f"{max_step:.3e}",
        "T_STOP": f"{t_stop:.9e}",
        "OUTPUT": output,
    }
    with open(template) as handle:
        return fill(handle.read(), fields)


# ------------------------------------------------------------------------------
# Lock figures
# ------------------------------------------------------------------------------

class NotSettled(ValueError):
    """Phase error still moving at the end of the record; carries the figures."""

    def __init__(self, message, results, lock):
        super().__init__(message)
        self.results = results
        self.lock = lock


def phase_window(errors, cycles=WINDOW_CYCLES):
    """Largest magnitude and peak-to-peak movement of the last cycles of phase error."""
    errors = np.asarray(errors, dtype=float)
    if len(errors) < cycles:
        raise ValueError(f"{len(errors)} phase errors, need at least {cycles}")
    last = errors[-cycles:]
    return float(np.max(np.abs(last))), float(np.ptp(last))


def paired_to_end(ref_times, end):
    """Fail unless the last paired reference edge lies within a reference period of the
    record's end, so that a divider which stopped early is not read as lock."""
    if len(ref_times) == 0:
        raise ValueError("no paired reference edge")
    gap = end - ref_times[-1]
    if gap > T_REF:
        raise ValueError(f"last paired reference edge lies {gap * 1e9:.1f} ns before the "
                         f"record's end, more than a reference period")


def step_errors(wave, aligned, vdd):
    """Reference edge times and phase errors of a closed-loop record from the aligned edge,
    checked to run to the record's end."""
    time_all = wave["time"]
    keep = time_all > aligned - T_REF / 4
    ref_times, errors = measure.phase_errors(time_all[keep], wave["v(xip.ref)"][keep],
                                             wave["v(xip.div)"][keep], vdd / 2, times=True)
    paired_to_end(ref_times, time_all[-1])
    return ref_times, errors


def figures(wave, aligned, t_stop, vdd, kf, power=True):
    """Lock figures of a closed-loop record, and the per-cycle lock trace.

    Phase errors count from the reference edge that meets the divider's first edge,
    and the last of them must lie within a reference period of the record's end.
    power_mw is the mean supply power of the whole analog IP, without the logic,
    over the last TAIL_S, and spur_dbc comes from vfine over the same window. A record
    of the settling run has no power figure, because its ring and divider are fitted.
    """
    time_all = wave["time"]

    # The deck rounds t_stop, so the record may end a few femtoseconds short of it.
    end = time_all[-1]
    if end < t_stop - 1e-12:
        raise ValueError(f"loop run stopped at {end * 1e9:.3f} ns of {t_stop * 1e9:.3f} ns")
    window = end - TAIL_S
    if window < aligned:
        raise ValueError(f"record holds {(end - aligned) * 1e9:.1f} ns of closed loop, "
                         f"less than the {TAIL_S * 1e9:.0f} ns window")

    keep = time_all > aligned - T_REF / 4
    t = time_all[keep]
    vfine, vcoarse = wave["v(xip.vfine)"][keep], wave["v(xip.vcoarse)"][keep]
    ref_times, errors = step_errors(wave, aligned, vdd)
    worst, drift = phase_window(errors)

    tail = t > window
    results = {
        "initial_error_ps": errors[0] * 1e12,
        "phase_error_ps": worst * 1e12,
        "phase_drift_ps": drift * 1e12,
        "spur_dbc": measure.spur_dbc(t[tail], vfine[tail], F_REF, kf, settle_fraction=0.0),
    }
    if power:
        results["power_mw"] = measure.power_mw(t, wave["i(vdd)"][keep], vdd, window, end)
    lock = {"time_s": ref_times, "phase_error_s": errors,
            "vfine_v": np.interp(ref_times, t, vfine),
            "vcoarse_v": np.interp(ref_times, t, vcoarse)}
    if drift > DRIFT_LIMIT_S:
        raise NotSettled(f"phase error still moves by {drift * 1e12:.2f} ps over the last "
                         f"{WINDOW_CYCLES} cycles, more than {DRIFT_LIMIT_S * 1e12:.0f} ps",
                         results, lock)
    return results, lock


def logic_level(t, v, vdd, edge=BRIDGE_OUT_S):
    """Bits of a logic output as the dac_bridge drives it, one a sample, high above half
    the supply. A record that leaves the rails, runs back in time, or sits between a
    tenth and nine tenths of the supply for longer than three edges (an unknown bit, or
    no logic) fails."""
    t, v = measure._pair(t, v)
    if not np.all(np.isfinite(t)) or not np.all(np.isfinite(v)):
        raise ValueError("logic record holds a value that is not a number")
    if np.any(np.diff(t) < 0):
        raise ValueError("logic record runs back in time")
    if np.any(v < -0.1 * vdd) or np.any(v > 1.1 * vdd):
        raise ValueError(f"logic record leaves the rails ({v.min():.3f} to {v.max():.3f} V)")

    between = (v > 0.1 * vdd) & (v < 0.9 * vdd)
    if np.any(between):
        starts = np.nonzero(between & ~np.concatenate(([False], between[:-1])))[0]
        stops = np.nonzero(between & ~np.concatenate((between[1:], [False])))[0]
        spans = t[np.minimum(stops + 1, len(t) - 1)] - t[np.maximum(starts - 1, 0)]
        if spans.max() > 3 * edge:
            worst = int(np.argmax(spans))
            raise ValueError(f"logic output sits between levels for {spans[worst] * 1e12:.0f} ps "
                             f"from {t[starts[worst]] * 1e9:.3f} ns")
    return v > 0.5 * vdd


def lock_cycle(ref_times, t, v, vdd):
    """Reference cycle, counted from the first compared edge as cycle 0, in which the lock
    flag first rose, its time, and the number of falls after it. A flag that never rises,
    is high before the loop closes, or rises before LOCK_CYCLES cycles could have passed
    without a slip fails."""
    ref_times = np.asarray(ref_times, dtype=float)
    if ref_times.ndim != 1 or len(ref_times) < 2:
        raise ValueError("lock cycle needs two reference edges or more")
    level = logic_level(t, v, vdd)
    t = np.asarray(t, dtype=float)
    before = t < ref_times[0] - T_REF
    if np.any(level[before]):
        raise ValueError("lock flag is high before the loop closed")
    rises = measure.crossings(t, np.where(level, 1.0, 0.0), 0.5)
    if len(rises) == 0:
        raise ValueError(f"lock never rises in {(t[-1] - ref_times[0]) * 1e9:.1f} ns of "
                         f"closed loop")
    falls = measure.crossings(t, np.where(level, 1.0, 0.0), 0.5, "fall")
    rise = float(rises[0])
    cycle = int(np.searchsorted(ref_times, rise, side="right")) - 1
    if cycle < LOCK_CYCLES:
        raise ValueError(f"lock rose in cycle {cycle}, before {LOCK_CYCLES} cycles without "
                         f"a slip could pass")
    return {"lock_cycle": cycle, "lock_ns": (rise - ref_times[0]) * 1e9,
            "lock_falls": int(np.sum(falls > rise)), "lock_at_end": bool(level[-1])}


def gear_schedule(ref_times, t, v, vdd, cycles):
    """Gear of each of cycles reference cycles, read GEAR_READ_S after its edge, and the
    first cycle in which it is low."""
    level = logic_level(t, v, vdd)
    ref_times = np.asarray(ref_times, dtype=float)
    if len(ref_times) < cycles:
        raise ValueError(f"{len(ref_times)} reference edges for {cycles} cycles")
    moments = ref_times[:cycles] + GEAR_READ_S
    if moments[-1] > t[-1]:
        raise ValueError("record ends before the gear of the last cycle can be read")
    index = np.searchsorted(t, moments, side="right") - 1
    gears = level[index].astype(int)
    low = np.nonzero(gears == 0)[0]
    return gears, int(low[0]) if len(low) else cycles


def logic_figures(wave, ref_times, vdd, cycles):
    """Lock and gear figures of a record with the logic acting, and the gear schedule."""
    lock = lock_cycle(ref_times, wave["time"], wave["v(lock)"], vdd)
    gears, gear_low = gear_schedule(ref_times, wave["time"], wave["v(gear)"], vdd,
                                     cycles)
    if gears[0] != 1:
        raise ValueError("gear is low in the first cycle of pull-in")
    return dict(lock, gear_low_cycle=gear_low), gears


def release_edge(wave, vdd):
    """Time at which the logic released the divider and enabled the PFD, the reference
    edge that took it into pull-in, and the first compared reference edge, the first
    after both. Exactly one reference edge may reach the logic between the handover and
    the release, the one that launches the release."""
    t = wave["time"]
    handed = measure.crossings(t, np.where(logic_level(t, wave["v(handed)"], vdd), 1.0, 0.0),
                               0.5)
    if len(handed) == 0:
        raise ValueError("the harness never handed ref_clk over to the reference buffer")
    releases = measure.crossings(t, wave["v(div_rst)"], vdd / 2, "fall")
    enables = measure.crossings(t, wave["v(pfd_en)"], vdd / 2, "rise")
    if len(releases) != 1 or len(enables) != 1:
        raise ValueError(f"the logic released the divider {len(releases)} times and enabled "
                         f"the PFD {len(enables)} times, not once each")
    ref_edges = measure.crossings(t, wave["v(xip.ref)"], vdd / 2)
    start = max(releases[0], enables[0])
    early = ref_edges[(ref_edges > handed[0]) & (ref_edges < start)]
    if len(early) != 1:
        raise ValueError(f"{len(early)} reference edges reached the logic between the "
                         f"handover and pull-in, not 1")
    compared = ref_edges[ref_edges > start]
    if len(compared) == 0:
        raise ValueError("no reference edge after the divider's release")
    return {"release_s": float(releases[0]), "pfd_on_s": float(enables[0]),
            "launch_s": float(early[0]), "aligned_s": float(compared[0])}


def lock_overlap(wave, ref_times, vdd, cycles=WINDOW_CYCLES):
    """Mean time a reference cycle for which up and dn are both on, over the last cycles."""
    from ermis import blocks

    if len(ref_times) < cycles + 1:
        raise ValueError(f"{len(ref_times)} reference edges, need {cycles + 1}")
    start, stop = ref_times[-cycles - 1] - T_REF / 4, ref_times[-1] - T_REF / 4
    both = blocks.overlap(wave["time"], wave["v(xip.up)"], wave["v(xip.dn)"], vdd / 2,
                          start, stop)
    return both / cycles


def write_lock(path, lock):
    names = list(lock)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(names)
        for row in zip(*(lock[name] for name in names)):
            writer.writerow([f"{value:.6e}" for value in row])


# ------------------------------------------------------------------------------
# Runs of the analog top
# ------------------------------------------------------------------------------

def trim_run(header, netlist, workdir, name, band, vcoarse, vfine, vdd):
    """Open-loop run of the top with the PFD held off, so both pumps idle: the settled
    ring frequency, the divider's first counted edge and the reference buffer's delay.

    A ring still drifting at the end of the run is run again TRIM_LONGER times as long,
    and must have settled then.
    """
    for attempt, stop in enumerate((TRIM_STOP_S, TRIM_LONGER * TRIM_STOP_S)):
        run_name = name if attempt == 0 else f"{name}_longer"
        output = f"{run_name}.txt"
        deck = loop_deck(header, netlist, band, vcoarse, vfine, 0.0, 2 * stop, stop,
                         TRIM_PROBES, output)
        spice.run(deck, workdir, run_name, expect=[output])
        wave = measure.read_wrdata(os.path.join(workdir, output))
        t, level = wave["time"], vdd / 2
        try:
            f_ring, drift = settled_frequency(measure.crossings(t, wave["v(xip.clk)"], level))
            break
        except Drifting as error:
            if attempt == 1:
                raise
            note(f"{name}: {error}, run again {TRIM_LONGER} times as long")

    # The divider may raise its output once on leaving reset, so the edge to align
    # on is the first that ends a whole count. The reference buffer's delay is read
    # after the supply ramp, from a source that starts its edges at time zero.
    div_edges = measure.crossings(t, wave["v(xip.div)"], level)
    ref_edges = measure.crossings(t, wave["v(xip.ref)"], level)
    counted = div_edges[div_edges > T_RELEASE_S + 0.5 * RATIO / f_ring]
    settled = ref_edges[ref_edges > 1e-9]
    if len(counted) < 1 or len(settled) < 1:
        raise ValueError(f"{name}: no counted divider edge or no reference edge")
    from ermis import blocks
    t_div = blocks.chain_delay(t, [wave[probe] for probe in DIVIDER_CHAIN], level, counted[0])
    t_out = blocks.chain_delay(t, [wave[probe] for probe in DIVIDER_CHAIN[-2:]], level,
                               counted[0])

    # The supply ramp lifts vcoarse by about 0.1 mV within the first nanosecond, so
    # the frequency belongs to vcoarse as read over the window, not to the preset.
    window = t > t[-1] - TRIM_WINDOW_S
    return {"f_hz": f_ring, "drift": drift, "first_div": float(counted[0]),
            "ring_rises": measure.crossings(t, wave["v(xip.clk)"], level),
            "ref_delay": float(settled[0] % T_REF), "t_div": t_div, "t_out": t_out,
            "vcoarse": float(np.mean(wave["v(xip.vcoarse)"][window])),
            "vcmid": float(np.mean(wave["v(xip.vcmid)"][window])),
            "vmid": float(np.mean(wave["v(xip.vmid)"][window])),
            "vfine": float(np.mean(wave["v(xip.vfine)"][window]))}


def closed_run(header, netlist, workdir, band, vcoarse, vfine, trim, settle, vdd):
    """Closed loop with the logic acting. A reference edge takes the logic into pull-in,
    which releases the divider and enables the PFD and pumps, at the ring phase that
    release_plan gives. The divider's first edge ends a whole count after its release
    and pairs with the next reference edge."""
    start = release_plan(trim)
    pull_in, aligned = start["pull_in"], start["aligned"]
    t_ref = pull_in - trim["ref_delay"]
    t_stop = aligned + INITIAL_ERROR_S + settle
    compile_logic(workdir, band, pull_in - HANDOVER_S)
    deck = loop_deck(header, netlist, band, vcoarse, vfine, t_ref, 0.0, t_stop, WHOLE_PROBES,
                     "loop.txt", controls=logic_controls(vdd, WHOLE_DRIVEN))
    started, cpu = time.time(), cpu_seconds()
    spice.run(deck, workdir, "loop", timeout_s=5400, expect=["loop.txt"])
    seconds = (time.time() - started, cpu_seconds() - cpu)
    wave = measure.read_wrdata(os.path.join(workdir, "loop.txt"))
    release = release_edge(wave, vdd)
    return wave, release["aligned_s"], t_stop, seconds, release


# ------------------------------------------------------------------------------
# Two-run form: settling run with a fitted ring and divider
# ------------------------------------------------------------------------------

def behaviour(ring, trim, vfine_start, t_first, ratio=RATIO, edge=DIVIDER_EDGE_S):
    """Fitted ring and divider of the settling run.

    The ring runs at the trimmed top's frequency at the vcoarse and vfine that the
    trim run held, with the ring alone's slope and curvature in vcoarse scaled to it
    and the fine share taken of it. The divider cells' delay is the top's, less the
    delay of div_buf, which stays on transistors, and the phase is set so that the
    divider's output rises at t_first.
    """
    if not (trim["f_hz"] > 0 and ring["kc"] > 0 and ring["kappa"] > 0):
        raise ValueError("ring fit and trim need a positive frequency and gains")
    vcoarse = trim["vcoarse"]
    offset = vcoarse - ring["vcoarse"]
    f_ring = ring["f_hz"] + ring["kc"] * offset + ring["kc2"] * offset ** 2
    scale = trim["f_hz"] / f_ring
    f0 = trim["f_hz"]
    kf = ring["kappa"] * f0
    t_beh = trim["t_div"] - trim["t_out"]
    if not 0 < t_beh < trim["t_div"]:
        raise ValueError(f"divider cells' delay {t_beh * 1e12:.1f} ps lies outside 0 to "
                         f"{trim['t_div'] * 1e12:.1f} ps")

    # Cycles counted at the divider cells' output: f_start * (t - t_beh) + phase
    f_start = f0 + kf * (vfine_start - trim["vfine"])
    phase = (-f_start * (t_first - trim["t_out"] - t_beh)) % ratio
    k_edge = 2 * np.arctanh(0.8) * ratio / (2 * np.pi * f0 * edge)
    return {"f0": f0, "vc0": vcoarse, "vf0": trim["vfine"],
            "kc": scale * (ring["kc"] + 2 * ring["kc2"] * offset), "kc2": scale * ring["kc2"],
            "kf": kf, "t_beh": t_beh, "phase0": phase, "k_edge": k_edge, "ratio": ratio}


def ring_hz(fit, vcoarse, vfine):
    """Frequency of the fitted ring, as the settling deck computes it."""
    offset = vcoarse - fit["vc0"]
    return (fit["f0"] + fit["kc"] * offset + fit["kc2"] * offset ** 2
            + fit["kf"] * (vfine - fit["vf0"]))


def divider_level(fit, t, cycles_gained, f_hz, vdd, f_nom=TARGET_HZ, hold_until=0.0,
                  div_rst=0.0):
    """Output of the fitted divider cells, as the settling deck computes it, held high
    while div_rst is high and before hold_until."""
    counted = f_nom * t + cycles_gained + fit["phase0"] - f_hz * fit["t_beh"]
    wave = 0.5 * vdd * (1 + np.tanh(fit["k_edge"] * np.sin(2 * np.pi / fit["ratio"] * counted)))
    held = vdd * np.maximum(np.clip(np.asarray(div_rst) / vdd, 0, 1),
                            np.where(np.asarray(t) < hold_until, 1.0, 0.0))
    return np.maximum(wave, held)


def settle_deck(header, netlist, fit, vcoarse, vfine, t_ref, t_pfd, t_stop, probes, output,
                max_step=MAX_STEP_S, template=SETTLE_TEMPLATE, controls=None, hold_until=0.0):
    fields = {
        "HEADER": os.path.abspath(header),
        "NETLIST": os.path.abspath(netlist),
        "T_REF": f"{t_ref:.6e}",
        "CONTROLS": fixed_controls(t_pfd) if controls is None else controls,
        "VCOARSE": f"{vcoarse:.6f}",
        "VFINE": f"{vfine:.6f}",
        "F0": f"{fit['f0']:.9e}",
        "VC0": f"{fit['vc0']:.6f}",
        "VF0": f"{fit['vf0']:.6f}",
        "KC": f"{fit['kc']:.6e}",
        "KC2": f"{fit['kc2']:.6e}",
        "KF": f"{fit['kf']:.6e}",
        "F_NOM": f"{RATIO * F_REF:.9e}",
        "RATIO": f"{fit['ratio']:d}",
        "PHASE0": f"{fit['phase0']:.9f}",
        "T_BEH": f"{fit['t_beh']:.6e}",
        "K_EDGE": f"{fit['k_edge']:.4f}",
        "HOLD_UNTIL": f"{hold_until:.6e}",
        "PROBES": " ".join(probes),
        "MAX_STEP": f"{max_step:.3e}",
        "T_STOP": f"{t_stop:.9e}",
        "OUTPUT": output,
    }
    with open(template) as handle:
        return fill(handle.read(), fields)


def release_plan(trim, target=INITIAL_ERROR_S):
    """Reference edge that takes the logic into pull-in, the divider's release, the first
    compared reference edge and the divider's first edge, placed on the ring's phase as
    the trim run gives it, with the release's phase after a ring rise.

    The divider counts RATIO ring rises from the first after its input gate opens, so
    its first edge follows the ring rise before the release by RATIO ring periods and
    its delay, and the first error is that delay plus the release's lead on the
    reference less the phase. The phase aims at target and is kept PHASE_GUARD_S
    clear of both ring rises, with GATE_S more for the gate's opening.
    """
    rises, period = np.asarray(trim["ring_rises"], dtype=float), 1 / trim["f_hz"]
    lead = RELEASE_DELAY_S + BRIDGE_IN_S
    low, high = PHASE_GUARD_S, period - PHASE_GUARD_S - GATE_S
    if not low < high:
        raise ValueError(f"a ring period of {period * 1e12:.1f} ps leaves no phase for the "
                         f"release")
    phase = float(np.clip(trim["t_div"] + lead - target, low, high))
    before = np.nonzero(rises <= T_RELEASE_S)[0]
    if len(before) == 0 or before[-1] + RATIO >= len(rises):
        raise ValueError("trim run holds no ring rise before the release or too few after it")
    index = int(before[-1])
    release = float(rises[index]) + phase
    pull_in = release - lead
    return {"pull_in": pull_in, "release": release, "aligned": pull_in + T_REF,
            "first_div": float(rises[index + RATIO]) + trim["t_div"], "phase": phase}


def hold_until(first_div, f_hz, ratio=RATIO):
    """End of the fitted divider's hold, HOLD_SHARE of a count after the start of the
    count that ends in its first edge."""
    return first_div - (1 - HOLD_SHARE) * ratio / f_hz


def settling_run(header, netlist, workdir, fit, vcoarse, vfine, trim, settle,
                 max_step=MAX_STEP_S, name="settle", initial_error=INITIAL_ERROR_S,
                 logic=None):
    """Settling run from the preset.

    With logic, the band, the logic acts: a reference edge takes it into pull-in, which
    releases the fitted divider and enables the PFD and pumps, and the divider's first
    edge ends the transistor divider's first count a period later, as release_plan places
    them. fit must put that edge there. Without logic the reference edge leads the
    divider's first edge by initial_error, fixed sources enable the PFD half a cycle
    before it, and the fitted divider is never held.
    """
    t_stop = trim["first_div"] + settle
    output = f"{name}.txt"
    if logic is None:
        aligned = trim["first_div"] - initial_error
        t_ref = (aligned - trim["ref_delay"]) % T_REF
        deck = settle_deck(header, netlist, fit, vcoarse, vfine, t_ref, aligned - T_REF / 2,
                           t_stop, SETTLE_PROBES, output, max_step)
    else:
        band, vdd = logic
        start = release_plan(trim)
        aligned = start["aligned"]
        compile_logic(workdir, band, start["pull_in"] - HANDOVER_S)
        deck = settle_deck(header, netlist, fit, vcoarse, vfine,
                           start["pull_in"] - trim["ref_delay"], 0.0, t_stop,
                           LOGIC_SETTLE_PROBES, output, max_step,
                           controls=logic_controls(vdd, SETTLE_DRIVEN),
                           hold_until=hold_until(start["first_div"], fit["f0"], fit["ratio"]))
    started, cpu = time.time(), cpu_seconds()
    spice.run(deck, workdir, name, timeout_s=3600, expect=[output])
    seconds = (time.time() - started, cpu_seconds() - cpu)
    return measure.read_wrdata(os.path.join(workdir, output)), aligned, t_stop, seconds


def start_state(wave, ref_times, cycle=0):
    """vcoarse and vfine a quarter cycle before compared reference edge cycle, where the
    model's step starts, and after the first edge also the filter's zero node, which then
    no longer sits at vfine."""
    moment = ref_times[cycle] - T_REF / 4
    if moment < wave["time"][0]:
        raise ValueError("record starts after the quarter cycle before its first edge")
    nodes = ("vcoarse", "vfine") + (("xfilter.zero",) if cycle else ())
    return {node.split(".")[-1].replace("zero", "vzero"):
            float(np.interp(moment, wave["time"], wave[f"v(xip.{node})"])) for node in nodes}


def end_state(wave, ref_times):
    """vcoarse, vfine and the filter's zero node a quarter cycle before the last
    reference edge, where the pumps are idle."""
    moment = ref_times[-1] - T_REF / 4
    return {name: float(np.interp(moment, wave["time"], wave[f"v(xip.{node})"]))
            for name, node in (("vcoarse", "vcoarse"), ("vfine", "vfine"),
                               ("vzero", "xfilter.zero"))}


# ------------------------------------------------------------------------------
# Two-run form: check run on transistors, started in lock
# ------------------------------------------------------------------------------

def ring_counts(clk_edges, div_edges):
    """Ring periods in each divider period, counted on the ring's rising edges.

    Each divider edge is moved back to a point half a ring period from the ring edges
    around it, using the median lag of the divider behind its last ring edge, so that
    a ring edge that lies close to a divider edge is counted once and in a steady way.
    """
    clk_edges, div_edges = np.sort(np.asarray(clk_edges, float)), np.asarray(div_edges, float)
    if len(div_edges) < 2:
        raise ValueError(f"{len(div_edges)} divider edges, need 2")
    if len(clk_edges) < 2 or clk_edges[0] >= div_edges[0]:
        raise ValueError("no ring edge before the first divider edge")
    period = float(np.median(np.diff(clk_edges)))
    last = clk_edges[np.searchsorted(clk_edges, div_edges, side="right") - 1]
    lag = float(np.median(div_edges - last))
    bounds = div_edges - lag - period / 2
    counts = np.diff(np.searchsorted(clk_edges, bounds))
    return counts.astype(int)


def count_errors(counts, ratio=RATIO):
    """Divider periods whose ring count is not ratio."""
    counts = np.asarray(counts)
    if counts.ndim != 1 or len(counts) == 0:
        raise ValueError("no divider period to count")
    return int(np.sum(counts != ratio))


def correction_peak(t, vfine, edge, period=T_REF):
    """vfine's largest excursion in the half cycle after a compared reference edge, against
    its level PEAK_QUIET_S before the edge, where the pumps are idle, and the part of it
    that the recovery from the supply ramp's dip would make alone, from vfine's slope over
    the quarter cycle before."""
    t, vfine = measure._pair(t, vfine)
    before = edge - PEAK_QUIET_S
    if before - period / 4 < t[0] or edge + period / 2 > t[-1]:
        raise ValueError(f"record does not hold the cycle around {edge * 1e9:.3f} ns")
    level = float(np.interp(before, t, vfine))
    window = (t > edge) & (t < edge + period / 2)
    excursion = vfine[window] - level
    index = int(np.argmax(np.abs(excursion)))
    slope = (level - float(np.interp(before - period / 4, t, vfine))) / (period / 4)
    return float(excursion[index]), slope * (t[window][index] - before)


def correction(errors, peak, dip):
    """Start and end phase error and the correction's peak, checked for the sign of a
    correction: a divider that trails the reference must raise vfine at the first compared
    edge, the supply ramp's dip must have settled so that it makes at most DIP_SHARE of
    that peak, and the error's magnitude at the end must lie below its start. A failed
    check raises ValueError."""
    errors = np.asarray(errors, float)
    if len(errors) < 2:
        raise ValueError("correction needs two phase errors or more")
    start, end = float(errors[0]), float(errors[-1])
    if start == 0:
        raise ValueError("check run starts with no phase error, so no sign to check")
    if not abs(dip) <= DIP_SHARE * abs(peak):
        raise ValueError(f"the supply dip still moves vfine by {dip * 1e3:+.3f} mV against a "
                         f"correction peak of {peak * 1e3:+.3f} mV")
    if np.sign(peak) != np.sign(start):
        raise ValueError(f"vfine peaks {peak * 1e3:+.3f} mV for a phase error of "
                         f"{start * 1e12:+.2f} ps, the wrong sign")
    if not abs(end) < abs(start):
        raise ValueError(f"phase error grows from {start * 1e12:+.2f} to {end * 1e12:+.2f} ps")
    return {"start_error_b_ps": start * 1e12, "end_error_b_ps": end * 1e12,
            "vfine_peak_b_mv": peak * 1e3}


def first_edge(trim, f_top, ring_start=RING_START_S):
    """The trim run's first counted divider edge for a ring running at f_top."""
    if not f_top > 0:
        raise ValueError(f"ring frequency must be positive, not {f_top}")
    return ring_start + (trim["first_div"] - ring_start) * trim["f_hz"] / f_top


def check_run(header, netlist, workdir, band, state, t_first, trim):
    """Whole top from the settled state, reference CHECK_ERROR_S ahead of the divider."""
    aligned = t_first - CHECK_ERROR_S
    t_ref = (aligned - trim["ref_delay"]) % T_REF
    t_pfd = aligned - T_REF / 2
    t_stop = t_first + CHECK_CYCLES * T_REF + T_REF / 4
    deck = loop_deck(header, netlist, band, state["vcoarse"], state["vfine"], t_ref, t_pfd,
                     t_stop, CHECK_PROBES, "check.txt", vzero=state["vzero"])
    started, cpu = time.time(), cpu_seconds()
    spice.run(deck, workdir, "check", timeout_s=3600, expect=["check.txt"])
    seconds = (time.time() - started, cpu_seconds() - cpu)
    return measure.read_wrdata(os.path.join(workdir, "check.txt")), aligned, t_stop, seconds


def check_figures(wave, aligned, vdd):
    """Count, sign and power figures of the check run, and the reason it fails or None."""
    level = vdd / 2
    t = wave["time"]
    keep = t > aligned - T_REF / 4
    ref_times, errors = measure.phase_errors(t[keep], wave["v(xip.ref)"][keep],
                                             wave["v(xip.div)"][keep], level, times=True)
    paired_to_end(ref_times, t[-1])
    if len(errors) < CHECK_CYCLES + 1:
        raise ValueError(f"check run holds {len(errors)} paired edges, "
                         f"need {CHECK_CYCLES + 1}")
    div_edges = measure.crossings(t, wave["v(xip.div)"], level)
    counted = div_edges[div_edges > aligned - T_REF / 4]
    counts = ring_counts(measure.crossings(t, wave["v(xip.clk)"], level), counted)
    peak, dip = correction_peak(t, wave["v(xip.vfine)"], ref_times[0])

    results = {"count_errors_b": count_errors(counts),
               "start_error_b_ps": errors[0] * 1e12, "end_error_b_ps": errors[-1] * 1e12,
               "vfine_peak_b_mv": peak * 1e3, "vfine_dip_b_mv": dip * 1e3,
               "power_mw": measure.power_mw(t, wave["i(vdd)"], vdd,
                                            ref_times[-POWER_CYCLES - 1], ref_times[-1])}
    failure = None
    if results["count_errors_b"]:
        failure = (f"{results['count_errors_b']} divider periods hold other than {RATIO} "
                   f"ring periods")
    try:
        correction(errors, peak, dip)
    except ValueError as error:
        failure = str(error)
    return results, counts, failure


# ------------------------------------------------------------------------------
# First compared pair after pull-in
# ------------------------------------------------------------------------------

def correction_sign(t, vfine, start, end, error):
    """wake.correction_move across the first pump pulses, and whether the move takes the
    sign of the phase error. A move of the wrong sign does not fail here, because the
    loop_correction row judges it."""
    move = wake.correction_move(t, vfine, start, end, error)
    return {"moved": move["moved"], "drift": move["drift"],
            "agrees": int(move["sign"] == move["expected"])}


def first_correction(wave, release, vdd):
    """The PFD's first pair after pull-in, as the hold bench takes it after a wake, and
    the fine correction that it makes. The pair must be whole: no pulse from the release
    itself, an up pulse from the first reference edge after the launching edge, a dn
    pulse from the divider's first edge, the two overlapping."""
    t, level = wave["time"], vdd / 2
    launch = release["launch_s"]
    ref_edges = measure.crossings(t, wave["v(xip.ref)"], level)
    div_edges = measure.crossings(t, wave["v(xip.div)"], level)
    up = wake.pulses(t, wave["v(xip.up)"], level, launch)
    dn = wake.pulses(t, wave["v(xip.dn)"], level, launch)
    pair = wake.first_pair(ref_edges, div_edges, up, dn, launch)
    sign = correction_sign(t, wave["v(xip.vfine)"], pair["start"], pair["end"], pair["error"])
    return {"first_error_ps": pair["error"] * 1e12,
            "pfd_start_ns": (pair["start"] - launch) * 1e9,
            "first_count_ns": (pair["first_div"] - release["release_s"]) * 1e9,
            "first_correction_mv": sign["moved"] * 1e3,
            "correction_drift_mv": sign["drift"] * 1e3,
            "correction_agrees": sign["agrees"]}


def report_start(wave, release, plan, period, vdd, fitted):
    """Print the planned start and the first pair's figures, and return the reason the
    start fails, or None. The fitted divider's first count must lie within COUNT_SHARE of
    a ring period of the count that the plan gives the transistor divider."""
    count = plan["first_div"] - plan["release"]
    print(f"release_phase_ps = {plan['phase'] * 1e12:.2f}")
    print(f"planned_count_ns = {count * 1e9:.4f}")
    print(f"planned_error_ps = {(plan['first_div'] - plan['aligned']) * 1e12:.2f}")
    try:
        start = first_correction(wave, release, vdd)
    except ValueError as error:
        return f"first compared pair: {error}"
    for name, value in start.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    note("release_phase_ps places the divider's release after a ring rise of the trim run, "
         "and planned_count_ns and planned_error_ps are the divider's count from it and the "
         "first error that follow; first_error_ps is the first compared pair's error, "
         "pfd_start_ns runs from the reference edge that took the logic into pull-in to the "
         "PFD's first pulse, first_count_ns from the divider's release to its first edge, "
         "and first_correction_mv is vfine's move across the pair's pump pulses; "
         "correction_agrees is 1 when that move takes the sign of first_error_ps")
    miss = abs(start["first_count_ns"] * 1e-9 - count)
    if fitted and not miss < COUNT_SHARE * period:
        return (f"the fitted divider's first edge came {start['first_count_ns']:.4f} ns after "
                f"its release, not the transistor divider's count")
    return None


def report_logic(wave, lock, vdd, release=None):
    """Print the logic's lock and gear figures of a closed-loop record, and return the gear
    schedule and the reason the lock flag fails, or None."""
    if release is not None:
        print(f"release_ns = {release['release_s'] * 1e9:.4f}")
        print(f"release_lead_ps = {(release['aligned_s'] - release['release_s']) * 1e12:.2f}")
        print(f"pfd_on_lead_ps = {(release['aligned_s'] - release['pfd_on_s']) * 1e12:.2f}")
    logic, gears = logic_figures(wave, lock["time_s"], vdd, len(lock["phase_error_s"]))
    for name, value in logic.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {int(value)}")
    note("lock_cycle is the reference cycle, from the first compared edge as cycle 0, in which "
         "the logic's lock flag rose after its own count of cycles without a slip; "
         "gear_low_cycle is the first cycle with the coarse pump in its low gear, and the "
         "model's step takes the gear of every cycle from the record")
    if not logic["lock_at_end"] or logic["lock_falls"]:
        return gears, (f"lock flag fell {logic['lock_falls']} times after it rose, and is "
                       f"{'high' if logic['lock_at_end'] else 'low'} at the end")
    return gears, None


def two_run_loop(header, netlist, workdir, vdd, corner, band, vcoarse, ring, trim):
    """Settling run with the fitted ring and divider, then the check run on transistors."""
    vmid = vdd / 2
    fit = behaviour(ring, trim, vmid, release_plan(trim)["first_div"])
    for name in ("kc", "kc2", "kf", "t_beh", "phase0"):
        print(f"settle_fit_{name} = {fit[name]:.6g}")
    note("settle_fit_* are run A's fitted ring and divider, from the ring sweep and the "
         "last trim run")

    # Run A
    wave, aligned, t_stop, seconds = settling_run(header, netlist, workdir, fit, vcoarse, vmid,
                                                  trim, settle_length(corner),
                                                  max_step=settle_step(corner),
                                                  logic=(band, vdd))
    release = release_edge(wave, vdd)
    if abs(release["aligned_s"] - aligned) > T_REF / 4:
        raise ValueError(f"run A: the logic closed the loop {(release['aligned_s'] - aligned) * 1e9:+.3f} ns "
                         f"from the planned edge")
    settled = True
    try:
        results, lock = figures(wave, aligned, t_stop, vdd, ring["kf"], power=False)
    except NotSettled as error:
        results, lock, settled = error.results, error.lock, str(error)
    for name, value in results.items():
        print(f"{name} = {value:.4f}")
    print(f"settle_run_s = {seconds[0]:.0f}")
    print(f"settle_cpu_s = {seconds[1]:.0f}")
    print(f"settle_stop_ns = {(t_stop - aligned) * 1e9:.1f}")
    write_lock(os.path.join(workdir, "lock.csv"), lock)
    gears, failure = report_logic(wave, lock, vdd, release)
    if failure and settled is True:
        settled = failure
    failure = report_start(wave, release, release_plan(trim), 1 / trim["f_hz"], vdd,
                           fitted=True)
    if failure and settled is True:
        settled = failure

    model_comparisons(header, netlist, workdir, vdd, corner, band, vcoarse, ring, trim, wave,
                      lock, gears)
    note("phase_error_ps, phase_drift_ps, initial_error_ps, spur_dbc, model_error_pct, "
         "settle_diff_pct, lock_cycle, gear_low_cycle and the first pair's figures come from "
         "run A, the settling run with the fitted ring and divider and the logic acting")
    if settled is not True:
        raise ValueError(f"run A: {settled}")

    # Run B
    state = end_state(wave, lock["time_s"])
    f_top = ring_hz(fit, state["vcoarse"], state["vfine"])
    for name, value in state.items():
        print(f"check_{name}_v = {value:.5f}")
    note("check_vcoarse_v, check_vfine_v and check_vzero_v are read at the end of run A, "
         "and run B starts from them")
    wave, aligned, t_stop, seconds = check_run(header, netlist, workdir, band, state,
                                               first_edge(trim, f_top), trim)
    print(f"check_run_s = {seconds[0]:.0f}")
    print(f"check_cpu_s = {seconds[1]:.0f}")
    results, counts, failure = check_figures(wave, aligned, vdd)
    for name, value in results.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"ring_counts_b = {' '.join(str(count) for count in counts)}")
    note("count_errors_b, start_error_b_ps, end_error_b_ps, vfine_peak_b_mv, vfine_dip_b_mv "
         "and power_mw come from run B, ten reference cycles of the transistor top started "
         "in lock")
    if failure:
        raise ValueError(f"run B: {failure}")
    return True


# ------------------------------------------------------------------------------
# Model on the same step
# ------------------------------------------------------------------------------

def block_params(header, netlist, workdir, vdd, vcoarse, vfine):
    """Pump currents, filter values and coarse capacitor from the model bench's block decks."""
    from ermis import blocks

    rundir = os.path.join(workdir, "blocks")
    fields = {"header": os.path.abspath(header), "netlist": os.path.abspath(netlist),
              "vdd": f"{vdd:.4f}", "vcoarse": f"{vcoarse:.5f}"}

    # Pumps
    tables = ("pump_up", "pump_dn", "pump_up_gear", "pump_dn_gear")
    spice.run(blocks.deck("pump", **fields), rundir, "pump",
              expect=[f"{name}.dat" for name in tables])
    columns = ["i(vfine)", "i(vcoarse)"]
    sweeps = {name: blocks.read_table(os.path.join(rundir, f"{name}.dat"), columns)
              for name in tables}
    scale = sweeps["pump_up"][0]
    if not all(np.array_equal(scale, sweep[0]) for sweep in sweeps.values()):
        raise ValueError("pump sweeps do not share their scale")
    up, dn = sweeps["pump_up"][1], sweeps["pump_dn"][1]
    fine = blocks.pump_current(scale, up[0], dn[0], vfine)
    coarse = blocks.coarse_gears(scale, up[1], dn[1], sweeps["pump_up_gear"][1][1],
                                 sweeps["pump_dn_gear"][1][1], vcoarse)

    # Filter and coarse capacitor
    spice.run(blocks.deck("filter", **fields), rundir, "filter",
              expect=["filter_fine.dat", "filter_coarse.dat"])
    impedance = {}
    for node in ("fine", "coarse"):
        f_hz, (real, imag) = blocks.read_table(os.path.join(rundir, f"filter_{node}.dat"),
                                               ["z_real", "z_imag"])
        impedance[node] = (f_hz, real + 1j * imag)
    network = blocks.fit_filter(*impedance["fine"])
    return {"icp_f": 0.5 * sum(fine), "icp_f_mismatch": blocks.mismatch(*fine), **coarse,
            "r1": network["r1"], "c1": network["c1"], "c2": network["c2"],
            "rd": network["rp"], "cc": blocks.fit_capacitance(*impedance["coarse"])}


def band_tuning(band, grid, f_hz, kappa, vmid):
    """Tuning table that holds one measured band.

    The step response reads only the band it runs on, so that band's row is
    repeated on every band to give the table its full shape.
    """
    rows = np.tile(np.asarray(f_hz, dtype=float), (model.BANDS, 1))
    return model.Tuning(vcoarse=np.asarray(grid, dtype=float), f_hz=rows,
                        kappa=np.full_like(rows, kappa), vmid=vmid)


def top_tuning(band, ring, vcoarse, f_top, vfine):
    """Tuning of the preset band from the ring alone, scaled to run at f_top at vcoarse."""
    grid = ring["vcoarse"] + COARSE_STEP_V * np.array([-1.0, 0.0, 1.0])
    f_grid = np.array([ring["f_coarse"][0], ring["f_hz"], ring["f_coarse"][1]])
    scale = f_top / np.interp(vcoarse, grid, f_grid)
    return band_tuning(band, grid, scale * f_grid, ring["kf"] / ring["f_hz"], vfine)


def model_params(header, netlist, workdir, vdd, band, ring, trim, overlap):
    """Loop parameters and tuning of the model at the trimmed top, from the block decks.

    vfine as the trim run read it is taken as the divider's own level.
    """
    vfine, vcoarse = trim["vfine"], trim["vcoarse"]
    tuning = top_tuning(band, ring, vcoarse, trim["f_hz"], vfine)
    blocks = block_params(header, netlist, workdir, vdd, vcoarse, vfine)
    params = model.Params(ratio=RATIO, kf=tuning.kf(band, vcoarse), kc=tuning.kc(band, vcoarse),
                          vmid=vfine, vcmid=trim["vcmid"], t_div=trim["t_div"],
                          t_overlap=overlap, v_min=0.0, v_max=vdd, **blocks)
    with open(os.path.join(workdir, "params.json"), "w") as handle:
        json.dump({"params": params.to_dict(), "tuning": tuning.to_dict()}, handle, indent=1)
    return params, tuning


def geared_response(p, tuning, band, vcoarse, vfine, error0, gears, vzero=None):
    """Phase error per cycle after the loop closes with an initial error error0 (s), the
    coarse pump in each cycle's gear."""
    plant = model.Plant(p, tuning, band, vcoarse, vfine, vzero=vzero, error=error0)
    errors = np.full(len(gears), np.nan)
    for index, gear in enumerate(gears):
        error = plant.step(model.Controls(band=band, ratio=p.ratio, gear=int(gear))).error
        if error is not None:
            errors[index] = error
    return errors


def compare_with_model(params, tuning, band, start, lock, gears=None, first=0):
    """Model response to the phase step from the transistor run's start, and its agreement.
    gears, when given, holds the coarse pump's gear in each cycle, read from the record, and
    the step then starts at compared cycle first, from the state that start holds there.
    The response holds no value before that cycle."""
    errors = lock["phase_error_s"]
    if gears is None:
        if first:
            raise ValueError("a step from a later cycle needs the gear of each cycle")
        response = model.step_response(params, tuning, band, start["vcoarse"], start["vfine"],
                                       errors[0], len(errors))
    else:
        if len(gears) != len(errors):
            raise ValueError(f"{len(gears)} gear cycles for {len(errors)} phase errors")
        if not 0 <= first < len(errors) - 1:
            raise ValueError(f"step cannot start at cycle {first} of {len(errors)}")
        response = np.full(len(errors), np.nan)
        response[first:] = geared_response(params, tuning, band, start["vcoarse"],
                                           start["vfine"], errors[first], gears[first:],
                                           start.get("vzero"))
        errors = errors[first:]
    agreement = model.agreement(response[len(response) - len(errors):], errors)
    figures = {"model_error_phase_pct": agreement["model_error_pct"],
               "settle_diff_pct": agreement["settle_diff_pct"],
               "icp_f_ua": params.icp_f * 1e6, "icp_c_ua": params.icp_c * 1e6,
               "icp_c_gear_ua": params.coarse_current(1) * 1e6,
               "c1_pf": params.c1 * 1e12, "rd_kohm": params.rd * 1e-3,
               "t_div_ps": params.t_div * 1e12, "overlap_ps": params.t_overlap * 1e12}
    return {"figures": figures, "errors": response}


def step_extremes(errors, response, floor=FREQUENCY_FLOOR_S):
    """Latest of the cycles that hold the transistor peak, the model's peak and their
    largest difference. A largest difference under floor is rounding alone, and its
    cycle is left out."""
    errors, response = np.asarray(errors, dtype=float), np.asarray(response, dtype=float)
    if errors.ndim != 1 or errors.shape != response.shape or len(errors) < 2:
        raise ValueError("step extremes need two responses of the same length, two cycles "
                         "or more")
    difference = np.abs(response - errors)
    if not np.all(np.isfinite(difference)):
        raise ValueError("missing phase error in a step response")
    cycles = [np.argmax(np.abs(errors)), np.argmax(np.abs(response))]
    if difference.max() >= floor:
        cycles.append(np.argmax(difference))
    return int(max(cycles))


def frequency_lengths(corner):
    """Lengths of the frequency step at corner, the first and the one it falls back to."""
    first = FREQUENCY_FIRST_S.get(corner, FREQUENCY_LENGTH_S)
    return (first, FREQUENCY_LENGTH_S) if first < FREQUENCY_LENGTH_S else (FREQUENCY_LENGTH_S,)


def frequency_step(header, netlist, workdir, vdd, band, vcoarse, ring, trim, params,
                   max_step=MAX_STEP_S, corner=None):
    """Settling run with the fitted ring FREQUENCY_STEP fast and no phase error at the
    first divider edge, and the model on the same step from the same start."""
    f_fast = trim["f_hz"] * (1 + FREQUENCY_STEP)
    fast = dict(trim, f_hz=f_fast)
    fit = behaviour(ring, fast, vdd / 2, trim["first_div"])
    anchor = trim["vcoarse"]
    tuning = top_tuning(band, ring, anchor, f_fast, trim["vfine"])
    p = dataclasses.replace(params, kf=tuning.kf(band, anchor), kc=tuning.kc(band, anchor))

    spent = [0.0, 0.0]
    lengths = frequency_lengths(corner)
    for length in lengths:
        wave, aligned, t_stop, seconds = settling_run(header, netlist, workdir, fit, vcoarse,
                                                      vdd / 2, fast, length,
                                                      max_step=max_step, name="frequency",
                                                      initial_error=0.0)
        spent = [spent[0] + seconds[0], spent[1] + seconds[1]]
        if wave["time"][-1] < t_stop - 1e-12:
            raise ValueError(f"frequency step stopped at {wave['time'][-1] * 1e9:.3f} ns")
        ref_times, errors = step_errors(wave, aligned, vdd)
        start = start_state(wave, ref_times)
        response = model.step_response(p, tuning, band, start["vcoarse"], start["vfine"],
                                       errors[0], len(errors))
        late = step_extremes(errors, response) > len(errors) - 1 - FREQUENCY_GUARD_CYCLES
        if not late:
            break
        if length != lengths[-1]:
            note(f"frequency step: a peak or the largest difference lies within "
                 f"{FREQUENCY_GUARD_CYCLES} cycles of the end of {len(errors)}, run again longer")

    peak = int(np.argmax(np.abs(errors)))
    figures = {"model_error_frequency_pct": model.largest_difference_pct(response, errors),
               "frequency_initial_error_ps": errors[0] * 1e12,
               "frequency_peak_ps": errors[peak] * 1e12,
               "frequency_model_peak_ps": response[int(np.argmax(np.abs(response)))] * 1e12,
               "frequency_cycles": len(errors),
               "frequency_run_s": spent[0], "frequency_cpu_s": spent[1]}
    write_lock(os.path.join(workdir, "frequency.csv"),
               {"time_s": ref_times, "phase_error_s": errors, "model_error_s": response})
    return figures


def model_comparisons(header, netlist, workdir, vdd, corner, band, vcoarse, ring, trim, wave,
                      lock, gears=None):
    """Phase step against the closed-loop record, then the frequency step, with the model
    on each. model_error_pct is the worse of the two agreements."""
    overlap = lock_overlap(wave, lock["time_s"], vdd)
    started, cpu = time.time(), cpu_seconds()
    params, tuning = model_params(header, netlist, workdir, vdd, band, ring, trim, overlap)
    print(f"blocks_run_s = {time.time() - started:.0f}")
    print(f"blocks_cpu_s = {cpu_seconds() - cpu:.0f}")
    first = 0 if gears is None else MODEL_FROM_CYCLE
    start = start_state(wave, lock["time_s"], first)
    print(f"model_from_cycle = {first}")
    for name, value in start.items():
        print(f"start_{name}_v = {value:.5f}")
    comparison = compare_with_model(params, tuning, band, start, lock, gears, first)
    note("start_vcoarse_v and start_vfine_v (and start_vzero_v) are read a quarter cycle "
         "before compared edge model_from_cycle of the phase step, and the model's step "
         "starts from them with that edge's error")
    for name, value in comparison["figures"].items():
        print(f"{name} = {value:.4f}")
    lock["model_error_s"] = comparison["errors"]
    write_lock(os.path.join(workdir, "lock.csv"), lock)

    frequency = frequency_step(header, netlist, workdir, vdd, band, vcoarse, ring, trim, params,
                               corner=corner)
    for name, value in frequency.items():
        print(f"{name} = {value:.4f}")
    worst = max(comparison["figures"]["model_error_phase_pct"],
                frequency["model_error_frequency_pct"])
    print(f"model_error_pct = {worst:.4f}")
    note("model_error_pct is the worse of model_error_phase_pct (the 100 ps phase step) and "
         "model_error_frequency_pct (the ring 0.2% fast from zero phase error, in the "
         "settling run's form), each the largest difference over the transistor "
         "response's largest error; settle_diff_pct is the phase step's")


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def loop_form(corner, override=None):
    """Form of the closed-loop check at corner, and its reason."""
    if override:
        if override not in FORM_NAMES:
            raise ValueError(f"LOOP_FORM is '{override}', not one of {', '.join(FORM_NAMES)}")
        return override, "set by LOOP_FORM"
    if corner in FORMS:
        return FORMS[corner]
    return "two-run", f"corner '{corner}' has no entry in the form table"


def settle_step(corner):
    """Largest step of the settling run's form at corner, the smallest for a corner not listed."""
    return SETTLE_STEP_S.get(corner, min(SETTLE_STEP_S.values()))


def settle_length(corner):
    """Closed-loop length after the first divider edge, the longest for a corner not listed."""
    return SETTLE_S.get(corner, max(SETTLE_S.values()))


def cpu_seconds():
    """CPU time of every finished child process so far, user and system."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def note(text):
    print(f"note: {text}", file=sys.stderr)


def fit_preset(header, netlist, workdir, vmid):
    """Band by the search rule from short runs at vcmid, then one sweep of that band."""
    ring_dir = os.path.join(workdir, "ring")
    start = vco.STARTUP_S * vco.settle_scale(header)
    search_stop_ns = round((start + SEARCH_WINDOW_S) * 1e9, 3)

    def frequency_at(band, vcoarse):
        return vco.ring_frequency(header, netlist, ring_dir, band, vcoarse, vmid, vmid,
                                  search_stop_ns, SEARCH_STEP_PS)

    band = choose_band(frequency_at, TARGET_HZ, vco.VCOARSE_MID)
    points = sweep_points(vmid)
    f_hz = vco.ring_scan(header, netlist, ring_dir, f"ring_b{band:02d}_sweep",
                         [(band, vcoarse, vfine) for vcoarse, vfine in points], vmid,
                         [TARGET_HZ] * len(points))
    return band, ring_fit(points, f_hz, vmid)


def main():
    started, cpu_start = time.time(), cpu_seconds()
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    workdir = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "")
    vmid = vdd / 2

    form, reason = loop_form(corner, os.environ.get("LOOP_FORM", ""))
    print(f"loop_form = {form}")
    note(f"{form} form at corner '{corner}': {reason}")

    # Preset from the ring alone
    band, ring = fit_preset(header, netlist, workdir, vmid)
    kc, kf = ring["kc"], ring["kf"]
    print(f"ring_vcoarse_v = {ring['vcoarse']:.5f}")
    print(f"kc_ghz_per_v = {kc / 1e9:.4f}")
    print(f"kf_ghz_per_v = {kf / 1e9:.4f}")
    print(f"ring_fit_run_s = {time.time() - started:.0f}")
    print(f"ring_fit_cpu_s = {cpu_seconds() - cpu_start:.0f}")

    # Trim on the analog top
    # vfine starts at vmid in every run of the top. It dips by a millivolt or two as
    # the supply ramps, and the closed loop starts from the same dip.
    def run_top(run, vcoarse):
        return trim_run(header, netlist, workdir, f"trim{run}", band, vcoarse, vmid, vdd)

    trim_started, trim_cpu = time.time(), cpu_seconds()
    vcoarse, trim, runs = trim_preset(run_top, ring["vcoarse"], kc)
    print(f"preset_band = {band}")
    print(f"preset_vcoarse_v = {vcoarse:.5f}")
    print(f"preset_f_ghz = {trim['f_hz'] / 1e9:.5f}")
    print(f"top_vfine_v = {trim['vfine']:.5f}")
    print(f"top_vcoarse_v = {trim['vcoarse']:.5f}")
    print(f"top_vmid_v = {trim['vmid']:.5f}")
    print(f"trim_runs = {runs}")
    print(f"trim_run_s = {time.time() - trim_started:.0f}")
    print(f"trim_cpu_s = {cpu_seconds() - trim_cpu:.0f}")

    if form == "whole":
        settled = whole_loop(header, netlist, workdir, vdd, corner, band, vcoarse, ring, trim)
    else:
        settled = two_run_loop(header, netlist, workdir, vdd, corner, band, vcoarse, ring,
                               trim)
    print(f"bench_s = {time.time() - started:.0f}")
    print(f"bench_cpu_s = {cpu_seconds() - cpu_start:.0f}")
    if settled is not True:
        raise ValueError(settled)


def whole_loop(header, netlist, workdir, vdd, corner, band, vcoarse, ring, trim):
    """Closed loop on transistors from the preset, and the model on the same step."""
    wave, aligned, t_stop, loop_seconds, release = closed_run(header, netlist, workdir, band,
                                                              vcoarse, vdd / 2, trim,
                                                              settle_length(corner), vdd)
    settled = True
    try:
        results, lock = figures(wave, aligned, t_stop, vdd, ring["kf"])
    except NotSettled as error:
        results, lock, settled = error.results, error.lock, str(error)
    for name, value in results.items():
        print(f"{name} = {value:.4f}")
    print(f"loop_run_s = {loop_seconds[0]:.0f}")
    print(f"loop_cpu_s = {loop_seconds[1]:.0f}")
    print(f"loop_stop_ns = {(t_stop - aligned) * 1e9:.1f}")
    write_lock(os.path.join(workdir, "lock.csv"), lock)
    gears, failure = report_logic(wave, lock, vdd, release)
    if failure and settled is True:
        settled = failure
    failure = report_start(wave, release, release_plan(trim), 1 / trim["f_hz"], vdd,
                           fitted=False)
    if failure and settled is True:
        settled = failure

    # Model on the same step, and the frequency step
    model_comparisons(header, netlist, workdir, vdd, corner, band, vcoarse, ring, trim, wave,
                      lock, gears)
    return settled
