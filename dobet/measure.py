"""Edge counting"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

MIN_PERIODS = 8
HYSTERESIS = 0.1
# A stuck node still ripples by microvolts, and a threshold halfway between its extremes would count
# that ripple as edges: the output must swing at least half the lowest supply (1.62 V), and the
# source a third of the smallest input (300 mVpp), before their edges are counted.
MIN_OUTPUT_SWING = 0.8
MIN_SOURCE_SWING = 0.1
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class MeasureError(Exception):
    """The waveform can't be judged: missing, garbled, or too few output periods."""


def read_wave(path, least_columns=3):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    lines = path.read_text(errors="replace").split("\n")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        words = line.split()
        if not all(re.fullmatch(NUMBER, word) for word in words):
            raise MeasureError(f"{path}:{number}: unreadable line {line[:60]!r}")
        rows.append([float(word) for word in words])
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two samples")
    if len({len(row) for row in rows}) != 1 or len(rows[0]) < least_columns:
        raise MeasureError(f"{path}: rows of unequal length, or fewer than {least_columns} columns")
    data = np.array(rows).T
    if np.any(np.diff(data[0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return data


def rising_edges(time, signal, level, hysteresis):
    """Times at which signal rises through level, once it has been below level - hysteresis."""
    edges, armed = [], False
    for index in range(1, len(signal)):
        if signal[index - 1] < level - hysteresis:
            armed = True
        if armed and signal[index - 1] < level <= signal[index]:
            # interpolate the crossing
            share = (level - signal[index - 1]) / (signal[index] - signal[index - 1])
            edges.append(time[index - 1] + share * (time[index] - time[index - 1]))
            armed = False
    return np.array(edges)


def midway(signal):
    """Threshold and hysteresis halfway between a signal's extremes."""
    low, high = float(np.min(signal)), float(np.max(signal))
    return (low + high) / 2, HYSTERESIS * (high - low)


def cycles_per_period(time, source, output, settle):
    """Input rising crossings between consecutive output rising edges after the settling time."""
    judged = time >= settle
    if np.count_nonzero(judged) < 2:
        raise MeasureError(f"nothing to judge after the settling time {settle:g} s")
    for name, signal, least in (("output", output, MIN_OUTPUT_SWING), ("source", source, MIN_SOURCE_SWING)):
        swing = float(np.ptp(signal[judged]))
        if swing < least:
            raise MeasureError(f"the {name} swings {swing:.3g} V after {settle:g} s, less than {least} V: it is dead")
    out_level, out_hysteresis = midway(output[judged])
    in_level, in_hysteresis = midway(source[judged])
    out_edges = rising_edges(time, output, out_level, out_hysteresis)
    out_edges = out_edges[out_edges >= settle]
    in_edges = rising_edges(time, source, in_level, in_hysteresis)
    # Each output edge's place in the input's cycles, as a fractional index into the input's
    # rising crossings; a period's count is the difference, rounded. Counting the crossings
    # between two output edges instead miscounts by one wherever an output edge falls on an
    # input crossing and drifts across it by picoseconds.
    out_edges = out_edges[(out_edges >= in_edges[0]) & (out_edges <= in_edges[-1])] if len(in_edges) > 1 else out_edges[:0]
    phase = np.interp(out_edges, in_edges, np.arange(len(in_edges)))
    counts = [int(np.rint(step)) for step in np.diff(phase)]
    if len(counts) < MIN_PERIODS:
        raise MeasureError(f"{len(counts)} whole output periods after {settle:g} s; at least {MIN_PERIODS} are needed")
    return counts, out_edges


def error_cycles(counts, expected):
    """The largest distance of one period's count from the expected modulus."""
    return max(abs(count - expected) for count in counts)


def mean_current(time, current, start, stop):
    """Mean of a supply's current over [start, stop], trapezoidal."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("too few samples to average the supply current")
    return float(np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def figures_from_log(path, names):
    """The last value printed under each name in an ngspice log."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such log")
    found = {}
    for name, value in re.findall(rf"(?m)^\s*(\w+)\s*=\s*({NUMBER})\b", path.read_text(errors="replace")):
        found[name.lower()] = float(value)
    if missing := [name for name in names if name not in found]:
        raise MeasureError(f"{path}: the deck printed no {', '.join(missing)}")
    return [found[name] for name in names]


def judge(wave, expected, settle):
    """Figures of one run: err_cycles, periods, and idd_ma where a supply current column is given."""
    data = read_wave(wave)
    time, source, output = data[0], data[1], data[2]
    counts, out_edges = cycles_per_period(time, source, output, settle)
    figures = {"err_cycles": error_cycles(counts, expected), "periods": len(counts),
               "cycles_min": min(counts), "cycles_max": max(counts)}
    if len(data) > 3:
        # supply sources deliver negative current in ngspice
        figures["idd_ma"] = -1e3 * mean_current(time, data[3], out_edges[0], out_edges[-1])
    return figures


def report(tag, compute):
    """Print the figures that compute() returns as 'name = value' lines, or its MeasureError under
    tag; the exit status (0 or 1)."""
    try:
        figures = compute()
    except MeasureError as error:
        print(f"{tag}: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Count input cycles per output period of a divider run.")
    parser.add_argument("--wave", help="wrdata file: time, input, output[, supply current] (default: $SIGNOFF_DIR/wave.dat)")
    parser.add_argument("--expect", type=float, help="expected input cycles per output period (default: expect_cycles in run.log)")
    parser.add_argument("--settle", type=float, help="seconds before judging starts (default: settle_s in run.log)")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    def compute():
        expect, settle = args.expect, args.settle
        if expect is None or settle is None:
            logged = figures_from_log(folder / "run.log", ["expect_cycles", "settle_s"])
            expect = logged[0] if expect is None else expect
            settle = logged[1] if settle is None else settle
        if not math.isfinite(expect) or expect < 1 or expect != round(expect):
            raise MeasureError(f"expected count {expect} is not a whole number of cycles")
        return judge(args.wave or folder / "wave.dat", round(expect), settle)

    return report("measure", compute)


if __name__ == "__main__":
    sys.exit(main())
