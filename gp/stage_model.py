"""Devices and delay model of the 2/3 stage"""

import json
import math
from dataclasses import dataclass, field
from pathlib import Path

from gp.solver import Monomial, posynomial, variable
from gp import wires as wire_table

# committed inputs: the device fit (gp/characterise.py), the refit of the delays (gp/stage_fit.py)
# and the drawn core's wiring (gp/wires.py)
FIT = Path(__file__).with_name("fit.json")
STAGE_FIT = Path(__file__).with_name("stage_fit.json")
WIRES = wire_table.TABLE

# junctions against the contacted drain of the fit (ad = 0.29 w, pd = 2 (w + 0.29)), drain charge
# of nfet_01v8 and pfet_01v8 at w = 1 and 2 um, ss_hot and ss_cold, 1.62 V:
# - the shared middle drain of two fingers (the core drawn before FFm; w = 3.46 um): 0.77
MIDDLE_DRAIN = 0.77
# - one side of a bare diffusion between two stacked gates (ad = 0.39 w / 2, pd = 0.39): the
#   gate overlap stays, so it is most of a contacted drain
BARE_SIDE = {"n": 0.79, "p": 0.67}
# - a mirrored stack's rail contact shared by its two halves (ad = 0.29 w / 2): not on a signal node
# charge that nq2's inverted channel takes as a1 and m1 rise under q2's degraded high (0.8 vdd),
# against nq2's full gate charge: 0.36 at ss_hot, 0.32 at ss_cold (the same runs)
CHANNEL = 0.36

# name: (kind, what it does); the netlist instance is "x" + name
FLIP_FLOPS = {
    "pa1": ("p", "first flip-flop input pull-up, clocked, loses to the pull-downs"),
    "nq1": ("n", "pull-down from q1, the divide-by-2 term of the NOR"),
    "nq2": ("n", "pull-down from q2, upper device of the modulus stack, on a1"),
    "nmode": ("n", "pull-down from mode, lower device of the modulus stack"),
    "pb1": ("p", "first flip-flop precharge"),
    "nb1": ("n", "first flip-flop evaluate, data"),
    "nf1": ("n", "first flip-flop evaluate, clock foot"),
    "pq1": ("p", "first flip-flop output pull-up, wins over nc1"),
    "nc1": ("n", "first flip-flop output pull-down, clocked"),
    "pi1": ("p", "q1 inverter"),
    "ni1": ("n", "q1 inverter"),
    "po": ("p", "q23 output inverter, DIV2a's clock"),
    "no": ("n", "q23 output inverter, DIV2a's clock"),
    "pa2": ("p", "second flip-flop input pull-up, clocked, loses to na2"),
    "na2": ("n", "second flip-flop input pull-down from qn1"),
    "pb2": ("p", "second flip-flop precharge"),
    "nb2": ("n", "second flip-flop evaluate, data"),
    "nf2": ("n", "second flip-flop evaluate, clock foot"),
    "pq2": ("p", "second flip-flop output pull-up, wins over nc2"),
    "nc2": ("n", "second flip-flop output pull-down, clocked"),
}
RETIMING = {
    "ka": ("n", "a1's keeper, gated by b1, on a1"),
    "kb": ("n", "a1's keeper, clocked foot"),
    "pk1": ("p", "FFm clock, first inverter off q1"),
    "nk1": ("n", "FFm clock, first inverter off q1"),
    "pk": ("p", "FFm clock qk, second inverter"),
    "nk": ("n", "FFm clock qk, second inverter"),
    "pqb": ("p", "qb inverter"),
    "nqb": ("n", "qb inverter"),
    "pe1": ("p", "e = mcn + qb: pull-up from mc"),
    "pe2": ("p", "e = mcn + qb: pull-up from qbn"),
    "ne1": ("n", "e = mcn + qb: pull-down from mc, on e"),
    "ne2": ("n", "e = mcn + qb: pull-down from qbn"),
    "px1": ("p", "FFm input pull-up from e, next to vdd"),
    "px2": ("p", "FFm input pull-up from qa"),
    "px3": ("p", "FFm input pull-up clocked by qk, next to xm"),
    "nx1": ("n", "FFm input pull-down from e"),
    "nx2": ("n", "FFm input pull-down from qa"),
    "py": ("p", "FFm precharge, clocked by qk"),
    "ny1": ("n", "FFm evaluate, data xm, on ym"),
    "ny2": ("n", "FFm evaluate, qk foot"),
    "pmo": ("p", "FFm output pull-up into nmode's gate"),
    "nmo1": ("n", "FFm output pull-down, data ym, on mode"),
    "nmo2": ("n", "FFm output pull-down, qk foot"),
}
DEVICES = {**FLIP_FLOPS, **RETIMING}
CLOCKED = ["pa1", "pb1", "nf1", "nc1", "pa2", "pb2", "nf2", "nc2", "kb"]

# netlist nodes of each device: drain, gate, source (body on its rail)
NETS = {
    "pa1": ("a1", "ck", "vdd"), "nq1": ("a1", "q1", "vss"), "nq2": ("a1", "q2", "m1"), "nmode": ("m1", "mode", "vss"),
    "pb1": ("b1", "ck", "vdd"), "nb1": ("b1", "a1", "f1"), "nf1": ("f1", "ck", "vss"),
    "pq1": ("q1", "b1", "vdd"), "nc1": ("q1", "ck", "vss"),
    "pi1": ("qn1", "q1", "vdd"), "ni1": ("qn1", "q1", "vss"), "po": ("q23", "qn1", "vdd"), "no": ("q23", "qn1", "vss"),
    "pa2": ("a2", "ck", "vdd"), "na2": ("a2", "qn1", "vss"),
    "pb2": ("b2", "ck", "vdd"), "nb2": ("b2", "a2", "f2"), "nf2": ("f2", "ck", "vss"),
    "pq2": ("q2", "b2", "vdd"), "nc2": ("q2", "ck", "vss"),
    "ka": ("a1", "b1", "ak"), "kb": ("ak", "ck", "vss"),
    "pk1": ("qk1", "q1", "vdd"), "nk1": ("qk1", "q1", "vss"), "pk": ("qk", "qk1", "vdd"), "nk": ("qk", "qk1", "vss"),
    "pqb": ("qbn", "qb", "vdd"), "nqb": ("qbn", "qb", "vss"),
    "pe1": ("e", "mc", "vdd"), "pe2": ("e", "qbn", "vdd"), "ne1": ("e", "mc", "se"), "ne2": ("se", "qbn", "vss"),
    "px1": ("sx1", "e", "vdd"), "px2": ("sx2", "qa", "sx1"), "px3": ("xm", "qk", "sx2"),
    "nx1": ("xm", "e", "vss"), "nx2": ("xm", "qa", "vss"),
    "py": ("ym", "qk", "vdd"), "ny1": ("ym", "xm", "fy"), "ny2": ("fy", "qk", "vss"),
    "pmo": ("mode", "ym", "vdd"), "nmo1": ("mode", "ym", "fm"), "nmo2": ("fm", "qk", "vss"),
}

# bare stacks: one diffusion, no contact between the gates, so equal widths; the program's variable
# is the first device's. Devices from the signal end, the inner nodes between them in that order.
STACKS = {
    "nq2": (("nq2", "nmode"), "a1", ("m1",)),
    "ne1": (("ne1", "ne2"), "e", ("se",)),
    "px1": (("px3", "px2", "px1"), "xm", ("sx2", "sx1")),
    "ny1": (("ny1", "ny2"), "ym", ("fy",)),
    "nmo1": (("nmo1", "nmo2"), "mode", ("fm",)),
    "ka": (("ka", "kb"), "a1", ("ak",)),
}
STACK_OF = {device: name for name, (devices, _end, _inner) in STACKS.items() for device in devices}
INNER_OF = {node: name for name, (_devices, _end, inner) in STACKS.items() for node in inner}

# dobet_div2, fixed here (not sized): DIV2a takes q23 as its clock and gives qa, DIV2b takes qa.
# Its instances; their kinds and widths are read from its netlist
DIV2_NETLIST = Path(__file__).resolve().parent.parent / "spice" / "dobet_div2.spice"
DIV2_DEVICES = ["xp1", "xp2", "xn1", "xp3", "xn2", "xn3", "xp4", "xn4", "xn5", "xp6", "xn6"]
DIV2_CLOCKED = ["xp2", "xp3", "xn3", "xn5"]
# DIV2a's nodes on the path from q23 to qa (wire table names), and the fixed devices on each
DIV2A_NODES = {
    "div2a_y": [("xp3", "d"), ("xn2", "d"), ("xp4", "g"), ("xn4", "g")],
    "div2a_n2": [("xn2", "d"), ("xn3", "d")],
    "qan": [("xp4", "d"), ("xn4", "d"), ("xn1", "g"), ("xp1", "g"), ("xp6", "g"), ("xn6", "g")],
    "div2a_n4": [("xn4", "d"), ("xn5", "d")],
}
# fixed devices on the stage's own nodes: DIV2a's clocked gates on q23; DIV2a's output and DIV2b's
# clocked gates on qa
FIXED_ON = {
    "q23": [(name, "g") for name in DIV2_CLOCKED],
    "qa": [("xp6", "d"), ("xn6", "d")] + [(name, "g") for name in DIV2_CLOCKED],
}

# fit entries the program uses: monomials c * W^a, and positive numbers
RESISTANCES = ["r_n", "r_p"]
CAPACITANCES = ["cg_n", "cg_p", "cd_n", "cd_p", "cg_n_tt", "cg_p_tt", "cd_n_tt", "cd_p_tt"]
NUMBERS = ["stack_n", "stack_p", "k_pull_down", "k_pull_down_degraded", "k_pull_down_stack", "k_pull_up",
           "ion_n_tt", "ion_p_tt", "vdd_tt"]
FIT_GENERATOR = "gp/characterise.py"


class FitError(ValueError):
    """The fit file is missing, unreadable or incomplete."""


class Absent(KeyError):
    """A branch needs a device that the stage being modelled does not have."""


def positive(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) and value > 0


def check_fit(fit):
    """Every entry the program uses, present and physical; raise FitError otherwise."""
    if not isinstance(fit, dict):
        raise FitError("the fit is not a table")
    for key in RESISTANCES + CAPACITANCES:
        pair = fit.get(key)
        if not (isinstance(pair, list) and len(pair) == 2 and positive(pair[0])
                and isinstance(pair[1], (int, float)) and math.isfinite(pair[1])):
            raise FitError(f"fit entry {key} is not a monomial [coefficient > 0, exponent]: {pair!r}")
        # resistance falls and capacitance grows with width; another sign is a garbled fit
        if (key in RESISTANCES) != (pair[1] < 0):
            raise FitError(f"fit entry {key} has exponent {pair[1]} of the wrong sign")
    for key in NUMBERS:
        if not positive(fit.get(key)):
            raise FitError(f"fit entry {key} is not a positive number: {fit.get(key)!r}")
    return fit


# ---- the committed files


def read_json(path, what, error, check=None):
    """The JSON document at path, or what check makes of it. The caller's own error class where the
    file can't be read or is not JSON, and where check raises it; each message starts with the path."""
    path = Path(path)
    try:
        document = json.loads(path.read_text())
    except OSError as reason:
        raise error(f"{path}: cannot read {what} ({reason})") from reason
    except ValueError as reason:
        raise error(f"{path}: not JSON ({reason})") from reason
    if check is None:
        return document
    try:
        return check(document)
    except error as reason:
        raise error(f"{path}: {reason}") from reason


def fit_of(document):
    """The checked fit table of a fit file's document."""
    if not isinstance(document, dict) or FIT_GENERATOR not in str(document.get("generated", "")):
        raise FitError(f"not a fit file written by {FIT_GENERATOR}")
    return check_fit(document.get("fit"))


def load_fit(path):
    """The fit table of a file written by gp/characterise.py; FitError where it is missing or garbled."""
    return read_json(path, "the fit file", FitError, fit_of)


def read_wires(path=WIRES):
    """(the document, {net: farads}) of a wire table written by gp/wires.py; WireError where it is
    missing or garbled."""
    return read_json(path, "the wire table", wire_table.WireError,
                     lambda document: (document, wire_table.check(document)))


def load_wire_table(path=WIRES):
    """{net: farads} of a wire table written by gp/wires.py."""
    return read_wires(path)[1]


# ---- dobet_div2


_div2 = {}


def div2_devices(path=None):
    """{instance: (kind, width in um)} of dobet_div2's devices in its netlist (parsed once a text)."""
    path = Path(path or DIV2_NETLIST)
    try:
        text = path.read_text()
        if text in _div2:
            return _div2[text]
        lines = wire_table.card_lines(text)
    except (OSError, wire_table.WireError) as error:
        raise FitError(f"{path}: cannot read dobet_div2 ({error})") from error
    devices, inside = {}, False
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == "dobet_div2"
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0] in DIV2_DEVICES:
            parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            model = [word for word in words[1:] if "=" not in word][-1]
            kind = {"sky130_fd_pr__nfet_01v8": "n", "sky130_fd_pr__pfet_01v8": "p"}.get(model)
            try:
                width = float(parameters["w"])
            except (KeyError, ValueError):
                width = None
            if kind is None or not positive(width) or words[0] in devices:
                raise FitError(f"{path}: {words[0]} is not one readable nfet_01v8 or pfet_01v8")
            devices[words[0]] = (kind, width)
    missing = [name for name in DIV2_DEVICES if name not in devices]
    if missing:
        raise FitError(f"{path}: dobet_div2 lacks {', '.join(missing)}")
    _div2[text] = devices
    return devices


def set_div2(path):
    """Take dobet_div2's widths from the netlist given; its devices."""
    global DIV2_NETLIST
    DIV2_NETLIST = Path(path)
    return div2_devices()


# ---- the drawn form


class FormError(ValueError):
    """A form of the stage that the program does not know."""


@dataclass(frozen=True)
class Form:
    """How a core draws the modulus stack and the bare stacks.
    a1: the modulus device on a1: "nq2" (nq2 on a1 and nmode under it, one bare stack), or "nmode"
    (the core drawn before FFm: a1 on nmode's shared middle drain of two fingers, m1 contacted and
    wired to nq2). mirrored: bare stacks drawn as two mirrored halves about a shared rail contact
    (layout/core.py stack2; netlist: a second stack of "b" devices and "b" inner nodes, each half
    the width)."""
    a1: str = "nq2"
    mirrored: frozenset = field(default_factory=frozenset)

    def __post_init__(self):
        if self.a1 not in ("nq2", "nmode"):
            raise FormError(f"modulus device on a1 {self.a1!r}: nq2 or nmode")
        object.__setattr__(self, "mirrored", frozenset(self.mirrored))
        unknown = sorted(set(self.mirrored) - set(STACKS))
        if unknown:
            raise FormError(f"no bare stack {', '.join(unknown)} (stacks: {', '.join(STACKS)})")
        if self.a1 == "nmode" and "nq2" in self.mirrored:
            raise FormError("the modulus stack with nmode on a1 is not a bare stack")

    def bare(self, device):
        """The bare stack of a device, None where it is not in one."""
        stack = STACK_OF.get(device)
        return None if stack == "nq2" and self.a1 == "nmode" else stack

    def halves(self, device):
        return 2 if self.bare(device) in self.mirrored else 1

    def entry(self):
        return {"a1": self.a1, "mirrored": sorted(self.mirrored)}

    @classmethod
    def of(cls, entry):
        if not (isinstance(entry, dict) and set(entry) == {"a1", "mirrored"} and isinstance(entry["mirrored"], list)):
            raise FormError(f"form {entry!r}: a1 and mirrored expected")
        return cls(entry["a1"], frozenset(entry["mirrored"]))

    def describe(self):
        order = "nq2 on a1, nmode under it" if self.a1 == "nq2" else "nmode on a1 (two fingers), nq2 under it"
        mirrored = f"; mirrored: {', '.join(sorted(self.mirrored))}" if self.mirrored else ""
        return order + mirrored


DRAWN = Form("nq2", frozenset({"nq2", "px1"}))
BEFORE_FFM = Form("nmode")


def nodes(form):
    """Devices on each node of the stage: g gate, d contacted drain or source, m shared middle
    drain of two fingers, b one side of a bare diffusion."""
    table = {}
    for device, (drain, gate, source) in NETS.items():
        stack = form.bare(device)
        for net, terminal in ((drain, "d"), (gate, "g"), (source, "d")):
            if net in ("vdd", "vss"):
                continue
            if terminal == "d" and stack and net in STACKS[stack][2]:
                terminal = "b"
            table.setdefault(net, []).append((device, terminal))
    # qa and qb feed FFm and the NAND; they are DIV2a's and DIV2b's outputs (qa modelled below)
    table.pop("qb", None)
    table.pop("mc", None)
    table.pop("ck", None)
    if form.a1 == "nmode":
        # the core drawn before FFm: a1 - nmode - m1 - nq2 - vss, a1 on nmode's middle drain
        table["a1"] = [(d, t) for d, t in table["a1"] if d != "nq2"] + [("nmode", "m")]
        table["m1"] = [("nmode", "d"), ("nq2", "d")]
    return table


def wire_nets(form, node):
    """Nets of the wire table that a node takes: both halves' inner nodes of a mirrored stack."""
    stack = INNER_OF.get(node)
    if stack and stack in form.mirrored and form.bare(STACKS[stack][0][0]):
        return [node, node + "b"]
    return [node]


# ---- device models


class Models:
    """Monomial device models from the fit file, for the devices a stage has, in its form; a
    device of a bare stack takes the stack's width variable where alias is set (the sizing), its
    own otherwise (a drawn core's widths)."""

    def __init__(self, fit, present=None, form=DRAWN, alias=False):
        self.fit = fit
        self.form = form
        self.present = set(DEVICES if present is None else present)
        self.alias = alias

    def width_name(self, name):
        stack = self.form.bare(name) if self.alias else None
        return stack if stack else name

    def _monomial(self, key, name, resistance=False):
        if name not in self.present:
            raise Absent(name)
        coefficient, power = self.fit[key]
        halves = self.form.halves(name)
        # a mirrored stack: each half w / 2, in parallel
        scale = halves ** -power / (halves if resistance else 1 / halves)
        return scale * coefficient * variable(self.width_name(name)) ** power

    def resistance(self, name):
        return self._monomial(f"r_{DEVICES[name][0]}", name, resistance=True)

    def gate(self, name, corner=""):
        return self._monomial(f"cg_{DEVICES[name][0]}{corner}", name)

    def drain(self, name, corner=""):
        return self._monomial(f"cd_{DEVICES[name][0]}{corner}", name)

    def fixed(self, quantity, instance, corner=""):
        """A dobet_div2 device's resistance, gate or drain (a number)."""
        kind, width = div2_devices()[instance]
        coefficient, power = self.fit[f"{quantity}_{kind}{corner if quantity != 'r' else ''}"]
        return coefficient * width ** power

    def has_ffm(self):
        return "px2" in self.present


def terminal_load(models, name, terminal, corner=""):
    if terminal == "g":
        return models.gate(name, corner)
    load = models.drain(name, corner)
    if terminal == "m":
        return MIDDLE_DRAIN * load
    if terminal == "b":
        return BARE_SIDE[DEVICES[name][0]] * load
    return load


def node_loads(models, wires, corner=""):
    """Capacitance of each node as a posynomial in the widths (the devices the stage has, the
    wire table's capacitance, dobet_div2's fixed devices on q23, qa and DIV2a's own nodes)."""
    loads = {}
    form = models.form
    for node, terms in nodes(form).items():
        parts = [terminal_load(models, name, terminal, corner) for name, terminal in terms if name in models.present]
        if not parts:
            continue
        load = sum(parts[1:], parts[0])
        wire = sum(wires[net] for net in wire_nets(form, node))
        if wire > 0:
            load = load + wire
        fixed = FIXED_ON.get(node, [])
        if fixed and (node != "qa" or models.has_ffm()):
            load = load + sum(models.fixed("cg" if t == "g" else "cd", name, corner) for name, t in fixed)
        loads[node] = load
    if models.has_ffm():
        for node, terms in DIV2A_NODES.items():
            value = sum(models.fixed("cg" if t == "g" else "cd", name, corner) for name, t in terms) + wires[node]
            loads[node] = posynomial(Monomial(value))
    return loads


# ---- branches


# kind of each switching branch; the refitted delay model (gp/stage_fit.py) scales each kind by
# one factor fitted to the stage's simulated transitions. FFm's, the clock inverters' and DIV2a's
# branches take the factor of the stage's branches of their kind: the model bench measures none
# of them yet.
BRANCH_KINDS = {
    "a1_rise": "input_pull_up", "a1_rise_plain": "input_pull_up", "a1_rise_after_mode": "input_pull_up",
    "a2_rise": "input_pull_up",
    "b1_rise": "precharge", "b2_rise": "precharge",
    "b1_fall": "evaluate", "b2_fall": "evaluate",
    "q1_fall": "clocked_pull_down", "q2_fall": "clocked_pull_down",
    "q1_rise": "ratioed_pull_up", "q2_rise": "ratioed_pull_up",
    "a1_fall": "input_pull_down", "a1_fall_stack": "input_pull_down", "a2_fall": "input_pull_down",
    "qn1_rise": "inverter", "qn1_fall": "inverter", "q23_rise": "inverter", "q23_fall": "inverter",
    "qk1_rise": "inverter", "qk1_fall": "inverter", "qk_rise": "inverter", "qk_fall": "inverter",
    "e_rise": "inverter", "e_fall": "evaluate",
    "xm_rise_qa": "input_pull_up", "xm_rise_qk": "input_pull_up", "xm_rise_e": "input_pull_up",
    "xm_fall_qa": "input_pull_down", "xm_fall_e": "input_pull_down",
    "ym_rise": "precharge", "ym_fall": "evaluate",
    "mode_rise": "inverter", "mode_fall": "evaluate",
    "div2a_y_fall": "evaluate", "div2a_y_rise": "precharge", "div2a_qn_rise": "inverter", "div2a_qn_fall": "evaluate",
    "qa_fall": "inverter", "qa_rise": "inverter",
}
KINDS = sorted(set(BRANCH_KINDS.values()))


def branch_formulas(models, wires):
    """{branch: function giving its 0.69 R C posynomial}; each raises Absent without its devices."""
    r = models.resistance
    c = node_loads(models, wires)
    fit = models.fit
    stack = {"n": fit["stack_n"], "p": fit["stack_p"]}
    fixed_r = lambda instance: models.fixed("r", instance)

    def need(node):
        if node not in c:
            raise Absent(node)
        return c[node]

    def ladder(resistances, inner, output, kind="n"):
        """Through devices in series from the rail (their resistances in that order) into output,
        with the inner nodes after each of them but the last (None where already charged): the
        stack factor on the output's part, Elmore on the inner nodes."""
        total = sum(resistances[1:], resistances[0])
        delay = stack[kind] * total * need(output)
        for index, node in enumerate(inner):
            if node is None:
                continue
            upstream = sum(resistances[1:index + 1], resistances[0])
            delay = delay + upstream * need(node)
        return delay

    def evaluate(upper, lower, node, inner):
        # discharge through a two-high nfet stack: the lower device also empties the node between
        return ladder([r(lower), r(upper)], [inner], node)

    def modulus_stack():
        # the series resistance of the modulus stack, and the device at its rail end
        upper, lower = ("nq2", "nmode") if models.form.a1 == "nq2" else ("nmode", "nq2")
        return stack["n"] * (r(upper) + r(lower)), lower

    def with_channel(load):
        # nq2 on a1 with q2 high: its channel empties as a1 and m1 rise
        return load + CHANNEL * models.gate("nq2") if models.form.a1 == "nq2" else load

    def a1_fall_stack():
        # mode rises in the decision phase: the stack pulls a1 (and m1) down against pa1
        series, lower = modulus_stack()
        return (series + series * series / r("pa1")) * need("a1") + r(lower) * need("m1")

    def a1_rise_after_mode():
        # the first (q1, q2) = (0, 1) state after a mode period: m1 is empty, so pa1 charges a1,
        # m1's bare diffusion and nq2's channel
        if models.form.a1 != "nq2":
            raise Absent("a1_rise_after_mode")
        return r("pa1") * with_channel(need("a1") + need("m1"))

    def xm_rise(switching):
        # vdd - px1 (e) - sx1 - px2 (qa) - sx2 - px3 (qk) - xm: the nodes above the device that
        # switches are charged already
        resistances = [r("px1"), r("px2"), r("px3")]
        start = {"e": 0, "qa": 1, "qk": 2}[switching]
        inner = [node if index >= start else None for index, node in enumerate(["sx1", "sx2"])]
        return ladder(resistances, inner, "xm", "p")

    return {
        # a1 rises in the (0, 1) state of a /2 period (the model bench's a1_rise): q2 is high
        "a1_rise": lambda: r("pa1") * with_channel(need("a1")),
        # a1 rises with q2 low, nq2 off: the (0, 0) state of a /3 period
        "a1_rise_plain": lambda: r("pa1") * need("a1"),
        "a1_rise_after_mode": a1_rise_after_mode,
        "a1_fall": lambda: r("nq1") * need("a1"),
        "a1_fall_stack": a1_fall_stack,
        "b1_rise": lambda: r("pb1") * need("b1"),
        "b1_fall": lambda: evaluate("nb1", "nf1", "b1", "f1"),
        "q1_rise": lambda: (r("pq1") + r("pq1") ** 2 / r("nc1")) * need("q1"),
        "q1_fall": lambda: r("nc1") * need("q1"),
        "qn1_rise": lambda: r("pi1") * need("qn1"),
        "qn1_fall": lambda: r("ni1") * need("qn1"),
        "q23_rise": lambda: r("po") * need("q23"),
        "q23_fall": lambda: r("no") * need("q23"),
        "a2_rise": lambda: r("pa2") * need("a2"),
        "a2_fall": lambda: r("na2") * need("a2"),
        "b2_rise": lambda: r("pb2") * need("b2"),
        "b2_fall": lambda: evaluate("nb2", "nf2", "b2", "f2"),
        "q2_rise": lambda: (r("pq2") + r("pq2") ** 2 / r("nc2")) * need("q2"),
        "q2_fall": lambda: r("nc2") * need("q2"),
        "qk1_rise": lambda: r("pk1") * need("qk1"),
        "qk1_fall": lambda: r("nk1") * need("qk1"),
        "qk_rise": lambda: r("pk") * need("qk"),
        "qk_fall": lambda: r("nk") * need("qk"),
        "e_rise": lambda: r("pe1") * need("e"),
        "e_fall": lambda: evaluate("ne1", "ne2", "e", "se"),
        "xm_rise_qa": lambda: xm_rise("qa"),
        "xm_rise_qk": lambda: xm_rise("qk"),
        "xm_rise_e": lambda: xm_rise("e"),
        "xm_fall_qa": lambda: r("nx2") * need("xm"),
        "xm_fall_e": lambda: r("nx1") * need("xm"),
        "ym_rise": lambda: r("py") * need("ym"),
        "ym_fall": lambda: evaluate("ny1", "ny2", "ym", "fy"),
        "mode_rise": lambda: r("pmo") * need("mode"),
        "mode_fall": lambda: evaluate("nmo1", "nmo2", "mode", "fm"),
        # DIV2a on q23's rise: y evaluates, qn rises (qa falls) or, y held high, qn falls (qa rises)
        "div2a_y_fall": lambda: ladder([fixed_r("xn3"), fixed_r("xn2")], ["div2a_n2"], "div2a_y"),
        "div2a_y_rise": lambda: fixed_r("xp3") * need("div2a_y"),
        "div2a_qn_rise": lambda: fixed_r("xp4") * need("qan"),
        "div2a_qn_fall": lambda: ladder([fixed_r("xn5"), fixed_r("xn4")], ["div2a_n4"], "qan"),
        "qa_fall": lambda: fixed_r("xn6") * need("qa"),
        "qa_rise": lambda: fixed_r("xp6") * need("qa"),
    }


def branch_delays(models, wires, factors=None):
    """0.69 R C of each switching branch that the stage has, times its kind's factor if given."""
    delays = {}
    for name, formula in branch_formulas(models, wires).items():
        try:
            delay = posynomial(0.69 * formula())
        except Absent:
            continue
        delays[name] = delay if factors is None else factors[BRANCH_KINDS[name]] * delay
    return delays


@dataclass(frozen=True)
class Timing:
    """How the branch delays add up to a clock period: a factor on each kind of branch, the time
    from the clock's mid-supply crossing that every path starts with, and the shares of the period
    that the clock is high and low."""
    factors: dict
    clock: float
    high: float
    low: float
    name: str


# TABLES: the device tables alone (factors 1, a 15 ps clock slope, an even clock), the model that
# sized the first drawing; about three times fast against the extracted core (doc/failures.md).
# gp.compare prints it beside the refit.
CLOCK_SLOPE = 15e-12
TABLES = Timing(dict.fromkeys(KINDS, 1.0), CLOCK_SLOPE, 0.5, 0.5, "device tables")

# edges from the ck rise that starts a period, without the clock term
CK_TO_Q1 = ["b1_fall", "q1_rise"]
STAGE_PATH = CK_TO_Q1 + ["qn1_fall", "q23_rise"]
QK_RISE = CK_TO_Q1 + ["qk1_fall", "qk_rise"]
QK_FALL = ["q1_fall", "qk1_rise", "qk_fall"]
Q23_FALL = ["q1_fall", "qn1_rise", "q23_fall"]
DIV2A_FALL = ["div2a_y_fall", "div2a_qn_rise", "qa_fall"]
DIV2A_RISE = ["div2a_qn_fall", "qa_rise"]
MODE_RISE = QK_RISE + ["ym_fall", "mode_rise"]
MODE_FALL = QK_RISE + ["mode_fall"]
