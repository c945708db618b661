"""Scoring of the divider logic's outputs against the model, fp cycle by fp cycle."""

from model.sdm import Logic

# fewest fp cycles between two openings of a clock gate: a period has P >= 8 fp cycles
GATE_SPACING = 8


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


class Tally:
    """Counts checks and failures, and logs the first few failures."""

    def __init__(self, log=None, shown=20):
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


class GateSpacing(Tally):
    """Openings (rising edges) of one gated clock, by the index of the fp cycle they start: two
    openings less than GATE_SPACING fp cycles apart are a failure."""

    def __init__(self, name, log=None, shown=20):
        super().__init__(log, shown)
        self.name = name
        self.last = None
        self.openings = 0

    def edge(self, index):
        if isinstance(index, bool) or not isinstance(index, int) or index < 0:
            raise ValueError(f"{self.name}: fp cycle index {index!r} is not a count")
        if self.last is not None:
            if index < self.last:
                raise ValueError(f"{self.name}: fp cycle {index} comes before the last opening at {self.last}")
            self.cycles = index
            gap = index - self.last
            self.check(f"{self.name}: fp cycles since its last opening (at least {GATE_SPACING})",
                       max(gap, GATE_SPACING), gap)
        self.last = index
        self.openings += 1


class Checker(Tally):
    """Counts checks and failures of one run against the model of the whole logic (model/sdm.py)."""

    def __init__(self, log=None, shown=20):
        super().__init__(log, shown)
        self.model = Logic()
        self.meter = PeriodMeter()
        self.lengths = []     # measured lengths of whole periods, in order
        self.gated = False    # the clock gates passed the last fp edge, in the model

    def reset(self, mc, tc):
        """rst_n has just fallen, between edges: the outputs must clear at once."""
        self.model.assert_reset()
        self.meter.clear()
        self.gated = False
        self.check("mc after rst_n fell", 0, mc)
        self.check("tc after rst_n fell", 0, tc)

    def cycle(self, n, rst_n, mc, tc, frac=0, frac_en=0, order=0, dither_en=0):
        """One fp cycle: the ports as at its starting edge, mc and tc as read in it. A whole period
        measured from mc and tc must span the input cycles the model loaded for it."""
        self.cycles += 1
        ports = f"N = {n}, rst_n = {rst_n}" + (f", F = {frac:#x}, order {order}, dither {dither_en}" if frac_en else "")
        self.gated = bool(rst_n) and self.model.counters.tc == 1
        expected_mc, expected_tc = self.model.step(n, rst_n, frac, frac_en, order, dither_en)
        self.check(f"mc ({ports})", expected_mc, mc)
        self.check(f"tc ({ports})", expected_tc, tc)
        if not rst_n:
            self.meter.clear()
            return
        length = self.meter.add(mc, tc)
        if length is not None:
            self.lengths.append(length)
            self.check(f"period length (load {self.model.counters.n}, {ports})", self.model.loads[-1], length)

    def register(self, n_frac, use_frac, frac_err, y, order):
        """After a gated edge: the N register, its use and status bits, and the combiner's output
        as the modulator's registers now stand."""
        modulator = self.model.modulator
        self.check("N register", modulator.n_frac, n_frac)
        self.check("use_frac", modulator.use_frac, use_frac)
        self.check("frac_err", modulator.frac_err, frac_err)
        self.check(f"y (order {order})", modulator.y(order), y)
