"""Geometric-programming sizing"""

import json
import math
import subprocess
import sys
from pathlib import Path

import pytest

from dobet.gp import GPError, Monomial, Program, variable
from gp import characterise, size_div23

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "spice" / "dobet_div23.spice"
FIT = ROOT / "gp" / "fit.json"
REL = 1e-4


@pytest.fixture(scope="module")
def sizing():
    result = size_div23.size(size_div23.load_fit(FIT))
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


# sizing of the 2/3 stage

def test_period_is_the_longest_path(sizing):
    values = sizing["solution"].values
    half, whole = size_div23.timing_paths(size_div23.branch_delays(size_div23.Models(size_div23.load_fit(FIT))))
    longest = max([2 * (path.value(values) + size_div23.CLOCK_SLOPE) for path in half.values()]
                  + [path.value(values) + size_div23.CLOCK_SLOPE for path in whole.values()])
    assert values["period"] == pytest.approx(longest, rel=1e-6)


def test_branch_delay_by_hand(sizing):
    fit = size_div23.load_fit(FIT)
    w = sizing["solution"].values
    monomial = lambda key, width: fit[key][0] * width ** fit[key][1]
    load = (monomial("cd_p", w["pa1"]) + monomial("cd_n", w["nq1"]) + monomial("cd_n", w["nq2"])
            + monomial("cg_n", w["nb1"]) + size_div23.WIRE)
    assert sizing["delays"]["a1_rise"] == pytest.approx(0.69 * monomial("r_p", w["pa1"]) * load, rel=1e-9)


def test_netlist_carries_the_grid_widths(sizing, netlist):
    fit = size_div23.load_fit(FIT)
    for name, (kind, _) in size_div23.DEVICES.items():
        instance = "x" + name
        assert instance in netlist, f"{instance} missing from {NETLIST.name}"
        positional, parameters = netlist[instance]
        assert positional[-1] == f"sky130_fd_pr__{kind}fet_01v8", f"{instance} is not a {kind}fet"
        assert float(parameters["l"]) == fit_length(), f"{instance}: l differs from the fit's"
        width = float(parameters["w"])
        assert round(width * 1000) == round(sizing["widths"][name] * 1000), \
            f"{instance}: w={parameters['w']} in the netlist, {sizing['widths'][name]} from the program"
        assert width == sizing["widths"][name]
    print(f"netlist: {len(size_div23.DEVICES)} widths agree")


def fit_length():
    return json.loads(FIT.read_text())["length_um"]


def test_every_mosfet_has_junctions(netlist):
    mosfets = {name: parameters for name, (positional, parameters) in netlist.items()
               if positional[-1].startswith("sky130_fd_pr__") and "fet_" in positional[-1]}
    assert len(mosfets) >= len(size_div23.DEVICES)
    for name, parameters in mosfets.items():
        for key in ["ad", "as", "pd", "ps"]:
            assert key in parameters, f"{name} has no {key}"
            assert float(parameters[key]) > 0, f"{name}: {key}={parameters[key]}"


def test_grid_widths_entry_point(sizing):
    assert size_div23.grid_widths(FIT) == sizing["widths"]
    for width in sizing["widths"].values():
        assert size_div23.MIN_WIDTH <= width <= size_div23.MAX_WIDTH
        assert round(width / size_div23.GRID, 6) == round(width / size_div23.GRID)


def test_json_output():
    run = subprocess.run([sys.executable, "-m", "gp.size_div23", "--json"], cwd=ROOT,
                         capture_output=True, text=True, check=True)
    document = json.loads(run.stdout)
    assert document["widths_um"] == size_div23.grid_widths(FIT)
    assert any(name.startswith("dominance_") for name in document["active"])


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
    fit = size_div23.load_fit(FIT)
    margins = dominance_margins(fit, sizing["solution"].values)
    for name, margin in margins.items():
        assert margin >= 1 - 1e-6, f"{name}: W_strong / (k W_weak) = {margin:.6f}"
        if name in sizing["solution"].active:
            assert margin == pytest.approx(1.0, rel=1e-5)


def test_dominance_holds_on_the_grid(sizing):
    fit = size_div23.load_fit(FIT)
    half = size_div23.GRID / 2
    widths = sizing["widths"]
    for name, (strong, weak) in size_div23.RATIOED.items():
        favoured = dict(widths)
        for device in strong:
            favoured[device] += half
        favoured[weak] -= half
        margin = dominance_margins(fit, favoured)[name]
        assert margin >= 1 - 1e-9, f"{name}: {dominance_margins(fit, widths)[name]:.4f} beyond the grid rounding"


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


def test_infeasible_dominance_fails():
    fit = dict(size_div23.load_fit(FIT))
    fit["k_pull_up"] = 100.0
    with pytest.raises(GPError):
        size_div23.size(fit)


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
    lambda d: d["fit"].update(cd_n=[8e-16]),
    lambda d: d.pop("fit"),
    lambda d: d.update(generated="by hand"),
], ids=["missing", "nan", "sign", "negative", "text", "short", "no_fit", "not_generated"])
def test_garbled_fit_fails(tmp_path, change):
    with pytest.raises(size_div23.FitError):
        size_div23.load_fit(garble(tmp_path, change))


def test_unreadable_fit_fails(tmp_path):
    with pytest.raises(size_div23.FitError):
        size_div23.load_fit(tmp_path / "absent.json")
    truncated = tmp_path / "truncated.json"
    truncated.write_text(FIT.read_text()[:2000])
    with pytest.raises(size_div23.FitError):
        size_div23.load_fit(truncated)
    fit = dict(size_div23.load_fit(FIT))
    del fit["r_p"]
    with pytest.raises(size_div23.FitError):
        size_div23.size(fit)


def test_command_fails_on_a_bad_fit(tmp_path):
    bad = tmp_path / "bad.json"
    bad.write_text("{garbled")
    assert size_div23.main(["--fit", str(tmp_path / "absent.json")]) != 0
    run = subprocess.run([sys.executable, "-m", "gp.size_div23", "--fit", str(bad)], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "widths" not in run.stdout


def test_missing_models_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(FileNotFoundError, match="PDK_ROOT"):
        characterise.models_path()
    assert characterise.main(["--build", str(tmp_path / "build"), "--out", str(tmp_path / "fit.json")]) != 0
    assert not (tmp_path / "fit.json").exists()
