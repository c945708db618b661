"""The model bench"""

# A signoff command bench ($SIGNOFF_DIR, $SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_VDD): the block
# benches at the corner, the model fitted to them, and the transistors' fmax from a stepped scan of
# dobet_core from the 50 ohm, 400 mVpp sine with mc = 1 and 0. The scan never starts from the
# model's figure. With SIGNOFF_SEARCH=0 it fits the model and skips the scan (for `make sweep`);
# the parameters go to model_params.json in the run folder either way.

import json
import os
import sys
from pathlib import Path

from dobet import fmin
from model import characterise
from model.dobet import Divider, ModelError

START_HZ = 2.7e9        # the specification's top input frequency
COARSE_STEP = 0.10      # up from the start while both moduli divide
FINE_STEP = 0.02        # inside the first failing coarse step, and down from a failing start
# Step counts: 12 coarse steps reach 8.5 GHz, past any limit of this design; 15 fine steps down
# reach 2.0 GHz. The scan fails at either count rather than clamp.
MAX_COARSE_STEPS = 12
MAX_DOWN_STEPS = 15


class SearchError(Exception):
    """The transistor search can't give a figure."""


def divides(run, fin_hz):
    """Both moduli divide exactly at fin_hz (mc = 1 first: the /9 path fails first)."""
    return all(run(fin_hz / 1e6, mc) == 0 for mc in (1, 0))


def search(passes, start=START_HZ, coarse=COARSE_STEP, fine=FINE_STEP,
           coarse_steps=MAX_COARSE_STEPS, down_steps=MAX_DOWN_STEPS):
    """Stepped scan for the transistors' fmax: (figure in Hz, [(frequency, passed), ...] in order).

    Up by coarse while passes(f); then by fine from the last passing frequency up to the first
    failure below the failing coarse step; the figure is the last passing frequency. A start that
    fails steps down by fine to the first passing frequency. A failing band narrower than a coarse
    step can lie between two passing steps: the recorded 2 % scan outside CI covers that.
    """
    steps = []

    def step(frequency):
        passed = bool(passes(frequency))
        steps.append((frequency, passed))
        return passed

    if not step(start):
        frequency = start
        for _ in range(down_steps):
            frequency *= 1 - fine
            if step(frequency):
                return frequency, steps
        raise SearchError(f"the divider fails at every step down to the floor of the search, {frequency / 1e9:.4g} GHz "
                          f"({down_steps} steps of {fine:.0%})")
    passing = start
    for _ in range(coarse_steps):
        failing = passing * (1 + coarse)
        if not step(failing):
            break
        passing = failing
    else:
        raise SearchError(f"the divider still divides at the ceiling of the search, {passing / 1e9:.4g} GHz "
                          f"({coarse_steps} steps of {coarse:.0%})")
    # fine steps short of the failing coarse step; that step stays the upper bound
    frequency = passing * (1 + fine)
    while frequency < failing * (1 - 1e-9) and step(frequency):
        passing = frequency
        frequency *= 1 + fine
    return passing, steps


def error_pct(model_hz, tran_hz):
    if not tran_hz > 0:
        raise ModelError("the transistor figure must be positive")
    return abs(model_hz - tran_hz) / tran_hz * 100


def report(divider, vdd):
    """Lines of the model at the corner's supply: figures 'name = value', then the binding limit."""
    limits = divider.limits(vdd, 0.4)
    fmax, binding = divider.fmax(vdd, 0.4)
    floor, _ = divider.fmin(vdd, 0.4)
    lines = [f"fmax_model_ghz = {fmax / 1e9:.4g}"]
    lines += [f"limit_{name}_ghz = {value / 1e9:.4g}" for name, value in limits.items()]
    lines += [f"limit_modulus_{name}_ghz = {value / 1e9:.4g}" for name, value in divider.modulus_parts(vdd).items()]
    lines.append(f"fmin_model_mhz = {floor / 1e6:.4g}")
    for stage in ("buffer", "div23_by2", "div23_by3", "div2a", "div2b"):
        lines.append(f"delay_{stage}_ps = {divider.delay(stage, 2.7e9, vdd) * 1e12:.4g}")
    supply = min(divider.supplies, key=lambda s: abs(s.vdd - vdd))
    lines += [f"modulus_{name}_ps = {seconds * 1e12:.4g}" for name, seconds in supply.modulus.items()]
    if binding == "modulus":
        binding = f"modulus ({divider.modulus_binding(vdd)})"
    lines.append(f"model: fmax binds at the {binding} limit")
    return lines


def main():
    try:
        folder, header, netlist = (os.environ[name] for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ.get("SIGNOFF_CORNER", "corner")
    except (KeyError, ValueError) as error:
        print(f"model: error: {error!r}: run this as a signoff command bench", file=sys.stderr)
        return 1
    search_on = os.environ.get("SIGNOFF_SEARCH", "1").strip() not in ("0", "0.0")
    blocks = Path(folder) / "blocks"
    netlist_text = Path(netlist).read_text(errors="replace")
    listed = fmin.subcircuits(netlist)
    try:
        retime = "dobet_retime" not in listed
        log = characterise.run(blocks, fmin.flat_probes(characterise.deck(header, netlist, vdd, retime), netlist_text))
        characterise.run(blocks, fmin.flat_probes(characterise.stack_deck(header, netlist, vdd, retime), netlist_text),
                         name="stack")
        points = characterise.collect(blocks, log, vdd)
        (Path(folder) / "model_params.json").write_text(json.dumps({"corner": corner, "points": points}, indent=1))
        divider = Divider.from_points(corner, points)
        for line in report(divider, vdd):
            print(line, flush=True)
        if not search_on:
            return 0
        model_hz, _ = divider.fmax(vdd, 0.4)
        run = fmin.ngspice_runner(Path(folder) / "search", header, netlist, label="fmax")
        tran_hz, steps = search(lambda f: divides(run, f))
    except (characterise.CharacteriseError, ModelError, SearchError, fmin.SearchError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1
    for number, (frequency, passed) in enumerate(steps, start=1):
        print(f"fmax: step {number}: {frequency / 1e9:.4f} GHz {'divides' if passed else 'fails'}")
    if not steps[0][1]:
        print(f"fmax: {START_HZ / 1e9:g} GHz fails; the figure is the first step down that divides")
    print(f"fmax_steps = {len(steps)}")
    print(f"fmax_tran_ghz = {tran_hz / 1e9:.4g}")
    print(f"fmax_err_pct = {error_pct(model_hz, tran_hz):.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
