"""Dobet's timing model"""

# The equations, with the names used here: doc/datasheet.md, "The model".

import math
from dataclasses import dataclass, field

N_MIN, N_MAX = 64, 511
STAGES = ("buffer", "div23_by2", "div23_by3", "div2a", "div2b")
# the clock must come within this of each rail (the clock rows of signoff/dobet.toml)
CLOCK_MARGIN_V = 0.1
# a dynamic node has settled within this share of the supply from its rail
SETTLE_SHARE = 0.25
# the loop limit's settling level: at a quarter the model read 6 to 13 % under the extracted core's
# stepped fmax (tt, ss_cold, ff_hot, ff_cold), at 30 % within 6.1 % (doc/failures.md); the block
# benches still measure the quarter-supply transitions too, for the geometric program's refit
LOOP_SETTLE = 0.3
PHASE_SHARES = ("high", "low", "period")
# FFm's timing figures, named as in Divider.modulus_limits (model.characterise measures them)
MODULUS_DELAYS = ("t_ck_qk", "t_ck_qk_fall", "t_qk_mode_rise", "t_qk_mode_fall", "t_a", "t_ck_q23", "t_q23_qa", "t_xm")


class ModelError(ValueError):
    """An input outside the model's range, or parameters it can't use."""


@dataclass(frozen=True)
class Supply:
    """The figures of the block benches at one supply."""

    vdd: float
    ck_dc: float
    ac_frequency: tuple
    ac_gain: tuple
    delays: dict            # {fin: {stage: seconds}}
    high_share: float
    phases: dict            # {transition: (seconds, "high" | "low" | "period")}, to a quarter supply
    phases_loop: dict       # as phases, to the loop limit's settling level
    modulus: dict           # {name in MODULUS_DELAYS: seconds}, at the top delay frequency
    hold_period_s: float = math.inf     # the longest input period through which the held nodes keep their level

    def check(self):
        if not 1.0 < self.vdd < 2.5:
            raise ModelError(f"supply {self.vdd} V: not a 1.8 V supply")
        if not 0 < self.ck_dc < self.vdd:
            raise ModelError(f"clock DC level {self.ck_dc} V outside 0 to {self.vdd} V")
        if len(self.ac_frequency) != len(self.ac_gain) or len(self.ac_gain) < 10:
            raise ModelError("the buffer's gain curve is missing or garbled")
        if any(not (g > 0) for g in self.ac_gain) or any(b <= a for a, b in zip(self.ac_frequency, self.ac_frequency[1:])):
            raise ModelError("the buffer's gain curve is not a rising list of frequencies with positive gains")
        if len(self.delays) < 2:
            raise ModelError("stage delays at fewer than two frequencies")
        for fin, stages in self.delays.items():
            if set(stages) != set(STAGES) or any(not (t > 0) for t in stages.values()):
                raise ModelError(f"stage delays at {fin} Hz missing or not positive")
        if not 0.2 < self.high_share < 0.8:
            raise ModelError(f"clock high share {self.high_share} outside 0.2 to 0.8")
        if not self.phases_loop or any(not (t > 0) or share not in PHASE_SHARES for t, share in self.phases_loop.values()):
            raise ModelError("phase times at the loop limit's level missing or garbled")
        if not self.phases or any(not (t > 0) or share not in PHASE_SHARES for t, share in self.phases.values()):
            raise ModelError("phase times missing or garbled")
        if not isinstance(self.modulus, dict) or set(self.modulus) != set(MODULUS_DELAYS):
            raise ModelError(f"modulus delays missing or garbled: {', '.join(MODULUS_DELAYS)} expected")
        if any(not (t > 0) or not math.isfinite(t) for t in self.modulus.values()):
            raise ModelError("modulus delays not positive and finite")
        if not self.hold_period_s > 0:
            raise ModelError("hold period not positive")


def log_interpolate(x, xs, ys):
    """y at x on the straight line through (xs, log ys); xs rising."""
    for (x0, y0), (x1, y1) in zip(zip(xs, ys), zip(xs[1:], ys[1:])):
        if x0 <= x <= x1:
            share = (x - x0) / (x1 - x0)
            return math.exp(math.log(y0) + share * (math.log(y1) - math.log(y0)))
    raise ModelError(f"{x} outside {xs[0]} to {xs[-1]}")


def gain_crossing(frequency, gain, need, side):
    """Frequency at which the gain falls to need, on the high ('high') or low ('low') side of its peak
    (log-log interpolation). The gain curve must cross need on that side."""
    peak = max(range(len(gain)), key=gain.__getitem__)
    if gain[peak] < need:
        raise ModelError(f"the buffer's gain peaks at {gain[peak]:.3g}, below the {need:.3g} needed")
    indices = range(peak, len(gain) - 1) if side == "high" else range(peak, 0, -1)
    step = 1 if side == "high" else -1
    for index in indices:
        g0, g1 = gain[index], gain[index + step]
        if g0 >= need > g1:
            share = math.log(g0 / need) / math.log(g0 / g1)
            f0, f1 = frequency[index], frequency[index + step]
            return math.exp(math.log(f0) + share * (math.log(f1) - math.log(f0)))
    raise ModelError(f"the buffer's gain stays above {need:.3g} on the {side} side of the curve")


@dataclass
class Divider:
    """The divider at one corner, from the block benches at two supplies there."""

    corner: str
    supplies: list = field(default_factory=list)

    def __post_init__(self):
        if len(self.supplies) < 1:
            raise ModelError("no supply characterised")
        for supply in self.supplies:
            supply.check()
        self.supplies = sorted(self.supplies, key=lambda s: s.vdd)
        first = set(self.supplies[0].delays)
        if any(set(s.delays) != first for s in self.supplies):
            raise ModelError("the supplies were characterised at different frequencies")
        self.frequencies = sorted(float(f) for f in first)

    @classmethod
    def from_points(cls, corner, points):
        """From model.characterise.collect's list of dictionaries."""
        supplies = []
        try:
            for p in points:
                supplies.append(Supply(
                    vdd=float(p["vdd"]), ck_dc=float(p["ck_dc"]), ac_frequency=tuple(p["ac_frequency"]),
                    ac_gain=tuple(p["ac_gain"]), delays={float(f): dict(d) for f, d in p["delays"].items()},
                    high_share=float(p["high_share"]),
                    phases={k: (float(v[0]), v[1]) for k, v in p["phases"].items()},
                    phases_loop={k: (float(v[0]), v[1]) for k, v in p["phases_loop"].items()},
                    modulus={name: float(t) for name, t in p["modulus"].items()},
                    hold_period_s=float(p.get("hold_period_s", math.inf))))
        except (KeyError, TypeError, ValueError, IndexError, AttributeError) as error:
            raise ModelError(f"parameters garbled: {error!r}") from error
        return cls(corner, supplies)

    # ---- ranges

    @property
    def vdd_range(self):
        return self.supplies[0].vdd, self.supplies[-1].vdd

    def _check_vdd(self, vdd):
        low, high = self.vdd_range
        if not low - 1e-9 <= vdd <= high + 1e-9:
            raise ModelError(f"supply {vdd} V outside the {low:.2f} to {high:.2f} V that the model was fitted on at {self.corner}")

    def _over_supply(self, vdd, figure):
        """figure(supply) at vdd, log-linear between the characterised supplies."""
        self._check_vdd(vdd)
        if len(self.supplies) == 1:
            return figure(self.supplies[0])
        return log_interpolate(vdd, [s.vdd for s in self.supplies], [figure(s) for s in self.supplies])

    # ---- delays

    def _delay_fit(self, supply, stage):
        """(a, b) of t(f) = a + b / f through the two characterised frequencies."""
        f0, f1 = self.frequencies[0], self.frequencies[-1]
        t0, t1 = supply.delays[f0][stage], supply.delays[f1][stage]
        b = (t0 - t1) / (1 / f0 - 1 / f1)
        return t0 - b / f0, b

    def delay(self, stage, fin, vdd):
        """Delay of one stage (seconds) at input frequency fin and supply vdd."""
        if stage not in STAGES:
            raise ModelError(f"no stage {stage!r}; the stages are {', '.join(STAGES)}")
        low, high = self.frequencies[0], self.frequencies[-1]
        if not low * (1 - 1e-9) <= fin <= high * (1 + 1e-9):
            raise ModelError(f"{fin / 1e9:.3g} GHz outside the {low / 1e9:.3g} to {high / 1e9:.3g} GHz that the delays were fitted on")

        def at(supply):
            a, b = self._delay_fit(supply, stage)
            return a + b / fin

        return self._over_supply(vdd, at)

    def input_to_fp(self, fin, vdd, mc):
        """Delay from the VCO's falling zero crossing to fp's edge (seconds): buffer, 2/3 stage in the
        modulus of the last period, then the two /2 stages."""
        last = "div23_by3" if mc else "div23_by2"
        return sum(self.delay(stage, fin, vdd) for stage in ("buffer", last, "div2a", "div2b"))

    # ---- limits

    def clock_need(self, supply):
        """Clock amplitude (V) that reaches both rails within the margin."""
        return max(supply.ck_dc - CLOCK_MARGIN_V, supply.vdd - CLOCK_MARGIN_V - supply.ck_dc)

    def buffer_limits(self, vdd, vin_pp):
        """(f_highpass, f_buffer): the band in which the buffer's clock reaches both rails."""
        if not vin_pp > 0:
            raise ModelError("input amplitude must be positive")

        def side(name):
            def figure(supply):
                need = self.clock_need(supply) / (vin_pp / 2)
                return gain_crossing(supply.ac_frequency, supply.ac_gain, need, name)
            return figure

        return self._over_supply(vdd, side("low")), self._over_supply(vdd, side("high"))

    def loop_limits(self, supply):
        """{transition: limit (Hz)} of the 2/3 stage's dynamic nodes at one supply."""
        share = {"high": supply.high_share, "low": 1 - supply.high_share, "period": 1.0}
        return {name: share[phase] / seconds for name, (seconds, phase) in supply.phases_loop.items()}

    def loop_limit(self, vdd):
        return self._over_supply(vdd, lambda s: min(self.loop_limits(s).values()))

    # The /2 stages toggle within their clocks' shortest periods, 2 T and 4 T (T: input period).
    # FFm (clocked by qk's rise, output mode) must meet two conditions:
    #   mode before the decision, each edge, the later binding:
    #     d_rise = t_ck_qk + t_qk_mode_rise,  d_fall = t_ck_qk + t_qk_mode_fall
    #     max(d_rise, d_fall) + t_a <= 2 T                  ->  f_mode = 2 / (max(d_rise, d_fall) + t_a)
    #   xm settled before the qk rise 2 T after the period in which q23's rise made qa fall:
    #     t_ck_q23 + t_q23_qa + t_xm <= 2 T + t_ck_qk      ->  f_setup = 2 / (t_ck_q23 - t_ck_qk + t_q23_qa + t_xm)
    #   and xm's pull-up opens only once qk is low, one T after its rise at its own delays:
    #     T + t_ck_qk_fall + t_xm <= 2 T + t_ck_qk          ->  f_open = 1 / (t_ck_qk_fall - t_ck_qk + t_xm)
    def modulus_limits(self, supply):
        """{part: limit (Hz)} of the modulus path at one supply, from its delays at the top frequency."""
        stages, m = supply.delays[self.frequencies[-1]], supply.modulus
        d_rise = m["t_ck_qk"] + m["t_qk_mode_rise"]
        d_fall = m["t_ck_qk"] + m["t_qk_mode_fall"]
        f_mode = 2 / (max(d_rise, d_fall) + m["t_a"])
        setup = m["t_ck_q23"] - m["t_ck_qk"] + m["t_q23_qa"] + m["t_xm"]
        opening = m["t_ck_qk_fall"] - m["t_ck_qk"] + m["t_xm"]
        if not (setup > 0 and opening > 0):
            raise ModelError(f"xm settles {setup * 1e12:.3g} ps after the sampling edge's time less the "
                             f"path, {opening * 1e12:.3g} ps after qk's fall less its rise: the modulus "
                             "delays are garbled")
        return {"div2a": 2 / stages["div2a"], "div2b": 4 / stages["div2b"],
                "mode": f_mode, "setup": 2 / setup, "open": 1 / opening}

    def modulus_parts(self, vdd):
        """{part: limit (Hz)} of the modulus path at vdd."""
        return {name: self._over_supply(vdd, lambda s, name=name: self.modulus_limits(s)[name])
                for name in ("div2a", "div2b", "mode", "setup", "open")}

    def modulus_limit(self, vdd):
        return self._over_supply(vdd, lambda s: min(self.modulus_limits(s).values()))

    def modulus_binding(self, vdd):
        """The part of the modulus limit that binds at vdd."""
        parts = self.modulus_parts(vdd)
        return min(parts, key=parts.get)

    def hold_limit(self, vdd):
        """f_hold = 1 / hold_period_s: the lowest frequency at which the held nodes keep their level
        (Hz; 0 where none drifts)."""
        def figure(supply):
            return 1 / supply.hold_period_s if math.isfinite(supply.hold_period_s) else 0.0
        self._check_vdd(vdd)
        held = [s for s in self.supplies if math.isfinite(s.hold_period_s)]
        if not held:
            return 0.0
        if len(held) == 1:
            return figure(held[0])
        return log_interpolate(vdd, [s.vdd for s in held], [figure(s) for s in held])

    def limits(self, vdd, vin_pp=0.4):
        """Every limit (Hz) by name."""
        highpass, buffer = self.buffer_limits(vdd, vin_pp)
        return {"buffer": buffer, "loop": self.loop_limit(vdd), "modulus": self.modulus_limit(vdd),
                "highpass": highpass, "hold": self.hold_limit(vdd)}

    def fmax(self, vdd, vin_pp=0.4):
        """(fmax in Hz, the limit that binds)."""
        limits = self.limits(vdd, vin_pp)
        name = min(("buffer", "loop", "modulus"), key=limits.get)
        return limits[name], name

    def fmin(self, vdd, vin_pp=0.4):
        limits = self.limits(vdd, vin_pp)
        name = max(("highpass", "hold"), key=limits.get)
        return limits[name], name

    # ---- division

    def divides(self, n, fin, vdd, vin_pp=0.4):
        """Whether the divider gives fin / n: n in range and fin inside [fmin, fmax]."""
        check_n(n)
        if not fin > 0:
            raise ModelError("input frequency must be positive")
        low, high = min(self.supplies[0].ac_frequency), max(self.supplies[0].ac_frequency)
        if not low <= fin <= high:
            raise ModelError(f"{fin / 1e9:.3g} GHz outside the {low / 1e9:.3g} to {high / 1e9:.3g} GHz of the buffer's gain curve")
        return self.fmin(vdd, vin_pp)[0] <= fin <= self.fmax(vdd, vin_pp)[0]


def check_n(n):
    """N = 8P + S must lie in 64 to 511."""
    if not isinstance(n, int) or isinstance(n, bool):
        raise ModelError(f"N must be an integer, not {n!r}")
    if not N_MIN <= n <= N_MAX:
        raise ModelError(f"N = {n} outside {N_MIN} to {N_MAX}")
    return n >> 3, n & 7


def output_frequency(n, fin):
    """fp's frequency for a division by n."""
    check_n(n)
    return fin / n
