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

from ermis import measure, parked, spice, standby, vco, wake  # noqa: E402

# The 10 us standby does not run in one transient, because ngspice stops on the
# reference buffer's input once the steps grow (failure note 33.2), so each end of
# the locked range runs in four parts. The whole top with the RTL through d_cosim
# runs from lock through the logic's own entry until the bias is off. The top alone
# then holds for 10 us from the node voltages where that run ended, with every
# control a fixed source at its standby level and the reference input at 0 V, which
# converges at large steps. The logic holds its outputs constant in standby, so the
# fixed sources are exact there. A run of a few reference cycles with real edges
# through 50 ohm gives the reference's change of the held nodes per cycle and its
# supply power, which are scaled to the 10 us and added. The parked logic then
# wakes the top from the held nodes after the standby, and the ring's frequency
# before the release is read against its frequency before entry. The wake rows are
# read at 125 C, so at any other temperature one end runs without the wake for its
# power alone.

WAKE_TEMP = 125.0


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def note(text):
    print(f"note: {text}", file=sys.stderr)


def show(name, value):
    print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


def entry_run(header, netlist, folder, vdd, vmid, end):
    image = wake.build_harness(folder, end["band"], end["ref_period"], ratio=end["ratio"])
    t_stop = wake.request_time(end["ref_period"], end["f_hz"], end["ratio"])
    probes = wake.PROBES + wake.ENTRY_NODES[2:]
    deck = wake.hold_deck(header, netlist, image, end["vcoarse"], vmid, vdd, end["ref_period"],
                          "entry.txt", t_stop, probes=probes, entry_only=True)
    spice.run(deck, folder, "entry", timeout_s=None, expect=["entry.txt"], pauses=2)
    wave = measure.read_wrdata(os.path.join(folder, "entry.txt"))
    return wake.figures(wave, vdd, mode="entry")


def run_end(header, netlist, workdir, vdd, vmid, end, wake_mode, with_ref):
    """One end's four parts. A failure comes back as text with the figures found
    before it."""
    folder = os.path.join(workdir, end["name"])
    os.makedirs(folder, exist_ok=True)
    found = {}
    try:
        # Lock and entry
        try:
            found.update(entry_run(header, netlist, folder, vdd, vmid, end))
        except ValueError as error:
            found.update(error.args[1] if len(error.args) > 1 else {})
            raise ValueError(error.args[0]) from None
        held = {"xip.vcoarse": found["end_xip_vcoarse_v"], "xip.vfine": found["end_xip_vfine_v"],
                "xip.xfilter.zero": found["end_xip_xfilter_zero_v"]}
        code = end["ratio"] - wake.RATIOS[0]

        # Static standby
        quiet = standby.run_standby(header, netlist, folder, "static", end["band"], code, held,
                                    vdd)
        static = standby.static_figures(quiet, vdd)
        found.update({f"static_{name}": value for name, value in static.items()})

        # Reference in standby
        if with_ref:
            running = standby.run_standby(header, netlist, folder, "running", end["band"], code,
                                          held, vdd, ref_period=end["ref_period"])
            kicks = standby.running_figures(running, quiet, vdd, vdd / 2)
            found.update({f"ref_{name}": value for name, value in kicks.items()})
            found.update(standby.standby_totals(static, kicks, end["ref_period"]))

        # Wake from the held nodes
        if wake_mode:
            vcoarse = held["xip.vcoarse"] + found["vcoarse_total_droop_mv"] * 1e-3
            vfine = held["xip.vfine"] + found["vfine_total_droop_mv"] * 1e-3
            zero = held["xip.xfilter.zero"] + found["vfine_total_droop_mv"] * 1e-3
            image = parked.build_harness(folder, end["band"])
            short = wake_mode == "short"
            t_stop = parked.stop_time(parked.SHORT_EDGES, 0) if short else None
            deck = parked.wake_deck(header, netlist, image, vcoarse, vfine, vdd, "wake.txt",
                                    t_stop=t_stop, zero=zero)
            spice.run(deck, folder, "wake", timeout_s=None, expect=["wake.txt"])
            wave = measure.read_wrdata(os.path.join(folder, "wake.txt"))
            try:
                found.update(parked.figures(wave, vdd, short=short))
            except ValueError as error:
                found.update(error.args[1] if len(error.args) > 1 else {})
                raise ValueError(error.args[0]) from None
            found["wake_error_pct"] = wake.wake_error(found["entry_f_ghz"] * 1e9,
                                                      found["wake_f_ghz"] * 1e9)
    except (spice.SpiceError, ValueError, KeyError) as error:
        return found, str(error)
    return found, None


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

    # Hold runs, the two ends at once. The full wake goes to the end whose ratio is
    # the parked logic's own, since its divider keeps that ratio.
    failures = []
    if wake_rows:
        full = min(ends["ends"], key=lambda end: (end["ratio"] != parked.RATIO,
                                                  abs(end["ref_period"] - wake.T_REF)))["name"]
        jobs = [(end, "full" if end["name"] == full else "short", True) for end in ends["ends"]]
    else:
        full = None
        jobs = [(ends["ends"][0], None, True)]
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
    if wake_rows:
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
             "takes the one of larger magnitude; the wake starts from the held nodes at the "
             "end of entry moved by the standby's droop, and the release, PFD and "
             f"correction figures come from the {full} end, whose run goes on to the first "
             "pair")
    else:
        note(f"at {temp:g} C no wake row is read, so one end runs entry and standby for "
             "its power alone")
    note("droop is the static standby's 10 us move of each held node plus the reference's "
         "move per cycle, taken over whole cycles against the static run, times the cycles "
         "in 10 us; the filter's zero node is moved with vfine")
    note("standby_uw is the supply power of the whole analog top in static standby from "
         "1 us to 10 us, plus the reference buffer's share over whole reference cycles; the "
         "logic is RTL and is not in it")
    if failures:
        raise ValueError("; ".join(failures))


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, ValueError, KeyError, OSError) as error:
        sys.exit(f"hold: {error}")
