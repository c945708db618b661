"""The counters' sequence, fp cycle by fp cycle (rtl/dobet_counters.sv, doc/counters.md)."""

from numbers import Integral

# the lowest N that pulse swallowing divides by as programmed: from 64 to 511, P >= 8 > 7 >= S,
# so S <= P
N_MIN = 64
N_BITS = 9
N_MAX = 2 ** N_BITS - 1
N_BELOW_MIN = 64     # what the counters divide by for any N below N_MIN
# fp edges after rst_n rises for which the reset synchroniser holds the counters; the next edge
# starts a period
SYNC_EDGES = 2


def checked_integer(value, name, low, high):
    """value as an int, or a ValueError unless it is an integer (not a bool) within low..high."""
    if isinstance(value, bool) or not isinstance(value, Integral):
        raise ValueError(f"{name} must be an integer, not {value!r}")
    if not low <= value <= high:
        raise ValueError(f"{name} = {value} is outside {low}..{high}")
    return int(value)


def split(n):
    """(P, S) that the counters load for N = n: P fp cycles a period, S of them with mc = 1.

    Pulse swallowing: N = 8P + S with P = n[8:3] and S = n[2:0].

    n is the 9-bit port value, 0 to 511; anything else (a wider or negative value, a float, a
    string) is a ValueError. N below 64 loads (8, 0), a period of 64 input cycles.
    """
    n = checked_integer(n, "N", 0, N_MAX)
    if n < N_MIN:
        n = N_BELOW_MIN
    return n >> 3, n & 7


def modulus(n):
    """Input cycles in one output period for N = n: 9 S + 8 (P - S) = 8 P + S = N, which holds
    while S <= P."""
    p, s = split(n)
    return 8 * p + s


def input_cycles(mcs):
    """Input cycles that fp cycles with these modulus controls span: 8 with mc = 0, 9 with mc = 1."""
    total = 0
    for mc in mcs:
        total += 8 + checked_integer(mc, "mc", 0, 1)
    return total


def period(n):
    """(mc, tc) for each fp cycle of one period at N = n: P fp cycles, mc = 1 on the first S of
    them (the prescaler divides by 9) and 0 on the other P - S (by 8), tc = 1 on the last."""
    p, s = split(n)
    return [(int(k < s), int(k == p - 1)) for k in range(p)]


class Counters:
    """The counters on fp edges: step() once for each rising edge of fp."""

    def __init__(self):
        self.assert_reset()

    def assert_reset(self):
        """rst_n falls: outputs (mc = tc = 0) and counts clear at once, without an fp edge."""
        self.held = SYNC_EDGES   # fp edges left before the counters run
        self.n = None            # N of the period in progress, as programmed
        self.p = 0               # fp cycles in the period in progress
        self.s = 0               # of which the first s have mc = 1
        self.k = 0               # fp cycles of it begun so far
        self.periods = 0         # periods ended (tc cycles) since the last reset
        self.mc = 0
        self.tc = 0

    @property
    def period_cycles(self):
        """Input cycles of the period in progress."""
        return 8 * self.p + self.s

    def step(self, n, rst_n=1):
        """An fp rising edge with the port n and rst_n as they stand at it: (mc, tc) of the fp cycle it starts.

        rst_n = 0 at the edge is a reset held through it.
        """
        p, s = split(n)
        rst_n = checked_integer(rst_n, "rst_n", 0, 1)
        if not rst_n:
            self.assert_reset()
        elif self.held:
            self.held -= 1
        else:
            if self.k == self.p:
                # the last period has ended (or none has begun since reset): load N. N is read
                # only here, so a change takes effect at the next reload
                self.n, self.p, self.s, self.k = n, p, s, 0
            self.k += 1
            self.mc = int(self.k <= self.s)
            self.tc = int(self.k == self.p)
            self.periods += self.tc
        return self.mc, self.tc
