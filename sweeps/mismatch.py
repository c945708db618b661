"""Recorded mismatch samples of the prescaler at 300 mVpp"""

import argparse
import datetime
import re
import shlex
import subprocess
import sys
from pathlib import Path

from dobet import measure
from sweeps.scan import failing

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/dobet.toml"
CORNERS = ("ss_hot", "ss_cold")
FINS = (2.5e9, 2.7e9)
SAMPLES = 20
AT = {"fin": ",".join(f"{fin:g}" for fin in FINS), "mc": "1", "vin_pp": "0.3"}
ERROR = re.compile(r"^measure: error: (.*)$", re.M)


class RecordError(Exception):
    """A sample's run folder or its post log is missing, or the log holds neither figure nor error."""


def run_folder(spec, corner, fin, sample):
    """signoff's folder for one sample run of the presc bench at the AT settings."""
    return Path(spec) / "presc" / f"{corner}_fin_{fin!r}_mc_1.0_vin_pp_0.3_sample_{sample}"


def sample_outcome(folder):
    """(err_cycles, None) from a sample's post log, or (None, the measure's error) where it gave no figure."""
    log = Path(folder) / "post.log"
    if not log.is_file():
        raise RecordError(f"{log}: no post log")
    try:
        return measure.figures_from_log(log, ["err_cycles"])[0], None
    except measure.MeasureError:
        pass
    error = ERROR.findall(log.read_text(errors="replace"))
    if error:
        return None, error[-1]
    raise RecordError(f"{log}: neither err_cycles nor an error")


def outcomes(spec, corners=CORNERS, fins=FINS, samples=SAMPLES):
    """(corner, fin, sample, err_cycles or None, error or None) for every expected sample."""
    return [(corner, fin, sample, *sample_outcome(run_folder(spec, corner, fin, sample)))
            for corner in corners for fin in fins for sample in range(1, samples + 1)]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the 300 mVpp mismatch samples and write doc/mismatch_300mv.md.")
    parser.add_argument("-j", dest="cores", type=int, default=6, help="cores for the signoff sim call")
    args = parser.parse_args(argv)
    out = ROOT / "build" / "sweeps" / "mismatch-300mv"
    words = ["signoff", "sim", CONFIG, "presc", "--corner", ",".join(CORNERS), "--samples", str(SAMPLES),
             "-j", str(args.cores)]
    for name, value in AT.items():
        words += ["--at", f"{name}={value}"]
    words += ["--out", str(out)]
    print("mismatch: " + shlex.join(words), flush=True)
    done = subprocess.run(words, cwd=ROOT, capture_output=True, text=True)
    nominal = [line for line in done.stdout.splitlines() if line.startswith("presc ")]
    try:
        results = outcomes(out / "spec")
    except RecordError as error:
        print(f"mismatch: error: {error}\n{done.stdout[-2000:]}{done.stderr[-2000:]}", file=sys.stderr)
        return 1
    failures = [(c, f, s, v, e) for c, f, s, v, e in results if failing(v)]
    lines = ["# Mismatch samples at 300 mVpp", "",
             f"Written by `python3 -m sweeps.mismatch` (`make mismatch-300mv`) on {datetime.date.today().isoformat()}: "
             f"the presc bench on the extracted dobet_core, {SAMPLES} fixed-seed mismatch samples at "
             f"{' and '.join(CORNERS)}, {' and '.join(f'{fin / 1e9:g}' for fin in FINS)} GHz, mc = 1, a 300 mVpp sine "
             "from 50 ohm. A sample fails where err_cycles is not 0 or the run gave no figure.", "",
             "```", shlex.join(words[:-2]), "```", "",
             "| corner | fin | samples that divide | failing samples |", "|---|---|---|---|"]
    for corner in CORNERS:
        for fin in FINS:
            mine = [(s, v, e) for c, f, s, v, e in results if c == corner and f == fin]
            bad = [(s, v, e) for s, v, e in mine if failing(v)]
            lines.append(f"| {corner} | {fin / 1e9:g} GHz | {len(mine) - len(bad)} of {len(mine)} | "
                         + (", ".join(f"{s} ({e if v is None else f'err_cycles {v:g}'})" for s, v, e in bad) or "none") + " |")
    lines += ["", f"{len(results) - len(failures)} of {len(results)} samples divide.", "",
              "Nominal runs (no mismatch), as `signoff sim` printed them:", ""] + [f"    {line}" for line in nominal] + [""]
    target = ROOT / "doc" / "mismatch_300mv.md"
    target.write_text("\n".join(lines))
    print(f"mismatch: wrote {target.relative_to(ROOT)}: {len(results) - len(failures)} of {len(results)} samples divide")
    return 0


if __name__ == "__main__":
    sys.exit(main())
