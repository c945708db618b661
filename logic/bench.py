"""cocotb bench of dobet_counters against model/counters.py."""

import json
import os
import random

import cocotb
from cocotb.triggers import Timer

from logic.check import Checker, level
from logic.tb import parse_n
from model.counters import SYNC_EDGES, modulus, split

HALF_NS = 5          # fp half period; the RTL has no delays, so its value is immaterial
SEED = 1
WHOLE_PERIODS = 2
CHANGES = [(71, 500), (500, 71), (64, 511), (511, 64), (100, 30), (30, 100), (0, 64), (200, 201)]
RESETS = [71, 64, 511, 137, 30, 0]


class Bench:
    """Drives fp itself and compares mc and tc with the model once in every fp cycle."""

    def __init__(self, dut):
        self.dut = dut
        self.check = Checker(log=dut._log.warning)
        self.half = Timer(HALF_NS, unit="ns")
        self.n = 0
        self.seen = (None, None)
        self.parts = {}

    def outputs(self):
        return level(self.dut.mc.value), level(self.dut.tc.value)

    async def cycle(self, n=None, rst_n=1):
        """One fp cycle: set n and rst_n in the low phase, rising edge, read mc and tc at the end of
        the high phase, before the fall."""
        if n is not None:
            self.n = n
        self.dut.n.value = self.n
        self.dut.rst_n.value = rst_n
        await self.half
        self.dut.clk.value = 1
        await self.half
        self.seen = self.outputs()
        self.check.cycle(self.n, rst_n, *self.seen)
        self.dut.clk.value = 0

    async def assert_reset(self):
        """rst_n falls in the low phase, away from an edge; the outputs must clear at once."""
        self.dut.rst_n.value = 0
        await Timer(1, unit="ns")
        self.check.reset(*self.outputs())

    async def until_period_ends(self, limit=600):
        """Run at the present N until the model ends a period (tc cycle)."""
        for _ in range(limit):
            await self.cycle()
            if self.check.model.tc:
                return
        raise RuntimeError(f"no period ended in {limit} fp cycles at N = {self.n}")

    def part(self, name, before):
        checks, failures = before
        self.parts[name] = {"checks": self.check.checks - checks, "failures": self.check.failures - failures}
        self.dut._log.info(f"{name}: {self.parts[name]['checks']} checks, {self.parts[name]['failures']} failures")

    def mark(self):
        return self.check.checks, self.check.failures

    def explicit(self, what, expected, observed):
        self.check.check(what, expected, observed)

    async def start(self):
        self.dut.clk.value = 0
        self.dut.n.value = 0
        await Timer(1, unit="ns")
        await self.assert_reset()
        for _ in range(3):
            await self.cycle(71, rst_n=0)

    async def sweep(self, ns):
        """Every N of the list in a fixed-seed order, each until two whole periods at it have ended,
        then on into the next period by a random number of fp cycles, where the next N is set:
        every change lands mid-count, at a different place."""
        before = self.mark()
        rng = random.Random(SEED)
        order = list(ns)
        rng.shuffle(order)
        model = self.check.model
        for n in order:
            whole = 0
            for _ in range((WHOLE_PERIODS + 1) * 64):
                await self.cycle(n)
                if model.tc and model.n == n:
                    whole += 1
                    if whole == WHOLE_PERIODS:
                        break
            else:
                raise RuntimeError(f"the model ran no {WHOLE_PERIODS} whole periods at N = {n}")
            # move into the next period, so that the next N is set mid-count
            for _ in range(rng.randrange(split(n)[0])):
                await self.cycle()
        self.part("sweep", before)

    async def change(self):
        """N changed in the first, a middle and the last fp cycle of a period; the measured period
        lengths must show the old N until the next reload and the new one from there."""
        before = self.mark()
        for old, new in CHANGES:
            p = split(old)[0]
            for k in (0, p // 2, p - 1):
                # run whole periods at the old N, then set the new one during fp cycle k of a period
                await self.cycle(old)
                await self.until_period_ends()
                await self.until_period_ends()
                for _ in range(k + 1):
                    await self.cycle()
                start = len(self.check.lengths)
                await self.cycle(new)
                for _ in range(3):
                    await self.until_period_ends()
                # the period in progress keeps the old N unless the change came in its last cycle
                expected = ([] if k == p - 1 else [modulus(old)]) + [modulus(new)] * 2
                observed = self.check.lengths[start:start + len(expected)]
                for index, length in enumerate(expected):
                    got = observed[index] if index < len(observed) else None
                    self.explicit(f"period {index} after N {old} -> {new} in fp cycle {k}", length, got)
        self.part("change", before)

    async def reset(self):
        """rst_n asserted mid-count (outputs must clear at once), held 0 to 3 fp edges, released,
        in some cases with a new N; the first tc must come on the (2 + P)th fp edge after the
        release, then whole periods follow."""
        before = self.mark()
        rng = random.Random(SEED + 1)
        for n in RESETS:
            p = split(n)[0]
            # (fp cycle of the period in which rst_n falls, edges held, N from the release on)
            cases = [(0, 1, n), (p - 1, 1, n), (p // 2, 0, n), (p // 2, 3, n)]
            cases += [(rng.randrange(p), rng.randrange(4), rng.choice(RESETS)) for _ in range(4)]
            for k, held, after in cases:
                await self.cycle(n)
                await self.until_period_ends()
                for _ in range(k + 1):
                    await self.cycle()
                await self.assert_reset()
                for _ in range(held):
                    await self.cycle(rst_n=0)
                # release (N changed with it in some cases), then count fp edges up to the first tc
                edges = 0
                for _ in range(SYNC_EDGES + split(after)[0] + 1):
                    await self.cycle(after, rst_n=1)
                    edges += 1
                    if self.seen[1] == 1:
                        break
                self.explicit(f"fp edges from release to the first tc (N = {n} -> {after}, held {held})",
                              SYNC_EDGES + split(after)[0], edges)
                await self.until_period_ends()
                await self.until_period_ends()
        self.part("reset", before)

    def write(self, path):
        result = {
            "complete": True,
            "checks": self.check.checks,
            "failures": self.check.failures,
            "cycles": self.check.cycles,
            "periods_measured": len(self.check.lengths),
            "parts": self.parts,
        }
        with open(path, "w") as out:
            json.dump(result, out, indent=1)


@cocotb.test()
async def counters(dut):
    """Every N of the sweep, N changes mid-count, resets mid-count, against the model"""
    # logic/tb.py sets both: the N of the sweep, and where the counts go
    ns = parse_n(os.environ["DOBET_TB_N"])
    bench = Bench(dut)
    await bench.start()
    await bench.sweep(ns)
    await bench.change()
    await bench.reset()
    bench.write(os.environ["DOBET_TB_RESULT"])
    assert bench.check.checks > 0, "no check ran"
    assert bench.check.failures == 0, f"{bench.check.failures} failures"
