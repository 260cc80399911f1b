#!/usr/bin/env python3
# ==============================================================================
# divider.py : divide-ratio count and power of the divider
# ==============================================================================

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from ermis.divider_check import START_PERIODS, count_error, period_counts  # noqa: E402
from ermis.measure import crossings, power_mw, read_wrdata  # noqa: E402
from ermis import spice  # noqa: E402

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

RATIOS       = range(16, 29)
REFERENCE    = 250e6
OVERDRIVE    = 1.10
RAMP         = 0.1e-9
RELEASE      = 0.3e-9
OUT_PERIODS  = 4.3
MAX_STEP     = 2.6e-12
POWER_RATIO  = 28

# The first output edge comes straight after the reset release and is skipped, so
# 4.3 output periods give the three whole periods that a count needs. The step
# limit is a 50th of the 130 ps input period at N = 28, and at tt it moved the
# output edges by 0.35 ps against 2 ps. A limit that grew with the period (4.5 ps
# at N = 16) stopped the ff run with a time step too small on the input driver.

DECK = """\
divider ratio {ratio}
.include {header}
.include {netlist}
.include {root}/spice/divider.sp

* supplies
* The FF models at -40 C give no DC operating point, so the run starts from zero
* with the supplies ramped and the divider held in reset.
Vsup   vdd   0  pwl(0 0 {ramp:.6e} {{vdd}})
Vdiv   vddd  0  pwl(0 0 {ramp:.6e} {{vdd}})

* input clock through two inverters
Vsrc   src   0  pulse(0 {{vdd}} 0 15p 15p {half:.6e} {period:.6e})
Nd1p   drv   src  vdd vdd  pmos_rvt l=21n nfin=4
Nd1n   drv   src  0   0    nmos_rvt l=21n nfin=4
Nd2p   in    drv  vdd vdd  pmos_rvt l=21n nfin=8
Nd2n   in    drv  0   0    nmos_rvt l=21n nfin=8
Cdrv   drv   0  {{cwire}}
Cin    in    0  {{cwire}}

* ratio and reset
Vp0    p0    0  {p0}
Vp1    p1    0  {p1}
Vp2    p2    0  {p2}
Vp3    p3    0  {p3}
Vrst   rst   0  pwl(0 {{vdd}} {release:.6e} {{vdd}} {release_end:.6e} 0)

Xdut   vddd  0  in p0 p1 p2 p3 rst out  divider

* PFD as the load, disabled with its reference input low as during the band search
Vref   ref   0  0
Ven    en    0  0
Xpfd   vdd   0  ref out en up dn slip  pfd
Cout   out   0  {{cwire}}

.option method=trap
.tran 1p {stop:.6e} 0 {step:.6e} uic

.control
set wr_singlescale
set wr_vecnames
save v(in) v(out) i(vdiv)
run
wrdata {data} v(in) v(out) i(vdiv)
.endc
.end
"""


def fail(reason):
    print(f"divider bench: {reason}", file=sys.stderr)
    sys.exit(1)


# ------------------------------------------------------------------------------
# One ratio
# ------------------------------------------------------------------------------

def simulate(ratio, header, netlist, workdir):
    frequency = OVERDRIVE * ratio * REFERENCE
    period = 1.0 / frequency
    stop = RELEASE + OUT_PERIODS * ratio * period
    code = ratio - 16
    bits = ["{vdd}" if (code >> bit) & 1 else "0" for bit in range(4)]
    name = f"divider_n{ratio}"
    data = os.path.join(workdir, name + ".dat")

    text = DECK.format(ratio=ratio, header=header, netlist=netlist, root=ROOT,
                       half=period / 2 - 15e-12, period=period,
                       p0=bits[0], p1=bits[1], p2=bits[2], p3=bits[3],
                       ramp=RAMP, release=RELEASE, release_end=RELEASE + 15e-12,
                       stop=stop, step=MAX_STEP, data=data)
    try:
        spice.run(text, workdir, name, expect=[name + ".dat"])
    except spice.SpiceError as error:
        fail(f"N = {ratio}: {error}")

    try:
        waveform = read_wrdata(data)
    except ValueError as error:
        fail(f"no usable waveform at N = {ratio}: {error}")
    for column in ("v(in)", "v(out)", "i(vdiv)"):
        if column not in waveform:
            fail(f"waveform at N = {ratio} lacks {column}")
    # An aborted transient can still write what it reached and exit 0.
    if waveform["time"][-1] < 0.999 * stop:
        fail(f"transient at N = {ratio} stopped at {waveform['time'][-1]:.4g} s of {stop:.4g} s")
    return waveform


def judge(waveform, ratio, vdd):
    """Counts of one ratio, whether they are wrong, and the divider power in W when they are right."""
    time = waveform["time"]
    input_edges = crossings(time, waveform["v(in)"], vdd / 2, "rise")
    output_edges = crossings(time, waveform["v(out)"], vdd / 2, "rise")
    counts = period_counts(input_edges, output_edges)
    wrong = count_error(counts, ratio)
    if wrong:
        return counts, True, None
    counted = output_edges[START_PERIODS:]
    power = power_mw(time, waveform["i(vdiv)"], vdd, counted[0], counted[-1]) * 1e-3
    return counts, False, power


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

    errors = 0
    power = None
    for ratio in RATIOS:
        waveform = simulate(ratio, header, netlist, workdir)
        counts, wrong, ratio_power = judge(waveform, ratio, vdd)
        errors += wrong
        listed = " ".join(str(count) for count in counts) or "none"
        print(f"N {ratio}: counts {listed}{'  WRONG' if wrong else ''}")
        if ratio == POWER_RATIO:
            if wrong:
                fail(f"no power figure, the count at N = {ratio} is wrong")
            power = ratio_power

    print(f"count_errors = {errors}")
    print(f"power_uw_n28 = {power * 1e6:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
