#!/usr/bin/env python3
# ==============================================================================
# preset.py : coarse node settling and coarse pump gears
# ==============================================================================

import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())

from ermis import blocks, measure, spice  # noqa: E402

# Bias, coarse pump and filter start together with Cc at 0 V and preset high. The
# start from every node at 0 V under a full supply takes gear integration, because
# with trap it stopped with a time step too small at the bias block's enable inverter
# for every enable edge tried at one corner or another, and the operating point with
# the bias off does not converge at ff. Gear still stops there now and then, on one
# edge and not the next, so a run that stops takes the next enable edge.
DECK = """* ERMIS coarse preset from a discharged capacitor
{includes}
.option method=gear

Vdd     vdd     0 {{vdd}}
Ven     en      0 pwl(0 0 {edge}p {{vdd}})
Vpreset preset  0 {{vdd}}
Vhold   hold    0 0
Vlow    low     0 0

xbias   vdd 0 en low ibias_f ibias_c vmid vcmid           bias
xcp     vdd 0 low low low preset vcmid ibias_c vcoarse    cp_coarse
xfilter vdd 0 hold preset vmid vfine vcoarse              filter
xfine   vdd 0 low low low ibias_f vfine                   cp_fine

.ic v(vcoarse)=0 v(vfine)=0 v(xfilter.zero)=0
.tran 0.5n 1u 0 0.5n uic

.control
set wr_singlescale
set wr_vecnames
run
wrdata preset.txt v(vcoarse) v(vcmid)
.endc
.end
"""

# One bias and coarse pump for each gear and direction, with every output held
# by the same swept source through its own ammeter.
GEAR_DECK = """* ERMIS coarse pump current in both gears
{includes}
.option rshunt=1e10

Vdd     vdd     0 {{vdd}}
Vlow    low     0 0

xbias1  vdd 0 vdd low ibf1 ibc1 vm1 vcmid                 bias
xbias2  vdd 0 vdd low ibf2 ibc2 vm2 vc2                   bias
xbias3  vdd 0 vdd vdd ibf3 ibc3 vm3 vc3                   bias
xbias4  vdd 0 vdd vdd ibf4 ibc4 vm4 vc4                   bias
xcp1    vdd 0 vdd low vdd low vcmid ibc1 out1             cp_coarse
xcp2    vdd 0 low vdd vdd low vc2 ibc2 out2               cp_coarse
xcp3    vdd 0 vdd low vdd low vc3 ibc3 out3               cp_coarse
xcp4    vdd 0 low vdd vdd low vc4 ibc4 out4               cp_coarse
.nodeset v(vcmid)=0.35 v(vc2)=0.35 v(vc3)=0.35 v(vc4)=0.35

Vsweep  out     0 0.35
Vup     out1    out 0
Vdn     out2    out 0
Vupg    out3    out 0
Vdng    out4    out 0

.control
set wr_singlescale
set wr_vecnames
op
print v(vcmid)
dc vsweep 0.10 0.60 0.005
wrdata gear.txt i(vup) i(vdn) i(vupg) i(vdng)
.endc
.end
"""

# The replica servo and the dump follower track out, with the switches open, over
# the whole coarse range. A stage out of its input range shows as a tracking slope
# well below 1 or a node left behind.
RANGE_DECK = """* ERMIS coarse servo and follower over the coarse range
{includes}
.option rshunt=1e10

Vdd     vdd     0 {{vdd}}
Vlow    low     0 0

xbias   vdd 0 vdd low ibias_f ibias_c vmid vcmid          bias
xcp     vdd 0 low low vdd low vcmid ibias_c out           cp_coarse
.nodeset v(vcmid)=0.35

Vout    out     0 0.35

.control
set wr_singlescale
set wr_vecnames
dc vout 0.10 0.60 0.005
wrdata range.txt v(xcp.rep) v(xcp.dump)
.endc
.end
"""

# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

# One count of the band search is 20 mV on vcoarse. vcmid must have stopped moving
# by the last tenth of the run, or the target itself is not known.
TOLERANCE       = 0.020
VCMID_TOLERANCE = 0.001
GEAR_COLUMNS    = ("i(vup)", "i(vdn)", "i(vupg)", "i(vdng)")
RANGE_COLUMNS   = ("v(xcp.rep)", "v(xcp.dump)")
ENABLE_EDGES_PS = (20, 50, 100)

# Coarse range over which the servo, the follower and the pump's headroom are read
RANGE_LOW       = 0.15
RANGE_HIGH      = 0.55
SLOPE_SPAN      = 0.02


def figures(wave):
    """Settling of vcoarse to the final vcmid, with the end values."""
    time = wave["time"]
    vcoarse = wave["v(vcoarse)"]
    vcmid = wave["v(vcmid)"]
    try:
        measure.settle_time(time, vcmid, VCMID_TOLERANCE)
    except ValueError as error:
        raise ValueError(f"vcmid is still moving at the end of the run ({error})") from None

    target = vcmid[-1]
    offset = vcoarse[-1] - target
    if abs(offset) > TOLERANCE:
        raise ValueError(f"vcoarse ends {offset * 1e3:+.1f} mV from vcmid, "
                         f"more than {TOLERANCE * 1e3:.0f} mV")
    settle = measure.settle_time(time, vcoarse, TOLERANCE, target=target)
    return {"settle_ns": settle * 1e9, "vcmid_v": target, "vcoarse_offset_mv": offset * 1e3}


def gear_figures(scale, columns, vcmid):
    """Coarse pump current at vcmid in each gear, the mean of up and down, and their ratio."""
    up, down, up_geared, down_geared = columns
    sourced, sunk = blocks.pump_current(scale, up, down, vcmid)
    sourced_geared, sunk_geared = blocks.pump_current(scale, up_geared, down_geared, vcmid)
    locked = 0.5 * (sourced + sunk)
    geared = 0.5 * (sourced_geared + sunk_geared)
    return {
        "icp_c_ua":                  locked * 1e6,
        "icp_c_geared_ua":           geared * 1e6,
        "gear_ratio":                geared / locked,
        "icp_c_mismatch_pct":        100 * blocks.mismatch(sourced, sunk),
        "icp_c_geared_mismatch_pct": 100 * blocks.mismatch(sourced_geared, sunk_geared),
    }


def span(scale, low=RANGE_LOW, high=RANGE_HIGH):
    """Mask of the sweep points from low to high, which the sweep must cover."""
    if scale[0] > low + 1e-9 or scale[-1] < high - 1e-9:
        raise ValueError(f"sweep {scale[0]:.3f} to {scale[-1]:.3f} V does not cover "
                         f"{low:.2f} to {high:.2f} V")
    return (scale >= low - 1e-9) & (scale <= high + 1e-9)


def headroom_figures(scale, columns, vcmid):
    """Up/down ratio over the coarse range in each gear, and the largest fall of either
    current below its value at vcmid, in percent."""
    inside = span(scale)
    results = {}
    for gear, (up, down) in (("", columns[:2]), ("_geared", columns[2:])):
        sourced, sunk = blocks.pump_current(scale, up, down, vcmid)
        up_in, down_in = up[inside], -down[inside]
        if np.any(up_in <= 0) or np.any(down_in <= 0):
            raise ValueError(f"pump{gear.replace('_', ' ')} stops sourcing or sinking "
                             f"between {RANGE_LOW:.2f} and {RANGE_HIGH:.2f} V")
        ratio = up_in / down_in
        droop = max(1 - up_in.min() / sourced, 1 - down_in.min() / sunk)
        results[f"up_down{gear}_min"] = float(ratio.min())
        results[f"up_down{gear}_max"] = float(ratio.max())
        results[f"droop{gear}_pct"] = 100 * droop
    return results


def tracking_figures(scale, rep, dump):
    """Worst distance of the replica and dump nodes from out over the coarse range, in
    mV, and the least slope with which each follows out."""
    inside = span(scale)
    step = scale[1] - scale[0]
    if not np.allclose(np.diff(scale), step):
        raise ValueError("range sweep is not evenly spaced")
    lag = max(1, int(round(SLOPE_SPAN / 2 / step)))
    results = {}
    for name, node in (("servo", rep), ("follower", dump)):
        results[f"{name}_error_mv"] = 1e3 * float(np.max(np.abs(node[inside] - scale[inside])))
        slope = (node[2 * lag:] - node[:-2 * lag]) / (scale[2 * lag:] - scale[:-2 * lag])
        middle = scale[lag:-lag]
        within = (middle >= RANGE_LOW - 1e-9) & (middle <= RANGE_HIGH + 1e-9)
        results[f"{name}_slope_min"] = float(slope[within].min())
    return results


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    workdir = os.environ["SIGNOFF_DIR"]
    includes = spice.header_lines(header, netlist)

    for attempt, edge in enumerate(ENABLE_EDGES_PS):
        try:
            spice.run(DECK.format(includes=includes, edge=edge), workdir,
                      f"preset_{attempt}" if attempt else "preset", expect=["preset.txt"])
            break
        except spice.SpiceError as error:
            if attempt == len(ENABLE_EDGES_PS) - 1:
                raise
            print(f"note: {error}; enable edge {ENABLE_EDGES_PS[attempt + 1]} ps next",
                  file=sys.stderr)
    wave = measure.read_wrdata(os.path.join(workdir, "preset.txt"))
    for column in ("v(vcoarse)", "v(vcmid)"):
        if column not in wave:
            raise ValueError(f"preset.txt has no column {column}")
    results = figures(wave)

    log = spice.run(GEAR_DECK.format(includes=includes), workdir, "gear", expect=["gear.txt"])
    vcmid = blocks.printed(log, "v(vcmid)")
    scale, columns = blocks.read_table(os.path.join(workdir, "gear.txt"), GEAR_COLUMNS)
    results.update(gear_figures(scale, columns, vcmid))
    results.update(headroom_figures(scale, columns, vcmid))

    spice.run(RANGE_DECK.format(includes=includes), workdir, "range", expect=["range.txt"])
    scale, (rep, dump) = blocks.read_table(os.path.join(workdir, "range.txt"), RANGE_COLUMNS)
    results.update(tracking_figures(scale, rep, dump))

    results["enable_edge_ps"] = edge
    for name, value in results.items():
        print(f"{name} = {value:.4g}" if name != "settle_ns" else f"{name} = {value:.2f}")


if __name__ == "__main__":
    try:
        main()
        spice.print_cpu()
    except (spice.SpiceError, ValueError, KeyError) as error:
        sys.exit(f"preset: {error}")
