#!/usr/bin/env python3
# ==============================================================================
# mismatch.py : static phase offset of the PFD and pumps over seeds
# ==============================================================================

import math
import os
import re
import string
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

import numpy as np  # noqa: E402

from ermis import blocks, measure, noise, spice  # noqa: E402

# ------------------------------------------------------------------------------
# Seeds and threshold spread
# ------------------------------------------------------------------------------

# sigma(Vt) = 25 mV / sqrt(nfin * L / 21 nm), drawn as each device's delvtrand
SEEDS          = tuple(range(1, 11))
SIGMA_VT       = 0.025
LENGTH_UNIT    = 21e-9
MISMATCHED     = ("pfd", "cp_coarse", "cp_fine", "bias")
NOMINAL        = ("refbuf",)

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

VCOARSE        = (0.20, 0.35, 0.50)
SKEWS          = (-10e-12, 0.0, 10e-12)
FIRST_EDGE     = 0.5e-9
WINDOW_BEFORE  = 0.15e-9
CHARGE_WINDOW  = 0.8e-9
EDGE_ALLOWANCE = 0.1e-9
MAX_STEP       = 2e-12
WORKERS        = 2
PROBES         = "v(ref) v(div) i(vcoarse)"

# A +25 mV delvtrand on one device must move its threshold by 25 mV within this
DVT_STEP       = 0.025
DVT_TOLERANCE  = 0.0005

DECK = os.path.join(ROOT, "benches", "mismatch.sp")
LENGTH = re.compile(r"^\s*([0-9.]+(?:e-?\d+)?)\s*(n|u)?\s*$", re.I)


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Threshold offsets
# ------------------------------------------------------------------------------

def sigma_vt(nfin, length):
    """Threshold spread of one device in volts."""
    if not (nfin > 0 and length > 0):
        raise ValueError("sigma(Vt) needs a positive fin count and length")
    return SIGMA_VT / math.sqrt(nfin * length / LENGTH_UNIT)


def parse_length(text):
    match = LENGTH.match(text)
    if not match:
        raise ValueError(f"device length '{text}' is not a number in m, nm or um")
    scale = {None: 1.0, "n": 1e-9, "u": 1e-6}[match.group(2) and match.group(2).lower()]
    return float(match.group(1)) * scale


def device_size(line):
    """(nfin, length in m) of one device line, both of which it must give once."""
    fields = dict(field.lower().split("=", 1) for field in line.split() if "=" in field)
    if "nfin" not in fields or "l" not in fields:
        raise ValueError(f"device line gives no nfin or l: {line.strip()}")
    try:
        nfin = int(fields["nfin"])
    except ValueError:
        raise ValueError(f"device line has a garbled nfin: {line.strip()}") from None
    return nfin, parse_length(fields["l"])


def seeded_netlist(library, seed):
    """Subcircuit text of every cell, with delvtrand on each device of the mismatched cells.

    Returns the text and the offsets drawn, by cell and device name.
    """
    missing = [cell for cell in MISMATCHED + NOMINAL if cell not in library]
    if missing:
        raise ValueError(f"no subcircuit {missing[0]} in the netlist")
    rng = np.random.default_rng(seed)
    offsets = {}
    parts = []
    for cell in MISMATCHED + NOMINAL:
        ports, body = library[cell]
        lines = [f".subckt {cell} {' '.join(ports)}"]
        for line in body:
            if cell in MISMATCHED and line.split()[0][0].lower() == "n":
                if "delvtrand" in line.lower():
                    raise ValueError(f"{cell}: a device already sets delvtrand: {line.strip()}")
                nfin, length = device_size(line)
                value = float(rng.normal(0.0, sigma_vt(nfin, length)))
                offsets[(cell, line.split()[0])] = value
                line = f"{line} delvtrand={value:.6e}"
            lines.append(line)
        lines.append(".ends")
        parts.append("\n".join(lines))
    if not offsets:
        raise ValueError("no device received a threshold offset")
    return "\n\n".join(parts) + "\n", offsets


# ------------------------------------------------------------------------------
# One cycle, the zero-charge point and the figures
# ------------------------------------------------------------------------------

def cycle(wave, vdd, window=CHARGE_WINDOW):
    """Phase error at the PFD inputs and the coarse pump's charge over the first cycle.

    The charge is taken from just before the reference edge for window seconds,
    which holds the pulses and their settling. Outside it the pump is tri-stated.
    """
    for column in ("time", "v(ref)", "v(div)", "i(vcoarse)"):
        if column not in wave:
            raise ValueError(f"cycle record has no column {column}")
    t = wave["time"]
    level = vdd / 2
    ref = measure.crossings(t, wave["v(ref)"], level, "rise")
    div = measure.crossings(t, wave["v(div)"], level, "rise")
    if len(ref) < 1 or len(div) < 1:
        raise ValueError("cycle record shows no reference or divider edge")
    start = ref[0] - WINDOW_BEFORE
    stop = start + window
    if t[0] > start:
        raise ValueError(f"cycle record starts at {t[0] * 1e9:.3f} ns, inside its window")
    if t[-1] < stop:
        raise ValueError(f"cycle record ends at {t[-1] * 1e9:.3f} ns, before its window "
                         f"({stop * 1e9:.3f} ns)")
    return float(div[0] - ref[0]), blocks.charge(t, wave["i(vcoarse)"], start, stop)


def zero_point(cycles):
    """Phase error at which the coarse charge per cycle is zero, from (error, charge) pairs."""
    return blocks.zero_crossing([error for error, _ in cycles], [charge for _, charge in cycles])


def figures(offsets, seeds=SEEDS, levels=VCOARSE):
    """Figures from the offsets in seconds, keyed by (seed, vcoarse); every key must be there."""
    missing = [(seed, level) for seed in seeds for level in levels if (seed, level) not in offsets]
    if missing:
        raise ValueError(f"no offset for seed {missing[0][0]} at vcoarse {missing[0][1]:.2f} V")
    values = {key: float(offsets[key]) for key in offsets}
    if not all(math.isfinite(value) for value in values.values()):
        raise ValueError("an offset is not finite")
    worst = max(values, key=lambda key: abs(values[key]))
    spread = [np.std([values[(seed, level)] for seed in seeds]) for level in levels]
    result = {
        "offset_ps":        abs(values[worst]) * 1e12,
        "offset_signed_ps": values[worst] * 1e12,
        "offset_seed":      worst[0],
        "offset_vcoarse_v": worst[1],
        "offset_mean_ps":   float(np.mean(list(values.values()))) * 1e12,
        "offset_sigma_ps":  max(spread) * 1e12,
    }
    for seed in seeds:
        result[f"offset_seed{seed}_ps"] = blocks.signed_worst(
            [values[(seed, level)] for level in levels]) * 1e12
    return result


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def stop_time():
    """End of each transient: the charge window after the reference edge, which the
    reference buffer delays by less than EDGE_ALLOWANCE."""
    return FIRST_EDGE + EDGE_ALLOWANCE - WINDOW_BEFORE + CHARGE_WINDOW


def runs(vdd, prefix):
    """Control lines of every level and skew of one seed, one transient each."""
    stop = stop_time()
    lines = []
    for level in VCOARSE:
        lines.append(f"alter vcoarse dc = {level:.4f}")
        for index, skew in enumerate(SKEWS):
            lines += [f"alter @vdiv[pulse] = [ 0 {vdd:.4f} {FIRST_EDGE + skew:.5e} 30p 30p 1.97n 4n ]",
                      f"tran 10p {stop:.4e} 0 {MAX_STEP:.1e}",
                      f"wrdata {record_name(prefix, level, index)} {PROBES}"]
    return "\n".join(lines)


def record_name(prefix, level, index):
    return f"{prefix}_{level * 1e3:.0f}_{index}.dat"


def deck(header, netlist, vdd, prefix):
    with open(DECK) as handle:
        template = string.Template(handle.read())
    return template.substitute(header=header, netlist=netlist, first_edge=f"{FIRST_EDGE:.4e}",
                               vfine=f"{vdd / 2:.4f}", runs=runs(vdd, prefix))


DVT_DECK = """* delvtrand check on one device of each type
.include {header}
Vg  g  0 {half:.4f}
Vd  d  0 {half:.4f}
Vdd vdd 0 {vdd:.4f}
N1  d  g 0 0 nmos_rvt l=21n nfin=1
N2  d  g 0 0 nmos_rvt l=21n nfin=1 delvtrand={step}
N3  d  g vdd vdd pmos_rvt l=21n nfin=1
N4  d  g vdd vdd pmos_rvt l=21n nfin=1 delvtrand={step}
.control
op
print @n1[vth] @n2[vth] @n3[vth] @n4[vth]
.endc
.end
"""


def threshold_shift(log):
    """Threshold moves of the NMOS and the PMOS under DVT_STEP, in volts, from the check's log."""
    vth = [blocks.printed(log, f"@n{index}[vth]") for index in range(1, 5)]
    nmos = vth[0] - vth[1]
    pmos = abs(vth[2]) - abs(vth[3])
    for kind, shift in (("NMOS", nmos), ("PMOS", pmos)):
        if abs(shift - DVT_STEP) > DVT_TOLERANCE:
            raise ValueError(f"delvtrand of {DVT_STEP * 1e3:.0f} mV moved the {kind} threshold "
                             f"by {shift * 1e3:.2f} mV")
    return nmos, pmos


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def run_seed(header, library, workdir, vdd, seed):
    folder = os.path.join(workdir, f"seed{seed:02d}")
    os.makedirs(folder, exist_ok=True)
    text, _ = seeded_netlist(library, seed)
    netlist = os.path.join(folder, "cells.spice")
    with open(netlist, "w") as handle:
        handle.write(f"* Cells of seed {seed}, with delvtrand on the PFD, pumps and bias\n" + text)
    names = [record_name("cycle", level, index) for level in VCOARSE
             for index in range(len(SKEWS))]
    spice.run(deck(header, netlist, vdd, "cycle"), folder, "mismatch", expect=names)
    zeros = {}
    for level in VCOARSE:
        cycles = [cycle(measure.read_wrdata(os.path.join(folder, record_name("cycle", level, index))),
                        vdd) for index in range(len(SKEWS))]
        zeros[(seed, level)] = zero_point(cycles)
    return zeros


def main():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{missing[0]} is not set")
    header = os.path.abspath(os.environ["SIGNOFF_HEADER"])
    workdir = os.path.abspath(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    library = noise.read_netlist(os.path.abspath(os.environ["SIGNOFF_NETLIST"]))

    log = spice.run(DVT_DECK.format(header=header, half=vdd / 2, vdd=vdd, step=DVT_STEP),
                    os.path.join(workdir, "delvtrand"), "delvtrand")
    shift_n, shift_p = threshold_shift(log)

    offsets = {}
    with ThreadPoolExecutor(WORKERS) as pool:
        jobs = [pool.submit(run_seed, header, library, workdir, vdd, seed) for seed in SEEDS]
        for job in jobs:
            offsets.update(job.result())

    results = figures(offsets)
    results["dvt_shift_nmos_mv"] = shift_n * 1e3
    results["dvt_shift_pmos_mv"] = shift_p * 1e3
    for name, value in results.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
        spice.print_cpu()
    except (BenchError, spice.SpiceError, ValueError, KeyError, OSError) as error:
        sys.exit(f"mismatch: {error}")
