"""Modulator noise and spurs"""

from dataclasses import dataclass

import numpy as np
from scipy.ndimage import median_filter

from model import sdm
from model.counters import checked_integer

MODULUS = sdm.MODULUS
# the synthesizer's plan: 2.5 GHz divided by N = 100
N_DIVIDE = 100
FOUT = 2.5e9 / N_DIVIDE
UPDATES = 2 ** 20
SEGMENT = 2 ** 16
# periodic Hann window: coherent gain 0.5, noise bandwidth 1.5 bins
COHERENT_GAIN = 0.5
NOISE_BINS = 1.5
# a spur is a local maximum this far above the median of the bins around it
SPUR_THRESHOLD_DB = 10.0
MEDIAN_HALF_WIDTH = 32
MEDIAN_MIN_HALF_WIDTH = 4
SEARCH_FROM_BIN = 8
# bins this far below the largest hold only the FFT's rounding, never a spur
ROUNDING_DB = 200.0
# bins either side of a tone's peak summed for its power (the Hann main lobe)
LOBE_BINS = 2
# updates taken at once by the fast path, so the unwrapped sums stay below 2^41
CHUNK = 2 ** 20


class NoiseError(ValueError):
    """An input that a noise figure can't be computed from."""


def _samples(values, name, least=1):
    """A finite one-dimensional float array of at least `least` values."""
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise NoiseError(f"{name} is not numeric: {error}") from error
    if array.ndim != 1 or array.size < least:
        raise NoiseError(f"{name} needs at least {least} values in one dimension, not shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise NoiseError(f"{name} holds a value that is not finite")
    return array


# ---- the modulator, fast and bit-exact

def dither_bits(count):
    """The dither bit of each update from the seed: the LFSR's top bit x_k, with
    x_(k+23) = x_k ^ x_(k+5) (x^23 + x^18 + 1, bit 22 first)."""
    count = checked_integer(count, "count", 0, 2 ** 30)
    bits = np.zeros(max(count, sdm.LFSR_BITS), dtype=np.uint8)
    for index in range(sdm.LFSR_BITS):
        bits[index] = (sdm.LFSR_SEED >> (sdm.LFSR_BITS - 1 - index)) & 1
    # the trinomial squared j times gives x_(k+23s) = x_k ^ x_(k+5s) with s = 2^j: blocks of 5s at once
    length, scale = sdm.LFSR_BITS, 1
    while length < count:
        if length >= 2 * sdm.LFSR_BITS * scale:
            scale *= 2
        block = min(5 * scale, count - length)
        base = length - sdm.LFSR_BITS * scale
        bits[length:length + block] = bits[base:base + block] ^ bits[base + 5 * scale:base + 5 * scale + block]
        length += block
    return bits[:count]


def carries(frac, updates, dither_en=0):
    """Carries c1, c2, c3 (int8 arrays, index j = after j updates, c[0] = 0) of the three stages
    from reset at a fixed word, the modulator active throughout.

    Each stage's unwrapped sum S_j = acc_0 + the inputs of updates 1..j gives acc_j = S_j mod 2^20 and
    c_j = floor(S_j / 2^20) - floor(S_(j-1) / 2^20). Stage 1 adds F + d, stages 2 and 3 the residue
    the stage before held before the update."""
    frac = checked_integer(frac, "F", 0, MODULUS - 1)
    updates = checked_integer(updates, "updates", 1, 2 ** 28)
    dither_en = checked_integer(dither_en, "dither_en", 0, 1)
    result = np.zeros((3, updates), dtype=np.int8)
    dither = dither_bits(updates) if dither_en else np.zeros(updates, dtype=np.uint8)
    acc = [0, 0, 0]
    for start in range(1, updates, CHUNK):
        stop = min(start + CHUNK, updates)
        stage_in = frac + dither[start - 1:stop - 1].astype(np.int64)
        for stage in range(3):
            total = acc[stage] + np.cumsum(stage_in)
            result[stage, start:stop] = np.diff(total // MODULUS, prepend=0)
            after = total % MODULUS
            # the next stage adds this one's residue from before the update
            stage_in = np.concatenate(([acc[stage]], after[:-1]))
            acc[stage] = int(after[-1])
    return result


def sequence(frac, order, updates, dither_en=0):
    """y of successive updates from reset (int8), equal to model.sdm.sequence:
    y_n = c1_(n-2) + c2_(n-1) - c2_(n-2) + c3_n - 2 c3_(n-1) + c3_(n-2), stages above the order left out."""
    order = sdm.order_used(order)
    c1, c2, c3 = np.pad(carries(frac, updates, dither_en).astype(np.int16), ((0, 0), (2, 0)))
    now, one, two = slice(2, None), slice(1, -1), slice(0, -2)
    y = c1[two].copy()
    if order >= 2:
        y += c2[one] - c2[two]
    if order >= 3:
        y += c3[now] - 2 * c3[one] + c3[two]
    return y.astype(np.int8)


def first_mismatch(candidate, reference):
    """Index of the first update where two y sequences differ (a length difference counts at the
    shorter's end), or None where they are equal."""
    candidate, reference = np.asarray(candidate), np.asarray(reference)
    if candidate.ndim != 1 or reference.ndim != 1:
        raise NoiseError("y sequences must be one-dimensional")
    common = min(candidate.size, reference.size)
    differ = np.flatnonzero(candidate[:common] != reference[:common])
    if differ.size:
        return int(differ[0])
    return None if candidate.size == reference.size else common


def check_bit_exact(frac, order, updates, dither_en=0):
    """The fast path against model.sdm.sequence over the first `updates` updates; raises on a difference."""
    fast = sequence(frac, order, updates, dither_en)
    reference = sdm.sequence(frac, order, updates, dither_en)
    index = first_mismatch(fast, reference)
    if index is not None:
        raise NoiseError(f"F = {frac}, order {order}, dither {dither_en}: the fast path differs from "
                         f"model.sdm.sequence at update {index}")


# ---- spectra

def spectrum(values, fout, segment=SEGMENT):
    """(f, one-sided power spectral density per Hz) of a sequence sampled at fout: Welch's average of
    periodic-Hann segments of `segment` samples, half overlapping, each less its mean.
    The density integrates over 0..fout/2 to the variance; a tone of amplitude a has a^2 / 2 in
    its main lobe (sum of density x bin width over the peak bin +- 2)."""
    values = _samples(values, "the sequence", least=segment)
    if not fout > 0:
        raise NoiseError(f"fout must be positive, not {fout!r}")
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(segment) / segment)
    starts = range(0, values.size - segment + 1, segment // 2)
    power = np.zeros(segment // 2 + 1)
    for start in starts:
        piece = values[start:start + segment]
        power += np.abs(np.fft.rfft((piece - piece.mean()) * window)) ** 2
    density = power / len(starts) / (fout * np.sum(window ** 2))
    density[1:-1] *= 2
    return np.fft.rfftfreq(segment, 1 / fout), density


def shaped_noise(f, fout, order):
    """One-sided density per Hz of the order-m MASH's y: 2 (1/12) / fout |1 - e^(-j 2 pi f / fout)|^(2m).
    The last stage's error e3 / 2^20 is uniform with variance 1/12 per update; the two-sided density is
    half of this."""
    order = sdm.order_used(order)
    return 2 * (1 / 12) / fout * (2 * np.sin(np.pi * np.asarray(f, dtype=float) / fout)) ** (2 * order)


def dither_floor(f, fout):
    """One-sided density per Hz that the dither puts in y, unshaped: the bit (mean 1/2, variance 1/4)
    enters as a carry-in of the first stage, so y carries d / 2^20: 2 (1/4) / 2^40 / fout."""
    return np.full(np.shape(f), 2 * 0.25 / MODULUS ** 2 / fout)


def dither_crossing(fout, order):
    """Offset below which the dither's white floor exceeds the order's shaped noise in y:
    (2 sin(pi f / fout))^(2m) = 3 / 2^40."""
    order = sdm.order_used(order)
    return float(fout / np.pi * np.arcsin(0.5 * (3 / MODULUS ** 2) ** (1 / (2 * order))))


def band_errors(f, measured, expected, low, high, bands=10):
    """(centre, error in dB) of the measured density against the expected in `bands` log-spaced bands
    from low to high: 10 log10 of the ratio of the band averages."""
    f = _samples(f, "f", least=2)
    measured, expected = _samples(measured, "the density"), _samples(expected, "the expected density")
    if not f.size == measured.size == expected.size:
        raise NoiseError("f and the densities differ in length")
    edges = np.geomspace(low, high, bands + 1)
    result = []
    for below, above in zip(edges[:-1], edges[1:]):
        inside = (f >= below) & (f < above)
        if inside.sum() < 4:
            raise NoiseError(f"the band {below:.4g} to {above:.4g} Hz holds fewer than 4 bins")
        result.append((float(np.sqrt(below * above)),
                       float(10 * np.log10(measured[inside].mean() / expected[inside].mean()))))
    return result


# ---- phase noise

def phase(y, mean=None):
    """Phase error of the divided clock referred to the VCO, in radians, at each divider edge.

    Edge n comes Sum_(k<n) (N_int + y_k) VCO cycles after edge 0; against a clock at the mean ratio it
    is late by Sum_(k<n) (y_k - mean) VCO periods, 2 pi rad of VCO phase each. At the divider's
    output the same time error is 1/N of that phase. Give the exact mean, (F + d/2) / 2^20: the
    average of y from reset is off by the pipeline's leading zeros and the end terms, a few / 2^20,
    and that ramp leaks into the lowest offsets."""
    y = _samples(y, "y", least=2)
    mean = y.mean() if mean is None else float(mean)
    return 2 * np.pi * np.concatenate(([0.0], np.cumsum(y - mean)[:-1]))


def phase_noise_formula(f, fout, order):
    """Single-sideband quantisation phase noise in dBc/Hz referred to the VCO, before the loop's
    |H(f)|^2: 10 log10[(2 pi)^2 / (12 fout) (2 sin(pi f / fout))^(2 (m - 1))]."""
    order = sdm.order_used(order)
    f = np.asarray(f, dtype=float)
    return 10 * np.log10((2 * np.pi) ** 2 / (12 * fout) * (2 * np.sin(np.pi * f / fout)) ** (2 * (order - 1)))


def dither_phase_noise(f, fout):
    """The dither's share of L(f) at the VCO in dBc/Hz: its white floor in y, summed into phase,
    10 log10[(2 pi)^2 (1/4) / (2^40 fout) / (2 sin(pi f / fout))^2], about fout / (4 2^40 f^2)."""
    f = np.asarray(f, dtype=float)
    return 10 * np.log10((2 * np.pi) ** 2 * 0.25 / (MODULUS ** 2 * fout) / (2 * np.sin(np.pi * f / fout)) ** 2)


def at_divider(dbc, n=N_DIVIDE):
    """A VCO-referred level at the divider's output: 20 log10 N lower."""
    return np.asarray(dbc, dtype=float) - 20 * np.log10(n)


def phase_noise(y, fout, mean=None, segment=SEGMENT):
    """(f, L(f) in dBc/Hz referred to the VCO) from a y sequence: half the one-sided density of its phase.
    Bin 0 is left at -inf."""
    f, density = spectrum(phase(y, mean), fout, segment)
    with np.errstate(divide="ignore"):
        level = 10 * np.log10(density / 2)
    level[0] = -np.inf
    return f, level


def band_level(f, dbc_per_hz, centre, half_width):
    """The average of a dBc/Hz curve over centre +- half_width Hz, averaged in power, in dBc/Hz."""
    f = _samples(f, "f", least=2)
    inside = (f >= centre - half_width) & (f <= centre + half_width)
    if inside.sum() < 3:
        raise NoiseError(f"fewer than 3 bins within {half_width:g} Hz of {centre:g} Hz")
    return float(10 * np.log10(np.mean(10 ** (np.asarray(dbc_per_hz, dtype=float)[inside] / 10))))


# ---- spurs

@dataclass(frozen=True)
class Spur:
    offset_hz: float
    level_dbc: float          # single sideband, referred to the VCO
    above_floor_db: float     # peak bin against the local median


def local_floor(density):
    """The median of the bins around each bin: within +-k/4 bins of bin k, at least 4 and at most 32,
    so the floor of a steep spectrum is taken close to the bin."""
    density = _samples(density, "the density")
    floor = np.zeros_like(density)
    half_widths = np.clip(np.arange(density.size) // 4, MEDIAN_MIN_HALF_WIDTH, MEDIAN_HALF_WIDTH)
    for half_width in np.unique(half_widths):
        chosen = half_widths == half_width
        floor[chosen] = median_filter(density, size=2 * half_width + 1, mode="mirror")[chosen]
    return floor


def _search_range(f, low, high):
    width = f[1] - f[0]
    low = SEARCH_FROM_BIN * width if low is None else low
    high = f[-1] if high is None else high
    return np.flatnonzero((f >= low) & (f <= high))


def _checked(f, density):
    f = _samples(f, "f", least=2 * MEDIAN_HALF_WIDTH + 1)
    density = _samples(density, "the density")
    if f.size != density.size:
        raise NoiseError(f"f has {f.size} bins and the density {density.size}")
    width = f[1] - f[0]
    if not width > 0 or not np.allclose(np.diff(f), width, rtol=1e-9, atol=0):
        raise NoiseError("the bins are not evenly spaced and rising")
    if np.any(density < 0) or not np.any(density > 0):
        raise NoiseError("the density is negative or nowhere positive")
    return f, density


def find_spurs(f, density, threshold_db=SPUR_THRESHOLD_DB, low=None, high=None):
    """Tones in a one-sided phase density (rad^2/Hz, from spectrum() with its Hann window), largest first.

    A spur is a bin that is the largest within +-2 bins and stands threshold_db above its local
    median (local_floor). Its power is the density less the median, times the bin width, summed over
    the peak +-2 bins (the Hann main lobe): phase amplitude^2 / 2; its level is half that in dBc.
    Searched from low (default bin 8) to high (default the last bin, taken as fout/2 as spectrum()
    gives it); bins ROUNDING_DB below the largest are left out."""
    f, density = _checked(f, density)
    width = f[1] - f[0]
    floor = local_floor(density)
    rounding = density.max() * 10 ** (-ROUNDING_DB / 10)
    found = []
    for index in _search_range(f, low, high):
        lobe = slice(max(index - LOBE_BINS, 0), index + LOBE_BINS + 1)
        if density[index] < density[lobe].max() or density[index] <= floor[index] * 10 ** (threshold_db / 10):
            continue
        if density[index] <= rounding:
            continue
        power = np.sum(density[lobe] - floor[lobe]) * width
        # at fout/2 both sidebands of the main lobe fold onto the bins below: a(-1)^n holds a^2 there
        if index == f.size - 1:
            power /= 2
        above = 10 * np.log10(density[index] / floor[index]) if floor[index] > 0 else np.inf
        found.append(Spur(float(f[index]), float(10 * np.log10(power / 2)), float(above)))
    return sorted(found, key=lambda spur: spur.level_dbc, reverse=True)


def highest_excess(f, density, low=None, high=None):
    """(offset, dB) of the bin standing highest above its local median, searched like find_spurs."""
    f, density = _checked(f, density)
    floor = local_floor(density)
    inside = _search_range(f, low, high)
    inside = inside[floor[inside] > 0]
    if not inside.size:
        raise NoiseError("no bin with a floor above zero in the searched range")
    ratio = density[inside] / floor[inside]
    best = inside[np.argmax(ratio)]
    return float(f[best]), float(10 * np.log10(ratio.max()))


def above_shaped_floor(spur, fout, order, width):
    """dB by which a spur exceeds the noise that the formula's floor puts in one Hann bin
    (L(f) + 10 log10(1.5 x bin width))."""
    floor = phase_noise_formula(spur.offset_hz, fout, order) + 10 * np.log10(NOISE_BINS * width)
    return float(spur.level_dbc - floor)
