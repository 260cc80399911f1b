#!/usr/bin/env python3
# ==============================================================================
# glitch.py : output runts across the enable aperture and standby
# ==============================================================================

import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.getcwd())

from ermis import measure, sequence, spice

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

TARGET_HZ        = 7.0e9
VCOARSE_MID      = 0.35
VCOARSE_HIGH     = 0.50
LOAD             = "20f"
DIVIDER_LOAD     = "3f"
SWEEP_PS         = 21
STEP_PS          = 1
APERTURE_PS      = 20
GAP_LIMIT_PS     = 1.5
CYCLES_PER_EDGE  = 2
BURST_GAP        = 1.5
RUNT_FRACTION    = 0.8
SWING_LOW        = 0.1
SWING_HIGH       = 0.9
ENABLE_EDGE      = 20e-12
RING_START       = 0.2e-9
COUNT_FROM       = 1.0e-9
SWEEP_START      = 2.0e-9
PROBE_STOP       = 2.2e-9
CALIBRATE_STOP   = 8.0e-9
SETTLED_CYCLES   = 16
POWER_CYCLES     = 8
MAX_STEP         = 2.6e-12
STEPS_PER_CYCLE  = 50
STANDBY_STEPS    = 25

REFERENCE_HZ     = 250e6
RATIO            = round(TARGET_HZ / REFERENCE_HZ)
OPEN_AT          = 0.6e-9
ENTRY_AT         = 3.0e-9
STOPPED          = 2.0e-9
TAIL_CYCLES      = 16
STOP_GAP         = 4
CLOSED_CYCLES    = 28
RESTART_CYCLES   = 3
EXIT_WAIT        = 4
STANDBY_TB       = os.path.join("benches", "glitch_standby_tb.sv")

# The first flip-flop samples on the falling clock edge, so the enable is swept
# around that edge as well as around the rising edge where the gate closes.
CENTRES = ("rise", "fall")

# Each enable edge is held for two clock cycles. An edge that lands on the
# sampling edge can be taken a cycle early or late, so a window or a gap may
# shrink to one cycle, and bursts are told apart by a gap of 1.5 periods.
#
# The probes and the calibration step at a 50th of a 7.7 GHz period, which is
# enough to compare the ring with 7.0 GHz. The sweep keeps that step unless a
# 50th of the calibrated clock period is shorter.
#
# The standby run takes its steps from the RTL at the reset ratio, one reference
# cycle being RATIO clock periods. The parked time is cut to STOPPED, because
# nothing switches while the ring is stopped. The wait from the restart to the
# reopening is cut to EXIT_WAIT reference cycles, because the ring's period
# settles within 12 cycles of the restart and the closed gate then repeats one
# cycle. The RTL's own wait of 44 cycles cost 150 s of CPU at tt.
#
# The run reads no frequency, so it steps at a 25th of the clock period, which
# halves its CPU time and moved the output's pulse widths by 0.2 ps against a
# 50th at tt. A 10 ps step stopped the run within a nanosecond.


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def deck(includes, band, vcoarse, enable_points, stop, step, columns, data_file, ring_points):
    bits = "\n".join(f"vb{k} b{k} 0 {{{'vdd' if band >> k & 1 else '0'}}}" for k in range(5))
    pwl = " ".join(f"{t:.6e} {v}" for t, v in enable_points)
    ring_pwl = " ".join(f"{t:.6e} {v}" for t, v in ring_points)
    return f"""glitch bench
{includes}

.option method=trap

* supplies and ring controls
vring   vdd_ring   0 pwl(0 0 100p {{vdd}})
vbuf    vdd_buf    0 pwl(0 0 100p {{vdd}})
vdrive  vdd_drive  0 pwl(0 0 100p {{vdd}})
vss     vss        0 0
vmid    vmid       0 {{vdd/2}}
vfine   vfine      0 {{vdd/2}}
vcoarse vcoarse    0 {vcoarse:.4f}
{bits}

* ring enable from the reference domain, inverted by a driver sized for the
* starving bias switches, about 450 fins of gate
vring_en ring_drive 0 pwl({ring_pwl})
Nring_n  ring_en ring_drive vss       vss       nmos_rvt l=21n nfin=16
Nring_p  ring_en ring_drive vdd_drive vdd_drive pmos_rvt l=21n nfin=16
cwire_ring_en ring_en 0 {{cwire}}

* ring with the divider input as its second load
xring vdd_ring vss vcoarse vfine vmid b0 b1 b2 b3 b4 ring_en clock ring
Ndiv_n divider_in clock vss      vss      nmos_rvt l=21n nfin=4
Ndiv_p divider_in clock vdd_ring vdd_ring pmos_rvt l=21n nfin=4
cdiv   divider_in 0 {{{DIVIDER_LOAD}*cscale}}

* enable from the reference domain, inverted by the driver
venable enable_drive 0 pwl({pwl})
Nen_n en enable_drive vss       vss       nmos_rvt l=21n nfin=2
Nen_p en enable_drive vdd_drive vdd_drive pmos_rvt l=21n nfin=2
cwire_clock clock 0 {{cwire}}
cwire_en    en    0 {{cwire}}

xbuf vdd_buf vss clock en out outbuf
cload out 0 {{{LOAD}*cscale}}

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save {" ".join(columns)}
tran {step:.4e} {stop:.4e} 0 {step:.4e} uic
wrdata {data_file} {" ".join(columns)}
.endc
.end
"""


def enable_source(edges, vdd, stop):
    """PWL points for a driver input, whose falling edge gives a rising enable."""
    level = vdd
    points = [(0.0, level)]
    for time, rising in sorted(edges):
        new = 0.0 if rising else vdd
        points.append((time - ENABLE_EDGE / 2, level))
        points.append((time + ENABLE_EDGE / 2, new))
        level = new
    points.append((stop, level))
    return points


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

class Bench:
    def __init__(self, includes, vdd, workdir):
        self.includes = includes
        self.vdd = vdd
        self.workdir = workdir
        self.runs = 0
        self.step = MAX_STEP
        self.probed = {}

    def simulate(self, band, vcoarse, edges, stop, columns, ring_edges=((RING_START, True),),
                 step=None):
        self.runs += 1
        name = f"glitch_{self.runs}"
        data_file = f"{name}.txt"
        step = step or self.step
        points = enable_source(edges, self.vdd, stop)
        ring_points = enable_source(ring_edges, self.vdd, stop)
        text = deck(self.includes, band, vcoarse, points, stop, step, columns, data_file,
                    ring_points)
        spice.run(text, self.workdir, name, expect=(data_file,))
        data = measure.read_wrdata(os.path.join(self.workdir, data_file))

        # A transient that gives up can still exit 0 with a clean log.
        if data["time"][-1] < stop - step:
            raise BenchError(f"{name} ended at {data['time'][-1]:.4e} s, before its stop "
                             f"at {stop:.4e} s")
        return data

    def reaches_target(self, band, vcoarse):
        """True when the ring runs at the target or faster (a ring that does not start is slow)."""
        if (band, vcoarse) not in self.probed:
            data = self.simulate(band, vcoarse, [], PROBE_STOP, ["v(clock)"])
            keep = data["time"] > RING_START + 0.8e-9
            try:
                frequency = measure.frequency(data["time"][keep], data["v(clock)"][keep],
                                              self.vdd / 2)
                self.probed[(band, vcoarse)] = frequency >= TARGET_HZ
            except ValueError:
                self.probed[(band, vcoarse)] = False
        return self.probed[(band, vcoarse)]

    def pick_band(self):
        """Slowest band at mid coarse control that still reaches the target, MSB first."""
        band = 0
        for bit in (16, 8, 4, 2, 1):
            if self.reaches_target(band | bit, VCOARSE_MID):
                band |= bit
        if self.reaches_target(band, VCOARSE_MID):
            return band, VCOARSE_MID
        return band, VCOARSE_HIGH

    def calibrate(self, band, vcoarse):
        """Clock edges of a probe with the chosen band, and the enable driver delays."""
        edges = [(0.6e-9, True), (1.0e-9, False)]
        data = self.simulate(band, vcoarse, edges, CALIBRATE_STOP,
                             ["v(clock)", "v(en)", "v(enable_drive)"])
        t = data["time"]
        middle = self.vdd / 2
        delays = {}
        for rising, drive_edge in ((True, "fall"), (False, "rise")):
            pin = measure.crossings(t, data["v(en)"], middle, "rise" if rising else "fall")
            source = measure.crossings(t, data["v(enable_drive)"], middle, drive_edge)
            if len(pin) != 1 or len(source) != 1:
                raise BenchError("enable driver did not give one edge each way in the probe")
            delays[rising] = pin[0] - source[0]
        return clock_edges(t, data["v(clock)"], self.vdd), delays


# ------------------------------------------------------------------------------
# Sweep plan
# ------------------------------------------------------------------------------

def clock_edges(t, clock, vdd):
    """Rising and falling clock edges, each falling edge after the rising edge of its cycle."""
    rises = measure.crossings(t, clock, vdd / 2, "rise")
    if len(rises) < SETTLED_CYCLES + 2:
        raise BenchError(f"ring gave only {len(rises)} rising edges")
    falls = measure.crossings(t, clock, vdd / 2, "fall")
    falls = falls[falls > rises[0]]
    return {"rise": rises, "fall": falls}


def edge_time(edges, index):
    """Recorded edge, or beyond the record one extrapolated at the settled period."""
    if index < len(edges):
        return edges[index]
    period = np.mean(np.diff(edges[-SETTLED_CYCLES:]))
    return edges[-1] + (index - len(edges) + 1) * period


def offsets_ps():
    return np.arange(-SWEEP_PS, SWEEP_PS + STEP_PS / 2, STEP_PS)


def plan(clock, delays, start):
    """Source times for every swept enable edge, then one long enabled window for power."""
    index = int(np.searchsorted(clock["rise"], start))
    edges = []
    for centre in CENTRES:
        for offset in offsets_ps():
            for rising in (True, False):
                target = edge_time(clock[centre], index) + offset * 1e-12
                edges.append((target - delays[rising], rising))
                index += CYCLES_PER_EDGE
    power_start = edge_time(clock["rise"], index)
    edges.append((power_start - delays[True], True))
    stop = edge_time(clock["rise"], index + POWER_CYCLES + 6)
    return edges, stop


# ------------------------------------------------------------------------------
# Analysis
# ------------------------------------------------------------------------------

def enable_offsets(t, clock, enable, vdd):
    """Signed time of every enable edge from the nearest clock edge of each kind."""
    middle = vdd / 2
    table = {}
    for name in CENTRES:
        centres = measure.crossings(t, clock, middle, name)
        if len(centres) < 3:
            raise ValueError(f"clock has {len(centres)} {name} edges")
        for rising in (True, False):
            times = measure.crossings(t, enable, middle, "rise" if rising else "fall")
            nearest = np.abs(times[:, None] - centres[None, :]).argmin(axis=1)
            table[(name, rising)] = (times - centres[nearest]) * 1e12
    return table


def coverage_gap_ps(offsets):
    """Largest step between tried offsets inside the aperture, counting its two ends."""
    inside = np.clip(np.sort(offsets), -APERTURE_PS, APERTURE_PS)
    points = np.concatenate(([-APERTURE_PS], inside, [APERTURE_PS]))
    return float(np.max(np.diff(points)))


def bursts(t, out, vdd, period):
    """Groups of output pulses that are separated by more than BURST_GAP periods."""
    rises = measure.crossings(t, out, vdd / 2, "rise")
    if len(rises) == 0:
        return 0
    return 1 + int(np.count_nonzero(np.diff(rises) > BURST_GAP * period))


def transition_ps(t, v, vdd):
    """Slowest 20 to 80 percent transition, rising or falling."""
    low, high = 0.2 * vdd, 0.8 * vdd
    worst = 0.0
    for start, end in ((low, high), (high, low)):
        edge = "rise" if end > start else "fall"
        first = measure.crossings(t, v, start, edge)
        second = measure.crossings(t, v, end, edge)
        if len(first) == 0 or len(second) == 0:
            raise ValueError(f"output has no full {edge} edge")
        following = np.searchsorted(second, first)
        valid = following < len(second)
        worst = max(worst, float(np.max(second[following[valid]] - first[valid])))
    return worst * 1e12


def runt_figures(t, out, vdd, period):
    """Runt count, and the narrowest whole pulse, high or low, as a share of the half period."""
    limit = RUNT_FRACTION * period / 2
    runts = measure.runt_pulses(t, out, vdd, limit, SWING_LOW, SWING_HIGH)
    widths, _, _ = measure.pulse_widths(t, out, vdd, SWING_LOW, SWING_HIGH)
    if len(widths) == 0:
        raise ValueError("output holds no whole pulse")
    return runts, float(np.min(widths)) / (period / 2)


def analyse(data, vdd, count_from):
    t = data["time"]
    keep = t >= count_from
    t, clock = t[keep], data["v(clock)"][keep]
    enable, out = data["v(en)"][keep], data["v(out)"][keep]
    period = 1 / measure.frequency(t, clock, vdd / 2)

    runts, narrowest = runt_figures(t, out, vdd, period)
    toggles = (len(measure.crossings(t, enable, vdd / 2, "rise"))
               + len(measure.crossings(t, enable, vdd / 2, "fall")))
    table = enable_offsets(t, clock, enable, vdd)
    gaps = {key: coverage_gap_ps(values) for key, values in table.items()}
    return {"runt_pulses": runts, "enable_toggles": toggles, "gaps": gaps,
            "output_bursts": bursts(t, out, vdd, period), "period": period,
            "narrowest": narrowest}


def enabled_figures(data, vdd, stop, period):
    """Buffer power in mW and slowest output edge in ps over the whole cycles of the last window."""
    t = data["time"]
    rises = measure.crossings(t, data["v(clock)"], vdd / 2, "rise")
    window = rises[rises > stop - (POWER_CYCLES + 3) * period][:POWER_CYCLES + 1]
    if len(window) < POWER_CYCLES + 1:
        raise BenchError("too few clock edges in the power window")
    power = measure.power_mw(t, data["i(vbuf)"], vdd, window[0], window[-1])
    inside = (t >= window[0]) & (t <= window[-1])
    return power, transition_ps(t[inside], data["v(out)"][inside], vdd)


# ------------------------------------------------------------------------------
# Standby sequence from the RTL
# ------------------------------------------------------------------------------

def record_sequence(workdir, testbench=STANDBY_TB):
    """Log of the standby testbench run on the RTL in Icarus."""
    if not os.path.isfile(testbench):
        raise BenchError(f"no standby testbench at {testbench}")
    image = os.path.join(workdir, "standby.vvp")
    log_path = os.path.join(workdir, "standby.log")
    with open(log_path, "w") as log:
        built = subprocess.run(["iverilog", "-g2012", "-o", image, "-s", "glitch_standby_tb",
                                testbench] + sequence.rtl_sources(),
                               stdout=log, stderr=subprocess.STDOUT)
        if built.returncode != 0:
            raise BenchError(f"standby testbench did not build (see {log_path})")

        # The testbench bounds every wait by a count of reference cycles.
        done = subprocess.run(["vvp", "-n", image], cwd=workdir, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True)
        log.write(done.stdout)
    if done.returncode != 0:
        raise BenchError(f"standby testbench exited with {done.returncode} (see {log_path})")
    return done.stdout


def read_sequence(text):
    """(cycle, control, level) for every edge of ring_en, out_en and lock in the log."""
    events = []
    finished = False
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "timeout":
            raise BenchError(f"standby testbench: {line.strip()}")
        if fields[0] == "done":
            finished = True
        elif fields[0] == "edge":
            if (len(fields) != 4 or fields[1] not in ("ring_en", "out_en", "lock")
                    or fields[2] not in ("0", "1") or not fields[3].isdigit()):
                raise BenchError(f"standby testbench: unreadable line '{line.strip()}'")
            events.append((int(fields[3]), fields[1], int(fields[2])))
    if not finished:
        raise BenchError("standby testbench did not finish")
    return events


def standby_steps(events):
    """Reference cycles from the gate closing to the ring stopping, parked, and from restart to opening."""
    def first(name, level, after):
        for cycle, control, value in events:
            if control == name and value == level and cycle > after:
                return cycle
        return None

    started = first("ring_en", 1, -1)
    opened = first("out_en", 1, -1)
    if started is None or opened is None or opened <= started:
        raise BenchError("standby sequence has no gate opening on a running ring")
    closed = first("out_en", 0, opened)
    stopped = first("ring_en", 0, started)
    if closed is None or stopped is None:
        raise BenchError("standby sequence shows no entry")
    if stopped <= closed:
        raise BenchError(f"ring stops at cycle {stopped}, the gate closes at cycle {closed}")
    restarted = first("ring_en", 1, stopped)
    reopened = first("out_en", 1, closed)
    if restarted is None or reopened is None:
        raise BenchError("standby sequence shows no exit")
    if reopened <= restarted:
        raise BenchError(f"gate opens at cycle {reopened}, the ring restarts at cycle {restarted}")
    return {"entry": stopped - closed, "parked": restarted - stopped, "exit": reopened - restarted}


def standby_plan(steps, period):
    """Enable and ring edges of the standby run, its stop, and the time at which the ring restarts."""
    reference = RATIO * period
    stop_ring = ENTRY_AT + steps["entry"] * reference
    restart = stop_ring + STOPPED
    reopen = restart + min(steps["exit"], EXIT_WAIT) * reference
    enable = [(OPEN_AT, True), (ENTRY_AT, False), (reopen, True)]
    ring = [(RING_START, True), (stop_ring, False), (restart, True)]
    return enable, ring, reopen + TAIL_CYCLES * period


# ------------------------------------------------------------------------------
# Standby analysis
# ------------------------------------------------------------------------------

def standby_events(t, clock, out, vdd, period):
    """Entries and exits at each stop of the clock, and the quiet cycles around them.

    An entry is a stop that the output has been low and still for CLOSED_CYCLES
    clock cycles before, and that it stays still through. An exit is a restart
    after which the clock runs RESTART_CYCLES reference cycles before the
    output moves, and the output then gives TAIL_CYCLES - 4 pulses at least.
    """
    middle = vdd / 2
    rises = measure.crossings(t, clock, middle, "rise")
    if len(rises) < 2:
        raise ValueError(f"clock has {len(rises)} rising edges")
    moves = np.sort(np.concatenate((measure.crossings(t, out, middle, "rise"),
                                    measure.crossings(t, out, middle, "fall"))))
    out_rises = measure.crossings(t, out, middle, "rise")

    stops = np.nonzero(np.diff(rises) > STOP_GAP * period)[0]
    entries = exits = 0
    before, after = [], []
    for index in stops:
        stopped, restarted = rises[index], rises[index + 1]
        earlier = moves[moves < stopped]
        later = moves[moves > restarted]
        still = not np.any((moves >= stopped) & (moves <= restarted))
        parked = (t >= stopped) & (t <= restarted)
        low = still and bool(np.all(out[parked] < SWING_LOW * vdd))

        last = earlier[-1] if len(earlier) else t[0]
        quiet_before = int(np.count_nonzero((rises > last) & (rises <= stopped)))
        first = later[0] if len(later) else t[-1]
        quiet_after = int(np.count_nonzero((rises >= restarted) & (rises < first)))
        pulses = int(np.count_nonzero(out_rises > restarted))
        before.append(quiet_before)
        after.append(quiet_after)

        if low and quiet_before >= CLOSED_CYCLES:
            entries += 1
        if (low and quiet_after >= RESTART_CYCLES * RATIO and len(later)
                and pulses >= TAIL_CYCLES - 4):
            exits += 1
    return {"stops": len(stops), "entries": entries, "exits": exits,
            "quiet_before": before, "quiet_after": after}


def analyse_standby(data, vdd, count_from, period, reopen):
    """Runts, entries and exits of the standby run, and where the reopening enable met the clock."""
    t = data["time"]
    keep = t >= count_from
    t, clock = t[keep], data["v(clock)"][keep]
    enable, out = data["v(en)"][keep], data["v(out)"][keep]

    runts, narrowest = runt_figures(t, out, vdd, period)
    events = standby_events(t, clock, out, vdd, period)
    rises = measure.crossings(t, enable, vdd / 2, "rise")
    opening = rises[rises > reopen - 2 * period]
    falls = measure.crossings(t, clock, vdd / 2, "fall")
    if len(opening) != 1 or len(falls) == 0:
        raise ValueError("standby run has no single reopening enable edge on a running clock")
    offset = opening[0] - falls[np.abs(falls - opening[0]).argmin()]
    events.update(runt_pulses=runts, narrowest=narrowest, reopen_offset_ps=offset * 1e12)
    return events


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(ring="spice/ring.sp"):
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        workdir = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        raise BenchError(f"environment variable {missing} is not set") from None
    if not os.path.isfile(ring):
        raise BenchError(f"no ring netlist at {ring}")
    bench = Bench(spice.header_lines(header, netlist, ring), vdd, workdir)
    steps = standby_steps(read_sequence(record_sequence(workdir)))

    band, vcoarse = bench.pick_band()
    clock, delays = bench.calibrate(band, vcoarse)
    settled = np.mean(np.diff(clock["rise"][-SETTLED_CYCLES:]))
    bench.step = min(MAX_STEP, settled / STEPS_PER_CYCLE)

    # The ring's frequency settles slowly after start, so a sweep planned from the
    # probe can drift. The clock does not depend on the enable, so a second run
    # planned on the first run's own edges lands where intended.
    for attempt in range(2):
        edges, stop = plan(clock, delays, SWEEP_START)
        data = bench.simulate(band, vcoarse, edges, stop,
                              ["v(clock)", "v(en)", "v(out)", "i(vbuf)"])
        result = analyse(data, vdd, COUNT_FROM)
        if max(result["gaps"].values()) <= GAP_LIMIT_PS:
            break
        clock = clock_edges(data["time"], data["v(clock)"], vdd)
    planned = len(edges)
    period = result["period"]

    power, edge = enabled_figures(data, vdd, stop, period)

    print(f"band = {band}")
    print(f"vcoarse_v = {vcoarse:.3f}")
    print(f"clock_ghz = {1e-9 / period:.4f}")
    print(f"sweep_runt_pulses = {result['runt_pulses']}")
    print(f"sweep_narrowest_ratio = {result['narrowest']:.3f}")
    print(f"enable_toggles = {result['enable_toggles']}")
    print(f"sweep_runs = {attempt + 1}")
    print(f"output_bursts = {result['output_bursts']}")
    for (name, rising), gap in sorted(result["gaps"].items()):
        print(f"gap_{name}_{'up' if rising else 'down'}_ps = {gap:.3f}")
    print(f"edge_max_ps = {edge:.1f}")
    print(f"power_uw = {power * 1e3:.1f}")

    if result["enable_toggles"] != planned:
        raise BenchError(f"{planned} enable edges planned, {result['enable_toggles']} applied")
    if result["output_bursts"] != planned // 2 + 1:
        raise BenchError(f"{result['output_bursts']} output bursts for {planned // 2 + 1} "
                         "enabled windows")
    worst = max(result["gaps"].values())
    if worst > GAP_LIMIT_PS:
        raise BenchError(f"enable sweep left a gap of {worst:.2f} ps in the aperture")

    # Standby entry and exit
    enable, ring_edges, standby_stop = standby_plan(steps, period)
    record = bench.simulate(band, vcoarse, enable, standby_stop, ["v(clock)", "v(en)", "v(out)"],
                            ring_edges, period / STANDBY_STEPS)
    standby = analyse_standby(record, vdd, COUNT_FROM, period, enable[-1][0])

    print(f"standby_runt_pulses = {standby['runt_pulses']}")
    print(f"standby_narrowest_ratio = {standby['narrowest']:.3f}")
    print(f"standby_entries = {standby['entries']}")
    print(f"standby_exits = {standby['exits']}")
    print(f"entry_ref_cycles = {steps['entry']}")
    print(f"exit_ref_cycles = {steps['exit']}")
    print(f"exit_run_ref_cycles = {min(steps['exit'], EXIT_WAIT)}")
    print(f"closed_before_stop_cycles = {min(standby['quiet_before'], default=0)}")
    print(f"running_before_open_cycles = {min(standby['quiet_after'], default=0)}")
    print(f"reopen_offset_ps = {standby['reopen_offset_ps']:.1f}")
    print(f"runt_pulses = {result['runt_pulses'] + standby['runt_pulses']}")
    print(f"narrowest_pulse_ratio = {min(result['narrowest'], standby['narrowest']):.3f}")

    if (standby["stops"], standby["entries"], standby["exits"]) != (1, 1, 1):
        raise BenchError(f"standby run gave {standby['stops']} ring stops, {standby['entries']} "
                         f"entries and {standby['exits']} exits, for one of each")


if __name__ == "__main__":
    try:
        main()
        spice.print_cpu()
    except (BenchError, spice.SpiceError, ValueError, KeyError) as error:
        sys.exit(f"glitch: {error}")
