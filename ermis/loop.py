# ==============================================================================
# loop.py : closed-loop transistor run of the whole analog IP
# ==============================================================================

import csv
import json
import os
import re
import resource
import time

import numpy as np

from ermis import measure, model, spice, vco

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TEMPLATE = os.path.join(ROOT, "benches", "loop.sp")

F_REF = 250e6
T_REF = 1.0 / F_REF
RATIO = 28
TARGET_HZ = RATIO * F_REF

# Start of the run
INITIAL_ERROR_S = 100e-12
T_RELEASE_S     = 3e-9
EDGE_S          = 20e-12

# Closed-loop length after the first divider edge at each corner, and the largest step
# of every run of the top. The phase error stops moving by 1 ps over 20 cycles about 80
# cycles after the step at tt and 55 at ff, and latest at ss, where R1 C1 is 44% longer.
# At a 3 ps step the top costs about 4 CPU-seconds a simulated nanosecond. A corner not
# listed takes the longest length.
SETTLE_S   = {"tt": 340e-9, "ss": 420e-9, "ff": 250e-9}
MAX_STEP_S = 3e-12

# Lock figures
WINDOW_CYCLES = 20
DRIFT_LIMIT_S = 1e-12
TAIL_S        = 100e-9

# Preset trim on the analog top
TRIM_RUNS      = 3
TRIM_TOLERANCE = 1e-4
TRIM_STOP_S    = 12e-9
TRIM_WINDOW_S  = 6e-9
SETTLED_DRIFT  = 1e-4
COARSE_STEP_V  = 0.02
FINE_STEP_V    = 0.05

DIVIDER_CHAIN = ("v(xip.clk)", "v(xip.xdivider.clk1)", "v(xip.xdivider.fo1)",
                 "v(xip.xdivider.fo2)", "v(xip.xdivider.fo3)", "v(xip.xdivider.fo4)",
                 "v(xip.div)")
TRIM_PROBES = DIVIDER_CHAIN + ("v(xip.ref)", "v(xip.vfine)", "v(xip.vcoarse)", "v(xip.vmid)",
                               "v(xip.vcmid)")
LOOP_PROBES = ("v(xip.ref)", "v(xip.div)", "v(xip.up)", "v(xip.dn)", "v(xip.vfine)",
               "v(xip.vcoarse)", "i(vdd)")


# ------------------------------------------------------------------------------
# Preset codes and voltages
# ------------------------------------------------------------------------------

def choose_band(frequency_at, target, vcmid):
    """Band by the logic's search: MSB first, a bit stays set while the ring at vcmid
    still reaches the target (a count of at least 64 in 64 reference cycles)."""
    return model.search_code(lambda band: frequency_at(band, vcmid) >= target)


def solve_vcoarse(frequency_at, band, target, low, high, tolerance=2e-4, steps=12):
    """Regula falsi on vcoarse between low and high for the target frequency."""
    f_low, f_high = frequency_at(band, low), frequency_at(band, high)
    if not f_low <= target <= f_high:
        raise ValueError(f"band {band} spans {f_low / 1e9:.3f} to {f_high / 1e9:.3f} GHz "
                         f"and misses {target / 1e9:.3f} GHz")
    for _ in range(steps):
        guess = low + (target - f_low) * (high - low) / (f_high - f_low)
        f_guess = frequency_at(band, guess)
        if abs(f_guess / target - 1) < tolerance:
            return guess, f_guess
        if f_guess < target:
            low, f_low = guess, f_guess
        else:
            high, f_high = guess, f_guess
    raise ValueError(f"vcoarse search on band {band} did not reach {tolerance:.1e}")


def trim_step(f_measured, target, kc):
    """Change of vcoarse that moves the ring from f_measured to target at coarse gain kc."""
    if not kc > 0:
        raise ValueError(f"coarse gain must be positive, not {kc}")
    return (target - f_measured) / kc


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
        raise ValueError(f"ring inside the top still drifts by {drift * 100:.3f}% "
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


def loop_deck(header, netlist, band, vcoarse, vfine, t_ref, t_pfd, t_stop, probes, output,
              max_step=MAX_STEP_S, template=TEMPLATE):
    if not 0 <= band < vco.BANDS:
        raise ValueError(f"band {band} lies outside 0 to {vco.BANDS - 1}")
    fields = {
        "HEADER": os.path.abspath(header),
        "NETLIST": os.path.abspath(netlist),
        "ROOT": ROOT,
        "T_REF": f"{t_ref:.6e}",
        "T_RELEASE": f"{T_RELEASE_S:.6e}",
        "T_RELEASE_END": f"{T_RELEASE_S + EDGE_S:.6e}",
        "T_PFD": f"{t_pfd:.6e}",
        "T_PFD_END": f"{t_pfd + EDGE_S:.6e}",
        "VCOARSE": f"{vcoarse:.6f}",
        "VFINE": f"{vfine:.6f}",
        "PROBES": " ".join(probes),
        "MAX_STEP": f"{max_step:.3e}",
        "T_STOP": f"{t_stop:.9e}",
        "OUTPUT": output,
    }
    fields.update({f"B{bit}": (band >> bit) & 1 for bit in range(5)})
    fields.update({f"P{bit}": ((RATIO - 16) >> bit) & 1 for bit in range(4)})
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


def figures(wave, aligned, t_stop, vdd, kf):
    """Lock figures of a closed-loop record, and the per-cycle lock trace.

    Phase errors count from the reference edge that meets the divider's first edge.
    power_mw is the mean supply power of the whole analog IP, without the logic,
    over the last TAIL_S, and spur_dbc comes from vfine over the same window.
    """
    vmid = vdd / 2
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
    ref_times, errors = measure.phase_errors(t, wave["v(xip.ref)"][keep],
                                             wave["v(xip.div)"][keep], vmid, times=True)
    worst, drift = phase_window(errors)

    tail = t > window
    results = {
        "initial_error_ps": errors[0] * 1e12,
        "phase_error_ps": worst * 1e12,
        "phase_drift_ps": drift * 1e12,
        "power_mw": measure.power_mw(t, wave["i(vdd)"][keep], vdd, window, end),
        "spur_dbc": measure.spur_dbc(t[tail], vfine[tail], F_REF, kf, settle_fraction=0.0),
    }
    lock = {"time_s": ref_times, "phase_error_s": errors,
            "vfine_v": np.interp(ref_times, t, vfine),
            "vcoarse_v": np.interp(ref_times, t, vcoarse)}
    if drift > DRIFT_LIMIT_S:
        raise NotSettled(f"phase error still moves by {drift * 1e12:.2f} ps over the last "
                         f"{WINDOW_CYCLES} cycles, more than {DRIFT_LIMIT_S * 1e12:.0f} ps",
                         results, lock)
    return results, lock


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
    ring frequency, the divider's first counted edge and the reference buffer's delay."""
    output = f"{name}.txt"
    deck = loop_deck(header, netlist, band, vcoarse, vfine, 0.0, 2 * TRIM_STOP_S, TRIM_STOP_S,
                     TRIM_PROBES, output)
    spice.run(deck, workdir, name, expect=[output])
    wave = measure.read_wrdata(os.path.join(workdir, output))
    t, level = wave["time"], vdd / 2

    f_ring, drift = settled_frequency(measure.crossings(t, wave["v(xip.clk)"], level))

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

    window = t > t[-1] - TRIM_WINDOW_S
    return {"f_hz": f_ring, "drift": drift, "first_div": float(counted[0]),
            "ref_delay": float(settled[0] % T_REF), "t_div": t_div,
            "vcmid": float(np.mean(wave["v(xip.vcmid)"][window])),
            "vmid": float(np.mean(wave["v(xip.vmid)"][window])),
            "vfine": float(np.mean(wave["v(xip.vfine)"][window]))}


def closed_run(header, netlist, workdir, band, vcoarse, vfine, trim, settle):
    """Closed loop with the buffered reference edge INITIAL_ERROR_S ahead of the divider's."""
    aligned = trim["first_div"] - INITIAL_ERROR_S
    t_ref = (aligned - trim["ref_delay"]) % T_REF
    t_pfd = aligned - T_REF / 2
    t_stop = trim["first_div"] + settle
    deck = loop_deck(header, netlist, band, vcoarse, vfine, t_ref, t_pfd, t_stop, LOOP_PROBES,
                     "loop.txt")
    started, cpu = time.time(), resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    spice.run(deck, workdir, "loop", timeout_s=5400, expect=["loop.txt"])
    seconds = (time.time() - started, resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - cpu)
    return measure.read_wrdata(os.path.join(workdir, "loop.txt")), aligned, t_stop, seconds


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
    spice.run(blocks.deck("pump", **fields), rundir, "pump",
              expect=["pump_up.dat", "pump_dn.dat"])
    columns = ["i(vfine)", "i(vcoarse)"]
    scale, up = blocks.read_table(os.path.join(rundir, "pump_up.dat"), columns)
    scale_dn, dn = blocks.read_table(os.path.join(rundir, "pump_dn.dat"), columns)
    if not np.array_equal(scale, scale_dn):
        raise ValueError("pump sweeps do not share their scale")
    fine = blocks.pump_current(scale, up[0], dn[0], vfine)
    coarse = blocks.pump_current(scale, up[1], dn[1], vcoarse)

    # Filter and coarse capacitor
    spice.run(blocks.deck("filter", **fields), rundir, "filter",
              expect=["filter_fine.dat", "filter_coarse.dat"])
    impedance = {}
    for node in ("fine", "coarse"):
        f_hz, (real, imag) = blocks.read_table(os.path.join(rundir, f"filter_{node}.dat"),
                                               ["z_real", "z_imag"])
        impedance[node] = (f_hz, real + 1j * imag)
    network = blocks.fit_filter(*impedance["fine"])
    return {"icp_f": 0.5 * sum(fine), "icp_f_mismatch": blocks.mismatch(*fine),
            "icp_c": 0.5 * sum(coarse), "icp_c_mismatch": blocks.mismatch(*coarse),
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


def compare_with_model(header, netlist, workdir, vdd, band, vcoarse, ring, trim, overlap, lock):
    """Model step response from the transistor run's start, and its agreement figures.

    The model starts from vfine as the trim run read it just before the loop would
    close, and takes that level as the divider's own.
    """
    vfine = trim["vfine"]

    tuning = top_tuning(band, ring, vcoarse, trim["f_hz"], vfine)

    blocks = block_params(header, netlist, workdir, vdd, vcoarse, vfine)
    params = model.Params(ratio=RATIO, kf=tuning.kf(band, vcoarse), kc=tuning.kc(band, vcoarse),
                          vmid=vfine, vcmid=trim["vcmid"], t_div=trim["t_div"],
                          t_overlap=overlap, v_min=0.0, v_max=vdd, **blocks)
    with open(os.path.join(workdir, "params.json"), "w") as handle:
        json.dump({"params": params.to_dict(), "tuning": tuning.to_dict()}, handle, indent=1)

    errors = lock["phase_error_s"]
    response = model.step_response(params, tuning, band, vcoarse, vfine, errors[0], len(errors))
    agreement = model.agreement(response, errors, errors[0])
    figures = {"model_error_pct": agreement["model_error_pct"],
               "settle_diff_pct": agreement["settle_diff_pct"],
               "icp_f_ua": params.icp_f * 1e6, "icp_c_ua": params.icp_c * 1e6,
               "c1_pf": params.c1 * 1e12, "rd_kohm": params.rd * 1e-3,
               "t_div_ps": params.t_div * 1e12, "overlap_ps": params.t_overlap * 1e12}
    return {"figures": figures, "errors": response}


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    started = time.time()
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    workdir = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    vmid = vdd / 2

    # Preset from the ring alone
    ring_dir = os.path.join(workdir, "ring")

    def frequency_at(band, vcoarse, vfine=vmid):
        return vco.ring_frequency(header, netlist, ring_dir, band, vcoarse, vfine, vmid)

    band = choose_band(frequency_at, TARGET_HZ, vco.VCOARSE_MID)
    vcoarse, f_ring = solve_vcoarse(frequency_at, band, TARGET_HZ, vco.VCOARSE_LOW,
                                    vco.VCOARSE_HIGH)

    # Ring gains at the preset
    f_coarse = [frequency_at(band, vcoarse + sign * COARSE_STEP_V) for sign in (-1, 1)]
    f_fine = [frequency_at(band, vcoarse, vmid + sign * FINE_STEP_V) for sign in (-1, 1)]
    kc = (f_coarse[1] - f_coarse[0]) / (2 * COARSE_STEP_V)
    kf = (f_fine[1] - f_fine[0]) / (2 * FINE_STEP_V)
    ring = {"vcoarse": vcoarse, "f_hz": f_ring, "f_coarse": f_coarse, "kf": kf}
    print(f"ring_vcoarse_v = {vcoarse:.5f}")
    print(f"ring_f_ghz = {f_ring / 1e9:.5f}")
    print(f"kc_ghz_per_v = {kc / 1e9:.4f}")
    print(f"kf_ghz_per_v = {kf / 1e9:.4f}")

    # Trim on the analog top
    # vfine starts at vmid in every run of the top. It dips by a millivolt or two as
    # the supply ramps, and the closed loop starts from the same dip.
    def run_top(run, vcoarse):
        return trim_run(header, netlist, workdir, f"trim{run}", band, vcoarse, vmid, vdd)

    vcoarse, trim, runs = trim_preset(run_top, vcoarse, kc)
    print(f"preset_band = {band}")
    print(f"preset_vcoarse_v = {vcoarse:.5f}")
    print(f"preset_f_ghz = {trim['f_hz'] / 1e9:.5f}")
    print(f"top_vfine_v = {trim['vfine']:.5f}")
    print(f"top_vmid_v = {trim['vmid']:.5f}")
    print(f"trim_runs = {runs}")

    # Closed loop
    settle = SETTLE_S.get(os.environ.get("SIGNOFF_CORNER", ""), max(SETTLE_S.values()))
    wave, aligned, t_stop, loop_seconds = closed_run(header, netlist, workdir, band, vcoarse,
                                                     vmid, trim, settle)
    settled = True
    try:
        results, lock = figures(wave, aligned, t_stop, vdd, kf)
    except NotSettled as error:
        results, lock, settled = error.results, error.lock, str(error)
    for name, value in results.items():
        print(f"{name} = {value:.4f}")
    print(f"loop_run_s = {loop_seconds[0]:.0f}")
    print(f"loop_cpu_s = {loop_seconds[1]:.0f}")
    print(f"loop_stop_ns = {(t_stop - aligned) * 1e9:.1f}")
    write_lock(os.path.join(workdir, "lock.csv"), lock)

    # Model on the same step
    overlap = lock_overlap(wave, lock["time_s"], vdd)
    comparison = compare_with_model(header, netlist, workdir, vdd, band, vcoarse, ring, trim,
                               overlap, lock)
    for name, value in comparison["figures"].items():
        print(f"{name} = {value:.4f}")
    lock["model_error_s"] = comparison["errors"]
    write_lock(os.path.join(workdir, "lock.csv"), lock)
    print(f"bench_s = {time.time() - started:.0f}")
    if settled is not True:
        raise ValueError(settled)
