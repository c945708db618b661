"""Output periods against the model's sequence"""

import argparse
import math
import os
import sys
from pathlib import Path

from dobet.measure import MeasureError, cycles_per_period, figures_from_log, judge, read_wave, report
from model import sdm

WHOLE_PERIODS = 24
PORTS = ["n_port", "frac_en_port", "frac_port", "order_port", "dither_port"]


def whole_number(value, name, low, high):
    if not math.isfinite(value) or value != round(value) or not low <= value <= high:
        raise MeasureError(f"{name} = {value} is not a whole number in {low}..{high}")
    return int(round(value))


def expected_periods(n, frac, order, dither_en, count):
    """Input cycles of periods 1 to count after the reset release, from the model (period 0 starts
    on the third fp edge after the release and ends at the first output edge)."""
    return sdm.periods(n, frac, 1, order, dither_en, count + 1)[1:]


def compare(counts, expected):
    """Figures of the measured counts against the model's, period by period in order."""
    if len(counts) < len(expected):
        raise MeasureError(f"{len(counts)} whole output periods after the release; {len(expected)} are judged")
    counts = counts[:len(expected)]
    errors = [abs(count - want) for count, want in zip(counts, expected)]
    return {"err_cycles": max(errors),
            "periods": len(counts),
            "periods_wrong": sum(1 for error in errors if error),
            "mean_cycles": sum(counts) / len(counts),
            "mean_model_cycles": sum(expected) / len(expected)}


def judge_fractional(wave, release, ports, count=WHOLE_PERIODS):
    """Each whole output period after the reset release against the model's N for that period,
    aligned by counting output edges from the release."""
    n, frac_en, frac, order, dither_en = ports
    if frac_en != 1:
        raise MeasureError("judge_fractional needs frac_en = 1")
    expected = expected_periods(n, frac, order, dither_en, count)
    data = read_wave(wave)
    counts, _ = cycles_per_period(data[0], data[1], data[2], release)
    return compare(counts, expected)


def ports_from_log(path):
    values = figures_from_log(path, PORTS)
    return (whole_number(values[0], "n", 0, 511), whole_number(values[1], "frac_en", 0, 1),
            whole_number(values[2], "frac", 0, sdm.MODULUS - 1), whole_number(values[3], "order", 0, 3),
            whole_number(values[4], "dither_en", 0, 1))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Judge a top run: each output period against the model's N "
                                                 "(fractional mode) or against N (integer mode).")
    parser.add_argument("--folder", help="run folder with run.log and wave.dat (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR", "."))

    def compute():
        ports = ports_from_log(folder / "run.log")
        if ports[1] == 0:
            expect, settle = figures_from_log(folder / "run.log", ["expect_cycles", "settle_s"])
            return judge(folder / "wave.dat", whole_number(expect, "expect_cycles", 64, 511), settle)
        release = figures_from_log(folder / "run.log", ["release_s"])[0]
        return judge_fractional(folder / "wave.dat", release, ports)

    return report("sequence", compute)


if __name__ == "__main__":
    sys.exit(main())
