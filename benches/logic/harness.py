# ==============================================================================
# harness.py : ermis_ctrl closed around the phase-domain plant
# ==============================================================================

import heapq
import json
import os
from collections import namedtuple

import cocotb
from cocotb.triggers import Event, Timer

from ermis.model import Controls, Plant

T_REF_PS   = 4000
STATUS     = 4
RESET_SYNC = 2      # edges from the release of rst_n to the logic's own release

CONTROLS = ("preset", "hold", "pfd_en", "pump_en", "coarse_en", "gear", "ring_en", "div_rst",
            "out_en", "bias_en", "lock", "cal_fail", "ref_lost")

Sample = namedtuple("Sample", ("cycle", "band", "p") + CONTROLS +
                    ("status", "error", "slip", "f_hz", "vcoarse", "vfine", "edges", "reference"))


def status_field(sample, name):
    """A field of the STATUS register in a sample, or None when it was not on the bus."""
    if sample.status is None:
        return None
    if name == "state":
        return sample.status >> 4
    bit = {"lock": 0, "cal_fail": 1, "err": 2, "wake_fail": 3}[name]
    return (sample.status >> bit) & 1


# ------------------------------------------------------------------------------
# The loop
# ------------------------------------------------------------------------------

class StoppablePlant(Plant):
    """The plant with a reference that can stop. In a cycle without its reference
    edge the PFD sees divider edges alone, so down stays on while it is enabled."""

    reference = True

    def _reference_edge(self, time):
        if self.reference:
            super()._reference_edge(time)


class Loop:
    """Drives ref_clk at 4 ns and steps the plant once a reference cycle from the RTL's controls."""

    def __init__(self, dut, p, tuning, band=16, vcoarse=0.0, vfine=0.0, vzero=0.0, name="case"):
        self.dut = dut
        self.p = p
        self.plant = StoppablePlant(p, tuning, band, vcoarse, vfine, vzero=vzero)
        self.name = name
        self.cycle = -1
        self.release = None
        self.records = []
        self.checks = 0
        self.failures = 0
        self.messages = []
        self.address = STATUS
        self._events = []
        self._order = 0
        self._tick = Event()
        self.slip_override = {}
        self.missing = set()
        self.broken = {}
        self.unknown = {}

    # --------------------------------------------------------------------------
    # Start, reset and the event loop
    # --------------------------------------------------------------------------

    async def start(self, reset_cycles=5):
        dut = self.dut
        for name, value in (("ref_clk", 0), ("div_clk", 0), ("rst_n", 0), ("standby", 0),
                            ("reg_addr", STATUS), ("reg_wdata", 0), ("reg_we", 0), ("slip", 0)):
            getattr(dut, name).value = value
        await Timer(1, unit="ns")
        cocotb.start_soon(self._run())
        await self.cycles(reset_cycles)
        dut.rst_n.value = 1
        self.release = self.cycle
        await self.cycles(RESET_SYNC)

    def _push(self, time_ps, action, value):
        heapq.heappush(self._events, (time_ps, self._order, action, value))
        self._order += 1

    async def _run(self):
        now = 0
        self._push(0, "ref", 1)
        while True:
            time_ps, _, action, value = heapq.heappop(self._events)
            if time_ps > now:
                await Timer(time_ps - now, unit="ps")
                now = time_ps
            if action == "ref":
                # A cycle listed in missing keeps its time but has no edge.
                present = not value or self.cycle + 1 not in self.missing
                if present:
                    self.dut.ref_clk.value = value
                if value:
                    self._push(now + T_REF_PS // 2, "ref", 0)
                    self._push(now + T_REF_PS, "ref", 1)
                    await Timer(1, unit="ps")
                    now += 1
                    self._step(now - 1, present)
            elif action == "div":
                self.dut.div_clk.value = value
            elif action == "slip":
                self.dut.slip.value = value

    def _read(self, name):
        """An output's value, or 0 when any bit is unknown, which is recorded."""
        value = getattr(self.dut, name).value
        if not value.is_resolvable:
            self.unknown.setdefault(name, self.cycle)
            return 0
        return int(value)

    def _step(self, edge_ps, present=True):
        dut = self.dut
        self.cycle += 1
        levels = {name: self._read(name) for name in CONTROLS}
        band = self._read("band")
        p = self._read("p")
        status = self._read("reg_rdata") if self.address == STATUS else None

        controls = Controls(band=band, ratio=16 + p, preset=levels["preset"], hold=levels["hold"],
                            pfd_en=levels["pfd_en"], pump_en=levels["pump_en"],
                            coarse_en=levels["coarse_en"], ring_en=levels["ring_en"],
                            div_rst=levels["div_rst"], bias_en=levels["bias_en"],
                            gear=levels["gear"])
        self.plant.reference = present
        result = self.plant.step(controls)

        # divider edges, each high for half a divider period
        half_ps = None
        if result.f_hz > 0:
            half_ps = max(1, round(0.5e12 * controls.ratio / result.f_hz))
        for edge in result.div_edges:
            rise = edge_ps + max(1, round(edge * 1e12))
            self._push(rise, "div", 1)
            self._push(rise + (half_ps or T_REF_PS // 4), "div", 0)
        if not result.div_edges and not controls.ring_en:
            dut.div_clk.value = 0

        # the PFD's slip flag is a level that settles well before the next edge
        slip = bool(self.slip_override.pop(self.cycle, result.slip))
        self._push(edge_ps + T_REF_PS // 2, "slip", int(slip))

        sample = Sample(self.cycle, band, p, *(levels[name] for name in CONTROLS),
                        status, result.error, slip, result.f_hz,
                        self.plant.vcoarse, self.plant.vfine, len(result.div_edges), present)
        if self.records:
            self._rules(self.records[-1], sample)
        self.records.append(sample)

        tick, self._tick = self._tick, Event()
        tick.set()

    # --------------------------------------------------------------------------
    # Test-side helpers, each resuming just after a rising edge of ref_clk, or
    # where the reference is stopped, just after the time of that edge
    # --------------------------------------------------------------------------

    @property
    def last(self):
        return self.records[-1]

    async def cycles(self, count=1):
        target = self.cycle + count
        while self.cycle < target:
            await self._tick.wait()

    async def until(self, predicate, limit):
        """Run until predicate(sample) holds, at most limit cycles; return the cycle or None."""
        for _ in range(limit):
            await self.cycles(1)
            if predicate(self.last):
                return self.cycle
        return None

    def stop_reference(self, cycles):
        """Leave out the reference edges of the next cycles cycles; return the first."""
        first = self.cycle + 1
        self.missing.update(range(first, first + cycles))
        return first

    async def write(self, address, data):
        dut = self.dut
        self.address = address
        dut.reg_addr.value = address
        dut.reg_wdata.value = data
        dut.reg_we.value = 1
        await self.cycles(1)
        dut.reg_we.value = 0
        dut.reg_addr.value = STATUS
        self.address = STATUS
        await Timer(1, unit="ps")

    async def read(self, address):
        dut = self.dut
        self.address = address
        dut.reg_addr.value = address
        await Timer(10, unit="ps")
        value = int(dut.reg_rdata.value)
        dut.reg_addr.value = STATUS
        await Timer(10, unit="ps")
        self.address = STATUS
        return value

    def request_standby(self, level):
        self.dut.standby.value = int(level)

    async def reset(self, cycles, delay_ps=700):
        """Assert rst_n delay_ps after a rising edge, hold it for cycles and release it.

        Returns the controls 100 ps after the assertion, before the next edge.
        """
        await Timer(delay_ps, unit="ps")
        self.dut.rst_n.value = 0
        await Timer(100, unit="ps")
        at_once = {name: self._read(name) for name in CONTROLS}
        await self.cycles(cycles)
        await Timer(delay_ps, unit="ps")
        self.dut.rst_n.value = 1
        self.release = self.cycle
        await self.cycles(RESET_SYNC)
        return at_once

    # --------------------------------------------------------------------------
    # Rules that hold in every cycle of every case
    # --------------------------------------------------------------------------

    RULES = (
        "pfd_en rises only on the edge that releases div_rst, with both pumps",
        "div_rst is released outside the search only together with pfd_en",
        "pumps run only with pfd_en high",
        "out_en rises only on the cycle that lock rises",
        "out_en is low whenever the ring or the bias is off",
        "lock is high only while pfd_en is high",
        "band changes only while preset is high or the ring is off",
        "the ring stops only after the output gate has closed",
        "hold and preset are high only with every pump off",
        "gear rises only where the pumps start, on the edge that opens the presets or ends a reference loss",
        "gear is high only while both pumps run with the presets open",
        "gear falls only on the cycle that lock rises, or with the pumps",
        "gear and lock are never high together",
        "ref_lost rises only in a cycle without its reference edge",
        "ref_lost is high only with the PFD, both pumps, gear and lock off",
    )

    def _rule(self, index, ok, sample):
        if not ok and index not in self.broken:
            self.broken[index] = sample.cycle

    def _rules(self, before, now):
        rule = self._rule
        if now.pfd_en and not before.pfd_en:
            rule(0, before.div_rst and not now.div_rst and now.pump_en and now.coarse_en, now)
        if before.div_rst and not now.div_rst and not now.preset:
            rule(1, now.pfd_en and not before.pfd_en, now)
        rule(2, now.pfd_en or not (now.pump_en or now.coarse_en), now)
        if now.out_en and not before.out_en:
            rule(3, now.lock and not before.lock, now)
        rule(4, not now.out_en or (now.ring_en and now.bias_en), now)
        rule(5, not now.lock or now.pfd_en, now)
        rule(6, now.band == before.band or now.preset or not now.ring_en, now)
        if before.ring_en and not now.ring_en:
            rule(7, not before.out_en, now)
        rule(8, not (now.hold or now.preset) or not (now.pump_en or now.coarse_en or now.pfd_en), now)
        if now.gear and not before.gear:
            rule(9, now.pfd_en and not before.pfd_en and not now.preset
                 and (before.preset or (before.ref_lost and before.div_rst)), now)
        rule(10, not now.gear or (now.pump_en and now.coarse_en and now.pfd_en and not now.preset), now)
        if before.gear and not now.gear:
            rule(11, (now.lock and not before.lock) or not now.pfd_en, now)
        rule(12, not (now.gear and now.lock), now)
        if now.ref_lost and not before.ref_lost:
            rule(13, not now.reference, now)
        rule(14, not now.ref_lost or not (now.pfd_en or now.pump_en or now.coarse_en or now.gear
                                          or now.lock), now)

    # --------------------------------------------------------------------------
    # Checks
    # --------------------------------------------------------------------------

    def check(self, condition, text):
        self.checks += 1
        if not condition:
            self.failures += 1
            self.messages.append(text)
            self.dut._log.error("FAIL %s: %s", self.name, text)
        return bool(condition)

    def rises(self, field, start=0):
        """Cycles at which a control rises, from record index start on."""
        out = []
        for previous, sample in zip(self.records[start:], self.records[start + 1:]):
            if getattr(sample, field) and not getattr(previous, field):
                out.append(sample.cycle)
        return out

    def falls(self, field, start=0):
        out = []
        for previous, sample in zip(self.records[start:], self.records[start + 1:]):
            if not getattr(sample, field) and getattr(previous, field):
                out.append(sample.cycle)
        return out

    def finish(self):
        """Judge the rules, then append this case's counts to the results file."""
        for index, text in enumerate(self.RULES):
            cycle = self.broken.get(index)
            self.check(cycle is None, f"{text} (first broken at cycle {cycle})")
        self.check(not self.unknown, "unknown outputs: " + ", ".join(
            f"{name} from cycle {cycle}" for name, cycle in sorted(self.unknown.items())))
        path = os.environ.get("ERMIS_LOGIC_RESULTS")
        entry = {"case": self.name, "checks": self.checks, "failures": self.failures,
                 "messages": self.messages}
        self.dut._log.info("%s: %d checks, %d failed", self.name, self.checks, self.failures)
        if path:
            with open(path, "a") as handle:
                handle.write(json.dumps(entry) + "\n")
