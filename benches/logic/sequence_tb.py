# ==============================================================================
# sequence_tb.py : cold start and relock of ermis_ctrl for the model bench
# ==============================================================================

import json
import os

import cocotb

from ermis import sequence
from ermis.model import Params, Tuning
from harness import Loop, status_field

RATIO = 0
ENTRY_WAIT = 4096
COLD_START_LIMIT = 5000       # cycles, 20 us
RELOCK_RECORD = 2000          # cycles after the wake


def load_case():
    with open(os.environ[sequence.CASE_VARIABLE]) as handle:
        case = json.load(handle)
    return case, Params.from_dict(case["params"]), Tuning.from_dict(case["tuning"])


def save(case, result):
    with open(case["result"], "w") as handle:
        json.dump(result, handle)


async def start(loop, p):
    await loop.start()
    if p.ratio != 28:
        await loop.write(RATIO, p.ratio)


# ------------------------------------------------------------------------------
# Cold start from discharged filter capacitors
# ------------------------------------------------------------------------------

@cocotb.test()
async def cold_start(dut):
    case, p, tuning = load_case()
    residual = case["options"].get("residual")
    loop = Loop(dut, p, tuning, band=16, vcoarse=0.0, vfine=0.0, vzero=0.0, name="cold_start")
    await start(loop, p)

    # the search ends on the first cycle that holds the divider with the ring on
    ended = await loop.until(lambda s: s.div_rst and s.ring_en, COLD_START_LIMIT)
    if ended is None:
        raise RuntimeError("the band search never ended")
    if residual is not None:
        target = p.ratio * p.f_ref * (1 + residual)
        loop.plant.tuning = sequence.scaled_band(tuning, loop.last.band, target, p.vcmid)

    lock = await loop.until(lambda s: s.lock, COLD_START_LIMIT - (loop.cycle - loop.release))
    save(case, {"lock_us": None if lock is None else (lock - loop.release) * sequence.T_REF * 1e6,
                "band": loop.last.band,
                "cal_fail": any(s.cal_fail for s in loop.records)})


# ------------------------------------------------------------------------------
# Relock after standby
# ------------------------------------------------------------------------------

@cocotb.test()
async def relock(dut):
    case, p, tuning = load_case()
    options = case["options"]
    loop = Loop(dut, p, tuning, band=16, vcoarse=p.vcmid, vfine=p.vmid, vzero=p.vmid, name="relock")
    await start(loop, p)
    lock = await loop.until(lambda s: s.lock, COLD_START_LIMIT)
    if lock is None:
        raise RuntimeError("no lock before standby")
    band = loop.last.band

    # entry, with vfine moved to its offset and vcoarse holding the frequency
    await loop.cycles(lock + ENTRY_WAIT - loop.cycle)
    loop.request_standby(1)
    held = await loop.until(lambda s: s.hold, 20)
    if held is None:
        raise RuntimeError("standby entry never stopped the pumps")
    plant = loop.plant
    vfine = p.vmid + options.get("vfine_offset", 0.0)
    frequency = tuning.frequency(band, plant.vcoarse, plant.vfine)
    plant.vcoarse = sequence.vcoarse_for(tuning, band, frequency, vfine, plant.vcoarse)
    plant.vfine = plant.vzero = vfine

    # standby, then the droops on the wake
    await loop.cycles(round(options.get("standby_us", 10.0) * 1e-6 / sequence.T_REF) - (loop.cycle - held) - 1)
    loop.request_standby(0)
    woke = await loop.until(lambda s: s.bias_en, 20)
    if woke is None:
        raise RuntimeError("no wake")
    plant.vcoarse += options.get("dv_coarse", 0.0)
    plant.vfine += options.get("dv_fine", 0.0)
    plant.vzero += options.get("dv_fine", 0.0)

    await loop.cycles(RELOCK_RECORD)
    first = loop.records[0].cycle
    after = loop.records[woke - first:]
    if any(s.preset for s in after) or any(s.band != band for s in after):
        raise RuntimeError("the wake ran the band search")
    relocked = [s.cycle for s in after if s.lock]
    errors = [s.error for s in loop.records]
    save(case, {"relock_ns": sequence.relock_time(errors, woke - first) * 1e9,
                "lock_ns": None if not relocked else (relocked[0] - woke) * sequence.T_REF * 1e9,
                "band": band,
                "wake_fail": bool(status_field(loop.last, "wake_fail"))})
