# Modulator noise

You find here the noise and spurs of the MASH 1-1-1 modulator's output y (rtl/dobet_sdm.sv) from the **model**, model/sdm_noise.py's fast path, which runs model/sdm.py's arithmetic on arrays. Before each word's figures are used, its first 4096 updates are compared with model/sdm.py's sequence() and must be equal. The runs use fout = 25 MHz (2.5 GHz / N, N = 100) and 2^20 updates from reset, the modulator active throughout. Nothing here comes from the RTL, the transistors or a loop, and the loop's |H(f)|^2 is not applied. Each section names the command that wrote it and its date. `python3 -m sweeps.sdm_records spectrum phase-noise spurs` writes all three.

## Spectrum of y

Written by `python3 -m sweeps.sdm_records spectrum` on 2026-12-25.

The one-sided density of y per Hz at fout = 25 MHz against the shaped noise S(f) = 2 (1/12) / fout |1 - e^(-j 2 pi f / fout)|^(2m) per Hz. The last stage's error e3 / 2^20 is uniform with variance 1/12 per update and the density integrates over 0 to fout/2 to the variance, so S(f) is twice the two-sided (1/12) / fout |1 - e^(-j 2 pi f / fout)|^(2m). The spectrum is Welch's average of 31 periodic-Hann segments of 2^16 updates (half overlapping, bin width 381.47 Hz) over 2^20 updates from reset.

Errors are 10 log10 of measured over formula, averaged in 10 log-spaced bands from fout/1000 (25 kHz) to fout/100 (250 kHz). With dither on, the bit adds an unshaped floor 2 (1/4) / 2^40 / fout (-197.4 dB re 1/Hz), and the column "against shaped noise and dither floor" compares with the sum. That floor exceeds order 3's shaped noise below 47 kHz and order 2's below 5.1 kHz.

| F | order | dither | worst band error, fout/1000 to fout/100 | mean | against shaped noise and dither floor, worst and mean | worst band error, fout/100 to fout/2.5 |
|---|---|---|---|---|---|---|
| 524289 (0x80001) | 1 | off | -29.08 dB | -20.08 dB | as before | -53.92 dB |
| 524289 (0x80001) | 2 | off | +0.83 dB | +0.30 dB | as before | -1.11 dB |
| 524289 (0x80001) | 3 | off | +0.46 dB | +0.14 dB | as before | -0.07 dB |
| 131072 (0x20000) | 2 | on | +2.22 dB | +0.33 dB | +2.22 dB, +0.33 dB | +0.28 dB |
| 131072 (0x20000) | 3 | on | +13.58 dB | +2.65 dB | +0.35 dB, +0.01 dB | -0.09 dB |
| 524289 (0x80001) | 3 | on | +13.53 dB | +2.61 dB | -0.45 dB, -0.02 dB | -0.16 dB |

The band errors of order 3 at F = 2^19 + 1 with dither off, from 25 kHz up to 250 kHz, are +0.28, +0.20, +0.27, +0.41, +0.46, -0.01, -0.12, -0.16, +0.12, -0.05 dB.

Order 1 does not follow its formula. Its error is not uniform and white for these words, since y is nearly periodic.

![spectrum](sdm_spectrum.png)

## Phase noise

Written by `python3 -m sweeps.sdm_records phase-noise` on 2026-12-25.

The quantisation phase noise in dBc/Hz, referred to the VCO output before the loop's |H(f)|^2, is L(f) = 10 log10[(2 pi)^2 / (12 fout) (2 sin(pi f / fout))^(2 (m - 1))], fout = 25 MHz. At the divider's output it is 20 log10 N = 40 dB lower (N = 100).

From the sequence, divider edge n comes Sum_(k<n) (N_int + y_k) VCO cycles after edge 0. Against a clock at the mean ratio it is late by Sum_(k<n) (y_k - mean) VCO periods, so its phase error is phi_n = 2 pi Sum_(k<n) (y_k - mean) rad of VCO phase ((2 pi / N) times that at the divider's output). L(f) is half the one-sided density of phi_n (Welch, Hann, 2^16 updates a segment, 2^20 updates). The mean is the exact (F + d/2) / 2^20 of model/sdm.py's mean_ratio. The average of y from reset is off by a few / 2^20 (the leading zeros and end terms), and that ramp would leak above the formula below 30 kHz. Sampling phi once a reference period is the whole model, so the phase detector's and the loop's own noise are not in it. Each measured value is the power average over the formula's offset +- 10 %.

As a known answer, order 3 at 1 MHz gives -92.8 dBc/Hz at the VCO and -132.8 dBc/Hz at the divider's output.

With dither on, the dither's unshaped share adds 10 log10[(2 pi)^2 (1/4) / (2^40 fout) / (2 sin(pi f / fout))^2] at the VCO, about fout / (4 2^40 f^2). That is -112.5 dBc/Hz at 1 kHz, -132.5 dBc/Hz at 10 kHz, -152.5 dBc/Hz at 100 kHz. It rises 20 dB a decade toward low offsets, where the loop passes it.

| F | order | dither | offset | from y, VCO | formula, VCO | difference | from y, divider output | formula, divider output | formula with the dither share, VCO |
|---|---|---|---|---|---|---|---|---|---|
| 524289 (0x80001) | 2 | off | 10 kHz | -128.6 | -120.8 | -7.83 dB | -168.6 | -160.8 |  |
| 524289 (0x80001) | 2 | off | 100 kHz | -100.0 | -100.8 | +0.79 dB | -140.0 | -140.8 |  |
| 524289 (0x80001) | 2 | off | 1000 kHz | -81.1 | -80.8 | -0.30 dB | -121.1 | -120.8 |  |
| 524289 (0x80001) | 2 | off | 5000 kHz | -67.2 | -67.4 | +0.20 dB | -107.2 | -107.4 |  |
| 524289 (0x80001) | 3 | off | 10 kHz | -171.1 | -172.8 | +1.65 dB | -211.1 | -212.8 |  |
| 524289 (0x80001) | 3 | off | 100 kHz | -133.0 | -132.8 | -0.20 dB | -173.0 | -172.8 |  |
| 524289 (0x80001) | 3 | off | 1000 kHz | -92.8 | -92.8 | -0.00 dB | -132.8 | -132.8 |  |
| 524289 (0x80001) | 3 | off | 5000 kHz | -66.0 | -66.0 | -0.00 dB | -106.0 | -106.0 |  |
| 131072 (0x20000) | 3 | on | 10 kHz | -131.7 | -172.8 | +41.14 dB | -171.7 | -212.8 | -132.5 |
| 131072 (0x20000) | 3 | on | 100 kHz | -132.9 | -132.8 | -0.09 dB | -172.9 | -172.8 | -132.8 |
| 131072 (0x20000) | 3 | on | 1000 kHz | -92.8 | -92.8 | +0.05 dB | -132.8 | -132.8 | -92.8 |
| 131072 (0x20000) | 3 | on | 5000 kHz | -65.9 | -66.0 | +0.05 dB | -105.9 | -106.0 | -66.0 |
| 524289 (0x80001) | 3 | on | 10 kHz | -131.6 | -172.8 | +41.15 dB | -171.6 | -212.8 | -132.5 |
| 524289 (0x80001) | 3 | on | 100 kHz | -132.9 | -132.8 | -0.08 dB | -172.9 | -172.8 | -132.8 |
| 524289 (0x80001) | 3 | on | 1000 kHz | -92.8 | -92.8 | +0.08 dB | -132.8 | -132.8 | -92.8 |
| 524289 (0x80001) | 3 | on | 5000 kHz | -66.0 | -66.0 | +0.05 dB | -106.0 | -106.0 | -66.0 |

![phase noise](sdm_phase_noise.png)

## Spurs

Written by `python3 -m sweeps.sdm_records spurs` on 2026-12-25.

Tones in the phase of the divided clock (as in "Phase noise", referred to the VCO), 2^20 updates from reset, fout = 25 MHz. A spur is a bin of the phase density that is the largest within +-2 bins and stands 10 dB above the median of the bins around it (+-k/4 bins around bin k, at least 4 and at most 32), searched from bin 8 (3.1 kHz) to fout/2 (within 2 bins of fout/2 a tone's main lobe folds and its level is good to about 1 dB). The window is a periodic Hann (coherent gain 0.5, noise bandwidth 1.5 bins), the bin width 381.47 Hz, 31 segments averaged. A spur's power is the density less the median, times the bin width, summed over the peak +-2 bins (the whole main lobe, so the coherent gain and scalloping drop out). That is the phase amplitude^2 / 2, and the spur's single-sideband level is half of it in dBc. Bins 200 dB below the largest are rounding and never a spur.

"Above the shaped floor" compares a spur with the noise that the order's formula puts in one bin (L(f) + 10 log10(1.5 x 381.47 Hz)). For a periodic y (a rational word with dither off) the spectrum is lines only and the local median is the FFT's rounding, so the margin above it is then shown as > 100 dB. A level near 0 dBc (order 1) says only that the phase is not a small modulation there, where the small-angle relation behind dBc fails. When no tone is found the last column gives the bin standing highest above its local median.

| F | fraction | order | dither | tones | largest tone's offset | dBc at the VCO | dBc at the divider output | above the shaped floor | above the local median | largest within 1 MHz, offset and dBc at the VCO | highest bin above its median (no tone) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 131072 (0x20000) | 1/8 | 1 | off | 4 | 3125.0 kHz | 0.2 | -39.8 | +41.5 dB | > 100 dB | none |  |
| 131072 (0x20000) | 1/8 | 1 | on | 4 | 3125.0 kHz | 0.2 | -39.8 | +41.4 dB | 46.4 dB | none |  |
| 131072 (0x20000) | 1/8 | 2 | off | 7 | 10937.5 kHz | 1.0 | -39.0 | +36.4 dB | > 100 dB | none |  |
| 131072 (0x20000) | 1/8 | 2 | on | 0 | none |  |  |  |  | none | 4.4 dB at 12473.3 kHz |
| 131072 (0x20000) | 1/8 | 3 | off | 8 | 10937.5 kHz | 5.9 | -34.1 | +35.4 dB | > 100 dB | none |  |
| 131072 (0x20000) | 1/8 | 3 | on | 0 | none |  |  |  |  | none | 3.1 dB at 1899.7 kHz |
| 196608 (0x30000) | 3/16 | 1 | off | 8 | 4687.5 kHz | 0.1 | -39.9 | +41.3 dB | > 100 dB | none |  |
| 196608 (0x30000) | 3/16 | 1 | on | 8 | 4687.5 kHz | 0.0 | -40.0 | +41.3 dB | 48.6 dB | none |  |
| 196608 (0x30000) | 3/16 | 2 | off | 15 | 11718.8 kHz | 1.8 | -38.2 | +37.0 dB | > 100 dB | 781.2 kHz, -33.6 |  |
| 196608 (0x30000) | 3/16 | 2 | on | 0 | none |  |  |  |  | none | 3.0 dB at 7133.1 kHz |
| 196608 (0x30000) | 3/16 | 3 | off | 16 | 10937.5 kHz | 5.4 | -34.6 | +34.9 dB | > 100 dB | 781.2 kHz, -37.3 |  |
| 196608 (0x30000) | 3/16 | 3 | on | 0 | none |  |  |  |  | none | 3.0 dB at 5814.7 kHz |
| 524288 (0x80000) | 1/2 | 1 | off | 1 | 12500.0 kHz | -2.1 | -42.1 | +39.1 dB | > 100 dB | none |  |
| 524288 (0x80000) | 1/2 | 1 | on | 1 | 12500.0 kHz | -2.1 | -42.1 | +39.1 dB | 98.3 dB | none |  |
| 524288 (0x80000) | 1/2 | 2 | off | 1 | 6250.0 kHz | 3.9 | -36.1 | +42.1 dB | > 100 dB | none |  |
| 524288 (0x80000) | 1/2 | 2 | on | 0 | none |  |  |  |  | none | 7.6 dB at 12453.1 kHz |
| 524288 (0x80000) | 1/2 | 3 | off | 2 | 6250.0 kHz | 3.9 | -36.1 | +39.1 dB | > 100 dB | none |  |
| 524288 (0x80000) | 1/2 | 3 | on | 0 | none |  |  |  |  | none | 2.8 dB at 980.0 kHz |
| 1024 (0x00400) | 1/1024 | 1 | off | 512 | 24.4 kHz | 0.0 | -40.0 | +41.2 dB | > 100 dB | 24.4 kHz, 0.0 |  |
| 1024 (0x00400) | 1/1024 | 1 | on | 1023 | 24.4 kHz | -0.0 | -40.0 | +41.2 dB | 76.0 dB | 24.4 kHz, -0.0 |  |
| 1024 (0x00400) | 1/1024 | 2 | off | 1023 | 12170.4 kHz | -13.6 | -53.6 | +21.7 dB | > 100 dB | 988.8 kHz, -32.5 |  |
| 1024 (0x00400) | 1/1024 | 2 | on | 0 | none |  |  |  |  | none | 3.5 dB at 5776.6 kHz |
| 1024 (0x00400) | 1/1024 | 3 | off | 1024 | 11840.8 kHz | -5.9 | -45.9 | +23.3 dB | > 100 dB | 952.1 kHz, -45.8 |  |
| 1024 (0x00400) | 1/1024 | 3 | on | 0 | none |  |  |  |  | none | 3.3 dB at 5284.5 kHz |
| 524289 (0x80001) | 1/2 + 2^-20 | 1 | off | 1 | 12500.0 kHz | -2.1 | -42.1 | +39.1 dB | 39.7 dB | none |  |
| 524289 (0x80001) | 1/2 + 2^-20 | 1 | on | 1 | 12500.0 kHz | -2.1 | -42.1 | +39.1 dB | 38.7 dB | none |  |
| 524289 (0x80001) | 1/2 + 2^-20 | 2 | off | 0 | none |  |  |  |  | none | 5.3 dB at 31.7 kHz |
| 524289 (0x80001) | 1/2 + 2^-20 | 2 | on | 0 | none |  |  |  |  | none | 5.3 dB at 12375.3 kHz |
| 524289 (0x80001) | 1/2 + 2^-20 | 3 | off | 0 | none |  |  |  |  | none | 4.9 dB at 9452.4 kHz |
| 524289 (0x80001) | 1/2 + 2^-20 | 3 | on | 0 | none |  |  |  |  | none | 2.8 dB at 3731.9 kHz |

![spurs](sdm_spurs.png)
