"""Recorded noise of the modulator"""

import argparse
import datetime
import io
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

from model import sdm  # noqa: E402
from model import sdm_noise as noise  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DOC = ROOT / "doc" / "sdm_noise.md"
FOUT = noise.FOUT
M = noise.MODULUS
BUSY = 2 ** 19 + 1
# updates of each word checked against model.sdm.sequence before its figures are used
CHECKED_UPDATES = 4096
SIZE = dict(figsize=(8.0, 5.0), dpi=100)
SECTIONS = {"spectrum": "Spectrum of y", "phase-noise": "Phase noise", "spurs": "Spurs"}

# (F, order, dither) of each record
SPECTRUM_CASES = [(BUSY, 1, 0), (BUSY, 2, 0), (BUSY, 3, 0), (2 ** 17, 2, 1), (2 ** 17, 3, 1), (BUSY, 3, 1)]
PHASE_CASES = [(BUSY, 2, 0), (BUSY, 3, 0), (2 ** 17, 3, 1), (BUSY, 3, 1)]
PHASE_OFFSETS = (10e3, 100e3, 1e6, 5e6)
SPUR_WORDS = [(2 ** 17, "1/8"), (3 * 2 ** 16, "3/16"), (2 ** 19, "1/2"), (2 ** 10, "1/1024"), (BUSY, "1/2 + 2^-20")]
# the spurs inside this offset are the ones a loop of that bandwidth passes
INNER_OFFSET = 1e6


def say(text):
    print(f"sdm: {text}", flush=True)


def sequence(frac, order, dither_en):
    """y over 2^20 updates from reset, after the fast path's first updates matched model/sdm.py."""
    noise.check_bit_exact(frac, order, CHECKED_UPDATES, dither_en)
    return noise.sequence(frac, order, noise.UPDATES, dither_en)


def word(frac):
    return f"{frac} (0x{frac:05X})"


def dither_word(dither_en):
    return "on" if dither_en else "off"


def figure_axes():
    fig, axes = plt.subplots(**SIZE)
    axes.set_xscale("log")
    axes.grid(True, which="both", alpha=0.3)
    return fig, axes


def save(fig, name):
    """The figure as a 96-colour PNG in doc/, a third of matplotlib's own size."""
    buffer = io.BytesIO()
    fig.savefig(buffer, format="png")
    plt.close(fig)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=96).save(ROOT / "doc" / name, optimize=True)
    say(f"wrote doc/{name}")


def decibels(values):
    with np.errstate(divide="ignore"):
        return 10 * np.log10(values)


# ---- spectrum

def spectrum_record():
    rows, curves = [], []
    for frac, order, dither_en in SPECTRUM_CASES:
        say(f"spectrum: F = {frac}, order {order}, dither {dither_word(dither_en)}")
        f, density = noise.spectrum(sequence(frac, order, dither_en), FOUT)
        shaped = noise.shaped_noise(f, FOUT, order)
        errors = [error for _, error in noise.band_errors(f, density, shaped, FOUT / 1000, FOUT / 100)]
        with_dither = shaped + noise.dither_floor(f, FOUT) * dither_en
        errors_dither = [error for _, error in noise.band_errors(f, density, with_dither, FOUT / 1000, FOUT / 100)]
        high = [error for _, error in noise.band_errors(f, density, shaped, FOUT / 100, FOUT / 2.5)]
        rows.append((frac, order, dither_en, errors, errors_dither, high))
        curves.append((frac, order, dither_en, f, density))

    lines = ["The one-sided density of y per Hz at fout = 25 MHz against the shaped noise "
             "S(f) = 2 (1/12) / fout |1 - e^(-j 2 pi f / fout)|^(2m) per Hz. The last stage's error e3 / 2^20 is "
             "uniform with variance 1/12 per update and the density integrates over 0 to fout/2 to the variance, so "
             "S(f) is twice the two-sided (1/12) / fout |1 - e^(-j 2 pi f / fout)|^(2m). The spectrum is Welch's "
             "average of 31 periodic-Hann segments of 2^16 updates (half overlapping, bin width "
             f"{FOUT / noise.SEGMENT:.2f} Hz) over 2^20 updates from reset.", "",
             "Errors are 10 log10 of measured over formula, averaged in 10 log-spaced bands from fout/1000 "
             "(25 kHz) to fout/100 (250 kHz). With dither on, the bit adds an unshaped floor "
             f"2 (1/4) / 2^40 / fout ({decibels(noise.dither_floor(1.0, FOUT)):.1f} dB re 1/Hz), and the column "
             "\"against shaped noise and dither floor\" compares with the sum. That floor exceeds order 3's "
             f"shaped noise below {noise.dither_crossing(FOUT, 3) / 1e3:.0f} kHz and order 2's below "
             f"{noise.dither_crossing(FOUT, 2) / 1e3:.1f} kHz.", "",
             "| F | order | dither | worst band error, fout/1000 to fout/100 | mean | against shaped noise and "
             "dither floor, worst and mean | worst band error, fout/100 to fout/2.5 |",
             "|---|---|---|---|---|---|---|"]
    for frac, order, dither_en, errors, errors_dither, high in rows:
        worst = max(errors, key=abs)
        worst_dither = max(errors_dither, key=abs)
        lines.append(f"| {word(frac)} | {order} | {dither_word(dither_en)} | {worst:+.2f} dB | "
                     f"{np.mean(errors):+.2f} dB | "
                     f"{f'{worst_dither:+.2f} dB, {np.mean(errors_dither):+.2f} dB' if dither_en else 'as before'} | "
                     f"{max(high, key=abs):+.2f} dB |")
    lines += ["", "The band errors of order 3 at F = 2^19 + 1 with dither off, from 25 kHz up to 250 kHz, are "
              + ", ".join(f"{error:+.2f}" for error in rows[2][3]) + " dB.", "",
              "Order 1 does not follow its formula. Its error is not uniform and white for these words, since "
              "y is nearly periodic.", "",
              "![spectrum](sdm_spectrum.png)", ""]

    fig, axes = figure_axes()
    colours = {1: "tab:gray", 2: "tab:blue", 3: "tab:red"}
    for frac, order, dither_en, f, density in curves:
        if (frac, order, dither_en) in ((BUSY, 3, 1),):
            continue
        style = dict(color="tab:green" if dither_en else colours[order], lw=0.6, alpha=0.8)
        axes.plot(f[1:], decibels(density[1:]), **style,
                  label=f"y, order {order}, F = {frac}, dither {dither_word(dither_en)}")
    f = curves[0][3][1:]
    for order in (1, 2, 3):
        axes.plot(f, decibels(noise.shaped_noise(f, FOUT, order)), "--", color=colours[order], lw=1.2,
                  label=f"formula, order {order}")
    axes.plot(f, decibels(noise.dither_floor(f, FOUT)), ":", color="tab:green", lw=1.2, label="dither floor")
    axes.set_xlim(1e3, FOUT / 2)
    axes.set_ylim(-260, -60)
    axes.set_xlabel("offset f (Hz), fout = 25 MHz")
    axes.set_ylabel("one-sided density of y (dB re 1/Hz)")
    axes.set_title("Modulator output y: model, 2^20 updates (python3 -m sweeps.sdm_records spectrum)", fontsize=9)
    axes.legend(fontsize=7, loc="lower right")
    fig.tight_layout()
    save(fig, "sdm_spectrum.png")
    return lines


# ---- phase noise

def phase_record():
    rows, curves = [], []
    for frac, order, dither_en in PHASE_CASES:
        say(f"phase noise: F = {frac}, order {order}, dither {dither_word(dither_en)}")
        mean = sdm.mean_ratio(0, frac, dither_en)
        f, level = noise.phase_noise(sequence(frac, order, dither_en), FOUT, mean)
        measured = [noise.band_level(f, level, offset, 0.1 * offset) for offset in PHASE_OFFSETS]
        rows.append((frac, order, dither_en, measured))
        curves.append((frac, order, dither_en, f, level))
    known = float(noise.phase_noise_formula(1e6, FOUT, 3))

    lines = ["The quantisation phase noise in dBc/Hz, referred to the VCO output before the loop's |H(f)|^2, is "
             "L(f) = 10 log10[(2 pi)^2 / (12 fout) (2 sin(pi f / fout))^(2 (m - 1))], fout = 25 MHz. At the "
             "divider's output it is 20 log10 N = 40 dB lower (N = 100).", "",
             "From the sequence, divider edge n comes Sum_(k<n) (N_int + y_k) VCO cycles after edge 0. Against "
             "a clock at the mean ratio it is late by Sum_(k<n) (y_k - mean) VCO periods, so its phase error is "
             "phi_n = 2 pi Sum_(k<n) (y_k - mean) rad of VCO phase ((2 pi / N) times that at the divider's "
             "output). L(f) is half the one-sided density of phi_n (Welch, Hann, 2^16 updates a segment, 2^20 "
             "updates). The mean is the exact (F + d/2) / 2^20 of model/sdm.py's mean_ratio. The average of y "
             "from reset is off by a few / 2^20 (the leading zeros and end terms), and that ramp would leak "
             "above the formula below 30 kHz. "
             "Sampling phi once a reference period is the whole model, so the phase detector's and the "
             "loop's own noise are not in it. Each measured value is the power average over the formula's offset "
             "+- 10 %.", "",
             f"As a known answer, order 3 at 1 MHz gives {known:.1f} dBc/Hz at the VCO and "
             f"{float(noise.at_divider(known)):.1f} dBc/Hz at the divider's output.", "",
             "With dither on, the dither's unshaped share adds 10 log10[(2 pi)^2 (1/4) / (2^40 fout) / "
             "(2 sin(pi f / fout))^2] at the VCO, about fout / (4 2^40 f^2). That is "
             + ", ".join(f"{float(noise.dither_phase_noise(offset, FOUT)):.1f} dBc/Hz at {offset / 1e3:g} kHz"
                         for offset in (1e3, 10e3, 100e3))
             + ". It rises 20 dB a decade toward low offsets, where the loop passes it.", "",
             "| F | order | dither | offset | from y, VCO | formula, VCO | difference | from y, divider output "
             "| formula, divider output | formula with the dither share, VCO |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for frac, order, dither_en, measured in rows:
        for offset, value in zip(PHASE_OFFSETS, measured):
            formula = float(noise.phase_noise_formula(offset, FOUT, order))
            both = 10 * np.log10(10 ** (formula / 10) + 10 ** (float(noise.dither_phase_noise(offset, FOUT)) / 10))
            lines.append(f"| {word(frac)} | {order} | {dither_word(dither_en)} | {offset / 1e3:g} kHz | "
                         f"{value:.1f} | {formula:.1f} | {value - formula:+.2f} dB | "
                         f"{float(noise.at_divider(value)):.1f} | {float(noise.at_divider(formula)):.1f} | "
                         f"{f'{both:.1f}' if dither_en else ''} |")
    lines += ["", "![phase noise](sdm_phase_noise.png)", ""]

    fig, axes = figure_axes()
    styles = {(BUSY, 2, 0): "tab:blue", (BUSY, 3, 0): "tab:red", (2 ** 17, 3, 1): "tab:green"}
    for frac, order, dither_en, f, level in curves:
        if (frac, order, dither_en) not in styles:
            continue
        axes.plot(f[1:], level[1:], color=styles[(frac, order, dither_en)], lw=0.6, alpha=0.8,
                  label=f"from y, order {order}, F = {frac}, dither {dither_word(dither_en)}")
    f = curves[0][3][1:]
    for order, colour in ((2, "tab:blue"), (3, "tab:red")):
        axes.plot(f, noise.phase_noise_formula(f, FOUT, order), "--", color=colour, lw=1.2,
                  label=f"formula, order {order}")
    axes.plot(f, noise.dither_phase_noise(f, FOUT), ":", color="tab:green", lw=1.2, label="dither share")
    axes.plot([1e6], [known], "ko", ms=4, label=f"known answer {known:.1f} dBc/Hz at 1 MHz")
    axes.set_xlim(1e3, FOUT / 2)
    axes.set_ylim(-200, -40)
    axes.set_xlabel("offset f (Hz), fout = 25 MHz")
    axes.set_ylabel("L(f) at the VCO, before |H(f)|^2 (dBc/Hz)")
    right = axes.secondary_yaxis("right", functions=(lambda value: value - 40, lambda value: value + 40))
    right.set_ylabel("at the divider's output, N = 100 (dBc/Hz)")
    axes.set_title("Quantisation phase noise: model (python3 -m sweeps.sdm_records phase-noise)", fontsize=9)
    axes.legend(fontsize=7, loc="lower right")
    fig.tight_layout()
    save(fig, "sdm_phase_noise.png")
    return lines


# ---- spurs

def spur_record():
    rows, plotted = [], {}
    for frac, fraction in SPUR_WORDS:
        for order in (1, 2, 3):
            for dither_en in (0, 1):
                say(f"spurs: F = {frac}, order {order}, dither {dither_word(dither_en)}")
                y = sequence(frac, order, dither_en)
                f, density = noise.spectrum(noise.phase(y, sdm.mean_ratio(0, frac, dither_en)), FOUT)
                found = noise.find_spurs(f, density)
                inner = [spur for spur in found if spur.offset_hz <= INNER_OFFSET]
                excess = noise.highest_excess(f, density)
                rows.append((frac, fraction, order, dither_en, f[1], found, inner, excess))
                if frac == 2 ** 17 and order == 3:
                    plotted[dither_en] = (f, density, found)

    width = FOUT / noise.SEGMENT
    lines = ["Tones in the phase of the divided clock (as in \"Phase noise\", referred to the VCO), 2^20 updates "
             "from reset, fout = 25 MHz. A spur is a bin of the phase density that is the largest within +-2 "
             f"bins and stands {noise.SPUR_THRESHOLD_DB:g} dB above the median of the bins around it (+-k/4 bins "
             "around bin k, at least 4 and at most 32), searched from bin 8 "
             f"({noise.SEARCH_FROM_BIN * width / 1e3:.1f} kHz) to fout/2 (within 2 bins of fout/2 a tone's main "
             "lobe folds and its level is good to about 1 dB). The window is a periodic Hann (coherent "
             f"gain {noise.COHERENT_GAIN}, noise bandwidth {noise.NOISE_BINS} bins), the bin width {width:.2f} Hz, "
             "31 segments averaged. A spur's power is the density less the median, times the bin width, summed "
             "over the peak +-2 bins (the whole main lobe, so the coherent gain and scalloping drop out). That is "
             "the phase amplitude^2 / 2, and the spur's single-sideband level is half of it in dBc. Bins 200 dB below "
             "the largest are rounding and never a spur.", "",
             "\"Above the shaped floor\" compares a spur with the noise that the order's formula puts in one bin "
             f"(L(f) + 10 log10(1.5 x {width:.2f} Hz)). For a periodic y (a rational word with dither off) the "
             "spectrum is lines only and the local median is the FFT's rounding, so the margin above it is then shown "
             "as > 100 dB. A level near 0 dBc (order 1) says only that the phase is not a small modulation there, "
             "where the small-angle relation behind dBc fails. When no tone is found the last column gives the bin "
             "standing highest above its local median.", "",
             "| F | fraction | order | dither | tones | largest tone's offset | dBc at the VCO | dBc at the divider "
             "output | above the shaped floor | above the local median | largest within 1 MHz, offset and dBc at "
             "the VCO | highest bin above its median (no tone) |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for frac, fraction, order, dither_en, bin_width, found, inner, excess in rows:
        cells = [word(frac), fraction, str(order), dither_word(dither_en), str(len(found))]
        if found:
            top = found[0]
            above = "> 100 dB" if top.above_floor_db > 100 else f"{top.above_floor_db:.1f} dB"
            cells += [f"{top.offset_hz / 1e3:.1f} kHz", f"{top.level_dbc:.1f}",
                      f"{float(noise.at_divider(top.level_dbc)):.1f}",
                      f"{noise.above_shaped_floor(top, FOUT, order, bin_width):+.1f} dB", above]
        else:
            cells += ["none"] + [""] * 4
        cells.append(f"{inner[0].offset_hz / 1e3:.1f} kHz, {inner[0].level_dbc:.1f}" if inner else "none")
        cells.append("" if found else f"{excess[1]:.1f} dB at {excess[0] / 1e3:.1f} kHz")
        lines.append("| " + " | ".join(cells) + " |")
    lines += ["", "![spurs](sdm_spurs.png)", ""]

    fig, axes = figure_axes()
    for dither_en, colour in ((0, "tab:red"), (1, "tab:green")):
        f, density, found = plotted[dither_en]
        axes.plot(f[1:], decibels(density[1:] / 2), color=colour, lw=0.6,
                  label=f"L(f) from y, dither {dither_word(dither_en)} (dBc/Hz)")
        if found:
            axes.plot([spur.offset_hz for spur in found], [spur.level_dbc for spur in found], "v", color=colour,
                      ms=6, label=f"spurs, dither {dither_word(dither_en)} (dBc)")
    f = plotted[0][0][1:]
    axes.plot(f, noise.phase_noise_formula(f, FOUT, 3), "k--", lw=1.0, label="formula, order 3 (dBc/Hz)")
    axes.set_xlim(1e3, FOUT / 2)
    axes.set_ylim(-200, 20)
    axes.set_xlabel("offset f (Hz), fout = 25 MHz")
    axes.set_ylabel("at the VCO, before |H(f)|^2 (dBc/Hz, spurs in dBc)")
    axes.set_title("Order 3, F = 2^17 (1/8): model (python3 -m sweeps.sdm_records spurs)", fontsize=9)
    axes.legend(fontsize=7, loc="lower right")
    fig.tight_layout()
    save(fig, "sdm_spurs.png")
    return lines


RECORDS = {"spectrum": spectrum_record, "phase-noise": phase_record, "spurs": spur_record}


def header():
    return ["# Modulator noise", "",
            "You find here the noise and spurs of the MASH 1-1-1 modulator's output y (rtl/dobet_sdm.sv) from "
            "the **model**, model/sdm_noise.py's fast path, which runs model/sdm.py's arithmetic on arrays. "
            f"Before each word's figures are used, its first {CHECKED_UPDATES} updates are compared with "
            "model/sdm.py's sequence() and must be equal. The runs use fout = 25 MHz (2.5 GHz / N, N = 100) "
            "and 2^20 updates from reset, the modulator active throughout. Nothing here comes from the RTL, "
            "the transistors or a loop, and the "
            "loop's |H(f)|^2 is not applied. Each section names the command that wrote it and its date. "
            "`python3 -m sweeps.sdm_records spectrum phase-noise spurs` writes all three.", ""]


def sections_of(text):
    """{title: lines} of the sections already written, by their ## headings."""
    found, title = {}, None
    for line in text.splitlines():
        heading = re.match(r"## (.+)", line)
        if heading:
            title = heading.group(1).strip()
            found[title] = []
        elif title is not None:
            found[title].append(line)
    return found


def write(done):
    kept = sections_of(DOC.read_text()) if DOC.is_file() else {}
    lines = header()
    for name, title in SECTIONS.items():
        lines.append(f"## {title}")
        if name in done:
            lines += ["", f"Written by `python3 -m sweeps.sdm_records {name}` on "
                      f"{datetime.date.today().isoformat()}.", ""] + done[name]
        elif title in kept:
            lines += kept[title]
        else:
            lines += ["", f"Not recorded yet: run `python3 -m sweeps.sdm_records {name}`.", ""]
    DOC.write_text("\n".join(lines).rstrip() + "\n")
    say(f"wrote {DOC.relative_to(ROOT)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Record the modulator's spectrum, phase noise and spurs "
                                                 "in doc/sdm_noise.md and its figures.")
    parser.add_argument("records", nargs="+", choices=sorted(RECORDS))
    args = parser.parse_args(argv)
    done = {}
    try:
        for name in dict.fromkeys(args.records):
            done[name] = RECORDS[name]()
    except noise.NoiseError as error:
        print(f"sdm: error: {error}", file=sys.stderr)
        return 1
    write(done)
    return 0


if __name__ == "__main__":
    sys.exit(main())
