"""Scoring of the counters' outputs against the model, fp cycle by fp cycle."""

from model.counters import Counters


def level(value):
    """A bit read from the simulator: 0, 1, or None for anything unknown (x, z, u, ...)."""
    text = str(value).strip().lower()
    return {"0": 0, "1": 1}.get(text)


class PeriodMeter:
    """Input cycles of each whole period, from (mc, tc) of successive fp cycles.

    Measured from the outputs alone, apart from the model: a period runs from the cycle after one
    tc = 1 to the next tc = 1, and spans 8 input cycles for each fp cycle with mc = 0 and 9 for
    each with mc = 1.
    """

    def __init__(self):
        self.count = None   # input cycles of the period in progress; None until one starts

    def clear(self):
        """The run is cut (reset): the period in progress is not whole."""
        self.count = None

    def add(self, mc, tc):
        """One fp cycle; returns the length of the period that it ends, if whole, else None."""
        if mc not in (0, 1) or tc not in (0, 1):
            # an unknown output: nothing about this period can be trusted
            self.count = None
            return None
        ended = None
        if self.count is not None:
            self.count += 8 + mc
            if tc:
                ended = self.count
        if tc:
            self.count = 0
        return ended


def period_lengths(cycles):
    """Input cycles of each whole period in a list of (mc, tc); a value other than 0 or 1 is a ValueError."""
    meter = PeriodMeter()
    lengths = []
    for index, (mc, tc) in enumerate(cycles):
        if isinstance(mc, bool) or isinstance(tc, bool) or mc not in (0, 1) or tc not in (0, 1):
            raise ValueError(f"fp cycle {index}: mc = {mc!r}, tc = {tc!r} is not 0 or 1")
        length = meter.add(mc, tc)
        if length is not None:
            lengths.append(length)
    return lengths


class Checker:
    """Counts checks and failures of one run against the model."""

    def __init__(self, log=None, shown=20):
        self.model = Counters()
        self.meter = PeriodMeter()
        self.lengths = []     # measured lengths of whole periods, in order
        self.checks = 0
        self.failures = 0
        self.cycles = 0
        self.log = log
        self.shown = shown

    def check(self, what, expected, observed):
        """One comparison; an observed value that does not match is a failure."""
        self.checks += 1
        if observed != expected:
            self.failures += 1
            if self.log and self.failures <= self.shown:
                self.log(f"mismatch {self.failures}: fp cycle {self.cycles}, {what}: "
                         f"expected {expected}, read {'unknown' if observed is None else observed}")

    def reset(self, mc, tc):
        """rst_n has just fallen, between edges: the outputs must clear at once."""
        self.model.assert_reset()
        self.meter.clear()
        self.check("mc after rst_n fell", 0, mc)
        self.check("tc after rst_n fell", 0, tc)

    def cycle(self, n, rst_n, mc, tc):
        """One fp cycle: n and rst_n as at its starting edge, mc and tc as read in it."""
        self.cycles += 1
        expected_mc, expected_tc = self.model.step(n, rst_n)
        self.check(f"mc (N = {n}, rst_n = {rst_n})", expected_mc, mc)
        self.check(f"tc (N = {n}, rst_n = {rst_n})", expected_tc, tc)
        if not rst_n:
            self.meter.clear()
            return
        length = self.meter.add(mc, tc)
        if length is not None:
            self.lengths.append(length)
            self.check(f"period length (N = {self.model.n})", self.model.period_cycles, length)
