#!/usr/bin/env python3
# ==============================================================================
# model.py : block fits at the corner and the loop model
# ==============================================================================

import json
import os
import sys
import threading
import time
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

import numpy as np  # noqa: E402

from ermis import blocks, measure, model, noise, sequence, spice, vco  # noqa: E402

USAGE = "usage: model.py model|loopgain|bandmap"

WORKERS = 3
FILTER_VCOARSE = 0.35
DIVIDER_RATIO = 28
JITTER_RATIO = 28
SLIP_INSIDE = 10e-12
SLIP_OUTSIDE = 200e-12
SLIP_RESOLUTION = 1e-12
COLD_RATIOS = (16, 28)
COUNT_SHARE = 1 / 64
NOISE_GRID = np.logspace(3, 9, 6 * 200 + 1)

# The short bench takes the two ends of the ratio range, which sit on the fastest and
# the slowest band that any ratio locks on.
LOOPGAIN_RATIOS = (16, 28)

# Band map. The law of the bank is fitted through MAP_BANDS at vcmid (vco.Bank), and
# at either end of the coarse range through MAP_END_BANDS and the bands run over the
# whole grid, with the bit shares found at vcmid. Against every band run on the ring
# (the bandmap bench) its worst error was 0.38, 0.56 and 0.31% at vcmid and at most
# 0.61, 1.00 and 0.54% at the ends at tt, ss and ff, against one count of the search
# (1.56%) and a residual of a band step and a count of 8.9, 11.8 and 6.5%. A map that
# misses its own bands, or the ring's runs at vcmid, by more than one count fails, and
# where it puts a deciding band within SEARCH_GUARD of a target the ring decides.
MAP_BANDS = (0, 1, 2, 4, 8, 15, 16, 31)
MAP_END_BANDS = (0, 31)
MAP_LIMIT = COUNT_SHARE
SEARCH_GUARD = 0.01
MAP_PROBE = 16
MAP_PROBE_GUESS = 3.5e9
BANK_SLOPE = 0.145
MAP_SHARE_BELOW = 0.8
MAP_SHARE_ABOVE = 2.0

# Lock points. Each ratio's lock starts at the vcoarse that a log slope of
# KC_SHARE_GUESS puts the target at from the band's mapped frequency at vcmid, and
# moves by the coarse gain that its own runs give.
KC_SHARE_GUESS = 2.0
LOCK_GUESS = 1.05
LOCK_TOLERANCE = 0.005
LOCK_ATTEMPTS = 3


# Every ngspice run takes one of these, so that no more than WORKERS run at once
SIMULATORS = threading.Semaphore(WORKERS)
STOP = threading.Event()


class Simulator:
    """One of the WORKERS simulator places, refused once the bench is stopping."""

    def __enter__(self):
        SIMULATORS.acquire()
        if STOP.is_set():
            SIMULATORS.release()
            raise BenchError("stopped after an earlier failure")

    def __exit__(self, *exc):
        SIMULATORS.release()


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Corner and decks
# ------------------------------------------------------------------------------

class Corner:
    def __init__(self):
        names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise BenchError(f"{missing[0]} is not set")
        self.header = os.path.abspath(os.environ["SIGNOFF_HEADER"])
        self.netlist = os.path.abspath(os.environ["SIGNOFF_NETLIST"])
        self.workdir = os.path.abspath(os.environ["SIGNOFF_DIR"])
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.temp = float(os.environ["SIGNOFF_TEMP"])
        for path in (self.header, self.netlist):
            if not os.path.isfile(path):
                raise BenchError(f"{path}: no such file")
        self.vmid = None
        self.vcmid = None

    @property
    def vgrid(self):
        return blocks.grid(self.vcmid)

    @property
    def column(self):
        """The grid point that stands for vcmid."""
        return min(self.vgrid, key=lambda point: abs(point - self.vcmid))

    def fields(self, **more):
        return dict(header=self.header, netlist=self.netlist, **more)

    def run(self, name, text, expect=(), folder=None):
        with Simulator():
            return spice.run(text, folder or self.workdir, name, expect=expect)

    def wave(self, name, folder=None):
        return measure.read_wrdata(os.path.join(folder or self.workdir, name))


# ------------------------------------------------------------------------------
# Block runs
# ------------------------------------------------------------------------------

def filter_run(corner):
    text = blocks.deck("filter", **corner.fields(vcoarse=f"{FILTER_VCOARSE:.4f}"))
    log = corner.run("filter", text, expect=["filter_fine.dat", "filter_coarse.dat"])
    levels = {name: blocks.printed(log, f"v({name})") for name in ("vmid", "vcmid")}
    columns = ("z_real", "z_imag")
    f_fine, (real, imag) = blocks.read_table(os.path.join(corner.workdir, "filter_fine.dat"), columns)
    fitted = blocks.fit_filter(f_fine, real + 1j * imag)
    f_coarse, (real, imag) = blocks.read_table(os.path.join(corner.workdir, "filter_coarse.dat"),
                                               columns)
    fitted["cc"] = blocks.fit_capacitance(f_coarse, real + 1j * imag)
    return levels, fitted


def pump_run(corner):
    text = blocks.deck("pump", **corner.fields(vdd=f"{corner.vdd:.4f}"))
    states = ("up", "dn", "preset", "up_gear", "dn_gear")
    corner.run("pump", text, expect=[f"pump_{state}.dat" for state in states])
    columns = ("i(vfine)", "i(vcoarse)")
    tables = {}
    for state in states:
        scale, values = blocks.read_table(os.path.join(corner.workdir, f"pump_{state}.dat"), columns)
        tables[state] = (scale, dict(zip(("fine", "coarse"), values)))
    return tables


def leak_run(corner):
    # At tt and ff the leakage deck runs at 125 C by its own .temp line, because the
    # hold figures are specified at 125 C; ss already runs there.
    text = blocks.deck("leak", **corner.fields(
        ring=os.path.join(ROOT, "spice", "ring.sp"),
        temperature=blocks.temperature_line(corner.temp),
        vcoarse=f"{FILTER_VCOARSE:.4f}", vfine=f"{corner.vmid:.4f}"))
    log = corner.run("leak", text, expect=["leak_coarse.dat", "leak_fine.dat"])
    blocks.check_temperature(log)
    columns = ("i(vcoarse)", "i(vfine)")
    coarse = blocks.read_table(os.path.join(corner.workdir, "leak_coarse.dat"), columns)
    fine = blocks.read_table(os.path.join(corner.workdir, "leak_fine.dat"), columns)
    return {"coarse": (coarse[0], coarse[1][0]), "fine": (fine[0], fine[1][1])}


def divider_run(corner):
    period = 1 / (DIVIDER_RATIO * blocks.F_REF)
    code = DIVIDER_RATIO - 16
    bits = {f"p{bit}": f"{corner.vdd * (code >> bit & 1):.4f}" for bit in range(4)}
    text = blocks.deck("divider", **corner.fields(
        divider=os.path.join(ROOT, "spice", "divider.sp"),
        half_period=f"{period / 2 - 20e-12:.5e}", period=f"{period:.5e}",
        stop=f"{0.5e-9 + 1.2 * DIVIDER_RATIO * period:.4e}", max_step="2p", **bits))
    corner.run("divider", text, expect=["divider.dat"])
    # The divider's reset state is the one that follows an output edge, so its first
    # edge after release ends a whole count, and the run holds only that one.
    return blocks.divider_delay(corner.wave("divider.dat"), corner.vdd, count=1)


def clock_run(corner, vcoarse, tag):
    folder = os.path.join(corner.workdir, f"clock_{tag}")
    stop = blocks.FIRST_EDGE + max(blocks.SKEWS) + blocks.T_REF + 0.1e-9
    runs = blocks.clock_runs(blocks.SKEWS, corner.vdd, stop, "clock")
    text = blocks.deck("clock", **corner.fields(
        first_edge=f"{blocks.FIRST_EDGE:.4e}", vfine=f"{corner.vmid:.4f}",
        vcoarse=f"{vcoarse:.4f}", runs=runs))
    names = [f"clock{index}.dat" for index in range(len(blocks.SKEWS))]
    corner.run("clock", text, expect=names, folder=folder)
    return [blocks.clock_cycle(corner.wave(name, folder), corner.vdd) for name in names]


def aligned_cycle(cycles):
    """The clock run's cycle nearest zero phase error, which gives the PFD's overlap."""
    aligned = min(cycles, key=lambda cycle: abs(cycle["error"]))
    if abs(aligned["error"]) > 2e-12:
        raise BenchError("no clock run within 2 ps of zero phase error")
    return aligned


def slip_window(corner, sign, near=None):
    folder = os.path.join(corner.workdir, f"slip_{'late' if sign > 0 else 'early'}")
    count = [0]

    def slipped(skew):
        count[0] += 1
        stop = blocks.FIRST_EDGE + abs(skew) + 0.8e-9
        name = f"slip{count[0]:02d}"
        text = blocks.deck("clock", **corner.fields(
            first_edge=f"{blocks.FIRST_EDGE:.4e}", vfine=f"{corner.vmid:.4f}",
            vcoarse=f"{corner.vcmid:.4f}",
            runs=blocks.clock_runs([skew], corner.vdd, stop, f"{name}_")))
        corner.run(name, text, expect=[f"{name}_0.dat"], folder=folder)
        return blocks.slip_end(corner.wave(f"{name}_0.dat", folder), corner.vdd)

    return blocks.bisect_window(slipped, sign * SLIP_INSIDE, sign * SLIP_OUTSIDE,
                                SLIP_RESOLUTION, near)


def slip_windows(corner):
    # The early side first tries the skews either side of the late side's edge. A
    # symmetric PFD then needs four runs there instead of ten, and an asymmetric one
    # goes on to the usual bisection.
    late = slip_window(corner, 1)
    return [late, slip_window(corner, -1, near=-late)]


# ------------------------------------------------------------------------------
# Ring scans
# ------------------------------------------------------------------------------

def scans(corner, pool, kind, entries, by_control=False, parts=WORKERS):
    """Frequency at each (band, vcoarse, vfine, guess) entry, in up to parts scans at once,
    from the fastest to the slowest. Entries that repeat a point run once."""
    unique = {}
    for entry in entries:
        unique.setdefault(tuple(entry[:3]), entry[3])
    points = list(unique)
    guesses = [unique[point] for point in points]
    folder = os.path.join(corner.workdir, "ring", kind)

    def scan(number, indices):
        part = [points[index] for index in indices]
        bands = [point[0] for point in part]
        name = f"scan{number}_b{min(bands):02d}_b{max(bands):02d}"
        try:
            with Simulator():
                found = vco.ring_scan(corner.header, corner.netlist, folder, name, part,
                                      corner.vmid, [guesses[index] for index in indices],
                                      vdd=corner.vdd)
        except spice.SpiceError as error:
            # A scan at its larger step now and then stops with a time step too small
            # on a static source. Its points are then run one by one at 1 ps.
            print(f"note: {error}; {name} run point by point", file=sys.stderr)
            found = []
            for band, vcoarse, vfine in part:
                with Simulator():
                    found.append(vco.ring_frequency(corner.header, corner.netlist,
                                                    os.path.join(folder, "retry"), band,
                                                    vcoarse, vfine, corner.vmid, step_ps=1.0))
        return dict(zip(part, found))

    jobs = [pool.submit(scan, number, part) for number, part in
            enumerate(vco.scan_split(points, guesses, parts=parts, by_control=by_control))]
    found = {}
    for job in jobs:
        found.update(job.result())
    return found


# ------------------------------------------------------------------------------
# Band map
# ------------------------------------------------------------------------------

class BandMap:
    """The bank's law at vcmid and at each other coarse column, from the ring's runs."""

    def __init__(self, points, vcmid):
        self.points = dict(points)
        columns = {}
        for (band, vcoarse), f_hz in points.items():
            columns.setdefault(vcoarse, {})[band] = f_hz
        if vcmid not in columns:
            raise ValueError("the band map has no runs at vcmid")
        self.fits = {vcmid: vco.Bank(columns[vcmid])}
        for vcoarse, column in columns.items():
            if vcoarse != vcmid:
                self.fits[vcoarse] = vco.Bank(column, self.fits[vcmid])

    def frequency(self, band, vcoarse):
        return self.fits[vcoarse].frequency(band)

    def column(self, vcoarse):
        return {band: self.frequency(band, vcoarse) for band in range(blocks.BANDS)}

    @property
    def residual(self):
        """Worst error of the fits at the bands they were made from."""
        return max(bank.worst for bank in self.fits.values())


def coarse_guess(f_vcmid, vcoarse, vcmid):
    """A frequency a little above the ring's at vcoarse, from its frequency at vcmid, to
    size a scan's windows and step."""
    share = MAP_SHARE_BELOW if vcoarse < vcmid else MAP_SHARE_ABOVE
    return f_vcmid * np.exp(share * (vcoarse - vcmid))


def vcmid_map(corner, pool):
    """The ring's frequency at vcmid of every band in MAP_BANDS.

    The probe band runs first and alone, so that the others are sized from it by the
    bank's planned slope.
    """
    vcmid = corner.column
    probe = (MAP_PROBE, vcmid, corner.vmid)
    found = scans(corner, pool, "map", [probe + (MAP_PROBE_GUESS,)])
    f_probe = found[probe]
    found.update(scans(corner, pool, "map1", [
        (band, vcmid, corner.vmid, f_probe * (1 + BANK_SLOPE * MAP_PROBE) / (1 + BANK_SLOPE * band))
        for band in MAP_BANDS if band != MAP_PROBE]))
    return {(band, vcoarse): f_hz for (band, vcoarse, _), f_hz in found.items()}


def fit_map(points, vcmid):
    fitted = BandMap(points, vcmid)
    if fitted.residual > MAP_LIMIT:
        raise BenchError(f"the band map misses its own bands by up to "
                         f"{100 * fitted.residual:.2f}%, over {100 * MAP_LIMIT:.2f}%")
    return fitted


def end_entries(corner, fitted, bands, columns):
    """Scan entries of the bands at the columns, sized from the map at vcmid."""
    vcmid = corner.column
    return [(band, vcoarse, corner.vmid,
             coarse_guess(fitted.frequency(band, vcmid), vcoarse, vcmid))
            for band in bands for vcoarse in columns]


def search_bands(corner, pool, fitted, ratios):
    """Band of each ratio by the logic's search at vcmid (blocks.guarded_search), and the
    ring's runs it took."""
    vcmid = corner.column
    column = fitted.column(vcmid)

    def ring(bands):
        found = scans(corner, pool, "search", [(band, vcmid, corner.vmid, 1.05 * column[band])
                                               for band in bands])
        return {band: found[(band, vcmid, corner.vmid)] for band in bands}

    bands, runs = blocks.guarded_search(column, [ratio * blocks.F_REF for ratio in ratios],
                                        ring, SEARCH_GUARD)
    return dict(zip(ratios, bands)), {(band, vcmid): f_hz for band, f_hz in runs.items()}


class Column(dict):
    """Every band's frequency at vcmid, with the bands that the ring ran in runs."""

    def __init__(self, runs):
        super().__init__(blocks.fill_column(runs))
        self.runs = dict(runs)


def ring_search(corner, pool, ratios):
    """Band of each ratio by the logic's search on the ring's own runs at vcmid.

    The probe band runs first and alone. Each later round runs every band that the
    searches would still visit if the bands not yet run lay on the bank's planned slope
    from the nearest one run, so that most searches are decided in the second round.
    The bands that the searches never visit take their frequency from their neighbours,
    for the tables alone.
    """
    vcmid = corner.column
    targets = [ratio * blocks.F_REF for ratio in ratios]
    runs = {}

    def guess(band):
        if not runs:
            return MAP_PROBE_GUESS
        near = min(runs, key=lambda other: abs(other - band))
        return runs[near] * (1 + BANK_SLOPE * near) / (1 + BANK_SLOPE * band)

    for round_index in range(blocks.BANDS):
        needed = (blocks.search_ahead(runs, guess, targets) if runs
                  else blocks.search_steps(runs, targets))
        if not needed:
            break
        found = scans(corner, pool, f"search{round_index}",
                      [(band, vcmid, corner.vmid, guess(band)) for band in needed])
        runs.update({band: found[(band, vcmid, corner.vmid)] for band in needed})
    bands = {ratio: blocks.search_band(runs.__getitem__, target)
             for ratio, target in zip(ratios, targets)}
    return bands, Column(runs)


# ------------------------------------------------------------------------------
# Lock points
# ------------------------------------------------------------------------------

def lock_start(column, vcmid, band, target, share=KC_SHARE_GUESS):
    return vcmid + np.log(target / column[band]) / share


def lock_points(corner, pool, column, bands, pilot=JITTER_RATIO):
    """Lock of each ratio on its band: vcoarse, gains and error, from groups of ring runs.
    column holds every band's frequency at vcmid, from the ring where it was run.

    A group that misses the target by more than LOCK_TOLERANCE moves by its own coarse
    gain and runs again. A band that reaches its target only above vcmid is one that
    the search would not keep, so its ratio moves to the next faster band once. The
    pilot ratio locks first, and the other ratios start from its coarse gain share,
    which spares most of them a second group at corners whose share is far from
    KC_SHARE_GUESS.
    """
    vcmid = corner.column
    targets = {ratio: ratio * blocks.F_REF for ratio in bands}
    bands = dict(bands)
    start = {ratio: lock_start(column, vcmid, bands[ratio], target)
             for ratio, target in targets.items()}
    moved = set()
    locks = {}

    def settle(pending, tag):
        for attempt in range(LOCK_ATTEMPTS + 1):
            groups = {ratio: blocks.lock_group(bands[ratio], start[ratio], corner.vmid)
                      for ratio in pending}
            # The raised point runs a few percent above the target, and a scan whose
            # guess is low by more than its step margin runs again.
            found = scans(corner, pool, f"{tag}{attempt}",
                          [point + (LOCK_GUESS * targets[ratio],) for ratio in pending
                           for point in groups[ratio]])
            missed = []
            for ratio in pending:
                band, target = bands[ratio], targets[ratio]
                try:
                    reading = blocks.lock_reading(*[found[point] for point in groups[ratio]],
                                                  start[ratio], target)
                except ValueError as error:
                    raise BenchError(f"N = {ratio} on band {band}: {error}") from None
                if band > 0 and reading["f_hz"] + reading["kc"] * (vcmid - start[ratio]) < target:
                    if ratio in moved:
                        raise BenchError(f"N = {ratio}: neither band {band} nor {band + 1} "
                                         f"keeps the search's rule")
                    moved.add(ratio)
                    bands[ratio] = band - 1
                    start[ratio] = lock_start(column, vcmid, band - 1, target)
                    missed.append(ratio)
                    continue
                if abs(reading["lock_error"]) <= LOCK_TOLERANCE:
                    if not vco.VCOARSE_LOW <= start[ratio] <= vco.VCOARSE_HIGH:
                        raise BenchError(f"N = {ratio} locks band {band} at vcoarse "
                                         f"{start[ratio]:.3f} V, outside the coarse range")
                    locks[ratio] = {"band": band, "points": groups[ratio],
                                    **{key: value for key, value in reading.items()
                                       if key != "next_vcoarse"}}
                    continue
                start[ratio] = reading["next_vcoarse"]
                missed.append(ratio)
            pending = missed
            if not pending:
                return
        raise BenchError(f"N = {pending[0]}: no lock within {100 * LOCK_TOLERANCE:.1f}% "
                         f"after {LOCK_ATTEMPTS + 1} groups of runs")

    others = sorted(set(targets) - {pilot})
    if pilot in targets:
        settle([pilot], "pilot")
        share = locks[pilot]["kc"] / locks[pilot]["f_hz"]
        for ratio in others:
            start[ratio] = lock_start(column, vcmid, bands[ratio], targets[ratio], share)
    if others:
        settle(others, "lock")
    return locks


# ------------------------------------------------------------------------------
# Tuning tables
# ------------------------------------------------------------------------------

def model_tuning(corner, band_map, rows, locks):
    """Tuning over every band and the grid: the map at its columns, the ring's own rows
    over the whole grid where they were run, and the shape of those rows between."""
    vgrid = corner.vgrid
    cells = {(band, vcoarse): f_hz for vcoarse in band_map.fits
             for band, f_hz in band_map.column(vcoarse).items()}
    cells.update(rows)
    table, _ = blocks.fill_table(vgrid, cells, corner.vcmid)
    mask = np.zeros_like(table, dtype=bool)
    for band, vcoarse in rows:
        mask[band, vgrid.index(vcoarse)] = True
    kappas = blocks.fill_kappa(vgrid, [(lock["band"], lock["vcoarse"], lock["kappa"])
                                       for lock in locks.values()])
    return model.Tuning(vcoarse=np.array(vgrid), f_hz=table, kappa=kappas, vmid=corner.vmid), mask


def local_tuning(corner, column, locks, ratio):
    """Tuning about one ratio's lock point from its own runs alone.

    The lock band's row is the line through the lock point at the measured coarse gain.
    Every other band takes that row's shape, scaled to its frequency at vcmid in column,
    which is all that the search reads of it.
    """
    lock = locks[ratio]
    vcmid = corner.column
    low = lock["vcoarse"]
    high = low + blocks.LOCK_STEP
    row = np.array([lock["f_hz"], lock["f_hz"] + lock["kc"] * blocks.LOCK_STEP])
    at_vcmid = lock["f_hz"] + lock["kc"] * (vcmid - low)
    table = np.array([row * (column[band] / at_vcmid) for band in range(blocks.BANDS)])
    table[lock["band"]] = row
    kappas = blocks.fill_kappa([low, high], [(other["band"], other["vcoarse"], other["kappa"])
                                             for other in locks.values()])
    return model.Tuning(vcoarse=np.array([low, high]), f_hz=table, kappa=kappas,
                        vmid=corner.vmid)


# ------------------------------------------------------------------------------
# Cold start and relock through the logic's RTL
# ------------------------------------------------------------------------------

def cold_start(corner, params, tuning, residual, pool):
    # The search is left one band step and one count off, both ways.
    cases = [(ratio, sign * residual) for ratio in COLD_RATIOS for sign in (1, -1)]

    def case(ratio, offset):
        folder = os.path.join(corner.workdir, "sequence",
                              f"cold_{ratio}_{'fast' if offset > 0 else 'slow'}")
        with Simulator():
            result = sequence.run_case("cold_start", params[ratio], tuning, folder,
                                       residual=offset)
        if result.get("lock_us") is None:
            raise BenchError(f"cold start at N = {ratio}, residual {100 * offset:+.1f}%: "
                             f"no lock flag within the run")
        return result["lock_us"]

    jobs = [pool.submit(case, ratio, offset) for ratio, offset in cases]
    return max(job.result() for job in jobs)


def relock(corner, p, tuning):
    # Entry waits for the coarse centring, so vfine is left where the static phase
    # error holds it: the coarse zero-charge point against the fine pump's own.
    offset = blocks.static_vfine_offset(p.icp_f, p.rd, p.t_zero_c, p.t_zero_f, p.f_ref)

    # The plant integrates the measured 125 C leakage over the standby itself, so
    # no separate droop is added on the wake.
    folder = os.path.join(corner.workdir, "sequence", "relock")
    with Simulator():
        result = sequence.run_case("relock", p, tuning, folder,
                                   standby_us=blocks.HOLD_TIME * 1e6, vfine_offset=offset)
    if result.get("wake_fail"):
        raise BenchError("relock: the wake set WAKE_FAIL")
    return offset, result["relock_ns"]


# ------------------------------------------------------------------------------
# Phase noise at 7.0 GHz
# ------------------------------------------------------------------------------

def noise_sources(corner, p, lock):
    # Jitter is an estimate from simulated sensitivities and device noise (.noise runs
    # and the ring's impulse sensitivity), because ngspice devices are silent in
    # transient.
    folder = os.path.join(corner.workdir, "noise")
    os.makedirs(folder, exist_ok=True)

    with Simulator():
        return noise.sources(corner.header, corner.netlist, folder, lock["band"], lock["vcoarse"],
                             corner.vmid, corner.vdd, p.ratio, NOISE_GRID,
                             p.t_overlap * p.f_ref)


# ------------------------------------------------------------------------------
# Loop parameters and the loop's figures
# ------------------------------------------------------------------------------

def join(jobs, pools):
    """Results of the jobs, stopping every pool at the first failure."""
    done, _ = wait(list(jobs.values()), return_when=FIRST_EXCEPTION)
    failed = [job for job in done if job.exception() is not None]
    if failed:
        STOP.set()
        for pool in pools:
            pool.shutdown(cancel_futures=True)
        raise failed[0].exception()
    return {name: job.result() for name, job in jobs.items()}


def loop_params(corner, blocks_found, locks, coarse_zero_at):
    """model.Params of every locked ratio from the block runs and its lock."""
    fitted, pumps, leaks, t_div, aligned, slip = (blocks_found[name] for name in
                                                  ("filter", "pumps", "leaks", "divider",
                                                   "aligned", "slip"))
    scale_up, up = pumps["up"]
    _, dn = pumps["dn"]
    up_gear, dn_gear = pumps["up_gear"][1], pumps["dn_gear"][1]
    if not all(np.array_equal(scale_up, pumps[state][0]) for state in ("dn", "up_gear", "dn_gear")):
        raise BenchError("pump sweeps do not share their points")
    fine_up, fine_dn = blocks.pump_current(scale_up, up["fine"], dn["fine"], corner.vmid)
    scale_preset, preset = pumps["preset"]
    coarse_scale, coarse_leak = leaks["coarse"]
    fine_scale, fine_leak = leaks["fine"]

    params = {}
    for ratio, lock in locks.items():
        vcoarse = lock["vcoarse"]
        coarse = blocks.coarse_gears(scale_up, up["coarse"], dn["coarse"], up_gear["coarse"],
                                     dn_gear["coarse"], vcoarse)
        params[ratio] = model.Params(
            ratio               = ratio,
            kf                  = lock["kf"],
            kc                  = lock["kc"],
            icp_f               = 0.5 * (fine_up + fine_dn),
            icp_c               = coarse["icp_c"],
            r1                  = fitted["r1"],
            c1                  = fitted["c1"],
            c2                  = fitted["c2"],
            rd                  = fitted["rp"],
            cc                  = fitted["cc"],
            vmid                = corner.vmid,
            vcmid               = corner.vcmid,
            t_div               = t_div,
            t_overlap           = aligned["overlap"],
            icp_f_mismatch      = blocks.mismatch(fine_up, fine_dn),
            icp_c_mismatch      = coarse["icp_c_mismatch"],
            icp_c_gear          = coarse["icp_c_gear"],
            icp_c_gear_mismatch = coarse["icp_c_gear_mismatch"],
            t_zero_f            = blocks.pump_zero(blocks_found["fine_cycles"], "q_fine"),
            t_zero_c            = coarse_zero_at(vcoarse),
            leak_fine           = blocks.at(fine_scale, fine_leak, corner.vmid),
            leak_coarse         = blocks.at(coarse_scale, coarse_leak, vcoarse),
            slip_window         = min(slip),
            rd_hold             = blocks.slope_resistance(fine_scale, fine_leak, corner.vmid),
            r_preset_coarse     = blocks.slope_resistance(scale_preset, preset["coarse"],
                                                          corner.vcmid),
            v_min               = 0.0,
            v_max               = corner.vdd,
        )
    return params


def margins_over(params, failures):
    """Crossover and margin of every ratio in lock and in the pull-in gear.

    A failure of the geared loop still lets the locked figures print, and then fails
    the bench.
    """
    margins = {}
    for ratio, p in params.items():
        try:
            margins[ratio] = model.bandwidth_margin(p)
        except ValueError as error:
            raise BenchError(f"N = {ratio}: {error}") from None
    geared = {}
    for ratio, p in params.items():
        try:
            geared[ratio] = model.bandwidth_margin(model.geared(p))
        except ValueError as error:
            failures.append(f"geared loop at N = {ratio}: {error}")
            break
    figures = {
        "bw_min_mhz": min(crossover for crossover, _ in margins.values()) / 1e6,
        "bw_max_mhz": max(crossover for crossover, _ in margins.values()) / 1e6,
        "pm_min_deg": min(margin for _, margin in margins.values()),
    }
    if len(geared) == len(params):
        figures["pm_gear_deg"] = min(margin for _, margin in geared.values())
        figures["bw_gear_max_mhz"] = max(crossover for crossover, _ in geared.values()) / 1e6
    return margins, geared, figures


def block_figures(p, locks, aligned, slip, t_div):
    lock = locks[p.ratio]
    return {
        "kappa":             lock["kappa"],
        "icp_f_ua":          p.icp_f * 1e6,
        "icp_c_ua":          p.icp_c * 1e6,
        "icp_f_mismatch_pct": p.icp_f_mismatch * 100,
        "icp_c_mismatch_pct": p.icp_c_mismatch * 100,
        "icp_c_gear_ua":     p.icp_c_gear * 1e6,
        "gear_ratio":        p.icp_c_gear / p.icp_c,
        "icp_c_gear_mismatch_pct": p.icp_c_gear_mismatch * 100,
        "r1_kohm":           p.r1 / 1e3,
        "c1_pf":             p.c1 * 1e12,
        "c2_pf":             p.c2 * 1e12,
        "rd_kohm":           p.rd / 1e3,
        "cc_pf":             p.cc * 1e12,
        "t_div_ps":          t_div * 1e12,
        "t_refbuf_ps":       aligned["refbuf_delay"] * 1e12,
        "overlap_ps":        aligned["overlap"] * 1e12,
        "slip_window_ps":    min(slip) * 1e12,
        "slip_late_ps":      slip[0] * 1e12,
        "slip_early_ps":     slip[1] * 1e12,
        "fine_zero_ps":      p.t_zero_f * 1e12,
        "lock_error_max_pct": 100 * max(abs(other["lock_error"]) for other in locks.values()),
    }


def lock_figures(locks):
    figures = {}
    for ratio, lock in sorted(locks.items()):
        figures[f"band_{ratio}"] = lock["band"]
        figures[f"vcoarse_{ratio}_v"] = lock["vcoarse"]
        figures[f"kf_{ratio}_ghz_per_v"] = lock["kf"] / 1e9
        figures[f"kc_{ratio}_ghz_per_v"] = lock["kc"] / 1e9
    return figures


def record(corner, params, locks, margins, geared, figures, **more):
    data = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "params": {str(ratio): p.to_dict() for ratio, p in params.items()},
        "locks": {str(ratio): {key: value for key, value in lock.items() if key != "points"}
                  for ratio, lock in locks.items()},
        "margins": {str(ratio): {"crossover_hz": crossover, "margin_deg": margin}
                    for ratio, (crossover, margin) in margins.items()},
        "geared_margins": {str(ratio): {"crossover_hz": crossover, "margin_deg": margin}
                           for ratio, (crossover, margin) in geared.items()},
        "figures": figures,
        **more,
    }
    with open(os.path.join(corner.workdir, "params.json"), "w") as handle:
        json.dump(data, handle, indent=1)


def operating_point(corner):
    # Operating point and filter first, because every other run needs vmid and vcmid
    levels, fitted = filter_run(corner)
    corner.vmid, corner.vcmid = levels["vmid"], levels["vcmid"]
    return fitted


# ------------------------------------------------------------------------------
# Bench: every figure
# ------------------------------------------------------------------------------

def run_model(corner):
    fitted = operating_point(corner)
    vgrid, vcmid = corner.vgrid, corner.column
    columns = (vco.VCOARSE_LOW, vcmid, vco.VCOARSE_HIGH)
    ratios = blocks.RATIOS

    def ring_work(rings, pool):
        middle = fit_map(vcmid_map(corner, rings), vcmid)
        bands, searched = search_bands(corner, rings, middle, ratios)

        # The cold start and relock bands run over the whole grid. Their rows check the
        # map at vcmid, join bands 0 and 31 in the map's fits at the ends of the coarse
        # range, and give every other band its shape between the map's columns.
        whole = sorted({bands[ratio] for ratio in COLD_RATIOS + (JITTER_RATIO,)})
        ends = [vcoarse for vcoarse in columns if vcoarse != vcmid]

        # Each row runs as one scan, and the ends of bands 0 and 31 as two, so that every
        # scan steps at the size that its own fastest point needs.
        row_jobs = [pool.submit(scans, corner, rings, f"row{band:02d}",
                                end_entries(corner, middle, [band], vgrid), False, 1)
                    for band in whole]
        row_jobs.append(pool.submit(scans, corner, rings, "ends",
                                    end_entries(corner, middle, MAP_END_BANDS, ends), False, 2))
        locks = lock_points(corner, rings, {**middle.column(vcmid),
                                            **{band: f_hz for (band, _), f_hz in searched.items()}},
                            bands)
        found = {(band, vcoarse): f_hz for job in row_jobs
                 for (band, vcoarse, _), f_hz in job.result().items()}
        rows = {key: f_hz for key, f_hz in found.items() if key[0] in whole}
        points = dict(middle.points)
        points.update({key: f_hz for key, f_hz in found.items() if key[1] in ends})
        return fit_map(points, vcmid), rows, searched, locks

    with ThreadPoolExecutor(WORKERS) as rings, ThreadPoolExecutor(10) as pool:
        found = join({
            "ring":    pool.submit(ring_work, rings, pool),
            "pumps":   pool.submit(pump_run, corner),
            "leaks":   pool.submit(leak_run, corner),
            "divider": pool.submit(divider_run, corner),
            "slip":    pool.submit(slip_windows, corner),
            **{f"clock_{vcoarse}": pool.submit(clock_run, corner, vcoarse, f"{vcoarse * 1e3:.0f}")
               for vcoarse in blocks.VCOARSE_GRID},
        }, (rings, pool))
    fitted_map, rows, searched, locks = found["ring"]
    clocks = {vcoarse: found[f"clock_{vcoarse}"] for vcoarse in blocks.VCOARSE_GRID}

    # PFD and zero-charge points
    middle = clocks[0.35]
    coarse_zeros = {vcoarse: blocks.pump_zero(cycles, "q_coarse")
                    for vcoarse, cycles in clocks.items()}
    if any(cycle["slip"] for cycles in clocks.values() for cycle in cycles):
        raise BenchError("slip flag raised within 20 ps of zero phase error")
    found.update(filter=fitted, aligned=aligned_cycle(middle), fine_cycles=middle)

    def coarse_zero_at(vcoarse):
        return float(np.interp(vcoarse, list(coarse_zeros), list(coarse_zeros.values())))

    params = loop_params(corner, found, locks, coarse_zero_at)
    tuning, mask = model_tuning(corner, fitted_map, rows, locks)
    failures = []
    margins, geared, loop_figures = margins_over(params, failures)

    # The map against the ring's whole rows, at the map's columns
    map_error = max(abs(fitted_map.frequency(band, vcoarse) / f_hz - 1)
                    for (band, vcoarse), f_hz in {**rows, **searched}.items() if vcoarse == vcmid)
    if map_error > MAP_LIMIT:
        raise BenchError(f"the band map misses the ring's whole rows at vcmid by up to "
                         f"{100 * map_error:.2f}%, over {100 * MAP_LIMIT:.2f}%")

    # The search's residual: the largest step between neighbouring bands that the
    # searches visit or end on, and one count. A search that ends on band 0 never
    # compares it, so the lock bands are added.
    column = fitted_map.column(vcmid)
    visited = set(blocks.search_visits(column.__getitem__,
                                       [ratio * blocks.F_REF for ratio in ratios]))
    visited |= {lock["band"] for lock in locks.values()}
    residual = blocks.largest_step({band: column[band] for band in visited}) + COUNT_SHARE

    # Noise, cold start and relock. A failure here still lets the block figures print,
    # and then fails the bench.
    p28 = params[JITTER_RATIO]
    f28 = JITTER_RATIO * blocks.F_REF

    def outcome(job, what):
        try:
            return job.result()
        except (ValueError, KeyError, OSError, RuntimeError) as error:
            failures.append(f"{what}: {error}")
            return None

    with ThreadPoolExecutor(10) as pool:
        noise_job = pool.submit(noise_sources, corner, p28, locks[JITTER_RATIO])
        cold_job = pool.submit(cold_start, corner, params, tuning, residual, pool)
        relock_job = pool.submit(relock, corner, p28, tuning)
        sources = outcome(noise_job, "phase noise")
        cold = outcome(cold_job, "cold start")
        relocked = outcome(relock_job, "relock")

    late = {}
    if relocked is not None:
        late["relock_ns"] = relocked[1]
        late["relock_vfine_offset_mv"] = relocked[0] * 1e3
    if cold is not None:
        late["coldstart_us"] = cold
        late["coldstart_residual_pct"] = residual * 100
    noise_figures = {}
    if sources is not None:
        sources, noise_figures = sources
        shaped = model.output_phase_noise(p28, NOISE_GRID, sources)
        total = sum(shaped.values())
        late["jitter_ps"] = model.integrated_jitter(NOISE_GRID, total, f28) * 1e12
        for name in sorted(shaped):
            late[f"jitter_{name}_ps"] = model.integrated_jitter(NOISE_GRID, shaped[name], f28) * 1e12
        late["jitter_pump_ps"] = model.integrated_jitter(
            NOISE_GRID, shaped["pump_fine"] + shaped["pump_coarse"], f28) * 1e12
        late["isf_linearity"] = noise_figures["linearity"]
        late["isf_repeat"] = noise_figures["repeat"]
        late["gamma_rms"] = noise_figures["gamma_rms"]
        with open(os.path.join(corner.workdir, "phase_noise.csv"), "w") as handle:
            names = sorted(shaped)
            handle.write(",".join(["f_hz"] + names + ["total"]) + "\n")
            for index, f_hz in enumerate(NOISE_GRID):
                row = [f_hz] + [shaped[name][index] for name in names] + [total[index]]
                handle.write(",".join(f"{value:.6e}" for value in row) + "\n")

    droop_coarse = blocks.droop(p28.leak_coarse, p28.cc)
    droop_fine = blocks.droop(p28.leak_fine, p28.c1 + p28.c2)
    figures = {
        **loop_figures,
        "coarse_zero_ps":    blocks.signed_worst(coarse_zeros.values()) * 1e12,
        **block_figures(p28, locks, found["aligned"], found["slip"], found["divider"]),
        "gear_ratio_min":    min(p.icp_c_gear / p.icp_c for p in params.values()),
        "leak_coarse_na":    p28.leak_coarse * 1e9,
        "leak_fine_na":      p28.leak_fine * 1e9,
        "droop_coarse_mv":   droop_coarse * 1e3,
        "droop_fine_mv":     droop_fine * 1e3,
        "droop_pct":         100 * (p28.kc * droop_coarse + p28.kf * droop_fine) / f28,
        "vmid_v":            corner.vmid,
        "vcmid_v":           corner.vcmid,
        "band_28":           locks[JITTER_RATIO]["band"],
        "vcoarse_28_v":      locks[JITTER_RATIO]["vcoarse"],
        "kf_28_ghz_per_v":   p28.kf / 1e9,
        "kc_28_ghz_per_v":   p28.kc / 1e9,
        "map_fit_pct":       fitted_map.residual * 100,
        "map_error_pct":     map_error * 100,
        "map_runs":          len(fitted_map.points),
        "search_guard_runs": len(searched),
    }
    for vcoarse, zero in coarse_zeros.items():
        figures[f"coarse_zero_{vcoarse * 1e3:.0f}_ps"] = zero * 1e12
    figures.update(late)

    record(corner, params, locks, margins, geared, figures,
           tuning=tuning.to_dict(), tuning_measured=mask.tolist(),
           map={f"{vcoarse:.4f}": {"fit": bank.fit.tolist(), "fit_worst": bank.worst}
                for vcoarse, bank in fitted_map.fits.items()},
           noise={name: float(value) for name, value in noise_figures.items()
                  if np.ndim(value) == 0})
    return figures, failures


# ------------------------------------------------------------------------------
# Bench: loop gain at the lock points alone
# ------------------------------------------------------------------------------

def run_loopgain(corner):
    fitted = operating_point(corner)
    vcmid = corner.column

    def ring_work(pool):
        bands, column = ring_search(corner, pool, LOOPGAIN_RATIOS)
        return column, lock_points(corner, pool, column, bands)

    def clock_at_lock(ring_job):
        # The PFD and pumps run at the relock ratio's own lock point
        _, locks = ring_job.result()
        vcoarse = locks[JITTER_RATIO]["vcoarse"]
        return clock_run(corner, vcoarse, "lock")

    with ThreadPoolExecutor(WORKERS) as rings, ThreadPoolExecutor(10) as pool:
        ring_job = pool.submit(ring_work, rings)
        found = join({
            "ring":    ring_job,
            "pumps":   pool.submit(pump_run, corner),
            "leaks":   pool.submit(leak_run, corner),
            "divider": pool.submit(divider_run, corner),
            "slip":    pool.submit(slip_windows, corner),
            "clock":   pool.submit(clock_at_lock, ring_job),
        }, (rings, pool))
    column, locks = found["ring"]
    cycles = found["clock"]
    if any(cycle["slip"] for cycle in cycles):
        raise BenchError("slip flag raised within 20 ps of zero phase error")
    found.update(filter=fitted, aligned=aligned_cycle(cycles), fine_cycles=cycles)
    coarse_zero = blocks.pump_zero(cycles, "q_coarse")

    params = loop_params(corner, found, locks, lambda vcoarse: coarse_zero)
    failures = []
    margins, geared, loop_figures = margins_over(params, failures)

    p28 = params[JITTER_RATIO]
    tuning = local_tuning(corner, column, locks, JITTER_RATIO)
    try:
        offset, relock_ns = relock(corner, p28, tuning)
    except (ValueError, KeyError, OSError, RuntimeError) as error:
        failures.append(f"relock: {error}")
        offset = relock_ns = None

    figures = {
        **loop_figures,
        **block_figures(p28, locks, found["aligned"], found["slip"], found["divider"]),
        "coarse_zero_ps":    coarse_zero * 1e12,
        "vmid_v":            corner.vmid,
        "vcmid_v":           corner.vcmid,
        **lock_figures(locks),
        "search_runs":       len(column.runs),
    }
    if relock_ns is not None:
        figures["relock_ns"] = relock_ns
        figures["relock_vfine_offset_mv"] = offset * 1e3
    record(corner, params, locks, margins, geared, figures, tuning=tuning.to_dict())
    return figures, failures


# ------------------------------------------------------------------------------
# Bench: the band map against every band
# ------------------------------------------------------------------------------

def run_bandmap(corner):
    """Every band at vcmid and both ends of the coarse range, against the map that the
    model bench fits: MAP_BANDS run at vcmid, and at each end bands 0 and 31 with the
    bands that N = 16 and 28 search to."""
    operating_point(corner)
    vcmid = corner.column
    columns = (vco.VCOARSE_LOW, vcmid, vco.VCOARSE_HIGH)
    with ThreadPoolExecutor(WORKERS) as rings:
        middle = fit_map(vcmid_map(corner, rings), vcmid)
        every = scans(corner, rings, "every",
                      end_entries(corner, middle, range(blocks.BANDS), columns), True)
    scan = {(band, vcoarse): f_hz for (band, vcoarse, _), f_hz in every.items()}
    column = {band: scan[(band, vcmid)] for band in range(blocks.BANDS)}
    bands = {ratio: blocks.search_band(column.__getitem__, ratio * blocks.F_REF)
             for ratio in COLD_RATIOS}
    points = dict(middle.points)
    points.update({(band, vcoarse): scan[(band, vcoarse)]
                   for band in set(MAP_END_BANDS) | set(bands.values())
                   for vcoarse in columns if vcoarse != vcmid})
    fitted = fit_map(points, vcmid)
    with open(os.path.join(corner.workdir, "bands.csv"), "w") as handle:
        handle.write("band,vcoarse,f_hz,f_map_hz\n")
        for (band, vcoarse), f_hz in sorted(scan.items()):
            handle.write(f"{band},{vcoarse:.4f},{f_hz:.6e},{fitted.frequency(band, vcoarse):.6e}\n")

    figures = {"map_fit_pct": fitted.residual * 100}
    names = {vco.VCOARSE_LOW: "low", vcmid: "mid", vco.VCOARSE_HIGH: "high"}
    for vcoarse in columns:
        errors = [fitted.frequency(band, vcoarse) / scan[(band, vcoarse)] - 1
                  for band in range(blocks.BANDS)]
        figures[f"map_error_{names[vcoarse]}_pct"] = blocks.signed_worst(errors) * 100
    figures["map_error_pct"] = max(abs(figures[f"map_error_{name}_pct"])
                                   for name in names.values())

    # The search on the map, bare and guarded, against the search on the ring
    mapped = fitted.column(vcmid)
    targets = [ratio * blocks.F_REF for ratio in blocks.RATIOS]
    on_ring = [blocks.search_band(column.__getitem__, target) for target in targets]
    bare = [blocks.search_band(mapped.__getitem__, target) for target in targets]
    guarded, runs = blocks.guarded_search(
        mapped, targets, lambda bands: {band: column[band] for band in bands}, SEARCH_GUARD)
    figures["search_differences"] = sum(a != b for a, b in zip(on_ring, bare))
    figures["search_differences_guarded"] = sum(a != b for a, b in zip(on_ring, guarded))
    figures["search_guard_runs"] = len(runs)
    figures["step_max_pct"] = blocks.largest_step(column) * 100
    visited = blocks.search_visits(column.__getitem__, targets)
    figures["search_residual_pct"] = (blocks.largest_step({band: column[band] for band in visited})
                                      + COUNT_SHARE) * 100
    figures["count_pct"] = COUNT_SHARE * 100
    return figures, []


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

MODES = {"model": run_model, "loopgain": run_loopgain, "bandmap": run_bandmap}

# ngspice runs by their folder or name under the run folder
STAGES = {"ring": "ring_cpu_s", "clock": "clock_cpu_s", "slip": "slip_cpu_s",
          "noise": "noise_cpu_s", "divider": "block_cpu_s", "pump": "block_cpu_s",
          "leak": "block_cpu_s", "filter": "block_cpu_s"}


def stage_cpu(workdir):
    """CPU seconds of the bench's ngspice runs by stage, and of all of them."""
    stages = {name: 0.0 for name in STAGES.values()}
    total = 0.0
    for part, cpu in spice.cpu_by_part(workdir).items():
        stage = STAGES.get(part.split("_")[0], "other_spice_cpu_s")
        stages[stage] = stages.get(stage, 0.0) + cpu
        total += cpu
    stages["spice_cpu_s"] = total
    return stages


def main(argv):
    if len(argv) != 2 or argv[1] not in MODES:
        raise BenchError(USAGE)
    started = time.time()
    corner = Corner()
    os.makedirs(corner.workdir, exist_ok=True)
    figures, failures = MODES[argv[1]](corner)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"model_run_s = {time.time() - started:.0f}")
    for name, value in stage_cpu(corner.workdir).items():
        print(f"{name} = {value:.0f}")
    if failures:
        raise BenchError(failures[0])


if __name__ == "__main__":
    try:
        main(sys.argv)
        spice.print_cpu()
    except (ValueError, KeyError, OSError, RuntimeError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
