"""Clock at the 2/3 stage's input"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from dobet.measure import MeasureError, figures_from_log, read_wave, report, rising_edges

MIN_PERIODS = 8
# crossings are armed once the clock has been a tenth of the supply below the midpoint
HYSTERESIS = 0.1
# edge times run between these shares of vdd
EDGE_LOW, EDGE_HIGH = 0.2, 0.8


def high_time(time, signal, level, start, stop):
    """Time that signal spends above level within [start, stop], linear between samples."""
    inside = (time >= start) & (time <= stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, signal)], signal[inside], [np.interp(stop, time, signal)]))
    total = 0.0
    for t0, t1, v0, v1 in zip(t[:-1], t[1:], v[:-1], v[1:]):
        if v0 >= level and v1 >= level:
            total += t1 - t0
        elif v0 >= level or v1 >= level:
            # the piece crosses the level: keep the part above it
            cross = t0 + (level - v0) / (v1 - v0) * (t1 - t0)
            total += (t1 - cross) if v1 >= level else (cross - t0)
    return total


def crossings(time, signal, level, rising):
    """Every crossing of level in one direction, linear between samples, with no hysteresis."""
    above = signal - level
    if rising:
        index = np.flatnonzero((above[:-1] < 0) & (above[1:] >= 0))
    else:
        index = np.flatnonzero((above[:-1] > 0) & (above[1:] <= 0))
    share = -above[index] / (above[index + 1] - above[index])
    return time[index] + share * (time[index + 1] - time[index])


def edge_times(time, clock, vdd, rises, falls, all_rises, all_falls):
    """20-80 % times (s) of the rising edges through rises and the falling edges through falls.

    rises and falls are the edges' crossings of vdd/2, all_rises and all_falls every such crossing
    in the record. Each edge's 20 % and 80 % crossings are the nearest ones on either side of its
    midpoint crossing, and must lie between the midpoint crossings of the opposite edges around it
    (the judged ones' neighbours too); an edge that does not span both levels there fails.
    """
    low, high = EDGE_LOW * vdd, EDGE_HIGH * vdd
    bounds = {True: all_falls, False: all_rises}
    times = []
    for edges, rising in ((rises, True), (falls, False)):
        # the edge starts at its first level and ends at its second
        first = crossings(time, clock, low if rising else high, rising)
        second = crossings(time, clock, high if rising else low, rising)
        opposite = bounds[rising]
        out = []
        for middle in edges:
            before, after = first[first <= middle], second[second >= middle]
            earlier, later = opposite[opposite < middle], opposite[opposite > middle]
            start = before[-1] if len(before) else None
            stop = after[0] if len(after) else None
            if start is None or (len(earlier) and start <= earlier[-1]) or stop is None or (len(later) and stop >= later[0]):
                name = "rising" if rising else "falling"
                raise MeasureError(f"the clock's {name} edge at {middle:.6g} s does not span {EDGE_LOW:.0%} to {EDGE_HIGH:.0%} of vdd")
            out.append(stop - start)
        times.append(np.array(out))
    return times


def judge(wave, vdd, settle):
    """Figures of one clock run, the worst over the whole periods after settle; wave holds time and the clock.

    A period runs from one rising crossing of vdd/2 to the next. ck_low_v is the highest of the
    periods' minima, ck_high_drop_v vdd less the lowest of their maxima, ck_high_min_pct and
    ck_high_max_pct the shortest and longest share above vdd/2, ck_rise_ps and ck_fall_ps the
    slowest 20-80 % rising edge (each period's first) and falling edge.
    """
    data = read_wave(wave, least_columns=2)
    if len(data) != 2:
        raise MeasureError(f"{wave}: expected two columns, time and the clock, found {len(data)}")
    time, clock = data
    if not vdd > 0:
        raise MeasureError(f"supply {vdd} V is not positive")
    level = vdd / 2
    all_rises = rising_edges(time, clock, level, HYSTERESIS * vdd)
    edges = all_rises[all_rises >= settle]
    if len(edges) < MIN_PERIODS + 1:
        raise MeasureError(f"{max(len(edges) - 1, 0)} whole clock periods after {settle:g} s; at least {MIN_PERIODS} are needed")
    lows, highs, shares, falls = [], [], [], []
    all_falls = rising_edges(time, -clock, -level, HYSTERESIS * vdd)
    for start, stop in zip(edges, edges[1:]):
        inside = (time >= start) & (time <= stop)
        lows.append(float(np.min(clock[inside])))
        highs.append(float(np.max(clock[inside])))
        shares.append(100 * high_time(time, clock, level, start, stop) / (stop - start))
        # one falling edge in each period
        fall = all_falls[(all_falls > start) & (all_falls < stop)]
        if len(fall) != 1:
            raise MeasureError(f"{len(fall)} falling edges in the clock period from {start:.6g} s; one is due")
        falls.append(fall[0])
    rise_times, fall_times = edge_times(time, clock, vdd, edges[:-1], np.array(falls), all_rises, all_falls)
    return {"ck_low_v": max(lows), "ck_high_drop_v": vdd - min(highs),
            "ck_high_min_pct": min(shares), "ck_high_max_pct": max(shares),
            "ck_rise_ps": 1e12 * float(np.max(rise_times)), "ck_fall_ps": 1e12 * float(np.max(fall_times)),
            "ck_periods": len(shares)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Levels, high time and edge times of a clock, period by period.")
    parser.add_argument("--wave", help="wrdata file: time, clock (default: $SIGNOFF_DIR/wave.dat)")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    def compute():
        vdd, settle = figures_from_log(folder / "run.log", ["vdd_v", "settle_s"])
        return judge(args.wave or folder / "wave.dat", vdd, settle)

    return report("clock", compute)


if __name__ == "__main__":
    sys.exit(main())
