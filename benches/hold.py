#!/usr/bin/env python3
# ==============================================================================
# hold.py : standby entry, hold and wake on the transistor top
# ==============================================================================

import os
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.getcwd())

from ermis import measure, spice, vco, wake  # noqa: E402

# The whole analog top runs from lock through the logic's standby entry, a 10 us
# standby with the reference running and the wake, with the RTL acting through
# d_cosim in Icarus (benches/hold_logic.sv). The band that the search gives N = 28
# and its coarse gain come from short ring runs at the corner. Those set the
# locked range of vcoarse, and the run is made once at each end of it. The wake
# rows are read at 125 C, so at any other temperature the bench runs one end with
# a short standby for its power alone. The standby's large steps still stop the
# transient (failure note 33.2), so the bench fails there for now.

WAKE_TEMP = 125.0
POWER_HOLD_CYCLES = 400


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def note(text):
    print(f"note: {text}", file=sys.stderr)


def show(name, value):
    print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


def run_end(header, netlist, workdir, vdd, vmid, end, full, hold_cycles):
    """One end's run: its harness, deck and figures. A failure comes back as text with
    the figures found before it."""
    folder = os.path.join(workdir, end["name"])
    os.makedirs(folder, exist_ok=True)
    image = wake.build_harness(folder, end["band"], end["ref_period"], ratio=end["ratio"],
                               hold_cycles=hold_cycles)
    wake_edges = (wake.WAKE_EDGES + wake.AFTER_EDGES) if full else wake.SHORT_EDGES
    if hold_cycles < wake.HOLD_CYCLES:
        wake_edges = 1
    t_stop = wake.request_time(end["ref_period"], end["f_hz"], end["ratio"], hold_cycles)
    t_stop += (wake_edges + wake.STOP_MARGIN_EDGES) * end["ref_period"]
    deck = wake.hold_deck(header, netlist, image, end["vcoarse"], vmid, vdd, end["ref_period"],
                          "hold.txt", t_stop, wake_edges=wake_edges, hold_cycles=hold_cycles)
    started = cpu_seconds()
    failure = None
    try:
        spice.run(deck, folder, "hold", timeout_s=None, expect=["hold.txt"],
                  pauses=wake.PAUSES)
    except spice.SpiceError as error:
        return {}, str(error)
    wave = measure.read_wrdata(os.path.join(folder, "hold.txt"))
    mode = "full" if full else ("power" if hold_cycles < wake.HOLD_CYCLES else "short")
    try:
        found = wake.figures(wave, vdd, mode=mode)
    except ValueError as error:
        failure, found = error.args[0], error.args[1] if len(error.args) > 1 else {}
    found["record_ns"] = float(wave["time"][-1]) * 1e9
    found["run_cpu_s"] = cpu_seconds() - started
    return found, failure


def main():
    started, cpu_start = time.time(), cpu_seconds()
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    workdir = os.path.abspath(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    vmid = vdd / 2
    wake_rows = abs(temp - WAKE_TEMP) < 0.5

    # Held band and the locked range
    ring_dir = os.path.join(workdir, "ring")
    stop_ns = round((vco.STARTUP_S * vco.settle_scale(header) + wake.SEARCH_WINDOW) * 1e9, 3)

    def frequency_at(band, vcoarse):
        f_hz = vco.ring_frequency(header, netlist, ring_dir, band, vcoarse, vmid, vmid,
                                  stop_ns, wake.SEARCH_STEP_PS)
        print(f"ring band {band:2d} at {vcoarse:.4f} V: {f_hz / 1e9:.5f} GHz", file=sys.stderr)
        return f_hz

    held = wake.held_point(frequency_at, wake.TARGET_HZ, vco.VCOARSE_MID)
    ends = wake.locked_ends(held, frequency_at, vco.VCOARSE_MID)
    show("held_band", held["band"])
    show("held_vcoarse_v", held["vcoarse"])
    show("coarse_share_per_v", ends["share"])
    show("band_step_pct", ends["step"] * 100)
    show("locked_low_v", ends["range"][0])
    show("locked_high_v", ends["range"][1])
    for end in ends["ends"]:
        for key in ("band", "ratio", "vcoarse", "f_hz", "ref_period"):
            value = end[key]
            name = {"vcoarse": "vcoarse_v", "f_hz": "f_ghz", "ref_period": "ref_period_ns"}.get(
                key, key)
            scale = {"f_hz": 1e-9, "ref_period": 1e9}.get(key, 1)
            show(f"{end['name']}_{name}", value * scale if scale != 1 else value)
    show("search_runs", len(held["points"]) + ends["runs"])
    show("search_cpu_s", cpu_seconds() - cpu_start)

    # Hold runs, the two ends at once, the full wake at the end whose reference
    # period lies nearest 4 ns
    failures = []
    if wake_rows:
        full = min(ends["ends"], key=lambda end: abs(end["ref_period"] - wake.T_REF))["name"]
        jobs = [(end, end["name"] == full, wake.HOLD_CYCLES) for end in ends["ends"]]
    else:
        full = None
        jobs = [(ends["ends"][0], False, POWER_HOLD_CYCLES)]
    with ThreadPoolExecutor(len(jobs)) as pool:
        results = list(pool.map(lambda job: run_end(header, netlist, workdir, vdd, vmid, *job),
                                jobs))

    errors = {}
    for (end, _, _), (found, failure) in zip(jobs, results):
        for name, value in found.items():
            show(f"{end['name']}_{name}", value)
        if failure:
            failures.append(f"{end['name']}: {failure}")
        elif "wake_error_pct" in found:
            errors[end["name"]] = found["wake_error_pct"]
    if wake_rows and len(errors) == len(jobs):
        worst, error = wake.worst_error(errors)
        show("wake_error_pct", error)
        show("wake_worst_end", worst)
        chosen = dict(zip([end["name"] for end, _, _ in jobs], [found for found, _ in results]))
        for name in ("release_cycles", "pfd_start_ns", "first_error_ps", "first_correction_mv",
                     "correction_agrees"):
            if name in chosen[full]:
                show(name, chosen[full][name])
    power = results[0][0].get("standby_uw")
    if power is not None:
        show("standby_uw", power)
    show("bench_s", time.time() - started)
    show("bench_cpu_s", cpu_seconds() - cpu_start)

    if wake_rows:
        note("wake_error_pct is the ring's frequency after the wake, read over the 8 ns "
             "before the divider's release, against its frequency over the 8 ns before the "
             "output gate closes, at each end of the locked range of vcoarse, and the row "
             "takes the one of larger magnitude; the release, PFD and correction figures "
             f"come from the {full} end, whose run goes on to the first pair")
    else:
        note(f"at {temp:g} C no wake row is read, so one end runs {POWER_HOLD_CYCLES} "
             "reference cycles of standby for its power alone")
    note("standby_uw is the supply power of the whole analog top, reference buffer "
         "included, over whole reference cycles from 1 us after the bias turns off to the "
         "wake; the logic is RTL and is not in it")
    if failures:
        raise ValueError("; ".join(failures))


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, ValueError, KeyError, OSError) as error:
        sys.exit(f"hold: {error}")
