"""Loop model around the logic under cocotb"""
import heapq
import json
import os
import random
import sys
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, ReadWrite, Timer
from cocotb.utils import get_sim_time

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from checks import OUTPUTS, FixedSource, gray  # noqa: E402
from taffrail.model.fits import Fit  # noqa: E402
from taffrail.model.time_domain import TimeDomain  # noqa: E402

PERIOD_FS = 8_000_000
FS = 1e-15
FDIV_HIGH_FS = 4_000_000
APERTURE_FS = 50_000


def now_fs():
    return int(get_sim_time(unit="fs"))


def decode(word):
    return {"band": word & 7, "icp": (word >> 3) & 31, "tap": (word >> 8) & 7, "preset": (word >> 11) & 1,
            "settle": (word >> 12) & 1, "locked": (word >> 13) & 1, "cal_done": (word >> 14) & 1,
            "cal_fail": (word >> 15) & 1, "icp_clamped": (word >> 16) & 1}


class Harness:
    """Reference clock, register port and an fdiv source: the time model, a fixed frequency or nothing."""

    def __init__(self, dut, seed=1):
        self.dut = dut
        self.random = random.Random(seed)
        self.events = []
        self.sequence = 0
        self.source = None
        self.fit = None
        self.cycle = 0
        self.state = {}
        self.p_history = []
        self.aperture = False
        self.aperture_hits = 0
        self.aperture_flips = 0
        self.spread_watch = None
        self.count_watch = None
        self.on_cycle = None
        self.edges = []
        self.withhold = 0
        self.withheld = 0

    async def start(self):
        """Start the reference at the next whole period and hold the logic in reset."""
        dut = self.dut
        dut.rst_n.value = 0
        dut.fdiv.value = 0
        dut.reg_write.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        now = now_fs()
        self.cycle = now // PERIOD_FS + 2
        await Timer(self.cycle * PERIOD_FS - now, unit="fs")
        self.clock = Clock(dut.ref_clk, PERIOD_FS, unit="fs")
        self.clock.start(start_high=True)

    def use_model(self, fit, **state):
        self.fit = fit
        self.source = TimeDomain(fit, time=self.cycle * PERIOD_FS * FS, **state)

    def use_fixed(self, hertz):
        start = (self.cycle * PERIOD_FS + PERIOD_FS // 3) * FS
        self.source = FixedSource(hertz, start)

    def schedule(self, time_fs, kind, value=None):
        self.sequence += 1
        heapq.heappush(self.events, (time_fs, self.sequence, kind, value))

    async def _until(self, target):
        """Drive queued fdiv and synchroniser events up to and including target."""
        dut = self.dut
        while self.events and self.events[0][0] <= target:
            time_fs, _, kind, value = heapq.heappop(self.events)
            now = now_fs()
            if time_fs > now:
                await Timer(time_fs - now, unit="fs")
            if kind == "rise":
                dut.fdiv.value = 1
            elif kind == "fall":
                dut.fdiv.value = 0
                p = dut.p.value
                if not p.is_resolvable:
                    raise AssertionError("p is unknown after an fdiv edge")
                p = int(p)
                self.p_history.append(p)
                self.source.push_p(p)
                if self.spread_watch:
                    self.spread_watch(p)
            elif kind == "missing":
                self.source.push_p(int(dut.p.value))
            elif kind == "gray":
                await self._aperture(value, time_fs)
            elif kind == "port":
                for name, level in value.items():
                    getattr(dut, name).value = level
        now = now_fs()
        if target > now:
            await Timer(target - now, unit="fs")

    async def _aperture(self, edge_fs, edge_time):
        # Let the falling reference edge and its flops land, then choose the old or the new Gray value at random.
        # A Timer can wake before the clock toggles in the same step, and a value put in then reaches gray_sampled.
        if int(self.dut.ref_clk.value):
            await FallingEdge(self.dut.ref_clk)
        await ReadWrite()
        if now_fs() != edge_time:
            raise AssertionError(f"synchroniser sample at {now_fs()} fs, expected {edge_time} fs")
        counter = self.dut.dut.counter
        binary = int(counter.binary.value)
        now = now_fs()
        settled, other = (binary, binary - 1) if edge_fs <= now else (binary, binary + 1)
        chosen = self.random.choice((settled, other))
        counter.gray_meta.value = gray(chosen)
        self.aperture_hits += 1
        self.aperture_flips += chosen != settled

    async def run(self, cycles, until=None):
        """Run whole reference cycles; stop early when until(state) is true. Returns the cycles run."""
        dut = self.dut
        for count in range(1, cycles + 1):
            start = self.cycle * PERIOD_FS
            await self._until(start)
            await ReadOnly()
            word = dut.controls.value
            if not word.is_resolvable:
                raise AssertionError(f"a control output is unknown at {start} fs: {word}")
            state = decode(int(word))
            self.state = state
            time = start * FS
            source = self.source
            source.set_controls(band=state["band"], icp=state["icp"], tap=state["tap"], preset=state["preset"],
                                settle=state["settle"])
            edges = source.reference_edge(time) + source.advance(time + PERIOD_FS * FS)
            self.edges = edges
            for edge in edges:
                edge_fs = max(int(round(edge / FS)), start + 1)

                # Keep a withheld pulse from the logic; the model still gets the ratio, which has not changed
                if self.withhold:
                    self.withhold -= 1
                    self.withheld += 1
                    self.schedule(edge_fs + FDIV_HIGH_FS, "missing")
                    continue
                self.schedule(edge_fs, "rise")
                self.schedule(edge_fs + FDIV_HIGH_FS, "fall")
                if self.aperture:
                    fall = start + PERIOD_FS // 2
                    for reference_fall in (fall - PERIOD_FS, fall, fall + PERIOD_FS):
                        if abs(edge_fs - reference_fall) < APERTURE_FS and reference_fall > start:
                            self.schedule(reference_fall, "gray", edge_fs)
            self.cycle += 1
            if self.on_cycle:
                self.on_cycle(state)
            if until is not None and until(state):
                return count
        return cycles

    def port(self, delay_cycles, **levels):
        """Set inputs 1 ns after a coming reference edge, between fdiv events."""
        self.schedule((self.cycle + delay_cycles) * PERIOD_FS + 1_000_000, "port", levels)

    async def write(self, address, data):
        self.port(0, reg_addr=address, reg_wdata=data, reg_write=1)
        self.port(1, reg_write=0)
        await self.run(2)

    async def read(self, address):
        """Register read: the address is set 1 ns after the coming edge and read at the edge after it."""
        self.port(0, reg_addr=address)
        await self.run(2)
        value = self.dut.reg_rdata.value
        return int(value) if value.is_resolvable else None

    async def reset(self, cycles=4):
        self.port(0, rst_n=0)
        await self.run(cycles)
        self.port(0, rst_n=1)
        await self.run(2)

    async def scan_outputs(self):
        """Each output's value as a binary string, reg_rdata at every address."""
        values = {}
        for address in range(4):
            await Timer(1, unit="ps")
            self.dut.reg_addr.value = address
            await Timer(1, unit="ps")
            values[f"reg_rdata[{address}]"] = str(self.dut.reg_rdata.value)
        for name in OUTPUTS[1:]:
            values[name] = str(getattr(self.dut, name).value)
        return values


def record(case):
    """Append one case's record for benches/logic.py."""
    path = os.environ.get("LOGIC_RECORDS")
    if path:
        with open(path, "a") as stream:
            stream.write(json.dumps(case.record()) + "\n")
    status = "listed miss: " + case.miss if case.miss else ("pass" if not case.failed else "FAIL")
    cocotb.log.info(f"case {case.name}: {status}; {case.checks} checks, {len(case.failed)} failed"
                    + "".join(f"\n  failed: {what}" for what in case.failed)
                    + "".join(f"\n  {name} = {value}" for name, value in case.figures.items()))

