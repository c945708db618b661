"""Geometric-programming sizing"""

import ast
import json
import math
import subprocess
import sys
from pathlib import Path

import pytest

from gp.solver import GPError, Monomial, Program, condense, variable
from gp import characterise, size_div23, stage_fit, stage_model
from gp import wires as wire_table

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "spice" / "dobet_div23.spice"
CASES = Path(__file__).parent / "cases"
FIT = ROOT / "gp" / "fit.json"
REL = 1e-4
FF, PS = 1e-15, 1e-12


@pytest.fixture(scope="module")
def timing():
    return size_div23.refit_timing()


@pytest.fixture(scope="module")
def wires():
    return size_div23.load_wires()[0]


@pytest.fixture(scope="module")
def sizing(timing, wires):
    result = size_div23.size(stage_model.load_fit(FIT), timing, wires)
    period = result["solution"].values["period"]
    print(f"\nsizing: period {period * 1e12:.1f} ps, active {len(result['solution'].active)}")
    return result


@pytest.fixture(scope="module")
def netlist():
    devices = instances(NETLIST, "dobet_div23")
    print(f"\nnetlist: {len(devices)} instances in dobet_div23")
    return devices


def instances(path, subcircuit):
    """Instances of one subcircuit: name -> (nodes and model, parameters)."""
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split(";")[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    devices, inside = {}, False
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            inside = words[1] == subcircuit
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0].startswith("x"):
            assert words[0] not in devices, f"{words[0]} twice"
            positional = [word for word in words[1:] if "=" not in word]
            parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            devices[words[0]] = (positional, parameters)
    assert devices, f"no subcircuit {subcircuit} in {path}"
    return devices


# solver: programs with known optima

def test_one_variable_closed_form():
    x = variable("x")
    solution = Program(x + 1 / x).solve(start={"x": 7.0})
    assert solution.values["x"] == pytest.approx(1.0, rel=REL)
    assert solution.objective == pytest.approx(2.0, rel=REL)


def test_active_budget_and_its_multiplier():
    # max x y with x + 2 y <= 4: x = 2, y = 1; d log(1/(x y)) / d log(budget) = -2
    x, y = variable("x"), variable("y")
    program = Program(1 / (x * y))
    program.add("budget", x + 2 * y, 4)
    program.add("ceiling", x, 10)
    solution = program.solve()
    assert solution.values["x"] == pytest.approx(2.0, rel=REL)
    assert solution.values["y"] == pytest.approx(1.0, rel=REL)
    assert solution.objective == pytest.approx(0.5, rel=REL)
    assert solution.multipliers["budget"] == pytest.approx(2.0, rel=1e-3)
    assert solution.active == ["budget"]
    assert solution.multipliers["ceiling"] == 0.0


def box(aspect_high):
    """Largest box h w d with wall area <= 100 and floor area <= 16."""
    h, w, d = variable("h"), variable("w"), variable("d")
    program = Program(1 / (h * w * d))
    program.add("wall", 2 * h * w + 2 * h * d, 100)
    program.add("floor", w * d, 16)
    program.add("aspect_low", 0.5 * w, h)
    program.add("aspect_high", h, aspect_high * w)
    program.add("depth_low", 0.5 * w, d)
    program.add("depth_high", d, 2 * w)
    return program.solve()


def test_box_with_free_aspect():
    # w = d = sqrt(16), h = 100 / (4 sqrt(16)), volume = 100 sqrt(16) / 4
    solution = box(aspect_high=2.0)
    assert solution.values["w"] == pytest.approx(4.0, rel=REL)
    assert solution.values["d"] == pytest.approx(4.0, rel=REL)
    assert solution.values["h"] == pytest.approx(6.25, rel=REL)
    assert 1 / solution.objective == pytest.approx(100.0, rel=REL)
    assert sorted(solution.active) == ["floor", "wall"]


def test_box_on_its_aspect_bound():
    # h = 1.2 w, w d = 16, 2.4 (w^2 + 16) = 100
    solution = box(aspect_high=1.2)
    w = math.sqrt(100 / 2.4 - 16)
    d = 16 / w
    assert solution.values["w"] == pytest.approx(w, rel=REL)
    assert solution.values["h"] == pytest.approx(1.2 * w, rel=REL)
    assert solution.values["d"] == pytest.approx(d, rel=REL)
    assert 1 / solution.objective == pytest.approx(19.2 * w, rel=REL)

    # stationarity in logs by hand
    a, b = w / (w + d), d / (w + d)
    wall = 1 / (1 + a - b)
    assert sorted(solution.active) == ["aspect_high", "floor", "wall"]
    assert solution.multipliers["wall"] == pytest.approx(wall, rel=1e-3)
    assert solution.multipliers["aspect_high"] == pytest.approx(wall * (a - b), rel=1e-3)
    assert solution.multipliers["floor"] == pytest.approx(1 - wall * b, rel=1e-3)


def test_infeasible_program_fails():
    x, y = variable("x"), variable("y")
    program = Program(x)
    program.add("low", 2, x)
    program.add("high", x, 1)
    with pytest.raises(GPError):
        program.solve()
    program = Program(x + y)
    program.add("product", x * y, 1)
    program.add("x_low", 2, x)
    program.add("y_low", 1, y)
    with pytest.raises(GPError):
        program.solve()


def test_malformed_monomials_fail():
    for coefficient in [0, -1, math.nan, math.inf]:
        with pytest.raises(GPError):
            Monomial(coefficient, {"x": 1})
    with pytest.raises(GPError):
        Monomial(1, {"x": math.nan})
    with pytest.raises(GPError):
        Program(variable("x")).add("sum", variable("x"), variable("x") + 1)


def test_posynomial_arithmetic():
    x, y = variable("x"), variable("y")
    point = {"x": 3.0, "y": 0.5}
    assert ((x + 2 * y) * x).value(point) == pytest.approx(12.0)
    assert ((x + y) / (x * y)).value(point) == pytest.approx(3.5 / 1.5)
    assert (x ** -2 * y).value(point) == pytest.approx(0.5 / 9)


def test_condense_touches_and_stays_below():
    x, y = variable("x"), variable("y")
    # x + y at (1, 1): 2 x^0.5 y^0.5; x + 2 x y at (1, 3): 7 there, under it elsewhere
    touching = condense(x + y, {"x": 1.0, "y": 1.0})
    assert touching.coefficient == pytest.approx(2.0) and touching.exponents == {"x": 0.5, "y": 0.5}
    point = {"x": 1.0, "y": 3.0}
    other = condense(x + 2 * y * x, point)
    assert other.value(point) == pytest.approx(7.0, rel=1e-12)
    for probe in ({"x": 0.2, "y": 5.0}, {"x": 4.0, "y": 0.1}, {"x": 1.0, "y": 2.9}):
        assert other.value(probe) <= (x + 2 * y * x).value(probe) * (1 + 1e-12)
    with pytest.raises(GPError):
        condense(x + y, {"x": float("nan"), "y": 1.0})


def test_condensed_sequence_solves_a_signomial_deadline():
    # a deadline with a delay on its right: min t with x + 1 <= t + y, y <= 0.5, x >= 2 gives
    # t = x + 1 - y = 2.5 at x = 2, y = 0.5
    x, y, t = variable("x"), variable("y"), variable("t")
    point = {"x": 3.0, "y": 0.25, "t": 10.0}
    for _step in range(30):
        program = Program(t)
        program.add("deadline", x + 1, condense(t + y, point))
        program.add("y_high", y, 0.5)
        program.add("x_low", 2, x)
        point = program.solve(start=point).values
    assert point["t"] == pytest.approx(2.5, rel=1e-5)
    assert point["y"] == pytest.approx(0.5, rel=1e-5)


# the stage's form

def test_forms():
    # drawn: nq2 on a1, the modulus stack and FFm's pull-up stack as mirrored halves
    assert stage_model.DRAWN.a1 == "nq2" and stage_model.DRAWN.mirrored == {"nq2", "px1"}
    assert stage_model.BEFORE_FFM.bare("nq2") is None and stage_model.DRAWN.bare("nmode") == "nq2"
    mirrored = stage_model.Form("nq2", {"nq2", "px1"})
    assert mirrored.halves("nmode") == 2 and mirrored.halves("px3") == 2 and mirrored.halves("ny1") == 1
    assert stage_model.Form.of(mirrored.entry()) == mirrored
    for bad in (lambda: stage_model.Form("nq1"), lambda: stage_model.Form("nq2", {"pa1"}),
                lambda: stage_model.Form("nmode", {"nq2"}), lambda: stage_model.Form.of({"a1": "nq2"}),
                lambda: stage_model.Form.of(None)):
        with pytest.raises(stage_model.FormError):
            bad()


def test_nodes_of_the_drawn_form():
    nodes = stage_model.nodes(stage_model.DRAWN)
    # a1 also carries the keeper's end contact, b1 the keeper's gate
    assert nodes["a1"] == [("pa1", "d"), ("nq1", "d"), ("nq2", "d"), ("nb1", "g"), ("ka", "d")]
    assert ("ka", "g") in nodes["b1"] and nodes["ak"] == [("ka", "b"), ("kb", "b")]
    assert nodes["m1"] == [("nq2", "b"), ("nmode", "b")]
    # a mirrored stack's second half is a wire net of its inner node
    assert stage_model.wire_nets(stage_model.DRAWN, "m1") == ["m1", "m1b"]
    assert stage_model.wire_nets(stage_model.DRAWN, "sx2") == ["sx2", "sx2b"]
    assert stage_model.wire_nets(stage_model.DRAWN, "fy") == ["fy"]
    assert sorted(nodes["sx1"]) == [("px1", "b"), ("px2", "b")]
    assert sorted(nodes["xm"]) == [("nx1", "d"), ("nx2", "d"), ("ny1", "g"), ("px3", "d")]
    # FFm's clock from q1, not q23
    assert ("pk1", "g") in nodes["q1"] and ("nk1", "g") in nodes["q1"]
    assert sorted(name for name, _t in nodes["qk"]) == ["nk", "nmo2", "ny2", "pk", "px3", "py"]
    assert nodes["q23"] == [("po", "d"), ("no", "d")]
    before = stage_model.nodes(stage_model.BEFORE_FFM)
    assert ("nmode", "m") in before["a1"] and ("nq2", "d") not in before["a1"]
    assert before["m1"] == [("nmode", "d"), ("nq2", "d")]


# sizing of the 2/3 stage

def test_period_is_the_longest_path(sizing, timing, wires):
    models = stage_model.Models(stage_model.load_fit(FIT))
    paths = size_div23.period_paths(models, wires, timing)
    widths = sizing["continuous"]
    longest = max(path.shortest(widths) for path in paths.values())
    assert longest == pytest.approx(sizing["solution"].values["period"], rel=2 * size_div23.PERIOD_HOLD)
    assert sizing["exact_period"] == pytest.approx(longest)
    # the condensed conditions are strict: every exact one holds at the solution's period
    assert min(sizing["slack"].values()) >= -1e-15
    for name in ["input_a1_high_after_mode", "mode_rise_decision", "mode_fall_decision", "mode_rise_budget",
                 "mode_fall_budget", "setup_xm_after_qa", "setup_xm_after_qk", "precharge_ym", "hold_ym_before_qa",
                 "mode_rise_in_qk_high", "loop_q2_to_a1", "output_qk_rise", "div2a_qa_fall_in_q23_high"]:
        assert name in paths, name
    assert set(size_div23.deadline_paths(models, wires, timing)) == {
        "mode_rise_at_2g7", "mode_fall_at_2g7", "mode_rise_budget_at_2g7", "mode_fall_budget_at_2g7",
        "mc_rise_to_xm", "mc_fall_to_xm"}


def test_conditions_by_hand(sizing, timing, wires):
    models = stage_model.Models(stage_model.load_fit(FIT))
    w = sizing["continuous"]
    d = {name: delay.value(w) for name, delay in stage_model.branch_delays(models, wires, timing.factors).items()}
    paths = size_div23.period_paths(models, wires, timing)
    # the post-mode a1 rise inside the ck-low phase, from the clock edge
    assert paths["input_a1_high_after_mode"].shortest(w) == pytest.approx(
        (timing.clock + d["a1_rise_after_mode"]) / timing.low, rel=1e-9)
    # mode's rise through qk, ym and pmo, then the stack pulls a1 down, inside 2 T - 0.15 T
    rise = timing.clock + d["b1_fall"] + d["q1_rise"] + d["qk1_fall"] + d["qk_rise"] + d["ym_fall"] + d["mode_rise"]
    assert paths["mode_rise_decision"].shortest(w) == pytest.approx((rise + d["a1_fall_stack"]) / 1.85, rel=1e-9)
    fall = timing.clock + d["b1_fall"] + d["q1_rise"] + d["qk1_fall"] + d["qk_rise"] + d["mode_fall"]
    assert paths["mode_fall_decision"].shortest(w) == pytest.approx((fall + d["a1_rise_after_mode"]) / 1.85, rel=1e-9)
    # xm after qa's fall (q23 through DIV2a) against the sampling qk rise, ck to q1 common to both
    qa = d["qn1_fall"] + d["q23_rise"] + d["div2a_y_fall"] + d["div2a_qn_rise"] + d["qa_fall"] + d["xm_rise_qa"]
    assert paths["setup_xm_after_qa"].shortest(w) == pytest.approx((qa - d["qk1_fall"] - d["qk_rise"]) / 1.9, rel=1e-9)
    # xm after qk's fall, one period after the edge, against the qk rise two periods after it
    qk = d["q1_fall"] + d["qk1_rise"] + d["qk_fall"] + d["xm_rise_qk"]
    early = d["b1_fall"] + d["q1_rise"] + d["qk1_fall"] + d["qk_rise"]
    assert paths["setup_xm_after_qk"].shortest(w) == pytest.approx((qk - early) / 0.9, rel=1e-9)


def monomial(fit, key, width):
    return fit[key][0] * width ** fit[key][1]


def test_a1_loads_by_hand(sizing, wires):
    # one unmirrored modulus stack, so each term is one device's
    fit = stage_model.load_fit(FIT)
    w = sizing["continuous"]
    delays = stage_model.branch_delays(stage_model.Models(fit, form=stage_model.Form("nq2")), wires)
    # nq2's and the keeper's end contacts on a1; m1 the bare diffusion between nq2 and nmode, one side of each
    a1 = (monomial(fit, "cd_p", w["pa1"]) + monomial(fit, "cd_n", w["nq1"]) + monomial(fit, "cd_n", w["nq2"])
          + monomial(fit, "cg_n", w["nb1"]) + monomial(fit, "cd_n", w["ka"]) + wires["a1"])
    m1 = 0.79 * (monomial(fit, "cd_n", w["nq2"]) + monomial(fit, "cd_n", w["nmode"])) + wires["m1"]
    channel = 0.36 * monomial(fit, "cg_n", w["nq2"])
    r = lambda kind, name: monomial(fit, f"r_{kind}", w[name])
    assert delays["a1_rise_plain"].value(w) == pytest.approx(0.69 * r("p", "pa1") * a1, rel=1e-9)
    # with q2 high nq2's channel charges with a1; after a mode period m1 too
    assert delays["a1_rise"].value(w) == pytest.approx(0.69 * r("p", "pa1") * (a1 + channel), rel=1e-9)
    assert delays["a1_rise_after_mode"].value(w) == pytest.approx(0.69 * r("p", "pa1") * (a1 + m1 + channel),
                                                                  rel=1e-9)
    # mode rises: the stack (nq2 on a1, nmode at vss) pulls a1 down against pa1
    series = fit["stack_n"] * (r("n", "nq2") + r("n", "nmode"))
    expected = 0.69 * ((series + series ** 2 / r("p", "pa1")) * a1 + r("n", "nmode") * m1)
    assert delays["a1_fall_stack"].value(w) == pytest.approx(expected, rel=1e-9)


def test_a1_of_the_core_drawn_before_ffm(wires):
    # nmode's shared middle drain on a1, no channel with a1, m1 contacted
    fit = stage_model.load_fit(FIT)
    models = stage_model.Models(fit, stage_model.FLIP_FLOPS, stage_model.BEFORE_FFM)
    point = dict.fromkeys(stage_model.DEVICES, 1.0)
    loads = stage_model.node_loads(models, wires)
    grown = loads["a1"].value(dict(point, nmode=4.0)) - loads["a1"].value(point)
    assert grown == pytest.approx(0.77 * (monomial(fit, "cd_n", 4.0) - monomial(fit, "cd_n", 1.0)), rel=1e-9)
    assert loads["a1"].value(dict(point, nq2=4.0)) == pytest.approx(loads["a1"].value(point), rel=1e-12)
    delays = stage_model.branch_delays(models, wires)
    assert delays["a1_rise"].value(point) == pytest.approx(delays["a1_rise_plain"].value(point), rel=1e-12)
    assert "a1_rise_after_mode" not in delays


def test_mirrored_stack_by_hand(wires):
    # two halves of W / 2 in parallel: half the resistance of one, two end contacts, both inner nodes
    fit = stage_model.load_fit(FIT)
    form = stage_model.Form("nq2", {"nq2"})
    models = stage_model.Models(fit, form=form)
    point = dict(dict.fromkeys(stage_model.DEVICES, 1.0), nq2=3.0, nmode=3.0)
    assert models.resistance("nq2").value(point) == pytest.approx(monomial(fit, "r_n", 1.5) / 2, rel=1e-12)
    assert models.drain("nq2").value(point) == pytest.approx(2 * monomial(fit, "cd_n", 1.5), rel=1e-12)
    held = {net: value for net, value in stage_model.load_wire_table().items() if net != "m1b"}
    table, estimated = size_div23.node_wires({**held, "m1": 0.1 * FF}, form)
    assert "m1b" in estimated and table["m1b"] == pytest.approx(0.1 * FF)
    loads = stage_model.node_loads(models, table)
    assert loads["m1"].value(point) == pytest.approx(4 * 0.79 * monomial(fit, "cd_n", 1.5) + 0.2 * FF, rel=1e-9)
    # the sizing's variable is the stack's total width, at most two finger heights
    assert stage_model.Models(fit, form=form, alias=True).width_name("nmode") == "nq2"


def test_clock_and_data_nodes_carry_their_gates(sizing, wires):
    fit = stage_model.load_fit(FIT)
    w = sizing["continuous"]
    loads = stage_model.node_loads(stage_model.Models(fit), wires)
    cg = lambda kind, width: monomial(fit, f"cg_{kind}", width)
    cd = lambda kind, width: monomial(fit, f"cd_{kind}", width)
    # q1 drives FFm's clock inverter besides the loop's
    q1 = (cd("p", w["pq1"]) + cd("n", w["nc1"]) + cg("n", w["nq1"]) + cg("p", w["pi1"]) + cg("n", w["ni1"])
          + cg("p", w["pk1"]) + cg("n", w["nk1"]) + wires["q1"])
    assert loads["q1"].value(w) == pytest.approx(q1, rel=1e-9)
    div2 = stage_model.div2_devices()
    clocked = sum(cg(*div2[name]) for name in ("xp2", "xp3", "xn3", "xn5"))
    # q23 only DIV2a's clocked gates; qk FFm's
    q23 = cd("p", w["po"]) + cd("n", w["no"]) + wires["q23"] + clocked
    assert loads["q23"].value(w) == pytest.approx(q23, rel=1e-9)
    qk = (cd("p", w["pk"]) + cd("n", w["nk"]) + cg("p", w["px3"]) + cg("p", w["py"]) + cg("n", w["ny2"])
          + cg("n", w["nmo2"]) + wires["qk"])
    assert loads["qk"].value(w) == pytest.approx(qk, rel=1e-9)
    # qa: DIV2a's output inverter, DIV2b's clocked gates and FFm's two gates
    qa = cd(*div2["xp6"]) + cd(*div2["xn6"]) + clocked + cg("p", w["px2"]) + cg("n", w["nx2"]) + wires["qa"]
    assert loads["qa"].value(w) == pytest.approx(qa, rel=1e-9)
    mode = cd("p", w["pmo"]) + cd("n", w["nmo1"]) + cg("n", w["nmode"]) + wires["mode"]
    assert loads["mode"].value(w) == pytest.approx(mode, rel=1e-9)


def test_xm_rise_by_hand(sizing, wires):
    # one unmirrored pull-up stack, so each term is one device's
    fit = stage_model.load_fit(FIT)
    w = sizing["continuous"]
    models = stage_model.Models(fit, form=stage_model.Form("nq2"))
    loads = {node: load.value(w) for node, load in stage_model.node_loads(models, wires).items()}
    r = lambda name: monomial(fit, "r_p", w[name])
    series = r("px1") + r("px2") + r("px3")
    stack = fit["stack_p"]
    delays = {name: d.value(w) for name, d in stage_model.branch_delays(models, wires).items()}
    # qk falls last: the inner nodes are charged, xm through the three
    assert delays["xm_rise_qk"] == pytest.approx(0.69 * stack * series * loads["xm"], rel=1e-9)
    # qa falls last: sx2 charges too, through px1 and px2
    assert delays["xm_rise_qa"] == pytest.approx(
        0.69 * (stack * series * loads["xm"] + (r("px1") + r("px2")) * loads["sx2"]), rel=1e-9)
    assert delays["xm_rise_e"] == pytest.approx(
        0.69 * (stack * series * loads["xm"] + (r("px1") + r("px2")) * loads["sx2"] + r("px1") * loads["sx1"]),
        rel=1e-9)
    assert delays["xm_rise_e"] > delays["xm_rise_qa"] > delays["xm_rise_qk"]


def test_div2_from_its_netlist(tmp_path):
    devices = stage_model.div2_devices(CASES / "div2_known.spice")
    assert devices["xp6"] == ("p", 3.0) and devices["xn6"] == ("n", 1.5) and devices["xn1"] == ("n", 0.42)
    assert set(devices) == set(stage_model.DIV2_DEVICES)
    # the netlist's own, as the program reads it
    assert set(stage_model.div2_devices()) == set(instances(ROOT / "spice" / "dobet_div2.spice", "dobet_div2"))
    for change in (lambda t: t.replace("xn6 q qn vss vss sky130_fd_pr__nfet_01v8\n+ w=1.5", "* gone\n+ w=1.5"),
                   lambda t: t.replace("w=1.5", "w=wide"),
                   lambda t: t.replace("sky130_fd_pr__pfet_01v8 w=3", "sky130_fd_pr__pfet_3v3 w=3")):
        path = tmp_path / "div2.spice"
        path.write_text(change((CASES / "div2_known.spice").read_text()))
        with pytest.raises(stage_model.FitError):
            stage_model.div2_devices(path)
    with pytest.raises(stage_model.FitError):
        stage_model.div2_devices(tmp_path / "absent.spice")


def test_modulus_budget_holds_at_the_optimum(sizing):
    figures = sizing["modulus"]
    period = sizing["values"]["period"]
    assert figures["decision_slack_rise"] >= -1e-15 and figures["decision_slack_fall"] >= -1e-15
    assert figures["budget"] == pytest.approx(1.85 * period)
    for edge in ("mode_rise", "mode_fall"):
        assert figures[edge] > figures["ck_to_qk"] > figures["ck_to_q1"]
        # and at 2.7 GHz: 2 T - 0.15 T - t_a = 585 ps with t_a = 100 ps
        assert figures[edge] <= (1.85 / 2.7e9 - 100 * PS) * (1 + 1e-9), edge
    assert figures["setup_slack"] >= size_div23.SETUP_MARGIN * period * (1 - 1e-6)
    assert figures["hold_slack"] > 0


def test_stacks_on_the_grid(sizing):
    widths = sizing["widths"]
    form = sizing["form"]
    for stack, (devices, _end, _inner) in stage_model.STACKS.items():
        assert len({widths[name] for name in devices}) == 1, stack
        kind = stage_model.DEVICES[devices[0]][0]
        halves = form.halves(devices[0])
        # each half one finger, on the grid
        assert halves * size_div23.MIN_WIDTH <= widths[devices[0]] <= halves * size_div23.FINGER_HEIGHT[kind], stack
        half = widths[devices[0]] / halves
        assert round(half / size_div23.GRID, 6) == round(half / size_div23.GRID), stack


def test_mirrored_sizing(sizing):
    form = sizing["form"]
    assert form == stage_model.DRAWN and "nq2" in form.mirrored
    widths = sizing["widths"]
    assert widths["nq2"] == widths["nmode"] <= 2 * size_div23.FINGER_HEIGHT["n"]
    half = widths["nq2"] / 2
    assert round(half / size_div23.GRID, 6) == round(half / size_div23.GRID)
    lines = {line.split()[0]: line for line in size_div23.netlist_lines(widths, form)}
    assert lines["xnq2b"].split()[1:4] == ["a1", "q2", "m1b"]
    assert lines["xnmodeb"].split()[1:4] == ["m1b", "mode", "vss"]
    assert f"w={size_div23.number(half)} " in lines["xnq2"] and f"w={size_div23.number(half)} " in lines["xnq2b"]


def test_a_floor_above_one_finger_needs_halves(timing):
    # px1's floor (4 um) is more than one pfet finger (2.1 um): one unmirrored stack cannot hold it
    assert size_div23.FLOORS["px1"] > size_div23.FINGER_HEIGHT["p"]
    form = stage_model.Form("nq2", {"nq2"})
    wires = size_div23.load_wires(form=form)[0]
    with pytest.raises(GPError):
        size_div23.size(stage_model.load_fit(FIT), timing, wires, form=form)


def test_budgets_hold(sizing, wires):
    budgets = sizing["budgets"]
    assert sizing["current"] <= budgets.current * (1 + 1e-6)
    assert budgets.current == pytest.approx(0.9e-3)
    assert sizing["width_sum"] <= budgets.width_sum * (1 + 1e-6)
    assert sizing["clock_load"] <= budgets.clock_load * (1 + 1e-6)
    assert sizing["clock_wire"] == pytest.approx(wires["ck"])


def test_current_counts_wires_and_ffm(sizing, wires):
    fit = stage_model.load_fit(FIT)
    w = sizing["continuous"]
    models = stage_model.Models(fit)
    with_wires = size_div23.supply_current(models, wires).value(w)
    bare = size_div23.supply_current(models, dict.fromkeys(wires, 1e-21)).value(w)
    toggled = sum(wires[node] for node in size_div23.TOGGLING)
    data = sum(wires[node] for node in size_div23.DATA_NODES)
    fixed = sum(wires[node] for node in stage_model.DIV2A_NODES)
    assert fixed > 0
    expected = size_div23.OVERHEAD * fit["vdd_tt"] * size_div23.CURRENT_FREQUENCY * (0.5 * toggled + data / 8)
    assert with_wires - bare == pytest.approx(expected, rel=1e-6)
    # the clocked gates' charge goes through the buffer, once every input cycle
    gates = size_div23.clock_gates(models, "_tt").value(w)
    assert size_div23.clock_current(models).value(w) == pytest.approx(
        size_div23.OVERHEAD * fit["vdd_tt"] * size_div23.CURRENT_FREQUENCY * gates, rel=1e-9)


def test_a_stage_without_ffm_has_no_ffm_branches(wires, timing):
    fit = stage_model.load_fit(FIT)
    models = stage_model.Models(fit, stage_model.FLIP_FLOPS)
    delays = stage_model.branch_delays(models, wires)
    assert "a1_rise" in delays and "q23_rise" in delays
    assert not {"xm_rise_qa", "ym_fall", "mode_rise", "mode_fall", "qk_rise", "qa_fall", "e_fall"} & set(delays)
    paths = size_div23.period_paths(models, wires, timing)
    assert "mode_rise_budget" not in paths and "setup_xm_after_qa" not in paths
    assert size_div23.deadline_paths(models, wires, timing) == {}
    with pytest.raises(stage_model.Absent):
        models.resistance("px1")
    # q1 without FFm's clock inverter
    point = dict.fromkeys(stage_model.DEVICES, 1.0)
    full = stage_model.node_loads(stage_model.Models(fit), wires)["q1"].value(point)
    assert stage_model.node_loads(models, wires)["q1"].value(point) < full


def test_missing_wires_take_the_median_of_their_kind():
    table = {"a1": 1 * FF, "b1": 3 * FF, "q1": 10 * FF, "f1": 2 * FF, "m1": 4 * FF}
    nodes, estimated = size_div23.node_wires(table)
    assert nodes["a1"] == 1 * FF and nodes["m1"] == 4 * FF
    # inner series nodes from f1 and m1, signal nets from a1, b1 and q1
    assert nodes["sx1"] == pytest.approx(3 * FF) and nodes["fy"] == pytest.approx(3 * FF)
    assert nodes["xm"] == pytest.approx(3 * FF) and nodes["mode"] == pytest.approx(3 * FF)
    assert nodes["div2a_y"] == pytest.approx(3 * FF)
    assert "a1" not in estimated and {"sx1", "xm", "mode", "q23", "qa", "qan"} <= set(estimated)
    with pytest.raises(wire_table.WireError):
        size_div23.node_wires({"a1": FF})


def test_committed_wires_hold_every_net_of_the_drawn_form():
    _nets, estimated = size_div23.load_wires()
    assert estimated == []


def netlist_form():
    return stage_fit.netlist_form(NETLIST)


def test_netlist_has_the_programs_devices(netlist):
    # the netlist's devices, nodes and models are the program's, in the form the netlist draws
    form = netlist_form()
    widths = stage_fit.netlist_widths(NETLIST)
    expected = size_div23.instances(widths, form)
    assert set(netlist) == set(expected), f"{sorted(set(netlist) ^ set(expected))}"
    for instance, (drain, gate, source, body, model, _w, *_j) in expected.items():
        positional, _parameters = netlist[instance]
        assert positional == [drain, gate, source, body, model], instance


def test_netlist_carries_the_grid_widths(sizing, netlist):
    # fails until spice/dobet_div23.spice carries the program's sizes in the program's form
    assert netlist_form() == sizing["form"], f"netlist draws {netlist_form().describe()}"
    fit = stage_model.load_fit(FIT)
    expected = size_div23.instances(sizing["widths"], sizing["form"])
    assert set(netlist) == set(expected)
    for instance, (*_nodes, w, ad, as_, pd, ps) in expected.items():
        _positional, parameters = netlist[instance]
        assert float(parameters["l"]) == fit_length(), f"{instance}: l differs from the fit's"
        assert float(parameters["w"]) == w, f"{instance}: w={parameters['w']} in the netlist, {w} from the program"
    print(f"netlist: {len(expected)} widths agree")


def fit_length():
    return json.loads(FIT.read_text())["length_um"]


def test_netlist_lines_known_answers():
    widths = dict.fromkeys(stage_model.DEVICES, 1.0)
    widths.update(nq2=2.0, nmode=2.0, pa1=1.15)
    lines = {line.split()[0]: line for line in size_div23.netlist_lines(widths, stage_model.Form("nq2"))}
    assert len(lines) == len(stage_model.DEVICES)
    assert lines["xpa1"] == ("xpa1 a1 ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.15 l=0.15 ad=0.3335 as=0.3335 "
                             "pd=2.88 ps=2.88")
    # nq2's end contact on a1, the bare m1 side 0.39 x 2 / 2
    assert lines["xnq2"] == "xnq2 a1 q2 m1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.39 pd=4.58 ps=0.39"
    assert lines["xnmode"] == ("xnmode m1 mode vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.39 as=0.58 "
                               "pd=0.39 ps=4.58")
    assert lines["xpx2"].endswith("w=1 l=0.15 ad=0.195 as=0.195 pd=0.39 ps=0.39")
    # a mirrored stack: halves of w / 2, the shared rail contact halved
    form = stage_model.Form("nq2", {"px1"})
    lines = {line.split()[0]: line for line in size_div23.netlist_lines(dict(widths, px1=4.0, px2=4.0, px3=4.0), form)}
    assert lines["xpx1b"] == "xpx1b sx1b e vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.39 as=0.29 pd=0.39 ps=0.29"
    assert lines["xpx3b"] == "xpx3b xm qk sx2b vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.39 pd=4.58 ps=0.39"


def test_every_mosfet_has_junctions(netlist):
    mosfets = {name: parameters for name, (positional, parameters) in netlist.items()
               if positional[-1].startswith("sky130_fd_pr__") and "fet_" in positional[-1]}
    assert len(mosfets) >= len(stage_model.FLIP_FLOPS)
    for name, parameters in mosfets.items():
        for key in ["ad", "as", "pd", "ps"]:
            assert key in parameters, f"{name} has no {key}"
            assert float(parameters[key]) > 0, f"{name}: {key}={parameters[key]}"


def test_grid_widths_entry_point(sizing):
    assert size_div23.grid_widths(FIT) == sizing["widths"]
    assert set(sizing["widths"]) == set(stage_model.DEVICES)
    for width in sizing["widths"].values():
        assert size_div23.MIN_WIDTH <= width <= size_div23.MAX_WIDTH
        assert round(width / size_div23.GRID, 6) == round(width / size_div23.GRID)


def test_json_output():
    run = subprocess.run([sys.executable, "-m", "gp.size_div23", "--json"], cwd=ROOT,
                         capture_output=True, text=True, check=True)
    document = json.loads(run.stdout)
    assert document["widths_um"] == size_div23.grid_widths(FIT)
    assert document["form"] == {"a1": "nq2", "mirrored": ["nq2", "px1"]}
    assert any(name.startswith("dominance_") for name in document["active"])
    # each mirrored stack's devices twice: nq2 and nmode, px1 to px3
    assert len(document["netlist"]) == len(stage_model.DEVICES) + 5
    assert set(document["corners"]) == set(stage_fit.SIZING_CORNERS)
    for corner in document["corners"].values():
        assert set(corner["transitions_s"]) == set(stage_fit.TRANSITIONS)
        assert corner["modulus_at_2g7_s"]["budget"] == pytest.approx(685.2 * PS, rel=1e-3)


def test_command_prints_both_corners():
    run = subprocess.run([sys.executable, "-m", "gp.size_div23", "--netlist"], cwd=ROOT, capture_output=True,
                         text=True)
    assert run.returncode == 0, run.stderr
    for corner in stage_fit.SIZING_CORNERS:
        assert f"size_div23: {corner}, 1.62 V" in run.stdout
    assert "clock load" in run.stdout and "current at 2.5 GHz" in run.stdout
    assert "FFm at 2.7 GHz" in run.stdout
    assert "xnmode m1 mode vss vss sky130_fd_pr__nfet_01v8" in run.stdout
    run = subprocess.run([sys.executable, "-m", "gp.size_div23", "--mirrored", "pa1"], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode != 0 and "widths" not in run.stdout


# ratioed nodes at the skewed corners

def dominance_margins(fit, width):
    """W_strong / (k W_weak) of each ratioed node; the modulus stack as its series equivalent."""
    stack = 2 / (1 / width["nq2"] + 1 / width["nmode"])
    return {
        "dominance_nq1_over_pa1": width["nq1"] / (fit["k_pull_down_degraded"] * width["pa1"]),
        "dominance_stack_over_pa1": stack / (fit["k_pull_down_stack"] * width["pa1"]),
        "dominance_na2_over_pa2": width["na2"] / (fit["k_pull_down"] * width["pa2"]),
        "dominance_pq1_over_nc1": width["pq1"] / (fit["k_pull_up"] * width["nc1"]),
        "dominance_pq2_over_nc2": width["pq2"] / (fit["k_pull_up"] * width["nc2"]),
    }


def test_dominance_constraints_are_active(sizing):
    solution = sizing["solution"]
    names = [name for name in solution.slack if name.startswith("dominance_")]
    assert sorted(names) == sorted(size_div23.RATIOED)
    active = [name for name in solution.active if name.startswith("dominance_")]
    print(f"dominance: active {active}")
    assert active, "no dominance constraint is active"
    assert all(solution.multipliers[name] > 0 for name in active)


def test_dominance_holds_at_the_optimum(sizing):
    fit = stage_model.load_fit(FIT)
    margins = dominance_margins(fit, sizing["continuous"])
    for name, margin in margins.items():
        assert margin >= 1 - 1e-6, f"{name}: W_strong / (k W_weak) = {margin:.6f}"
        if name in sizing["solution"].active:
            assert margin == pytest.approx(1.0, rel=1e-5)


def test_dominance_holds_on_the_grid(sizing):
    fit = stage_model.load_fit(FIT)
    for name, margin in dominance_margins(fit, sizing["widths"]).items():
        assert margin >= 1 - 1e-12, f"{name}: {margin:.6f} on the grid"


def test_grid_rounding_keeps_dominance():
    fit = stage_model.load_fit(FIT)
    widths = dict.fromkeys(stage_model.DEVICES, 1.0)
    # pa1 just over its bound from the stack: one grid step narrower
    widths.update(nq2=2.0, nmode=2.0, pa1=round(2.0 / fit["k_pull_down_stack"] + 0.003, 3))
    widths.update(nq1=2.0, pq1=9.0, pq2=9.0, na2=1.0, pa2=1.0)
    kept = size_div23.keep_dominance(fit, widths, stage_model.DRAWN)
    assert kept["pa1"] == pytest.approx(widths["pa1"] - size_div23.GRID)
    assert dominance_margins(fit, kept)["dominance_stack_over_pa1"] >= 1


def test_ratios_come_from_the_skewed_corners():
    document = json.loads(FIT.read_text())
    assert sorted(characterise.RATIO_CORNERS) == ["fs_cold", "fs_hot", "sf_cold", "sf_hot"]
    for name in characterise.RATIO_CORNERS:
        corner = document["corners"][name]
        assert corner["process"] == name[:2] and corner["vdd"] == 1.62
        assert corner["temp"] == (105 if name.endswith("hot") else -40)
    refit = characterise.fits(document["corners"])
    for key, value in document["fit"].items():
        assert refit[key] == pytest.approx(value, rel=1e-9), f"{key} differs from the corner tables"


def test_infeasible_dominance_fails(timing, wires):
    fit = dict(stage_model.load_fit(FIT))
    fit["k_pull_up"] = 100.0
    with pytest.raises(GPError):
        size_div23.size(fit, timing, wires)


def test_infeasible_budget_fails(timing, wires):
    with pytest.raises(GPError):
        size_div23.size(stage_model.load_fit(FIT), timing, wires, size_div23.Budgets(current=0.2e-3))


# fit file

def garble(tmp_path, change):
    document = json.loads(FIT.read_text())
    change(document)
    path = tmp_path / "fit.json"
    path.write_text(json.dumps(document))
    return path


@pytest.mark.parametrize("change", [
    lambda d: d["fit"].pop("k_pull_up"),
    lambda d: d["fit"].update(r_n=[float("nan"), -1.1]),
    lambda d: d["fit"].update(cg_p=[1e-15, -1.0]),
    lambda d: d["fit"].update(k_pull_down=-0.7),
    lambda d: d["fit"].update(stack_n="0.9"),
    lambda d: d["fit"].pop("stack_p"),
    lambda d: d["fit"].update(cd_n=[8e-16]),
    lambda d: d.pop("fit"),
    lambda d: d.update(generated="by hand"),
], ids=["missing", "nan", "sign", "negative", "text", "no_stack_p", "short", "no_fit", "not_generated"])
def test_garbled_fit_fails(tmp_path, change):
    with pytest.raises(stage_model.FitError):
        stage_model.load_fit(garble(tmp_path, change))


def test_unreadable_fit_fails(tmp_path):
    with pytest.raises(stage_model.FitError):
        stage_model.load_fit(tmp_path / "absent.json")
    truncated = tmp_path / "truncated.json"
    truncated.write_text(FIT.read_text()[:2000])
    with pytest.raises(stage_model.FitError):
        stage_model.load_fit(truncated)
    fit = dict(stage_model.load_fit(FIT))
    del fit["r_p"]
    with pytest.raises(stage_model.FitError):
        size_div23.size(fit, stage_model.TABLES, size_div23.load_wires()[0])


def test_gp_modules_import_at_the_top_only():
    # each module imports alone in a fresh interpreter, and none imports another of gp inside a
    # function (the way an import circle is hidden)
    for path in sorted((ROOT / "gp").glob("*.py")):
        run = subprocess.run([sys.executable, "-c", f"import gp.{path.stem}"], cwd=ROOT, capture_output=True,
                             text=True)
        assert run.returncode == 0, f"{path.stem}: {run.stderr}"
        for function in ast.walk(ast.parse(path.read_text())):
            if not isinstance(function, (ast.FunctionDef, ast.AsyncFunctionDef)):
                continue
            for node in ast.walk(function):
                names = [node.module or ""] if isinstance(node, ast.ImportFrom) else \
                    [alias.name for alias in node.names] if isinstance(node, ast.Import) else []
                assert not any(name.split(".")[0] == "gp" for name in names), f"{path.stem}.{function.name}"


def test_shared_reader_names_the_file_and_its_error(tmp_path):
    # the one JSON reader of the fit, the wire table and the stage fit: each caller's own error,
    # with the path, for a missing file, a garbled file and a document that its check rejects
    class Own(ValueError):
        pass

    def check(document):
        if "key" not in document:
            raise Own("no key")
        return document["key"]

    good = tmp_path / "good.json"
    good.write_text('{"key": 3}')
    assert stage_model.read_json(good, "a table", Own) == {"key": 3}
    assert stage_model.read_json(good, "a table", Own, check) == 3
    cases = {tmp_path / "absent.json": "cannot read a table", tmp_path / "garbled.json": "not JSON",
             tmp_path / "keyless.json": "no key"}
    (tmp_path / "garbled.json").write_text('{"key": ')
    (tmp_path / "keyless.json").write_text('{"other": 3}')
    for path, message in cases.items():
        with pytest.raises(Own) as raised:
            stage_model.read_json(path, "a table", Own, check)
        assert str(raised.value).startswith(f"{path}: ") and message in str(raised.value)
    # an error of another kind from the check is not taken for the caller's
    with pytest.raises(KeyError):
        stage_model.read_json(good, "a table", Own, lambda document: document["other"])


def test_command_fails_on_a_bad_fit(tmp_path):
    bad = tmp_path / "bad.json"
    bad.write_text("{garbled")
    assert size_div23.main(["--fit", str(tmp_path / "absent.json")]) != 0
    run = subprocess.run([sys.executable, "-m", "gp.size_div23", "--fit", str(bad)], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "widths" not in run.stdout
    assert size_div23.main(["--wires", str(tmp_path / "absent.json")]) != 0
    assert size_div23.main(["--wires", str(bad)]) != 0


def test_missing_models_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(FileNotFoundError, match="PDK_ROOT"):
        characterise.models_path()
    assert characterise.main(["--build", str(tmp_path / "build"), "--out", str(tmp_path / "fit.json")]) != 0
    assert not (tmp_path / "fit.json").exists()


def test_second_solve_trims_free_widths(sizing):
    # same period, no more width than the first solve left
    first, trimmed = sizing["solution"].values, sizing["values"]
    form = sizing["form"]
    assert size_div23.sum_widths(form).value(trimmed) <= size_div23.sum_widths(form).value(first) + 1e-6
    assert trimmed["period"] <= first["period"] * (1 + size_div23.PERIOD_HOLD) * (1 + 1e-6)


def test_widths_set_after_the_program(sizing):
    # the drawn widths carry the changes made after the program, on the grid, and keep its ratios
    fit = stage_model.load_fit(FIT)
    for name, width in size_div23.AFTER_PROGRAM.items():
        assert sizing["widths"][name] == width, name
        assert round(width / size_div23.GRID, 6) == round(width / size_div23.GRID), name
    assert size_div23.AFTER_PROGRAM["pq2"] >= fit["k_pull_up"] * size_div23.AFTER_PROGRAM["nc2"]
    # the program's own widths are left as it solved them
    assert sizing["continuous"]["nc2"] != pytest.approx(size_div23.AFTER_PROGRAM["nc2"], rel=1e-3)
