"""Device tables for the 2/3 stage sizing"""

import argparse
import json
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"
DEFAULT_PDK_ROOT = "/opt/pdk"
LENGTH = 0.15
WIDTHS = [0.42, 0.84, 1.5, 3.0]
RATIOS = [round(float(r), 4) for r in np.geomspace(0.1, 10.0, 41)]
STACK_WIDTH = 1.0
FIGHT_WIDTH = 4.2
LOAD_PER_UM = 20e-15
LOW_SHARE = 0.2
HIGH_SHARE = 0.8
STEP_AT = 10e-12
STEP_EDGE = 5e-12
TRAN_STOP = 600e-12

# name: (model section, supply, temperature)
CORNERS = {
    "ss_hot": ("ss", 1.62, 105),
    "ss_cold": ("ss", 1.62, -40),
    "sf_hot": ("sf", 1.62, 105),
    "sf_cold": ("sf", 1.62, -40),
    "fs_hot": ("fs", 1.62, 105),
    "fs_cold": ("fs", 1.62, -40),
    "tt": ("tt", 1.8, 27),
}
DELAY_CORNERS = ["ss_hot", "ss_cold"]
RATIO_CORNERS = ["sf_hot", "sf_cold", "fs_hot", "fs_cold"]
CURRENT_CORNER = "tt"


def models_path():
    """The kit's model library under PDK_ROOT (default /opt/pdk); it must exist."""
    root = os.environ.get("PDK_ROOT") or DEFAULT_PDK_ROOT
    path = Path(root) / MODELS
    if not path.is_file():
        raise FileNotFoundError(f"sky130 model library not found: {path} (set PDK_ROOT to the folder holding sky130A)")
    return path


def fet(name, drain, gate, source, body, kind, width):
    """One kit MOSFET line with its own contacted junctions."""
    model = "sky130_fd_pr__nfet_01v8" if kind == "n" else "sky130_fd_pr__pfet_01v8"
    area = round(width * 0.29, 4)
    perimeter = round(2 * (width + 0.29), 4)
    return (f"x{name} {drain} {gate} {source} {body} {model} w={width} l={LENGTH} "
            f"ad={area} as={area} pd={perimeter} ps={perimeter}")


def tag(width):
    return f"{width:g}".replace(".", "p")


def deck(corner, models):
    """One netlist holding every measurement of a corner, so the models load once."""
    section, vdd, temp = CORNERS[corner]
    on_n = f"pulse(0 {vdd} {STEP_AT} {STEP_EDGE} {STEP_EDGE} 1 2)"
    on_p = f"pulse({vdd} 0 {STEP_AT} {STEP_EDGE} {STEP_EDGE} 1 2)"
    below_supply = f"pulse(0 {-vdd} {STEP_AT} {STEP_EDGE} {STEP_EDGE} 1 2)"
    lines = [f"Device tables at {corner}", f".lib {models} {section}", f".temp {temp}",
             f"vdd vdd 0 {vdd}", f"vgon gon 0 {on_n}", f"vgonb gonb 0 {on_p}", ""]
    saved, initial = [], []

    # step responses into a known load
    for width in WIDTHS:
        load = LOAD_PER_UM * width
        node = f"sn{tag(width)}"
        lines += [fet(f"sn{tag(width)}", node, "gon", "0", "0", "n", width), f"c{node} {node} 0 {load}"]
        initial.append(f"v({node})={vdd}")
        node = f"sp{tag(width)}"
        lines += [fet(f"sp{tag(width)}", node, "gonb", "vdd", "vdd", "p", width), f"c{node} {node} 0 {load}"]
        initial.append(f"v({node})=0")
        saved += [f"sn{tag(width)}", f"sp{tag(width)}"]

    # two-high stacks
    load = LOAD_PER_UM * STACK_WIDTH
    lines += [fet("tn1", "tn", "gon", "tnm", "0", "n", STACK_WIDTH),
              fet("tn2", "tnm", "gon", "0", "0", "n", STACK_WIDTH), f"ctn tn 0 {load}",
              fet("tp1", "tp", "gonb", "tpm", "vdd", "p", STACK_WIDTH),
              fet("tp2", "tpm", "gonb", "vdd", "vdd", "p", STACK_WIDTH), f"ctp tp 0 {load}"]
    initial += [f"v(tn)={vdd}", f"v(tnm)=0", "v(tp)=0", f"v(tpm)={vdd}"]
    saved += ["tn", "tp"]

    # gate and drain charge
    for width in WIDTHS:
        t = tag(width)
        lines += [f"vgn{t} ggn{t} 0 {on_n}", fet(f"gn{t}", "0", f"ggn{t}", "0", "0", "n", width),
                  f"vgp{t} ggp{t} vdd {below_supply}",
                  fet(f"gp{t}", "vdd", f"ggp{t}", "vdd", "vdd", "p", width),
                  f"vdn{t} ddn{t} 0 {on_n}", fet(f"dn{t}", f"ddn{t}", "0", "0", "0", "n", width),
                  f"vdp{t} ddp{t} vdd {below_supply}",
                  fet(f"dp{t}", f"ddp{t}", "vdd", "vdd", "vdd", "p", width)]
        saved += [f"vgn{t}#branch", f"vgp{t}#branch", f"vdn{t}#branch", f"vdp{t}#branch"]

    # drain current against gate voltage
    lines += [f"vidn idn 0 {vdd}", f"vgsn gsn 0 0", fet("in", "idn", "gsn", "0", "0", "n", 1.0),
              f"vidp idp 0 {vdd}", f"vgsp gsp idp 0", fet("ip", "0", "gsp", "idp", "idp", "p", 1.0)]

    # ratioed nodes: a pull-up and a pull-down both on
    degraded = round(HIGH_SHARE * vdd, 4)
    lines += [f"vhigh ghigh 0 {degraded}"]
    for index, ratio in enumerate(RATIOS):
        pull_up = round(ratio * FIGHT_WIDTH, 3)
        lines += [fet(f"fa{index}", f"fa{index}", "vdd", "0", "0", "n", FIGHT_WIDTH),
                  fet(f"fb{index}", f"fa{index}", "0", "vdd", "vdd", "p", pull_up),
                  fet(f"fc{index}", f"fc{index}", "ghigh", "0", "0", "n", FIGHT_WIDTH),
                  fet(f"fd{index}", f"fc{index}", "0", "vdd", "vdd", "p", pull_up),
                  fet(f"fe{index}", f"fe{index}", "ghigh", f"fm{index}", "0", "n", FIGHT_WIDTH),
                  fet(f"ff{index}", f"fm{index}", "vdd", "0", "0", "n", FIGHT_WIDTH),
                  fet(f"fg{index}", f"fe{index}", "0", "vdd", "vdd", "p", pull_up)]

    probes = " ".join(f"v(fa{i}) v(fc{i}) v(fe{i})" for i in range(len(RATIOS)))
    transient = " ".join(f"v({name})" if "#" not in name else name for name in saved)
    lines += ["", ".ic " + " ".join(initial), ".control", "set num_threads=1", "set wr_singlescale",
              "set wr_vecnames", "op", f"wrdata fights.dat {probes}",
              f"dc vgsn 0 {vdd} 0.01", "wrdata idn.dat i(vidn) v(gsn)",
              f"dc vgsp 0 {-vdd} -0.01", "wrdata idp.dat i(vidp) v(gsp) v(idp)",
              f"tran 0.2p {TRAN_STOP} uic", f"wrdata steps.dat {transient}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_columns(path):
    """Header and columns of a wrdata file."""
    text = Path(path).read_text().split("\n")
    names = text[0].split()
    rows = [[float(word) for word in line.split()] for line in text[1:] if line.strip()]
    if not rows:
        raise RuntimeError(f"{path}: no data")
    data = np.array(rows).T
    return {name: data[index] for index, name in enumerate(names)}


def crossing(time, signal, level):
    """First time the signal crosses level, interpolated."""
    above = signal >= level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if len(index) == 0:
        raise RuntimeError(f"no crossing of {level}")
    i = index[0]
    share = (level - signal[i]) / (signal[i + 1] - signal[i])
    return float(time[i] + share * (time[i + 1] - time[i]))


def charge(time, current):
    return float(abs(np.trapezoid(current, time)))


def run_corner(corner, build, models):
    folder = build / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "tables.sp").write_text(deck(corner, models))
    print(f"characterise: {corner}: ngspice", flush=True)
    result = subprocess.run(["ngspice", "-b", "tables.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "tables.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not (folder / "steps.dat").is_file():
        raise RuntimeError(f"{corner}: ngspice failed, see {folder / 'tables.log'}")
    return tables(corner, folder)


def tables(corner, folder):
    """Resistance, capacitance, gm/ID and ratio tables of one corner from its run."""
    _, vdd, _ = CORNERS[corner]
    steps = read_columns(folder / "steps.dat")
    time = steps["time"]
    gate_time = STEP_AT + STEP_EDGE / 2
    table = {"vdd": vdd, "widths": WIDTHS}

    # capacitance per device from the charge a full swing takes
    for kind in "np":
        table[f"cg_{kind}"] = [charge(time, steps[f"vg{kind}{tag(w)}#branch"]) / vdd for w in WIDTHS]
        table[f"cd_{kind}"] = [charge(time, steps[f"vd{kind}{tag(w)}#branch"]) / vdd for w in WIDTHS]

    # effective switching resistance: 50 % delay of a step into load plus own drain
    for kind in "np":
        resistance = []
        for width, drain in zip(WIDTHS, table[f"cd_{kind}"]):
            delay = crossing(time, steps[f"v(s{kind}{tag(width)})"], vdd / 2) - gate_time
            resistance.append(delay / (0.69 * (LOAD_PER_UM * width + drain)))
        table[f"r_{kind}"] = resistance
        single = float(np.exp(np.interp(math.log(STACK_WIDTH), np.log(WIDTHS), np.log(resistance))))
        drain = float(np.interp(STACK_WIDTH, WIDTHS, table[f"cd_{kind}"]))
        delay = crossing(time, steps[f"v(t{kind})"], vdd / 2) - gate_time
        table[f"stack_{kind}"] = delay / (0.69 * (LOAD_PER_UM * STACK_WIDTH + drain)) / (2 * single)

    # gm/ID against current density, at Vds = vdd
    for kind in "np":
        sweep = read_columns(folder / f"id{kind}.dat")
        gate = sweep["v(gsn)"] if kind == "n" else sweep["v(idp)"] - sweep["v(gsp)"]
        current = np.abs(sweep[f"i(vid{kind})"])
        order = np.argsort(gate)
        gate, current = gate[order], current[order]
        gm = np.gradient(current, gate)
        keep = current > 1e-9
        table[f"gmid_{kind}"] = {"vgs": gate[keep].round(4).tolist(), "id_per_um": current[keep].tolist(),
                                 "gm_over_id": (gm[keep] / current[keep]).tolist()}
        table[f"ion_{kind}"] = float(current[-1])

    # ratioed node level against the pull-up to pull-down width ratio
    fights = read_columns(folder / "fights.dat")
    table["ratios"] = RATIOS
    table["fight_n"] = [float(fights[f"v(fa{i})"][0]) for i in range(len(RATIOS))]
    table["fight_n_degraded"] = [float(fights[f"v(fc{i})"][0]) for i in range(len(RATIOS))]
    table["fight_stack_degraded"] = [float(fights[f"v(fe{i})"][0]) for i in range(len(RATIOS))]
    return table


def fit_monomial(widths, values):
    """c and a of values = c * W^a, least squares in logs."""
    slope, intercept = np.polyfit(np.log(widths), np.log(values), 1)
    return [float(math.exp(intercept)), float(slope)]


def largest_ratio_below(ratios, levels, limit):
    """Largest pull-up/pull-down width ratio that keeps the node at or below limit."""
    levels = np.asarray(levels)
    if levels[0] > limit:
        raise RuntimeError("node above its limit even at the smallest ratio")
    return float(np.exp(np.interp(limit, levels, np.log(ratios))))


def smallest_ratio_above(ratios, levels, limit):
    """Smallest pull-up/pull-down width ratio that lifts the node to at least limit."""
    levels = np.asarray(levels)
    if levels[-1] < limit:
        raise RuntimeError("node below its limit even at the largest ratio")
    return float(np.exp(np.interp(limit, levels, np.log(ratios))))


def fits(corners):
    """Monomials for the sizing: worst corner of each quantity."""
    delay = [corners[name] for name in DELAY_CORNERS]
    worst = {}
    for kind in "np":
        worst[f"r_{kind}"] = fit_monomial(WIDTHS, np.max([t[f"r_{kind}"] for t in delay], axis=0))
        worst[f"cg_{kind}"] = fit_monomial(WIDTHS, np.max([t[f"cg_{kind}"] for t in delay], axis=0))
        worst[f"cd_{kind}"] = fit_monomial(WIDTHS, np.max([t[f"cd_{kind}"] for t in delay], axis=0))
        worst[f"stack_{kind}"] = max(t[f"stack_{kind}"] for t in delay)

    # dominance: W_strong >= k W_weak, worst of the skewed corners
    pull_down, pull_down_degraded, pull_down_stack, pull_up = [], [], [], []
    for name in RATIO_CORNERS:
        table = corners[name]
        low, high = LOW_SHARE * table["vdd"], HIGH_SHARE * table["vdd"]
        pull_down.append(1 / largest_ratio_below(RATIOS, table["fight_n"], low))
        pull_down_degraded.append(1 / largest_ratio_below(RATIOS, table["fight_n_degraded"], low))
        pull_down_stack.append(1 / largest_ratio_below(RATIOS, table["fight_stack_degraded"], low))
        pull_up.append(smallest_ratio_above(RATIOS, table["fight_n"], high))
    worst["k_pull_down"] = max(pull_down)
    worst["k_pull_down_degraded"] = max(pull_down_degraded)
    worst["k_pull_down_stack"] = max(pull_down_stack)
    worst["k_pull_up"] = max(pull_up)

    # current and capacitance at the budget's corner
    typical = corners[CURRENT_CORNER]
    for kind in "np":
        worst[f"ion_{kind}_tt"] = typical[f"ion_{kind}"]
        worst[f"cg_{kind}_tt"] = fit_monomial(WIDTHS, typical[f"cg_{kind}"])
        worst[f"cd_{kind}_tt"] = fit_monomial(WIDTHS, typical[f"cd_{kind}"])
    worst["vdd_tt"] = typical["vdd"]
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description="Characterise nfet_01v8 and pfet_01v8 for the 2/3 stage sizing.")
    parser.add_argument("--build", default="build/characterise", help="folder for the decks and runs")
    parser.add_argument("--out", default="gp/fit.json", help="fit file to write")
    parser.add_argument("--jobs", type=int, default=2, choices=[1, 2], help="ngspice runs at once (at most 2)")
    args = parser.parse_args(argv)
    build = Path(args.build)
    try:
        models = models_path()
    except FileNotFoundError as error:
        print(f"characterise: error: {error}", file=sys.stderr)
        return 1
    print(f"characterise: models {models}", flush=True)

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = dict(zip(CORNERS, pool.map(lambda name: run_corner(name, build, models), CORNERS)))

    fit = fits(results)
    for name, value in fit.items():
        print(f"characterise: {name} = {value}")
    document = {
        "generated": "by gp/characterise.py (python3 -m gp.characterise); do not edit",
        "length_um": LENGTH,
        "low_share": LOW_SHARE,
        "high_share": HIGH_SHARE,
        "fit": fit,
        "corners": {name: {"process": CORNERS[name][0], "temp": CORNERS[name][2], **table}
                    for name, table in results.items()},
    }
    Path(args.out).write_text(json.dumps(document, indent=1) + "\n")
    print(f"characterise: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
