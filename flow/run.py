#!/usr/bin/env python3
"""The divider logic through OpenROAD-flow-scripts (sky130hd), then its final timing."""

import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
DESIGN = "dobet_logic"
PLATFORM = "sky130hd"
PORTS = ("mc", "tc")

# The N register's clock gate, whose output clock launches into the counters
NREG_GATE = "gate_n/GCLK"

# Corners of the final timing, as in flow/config.mk
CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    """A step failed or a report was not read."""


def number(text, what):
    """A finite float, or a FlowError naming what was read."""
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise FlowError(f"{what}: not finite: {text!r}")
    return value


# ---------------------------------------------------------------- report parsers

def sections(text):
    """The reports of flow/timing.tcl, each under its line "@@ NAME", as a dict."""
    found, name = {}, None
    for line in text.splitlines():
        if line.startswith("@@ "):
            name = line[3:].strip()
            if name in found:
                raise FlowError(f"report section {name!r} twice")
            found[name] = []
        elif name is not None:
            found[name].append(line)
    if "end" not in found:
        raise FlowError("timing report incomplete: no '@@ end' line")
    return {key: "\n".join(lines) for key, lines in found.items()}


def section(reports, name):
    if name not in reports:
        raise FlowError(f"timing report has no section {name!r}")
    return reports[name]


def worst_slack(body, kind):
    """The value of OpenSTA's "worst slack max|min X" line, the only one in body."""
    lines = [line for line in body.splitlines() if line.strip()]
    if len(lines) != 1:
        raise FlowError(f"worst {kind} slack: expected one line, got {len(lines)}")
    match = re.fullmatch(rf"worst slack {kind} (\S+)", lines[0].strip())
    if not match:
        raise FlowError(f"worst {kind} slack: unread line {lines[0]!r}")
    return number(match[1], f"worst {kind} slack")


def arrival(body, port, kind):
    """Data arrival time of the one path that report_checks printed to an output port."""
    if not re.search(rf"^Endpoint: {re.escape(port)} \(output port", body, re.M):
        raise FlowError(f"{kind} path to {port}: no endpoint {port} in the report")
    if not re.search(rf"^Path Type: {kind}$", body, re.M):
        raise FlowError(f"{kind} path to {port}: not a {kind} path")
    if not re.search(r"slack \((MET|VIOLATED)\)", body):
        raise FlowError(f"{kind} path to {port}: report ends without a slack")
    values = re.findall(rf"^\s*({NUMBER})\s+data arrival time\s*$", body, re.M)
    if len(values) != 2:
        raise FlowError(f"{kind} path to {port}: expected the arrival twice, got {len(values)}")
    first, second = (number(value, f"{kind} arrival at {port}") for value in values)
    # the summary repeats the arrival with its sign turned
    if abs(first + second) > 1e-9:
        raise FlowError(f"{kind} path to {port}: arrival {first} and summary {second} disagree")
    return first


def clock_period(body, clock="clk"):
    """The period of one clock from report_clock_properties."""
    for line in body.splitlines():
        fields = line.split()
        if fields and fields[0] == clock:
            if len(fields) < 2:
                raise FlowError(f"clock {clock}: no period in {line!r}")
            return number(fields[1], f"period of {clock}")
    raise FlowError(f"clock {clock} not in the clock report")


def route_violations(text):
    """The detailed router's violation count after its last iteration."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$", text, re.M)
    if not counts:
        raise FlowError("detailed route log has no violation count (DRT-0199)")
    if "[INFO DRT-0198] Complete detail routing." not in text:
        raise FlowError("detailed route log does not end its routing (DRT-0198)")
    if not re.fullmatch(r"\d+", counts[-1]):
        raise FlowError(f"detailed route violation count unread: {counts[-1]!r}")
    return int(counts[-1])


def nreg_slack(body, period):
    """Slack of the N register's path into the counters: launched by clk_n at its gated edge,
    with the gate's delay, and captured by clk one fp period later."""
    start = re.search(r"^Startpoint: (\S+)\s+\(rising edge-triggered flip-flop clocked by (\S+)\)",
                      body, re.M)
    end = re.search(r"^Endpoint: (\S+)\s+\(rising edge-triggered flip-flop clocked by (\S+)\)",
                    body, re.M)
    if not start or not end:
        raise FlowError("N register path: no flip-flop start and end point")
    if (start[2], end[2]) != ("clk_n", "clk"):
        raise FlowError(f"N register path: runs from {start[2]} to {end[2]}, not clk_n to clk")
    if not re.search(r"^Path Type: max$", body, re.M):
        raise FlowError("N register path: not a max path")
    launch = re.findall(rf"^\s*{NUMBER}\s+({NUMBER})\s+clock clk_n \(rise edge\)\s*$", body, re.M)
    capture = re.findall(rf"^\s*{NUMBER}\s+({NUMBER})\s+clock clk \(rise edge\)\s*$", body, re.M)
    if len(launch) != 1 or len(capture) != 1:
        raise FlowError("N register path: no single launch and capture edge")
    launch = number(launch[0], "N register launch edge")
    capture = number(capture[0], "N register capture edge")
    if abs(launch) > 1e-4 or abs(capture - launch - period) > 1e-4:
        raise FlowError(f"N register path: launch at {launch}, capture at {capture} ns, "
                        f"not one period of {period} ns apart")
    # the gate's delay belongs to the launch clock, before the register's clock pin
    arrival_part = body.split("data arrival time")[0]
    gate = re.findall(rf"^\s*({NUMBER})\s+({NUMBER})\s+\^ {re.escape(NREG_GATE)} ", arrival_part, re.M)
    if len(gate) != 1:
        raise FlowError(f"N register path: launch clock does not pass {NREG_GATE}")
    if number(gate[0][0], "clock gate delay") <= 0:
        raise FlowError(f"N register path: no delay through {NREG_GATE}")
    slacks = re.findall(rf"^\s*({NUMBER})\s+slack \((MET|VIOLATED)\)\s*$", body, re.M)
    if len(slacks) != 1:
        raise FlowError(f"N register path: expected one slack, got {len(slacks)}")
    value = number(slacks[0][0], "N register slack")
    if (value >= 0) != (slacks[0][1] == "MET"):
        raise FlowError(f"N register path: slack {value} marked {slacks[0][1]}")
    return value


def design_area(body):
    """Cell area in um2 from report_design_area."""
    lines = [line.strip() for line in body.splitlines() if line.strip()]
    if len(lines) != 1:
        raise FlowError(f"design area: expected one line, got {len(lines)}")
    match = re.fullmatch(rf"Design area ({NUMBER}) um\^2 ({NUMBER})% utilization\.", lines[0])
    if not match:
        raise FlowError(f"design area: unread line {lines[0]!r}")
    area = number(match[1], "design area")
    if area <= 0:
        raise FlowError(f"design area is {area}")
    return area


def net_capacitance(body, net="clk"):
    """Total capacitance (pins and wire) of one net, in pF, from report_net: the larger of its
    rise and fall values."""
    if not re.search(rf"^Net {re.escape(net)}\s*$", body, re.M):
        raise FlowError(f"net report: not the net {net}")
    totals = re.findall(rf"^\s*Total capacitance: ({NUMBER})(?:-({NUMBER}))?\s*$", body, re.M)
    if len(totals) != 1:
        raise FlowError(f"net report of {net}: expected one total capacitance, got {len(totals)}")
    values = [number(value, f"capacitance of {net}") for value in totals[0] if value]
    if min(values) <= 0:
        raise FlowError(f"net report of {net}: capacitance {values}")
    return max(values)


def pin_slew(body):
    """The slowest rising transition over the pins listed as "slew PIN VALUE"."""
    values = []
    for line in body.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(rf"slew (\S+) ({NUMBER})", line.strip())
        if not match:
            raise FlowError(f"clock slew: unread line {line!r}")
        values.append(number(match[2], f"slew at {match[1]}"))
    if not values:
        raise FlowError("clock slew: no pin")
    if min(values) <= 0:
        raise FlowError(f"clock slew: a pin reads {min(values)}")
    return max(values)


def worst(values):
    """The lowest of the slacks (the worst), over every corner given."""
    values = list(values)
    if not values:
        raise FlowError("no slack to pick from")
    return min(values)


def corner_figures(text):
    """Slacks, port arrivals and the measured derate from one corner's timing report."""
    reports = sections(text)
    figures = {
        "period": clock_period(section(reports, "clocks")),
        "setup": worst_slack(section(reports, "derated worst setup"), "max"),
        "hold": worst_slack(section(reports, "derated worst hold"), "min"),
    }
    late, early = [], []
    for port in PORTS:
        for kind in ("max", "min"):
            derated = arrival(section(reports, f"derated {kind} {port}"), port, kind)
            plain = arrival(section(reports, f"plain {kind} {port}"), port, kind)
            if plain <= 0:
                raise FlowError(f"{kind} arrival at {port} without derate is {plain}")
            (late if kind == "max" else early).append(derated / plain)
            figures[f"{kind}_{port}"] = derated
    # the derate that was applied, from the arrivals with and without it
    figures["derate_pct"] = min([100 * (ratio - 1) for ratio in late]
                                + [100 * (1 - ratio) for ratio in early])
    figures["nreg"] = nreg_slack(section(reports, "nreg"), figures["period"])
    figures["area"] = design_area(section(reports, "area"))
    figures["clock_cap"] = net_capacitance(section(reports, "clock net"))
    figures["clock_slew"] = pin_slew(section(reports, "clock slew"))
    return figures


# ---------------------------------------------------------------- flow

def run_folder():
    """The run folder: $SIGNOFF_DIR/orfs under signoff, else build/flow."""
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]).resolve() / "orfs"
    return ROOT / "build" / "flow"


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowError(f"FLOW_HOME ({home!r}) holds no flow Makefile")
    return Path(home)


def written_since(folder, start):
    """Files under folder changed since start (the flow must write none there)."""
    return [path for path in folder.rglob("*")
            if path.is_file() and not path.is_symlink() and path.stat().st_mtime >= start]


def run_flow(home, work, env):
    """make finish, from the run folder, with WORK_HOME there."""
    command = ["make", "-f", str(home / "Makefile"),
               f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}", "finish"]
    with open(work / "flow.log", "w") as log:
        status = subprocess.run(command, cwd=work, env=env, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    if status:
        tail = (work / "flow.log").read_text(errors="replace").splitlines()[-30:]
        raise FlowError("the flow failed:\n" + "\n".join(tail))


def run_timing(work, results, library, env, corner):
    """flow/timing.tcl on the routed design at one corner; its report text."""
    env = dict(env, DOBET_ODB=str(results / "6_final.odb"),
               DOBET_SPEF=str(results / "6_final.spef"),
               DOBET_LIB=str(library), DOBET_SDC=str(FLOW / "dobet_logic.sdc"))
    for name in ("DOBET_ODB", "DOBET_SPEF", "DOBET_LIB"):
        if not Path(env[name]).is_file():
            raise FlowError(f"{corner} timing: missing {env[name]}")
    command = ["openroad", "-exit", "-no_init", "-threads", "1", str(FLOW / "timing.tcl")]
    result = subprocess.run(command, cwd=work, env=env, capture_output=True, text=True)
    (work / f"timing_{corner}.log").write_text(result.stdout + result.stderr)
    if result.returncode:
        raise FlowError(f"{corner} timing: openroad exited {result.returncode}:\n"
                        + "\n".join((result.stdout + result.stderr).splitlines()[-15:]))
    return result.stdout


def main():
    """Runs the flow's Makefile ($FLOW_HOME) on flow/config.mk from the run folder, reads the routed
    design again in OpenROAD (flow/timing.tcl) at the slow and at the fast corner, and prints the
    figures as "name = number"."""
    home = flow_home()
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
    work = run_folder()
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # abc needs a writable TMPDIR; the flow's tools take two threads
    env = dict(os.environ, DOBET_ROOT=str(ROOT), TMPDIR="/tmp", NUM_CORES="2")

    start = time.time()
    run_flow(home, work, env)
    changed = written_since(home, start - 1)
    if changed:
        raise FlowError(f"the flow wrote into FLOW_HOME: {changed[:5]}")
    print(f"flow took {time.time() - start:.0f} s", file=sys.stderr)

    results = work / "results" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    route_log = logs / "5_2_route.log"
    if not route_log.is_file():
        raise FlowError(f"missing {route_log}")
    violations = route_violations(route_log.read_text(errors="replace"))

    corners = {corner: corner_figures(run_timing(work, results, library / lib, env, corner))
               for corner, lib in CORNERS.items()}
    for name, value in summary(corners, violations):
        print(f"{name} = {value}")


def summary(corners, violations):
    """The printed figures, as (name, text), from each corner's figures and the route count."""
    periods = {figures["period"] for figures in corners.values()}
    if len(periods) != 1:
        raise FlowError(f"the corners read different periods: {sorted(periods)}")
    areas = {figures["area"] for figures in corners.values()}
    if len(areas) != 1:
        raise FlowError(f"the corners read different areas: {sorted(areas)}")
    lines = [
        ("period_ns", f"{periods.pop():g}"),
        ("setup_slack_ns", f"{worst(f['setup'] for f in corners.values()):.4f}"),
        ("hold_slack_ns", f"{worst(f['hold'] for f in corners.values()):.4f}"),
        ("derate_pct", f"{round(min(f['derate_pct'] for f in corners.values()), 1):g}"),
        ("route_violations", f"{violations}"),
        ("area_um2", f"{areas.pop():g}"),
    ]
    for corner, figures in corners.items():
        lines.append((f"setup_slack_{corner}_ns", f"{figures['setup']:.4f}"))
        lines.append((f"hold_slack_{corner}_ns", f"{figures['hold']:.4f}"))
    # clk-to-port delays with the derate: the late edge at the slow corner and
    # the early edge at the fast one, the two ends of the modulus window
    for port in PORTS:
        lines.append((f"clk_to_{port}_slow_ns", f"{corners['slow'][f'max_{port}']:.4f}"))
        lines.append((f"clk_to_{port}_fast_ns", f"{corners['fast'][f'min_{port}']:.4f}"))
    # the N register into the counters, one fp cycle from the gated edge
    for corner, figures in corners.items():
        lines.append((f"nreg_slack_{corner}_ns", f"{figures['nreg']:.4f}"))
    # the clk net from the port: capacitance at the slow corner (pins and the
    # SPEF's wire), and its edge at the pins for a clkbuf_4 driving it
    lines.append(("clk_net_cap_ff", f"{1000 * corners['slow']['clock_cap']:.2f}"))
    for corner, figures in corners.items():
        lines.append((f"clk_slew_{corner}_ns", f"{figures['clock_slew']:.4f}"))
    return lines


if __name__ == "__main__":
    # anything not read exits non-zero
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
