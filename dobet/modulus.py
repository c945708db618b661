"""Modulus timing of the 2/3 stage"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from dobet.fmin import flat_probes
from dobet.measure import MeasureError, figures_from_log, read_wave, report, rising_edges

# probed nets, in the order of the bench's wrdata, by their schematic names
PROBES = ("v(xdut.ck)", "v(xdut.xpresc.xdiv23.qk)", "v(xdut.xpresc.xdiv23.mode)", "v(xdut.xpresc.xdiv23.xm)")
MIN_MODE_EDGES = 4
# edges are armed once a net has been a tenth of the supply on the far side of vdd/2
HYSTERESIS = 0.1
# xm has settled within this share of vdd of the rail it holds
BAND = 0.1


def column_names(path):
    """Names in the first line of a wrdata file written with wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    with open(path, errors="replace") as file:
        return [name.lower() for name in file.readline().split()]


def check_columns(path, netlist_text=""):
    """The file holds time and the probes in order, by their schematic or their flat names."""
    names = column_names(path)
    wanted = ["time", *PROBES]
    for place, probe in enumerate(wanted):
        # a drawn cell's inner nets read as its flat extraction names them
        allowed = {probe, flat_probes(probe, netlist_text).lower()}
        if place >= len(names) or names[place] not in allowed:
            found = names[place] if place < len(names) else "nothing"
            raise MeasureError(f"{path}: column {place + 1} should be {probe}, found {found}")
    if len(names) != len(wanted):
        raise MeasureError(f"{path}: {len(names)} columns, {len(wanted)} are due ({' '.join(wanted)})")


def falling_edges(time, signal, level, hysteresis):
    """Times at which signal falls through level, once it has been above level + hysteresis."""
    return rising_edges(time, -signal, -level, hysteresis)


def last_before(edges, moment):
    """Index of the last of the sorted edges strictly before moment, or -1."""
    return int(np.searchsorted(edges, moment, side="left")) - 1


def sampled_changes(time, qk_rises, xm, level):
    """For each qk rising edge, the level (True high) that xm, read at level there, changed to, or None."""
    high = np.interp(qk_rises, time, xm) > level
    return [None] + [bool(after) if after != before else None for before, after in zip(high, high[1:])]


def mode_timing(time, ck, qk, mode, xm, vdd, settle):
    """(margins, delays, unsampled) of every mode edge after settle: seconds, seconds, a count.

    Each mode edge belongs to the qk period started by the qk rising edge just before it, or,
    where xm's sample did not change to the edge's level there but did at the qk rising edge
    before, to that earlier period: an edge later than a whole qk period is judged against the
    period that sampled it, so its margin is negative, never wrapped onto the next period.
    unsampled counts the edges that neither edge sampled (FFm let mode move between its edges);
    they are judged against the period just before them. t0 is the ck rising edge just before
    the period's qk edge; its decision ends at the second ck rising edge after t0.
    margin = end - edge, delay = edge - t0.
    """
    level, hysteresis = vdd / 2, HYSTERESIS * vdd
    ck_rises = rising_edges(time, ck, level, hysteresis)
    qk_rises = rising_edges(time, qk, level, hysteresis)
    edges = [(moment, True) for moment in rising_edges(time, mode, level, hysteresis)]
    edges += [(moment, False) for moment in falling_edges(time, mode, level, hysteresis)]
    edges = sorted(edge for edge in edges if edge[0] >= settle)
    changes = sampled_changes(time, qk_rises, xm, level)
    margins, delays, unsampled = [], [], 0
    for moment, high in edges:
        index = last_before(qk_rises, moment)
        if index < 0:
            raise MeasureError(f"no qk rising edge before the mode edge at {moment:.6g} s")
        sampled = changes[index] is high
        if not sampled and index > 0 and changes[index - 1] is high:
            # late by more than a qk period
            index, sampled = index - 1, True
        start = last_before(ck_rises, qk_rises[index])
        if start < 0:
            raise MeasureError(f"no ck rising edge before the qk rising edge at {qk_rises[index]:.6g} s")
        if start + 2 >= len(ck_rises):
            # the run ends inside this period's decision phase
            continue
        unsampled += not sampled
        margins.append(ck_rises[start + 2] - moment)
        delays.append(moment - ck_rises[start])
    return np.array(margins), np.array(delays), unsampled


def band_distance(time, signal, rail, band, start, stop):
    """Times within [start, stop] and signal's distance into the band around rail there (negative outside).

    The band is the side of the line rail -+ band that holds the rail.
    """
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, signal)], signal[inside], [np.interp(stop, time, signal)]))
    return t, ((v - (rail - band)) if rail > 0 else ((rail + band) - v))


def crossing_time(t, distance, index):
    """Time between samples index and index + 1 at which distance is zero."""
    share = -distance[index] / (distance[index + 1] - distance[index])
    return t[index] + share * (t[index + 1] - t[index])


def setup_slacks(time, qk, xm, vdd, settle):
    """Setup slack (s) of FFm at every qk rising edge after settle at which xm moved since the previous one.

    The slack runs from xm's last entry into the band around the rail it holds at the edge (vdd/2
    decides which) to the edge. If xm is outside the band at the edge, the slack is negative: the
    time until xm first enters it, or the whole time to the next qk rising edge if it does not.
    """
    level, band = vdd / 2, BAND * vdd
    qk_rises = rising_edges(time, qk, level, HYSTERESIS * vdd)
    slacks = []
    for previous, edge, after in zip(qk_rises, qk_rises[1:], [*qk_rises[2:], time[-1]]):
        if edge < settle:
            continue
        rail = vdd if np.interp(edge, time, xm) > level else 0.0
        t, distance = band_distance(time, xm, rail, band, previous, edge)
        outside = np.flatnonzero(distance < 0)
        if len(outside) == 0:
            # xm stayed at its rail: nothing to sample anew
            continue
        if outside[-1] < len(distance) - 1:
            slacks.append(edge - crossing_time(t, distance, outside[-1]))
            continue
        # not settled at the edge: negative by the time it still takes
        t, distance = band_distance(time, xm, rail, band, edge, after)
        entered = np.flatnonzero(distance >= 0)
        slacks.append(edge - (crossing_time(t, distance, entered[0] - 1) if len(entered) else after))
    return np.array(slacks)


def judge(wave, vdd, settle, netlist_text=""):
    """Figures of one modulus run: wave holds time, ck, qk, mode and xm."""
    check_columns(wave, netlist_text)
    data = read_wave(wave, least_columns=len(PROBES) + 1)
    if not vdd > 0:
        raise MeasureError(f"supply {vdd} V is not positive")
    time, ck, qk, mode, xm = data
    judged = time >= settle
    if np.count_nonzero(judged) < 2:
        raise MeasureError(f"nothing to judge after the settling time {settle:g} s")
    swing = float(np.ptp(mode[judged]))
    if swing < vdd / 2:
        raise MeasureError(f"mode swings {swing:.3g} V after {settle:g} s: it never moves (mc = 1 must move it)")
    ck_rises = rising_edges(time, ck, vdd / 2, HYSTERESIS * vdd)
    ck_rises = ck_rises[ck_rises >= settle]
    if len(ck_rises) < 3:
        raise MeasureError(f"{len(ck_rises)} ck rising edges after {settle:g} s: the clock is dead")
    period = float(np.median(np.diff(ck_rises)))
    margins, delays, unsampled = mode_timing(time, ck, qk, mode, xm, vdd, settle)
    if len(margins) < MIN_MODE_EDGES:
        raise MeasureError(f"{len(margins)} mode edges judged after {settle:g} s; at least {MIN_MODE_EDGES} are needed")
    slacks = setup_slacks(time, qk, xm, vdd, settle)
    if len(slacks) == 0:
        raise MeasureError(f"xm never moves between qk rising edges after {settle:g} s")
    return {"mode_margin_ps": 1e12 * float(np.min(margins)), "mode_delay_ps": 1e12 * float(np.max(delays)),
            "ffm_setup_pct": 100 * float(np.min(slacks)) / period, "mode_edges": len(margins),
            "mode_edges_unsampled": unsampled,
            "sampling_edges": len(slacks), "ck_period_ps": 1e12 * period}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Modulus timing of the 2/3 stage: mode's margin and FFm's setup.")
    parser.add_argument("--wave", help="wrdata file: time, ck, qk, mode, xm (default: $SIGNOFF_DIR/wave.dat)")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    # signoff writes the run's cells beside its deck; a drawn cell's nets are named from it
    netlist = folder / "cells.spice"
    netlist_text = netlist.read_text(errors="replace") if netlist.is_file() else ""

    def compute():
        vdd, settle = figures_from_log(folder / "run.log", ["vdd_v", "settle_s"])
        return judge(args.wave or folder / "wave.dat", vdd, settle, netlist_text)

    return report("modulus", compute)


if __name__ == "__main__":
    sys.exit(main())
