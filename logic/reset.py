"""Reset test of the logic on Icarus (logic/reset_tb.sv); prints unknown_outputs = K."""

import os
import re
import subprocess
import sys
from pathlib import Path

from logic.kit import ROOT, SOURCES, KitError, library_args

TESTBENCH = ROOT / "logic" / "reset_tb.sv"
TOP = "dobet_logic_reset_tb"
OUTPUTS = 3   # mc, tc, frac_err
# The testbench starts with every input and register unknown, asserts rst_n while the clock and the
# other inputs are still unknown, runs the clock under reset, writes the inputs (fractional mode),
# releases, runs 300 fp cycles, goes to integer mode at another N, back to fractional mode at
# another N, word and order, resets again in mid-count and releases. It samples every output bit
# (mc, tc, frac_err) in the middle of every fp phase from the assertion on, and closes with this
# line: K is the sum of its two counts of samples that are X or Z, under reset and after release.
DONE = re.compile(r"^reset_tb: done: (\d+) samples of (\d+) outputs, (\d+) unknown under reset, "
                  r"(\d+) unknown after release$", re.M)


class ResetError(Exception):
    """The reset test did not run to its end."""


def parse(log):
    """(samples, outputs, unknown under reset, unknown after release) from the testbench's log."""
    found = DONE.findall(log)
    if len(found) != 1:
        raise ResetError(f"the testbench's closing line was found {len(found)} times, not once")
    samples, outputs, held, after = (int(value) for value in found[0])
    if samples < 1 or outputs != OUTPUTS:
        raise ResetError(f"the testbench sampled {samples} times on {outputs} outputs, not on {OUTPUTS}")
    return samples, outputs, held, after


def run(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    compiled = folder / "reset_tb.vvp"
    log = folder / "reset.log"
    compiled.unlink(missing_ok=True)
    command = (["iverilog", "-g2012", "-s", TOP, "-o", str(compiled)] + library_args()
               + [str(source) for source in SOURCES + [TESTBENCH]])
    print(f"logic_reset: building {TOP} in {folder}", file=sys.stderr)
    build = subprocess.run(command, capture_output=True, text=True)
    if build.returncode != 0 or not compiled.exists():
        raise ResetError(f"iverilog failed: {build.stdout}{build.stderr}")
    print(f"logic_reset: running {compiled.name}", file=sys.stderr)
    sim = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True, cwd=folder)
    log.write_text(sim.stdout + sim.stderr)
    if sim.returncode != 0:
        raise ResetError(f"vvp failed (exit {sim.returncode}); see {log}")
    return parse(sim.stdout)


def main():
    """python3 -B -m logic.reset; exits non-zero, printing no figure, if the compilation or the
    simulation fails or the testbench's closing line is missing."""
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic_reset")
    try:
        samples, outputs, held, after = run(folder)
    except (ResetError, KitError, OSError) as error:
        print(f"logic_reset: error: {error}", file=sys.stderr)
        return 1
    print(f"logic_reset: {samples} samples of {outputs} outputs; unknown: {held} under reset, {after} after release",
          file=sys.stderr)
    print(f"unknown_outputs = {held + after}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
