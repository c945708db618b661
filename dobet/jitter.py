"""Clock jitter estimate from a .noise run and a noiseless transient."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from dobet.measure import NUMBER, MeasureError, figures_from_log, read_wave, report

MIN_EDGES = 8
# crossings are armed once the clock has been a tenth of the supply on the other side of vdd/2
HYSTERESIS = 0.1
# the buffer's poly resistors (dobet_buf): each must make noise at ck
POLY_RESISTORS = ("xbuf.xrref", "xbuf.xrf", "xbuf.xrbp", "xbuf.xrb2", "xbuf.xrb3")
# Rf: its part of the noise at ck is a figure of its own
RF = "xbuf.xrf"
# ngspice's total against the trapezoidal integral of the written spectrum: they agree to 0.1 %
# at 50 points a decade, so a larger gap means the two files are not of one run
TOTAL_AGREEMENT = 0.02
# ck's operating point must lie this share of the supply away from either rail
RAIL = 0.05
LOG = ["ck_op_v", "stage1_op_v", "vdd_v", "fin_hz", "vin_pp_v", "settle_s"]


def read_totals(path):
    """Every `name = value` line of an ngspice `print all` of a noise totals plot."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such noise totals file")
    values = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if not line.strip():
            continue
        match = re.fullmatch(rf"\s*([\w.#-]+)\s*=\s*({NUMBER}|nan|-?inf)\s*", line, re.I)
        if not match:
            raise MeasureError(f"{path}:{number}: unreadable line {line[:60]!r}")
        values[match.group(1).lower()] = float(match.group(2))
    if "onoise_total" not in values:
        raise MeasureError(f"{path}: no onoise_total")
    return values


def positive(name, value):
    if not (math.isfinite(value) and value > 0):
        raise MeasureError(f"{name} is {value}: not a positive number")
    return value


def resistor_noise(totals):
    """Each poly resistor body's rms noise at the output; every one must be positive."""
    parts = {}
    for resistor in POLY_RESISTORS:
        key = f"onoise_total_r.{resistor}.x0.rbody"
        if key not in totals:
            raise MeasureError(f"no noise of {resistor} in the totals: {key}")
        parts[resistor] = positive(key, totals[key])
    return parts


def crossings(time, signal, level, hysteresis, rising=True):
    """Times and slopes (V/s, of the sample segment that brackets it) of each crossing of level,
    once the signal has been hysteresis on the other side; rising, or else falling."""
    sign = 1.0 if rising else -1.0
    s = sign * np.asarray(signal, dtype=float)
    lvl = sign * level
    times, slopes, armed = [], [], False
    for i in range(1, len(s)):
        if s[i - 1] < lvl - hysteresis:
            armed = True
        if armed and s[i - 1] < lvl <= s[i]:
            dt = time[i] - time[i - 1]
            times.append(time[i - 1] + (lvl - s[i - 1]) / (s[i] - s[i - 1]) * dt)
            slopes.append(sign * (s[i] - s[i - 1]) / dt)
            armed = False
    return np.array(times), np.array(slopes)


def edge_slopes(wave, vdd, settle):
    """The rising and the falling slopes of ck at vdd/2 after the settling time."""
    data = read_wave(wave, least_columns=2)
    if len(data) != 2:
        raise MeasureError(f"{wave}: expected two columns, time and ck, found {len(data)}")
    time, ck = data
    result = []
    for rising in (True, False):
        at, slope = crossings(time, ck, vdd / 2, HYSTERESIS * vdd, rising)
        slope = slope[at >= settle]
        if len(slope) < MIN_EDGES:
            raise MeasureError(f"{len(slope)} {'rising' if rising else 'falling'} edges of ck after "
                               f"{settle:g} s; at least {MIN_EDGES} are needed")
        result.append(slope)
    return result


def gain_at(spectrum, fin):
    """|H(fin)|, the gain from the 50 ohm source's EMF to ck, as onoise/inoise interpolated on log
    frequency."""
    data = read_wave(spectrum, least_columns=3)
    if len(data) != 3:
        raise MeasureError(f"{spectrum}: expected frequency, onoise_spectrum, inoise_spectrum")
    freq, out, inp = data
    if not (np.all(freq > 0) and np.all(np.isfinite(out)) and np.all(inp > 0)):
        raise MeasureError(f"{spectrum}: non-positive frequency or input noise, or a non-finite value")
    if not freq[0] <= fin <= freq[-1]:
        raise MeasureError(f"{spectrum}: {fin:g} Hz lies outside the band {freq[0]:g} to {freq[-1]:g} Hz")
    gain = np.exp(np.interp(np.log(fin), np.log(freq), np.log(np.maximum(out / inp, 1e-300))))
    return positive("gain at fin", float(gain)), freq, out


def integrated(freq, density):
    """rms over the band: trapezoidal integral of the density squared."""
    power = density ** 2
    return math.sqrt(float(np.sum(np.diff(freq) * (power[1:] + power[:-1]) / 2)))


def estimate(folder):
    """Figures of one jitter run from the files in folder.

    An estimate: ngspice has no periodic noise analysis and its devices make no noise in a
    transient, so benches/jitter.sp runs .noise at the buffer's self-biased operating point and a
    separate noiseless transient for the clock's edges.
    """
    folder = Path(folder)
    ck_op, stage1_op, vdd, fin, vin_pp, settle = figures_from_log(folder / "run.log", LOG)
    positive("vdd_v", vdd)
    positive("fin_hz", fin)
    positive("vin_pp_v", vin_pp)
    # the estimate linearises about the self-biased point: ck must not sit at a rail (it rests
    # between 0.2 and 0.9 V over the corners, away from vdd/2)
    if not RAIL * vdd < ck_op < (1 - RAIL) * vdd:
        raise MeasureError(f"ck at {ck_op} V at the operating point: the buffer is not self-biased "
                           f"off the rails of {vdd} V")
    totals = read_totals(folder / "noise_ck_totals.txt")
    # vn_ck: the rms output noise at ck, integrated by ngspice over the band
    vn_ck = positive("onoise_total at ck", totals["onoise_total"])
    resistors = resistor_noise(totals)
    # the noise at INV1's output
    vn_stage1 = positive("onoise_total at stage1",
                         read_totals(folder / "noise_stage1_totals.txt")["onoise_total"])
    if vn_stage1 == vn_ck:
        raise MeasureError("the same total at ck and at stage1: the totals are not of two runs")
    gain, freq, density = gain_at(folder / "noise_ck.dat", fin)
    own = integrated(freq, density)
    if abs(own / vn_ck - 1) > TOTAL_AGREEMENT:
        raise MeasureError(f"onoise_total {vn_ck:g} V against {own:g} V from noise_ck.dat: not one run")
    rise, fall = edge_slopes(folder / "wave.dat", vdd, settle)
    if np.any(rise <= 0) or np.any(fall >= 0):
        raise MeasureError("an edge's slope has the wrong sign")
    # jitter_ck_fs_est and jitter_fall_fs_est, a pessimistic bound: vn_ck over the slowest rising
    # (falling) edge of ck at vdd/2; it takes the small-signal gain of the resting bias over the
    # whole band, while the switching buffer has it only around each crossing
    slope = float(np.min(rise))
    slope_fall = float(np.min(-fall))
    # jitter_fs_est: the input-referred noise over the input's slope at the switching point, the
    # VCO sine's zero crossing: sigma_t = vn_in / (2 pi fin A), vn_in = vn_ck / |H(fin)|, A = vin_pp / 2
    slope_ss = gain * 2 * math.pi * fin * vin_pp / 2
    return {"jitter_ck_fs_est": 1e15 * vn_ck / slope, "vn_ck_uv": 1e6 * vn_ck,
            "slope_v_per_ps": 1e-12 * slope,
            "jitter_fall_fs_est": 1e15 * vn_ck / slope_fall, "slope_fall_v_per_ps": 1e-12 * slope_fall,
            "jitter_fs_est": 1e15 * vn_ck / slope_ss, "gain_fin": gain,
            "vn_in_uv": 1e6 * vn_ck / gain, "vn_stage1_uv": 1e6 * vn_stage1,
            "vn_rf_ck_uv": 1e6 * resistors[RF], "ck_edges": len(rise)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Clock jitter estimate from a .noise run and a transient.")
    parser.add_argument("--folder", help="the run's folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR", "."))
    return report("jitter", lambda: estimate(folder))


if __name__ == "__main__":
    sys.exit(main())
