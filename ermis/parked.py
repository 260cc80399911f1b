# ==============================================================================
# parked.py : wake from a parked logic and held codes
# ==============================================================================

import os
import subprocess

import numpy as np

from ermis import measure, sequence, spice, vco
from ermis.wake import (first_correction, first_pair, pulses, release, ring_restart,
                        state_codes, wake_frequency, first_after)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
HARNESS = os.path.join(ROOT, "benches", "parked_logic.sv")

F_REF = 250e6
T_REF = 1.0 / F_REF
RATIO = 28
TARGET_HZ = RATIO * F_REF

# Wake run
REF_START_S   = 0.5e-9
REF_EDGE_S    = 30e-12
REF_SHARPNESS = 42
SUPPLY_RAMP   = 100e-12
MAX_STEP_S    = 3e-12
# The logic wakes on the third buffered reference edge after the hand-over
# (two for the request's synchroniser), starts the ring one edge later and
# releases the divider and PFD ten edges after that. The run stops half a cycle
# after the first edge that follows the release, which leaves the first pair
# 2 ns of record.
WAKE_EDGES   = 14
AFTER_EDGES  = 0.5
COSIM_DELAY  = 10e-12
BRIDGE_DELAY = 1e-12
CONTROL_EDGE = 60e-12
SHORT_EDGES  = 13.2

MIN_RELEASE_CYCLES = 10

# Harness outputs through the dac bridges: (name, output bit, node, scaled by the
# supply). The scaled ones drive the analog top, the rest go to the record.
CONTROLS = (
    [(f"b{bit}", 8 + bit, f"b{bit}", True) for bit in range(5)]
    + [(f"p{bit}", 13 + bit, f"p{bit}", True) for bit in range(4)]
    + [("preset", 17, "preset", True), ("hold", 18, "hold", True),
       ("pfd_en", 19, "pfd_en", True), ("pump_en", 20, "pump_en", True),
       ("coarse_en", 21, "coarse_en", True), ("ring_en", 22, "ring_en", True),
       ("div_rst", 23, "div_rst", True), ("out_en", 24, "out_en", True),
       ("bias_en", 25, "bias_en", True), ("gear", 28, "gear", True),
       ("lock", 26, "lock", False), ("cal_fail", 27, "cal_fail", False),
       ("handed", 29, "handed", False), ("valid", 30, "valid", False)]
    + [(f"state{bit}", 4 + bit, f"state{bit}", False) for bit in range(4)]
)
OUTPUT_BITS = 31

PROBES = ("v(xip.ref)", "v(xip.div)", "v(xip.clk)", "v(xip.up)", "v(xip.dn)",
          "v(xip.vfine)", "v(xip.vcoarse)", "v(ring_en)", "v(div_rst)", "v(pfd_en)",
          "v(pump_en)", "v(bias_en)", "v(lock)", "v(handed)", "v(valid)",
          "v(state0)", "v(state1)", "v(state2)", "v(state3)")

# Sequencer states, as the STATUS register gives them
STATES = {0: "PARKED", 1: "BIAS", 2: "SEARCH", 3: "ALIGN", 4: "TRACK", 5: "ENTRY", 6: "WAKE"}
VALID_WAKE = (0, 6, 4)

# ------------------------------------------------------------------------------
# Harness and deck
# ------------------------------------------------------------------------------

def build_harness(workdir, band):
    """Compile the harness around the RTL in the run folder, for the chosen band."""
    if not 0 <= band < vco.BANDS:
        raise ValueError(f"band {band} lies outside 0 to {vco.BANDS - 1}")
    image = os.path.join(workdir, "parked_logic.vvp")
    log_path = os.path.join(workdir, "parked_logic.log")
    sources = [HARNESS, os.path.join(sequence.RTL, "ermis_ctrl_cosim.sv")]
    sources += sequence.rtl_sources()
    with open(log_path, "w") as log:
        done = subprocess.run(["iverilog", "-g2012", f"-Pparked_logic.BAND={band}", "-o", image,
                               "-s", "parked_logic"] + sources,
                              cwd=workdir, stdout=log, stderr=subprocess.STDOUT, timeout=120)
    if done.returncode != 0 or not os.path.isfile(image):
        raise ValueError(f"harness did not build (see {log_path})")
    return image


def stop_time(edges=WAKE_EDGES, after=AFTER_EDGES):
    return REF_START_S + (edges + after) * T_REF


def wake_deck(header, netlist, image, vcoarse, vfine, vdd, output, t_stop=None,
              max_step=MAX_STEP_S, zero=None):
    zero = vfine if zero is None else zero
    if t_stop is None:
        t_stop = stop_time()
    outputs = " ".join(f"o{bit}" for bit in reversed(range(OUTPUT_BITS)))
    bridged = [(name, bit, node, scaled) for name, bit, node, scaled in CONTROLS]
    lines = [
        "* ERMIS wake from standby, logic through d_cosim",
        spice.header_lines(header, netlist, os.path.join(ROOT, "spice", "ring.sp"),
                           os.path.join(ROOT, "spice", "divider.sp"),
                           os.path.join(ROOT, "spice", "ermis_analog.sp")),
        ".option method=trap klu",
        "",
        "* Supply and reference",
        "* The supply ramps from zero and the run starts with uic, as in the loop bench.",
        f"Vdd     vdd     0 pwl(0 0 {SUPPLY_RAMP:.3e} {{vdd}})",
        "* The reference is a sine sharpened through tanh, with the slope of a 30 ps edge.",
        "* A pulse source's corners stopped the run with a time step too small on the",
        "* first falling edge after the pumps were enabled.",
        f"Bref    ref_src 0 v={{vdd}}/2*(1+tanh({REF_SHARPNESS}*sin(2*pi*{F_REF:.6e}"
        f"*(time-{REF_START_S + REF_EDGE_S / 2:.4e})))/tanh({REF_SHARPNESS}))",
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
        f"adac [{' '.join(f'o{bit}' for _, bit, _, _ in bridged)}] "
        f"[{' '.join(('u_' if scaled else '') + node for _, _, node, scaled in bridged)}] "
        "to_analog",
        f".model to_analog dac_bridge out_low=0 out_high=1 out_undef=0 "
        f"t_rise={CONTROL_EDGE:.1e} t_fall={CONTROL_EDGE:.1e}",
        "",
        "* Controls follow the supply while it ramps",
    ]
    lines += [f"B{node:<9} {node:<9} 0 v=v(u_{node})*v(vdd)"
              for _, _, node, scaled in bridged if scaled]
    lines += [
        "",
        "* Analog top and clock-tree load",
        "xip vdd 0 ref_in b0 b1 b2 b3 b4 p0 p1 p2 p3 bias_en ring_en div_rst pfd_en pump_en",
        "+ coarse_en gear preset hold out_en clk_out slip ermis_analog",
        "Cload clk_out 0 20f",
        "",
        "* Held state",
        f".ic v(xip.vcoarse)={vcoarse:.6f} v(xip.vfine)={vfine:.6f} "
        f"v(xip.xfilter.zero)={zero:.6f}",
        "",
        f".save {' '.join(PROBES)}",
        f".tran {max_step:.3e} {t_stop:.6e} 0 {max_step:.3e} uic",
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


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

    return f_hz, drift


def figures(wave, vdd, short=False):
    """Figures of a wake record, which a short record ends at the frequency. A wake that
    does not show what the bench checks raises ValueError, with the figures found so far
    in its second argument."""
    missing = [name for name in ("time",) + PROBES if name not in wave]
    if missing:
        raise ValueError(f"wake record has no column {missing[0]}", {})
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
        valid = float(np.interp(handed[0] + 2 * CONTROL_EDGE, t, wave["v(valid)"]))
        found["wake_valid"] = int(valid > 0.5)
        if not found["wake_valid"]:
            fail("logic is not in a valid standby at the hand-over")

        keep = t > handed[0]
        codes = state_codes(t[keep], [wave[f"v(state{bit})"][keep] for bit in range(4)], 0.5)
        found["wake_states"] = "-".join(STATES.get(code, str(code)) for code in codes)
        if tuple(codes) != VALID_WAKE:
            fail(f"logic goes {found['wake_states']} after the hand-over, "
                 f"not {'-'.join(STATES[code] for code in VALID_WAKE)}")

        ref_edges = measure.crossings(t, wave["v(xip.ref)"], level, "rise")
        div_edges = measure.crossings(t, wave["v(xip.div)"], level, "rise")
        clk_edges = measure.crossings(t, wave["v(xip.clk)"], level, "rise")

        # The stopped ring's output settles with the supply ramp, so it is watched from
        # the logic's first reference edge.
        first_ref = first_after(ref_edges, handed[0])
        if first_ref is None:
            fail("no reference edge after the hand-over")
        t_enable, t_ring = ring_restart(t, wave["v(ring_en)"], wave["v(xip.clk)"], level,
                                        handed[0], first_ref)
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
        found["wake_frequency_error_pct"] = (f_wake / TARGET_HZ - 1) * 100
        found["wake_drift_pct"] = drift * 100
        if short:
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
