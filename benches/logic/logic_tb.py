# ==============================================================================
# logic_tb.py : self-checking cases of ermis_ctrl around the plant
# ==============================================================================

import dataclasses

import cocotb
import numpy as np

from ermis import sequence
from ermis.model import Tuning, nominal
from harness import RESET_SYNC, Loop, status_field

RATIO, CTRL, BAND, HOLD, STATUS, LOSS = range(6)
HOLD_RESET = 70

COLD_START_CYCLES = 1250      # 5 us from reset release
SEARCH_CYCLES     = 5 * 74
PULL_IN_CYCLES    = 1000
RELOCK_CYCLES     = 500
ENTRY_WAIT        = 4096
SYNC_CYCLES       = 3         # pin to sequencer through the two-flop synchroniser
WINDOW            = 64
RANGE_KNEE        = 0.45      # V
RANGE_TOP         = 0.50      # V, top of the locked coarse range

# Band 0 short of the target even with vfine at the supply (+3.5% at 0.1 /V).
# At 6.9 GHz the fine path holds 7.0 GHz with a static error just past the slip
# window, and the pull-in gear passes through lock on the way there.
SHORT_TOP         = 6.70e9


def target(p):
    return p.ratio * p.f_ref


def expected_bands(tuning, p):
    """Bands that a search may end at, allowing two counts of quantisation."""
    def last_fast(scale):
        fast = [band for band in range(tuning.f_hz.shape[0])
                if tuning.frequency(band, p.vcmid, tuning.vmid) >= target(p) * scale]
        return max(fast) if fast else 0
    return set(range(last_fast(1 + 2 / WINDOW), last_fast(1 - 2 / WINDOW) + 1))


def edge_tuning(tuning, p, top_hz):
    """Band 0 at 6.64 GHz at vcmid and top_hz at the top of the coarse range, flat above it.

    Every band is scaled so that band 0 is the fastest at vcmid. Band 0 rises
    only 60 MHz up to RANGE_KNEE and then steeply to top_hz at RANGE_TOP, so that
    its coarse gain where it locks is close to the planned one and the coarse
    path can centre within the pull-in time.
    """
    grid = np.asarray(tuning.vcoarse, dtype=float)
    below = grid[grid < RANGE_KNEE - 1e-9]
    vcoarse = np.concatenate((below, [RANGE_KNEE, RANGE_TOP, 0.7]))
    bands = range(tuning.f_hz.shape[0])
    scale = 6.64e9 / tuning.frequency(0, p.vcmid, tuning.vmid)
    f_hz = np.array([[tuning.frequency(band, min(v, RANGE_TOP), tuning.vmid) * scale for v in vcoarse]
                     for band in bands])
    kappa = np.array([[tuning.kf(band, v) / tuning.frequency(band, v, tuning.vmid) for v in vcoarse]
                      for band in bands])
    knee_hz = 6.70e9
    f_hz[0] = np.interp(vcoarse, [p.vcmid, RANGE_KNEE, RANGE_TOP], [6.64e9, knee_hz, top_hz])
    low = vcoarse < p.vcmid
    f_hz[0, low] = 6.64e9 * (1 + 1.4 * (vcoarse[low] - p.vcmid))
    return Tuning(vcoarse=vcoarse, f_hz=f_hz, kappa=kappa, vmid=tuning.vmid)


def shifted_band(tuning, band, factor):
    """The same table with one band's frequencies multiplied by factor."""
    f_hz = np.array(tuning.f_hz, dtype=float)
    f_hz[band] *= factor
    return dataclasses.replace(tuning, f_hz=f_hz)


async def cold_lock(loop, ratio=28, limit=COLD_START_CYCLES):
    """Reset, write RATIO during the bias step, and run to the first lock."""
    await loop.start()
    if ratio != 28:
        await loop.write(RATIO, ratio)
    return await loop.until(lambda s: s.lock, limit)


async def settle_then_standby(loop, lock_cycle):
    """Wait out the entry count after a lock, then request standby; return the entry cycle."""
    await loop.cycles(max(0, lock_cycle + ENTRY_WAIT - loop.cycle))
    loop.request_standby(1)
    return await loop.until(lambda s: not s.out_en, 20)


def frequency_error(loop):
    return loop.last.f_hz / ((16 + loop.last.p) * loop.p.f_ref) - 1


# ------------------------------------------------------------------------------
# 1. Cold start
# ------------------------------------------------------------------------------

async def cold_start(dut, ratio):
    p, tuning = nominal(ratio)
    loop = Loop(dut, p, tuning, name=f"cold_start_{ratio}")
    lock = await cold_lock(loop, ratio)
    loop.check(lock is not None, f"N = {ratio}: no lock within {COLD_START_CYCLES} cycles of reset release")
    if lock is not None:
        dut._log.info("N = %d: lock %.2f us after reset release, band %d",
                      ratio, (lock - loop.release) * 4e-3, loop.last.band)
        loop.check(loop.last.band in expected_bands(tuning, p),
                   f"N = {ratio}: search ended at band {loop.last.band}, expected one of "
                   f"{sorted(expected_bands(tuning, p))}")
        loop.check(loop.last.p == ratio - 16, f"N = {ratio}: p = {loop.last.p}")
        loop.check(loop.last.out_en, f"N = {ratio}: out_en low at lock")
        preset = loop.falls("preset")
        loop.check(len(preset) == 1 and preset[0] - loop.release >= 50 + SEARCH_CYCLES,
                   f"N = {ratio}: presets opened at {preset} (release {loop.release}), before the search could end")
    await loop.cycles(200)
    loop.check(not loop.last.cal_fail, f"N = {ratio}: cal_fail set")
    loop.check(abs(frequency_error(loop)) < 0.003,
               f"N = {ratio}: ring {frequency_error(loop):+.4f} off target 200 cycles after lock")
    loop.finish()


@cocotb.test()
async def cold_start_16(dut):
    await cold_start(dut, 16)


@cocotb.test()
async def cold_start_28(dut):
    await cold_start(dut, 28)


# ------------------------------------------------------------------------------
# 2. Search ending at band 0
# ------------------------------------------------------------------------------

@cocotb.test()
async def band_zero_reaches(dut):
    p, tuning = nominal(28)
    tuning = edge_tuning(tuning, p, 7.0e9)
    loop = Loop(dut, p, tuning, name="band_zero_reaches")
    lock = await cold_lock(loop, 28)
    loop.check(loop.last.band == 0, f"search ended at band {loop.last.band}, not 0")
    loop.check(lock is not None, "band 0 reaching 7.0 GHz at the top of its range did not lock")
    await loop.cycles(50)
    loop.check(not loop.last.cal_fail, "cal_fail set on a band that reaches the target")
    loop.finish()


@cocotb.test()
async def band_zero_short(dut):
    p, tuning = nominal(28)
    tuning = edge_tuning(tuning, p, SHORT_TOP)
    loop = Loop(dut, p, tuning, name="band_zero_short")
    await loop.start()
    opened = await loop.until(lambda s: s.pfd_en, COLD_START_CYCLES)
    loop.check(opened is not None, "pull-in never started")
    if opened is None:
        loop.finish()
        return
    failed = await loop.until(lambda s: s.cal_fail, PULL_IN_CYCLES + 10)
    loop.check(failed == opened + PULL_IN_CYCLES,
               f"cal_fail at cycle {failed}, expected {opened + PULL_IN_CYCLES} (pull-in from {opened})")
    loop.check(loop.last.band == 0, f"band {loop.last.band} after cal_fail")

    # the loop goes on pulling in and nothing else moves
    await loop.cycles(300)
    last = loop.last
    loop.check(last.cal_fail and not last.lock and not last.out_en, "flags moved after cal_fail")
    loop.check(last.pump_en and last.coarse_en and last.pfd_en and not last.preset,
               "pumps stopped after cal_fail")
    loop.check(len(loop.rises("preset", opened - loop.records[0].cycle)) == 0, "search reran after cal_fail")
    loop.check(status_field(last, "err") == 0 and status_field(last, "cal_fail") == 1,
               f"STATUS reads {last.status:#04x}")
    loop.check(await loop.read(RATIO) == 28, "RATIO changed")
    loop.finish()


# ------------------------------------------------------------------------------
# 3. Slow but healthy pull-in
# ------------------------------------------------------------------------------

SLOW_ICP_C    = 4e-6
SLOW_RESIDUAL = -0.08


@cocotb.test()
async def slow_pull_in(dut):
    p, tuning = nominal(28)
    p = dataclasses.replace(p, icp_c=SLOW_ICP_C / 4, icp_c_gear=SLOW_ICP_C)
    loop = Loop(dut, p, tuning, name="slow_pull_in")
    await loop.start()
    opened = await loop.until(lambda s: s.pfd_en, COLD_START_CYCLES)

    # start the pull-in from a frequency error, as a search one band off leaves it
    band = loop.last.band
    loop.plant.vcoarse = p.vcmid + SLOW_RESIDUAL * tuning.frequency(band, p.vcmid, tuning.vmid) / tuning.kc(band, p.vcmid)
    lock = await loop.until(lambda s: s.lock or s.cal_fail, PULL_IN_CYCLES + 10)
    loop.check(lock is not None and loop.last.lock, "slow pull-in did not lock")
    if lock is not None:
        dut._log.info("slow pull-in: lock %d cycles after the presets opened, %d after reset release",
                      lock - opened, lock - loop.release)
        loop.check(lock - loop.release > PULL_IN_CYCLES,
                   f"pull-in not slow enough to test the timer start ({lock - loop.release} cycles from release)")
    await loop.cycles(100)
    loop.check(not any(s.cal_fail for s in loop.records), "cal_fail set on a healthy pull-in")
    loop.finish()


# ------------------------------------------------------------------------------
# 4. RATIO writes
# ------------------------------------------------------------------------------

async def check_restart(loop, label, ratio, limit=COLD_START_CYCLES):
    """After an accepted RATIO write: the search restarts from band 16 and locks at the new N."""
    written = loop.cycle + 1
    await loop.cycles(1)
    now = loop.last
    loop.check(now.preset and not now.pfd_en and not now.lock and now.band == 16,
               f"{label}: search did not restart at the write (preset {now.preset}, band {now.band})")
    loop.check(now.p == ratio - 16, f"{label}: p = {now.p} after writing {ratio}")
    loop.check(not now.cal_fail, f"{label}: cal_fail not cleared by the write")
    lock = await loop.until(lambda s: s.lock, limit)
    loop.check(lock is not None, f"{label}: no lock at N = {ratio} after the write")
    if lock is not None:
        opened = loop.rises("pfd_en", written - loop.records[0].cycle)
        loop.check(opened and opened[0] - written >= SEARCH_CYCLES,
                   f"{label}: pull-in began {opened[0] - written if opened else None} cycles after the write, "
                   f"before a whole search")
        loop.check(abs(frequency_error(loop)) < 0.01, f"{label}: locked {frequency_error(loop):+.4f} off")
    return lock


@cocotb.test()
async def ratio_writes(dut):
    p, tuning = nominal(28)
    loop = Loop(dut, p, tuning, name="ratio_writes")
    await loop.start()

    # during the search
    await loop.until(lambda s: s.preset and s.ring_en, 100)
    await loop.cycles(150)
    await loop.write(RATIO, 16)
    await check_restart(loop, "write during search", 16)

    # during pull-in
    await loop.write(RATIO, 28)
    await loop.until(lambda s: s.pfd_en, COLD_START_CYCLES)
    await loop.cycles(3)
    await loop.write(RATIO, 22)
    await check_restart(loop, "write during pull-in", 22)

    # while locked
    await loop.cycles(100)
    await loop.write(RATIO, 20)
    await check_restart(loop, "write while locked", 20)
    await loop.cycles(50)

    # rejected writes change nothing but ERR
    before = loop.last
    for value in (15, 29):
        await loop.write(RATIO, value)
        await loop.cycles(2)
        loop.check(status_field(loop.last, "err") == 1, f"write of {value}: ERR not set")
        loop.check(await loop.read(RATIO) == 20, f"write of {value}: RATIO changed")
        loop.check(loop.last.p == before.p and loop.last.lock and not loop.last.preset,
                   f"write of {value}: the loop moved")
        await loop.write(STATUS, 0)
        await loop.cycles(1)
        loop.check(status_field(loop.last, "err") == 0, "a STATUS write did not clear ERR")
    loop.finish()


@cocotb.test()
async def ratio_write_after_cal_fail(dut):
    p, tuning = nominal(28)
    tuning = edge_tuning(tuning, p, SHORT_TOP)
    loop = Loop(dut, p, tuning, name="ratio_write_after_cal_fail")
    await loop.start()
    failed = await loop.until(lambda s: s.cal_fail, COLD_START_CYCLES + PULL_IN_CYCLES)
    loop.check(failed is not None, "cal_fail never rose")
    await loop.cycles(20)
    await loop.write(RATIO, 16)
    await check_restart(loop, "write after cal_fail", 16)
    await loop.cycles(50)
    loop.check(not loop.last.cal_fail, "cal_fail set again at N = 16")
    loop.finish()


# ------------------------------------------------------------------------------
# 5 and 6. Standby entry
# ------------------------------------------------------------------------------

def entry_order(loop, gate):
    """Check the order of standby entry from the cycle at which the gate closed."""
    index = gate - loop.records[0].cycle
    at = lambda k: loop.records[index + k]
    off = at(2)
    loop.check(at(1).pump_en and at(1).pfd_en and at(1).ring_en, "pumps or ring stopped before two cycles had passed")
    loop.check(not off.pump_en and not off.coarse_en and not off.pfd_en and off.hold,
               "pumps not off, tri-stated and held two cycles after the gate closed")
    loop.check(off.ring_en and not off.div_rst and off.bias_en, "ring or divider stopped with the pumps")
    ring = loop.falls("ring_en", index)
    reset = loop.rises("div_rst", index)
    bias = loop.falls("bias_en", index)
    loop.check(ring and reset and ring[0] == reset[0] and ring[0] > gate + 2,
               f"div_rst rise {reset[:1]} and ring_en fall {ring[:1]} not together after the pumps")
    loop.check(bias and ring and bias[0] > ring[0], f"bias off at {bias[:1]}, not after the ring {ring[:1]}")
    if ring:
        cycles = sum(loop.records[k].f_hz * 4e-9 for k in range(index, ring[0] - loop.records[0].cycle))
        loop.check(cycles >= 28, f"{cycles:.1f} ring cycles between the gate closing and the ring stopping")


@cocotb.test()
async def standby_after_new_search(dut):
    p, tuning = nominal(28)
    loop = Loop(dut, p, tuning, name="standby_after_new_search")
    first = await cold_lock(loop, 28)
    loop.check(first is not None, "no first lock")
    await loop.cycles(ENTRY_WAIT + 100)

    # a new search, then standby asked for on the first cycle of the new lock
    await loop.write(RATIO, 28)
    second = await loop.until(lambda s: s.lock, COLD_START_CYCLES)
    loop.check(second is not None, "no lock after the new search")
    loop.request_standby(1)
    gate = await loop.until(lambda s: not s.out_en, ENTRY_WAIT + 20)
    loop.check(gate is not None and second + ENTRY_WAIT <= gate <= second + ENTRY_WAIT + SYNC_CYCLES,
               f"gate closed {None if gate is None else gate - second} cycles after the latest lock, "
               f"expected {ENTRY_WAIT} to {ENTRY_WAIT + SYNC_CYCLES}")
    if gate is not None:
        dut._log.info("entry %d cycles after lock, vfine - vmid = %.1f mV",
                      gate - second, (loop.last.vfine - tuning.vmid) * 1e3)
        await loop.cycles(10)
        entry_order(loop, gate)
    loop.finish()


@cocotb.test()
async def standby_when_not_locked(dut):
    p, tuning = nominal(28)
    tuning = edge_tuning(tuning, p, SHORT_TOP)
    loop = Loop(dut, p, tuning, name="standby_when_not_locked")
    await loop.start()

    # during the search
    await loop.until(lambda s: s.preset and s.ring_en, 100)
    await loop.cycles(40)
    asked = loop.cycle
    loop.request_standby(1)
    parked = await loop.until(lambda s: not s.bias_en, 20)
    loop.check(parked is not None and parked - asked <= SYNC_CYCLES + 5,
               f"standby during the search entered {None if parked is None else parked - asked} cycles after the request")
    loop.request_standby(0)

    # after cal_fail
    failed = await loop.until(lambda s: s.cal_fail, COLD_START_CYCLES + PULL_IN_CYCLES + 100)
    loop.check(failed is not None, "cal_fail never rose")
    await loop.cycles(10)
    asked = loop.cycle
    loop.request_standby(1)
    held = await loop.until(lambda s: s.hold, 20)
    parked = await loop.until(lambda s: not s.bias_en, 20)
    loop.check(held is not None and held - asked <= SYNC_CYCLES + 2,
               f"pumps stopped {None if held is None else held - asked} cycles after a request after cal_fail")
    loop.check(parked is not None, "standby after cal_fail never parked")
    await loop.cycles(100)
    loop.request_standby(0)
    searched = await loop.until(lambda s: s.preset and s.ring_en, 100)
    loop.check(searched is not None, "the wake after cal_fail did not search")
    loop.finish()


# ------------------------------------------------------------------------------
# 7, 8 and 9. Wake
# ------------------------------------------------------------------------------

def wake_order(loop, woke, label):
    index = woke - loop.records[0].cycle
    ring = loop.rises("ring_en", index - 1)
    release = loop.falls("div_rst", index - 1)
    pfd = loop.rises("pfd_en", index - 1)
    loop.check(ring and release and pfd and release[0] == pfd[0],
               f"{label}: div_rst released at {release[:1]} and pfd_en at {pfd[:1]}, not on one edge")
    if ring and release:
        loop.check(release[0] - ring[0] >= 10, f"{label}: PFD released {release[0] - ring[0]} cycles after the ring")
        at = loop.records[release[0] - loop.records[0].cycle]
        loop.check(at.pump_en and at.coarse_en and not at.hold, f"{label}: pumps not started with the PFD")


async def standby_for(loop, cycles):
    """Hold the standby pin high for exactly cycles reference cycles; return the wake cycle."""
    loop.request_standby(1)
    await loop.cycles(cycles)
    loop.request_standby(0)
    return await loop.until(lambda s: s.bias_en, 20)


@cocotb.test()
async def valid_wake(dut):
    p, tuning = nominal(28)
    loop = Loop(dut, p, tuning, name="valid_wake")
    lock = await cold_lock(loop, 28)
    band = loop.last.band
    gate = await settle_then_standby(loop, lock)
    loop.check(gate is not None, "standby never entered")
    await loop.cycles(10)
    entry_order(loop, gate)
    await loop.cycles(2500)
    loop.request_standby(0)
    woke = await loop.until(lambda s: s.bias_en, 20)
    relock = await loop.until(lambda s: s.lock, RELOCK_CYCLES)
    loop.check(relock is not None, f"no relock within {RELOCK_CYCLES} cycles of a valid wake")
    wake_order(loop, woke, "valid wake")
    since = gate - loop.records[0].cycle
    loop.check(all(s.band == band for s in loop.records[since:]), "band changed on a valid wake")
    loop.check(not any(s.preset for s in loop.records[since:]), "a valid wake ran the search")
    if relock is not None:
        dut._log.info("valid wake: relock %d cycles after bias on", relock - woke)
        loop.check(loop.last.out_en, "out_en did not rise with the relock")
    await loop.cycles(10)
    loop.check(status_field(loop.last, "wake_fail") == 0, "WAKE_FAIL set on a good wake")
    loop.finish()


@cocotb.test()
async def hold_limit(dut):
    p, tuning = nominal(28)
    loop = Loop(dut, p, tuning, name="hold_limit")
    lock = await cold_lock(loop, 28)
    band = loop.last.band
    await loop.write(HOLD, 2)
    limit = 2 * 256

    for length, valid in ((limit, True), (limit + 1, False)):
        await loop.cycles(max(0, lock + ENTRY_WAIT + 10 - loop.cycle))
        start = len(loop.records)
        woke = await standby_for(loop, length)
        lock = await loop.until(lambda s: s.lock, COLD_START_CYCLES)
        searched = any(s.preset for s in loop.records[start:])
        label = f"standby of {length} cycles with HOLD = 2"
        loop.check(lock is not None, f"{label}: no lock after the wake")
        loop.check(searched != valid, f"{label}: search {'ran' if searched else 'did not run'}")
        if valid:
            loop.check(all(s.band == band for s in loop.records[start:]), f"{label}: band changed")
            wake_order(loop, woke, label)
    loop.finish()


@cocotb.test()
async def wake_fail(dut):
    p, tuning = nominal(28)
    loop = Loop(dut, p, tuning, name="wake_fail")
    lock = await cold_lock(loop, 28)
    band = loop.last.band
    await settle_then_standby(loop, lock)
    await loop.cycles(1000)

    # the band runs 25% slow after the wake, beyond the coarse range
    loop.plant.tuning = shifted_band(tuning, band, 0.75)
    loop.request_standby(0)
    woke = await loop.until(lambda s: s.bias_en, 20)
    await loop.cycles(RELOCK_CYCLES + 5)
    index = woke - loop.records[0].cycle
    flags = [status_field(s, "wake_fail") for s in loop.records[index:]]
    risen = [s.cycle for s in loop.records[index:] if status_field(s, "wake_fail")]
    loop.check(risen and risen[0] - woke == RELOCK_CYCLES,
               f"WAKE_FAIL rose {risen[0] - woke if risen else None} cycles after the wake, expected {RELOCK_CYCLES}")
    loop.check(flags[-1] == 1, "WAKE_FAIL not held")
    last = loop.last
    loop.check(last.band == band and not last.preset, "band changed or search ran after WAKE_FAIL")
    loop.check(last.pump_en and last.coarse_en and last.pfd_en, "pull-in stopped after WAKE_FAIL")
    loop.check(not last.cal_fail, "cal_fail set by a failed wake")

    # the loop goes on pulling in and locks once the band can reach again
    loop.plant.tuning = tuning
    relock = await loop.until(lambda s: s.lock, COLD_START_CYCLES)
    loop.check(relock is not None and loop.last.band == band, "no relock on the kept band")
    await loop.write(STATUS, 0)
    await loop.cycles(1)
    loop.check(status_field(loop.last, "wake_fail") == 0, "a STATUS write did not clear WAKE_FAIL")
    loop.finish()


# ------------------------------------------------------------------------------
# 10. Loss of lock
# ------------------------------------------------------------------------------

@cocotb.test()
async def loss_of_lock(dut):
    p, tuning = nominal(28)
    loop = Loop(dut, p, tuning, name="loss_of_lock")
    lock = await cold_lock(loop, 28)
    loop.check(lock is not None, "no lock")
    await loop.cycles(200)

    # lone slips and slips 16 cycles apart keep lock
    now = loop.cycle + 5
    loop.slip_override.update({now: 1, now + 16: 1, now + 32: 1})
    await loop.cycles(60)
    loop.check(all(s.lock for s in loop.records[-60:]), "lock fell on slips 16 cycles apart")

    # two slips 15 cycles apart drop it, and the output stays on
    now = loop.cycle + 5
    loop.slip_override.update({now: 1, now + 15: 1})
    fell = await loop.until(lambda s: not s.lock, 40)
    loop.check(fell == now + 15 + SYNC_CYCLES, f"lock fell at {fell}, expected {now + 15 + SYNC_CYCLES}")
    back = await loop.until(lambda s: s.lock, 40)
    loop.check(back == now + 15 + SYNC_CYCLES + 32,
               f"lock back at {back}, expected 32 clean cycles after the second slip")

    # a frequency step
    await loop.cycles(100)
    stepped = len(loop.records)
    loop.plant.vcoarse += 0.06
    fell = await loop.until(lambda s: not s.lock, 200)
    loop.check(fell is not None, "lock held through a 8% frequency step")
    if fell is not None:
        slips = [s.cycle for s in loop.records[stepped:] if s.slip]
        pairs = [second for first, second in zip(slips, slips[1:]) if second - first < 16]
        loop.check(pairs and fell == pairs[0] + SYNC_CYCLES,
                   f"lock fell at {fell} after slips at {slips[:4]}")
    relock = await loop.until(lambda s: s.lock, COLD_START_CYCLES)
    loop.check(relock is not None, "no relock after the frequency step")
    since = lock - loop.records[0].cycle
    loop.check(all(s.out_en for s in loop.records[since:]), "out_en fell with a loss of lock")
    loop.finish()


# ------------------------------------------------------------------------------
# Registers, forced band and run enable
# ------------------------------------------------------------------------------

@cocotb.test()
async def registers(dut):
    p, tuning = nominal(28)
    loop = Loop(dut, p, tuning, name="registers")
    lock = await cold_lock(loop, 28)
    loop.check(lock is not None, "no lock")
    defaults = {RATIO: 28, CTRL: 0x01, HOLD: HOLD_RESET}
    for address, value in defaults.items():
        read = await loop.read(address)
        loop.check(read == value, f"register {address} reads {read:#04x} after reset, not {value:#04x}")
    read = await loop.read(BAND)
    loop.check(read == loop.last.band, f"BAND reads {read}, band in use is {loop.last.band}")

    # a forced band skips the search on the next restart
    await loop.write(BAND, 3)
    await loop.write(CTRL, 0x03)
    start = len(loop.records)
    await loop.write(RATIO, 28)
    lock = await loop.until(lambda s: s.lock, COLD_START_CYCLES)
    presets = sum(s.preset for s in loop.records[start:])
    loop.check(loop.last.band == 3 and await loop.read(BAND) == 3, f"forced band 3 not in use ({loop.last.band})")
    loop.check(presets <= 12, f"preset high for {presets} cycles with a forced band, as if searching")
    loop.check(lock is not None, "no lock on the forced band")

    # run disable parks the loop in order, and run enable starts it cold
    await loop.write(CTRL, 0x00)
    gate = await loop.until(lambda s: not s.out_en, 20)
    loop.check(gate is not None, "run disable did not close the gate")
    await loop.cycles(20)
    if gate is not None:
        entry_order(loop, gate)
    loop.check(not loop.last.bias_en and loop.last.div_rst and loop.last.hold, "not parked with run disabled")
    await loop.write(CTRL, 0x01)
    lock = await loop.until(lambda s: s.lock, COLD_START_CYCLES)
    loop.check(lock is not None, "no lock after run enable")
    searched = [s for s in loop.records[-(COLD_START_CYCLES):] if s.preset]
    loop.check(len(searched) > SEARCH_CYCLES, "run enable did not search")
    loop.finish()


# ------------------------------------------------------------------------------
# RATIO writes around standby
# ------------------------------------------------------------------------------

def limited_range(tuning, low=0.20, high=0.50):
    """The same table with every band flat outside the locked coarse range."""
    f_hz = np.array([[tuning.centre(band, min(max(v, low), high)) for v in tuning.vcoarse]
                     for band in range(tuning.f_hz.shape[0])])
    return dataclasses.replace(tuning, f_hz=f_hz)


def at_ratio(p, ratio):
    return dataclasses.replace(p, ratio=ratio)


async def lock_and_settle(loop, limit=COLD_START_CYCLES):
    """Run to lock, then out the entry count; return the lock cycle or None."""
    lock = loop.cycle if loop.last.lock else await loop.until(lambda s: s.lock, limit)
    if lock is not None:
        await loop.cycles(max(0, lock + ENTRY_WAIT + 5 - loop.cycle))
    return lock


async def park(loop, cycles):
    """Request standby, hold it for cycles and withdraw it; return the sample before the wake."""
    loop.request_standby(1)
    gate = await loop.until(lambda s: not s.out_en, 20)
    parked = await loop.until(lambda s: not s.bias_en, 20)
    loop.check(gate is not None and parked is not None, "standby never parked")
    await loop.cycles(cycles)
    loop.request_standby(0)
    return loop.cycle


def check_searched_to(loop, label, since, ratio, tuning, p, value_cycle):
    """After a write of ratio at value_cycle that must restart the search."""
    index = since - loop.records[0].cycle
    after = loop.records[index:]
    first = loop.records[value_cycle - loop.records[0].cycle]
    loop.check(first.p == ratio - 16, f"{label}: p = {first.p} after writing {ratio}")
    searched = [s for s in after if s.preset and s.ring_en]
    loop.check(len(searched) >= SEARCH_CYCLES, f"{label}: the band search did not run")
    opened = loop.rises("pfd_en", index)
    lock = next((s.cycle for s in after if s.lock and s.cycle >= value_cycle), None)
    loop.check(lock is not None, f"{label}: no lock at N = {ratio}")
    loop.check(opened and opened[0] - value_cycle >= SEARCH_CYCLES,
               f"{label}: pull-in began {opened[0] - value_cycle if opened else None} cycles "
               f"after the write, before a whole search")
    if lock is not None:
        at_lock = loop.records[lock - loop.records[0].cycle]
        bands = expected_bands(tuning, at_ratio(p, ratio))
        loop.check(at_lock.band in bands,
                   f"{label}: search ended at band {at_lock.band}, expected one of {sorted(bands)}")
        error = at_lock.f_hz / (ratio * p.f_ref) - 1
        loop.check(abs(error) < 0.01, f"{label}: locked {error:+.4f} off N = {ratio}")
        loop.check(at_lock.out_en, f"{label}: out_en low at lock")
    loop.check(not any(s.cal_fail for s in after), f"{label}: cal_fail set")
    loop.check(not any(status_field(s, "wake_fail") for s in after), f"{label}: WAKE_FAIL set")
    loop.check(any(s.gear for s in after), f"{label}: the pull-in gear never rose")
    return lock


async def wake_write(loop, tuning, p, label, offset, ratio, standby=500):
    """Park, wake, and write RATIO so that it lands offset edges after the bias comes on."""
    lock = await lock_and_settle(loop)
    loop.check(lock is not None, f"{label}: no lock before standby")
    woken = await park(loop, standby)
    since = loop.cycle

    # bias_en rises on the third edge after the pin falls, through the synchroniser
    await loop.cycles(SYNC_CYCLES - 1 + offset)
    value_cycle = loop.cycle + 1
    await loop.write(RATIO, ratio)
    await loop.until(lambda s: s.lock, COLD_START_CYCLES)
    await loop.cycles(5)

    bias = loop.rises("bias_en", since - loop.records[0].cycle - 1)
    loop.check(bias and bias[0] == woken + SYNC_CYCLES,
               f"{label}: bias on at {bias[:1]}, expected {woken + SYNC_CYCLES}")
    loop.check(all(s.bias_en for s in loop.records[since + SYNC_CYCLES - loop.records[0].cycle:]),
               f"{label}: bias turned off after the wake")
    return check_searched_to(loop, label, since, ratio, tuning, p, value_cycle)


@cocotb.test()
async def ratio_write_during_wake(dut):
    p, tuning = nominal(28)
    loop = Loop(dut, p, tuning, name="ratio_write_during_wake")
    await cold_lock(loop, 28)
    await wake_write(loop, tuning, p, "RATIO = 20 four cycles into the wake", 4, 20)
    await wake_write(loop, tuning, p, "RATIO = 20 again, four cycles into the wake", 4, 20)
    loop.finish()


@cocotb.test()
async def ratio_write_during_wake_limited(dut):
    p, nominal_tuning = nominal(28)
    tuning = limited_range(nominal_tuning)
    loop = Loop(dut, p, tuning, name="ratio_write_during_wake_limited")
    await cold_lock(loop, 28)
    ratio = 28
    for offset in (4, -1, 0, 11):
        ratio = 20 if ratio == 28 else 28
        await wake_write(loop, tuning, p, f"RATIO = {ratio} {offset} cycles into the wake", offset, ratio)
    loop.finish()


@cocotb.test()
async def rejected_writes_while_locked(dut):
    p, tuning = nominal(28)
    loop = Loop(dut, p, tuning, name="rejected_writes_while_locked")
    lock = await cold_lock(loop, 28)
    loop.check(lock is not None, "no lock")
    await loop.cycles(50)
    before = {address: await loop.read(address) for address in (RATIO, CTRL, BAND, HOLD)}
    start = len(loop.records)

    for value in (31, 255):
        await loop.write(RATIO, value)
        await loop.cycles(2)
        loop.check(status_field(loop.last, "err") == 1, f"write of {value}: ERR not set")
        loop.check(await loop.read(RATIO) == 28, f"write of {value}: RATIO changed")
        loop.check(loop.last.p == 12, f"write of {value}: p = {loop.last.p}")
        await loop.write(STATUS, 0)
        await loop.cycles(1)

    loss = await loop.read(LOSS)
    loop.check(loss == 0, f"LOSS reads {loss:#04x} with the reference running")
    for address in (6, 7):
        await loop.write(address, 0xff)
        await loop.cycles(2)
        loop.check(status_field(loop.last, "err") == 0, f"write to address {address} set ERR")
        loop.check(await loop.read(address) == 0, f"address {address} reads non-zero")
        after = {name: await loop.read(name) for name in before}
        loop.check(after == before, f"write to address {address} changed the registers: {before} to {after}")

    await loop.cycles(50)
    kept = loop.records[start:]
    loop.check(all(s.lock and s.out_en for s in kept), "lock or the output fell")
    loop.check(not any(s.preset or s.gear for s in kept), "the search or the pull-in gear ran")
    loop.check(all(s.band == kept[0].band and s.p == 12 for s in kept), "band or p moved")
    loop.finish()


@cocotb.test()
async def ratio_write_during_entry(dut):
    p, tuning = nominal(28)
    loop = Loop(dut, p, tuning, name="ratio_write_during_entry")
    await cold_lock(loop, 28)

    # on the edge after the pin rises, while the request is still in the synchroniser
    await lock_and_settle(loop)
    since = loop.cycle
    loop.request_standby(1)
    value_cycle = loop.cycle + 1
    await loop.write(RATIO, 20)
    parked = await loop.until(lambda s: not s.bias_en, 20)
    loop.check(parked is not None, "write with the request: standby never parked")
    await loop.cycles(100)
    loop.request_standby(0)
    await loop.until(lambda s: s.lock, COLD_START_CYCLES + 50)
    check_searched_to(loop, "write with the request", since, 20, tuning, p, value_cycle)

    # after the gate has closed and before the bias turns off
    await lock_and_settle(loop)
    since = loop.cycle
    loop.request_standby(1)
    gate = await loop.until(lambda s: not s.out_en, 20)
    value_cycle = loop.cycle + 1
    await loop.write(RATIO, 28)
    parked = await loop.until(lambda s: not s.bias_en, 20)
    loop.check(parked is not None and parked > value_cycle, "write during entry: bias off before the write")
    await loop.cycles(5)
    if gate is not None:
        entry_order(loop, gate)
    await loop.cycles(100)
    loop.request_standby(0)
    await loop.until(lambda s: s.lock, COLD_START_CYCLES + 50)
    check_searched_to(loop, "write during entry", since, 28, tuning, p, value_cycle)
    loop.finish()


# ------------------------------------------------------------------------------
# Reset during the wake
# ------------------------------------------------------------------------------

@cocotb.test()
async def reset_during_wake(dut):
    p, tuning = nominal(28)
    loop = Loop(dut, p, tuning, name="reset_during_wake")
    await cold_lock(loop, 22)
    await loop.write(HOLD, 40)
    await loop.write(BAND, 9)
    await lock_and_settle(loop)
    woken = await park(loop, 500)
    await loop.cycles(SYNC_CYCLES + 4 - (loop.cycle - woken))

    asserted = loop.cycle + 1
    at_once = await loop.reset(3)
    off = [name for name in ("bias_en", "ring_en", "out_en", "pfd_en", "pump_en", "coarse_en", "gear", "lock")
           if at_once[name]]
    loop.check(not off and at_once["div_rst"] and at_once["hold"],
               f"reset did not act at once ({', '.join(off) or 'div_rst or hold'})")
    start = asserted - loop.records[0].cycle
    off = loop.records[start]
    loop.check(off.cycle == asserted and not (off.bias_en or off.ring_en or off.out_en or off.pfd_en
                                               or off.pump_en or off.coarse_en or off.gear or off.lock),
               "controls still on after reset was asserted")
    loop.check(off.div_rst and off.hold and not off.preset, "divider or holds not reset")
    loop.check(off.p == 12 and off.band == 16, f"p = {off.p} and band {off.band} in reset")

    defaults = {RATIO: 28, CTRL: 0x01, BAND: 16, HOLD: HOLD_RESET}
    for address, value in defaults.items():
        read = await loop.read(address)
        loop.check(read == value, f"register {address} reads {read:#04x} after reset, not {value:#04x}")
    loop.check(status_field(loop.last, "err") == 0 and status_field(loop.last, "wake_fail") == 0,
               f"STATUS reads {loop.last.status:#04x} after reset")

    lock = await loop.until(lambda s: s.lock, COLD_START_CYCLES)
    loop.check(lock is not None, "no cold start after the reset")
    after = loop.records[start:]
    bias = loop.rises("bias_en", start)
    loop.check(bias and bias[0] - loop.release == RESET_SYNC + 1,
               f"bias on {bias[0] - loop.release if bias else None} cycles after release")
    preset = loop.falls("preset", start)
    loop.check(preset and preset[0] - loop.release >= 50 + SEARCH_CYCLES,
               f"presets opened {preset[0] - loop.release if preset else None} cycles after release")
    if lock is not None:
        loop.check(loop.last.band in expected_bands(tuning, p) and loop.last.p == 12,
                   f"cold start ended at band {loop.last.band}, p = {loop.last.p}")
    loop.check(not any(s.cal_fail for s in after), "cal_fail set")
    loop.finish()


# ------------------------------------------------------------------------------
# Standby request withdrawn after one cycle
# ------------------------------------------------------------------------------

@cocotb.test()
async def standby_withdrawn(dut):
    p, tuning = nominal(28)
    loop = Loop(dut, p, tuning, name="standby_withdrawn")
    lock = await cold_lock(loop, 28)
    loop.check(lock is not None, "no lock")
    band = loop.last.band

    # before the entry count has run out, nothing happens
    await loop.cycles(100)
    start = len(loop.records)
    loop.request_standby(1)
    await loop.cycles(1)
    loop.request_standby(0)
    await loop.cycles(50)
    loop.check(all(s.lock and s.out_en and s.bias_en and s.pfd_en for s in loop.records[start:]),
               "a pulse before the entry count ran out moved the loop")

    # once it has, standby runs in order and the wake is valid
    await lock_and_settle(loop)
    start = len(loop.records)
    loop.request_standby(1)
    await loop.cycles(1)
    loop.request_standby(0)
    gate = await loop.until(lambda s: not s.out_en, 20)
    loop.check(gate is not None, "a one-cycle request never closed the gate")
    parked = await loop.until(lambda s: not s.bias_en, 20)
    loop.check(parked is not None, "a one-cycle request never parked")
    woke = await loop.until(lambda s: s.bias_en, 20)
    relock = await loop.until(lambda s: s.lock, RELOCK_CYCLES)
    loop.check(woke is not None and relock is not None, "no wake or no relock after a one-cycle request")
    if gate is not None:
        entry_order(loop, gate)
    if woke is not None:
        wake_order(loop, woke, "one-cycle request")
    after = loop.records[start:]
    loop.check(all(s.band == band for s in after) and not any(s.preset or s.gear for s in after),
               "the wake after a one-cycle request searched")

    # during the search it parks at once, and the wake searches
    await loop.write(RATIO, 28)
    await loop.until(lambda s: s.preset and s.ring_en, 20)
    await loop.cycles(40)
    start = len(loop.records)
    loop.request_standby(1)
    await loop.cycles(1)
    loop.request_standby(0)
    lock = await loop.until(lambda s: s.lock, COLD_START_CYCLES)
    after = loop.records[start:]
    loop.check(any(not s.bias_en for s in after), "a one-cycle request during the search did not park")
    loop.check(lock is not None, "no lock after a one-cycle request during the search")
    loop.check(len(loop.rises("preset", start)) == 1, "the wake after the search did not search")
    loop.finish()


# ------------------------------------------------------------------------------
# Pull-in gear
# ------------------------------------------------------------------------------

def gear_span(loop, start, label):
    """The gear must rise with the opening of the presets and fall with the first lock."""
    index = start - loop.records[0].cycle
    opened = loop.rises("pfd_en", index)
    raised = loop.rises("gear", index)
    lock = loop.rises("lock", index)
    lowered = loop.falls("gear", index)
    loop.check(opened and raised and raised[0] == opened[0],
               f"{label}: gear rose at {raised[:1]}, presets opened at {opened[:1]}")
    loop.check(lock and lowered and lowered[0] == lock[0],
               f"{label}: gear fell at {lowered[:1]}, lock rose at {lock[:1]}")
    if raised and lowered:
        span = loop.records[raised[0] - loop.records[0].cycle:lowered[0] - loop.records[0].cycle]
        loop.check(all(s.gear for s in span), f"{label}: gear dropped during pull-in")
    return opened, lock


@cocotb.test()
async def pull_in_gear(dut):
    p, tuning = nominal(28)
    loop = Loop(dut, p, tuning, name="pull_in_gear")
    await loop.start()
    await loop.until(lambda s: s.lock, COLD_START_CYCLES)
    gear_span(loop, loop.records[0].cycle, "cold start")
    searching = [s for s in loop.records if s.preset]
    loop.check(searching and not any(s.gear for s in searching), "gear high during the search")

    # low in lock, through standby and on a valid wake whose PFD reports no slip
    await lock_and_settle(loop)
    start = len(loop.records)
    woken = await park(loop, 1000)
    loop.slip_override.update({woken + k: 0 for k in range(100)})
    relock = await loop.until(lambda s: s.lock, RELOCK_CYCLES)
    loop.check(relock is not None, "no relock after a valid wake")
    await loop.cycles(50)
    after = loop.records[start:]
    loop.check(not any(s.gear for s in after), "gear high in standby or on a valid wake")
    loop.check(not any(s.preset for s in after), "the valid wake searched")

    # the lock count runs on 32 cycles of PFD data from the cycle in which pfd_en rises
    opened = loop.rises("pfd_en", start)
    if opened and relock is not None:
        loop.check(relock - opened[0] == 32 + SYNC_CYCLES - 1,
                   f"lock rose {relock - opened[0]} cycles after pfd_en, not {32 + SYNC_CYCLES - 1}")

    # a wake that searches pulls in in high gear
    await loop.write(HOLD, 1)
    await lock_and_settle(loop)
    since = loop.cycle
    await park(loop, 300)
    await loop.until(lambda s: s.lock, COLD_START_CYCLES)
    loop.check(len(loop.rises("preset", since - loop.records[0].cycle)) == 1, "the wake past HOLD did not search")
    gear_span(loop, since, "wake past HOLD")
    loop.finish()



# ------------------------------------------------------------------------------
# Reference loss
# ------------------------------------------------------------------------------

LOSS_CYCLES    = 50          # 200 ns
DETECT_CYCLES  = 5           # QUIET divider periods after the monitor's three-flop pipeline
RELEASE_CYCLES = 6           # two through the synchroniser and four of LOST
RELOCK_LIMIT   = 250         # 1 us, the relock row


async def lose_reference(loop, cycles):
    """Stop the reference for cycles cycles and run until it is back; return the first
    missing cycle, the cycle at which ref_lost rose and the first cycle with an edge again."""
    stop = loop.stop_reference(cycles)
    flagged = await loop.until(lambda s: s.ref_lost, cycles)
    await loop.cycles(stop + cycles - loop.cycle)
    return stop, flagged, stop + cycles


def loss_release(loop, back, label):
    """The cycle at which the divider and the PFD were released together after the return."""
    index = back - loop.records[0].cycle
    held = loop.rises("div_rst", index - 1)
    release = loop.falls("div_rst", index - 1)
    pfd = loop.rises("pfd_en", index - 1)
    loop.check(held and release and pfd and held[0] < release[0] == pfd[0],
               f"{label}: divider held at {held[:1]}, released at {release[:1]}, PFD on at {pfd[:1]}, "
               f"not released with the PFD on one edge")
    if not (release and pfd):
        return None
    at = loop.records[release[0] - loop.records[0].cycle]
    loop.check(at.pump_en and at.coarse_en and at.gear and not at.hold,
               f"{label}: pumps not started with the PFD in the pull-in gear")
    loop.check(all(s.ref_lost for s in loop.records[index:release[0] - loop.records[0].cycle]),
               f"{label}: ref_lost fell before the release")
    loop.check(not at.ref_lost, f"{label}: ref_lost still high at the release")
    return release[0]


@cocotb.test()
async def reference_loss(dut):
    p, tuning = nominal(28)
    loop = Loop(dut, p, tuning, name="reference_loss")
    lock = await cold_lock(loop, 28)
    loop.check(lock is not None, "no lock")
    await loop.cycles(300)
    band = loop.last.band
    before = loop.last
    start = len(loop.records)

    # The flag drops lock and stops both pumps within DETECT_CYCLES
    stop = loop.stop_reference(LOSS_CYCLES)
    flagged = await loop.until(lambda s: s.ref_lost, LOSS_CYCLES)
    loop.check(flagged is not None and flagged - stop <= DETECT_CYCLES,
               f"ref_lost rose {None if flagged is None else flagged - stop} cycles after the reference "
               f"stopped, expected {DETECT_CYCLES} at most")
    if flagged is None:
        loop.finish()
        return
    at = loop.last
    loop.check(not (at.lock or at.pfd_en or at.pump_en or at.coarse_en or at.gear),
               "lock, the PFD or a pump still on with ref_lost")
    loop.check(at.out_en and at.ring_en and at.bias_en and not at.div_rst and not at.hold
               and not at.preset and at.band == band,
               "the ring, its output, the divider, the fine node's divider or the band moved")
    drop = before.vcoarse - at.vcoarse
    most = p.icp_c * DETECT_CYCLES * 4e-9 / p.cc
    loop.check(0 <= drop <= most, f"vcoarse fell {drop * 1e3:.2f} mV before the pumps stopped, "
                                  f"more than {most * 1e3:.1f} mV")
    loss = await loop.read(LOSS)
    status = await loop.read(STATUS)
    loop.check(loss == 0b01, f"LOSS reads {loss:#04x} while the reference is missing, not 0x01")
    loop.check(status & 1 == 0, f"STATUS reads lock in {status:#04x} while the reference is missing")

    # vcoarse held while the reference is missing
    await loop.cycles(stop + LOSS_CYCLES - 1 - loop.cycle)
    missing = loop.records[flagged - loop.records[0].cycle:]
    loop.check(all(s.ref_lost and not s.reference for s in missing), "ref_lost fell during the loss")
    moved = max(abs(s.vcoarse - at.vcoarse) for s in missing)
    loop.check(moved < 1e-4, f"vcoarse moved {moved * 1e3:.2f} mV with both pumps stopped")
    offset = frequency_error(loop)
    dut._log.info("reference loss: flag %d cycles after the stop, vcoarse %.1f mV lower, "
                  "ring %+.3f%% at the return", flagged - stop, drop * 1e3, offset * 100)

    # On its return the divider and the PFD are released together, and the loop
    # relocks on its band without a search
    back = stop + LOSS_CYCLES
    relock = await loop.until(lambda s: s.lock, 2 * RELOCK_LIMIT)
    release = loss_release(loop, back, "return")
    loop.check(release is not None and release - back <= RELEASE_CYCLES,
               f"released {None if release is None else release - back} cycles after the return, "
               f"expected {RELEASE_CYCLES} at most")
    loop.check(relock is not None and relock - back <= RELOCK_LIMIT,
               f"lock back {None if relock is None else relock - back} cycles after the return, "
               f"expected {RELOCK_LIMIT} at most")
    after = loop.records[start:]
    loop.check(all(s.band == band for s in after) and not any(s.preset for s in after),
               "the return ran the search or changed the band")
    if release is not None:
        gear_span(loop, release - 1, "return")
    loop.check(all(s.out_en for s in after), "the output gate closed")
    await loop.cycles(150)
    errors = [s.error for s in loop.records[back - loop.records[0].cycle:]]
    try:
        settled = sequence.relock_time(errors, 0)
    except ValueError as error:
        settled = None
        loop.check(False, f"return: {error}")
    if settled is not None:
        loop.check(settled <= RELOCK_LIMIT * 4e-9,
                   f"phase error within 10 ps {settled * 1e9:.0f} ns after the return, more than 1 us")
    if relock is not None and release is not None and settled is not None:
        dut._log.info("reference loss: released %d cycles after the return, lock %d cycles after, "
                      "phase within 10 ps after %.0f ns", release - back, relock - back, settled * 1e9)
    last = loop.last
    loop.check(status_field(last, "wake_fail") == 0 and not last.cal_fail, "WAKE_FAIL or cal_fail set")
    loss = await loop.read(LOSS)
    loop.check(loss == 0b10, f"LOSS reads {loss:#04x} after the return, not 0x02")
    await loop.write(LOSS, 0)
    await loop.cycles(1)
    loss = await loop.read(LOSS)
    loop.check(loss == 0, f"LOSS reads {loss:#04x} after a write")
    loop.finish()


@cocotb.test()
async def reference_loss_in_pull_in(dut):
    p, tuning = nominal(28)
    loop = Loop(dut, p, tuning, name="reference_loss_in_pull_in")
    await loop.start()
    opened = await loop.until(lambda s: s.pfd_en, COLD_START_CYCLES)
    loop.check(opened is not None, "pull-in never started")
    await loop.cycles(10)
    start = len(loop.records)

    # Lost before the first lock, so the return searches again
    stop, flagged, back = await lose_reference(loop, LOSS_CYCLES)
    loop.check(flagged is not None and flagged - stop <= DETECT_CYCLES,
               f"ref_lost rose {None if flagged is None else flagged - stop} cycles after the stop")
    lock = await loop.until(lambda s: s.lock, COLD_START_CYCLES)
    loop.check(lock is not None, "no lock after the return")
    index = back - loop.records[0].cycle
    searched = loop.rises("preset", index)
    loop.check(len(searched) == 1 and searched[0] - back <= RELEASE_CYCLES,
               f"search began at {searched[:1]}, expected once within {RELEASE_CYCLES} cycles of "
               f"the return at {back}")
    loop.check(lock is None or loop.last.band in expected_bands(tuning, p),
               f"search ended at band {loop.last.band}")
    loop.check(not any(s.cal_fail or status_field(s, "wake_fail") for s in loop.records[start:]),
               "cal_fail or WAKE_FAIL set")
    loop.check(len(loop.rises("gear", index)) == 1, "the pull-in after the search ran without its gear")
    loop.finish()


@cocotb.test()
async def reference_loss_past_hold(dut):
    p, tuning = nominal(28)
    loop = Loop(dut, p, tuning, name="reference_loss_past_hold")
    lock = await cold_lock(loop, 28)
    loop.check(lock is not None, "no lock")
    await loop.write(HOLD, 1)
    await loop.cycles(200)

    # A loss within HOLD's 256 cycles is a valid wake, one past it searches
    for length, valid in ((200, True), (300, False)):
        await loop.until(lambda s: s.lock, COLD_START_CYCLES)
        await loop.cycles(50)
        start = len(loop.records)
        stop, flagged, back = await lose_reference(loop, length)
        loop.check(flagged is not None, f"loss of {length} cycles: ref_lost never rose")
        relock = await loop.until(lambda s: s.lock, COLD_START_CYCLES)
        label = f"loss of {length} cycles with HOLD = 1"
        searched = any(s.preset for s in loop.records[start:])
        loop.check(relock is not None, f"{label}: no lock after the return")
        loop.check(searched != valid, f"{label}: search {'ran' if searched else 'did not run'}")
        if valid:
            loss_release(loop, back, label)
    loop.finish()
