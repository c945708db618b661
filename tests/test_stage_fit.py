"""The delay model refitted to the 2/3 stage's simulated transitions, and its comparison command"""

import copy
import json
import subprocess
import sys
from pathlib import Path

import pytest

from gp import compare, size_div23, stage_fit, stage_model
from gp import wires as wire_table
from model.characterise import PHASE_TRANSITIONS

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
STAGE_FIT = ROOT / "gp" / "stage_fit.json"
DRAWN_NETLIST = CASES / "div23_widths.spice"
MIRRORED_NETLIST = CASES / "div23_mirrored.spice"
PS = 1e-12


@pytest.fixture(scope="module")
def stored():
    return json.loads(STAGE_FIT.read_text())


@pytest.fixture(scope="module")
def cores(stored):
    return stage_fit.cores_of(stored)


def write(tmp_path, document, name="stage_fit.json"):
    path = tmp_path / name
    path.write_text(json.dumps(document))
    return path


def model_params(corner, phases, high_share, div23, other_vdd_scale=1.3):
    """A model bench parameter file: the figures at 1.62 V and scaled ones at 1.80 V."""
    labels = {f"{node}_{direction}": phase for node, direction, _e, _l, phase in PHASE_TRANSITIONS}
    def point(vdd, scale):
        return {"vdd": vdd, "high_share": high_share,
                "phases": {name: [t * scale, labels[name]] for name, t in phases.items()},
                "delays": {"1e+09": {"div23_by2": div23["by2"] * scale, "div23_by3": div23["by3"] * scale},
                           "2.7e+09": {"div23_by2": 1e-9, "div23_by3": 1e-9}}}
    return {"corner": corner, "points": [point(1.8, other_vdd_scale), point(1.62, 1.0)]}


def params_files(tmp_path, core):
    paths = []
    for corner in stage_fit.SIZING_CORNERS:
        figures = core["corners"][corner]
        path = tmp_path / corner / "model_params.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(model_params(corner, figures["phases_s"], figures["high_share"],
                                                figures["div23_s"])))
        paths.append(str(path))
    return paths


# the transitions and kinds

def test_transitions_are_the_model_benchs():
    edges = {f"{node}_{direction}": edge for node, direction, edge, _level, _phase in PHASE_TRANSITIONS}
    assert set(stage_fit.TRANSITIONS) == set(edges)
    for name, (edge, path) in stage_fit.TRANSITIONS.items():
        assert edge == edges[name], f"{name} starts at ck {edges[name]}"
        # the path ends in the transition itself (a1/a2 fall end in their input pull-down)
        assert path[-1] == name
        assert all(branch in stage_model.BRANCH_KINDS for branch in path)


def test_every_kind_is_determined_by_a_transition():
    kinds = {stage_model.BRANCH_KINDS[b] for _edge, path in stage_fit.TRANSITIONS.values() for b in path}
    assert kinds == set(stage_model.KINDS)
    models = stage_model.Models(stage_model.load_fit(stage_model.FIT))
    assert set(stage_model.branch_delays(models, size_div23.load_wires()[0])) == set(stage_model.BRANCH_KINDS)


# the stored fit

def test_stored_fit_reproduces_its_figures(stored, cores):
    timing, _document = stage_fit.load(STAGE_FIT)
    errors = stage_fit.errors(cores, timing)
    assert len(errors) == len(cores) * 2 * len(stage_fit.TRANSITIONS)
    (core, corner, name), worst = stage_fit.worst(errors)
    print(f"\nstage fit: worst {worst:+.1%} at {core} {corner} {name}")
    assert abs(worst) <= stage_fit.TOLERANCE
    assert stored["worst_error"] == {"core": core, "corner": corner, "transition": name,
                                     "error": pytest.approx(worst, rel=1e-9)}


def test_each_core_carries_its_own_wiring(stored):
    drawn = {entry["name"]: entry for entry in stored["cores"]}["drawn"]
    # the old extraction of the drawn core, in fF
    assert drawn["wires"]["nets_f"]["q1"] == pytest.approx(10.15e-15, abs=0.005e-15)
    assert drawn["wires"]["nets_f"]["a1"] == pytest.approx(5.87e-15, abs=0.005e-15)
    # a core drawn before FFm: its flip-flops only, nmode on a1
    assert set(drawn["widths_um"]) == set(stage_model.FLIP_FLOPS)
    assert stage_fit.core_form(drawn) == stage_model.BEFORE_FFM


def test_the_old_core_keeps_its_form(stored, cores):
    # the old core in the form with nq2 on a1 (bare m1, nq2's channel) reads its a1 rise otherwise
    timing, _ = stage_fit.load(STAGE_FIT)
    drawn = cores[0]
    own = stage_fit.transitions(drawn.models["ss_cold"], drawn.wires, drawn.widths, timing)
    entry = dict(stored["cores"][0], form=stage_model.Form("nq2").entry())
    other = stage_fit.Core(entry, stage_fit.corner_fits())
    moved = stage_fit.transitions(other.models["ss_cold"], other.wires, other.widths, timing)
    assert moved["a1_rise"] != pytest.approx(own["a1_rise"], rel=0.02)
    assert moved["q1_fall"] == pytest.approx(own["q1_fall"], rel=1e-12)


def test_stored_factors_are_a_fresh_refit(stored, cores):
    refit = stage_fit.fit_timing(cores)
    for key, value in stored["fit"]["factors"].items():
        assert refit.factors[key] == pytest.approx(value, rel=1e-9)
    assert refit.clock == pytest.approx(stored["fit"]["clock_s"], rel=1e-9)


def test_refit_command_reproduces_the_stored_file(tmp_path, stored):
    path = write(tmp_path, stored)
    assert stage_fit.main(["refit", "--stage-fit", str(path)]) == 0
    again = json.loads(path.read_text())
    assert again["cores"] == stored["cores"]
    for key, value in stored["fit"]["factors"].items():
        assert again["fit"]["factors"][key] == pytest.approx(value, rel=1e-9)


@pytest.mark.parametrize("key", stage_model.KINDS + ["clock"])
@pytest.mark.parametrize("scale", [2.0, 0.5])
def test_a_factor_of_two_is_caught(tmp_path, stored, cores, key, scale):
    timing, _ = stage_fit.load(STAGE_FIT)
    factors = dict(timing.factors)
    clock = timing.clock
    if key == "clock":
        clock *= scale
    else:
        factors[key] *= scale
    slipped = stage_fit.refit_timing(factors, clock, stage_fit.high_shares(cores))
    _where, worst = stage_fit.worst(stage_fit.errors(cores, slipped))
    assert abs(worst) > stage_fit.TOLERANCE, f"{key} x {scale} stays within the tolerance"
    document = copy.deepcopy(stored)
    if key == "clock":
        document["fit"]["clock_s"] = clock
    else:
        document["fit"]["factors"][key] = factors[key]
    with pytest.raises(stage_fit.StageFitError):
        stage_fit.load(write(tmp_path, document))


def test_a_small_slip_in_a_factor_is_caught(tmp_path, stored):
    # within the tolerance, but no longer what the figures give
    document = copy.deepcopy(stored)
    document["fit"]["factors"]["inverter"] *= 1.01
    with pytest.raises(stage_fit.StageFitError, match="inverter"):
        stage_fit.load(write(tmp_path, document))


def test_a_garbled_figure_is_caught(tmp_path, stored):
    document = copy.deepcopy(stored)
    document["cores"][0]["corners"]["ss_cold"]["phases_s"]["q1_fall"] *= 2
    with pytest.raises(stage_fit.StageFitError):
        stage_fit.load(write(tmp_path, document))


def test_a_garbled_wire_figure_is_caught(tmp_path, stored):
    # the wiring enters every prediction: a1's wire doubled moves a1's transitions off the fit
    document = copy.deepcopy(stored)
    document["cores"][0]["wires"]["nets_f"]["a1"] *= 2
    with pytest.raises(stage_fit.StageFitError):
        stage_fit.load(write(tmp_path, document))


@pytest.mark.parametrize("change", [
    lambda d: d["fit"]["factors"].pop("evaluate"),
    lambda d: d["fit"]["factors"].update(evaluate=-2.0),
    lambda d: d["fit"]["factors"].update(evaluate=float("nan")),
    lambda d: d["fit"]["factors"].update(evaluate="2.2"),
    lambda d: d["fit"].pop("clock_s"),
    lambda d: d.pop("fit"),
    lambda d: d.update(cores=[]),
    lambda d: d["cores"].append(copy.deepcopy(d["cores"][0])),
    lambda d: d["cores"][0].pop("name"),
    lambda d: d["cores"][0]["corners"].pop("ss_hot"),
    lambda d: d["cores"][0]["corners"]["ss_hot"]["phases_s"].pop("a2_fall"),
    lambda d: d["cores"][0]["corners"]["ss_hot"]["phases_s"].update(a2_fall=0.0),
    lambda d: d["cores"][0]["corners"]["ss_hot"].update(high_share=1.5),
    lambda d: d["cores"][0]["widths_um"].pop("nc2"),
    lambda d: d["cores"][0]["widths_um"].update(px9=1.0),
    lambda d: d["cores"][0].pop("form"),
    lambda d: d["cores"][0].update(form={"a1": "nq1", "mirrored": []}),
    lambda d: d["cores"][0].update(form={"a1": "nmode", "mirrored": ["px9"]}),
    lambda d: d["cores"][0]["wires"]["nets_f"].pop("q1"),
    lambda d: d["cores"][0]["wires"]["nets_f"].update(q1=-1e-15),
    lambda d: d.update(tolerance=0.5),
    lambda d: d.update(generated="by hand"),
], ids=["missing", "negative", "nan", "text", "no_clock", "no_fit", "no_cores", "core_twice", "no_name",
        "no_corner", "no_transition", "zero", "share", "no_width", "unknown_device", "no_form", "unknown_form",
        "unknown_stack", "no_wire", "negative_wire",
        "eased", "not_generated"])
def test_garbled_stage_fit_fails(tmp_path, stored, change):
    document = copy.deepcopy(stored)
    change(document)
    with pytest.raises(stage_fit.StageFitError):
        stage_fit.load(write(tmp_path, document))


def test_unreadable_stage_fit_fails(tmp_path):
    with pytest.raises(stage_fit.StageFitError):
        stage_fit.load(tmp_path / "absent.json")
    truncated = tmp_path / "truncated.json"
    truncated.write_text(STAGE_FIT.read_text()[:1500])
    with pytest.raises(stage_fit.StageFitError):
        stage_fit.load(truncated)
    assert stage_fit.main(["refit", "--stage-fit", str(tmp_path / "absent.json")]) != 0


# the fit on figures with a known answer

def known_entry(name, widths, wires, factors, clock, form=stage_model.BEFORE_FFM):
    fits = stage_fit.corner_fits()
    timing = stage_model.Timing(factors, clock, 0.5, 0.5, "known")
    corners = {}
    for corner in stage_fit.SIZING_CORNERS:
        models = stage_model.Models(fits[corner], widths, form)
        corners[corner] = {"corner": corner, "phases_s": stage_fit.transitions(models, wires, widths, timing),
                           "high_share": 0.5, "div23_s": {"by2": 3e-10, "by3": 3e-10}}
    return {"name": name, "form": form.entry(), "widths_um": widths, "wires": {"nets_f": wires}, "corners": corners}


def known_cores(entries):
    fits = stage_fit.corner_fits()
    return [stage_fit.Core(entry, fits) for entry in entries]


def test_fit_recovers_known_factors(stored):
    drawn = stored["cores"][0]
    widths, wires = drawn["widths_um"], drawn["wires"]["nets_f"]
    factors = {kind: 1.5 + 0.5 * index for index, kind in enumerate(stage_model.KINDS)}
    timing = stage_fit.fit_timing(known_cores([known_entry("a", widths, wires, factors, 30 * PS)]))
    for kind, value in factors.items():
        assert timing.factors[kind] == pytest.approx(value, rel=1e-6), kind
    assert timing.clock == pytest.approx(30 * PS, rel=1e-6)
    # one kind doubled in the figures comes back doubled, the others unchanged
    doubled = dict(factors, inverter=2 * factors["inverter"])
    timing = stage_fit.fit_timing(known_cores([known_entry("a", widths, wires, doubled, 30 * PS)]))
    assert timing.factors["inverter"] == pytest.approx(2 * factors["inverter"], rel=1e-6)
    assert timing.factors["evaluate"] == pytest.approx(factors["evaluate"], rel=1e-6)


def test_fit_takes_every_core(stored):
    drawn = stored["cores"][0]
    widths, wires = drawn["widths_um"], drawn["wires"]["nets_f"]
    factors = {kind: 2.0 for kind in stage_model.KINDS}
    other_widths = {name: round(width * 1.5, 3) for name, width in widths.items()}
    other_wires = {net: value * 0.6 for net, value in wires.items()}
    first = known_entry("first", widths, wires, factors, 30 * PS)
    second = known_entry("second", other_widths, other_wires, factors, 30 * PS)
    # two cores of one law: the law comes back, each core with its own widths and wires
    timing = stage_fit.fit_timing(known_cores([first, second]))
    assert timing.factors == {kind: pytest.approx(2.0, rel=1e-6) for kind in stage_model.KINDS}
    # a second core whose figures are 20 % slower pulls the factors between the two
    slow = copy.deepcopy(second)
    for figures in slow["corners"].values():
        figures["phases_s"] = {name: 1.2 * t for name, t in figures["phases_s"].items()}
    both = known_cores([first, slow])
    timing = stage_fit.fit_timing(both)
    errors = stage_fit.errors(both, timing)
    assert any(core == "first" and error > 0.01 for (core, _c, _n), error in errors.items())
    assert any(core == "second" and error < -0.01 for (core, _c, _n), error in errors.items())


def test_a_core_needs_its_wiring(stored):
    entry = copy.deepcopy(stored["cores"][0])
    del entry["wires"]["nets_f"]["m1"]
    with pytest.raises(stage_fit.StageFitError, match="m1"):
        stage_fit.core_wires(entry)


def test_refit_timing_takes_the_shorter_phases():
    timing = stage_fit.refit_timing({}, 1e-11, [0.53, 0.51])
    assert (timing.high, timing.low) == (pytest.approx(0.51), pytest.approx(0.47))
    timing = stage_fit.refit_timing({}, 1e-11, [0.51, 0.53])
    assert (timing.high, timing.low) == (pytest.approx(0.51), pytest.approx(0.47))
    assert stage_fit.refit_timing({}, 1e-11, [0.53]).high == pytest.approx(0.53)


def test_worst_picks_the_largest_magnitude():
    assert stage_fit.worst({"a": 0.05, "b": -0.08}) == ("b", -0.08)
    assert stage_fit.worst({"b": -0.08, "a": 0.05}) == ("b", -0.08)
    assert stage_fit.worst({"a": 0.09, "b": -0.08}) == ("a", 0.09)


# adding a core

def test_netlist_widths():
    widths = stage_fit.netlist_widths(DRAWN_NETLIST)
    # the flip-flops, a continued card, and the one FFm device drawn; other devices and dobet_div2 not
    assert widths["nf1"] == 3.99 and widths["nc2"] == 0.42 and widths["pqb"] == 0.84
    assert set(widths) == set(stage_model.FLIP_FLOPS) | {"pqb"}
    assert stage_fit.netlist_form(DRAWN_NETLIST) == stage_model.BEFORE_FFM


def test_netlist_form_and_mirrored_halves(tmp_path):
    # the drawn order with a mirrored decode stack: each half's width adds to its device
    widths = stage_fit.netlist_widths(MIRRORED_NETLIST)
    assert widths["px1"] == 4.0 and widths["px3"] == 4.0 and widths["nq2"] == widths["nmode"] == 2.0
    assert stage_fit.netlist_form(MIRRORED_NETLIST) == stage_model.Form("nq2", {"px1"})
    assert stage_fit.device_of("xpx1b") == "px1" and stage_fit.device_of("xpb1") == "pb1"
    # both modulus devices on a1, or neither: not a form
    for text in (MIRRORED_NETLIST.read_text().replace("xnmode m1 mode vss", "xnmode a1 mode vss"),
                 MIRRORED_NETLIST.read_text().replace("xnq2 a1 q2 m1", "xnq2 m2 q2 m1")):
        path = tmp_path / "bad.spice"
        path.write_text(text)
        with pytest.raises(stage_fit.StageFitError):
            stage_fit.netlist_form(path)


@pytest.mark.parametrize("change", [
    lambda t: t.replace("xnc2 q2 ck vss vss sky130_fd_pr__nfet_01v8 w=0.42", "* xnc2 gone"),
    lambda t: t.replace("w=0.77", "w=wide"),
    lambda t: t.replace("w=0.77", "w=-0.77"),
    lambda t: t.replace(".subckt dobet_div23", ".subckt dobet_other"),
    lambda t: t + "\n.subckt dobet_div23 a\nxpa1 a ck vdd vdd sky130_fd_pr__pfet_01v8 w=1\n.ends\n",
], ids=["missing", "text", "negative", "no_subckt", "twice"])
def test_garbled_netlist_fails(tmp_path, change):
    path = tmp_path / "div23.spice"
    path.write_text(change(DRAWN_NETLIST.read_text()))
    with pytest.raises(stage_fit.StageFitError):
        stage_fit.netlist_widths(path)


def old_wires(tmp_path, stored):
    """A wire table of the stored core's extraction, with the one FFm net of the test netlist."""
    nets = dict(stored["cores"][0]["wires"]["nets_f"], qbn=1e-15)
    path = tmp_path / "wires_old.json"
    path.write_text(json.dumps({"generated": "by gp/wires.py (the stored core's figures, for a test)",
                                "source": "stage_fit.json", "nets_f": nets}))
    return path


def test_add_command_adds_a_core(tmp_path, stored):
    path = write(tmp_path, stored)
    params = params_files(tmp_path, stored["cores"][0])
    wires = old_wires(tmp_path, stored)
    # the drawn core's figures again under another name, with its own wiring: the law and the fit stay
    run = stage_fit.main(["add", "again", *params, "--netlist", str(DRAWN_NETLIST),
                          "--wires", str(wires), "--stage-fit", str(path)])
    assert run == 0
    document = json.loads(path.read_text())
    assert [entry["name"] for entry in document["cores"]] == ["drawn", "again"]
    assert stage_fit.newest_core(document)["widths_um"]["pqb"] == 0.84
    assert stage_fit.newest_core(document)["form"] == stage_model.BEFORE_FFM.entry()
    for key, value in stored["fit"]["factors"].items():
        assert document["fit"]["factors"][key] == pytest.approx(value, rel=1e-6)
    timing, _ = stage_fit.load(path)
    assert timing.factors["inverter"] == pytest.approx(stored["fit"]["factors"]["inverter"], rel=1e-6)
    # the same name again replaces it
    assert stage_fit.main(["add", "again", *params, "--netlist", str(DRAWN_NETLIST),
                           "--wires", str(wires), "--stage-fit", str(path)]) == 0
    assert len(json.loads(path.read_text())["cores"]) == 2


def test_add_command_fails_on_bad_inputs(tmp_path, stored):
    path = write(tmp_path, stored)
    params = params_files(tmp_path, stored["cores"][0])
    before = path.read_text()
    common = ["--netlist", str(DRAWN_NETLIST), "--stage-fit", str(path)]
    assert stage_fit.main(["add", "bad", params[0], *common]) != 0
    assert stage_fit.main(["add", "bad", *params, "--wires", str(tmp_path / "absent.json"), *common]) != 0
    assert stage_fit.main(["add", "bad", *params, "--netlist", str(tmp_path / "absent.spice"),
                           "--stage-fit", str(path)]) != 0
    # figures that the law cannot reach within the tolerance: nothing is written
    slow = copy.deepcopy(stored["cores"][0])
    for figures in slow["corners"].values():
        figures["phases_s"] = {name: 1.5 * t for name, t in figures["phases_s"].items()}
    slow_params = params_files(tmp_path / "slow", slow)
    assert stage_fit.main(["add", "slow", *slow_params, *common]) != 0
    assert path.read_text() == before


# reading the model bench's parameters

def test_read_run_takes_the_sizing_supply(tmp_path, stored):
    figures = stored["cores"][0]["corners"]["ss_hot"]
    path = write(tmp_path, model_params("ss_hot", figures["phases_s"], 0.53, figures["div23_s"]), "hot.json")
    run = stage_fit.read_run(path)
    assert run["corner"] == "ss_hot"
    assert run["phases_s"] == figures["phases_s"]
    assert run["high_share"] == 0.53
    assert run["div23_s"] == figures["div23_s"]
    # the other supply's point first or last, the 1.62 V figures either way
    document = model_params("ss_hot", figures["phases_s"], 0.53, figures["div23_s"])
    document["points"].reverse()
    assert stage_fit.read_run(write(tmp_path, document, "reversed.json"))["phases_s"] == figures["phases_s"]


def bad_params(change, stored):
    figures = stored["cores"][0]["corners"]["ss_hot"]
    document = model_params("ss_hot", figures["phases_s"], 0.53, figures["div23_s"])
    change(document)
    return document


@pytest.mark.parametrize("change", [
    lambda d: d.update(corner="tt"),
    lambda d: d.update(corner="nokit_slow"),
    lambda d: d["points"].pop(1),
    lambda d: d["points"][1]["phases"].pop("b2_rise"),
    lambda d: d["points"][1]["phases"].update(b2_rise=[-1e-10, "low"]),
    lambda d: d["points"][1]["phases"].update(b2_rise=[1e-10, "high"]),
    lambda d: d["points"][1]["phases"].update(b2_rise=[1e-10]),
    lambda d: d["points"][1].update(high_share=0.9),
    lambda d: d["points"][1]["delays"].pop("1e+09"),
    lambda d: d.pop("points"),
], ids=["typical", "unknown", "no_sizing_supply", "missing", "negative", "wrong_phase", "short", "share",
        "no_stage_delay", "no_points"])
def test_garbled_model_params_fail(tmp_path, stored, change):
    with pytest.raises(stage_fit.StageFitError):
        stage_fit.read_run(write(tmp_path, bad_params(change, stored), "bad.json"))


def test_unreadable_model_params_fail(tmp_path):
    with pytest.raises(stage_fit.StageFitError):
        stage_fit.read_run(tmp_path / "absent.json")
    (tmp_path / "garbled.json").write_text("{\"corner\": \"ss_hot\", \"points\": [")
    with pytest.raises(stage_fit.StageFitError):
        stage_fit.read_run(tmp_path / "garbled.json")
    with pytest.raises(stage_fit.StageFitError):
        stage_fit.runs_from([])


def test_same_corner_twice_fails(tmp_path, stored):
    figures = stored["cores"][0]["corners"]["ss_hot"]
    path = write(tmp_path, model_params("ss_hot", figures["phases_s"], 0.53, figures["div23_s"]), "hot.json")
    with pytest.raises(stage_fit.StageFitError, match="twice"):
        stage_fit.runs_from([path, path])


# the comparison

def test_loop_limit_known_answer():
    phases = {"q1_fall": "high", "a1_rise": "low", "a1_fall": "period"}
    # 0.6 / 200 ps = 3.0 GHz, 0.4 / 100 ps = 4 GHz, 1 / 300 ps = 3.33 GHz
    times = {"q1_fall": 200 * PS, "a1_rise": 100 * PS, "a1_fall": 300 * PS}
    assert compare.loop_limit(times, phases, 0.6) == (pytest.approx(3.0e9), "q1_fall")
    # the clock's shares the other way: 0.4 / 200 ps = 2 GHz, 0.6 / 100 ps = 6 GHz
    assert compare.loop_limit(times, phases, 0.4) == (pytest.approx(2.0e9), "q1_fall")
    times = {"q1_fall": 100 * PS, "a1_rise": 200 * PS, "a1_fall": 300 * PS}
    assert compare.loop_limit(times, phases, 0.6) == (pytest.approx(2.0e9), "a1_rise")


def test_searched_fmax(tmp_path):
    params = tmp_path / "model_params.json"
    assert compare.searched_fmax(params) is None
    (tmp_path / "command.log").write_text("fmax_model_ghz = 2.808\nfmax_bisections = 4\nfmax_tran_ghz = 2.968\n")
    assert compare.searched_fmax(params) == pytest.approx(2.968e9)
    (tmp_path / "command.log").write_text("fmax_tran_ghz = failed\n")
    with pytest.raises(stage_fit.StageFitError):
        compare.searched_fmax(params)


def test_compare_command(tmp_path, stored):
    paths = params_files(tmp_path, stored["cores"][0])
    (tmp_path / "ss_cold" / "command.log").write_text("fmax_tran_ghz = 2.715\n")
    run = subprocess.run([sys.executable, "-m", "gp.compare", *paths], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    print(run.stdout)
    for corner in stage_fit.SIZING_CORNERS:
        assert f"compare: {corner}: program's fmax at these widths" in run.stdout
    assert "transistors 2.715 GHz (search)" in run.stdout
    assert "no search figure" in run.stdout
    # refit errors as printed: within the tolerance
    refit_errors = [float(line.split()[-2]) for line in run.stdout.splitlines()
                    if line.startswith("  ") and line.split()[0] in stage_fit.TRANSITIONS and line.endswith("%")]
    assert len(refit_errors) == 2 * len(stage_fit.TRANSITIONS)
    assert max(abs(e) for e in refit_errors) <= 100 * stage_fit.TOLERANCE
    # a core by name, and one that is not stored
    run = subprocess.run([sys.executable, "-m", "gp.compare", *paths, "--core", "drawn"], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    run = subprocess.run([sys.executable, "-m", "gp.compare", *paths, "--core", "absent"], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode != 0 and "GHz" not in run.stdout


def test_compare_fails_without_figures(tmp_path):
    run = subprocess.run([sys.executable, "-m", "gp.compare"], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0
    run = subprocess.run([sys.executable, "-m", "gp.compare", str(tmp_path / "a.json"), str(tmp_path / "b.json")],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0 and "GHz" not in run.stdout


# the sizing with the refit

def test_refit_sizing_uses_the_measured_phases():
    fit = stage_model.load_fit(stage_model.FIT)
    timing, _ = stage_fit.load(STAGE_FIT)
    wires = size_div23.load_wires()[0]
    result = size_div23.size(fit, timing, wires)
    period = result["solution"].values["period"]
    paths = size_div23.period_paths(stage_model.Models(fit), wires, timing)
    longest = max(path.shortest(result["continuous"]) for path in paths.values())
    assert period == pytest.approx(longest, rel=1e-6)
    assert paths["evaluate_q1_low"].share == timing.high and paths["precharge_b1"].share == timing.low
    assert paths["input_a1_high_after_mode"].share == timing.low
    assert paths["output_q23_rise"].share == size_div23.SLEW_SHARE and paths["loop_q1_to_a1"].share == 1.0
    assert paths["mode_rise_decision"].share == pytest.approx(2 - size_div23.MODE_MARGIN)
    print(f"\nrefit: {1e-9 / period:.3f} GHz")


def test_sizing_command_fails_on_a_bad_stage_fit(tmp_path):
    assert size_div23.main(["--stage-fit", str(tmp_path / "absent.json")]) != 0
