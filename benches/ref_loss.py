#!/usr/bin/env python3
# ==============================================================================
# ref_loss.py : whole transistor loop through a reference loss
# ==============================================================================

import os
import sys
import time

import numpy as np

sys.path.insert(0, os.getcwd())

from ermis import loop, measure, sequence, spice  # noqa: E402

TEMPLATE = os.path.join(loop.ROOT, "benches", "ref_loss.sp")
OUTPUT   = "ref_loss.txt"
T_REF    = loop.T_REF

# Reference gap, in reference cycles from the first compared edge (cycle 0). The
# logic's lock flag rose at cycle 37 to 39 in the loop bench's runs, so the stop
# at cycle 60 leaves it more than 20 cycles high. The run goes on for the
# relock row's 1 us after the return and HOLD_CYCLES more, so that a phase error
# that comes within 10 ps late in that microsecond is seen to stay there.
STOP_CYCLE  = 60
GAP_CYCLES  = 50
RELOCK_S    = 1e-6
HOLD_CYCLES = 20
GATE_AT_S   = 3e-9          # the middle of the reference's low half
GATE_EDGE_S = 100e-12
RUN_LIMIT_S = 6 * 3600

# The pumps must stop within six reference periods of the first missing edge
# (the monitor's three quiet divider periods and its pipeline), and vcoarse may
# move by HELD_V at most from HELD_AFTER_S after they stop to the return.
DETECT_S     = 6 * T_REF
HELD_V       = 2e-3
HELD_AFTER_S = 2e-9
SETTLED_S    = 10e-12
RELEASE_MAX  = 7

PROBES = loop.WHOLE_PROBES + ("v(pump_en)", "v(coarse_en)")
DIVIDER_PERIODS = 10


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def gate_source(t_ref, first_missing, gap_cycles, period=T_REF):
    """PWL card of the reference gate. It closes in the low half before the source's
    edge first_missing (edge 0 at t_ref) and opens gap_cycles periods later."""
    if first_missing < 1 or gap_cycles < 1:
        raise ValueError(f"gap from edge {first_missing} for {gap_cycles} cycles")
    close = t_ref + (first_missing - 1) * period + GATE_AT_S
    reopen = close + gap_cycles * period
    return (f"Vref_gate  ref_gate   0  pwl(0 1 {close:.6e} 1 {close + GATE_EDGE_S:.6e} 0 "
            f"{reopen:.6e} 0 {reopen + GATE_EDGE_S:.6e} 1)")


def gapped_run(header, netlist, workdir, band, vcoarse, vfine, trim, vdd):
    """Closed loop from the preset, started as the loop bench starts its whole loop,
    with the reference stopped at STOP_CYCLE for GAP_CYCLES cycles."""
    pull_in = loop.T_RELEASE_S - loop.RELEASE_DELAY_S - loop.BRIDGE_IN_S
    aligned = pull_in + T_REF
    t_ref = pull_in - trim["ref_delay"]
    t_stop = aligned + (STOP_CYCLE + GAP_CYCLES) * T_REF + RELOCK_S + (HOLD_CYCLES + 0.5) * T_REF
    loop.compile_logic(workdir, band, pull_in - loop.HANDOVER_S, ref_pull_in=True)
    controls = "\n".join([loop.logic_controls(vdd, loop.WHOLE_DRIVEN), "",
                          gate_source(t_ref, STOP_CYCLE + 1, GAP_CYCLES)])
    deck = loop.loop_deck(header, netlist, band, vcoarse, vfine, t_ref, 0.0, t_stop, PROBES,
                          OUTPUT, template=TEMPLATE, controls=controls)
    started, cpu = time.time(), loop.cpu_seconds()
    spice.run(deck, workdir, "ref_loss", timeout_s=RUN_LIMIT_S, expect=[OUTPUT])
    seconds = (time.time() - started, loop.cpu_seconds() - cpu)
    wave = measure.read_wrdata(os.path.join(workdir, OUTPUT))
    if wave["time"][-1] < t_stop - 1e-12:
        raise ValueError(f"run stopped at {wave['time'][-1] * 1e9:.3f} ns of {t_stop * 1e9:.3f} ns")
    return wave, aligned, seconds


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def reference_gap(edges, period=T_REF):
    """The one gap in a record of reference edges: the time at which the first missing
    edge was due, the first edge after the gap, and the number of edges missing."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or len(edges) < 3:
        raise ValueError(f"{len(edges)} reference edges, too few to hold a gap")
    spacing = np.diff(edges)
    gaps = np.nonzero(spacing > 1.5 * period)[0]
    if len(gaps) != 1:
        raise ValueError(f"{len(gaps)} gaps in the reference, not one")
    index = int(gaps[0])
    if index == 0:
        raise ValueError("reference starts with its gap")
    before = edges[index]
    step = float(np.median(spacing[:index]))
    missing = int(round(spacing[index] / step)) - 1
    return before + step, float(edges[index + 1]), missing


def first_edge(t, level, after, edge, before=np.inf):
    """Time of the first rise or fall of a logic level after a time and before another."""
    times = measure.crossings(t, np.where(level, 1.0, 0.0), 0.5, edge)
    times = times[(times > after) & (times < before)]
    if len(times) == 0:
        return None
    return float(times[0])


def logic_bits(wave, vdd, names):
    return {name: loop.logic_level(wave["time"], wave[f"v({name})"], vdd) for name in names}


def ring_frequency(div_edges, before, periods=DIVIDER_PERIODS, ratio=loop.RATIO):
    """Ring frequency from the mean of the last divider periods that end before a time."""
    div_edges = np.asarray(div_edges, dtype=float)
    edges = div_edges[div_edges < before]
    if len(edges) < periods + 1:
        raise ValueError(f"{len(edges)} divider edges before {before * 1e9:.3f} ns, need "
                         f"{periods + 1}")
    return ratio * periods / (edges[-1] - edges[-periods - 1])


def loss_figures(wave, vdd, gap_cycles=GAP_CYCLES):
    """Figures of the loss and the return, and the reasons that the run fails."""
    t = wave["time"]
    level = vdd / 2
    ref_edges = measure.crossings(t, wave["v(xip.ref)"], level)
    div_edges = measure.crossings(t, wave["v(xip.div)"], level)
    due, back, missing = reference_gap(ref_edges)
    if missing != gap_cycles:
        raise ValueError(f"{missing} reference edges missing, not {gap_cycles}")
    bits = logic_bits(wave, vdd, ("lock", "pfd_en", "pump_en", "coarse_en", "div_rst", "gear"))

    def at(name, moment):
        return float(np.interp(moment, t, wave[f"v(xip.{name})"]))

    failures = []
    figures = {"lock_at_stop": int(bits["lock"][np.searchsorted(t, due) - 1])}
    if not figures["lock_at_stop"]:
        failures.append("lock flag low when the reference stopped")

    # Pumps off and lock dropped while the reference is missing
    offs = {name: first_edge(t, bits[name], due, "fall", back)
            for name in ("pfd_en", "pump_en", "coarse_en", "lock")}
    late = [name for name, moment in offs.items() if moment is None]
    if late:
        raise ValueError(f"{', '.join(late)} did not fall while the reference was missing")
    off = max(offs[name] for name in ("pfd_en", "pump_en", "coarse_en"))
    figures["pumps_off_ns"] = (off - due) * 1e9
    figures["lock_off_ns"] = (offs["lock"] - due) * 1e9
    if off - due > DETECT_S:
        failures.append(f"pumps stopped {(off - due) * 1e9:.1f} ns after the first missing edge, "
                        f"more than {DETECT_S * 1e9:.0f} ns")

    # vcoarse held
    window = (t > off + HELD_AFTER_S) & (t < back)
    if not np.any(window):
        raise ValueError("no record between the pumps' stop and the return")
    held_from = at("vcoarse", off + HELD_AFTER_S)
    figures.update({
        "vcoarse_stop_v": at("vcoarse", due), "vcoarse_off_v": at("vcoarse", off),
        "vcoarse_return_v": at("vcoarse", back),
        "vcoarse_drop_mv": (at("vcoarse", due) - at("vcoarse", off)) * 1e3,
        "vcoarse_held_mv": float(np.max(np.abs(wave["v(xip.vcoarse)"][window] - held_from))) * 1e3,
        "vfine_stop_v": at("vfine", due), "vfine_off_v": at("vfine", off),
        "vfine_return_v": at("vfine", back),
        "f_stop_ghz": ring_frequency(div_edges, due) / 1e9,
        "f_return_ghz": ring_frequency(div_edges, back) / 1e9,
    })
    figures["f_return_error_pct"] = (figures["f_return_ghz"] * 1e9 / loop.TARGET_HZ - 1) * 100
    if figures["vcoarse_held_mv"] > HELD_V * 1e3:
        failures.append(f"vcoarse moved {figures['vcoarse_held_mv']:.2f} mV with the pumps stopped")

    # Release of the divider and the PFD on one edge after the return
    held = first_edge(t, bits["div_rst"], due, "rise")
    release = first_edge(t, bits["div_rst"], back, "fall")
    pfd_on = first_edge(t, bits["pfd_en"], off, "rise")
    if held is None or release is None or pfd_on is None:
        raise ValueError("the divider was not held and released after the return, or the PFD "
                         "never came back")
    early = [name for name in ("pfd_en", "pump_en", "coarse_en")
             if first_edge(t, bits[name], off, "rise", back) is not None]
    if early or held < back:
        failures.append(f"{', '.join(early) or 'the divider hold'} moved before the reference "
                        f"returned")
    if abs(release - pfd_on) > T_REF / 4:
        failures.append(f"divider released {(release - pfd_on) * 1e12:+.0f} ps from the PFD's "
                        f"enable, not on one edge")
    figures["release_cycles"] = int(np.count_nonzero((ref_edges >= back - T_REF / 4)
                                                      & (ref_edges < release)))
    if figures["release_cycles"] > RELEASE_MAX:
        failures.append(f"released {figures['release_cycles']} cycles after the return")
    gear_on = first_edge(t, bits["gear"], back, "rise")
    figures["gear_at_release"] = int(gear_on is not None and abs(gear_on - pfd_on) < T_REF / 4)

    # Relock: the lock flag, and the phase error within 10 ps
    relock = first_edge(t, bits["lock"], back, "rise")
    if relock is None:
        failures.append(f"lock flag not back within {(t[-1] - back) * 1e9:.0f} ns of the return")
    else:
        figures["relock_flag_ns"] = (relock - back) * 1e9
        figures["lock_falls_after"] = len(measure.crossings(
            t[t > relock], np.where(bits["lock"][t > relock], 1.0, 0.0), 0.5, "fall"))
        if figures["relock_flag_ns"] > RELOCK_S * 1e9:
            failures.append(f"lock flag back {figures['relock_flag_ns']:.0f} ns after the return")
        if figures["lock_falls_after"]:
            failures.append(f"lock flag fell {figures['lock_falls_after']} times after it came back")

    keep = t > release - T_REF / 4
    compared, errors = measure.phase_errors(t[keep], wave["v(xip.ref)"][keep],
                                            wave["v(xip.div)"][keep], level, times=True)
    loop.paired_to_end(compared, t[-1])
    figures["first_error_ps"] = errors[0] * 1e12
    try:
        settled = sequence.relock_time(list(errors), 0, SETTLED_S, HOLD_CYCLES)
        figures["relock_phase_ns"] = (compared[0] - back + settled) * 1e9
        if figures["relock_phase_ns"] > RELOCK_S * 1e9:
            failures.append(f"phase error within 10 ps {figures['relock_phase_ns']:.0f} ns after "
                            f"the return")
    except ValueError as error:
        failures.append(f"after the return: {error}")
    return figures, failures


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    started, cpu_start = time.time(), loop.cpu_seconds()
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    workdir = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    vmid = vdd / 2

    # Preset and trim, as in the loop bench
    band, ring = loop.fit_preset(header, netlist, workdir, vmid)

    def run_top(run, vcoarse):
        return loop.trim_run(header, netlist, workdir, f"trim{run}", band, vcoarse, vmid, vdd)

    vcoarse, trim, runs = loop.trim_preset(run_top, ring["vcoarse"], ring["kc"])
    print(f"preset_band = {band}")
    print(f"preset_vcoarse_v = {vcoarse:.5f}")
    print(f"preset_f_ghz = {trim['f_hz'] / 1e9:.5f}")
    print(f"trim_runs = {runs}")
    print(f"preset_cpu_s = {loop.cpu_seconds() - cpu_start:.0f}")

    # Closed loop through the loss
    wave, aligned, seconds = gapped_run(header, netlist, workdir, band, vcoarse, vmid, trim, vdd)
    print(f"loop_run_s = {seconds[0]:.0f}")
    print(f"loop_cpu_s = {seconds[1]:.0f}")
    before = {name: values[wave["time"] < aligned + (STOP_CYCLE - 0.25) * T_REF]
              for name, values in wave.items()}
    release = loop.release_edge(before, vdd, pull_in_edges=1)
    ref_times, _ = loop.step_errors(before, release["aligned_s"], vdd)
    first = loop.lock_cycle(ref_times, before["time"], before["v(lock)"], vdd)
    print(f"lock_cycle = {first['lock_cycle']}")
    print(f"lock_falls_before = {first['lock_falls']}")
    print(f"stop_cycle = {STOP_CYCLE}")
    print(f"gap_cycles = {GAP_CYCLES}")

    figures, failures = loss_figures(wave, vdd)
    if first["lock_falls"]:
        failures.append(f"lock flag fell {first['lock_falls']} times before the reference stopped")
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    print(f"bench_s = {time.time() - started:.0f}")
    spice.print_cpu()
    if failures:
        raise ValueError("; ".join(failures))


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, ValueError, KeyError) as error:
        sys.exit(f"ref_loss: {error}")
