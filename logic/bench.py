"""cocotb bench of dobet_logic against model/sdm.py."""

import copy
import json
import os
import random

import cocotb
from cocotb.triggers import RisingEdge, Timer

from logic.check import Checker, GateSpacing, Tally, level
from logic.tb import PARTS, parse_n
from model.counters import N_MAX, N_MIN, SYNC_EDGES, modulus, split
from model.sdm import MODULUS, Y_RANGES, in_range, mean_ratio, order_used

HALF_NS = 5          # fp half period; the RTL has no delays, so its value is immaterial
SEED = 1
WHOLE_PERIODS = 2
CHANGES = [(71, 500), (500, 71), (64, 511), (511, 64), (100, 30), (30, 100), (0, 64), (200, 201)]
RESETS = [71, 64, 511, 137, 30, 0]

# fractional mode
GATES = ("clk_sdm", "clk_n")
EXACT_N = 100
EXACT_FRACS = [0, 1, 2 ** 17, 2 ** 19, 0x5A3C7, MODULUS - 1]
EXACT_ORDERS = [1, 2, 3, 0]
EXACT_PERIODS = 256
SEQUENCE_PORTS = {"n": 100, "frac": 0x5A3C7, "frac_en": 1, "order": 3, "dither_en": 1}
SEQUENCE_PERIODS = 4096
# input cycles between the sum of the measured lengths and periods x (N_int + (F + d/2) / 2^20):
# the ideal mean misses by a few cycles at most, a word halved by 722
SEQUENCE_MEAN_SLACK = 4
CHANGE_BASE = {"n": 100, "frac": 0x5A3C7, "frac_en": 1, "order": 3, "dither_en": 0}
# (ports before, ports after), each on top of CHANGE_BASE
FRAC_CHANGES = [
    ({"frac_en": 0}, {"frac_en": 1}),
    ({"frac_en": 1}, {"frac_en": 0}),
    ({"order": 3}, {"order": 1}),
    ({"order": 1}, {"order": 2}),
    ({"order": 2}, {"order": 3}),
    ({"frac": 0x5A3C7}, {"frac": 2 ** 19}),
    ({"frac": 1}, {"frac": MODULUS - 1}),
    ({"n": 100}, {"n": 300}),
    ({"n": 100}, {"n": 508}),
    ({"n": 508}, {"n": 100}),
]
CHANGE_SETTLE = 6      # whole periods at the old ports before each change
CHANGE_WINDOW = 16     # periods compared from the one in which the change lands
# (order, N_int, inside the order's range)
RANGE_CASES = [(3, 66, False), (3, 67, True), (3, 507, True), (3, 508, False),
               (2, 64, False), (2, 65, True), (2, 509, True), (2, 510, False),
               (1, 63, False), (1, 64, True), (1, 510, True), (1, 511, False)]
RANGE_FRAC = 0x5A3C7
RANGE_PERIODS = 32


def number(value, signed=False):
    """A vector read from the simulator as an integer, or None if any bit is unknown."""
    try:
        return value.to_signed() if signed else value.to_unsigned()
    except ValueError:
        return None


def describe(ports):
    return ", ".join(f"{name} {value:#x}" if name == "frac" else f"{name} {value}" for name, value in ports.items())


class Bench:
    """Drives fp itself and compares mc and tc with the model once in every fp cycle, the clock
    gates' openings and frac_err too, and in the fractional parts the N register at every reload."""

    def __init__(self, dut):
        self.dut = dut
        log = dut._log.warning
        self.check = Checker(log=log)
        # tallies of their own, so that the integer parts keep their counts
        self.gates = Tally(log=log)
        self.spacing = {name: GateSpacing(name, log=log) for name in GATES}
        self.status = Tally(log=log)
        self.half = Timer(HALF_NS, unit="ns")
        self.n = 0
        self.ports = {"frac": 0, "frac_en": 0, "order": 0, "dither_en": 0}
        self.registers = False   # check the N register after every gated edge
        self.edges = 0           # fp rising edges so far
        self.opened = dict.fromkeys(GATES, 0)
        self.seen = (None, None)
        self.armed = 0           # tc as read in the last fp cycle: the gates must pass the next edge
        self.parts = {}
        self.effects = {}

    def outputs(self):
        return level(self.dut.mc.value), level(self.dut.tc.value)

    def apply(self, rst_n):
        self.dut.n.value = self.n
        for name, value in self.ports.items():
            getattr(self.dut, name).value = value
        self.dut.rst_n.value = rst_n

    async def watch(self, name):
        """Count the openings of one gated clock and the fp cycles between them."""
        signal = getattr(self.dut, name)
        while True:
            await RisingEdge(signal)
            self.opened[name] += 1
            self.spacing[name].edge(self.edges)

    async def cycle(self, n=None, rst_n=1, **ports):
        """One fp cycle: set the ports and rst_n in the low phase, rising edge, read the outputs at
        the end of the high phase, before the fall."""
        if n is not None:
            self.n = n
        self.ports.update(ports)
        self.apply(rst_n)
        await self.half
        self.opened = dict.fromkeys(GATES, 0)
        self.edges += 1
        self.dut.clk.value = 1
        await self.half
        self.seen = self.outputs()
        self.check.cycle(self.n, rst_n, *self.seen, **self.ports)
        model = self.check.model
        self.gates.cycles = self.status.cycles = self.check.cycles
        # each gate passes exactly the edges that end a cycle in which the logic's own tc was 1
        for name in GATES:
            self.gates.check(f"{name} openings at this fp edge (tc before it {self.armed})", self.armed,
                             self.opened[name])
        self.armed = self.seen[1]
        self.status.check("frac_err", model.modulator.frac_err, level(self.dut.frac_err.value))
        if self.registers and self.check.gated:
            sdm = self.dut.sdm
            self.check.register(number(sdm.n_frac.value), level(sdm.use_frac.value), level(self.dut.frac_err.value),
                                number(sdm.y.value, signed=True), self.ports["order"])
        self.dut.clk.value = 0

    async def assert_reset(self):
        """rst_n falls in the low phase, away from an edge; the outputs must clear at once."""
        self.dut.rst_n.value = 0
        await Timer(1, unit="ns")
        self.check.reset(*self.outputs())
        self.armed = self.outputs()[1]

    async def until_period_ends(self, limit=600):
        """Run at the present N until the model ends a period (tc cycle)."""
        for _ in range(limit):
            await self.cycle()
            if self.check.model.counters.tc:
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
        before = self.mark()
        for name in GATES:
            cocotb.start_soon(self.watch(name))
        self.dut.clk.value = 0
        self.apply(0)
        await Timer(1, unit="ns")
        await self.assert_reset()
        for _ in range(3):
            await self.cycle(71, rst_n=0)
        self.part("start", before)

    async def sweep(self, ns):
        """Every N of the list in a fixed-seed order, each until two whole periods at it have ended,
        then on into the next period by a random number of fp cycles, where the next N is set:
        every change lands mid-count, at a different place."""
        before = self.mark()
        rng = random.Random(SEED)
        order = list(ns)
        rng.shuffle(order)
        model = self.check.model.counters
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

    async def restart(self, n, **ports):
        """rst_n asserted between edges, held through one fp edge, released with the new ports."""
        await self.assert_reset()
        await self.cycle(rst_n=0)
        await self.cycle(n, rst_n=1, **ports)

    async def run_periods(self, count):
        """Run until count more whole periods have been measured."""
        target = len(self.check.lengths) + count
        for _ in range((count + 2) * (N_MAX // 8 + 1) + SYNC_EDGES):
            if len(self.check.lengths) >= target:
                return
            await self.cycle()
        raise RuntimeError(f"{count} whole periods were not measured in time")

    async def exact(self):
        """From reset at each order, dither off and on, and each word: mc and tc every fp cycle, the
        N register, use_frac, frac_err and y after every gated edge, against the model."""
        before = self.mark()
        self.registers = True
        for order in EXACT_ORDERS:
            for dither_en in (0, 1):
                for frac in EXACT_FRACS:
                    await self.restart(EXACT_N, frac=frac, frac_en=1, order=order, dither_en=dither_en)
                    await self.run_periods(EXACT_PERIODS)
        self.registers = False
        self.part("exact", before)

    async def sequence(self):
        """One word for SEQUENCE_PERIODS whole periods from reset: the lengths measured from mc and tc
        alone against the model's loads, and their sum against the ideal mean ratio."""
        before = self.mark()
        self.registers = True
        ports = dict(SEQUENCE_PORTS)
        n = ports.pop("n")
        await self.restart(n, **ports)
        first = len(self.check.lengths)
        await self.run_periods(SEQUENCE_PERIODS)
        measured = self.check.lengths[first:first + SEQUENCE_PERIODS]
        # the meter starts at the first tc after the release: its first whole period is the second load
        loads = self.check.model.loads[1:1 + SEQUENCE_PERIODS]
        what = f"{SEQUENCE_PERIODS} periods at {describe(SEQUENCE_PORTS)}"
        self.explicit(f"{what}: measured lengths equal the model's loads", loads, measured)
        ideal = SEQUENCE_PERIODS * mean_ratio(n, ports["frac"], ports["dither_en"])
        self.explicit(f"{what}: sum of the lengths {sum(measured)} within {SEQUENCE_MEAN_SLACK} of {ideal:.2f}",
                      True, abs(sum(measured) - ideal) <= SEQUENCE_MEAN_SLACK)
        low, high = Y_RANGES[order_used(ports["order"])]
        self.explicit(f"{what}: lengths from {min(measured)} to {max(measured)} within N_int + y",
                      True, n + low <= min(measured) and max(measured) <= n + high)
        self.sequence_sum = (sum(measured), ideal)
        self.registers = False
        self.part("sequence", before)

    async def frac_change(self):
        """frac_en, order, F and n changed in the first, a middle and the last fp cycle of a period,
        from a running modulator: the measured lengths of the period in which the change lands and
        the next ones must equal the model's loads. A copy of the model run on without the change
        tells the reload at which the change first shows."""
        before = self.mark()
        self.registers = True
        for old_change, new_change in FRAC_CHANGES:
            old, new = dict(CHANGE_BASE, **old_change), dict(CHANGE_BASE, **new_change)
            old_n, new_n = old.pop("n"), new.pop("n")
            what = f"{describe(old_change)} -> {describe(new_change)}"
            p = split(old_n)[0]
            effects = []
            for k in (0, p // 2, p - 1):
                await self.cycle(old_n, **old)
                await self.run_periods(CHANGE_SETTLE)
                await self.until_period_ends()
                for _ in range(k + 1):
                    await self.cycle()
                model = self.check.model
                unchanged = copy.deepcopy(model)
                first_load = len(model.loads) - 1
                # in the last fp cycle the period in progress has already been measured
                first_length = len(self.check.lengths) - model.counters.tc
                await self.cycle(new_n, **new)
                await self.run_periods(CHANGE_WINDOW)
                window = model.loads[first_load:first_load + CHANGE_WINDOW]
                measured = self.check.lengths[first_length:first_length + CHANGE_WINDOW]
                for _ in range((CHANGE_WINDOW + 2) * (N_MAX // 8 + 1)):
                    if len(unchanged.loads) > first_load + CHANGE_WINDOW:
                        break
                    unchanged.step(old_n, 1, **old)
                kept = unchanged.loads[first_load:first_load + CHANGE_WINDOW]
                effect = next((index for index, (a, b) in enumerate(zip(window, kept)) if a != b), None)
                if effect is None:
                    raise RuntimeError(f"{what} made no difference in {CHANGE_WINDOW} periods: the case tests nothing")
                effects.append(effect)
                self.explicit(f"{what} in fp cycle {k}: measured lengths equal the model's loads", window, measured)
                self.explicit(f"{what} in fp cycle {k}: input cycles of {CHANGE_WINDOW} periods", sum(window),
                              sum(measured))
            self.effects[what] = effects
        self.registers = False
        self.part("frac_change", before)

    async def range_edges(self):
        """N_int at the edges of each order's range from reset: inside, the lengths stay within
        N_int + y and vary; outside, frac_err = 1, the N register holds N_int as the counters take it
        (64 below 64) and every period is N_int."""
        before = self.mark()
        self.registers = True
        for order, n, inside in RANGE_CASES:
            what = f"order {order}, N_int {n}"
            self.explicit(f"{what}: inside the model's range", inside, in_range(n, order))
            await self.restart(n, frac=RANGE_FRAC, frac_en=1, order=order, dither_en=0)
            first = len(self.check.lengths)
            await self.run_periods(RANGE_PERIODS)
            measured = self.check.lengths[first:first + RANGE_PERIODS]
            status = level(self.dut.frac_err.value)
            register = number(self.dut.sdm.n_frac.value)
            if inside:
                low, high = Y_RANGES[order]
                self.explicit(f"{what}: frac_err", 0, status)
                self.explicit(f"{what}: lengths from {min(measured)} to {max(measured)} within N_int + y and 64..511",
                              True, max(n + low, N_MIN) <= min(measured) and max(measured) <= min(n + high, N_MAX))
                self.explicit(f"{what}: the lengths vary", True, len(set(measured)) > 1)
            else:
                self.explicit(f"{what}: frac_err", 1, status)
                self.explicit(f"{what}: N register", modulus(n), register)
                self.explicit(f"{what}: every period N_int", [modulus(n)] * RANGE_PERIODS, measured)
        self.registers = False
        self.part("range", before)

    def write(self, path):
        gates = {"checks": self.gates.checks + sum(s.checks for s in self.spacing.values()),
                 "failures": self.gates.failures + sum(s.failures for s in self.spacing.values())}
        parts = dict(self.parts)
        parts["gates"] = gates
        parts["frac_err"] = {"checks": self.status.checks, "failures": self.status.failures}
        result = {
            "complete": True,
            "checks": self.check.checks + gates["checks"] + self.status.checks,
            "failures": self.check.failures + gates["failures"] + self.status.failures,
            "cycles": self.check.cycles,
            "periods_measured": len(self.check.lengths),
            "openings": {name: spacing.openings for name, spacing in self.spacing.items()},
            "parts": parts,
            "effects": self.effects,
        }
        if hasattr(self, "sequence_sum"):
            result["sequence_sum"] = self.sequence_sum
        with open(path, "w") as out:
            json.dump(result, out, indent=1)
        return result


@cocotb.test()
async def logic(dut):
    """The integer parts (sweep, N changes, resets), then the fractional parts, against the model"""
    # logic/tb.py sets these: the N of the sweep, the parts to run, and where the counts go
    ns = parse_n(os.environ["DOBET_TB_N"])
    parts = os.environ["DOBET_TB_PARTS"].split(",")
    bench = Bench(dut)
    steps = {"sweep": lambda: bench.sweep(ns), "change": bench.change, "reset": bench.reset,
             "exact": bench.exact, "sequence": bench.sequence, "frac_change": bench.frac_change,
             "range": bench.range_edges}
    assert list(steps) == list(PARTS), "the bench and logic/tb.py name different parts"
    await bench.start()
    for name in parts:
        dut._log.info(f"part {name}")
        await steps[name]()
    result = bench.write(os.environ["DOBET_TB_RESULT"])
    assert result["checks"] > 0, "no check ran"
    assert result["failures"] == 0, f"{result['failures']} failures"
