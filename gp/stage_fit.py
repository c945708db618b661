"""The 2/3 stage's delays refitted to its simulated transitions"""

import argparse
import json
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import nnls

from gp import characterise, stage_model
from gp import wires as wire_table

ROOT = Path(__file__).resolve().parent.parent
STAGE_FIT = stage_model.STAGE_FIT
GENERATOR = "gp/stage_fit.py"
SIZING_CORNERS = characterise.DELAY_CORNERS
VDD = 1.62
# predicted transitions must lie within this share of the simulated ones
TOLERANCE = 0.11
# factors and clock term of a reloaded fit must equal a fresh refit of its figures this closely
REFIT_REL = 1e-6
FIT_FREQUENCY = "1e+09"    # the model bench takes its phase times from the 1 GHz run
SUBCIRCUIT = "dobet_div23"
SIMULATED_BY = ("signoff sim signoff/dobet.toml model --corner CORNER --samples 0 --at search=0 "
                "(model bench on the extracted dobet_core; model_params.json)")

# transition of the model bench: (clock edge it starts from, branches of the path it ends). The
# bench takes the median over a run with mc = 1, so each is the /2 case: a1 rises in the (0, 1)
# state, with nq2's channel where nq2 sits on a1 (without m1), and falls through nq1.
TRANSITIONS = {
    "b1_fall": ("rise", ["b1_fall"]),
    "q1_rise": ("rise", ["b1_fall", "q1_rise"]),
    "q1_fall": ("rise", ["q1_fall"]),
    "b1_rise": ("fall", ["b1_rise"]),
    "a1_rise": ("fall", ["a1_rise"]),
    "a1_fall": ("rise", ["b1_fall", "q1_rise", "a1_fall"]),
    "b2_fall": ("rise", ["b2_fall"]),
    "q2_rise": ("rise", ["b2_fall", "q2_rise"]),
    "q2_fall": ("rise", ["q2_fall"]),
    "b2_rise": ("fall", ["b2_rise"]),
    "a2_rise": ("fall", ["a2_rise"]),
    "a2_fall": ("rise", ["q1_fall", "qn1_rise", "a2_fall"]),
}
STAGE_PATH = stage_model.STAGE_PATH


class StageFitError(ValueError):
    """Simulated figures or a stage fit that are missing, garbled or do not reproduce."""


def positive(value):
    return stage_model.positive(value)


# ---- the simulated figures


def read_run(path):
    """{corner, phases_s, high_share, div23_s} at 1.62 V from a model bench's model_params.json."""
    path = Path(path)
    document = stage_model.read_json(path, "the model bench's parameters", StageFitError)
    if not isinstance(document, dict) or not isinstance(document.get("points"), list):
        raise StageFitError(f"{path}: no 'points' list")
    corner = document.get("corner")
    if corner not in SIZING_CORNERS:
        raise StageFitError(f"{path}: corner {corner!r} is not a sizing corner ({', '.join(SIZING_CORNERS)})")
    points = [p for p in document["points"] if isinstance(p, dict) and positive(p.get("vdd"))
              and abs(p["vdd"] - VDD) < 1e-6]
    if len(points) != 1:
        raise StageFitError(f"{path}: {len(points)} points at {VDD} V, one expected")
    point = points[0]
    phases = point.get("phases")
    if not isinstance(phases, dict):
        raise StageFitError(f"{path}: no phases at {VDD} V")
    shares = {node + "_" + direction: phase for node, direction, _edge, _level, phase in characterise_phases()}
    figures = {}
    for name in TRANSITIONS:
        entry = phases.get(name)
        if not (isinstance(entry, list) and len(entry) == 2 and positive(entry[0]) and entry[1] == shares[name]):
            raise StageFitError(f"{path}: transition {name} missing or garbled: {entry!r}")
        figures[name] = float(entry[0])
    share = point.get("high_share")
    if not (positive(share) and 0.2 < share < 0.8):
        raise StageFitError(f"{path}: clock high share {share!r}")
    stages = (point.get("delays") or {}).get(FIT_FREQUENCY) or {}
    div23 = {key: stages.get(f"div23_{key}") for key in ("by2", "by3")}
    if not all(positive(value) for value in div23.values()):
        raise StageFitError(f"{path}: 2/3 stage delays at 1 GHz missing or garbled: {div23!r}")
    return {"corner": corner, "phases_s": figures, "high_share": float(share), "div23_s": div23}


def characterise_phases():
    """The model bench's transition list (model/characterise.py)."""
    from model.characterise import PHASE_TRANSITIONS
    return PHASE_TRANSITIONS


def phase_of(name):
    """The clock phase a transition must finish in: high, low or period (model/characterise.py)."""
    return {f"{node}_{direction}": phase for node, direction, _e, _l, phase in characterise_phases()}[name]


def simulate(corner, out, search=False):
    """Run the model bench at a sizing corner (its fmax search off unless asked); the path of its
    model_params.json."""
    out = Path(out)
    if out.exists():
        shutil.rmtree(out)
    command = ["signoff", "sim", "signoff/dobet.toml", "model", "--corner", corner, "--samples", "0"]
    command += [] if search else ["--at", "search=0"]
    command += ["--out", str(out)]
    print("stage_fit: " + " ".join(command), flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    found = sorted(out.glob("spec/model/*/model_params.json"))
    if len(found) != 1:
        raise StageFitError(f"{corner}: the model bench wrote {len(found)} model_params.json "
                            f"(exit {done.returncode}): {done.stdout[-2000:]}{done.stderr[-2000:]}")
    return found[0]


def runs_from(paths=None, run=False, out=ROOT / "build" / "gp_ref"):
    """{corner: figures} of both sizing corners, from two model_params.json or from fresh runs."""
    if run:
        paths = [simulate(corner, Path(out) / corner) for corner in SIZING_CORNERS]
    if not paths or len(paths) != len(SIZING_CORNERS):
        raise StageFitError(f"give the model bench's model_params.json of {' and '.join(SIZING_CORNERS)}, or --run")
    runs = {}
    for path in paths:
        figures = read_run(path)
        if figures["corner"] in runs:
            raise StageFitError(f"{figures['corner']} given twice")
        runs[figures["corner"]] = figures
    return runs


def netlist_devices(path, subcircuit=SUBCIRCUIT):
    """{instance: (nodes, width)} of the program's devices in a netlist, a mirrored stack's second
    halves ("b") included."""
    path = Path(path)
    try:
        lines = wire_table.card_lines(path.read_text())
    except (OSError, wire_table.WireError) as error:
        raise StageFitError(f"{path}: cannot read the netlist ({error})") from error
    devices, inside, found = {}, False, False
    for line in lines:
        words = line.split(";")[0].lower().split()
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == subcircuit
            found = found or inside
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0][0] == "x" and device_of(words[0]) in stage_model.DEVICES:
            parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            nodes = [word for word in words[1:] if "=" not in word]
            try:
                width = float(parameters["w"])
            except (KeyError, ValueError) as error:
                raise StageFitError(f"{path}: {words[0]} has no readable width") from error
            if words[0] in devices or not positive(width) or len(nodes) != 5:
                raise StageFitError(f"{path}: {words[0]} twice, of width {width} or not on 4 nodes and a model")
            devices[words[0]] = (nodes, width)
    if not found:
        raise StageFitError(f"{path}: no subcircuit {subcircuit}")
    return devices


def device_of(instance):
    """The program's device of a netlist instance: xnq2 and its mirrored half xnq2b are nq2."""
    name = instance[1:]
    if name not in stage_model.DEVICES and name.endswith("b") and stage_model.STACK_OF.get(name[:-1]):
        return name[:-1]
    return name


def netlist_widths(path, subcircuit=SUBCIRCUIT):
    """{device: width in um} of the program's devices in the netlist that was drawn and simulated
    (a mirrored stack's two halves added); the flip-flops' devices must all be there, FFm's where
    drawn."""
    widths = {}
    for instance, (_nodes, width) in netlist_devices(path, subcircuit).items():
        name = device_of(instance)
        widths[name] = round(widths.get(name, 0.0) + width, 6)
    missing = [name for name in stage_model.FLIP_FLOPS if name not in widths]
    if missing:
        raise StageFitError(f"{path}: devices {', '.join('x' + name for name in missing)} missing")
    return widths


def netlist_form(path, subcircuit=SUBCIRCUIT):
    """The form a netlist draws: the modulus device on a1, and the stacks with mirrored halves."""
    devices = netlist_devices(path, subcircuit)
    on_a1 = [device_of(instance) for instance, (nodes, _w) in devices.items()
             if device_of(instance) in ("nq2", "nmode") and "a1" in (nodes[0], nodes[2])]
    if len(set(on_a1)) != 1:
        raise StageFitError(f"{path}: the modulus device on a1 is not one of nq2 and nmode: {on_a1}")
    mirrored = {stage_model.STACK_OF[device_of(instance)] for instance in devices
                if device_of(instance) != instance[1:]}
    try:
        return stage_model.Form(on_a1[0], frozenset(mirrored))
    except stage_model.FormError as error:
        raise StageFitError(f"{path}: {error}") from error


# ---- the program's delays at a corner


def device_document(path=stage_model.FIT):
    """gp/fit.json as written by gp/characterise.py: the fit and its corner tables."""
    fit = stage_model.load_fit(path)
    document = json.loads(Path(path).read_text())
    corners = document.get("corners")
    if not isinstance(corners, dict) or not all(name in corners for name in SIZING_CORNERS):
        raise StageFitError(f"{path}: device tables of {', '.join(SIZING_CORNERS)} missing")
    return fit, corners


def corner_fit(fit, tables):
    """The fit with its delay monomials taken from one corner's own tables, not the worst of both."""
    own = dict(fit)
    try:
        widths = tables["widths"]
        for kind in "np":
            for quantity in ("r", "cg", "cd"):
                own[f"{quantity}_{kind}"] = characterise.fit_monomial(widths, tables[f"{quantity}_{kind}"])
            own[f"stack_{kind}"] = tables[f"stack_{kind}"]
    except (KeyError, TypeError, ValueError) as error:
        raise StageFitError(f"device tables garbled: {error!r}") from error
    return stage_model.check_fit(own)


def corner_fits(fit_path=stage_model.FIT):
    """{corner: fit} with each sizing corner's own device tables."""
    fit, corners = device_document(fit_path)
    return {name: corner_fit(fit, corners[name]) for name in SIZING_CORNERS}


def corner_models(fit_path=stage_model.FIT, present=None, form=stage_model.DRAWN):
    """{corner: Models} with each sizing corner's own device tables, for the devices given."""
    return {name: stage_model.Models(fit, present, form) for name, fit in corner_fits(fit_path).items()}


def core_form(core):
    try:
        return stage_model.Form.of(core.get("form"))
    except stage_model.FormError as error:
        raise StageFitError(f"core {core.get('name')}: {error}") from error


def core_wires(core):
    """{net: farads} of a core: every net that its devices touch (in its form) must be in its own
    wire table, and DIV2a's where it has FFm."""
    nets = core["wires"]["nets_f"]
    form = core_form(core)
    present = set(core["widths_um"])
    needed = [net for node, terms in stage_model.nodes(form).items() if any(name in present for name, _t in terms)
              for net in stage_model.wire_nets(form, node)]
    if "px2" in present:
        needed += list(stage_model.DIV2A_NODES)
    missing = [net for net in needed if net not in nets]
    if missing:
        raise StageFitError(f"core {core['name']}: its wire table lacks {', '.join(missing)}")
    return {net: nets[net] for net in needed}


def branch_values(models, wires, widths, factors=None):
    """Seconds of each branch that the devices allow, at given widths."""
    return {name: delay.value(widths) for name, delay in stage_model.branch_delays(models, wires, factors).items()}


def transitions(models, wires, widths, timing):
    """Predicted seconds of each model bench transition under a timing."""
    branches = branch_values(models, wires, widths, timing.factors)
    return {name: timing.clock + sum(branches[b] for b in path) for name, (_edge, path) in TRANSITIONS.items()}


def stage_delay(models, wires, widths, timing):
    """Predicted ck-rise to q23-rise delay of the 2/3 stage."""
    branches = branch_values(models, wires, widths, timing.factors)
    return timing.clock + sum(branches[b] for b in STAGE_PATH)


class Core:
    """One drawn core's figures with what its delays need: widths, wires and device models."""

    def __init__(self, entry, fits):
        self.entry = entry
        self.name = entry["name"]
        self.widths = entry["widths_um"]
        self.form = core_form(entry)
        self.wires = core_wires(entry)
        self.models = {corner: stage_model.Models(fit, self.widths, self.form) for corner, fit in fits.items()}
        self.runs = entry["corners"]


def cores_of(document, fit_path=stage_model.FIT):
    fits = corner_fits(fit_path)
    return [Core(entry, fits) for entry in document["cores"]]


# ---- the fit


def fit_timing(cores):
    """Factors per branch kind and the clock term, least squares of the relative error over every
    core's transitions at both sizing corners."""
    columns = stage_model.KINDS + ["clock"]
    rows = []
    for core in cores:
        for corner in SIZING_CORNERS:
            branches = branch_values(core.models[corner], core.wires, core.widths)
            for name, (_edge, path) in TRANSITIONS.items():
                row = dict.fromkeys(columns, 0.0)
                for branch in path:
                    row[stage_model.BRANCH_KINDS[branch]] += branches[branch]
                row["clock"] = 1.0
                simulated = core.runs[corner]["phases_s"][name]
                rows.append([row[key] / simulated for key in columns])
    matrix = np.array(rows)
    # scale each column to about one so that seconds and plain factors weigh alike
    scale = matrix.max(axis=0)
    if not np.all(scale > 0):
        unused = [key for key, top in zip(columns, scale) if not top > 0]
        raise StageFitError(f"no transition holds a branch of {', '.join(unused)}")
    solution, _residual = nnls(matrix / scale, np.ones(len(rows)))
    solution = solution / scale
    values = dict(zip(columns, solution.tolist()))
    missing = [key for key, value in values.items() if not value > 0]
    if missing:
        raise StageFitError(f"the figures do not determine {', '.join(missing)} (fitted to zero)")
    clock = values.pop("clock")
    return refit_timing(values, clock, high_shares(cores))


def high_shares(cores):
    return [core.runs[corner]["high_share"] for core in cores for corner in SIZING_CORNERS]


def refit_timing(factors, clock, shares, name="refit"):
    """The refitted timing with the clock's measured shares: the shorter high and the shorter low
    phase of those given."""
    high = min(shares)
    low = min(1 - share for share in shares)
    return stage_model.Timing(dict(factors), clock, high, low, name)


def errors(cores, timing):
    """{(core, corner, transition): predicted / simulated - 1}."""
    out = {}
    for core in cores:
        for corner in SIZING_CORNERS:
            predicted = transitions(core.models[corner], core.wires, core.widths, timing)
            for name, simulated in core.runs[corner]["phases_s"].items():
                out[(core.name, corner, name)] = predicted[name] / simulated - 1
    return out


def worst(table):
    key = max(table, key=lambda k: abs(table[k]))
    return key, table[key]


# ---- the file


def core_entry(name, widths, wires_path, runs, netlist, form, simulated_by=SIMULATED_BY):
    """A core as stored: what was simulated, its form and widths and its own wire table's figures."""
    wires_path = Path(wires_path)
    document, nets = stage_model.read_wires(wires_path)
    return {"name": name, "netlist": netlist, "simulated_by": simulated_by, "form": form.entry(),
            "widths_um": dict(widths),
            "wires": {"table": str(wires_path), "source": document.get("source"), "nets_f": nets},
            "corners": {corner: runs[corner] for corner in SIZING_CORNERS}}


def document_for(entries, timing, command, fit_path=stage_model.FIT):
    cores = [Core(entry, corner_fits(fit_path)) for entry in entries]
    (core, corner, name), error = worst(errors(cores, timing))
    return {
        "generated": f"by {GENERATOR} (python3 -m gp.stage_fit {command}); do not edit",
        "vdd": VDD,
        "tolerance": TOLERANCE,
        "cores": entries,
        "fit": {"factors": timing.factors, "clock_s": timing.clock},
        "worst_error": {"core": core, "corner": corner, "transition": name, "error": error},
    }


def check_core(entry):
    if not isinstance(entry, dict) or not isinstance(entry.get("name"), str) or not entry["name"]:
        raise StageFitError(f"a core without a name: {str(entry)[:200]}")
    name = entry["name"]
    core_form(entry)
    widths = entry.get("widths_um")
    if not (isinstance(widths, dict) and set(stage_model.FLIP_FLOPS) <= set(widths) <= set(stage_model.DEVICES)
            and all(positive(w) for w in widths.values())):
        raise StageFitError(f"core {name}: widths missing or garbled: {widths!r}")
    nets = (entry.get("wires") or {}).get("nets_f") if isinstance(entry.get("wires"), dict) else None
    if not (isinstance(nets, dict) and nets and all(positive(v) for v in nets.values())):
        raise StageFitError(f"core {name}: wire figures missing or garbled")
    corners = entry.get("corners")
    if not isinstance(corners, dict) or set(corners) != set(SIZING_CORNERS):
        raise StageFitError(f"core {name}: figures of {', '.join(SIZING_CORNERS)} missing")
    for corner, figures in corners.items():
        phases = figures.get("phases_s") if isinstance(figures, dict) else None
        if not (isinstance(phases, dict) and set(phases) == set(TRANSITIONS)
                and all(positive(t) for t in phases.values())):
            raise StageFitError(f"core {name} {corner}: simulated transitions missing or garbled: {phases!r}")
        if not (positive(figures.get("high_share")) and 0.2 < figures["high_share"] < 0.8):
            raise StageFitError(f"core {name} {corner}: clock high share missing or garbled")
        div23 = figures.get("div23_s")
        if not (isinstance(div23, dict) and all(positive(div23.get(key)) for key in ("by2", "by3"))):
            raise StageFitError(f"core {name} {corner}: 2/3 stage delays missing or garbled")
    return entry


def check_document(document):
    """The stage fit's cores and factors; raise StageFitError where any is missing or garbled."""
    if not isinstance(document, dict) or GENERATOR not in str(document.get("generated", "")):
        raise StageFitError(f"not a stage fit written by {GENERATOR}")
    entries = document.get("cores")
    if not isinstance(entries, list) or not entries:
        raise StageFitError("no cores")
    for entry in entries:
        check_core(entry)
    names = [entry["name"] for entry in entries]
    if len(set(names)) != len(names):
        raise StageFitError(f"a core given twice: {names}")
    fit = document.get("fit")
    factors = fit.get("factors") if isinstance(fit, dict) else None
    if not (isinstance(factors, dict) and set(factors) == set(stage_model.KINDS)
            and all(positive(k) for k in factors.values()) and positive(fit.get("clock_s"))):
        raise StageFitError(f"factors or clock term missing or garbled: {fit!r}")
    if document.get("tolerance") != TOLERANCE:
        raise StageFitError(f"tolerance {document.get('tolerance')!r}, {TOLERANCE} expected")
    shares = [entry["corners"][corner]["high_share"] for entry in entries for corner in SIZING_CORNERS]
    return refit_timing(factors, float(fit["clock_s"]), shares)


def load(path=STAGE_FIT, fit_path=stage_model.FIT):
    """The refitted timing of a stage fit file, after checking that it reproduces its own figures:
    every stored transition of every core within TOLERANCE, and the stored factors equal to a
    fresh refit."""
    def checked(document):
        timing = check_document(document)
        verify(cores_of(document, fit_path), timing)
        return timing, document

    return stage_model.read_json(path, "the stage fit", StageFitError, checked)


def verify(cores, timing):
    """Raise StageFitError unless the timing reproduces the stored figures and equals their refit."""
    (core, corner, name), error = worst(errors(cores, timing))
    if abs(error) > TOLERANCE:
        raise StageFitError(f"core {core} {corner} {name}: predicted {error:+.1%} off the simulated figure "
                            f"(tolerance {TOLERANCE:.0%})")
    refit = fit_timing(cores)
    for key in stage_model.KINDS:
        if not math.isclose(refit.factors[key], timing.factors[key], rel_tol=REFIT_REL):
            raise StageFitError(f"factor {key} = {timing.factors[key]:.6g}, its figures give {refit.factors[key]:.6g}")
    if not math.isclose(refit.clock, timing.clock, rel_tol=REFIT_REL):
        raise StageFitError(f"clock term {timing.clock:.6g} s, its figures give {refit.clock:.6g} s")


def newest_core(document):
    """The core added last: the drawing that stands."""
    return document["cores"][-1]


def refit(entries, command, out, fit_path=stage_model.FIT):
    """Fit the cores, check the result and write it; the timing and the document."""
    cores = [Core(check_core(entry), corner_fits(fit_path)) for entry in entries]
    timing = fit_timing(cores)
    verify(cores, timing)
    document = document_for(entries, timing, command, fit_path)
    Path(out).write_text(json.dumps(document, indent=1) + "\n")
    return timing, document


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Refit the 2/3 stage's delay model to the model bench's transitions of every drawn core "
                    "(clock edge at half supply to a quarter supply from the rail, ss_hot and ss_cold, 1.62 V).")
    commands = parser.add_subparsers(dest="command", required=True)
    again = commands.add_parser("refit", help="refit the stored cores with the present form")
    add = commands.add_parser("add", help="add or replace a core's figures, then refit every core")
    add.add_argument("name", help="name of the core (one per drawing)")
    add.add_argument("params", nargs="*", help="model_params.json of ss_hot and ss_cold (model bench, search=0)")
    add.add_argument("--run", action="store_true", help="run the model bench at both corners into build/gp_ref")
    add.add_argument("--netlist", default="spice/dobet_div23.spice", help="the netlist the core was drawn from")
    add.add_argument("--wires", default=str(stage_model.WIRES), help="wire table of the core's extraction")
    for sub in (again, add):
        sub.add_argument("--stage-fit", default=str(STAGE_FIT), help="stage fit file to read and write")
    args = parser.parse_args(argv)
    try:
        if Path(args.stage_fit).exists() or args.command == "refit":
            document = stage_model.read_json(args.stage_fit, "the stage fit", StageFitError)
        else:
            document = {"cores": []}
        entries = [entry for entry in document.get("cores", []) if isinstance(entry, dict)]
        if args.command == "add":
            runs = runs_from(args.params, args.run)
            widths = netlist_widths(args.netlist)
            entry = core_entry(args.name, widths, args.wires, runs, args.netlist, netlist_form(args.netlist))
            entries = [e for e in entries if e.get("name") != args.name] + [entry]
            sources = "--run" if args.run else " ".join(str(p) for p in args.params)
            command = f"add {args.name} --netlist {args.netlist} --wires {args.wires} {sources}"
        else:
            command = "refit"
        timing, document = refit(entries, command, args.stage_fit)
    except (StageFitError, stage_model.FitError, wire_table.WireError) as error:
        print(f"stage_fit: error: {error}", file=sys.stderr)
        return 1
    for key, value in timing.factors.items():
        print(f"stage_fit: factor {key:18s} {value:.4g}")
    print(f"stage_fit: clock term {timing.clock * 1e12:.1f} ps")
    print(f"stage_fit: cores {', '.join(entry['name'] for entry in entries)}")
    worst_error = document["worst_error"]
    print(f"stage_fit: worst error {worst_error['error']:+.1%} ({worst_error['core']} {worst_error['corner']} "
          f"{worst_error['transition']})")
    print(f"stage_fit: wrote {args.stage_fit}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
