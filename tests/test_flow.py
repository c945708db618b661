"""Report parsers of the logic's flow script (flow/run.py)"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)

# tests/cases/flow_logic_timing.txt: arrivals without derate mc 1.1 (late)
# and 1.0 (early), tc 1.2 and 0.9 ns; with it, 1.05 and 0.95 times those.
# N register path 0.3125 ns, area 8413 um2, clk net 0.0680 to 0.0698 pF,
# clock pin slews 0.4210, 0.4435 and 0.4390 ns.
TIMING = (CASES / "flow_logic_timing.txt").read_text()


def corner(text=TIMING):
    return run.corner_figures(text)


def test_known_corner_figures():
    figures = corner()
    assert figures["period"] == pytest.approx(2.857)
    assert figures["setup"] == pytest.approx(0.2632)
    assert figures["hold"] == pytest.approx(0.1136)
    assert figures["max_mc"] == pytest.approx(1.155)
    assert figures["min_mc"] == pytest.approx(0.95)
    assert figures["max_tc"] == pytest.approx(1.26)
    assert figures["min_tc"] == pytest.approx(0.855)
    assert figures["derate_pct"] == pytest.approx(5, abs=0.01)
    assert figures["nreg"] == pytest.approx(0.3125)
    assert figures["area"] == pytest.approx(8413)
    assert figures["clock_cap"] == pytest.approx(0.0698)
    assert figures["clock_slew"] == pytest.approx(0.4435)


def test_counters_report_fails():
    # the counters' own report (before the modulator) has no N register path
    with pytest.raises(run.FlowError, match="nreg"):
        corner((CASES / "flow_timing.txt").read_text())


def test_negative_slack_keeps_its_sign():
    text = TIMING.replace("worst slack max 0.2632", "worst slack max -0.7995")
    assert corner(text)["setup"] == pytest.approx(-0.7995)


def test_ports_are_not_swapped():
    # the tc section read in place of mc's is caught by its endpoint
    text = TIMING.replace("@@ derated max mc", "@@ derated max xx").replace(
        "@@ derated max tc", "@@ derated max mc").replace("@@ derated max xx", "@@ derated max tc")
    with pytest.raises(run.FlowError, match="endpoint"):
        corner(text)


def test_missing_derate_reads_zero():
    # arrivals equal with and without the derate: none was applied
    plain = TIMING[TIMING.index("@@ plain max mc"):TIMING.index("@@ clock net")]
    text = TIMING[:TIMING.index("@@ derated max mc")] + plain.replace("@@ plain", "@@ derated") \
        + TIMING[TIMING.index("@@ nreg"):]
    assert corner(text)["derate_pct"] == pytest.approx(0, abs=0.01)


def test_late_derate_alone_is_not_enough():
    # early arrivals not derated: the smaller of the two is the figure
    lines = TIMING.replace("0.9500", "1.0000").replace("0.8550", "0.9000")
    assert corner(lines)["derate_pct"] == pytest.approx(0, abs=0.01)


def test_garbled_slack_fails():
    with pytest.raises(run.FlowError):
        corner((CASES / "flow_timing_garbled.txt").read_text())


@pytest.mark.parametrize("cut", ["@@ end", "@@ derated worst hold", "@@ plain min tc", "@@ clocks",
                                 "@@ nreg", "@@ area", "@@ clock net", "@@ clock slew"])
def test_missing_section_fails(cut):
    with pytest.raises(run.FlowError):
        corner(TIMING.replace(cut + "\n", "@@ other\n"))


def test_missing_arrival_fails():
    text = TIMING.replace("   data arrival time", "   data time", 1)
    with pytest.raises(run.FlowError):
        corner(text)


def test_no_path_fails():
    start = TIMING.index("@@ derated min tc")
    end = TIMING.index("@@ plain max mc")
    text = TIMING[:start] + "@@ derated min tc\nNo paths found.\n" + TIMING[end:]
    with pytest.raises(run.FlowError):
        corner(text)


def test_empty_report_fails():
    with pytest.raises(run.FlowError):
        corner("")


def test_infinite_slack_fails():
    # OpenSTA prints a huge or infinite slack when nothing is constrained
    with pytest.raises(run.FlowError):
        corner(TIMING.replace("worst slack min 0.1136", "worst slack min inf"))


def test_route_count_is_the_last_iteration():
    assert run.route_violations((CASES / "flow_route.log").read_text()) == 0
    # counts 3, 0, 2: neither the first, the lowest nor the highest
    assert run.route_violations((CASES / "flow_route_open.log").read_text()) == 2


def test_route_garbled_or_missing_fails():
    with pytest.raises(run.FlowError):
        run.route_violations((CASES / "flow_route_garbled.log").read_text())
    with pytest.raises(run.FlowError):
        run.route_violations("[INFO DRT-0198] Complete detail routing.\n")
    unfinished = (CASES / "flow_route.log").read_text().replace(
        "[INFO DRT-0198] Complete detail routing.", "")
    with pytest.raises(run.FlowError):
        run.route_violations(unfinished)


def corners(slow_setup, fast_setup, slow_hold, fast_hold):
    slow, fast = corner(), corner()
    slow.update(setup=slow_setup, hold=slow_hold)
    fast.update(setup=fast_setup, hold=fast_hold)
    return {"slow": slow, "fast": fast}


@pytest.mark.parametrize("setups, holds", [((0.30, 1.10), (0.20, 0.05)),
                                           ((1.10, 0.30), (0.05, 0.20))])
def test_worst_of_two_corners_in_both_orders(setups, holds):
    figures = dict(run.summary(corners(*setups, *holds), 0))
    assert float(figures["setup_slack_ns"]) == pytest.approx(0.30)
    assert float(figures["hold_slack_ns"]) == pytest.approx(0.05)


def test_worst_keeps_a_negative_slack():
    assert run.worst([0.3, -0.1]) == -0.1
    assert run.worst([-0.1, 0.3]) == -0.1
    with pytest.raises(run.FlowError):
        run.worst([])


def test_summary_prints_the_judged_names():
    figures = dict(run.summary(corners(0.3, 1.1, 0.2, 0.1), 4))
    assert figures["period_ns"] == "2.857"
    assert figures["derate_pct"] == "5"
    assert figures["route_violations"] == "4"
    assert float(figures["clk_to_mc_slow_ns"]) == pytest.approx(1.155)
    assert float(figures["clk_to_mc_fast_ns"]) == pytest.approx(0.95)


def test_summary_prints_the_new_figures():
    both = corners(0.3, 1.1, 0.2, 0.1)
    both["fast"].update(nreg=0.9, clock_slew=0.2)
    figures = dict(run.summary(both, 0))
    assert figures["area_um2"] == "8413"
    assert figures["nreg_slack_slow_ns"] == "0.3125"
    assert figures["nreg_slack_fast_ns"] == "0.9000"
    assert figures["clk_net_cap_ff"] == "69.80"
    assert figures["clk_slew_slow_ns"] == "0.4435"
    assert figures["clk_slew_fast_ns"] == "0.2000"


def test_corners_with_different_areas_fail():
    both = corners(0.3, 1.1, 0.2, 0.1)
    both["fast"]["area"] = 8414
    with pytest.raises(run.FlowError, match="area"):
        run.summary(both, 0)


# ---------------------------------------------------------------- N register path

NREG = TIMING[TIMING.index("@@ nreg\n") + len("@@ nreg\n"):TIMING.index("@@ area")]


def test_nreg_negative_slack_keeps_its_sign():
    text = NREG.replace("0.3125   slack (MET)", "-0.3125   slack (VIOLATED)")
    assert run.nreg_slack(text, 2.857) == pytest.approx(-0.3125)


def test_nreg_slack_marked_wrong_fails():
    with pytest.raises(run.FlowError, match="marked"):
        run.nreg_slack(NREG.replace("slack (MET)", "slack (VIOLATED)"), 2.857)


def test_nreg_capture_two_cycles_later_fails():
    # a multicycle of two fp cycles puts the capture edge at 5.714 ns
    text = NREG.replace("   2.8570    2.8570   clock clk (rise edge)",
                        "   5.7140    5.7140   clock clk (rise edge)")
    with pytest.raises(run.FlowError, match="one period"):
        run.nreg_slack(text, 2.857)
    # the period read wrong by a factor of two fails too
    with pytest.raises(run.FlowError, match="one period"):
        run.nreg_slack(NREG, 5.714)


def test_nreg_launch_by_clk_fails():
    # launched by the ungated clock: not the N register's path
    text = NREG.replace("clocked by clk_n)", "clocked by clk)").replace(
        "clock clk_n (rise edge)", "clock clk (rise edge)")
    with pytest.raises(run.FlowError, match="clk_n"):
        run.nreg_slack(text, 2.857)


def test_nreg_reversed_direction_fails():
    text = NREG.replace("clocked by clk_n)", "clocked by xx)").replace(
        "clocked by clk)", "clocked by clk_n)").replace("clocked by xx)", "clocked by clk)")
    with pytest.raises(run.FlowError):
        run.nreg_slack(text, 2.857)


def test_nreg_without_the_gate_delay_fails():
    # an ideal launch clock leaves the gate out
    text = NREG.replace("   0.5240    0.5240 ^ gate_n/GCLK (sky130_fd_sc_hd__dlclkp_4)\n", "")
    with pytest.raises(run.FlowError, match="gate_n"):
        run.nreg_slack(text, 2.857)
    text = NREG.replace("   0.5240    0.5240 ^ gate_n/GCLK", "   0.0000    0.0000 ^ gate_n/GCLK")
    with pytest.raises(run.FlowError, match="no delay"):
        run.nreg_slack(text, 2.857)


@pytest.mark.parametrize("text", ["", "No paths found.\n", NREG.replace("0.3125   slack", "0.31.25   slack"),
                                  NREG.replace("Path Type: max", "Path Type: min")])
def test_nreg_garbled_or_missing_fails(text):
    with pytest.raises(run.FlowError):
        run.nreg_slack(text, 2.857)


# ---------------------------------------------------------------- area, clock net

def test_area_known_and_garbled():
    assert run.design_area("Design area 8413 um^2 36% utilization.\n") == pytest.approx(8413)
    assert run.design_area("Design area 12.5 um^2 1% utilization.") == pytest.approx(12.5)
    for text in ["", "Design area 84.1.3 um^2 36% utilization.", "Design area 8413 um 36% utilization.",
                 "Design area 0 um^2 0% utilization.",
                 "Design area 8413 um^2 36% utilization.\nDesign area 8413 um^2 36% utilization."]:
        with pytest.raises(run.FlowError):
            run.design_area(text)


NET = TIMING[TIMING.index("@@ clock net\n") + len("@@ clock net\n"):TIMING.index("@@ clock slew")]


def test_net_capacitance_takes_the_larger_of_rise_and_fall():
    assert run.net_capacitance(NET) == pytest.approx(0.0698)
    swapped = NET.replace("Total capacitance: 0.06800-0.06980", "Total capacitance: 0.06980-0.06800")
    assert run.net_capacitance(swapped) == pytest.approx(0.0698)
    single = NET.replace("Total capacitance: 0.06800-0.06980", "Total capacitance: 0.07100")
    assert run.net_capacitance(single) == pytest.approx(0.071)


def test_net_capacitance_garbled_or_missing_fails():
    for text in ["", NET.replace("Net clk", "Net clk_n"), NET.replace("Total capacitance", "Total cap"),
                 NET.replace("0.06800-0.06980", "0.068.00-0.06980"), NET.replace("0.06800-0.06980", "0")]:
        with pytest.raises(run.FlowError):
            run.net_capacitance(text)


@pytest.mark.parametrize("order", [(0.4210, 0.4435, 0.4390), (0.4435, 0.4390, 0.4210),
                                   (0.4390, 0.4210, 0.4435)])
def test_slew_is_the_slowest_pin_in_any_order(order):
    text = "".join(f"slew pin{index}/CLK {value:.4f}\n" for index, value in enumerate(order))
    assert run.pin_slew(text) == pytest.approx(0.4435)


def test_slew_garbled_or_missing_fails():
    for text in ["", "\n", "slew a/CLK 0.44.1\n", "slew a/CLK\n", "slew a/CLK 0.4\nnoise\n",
                 "slew a/CLK 0\n"]:
        with pytest.raises(run.FlowError):
            run.pin_slew(text)


def test_corners_with_different_periods_fail():
    both = corners(0.3, 1.1, 0.2, 0.1)
    both["fast"]["period"] = 5.714
    with pytest.raises(run.FlowError):
        run.summary(both, 0)
