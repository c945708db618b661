"""Block benches of the model"""

import math
import re
import subprocess
from pathlib import Path

import numpy as np

from dobet import measure
from model.dobet import LOOP_SETTLE, SETTLE_SHARE

ROOT = Path(__file__).resolve().parent.parent

# transient points: two frequencies inside the band the delays are used in
DELAY_FREQUENCIES = (1.0e9, 2.7e9)
# the hold run's frequency: the fmin search's floor (dobet/fmin.py), where the held phases are long
# enough that a node's drift need not be carried far beyond what the run shows
HOLD_FREQUENCY = 5.0e7
# fp periods recorded after the settling window
PERIODS = 6
# input periods in an fp period with mc = 1
DUE_CYCLES = 9
# longest transient step: 0.04 / fin outgrows the clock's edges at low frequency
MAX_STEP_S = 20e-12
# second supply: 1.80 V beside a corner at an end of the range, 1.62 V beside typical
NOMINAL_VDD = 1.80
LOW_VDD = 1.62
AC_POINTS_PER_DECADE = 40
AC_START, AC_STOP = 1.0e3, 3.0e10

# probed nets, by their schematic names (model.bench renames them for a flat extraction)
PROBES = {
    "src": "v(src)",
    "ck": "v(xdut.ck)",
    "q1": "v(xdut.xpresc.xdiv23.q1)",
    "b1": "v(xdut.xpresc.xdiv23.b1)",
    "a1": "v(xdut.xpresc.xdiv23.a1)",
    "q2": "v(xdut.xpresc.xdiv23.q2)",
    "b2": "v(xdut.xpresc.xdiv23.b2)",
    "a2": "v(xdut.xpresc.xdiv23.a2)",
    "mode": "v(xdut.xpresc.xdiv23.mode)",
    "xm": "v(xdut.xpresc.xdiv23.xm)",
    "qk": "v(xdut.xpresc.xdiv23.qk)",
    "q23": "v(xdut.xpresc.q23)",
    "qa": "v(xdut.xpresc.qa)",
    "fp": "v(fp)",
    "ym": "v(xdut.xpresc.xdiv23.ym)",
    "div2a_x": "v(xdut.xpresc.xdiv2a.x)",
    "div2a_y": "v(xdut.xpresc.xdiv2a.y)",
    "qan": "v(xdut.xpresc.qan)",
    "div2b_x": "v(xdut.xpresc.xdiv2b.x)",
    "div2b_y": "v(xdut.xpresc.xdiv2b.y)",
    "fpn": "v(xdut.xpresc.fpn)",
}

# Dynamic E-TSPC transitions that must finish inside a clock phase:
# (node, direction, clock edge they start from, level as a share of vdd, phase)
# phase "high" lasts the clock's high share of a period, "low" the rest, "period" a whole one.
PHASE_TRANSITIONS = (
    ("b1", "fall", "rise", 0.25, "high"),   # evaluation of the precharged node
    ("q1", "rise", "rise", 0.75, "high"),   # output stage pulled up by pq1
    ("q1", "fall", "rise", 0.25, "high"),   # output stage pulled down by nc1 against nothing
    ("b1", "rise", "fall", 0.75, "low"),    # precharge
    ("a1", "rise", "fall", 0.75, "low"),    # input stage through pa1
    ("a1", "fall", "rise", 0.25, "period"),  # q1 or q2.mode pull a1 down before the next rise
    ("b2", "fall", "rise", 0.25, "high"),
    ("q2", "rise", "rise", 0.75, "high"),
    ("q2", "fall", "rise", 0.25, "high"),
    ("b2", "rise", "fall", 0.75, "low"),
    ("a2", "rise", "fall", 0.75, "low"),
    ("a2", "fall", "rise", 0.25, "period"),
)

# a drift smaller than this across a window is the solver's noise, not leakage
DRIFT_FLOOR_V = 0.5e-3
# dynamic nodes whose hold is judged, each with the clock whose phases it is held through: the 2/3
# stage's on ck (half an input period), FFm's on qk and DIV2a's on q23 (one or two), DIV2b's on qa
# (two or three); qan and fpn are the /2 stages' stored states
HELD_NODES = (("q1", "ck"), ("b1", "ck"), ("a1", "ck"), ("q2", "ck"), ("b2", "ck"), ("a2", "ck"),
              ("xm", "qk"), ("ym", "qk"), ("mode", "qk"),
              ("div2a_x", "q23"), ("div2a_y", "q23"), ("qan", "q23"),
              ("div2b_x", "qa"), ("div2b_y", "qa"), ("fpn", "qa"))
# a held node loses its level once it has drifted this share of the supply from its rail. Set from
# the extracted core at ff_hot, where DIV2b's x, held through qa's three-period phase with mc = 1,
# binds: at a quarter the model read 61.1 MHz against the transistors' 47.5 to 50 MHz, at 30 %
# 51.0 MHz (doc/failures.md, "The model's fmin")
HOLD_SHARE = 0.3
# samples beyond a rail by more than this share of the supply are coupling, not leakage
RAIL_MARGIN = 0.01


class CharacteriseError(Exception):
    """A block bench failed or its waveform can't be read."""


def second_vdd(vdd):
    """The supply that the model is fitted at beside the corner's own."""
    return LOW_VDD if abs(vdd - NOMINAL_VDD) < 1e-6 else NOMINAL_VDD


def run_plan(vdd):
    """(name, fin, vdd, tstep, tstop) of each transient, in the order they run."""
    plan = []
    for supply in (vdd, second_vdd(vdd)):
        for fin in DELAY_FREQUENCIES:
            plan.append((f"tran_{fin / 1e9:g}g_{supply:.2f}v", fin, supply))
    plan.append((f"hold_{HOLD_FREQUENCY / 1e9:g}g_{vdd:.2f}v", HOLD_FREQUENCY, vdd))
    runs = []
    for name, fin, supply in plan:
        settle = max(20e-9, 40 / fin)
        runs.append((name, fin, supply, 0.02 / fin, settle + PERIODS * DUE_CYCLES / fin, settle))
    return runs


def circuit(title, header, netlist, vdd, include_retime, source):
    """Lines of the driven core, as in the presc bench, with the VCO source given."""
    lines = [title, f".include {header}", f".include {netlist}"]
    if include_retime:
        lines.append(f".include {ROOT / 'spice' / 'dobet_retime.spice'}")
    return lines + [
        f".param vrun={vdd} fin={DELAY_FREQUENCIES[0]} vin_pp=0.4",
        "vdd vdd 0 {vrun}",
        "* VCO through its 50 ohm source impedance",
        source,
        "rsrc src in 50",
        "* mc = 1 from a kit buffer: both moduli in every fp period",
        "vmc mcl 0 {vrun}",
        "xbufmc mcl 0 0 vdd vdd mcb sky130_fd_sc_hd__buf_2",
        "cw_mcb mcb 0 5f",
        "xdut in mcb fp vdd 0 dobet_core",
        "* fp load: retiming flip-flop and the counters' clock buffer",
        "xretime mcb fp rq vdd 0 dobet_retime",
        "xclk fp 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4",
        "cw_clk clk 0 20f",
        "cw_rq rq 0 2f",
    ]


def deck(header, netlist, vdd, include_retime=True):
    """The block benches as one ngspice deck; vdd is the corner's supply.

    It drives dobet_core from the 50 ohm VCO port, as the presc bench does: an AC run of the buffer
    (the clock's gain and DC level), transients with mc = 1 (both moduli in every fp period) at two
    frequencies and two supplies for the stage delays, phase times and FFm's delays, and one slow
    transient for the hold time. model.dobet turns the figures into delays and limits."""
    probes = " ".join(PROBES.values())
    # AC 1 on the source for the gain run
    lines = circuit("* model block benches: dobet_core from the 50 ohm VCO port", header, netlist, vdd, include_retime,
                    "vsrc src 0 dc 0 ac 1 sin(0 {vin_pp/2} {fin})")
    lines += [
        f".save {probes}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for supply in (vdd, second_vdd(vdd)):
        lines += [
            f"alterparam vrun={supply}",
            "reset",
            "op",
            f"print v(xdut.ck)",
            f"ac dec {AC_POINTS_PER_DECADE} {AC_START:g} {AC_STOP:g}",
            "let gain = abs(v(xdut.ck))",
            f"wrdata ac_{supply:.2f}v.dat gain",
            "destroy all",
        ]
    for name, fin, supply, tstep, tstop, _settle in run_plan(vdd):
        lines += [
            f"alterparam vrun={supply}",
            f"alterparam fin={fin:.6g}",
            "reset",
            f"tran {tstep:.4g} {tstop:.4g} 0 {min(2 * tstep, MAX_STEP_S):.4g}",
            f"wrdata {name}.dat {probes}",
            "destroy all",
        ]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


# The mode stack bench: mode rises before the decision in every working run, so a1 is never high
# when the stack turns on there. This transient starts the core inside a /3 decision phase
# instead: the operating point is solved with the nodes below held (.ic, released at t = 0), the
# clock low through the buffer (INV1's nfet gate held high; it decays through Rf over tens of ns),
# q1 low, q2 and mode high, and a1 at its precharged level, so a1 falls through nmode and nq2
# against pa1 from t = 0.
STACK_START = {"xbuf.gn": 1.0, "xpresc.xdiv23.a1": 1.0, "xpresc.xdiv23.q1": 0.0, "xpresc.xdiv23.b1": 1.0,
               "xpresc.xdiv23.q2": 1.0, "xpresc.xdiv23.b2": 1.0, "xpresc.xdiv23.mode": 1.0,
               "xpresc.xdiv23.ym": 1.0}
STACK_PROBES = ("ck", "a1", "q1", "q2", "mode")
STACK_STOP_S = 1e-9
STACK_STEP_S = 1e-12


def stack_deck(header, netlist, vdd, include_retime=True):
    """The mode stack bench at vdd and the second supply, one deck: the 2/3 stage starts inside its
    decision phase, for a1's fall through the mode stack (t_a)."""
    probes = " ".join(PROBES[name] for name in STACK_PROBES)
    lines = circuit("* model block bench: a1's fall through the mode stack from its precharged level", header, netlist,
                    vdd, include_retime, "vsrc src 0 dc 0")
    lines.append(".ic " + " ".join(f"v(xdut.{net})={{{share}*vrun}}" for net, share in STACK_START.items()))
    lines += [f".save {probes}", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for supply in (vdd, second_vdd(vdd)):
        lines += [
            f"alterparam vrun={supply}",
            "reset",
            f"tran {STACK_STEP_S:.4g} {STACK_STOP_S:.4g} 0 {2 * STACK_STEP_S:.4g}",
            f"wrdata stack_{supply:.2f}v.dat {probes}",
            "destroy all",
        ]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def run(folder, text, name="blocks"):
    """Simulate the deck in folder as name.sp; the log and the data files stay there."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    log = (folder / f"{name}.log").read_text(errors="replace")
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|error:)|Timestep too small|simulation\(s\) aborted", log):
        raise CharacteriseError(f"the block benches failed; see {folder / f'{name}.log'}")
    return log


# ---- reading the runs


def crossings(time, signal, level, direction, hysteresis=0.05):
    """Times at which signal crosses level in the given direction ('rise' or 'fall')."""
    if direction == "rise":
        return np.array(measure.rising_edges(time, signal, level, hysteresis))
    return np.array(measure.rising_edges(time, -signal, -level, hysteresis))


def latest(edges, events):
    """(events, the latest edge at or before each) for the events that have one."""
    edges, events = np.sort(edges), np.asarray(events)
    index = np.searchsorted(edges, events, side="right") - 1
    keep = index >= 0
    return events[keep], edges[index[keep]]


def lags(events, starts):
    """For each event, the time since the latest start at or before it."""
    events, starts = latest(starts, events)
    return events - starts


def enough(values, what):
    """values, where there are three or more to measure."""
    if len(values) < 3:
        raise CharacteriseError(f"{what}: fewer than three events to measure")
    return values


def median_of(values, what):
    return float(np.median(enough(values, what)))


def median_lag(events, starts, what):
    return median_of(lags(events, starts), what)


def slowest_lag(events, starts, what):
    return float(np.max(enough(lags(events, starts), what)))


def read_tran(path, settle, vdd):
    """The probed waveforms of one transient, from the end of its settling window."""
    try:
        data = measure.read_wave(path, least_columns=len(PROBES) + 1)
    except measure.MeasureError as error:
        raise CharacteriseError(str(error)) from error
    if data.shape[0] != len(PROBES) + 1:
        raise CharacteriseError(f"{path}: {data.shape[0] - 1} waveforms, {len(PROBES)} expected")
    keep = data[0] >= settle
    if keep.sum() < 100:
        raise CharacteriseError(f"{path}: the run ends inside its settling window")
    waves = {name: data[index + 1][keep] for index, name in enumerate(PROBES)}
    return data[0][keep], waves


def clock_edges(time, waves, vdd):
    rise = crossings(time, waves["ck"], vdd / 2, "rise")
    fall = crossings(time, waves["ck"], vdd / 2, "fall")
    if len(rise) < 10 or len(fall) < 10:
        raise CharacteriseError("the clock at the 2/3 stage's input does not switch")
    return rise, fall


def high_share(rise, fall, period):
    """The clock's high time as a share of the input period."""
    return median_lag(fall, rise, "clock high time") / period


def phase_times(time, waves, vdd, settle=None):
    """Seconds that each listed E-TSPC transition takes from its clock edge (the median); with
    settle, to that share of the supply from the rail instead of the table's level."""
    rise, fall = clock_edges(time, waves, vdd)
    edges = {"rise": rise, "fall": fall}
    out = {}
    for node, direction, clock, level, phase in PHASE_TRANSITIONS:
        if settle is not None:
            level = settle if level < 0.5 else 1 - settle
        events = crossings(time, waves[node], level * vdd, direction)
        if (node, direction) == ("a1", "rise") and settle is None:
            # the first precharge after a mode period also charges m1, which the /3 decision
            # emptied, and nq2's channel: one rise in a prescaler cycle, hidden by the median
            out["a1_rise_slowest"] = (slowest_lag(events, edges[clock], "a1 rise"), phase)
        out[f"{node}_{direction}"] = (median_lag(events, edges[clock], f"{node} {direction}"), phase)
    return out


def stage_delays(time, waves, vdd, fin):
    """Delays of the buffer, the 2/3 stage in /2 and /3 periods, and the two /2 stages (seconds)."""
    period = 1 / fin
    rise, _fall = clock_edges(time, waves, vdd)
    # the buffer inverts three times: the clock rises after the VCO sine falls through zero
    source_fall = crossings(time, waves["src"], 0.0, "fall", hysteresis=0.02)
    buffer = median_lag(rise, source_fall, "buffer delay")
    q23_rise = crossings(time, waves["q23"], vdd / 2, "rise")
    if len(q23_rise) < 6:
        raise CharacteriseError("q23 does not switch")
    # the 2/3 stage's period ends with each q23 rise: 2 or 3 input periods long
    spans = np.diff(q23_rise) / period
    div2, div3 = [], []
    for index in range(1, len(q23_rise)):
        delay = lags([q23_rise[index]], rise)
        if not len(delay):
            continue
        (div3 if spans[index - 1] > 2.5 else div2).append(delay[0])
    if len(div2) < 3 or len(div3) < 2:
        raise CharacteriseError("the 2/3 stage does not give both its moduli with mc = 1")
    qa_edges = np.sort(np.concatenate([crossings(time, waves["qa"], vdd / 2, d) for d in ("rise", "fall")]))
    fp_edges = np.sort(np.concatenate([crossings(time, waves["fp"], vdd / 2, d) for d in ("rise", "fall")]))
    qa_rise = crossings(time, waves["qa"], vdd / 2, "rise")
    return {
        "buffer": buffer,
        "div23_by2": float(np.median(div2)),
        "div23_by3": float(np.median(div3)),
        "div2a": median_lag(qa_edges, q23_rise, "first /2 stage"),
        "div2b": median_lag(fp_edges, qa_rise, "second /2 stage"),
    }


def check_division(time, waves, vdd, fin):
    """Every fp period holds DUE_CYCLES input periods, or the figures are not the divider's."""
    fp_rise = crossings(time, waves["fp"], vdd / 2, "rise")
    if len(fp_rise) < 3:
        raise CharacteriseError(f"fp does not run at {fin / 1e9:g} GHz, {vdd:.2f} V")
    cycles = np.diff(fp_rise) * fin
    wrong = [c for c in cycles if abs(c - DUE_CYCLES) > 0.25]
    if wrong:
        raise CharacteriseError(f"with mc = 1 the prescaler gives fp periods of {', '.join(f'{c:.2f}' for c in wrong)} "
                                f"input periods, not {DUE_CYCLES}, at {fin / 1e9:g} GHz, {vdd:.2f} V")


def modulus_delays(time, waves, vdd, fin):
    """FFm's delays (seconds), named as in model.dobet.Divider.modulus_limits."""
    ck_rise, _fall = clock_edges(time, waves, vdd)
    qk_rise = crossings(time, waves["qk"], vdd / 2, "rise")
    qk_fall = crossings(time, waves["qk"], vdd / 2, "fall")
    q23_rise = crossings(time, waves["q23"], vdd / 2, "rise")
    qa_fall = crossings(time, waves["qa"], vdd / 2, "fall")
    out = {}
    # t_qk_mode_rise, _fall: each edge of mode (vdd/2) after the latest rise of qk (vdd/2), FFm's clock
    clocking = []
    for direction in ("rise", "fall"):
        edges, qk = latest(qk_rise, crossings(time, waves["mode"], vdd / 2, direction))
        out[f"t_qk_mode_{direction}"] = median_of(edges - qk, f"mode {direction}")
        clocking.extend(qk)
    # t_ck_qk: those qk rises after the latest ck rise (vdd/2)
    qk, ck = latest(ck_rise, clocking)
    out["t_ck_qk"] = median_of(qk - ck, "qk rise")
    # t_ck_qk_fall: qk's fall after the latest ck rise; qk is high for about one input period
    qk, ck = latest(ck_rise, qk_fall)
    out["t_ck_qk_fall"] = median_of(qk - ck, "qk fall")
    # t_ck_q23: q23's rise, DIV2a's clock, after the latest ck rise
    q23, ck = latest(ck_rise, q23_rise)
    out["t_ck_q23"] = median_of(q23 - ck, "q23 rise")
    # t_q23_qa: DIV2a's qa fall after the latest q23 rise (vdd/2)
    qa, q23 = latest(q23_rise, qa_fall)
    out["t_q23_qa"] = median_of(qa - q23, "qa fall")
    # t_xm: xm settled, (1 - SETTLE_SHARE) vdd, after the later of qa's fall and qk's fall
    # (vdd/2): the merged decode pulls xm up only while qk is low
    xm_up = crossings(time, waves["xm"], (1 - SETTLE_SHARE) * vdd, "rise")
    xm_up = xm_up[xm_up > max(qa_fall[0], qk_fall[0])] if len(qa_fall) and len(qk_fall) else []
    _, qa = latest(qa_fall, xm_up)
    xm, qk = latest(qk_fall, xm_up)
    out["t_xm"] = median_of(xm - np.maximum(qa, qk), "xm rise")
    return out


def stack_fall(path, vdd):
    """t_a (seconds) in the stack bench: from t = 0, a1 at its precharged level with nmode and nq2 fully
    on, to a1 at SETTLE_SHARE vdd against pa1. The start state must hold meanwhile (clock and q1
    low, q2 and mode high). The stack is on in full from t = 0, where a late mode would still be
    rising past vdd/2: t_a reads short by that part of mode's edge."""
    try:
        data = measure.read_wave(path, least_columns=len(STACK_PROBES) + 1)
    except measure.MeasureError as error:
        raise CharacteriseError(str(error)) from error
    if data.shape[0] != len(STACK_PROBES) + 1:
        raise CharacteriseError(f"{path}: {data.shape[0] - 1} waveforms, {len(STACK_PROBES)} expected")
    time, waves = data[0], {name: data[index + 1] for index, name in enumerate(STACK_PROBES)}
    if not waves["a1"][0] > (1 - SETTLE_SHARE / 2) * vdd:
        raise CharacteriseError(f"{path}: a1 starts at {waves['a1'][0]:.3g} V, not at its precharged level")
    falls = crossings(time, waves["a1"], SETTLE_SHARE * vdd, "fall")
    if not len(falls):
        raise CharacteriseError(f"{path}: a1 does not fall through the mode stack")
    t_a = float(falls[0] - time[0])
    # a1's fall couples the held q2 and mode down by a few hundred mV: the stack stays on above vdd/2
    held = time <= falls[0]
    for name, low, level in (("ck", True, SETTLE_SHARE), ("q1", True, SETTLE_SHARE), ("q2", False, 0.5), ("mode", False, 0.5)):
        wave = waves[name][held]
        if (wave.max() > level * vdd) if low else (wave.min() < level * vdd):
            raise CharacteriseError(f"{path}: {name} leaves its start state before a1 has fallen")
    return t_a


def hold_times(time, waves, vdd, fin):
    """The longest input period (seconds) through which every held node stays within HOLD_SHARE of
    the supply from its rail; infinity where none drifts away from its rail.

    For each node and each phase of its clock in the hold run at fin: v0 and v1 are the medians of
    the first and last quarter of the phase's middle 60 %, from the samples within RAIL_MARGIN of
    the rails (a node coupled past a rail relaxes back to it, which is not leakage). A node that
    starts within HOLD_SHARE of a rail and drifts away from it has, at the phase's end, the
    excursion e from that rail (v1 carried on at the slope from v0 to v1); the excursion grows with
    the phase's length, so the phase reaches HOLD_SHARE at the input period
    HOLD_SHARE * vdd / (fin * e)."""
    edges_of = {}
    for clock in {clock for _node, clock in HELD_NODES}:
        edges_of[clock] = np.sort(np.concatenate([crossings(time, waves[clock], vdd / 2, "rise"),
                                                  crossings(time, waves[clock], vdd / 2, "fall")]))
        if len(edges_of[clock]) < 3:
            raise CharacteriseError(f"{clock} has fewer than three edges in the hold run")
    worst = 0.0
    for node, clock in HELD_NODES:
        edges = edges_of[clock]
        signal = waves[node]
        inside = (signal >= -RAIL_MARGIN * vdd) & (signal <= (1 + RAIL_MARGIN) * vdd)
        for start, stop in zip(edges[:-1], edges[1:]):
            window = inside & (time >= start + 0.2 * (stop - start)) & (time <= stop - 0.2 * (stop - start))
            if window.sum() < 8:
                continue
            level, at = signal[window], time[window]
            quarter = len(level) // 4
            v0, v1 = np.median(level[:quarter]), np.median(level[-quarter:])
            t0, t1 = np.median(at[:quarter]), np.median(at[-quarter:])
            if abs(v1 - v0) < DRIFT_FLOOR_V:
                continue
            end = v1 + (v1 - v0) / (t1 - t0) * (stop - t1)
            if v0 > (1 - HOLD_SHARE) * vdd and v1 < v0:
                worst = max(worst, vdd - end)
            elif v0 < HOLD_SHARE * vdd and v1 > v0:
                worst = max(worst, end)
    return math.inf if worst == 0 else HOLD_SHARE * vdd / (fin * worst)


def read_ac(path):
    try:
        data = measure.read_wave(path, least_columns=2)
    except measure.MeasureError as error:
        raise CharacteriseError(str(error)) from error
    frequency, gain = data[0], data[-1]
    if np.any(~np.isfinite(gain)) or np.all(gain == 0):
        raise CharacteriseError(f"{path}: no gain")
    return frequency, gain


def clock_dc(log, count):
    """The clock's DC level from each operating point the log prints, in order."""
    values = [float(v) for v in re.findall(rf"v\(xdut\.ck\)\s*=\s*({measure.NUMBER})", log)]
    if len(values) != count:
        raise CharacteriseError(f"the log gives {len(values)} clock operating points, {count} expected")
    return values


def collect(folder, log, vdd):
    """Every figure of the block benches at vdd (the corner's) and the second supply."""
    folder = Path(folder)
    supplies = (vdd, second_vdd(vdd))
    dc = clock_dc(log, len(supplies))
    points = []
    for index, supply in enumerate(supplies):
        frequency, gain = read_ac(folder / f"ac_{supply:.2f}v.dat")
        point = {"vdd": supply, "ck_dc": dc[index], "ac_frequency": frequency.tolist(),
                 "ac_gain": gain.tolist(), "delays": {}}
        for name, fin, run_vdd, _tstep, _tstop, settle in run_plan(vdd):
            if abs(run_vdd - supply) > 1e-9:
                continue
            time, waves = read_tran(folder / f"{name}.dat", settle, supply)
            if name.startswith("hold"):
                point["hold_period_s"] = hold_times(time, waves, supply, fin)
                continue
            check_division(time, waves, supply, fin)
            point["delays"][f"{fin:.6g}"] = stage_delays(time, waves, supply, fin)
            if fin == DELAY_FREQUENCIES[0]:
                rise, fall = clock_edges(time, waves, supply)
                point["high_share"] = high_share(rise, fall, 1 / fin)
                point["phases"] = phase_times(time, waves, supply)
                point["phases_loop"] = phase_times(time, waves, supply, LOOP_SETTLE)
            if fin == DELAY_FREQUENCIES[-1]:
                point["modulus"] = modulus_delays(time, waves, supply, fin)

        point["modulus"]["t_a"] = stack_fall(folder / f"stack_{supply:.2f}v.dat", supply)
        points.append(point)
    return points
