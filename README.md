# Dobet

Dobet is the dual-modulus feedback divider of an integer-N 2.4 GHz synthesizer on SKY130
(sky130A, transistor level). It takes the VCO sine from 50 ohm (at least 300 mVpp to 2.5 GHz, 400 mVpp to 2.7 GHz),
and gives one CMOS pulse every N = 8P + S input cycles (64 <= N <= 511), from 1.62 to 1.98 V and
-40 to 105 C. The analog blocks are hand-written SPICE on nfet_01v8 and pfet_01v8; the 2/3 stage's
E-TSPC flip-flops are sized by geometric programming; the pulse-swallow counters are
synthesisable SystemVerilog and join the transistor benches through ngspice's d_cosim. For
fractional-N use, a MASH 1-1-1 sigma-delta modulator beside the counters changes N every
output period so that its mean is N_int + F / 2^20 (20-bit F, orders 1 to 3, optional dither).

The core (input buffer and prescaler) is drawn by one gdstk script and passes DRC and LVS; the rows
that run on it use its C extraction. Inside the 2/3 stage a retiming flip-flop (FFm) samples the
modulus control, so that mode's edges keep at least 250 ps from the /3 decision at 2.7 GHz at every
corner. Every binding row of the specification is met at every corner; of its stretch rows, the
1.5 mA current is not (1.698 mA). One project row is missed: at ss_cold, 2.7 GHz, mc = 1, one of 20
mismatch samples divides wrongly (79 of 80 runs divide), and ss_cold reaches 2.865 GHz against the
design target of 2.97 GHz. A recorded 3 % frequency scan from 0.15 GHz finds no failing band
below each corner's fmax, and 300 mVpp holds under mismatch up to 2.5 GHz but not at ss_cold,
2.7 GHz (six of 20 samples), where 400 mVpp is specified. A Python model of the delays and
limits agrees with the extracted transistors' stepped fmax within 9 % at every corner and with
their fmin at ff_hot (51.0 against 50 MHz), and the counters pass their cocotb
bench and reset test and close in OpenROAD at 350 MHz. In fractional mode the whole divider on
transistors gives the model's N in each of 24 output periods at tt and ss_cold; the modulator runs
on two kit clock gates, so the counters' clock net carries two gate pins in place of its flip-flops,
and its bit-exact model gives the spectrum, phase noise and spurs (`doc/sdm_noise.md`). The
datasheet is `doc/datasheet.md`; all
that is not met is in `signoff/pending`: `signoff run` ends SIGNOFF OPEN on signoff/dobet.toml and
SIGNOFF PASS on signoff/dobet_core.toml.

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

 dobet_logic (vddd):  clk --+--> counters (load: n, or the N register when use_frac)
                            +--> dlclkp_1 (GATE = tc) --> clk_sdm --> MASH 1-1-1 (3 x 20-bit, F, order, dither) --y--+
                            +--> dlclkp_4 (GATE = tc) --> clk_n ----> N register <-- N_int + y <-----------------------+
```
!x is not(x). With mc = 1, mode is high for one q23 period of each prescaler cycle and the 2/3
stage divides by 3 once in it: 8 + mc input cycles a prescaler cycle. dobet_presc = dobet_div23 +
2 x dobet_div2; dobet_core = dobet_buf + dobet_presc; dobet = core, retime, obuf and the kit cells
at the interface. The logic (`rtl/dobet_logic.sv`: the counters, two kit clock gates and the
modulator `rtl/dobet_sdm.sv`) runs in Icarus inside the top bench.

## Results

Figures from one run of `make signoff` (`signoff run` on signoff/dobet.toml and
signoff/dobet_core.toml, what `make test` runs after the unit tests) on 2026-12-25.
**Extracted** marks a bench that simulates dobet_core (buffer and prescaler) on the C extraction
of its gdstk layout, with dobet_retime, dobet_obuf and the kit cells from their SPICE netlists
(signoff's notes call such rows "on the schematic" because those cells have no layout);
**schematic** marks a bench that drives a block's schematic (junction areas, no wire loads). The
limits are the specification's (`signoff/dobet.limits.toml`); rows marked "project" are this
design's own. Worst value at each corner; 0 cycles means every output period had the due number
of input cycles.

| row | netlist | limit | tt | ss_hot | ss_cold | ff_hot | ff_cold | status |
|---|---|---|---|---|---|---|---|---|
| function_typical: N = 64, 71 at 2.5 GHz, 400 mVpp (err cycles) | extracted | 0 | 0 | - | - | - | - | met |
| function: N = 64, 71 at 2.5 GHz (err cycles) | extracted | 0 | 0 | 0 | 0 | 0 | 0 | met |
| function_2g7 (project): N = 71 at 2.7 GHz (err cycles) | extracted | 0 | 0 | 0 | 0 | 0 | 0 | met |
| prescaler: /8 and /9, 0.5 to 2.7 GHz, 400 mVpp (err cycles) | extracted | 0 | 0 | 0 | 0 | 0 | 0 | met |
| prescaler_between (project): /9 at 0.75, 1.3, 1.9, 2.35, 2.45, 2.6 GHz (err cycles) | extracted | 0 | 0 | 0 | 0 | 0 | 0 | met |
| prescaler_2g7_mismatch (project): /8 and /9 at 2.7 GHz, 20 samples (err cycles) | extracted | 0 | - | 0 | 2 (1 of 40 runs: sample 1, mc = 1) | - | - | missed, pending |
| sensitivity_300mv: 2.5 GHz, 300 mVpp (err cycles) | extracted | 0 | 0 | 0 | 0 | 0 | 0 | met |
| sensitivity_300mv_mismatch: 20 samples at tt (err cycles) | extracted | 0 | 0 | - | - | - | - | met |
| mode_margin (project): mode's edge before the ck edge that ends its decision, 2.7 GHz, mc = 1 (ps) | extracted | >= 100 (target 155) | 392.5 | 265.2 | 251.8 | 461.4 | 478.5 | met |
| ffm_setup (project): FFm's input settled before its clock, 2.7 GHz, mc = 1 (% of T) | extracted | >= 10 | 57.0 | 22.4 | 16.7 | 66.5 | 68.6 | met |
| fmin: search from 500 MHz down to a 50 MHz floor (MHz); below it /9 fails at 47.5 MHz (`make fmin-low`) | extracted | <= 300 (target 150) | - | - | - | 50 | - | met |
| prescaler_4ghz (stretch): prescaler from kit inverters at 4 GHz (err cycles) | schematic | 0 | 0 | - | - | - | - | met |
| core_low_frequency, core_300mhz (project): prescaler from kit inverters at 100 and 300 MHz (err cycles) | schematic | 0 | 0 | 0 | 0 | 0 | 0 | met |
| supply_current: 2.5 GHz, N = 100 (mA) | extracted | <= 3 | 1.698 | - | - | - | - | met |
| supply_current_stretch (mA) | extracted | <= 1.5 | 1.698 | - | - | - | - | missed (stretch) |
| supply_current_ff_cold (project, printed) (mA) | extracted | - | - | - | - | - | 2.102 | printed |
| bias_startup: 100 ns after a 10 us ramp, every bias node (mV) | schematic | <= 100 | 4.21 | 5.44 | 4.96 | 3.12 | 2.75 | met |
| bias_loop_stability: phase margin (deg) | schematic | >= 60 | 95.6 | 89.0 | 87.6 | 104.8 | 103.1 | met |
| clock_low (project): clock low level at the 2/3 input, 300 mVpp, 2.7 GHz and 300 MHz (V) | extracted | -0.3 to 0.1 | -0.007 to -0.005 | -0.008 to 0.008 | -0.012 to -0.007 | 0.000 to 0.001 | -0.010 to -0.002 | met |
| clock_high (project): vdd less the clock's lowest peak (V) | extracted | -0.3 to 0.1 | -0.030 to -0.026 | -0.032 to -0.021 | -0.046 to -0.039 | -0.015 to -0.011 | -0.027 to -0.019 | met |
| clock_high_time (project): high share of every period (%) | extracted | 40 to 60 | 48.0 to 50.9 | 50.2 to 53.2 | 52.8 to 53.7 | 46.2 to 49.9 | 46.8 to 49.1 | met |
| clock rows over 20 mismatch samples at tt (project) | extracted | as above | low -0.008 to -0.005 V, high -0.037 to -0.025 V, high time 47.5 to 51.3 % | - | - | - | - | met |
| clock_rise_time, clock_fall_time (stretch): 20-80 % edges at 300 and 100 MHz, 300 mVpp (ps) | extracted | <= 100 | 83.5, 62.0 | 90.9, 66.1 | 78.6, 53.9 | 92.6, 80.6 | 81.3, 68.3 | printed |
| dobet_core divides_drawn (project): 2.5 GHz, 400 mVpp (err cycles) | extracted | 0 | 0 | 0 | - | - | 0 | met |
| dobet_core DRC, LVS; area | drawn | 0 errors, match | DRC and LVS pass; 198.0 x 14.6 um = 2883 um2 | | | | | met |
| dobet_core implant enclosure of diffusion and tap, nsd.5a and psd.5a (`python3 layout/implants.py build/layout/dobet_core.gds`) | drawn | 0 misses | 0 | | | | | met |
| model_fmax: abs(model - transistors) / transistors (%) | model, extracted | <= 10 (target 5) | 1.16 | 7.76 | 3.95 | 3.21 | 8.66 | met (target missed at ss_hot, ff_cold) |
| fmax_model (stretch) (GHz) | model | >= 2.7 | 4.079 | 3.088 | 2.978 | 4.669 | 4.806 | printed |
| fmax_transistors (stretch): steps of 10 %, then 2 %, from 2.7 GHz, mc = 0 and 1 (GHz) | extracted | >= 2.7 (target 2.97 at ss_cold) | 4.032 | 2.865 | 2.865 | 4.524 | 5.262 | printed, target missed |
| fmin_model (stretch): the held nodes' drift at 50 MHz, or the input high-pass (MHz) | model | <= 300 (transistors at ff_hot: 50, `make fmin-low`) | 4.52 | 15.3 | 0.091 | 51.0 | 0.48 | printed |
| jitter_estimate (stretch): .noise, input-referred over the sine's slope (fs) | schematic | printed | 154 | 322 | 303 | 130 | 75 | printed (an estimate) |
| fractional (project): frac_en = 1, N_int = 100, order 3, F = 2^17 and 0x5A3C7, 2.5 GHz; each of 24 output periods against the model (err cycles) | extracted | 0 | 0 | - | 0 | - | - | met |
| logic_bench: cocotb failures (1,529,784 checks; integer parts 113,522 as before) | RTL | 0 | 0 | - | - | - | - | met |
| logic_reset: unknown outputs after reset | RTL | 0 | 0 | - | - | - | - | met |
| logic_period, setup, hold, derate, route: OpenROAD sky130hd, slow and fast, counters, gates and modulator | routed | 2.857 ns, >= 0, >= 0, >= 5 %, 0 | 2.857 ns, 0.049 ns, 0.116 ns, 5 %, 0 | - | - | - | - | met (setup target 10 % missed: 1.7 %) |
| logic_nreg_slack (project): N register into the counters in one fp cycle from the gated edge (ns) | routed | >= 0 | 0.104 | - | - | - | - | met |
| planted faults (`tests/faults/`): weak_pq1, small_input_mim, small_c2_mim, decode_reads_qa, swallow_field, mc_reset_dropped, sdm_late_difference; div2_y_bridge in dobet_core | - | each fails its row or check | 7 of 8 caught; small_input_mim not caught | | | | | open, listed in pending |

The rows come from `make signoff`; one bench at one corner is `signoff sim signoff/dobet.toml
BENCH --corner C` (BENCH: top for function and current, presc for prescaler and sensitivity,
modulus, clock, fmin, core, bias, loop, model, jitter, logic_tb, logic_reset, logic_flow).
prescaler_2g7_mismatch's three attempts are in `doc/failures.md` ("q2's fall") and in the row's
out_of_reach records in `signoff/dobet.toml`; the planted fault small_input_mim is no longer
caught by its row and stands in `signoff/pending` as a listed miss.

Other figures: the loop bench prints Rf from a 100 nA DC current as 150.2 kOhm at tt (128.7 at
ff_cold to 173.2 at ss_hot), INV1's gain at 2.7 GHz of 3.14 at tt (2.66 to 3.23 over the
corners) and the input high-pass poles at 6.2 MHz (nfet gate) and 2.1 MHz (pfet gate) at tt
(`signoff sim signoff/dobet.toml loop --corner tt`, schematic buffer). The model bench's figures
at 2.7 GHz and tt: buffer 174 ps, 2/3 stage 236 ps (/2) and 231 ps (/3), first /2 stage 173 ps,
second 180 ps; the loop limit binds at every corner (`signoff sim signoff/dobet.toml model
--corner tt --at search=0`, extracted core). The geometric program, refitted to the 2/3 stage's
simulated transitions, predicts 2.762 GHz at ss_hot and 2.808 GHz at ss_cold for the netlist's
widths against the transistors' 2.865 GHz at both (`python3 -m gp.compare` on the main run's
model_params.json at both corners with `--netlist spice/dobet_div23.spice`; its first delay model
predicted 9.35 GHz, design review B6).

Recorded runs outside CI (extracted core, 2026-12-25; every failing point is listed in its file,
with the command that made it; the datasheet's "Recorded runs" gives the tables):

- `make scan` (`doc/scan.md`, `doc/scan.csv`): the presc bench, 400 mVpp, from 0.15 GHz in steps of
  at most 3 % to the first failure above 2.7 GHz, mc = 0 and 1, every corner. No point fails below
  the first failure; the highest passing points are 3.965 GHz (tt), 2.864 (ss_hot), 2.864
  (ss_cold, mc = 1), 4.463 (ff_hot, mc = 1) and 5.173 GHz (ff_cold, mc = 1).
- `make mismatch-300mv` (`doc/mismatch_300mv.md`): 20 mismatch samples at 300 mVpp, mc = 1,
  ss_hot and ss_cold, 2.5 and 2.7 GHz: 74 of 80 divide; the six failures are all at ss_cold,
  2.7 GHz (samples 1, 7, 12, 13, 18, 19), so 300 mVpp is specified up to 2.5 GHz and 400 mVpp above.
- `make mc-window` (`doc/mc_window.md`, with FFm and the routed clock net's 59 fF): the counters'
  clock-to-mc delay may grow by at least 0.27 ns over the bench's at ss_cold and 1.88 ns at
  ff_cold (2.7 GHz, N = 71); the flow holds mc within the window's 1.3 ns at ss_cold.
- `make top-511` (`doc/top_511.md`): N = 511 at 2.7 GHz divides exactly at ss_cold and ff_hot, and
  so does the fractional row's words with N_int = 511 (outside order 3's range).
- `make sdm-noise` (`doc/sdm_noise.md`, the model): the modulator's spectrum, phase noise and spurs;
  -92.8 dBc/Hz at 1 MHz at the VCO for order 3 (-132.8 dBc/Hz at the divider output, N = 100).
- `make fmin-low` (`doc/fmin_low.md`): at ff_hot the prescaler divides by 9 down to 50 MHz and
  fails at 47.5 MHz and below (DIV2b's held nodes); the model gives 51.0 MHz there.
- `make crossings` (`doc/crossings.md`, before FFm): the crossed and skewed corners.
- `make sweep`, `make all-n` (`doc/model_sweep.csv`, `doc/model_all_n.csv`): the model's sweeps;
  `make datasheet-runs`, `make plots`: the datasheet's curves.

## Setting up and running

On a fresh machine with the tools of the machine image (ngspice, Icarus, the kit in $PDK_ROOT):

    make          # installs the Python packages, compiles the logic for d_cosim, draws the core (build/layout/dobet_core.gds)
    make test     # unit tests, then `signoff run` on every configuration in signoff/

`make test` needs `signoff`, the project's sign-off command, on PATH. Its last line is the
verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that all that failed is
listed in `signoff/pending`. The whole of `.ci/run` took 30 min 15 s on 8 cores on a clean clone
with an empty HOME (2026-12-26; the unit tests 147 s of it, the spec check of signoff/dobet.toml
1433 s, its faults 217 s, signoff/dobet_core.toml about 22 s).

While working on one bench: `signoff sim signoff/dobet.toml BENCH --corner tt`.

## Files

- `spice/`: one block a file, hand-written; `dobet_div23` (the 2/3 stage with FFm) carries the
  widths of the geometric program (`python3 -m gp.size_div23 --netlist`), its comments written by
  hand.
- `benches/`: ngspice decks, one a bench; `dobet/measure.py` counts the input cycles of each
  output period; `dobet/clock.py` measures the clock at the 2/3 stage's input; `dobet/modulus.py`
  measures mode's margin to the /3 decision and FFm's setup (bench `modulus`); `dobet/fmin.py`
  is the fmin search; `dobet/jitter.py` turns the jitter bench's .noise run into the jitter
  estimate; `dobet/sequence.py` judges the top bench's runs, each output period against the
  model's N in fractional mode.
- `model/`: the divider's timing model (`model/dobet.py`: stage delays, fmax and fmin at a corner),
  its block benches (`model/characterise.py`) and the model bench (`model/bench.py`: block
  benches, fit, and the transistors' fmax stepped up from 2.7 GHz); `model/counters.py`, the
  counters' sequence; `model/sdm.py`, the modulator and the whole logic as built, bit-exact;
  `model/sdm_noise.py`, the modulator's spectrum, phase noise and spurs.
- `logic/`: the logic's cocotb bench on Icarus against `model/sdm.py` and `model/counters.py`
  (`python3 -m logic.tb`) and the reset test (`python3 -m logic.reset`); `doc/counters.md`
  describes them.
- `layout/core.py`: the gdstk script that draws dobet_core (`make layout`, into build/; the GDS
  is never committed); `layout/render.py` draws `doc/layout.png` from it (`make picture`);
  `layout/implants.py` checks the implants' enclosure of diffusion and tap (nsd.5a, psd.5a),
  which the sign-off's decks do not report.
- `sweeps/`: the recorded runs outside CI: `make scan` (`sweeps/scan.py`), `make
  mismatch-300mv` (`sweeps/mismatch.py`), `make crossings`, `make mc-window` and `make fmin-low`
  (`sweeps/record.py`; transistors, results in `doc/`), `make sweep` and `make all-n` (the model,
  `doc/model_sweep.csv`, `doc/model_all_n.csv`), `make datasheet-runs` and `make plots` (the
  datasheet's curves, `doc/*.png`).
- `tests/`: unit tests of the measurements, the model, the geometric program, the layout script
  and the sweeps' summaries (inputs in `tests/cases/`), and the planted faults (`tests/faults/`,
  each a patch that a test applies to a copy).
- `gp/`: device characterisation (`python3 -m gp.characterise`, writes `gp/fit.json`), the fit of
  the program's delays to the stage's simulated transitions (`python3 -m gp.stage_fit`, writes
  `gp/stage_fit.json`), the wiring of the 2/3 stage's nets from the core's extraction (`python3 -m
  gp.wires`, writes `gp/wires.json`), the 2/3 stage's sizing with FFm (`python3 -m gp.size_div23`:
  the program, the floors and ceilings from simulation, and the widths set after it in
  AFTER_PROGRAM) and the comparison with simulation (`python3 -m gp.compare`); `gp/stage_model.py`
  holds the stage's devices and delay model that the program and the refit share, `gp/solver.py`
  the solver. The generated files say which command wrote them.
- `rtl/`: the logic (`dobet_logic.sv`: the counters `dobet_counters.sv`, two kit clock gates and
  the modulator `dobet_sdm.sv`), its d_cosim wrapper, and `rtl/liberty_delays.py` (the counters'
  delay from the kit Liberty). `flow/`: the logic through OpenROAD (`python3 flow/run.py`).
- `doc/design_review.rst`: the review's findings and what covers each; `doc/failures.md`: design
  failures met, with cause and fix; `doc/attempts/`: the three recorded attempts at the missed
  row prescaler_2g7_mismatch.
- `signoff/`: the configuration, the locked limits, and the pending list.
