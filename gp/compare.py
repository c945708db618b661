"""The program's delays and fmax beside the transistors'"""

import argparse
import re
import sys
from pathlib import Path

from gp import size_div23, stage_fit, stage_model
from gp import wires as wire_table

ROOT = stage_fit.ROOT


def loop_limit(times, phases, high_share):
    """min(share / t) over the transitions, as model.dobet.Divider.loop_limits; and its transition."""
    share = {"high": high_share, "low": 1 - high_share, "period": 1.0}
    limits = {name: share[phases[name]] / t for name, t in times.items()}
    name = min(limits, key=limits.get)
    return limits[name], name


def searched_fmax(params_path):
    """The transistors' fmax that the model bench printed beside these parameters, or None."""
    log = Path(params_path).with_name("command.log")
    if not log.is_file():
        return None
    lines = [line for line in log.read_text(errors="replace").splitlines() if "fmax_tran_ghz" in line]
    if not lines:
        return None
    found = re.fullmatch(r"\s*fmax_tran_ghz\s*=\s*([0-9]+(?:\.[0-9]*)?(?:[eE][+-]?[0-9]+)?)\s*", lines[-1])
    if not found or not float(found.group(1)) > 0:
        raise stage_fit.StageFitError(f"{log}: unreadable search figure: {lines[-1]!r}")
    return float(found.group(1)) * 1e9


def corner_report(corner, figures, models, wires, widths, tables, refit, transistor_hz):
    lines = []
    ps = lambda seconds: f"{seconds * 1e12:7.1f}"
    pct = lambda value: f"{value * 100:+6.1f} %"
    lines.append(f"compare: {corner}, {stage_fit.VDD} V: branch delays (ps), device tables | refit")
    old = stage_fit.branch_values(models, wires, widths, tables.factors)
    new = stage_fit.branch_values(models, wires, widths, refit.factors)
    for name in old:
        lines.append(f"  {name:14s} {ps(old[name])} {ps(new[name])}   {stage_model.BRANCH_KINDS[name]}")
    lines.append(f"  clock term     {ps(tables.clock)} {ps(refit.clock)}")

    lines.append(f"compare: {corner}: transitions, clock edge to a quarter supply from the rail (ps)")
    lines.append("  transition  phase     simulated   tables  error       refit  error")
    simulated = figures["phases_s"]
    before = stage_fit.transitions(models, wires, widths, tables)
    after = stage_fit.transitions(models, wires, widths, refit)
    phases = {name: stage_fit.phase_of(name) for name in simulated}
    for name, t in simulated.items():
        lines.append(f"  {name:10s}  {phases[name]:7s} {ps(t)}    {ps(before[name])} {pct(before[name] / t - 1)}"
                     f"   {ps(after[name])} {pct(after[name] / t - 1)}")

    stage = figures["div23_s"]["by2"]
    old_stage = stage_fit.stage_delay(models, wires, widths, tables)
    new_stage = stage_fit.stage_delay(models, wires, widths, refit)
    lines.append(f"compare: {corner}: 2/3 stage delay, ck rise to q23 rise at half supply, 1 GHz (not fitted): "
                 f"simulated {ps(stage).strip()} ps in /2 periods ({ps(figures['div23_s']['by3']).strip()} in /3), "
                 f"tables {ps(old_stage).strip()} ({pct(old_stage / stage - 1).strip()}), "
                 f"refit {ps(new_stage).strip()} ({pct(new_stage / stage - 1).strip()})")

    share = figures["high_share"]
    sim_hz, sim_name = loop_limit(simulated, phases, share)
    old_hz, old_name = loop_limit(before, phases, share)
    new_hz, new_name = loop_limit(after, phases, share)
    lines.append(f"compare: {corner}: f_loop (clock high {share:.3f} of the period): simulated "
                 f"{sim_hz / 1e9:.3f} GHz ({sim_name}), tables {old_hz / 1e9:.3f} GHz ({old_name}, "
                 f"{pct(old_hz / sim_hz - 1).strip()}), refit {new_hz / 1e9:.3f} GHz ({new_name}, "
                 f"{pct(new_hz / sim_hz - 1).strip()})")

    old_period, old_binding = size_div23.period_at(models, wires, widths, tables)
    new_period, new_binding = size_div23.period_at(models, wires, widths, refit)
    if transistor_hz:
        against = f"transistors {transistor_hz / 1e9:.3f} GHz (search)"
        err = lambda hz: f" ({pct(hz / transistor_hz - 1).strip()})"
    else:
        against = "transistors: no search figure beside these parameters (search=0)"
        err = lambda hz: ""
    lines.append(f"compare: {corner}: program's fmax at these widths: tables {1 / old_period / 1e9:.3f} GHz "
                 f"({old_binding}){err(1 / old_period)}, refit {1 / new_period / 1e9:.3f} GHz "
                 f"({new_binding}){err(1 / new_period)}; {against}")
    return lines


def simulated_core(args, document):
    """Widths and wires of the core the figures were simulated on: a stored core by name, or the
    netlist and wire table given."""
    if args.netlist:
        widths = stage_fit.netlist_widths(args.netlist)
        nets = stage_model.load_wire_table(args.wires)
        form = stage_fit.netlist_form(args.netlist)
        entry = {"name": "given", "form": form.entry(), "widths_um": widths, "wires": {"nets_f": nets}}
        return entry, f"{args.netlist} and {args.wires}"
    cores = {entry["name"]: entry for entry in document["cores"]}
    name = args.core or stage_fit.newest_core(document)["name"]
    if name not in cores:
        raise stage_fit.StageFitError(f"no core {name} in the stage fit (cores: {', '.join(cores)})")
    return cores[name], f"core {name} of the stage fit ({cores[name].get('netlist')})"


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="The program's delays and fmax against the model bench's figures at ss_hot and ss_cold "
                    "(model_params.json of signoff sim signoff/dobet.toml model --corner CORNER --samples 0 "
                    "--at search=0), with each corner's own device tables.")
    parser.add_argument("params", nargs="*", help="model_params.json of ss_hot and ss_cold (model bench)")
    parser.add_argument("--run", action="store_true", help="run the model bench at both corners into build/gp_compare")
    parser.add_argument("--search", action="store_true", help="with --run: the bench's transistor fmax search too")
    parser.add_argument("--stage-fit", default=str(stage_fit.STAGE_FIT), help="refit from gp.stage_fit")
    parser.add_argument("--core", help="stored core the figures were simulated on (default: the newest)")
    parser.add_argument("--netlist", help="netlist the figures were simulated on, in place of a stored core")
    parser.add_argument("--wires", default=str(stage_model.WIRES), help="with --netlist: its wire table")
    args = parser.parse_args(argv)
    try:
        if args.run:
            paths = [stage_fit.simulate(corner, ROOT / "build" / "gp_compare" / corner, args.search)
                     for corner in stage_fit.SIZING_CORNERS]
        else:
            paths = args.params
        runs = stage_fit.runs_from(paths)
        sources = {stage_fit.read_run(path)["corner"]: path for path in paths}
        searched = {corner: searched_fmax(path) for corner, path in sources.items()}
        refit, document = stage_fit.load(args.stage_fit)
        entry, described = simulated_core(args, document)
        widths = entry["widths_um"]
        wires = stage_fit.core_wires({**entry, "name": entry["name"]})
        fits = stage_fit.corner_fits()
        form = stage_fit.core_form(entry)
        models = {corner: stage_model.Models(fit, widths, form) for corner, fit in fits.items()}
    except (stage_fit.StageFitError, stage_model.FitError, wire_table.WireError) as error:
        print(f"compare: error: {error}", file=sys.stderr)
        return 1

    print(f"compare: widths and wiring of {described} ({form.describe()}); device tables of each corner "
          f"from gp/fit.json")
    for corner in stage_fit.SIZING_CORNERS:
        print(f"compare: {corner}: simulated figures from {sources[corner]}")
        timing = stage_fit.refit_timing(refit.factors, refit.clock, [runs[corner]["high_share"]], f"refit at {corner}")
        for line in corner_report(corner, runs[corner], models[corner], wires, widths, stage_model.TABLES, timing,
                                  searched[corner]):
            print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
