"""Modulator noise, spectrum and spurs"""

import numpy as np
import pytest

from model import sdm
from model import sdm_noise as noise

M = sdm.MODULUS
FOUT = noise.FOUT
BUSY = 2 ** 19 + 1
WORDS = (0, 1, 2 ** 17, 2 ** 19, BUSY, 0x5A5A5, M - 1)


def say(text):
    print(f"test_sdm: {text}", flush=True)


# ---- the fast path against model/sdm.py

def test_dither_bits_are_the_lfsr_top_bit():
    modulator = sdm.Modulator()
    expected = []
    for _ in range(3000):
        expected.append(modulator.dither_bit(1))
        modulator.update(200, 5, 1, 3, 1)
    assert noise.dither_bits(3000).tolist() == expected


@pytest.mark.parametrize("dither_en", [0, 1])
@pytest.mark.parametrize("order", [0, 1, 2, 3])
@pytest.mark.parametrize("frac", WORDS)
def test_fast_path_is_bit_exact(frac, order, dither_en):
    assert noise.first_mismatch(noise.sequence(frac, order, 2000, dither_en),
                                sdm.sequence(frac, order, 2000, dither_en)) is None


def test_fast_path_is_bit_exact_over_2_16_updates():
    say("2^16 updates of model.sdm.sequence, order 3, dither on")
    noise.check_bit_exact(0x5A5A5, 3, 2 ** 16, 1)


def test_shifted_sequence_and_wrong_order_fail_the_comparison():
    reference = sdm.sequence(BUSY, 3, 2000, 1)
    fast = noise.sequence(BUSY, 3, 2000, 1)
    late = np.concatenate(([0], fast[:-1]))
    early = np.concatenate((fast[1:], [0]))
    # y starts with 4 zeros here (y_4 = 2): a shift shows at the first value that is not 0
    assert reference[:5] == [0, 0, 0, 0, 2]
    assert noise.first_mismatch(late, reference) == 4
    assert noise.first_mismatch(early, reference) == 3
    assert noise.first_mismatch(noise.sequence(BUSY, 2, 2000, 1), reference) is not None
    assert noise.first_mismatch(fast[:-1], reference) == 1999


# ---- y: start and sums

def test_order_one_at_one_half_alternates():
    # the two combiner delays and the carry register, which holds 0 from reset: three leading zeros
    for y in (noise.sequence(2 ** 19, 1, 64), np.array(sdm.sequence(2 ** 19, 1, 64))):
        assert y[:sdm.LATENCY + 1].tolist() == [0, 0, 0]
        assert y[sdm.LATENCY + 1:].tolist() == [0, 1] * 30 + [0]


@pytest.mark.parametrize("frac", [1, 2 ** 17, BUSY, 0x5A5A5, M - 1])
def test_order_one_sums_to_the_word_exactly(frac):
    # y_n = c1_(n-2) and c1_0 = 0: updates 3 .. 2^20 + 2 carry floor(2^20 F / 2^20) = F; starting
    # after only the 2 pipeline zeros sums floor((2^20 - 1) F / 2^20) = F - 1
    y = noise.sequence(frac, 1, M + 3).astype(np.int64)
    assert y[3:M + 3].sum() == frac
    assert y[2:M + 2].sum() == frac - 1


@pytest.mark.parametrize("frac", [1, 2 ** 17, BUSY, 0x5A5A5, M - 1])
def test_orders_two_and_three_sum_to_the_word_and_end_terms(frac):
    # telescoped: order 2 adds c2 after update 2^20 + 1, order 3 also c3_(2^20+2) - c3_(2^20+1)
    c1, c2, c3 = noise.carries(frac, M + 3).astype(np.int64)
    second = noise.sequence(frac, 2, M + 3).astype(np.int64)[3:M + 3].sum()
    third = noise.sequence(frac, 3, M + 3).astype(np.int64)[3:M + 3].sum()
    assert second == frac + c2[M + 1]
    assert third == frac + c2[M + 1] + c3[M + 2] - c3[M + 1]
    assert abs(third - frac) <= 2


def test_end_term_is_seen():
    # F = 1, order 3: the third stage carries at update 2^20 + 2, so the sum is F + 1
    assert noise.sequence(1, 3, M + 3).astype(np.int64)[3:].sum() == 2


@pytest.mark.parametrize("order", [1, 3])
@pytest.mark.parametrize("frac", [2 ** 17, 0x5A5A5])
def test_dither_moves_the_mean_half_a_step(frac, order):
    # 2^24 updates are two LFSR periods (2^23 - 1) and 2 bits: 2^23 + 1 dither ones, so
    # sum y = floor((2^24 F + 2^23 + 1) / 2^20) = 16 F + 8 for order 1, within 2 of it for order 3
    updates = 2 ** 24
    say(f"F = {frac}, order {order}: 2^24 updates with dither on and off")
    ones = int(noise.dither_bits(updates).sum())
    assert ones == 2 ** 23 + 1
    expected = updates * (frac + 0.5) / M
    dithered = noise.sequence(frac, order, updates + 3, 1).astype(np.int64)[3:].sum()
    plain = noise.sequence(frac, order, updates + 3, 0).astype(np.int64)[3:].sum()
    if order == 1:
        assert dithered == (updates * frac + ones) // M
    assert abs(dithered - expected) <= 2
    assert abs(plain - expected) > 2
    assert abs(plain - updates * frac / M) <= 2


# ---- spectrum

def shape(order_run, order_judged, frac=BUSY, dither_en=0):
    y = noise.sequence(frac, order_run, noise.UPDATES, dither_en)
    f, density = noise.spectrum(y, FOUT)
    return [error for _, error in noise.band_errors(f, density, noise.shaped_noise(f, FOUT, order_judged),
                                                     FOUT / 1000, FOUT / 100)]


def test_order_three_follows_its_shape_over_a_decade():
    errors = shape(3, 3)
    say(f"order 3 against (1 - z^-1)^3, 10 bands from fout/1000 to fout/100: {np.round(errors, 2).tolist()} dB")
    assert max(abs(error) for error in errors) < 3
    # level: a factor of 2 (the two-sided density) would be 3 dB off throughout
    assert abs(np.mean(errors)) < 1


def test_order_two_judged_as_order_three_fails_the_shape():
    errors = shape(2, 3)
    assert max(abs(error) for error in errors) > 3


def test_spectrum_of_a_known_tone():
    n = np.arange(2 ** 17)
    tone = 0.3 * np.cos(2 * np.pi * 1000 * n / 2 ** 16)
    f, density = noise.spectrum(tone, FOUT)
    peak = int(np.argmax(density))
    assert peak == 1000
    # main lobe: peak and +-1 (Hann, bin-centred) hold a^2 / 2
    assert density[peak - 2:peak + 3].sum() * f[1] == pytest.approx(0.3 ** 2 / 2, rel=1e-9)


def test_spectrum_of_white_noise():
    # variance 1: one-sided density 2 / fout
    white = np.random.default_rng(3).normal(0, 1, 2 ** 18)
    f, density = noise.spectrum(white, FOUT)
    assert np.mean(density[1:-1]) * FOUT / 2 == pytest.approx(1, rel=0.02)


def test_spectrum_refuses_short_or_garbled_input():
    with pytest.raises(noise.NoiseError):
        noise.spectrum([], FOUT)
    with pytest.raises(noise.NoiseError):
        noise.spectrum(np.zeros(1000), FOUT)
    bad = np.zeros(2 ** 16)
    bad[5] = np.nan
    with pytest.raises(noise.NoiseError):
        noise.spectrum(bad, FOUT)
    with pytest.raises(noise.NoiseError):
        noise.spectrum(np.zeros(2 ** 16), 0)


# ---- phase noise

def test_phase_noise_formula_known_answer():
    at_vco = float(noise.phase_noise_formula(1e6, 25e6, 3))
    assert at_vco == pytest.approx(-92.84, abs=0.01)
    assert float(noise.at_divider(at_vco, 100)) == pytest.approx(-132.84, abs=0.01)
    # order 2: (2 pi)^2 / (12 fout) (2 sin(pi / 25))^2
    assert float(noise.phase_noise_formula(1e6, 25e6, 2)) == pytest.approx(-80.83, abs=0.01)


def test_phase_of_a_known_sequence():
    # y alternating 1, 0 around its mean 1/2: edges late by 0, 1/2, 0, 1/2 VCO periods
    assert noise.phase([1, 0, 1, 0]) == pytest.approx([0, np.pi, 0, np.pi])
    assert noise.phase([2, 0, 1, 1]) == pytest.approx([0, 2 * np.pi, 0, 0])
    # against a given mean: y = 1 against 3/4 comes 1/4 VCO period later each update
    assert noise.phase([1, 1, 1], 0.75) == pytest.approx([0, np.pi / 2, np.pi])


def test_phase_noise_from_the_sequence_meets_the_formula():
    y = noise.sequence(BUSY, 3, noise.UPDATES)
    f, level = noise.phase_noise(y, FOUT, sdm.mean_ratio(0, BUSY, 0))
    for offset, tolerance in ((1e6, 0.5), (100e3, 1), (10e3, 2)):
        measured = noise.band_level(f, level, offset, 0.1 * offset)
        formula = float(noise.phase_noise_formula(offset, FOUT, 3))
        say(f"order 3 at {offset / 1e3:g} kHz: {measured:.2f} dBc/Hz from y, formula {formula:.2f}")
        assert measured == pytest.approx(formula, abs=tolerance)


def test_dither_share_of_the_phase_noise():
    # at 10 kHz the dither's unshaped share is 40 dB above order 3's shaped noise
    y = noise.sequence(2 ** 17, 3, noise.UPDATES, 1)
    f, level = noise.phase_noise(y, FOUT, sdm.mean_ratio(0, 2 ** 17, 1))
    measured = noise.band_level(f, level, 10e3, 1e3)
    assert float(noise.dither_phase_noise(10e3, FOUT)) == pytest.approx(-132.45, abs=0.01)
    assert measured == pytest.approx(float(noise.dither_phase_noise(10e3, FOUT)), abs=1.5)
    assert noise.dither_crossing(FOUT, 3) == pytest.approx(47.03e3, rel=1e-3)


# ---- spurs

def white_phase(seed=7, count=2 ** 18):
    return np.random.default_rng(seed).normal(0, 1e-4, count)


def tone(offset, dbc, count=2 ** 18):
    # single sideband level dbc: phase amplitude 2 x 10^(dbc / 20)
    return 2 * 10 ** (dbc / 20) * np.cos(2 * np.pi * offset * np.arange(count) / FOUT)


def spurs_of(phase):
    return noise.find_spurs(*noise.spectrum(phase, FOUT))


def test_spur_of_known_level_and_offset():
    # off the bin centre by half a bin: the summed main lobe keeps the level
    offset = 1e6 + 0.5 * FOUT / 2 ** 16
    found = spurs_of(white_phase() + tone(offset, -60))
    assert len(found) == 1
    assert found[0].level_dbc == pytest.approx(-60, abs=0.2)
    assert found[0].offset_hz == pytest.approx(offset, abs=FOUT / 2 ** 16)


def test_spur_at_half_the_output_rate():
    # a(-1)^n: both sidebands fall on fout/2, each a/2
    found = spurs_of(white_phase() + 2e-3 * (-1.0) ** np.arange(2 ** 18))
    assert len(found) == 1
    assert found[0].offset_hz == FOUT / 2
    assert found[0].level_dbc == pytest.approx(-60, abs=0.2)


def test_tone_near_the_floor_is_no_spur():
    # the white floor puts -126.4 dBc in a bin: a tone at -125 dBc stands less than 10 dB above it
    assert spurs_of(white_phase() + tone(1e6, -125)) == []


@pytest.mark.parametrize("levels", [(-50, -60), (-60, -50)])
def test_larger_of_two_spurs_comes_first(levels):
    found = spurs_of(white_phase() + tone(0.5e6, levels[0]) + tone(2e6, levels[1]))
    assert len(found) == 2
    larger = 0.5e6 if levels[0] > levels[1] else 2e6
    assert found[0].offset_hz == pytest.approx(larger, abs=FOUT / 2 ** 16)
    assert found[0].level_dbc == pytest.approx(-50, abs=0.2)
    assert found[1].level_dbc == pytest.approx(-60, abs=0.2)


@pytest.mark.parametrize("f, density", [
    ([], []),
    (np.arange(100.0), np.ones(99)),
    (np.arange(100.0), np.zeros(100)),
    (np.arange(100.0), np.concatenate((np.ones(99), [np.nan]))),
    (np.arange(100.0), np.concatenate((np.ones(99), [-1.0]))),
    (np.arange(100.0) ** 2, np.ones(100)),
    (np.arange(100.0)[::-1], np.ones(100)),
    (np.arange(100.0), ["x"] * 100),
])
def test_spur_finder_refuses_garbled_input(f, density):
    with pytest.raises(noise.NoiseError):
        noise.find_spurs(f, density)


def test_rational_word_gives_tones_that_dither_removes():
    # F = 2^20 / 8, order 3: y repeats every 16 updates, so its tones lie on multiples of fout / 16
    y = noise.sequence(2 ** 17, 3, noise.UPDATES)
    assert np.array_equal(y[100:1100], y[116:1116])
    found = noise.find_spurs(*noise.spectrum(noise.phase(y, sdm.mean_ratio(0, 2 ** 17, 0)), FOUT))
    assert found
    assert all(abs(spur.offset_hz / (FOUT / 16) - round(spur.offset_hz / (FOUT / 16))) < 1e-6 for spur in found)
    dithered = noise.sequence(2 ** 17, 3, noise.UPDATES, 1)
    assert noise.find_spurs(*noise.spectrum(noise.phase(dithered, sdm.mean_ratio(0, 2 ** 17, 1)), FOUT)) == []


# ---- the record's own sections

def test_record_keeps_the_sections_it_did_not_rerun():
    from sweeps import sdm_records
    text = "# Modulator noise\n\nhead\n## Spectrum of y\n\nold spectrum\n## Spurs\n\nold spurs\n"
    assert sdm_records.sections_of(text) == {"Spectrum of y": ["", "old spectrum"], "Spurs": ["", "old spurs"]}
    with pytest.raises(SystemExit):
        sdm_records.main(["garbled"])
