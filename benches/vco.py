#!/usr/bin/env python3
# ==============================================================================
# vco.py : ring band table and tuning gains
# ==============================================================================

import csv
import os
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from ermis import spice, vco  # noqa: E402

# Fine gain on bands 0, 15 and 31 at both ends and the middle of the coarse range
FINE_POINTS = tuple((band, vcoarse) for band in (0, 15, 31)
                    for vcoarse in (vco.VCOARSE_LOW, vco.VCOARSE_MID, vco.VCOARSE_HIGH))
WORKERS = 2


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ValueError(f"{missing[0]} is not set")
    return [os.environ[name] for name in names[:3]] + [float(os.environ["SIGNOFF_VDD"])]


def sweep(header, netlist, workdir, vdd, groups):
    """Run groups of (band, vcoarse, vfine) points in order.

    Every point of a group shares one run length, sized from the group before it, so that
    the two runs of a fine-gain pair carry the same numerical error.
    """
    vmid = vdd / 2
    rows = []
    f_previous = None
    for group in groups:
        tstop_ns, step_ps = vco.run_length(f_previous)
        try:
            found = [vco.ring_run(header, netlist, workdir, band, vcoarse, vfine, vmid,
                                  tstop_ns, step_ps, vdd)[0] for band, vcoarse, vfine in group]
        except vco.TooShort:
            tstop_ns, step_ps = vco.run_length(vco.F_SLOWEST)
            found = [vco.ring_run(header, netlist, workdir, band, vcoarse, vfine, vmid,
                                  tstop_ns, step_ps, vdd)[0] for band, vcoarse, vfine in group]
        rows += [point + (f_hz,) for point, f_hz in zip(group, found)]
        f_previous = min(found)
    return rows


def main():
    header, netlist, outdir, vdd = environment()
    vmid = vdd / 2

    # Band table and fine gain, one ordered list a worker
    lists = [
        [[(band, vco.VCOARSE_LOW, vmid)] for band in range(vco.BANDS)],
        [[(band, vco.VCOARSE_HIGH, vmid)] for band in range(vco.BANDS)],
        [[(band, vcoarse, vmid + vco.FINE_STEP), (band, vcoarse, vmid - vco.FINE_STEP)]
         for band, vcoarse in FINE_POINTS],
    ]
    folders = [os.path.join(outdir, name) for name in ("low", "high", "fine")]
    with ThreadPoolExecutor(WORKERS) as pool:
        jobs = [pool.submit(sweep, header, netlist, folder, vdd, groups)
                for folder, groups in zip(folders, lists)]
        results = [job.result() for job in jobs]
    rows = [row for result in results for row in result]

    with open(os.path.join(outdir, "vco_table.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vcoarse", "vfine", "f_hz"])
        writer.writerows(rows)

    figures = vco.figures(rows, vmid)
    for name in vco.FIGURES:
        print(f"{name} = {figures[name]:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError, spice.SpiceError) as error:
        print(f"vco: {error}", file=sys.stderr)
        sys.exit(1)
