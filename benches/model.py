#!/usr/bin/env python3
# ==============================================================================
# model.py : block fits at the corner and the loop model
# ==============================================================================

import json
import os
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

import numpy as np  # noqa: E402

from ermis import blocks, measure, model, spice, vco  # noqa: E402

WORKERS = 2
FILTER_VCOARSE = 0.35
DIVIDER_RATIO = 28
JITTER_RATIO = 28
SLIP_INSIDE = 10e-12
SLIP_OUTSIDE = 200e-12
RING_STEP_PS = 2.0
LOCK_TOLERANCE = 0.005


# Every ngspice run takes one of these, so that no more than WORKERS run at once
SIMULATORS = threading.Semaphore(WORKERS)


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
        with SIMULATORS:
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
    corner.run("pump", text, expect=["pump_up.dat", "pump_dn.dat", "pump_preset.dat"])
    columns = ("i(vfine)", "i(vcoarse)")
    tables = {}
    for state in ("up", "dn", "preset"):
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
    return blocks.divider_delay(corner.wave("divider.dat"), corner.vdd)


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


def slip_window(corner, sign):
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

    return blocks.bisect_window(slipped, sign * SLIP_INSIDE, sign * SLIP_OUTSIDE)


# ------------------------------------------------------------------------------
# Tuning table
# ------------------------------------------------------------------------------

def tuning_runs(corner, pool):
    folder = os.path.join(corner.workdir, "ring")
    vgrid = blocks.grid(corner.vcmid)
    vcmid = min(vgrid, key=lambda point: abs(point - corner.vcmid))
    targets = [ratio * blocks.F_REF for ratio in blocks.RATIOS]

    def ring(band, vcoarse, vfine):
        with SIMULATORS:
            return vco.ring_frequency(corner.header, corner.netlist, folder, band, vcoarse,
                                      vfine, corner.vmid, step_ps=RING_STEP_PS)

    def batch(points):
        jobs = {point: pool.submit(ring, *point) for point in points}
        return {point: job.result() for point, job in jobs.items()}

    # Every band at vcmid
    measured = {}
    for (band, vcoarse, _), f_hz in batch([(band, vcmid, corner.vmid)
                                           for band in range(blocks.BANDS)]).items():
        measured[(band, vcoarse)] = f_hz
    column = {band: measured[(band, vcmid)] for band in range(blocks.BANDS)}
    if blocks.search_steps(column, targets):
        raise BenchError("band search needs a band that was not run")
    bands = {ratio: blocks.search_band(column.get, target)
             for ratio, target in zip(blocks.RATIOS, targets)}

    # Locked bands over the whole grid
    points = [(band, vcoarse, corner.vmid) for band in sorted(set(bands.values()))
              for vcoarse in vgrid if (band, vcoarse) not in measured]
    for (band, vcoarse, _), f_hz in batch(points).items():
        measured[(band, vcoarse)] = f_hz

    # Lock point, Kc and Kf of every ratio
    locks = {}
    for ratio, target in zip(blocks.RATIOS, targets):
        band = bands[ratio]
        row = [measured[(band, vcoarse)] for vcoarse in vgrid]
        try:
            vcoarse, kc = blocks.lock_point(vgrid, row, target)
        except ValueError as error:
            raise BenchError(f"N = {ratio} on band {band}: {error}") from None
        locks[ratio] = {"band": band, "vcoarse": vcoarse, "kc": kc}
    fine = batch([(lock["band"], round(lock["vcoarse"], 5), corner.vmid + sign * blocks.FINE_STEP)
                  for lock in locks.values() for sign in (1, -1)])
    # The pair's mean is the ring at the lock point itself, which checks the table
    for ratio, lock in locks.items():
        key = (lock["band"], round(lock["vcoarse"], 5))
        f_up = fine[key + (corner.vmid + blocks.FINE_STEP,)]
        f_down = fine[key + (corner.vmid - blocks.FINE_STEP,)]
        lock["kappa"] = blocks.kappa(f_up, f_down)
        lock["kf"] = (f_up - f_down) / (2 * blocks.FINE_STEP)
        lock["lock_error"] = 0.5 * (f_up + f_down) / (ratio * blocks.F_REF) - 1
        if abs(lock["lock_error"]) > LOCK_TOLERANCE:
            raise BenchError(f"N = {ratio}: the ring at the fitted lock point runs "
                             f"{100 * lock['lock_error']:+.2f}% off target")

    table, mask = blocks.fill_table(vgrid, measured, vcmid)
    kappas = blocks.fill_kappa(vgrid, [(lock["band"], lock["vcoarse"], lock["kappa"])
                                       for lock in locks.values()])
    tuning = model.Tuning(vcoarse=np.array(vgrid), f_hz=table, kappa=kappas, vmid=corner.vmid)
    return tuning, mask, locks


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
        slip_jobs = [pool.submit(slip_window, corner, sign) for sign in (1, -1)]

        pumps = pump_job.result()
        leaks = leak_job.result()
        t_div = divider_job.result()
        clocks = {vcoarse: job.result() for vcoarse, job in clock_jobs.items()}
        slip = [job.result() for job in slip_jobs]
        tuning, mask, locks = tuning_job.result()

    # Pumps
    scale_up, up = pumps["up"]
    scale_dn, dn = pumps["dn"]
    if not np.array_equal(scale_up, scale_dn):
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
        coarse_up, coarse_dn = blocks.pump_current(scale_up, up["coarse"], dn["coarse"], vcoarse)
        zero_c = float(np.interp(vcoarse, list(coarse_zeros), list(coarse_zeros.values())))
        params[ratio] = model.Params(
            ratio           = ratio,
            kf              = lock["kf"],
            kc              = lock["kc"],
            icp_f           = 0.5 * (fine_up + fine_dn),
            icp_c           = 0.5 * (coarse_up + coarse_dn),
            r1              = fitted["r1"],
            c1              = fitted["c1"],
            c2              = fitted["c2"],
            rd              = fitted["rp"],
            cc              = fitted["cc"],
            vmid            = corner.vmid,
            vcmid           = corner.vcmid,
            t_div           = t_div,
            t_overlap       = aligned["overlap"],
            icp_f_mismatch  = blocks.mismatch(fine_up, fine_dn),
            icp_c_mismatch  = blocks.mismatch(coarse_up, coarse_dn),
            t_zero_f        = fine_zero,
            t_zero_c        = zero_c,
            leak_fine       = leak_fine,
            leak_coarse     = blocks.at(coarse_scale, coarse_leak, vcoarse),
            slip_window     = min(slip),
            rd_hold         = rd_hold,
            r_preset_coarse = r_preset,
        )

    # Bandwidth and margin over every ratio
    margins = {}
    for ratio, p in params.items():
        try:
            margins[ratio] = model.bandwidth_margin(p)
        except ValueError as error:
            raise BenchError(f"N = {ratio}: {error}") from None
    crossovers = [crossover for crossover, _ in margins.values()]

    p28 = params[JITTER_RATIO]
    droop_coarse = blocks.droop(p28.leak_coarse, p28.cc)
    droop_fine = blocks.droop(p28.leak_fine, p28.c1 + p28.c2)
    lock28 = locks[JITTER_RATIO]
    f28 = JITTER_RATIO * blocks.F_REF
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
        "vmid_v":            corner.vmid,
        "vcmid_v":           corner.vcmid,
        "band_28":           lock28["band"],
        "vcoarse_28_v":      lock28["vcoarse"],
        "kf_28_ghz_per_v":   p28.kf / 1e9,
        "kc_28_ghz_per_v":   p28.kc / 1e9,
        "lock_error_max_pct": 100 * max(abs(lock["lock_error"]) for lock in locks.values()),
    }
    for vcoarse, zero in coarse_zeros.items():
        figures[f"coarse_zero_{vcoarse * 1e3:.0f}_ps"] = zero * 1e12

    record = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "params": {str(ratio): p.to_dict() for ratio, p in params.items()},
        "tuning": tuning.to_dict(),
        "tuning_measured": mask.tolist(),
        "locks": {str(ratio): lock for ratio, lock in locks.items()},
        "margins": {str(ratio): {"crossover_hz": crossover, "margin_deg": margin}
                    for ratio, (crossover, margin) in margins.items()},
        "figures": figures,
    }
    with open(os.path.join(corner.workdir, "params.json"), "w") as handle:
        json.dump(record, handle, indent=1)

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"model_run_s = {time.time() - started:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError, spice.SpiceError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
