# ==============================================================================
# wake.py : wake from standby on transistors, logic through d_cosim
# ==============================================================================

import os
import subprocess

import numpy as np

from ermis import measure, model, sequence, spice, vco

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
HARNESS = os.path.join(ROOT, "benches", "hold_logic.sv")

F_REF = 250e6
T_REF = 1.0 / F_REF
RATIO = 28
TARGET_HZ = RATIO * F_REF

# Hold run. The harness places the reference's phase on the divider's edge
# ALIGN_EDGE, hands over a quarter cycle before it, requests standby LOCK_CYCLES
# reference edges later and drops the request HOLD_CYCLES edges after that. The
# pumps stop two cycles into entry and the bias comes on two or three cycles
# after the drop, so 2503 edges hold the pumps off for at least 10 us.
REF_START_S   = 0.5e-9
SUPPLY_RAMP   = 100e-12
MAX_STEP_S    = 3e-12
ALIGN_EDGE    = 3
LOCK_CYCLES   = 8
HOLD_CYCLES   = 2503
HOLD_TIME_S   = 10e-6
REF_EDGE_S    = 30e-12
COSIM_DELAY   = 10e-12
BRIDGE_DELAY  = 1e-12
CONTROL_EDGE  = 60e-12

# Steps. The transient gives no largest step, so ngspice takes its first step
# (MAX_STEP_S) as the largest, unless nostepsizelimit is set, which lets it step
# up to a fiftieth of the run. The run pauses once the bias has been off for
# QUIET_AFTER_S, where an entry run ends. A whole run sets it there and unsets it
# WAKE_PAUSE_EDGES before the request drops, so that only the standby takes large
# steps. At the pause where the pumps stop, a smooth source takes the reference
# over in the bridge's phase, and the harness stops its own REF_HANDOFF edges into
# the request. On the top a whole run stops within a few nanoseconds of the switch
# to large steps (failure note 33.2), so the hold bench runs entry alone and takes
# the standby from the standby decks.
QUIET_AFTER_S    = 2e-9
ENTRY_TO_BIAS    = 3
WAKE_PAUSE_EDGES = 2
REF_HANDOFF      = 6
REF_SHARPNESS    = 42

# The wake's ring restarts one reference edge after the bias and the divider and
# PFD are released ten edges after that. A full wake runs until half a cycle past
# the first edge after the release, and a short one stops at the release.
WAKE_EDGES        = 15
AFTER_EDGES       = 0.5
SHORT_EDGES       = 14.3
STOP_MARGIN_EDGES = 8
PAUSES            = 5

# Locked range. The search keeps the slowest band whose count reaches the target at
# vcmid, so the lock's band runs at vcmid from one count below the target to a band
# step and a count above it. Each end of that range is run at the ratio and band
# whose lock lies nearest to it, placed by the coarse share of the held band and
# trimmed by END_TRIMS ring runs.
COUNT_SHARE = 1 / 64
RATIOS      = range(16, 29)
END_TRIMS   = 2

# Held point: the band by the search rule at vcmid, then vcoarse by a secant
# through vcmid and a second point COARSE_STEP_V towards the target.
SEARCH_STEP_PS = 3.0
SEARCH_WINDOW  = 3.0e-9
COARSE_STEP_V  = 0.05

# Checks
MIN_RELEASE_CYCLES = 10
PAIR_WINDOW_S      = 150e-12
GUARD_S            = 20e-12
QUIET_S            = 20e-12
AFTER_S            = 50e-12
MIN_ERROR_S        = 2e-12
MIN_CORRECTION_V   = 0.1e-3
DRIFT_SHARE        = 0.1
FREQUENCY_WINDOW_S = 8e-9
HELD_AFTER_S       = 1e-9
RING_STOP_S        = 1e-9
POWER_SETTLE_S     = 1e-6
POWER_CHANGE       = 0.05

# Harness outputs through the dac bridges: (name, output bit, node, scaled by the
# supply). The scaled ones drive the analog top, the rest go to the record. d_cosim
# slowed to a crawl with 45 outputs, so the harness keeps to 32.
CONTROLS = (
    [(f"b{bit}", 8 + bit, f"b{bit}", True) for bit in range(5)]
    + [(f"p{bit}", 13 + bit, f"p{bit}", True) for bit in range(4)]
    + [("preset", 17, "preset", True), ("hold", 18, "hold", True),
       ("pfd_en", 19, "pfd_en", True), ("pump_en", 20, "pump_en", True),
       ("coarse_en", 21, "coarse_en", True), ("ring_en", 22, "ring_en", True),
       ("div_rst", 23, "div_rst", True), ("out_en", 24, "out_en", True),
       ("bias_en", 25, "bias_en", True), ("gear", 28, "gear", True),
       ("lock", 26, "lock", False), ("cal_fail", 27, "cal_fail", False),
       ("handed", 29, "handed", False), ("valid", 30, "valid", False),
       ("request", 0, "request", False)]
    + [(f"state{bit}", 4 + bit, f"state{bit}", False) for bit in range(4)]
)
REFERENCE_BIT = 31
OUTPUT_BITS = 32

PROBES = ("v(xip.ref)", "v(xip.div)", "v(xip.clk)", "v(xip.up)", "v(xip.dn)",
          "v(xip.vfine)", "v(xip.vcoarse)", "v(ring_en)", "v(div_rst)", "v(pfd_en)",
          "v(pump_en)", "v(bias_en)", "v(out_en)", "v(hold)", "v(lock)", "v(handed)",
          "v(valid)", "v(request)", "v(u_ref)", "i(vdd)",
          "v(state0)", "v(state1)", "v(state2)", "v(state3)")

# Sequencer states, as the STATUS register gives them
STATES = {0: "PARKED", 1: "BIAS", 2: "SEARCH", 3: "ALIGN", 4: "TRACK", 5: "ENTRY", 6: "WAKE"}
HOLD_STATES = (4, 5, 0, 6, 4)

# ------------------------------------------------------------------------------
# Held point
# ------------------------------------------------------------------------------

def held_point(frequency_at, target, vcmid, step=COARSE_STEP_V):
    """Band by the logic's search at vcmid and vcoarse for target on it, by a secant.

    frequency_at(band, vcoarse) gives the settled ring frequency, and each point is
    asked for once.
    """
    seen = {}

    def at(band, vcoarse):
        key = (band, round(vcoarse, 6))
        if key not in seen:
            seen[key] = frequency_at(band, vcoarse)
        return seen[key]

    band = model.search_code(lambda code: at(code, vcmid) >= target)
    f_mid = at(band, vcmid)
    other = vcmid - step if f_mid > target else vcmid + step
    f_other = at(band, other)
    slope = (f_mid - f_other) / (vcmid - other)
    if not slope > 0:
        raise ValueError(f"band {band} does not speed up with vcoarse "
                         f"({f_other / 1e9:.4f} GHz at {other:.3f} V, "
                         f"{f_mid / 1e9:.4f} GHz at {vcmid:.3f} V)")
    vcoarse = vcmid + (target - f_mid) / slope
    share = np.log(f_mid / f_other) / (vcmid - other)
    return {"band": band, "vcoarse": vcoarse, "slope": slope, "share": share,
            "points": dict(seen)}


def locked_range(vcmid, share, step, count=COUNT_SHARE):
    """Lowest and highest vcoarse that a lock can leave, for a coarse share (per volt)
    and the band step at vcmid (both as shares)."""
    if not (np.isfinite(share) and share > 0):
        raise ValueError(f"coarse share {share!r} per volt is not positive")
    if not (np.isfinite(step) and step > 0):
        raise ValueError(f"band step {step!r} is not positive")
    return (vcmid - np.log(1 + step + count) / share, vcmid - np.log(1 - count) / share)


def nearest_lock(goal, bands, vcmid, share, low=vco.VCOARSE_LOW, high=vco.VCOARSE_HIGH):
    """(band, ratio, vcoarse) of the lock nearest to goal, from each band's frequency
    at vcmid and the coarse share, within the coarse range."""
    best = None
    for band, f_hz in sorted(bands.items()):
        for ratio in RATIOS:
            vcoarse = vcmid + np.log(ratio * F_REF / f_hz) / share
            if low <= vcoarse <= high and (best is None or abs(vcoarse - goal) < abs(best[2] - goal)):
                best = (band, ratio, float(vcoarse))
    if best is None:
        raise ValueError(f"no band and ratio lock within {low:.2f} to {high:.2f} V")
    return best


def locked_ends(held, frequency_at, vcmid, trims=END_TRIMS):
    """The locked range and a lock at each end: band, ratio, vcoarse, the ring's
    frequency there and the reference period that puts the lock on it."""
    band, share = held["band"], held["share"]
    seen = {code: f_hz for (code, vcoarse), f_hz in held["points"].items()
            if abs(vcoarse - vcmid) < 1e-6}
    at, runs = {}, 0
    for code in (band - 1, band, band + 1):
        if 0 <= code < vco.BANDS:
            if code not in seen:
                seen[code] = frequency_at(code, vcmid)
                runs += 1
            at[code] = seen[code]
    step = at[band - 1] / at[band] - 1 if band - 1 in at else at[band] / at[band + 1] - 1
    low, high = locked_range(vcmid, share, step)
    ends = []
    for name, goal in (("low", low), ("high", high)):
        code, ratio, vcoarse = nearest_lock(goal, at, vcmid, share)
        for _ in range(trims):
            f_hz = frequency_at(code, vcoarse)
            runs += 1
            vcoarse += np.log(ratio * F_REF / f_hz) / share
        f_hz = frequency_at(code, vcoarse)
        runs += 1
        ends.append({"name": name, "band": code, "ratio": ratio, "vcoarse": float(vcoarse),
                     "f_hz": f_hz, "ref_period": ratio / f_hz, "goal": goal})
    return {"share": share, "step": step, "range": (low, high), "ends": ends, "runs": runs}


# ------------------------------------------------------------------------------
# Harness and deck
# ------------------------------------------------------------------------------

def build_harness(workdir, band, ref_period, ratio=RATIO, name="hold_logic",
                  hold_cycles=HOLD_CYCLES):
    """Compile the harness around the RTL in workdir, for the band and reference period."""
    if not 0 <= band < vco.BANDS:
        raise ValueError(f"band {band} lies outside 0 to {vco.BANDS - 1}")
    if not 0.9 * T_REF < ref_period < 1.1 * T_REF:
        raise ValueError(f"reference period {ref_period * 1e9:.4f} ns is not within 10% "
                         f"of {T_REF * 1e9:.1f} ns")
    os.makedirs(workdir, exist_ok=True)
    image = os.path.join(workdir, f"{name}.vvp")
    log_path = os.path.join(workdir, f"{name}.log")
    sources = [HARNESS, os.path.join(sequence.RTL, "ermis_ctrl_cosim.sv")]
    sources += sequence.rtl_sources()
    if ratio not in RATIOS:
        raise ValueError(f"ratio {ratio} lies outside {RATIOS[0]} to {RATIOS[-1]}")
    settings = {"BAND": band, "RATIO": ratio, "REF_PERIOD": f"{ref_period * 1e9:.9f}",
                "REF_START": f"{REF_START_S * 1e9:.6f}", "ALIGN_EDGE": ALIGN_EDGE,
                "LOCK_CYCLES": LOCK_CYCLES, "HOLD_CYCLES": hold_cycles,
                "REF_HANDOFF": REF_HANDOFF}
    options = [f"-Phold_logic.{key}={value}" for key, value in settings.items()]
    with open(log_path, "w") as log:
        done = subprocess.run(["iverilog", "-g2012"] + options + ["-o", image, "-s", "hold_logic"]
                              + sources, cwd=workdir, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0 or not os.path.isfile(image):
        raise ValueError(f"harness did not build (see {log_path})")
    return image


def request_time(ref_period, f_ring, ratio=RATIO, hold_cycles=HOLD_CYCLES):
    """Where the harness drops the standby request, from the ring's settled frequency:
    the divider's edge ALIGN_EDGE, then LOCK_CYCLES and hold_cycles reference edges."""
    aligned = ALIGN_EDGE * ratio / f_ring
    return aligned + (LOCK_CYCLES - 1 + hold_cycles) * ref_period


def hold_deck(header, netlist, image, vcoarse, vfine, vdd, ref_period, output, t_stop,
              wake_edges=WAKE_EDGES + AFTER_EDGES, hold_cycles=HOLD_CYCLES, probes=None,
              entry_only=False):
    """Whole analog top from lock through entry, standby and wake, which stops
    wake_edges reference periods after the request drops. An entry run stops
    QUIET_AFTER_S after the bias turns off."""
    probes = PROBES if probes is None else probes
    outputs = " ".join(f"o{bit}" for bit in reversed(range(OUTPUT_BITS)))
    # Each saved vector holds a number in ngspice's list of stops, so the stops
    # follow them.
    stops = len(probes) + 1
    lines = [
        "* ERMIS standby entry, hold and wake, logic through d_cosim",
        spice.header_lines(header, netlist, os.path.join(ROOT, "spice", "ring.sp"),
                           os.path.join(ROOT, "spice", "divider.sp"),
                           os.path.join(ROOT, "spice", "ermis_analog.sp")),
        ".option method=trap klu",
        "",
        "* Supply and reference",
        "* The supply ramps from zero and the run starts with uic, as in the loop bench.",
        f"Vdd     vdd     0 pwl(0 0 {SUPPLY_RAMP:.3e} {{vdd}})",
        "* The harness drives the reference with 30 ps edges, so that it can place its phase",
        "* on the divider, until the pumps stop. A sine sharpened through tanh to the same",
        "* slope then takes it over in phase (sel and phase are set at that pause).",
        f"aref    [o{REFERENCE_BIT}] [u_ref] ref_edges",
        f".model ref_edges dac_bridge out_low=0 out_high=1 out_undef=0 "
        f"t_rise={REF_EDGE_S:.1e} t_fall={REF_EDGE_S:.1e}",
        "Vsel    sel     0 dc 0",
        "Vphase  phase   0 dc 0",
        f"Bref    ref_src 0 v=(1-v(sel))*v(u_ref)*{{vdd}}+v(sel)*{{vdd}}/2*(1+tanh({REF_SHARPNESS}"
        f"*sin(2*pi/{ref_period:.9e}*(time-1e-9*v(phase))))/tanh({REF_SHARPNESS}))",
        "Rref    ref_src ref_in 50",
        "",
        "* Logic",
        "* The buffered reference and the divider output are inner nets of the analog",
        "* top, which does not bring them out.",
        "aadc [slip xip.div xip.ref] [d_slip d_div d_ref] to_logic",
        f".model to_logic adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} "
        f"rise_delay={BRIDGE_DELAY:.1e} fall_delay={BRIDGE_DELAY:.1e}",
        f"actrl [d_slip d_div d_ref] [{outputs}] ctrl",
        f'.model ctrl d_cosim simulation="ivlng" sim_args=["{os.path.basename(image)}"] '
        f"delay={COSIM_DELAY:.1e}",
        f"adac [{' '.join(f'o{bit}' for _, bit, _, _ in CONTROLS)}] "
        f"[{' '.join(('u_' if scaled else '') + node for _, _, node, scaled in CONTROLS)}] "
        "to_analog",
        f".model to_analog dac_bridge out_low=0 out_high=1 out_undef=0 "
        f"t_rise={CONTROL_EDGE:.1e} t_fall={CONTROL_EDGE:.1e}",
        "",
        "* Controls follow the supply while it ramps",
    ]
    lines += [f"B{node:<9} {node:<9} 0 v=v(u_{node})*v(vdd)"
              for _, _, node, scaled in CONTROLS if scaled]
    lines += [
        "",
        "* Analog top and clock-tree load",
        "xip vdd 0 ref_in b0 b1 b2 b3 b4 p0 p1 p2 p3 bias_en ring_en div_rst pfd_en pump_en",
        "+ coarse_en gear preset hold out_en clk_out slip ermis_analog",
        "Cload clk_out 0 20f",
        "",
        "* Held state",
        f".ic v(xip.vcoarse)={vcoarse:.6f} v(xip.vfine)={vfine:.6f} "
        f"v(xip.xfilter.zero)={vfine:.6f}",
        "",
        f".save {' '.join(probes)}",
        f".tran {MAX_STEP_S:.3e} {t_stop:.6e} 0 uic",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"stop when v(hold) > {vdd / 2:.4f}",
        "run",
        f"delete {stops}",
        "meas tran ref_last when v(u_ref)=0.5 rise=last",
        "meas tran request_rise when v(request)=0.5 rise=1",
        "let phase_ns = ref_last * 1e9",
        "alter vphase dc = $&phase_ns",
        "alter vsel dc = 1",
        "let quiet = time[length(time) - 1] + "
        f"{ENTRY_TO_BIAS * ref_period + QUIET_AFTER_S:.6e}",
        "stop when time > $&quiet",
        "resume",
    ]
    if entry_only:
        lines += [f"wrdata {output} {' '.join(probes)}", ".endc", ".end"]
        return "\n".join(lines) + "\n"
    lines += [
        f"delete {stops + 1}",
        "set nostepsizelimit",
        f"let wake_pause = request_rise + {(hold_cycles - WAKE_PAUSE_EDGES) * ref_period:.6e}",
        "stop when time > $&wake_pause",
        "resume",
        f"delete {stops + 2}",
        "unset nostepsizelimit",
        "stop when v(request) < 0.5",
        "resume",
        f"delete {stops + 3}",
        f"let wake_end = time[length(time) - 1] + {wake_edges * ref_period:.6e}",
        "stop when time > $&wake_end",
        "resume",
        f"wrdata {output} {' '.join(probes)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def first_after(edges, moment):
    later = edges[edges > moment]
    return float(later[0]) if len(later) else None


def launching_edge(ref_edges, moment):
    """Index of the last reference edge before moment."""
    index = int(np.searchsorted(ref_edges, moment)) - 1
    if index < 0:
        raise ValueError(f"no reference edge before {moment * 1e9:.3f} ns")
    return index


def pulses(t, v, level, start):
    """(rise, fall) of each pulse of v that rises after start; a pulse still high at the
    record's end has no fall and ends the list with fall None."""
    rises = measure.crossings(t, v, level, "rise")
    falls = measure.crossings(t, v, level, "fall")
    found = []
    for rise in rises[rises > start]:
        fall = first_after(falls, rise)
        found.append((float(rise), fall))
    return found


def state_codes(t, bits, level):
    """Sequencer states in the order the record shows them, each run of one code once.

    Bits that change a few picoseconds apart read as one change, because the codes
    are sampled every 10 ps and a code held for less is skipped."""
    t = np.asarray(t, float)
    grid = np.arange(t[0], t[-1], 10e-12)
    codes = np.zeros(len(grid), dtype=int)
    for bit, values in enumerate(bits):
        codes |= (np.interp(grid, t, values) > level).astype(int) << bit
    runs = [int(codes[0])]
    held = 0
    for code in codes[1:]:
        if code == runs[-1]:
            held = 0
            continue
        held += 1
        if held >= 3:
            runs.append(int(code))
            held = 0
    return runs


def ring_restart(t, ring_en, clk, level, handed, quiet_from):
    """ring_en's rise after the hand-over and the ring's first edge after it. The ring
    must give no edge from quiet_from to ring_en."""
    enables = measure.crossings(t, ring_en, level, "rise")
    enables = enables[enables > handed]
    if len(enables) != 1:
        raise ValueError(f"ring_en rises {len(enables)} times after the hand-over, not once")
    t_enable = float(enables[0])
    edges = measure.crossings(t, clk, level, "rise")
    early = edges[(edges > quiet_from) & (edges < t_enable)]
    if len(early):
        raise ValueError(f"ring gives {len(early)} edges before ring_en, the first at "
                         f"{early[0] * 1e9:.3f} ns")
    t_ring = first_after(edges, t_enable)
    if t_ring is None:
        raise ValueError("ring does not restart after ring_en")
    return t_enable, t_ring


def release(ref_edges, t_enable, div_rst_falls, pfd_en_rises, pump_en_rises):
    """The release of divider, PFD and pumps: each must fall or rise once, launched by
    one reference edge, and release_cycles counts reference edges from the edge that
    launched ring_en to that one."""
    moments = {}
    for name, found in (("div_rst", div_rst_falls), ("pfd_en", pfd_en_rises),
                        ("pump_en", pump_en_rises)):
        later = found[found > t_enable]
        if len(later) != 1:
            raise ValueError(f"{name} changes {len(later)} times after ring_en, not once")
        moments[name] = float(later[0])
    launch = {name: launching_edge(ref_edges, moment) for name, moment in moments.items()}
    if len(set(launch.values())) != 1:
        raise ValueError("divider, PFD and pumps are released on different reference edges: "
                         + ", ".join(f"{name} after {ref_edges[index] * 1e9:.3f} ns"
                                     for name, index in launch.items()))
    index = launch["div_rst"]
    cycles = index - launching_edge(ref_edges, t_enable)
    return {"t_release": max(moments.values()), "release_edge": float(ref_edges[index]),
            "release_cycles": cycles, "release_index": index}


def lone_pulses(up_pulses, dn_pulses, release_edge):
    """Pulses that the release itself makes. No reference edge can come before the next
    one, a period after the release edge, and no divider edge within half a period, since
    the divider must count a whole cycle first."""
    lone = [("up", rise) for rise, _ in up_pulses
            if release_edge < rise < release_edge + T_REF - GUARD_S]
    lone += [("dn", rise) for rise, _ in dn_pulses
             if release_edge < rise < release_edge + T_REF / 2]
    return sorted(lone, key=lambda pulse: pulse[1])


def first_pair(ref_edges, div_edges, up_pulses, dn_pulses, release_edge):
    """The PFD's first edge pair after the release: no pulse from the release itself, the
    up pulse from the first reference edge after the release, the dn pulse from the
    divider's first output edge, and the two overlapping."""
    lone = lone_pulses(up_pulses, dn_pulses, release_edge)
    if lone:
        name, rise = lone[0]
        raise ValueError(f"lone {name} pulse at {rise * 1e9:.3f} ns, "
                         f"{(rise - release_edge) * 1e12:.0f} ps after the release edge")
    first_ref = first_after(ref_edges, release_edge + GUARD_S)
    first_div = first_after(div_edges, release_edge)
    if first_ref is None or first_div is None:
        raise ValueError("no reference or no divider edge after the release")
    if not abs(first_div - first_ref) < T_REF / 2:
        raise ValueError(f"divider's first edge at {first_div * 1e9:.3f} ns does not pair "
                         f"with the first reference edge at {first_ref * 1e9:.3f} ns")
    for name, found, edge in (("up", up_pulses, first_ref), ("dn", dn_pulses, first_div)):
        if not found:
            raise ValueError(f"no {name} pulse after the release")
        rise, fall = found[0]
        if not edge - GUARD_S <= rise <= edge + PAIR_WINDOW_S:
            raise ValueError(f"first {name} pulse at {rise * 1e9:.3f} ns does not follow the "
                             f"edge at {edge * 1e9:.3f} ns")
        if fall is None:
            raise ValueError(f"first {name} pulse does not end in the record")
    (up_rise, up_fall), (dn_rise, dn_fall) = up_pulses[0], dn_pulses[0]
    if not max(up_rise, dn_rise) < min(up_fall, dn_fall):
        raise ValueError(f"first up pulse ({up_rise * 1e9:.3f} to {up_fall * 1e9:.3f} ns) and "
                         f"dn pulse ({dn_rise * 1e9:.3f} to {dn_fall * 1e9:.3f} ns) do not "
                         f"overlap, so one of them is lone")
    return {"first_ref": first_ref, "first_div": first_div, "error": first_div - first_ref,
            "start": min(up_rise, dn_rise), "end": max(up_fall, dn_fall),
            "up": (up_rise, up_fall), "dn": (dn_rise, dn_fall)}


def correction_move(t, vfine, start, end, error):
    """vfine's move across the first pump pulses, against its level QUIET_S before them,
    with the move that its drift over the quarter cycle before would make alone. A move
    that cannot be judged, because the error is too small to give a sign, the move is
    smaller than MIN_CORRECTION_V or the drift makes more than DRIFT_SHARE of it, fails.
    Its sign is returned and not judged."""
    t, vfine = measure._pair(t, vfine)
    before, after = start - QUIET_S, end + AFTER_S
    if before - T_REF / 4 < t[0] or after > t[-1]:
        raise ValueError("record does not hold the span around the first pulses")
    level = float(np.interp(before, t, vfine))
    moved = float(np.interp(after, t, vfine)) - level
    slope = (level - float(np.interp(before - T_REF / 4, t, vfine))) / (T_REF / 4)
    drift = slope * (after - before)
    expected = int(np.sign(error)) if abs(error) >= MIN_ERROR_S else 0
    if expected == 0:
        raise ValueError(f"first phase error {error * 1e12:+.2f} ps is too small to give "
                         f"the correction a sign")
    if not abs(moved) >= MIN_CORRECTION_V:
        raise ValueError(f"vfine moves {moved * 1e3:+.3f} mV across the first pulses, "
                         f"less than {MIN_CORRECTION_V * 1e3:.1f} mV")
    if not abs(drift) <= DRIFT_SHARE * abs(moved):
        raise ValueError(f"vfine drifts {drift * 1e3:+.3f} mV over the span, against a move "
                         f"of {moved * 1e3:+.3f} mV")
    return {"moved": moved, "drift": drift, "expected": expected,
            "sign": int(np.sign(moved))}


def first_correction(t, vfine, start, end, error):
    """The move of correction_move, which must also carry the sign of the phase error (a
    divider that trails raises vfine)."""
    result = correction_move(t, vfine, start, end, error)
    if result["sign"] != result["expected"]:
        raise ValueError(f"vfine moves {result['moved'] * 1e3:+.3f} mV for a phase error of "
                         f"{error * 1e12:+.2f} ps, the wrong sign")
    return result


def wake_frequency(clk_edges, t_release, window=FREQUENCY_WINDOW_S):
    """Settled ring frequency over the window before the release, before the pumps act."""
    f_hz, drift = vco.settled_frequency(clk_edges, t_release - window, stop=t_release)
    return f_hz, drift


def once(t, v, level, edge, after, name):
    """The one crossing of v after a moment, which must be the only one."""
    found = measure.crossings(t, v, level, edge)
    found = found[found > after]
    if len(found) != 1:
        raise ValueError(f"{name} {'rises' if edge == 'rise' else 'falls'} {len(found)} times "
                         f"after {after * 1e9:.3f} ns, not once")
    return float(found[0])


def entry_steps(t, wave, handed):
    """The logic's entry after the hand-over: the output gate closes, the pumps stop, the
    ring stops and the bias turns off, each once and in that order."""
    level = 0.5 * float(np.max(wave["v(bias_en)"]))
    steps = {}
    for name, column in (("gate", "v(out_en)"), ("pumps", "v(pump_en)"),
                         ("ring", "v(ring_en)"), ("bias", "v(bias_en)")):
        steps[name] = once(t, wave[column], level, "fall", handed, column[2:-1])
    order = list(steps)
    for first, then in zip(order, order[1:]):
        if not steps[first] < steps[then]:
            raise ValueError(f"entry stops the {then} at {steps[then] * 1e9:.3f} ns, before "
                             f"the {first} at {steps[first] * 1e9:.3f} ns")
    return steps


def wake_error(f_before, f_after):
    """Frequency after the wake against the frequency before entry, in percent."""
    for name, value in (("before entry", f_before), ("after the wake", f_after)):
        if not (np.isfinite(value) and value > 0):
            raise ValueError(f"frequency {name} is {value!r}, not a positive number")
    return 100.0 * (f_after - f_before) / f_before


def worst_error(errors):
    """The error of largest magnitude, with its sign, and its name, from a dict."""
    if not errors:
        raise ValueError("no wake error to choose from")
    for name, value in errors.items():
        if not np.isfinite(value):
            raise ValueError(f"wake error at {name} is {value!r}")
    name = max(sorted(errors), key=lambda key: abs(errors[key]))
    return name, errors[name]


def mean_power(t, current, vdd, ref_edges, start, stop):
    """Supply power over the whole reference cycles from start to stop, and the change
    from the first half of those cycles to the second as a share of it. current is the
    supply source's branch current, negative while it delivers."""
    t, current = measure._pair(t, current)
    edges = ref_edges[(ref_edges >= start) & (ref_edges <= stop)]
    cycles = len(edges) - 1
    if cycles < 2 or cycles % 2:
        edges = edges[:len(edges) - 1 if cycles % 2 else len(edges)]
        cycles = len(edges) - 1
    if cycles < 2:
        raise ValueError(f"{max(cycles, 0)} whole reference cycles from {start * 1e9:.3f} to "
                         f"{stop * 1e9:.3f} ns, need 2")

    def energy(begin, end):
        keep = (t > begin) & (t < end)
        times = np.concatenate(([begin], t[keep], [end]))
        values = np.concatenate(([np.interp(begin, t, current)], current[keep],
                                 [np.interp(end, t, current)]))
        return -vdd * float(np.trapezoid(values, times))

    middle = edges[cycles // 2]
    first = energy(edges[0], middle) / (middle - edges[0])
    second = energy(middle, edges[-1]) / (edges[-1] - middle)
    total = energy(edges[0], edges[-1]) / (edges[-1] - edges[0])
    if not total > 0:
        raise ValueError(f"supply delivers {total * 1e6:.3f} uW, not a positive power")
    return total, (second - first) / total


MODES = {"full": HOLD_STATES, "short": HOLD_STATES, "power": HOLD_STATES[:3],
         "entry": HOLD_STATES[:3]}
ENTRY_NODES = ("v(xip.vcoarse)", "v(xip.vfine)", "v(xip.xfilter.zero)")


def figures(wave, vdd, mode="full", hold_time=HOLD_TIME_S, power_settle=POWER_SETTLE_S):
    """Figures of a hold record: lock, entry, standby and wake. A full record goes on to
    the first pair after the release, a short one ends after the release, and a power
    record ends in standby, which then runs to the request's drop. The pumps must stay
    off for hold_time, and the standby power is read from power_settle after the bias's
    fall. A record that does not show what the bench checks raises ValueError, with the
    figures found so far in its second argument."""
    if mode not in MODES:
        raise ValueError(f"unknown mode '{mode}'", {})
    missing = [name for name in ("time",) + PROBES if name not in wave]
    if missing:
        raise ValueError(f"hold record has no column {missing[0]}", {})
    level = vdd / 2
    t = wave["time"]
    found = {}

    def fail(message):
        raise ValueError(message, found)

    try:
        handed = measure.crossings(t, wave["v(handed)"], 0.5, "rise")
        if len(handed) != 1:
            fail(f"harness hands over {len(handed)} times, not once")
        found["handover_ns"] = handed[0] * 1e9
        lock = float(np.interp(handed[0] + 2 * CONTROL_EDGE, t, wave["v(lock)"]))
        if not lock > 0.5:
            fail("logic is not locked at the hand-over")

        keep = t > handed[0]
        codes = state_codes(t[keep], [wave[f"v(state{bit})"][keep] for bit in range(4)], 0.5)
        found["hold_states"] = "-".join(STATES.get(code, str(code)) for code in codes)
        if tuple(codes) != MODES[mode]:
            fail(f"logic goes {found['hold_states']} after the hand-over, "
                 f"not {'-'.join(STATES[code] for code in MODES[mode])}")

        ref_edges = measure.crossings(t, wave["v(xip.ref)"], level, "rise")
        div_edges = measure.crossings(t, wave["v(xip.div)"], level, "rise")
        clk_edges = measure.crossings(t, wave["v(xip.clk)"], level, "rise")

        # Lock and entry
        steps = entry_steps(t, wave, handed[0])
        for name, moment in steps.items():
            found[f"entry_{name}_ns"] = moment * 1e9
        f_before, drift_before = vco.settled_frequency(
            clk_edges, steps["gate"] - FREQUENCY_WINDOW_S, stop=steps["gate"])
        found["entry_f_ghz"] = f_before / 1e9
        found["entry_drift_pct"] = drift_before * 100

        if mode == "entry":
            for column in ENTRY_NODES:
                if column not in wave:
                    fail(f"entry record has no column {column}")
                found[f"end_{column[2:-1].replace('.', '_')}_v"] = float(wave[column][-1])
            found["end_ns"] = float(t[-1]) * 1e9
            if not t[-1] > steps["bias"]:
                fail("entry record ends before the bias turns off")
            return found

        # Standby
        if mode == "power":
            t_wake = once(t, wave["v(request)"], 0.5, "fall", steps["bias"], "request")
        else:
            t_wake = once(t, wave["v(bias_en)"], level, "rise", steps["bias"], "bias_en")
            found["wake_ns"] = t_wake * 1e9
            found["standby_us"] = (t_wake - steps["pumps"]) * 1e6
            if t_wake - steps["pumps"] < hold_time:
                fail(f"pumps stay off {found['standby_us']:.3f} us, less than "
                     f"{hold_time * 1e6:.3f} us")
        power, change = mean_power(t, wave["i(vdd)"], vdd, ref_edges,
                                   steps["bias"] + power_settle, t_wake)
        found["standby_uw"] = power * 1e6
        found["standby_power_change_pct"] = change * 100
        if not abs(change) < POWER_CHANGE:
            fail(f"standby power moves {change * 100:+.2f}% from the first half of the "
                 f"stretch to the second, limit {POWER_CHANGE * 100:.0f}%")
        if mode == "power":
            return found
        for name, column in (("vcoarse", "v(xip.vcoarse)"), ("vfine", "v(xip.vfine)")):
            held = float(np.interp(steps["pumps"] + HELD_AFTER_S, t, wave[column]))
            woke = float(np.interp(t_wake, t, wave[column]))
            found[f"{name}_entry_v"] = held
            found[f"{name}_wake_v"] = woke
            found[f"{name}_droop_mv"] = (woke - held) * 1e3

        # Wake
        t_enable, t_ring = ring_restart(t, wave["v(ring_en)"], wave["v(xip.clk)"], level,
                                        t_wake, steps["ring"] + RING_STOP_S)
        found["ring_en_ns"] = t_enable * 1e9
        found["ring_start_ns"] = t_ring * 1e9
        freed = release(ref_edges, t_enable,
                        measure.crossings(t, wave["v(div_rst)"], level, "fall"),
                        measure.crossings(t, wave["v(pfd_en)"], level, "rise"),
                        measure.crossings(t, wave["v(pump_en)"], level, "rise"))
        found["release_ns"] = freed["t_release"] * 1e9
        found["release_edge_ns"] = freed["release_edge"] * 1e9
        found["release_cycles"] = freed["release_cycles"]
        if freed["release_cycles"] < MIN_RELEASE_CYCLES:
            fail(f"divider and PFD are released {freed['release_cycles']} reference cycles "
                 f"after the ring restarts, fewer than {MIN_RELEASE_CYCLES}")
        held = div_edges[(div_edges > t_enable) & (div_edges < freed["release_edge"])]
        if len(held):
            fail(f"divider gives {len(held)} edges while held, the first at "
                 f"{held[0] * 1e9:.3f} ns")

        f_wake, drift = wake_frequency(clk_edges, freed["t_release"])
        found["wake_f_ghz"] = f_wake / 1e9
        found["wake_drift_pct"] = drift * 100
        found["wake_error_pct"] = wake_error(f_before, f_wake)
        if mode == "short":
            return found

        up_pulses = pulses(t, wave["v(xip.up)"], level, freed["release_edge"])
        dn_pulses = pulses(t, wave["v(xip.dn)"], level, freed["release_edge"])
        pair = first_pair(ref_edges, div_edges, up_pulses, dn_pulses, freed["release_edge"])
        found["first_ref_ns"] = pair["first_ref"] * 1e9
        found["first_div_ns"] = pair["first_div"] * 1e9
        found["first_up_ns"] = pair["up"][0] * 1e9
        found["first_dn_ns"] = pair["dn"][0] * 1e9
        found["first_error_ps"] = pair["error"] * 1e12
        found["pfd_start_ns"] = (pair["start"] - freed["release_edge"]) * 1e9

        correction = first_correction(t, wave["v(xip.vfine)"], pair["start"], pair["end"],
                                      pair["error"])
        found["first_correction_mv"] = correction["moved"] * 1e3
        found["correction_drift_mv"] = correction["drift"] * 1e3
        found["expected_sign"] = correction["expected"]
        found["correction_sign"] = correction["sign"]
        found["correction_agrees"] = int(correction["sign"] == correction["expected"])
    except ValueError as error:
        if len(error.args) == 2 and error.args[1] is found:
            raise
        raise ValueError(str(error), found) from None
    return found
