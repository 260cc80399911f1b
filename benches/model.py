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

WORKERS = 3
FILTER_VCOARSE = 0.35
DIVIDER_RATIO = 28
JITTER_RATIO = 28
SLIP_INSIDE = 10e-12
SLIP_OUTSIDE = 200e-12
SLIP_RESOLUTION = 1e-12
LOCK_TOLERANCE = 0.005
LOCK_ATTEMPTS = 3
COLD_RATIOS = (16, 28)
COUNT_SHARE = 1 / 64
NOISE_GRID = np.logspace(3, 9, 6 * 200 + 1)
SEARCH_GUESS = 3.5e9
BANK_SLOPE = 0.145
KC_SHARE_GUESS = 2.0

# A lock fit that reaches past the grid points of this margin gets the missing point
# in a follow-up scan.
LOCK_MARGIN = 0.005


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
# Tuning table
# ------------------------------------------------------------------------------

def tuning_runs(corner, pool):
    vgrid = blocks.grid(corner.vcmid)
    vcmid = min(vgrid, key=lambda point: abs(point - corner.vcmid))
    targets = {ratio: ratio * blocks.F_REF for ratio in blocks.RATIOS}

    def scan(kind, part, entries):
        folder = os.path.join(corner.workdir, "ring", kind)
        bands = [entry[0] for entry in entries]
        name = f"scan{part}_b{min(bands):02d}_b{max(bands):02d}"
        points = [entry[:3] for entry in entries]
        try:
            with Simulator():
                found = vco.ring_scan(corner.header, corner.netlist, folder, name, points,
                                      corner.vmid, [entry[3] for entry in entries],
                                      vdd=corner.vdd)
        except spice.SpiceError as error:
            # A scan at its larger step now and then stops with a time step too small
            # on a static source. Its points are then run one by one at 1 ps.
            print(f"note: {error}; {name} run point by point", file=sys.stderr)
            found = []
            for band, vcoarse, vfine in points:
                with Simulator():
                    found.append(vco.ring_frequency(corner.header, corner.netlist,
                                                    os.path.join(folder, "retry"), band,
                                                    vcoarse, vfine, corner.vmid, step_ps=1.0))
        return dict(zip(points, found))

    def scans(kind, entries):
        """Frequency at each (band, vcoarse, vfine, guess) entry, from one scan a
        simulator place at once, from the fastest to the slowest."""
        parts = vco.scan_split([entry[:3] for entry in entries], [entry[3] for entry in entries],
                               parts=WORKERS, by_control=kind.startswith("grid"))
        jobs = [pool.submit(scan, kind, number, [entries[index] for index in part])
                for number, part in enumerate(parts)]
        found = {}
        for job in jobs:
            found.update(job.result())
        return found

    def at_vmid(found):
        return {(band, vcoarse): f_hz for (band, vcoarse, _), f_hz in found.items()}

    # Bands the search visits at vcmid. The first level runs alone. Each later round runs
    # every band that the searches would still visit if the bands not yet run lay on the
    # bank's planned law from the nearest one run, so that most searches are decided in
    # the second round.
    column = {}

    def guess(band):
        if not column:
            return SEARCH_GUESS
        near = min(column, key=lambda other: abs(other - band))
        return column[near] * (1 + BANK_SLOPE * near) / (1 + BANK_SLOPE * band)

    for round_index in range(blocks.BANDS):
        if column:
            needed = blocks.search_ahead(column, guess, list(targets.values()))
        else:
            needed = blocks.search_steps(column, list(targets.values()))
        if not needed:
            break
        found = at_vmid(scans(f"search{round_index}" if round_index else "search",
                              [(band, vcmid, corner.vmid, guess(band)) for band in needed]))
        column.update({band: found[(band, vcmid)] for band in needed})
    bands = {ratio: blocks.search_band(column.__getitem__, target)
             for ratio, target in targets.items()}
    missing = sorted(set(bands.values()) - set(column))
    if missing:
        found = at_vmid(scans("search", [(band, vcmid, corner.vmid, guess(band))
                                         for band in missing]))
        column.update({band: found[(band, vcmid)] for band in missing})

    # Locked bands in two scans. The bands of the cold start and relock cases, and any
    # band that must run above vcmid to lock, take the whole grid. The others take the
    # grid points that the lock fit can use around a lock point guessed from vcmid.
    locked = sorted(set(bands.values()))
    whole = {bands[ratio] for ratio in COLD_RATIOS + (JITTER_RATIO,)}
    whole |= {bands[ratio] for ratio, target in targets.items() if column[bands[ratio]] < target}
    points = {}
    for band in locked:
        if band in whole:
            points[band] = [vcoarse for vcoarse in vgrid if vcoarse != vcmid]
            continue
        guesses = [vcmid + np.log(target / column[band]) / KC_SHARE_GUESS
                   for ratio, target in targets.items() if bands[ratio] == band]
        points[band] = [vcoarse for vcoarse in blocks.fit_points(vgrid, guesses, LOCK_MARGIN)
                        if vcoarse != vcmid]

    def expected(band, vcoarse):
        return column[band] * np.exp(KC_SHARE_GUESS * (vcoarse - vcmid))

    measured = {(band, vcmid): f_hz for band, f_hz in column.items()}
    measured.update(at_vmid(scans("grid", [(band, vcoarse, corner.vmid, expected(band, vcoarse))
                                           for band in locked for vcoarse in points[band]])))

    # A lock fit that would reach for a grid point not yet run gets it in one more scan
    for attempt in range(2):
        wanted = set()
        for ratio, target in targets.items():
            band = bands[ratio]
            own = [vcoarse for vcoarse in vgrid if (band, vcoarse) in measured]
            for vcoarse in blocks.fit_points(vgrid, [blocks.linear_crossing(
                    own, [measured[(band, point)] for point in own], target)], 0.0):
                if (band, vcoarse) not in measured:
                    wanted.add((band, vcoarse))
        if not wanted:
            break
        measured.update(at_vmid(scans(f"grid{attempt + 1}",
                                      [(band, vcoarse, corner.vmid, expected(band, vcoarse))
                                       for band, vcoarse in sorted(wanted)])))

    # Lock point and Kc of every ratio
    locks = {}
    extra = {band: [] for band in locked}
    for ratio, target in targets.items():
        band = bands[ratio]
        own = [vcoarse for vcoarse in vgrid if (band, vcoarse) in measured]
        try:
            vcoarse, kc = blocks.lock_point(own, [measured[(band, point)] for point in own],
                                            target)
        except ValueError as error:
            raise BenchError(f"N = {ratio} on band {band}: {error}") from None
        locks[ratio] = {"band": band, "vcoarse": vcoarse, "kc": kc}

    # Fine gain at every lock point, in two scans. The pair's mean is the ring at the
    # lock point itself. A lock point that misses the target by more than the tolerance
    # is fitted again with that point added, and its pair run again.
    pending = sorted(locks)
    for attempt in range(LOCK_ATTEMPTS):
        entries = []
        for index, ratio in enumerate(pending):
            signs = (1, -1) if index % 2 == 0 else (-1, 1)
            entries += [(locks[ratio]["band"], locks[ratio]["vcoarse"],
                         corner.vmid + sign * blocks.FINE_STEP, targets[ratio])
                        for sign in signs]
        found = scans(f"fine{attempt}", entries)
        missed = []
        for ratio in pending:
            lock = locks[ratio]
            band = lock["band"]
            f_up = found[(band, lock["vcoarse"], corner.vmid + blocks.FINE_STEP)]
            f_down = found[(band, lock["vcoarse"], corner.vmid - blocks.FINE_STEP)]
            lock["kappa"] = blocks.kappa(f_up, f_down)
            lock["kf"] = (f_up - f_down) / (2 * blocks.FINE_STEP)
            lock["lock_error"] = 0.5 * (f_up + f_down) / targets[ratio] - 1
            if abs(lock["lock_error"]) <= LOCK_TOLERANCE:
                continue
            missed.append(ratio)
            taken = [vcoarse for vcoarse in vgrid if (band, vcoarse) in measured]
            taken += [vcoarse for vcoarse, _ in extra[band]]
            if all(abs(lock["vcoarse"] - other) > 5e-3 for other in taken):
                extra[band].append((lock["vcoarse"], 0.5 * (f_up + f_down)))
        if not missed:
            break
        for ratio in missed:
            band = locks[ratio]["band"]
            own = sorted([(vcoarse, measured[(band, vcoarse)]) for vcoarse in vgrid
                          if (band, vcoarse) in measured] + extra[band])
            vcoarse, kc = blocks.lock_point([point[0] for point in own],
                                            [point[1] for point in own], targets[ratio])
            locks[ratio].update(vcoarse=vcoarse, kc=kc)
        pending = missed
    else:
        worst = max(pending, key=lambda ratio: abs(locks[ratio]["lock_error"]))
        raise BenchError(f"N = {worst}: the ring at the fitted lock point runs "
                         f"{100 * locks[worst]['lock_error']:+.2f}% off target")

    # Bands the search never visits take their vcmid frequency from their neighbours
    filled = blocks.fill_column(column)
    table, mask = blocks.fill_table(vgrid, {**{(band, vcmid): f_hz for band, f_hz in
                                               filled.items()}, **measured}, vcmid)
    mask[:, vgrid.index(vcmid)] = [band in column for band in range(blocks.BANDS)]
    kappas = blocks.fill_kappa(vgrid, [(lock["band"], lock["vcoarse"], lock["kappa"])
                                       for lock in locks.values()])
    tuning = model.Tuning(vcoarse=np.array(vgrid), f_hz=table, kappa=kappas, vmid=corner.vmid)
    return tuning, mask, locks, column


# ------------------------------------------------------------------------------
# Cold start and relock through the logic's RTL
# ------------------------------------------------------------------------------

def cold_start(corner, params, tuning, column, pool):
    # The search is left one band step and one count off, both ways. The step is the
    # largest between neighbouring bands that were both run.
    residual = blocks.largest_step(column) + COUNT_SHARE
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
    return residual, max(job.result() for job in jobs)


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
# Bench
# ------------------------------------------------------------------------------

def main():
    started = time.time()
    corner = Corner()
    os.makedirs(corner.workdir, exist_ok=True)

    # Operating point and filter first, because every other run needs vmid and vcmid
    levels, fitted = filter_run(corner)
    corner.vmid, corner.vcmid = levels["vmid"], levels["vcmid"]

    with ThreadPoolExecutor(WORKERS) as rings, ThreadPoolExecutor(10) as pool:
        tuning_job = pool.submit(tuning_runs, corner, rings)
        pump_job = pool.submit(pump_run, corner)
        leak_job = pool.submit(leak_run, corner)
        divider_job = pool.submit(divider_run, corner)
        clock_jobs = {vcoarse: pool.submit(clock_run, corner, vcoarse, f"{vcoarse * 1e3:.0f}")
                      for vcoarse in blocks.VCOARSE_GRID}
        slip_job = pool.submit(slip_windows, corner)

        # Stop at the first failure rather than after the ring runs
        every = [tuning_job, pump_job, leak_job, divider_job, *clock_jobs.values(), slip_job]
        done, _ = wait(every, return_when=FIRST_EXCEPTION)
        failed = [job for job in done if job.exception() is not None]
        if failed:
            STOP.set()
            rings.shutdown(cancel_futures=True)
            pool.shutdown(cancel_futures=True)
            raise failed[0].exception()

        pumps = pump_job.result()
        leaks = leak_job.result()
        t_div = divider_job.result()
        clocks = {vcoarse: job.result() for vcoarse, job in clock_jobs.items()}
        slip = slip_job.result()
        tuning, mask, locks, column = tuning_job.result()

    # Pumps
    scale_up, up = pumps["up"]
    scale_dn, dn = pumps["dn"]
    up_gear, dn_gear = pumps["up_gear"][1], pumps["dn_gear"][1]
    if not all(np.array_equal(scale_up, pumps[state][0]) for state in ("dn", "up_gear", "dn_gear")):
        raise BenchError("pump sweeps do not share their points")
    fine_up, fine_dn = blocks.pump_current(scale_up, up["fine"], dn["fine"], corner.vmid)
    scale_preset, preset = pumps["preset"]
    r_preset = blocks.slope_resistance(scale_preset, preset["coarse"], corner.vcmid)

    # PFD and zero-charge points
    middle = clocks[0.35]
    fine_zero = blocks.pump_zero(middle, "q_fine")
    coarse_zeros = {vcoarse: blocks.pump_zero(cycles, "q_coarse")
                    for vcoarse, cycles in clocks.items()}
    aligned = min(middle, key=lambda cycle: abs(cycle["error"]))
    if abs(aligned["error"]) > 2e-12:
        raise BenchError(f"no clock run within 2 ps of zero phase error")
    if any(cycle["slip"] for cycles in clocks.values() for cycle in cycles):
        raise BenchError("slip flag raised within 20 ps of zero phase error")

    # Held nodes at 125 C
    coarse_scale, coarse_leak = leaks["coarse"]
    fine_scale, fine_leak = leaks["fine"]
    leak_fine = blocks.at(fine_scale, fine_leak, corner.vmid)
    rd_hold = blocks.slope_resistance(fine_scale, fine_leak, corner.vmid)

    # Loop parameters of every ratio
    params = {}
    for ratio, lock in locks.items():
        vcoarse = lock["vcoarse"]
        coarse = blocks.coarse_gears(scale_up, up["coarse"], dn["coarse"], up_gear["coarse"],
                                     dn_gear["coarse"], vcoarse)
        zero_c = float(np.interp(vcoarse, list(coarse_zeros), list(coarse_zeros.values())))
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
            t_zero_f            = fine_zero,
            t_zero_c            = zero_c,
            leak_fine           = leak_fine,
            leak_coarse         = blocks.at(coarse_scale, coarse_leak, vcoarse),
            slip_window         = min(slip),
            rd_hold             = rd_hold,
            r_preset_coarse     = r_preset,
            v_min               = 0.0,
            v_max               = corner.vdd,
        )

    # Bandwidth and margin over every ratio
    margins = {}
    for ratio, p in params.items():
        try:
            margins[ratio] = model.bandwidth_margin(p)
        except ValueError as error:
            raise BenchError(f"N = {ratio}: {error}") from None
    crossovers = [crossover for crossover, _ in margins.values()]
    failures = []

    # The same in the pull-in gear, on the coarse pump's geared current as measured. A
    # failure here still lets the locked figures print, and then fails the bench.
    geared = {}
    for ratio, p in params.items():
        try:
            geared[ratio] = model.bandwidth_margin(model.geared(p))
        except ValueError as error:
            failures.append(f"geared loop at N = {ratio}: {error}")
            break

    # Noise, cold start and relock. A failure here still lets the block figures print,
    # and then fails the bench.
    p28 = params[JITTER_RATIO]
    lock28 = locks[JITTER_RATIO]
    f28 = JITTER_RATIO * blocks.F_REF

    def outcome(job, what):
        try:
            return job.result()
        except (ValueError, KeyError, OSError, RuntimeError) as error:
            failures.append(f"{what}: {error}")
            return None

    with ThreadPoolExecutor(10) as pool:
        noise_job = pool.submit(noise_sources, corner, p28, lock28)
        cold_job = pool.submit(cold_start, corner, params, tuning, column, pool)
        relock_job = pool.submit(relock, corner, p28, tuning)
        sources = outcome(noise_job, "phase noise")
        cold = outcome(cold_job, "cold start")
        relocked = outcome(relock_job, "relock")

    late = {}
    if relocked is not None:
        late["relock_ns"] = relocked[1]
        late["relock_vfine_offset_mv"] = relocked[0] * 1e3
    if cold is not None:
        late["coldstart_us"] = cold[1]
        late["coldstart_residual_pct"] = cold[0] * 100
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
        "bw_min_mhz":        min(crossovers) / 1e6,
        "bw_max_mhz":        max(crossovers) / 1e6,
        "pm_min_deg":        min(margin for _, margin in margins.values()),
        "coarse_zero_ps":    blocks.signed_worst(coarse_zeros.values()) * 1e12,
        "fine_zero_ps":      fine_zero * 1e12,
        "kappa":             lock28["kappa"],
        "icp_f_ua":          p28.icp_f * 1e6,
        "icp_c_ua":          p28.icp_c * 1e6,
        "icp_f_mismatch_pct": p28.icp_f_mismatch * 100,
        "icp_c_mismatch_pct": p28.icp_c_mismatch * 100,
        "icp_c_gear_ua":     p28.icp_c_gear * 1e6,
        "gear_ratio":        p28.icp_c_gear / p28.icp_c,
        "icp_c_gear_mismatch_pct": p28.icp_c_gear_mismatch * 100,
        "gear_ratio_min":    min(p.icp_c_gear / p.icp_c for p in params.values()),
        "r1_kohm":           p28.r1 / 1e3,
        "c1_pf":             p28.c1 * 1e12,
        "c2_pf":             p28.c2 * 1e12,
        "rd_kohm":           p28.rd / 1e3,
        "cc_pf":             p28.cc * 1e12,
        "leak_coarse_na":    p28.leak_coarse * 1e9,
        "leak_fine_na":      p28.leak_fine * 1e9,
        "droop_coarse_mv":   droop_coarse * 1e3,
        "droop_fine_mv":     droop_fine * 1e3,
        "droop_pct":         100 * (p28.kc * droop_coarse + p28.kf * droop_fine) / f28,
        "t_div_ps":          t_div * 1e12,
        "t_refbuf_ps":       aligned["refbuf_delay"] * 1e12,
        "overlap_ps":        aligned["overlap"] * 1e12,
        "slip_window_ps":    min(slip) * 1e12,
        "slip_late_ps":      slip[0] * 1e12,
        "slip_early_ps":     slip[1] * 1e12,
        "slip_resolution_ps": SLIP_RESOLUTION * 1e12,
        "vmid_v":            corner.vmid,
        "vcmid_v":           corner.vcmid,
        "band_28":           lock28["band"],
        "vcoarse_28_v":      lock28["vcoarse"],
        "kf_28_ghz_per_v":   p28.kf / 1e9,
        "kc_28_ghz_per_v":   p28.kc / 1e9,
        "lock_error_max_pct": 100 * max(abs(lock["lock_error"]) for lock in locks.values()),
    }
    if len(geared) == len(params):
        figures["pm_gear_deg"] = min(margin for _, margin in geared.values())
        figures["bw_gear_max_mhz"] = max(crossover for crossover, _ in geared.values()) / 1e6
    for vcoarse, zero in coarse_zeros.items():
        figures[f"coarse_zero_{vcoarse * 1e3:.0f}_ps"] = zero * 1e12
    figures.update(late)

    record = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "params": {str(ratio): p.to_dict() for ratio, p in params.items()},
        "tuning": tuning.to_dict(),
        "tuning_measured": mask.tolist(),
        "locks": {str(ratio): lock for ratio, lock in locks.items()},
        "margins": {str(ratio): {"crossover_hz": crossover, "margin_deg": margin}
                    for ratio, (crossover, margin) in margins.items()},
        "geared_margins": {str(ratio): {"crossover_hz": crossover, "margin_deg": margin}
                           for ratio, (crossover, margin) in geared.items()},
        "figures": figures,
        "noise": {name: float(value) for name, value in noise_figures.items()
                  if np.ndim(value) == 0},
    }
    with open(os.path.join(corner.workdir, "params.json"), "w") as handle:
        json.dump(record, handle, indent=1)

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"model_run_s = {time.time() - started:.0f}")
    if failures:
        raise BenchError(failures[0])


if __name__ == "__main__":
    try:
        main()
        spice.print_cpu()
    except (ValueError, KeyError, OSError, RuntimeError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
