#!/usr/bin/env python3
# ==============================================================================
# vco.py : ring band table and tuning gains
# ==============================================================================

import csv
import os
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from ermis import spice, vco  # noqa: E402

FINE_BANDS  = (0, 31)
FINE_COARSE = (vco.VCOARSE_MID, vco.VCOARSE_HIGH)
WORKERS     = 2
CELLS       = ("ring_stage", "ring_tune", "ring_buf", "div_in", "tspc_div23", "outbuf")

# Guesses that size the first timing windows. Band 0 at the low end of the coarse range
# runs at about F_FIRST over the square of the corner's capacitor scale. A wrong guess
# costs one more run.
F_FIRST     = 9.0e9
BAND_STEP   = 0.91
COARSE_SPAN = 1.45

# The ends of bands 0 and 1 run first and alone, at a step sized for FIRST_GUARD above
# the guess. The other scans are then sized from them, and the fine points of band 0
# open the next scan.
FIRST       = (0, 1)
FIRST_GUARD = 1.15
GROUPS      = ((0, 2, 3),) + tuple(tuple(range(start, start + 4)) for start in range(4, 32, 4))


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ValueError(f"{missing[0]} is not set")
    return [os.environ[name] for name in names[:3]] + [float(os.environ["SIGNOFF_VDD"])]


def subcircuits(netlist):
    """Names of the subcircuits that a netlist defines, through its .include lines."""
    names = set()
    with open(netlist) as handle:
        text = handle.read()
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            names.add(fields[1].lower())
        elif len(fields) >= 2 and fields[0].lower() == ".include":
            path = line.split(None, 1)[1].strip().strip('"\'')
            path = os.path.join(os.path.dirname(os.path.abspath(netlist)), path)
            with open(path) as included:
                names.update(fields[1].lower() for fields in map(str.split, included)
                             if len(fields) >= 2 and fields[0].lower() == ".subckt")
    return names


def check_cells(netlist):
    """The ring and its loads must all come from the netlist that signoff supplies."""
    missing = [cell for cell in CELLS if cell not in subcircuits(netlist)]
    if missing:
        raise ValueError(f"{netlist} lacks {', '.join(missing)}, which the bench's cells "
                         f"must list")


def band_points(band, vmid, rising=True, ends=True, fine=True):
    """The (vcoarse, vfine) points of one band, in the order that its run visits them.

    The fine points lie at vmid plus and minus FINE_STEP at each of FINE_COARSE.
    """
    coarse = list(FINE_COARSE) if rising else list(FINE_COARSE)[::-1]
    low, high = (vco.VCOARSE_LOW, vco.VCOARSE_HIGH) if rising else (vco.VCOARSE_HIGH,
                                                                     vco.VCOARSE_LOW)
    points = []
    if fine and band in FINE_BANDS:
        for index, vcoarse in enumerate(coarse):
            signs = (1, -1) if index % 2 == 0 else (-1, 1)
            points += [(vcoarse, vmid + sign * vco.FINE_STEP) for sign in signs]
    if ends:
        points = [(low, vmid)] + points + [(high, vmid)]
    return points


def expected(points, f_low, f_high):
    """Guessed frequency at each point, geometric between the two ends of the range."""
    span = vco.VCOARSE_HIGH - vco.VCOARSE_LOW
    return [f_low * (f_high / f_low) ** ((vcoarse - vco.VCOARSE_LOW) / span)
            for vcoarse, _ in points]


def guess(done, band, f_first=F_FIRST):
    """Both ends of a band, from the bands already done.

    The period grows about linearly with the band code, so two bands or more give a
    straight line in 1/f. One band gives a fixed step, and none f_first.
    """
    if not done:
        return f_first, f_first * COARSE_SPAN
    if len(done) == 1:
        (other, ends), = done.items()
        return tuple(f_hz * BAND_STEP ** (band - other) for f_hz in ends)
    codes = sorted(done)
    periods = np.array([[1 / f_hz for f_hz in done[code]] for code in codes])
    fits = [np.polyfit(codes, periods[:, end], 1) for end in (0, 1)]
    return tuple(1 / np.polyval(fit, band) for fit in fits)


def sweep(header, netlist, outdir, vdd):
    """Every band in scans, WORKERS at a time, each sized from the bands already done."""
    vmid = vdd / 2
    f_first = F_FIRST / vco.header_param(header, "cscale", 1.0) ** 2
    measured = {}
    lock = threading.Lock()

    def run(bands, first=False):
        with lock:
            done = dict(measured)
        points, f_expected = [], []
        for index, band in enumerate(bands):
            f_low, f_high = guess(done, band, f_first)
            own = band_points(band, vmid, rising=index % 2 == 0, ends=band not in done,
                              fine=not first)
            points += [(band,) + point for point in own]
            f_expected += expected(own, f_low, f_high)

        # The step of a scan follows its fastest expected point
        if first:
            f_expected = [f_hz * FIRST_GUARD if f_hz == max(f_expected) else f_hz
                          for f_hz in f_expected]
        name = f"scan_b{bands[0]:02d}_b{bands[-1]:02d}"
        found = vco.ring_scan(header, netlist, os.path.join(outdir, name), name, points, vmid,
                              f_expected, vdd)
        rows = [point + (f_hz,) for point, f_hz in zip(points, found)]
        with lock:
            for band in bands:
                ends = {vcoarse: f_hz for b, vcoarse, vfine, f_hz in rows
                        if b == band and abs(vfine - vmid) < 1e-9}
                if ends:
                    measured[band] = (ends[vco.VCOARSE_LOW], ends[vco.VCOARSE_HIGH])
        return rows

    rows = run(FIRST, first=True)
    with ThreadPoolExecutor(WORKERS) as pool:
        for found in pool.map(run, GROUPS):
            rows += found
    return rows


def main():
    started = time.time()
    header, netlist, outdir, vdd = environment()
    check_cells(netlist)
    rows = sweep(header, netlist, outdir, vdd)

    with open(os.path.join(outdir, "vco_table.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vcoarse", "vfine", "f_hz"])
        writer.writerows(rows)

    figures = vco.figures(rows, vdd / 2)
    for name in vco.FIGURES:
        print(f"{name} = {figures[name]:.4f}")

    # Supply pushing at the lock point. The first guess follows the bow that the fine
    # pairs at the middle of the range show, which saves a run on the log-linear guess.
    table, fine = vco.parse_rows(rows, vdd / 2)
    band, _ = vco.lock_band(table)
    bow = vco.band_bow(table, fine)[band]
    vcoarse = vco.coarse_bowed(table[band], bow, vco.PUSH_TARGET_HZ)
    pushed = vco.supply_pushing(header, netlist, outdir, band, vcoarse, table[band], vdd)
    print(f"push_bow = {bow:.5f}")
    for name, value in pushed.items():
        print(f"{name} = {value:.4f}" if name != "push_band" else f"{name} = {value}")
    print(f"vco_run_s = {time.time() - started:.0f}")
    parts = spice.cpu_by_part(outdir)
    print(f"scan_cpu_s = {sum(cpu for part, cpu in parts.items() if part != 'push'):.0f}")
    print(f"push_cpu_s = {parts.get('push', 0.0):.0f}")


if __name__ == "__main__":
    try:
        main()
        spice.print_cpu()
    except (ValueError, OSError, spice.SpiceError) as error:
        print(f"vco: {error}", file=sys.stderr)
        sys.exit(1)
