"""Sizing of the 2/3 stage with its modulus flip-flop"""

import argparse
import json
import math
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

from gp.solver import GPError, Program, condense, posynomial, variable
from gp import stage_fit, stage_model
from gp import wires as wire_table
from gp.stage_model import (BRANCH_KINDS, CHANNEL, CK_TO_Q1, CLOCKED, DEVICES, DIV2A_FALL, DIV2A_NODES, DIV2A_RISE,
                            DRAWN, FIT, INNER_OF, MODE_FALL, MODE_RISE, NETS, Q23_FALL, QK_FALL, QK_RISE, STACKS,
                            STAGE_FIT, STAGE_PATH, WIRES, FitError, Form, FormError, Models, Timing, branch_delays,
                            check_fit, load_fit, load_wire_table, node_loads, nodes, set_div2, wire_nets)

NETLIST = Path(__file__).resolve().parent.parent / "spice" / "dobet_div23.spice"
GRID = 0.005
MIN_WIDTH = 0.42
# floors the program's delays cannot see, each from a simulation of the drawn core
FLOORS = {
    # q1 fell through a narrower nc1 only to 0.45 V in one ck-high phase at ss_hot in 3 of 20
    # mismatch samples at 2.7 GHz, so q23 and qk never went low and DIV2a missed its edges
    "nc1": 1.0,
    # q1 falls slower than it rises, so qk is high for more than half its period: the first qk
    # inverter switches high (strong pfet, narrow nfet, below), so that qk falls early in q1's fall
    # and xm's window while qk is low grows (at ss_hot xm settled only 6 % of T before qk rose)
    "pk1": 1.4,
    # through one 2.1 um stack xm rose only to 0.85 V in qk's low phase at ss_cold, 2.7 GHz, while
    # the program's inverter factors gave it 120 ps to spare: two mirrored halves of 2 um each
    "px1": 4.0,
    # b1 must be low before q1's rise pulls a1 down through nq1 and shuts nb1 off: with 0.97 um
    # b1 stopped at 0.65 V at ff, 100 MHz, and q1 stayed at half supply
    "nb1": 1.4,
}
MAX_WIDTH = 10.0
# widths the program must not exceed, each from a simulation of the drawn core
CEILINGS = {
    # the first qk inverter's nfet, kept narrow for its high switching point (FLOORS, pk1)
    "nk1": 0.6,
    # a1's keeper must lose the race against b1's evaluation when a1 was sampled high
    "ka": 0.42,
}
# widths set after the program, on the grid, each from simulations of the drawn core (20 mismatch
# samples at ss_hot and ss_cold, 2.7 GHz, mc = 0 and 1). q2's fall decides the 2/3 stage's extra
# cycle: through the program's 0.5 um nc2 q2 fell only to 0.9 V in one ck-high phase at ss_hot in
# 5 of 20 samples, so the modulus stack held a1 low a cycle too long and the stage divided by 4.
# A faster fall couples into a1 through nq2 while b1 evaluates: with nc2 0.7 um a1 sagged to 1.0 V
# at ss_cold, b1 stopped half way and q1 gave a runt in 4 of 20 samples (2 of 20 with 0.6 um).
# nc2 0.6 um, pq2 8.05 times it (the program's dominance ratio), pb2 1.3 um to precharge pq2's
# larger gate, and nf1 3.2 um so that b1 evaluates before the kick: every sample divides. The
# same nc2 as a floor moved the program to other widths (nf1 3.81 um, na2 0.475 um, ...) at which
# q1 stayed at 0.5 V in 2 of 20 samples at ss_hot, so the program's other widths are kept.
AFTER_PROGRAM = {"nc2": 0.6, "pq2": 4.83, "pb2": 1.3, "nf1": 3.2}
# tallest finger of the nfet and pfet rows (layout/core.py): a bare stack is one finger
FINGER_HEIGHT = {"n": 2.0, "p": 2.1}

# budgets
CURRENT_BUDGET = 0.9e-3
CURRENT_FREQUENCY = 2.5e9
WIDTH_BUDGET = 110.0
CLOCK_LOAD_BUDGET = 18e-15
OVERHEAD = 1.25
# the second solve trims widths that no constraint holds: it minimises the period plus this weight
# on the width sum (both against the first solve's), and must keep the period within PERIOD_HOLD
TRIM_WEIGHT = 1e-3
PERIOD_HOLD = 1e-4
# deadlines that are posynomials are condensed at the last solution; the sequence stops when the
# period moves less than this share, and fails after this many programs
SEQUENCE_TOLERANCE = 1e-6
SEQUENCE_STEPS = 40

# modulus timing: mode's edges plus a1's response to them at most 2 T - 0.15 T after the period's
# ck edge (a1's response never taken under 100 ps, the plan's t_a)
MODE_MARGIN = 0.15
DECISION_MIN = 100e-12
# share of the period that an edge of q23 or qk may take (twice its branch)
SLEW_SHARE = 1.0
# xm settled this share of a period before the qk rise that samples it
SETUP_MARGIN = 0.1
# mc's edge through the NAND and FFm's input to xm: a budget set here, not measured; the
# mc-window sweep rerun with FFm must show the 0.5 ns target
MC_BUDGET = 400e-12
# the specification's top frequency, where mode's budget must hold whatever the sizing period
TOP_FREQUENCY = 2.7e9
# activity of FFm's data nodes: one charge per prescaler cycle (8 input cycles, mc = 1), where the
# stage's own nodes charge once per 2
DATA_ACTIVITY = 1 / 8

# strong device, weak device of each ratioed node (the modulus stack counts as one)
RATIOED = {
    "dominance_nq1_over_pa1": (("nq1",), "pa1"),
    "dominance_stack_over_pa1": (("nq2", "nmode"), "pa1"),
    "dominance_na2_over_pa2": (("na2",), "pa2"),
    "dominance_pq1_over_nc1": (("pq1",), "nc1"),
    "dominance_pq2_over_nc2": (("pq2",), "nc2"),
}

# nodes between series devices; a net missing from the wire table takes the median of its kind
INNER_NODES = {"m1", "f1", "f2", "se", "sx1", "sx2", "fy", "fm", "ak", "div2a_n2", "div2a_n4"}
# nodes the stage's own supply charges once per two input cycles (m1 gives its charge to a held-low
# a1 each time q2 rises, and pa1 gives it back)
TOGGLING = ["a1", "m1", "b1", "f1", "q1", "qn1", "q23", "qk1", "qk", "a2", "b2", "f2", "q2"]
DATA_NODES = ["qbn", "e", "se", "sx1", "sx2", "xm", "ym", "fy", "mode", "fm"]


# ---- wiring


def node_wires(table, form=DRAWN):
    """Wire capacitance of every net the form's nodes take, and the nets the table does not hold:
    a mirrored stack's second half takes its twin's, others the median of the table's nets of
    their kind (inner series node or signal net)."""
    wanted = [net for node in list(nodes(form)) + list(DIV2A_NODES) + ["qa"] for net in wire_nets(form, node)]
    known = {net: table[net] for net in wanted if net in table}
    clock = {"ck": table["ck"]} if "ck" in table else {}
    estimated = {}
    for net in wanted:
        if net in known or net in estimated:
            continue
        twin = net[:-1] if net.endswith("b") and net[:-1] in INNER_OF else None
        if twin and twin in known:
            estimated[net] = known[twin]
            continue
        kind = [value for name, value in known.items() if (name in INNER_NODES) == (net in INNER_NODES)]
        if not kind:
            raise wire_table.WireError(f"no net of {net}'s kind in the wire table to estimate it from")
        estimated[net] = statistics.median(kind)
    return {**known, **estimated, **clock}, sorted(estimated)


def load_wires(path=WIRES, form=DRAWN):
    """{net: farads} of the committed wire table, with the estimated nets listed."""
    return node_wires(load_wire_table(path), form)


# ---- timing conditions


@dataclass(frozen=True)
class Condition:
    """A timing condition: lhs <= share * T + rhs (rhs a posynomial of delays, or none)."""
    lhs: object
    share: float
    rhs: object = None

    def slack(self, values, period):
        extra = self.rhs.value(values) if self.rhs is not None else 0.0
        return self.share * period + extra - self.lhs.value(values)

    def shortest(self, values):
        """The least period that meets it at these widths (a race with no share of the period:
        none, or every period)."""
        extra = self.rhs.value(values) if self.rhs is not None else 0.0
        if not self.share:
            return -math.inf if self.lhs.value(values) <= extra else math.inf
        return (self.lhs.value(values) - extra) / self.share


def period_paths(models, wires, timing):
    """{constraint: Condition} of the branches the stage has. A path from a clock edge carries the
    clock term once; where both sides start at the same edge, their common part is left out."""
    d = branch_delays(models, wires, timing.factors)
    clock = timing.clock
    paths = {}

    def total(branches):
        return sum((d[branch] for branch in branches[1:]), d[branches[0]])

    def add(name, branches, share, fixed=0.0, against=None, edge=True):
        if all(branch in d for branch in branches + (against or [])):
            lhs = total(branches)
            for extra in (clock if edge else 0.0, fixed):
                lhs = lhs + extra if extra else lhs
            paths[name] = Condition(lhs, share, total(against) if against else None)

    high, low = timing.high, timing.low
    # in a clock phase
    add("evaluate_q1_high", ["b1_fall", "q1_rise"], high)
    add("evaluate_q1_low", ["q1_fall"], high)
    add("evaluate_q2_high", ["b2_fall", "q2_rise"], high)
    add("evaluate_q2_low", ["q2_fall"], high)
    add("precharge_b1", ["b1_rise"], low)
    add("precharge_b2", ["b2_rise"], low)
    add("input_a1_high", ["a1_rise"], low)
    # the first (0, 1) state after a mode period: pa1 charges a1, m1 and nq2's channel
    add("input_a1_high_after_mode", ["a1_rise_after_mode"], low)
    add("input_a2_high", ["a2_rise"], low)
    # DIV2a and FFm are TSPC stages, clocked by q23 and qk: a slow clock edge leaves their clocked
    # pfets and nfets both on, so each edge (twice its branch, from a quarter supply to the rail)
    # ends inside the clock phase it starts, about a period. Half a period, as first set, reads the
    # drawn core's qk edge as a 1.56 GHz limit at ss_cold, where the core divides at 3.0 GHz.
    for clock_node in ("q23", "qk"):
        for edge in ("rise", "fall"):
            add(f"output_{clock_node}_{edge}", [f"{clock_node}_{edge}"] * 2, SLEW_SHARE)
    # DIV2a, clocked by q23 (q1 through two inverters): it evaluates while q23 is high and
    # precharges y while q23 is low, each about a period (q23's edges follow q1's)
    add("div2a_qa_fall_in_q23_high", STAGE_PATH + DIV2A_FALL[:2], 1.0, against=Q23_FALL, edge=False)
    add("div2a_qa_rise_in_q23_high", STAGE_PATH + DIV2A_RISE[:1], 1.0, against=Q23_FALL, edge=False)
    add("div2a_precharge_in_q23_low", Q23_FALL + ["div2a_y_rise"], 1.0, against=STAGE_PATH, edge=False)
    # in a whole period
    add("loop_q1_to_a1", ["b1_fall", "q1_rise", "a1_fall"], 1.0)
    add("loop_q1_low_to_a1", ["q1_fall", "a1_rise"], 1.0)
    add("loop_q2_to_a1", ["b2_fall", "q2_rise", "a1_fall_stack"], 1.0)
    add("loop_q2_low_to_a1", ["q2_fall", "a1_rise_plain"], 1.0)
    add("path_q1_high_to_a2", ["b1_fall", "q1_rise", "qn1_fall", "a2_rise"], 1.0)
    add("path_q1_low_to_a2", ["q1_fall", "qn1_rise", "a2_fall"], 1.0)

    # FFm, clocked by qk (q1 through two inverters): mode's edges after the period's ck edge, and
    # a1's response to them, inside the decision phase that ends 2 T after that edge, less the margin
    decision = 2 - MODE_MARGIN
    add("mode_rise_decision", MODE_RISE + ["a1_fall_stack"], decision)
    add("mode_fall_decision", MODE_FALL + ["a1_rise_after_mode"], decision)
    add("mode_rise_budget", MODE_RISE, decision, DECISION_MIN)
    add("mode_fall_budget", MODE_FALL, decision, DECISION_MIN)
    # mode settles while qk is high (ym precharges once qk falls)
    add("mode_rise_in_qk_high", MODE_RISE, 1.0, against=QK_FALL)
    add("mode_fall_in_qk_high", MODE_FALL, 1.0, against=QK_FALL)
    # xm rises only while qk is low, once qa has fallen (q23's rise through DIV2a) and qk has fallen
    # (one period after the edge), and is settled 0.1 T before the qk rise 2 T after the edge that
    # samples it; the two sides share ck to q1
    add("setup_xm_after_qa", ["qn1_fall", "q23_rise"] + DIV2A_FALL + ["xm_rise_qa"], 2 - SETUP_MARGIN,
        against=["qk1_fall", "qk_rise"], edge=False)
    add("setup_xm_after_qk", QK_FALL + ["xm_rise_qk"], 1 - SETUP_MARGIN, against=QK_RISE, edge=False)
    add("precharge_ym", QK_FALL + ["ym_rise"], 1 - SETUP_MARGIN, against=QK_RISE, edge=False)
    # hold: ym has fallen before qa's rise (DIV2a, after the sampling edge) pulls xm down
    add("hold_ym_before_qa", ["qk1_fall", "qk_rise", "ym_fall"], 0.0,
        against=["qn1_fall", "q23_rise"] + DIV2A_RISE + ["xm_fall_qa"], edge=False)
    return paths


def deadline_paths(models, wires, timing):
    """{constraint: (posynomial, seconds it must fit in)}: FFm's paths whose deadline is a time,
    not a share of the sizing period."""
    d = branch_delays(models, wires, timing.factors)
    paths = {}

    def add(name, branches, seconds, fixed=0.0, edge=True):
        if all(branch in d for branch in branches):
            total = sum((d[branch] for branch in branches[1:]), d[branches[0]])
            for extra in (timing.clock if edge else 0.0, fixed):
                total = total + extra if extra else total
            paths[name] = (total, seconds)

    # mode's edges at the specification's top frequency, whatever the sizing period
    top = (2 - MODE_MARGIN) / TOP_FREQUENCY
    add("mode_rise_at_2g7", MODE_RISE + ["a1_fall_stack"], top)
    add("mode_fall_at_2g7", MODE_FALL + ["a1_rise_after_mode"], top)
    add("mode_rise_budget_at_2g7", MODE_RISE, top, DECISION_MIN)
    add("mode_fall_budget_at_2g7", MODE_FALL, top, DECISION_MIN)
    # mc's edge through the NAND and FFm's input
    add("mc_rise_to_xm", ["e_fall", "xm_rise_e"], MC_BUDGET, edge=False)
    add("mc_fall_to_xm", ["e_rise", "xm_fall_e"], MC_BUDGET, edge=False)
    return paths


def seconds(models, wires, timing, values, branches, edge=True):
    d = branch_delays(models, wires, timing.factors)
    return (timing.clock if edge else 0.0) + sum(d[name].value(values) for name in branches)


def modulus_figures(models, wires, timing, values, period):
    """FFm's timing at given widths and period (seconds): mode's edges after the period's ck edge
    and a1's response to each against 2 T - 0.15 T, and xm's setup slack before the sampling qk rise."""
    if not models.has_ffm():
        return None
    at = lambda branches, edge=True: seconds(models, wires, timing, values, branches, edge)
    rise, fall = at(MODE_RISE), at(MODE_FALL)
    qk_rise = at(QK_RISE)
    qa_fall = at(STAGE_PATH + DIV2A_FALL)
    return {
        "ck_to_q1": at(CK_TO_Q1), "ck_to_qk": qk_rise, "ck_to_q23": at(STAGE_PATH),
        "mode_rise": rise, "mode_fall": fall,
        "a1_fall_stack": at(["a1_fall_stack"], False), "a1_rise_after_mode": at(["a1_rise_after_mode"], False),
        "budget": (2 - MODE_MARGIN) * period,
        "decision_slack_rise": (2 - MODE_MARGIN) * period - rise - max(at(["a1_fall_stack"], False), DECISION_MIN),
        "decision_slack_fall": (2 - MODE_MARGIN) * period - fall - max(at(["a1_rise_after_mode"], False), DECISION_MIN),
        "q23_to_qa_fall": at(DIV2A_FALL, False),
        "xm_rise_start": max(qa_fall, period + at(QK_FALL)),
        "setup_slack": 2 * period + qk_rise - max(qa_fall + at(["xm_rise_qa"], False),
                                                  period + at(QK_FALL) + at(["xm_rise_qk"], False)),
        "hold_slack": at(STAGE_PATH + DIV2A_RISE + ["xm_fall_qa"]) - at(QK_RISE + ["ym_fall"]),
    }


def supply_current(models, wires):
    """The stage's own current at the budget's corner: node charging in /2 (wires and DIV2a's
    gates on q23 included, nq2's channel with a1), FFm's data nodes once a prescaler cycle, and
    the ratioed fights."""
    fit = models.fit
    loads = node_loads(models, wires, "_tt")
    vdd, f = fit["vdd_tt"], CURRENT_FREQUENCY
    toggling = [loads[name] for name in TOGGLING if name in loads]
    data = [loads[name] for name in DATA_NODES if name in loads]
    charge = 0.5 * sum(toggling[1:], toggling[0])
    if models.form.a1 == "nq2":
        charge = charge + 0.5 * CHANNEL * models.gate("nq2", "_tt")
    if data:
        charge = charge + DATA_ACTIVITY * sum(data[1:], data[0])
    dynamic = vdd * f * charge

    # each ratioed node fights for half of the clock phase in which its weak device is on
    on = lambda name: fit[f"ion_{DEVICES[name][0]}_tt"] * variable(models.width_name(name))
    fights = 0.25 * (on("pa1") + on("nc1") + on("pa2") + on("nc2"))
    return OVERHEAD * (dynamic + fights)


def clock_current(models, wire=0.0):
    """Current that charging the stage's clocked gates, and ck's wire where given, draws through
    the buffer's last inverter at the budget's corner (ck swings every input cycle); it is the
    buffer's, not in the stage's budget."""
    load = clock_gates(models, "_tt")
    if wire:
        load = load + wire
    return OVERHEAD * models.fit["vdd_tt"] * CURRENT_FREQUENCY * load


def clock_gates(models, corner=""):
    return sum((models.gate(name, corner) for name in CLOCKED[1:]), models.gate(CLOCKED[0], corner))


def dominance(models):
    """Ratioed nodes: the strong side must hold its level at the skewed corners (sf, fs)."""
    fit = models.fit
    w = lambda name: variable(models.width_name(name))
    return {
        "dominance_nq1_over_pa1": (fit["k_pull_down_degraded"] * w("pa1"), w("nq1")),
        "dominance_stack_over_pa1": (fit["k_pull_down_stack"] * w("pa1") * (1 / w("nq2") + 1 / w("nmode")) / 2, 1),
        "dominance_na2_over_pa2": (fit["k_pull_down"] * w("pa2"), w("na2")),
        "dominance_pq1_over_nc1": (fit["k_pull_up"] * w("nc1"), w("pq1")),
        "dominance_pq2_over_nc2": (fit["k_pull_up"] * w("nc2"), w("pq2")),
    }


def period_at(models, wires, widths, timing):
    """The shortest period that the model allows at given widths, and the constraint that sets it."""
    values = values_of(models, widths)
    periods = {name: path.shortest(values) for name, path in period_paths(models, wires, timing).items()}
    longest = max(periods, key=periods.get)
    return periods[longest], longest


def values_of(models, widths):
    """The program's variables from device widths (a bare stack's from its first device)."""
    values = dict(widths)
    if models.alias:
        for stack, (devices, _end, _inner) in STACKS.items():
            if models.form.bare(devices[0]) and devices[0] in widths:
                values[stack] = widths[devices[0]]
    return values


@dataclass(frozen=True)
class Budgets:
    current: float = CURRENT_BUDGET
    width_sum: float = WIDTH_BUDGET
    clock_load: float = CLOCK_LOAD_BUDGET


def variables(form):
    """The program's width variables: one per device, one per bare stack."""
    names = []
    for name in DEVICES:
        stack = form.bare(name)
        key = stack or name
        if key not in names:
            names.append(key)
    return names


def kind_of(form, name):
    return DEVICES[STACKS[name][0][0] if name in STACKS and form.bare(STACKS[name][0][0]) else name][0]


def sum_widths(form):
    """Sum of the drawn widths: a stack's width once per device."""
    terms = []
    for name in DEVICES:
        stack = form.bare(name)
        terms.append(variable(stack or name))
    return sum(terms[1:], terms[0])


def build(models, wires, timing, point, budgets=Budgets(), objective=None):
    """The program condensed at point: minimise the clock period at the slow corners (or the
    objective given). Without a point, the delays on a condition's right side are left out (a
    stricter program that needs no point; a race with nothing else on its side is left out)."""
    form = models.form
    period = variable("period")
    program = Program(period if objective is None else objective)
    for name, path in period_paths(models, wires, timing).items():
        room = path.share * period if path.share else None
        if path.rhs is not None and point is not None:
            room = path.rhs if room is None else room + path.rhs
            room = condense(room, point)
        if room is not None:
            program.add(name, path.lhs, room)
    for name, (path, seconds_) in deadline_paths(models, wires, timing).items():
        program.add(name, path, seconds_)
    program.add("current", supply_current(models, wires), budgets.current)
    program.add("area", sum_widths(form), budgets.width_sum)
    program.add("clock_load", clock_gates(models), budgets.clock_load)
    for name, (smaller, larger) in dominance(models).items():
        program.add(name, smaller, larger)
    for name in variables(form):
        kind = kind_of(form, name)
        halves = form.halves(STACKS[name][0][0]) if name in STACKS else 1
        top = halves * FINGER_HEIGHT[kind] if name in STACKS else MAX_WIDTH
        program.add(f"minimum_{name}", max(halves * MIN_WIDTH, FLOORS.get(name, 0.0)), variable(name))
        program.add(f"maximum_{name}", variable(name), min(top, CEILINGS.get(name, top)))
    return program


def keep_dominance(fit, widths, form):
    """Grid widths with every ratioed node's bound kept: where rounding broke one, the weak device
    one grid step narrower (at most a few steps)."""
    widths = dict(widths)
    models = Models(fit, form=form)
    for name, (smaller, larger) in dominance(models).items():
        weak = RATIOED[name][1]
        for _step in range(4):
            if posynomial(smaller).value(widths) <= posynomial(larger).value(widths) * (1 + 1e-12):
                break
            widths[weak] = round(widths[weak] - GRID, 3)
        else:
            raise GPError(f"{name} does not hold on the grid")
    return widths


def on_grid(width, halves=1):
    """A width on the kit's 5 nm grid (each half of a mirrored stack on it)."""
    half = max(MIN_WIDTH, round(round(width / halves / GRID) * GRID, 3))
    return round(half * halves, 3)


def sequence(models, wires, timing, point, budgets, objective=None):
    """Solve the condensed programs until the objective settles; the last solution and their count."""
    previous = None
    for step in range(1, SEQUENCE_STEPS + 1):
        solution = build(models, wires, timing, point if step > 1 or objective else None, budgets,
                         objective).solve(start=point)
        point = solution.values
        if previous is not None and abs(solution.objective / previous - 1) < SEQUENCE_TOLERANCE:
            return solution, step
        previous = solution.objective
    raise GPError(f"the condensed programs did not settle in {SEQUENCE_STEPS} steps")


def device_widths(form, values):
    """{device: width in um} from the program's variables."""
    return {name: values[form.bare(name) or name] for name in DEVICES}


def size(fit, timing, wires, budgets=Budgets(), form=DRAWN):
    """Solve the program; widths on the kit's grid and the figures at the optimum."""
    check_fit(fit)
    if form.a1 != "nq2":
        raise FormError("the program sizes the drawn modulus stack, nq2 on a1")
    models = Models(fit, form=form, alias=True)
    start = dict.fromkeys(variables(form), 1.0)
    start["period"] = 500e-12
    solution, steps = sequence(models, wires, timing, start, budgets)
    # widths that no constraint holds are left anywhere by the first solve: the least width sum
    # that keeps its period sets them
    first = solution.values
    objective = variable("period") / first["period"] + TRIM_WEIGHT * sum_widths(form) / sum_widths(form).value(first)
    trimmed, trim_steps = sequence(models, wires, timing, first, budgets, objective)
    values = trimmed.values
    if values["period"] > first["period"] * (1 + PERIOD_HOLD):
        raise GPError(f"trimming the widths lengthened the period from {first['period']:.4g} "
                      f"to {values['period']:.4g} s")
    continuous = device_widths(form, values)
    widths = {name: on_grid(width, form.halves(name)) for name, width in continuous.items()}
    widths.update(AFTER_PROGRAM)
    widths = keep_dominance(fit, widths, form)
    plain = Models(fit, form=form)
    delays = {name: d.value(continuous) for name, d in branch_delays(plain, wires, timing.factors).items()}
    paths = period_paths(plain, wires, timing)
    exact_period = max(path.shortest(continuous) for path in paths.values())
    grid_period, grid_binding = period_at(plain, wires, widths, timing)
    return {"solution": solution, "trimmed": trimmed, "values": values, "continuous": continuous,
            "widths": widths, "delays": delays, "steps": steps + trim_steps, "form": form,
            "exact_period": exact_period,
            "slack": {name: path.slack(continuous, values["period"]) for name, path in paths.items()},
            "current": supply_current(plain, wires).value(continuous),
            "clock_load": clock_gates(plain).value(continuous),
            "clock_wire": wires.get("ck", 0.0),
            "width_sum": sum_widths(form).value(values),
            "modulus": modulus_figures(plain, wires, timing, continuous, values["period"]),
            "grid_period": grid_period, "grid_binding": grid_binding,
            "grid_current": supply_current(plain, wires).value(widths),
            "grid_clock_load": clock_gates(plain).value(widths),
            "grid_modulus": modulus_figures(plain, wires, timing, widths, grid_period),
            "timing": timing.name, "budgets": budgets}


def refit_timing(stage_fit_path=STAGE_FIT, fit_path=FIT):
    timing, _document = stage_fit.load(stage_fit_path, fit_path)
    return timing


def grid_widths(path=FIT, stage_fit_path=STAGE_FIT, wires_path=WIRES, form=DRAWN):
    """Widths in um on the 5 nm grid, as the netlist must carry them (a mirrored stack's total)."""
    wires, _estimated = load_wires(wires_path, form)
    return size(load_fit(path), refit_timing(stage_fit_path, path), wires, form=form)["widths"]


# ---- the netlist


def number(value):
    return f"{round(value, 4):g}"


def instances(widths, form=DRAWN):
    """{instance: (drain, gate, source, body, model, w, ad, as, pd, ps)} of dobet_div23 at the
    widths: an end contact w x 0.29, a bare side 0.39 x w / 2, a mirrored stack's shared rail
    contact 0.29 x w / 2 each half."""
    out = {}
    for name, (drain, gate, source) in NETS.items():
        kind = DEVICES[name][0]
        stack = form.bare(name)
        halves = form.halves(name)
        inner = STACKS[stack][2] if stack else ()
        w = round(widths[name] / halves, 3)

        def junction(net):
            if net in inner:
                return 0.39 * w / 2, 0.39
            if halves == 2 and net in ("vdd", "vss"):
                return 0.29 * w / 2, 0.29
            return 0.29 * w, 2 * (w + 0.29)

        body = "vdd" if kind == "p" else "vss"
        model = f"sky130_fd_pr__{kind}fet_01v8"
        for half in range(halves):
            rename = (lambda net: net + "b" if net in inner else net) if half else (lambda net: net)
            (ad, pd), (as_, ps) = junction(drain), junction(source)
            out["x" + name + ("b" if half else "")] = (rename(drain), gate, rename(source), body, model, w,
                                                       ad, as_, pd, ps)
    return out


def netlist_lines(widths, form=DRAWN):
    return [f"{instance} {d} {g} {s} {b} {model} w={number(w)} l=0.15 ad={number(ad)} as={number(as_)} "
            f"pd={number(pd)} ps={number(ps)}"
            for instance, (d, g, s, b, model, w, ad, as_, pd, ps) in instances(widths, form).items()]


# ---- output


def summary(result):
    """The result as plain numbers, for --json."""
    solution = result["solution"]
    return {
        "form": result["form"].entry(),
        "widths_um": result["widths"],
        "continuous_widths_um": result["continuous"],
        "period_s": solution.values["period"],
        "exact_period_s": result["exact_period"],
        "delays_s": result["delays"],
        "current_a": result["current"],
        "clock_load_f": result["clock_load"],
        "clock_wire_f": result["clock_wire"],
        "width_sum_um": result["width_sum"],
        "grid_period_s": result["grid_period"],
        "grid_binding": result["grid_binding"],
        "grid_current_a": result["grid_current"],
        "modulus_s": result["grid_modulus"],
        "active": {name: solution.multipliers[name] for name in solution.active},
        "netlist": netlist_lines(result["widths"], result["form"]),
    }


def report(result, drawn=None):
    """Lines of one sizing; beside the drawn widths where given."""
    solution = result["solution"]
    budgets = result["budgets"]
    form = result["form"]
    lines = [f"size_div23: form: {form.describe()}",
             f"size_div23: converged in {result['steps']} condensed programs ({result['timing']} timing)",
             "size_div23: widths (um, on the 5 nm grid; a mirrored stack's total)"
             + (f"; {NETLIST.relative_to(NETLIST.parents[1])} now, change" if drawn else "")]
    for name, width in result["widths"].items():
        beside = ""
        if drawn:
            beside = f"  {drawn[name]:6.3f} {width - drawn[name]:+7.3f}" if name in drawn else "     new       "
        stack = form.bare(name)
        note = f" [stack {stack}{', mirrored' if stack in form.mirrored else ''}]" if stack else ""
        lines.append(f"  {name:6s} {width:6.3f}{beside}   {DEVICES[name][1]}{note}")
    lines.append("size_div23: branch delays at the slow corners (ps)")
    lines += [f"  {name:18s} {delay * 1e12:6.1f}   {BRANCH_KINDS[name]}" for name, delay in result["delays"].items()]
    lines.append("size_div23: active constraints")
    lines += [f"  {name:26s} multiplier {solution.multipliers[name]:.3g}" for name in solution.active]
    clock = result["clock_load"]
    lines.append(f"size_div23: current at {CURRENT_FREQUENCY / 1e9:g} GHz, typical = {result['current'] * 1e3:.3f} mA "
                 f"(budget {budgets.current * 1e3:.2f} mA; {result['grid_current'] * 1e3:.3f} mA on the grid)")
    lines.append(f"size_div23: clock load = {clock * 1e15:.2f} fF of gates (budget {budgets.clock_load * 1e15:.1f} fF)"
                 f" + {result['clock_wire'] * 1e15:.2f} fF of ck's wire = {(clock + result['clock_wire']) * 1e15:.2f} fF "
                 f"on the buffer's last inverter")
    lines.append(f"size_div23: width sum = {result['width_sum']:.2f} um (budget {budgets.width_sum:.1f} um)")
    period = solution.values["period"]
    lines.append(f"size_div23: predicted period = {period * 1e12:.1f} ps, fmax = {1e-9 / period:.3f} GHz "
                 f"(slow corners); on the grid {1e-9 / result['grid_period']:.3f} GHz ({result['grid_binding']})")
    modulus = result["grid_modulus"]
    if modulus:
        lines += modulus_lines("on the grid at its fmax", modulus)
    return lines


def modulus_lines(label, m):
    ps = lambda seconds: f"{seconds * 1e12:.0f} ps"
    return [f"  FFm {label}: ck to q1 {ps(m['ck_to_q1'])}, to qk {ps(m['ck_to_qk'])}, to q23 {ps(m['ck_to_q23'])}; "
            f"mode rises {ps(m['mode_rise'])} and falls {ps(m['mode_fall'])} after the period's ck edge "
            f"(a1 then falls in {ps(m['a1_fall_stack'])}, rises in {ps(m['a1_rise_after_mode'])}), "
            f"2 T - 0.15 T = {ps(m['budget'])}: slack {ps(m['decision_slack_rise'])} on the rise, "
            f"{ps(m['decision_slack_fall'])} on the fall",
            f"  FFm {label}: q23 to qa's fall {ps(m['q23_to_qa_fall'])}; xm rises from {ps(m['xm_rise_start'])}, "
            f"setup slack {ps(m['setup_slack'])} before the sampling qk rise; hold slack {ps(m['hold_slack'])}"]


# the probe on the current extraction (ss_cold, 2.7 GHz, mc = 1, presc bench), at half supply
MEASURED_SS_COLD = {"ck to q1": (100e-12, 130e-12), "q1 to qk": (150e-12, 150e-12), "qk to ym": (160e-12, 200e-12),
                    "ym to mode": (110e-12, 140e-12), "mode rise": (490e-12, 490e-12), "mode fall": (380e-12, 380e-12)}


def probe_figures(models, wires, timing, values):
    """The program's figures for what the probe measured."""
    at = lambda branches, edge=True: seconds(models, wires, timing, values, branches, edge)
    return {"ck to q1": at(CK_TO_Q1), "q1 to qk": at(["qk1_fall", "qk_rise"], False),
            "qk to ym": at(["ym_fall"], False), "ym to mode": at(["mode_rise"], False),
            "mode rise": at(MODE_RISE), "mode fall": at(MODE_FALL)}


def corner_figures(corner_fits, shares, timing, wires, widths, form=DRAWN):
    """At each sizing corner with its own device tables and clock share: the model bench's
    transitions, fmax and its constraint, the three least slacks, and FFm's timing at that fmax
    and at 2.7 GHz."""
    out = {}
    for corner, fit in corner_fits.items():
        models = Models(fit, form=form)
        own = Timing(timing.factors, timing.clock, shares[corner], 1 - shares[corner], f"refit at {corner}")
        period, binding = period_at(models, wires, widths, own)
        paths = period_paths(models, wires, own)
        order = sorted(paths, key=lambda name: -paths[name].shortest(widths))
        deadlines = {name: limit - path.value(widths)
                     for name, (path, limit) in deadline_paths(models, wires, own).items()}
        out[corner] = {
            "transitions_s": stage_fit.transitions(models, wires, widths, own),
            "stage_delay_s": stage_fit.stage_delay(models, wires, widths, own),
            "period_s": period, "binding": binding,
            "next_limits": {name: paths[name].shortest(widths) for name in order[:4]},
            "deadline_slack_s": deadlines,
            "modulus_at_fmax_s": modulus_figures(models, wires, own, widths, period),
            "modulus_at_2g7_s": modulus_figures(models, wires, own, widths, 1 / TOP_FREQUENCY),
            "probe_s": probe_figures(models, wires, own, widths),
        }
    return out


def corner_lines(figures):
    lines = []
    ps = lambda seconds: f"{seconds * 1e12:.0f}"
    for corner, figure in figures.items():
        period = figure["period_s"]
        lines.append(f"size_div23: {corner}, 1.62 V, own device tables and clock share, grid widths: "
                     f"fmax {1e-9 / period:.3f} GHz ({figure['binding']}); ck to q23 {ps(figure['stage_delay_s'])} ps")
        limits = figure["next_limits"].items()
        lines.append("  limits (GHz): " + ", ".join(f"{name} {1e-9 / t:.3f}" for name, t in limits))
        lines.append("  transitions (ps, clock edge at half supply to a quarter supply from the rail): " +
                     ", ".join(f"{name} {ps(t)}" for name, t in figure["transitions_s"].items()))
        for label, key in (("at its fmax", "modulus_at_fmax_s"), ("at 2.7 GHz", "modulus_at_2g7_s")):
            if figure[key]:
                lines += modulus_lines(label, figure[key])
        probe = figure["probe_s"].items()
        lines.append("  the probe's figures (ps): " + ", ".join(f"{name} {ps(t)}" for name, t in probe))
        slack = figure["deadline_slack_s"]
        if slack:
            name = min(slack, key=slack.get)
            lines.append(f"  fixed deadlines: least slack {ps(slack[name])} ps ({name})")
    return lines


def parse_form(mirrored):
    return Form("nq2", frozenset(mirrored or ()))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Size the 2/3 stage and its modulus flip-flop by geometric "
                                     "programming, with the refitted delays and the drawn wiring.")
    parser.add_argument("--fit", default=str(FIT), help="fit file from gp.characterise")
    parser.add_argument("--stage-fit", default=str(STAGE_FIT), help="refit of the delay model from gp.stage_fit")
    parser.add_argument("--wires", default=str(WIRES), help="wire table from gp.wires")
    parser.add_argument("--mirrored", nargs="*", default=sorted(DRAWN.mirrored), metavar="STACK",
                        help=f"bare stacks drawn as two mirrored halves ({', '.join(STACKS)}; "
                        f"default the drawn ones, {', '.join(sorted(DRAWN.mirrored))})")
    parser.add_argument("--netlist", action="store_true", help="print dobet_div23's device lines at the grid widths")
    parser.add_argument("--clock-load", type=float, default=CLOCK_LOAD_BUDGET * 1e15, metavar="FF",
                        help="budget of the stage's clocked gates on ck (fF)")
    parser.add_argument("--current", type=float, default=CURRENT_BUDGET * 1e3, metavar="MA",
                        help="budget of the stage's current at 2.5 GHz, typical (mA)")
    parser.add_argument("--div2", default=str(stage_model.DIV2_NETLIST),
                        help="dobet_div2's netlist (its widths are fixed here)")
    parser.add_argument("--json", action="store_true", help="print the result as JSON only")
    args = parser.parse_args(argv)
    try:
        div2 = set_div2(args.div2)
        form = parse_form(args.mirrored)
        fit = load_fit(args.fit)
        wires, estimated = load_wires(args.wires, form)
        timing, document = stage_fit.load(args.stage_fit, args.fit)
        budgets = Budgets(current=args.current * 1e-3, clock_load=args.clock_load * 1e-15)
        result = size(fit, timing, wires, budgets, form=form)
        newest = stage_fit.newest_core(document)
        shares = {corner: newest["corners"][corner]["high_share"] for corner in stage_fit.SIZING_CORNERS}
        corners = corner_figures(stage_fit.corner_fits(args.fit), shares, timing, wires, result["widths"], form)
    except (FitError, FormError, GPError, stage_fit.StageFitError, wire_table.WireError) as error:
        print(f"size_div23: error: {error}", file=sys.stderr)
        return 1
    if args.json:
        document = summary(result)
        document["estimated_wires"] = estimated
        document["corners"] = corners
        print(json.dumps(document, indent=1))
        return 0
    print(f"size_div23: fit {args.fit}; delays refitted in {args.stage_fit} (a factor per branch kind, "
          f"{timing.clock * 1e12:.1f} ps clock term, clock high {timing.high:.3f} and low {timing.low:.3f} "
          f"of the period); wiring from {args.wires}")
    print(f"size_div23: dobet_div2 from {args.div2}: " + ", ".join(f"{name} {w:g}" for name, (_k, w) in div2.items()))
    if estimated:
        print(f"size_div23: nets not in the wire table, estimated: {', '.join(estimated)}")
    try:
        drawn = stage_fit.netlist_widths(NETLIST)
    except stage_fit.StageFitError as error:
        print(f"size_div23: no widths beside the program's: {error}")
        drawn = None
    for line in report(result, drawn) + corner_lines(corners):
        print(line)
    if args.netlist:
        print("size_div23: dobet_div23's devices at the grid widths")
        for line in netlist_lines(result["widths"], form):
            print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
