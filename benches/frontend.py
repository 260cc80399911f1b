#!/usr/bin/env python3
# ==============================================================================
# frontend.py : reference buffer, PFD, pump, filter and bias checks
# ==============================================================================

import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from ermis import measure, spice  # noqa: E402

HEADER = os.environ.get("SIGNOFF_HEADER", "")
NETLIST = os.environ.get("SIGNOFF_NETLIST", "")
WORK = os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build", "frontend"))

PHASE_ERRORS_PS = (0, 20, -20, 80, -80)
FINE_SWING = 0.15
HOLD_VOLTAGES = (0.20, 0.50)


# ------------------------------------------------------------------------------
# Shared deck parts
# ------------------------------------------------------------------------------

# Starting guesses for the bias block, because the divider switches otherwise leave a
# singular first iteration that ngspice reports even when it recovers.
BIAS_GUESS = (".nodeset v(vmid)=0.35 v(vcmid)=0.35 v(xbias.pref)=0.35 v(xbias.ctop)=0.65 "
              "v(xbias.mtop)=0.65 v(xbias.cbot)=0.005 v(xbias.mbot)=0.005 v(xbias.enb)=0")


OFF_GUESS = ".nodeset v(vmid)=0.35 v(vcmid)=0.35 v(xbias.enb)=0.7 v(xbias.pref)=0.7"


def header():
    return spice.header_lines(HEADER, NETLIST)


# Every node gets 10 GOhm to ground, because the disabled pumps and the dynamic PFD nodes
# have no DC path and stall the operating point at -40 C. It adds at most 75 pA a node,
# so the standby and leakage figures are upper bounds by that much.
SUPPLIES = """
.option rshunt=1e10
Vrb vdd_rb 0 {vdd}
Vpf vdd_pf 0 {vdd}
Vcf vdd_cf 0 {vdd}
Vcc vdd_cc 0 {vdd}
Vfl vdd_fl 0 {vdd}
Vbi vdd_bi 0 {vdd}
Vvdd vdd 0 {vdd}
"""


def log_values(log):
    """Figures echoed by a deck as 'key value' lines that start with '@'."""
    values = {}
    for line in log.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0].startswith("@"):
            values[fields[0][1:]] = float(fields[1])
    return values


def need(values, *keys):
    missing = [key for key in keys if key not in values]
    if missing:
        raise spice.SpiceError("missing from log: " + ", ".join(missing))
    return [values[key] for key in keys]


# ------------------------------------------------------------------------------
# Clock path: refbuf, PFD and both pumps
# ------------------------------------------------------------------------------

def clock_deck(vdd):
    runs = []
    for index, error in enumerate(PHASE_ERRORS_PS):
        delay = 1e-9 + error * 1e-12
        runs.append(f"""alter @vdiv[pulse] = [ 0 {vdd:.4f} {delay:.4e} 30p 30p 1.97n 4n ]
tran 1p 9n 0
wrdata clock{index}.dat v(refo) v(divo) v(up) v(dn) v(slip) v(xpfd.rst) i(vfo) i(vco) i(vrb) i(vpf) i(vcf) i(vcc) i(vbi) v(in_ref)""")
    runs = "\n".join(runs)
    return f"""* frontend clock path
{header()}
{SUPPLIES}
.option method=trap
Vref src_ref 0 pulse(0 {{vdd}} 1n 30p 30p 1.97n 4n)
Rref src_ref in_ref 50
Vdiv src_div 0 pulse(0 {{vdd}} 1n 30p 30p 1.97n 4n)
Rdiv src_div in_div 50
Ven en 0 {{vdd}}
Venp pfd_en 0 pulse(0 {{vdd}} 0.3n 30p 30p 1u 2u)
Vpre preset 0 0
xrb1 vdd_rb 0 in_ref refo refbuf
xrb2 vdd 0 in_div divo refbuf
xpfd vdd_pf 0 refo divo pfd_en up dn slip pfd
xbias vdd_bi 0 en ibf ibc vmid vcmid bias
{BIAS_GUESS}
xcpf vdd_cf 0 up dn en ibf fineo cp_fine
xcpc vdd_cc 0 up dn en preset vcmid ibc coarseo cp_coarse
Vfo fineo 0 {{vdd/2}}
Vco coarseo 0 0.35
.control
set wr_singlescale
set wr_vecnames
option tran maxstep=1p
{runs}
.endc
.end
"""


def pulse_width(t, v, level, t_from, t_to, what):
    """Width of the first whole high pulse that starts inside the window."""
    rises = measure.crossings(t, v, level, "rise")
    falls = measure.crossings(t, v, level, "fall")
    for rise in rises[(rises >= t_from) & (rises < t_to)]:
        after = falls[falls > rise]
        if len(after):
            return after[0] - rise
    raise spice.SpiceError(f"no whole {what} pulse between {t_from * 1e9:.2f} and {t_to * 1e9:.2f} ns")


def zero_crossing_ps(errors_ps, charges_fc):
    """Phase error at which the net charge per cycle crosses zero, by linear interpolation.

    A crossing outside the errors given is extrapolated from the nearest pair. A charge that
    does not rise with the error is a swapped or dead pump and raises SpiceError.
    """
    order = np.argsort(errors_ps)
    x = np.asarray(errors_ps, dtype=float)[order]
    y = np.asarray(charges_fc, dtype=float)[order]
    if len(x) < 2 or len(np.unique(x)) != len(x) or not np.all(np.isfinite(y)):
        raise spice.SpiceError("zero crossing needs two or more distinct finite points")
    if np.any(np.diff(y) <= 0):
        raise spice.SpiceError("pump charge does not rise with the phase error")
    pair = next((k for k in range(len(x) - 1) if y[k] <= 0 <= y[k + 1]), None)
    if pair is None:
        pair = 0 if y[0] > 0 else len(x) - 2
    return float(x[pair] - y[pair] * (x[pair + 1] - x[pair]) / (y[pair + 1] - y[pair]))


def clock_figures(vdd):
    figures = {}
    level = vdd / 2
    for index, error in enumerate(PHASE_ERRORS_PS):
        data = measure.read_wrdata(os.path.join(WORK, f"clock{index}.dat"))
        t = data["time"]

        # One reference period around the fifth edge, after start-up
        edge = measure.crossings(t, data["v(refo)"], level, "rise")
        edge = edge[(edge > 4e-9) & (edge < 6e-9)]
        if len(edge) != 1:
            raise spice.SpiceError(f"clock{index}: no buffered reference edge near 5 ns")
        t_from, t_to = edge[0] - 1e-9, edge[0] + 3e-9
        window = (t >= t_from) & (t <= t_to)

        def charge(column):
            return float(np.trapezoid(data[column][window], t[window]))

        tag = f"{'p' if error >= 0 else 'm'}{abs(error)}"
        figures[f"up_width_{tag}_ps"] = pulse_width(t, data["v(up)"], level, t_from, t_to, "up") * 1e12
        figures[f"dn_width_{tag}_ps"] = pulse_width(t, data["v(dn)"], level, t_from, t_to, "dn") * 1e12
        figures[f"fine_charge_{tag}_fc"] = charge("i(vfo)") * 1e15
        figures[f"coarse_charge_{tag}_fc"] = charge("i(vco)") * 1e15
        late = (t > edge[0] + 0.5e-9) & (t < t_to)
        figures[f"slip_{tag}"] = float(np.max(data["v(slip)"][late]) > level)

        if error == 0:
            reset = pulse_width(t, data["v(xpfd.rst)"], level, t_from, t_to, "reset")
            figures["reset_width_ps"] = reset * 1e12
            out = data["v(refo)"]
            rise_lo = measure.crossings(t, out, 0.2 * vdd, "rise")
            rise_hi = measure.crossings(t, out, 0.8 * vdd, "rise")
            fall_hi = measure.crossings(t, out, 0.8 * vdd, "fall")
            fall_lo = measure.crossings(t, out, 0.2 * vdd, "fall")
            start = (rise_lo > 4e-9)
            figures["refbuf_rise_ps"] = (rise_hi[rise_hi > 4e-9][0] - rise_lo[start][0]) * 1e12
            start = (fall_hi > 4e-9)
            figures["refbuf_fall_ps"] = (fall_lo[fall_lo > 4e-9][0] - fall_hi[start][0]) * 1e12
            source = measure.crossings(t, data["v(in_ref)"], level, "rise")
            figures["refbuf_delay_ps"] = (edge[0] - source[source > 4e-9][0]) * 1e12
            for name, column in (("refbuf", "i(vrb)"), ("pfd", "i(vpf)"), ("cp_fine", "i(vcf)"),
                                 ("cp_coarse", "i(vcc)"), ("bias", "i(vbi)")):
                figures[f"{name}_power_uw"] = measure.power_mw(t, data[column], vdd, t_from, t_to) * 1e3

    # Zero-charge phase of each pump
    near = [error for error in PHASE_ERRORS_PS if abs(error) <= 20]
    for pump in ("fine", "coarse"):
        charges = [figures[f"{pump}_charge_{'p' if e >= 0 else 'm'}{abs(e)}_fc"] for e in near]
        figures[f"cp_{pump}_zero_ps"] = zero_crossing_ps(near, charges)
    return figures


# ------------------------------------------------------------------------------
# Static checks: pump currents, hold leakage, bias, standby
# ------------------------------------------------------------------------------

STATIC = """
Ven en 0 {{vdd}}
Vhold hold 0 {{vdd}}
Vpre preset 0 0
Vfu fup 0 {up}
Vfd fdn 0 {dn}
xbias vdd_bi 0 en ibf ibc vmid vcmid bias
{guess}
Vmf ibf ibf_pump 0
Vmc ibc ibc_pump 0
xcpf vdd_cf 0 fup fdn en ibf_pump out cp_fine
xcpc vdd_cc 0 fup fdn en preset vcmid ibc_pump cout cp_coarse
Vcout cout out 0
Vout out 0 0.35
xfil vdd_fl 0 hold preset vmid fine cout filter
Vfine fine out 0
"""


def sweep_deck(name, enable, up, dn):
    """Pump, filter and bias currents against the output voltage, 0.15 to 0.55 V."""
    circuit = STATIC.format(up=up, dn=dn, guess=BIAS_GUESS)
    supplies = SUPPLIES
    if not enable:
        circuit = circuit.replace("Ven en 0 {vdd}", "Ven en 0 0").replace(BIAS_GUESS, OFF_GUESS)
    return f"""* frontend sweep {name}
{header()}
{supplies}
{circuit}
.control
set wr_singlescale
set wr_vecnames
dc vout 0.15 0.55 0.01
wrdata {name}.dat i(vout) i(vcout) i(vfine) i(vmf) i(vmc) v(vmid) v(vcmid) i(vcf) i(vcc) i(vfl) i(vbi)
.endc
.end
"""


def load_sweep(name):
    path = os.path.join(WORK, f"{name}.dat")
    with open(path) as handle:
        names = handle.readline().split()
    values = np.loadtxt(path, skiprows=1, ndmin=2)
    if values.shape[0] < 2 or values.shape[1] != len(names):
        raise ValueError(f"{path}: garbled sweep")
    return {column: values[:, index] for index, column in enumerate(names)}


def at(data, column, level):
    return float(np.interp(level, data["v-sweep"], data[column]))


def static_figures(vdd):
    figures = {}
    vmid = vdd / 2
    up = load_sweep("sweep_up")
    dn = load_sweep("sweep_dn")
    off = load_sweep("sweep_off")

    # Bias outputs, loaded by the pump diodes
    figures["vmid_v"] = at(up, "v(vmid)", 0.35)
    figures["vcmid_v"] = at(up, "v(vcmid)", 0.35)
    figures["ibias_f_ua"] = at(up, "i(vmf)", 0.35) * 1e6
    figures["ibias_c_ua"] = at(up, "i(vmc)", 0.35) * 1e6
    figures["bias_supply_ua"] = -at(up, "i(vbi)", 0.35) * 1e6

    # Pump currents; i(vcout) is the coarse pump, i(vout) carries both pumps and the filter
    def fine(data, level):
        return at(data, "i(vout)", level) - at(data, "i(vcout)", level) - at(data, "i(vfine)", level)

    def coarse(data, level):
        return at(data, "i(vcout)", level)

    fine_levels = {"lo": vmid - FINE_SWING, "mid": vmid, "hi": vmid + FINE_SWING}
    coarse_levels = {"20": 0.20, "35": 0.35, "50": 0.50}
    for pump, current, levels in (("cpf", fine, fine_levels), ("cpc", coarse, coarse_levels)):
        sourced = {tag: current(up, level) * 1e6 for tag, level in levels.items()}
        sunk = {tag: -current(dn, level) * 1e6 for tag, level in levels.items()}
        for tag in levels:
            figures[f"{pump}_up_{tag}_ua"] = sourced[tag]
            figures[f"{pump}_dn_{tag}_ua"] = sunk[tag]
        middle = list(levels)[1]
        figures[f"{pump}_mismatch_pct"] = (200 * (sourced[middle] - sunk[middle])
                                           / (sourced[middle] + sunk[middle]))
        nominal = min(sourced[middle], sunk[middle])
        figures[f"{pump}_droop_pct"] = 100 * (1 - min(*sourced.values(), *sunk.values()) / nominal)

    # Hold leakage with every block disabled and the divider open, positive into the node
    leaks = [coarse(off, level) * 1e9 for level in HOLD_VOLTAGES]
    figures["coarse_leak_20_na"], figures["coarse_leak_50_na"] = leaks
    figures["coarse_leak_max_na"] = max(abs(value) for value in leaks)
    leaks = [(at(off, "i(vfine)", vmid + offset) + fine(off, vmid + offset)) * 1e9
             for offset in (-0.1, 0.1)]
    figures["fine_leak_lo_na"], figures["fine_leak_hi_na"] = leaks
    figures["fine_leak_max_na"] = max(abs(value) for value in leaks)
    for name, column in (("cp_fine", "i(vcf)"), ("cp_coarse", "i(vcc)"), ("filter", "i(vfl)"),
                         ("bias", "i(vbi)")):
        figures[f"{name}_standby_na"] = -at(off, column, 0.35) * 1e9
    return figures


def thevenin_deck():
    return f"""* frontend bias output resistance
{header()}
{SUPPLIES}
Ven en 0 {{vdd}}
xbias vdd_bi 0 en ibf ibc vmid vcmid bias
{BIAS_GUESS}
Rmf ibf 0 30k
Rmc ibc 0 30k
Itest 0 probe 0
Vprobe probe NODE 0
.control
dc itest 0 10u 10u
let rout = (v(NODE)[1] - v(NODE)[0]) / 10u
let level = v(NODE)[0]
echo @rout $&rout
echo @level $&level
.endc
.end
"""


def standby_deck():
    return f"""* frontend standby currents of the logic blocks
{header()}
{SUPPLIES}
Ven en 0 0
Vref in_ref 0 0
xrb vdd_rb 0 in_ref refo refbuf
xpfd vdd_pf 0 refo refo en up dn slip pfd
.control
op
let refbuf = -i(vrb) * 1e9
let pfd = -i(vpf) * 1e9
echo @refbuf_standby_na $&refbuf
echo @pfd_standby_na $&pfd
.endc
.end
"""


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    if not (os.path.isfile(HEADER) and os.path.isfile(NETLIST)):
        print("frontend: SIGNOFF_HEADER and SIGNOFF_NETLIST must name files", file=sys.stderr)
        return 1
    os.makedirs(WORK, exist_ok=True)

    try:
        vdd = None
        for name, enable, up, dn in (("sweep_up", True, "{vdd}", 0), ("sweep_dn", True, 0, "{vdd}"),
                                     ("sweep_off", False, 0, 0)):
            spice.run(sweep_deck(name, enable, up, dn), WORK, name, expect=[f"{name}.dat"])
        log = spice.run(standby_deck(), WORK, "standby")
        figures = {}
        for node in ("vmid", "vcmid"):
            deck = thevenin_deck().replace("NODE", node)
            rout, level = need(log_values(spice.run(deck, WORK, f"rout_{node}")), "rout", "level")
            figures[f"{node}_rout_kohm"] = rout / 1e3
            if node == "vmid":
                vdd = float(os.environ.get("SIGNOFF_VDD", 2 * level))
        figures.update(static_figures(vdd))
        figures.update(dict(zip(("refbuf_standby_na", "pfd_standby_na"),
                                need(log_values(log), "refbuf_standby_na", "pfd_standby_na"))))
        spice.run(clock_deck(vdd), WORK, "frontend_clock",
                  expect=[f"clock{index}.dat" for index in range(len(PHASE_ERRORS_PS))])
        figures.update(clock_figures(vdd))
    except (spice.SpiceError, ValueError) as error:
        print(f"frontend: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
