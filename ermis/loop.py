# ==============================================================================
# loop.py : closed-loop transistor run of the whole analog IP
# ==============================================================================

import csv
import os
import time

import numpy as np

from ermis import measure, spice, vco

F_REF = 250e6
T_REF = 1.0 / F_REF

CONTROLS = ("b0 b1 b2 b3 b4 p0 p1 p2 p3 bias_en ring_en div_rst pfd_en pump_en "
            "coarse_en preset hold out_en").split()


# ------------------------------------------------------------------------------
# Preset codes and voltages
# ------------------------------------------------------------------------------

def choose_band(frequency_at, target, vcmid):
    """Binary search MSB first for the slowest band still at or above target at vcmid,
    then keep whichever of it and the next slower band lies nearer the target."""
    code = 0
    for bit in (16, 8, 4, 2, 1):
        if frequency_at(code | bit, vcmid) >= target:
            code |= bit
    if code < 31:
        here, slower = frequency_at(code, vcmid), frequency_at(code + 1, vcmid)
        if abs(slower - target) < abs(here - target):
            code += 1
    return code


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


# ------------------------------------------------------------------------------
# Testbench deck of the analog top
# ------------------------------------------------------------------------------

def analog_deck(title, includes, vdd, band, ratio, vcoarse, vmid, t_release, t_pfd,
                t_ref, t_stop, max_step, probes, outfile):
    bits = {f"b{i}": (band >> i) & 1 for i in range(5)}
    bits.update({f"p{i}": ((ratio - 16) >> i) & 1 for i in range(4)})
    edge = 20e-12

    lines = [f"* {title}", includes, ".option method=trap", "",
             "* supplies and reference",
             "* The run starts from a supply ramp with uic, because at -40 C the operating",
             "* point of the stopped ring and the PFD's dynamic nodes does not converge.",
             "Vdd      vdd 0 pwl(0 0 100p {vdd})",
             f"Vref     ref_src 0 pulse(0 {{vdd}} {t_ref:.6e} 30p 30p {T_REF / 2 - 30e-12:.6e} "
             f"{T_REF:.6e})",
             "Rref     ref_src ref_in 50", "",
             "* static controls"]
    for name, value in bits.items():
        lines.append(f"V{name:<8} {name} 0 {vdd * value:.4f}")
    for name in ("bias_en", "pump_en", "coarse_en", "out_en"):
        lines.append(f"V{name:<8} {name} 0 {vdd:.4f}")
    for name in ("preset", "hold"):
        lines.append(f"V{name:<8} {name} 0 0")
    lines += ["",
              "* timed controls",
              f"Vring_en ring_en 0 pwl(0 0 200p 0 {200e-12 + edge:.4e} {vdd:.4f})",
              f"Vdiv_rst div_rst 0 pwl(0 {vdd:.4f} {t_release:.6e} {vdd:.4f} "
              f"{t_release + edge:.6e} 0)",
              f"Vpfd_en  pfd_en 0 pwl(0 0 {t_pfd:.6e} 0 {t_pfd + edge:.6e} {vdd:.4f})", "",
              "* clock-tree load",
              "Cload    clk_out 0 20f", "",
              "xip vdd 0 ref_in " + " ".join(CONTROLS) + " clk_out slip ermis_analog",
              f".ic v(xip.vcoarse)={vcoarse:.6f} v(xip.vfine)={vmid:.6f} v(xip.xfilter.zero)={vmid:.6f}",
              f".tran {max_step:.3e} {t_stop:.9e} 0 {max_step:.3e} uic",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "run",
              f"wrdata {outfile} " + " ".join(probes),
              ".endc",
              ".end", ""]
    return "\n".join(lines)


def figures(wave, aligned, t_stop, vdd, kf):
    """Lock figures of a closed-loop record, and the per-cycle lock trace.

    Phase errors count from the reference edge that meets the divider's first
    edge; power and spur come from the last 100 ns of the record.
    """
    vmid = vdd / 2
    time_all = wave["time"]

    # The deck rounds t_stop, so the record may end a few femtoseconds short of it.
    end = time_all[-1]
    if end < t_stop - 1e-12:
        raise ValueError(f"loop run stopped at {end * 1e9:.3f} ns of {t_stop * 1e9:.3f} ns")

    keep = time_all > aligned - T_REF / 4
    t = time_all[keep]
    ref, div = wave["v(xip.ref)"][keep], wave["v(xip.div)"][keep]
    vfine, vcoarse = wave["v(xip.vfine)"][keep], wave["v(xip.vcoarse)"][keep]
    ref_times, errors = measure.phase_errors(t, ref, div, vmid, times=True)

    window = end - 100e-9
    tail = t > window
    results = {
        "initial_error_ps": errors[0] * 1e12,
        "phase_error_ps": measure.worst_abs(errors, last=20) * 1e12,
        "power_mw": measure.power_mw(t, wave["i(vdd)"][keep], vdd, window, end),
        "spur_dbc": measure.spur_dbc(t[tail], vfine[tail], F_REF, kf, settle_fraction=0.0),
    }
    lock = (ref_times, errors, np.interp(ref_times, t, vfine), np.interp(ref_times, t, vcoarse))
    return results, lock


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    root = os.getcwd()
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    workdir = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    vmid = vdd / 2
    ratio = 28
    target = ratio * F_REF
    levels = [os.path.join(root, "spice", name) for name in ("ring.sp", "divider.sp", "ermis_analog.sp")]
    includes = spice.header_lines(header, netlist, *levels)

    # Ring at this corner
    ring_dir = os.path.join(workdir, "ring")
    def frequency_at(band, vcoarse, vfine=vmid):
        return vco.ring_frequency(header, netlist, ring_dir, band, vcoarse, vfine, vmid)
    band = choose_band(frequency_at, target, vco.VCOARSE_MID)
    vcoarse, f_preset = solve_vcoarse(frequency_at, band, target, vco.VCOARSE_LOW, vco.VCOARSE_HIGH)
    f_up = frequency_at(band, vcoarse, vmid + 0.05)
    f_down = frequency_at(band, vcoarse, vmid - 0.05)
    kf = (f_up - f_down) / 0.10
    print(f"preset_band = {band}")
    print(f"preset_vcoarse_v = {vcoarse:.5f}")
    print(f"preset_f_ghz = {f_preset / 1e9:.5f}")
    print(f"kf_ghz_per_v = {kf / 1e9:.4f}")

    # Open-loop run for the divider's first edge and the buffered reference's delay
    t_release = 3e-9
    probes = ["v(xip.ref)", "v(xip.div)", "v(xip.vfine)", "v(xip.vcoarse)", "i(vdd)"]
    t_open = t_release + (1.5 * ratio + 4) / target
    deck = analog_deck("ERMIS open-loop alignment run", includes, vdd, band, ratio, vcoarse, vmid,
                       t_release, 1.0, 0.0, t_open, 2e-12, probes, "open.txt")
    spice.run(deck, workdir, "open", expect=["open.txt"])
    wave = measure.read_wrdata(os.path.join(workdir, "open.txt"))
    div_edges = measure.crossings(wave["time"], wave["v(xip.div)"], vmid)
    ref_edges = measure.crossings(wave["time"], wave["v(xip.ref)"], vmid)

    # The divider may raise its output once on leaving reset, so the edge to align
    # on is the first that ends a whole count. The reference buffer's delay is read
    # after the supply ramp, from a source that starts its edges at time zero.
    counted = div_edges[div_edges > t_release + 0.5 * ratio / target]
    settled = ref_edges[ref_edges > 1e-9]
    if len(counted) < 1 or len(settled) < 1:
        raise ValueError("open-loop run shows no counted divider edge or no reference edge")
    ref_delay = settled[0] % T_REF
    first_div = counted[0]

    # Closed loop: move the reference so that its buffered edge leads the divider by 100 ps
    initial_error = 100e-12
    t_ref = (first_div - initial_error - ref_delay) % T_REF
    aligned = first_div - initial_error
    t_pfd = aligned - T_REF / 2
    settle = 300e-9
    t_stop = first_div + settle
    deck = analog_deck("ERMIS closed-loop lock run", includes, vdd, band, ratio, vcoarse, vmid,
                       t_release, t_pfd, t_ref, t_stop, 2e-12, probes, "loop.txt")
    started = time.time()
    spice.run(deck, workdir, "loop", timeout_s=7200, expect=["loop.txt"])
    loop_seconds = time.time() - started

    wave = measure.read_wrdata(os.path.join(workdir, "loop.txt"))
    results, lock = figures(wave, aligned, t_stop, vdd, kf)
    for name, value in results.items():
        print(f"{name} = {value:.4f}")
    print(f"loop_run_s = {loop_seconds:.0f}")

    with open(os.path.join(workdir, "lock.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["time_s", "phase_error_s", "vfine_v", "vcoarse_v"])
        for row in zip(*lock):
            writer.writerow([f"{row[0]:.6e}", f"{row[1]:.6e}", f"{row[2]:.6f}", f"{row[3]:.6f}"])


if __name__ == "__main__":
    main()
