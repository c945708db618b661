"""Recorded frequency scan of the prescaler"""

import argparse
import csv
import datetime
import re
import shlex
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/dobet.toml"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")
START = 0.15e9          # the fmin design target (design review M4)
TOP = 2.7e9             # the specification's highest input frequency
STEP = 1.03             # at most 3 % between neighbouring points
BATCH = 6               # points above TOP run at once for each corner, until each mc has failed
VIN_PP = 0.4            # the presc bench's own amplitude, as rows prescaler and prescaler_between
MCS = (0, 1)
LINE = re.compile(r"^presc (\S+) (.*?): (.*)$")


class ScanError(Exception):
    """signoff printed no usable run, or a run line can't be read."""


def grid_below():
    """START, START * STEP, ... below TOP, and TOP itself."""
    points, fin = [], START
    while fin < TOP * (1 - 1e-9):
        points.append(round(fin, -5))
        fin *= STEP
    return points + [TOP]


def grid_above(after, count):
    """count points on from after, each STEP times the last."""
    points = []
    for _ in range(count):
        after = round(after * STEP, -5)
        points.append(after)
    return points


def parse_runs(lines):
    """{(corner, mc, fin): err_cycles or None where the run printed no figure} from signoff's run lines."""
    runs = {}
    for line in lines:
        found = LINE.match(line)
        if not found:
            raise ScanError(f"unreadable run line {line[:100]!r}")
        corner, where, figures = found.groups()
        words = where.split()
        if not all("=" in word for word in words):
            raise ScanError(f"not a single run in {line[:100]!r}")
        values = dict(word.split("=", 1) for word in words)
        if "fin" not in values or "mc" not in values:
            raise ScanError(f"no single fin and mc in {line[:100]!r}")
        err = re.search(r"\berr_cycles=([-+0-9.eE]+)", figures)
        key = (corner, int(float(values["mc"])), float(values["fin"]))
        if key in runs:
            raise ScanError(f"two runs of {key}")
        runs[key] = float(err.group(1)) if err else None
    return runs


def failing(err):
    """A point fails where it divides wrongly or prints no figure."""
    return err is None or err != 0


def first_failure_above(runs, corner, mc, top=TOP):
    """The lowest failing frequency above top, with the highest passing one below it (None, None if none fails)."""
    above = sorted((fin, err) for (c, m, fin), err in runs.items() if c == corner and m == mc and fin > top)
    last_pass = None
    for fin, err in above:
        if failing(err):
            return fin, last_pass
        last_pass = fin
    return None, last_pass


def failures_up_to(runs, corner, mc, limit):
    """Every failing frequency at or below limit, in order."""
    return sorted(fin for (c, m, fin), err in runs.items() if c == corner and m == mc and fin <= limit and failing(err))


def command(corners, fins, out, cores):
    return ["signoff", "sim", CONFIG, "presc", "--corner", ",".join(corners), "--samples", "0", "-j", str(cores),
            "--at", "fin=" + ",".join(f"{fin:.6g}" for fin in fins), "--at", "mc=" + ",".join(map(str, MCS)),
            "--at", f"vin_pp={VIN_PP}", "--out", str(out)]


def run(words):
    print("scan: " + shlex.join(words), flush=True)
    done = subprocess.run(words, cwd=ROOT, capture_output=True, text=True)
    lines = [line for line in done.stdout.splitlines() if line.startswith("presc ")]
    if not lines:
        raise ScanError(f"signoff printed no presc run (exit {done.returncode}):\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return parse_runs(lines)


def scan(corners, cores, limit):
    """At each corner every point up to TOP, then BATCH points at a time above it until each mc fails."""
    runs, calls = {}, []
    for corner in corners:
        words = command([corner], grid_below(), ROOT / "build" / "sweeps" / f"scan-{corner}", cores)
        runs.update(run(words))
        calls.append(words)
        batch = 0
        while any(first_failure_above(runs, corner, mc)[0] is None for mc in MCS):
            highest = max(fin for (c, _m, fin) in runs if c == corner)
            if highest >= limit:
                break
            words = command([corner], grid_above(highest, BATCH), ROOT / "build" / "sweeps" / f"scan-{corner}-{batch}", cores)
            more = run(words)
            runs.update(more)
            calls.append(words)
            batch += 1
    return runs, calls


def write(runs, calls, corners, csv_path, md_path):
    when = datetime.date.today().isoformat()
    with open(csv_path, "w", newline="") as out:
        out.write(f"# written by `python3 -m sweeps.scan` (`make scan`) on {when}: the presc bench on the extracted "
                  f"dobet_core, {VIN_PP * 1e3:.0f} mVpp from 50 ohm; err_cycles empty where the run printed no figure\n")
        writer = csv.writer(out)
        writer.writerow(["corner", "mc", "fin_ghz", "err_cycles"])
        for (corner, mc, fin), err in sorted(runs.items(), key=lambda item: (CORNERS.index(item[0][0]), item[0][1], item[0][2])):
            writer.writerow([corner, mc, f"{fin / 1e9:.5g}", "" if err is None else f"{err:g}"])
    lines = ["# Frequency scan of the prescaler", "",
             f"Written by `python3 -m sweeps.scan` (`make scan`) on {when}, from the presc bench on the extracted "
             f"dobet_core (C extraction) with the retiming flip-flop and clock buffer from their netlists: a "
             f"{VIN_PP * 1e3:.0f} mVpp sine from 50 ohm, mc = 0 and 1, from {START / 1e9:g} GHz in steps of "
             f"{(STEP - 1) * 100:.0f} % to {TOP / 1e9:g} GHz, then on in the same steps to the first failure. A point "
             "fails where err_cycles is not 0 or the run printed no figure. Every run is in `doc/scan.csv`.", "",
             "Commands:", "", "```"] + [shlex.join(words[:-2]) for words in calls] + ["```", "",
             "| corner | mc | points | highest passing | first failure above 2.7 GHz | failing points up to it |",
             "|---|---|---|---|---|---|"]
    for corner in corners:
        for mc in MCS:
            count = sum(1 for (c, m, _f) in runs if c == corner and m == mc)
            first, last_pass = first_failure_above(runs, corner, mc)
            below = failures_up_to(runs, corner, mc, first if first else float("inf"))
            below = [fin for fin in below if fin != first]
            lines.append(f"| {corner} | {mc} | {count} | "
                         f"{'none' if last_pass is None else f'{last_pass / 1e9:.4g} GHz'} | "
                         f"{'none found' if first is None else f'{first / 1e9:.4g} GHz'} | "
                         f"{', '.join(f'{fin / 1e9:.4g} GHz' for fin in below) or 'none'} |")
    md_path.write_text("\n".join(lines) + "\n")
    print(f"scan: wrote {md_path.relative_to(ROOT)} and {csv_path.relative_to(ROOT)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Scan the presc bench on the extracted core and write doc/scan.md.")
    parser.add_argument("-j", dest="cores", type=int, default=6, help="cores for each signoff sim call")
    parser.add_argument("--limit", type=float, default=8e9, help="highest frequency to scan to (Hz)")
    args = parser.parse_args(argv)
    try:
        runs, calls = scan(CORNERS, args.cores, args.limit)
        write(runs, calls, CORNERS, ROOT / "doc" / "scan.csv", ROOT / "doc" / "scan.md")
    except ScanError as error:
        print(f"scan: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
