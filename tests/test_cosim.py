"""The logic through ngspice's d_cosim bridge, as the top bench wires it, against the model"""

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model.sdm import Logic

ROOT = Path(__file__).resolve().parents[1]
VVP = ROOT / "build" / "rtl" / "dobet_logic_cosim.vvp"
TOP = ROOT / "benches" / "top.sp"
PERIOD_NS = 10
CYCLES = 1500


def bench_nodes():
    """The input nodes of the top bench's d_cosim instance, first (most significant) first."""
    text = TOP.read_text().replace("\n+", " ")
    found = re.search(r"^alogic \[([^\]]*)\]", text, re.M)
    assert found, "benches/top.sp has no alogic instance"
    return found.group(1).split()


def bits(value, width):
    return [(value >> index) & 1 for index in reversed(range(width))]


def deck(folder, n, frac, frac_en, order, dither_en):
    """Digital-only deck: the bench's node order, a 100 MHz clock, reset released after 3 cycles."""
    levels = bits(dither_en, 1) + bits(order, 2) + bits(frac_en, 1) + bits(frac, 20) + bits(n, 9)
    nodes = bench_nodes()
    assert len(nodes) == len(levels) + 2
    lines = ["d_cosim check", "vhi hi 0 1.8", "vlo lo 0 0",
             f"vclk clk 0 pulse(0 1.8 {PERIOD_NS / 2}n 10p 10p {PERIOD_NS / 2 - 0.01}n {PERIOD_NS}n)",
             f"vreset reset 0 pwl(0 0 {3 * PERIOD_NS + 2}n 0 {3 * PERIOD_NS + 2.01}n 1.8)"]
    analog = ["hi" if level else "lo" for level in levels] + ["reset", "clk"]
    lines += [f"asample [{' '.join(analog)}] [{' '.join(nodes)}] sampler",
              ".model sampler adc_bridge in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p",
              f"alogic [{' '.join(nodes)}] [dtc dmc] logic",
              f".model logic d_cosim simulation=\"ivlng\" delay=1p sim_args=[\"{VVP}\"]",
              "aout [dtc dmc] [tc mc] dac", ".model dac dac_bridge out_low=0 out_high=1.8",
              f".tran 1n {(CYCLES + 4) * PERIOD_NS}n", ".control", "set num_threads=1", "run",
              "wrdata levels.dat v(tc) v(mc)", "quit", ".endc", ".end"]
    (folder / "check.sp").write_text("\n".join(lines) + "\n")


def run(folder, n, frac, frac_en=1, order=3, dither_en=0):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    if not VVP.is_file():
        pytest.fail(f"{VVP} is missing: run make rtl")
    deck(folder, n, frac, frac_en, order, dither_en)
    done = subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    rows = np.loadtxt(folder / "levels.dat")
    # late in the high phase after each rising edge at (cycle + 0.5) periods
    instants = (np.arange(CYCLES) + 0.9) * PERIOD_NS * 1e-9
    tc = np.interp(instants, rows[:, 0], rows[:, 1]) > 0.9
    mc = np.interp(instants, rows[:, 0], rows[:, 3]) > 0.9
    return [(int(m), int(t)) for m, t in zip(mc, tc)]


def expected(n, frac, frac_en=1, order=3, dither_en=0):
    logic = Logic()
    logic.assert_reset()
    cycles = []
    for cycle in range(CYCLES):
        released = cycle >= 3
        cycles.append(logic.step(n, int(released), frac, frac_en, order, dither_en))
    return cycles


@pytest.mark.parametrize("n, frac, order, dither_en", [(100, 0x5A3C7, 3, 1), (71, 2 ** 17, 2, 0), (300, 2 ** 19, 1, 0)])
def test_bridge_carries_every_port(tmp_path, n, frac, order, dither_en):
    print(f"cosim: n = {n}, F = {frac:#x}, order {order}, dither {dither_en}, {CYCLES} fp cycles")
    observed = run(tmp_path, n, frac, 1, order, dither_en)
    wanted = expected(n, frac, 1, order, dither_en)
    wrong = [index for index, (seen, want) in enumerate(zip(observed, wanted)) if seen != want]
    assert not wrong, f"{len(wrong)} fp cycles differ, first at {wrong[:5]}"


def test_a_wrong_order_is_seen(tmp_path):
    # order 3 in the deck, order 1 in the model: the comparison must tell them apart
    observed = run(tmp_path, 100, 0x5A3C7, 1, 3, 0)
    assert observed != expected(100, 0x5A3C7, 1, 1, 0)
