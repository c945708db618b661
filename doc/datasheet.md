# Dobet: dual-modulus feedback divider for a 2.4 GHz integer-N synthesizer (SKY130)

Dobet divides the VCO of an integer-N synthesizer by N = 8P + S, 64 <= N <= 511, on SKY130
(sky130A) at 1.62 to 1.98 V and -40 to 105 C. It takes the VCO's sine from 50 ohm, at least
300 mVpp up to 2.5 GHz and 400 mVpp up to 2.7 GHz, squares it in a self-biased inverter buffer, divides it by 8 or 9 in an E-TSPC 2/3
stage and two TSPC /2 stages (the prescaler), and swallows S of the prescaler's cycles in
pulse-swallow counters written in SystemVerilog for the sky130_fd_sc_hd cells. The retimed output
pulse drives the phase detector.

Status: every binding row of the specification is met at every corner on the extracted core: the
divider divides at the rows' points (N = 64 and 71 at 2.5 GHz, N = 71 at 2.7 GHz, the prescaler
from 0.5 to 2.7 GHz by 8 and 9 and between those points by 9); the 2/3 stage's modulus control is
retimed by a flip-flop (FFm) inside it. Not met: one of 20 mismatch samples at ss_cold, 2.7 GHz,
/9 (a project row), the 2.97 GHz speed target at ss_cold (2.865 GHz reached) and the 1.5 mA
stretch current (1.698 mA); see "Not met". A recorded 3 % frequency scan from 0.15 GHz finds no
failing band below each corner's fmax, and 300 mVpp holds under mismatch up to 2.5 GHz, not at
ss_cold, 2.7 GHz ("Recorded runs"). The model agrees with the transistors' stepped fmax
within the specification's 10 % at every corner; the logic closes at 350 MHz. In fractional-N
mode (a MASH 1-1-1 modulator beside the counters) the whole divider gives the model's N in every
one of 24 output periods at tt and ss_cold ("Fractional-N mode").

Every figure below names the command that made it and whether it comes from the **model**
(`model/dobet.py`), the **schematic** (a block's SPICE netlist with junction areas and estimated
wire loads) or the **extracted** core (dobet_core, buffer and prescaler, from the C extraction of its
gdstk layout; dobet_retime, dobet_obuf and the kit cells at the interface stay schematic). Limits
are the specification's (`signoff/dobet.limits.toml`); rows marked "project" are this design's own.

## Block diagram

```
        vdda domain (transistors)                                         vddd domain (logic)
         +--[Ccn]-- gn --+        (Rf: gn to stage1)
 in -----+               INV1 --stage1-- INV2 --stage2-- INV3 -- ck --> DIV23 --q23--> DIV2a --qa--> DIV2b --qb = fp
 (50 ohm)+--[Ccp]-- gp --+  ^ pfet gates of INV1..3 from the mirror pm     E-TSPC     TSPC          TSPC      |
                            |  (diode pfet + Rref), each via its own       dobet_div23  dobet_div2 (twice)    |
                            |  res_high_po; INV2/3 pfets also via a MIM    FFm inside DIV23 (TSPC, clock qk   |
                 dobet_buf -+                                              from q1) samples mc.!qa.!qb into   |
                                                                           mode, the 2/3 stage's /3 gate      +--> clkbuf_4 (kit) --> counters.clk
                                                                             ^                                |
                                                                             +-- mc <-- buf_2 (kit) <---------|----- counters.mc (a flop)
                                   dobet_retime (static FF, clk = fp) <-- buf_2 (kit) <-----------------------|----- counters.tc (a flop)
                                            |                                                         P = n[8:3], S = n[2:0]
                                       dobet_obuf --> out (50 fF)
```
!x is not(x). With mc = 1, mode is high for one q23 period of each prescaler cycle and the 2/3
stage divides by 3 once in it: 8 + mc input cycles a prescaler cycle.

## Pins

Transistor-level macro `dobet` (`spice/dobet.spice`):

| pin | direction | domain | range | function |
|---|---|---|---|---|
| in | input | vdda | sine from 50 ohm, 0.5 to 2.7 GHz: at least 300 mVpp to 2.5 GHz, 400 mVpp above; AC-coupled inside | VCO |
| mc | input | vdda (from vddd logic) | CMOS | modulus control from the counters: 1 divides by 9, 0 by 8 |
| tc | input | vdda (from vddd logic) | CMOS | terminal count from the counters: marks the last fp cycle of a period |
| clk | output | vdda | CMOS, fin / 8 or fin / 9 | fp through a kit clkbuf_4: the counters' clock |
| out | output | vdda | CMOS into 50 fF, one pulse per N input cycles | divided output to the phase detector |
| vdda, vssa | supply | | 1.62 to 1.98 V | analog supply of buffer, prescaler, retiming and output |

Logic `dobet_logic` (`rtl/dobet_logic.sv`: the counters `rtl/dobet_counters.sv`, two kit clock
gates and the modulator `rtl/dobet_sdm.sv`; `doc/counters.md`):

| pin | direction | width | function |
|---|---|---|---|
| clk | input | 1 | fp (from `dobet.clk`); all action on its rising edge |
| rst_n | input | 1 | reset, active low, asserted at once; the counters release through a two-flop synchroniser |
| n | input | 9 | N = 8P + S, P = n[8:3], S = n[2:0] (N_int in fractional mode); read at each reload; N below 64 is taken as 64 |
| frac | input | 20 | fractional word F: the mean ratio is N_int + F / 2^20 |
| frac_en | input | 1 | 1: fractional mode; 0: integer mode, the counters load n itself |
| order | input | 2 | noise-shaping order 1, 2 or 3; 0 runs as 3 |
| dither_en | input | 1 | 1: an LFSR bit enters the first accumulator as its carry-in |
| mc | output | 1 | to `dobet.mc`, straight from a flip-flop |
| tc | output | 1 | to `dobet.tc`, straight from a flip-flop |
| frac_err | output | 1 | 1 while frac_en = 1 and N_int is outside the order's range; straight from a flip-flop |

vddd, the counters' supply, is not part of the analog current budget.

## Operating conditions

| condition | min | typ | max |
|---|---|---|---|
| vdda, vddd | 1.62 V | 1.80 V | 1.98 V |
| temperature | -40 C | 27 C | 105 C |
| input frequency | 0.5 GHz | 2.4 GHz | 2.7 GHz |
| input amplitude, 50 ohm source, to 2.5 GHz | 300 mVpp | 400 mVpp | 1 Vpp (recorded in `doc/crossings.md`, before FFm) |
| input amplitude, 50 ohm source, 2.5 to 2.7 GHz | 400 mVpp | 400 mVpp | 1 Vpp (as above) |
| N | 64 | | 511 |

The amplitudes are those that rows and recorded runs cover. 300 mVpp: row sensitivity_300mv at
2.5 GHz at every corner with 20 mismatch samples at tt, the 300 mVpp mismatch record at ss_hot
and ss_cold (`make mismatch-300mv`, `doc/mismatch_300mv.md`: every sample divides at 2.5 GHz, and
at 2.7 GHz at ss_hot), and the sensitivity curves at tt and ss_hot below. At ss_cold, 2.7 GHz,
300 mVpp six of 20 mismatch samples divide wrongly, so above 2.5 GHz the least amplitude is
400 mVpp, the amplitude of the prescaler rows at 2.7 GHz.

Corners of the sign-off: tt (1.80 V, 27 C), ss_hot (1.62 V, 105 C), ss_cold (1.62 V, -40 C), ff_hot
(1.98 V, 105 C), ff_cold (1.98 V, -40 C); ss corners with high, ff with low resistance and
capacitance.

## Electrical characteristics

Main run: `make signoff` on 2026-12-25 (`signoff run` on signoff/dobet.toml and
signoff/dobet_core.toml, the job that `make test` runs), figures from its
`build/signoff/dobet/spec/values.csv`. Worst value over each row's points at each corner; err =
the largest difference between the input cycles of an output period and the due modulus (0: every
period exact).

| parameter | conditions | netlist | limit | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|---|---|
| division, N = 64 and 71 (err cycles) | 2.5 GHz, 400 mVpp, counters in the loop | extracted | 0 | 0 | 0 | 0 | 0 | 0 |
| division, N = 71 at 2.7 GHz (project) | 400 mVpp | extracted | 0 | 0 | 0 | 0 | 0 | 0 |
| prescaler /8 and /9 (err cycles) | 0.5, 1.0, 1.6, 2.2, 2.7 GHz, 400 mVpp | extracted | 0 | 0 | 0 | 0 | 0 | 0 |
| prescaler /9 between those (project; err cycles) | 0.75, 1.3, 1.9, 2.35, 2.45, 2.6 GHz | extracted | 0 | 0 | 0 | 0 | 0 | 0 |
| prescaler, 20 mismatch samples (project; err cycles) | 2.7 GHz, 400 mVpp, /8 and /9 | extracted | 0 | | 0 | 2 (sample 1, /9) | | |
| sensitivity (err cycles) | 2.5 GHz, 300 mVpp, /8 and /9 | extracted | 0 | 0 | 0 | 0 | 0 | 0 |
| sensitivity, 20 mismatch samples (err cycles) | as above, tt | extracted | 0 | 0 | | | | |
| mode's margin to the /3 decision (project; ps) | 2.7 GHz, 400 mVpp, /9 | extracted | >= 100 (target 155) | 392.5 | 265.2 | 251.8 | 461.4 | 478.5 |
| FFm's setup slack (project; % of the input period) | as above | extracted | >= 10 | 57.0 | 22.4 | 16.7 | 66.5 | 68.6 |
| lowest input frequency (MHz) | 400 mVpp, /8 and /9, search down to 50 MHz (below it /9 fails at 47.5 MHz, `make fmin-low`) | extracted | <= 300 (target 150) | | | | 50 (floor) | |
| prescaler at 4 GHz (stretch; err cycles) | clocked from kit inverters | schematic | 0 | 0 | | | | |
| prescaler at 100 and 300 MHz (project; err cycles) | clocked from kit inverters | schematic | 0 | 0 | 0 | 0 | 0 | 0 |
| analog supply current (mA) | 2.5 GHz, N = 100 | extracted | <= 3 (stretch 1.5) | 1.698 | | | | 2.102 (printed) |
| bias start-up (mV off final) | 100 ns after a 10 us ramp, every bias node | schematic | <= 100 | 4.21 | 5.44 | 4.96 | 3.12 | 2.75 |
| bias loop phase margin (deg) | INV1's self-bias loop | schematic | >= 60 | 95.6 | 89.0 | 87.6 | 104.8 | 103.1 |
| clock low level (project; V) | 2/3 stage input, 300 mVpp, 2.7 GHz and 300 MHz | extracted | -0.3 to 0.1 | -0.007 to -0.005 | -0.008 to 0.008 | -0.012 to -0.007 | 0.000 to 0.001 | -0.010 to -0.002 |
| clock high level (project; vdd less lowest peak, V) | as above | extracted | -0.3 to 0.1 | -0.030 to -0.026 | -0.032 to -0.021 | -0.046 to -0.039 | -0.015 to -0.011 | -0.027 to -0.019 |
| clock high time (project; %) | as above | extracted | 40 to 60 | 48.0 to 50.9 | 50.2 to 53.2 | 52.8 to 53.7 | 46.2 to 49.9 | 46.8 to 49.1 |
| clock rows, 20 mismatch samples (project) | as above, tt | extracted | as above | low -0.008 to -0.005 V, high -0.037 to -0.025 V, high time 47.5 to 51.3 % | | | | |
| clock 20-80 % rise, fall (stretch; ps) | 300 mVpp, 300 and 100 MHz, the slower | extracted | <= 100 | 83.5, 62.0 | 90.9, 66.1 | 78.6, 53.9 | 92.6, 80.6 | 81.3, 68.3 |
| fmax, model (GHz; stretch row) | 400 mVpp, /8 and /9 | model | >= 2.7 | 4.079 | 3.088 | 2.978 | 4.669 | 4.806 |
| fmax, transistors (GHz; stretch row) | 50 ohm 400 mVpp sine, /8 and /9, steps of 10 % then 2 % from 2.7 GHz | extracted | >= 2.7 (target 2.97) | 4.032 | 2.865 | 2.865 | 4.524 | 5.262 |
| model against transistors, fmax (%) | abs(model - tran) / tran | model, extracted | <= 10 (target 5) | 1.16 | 7.76 | 3.95 | 3.21 | 8.66 |
| fmin, model (MHz; stretch row) | the held nodes' drift in a 50 MHz run, or the input high-pass where none drifts (ss_cold, ff_cold) | model | <= 300 | 4.52 | 15.3 | 0.091 | 51.0 | 0.48 |
| clock jitter (fs rms; estimate, stretch row) | 2.7 GHz, 400 mVpp | schematic buffer | printed | 154 | 322 | 303 | 130 | 75 |
| core area (um2) | dobet_core bounding box, 198.0 x 14.6 um | drawn | reported | 2883 | | | | |
| core DRC, LVS | `signoff run signoff/dobet_core.toml` | drawn | 0 errors, match | pass | | | | |
| core implant enclosure of diffusion and tap (nsd.5a, psd.5a; misses) | `python3 layout/implants.py build/layout/dobet_core.gds` | drawn | 0 | 0 | | | | |
| core divides as drawn (project; err cycles) | 2.5 GHz, 400 mVpp, /8 and /9 | extracted | 0 | 0 | 0 | | | 0 |

Commands, one row at one corner: `signoff sim signoff/dobet.toml BENCH --corner C` with BENCH top
(division, current), presc (prescaler, sensitivity, mismatch), modulus (mode's margin, FFm's
setup), fmin, core, bias, loop, clock, model (fmax, fmin of the model) and jitter. The presc, top,
modulus, clock, fmin and model benches drive the extracted dobet_core; bias, loop and jitter
drive the buffer's schematic, core the prescaler's schematic (signoff's own note on every row
says "on the schematic" wherever a cell at the interface, dobet_retime, dobet_obuf or a kit
buffer, has no layout). Every transient bench caps its step at 20 ps (the modulus bench at 5 ps).

### Logic (no corners)

Counters, both clock gates and the modulator (`dobet_logic`), from the main run and
`python3 flow/run.py` (2026-12-25):

| parameter | conditions | limit | value | command |
|---|---|---|---|---|
| self-checking bench failures | cocotb on Icarus against `model/sdm.py`: integer mode (every N from 0 to 511, N changed while running, reset in mid-count; 113,522 checks as before the modulator) and fractional mode (bit-exact at each order, dither off and on, six words; 4096 periods; changes in mid-run; N_int at the range edges; the gates' spacing); 1,529,784 checks | 0 | 0 | `signoff sim signoff/dobet.toml logic_tb --corner tt` |
| unknown outputs after reset | Icarus, X and Z on mc, tc and frac_err from the assertion of rst_n on, in fractional and integer mode | 0 | 0 | `... logic_reset --corner tt` |
| clock period (ns) | 350 MHz; clk_sdm and clk_n generated clocks of 8 fp cycles | <= 2.857 | 2.857 | `... logic_flow --corner tt` |
| setup slack (ns) | ss_n40C_1v60 and ff_n40C_1v95, 5 % derate, worst (mc into its window) | >= 0 (target 10 % of the period) | 0.049 (1.7 %) | as above |
| N register into the counters, setup slack (project; ns) | one fp cycle from the gated edge, gate latency included, ss_n40C_1v60 | >= 0 | 0.104 | as above |
| hold slack (ns) | as above | >= 0 | 0.116 | as above |
| derate (%) | measured from the arrivals with and without it | >= 5 | 5 | as above |
| route violations | detailed router's final count | 0 | 0 | as above |
| cell area (um2) | counters, two dlclkp, modulator, placed at 35 % | printed | 8567 | as above |
| clock to mc, tc (ns) | routed, no derate, ss_n40C_1v60 / ff_n40C_1v95 | mc settled within 1.3 (the window at ss_cold), tc within 1.857 | mc 1.06 to 1.19, tc 1.11 to 1.28 / mc 0.34 to 0.36, tc 0.35 to 0.38 | `python3 flow/run.py` |
| clock net (fF) and its edge (ns) | the counters' 13 clock pins, the two gates and the routed wire, driven by a clkbuf_4, ss_n40C_1v60 / ff_n40C_1v95 | | 59.8 fF; 0.38 / 0.15 ns | as above |

The flow (`flow/run.py`) is OpenROAD-flow-scripts' sky130hd flow with CORNERS = slow fast. Its
own clock tree on the clk net and behind gate_n is taken out after CTS (`flow/post_cts.tcl`),
because the counters' clock root is the kit clkbuf_4 inside dobet, which the transistor benches
simulate, and the N register's edge must stay early; the modulator behind gate_sdm keeps the
tree that CTS builds. The output delays on mc and tc come from the modulus-control window
measured on the extracted core (`make mc-window`, `doc/mc_window.md`). The top bench delays mc
and tc by the kit Liberty sums (1.030, 0.523, 0.320 ns at 1.62, 1.80, 1.98 V) and loads the
clkbuf_4 with the routed net's 59 fF. The routed flow gives mc 0.08 ns and tc 0.17 ns later than
the Liberty sum (1.106 ns at 1.60 V), because tc also drives the two gates; the recorded mc window
holds that much (below), and tc is sampled by dobet_retime one fp cycle later. With the routed
net's load the window at ss_cold closes at 1.3 ns in place of 1.45 ns, and the SDC holds mc to
it.

N below 64 is taken as 64 (`doc/counters.md`); a change of N takes effect at the next reload, and
n must be stable around the reload edge.

## Fractional-N mode

With frac_en = 1 the ratio changes every output period so that its mean is N_int + F / 2^20
(N_int = n, F = frac), or N_int + (F + 1/2) / 2^20 with dither on. A MASH 1-1-1 sigma-delta
modulator of three 20-bit accumulators (`rtl/dobet_sdm.sv`) gives y each period, and a 9-bit N
register takes N_int + y; the counters load it at the next reload. The resolution is
fout / 2^20, 24 Hz at fout = 25 MHz. The modulator and the N register run on two kit clock gates
(sky130_fd_sc_hd__dlclkp_1) enabled by tc, so they are clocked once a period, on the reload
edge, and load the counters' clock net with two gate pins instead of their flip-flops. In
integer mode (frac_en = 0) the counters load n directly, and the integer figures above are
unchanged.

| order | y | N_int | highest fout |
|---|---|---|---|
| 1 | 0 to 1 | 64 to 510 | fvco / 64 |
| 2 | -1 to 2 | 65 to 509 | fvco / 65 |
| 3 (and 0) | -3 to 4 | 67 to 507 | fvco / 67 |

Outside its order's range, N_int is taken as an integer ratio: the modulator is held at zero, every
period is N_int (64 for N_int below 64), and frac_err = 1. N never wraps and P never falls
below 8.

**Sequence.** The gated edge comes after the fp edge it is taken from, so at a reload the
counters take the N register as it stood. Counting the periods from the reset release (period 0
starts on the third fp edge after it), period k lasts

    N_0 = N_1 = N_int,   N_k = N_int + y_(k-2)  (k >= 2)

    y_j = c1_(j-2) + (c2_(j-1) - c2_(j-2)) + (c3_j - 2 c3_(j-1) + c3_(j-2))

where c1_j, c2_j and c3_j are the accumulators' carries at the j-th update (zero before the
first), each accumulator adds the residue that the stage before held at the last update, the
first adds F and the dither bit, and the stages above the order are left out of y. The ports are
read at the gated edges: a change of n reaches the counters two reloads after the one that ends
the period in which it lands, a change of order or of frac_en to 0 two reloads after, and a
change of F five reloads after at the earliest (`doc/counters.md` has the table). At
N_int = 100, F = 0x5A3C7, order 3 the periods from the release are 100 100 100 100 100 100
101 100 101 99 101 101 (`python3 -c "from model import sdm; print(sdm.periods(100, 0x5A3C7))"`).

| parameter | conditions | netlist | limit | tt | ss_cold |
|---|---|---|---|---|---|
| fractional (project; err cycles) | N_int = 100, order 3, F = 2^17 and 0x5A3C7, 2.5 GHz, 400 mVpp; 24 whole output periods counted from the reset release, each against the model's N | extracted | 0 | 0 | 0 |
| mean period over the 24 (input cycles), measured / model | F = 2^17 | extracted | | 100.083 / 100.083 | 100.083 / 100.083 |
| mean period over the 24 (input cycles), measured / model | F = 0x5A3C7 | extracted | | 100.250 / 100.250 | 100.250 / 100.250 |

Command: `signoff sim signoff/dobet.toml top --corner tt --at frac_en=1 --at order=3 --at
frac=131072 --at n=100 --at fin=2.5e9 --at vin_pp=0.4` (row `fractional`); the post script
`dobet/sequence.py` aligns the output periods by counting output edges from the reset release and
compares each with `model/sdm.py`. The mean over 24 periods is not N_int + F / 2^20: the first
periods are N_int and the sequence is noise-shaped, and the model gives the same mean.

**Noise (model).** The quantisation noise of y, and the phase noise it causes, from
`make sdm-noise` (`doc/sdm_noise.md`, 2^20 updates of the bit-exact model at fout = 25 MHz).
The phase noise is referred to the VCO output before the loop's |H(f)|^2:

    L(f) = 10 log10[(2 pi)^2 / (12 fout) (2 sin(pi f / fout))^(2 (m - 1))]  dBc/Hz, order m,

and 20 log10 N lower at the divider output. At order 3, 1 MHz it is -92.8 dBc/Hz at the VCO
(-132.8 dBc/Hz at the divider output for N = 100), from the formula and from the simulated
sequence alike. The spectrum of y follows the (1 - z^-1)^3 shape within 0.5 dB from 25 to
250 kHz (F = 2^19 + 1, dither off). The dither bit is not shaped: it adds a floor of about
fout / (4 2^40 f^2) in L(f), -132.5 dBc/Hz at 10 kHz at the VCO, above order 3's shaped noise
below 47 kHz, inside the loop's bandwidth.

![spectrum of y](sdm_spectrum.png)

![quantisation phase noise](sdm_phase_noise.png)

Spurs of rational words at order 3 (tones 10 dB above the local median of the phase density,
levels at the VCO before the loop):

| F | dither off: tones, largest | largest within 1 MHz | dither on |
|---|---|---|---|
| 2^17 (1/8) | 8, +5.9 dBc at 10.94 MHz (-34.1 dBc at the divider output) | none | no tone (highest bin 3.1 dB over its median) |
| 3 x 2^16 (3/16) | 16, +5.4 dBc at 10.94 MHz | -37.3 dBc at 781 kHz | no tone |
| 2^19 (1/2) | 2, +3.9 dBc at 6.25 MHz | none | no tone |
| 2^10 (1/1024) | 1024, -5.9 dBc at 11.84 MHz | -45.8 dBc at 952 kHz | no tone |
| 2^19 + 1 | none | none | no tone |

At order 1 the tones stay with dither on. Levels near 0 dBc say only that the phase is no longer
a small modulation at that offset.

![spurs of F = 1/8](sdm_spurs.png)

## Curves

Current against input frequency, N = 100, 400 mVpp (`make datasheet-runs` on 2026-12-25: `signoff
sim signoff/dobet.toml top --corner C --at n=100 --at fin=... --at vin_pp=0.4`, extracted core;
`make plots`):

![analog current against input frequency](current.png)

These runs took the counters' clock net as the 33 fF estimate of the counters alone; with the
routed net of the logic with its two clock gates (59 fF) the main run reads 1.698 mA at 2.5 GHz
at tt in place of 1.684 mA.

| fin (GHz) | 0.5 | 1.0 | 1.6 | 2.2 | 2.7 |
|---|---|---|---|---|---|
| tt (mA) | 0.853 | 1.071 | 1.333 | 1.574 | 1.752 |
| ff_cold (mA) | 1.207 | 1.426 | 1.697 | 1.961 | 2.168 |

Least input amplitude that divides by 8 and by 9 at every amplitude above it, against input
frequency, at tt and at ss_hot (where the small-signal gain from the input to the clock at
2.7 GHz is lowest), on a grid of 100, 150, 200, 250, 300 and 400 mVpp (`make datasheet-runs`: the
presc bench; extracted core). 150 mVpp is the grid's lowest judged point: at 100 mVpp the edge
counter does not judge the source. At tt every frequency from 0.5 to 3 GHz divides from 150 mVpp
up; at ss_hot 150 mVpp suffices to 2.2 GHz and 250 mVpp at 2.7 GHz (150 and 200 mVpp give no
division there), and 3 GHz, above the corner's 2.865 GHz fmax, divides at no amplitude.

![least input amplitude against frequency](sensitivity.png)

fmax and fmin by corner, model against the extracted transistors (the main run's values.csv; the
transistors' fmin is the search's 50 MHz floor at ff_hot, where `make fmin-low` finds /9 failing
at 47.5 MHz; at ss_cold and ff_cold no held node drifts by 0.5 mV in a phase of the model's 50 MHz
hold run, and the input high-pass gives the model's figure):

![fmax and fmin by corner](limits.png)

## Recorded runs

Runs outside CI, each a make target whose results are committed under `doc/` with the command that
made them, failures included (extracted core, 2026-12-25).

Frequency scan, `make scan` (`doc/scan.md`, every run in `doc/scan.csv`): the presc bench, 400 mVpp
from 50 ohm, from 0.15 GHz in steps of at most 3 % to 2.7 GHz and on in the same steps to the
first failure, mc = 0 and 1. No point fails below the first failure at any corner:

| corner | mc | points | highest passing | first failure | failing points below it |
|---|---|---|---|---|---|
| tt | 0, 1 | 117 each | 3.965 GHz | 4.084 GHz | none |
| ss_hot | 0, 1 | 105 each | 2.864 GHz | 2.950 GHz | none |
| ss_cold | 0 | 105 | 3.130 GHz | 3.224 GHz | none |
| ss_cold | 1 | 105 | 2.864 GHz | 2.950 GHz | none |
| ff_hot | 0 | 123 | 4.597 GHz | 4.734 GHz | none |
| ff_hot | 1 | 123 | 4.463 GHz | 4.597 GHz | none |
| ff_cold | 0 | 123 | 5.329 GHz | 5.489 GHz | none |
| ff_cold | 1 | 123 | 5.173 GHz | 5.329 GHz | none |

Mismatch at 300 mVpp, `make mismatch-300mv` (`doc/mismatch_300mv.md`): 20 fixed-seed samples at
ss_hot and ss_cold, 2.5 and 2.7 GHz, mc = 1. Every sample divides at ss_hot (both frequencies) and
at ss_cold, 2.5 GHz; at ss_cold, 2.7 GHz 14 of 20 divide, and the failing samples are 1 (7 whole
output periods, too few to judge), 7, 13 and 18 (err_cycles 1) and 12 and 19 (err_cycles 2). The
nominal runs divide at all four points.

fp-to-mc window, `make mc-window` (`doc/mc_window.md`): the top bench at 2.7 GHz, N = 71, with
the routed clock net's load (59 fF) and the counters' clock-to-mc delay swept from 0.1 to 4 ns. At
ss_cold division holds from 0.1 to 1.3 ns against the bench's 1.03 ns (it breaks from 1.45 to
1.9 ns), at ff_cold from 0.1 to 2.2 ns against 0.32 ns (it breaks from 2.35 to 2.65 ns): the path
from fp through the counters and the interface buf_2 to FFm's input has at least 0.27 ns of slack
at ss_cold and 1.88 ns at ff_cold. The flow holds mc to settle within 1.3 ns.

Top of the range, `make top-511` (`doc/top_511.md`): the top bench at N = 511, 2.7 GHz, 400 mVpp,
at ss_cold and ff_hot divides by 511 in every whole period (8 periods each). The same record ran
the fractional row's words with N_int = 511, outside order 3's range: every one of 24 periods is
511 at both corners.

Modulator noise, `make sdm-noise` (`doc/sdm_noise.md`, model): the spectrum, phase noise and spurs
in "Fractional-N mode" above.

Below the fmin search's floor, `make fmin-low` (`doc/fmin_low.md`): the presc bench at ff_hot from
40 to 52.5 MHz. It divides by 8 down to 40 MHz and by 9 down to 50 MHz; with mc = 1, 40, 42.5, 45
and 47.5 MHz fail (err_cycles 4), where DIV2b's held nodes drift through qa's phase of three input
periods (`doc/failures.md`). The model's fmin at ff_hot, 51.0 MHz, stands beside this.

The crossed and skewed corners, `make crossings` (`doc/crossings.md`), were run before FFm.

## The model

`model/dobet.py` gives the delay of each stage against input frequency (1.0 to 2.7 GHz) and
supply (between the corner's supply and 1.80 V, or 1.62 V at typical), and the limits

    fmax = min(f_buffer, f_loop, f_modulus),   fmin = max(f_highpass, f_hold)

- Stage delays (`Divider.delay`): t(f) = a + b / f through the two characterised frequencies at a
  supply, log-linear in the supply between the two supplies fitted (`_over_supply`); so are the
  limits below.
- f_buffer, f_highpass (`buffer_limits`): the buffer's small-signal gain |H(f)| lifts the input to
  a clock that reaches both rails within CLOCK_MARGIN_V = 0.1 V,
  vin_pp / 2 * |H(f)| = max(V_ck - 0.1, vdd - 0.1 - V_ck) (`clock_need`, V_ck the clock's DC
  level), on the low (f_highpass) and the high (f_buffer) side of the gain's peak.
- f_loop = min(share / t) over the 2/3 stage's E-TSPC transitions, t the median time from the
  clock edge to within 30 % of the supply from the rail (LOOP_SETTLE), share the clock phase that
  the transition has (high, low or the whole period).
- f_modulus = min(2 / t_div2a, 4 / t_div2b, f_mode, f_setup, f_open), with FFm's conditions on
  the measured delays (T the input period):
  mode before the decision, d = t_ck_qk + max(t_qk_mode_rise, t_qk_mode_fall),
  d + t_a <= 2 T, so f_mode = 2 / (d + t_a);
  FFm's input settled before its clock, t_ck_q23 + t_q23_qa + t_xm <= 2 T + t_ck_qk, so
  f_setup = 2 / (t_ck_q23 - t_ck_qk + t_q23_qa + t_xm);
  xm's pull-up opens once qk is low, f_open = 1 / (t_ck_qk_fall - t_ck_qk + t_xm).
- f_hold = 1 / hold_period_s (`hold_limit`; `model.characterise.hold_times`): the held dynamic
  nodes are the 2/3 stage's on ck, FFm's (xm, ym, mode) on qk, DIV2a's (x, y, qn) on q23 and
  DIV2b's on qa, each held through the phases of its own clock. In the hold run at
  HOLD_FREQUENCY = 50 MHz, for each node and phase of length L: v0 and v1 are the medians of the
  first and last quarter of the phase's middle 60 %, from the samples within RAIL_MARGIN = 1 % of
  the supply of the rails; a node that starts within HOLD_SHARE = 30 % of the supply of a rail and
  drifts away from it has the excursion e from that rail at the phase's end (v1 carried on at
  the slope from v0 to v1), and
  hold_period_s = HOLD_SHARE * vdd / (HOLD_FREQUENCY * max e),
  the longest input period through which every node stays within HOLD_SHARE of its rail, the
  excursion growing with the phase's length.

Its parameters come from the model bench's block benches on the extracted core at the same
corner (`model/characterise.py`). The loop limit binds at every corner; the modulus limit is
3.2 GHz at ss_cold (f_setup) and 3.8 GHz at ss_hot. At 2.7 GHz and tt the model gives the delays
buffer 174 ps, 2/3 stage 236 ps (/2) and 231 ps (/3), first /2 stage 173 ps, second 180 ps
(`signoff sim signoff/dobet.toml model --corner tt --at search=0`). It rejects an N outside 64
to 511, a supply outside its two characterised supplies and a delay frequency outside 1.0 to
2.7 GHz.

The transistors' fmax beside it comes from the same bench: from 2.7 GHz up in steps of 10 %, then
of 2 % inside the last passing step, mc = 0 and 1 at each (the first failure ends a step); where
2.7 GHz fails it steps down by 2 % to the first frequency that divides. The model reads 1.2 to
8.7 % off that figure (row model_fmax). Its fmin at ff_hot, 51.0 MHz with DIV2b's x binding
(row fmin_model), stands beside the transistors' 50 MHz: the fmin search divides at its floor,
and `make fmin-low` finds /9 failing at 47.5 MHz and below (2 % apart; the 30 % of HOLD_SHARE was
chosen from this comparison, at 25 % the model read 61.1 MHz). At the other corners there is no
transistor figure below the fmin search's grid: the core divides at 0.15 GHz everywhere (`make
scan`).

`make sweep` writes division against input frequency (0.1 to 7.5 GHz) and supply at every corner
to `doc/model_sweep.csv`, and `make all-n` every N from 64 to 511 at 2.4 and 2.7 GHz to
`doc/model_all_n.csv`, failures included (both model figures, parameters from fresh block-bench
runs on the extracted core, 2026-12-25). Every point from 0.5 to 2.7 GHz divides at every corner
and sweep supply; the model's fmax runs from 2.98 GHz (ss_cold, 1.62 V) to 4.81 GHz (ff_cold,
1.98 V), and every N divides at 2.4 and 2.7 GHz at each corner's own supply.

## Jitter (an estimate)

ngspice has no periodic noise analysis and its devices are silent in transient, so the clock's
jitter is an estimate: the buffer's noise from .noise at its self-biased operating point
(1 kHz to 20 GHz, including every res_high_po resistor's thermal noise, which
`tests/test_res_noise.py` checks against 4kTR), referred to the input through the gain at 2.7 GHz,
over the 400 mVpp sine's slope at its zero crossing: 154 fs rms at tt, 75 to 322 fs over the corners
(`signoff sim signoff/dobet.toml jitter --corner C`, schematic buffer). The same noise at the clock
over the clock's own slowest edge gives a pessimistic 0.22 to 0.61 ps (printed as
jitter_ck_fs_est). The 2/3 stage's own noise is not included.

## Geometric program against simulation

The 2/3 stage's widths, FFm's included, come from a geometric program (`python3 -m
gp.size_div23`): it minimises the clock period at its sizing corners (ss_hot and ss_cold,
1.62 V) under the refitted delays, the dominance ratios of the ratioed nodes at the skewed
corners, FFm's two timing conditions at 2.7 GHz, budgets of current (0.9 mA for the stage at
2.5 GHz), total width and clock load, and the drawn wiring of each net from the core's extraction
(`python3 -m gp.wires`); a second solve trims the widths that no constraint holds. Its first delay model, from device tables alone, predicted
9.35 GHz; refitted to the stage's own simulated transitions (`python3 -m gp.stage_fit`, one factor
for each of seven branch kinds and a 36 ps clock term, fitted on the core before FFm), its delays
read the present core's twelve loop transitions at ss_hot and ss_cold within -9.6 to +14.9 % and
its fmax at the netlist's widths 2.762 GHz at ss_hot (-3.6 %) and 2.808 GHz at ss_cold (-2.0 %)
against the transistors' stepped 2.865 GHz at both (`python3 -m gp.compare` on the main run's
model_params.json of both corners, `--netlist spice/dobet_div23.spice`).

Where its delays are blind (races between branches, mismatch, q2's coupling into a1) the program
takes floors and ceilings from simulations of the drawn core, and four widths are set after it
(nf1, pb2, pq2, nc2: `gp/size_div23.py` AFTER_PROGRAM, `doc/failures.md`). The netlist carries the
widths of the program solved with the wiring of the extraction before it; the next solution moves
pa2 and na2 by one 5 nm grid step and back, so the sizes and the wiring stand as a fixed point to
that step.

## Layout

dobet_core (buffer and prescaler, FFm inside the 2/3 stage), drawn by `layout/core.py` (gdstk),
198.0 x 14.6 um = 2883 um2, DRC clean (KLayout and Magic), LVS match (Magic and Netgen), C
extraction (`signoff run signoff/dobet_core.toml`); picture by `make picture`. The decks that the
sign-off runs do not report an implant that ends flush with a tap strip; `layout/implants.py`
checks the implants' 0.125 um enclosure of diffusion and tap (nsd.5a, psd.5a) on the drawn core,
0 misses (`python3 layout/implants.py build/layout/dobet_core.gds`, and `tests/test_implants.py`
in the unit tests):

![dobet_core layout](layout.png)

dobet_retime, dobet_obuf and the kit cells at the interface are not drawn.

## Not met

- Row prescaler_2g7_mismatch (project): at ss_cold, 2.7 GHz, /9, mismatch sample 1 of 20 gives
  err_cycles 2; 79 of the row's 80 runs divide. Three attempts on q2's fall and b1's evaluation
  are recorded (`doc/attempts/`, `doc/failures.md`); the row stands in `signoff/pending`.
- The speed target of 2.97 GHz at ss_cold (10 % over the top frequency): 2.865 GHz, mc = 1
  binding (row fmax_transistors).
- The 1.5 mA stretch current: 1.698 mA at tt (FFm, its clock and the larger 2/3 stage and INV3);
  the 3 mA row is met.
- The model's error is above its 5 % design target at ss_hot (7.8 %) and ff_cold (8.7 %), within
  the 10 % limit.
- 300 mVpp above 2.5 GHz: at ss_cold, 2.7 GHz, six of 20 mismatch samples fail
  (`doc/mismatch_300mv.md`); the operating conditions give 400 mVpp there.
- The logic's setup slack is 1.7 % of the period (mc into its window) against a 10 % design
  target; the N register's one-cycle path has 0.104 ns.
- The planted fault small_input_mim is no longer caught by its row (`signoff/pending`).
- dobet_retime and dobet_obuf are not drawn; the loop, bias, jitter and core benches run on
  schematic blocks. The drawn hierarchy (leaf layouts, the macro with its LEF, the views) is not
  built yet (`signoff/pending`).
