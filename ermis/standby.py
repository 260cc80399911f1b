# ==============================================================================
# standby.py : held nodes and supply power through standby
# ==============================================================================

import os

import numpy as np

from ermis import measure, spice

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# The logic holds every output constant from the bias's fall to the wake, so the
# standby decks drive the controls from fixed sources at their standby levels.
STANDBY_LEVELS = {"bias_en": 0, "ring_en": 0, "div_rst": 1, "pfd_en": 0, "pump_en": 0,
                  "coarse_en": 0, "gear": 0, "preset": 0, "hold": 1, "out_en": 0}
HELD_NODES = ("xip.vcoarse", "xip.vfine", "xip.xfilter.zero")

HOLD_TIME_S     = 10e-6
STATIC_STEP_S   = 50e-9
STATIC_SETTLE_S = 1e-6
REF_CYCLES      = 8
SKIP_CYCLES     = 2
REF_EDGE_S      = 30e-12
REF_DELAY_S     = 0.5e-9
RUNNING_STEP_S  = 3e-12
SETTLED_CHANGE  = 0.01

PROBES = ("v(xip.vcoarse)", "v(xip.vfine)", "v(xip.ref)", "i(vdd)")

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------


def standby_deck(header, netlist, band, ratio_bits, held, vdd, output, ref_period=None,
                 cycles=REF_CYCLES, hold_time=HOLD_TIME_S):
    """Analog top in standby from the held node voltages. With no reference period the
    reference input sits at 0 V and the run lasts hold_time, otherwise a pulse of 30 ps
    edges runs for the given number of cycles."""
    if not 0 <= band < 32:
        raise ValueError(f"band {band} lies outside 0 to 31")
    missing = [node for node in HELD_NODES if node not in held]
    if missing:
        raise ValueError(f"no held voltage for {missing[0]}")
    codes = [(band >> bit) & 1 for bit in range(5)] + [(ratio_bits >> bit) & 1 for bit in range(4)]
    ports = [f"b{bit}" for bit in range(5)] + [f"p{bit}" for bit in range(4)]
    levels = dict(zip(ports, codes), **STANDBY_LEVELS)
    order = ports + ["bias_en", "ring_en", "div_rst", "pfd_en", "pump_en", "coarse_en",
                     "gear", "preset", "hold", "out_en"]
    nodes = " ".join("hi" if levels[name] else "0" for name in order)
    if ref_period is None:
        source = "Vref    ref_src 0 dc 0"
        t_stop, step = hold_time, STATIC_STEP_S
    else:
        high = ref_period / 2 - REF_EDGE_S
        source = (f"Vref    ref_src 0 pulse(0 {{vdd}} {REF_DELAY_S:.3e} {REF_EDGE_S:.3e} "
                  f"{REF_EDGE_S:.3e} {high:.6e} {ref_period:.9e})")
        t_stop, step = REF_DELAY_S + cycles * ref_period, RUNNING_STEP_S
    initial = " ".join(f"v({node})={held[node]:.6f}" for node in HELD_NODES)
    lines = [
        "* ERMIS analog top in standby",
        spice.header_lines(header, netlist, os.path.join(ROOT, "spice", "ring.sp"),
                           os.path.join(ROOT, "spice", "divider.sp"),
                           os.path.join(ROOT, "spice", "ermis_analog.sp")),
        ".option method=trap klu",
        "",
        "* Supply, controls and reference",
        "Vdd     vdd     0 dc {vdd}",
        "Vhi     hi      0 dc {vdd}",
        source,
        "Rref    ref_src ref_in 50",
        "",
        "* Analog top and clock-tree load",
        f"xip vdd 0 ref_in {nodes}",
        "+ clk_out slip ermis_analog",
        "Cload clk_out 0 20f",
        "",
        "* Held state",
        "* The operating point holds these nodes and then releases them.",
        f".ic {initial}",
        "",
        f".save {' '.join(PROBES)}",
        f".tran {step:.3e} {t_stop:.6e} 0 {step:.3e}",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrdata {output} {' '.join(PROBES)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_standby(header, netlist, folder, name, band, ratio_bits, held, vdd, ref_period=None,
                cycles=REF_CYCLES, hold_time=HOLD_TIME_S):
    output = f"{name}.txt"
    deck = standby_deck(header, netlist, band, ratio_bits, held, vdd, output,
                        ref_period=ref_period, cycles=cycles, hold_time=hold_time)
    spice.run(deck, folder, name, timeout_s=None, expect=[output])
    return measure.read_wrdata(os.path.join(folder, output))


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------


def _columns(wave, names):
    missing = [name for name in ("time",) + tuple(names) if name not in wave]
    if missing:
        raise ValueError(f"standby record has no column {missing[0]}")
    t = np.asarray(wave["time"], float)
    if len(t) < 2 or np.any(np.diff(t) <= 0):
        raise ValueError("standby record's time does not increase")
    for name in names:
        values = np.asarray(wave[name], float)
        if len(values) != len(t) or not np.all(np.isfinite(values)):
            raise ValueError(f"standby record's {name} is short or not finite")
    return t


def static_figures(wave, vdd, hold_time=HOLD_TIME_S, settle=STATIC_SETTLE_S,
                   settled_change=SETTLED_CHANGE):
    """Droop of the held nodes over hold_time and the supply power from settle on, which
    must change by less than settled_change from the first half of that stretch to the
    second."""
    t = _columns(wave, PROBES[:2] + PROBES[3:])
    if t[-1] < hold_time * (1 - 1e-6):
        raise ValueError(f"standby record ends at {t[-1] * 1e6:.3f} us, short of "
                         f"{hold_time * 1e6:.3f} us")
    found = {}
    for name, column in (("vcoarse", "v(xip.vcoarse)"), ("vfine", "v(xip.vfine)")):
        values = np.asarray(wave[column], float)
        found[f"{name}_held_v"] = float(values[0])
        found[f"{name}_droop_mv"] = (float(np.interp(hold_time, t, values)) - values[0]) * 1e3

    current = np.asarray(wave["i(vdd)"], float)
    middle = (settle + hold_time) / 2
    first = energy(t, current, vdd, settle, middle) / (middle - settle)
    second = energy(t, current, vdd, middle, hold_time) / (hold_time - middle)
    total = energy(t, current, vdd, settle, hold_time) / (hold_time - settle)
    if not total > 0:
        raise ValueError(f"supply delivers {total * 1e6:.4f} uW in standby, not a positive power")
    change = (second - first) / total
    if not abs(change) < settled_change:
        raise ValueError(f"static standby power moves {change * 100:+.2f}% from the first "
                         f"half of the stretch to the second, limit {settled_change * 100:.0f}%")
    found["static_uw"] = total * 1e6
    found["static_change_pct"] = change * 100
    return found


def energy(t, current, vdd, begin, end):
    """Energy the supply delivers from begin to end. current is its branch current,
    negative while it delivers."""
    keep = (t > begin) & (t < end)
    times = np.concatenate(([begin], t[keep], [end]))
    values = np.concatenate(([np.interp(begin, t, current)], current[keep],
                             [np.interp(end, t, current)]))
    return -vdd * float(np.trapezoid(values, times))


def running_figures(running, static, vdd, level, skip=SKIP_CYCLES):
    """The reference's share of standby from a run with the reference and the static
    run over the same stretch: the change of each held node per reference cycle and the
    supply power, both over the whole cycles between the buffered reference's rising
    edges after the first skip cycles, less the static run's over the same span."""
    t = _columns(running, PROBES)
    ts = _columns(static, PROBES[:2] + PROBES[3:])
    edges = measure.crossings(t, np.asarray(running["v(xip.ref)"], float), level, "rise")
    edges = edges[skip:]
    cycles = len(edges) - 1
    if cycles < 2:
        raise ValueError(f"{max(cycles, 0)} whole reference cycles after the first {skip}, need 2")
    begin, end = float(edges[0]), float(edges[-1])
    if end > ts[-1]:
        raise ValueError(f"static record ends at {ts[-1] * 1e9:.3f} ns, before the running "
                         f"record's last cycle at {end * 1e9:.3f} ns")
    found = {"ref_cycles": cycles}
    for name, column in (("vcoarse", "v(xip.vcoarse)"), ("vfine", "v(xip.vfine)")):
        values = np.asarray(running[column], float)
        quiet = np.asarray(static[column], float)
        moved = float(np.interp(end, t, values) - np.interp(begin, t, values))
        still = float(np.interp(end, ts, quiet) - np.interp(begin, ts, quiet))
        found[f"{name}_kick_uv"] = (moved - still) / cycles * 1e6
    span = end - begin
    with_ref = energy(t, np.asarray(running["i(vdd)"], float), vdd, begin, end) / span
    without = energy(ts, np.asarray(static["i(vdd)"], float), vdd, begin, end) / span
    found["ref_uw"] = (with_ref - without) * 1e6
    return found


def standby_totals(static, running, ref_period, hold_time=HOLD_TIME_S):
    """Droop over hold_time with the reference's kicks added over its cycles, and the
    standby power as the static power and the reference's share."""
    cycles = hold_time / ref_period
    found = {"hold_ref_cycles": cycles}
    for name in ("vcoarse", "vfine"):
        found[f"{name}_ref_droop_mv"] = running[f"{name}_kick_uv"] * cycles * 1e-3
        found[f"{name}_total_droop_mv"] = (static[f"{name}_droop_mv"]
                                          + found[f"{name}_ref_droop_mv"])
    found["standby_uw"] = static["static_uw"] + running["ref_uw"]
    return found
