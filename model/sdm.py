"""MASH 1-1-1 modulus control as built (rtl/dobet_sdm.sv, rtl/dobet_logic.sv)."""

from model.counters import Counters, N_MAX, checked_integer, modulus

FRAC_BITS = 20
MODULUS = 2 ** FRAC_BITS
LFSR_BITS = 23
LFSR_TAPS = (22, 17)         # x^23 + x^18 + 1
LFSR_SEED = 0x5A3C96
# the N_int that keeps N_int + y inside 64..511 for each order's y range
RANGES = {1: (64, 510), 2: (65, 509), 3: (67, 507)}
Y_RANGES = {1: (0, 1), 2: (-1, 2), 3: (-3, 4)}
# the combiner's delay of the first stage's carry (z^-2), in updates
LATENCY = 2


def order_used(order):
    """The order a port value runs: 0 runs as 3."""
    order = checked_integer(order, "order", 0, 3)
    return 3 if order == 0 else order


def in_range(n, order):
    """N_int = n is inside the order's range, so N_int + y never leaves 64..511."""
    low, high = RANGES[order_used(order)]
    return low <= checked_integer(n, "N", 0, N_MAX) <= high


class Modulator:
    """dobet_sdm on its gated clock: update() once for each reload edge."""

    def __init__(self):
        self.reset()

    def reset(self):
        """rst_n low: everything cleared, the LFSR at its seed, the N register unused."""
        self.clear()
        self.n_frac = 0
        self.use_frac = 0
        self.frac_err = 0

    def clear(self):
        """The modulator's own registers back to zero (and the LFSR to its seed)."""
        self.acc = [0, 0, 0]
        self.carry = [0, 0, 0]
        # carries one and two updates old, stage by stage
        self.late = [[0, 0], [0, 0], [0, 0]]
        self.lfsr = LFSR_SEED

    def y(self, order):
        """The combiner's output from the registers as they stand:
        y = z^-2 c1 + z^-1 (1 - z^-1) c2 + (1 - z^-1)^2 c3, stages above the order left out."""
        order = order_used(order)
        value = self.late[0][1]
        if order >= 2:
            value += self.late[1][0] - self.late[1][1]
        if order >= 3:
            value += self.carry[2] - 2 * self.late[2][0] + self.late[2][1]
        return value

    def dither_bit(self, dither_en):
        return int(bool(dither_en)) & (self.lfsr >> (LFSR_BITS - 1))

    def update(self, n, frac, frac_en, order, dither_en):
        """One gated edge with the ports as they stand at it. The N register takes N_int + y of the
        registers before the edge; the accumulators then advance. Returns the new N register."""
        n = checked_integer(n, "N", 0, N_MAX)
        frac = checked_integer(frac, "F", 0, MODULUS - 1)
        frac_en = checked_integer(frac_en, "frac_en", 0, 1)
        dither_en = checked_integer(dither_en, "dither_en", 0, 1)
        active = frac_en and in_range(n, order)

        # N register, use and status (clk_n): N_int + y, out of range N_int as the counters
        # take it, and 0 in integer mode
        if active:
            self.n_frac = n + self.y(order)
        elif frac_en:
            self.n_frac = modulus(n)
        else:
            self.n_frac = 0
        self.use_frac = frac_en
        self.frac_err = int(frac_en and not active)

        # accumulators, each adding the residue the stage before held (clk_sdm)
        if not active:
            self.clear()
            return self.n_frac
        sums = [self.acc[0] + frac + self.dither_bit(dither_en),
                self.acc[1] + self.acc[0],
                self.acc[2] + self.acc[1]]
        self.late = [[self.carry[stage], self.late[stage][0]] for stage in range(3)]
        self.carry = [total >> FRAC_BITS for total in sums]
        self.acc = [total % MODULUS for total in sums]
        feedback = ((self.lfsr >> LFSR_TAPS[0]) ^ (self.lfsr >> LFSR_TAPS[1])) & 1
        self.lfsr = ((self.lfsr << 1) | feedback) & (2 ** LFSR_BITS - 1)
        return self.n_frac


def sequence(frac, order, updates, dither_en=0):
    """y of successive updates at a fixed word, from reset: the combiner's output as each update
    finds it. The first LATENCY + 1 are the pipeline's zeros: c1 is first set by the first update."""
    modulator = Modulator()
    values = []
    for _ in range(updates):
        values.append(modulator.y(order))
        modulator.update(RANGES[3][0] + 100, frac, 1, order, dither_en)
    return values


def mean_ratio(n, frac, dither_en=0):
    """The average division ratio in fractional mode: N_int + (F + d/2) / 2^20, d = dither_en."""
    return n + (frac + 0.5 * dither_en) / MODULUS


class Logic:
    """dobet_logic on fp edges: the counters, their load mux and the modulator on the reload edge.

    step() once for each rising edge of fp, with the ports as they stand at it; returns (mc, tc)
    of the fp cycle it starts.
    """

    def __init__(self):
        self.counters = Counters()
        self.modulator = Modulator()
        self.loads = []      # input cycles of each period begun since the last reset

    def assert_reset(self):
        self.counters.assert_reset()
        self.modulator.reset()
        self.loads = []

    def step(self, n, rst_n=1, frac=0, frac_en=0, order=0, dither_en=0):
        rst_n = checked_integer(rst_n, "rst_n", 0, 1)
        if not rst_n:
            self.assert_reset()
            return self.counters.mc, self.counters.tc
        # the gates pass this edge if tc was high in the cycle it ends
        gated = self.counters.tc == 1
        load = self.modulator.n_frac if self.modulator.use_frac else n
        result = self.counters.step(load, 1)
        if self.counters.k == 1:
            # a period began at this edge (P >= 8, so k = 1 only at a reload)
            self.loads.append(self.counters.period_cycles)
        # the gated edge comes after fp's: the counters took the N register as it stood
        if gated:
            self.modulator.update(n, frac, frac_en, order, dither_en)
        return result


def periods(n, frac, frac_en=1, order=3, dither_en=0, count=24):
    """N of each output period from the reset release, period 0 first, ports held fixed."""
    logic = Logic()
    logic.assert_reset()
    edges = 0
    while len(logic.loads) < count:
        logic.step(n, 1, frac, frac_en, order, dither_en)
        edges += 1
        if edges > 600 * (count + 2):
            raise RuntimeError("the model loaded no N in time")
    return logic.loads[:count]
