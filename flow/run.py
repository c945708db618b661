#!/usr/bin/env python3
"""The counters through OpenROAD-flow-scripts (sky130hd), then their final timing."""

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
DESIGN = "dobet_counters"
PLATFORM = "sky130hd"
PORTS = ("mc", "tc")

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
               DOBET_LIB=str(library), DOBET_SDC=str(FLOW / "dobet_counters.sdc"))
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
    lines = [
        ("period_ns", f"{periods.pop():g}"),
        ("setup_slack_ns", f"{worst(f['setup'] for f in corners.values()):.4f}"),
        ("hold_slack_ns", f"{worst(f['hold'] for f in corners.values()):.4f}"),
        ("derate_pct", f"{round(min(f['derate_pct'] for f in corners.values()), 1):g}"),
        ("route_violations", f"{violations}"),
    ]
    for corner, figures in corners.items():
        lines.append((f"setup_slack_{corner}_ns", f"{figures['setup']:.4f}"))
        lines.append((f"hold_slack_{corner}_ns", f"{figures['hold']:.4f}"))
    # clk-to-port delays with the derate: the late edge at the slow corner and
    # the early edge at the fast one, the two ends of the modulus window
    for port in PORTS:
        lines.append((f"clk_to_{port}_slow_ns", f"{corners['slow'][f'max_{port}']:.4f}"))
        lines.append((f"clk_to_{port}_fast_ns", f"{corners['fast'][f'min_{port}']:.4f}"))
    return lines


if __name__ == "__main__":
    # anything not read exits non-zero
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
