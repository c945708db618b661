"""Recorded sweeps"""

import argparse
import datetime
import re
import shlex
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CROSSINGS = "sweeps/crossings.toml"
MAIN = "signoff/dobet.toml"

# mc_delay from 0.1 ns (the bench's least: the port's own lag is subtracted from it) to 4 ns, past
# one fp period at 2.7 GHz; the steps hit the bench's own values at ss_cold and ff_cold
MC_DELAYS = ",".join(f"{value * 1e-9:.4g}" for value in sorted({0.1 + step * 0.15 for step in range(27)} | {1.03, 0.32}))

SKEWED = "sf_cold,sf_hot,fs_cold,fs_hot"
LOW_RC = "ss_cold_low_rc,ss_hot_low_rc"
LOW_VDD_HOT = "ff_hot_low_vdd"
EVERY_CROSSING = ",".join((SKEWED, LOW_RC, LOW_VDD_HOT))

# Each case: (title, configuration, bench, corners, at)
# The top bench's rows include the fractional row's points; an integer sweep pins its ports to 0
INTEGER = {"frac_en": "0", "frac": "0", "order": "0"}

SWEEPS = {
    "mc-window": [
        ("fp-to-mc delay at 2.7 GHz, N = 71, ss_cold", MAIN, "top", "ss_cold",
         {"n": "71", "fin": "2.7e9", "vin_pp": "0.4", "mc_delay": MC_DELAYS, **INTEGER}),
        ("fp-to-mc delay at 2.7 GHz, N = 71, ff_cold", MAIN, "top", "ff_cold",
         {"n": "71", "fin": "2.7e9", "vin_pp": "0.4", "mc_delay": MC_DELAYS, **INTEGER}),
    ],
    "top-511": [
        ("whole divider at the top of the range, N = 511 at 2.7 GHz; the fractional row's points run with "
         "N_int = 511, outside order 3's range, so every period is 511", MAIN, "top", "ss_cold,ff_hot",
         {"n": "511", "fin": "2.7e9", "vin_pp": "0.4"}),
    ],
    "fmin-low": [
        ("presc below the fmin search's 50 MHz floor at ff_hot, 400 mVpp", MAIN, "presc", "ff_hot",
         {"fin": "4e7,4.25e7,4.5e7,4.75e7,5e7,5.25e7", "mc": "0,1", "vin_pp": "0.4"}),
    ],
    "crossings": [
        ("buffer: clock at the 2/3 stage, 300 mVpp", CROSSINGS, "clock", EVERY_CROSSING,
         {"fin": "2.7e9,3e8", "vin_pp": "0.3"}),
        ("buffer: bias loop", CROSSINGS, "loop", EVERY_CROSSING, {}),
        ("prescaler core from kit inverters", CROSSINGS, "core", EVERY_CROSSING,
         {"fin": "2.7e9,5e8", "mc": "0,1"}),
        ("buffer and prescaler at the skewed corners, 400 mVpp", CROSSINGS, "presc", SKEWED,
         {"fin": "2.7e9,5e8", "mc": "0,1", "vin_pp": "0.4"}),
        ("buffer and prescaler, over-driven input of 1 Vpp", MAIN, "presc", "ff_cold,ss_hot",
         {"fin": "5e8,1.6e9,2.7e9", "mc": "0,1", "vin_pp": "1.0"}),
        ("whole divider, retiming and output buffer, N = 71 at 2.7 GHz", CROSSINGS, "top", EVERY_CROSSING,
         {"n": "71", "fin": "2.7e9", "vin_pp": "0.4", **INTEGER}),
    ],
}


# the delay that the top bench uses, clock pin to mc port (bridge_delay in benches/top.sp), by corner
BENCH_MC_DELAY = {"ss_cold": 1.030e-9, "ff_cold": 0.320e-9}


def sweep_points(runs, name, figure="err_cycles"):
    """(value of the swept parameter, figure or None where the run printed none) for each run line."""
    points = []
    for line in runs:
        head, _, figures = line.partition(": ")
        swept = re.search(rf"\b{name}=(\S+)", head)
        if not swept:
            raise SystemExit(f"record: no {name}= in {line[:100]!r}")
        found = re.search(rf"\b{figure}=([-+0-9.eE]+)", figures)
        points.append((float(swept.group(1)), float(found.group(1)) if found else None))
    return sorted(points)


def window(points, centre):
    """The passing stretch (figure 0) around centre, and the nearest failing value on each side.

    Returns (lowest pass, highest pass, failing value below or None, failing value above or None);
    the centre itself must be a swept point that passes.
    """
    near = [index for index, (value, _) in enumerate(points) if abs(value - centre) <= 1e-3 * abs(centre)]
    if not near:
        raise ValueError(f"the bench's value {centre:g} is not among the swept points")
    start = stop = near[0]
    if points[start][1] != 0:
        raise ValueError(f"division fails at the bench's own value {centre:g}")
    while start > 0 and points[start - 1][1] == 0:
        start -= 1
    while stop < len(points) - 1 and points[stop + 1][1] == 0:
        stop += 1
    below = points[start - 1][0] if start > 0 else None
    above = points[stop + 1][0] if stop < len(points) - 1 else None
    return points[start][0], points[stop][0], below, above


def passing_from(points):
    """The lowest swept value from which every higher point passes (figure 0), or None if the highest fails."""
    lowest = None
    for value, figure in sorted(points, reverse=True):
        if figure != 0:
            break
        lowest = value
    return lowest


def command(config, bench, corners, at, out, cores):
    """The signoff sim call of one case."""
    words = ["signoff", "sim", config, bench, "--corner", corners, "--samples", "0", "-j", str(cores)]
    for name, values in at.items():
        words += ["--at", f"{name}={values}"]
    return words + ["--out", str(out)]


def run_case(title, config, bench, corners, at, out, cores):
    """Run one case and keep the lines that signoff printed for each run of the bench."""
    words = command(config, bench, corners, at, out, cores)
    print(f"record: {title}: {shlex.join(words)}", flush=True)
    done = subprocess.run(words, cwd=ROOT, capture_output=True, text=True)
    runs = [line for line in done.stdout.splitlines() if line.startswith(f"{bench} ")]
    if not runs:
        raise SystemExit(f"record: {title}: signoff printed no run of {bench} (exit {done.returncode}):\n"
                         f"{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return words, runs


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run a recorded sweep and write its results to doc/.")
    parser.add_argument("sweep", choices=sorted(SWEEPS))
    parser.add_argument("-j", dest="cores", type=int, default=4, help="cores for each signoff sim call")
    args = parser.parse_args(argv)

    name = args.sweep
    lines = [f"# {name}", "",
             f"Written by `python3 -m sweeps.record {name}` (`make {name}`) on "
             f"{datetime.date.today().isoformat()}, on the netlists that `signoff sim` takes by default: the "
             "extracted dobet_core (C extraction) where a bench includes the core, the schematic elsewhere. Each line is one run as `signoff sim` "
             "printed it: the bench's figures, or why the run gave none.", ""]
    for index, (title, config, bench, corners, at) in enumerate(SWEEPS[name]):
        out = ROOT / "build" / "sweeps" / f"{name}-{index}"
        words, runs = run_case(title, config, bench, corners, at, out, args.cores)
        lines += [f"## {title}", "", "```", shlex.join(words[:-2]), "```", ""]
        lines += [f"    {line}" for line in runs] + [""]
        if bench == "top" and "mc_delay" in at:
            centre = BENCH_MC_DELAY[corners]
            points = sweep_points(runs, "mc_delay")
            try:
                low, high, below, above = window(points, centre)
                lines += [f"Division holds for mc_delay from {low * 1e9:.3g} to {high * 1e9:.3g} ns around the "
                          f"bench's {centre * 1e9:.3g} ns; it breaks at "
                          f"{'no swept value below' if below is None else f'{below * 1e9:.3g} ns'} and at "
                          f"{'no swept value above' if above is None else f'{above * 1e9:.3g} ns'}. "
                          f"Slack of the path from fp through the counters and the interface buf_2 to FFm's "
                          f"input: at least {(high - centre) * 1e9:.3g} ns"
                          f"{'' if above is None else f' and less than {(above - centre) * 1e9:.3g} ns'} "
                          f"(the mc delay may grow that much over the bench's); its early side: at least "
                          f"{(centre - low) * 1e9:.3g} ns.", ""]
            except ValueError as error:
                lines += [f"No window: {error}.", ""]
        if bench == "presc" and name == "fmin-low":
            for mc in at["mc"].split(","):
                mine = [line for line in runs if re.search(rf"\bmc={re.escape(str(float(mc)))}(?=[\s:])", line)]
                points = sweep_points(mine, "fin")
                lowest = passing_from(points)
                failing = [value for value, figure in points if figure != 0]
                lines += [f"mc = {mc}: divides from {'no swept point' if lowest is None else f'{lowest / 1e6:.4g} MHz'} "
                          f"up; failing points: {', '.join(f'{value / 1e6:.4g} MHz' for value in failing) or 'none'}.", ""]
    target = ROOT / "doc" / f"{name.replace('-', '_')}.md"
    target.write_text("\n".join(lines))
    print(f"record: wrote {target.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
