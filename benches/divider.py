#!/usr/bin/env python3
# ==============================================================================
# divider.py : divide-ratio count and power of the divider
# ==============================================================================

import math
import os
import sys
from collections import namedtuple

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from ermis.divider_check import (clearer_edges, count_error, joint_latency, latency,  # noqa: E402
                                 steady_frequency, sweep_count, whole_periods, window_counts)
from ermis.measure import crossings, power_mw, read_wrdata  # noqa: E402
from ermis import blocks, spice, vco  # noqa: E402

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

RATIOS           = range(16, 29)
GROUPS           = (range(16, 22), range(22, 29))
REFERENCE        = 250e6
OVERDRIVE        = 1.10
RAMP             = 0.1e-9
RELEASE          = 0.3e-9
EDGE             = 15e-12
COUNTED_PERIODS  = 1
GUARD            = 0.25
STOP_CYCLES      = 4
STEP_LARGEST     = 3.4e-12
STEPS_PER_CYCLE  = 25
POWER_RATIO      = 28

# Sweeps at the ends of the ratio range
SWEEP_RATIOS     = (16, 28)
SWEEP_LOW        = 0.90
SWEEP_STEP       = 1.25
SWEEP_PERIODS    = 0
LEAK_RATIO       = 16
LEAK_PERIODS     = 2
SEARCH_BAND      = 0
SEARCH_MARGIN    = 1.05
FREQUENCY_MATCH  = 2e-3

# Each group of ratios runs in one transient after a single reset. Every new
# ratio is applied, with its own input frequency, halfway through an output
# period, and the period in which it lands is never counted. Counting starts at
# the first output edge a quarter of an output period (GUARD) or more after the
# change, so the counted period began inside the divider after the new bits were
# in place. One counted period is enough to catch a wrong count because the
# input is strictly periodic within a ratio, so the chain repeats the same
# sequence of cell states in every output period, and a wrong modulus, a cell
# that misses an input edge or a bit that is not taken shows in each of them.
#
# Each period is counted on the rising or the falling input edges, whichever
# keep farther from its output edges. At ss the output lags an input rising
# edge by one input period to within 0.1 ps at N = 24, and the first count on
# rising edges read 25 and then 23.
#
# The input is a sine sharpened through tanh, with the slope of a 15 ps edge at
# mid-supply. The corners of a trapezoid each forced a short time step, which
# added a fifth to the run. Against the trapezoid, the edge at the divider input
# is 0.5 ps slower (20 to 80 %) and the power at N = 28 is 0.2 % lower at tt.
# Phase, frequency and sharpness change at the bottom of a cycle, where the
# waveform is flat.
#
# Every run takes a largest step of 3.4 ps, or a 25th of its fastest input
# period where that is shorter. The step follows the 15 ps input edge rather than
# the period, because the edge is the same at every frequency. Against a 50th of
# the fastest period, every count was unchanged at tt, ss and ff, and the output
# edges moved by at most 1.0 ps at tt and 1.5 ps at ff. A 4.5 ps limit at N = 16,
# with a trapezoid input, stopped the ff run with a time step too small on the
# input driver.

# N = 16 and 28 are each swept with the input stepped at the bottom of a cycle,
# from 0.9 times the target up to the fastest frequency that the band search can
# present. That is band 0 with vcoarse at vcmid and vfine at vmid, measured once
# at the corner on the ring with the vco bench's loads, with vmid and vcmid from
# the bias block. SEARCH_MARGIN (5%) is added because the search holds vcoarse
# only to within about 20 mV of vcmid, which is 2 to 3% of frequency at the
# corners' coarse gain.
#
# Each frequency is held for SWEEP_PERIODS + 1 output periods and one cycle, so
# that the chain goes through every one of its states at that frequency and at
# least one output edge falls inside it. The last frequency of a run is held one
# period longer, so that the period that begins in it is counted. The slowest input,
# 3.6 GHz for N = 16, is held for LEAK_PERIODS + 1, so that every dynamic node
# of the chain goes through its longest floating interval at least twice there.
# The last cell floats for up to a period of its own clock, 2.2 ns at 3.6 GHz, and
# the chain repeats its states once an output period.
#
# Each sweep runs as two transients, the slower half of its frequencies first,
# each at a 50th of its own fastest period, because a single run at the top
# frequency's step took 4.3 minutes for N = 16 at tt.
#
# Every output period of a sweep is counted on the input's phase, including the
# periods across a change of frequency. Each output edge is read on the phase a
# latency before it, the one that leaves the least phase over across the steps,
# fitted on each run (108 to 110 ps at tt, 150 to 153 ps at ss, 79 to 82 ps at
# ff). Without it a period across a step is left over by the latency times the
# change of frequency, 0.2 cycles at tt from 9.2 to 11.1 GHz. A left-over of 0.3
# cycles or more counts as an error.

Schedule = namedtuple("Schedule", "ratios cycles bottoms changes stop frequencies")

DECK = """\
divider ratios {first} to {last}
.include {header}
.include {netlist}
.include {root}/spice/divider.sp

* supplies
* The FF models at -40 C give no DC operating point, so the run starts from zero
* with the supplies ramped and the divider held in reset.
Vsup   vdd   0  pwl(0 0 {ramp} {{vdd}})
Vdiv   vddd  0  pwl(0 0 {ramp} {{vdd}})

* input clock through two inverters
Vphase phase 0  pwl({phase})
Vsharp sharp 0  pwl({sharpness})
Bsrc   src   0  v = {{vdd}} / 2 * (1 + tanh(v(sharp) * sin(v(phase))) / tanh(v(sharp)))
Nd1p   drv   src  vdd vdd  pmos_rvt l=21n nfin=4
Nd1n   drv   src  0   0    nmos_rvt l=21n nfin=4
Nd2p   in    drv  vdd vdd  pmos_rvt l=21n nfin=8
Nd2n   in    drv  0   0    nmos_rvt l=21n nfin=8
Cdrv   drv   0  {{cwire}}
Cin    in    0  {{cwire}}

* ratio and reset
{bits}
Vrst   rst   0  pwl(0 {{vdd}} {release} {{vdd}} {release_end} 0)

Xdut   vddd  0  in p0 p1 p2 p3 rst out  divider

* PFD as the load, disabled with its reference input low as during the band search
Vref   ref   0  0
Ven    en    0  0
Xpfd   vdd   0  ref out en up dn slip  pfd
Cout   out   0  {{cwire}}

.option method=trap
.tran 1p {stop} 0 {step} uic

.control
set wr_singlescale
set wr_vecnames
save v(in) v(out) i(vdiv)
run
wrdata {data} v(in) v(out) i(vdiv)
.endc
.end
"""


BIAS_DECK = """\
bias levels at the corner
.include {header}
.include {netlist}
Vsup   vdd   0  {{vdd}}
Ven    en    0  {{vdd}}
Vgear  gear  0  0
* The current outputs are held at mid-supply, because vmid and vcmid come from
* branches of their own.
Vbf    ibias_f  0  {{vdd/2}}
Vbc    ibias_c  0  {{vdd/2}}
Xbias  vdd   0  en gear ibias_f ibias_c vmid vcmid  bias
Cw1    vmid  0  {{cwire}}
Cw2    vcmid 0  {{cwire}}
.nodeset v(vmid)=0.35 v(vcmid)=0.35 v(xbias.pref)=0.35 v(xbias.enb)=0

.control
op
print v(vmid) v(vcmid)
.endc
.end
"""


def fail(reason):
    print(f"divider bench: {reason}", file=sys.stderr)
    sys.exit(1)


def ps(time):
    return f"{time * 1e12:.3f}p"


def level(high):
    return "{vdd}" if high else "0"


# ------------------------------------------------------------------------------
# Schedule
# ------------------------------------------------------------------------------

def input_period(ratio):
    return 1.0 / (OVERDRIVE * ratio * REFERENCE)


def sharpness(frequency):
    """tanh gain that gives the source the mid-supply slope of a linear EDGE."""
    target = 1.0 / (math.pi * EDGE * frequency)
    low, high = 1e-3, 50.0
    for _ in range(60):
        middle = (low + high) / 2
        if middle / math.tanh(middle) < target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def schedule(ratios):
    """First input cycle of each ratio, the time each ratio takes effect and the stop time.

    Cycles run from one bottom of the input to the next. The output edges are
    placed by cycle index as a working divider would put them, with the first
    counted edge one period after the reset release.
    """
    ratios = list(ratios)
    release_end = RELEASE + EDGE
    counted = math.ceil(release_end / input_period(ratios[0])) + ratios[0]

    cycles = [0]
    for ratio, following in zip(ratios, ratios[1:]):
        ended = counted + COUNTED_PERIODS * ratio
        cycles.append(ended + ratio // 2)
        counted = ended + following
    cycles.append(counted + COUNTED_PERIODS * ratios[-1] + STOP_CYCLES)

    bottoms = [0.0]
    for index, ratio in enumerate(ratios):
        length = cycles[index + 1] - cycles[index]
        bottoms.append(bottoms[-1] + length * input_period(ratio))
    changes = [release_end] + bottoms[1:-1]
    frequencies = [1.0 / input_period(ratio) for ratio in ratios]
    return Schedule(ratios, cycles, bottoms, changes, bottoms[-1], frequencies)


def sweep_frequencies(ratio, top):
    """Input frequencies from SWEEP_LOW times the target up to top, in equal ratios."""
    low = SWEEP_LOW * ratio * REFERENCE
    if top <= low:
        return [low]
    steps = math.ceil(math.log(top / low) / math.log(SWEEP_STEP))
    return [low * (top / low) ** (step / steps) for step in range(steps + 1)]


def sweep_runs(ratio, top):
    """The sweep's frequencies as transients, the slower half first."""
    frequencies = sweep_frequencies(ratio, top)
    if len(frequencies) < 3:
        return [frequencies]
    half = math.ceil(len(frequencies) / 2)
    return [frequencies[:half], frequencies[half:]]


def sweep_schedule(ratio, frequencies, first_periods=SWEEP_PERIODS):
    """One ratio with its input stepped through frequencies, the first held for
    first_periods whole output periods."""
    release_end = RELEASE + EDGE
    lengths = [(first_periods + 1) * ratio + 1] + \
        [(SWEEP_PERIODS + 1) * ratio + 1] * (len(frequencies) - 1)
    lengths[0] += math.ceil(release_end * frequencies[0]) + ratio
    lengths[-1] += ratio

    cycles = [0]
    bottoms = [0.0]
    for length, frequency in zip(lengths, frequencies):
        cycles.append(cycles[-1] + length)
        bottoms.append(bottoms[-1] + length / frequency)
    changes = [release_end] + bottoms[1:-1]
    return Schedule([ratio] * len(frequencies), cycles, bottoms, changes, bottoms[-1],
                    list(frequencies))


def sweep_plans(ratio, top):
    """Schedules of every transient of a sweep."""
    plans = []
    for index, frequencies in enumerate(sweep_runs(ratio, top)):
        leak = ratio == LEAK_RATIO and index == 0
        plans.append(sweep_schedule(ratio, frequencies, LEAK_PERIODS if leak else SWEEP_PERIODS))
    return plans


def windows(plan):
    """Span of each ratio's counted output periods."""
    guard = GUARD / (OVERDRIVE * REFERENCE)
    ends = plan.changes[1:] + [plan.stop]
    return [(change + guard, end) for change, end in zip(plan.changes, ends)]


def phase_points(plan):
    return " ".join(f"{ps(bottom)} {2 * math.pi * cycle - math.pi / 2:.9g}"
                    for bottom, cycle in zip(plan.bottoms, plan.cycles))


def sharpness_points(plan):
    points = [f"0 {sharpness(plan.frequencies[0]):.6g}"]
    for bottom, old, new in zip(plan.bottoms[1:], plan.frequencies, plan.frequencies[1:]):
        points.append(f"{ps(bottom)} {sharpness(old):.6g} "
                      f"{ps(bottom + 1e-12)} {sharpness(new):.6g}")
    return " ".join(points)


def bit_sources(plan):
    lines = []
    for bit in range(4):
        levels = [(ratio - 16) >> bit & 1 for ratio in plan.ratios]
        points = [f"0 {level(levels[0])}"]
        for change, old, new in zip(plan.changes[1:], levels, levels[1:]):
            if new != old:
                points.append(f"{ps(change)} {level(old)} {ps(change + EDGE)} {level(new)}")
        source = f"pwl({' '.join(points)})" if len(points) > 1 else level(levels[0])
        lines.append(f"Vp{bit}    p{bit}    0  {source}")
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Fastest frequency of the band search
# ------------------------------------------------------------------------------

def bias_levels(header, netlist, workdir):
    """vmid and vcmid in volts from the bias block at the corner."""
    log = spice.run(BIAS_DECK.format(header=header, netlist=netlist), workdir, "bias")
    return blocks.printed(log, "v(vmid)"), blocks.printed(log, "v(vcmid)")


def search_frequency(header, netlist, workdir):
    """Settled ring frequency in Hz at band 0 with vcoarse at vcmid, and the two levels."""
    try:
        vmid, vcmid = bias_levels(header, netlist, workdir)
        f_hz = vco.ring_frequency(header, netlist, os.path.join(workdir, "ring"), SEARCH_BAND,
                                  vcmid, vmid, vmid)
    except (spice.SpiceError, ValueError) as error:
        fail(f"band {SEARCH_BAND} at vcmid: {error}")
    return f_hz, vmid, vcmid


# ------------------------------------------------------------------------------
# Run and judgement
# ------------------------------------------------------------------------------

def time_step(frequencies):
    return min(STEP_LARGEST, 1.0 / (max(frequencies) * STEPS_PER_CYCLE))


def simulate(plan, header, netlist, workdir, name=None):
    first, last = plan.ratios[0], plan.ratios[-1]
    name = name or f"divider_n{first}_n{last}"
    data = os.path.join(workdir, name + ".dat")
    step = time_step(plan.frequencies)
    text = DECK.format(first=first, last=last, header=header, netlist=netlist, root=ROOT,
                       ramp=ps(RAMP), phase=phase_points(plan),
                       sharpness=sharpness_points(plan), bits=bit_sources(plan),
                       release=ps(RELEASE), release_end=ps(RELEASE + EDGE),
                       stop=ps(plan.stop), step=ps(step), data=data)
    try:
        spice.run(text, workdir, name, expect=[name + ".dat"])
    except spice.SpiceError as error:
        fail(f"N = {first} to {last}: {error}")

    try:
        waveform = read_wrdata(data)
    except ValueError as error:
        fail(f"no usable waveform for N = {first} to {last}: {error}")
    for column in ("v(in)", "v(out)", "i(vdiv)"):
        if column not in waveform:
            fail(f"waveform for N = {first} to {last} lacks {column}")
    # An aborted transient can still write what it reached and exit 0.
    if waveform["time"][-1] < 0.999 * plan.stop:
        fail(f"transient for N = {first} to {last} stopped at "
             f"{waveform['time'][-1]:.4g} s of {plan.stop:.4g} s")
    return waveform


def judge(waveform, plan, vdd):
    """Counts and verdict of every ratio, and the divider power in W at POWER_RATIO.

    The power is None when the count at POWER_RATIO is wrong or the ratio is not
    in the plan.
    """
    time = waveform["time"]
    rises = crossings(time, waveform["v(in)"], vdd / 2, "rise")
    falls = crossings(time, waveform["v(in)"], vdd / 2, "fall")
    output_edges = crossings(time, waveform["v(out)"], vdd / 2, "rise")
    results = []
    power = None
    for ratio, (start, end) in zip(plan.ratios, windows(plan)):
        inside = output_edges[(output_edges >= start) & (output_edges <= end)]
        input_edges = clearer_edges(rises, falls, inside)
        counts = window_counts(input_edges, output_edges, start, end)
        wrong = count_error(counts, ratio, COUNTED_PERIODS)
        results.append((ratio, counts, wrong))
        if ratio == POWER_RATIO and not wrong:
            power = power_mw(time, waveform["i(vdiv)"], vdd, inside[0], inside[-1]) * 1e-3
    return results, power


Sweep = namedtuple("Sweep", "ratio counted errors residual segments delays")


def sweep_edges(waveform, plan, vdd):
    """(input rises, output edges, first counted time) of a sweep's record."""
    time = waveform["time"]
    rises = crossings(time, waveform["v(in)"], vdd / 2, "rise")
    output_edges = crossings(time, waveform["v(out)"], vdd / 2, "rise")
    start = plan.changes[0] + GUARD / (OVERDRIVE * REFERENCE)
    if len(rises) < 2 or rises[-1] < plan.stop - 1.0 / plan.frequencies[-1]:
        raise ValueError("the input stops before the end of the run")
    return rises, output_edges, start


def latency_window(waveform, plan, vdd):
    """(input rises, output edges) over which a sweep's latency is fitted."""
    rises, output_edges, start = sweep_edges(waveform, plan, vdd)
    return rises, output_edges[(output_edges >= start) & (output_edges <= rises[-1])]


def judge_sweep(waveform, plan, vdd, delay=None):
    """Count of every output period of a sweep, and the frequency and periods of each step.

    segments holds (planned Hz, measured Hz, whole output periods, output edges) for
    each step. delay is the divider's latency, fitted on this record alone when not given.
    An input that did not hold its planned frequency voids the run.
    """
    ratio = plan.ratios[0]
    rises, output_edges, start = sweep_edges(waveform, plan, vdd)
    if delay is None:
        delay = latency(*latency_window(waveform, plan, vdd))
    result = sweep_count(rises, output_edges, start, rises[-1], ratio, delay=delay)

    segments = []
    for index, planned in enumerate(plan.frequencies):
        low = max(plan.bottoms[index], start)
        high = plan.bottoms[index + 1]
        measured = steady_frequency(rises, low, high)
        if abs(measured / planned - 1) > FREQUENCY_MATCH:
            raise ValueError(f"input at {measured / 1e9:.4f} GHz where {planned / 1e9:.4f} GHz "
                             f"was planned")
        edges = int(np.sum((output_edges >= low) & (output_edges <= high)))
        segments.append((planned, measured, whole_periods(output_edges, low, high), edges))
    residual = float(np.max(np.abs(result.residuals))) if len(result.residuals) else 0.0
    return Sweep(ratio, len(result.counts), result.errors, residual, segments, [delay])


def covered(sweep, pick):
    """The measured frequency picked (min or max) among steps that held an output edge."""
    held = [measured for _, measured, _, edges in sweep.segments if edges >= 1]
    return pick(held) if held else None


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        workdir = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        fail("SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD must be set by signoff")

    results = []
    power = None
    for group in GROUPS:
        plan = schedule(group)
        waveform = simulate(plan, header, netlist, workdir)
        group_results, group_power = judge(waveform, plan, vdd)
        results += group_results
        power = group_power if group_power is not None else power

    errors = 0
    for ratio, counts, wrong in results:
        errors += wrong
        listed = " ".join(str(count) for count in counts) or "none"
        print(f"N {ratio}: counts {listed}{'  WRONG' if wrong else ''}")
    if sorted(ratio for ratio, _, _ in results) != list(RATIOS):
        fail("the groups do not cover every ratio once")
    if power is None:
        fail(f"no power figure, the count at N = {POWER_RATIO} is wrong")

    f_search, vmid, vcmid = search_frequency(header, netlist, workdir)
    print(f"band {SEARCH_BAND} at vcmid {vcmid:.4f} V and vmid {vmid:.4f} V: "
          f"{f_search / 1e9:.4f} GHz")
    top = SEARCH_MARGIN * f_search
    sweeps = []
    for ratio in SWEEP_RATIOS:
        # One latency for the runs of a ratio, fitted on them together
        plans = sweep_plans(ratio, top)
        waveforms = [simulate(plan, header, netlist, workdir, f"divider_sweep_n{ratio}_{index}")
                     for index, plan in enumerate(plans)]
        try:
            delay = joint_latency([latency_window(waveform, plan, vdd)
                                   for waveform, plan in zip(waveforms, plans)])
        except ValueError as error:
            fail(f"sweep at N = {ratio}: {error}")
        parts = []
        for index, (waveform, plan) in enumerate(zip(waveforms, plans)):
            try:
                parts.append(judge_sweep(waveform, plan, vdd, delay))
            except ValueError as error:
                fail(f"sweep at N = {ratio}, run {index}: {error}")
        sweep = Sweep(ratio, sum(part.counted for part in parts),
                      sum(part.errors for part in parts), max(part.residual for part in parts),
                      [segment for part in parts for segment in part.segments],
                      [delay for part in parts for delay in part.delays])
        sweeps.append(sweep)
        for planned, measured, periods, edges in sweep.segments:
            print(f"N {ratio} at {measured / 1e9:.4f} GHz: {edges} output edges, "
                  f"{periods} whole periods")
        delays = ", ".join(f"{delay * 1e12:.1f}" for delay in sweep.delays)
        print(f"N {ratio} sweep: {sweep.counted} periods counted, {sweep.errors} wrong, "
              f"largest left-over {sweep.residual:.3f} cycles after a latency of {delays} ps"
              f"{'  WRONG' if sweep.errors else ''}")
        errors += sweep.errors

    print(f"count_errors = {errors}")
    parts = spice.cpu_by_part(workdir)
    print(f"group_cpu_s = {sum(cpu for part, cpu in parts.items() if part.startswith('divider_n')):.0f}")
    print(f"sweep_cpu_s = {sum(cpu for part, cpu in parts.items() if part.startswith('divider_sweep')):.0f}")
    print(f"search_cpu_s = {parts.get('ring', 0.0) + parts.get('bias', 0.0):.0f}")
    print(f"power_uw_n28 = {power * 1e6:.2f}")
    print(f"search_ghz = {f_search / 1e9:.4f}")
    for sweep in sweeps:
        highest, lowest = covered(sweep, max), covered(sweep, min)
        if highest is None:
            print(f"N {sweep.ratio} sweep: no step held an output edge")
            continue
        print(f"highest_ghz_{sweep.ratio} = {highest / 1e9:.4f}")
        print(f"lowest_ghz_{sweep.ratio} = {lowest / 1e9:.4f}")
        print(f"sweep_periods_{sweep.ratio} = {sweep.counted}")
    return 0


if __name__ == "__main__":
    status = main()
    spice.print_cpu()
    sys.exit(status)
