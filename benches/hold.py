#!/usr/bin/env python3
# ==============================================================================
# hold.py : wake from standby on the transistor top
# ==============================================================================

import os
import resource
import sys
import time

sys.path.insert(0, os.getcwd())

from ermis import measure, spice, vco, wake  # noqa: E402

# The whole analog top wakes from standby with vcoarse and vfine held, and the RTL
# acts through d_cosim in Icarus. Its harness (benches/hold_logic.sv) takes the
# logic from reset to a valid standby on a fast clock of its own in the first
# 90 ps, with a forced band, while it holds every analog control at its standby
# level. It then hands ref_clk, div_clk and slip over to the analog top and drops
# the standby request, so the wake runs on the buffered reference alone. The held
# band and vcoarse come from short ring runs at the corner, and vfine is held at
# vmid.


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def note(text):
    print(f"note: {text}", file=sys.stderr)


def main():
    started, cpu_start = time.time(), cpu_seconds()
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    workdir = os.path.abspath(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vmid = vdd / 2

    # Held point
    ring_dir = os.path.join(workdir, "ring")
    stop_ns = round((vco.STARTUP_S * vco.settle_scale(header) + wake.SEARCH_WINDOW) * 1e9, 3)

    def frequency_at(band, vcoarse):
        f_hz = vco.ring_frequency(header, netlist, ring_dir, band, vcoarse, vmid, vmid,
                                  stop_ns, wake.SEARCH_STEP_PS)
        print(f"ring band {band:2d} at {vcoarse:.4f} V: {f_hz / 1e9:.5f} GHz", file=sys.stderr)
        return f_hz

    held = wake.held_point(frequency_at, wake.TARGET_HZ, vco.VCOARSE_MID)
    print(f"held_band = {held['band']}")
    print(f"held_vcoarse_v = {held['vcoarse']:.5f}")
    print(f"held_vfine_v = {vmid:.5f}")
    print(f"search_runs = {len(held['points'])}")
    print(f"search_cpu_s = {cpu_seconds() - cpu_start:.0f}")

    # Wake run
    image = wake.build_harness(workdir, held["band"])
    output = "wake.txt"
    deck = wake.wake_deck(header, netlist, image, held["vcoarse"], vmid, vdd, output)
    wake_cpu = cpu_seconds()
    aborted = None
    try:
        spice.run(deck, workdir, "wake", timeout_s=3600, expect=[output])
    except spice.SpiceError as error:
        # A run that stopped early still leaves its record, which is read for the
        # figures that it holds, and the bench fails either way.
        if not os.path.isfile(os.path.join(workdir, output)):
            raise
        aborted = str(error)
    print(f"wake_cpu_s = {cpu_seconds() - wake_cpu:.0f}")
    wave = measure.read_wrdata(os.path.join(workdir, output))
    print(f"record_ns = {wave['time'][-1] * 1e9:.3f}")

    failure = None
    try:
        found = wake.figures(wave, vdd)
    except ValueError as error:
        failure, found = error.args[0], error.args[1] if len(error.args) > 1 else {}
    if aborted:
        failure = f"{aborted}; {failure}" if failure else aborted
    for name, value in found.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"bench_s = {time.time() - started:.0f}")
    print(f"bench_cpu_s = {cpu_seconds() - cpu_start:.0f}")
    note("wake_frequency_error_pct is the ring in the top at the held band, vcoarse and "
         "vfine, read over the 8 ns before the release; first_error_ps is the divider's "
         "first edge less the first reference edge after the release, and "
         "first_correction_mv is vfine's move across that pair's pump pulses; pfd_start_ns "
         "runs from the release edge to the first PFD pulse, and expected_sign is the "
         "sign of first_error_ps, which correction_sign must match")
    if failure:
        raise ValueError(failure)


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, ValueError, KeyError, OSError) as error:
        sys.exit(f"hold: {error}")
