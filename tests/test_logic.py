"""The logic's benches: scoring, the cocotb bench on a few N, the reset test, and their faults"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from logic import reset as reset_test
from logic.check import GATE_SPACING, Checker, GateSpacing, PeriodMeter, level, period_lengths
from logic.tb import PARTS, parse_n, parse_parts
from model.counters import period
from model.sdm import Logic

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"
FEW_N = "0,63,64,71,100,511"


# ---- scoring (logic/check.py)

def test_period_lengths_known_answer():
    assert period_lengths(period(71) * 3) == [71, 71]
    assert period_lengths(period(71) + period(500) + period(64)) == [500, 64]


def test_period_lengths_swapped_modulus():
    swapped = [(1 - mc, tc) for mc, tc in period(71)]
    assert period_lengths(swapped * 3) == [65, 65]


def test_period_lengths_factor_of_two():
    # tc on every other period end: twice the period
    doubled = period(71) + [(mc, 0) for mc, _ in period(71)]
    assert period_lengths(doubled * 3) == [142, 142]


@pytest.mark.parametrize("bad", [[(2, 0)], [(0, None)], [("1", 0)], [(True, 0)], [(0, 0.5)]])
def test_period_lengths_garbled_fails(bad):
    with pytest.raises(ValueError):
        period_lengths(period(71) + bad)


def test_unknown_output_cuts_the_period():
    meter = PeriodMeter()
    for mc, tc in period(71):
        meter.add(mc, tc)
    meter.add(None, 0)
    assert [meter.add(mc, tc) for mc, tc in period(71)][-1] is None
    assert [meter.add(mc, tc) for mc, tc in period(71)][-1] == 71


@pytest.mark.parametrize("text, value", [("0", 0), ("1", 1), ("x", None), ("Z", None), ("U", None), ("", None)])
def test_level(text, value):
    assert level(text) == value


def dut_like(n, cycles, mutate=lambda mc, tc: (mc, tc)):
    """What a correct (or mutated) counter shows after reset: two held cycles, then periods."""
    sequence = [(0, 0)] * 2
    while len(sequence) < cycles:
        sequence.extend(period(n))
    return [mutate(mc, tc) for mc, tc in sequence[:cycles]]


def score(n, observed):
    checker = Checker()
    for mc, tc in observed:
        checker.cycle(n, 1, mc, tc)
    return checker


def test_checker_passes_a_correct_sequence():
    checker = score(71, dut_like(71, 200))
    assert checker.checks > 400 and checker.failures == 0
    assert checker.lengths and set(checker.lengths) == {71}


def test_checker_catches_a_swapped_modulus():
    assert score(71, dut_like(71, 200, lambda mc, tc: (1 - mc, tc))).failures > 0


def test_checker_catches_a_factor_of_two():
    assert score(71, dut_like(142, 200)).failures > 0
    assert score(142, dut_like(71, 200)).failures > 0


def test_checker_catches_unknown_outputs():
    assert score(71, dut_like(71, 50, lambda mc, tc: (None, tc))).failures >= 48


# ---- fractional mode: the checker against model/sdm.py, the gate spacing

FRACTIONAL = {"frac": 0x5A3C7, "frac_en": 1, "order": 3, "dither_en": 0}


def logic_like(n, cycles, **ports):
    """(mc, tc) of the whole logic from reset, as the model gives them."""
    logic = Logic()
    logic.assert_reset()
    return [logic.step(n, 1, **ports) for _ in range(cycles)]


def score_fractional(n, observed, **ports):
    checker = Checker()
    for mc, tc in observed:
        checker.cycle(n, 1, mc, tc, **ports)
    return checker


def test_checker_passes_a_fractional_sequence():
    checker = score_fractional(100, logic_like(100, 1200, **FRACTIONAL), **FRACTIONAL)
    assert checker.checks > 2400 and checker.failures == 0
    # the modulator moves the period: more than one length, all within N_int - 3 .. N_int + 4
    assert len(set(checker.lengths)) > 1 and 97 <= min(checker.lengths) and max(checker.lengths) <= 104


def test_checker_catches_a_wrong_word():
    observed = logic_like(100, 1200, **dict(FRACTIONAL, frac=2 ** 19))
    assert score_fractional(100, observed, **FRACTIONAL).failures > 0


def test_checker_catches_a_wrong_order():
    observed = logic_like(100, 1200, **dict(FRACTIONAL, order=1))
    assert score_fractional(100, observed, **FRACTIONAL).failures > 0


def test_checker_catches_integer_mode():
    assert score_fractional(100, logic_like(100, 1200), **FRACTIONAL).failures > 0
    assert score_fractional(100, logic_like(100, 1200, **FRACTIONAL)).failures > 0


def test_checker_register_known_answer():
    checker = Checker()
    for mc, tc in logic_like(100, 200, **FRACTIONAL):
        checker.cycle(100, 1, mc, tc, **FRACTIONAL)
    modulator = checker.model.modulator
    right = (modulator.n_frac, modulator.use_frac, modulator.frac_err, modulator.y(3))
    assert modulator.use_frac == 1 and modulator.n_frac != 0
    checker.register(*right, 3)
    assert checker.failures == 0
    for index in range(4):
        wrong = list(right)
        wrong[index] = None
        checker.register(*wrong, 3)
    wrong = list(right)
    wrong[0] += 1
    checker.register(*wrong, 3)
    assert checker.failures == 5


def test_gate_spacing_known_answer():
    gate = GateSpacing("clk_sdm")
    for index in (3, 3 + GATE_SPACING, 3 + 2 * GATE_SPACING + 60):
        gate.edge(index)
    assert (gate.checks, gate.failures, gate.openings) == (2, 0, 3)


@pytest.mark.parametrize("edges", [(0, 9, 16), (0, 7, 16), (0, 1), (0, 0)])
def test_gate_spacing_catches_a_close_opening(edges):
    gate = GateSpacing("clk_n")
    for index in edges:
        gate.edge(index)
    assert gate.failures == 1


@pytest.mark.parametrize("index", [-1, True, 2.0, "8", None])
def test_gate_spacing_garbled_fails(index):
    with pytest.raises(ValueError):
        GateSpacing("clk_sdm").edge(index)


def test_gate_spacing_backwards_fails():
    gate = GateSpacing("clk_sdm")
    gate.edge(20)
    with pytest.raises(ValueError):
        gate.edge(10)


@pytest.mark.parametrize("text, values", [("64-66", [64, 65, 66]), ("0,511", [0, 511]), ("5", [5])])
def test_parse_n(text, values):
    assert parse_n(text) == values


@pytest.mark.parametrize("text", ["", "66-64", "a", "1,,2"])
def test_parse_n_garbled(text):
    with pytest.raises(ValueError):
        parse_n(text)


@pytest.mark.parametrize("text, values", [("exact", ["exact"]), ("range,sweep", ["sweep", "range"]),
                                          (",".join(PARTS), list(PARTS))])
def test_parse_parts(text, values):
    assert parse_parts(text) == values


@pytest.mark.parametrize("text", ["", "start", "exact,", "Exact", "sweeps"])
def test_parse_parts_garbled(text):
    with pytest.raises(ValueError):
        parse_parts(text)


# ---- the benches, run as signoff runs them, in a copy of the sources

def copy_project(folder, patch=None):
    for part in ("rtl", "logic", "model"):
        shutil.copytree(ROOT / part, folder / part, ignore=shutil.ignore_patterns("__pycache__"))
    if patch:
        done = subprocess.run(["patch", "-p1", "--forward", "--input", str(patch)], cwd=folder,
                              capture_output=True, text=True)
        assert done.returncode == 0, done.stdout + done.stderr
    return folder


def run_bench(folder, module, *args, path=None, pdk_root=None):
    env = {key: value for key, value in os.environ.items() if key not in ("PYTHONPATH", "PYTEST_CURRENT_TEST")}
    env["SIGNOFF_DIR"] = str(folder / "run")
    if path is not None:
        env["PATH"] = path
    if pdk_root is not None:
        env["PDK_ROOT"] = pdk_root
    done = subprocess.run([sys.executable, "-B", "-m", module, *args], cwd=folder, env=env,
                          capture_output=True, text=True)
    figures = {name: int(value) for name, value in re.findall(r"(?m)^(\w+) = (\d+)$", done.stdout)}
    return done, figures


def part_counts(stderr):
    """{part: (checks, failures)} from the bench's progress lines."""
    return {name: (int(checks), int(failures)) for name, checks, failures in
            re.findall(r"(?m)^logic_tb: (\w+): (\d+) checks, (\d+) failures$", stderr)}


def test_bench_passes_on_a_few_n(tmp_path):
    done, figures = run_bench(copy_project(tmp_path), "logic.tb", "--n", FEW_N)
    assert done.returncode == 0, done.stderr
    assert figures["failures"] == 0
    assert figures["checks"] > 5000
    parts = part_counts(done.stderr)
    assert set(parts) == {"start", *PARTS, "gates", "frac_err"}, done.stderr
    assert all(checks > 0 and failures == 0 for checks, failures in parts.values()), parts
    assert sum(checks for checks, _ in parts.values()) == figures["checks"]
    assert not list((tmp_path / "logic").rglob("__pycache__")), "the bench wrote into the source tree"


def test_bench_finds_the_planted_fault(tmp_path):
    done, figures = run_bench(copy_project(tmp_path, FAULTS / "swallow_field.patch"), "logic.tb", "--n", FEW_N,
                              "--parts", "sweep")
    assert done.returncode == 0, done.stderr
    assert figures["failures"] > 0


def test_bench_finds_the_planted_modulator_fault(tmp_path):
    done, figures = run_bench(copy_project(tmp_path, FAULTS / "sdm_late_difference.patch"), "logic.tb", "--n", "71",
                              "--parts", "exact")
    assert done.returncode == 0, done.stderr
    assert figures["failures"] > 0
    assert part_counts(done.stderr)["exact"][1] > 0


def test_bench_without_the_kit_fails(tmp_path):
    done, figures = run_bench(copy_project(tmp_path), "logic.tb", "--n", "71", pdk_root=str(tmp_path / "nothing"))
    assert done.returncode != 0
    assert "failures" not in figures
    assert "functional Verilog is missing" in done.stderr


def test_bench_with_an_unknown_part_fails(tmp_path):
    done, figures = run_bench(copy_project(tmp_path), "logic.tb", "--n", "71", "--parts", "sweep,gates")
    assert done.returncode != 0
    assert "failures" not in figures


def test_bench_without_simulator_fails(tmp_path):
    done, figures = run_bench(copy_project(tmp_path), "logic.tb", "--n", "71", path=str(tmp_path / "nothing"))
    assert done.returncode != 0
    assert "failures" not in figures


@pytest.mark.parametrize("name", ["dobet_counters.sv", "dobet_sdm.sv", "dobet_logic.sv"])
def test_bench_with_a_broken_design_fails(tmp_path, name):
    folder = copy_project(tmp_path)
    source = folder / "rtl" / name
    source.write_text(source.read_text().replace("endmodule", ""))
    done, figures = run_bench(folder, "logic.tb", "--n", "71", "--parts", "sweep")
    assert done.returncode != 0
    assert "failures" not in figures


def test_reset_clean(tmp_path):
    done, figures = run_bench(copy_project(tmp_path), "logic.reset")
    assert done.returncode == 0, done.stderr
    assert figures == {"unknown_outputs": 0}


def test_reset_catches_a_register_left_out_of_reset(tmp_path):
    done, figures = run_bench(copy_project(tmp_path, FAULTS / "mc_reset_dropped.patch"), "logic.reset")
    assert done.returncode == 0, done.stderr
    assert figures["unknown_outputs"] > 0


def test_reset_without_simulator_fails(tmp_path):
    done, figures = run_bench(copy_project(tmp_path), "logic.reset", path=str(tmp_path / "nothing"))
    assert done.returncode != 0
    assert "unknown_outputs" not in figures


def test_reset_without_the_kit_fails(tmp_path):
    done, figures = run_bench(copy_project(tmp_path), "logic.reset", pdk_root=str(tmp_path / "nothing"))
    assert done.returncode != 0
    assert "unknown_outputs" not in figures
    assert "functional Verilog is missing" in done.stderr


def test_reset_log_parse():
    line = "reset_tb: done: 2437 samples of 3 outputs, 3 unknown under reset, 4 unknown after release\n"
    assert reset_test.parse("before\n" + line) == (2437, 3, 3, 4)


@pytest.mark.parametrize("log", [
    "",
    "reset_tb: done: 0 samples of 3 outputs, 0 unknown under reset, 0 unknown after release\n",
    "reset_tb: done: 10 samples of 3 outputs, x unknown under reset, 0 unknown after release\n",
    "reset_tb: done: 10 samples of 3 outputs, 0 unknown under reset, 0 unknown after release\n" * 2,
    # the counters' own testbench, without frac_err
    "reset_tb: done: 1827 samples of 2 outputs, 0 unknown under reset, 0 unknown after release\n",
])
def test_reset_log_garbled_fails(log):
    with pytest.raises(reset_test.ResetError):
        reset_test.parse(log)
