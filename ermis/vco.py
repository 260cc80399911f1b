# ==============================================================================
# vco.py : ring oscillator runs and band-table figures
# ==============================================================================

import os
import re

import numpy as np

from ermis import measure, spice

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RING_SP = os.path.join(ROOT, "spice", "ring.sp")

VCOARSE_LOW = 0.20
VCOARSE_MID = 0.35
VCOARSE_HIGH = 0.50
FINE_STEP = 0.05
BANDS = 32

# Run length. The open bits' bottom plates settle through their bias resistors with a
# time constant near 0.4 ns, so periods are timed only after SETTLE_S.
SETTLE_S = 0.8e-9
PERIODS = 4
F_SLOWEST = 1.0e9
STEPS_PER_CYCLE = 50


# Bench load standing for the divider input and the output buffer input
LOAD_CAP = "3f"
LOAD_NFIN = 4


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def header_vdd(header):
    """The supply of a corner header, read from its .param vdd line."""
    with open(header) as handle:
        for line in handle:
            match = re.match(r"\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", line, re.I)
            if match:
                return float(match.group(1))
    raise ValueError(f"{header}: no .param vdd line")


def ring_deck(header, netlist, band, vcoarse, vfine, vmid, vdd, tstop_ns, step_ps, wrfile,
              ring_sp=RING_SP):
    """A transient deck of the ring at one band and control setting, enabled at 100 ps."""
    if not 0 <= band < BANDS:
        raise ValueError(f"band {band} lies outside 0 to {BANDS - 1}")
    ramp = f"pwl(0 0 50p {vdd:.4f})"
    bits = [ramp if band >> bit & 1 else "0" for bit in range(5)]
    lines = [
        f"* ring at band {band}, vcoarse {vcoarse:.4f} V, vfine {vfine:.4f} V",
        spice.header_lines(header, netlist, ring_sp),
        ".option method=trap",
        "",
        "* The supply ramps from zero because the stopped ring's operating point does not",
        "* always converge at the cold corner.",
        f"Vdd     vdd     0 {ramp}",
        f"Vcoarse vcoarse 0 {vcoarse:.5f}",
        f"Vfine   vfine   0 {vfine:.5f}",
        f"Vmid    vmid    0 {vmid:.5f}",
        f"Ven     en      0 pwl(0 0 100p 0 120p {vdd:.4f})",
    ]
    lines += [f"Vb{bit}     b{bit}      0 {level}" for bit, level in enumerate(bits)]
    lines += [
        "",
        "Xring vdd 0 vcoarse vfine vmid b0 b1 b2 b3 b4 en out ring",
        f"Cload out  0 {LOAD_CAP}",
        f"Nlp   next out vdd vdd pmos_rvt l=21n nfin={LOAD_NFIN}",
        f"Nln   next out 0   0   nmos_rvt l=21n nfin={LOAD_NFIN}",
        "Cnext next 0 1f",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {step_ps / 4:.3g}p {tstop_ns:.4g}n 0 {step_ps:.3g}p",
        f"wrdata {wrfile} v(out) i(vdd)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# One run
# ------------------------------------------------------------------------------

class TooShort(ValueError):
    pass


def ring_run(header, netlist, workdir, band, vcoarse, vfine, vmid, tstop_ns=3.0, step_ps=1.0,
             vdd=None, ring_sp=RING_SP):
    """Frequency in Hz and mean supply power in W of the ring over its measured periods."""
    if vdd is None:
        vdd = header_vdd(header)
    workdir = os.path.abspath(workdir)
    os.makedirs(workdir, exist_ok=True)

    name = f"ring_b{band:02d}_c{vcoarse * 1e3:.0f}_f{vfine * 1e3:.0f}"
    wrfile = f"{name}.txt"
    deck = ring_deck(header, netlist, band, vcoarse, vfine, vmid, vdd, tstop_ns, step_ps, wrfile,
                     ring_sp)
    spice.run(deck, workdir, name, expect=[wrfile])
    data = measure.read_wrdata(os.path.join(workdir, wrfile))

    t, v = data["time"], data["v(out)"]
    settled = t >= SETTLE_S
    edges = measure.crossings(t[settled], v[settled], vdd / 2, "rise")
    if len(edges) < 4:
        raise TooShort(f"{name}: {max(len(edges) - 1, 0)} whole periods in {tstop_ns} ns, need 3")
    f_hz = measure.frequency(t[settled], v[settled], vdd / 2, skip_cycles=0)
    power_w = measure.power_mw(t, data["i(vdd)"], vdd, edges[0], edges[-1]) * 1e-3
    return f_hz, power_w


def ring_frequency(header, netlist, workdir, band, vcoarse, vfine, vmid, tstop_ns=3.0,
                   step_ps=1.0):
    """Frequency in Hz of the ring at one band and control setting."""
    try:
        return ring_run(header, netlist, workdir, band, vcoarse, vfine, vmid, tstop_ns,
                        step_ps)[0]
    except TooShort:
        return ring_run(header, netlist, workdir, band, vcoarse, vfine, vmid, 3 * tstop_ns,
                        step_ps)[0]


def run_length(f_expected=None):
    """Stop time in ns and largest step in ps for PERIODS periods after start-up."""
    if f_expected is None:
        return 3.0, 1.0
    tstop_ns = SETTLE_S * 1e9 + PERIODS / f_expected * 1e9
    step_ps = min(2.0, 1e12 / (STEPS_PER_CYCLE * f_expected))
    return round(tstop_ns, 3), round(step_ps, 3)


# ------------------------------------------------------------------------------
# Fine gain
# ------------------------------------------------------------------------------

def kappa(f_up, f_down, f_centre, step=FINE_STEP):
    """Fine gain as a share of frequency, per volt, from runs at vmid plus and minus step."""
    if not (f_up > 0 and f_down > 0 and f_centre > 0 and step > 0):
        raise ValueError("fine-gain runs need positive frequencies and step")
    return (f_up - f_down) / (2 * step) / f_centre


def coarse_share(f_low, f_high, v_low=VCOARSE_LOW, v_high=VCOARSE_HIGH):
    """Coarse gain share Kc/f per volt over the coarse range, about the geometric mean."""
    if not (f_low > 0 and f_high > 0 and v_high > v_low):
        raise ValueError("coarse share needs positive frequencies and an ordered range")
    return (f_high - f_low) / (v_high - v_low) / np.sqrt(f_low * f_high)


# ------------------------------------------------------------------------------
# Bench figures
# ------------------------------------------------------------------------------

FIGURES = ("f_low_ghz", "f_high_ghz", "overlap_min_pct", "step_max_pct", "span_min_pct",
           "kappa_min_per_v", "kappa_max_per_v", "kc_share_per_v")


def figures(rows, vmid, fine_step=FINE_STEP):
    """Bench figures from (band, vcoarse, vfine, f_hz) rows.

    Band rows sit at vfine = vmid and vcoarse at either end of the coarse range. Fine rows
    sit at vmid plus and minus fine_step, and pair up by band and vcoarse.
    """
    table = {}
    fine = {}
    for row in rows:
        if len(row) != 4:
            raise ValueError(f"row {row!r} does not hold four fields")
        band, vcoarse, vfine, f_hz = int(row[0]), float(row[1]), float(row[2]), float(row[3])
        if not (np.isfinite(f_hz) and f_hz > 0):
            raise ValueError(f"band {band} has an invalid frequency {row[3]!r}")
        if abs(vfine - vmid) < 1e-6:
            if abs(vcoarse - VCOARSE_LOW) < 1e-6:
                end = 0
            elif abs(vcoarse - VCOARSE_HIGH) < 1e-6:
                end = 1
            else:
                continue
            table.setdefault(band, [None, None])
            if table[band][end] is not None:
                raise ValueError(f"band {band} at {vcoarse} V appears twice")
            table[band][end] = f_hz
        elif abs(abs(vfine - vmid) - fine_step) < 1e-6:
            side = 0 if vfine > vmid else 1
            pair = fine.setdefault((band, round(vcoarse, 6)), [None, None])
            if pair[side] is not None:
                raise ValueError(f"band {band} fine run at {vcoarse} V, {vfine} V appears twice")
            pair[side] = f_hz
        else:
            raise ValueError(f"row {row!r} has vfine off vmid by neither 0 nor {fine_step} V")

    for band, ends in table.items():
        if None in ends:
            raise ValueError(f"band {band} lacks a run at one end of the coarse range")
    band_rows = [(band, low, high, None) for band, (low, high) in table.items()]
    result = measure.band_figures(band_rows, BANDS)

    kappas = []
    for (band, vcoarse), (f_up, f_down) in sorted(fine.items()):
        if f_up is None or f_down is None:
            raise ValueError(f"band {band} at {vcoarse} V lacks one of its fine-gain runs")
        kappas.append(kappa(f_up, f_down, (f_up + f_down) / 2, fine_step))
    if not kappas:
        raise ValueError("no fine-gain runs")
    result["kappa_min_per_v"] = float(min(kappas))
    result["kappa_max_per_v"] = float(max(kappas))
    result["kc_share_per_v"] = float(np.mean([coarse_share(low, high)
                                              for low, high in table.values()]))
    return result
